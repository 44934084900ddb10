Trim not monotonic at the major carry
=====================================

Cause
-----

In the calibration sweep (``make calsweep``, 20 mismatch samples a corner) the current of a cell
fell from trim code 7 to code 8 in 6 samples at tt and slow_cold and in 3 at fast_hot, by up to 1.55
trim steps, almost always in cell 0 or 15. The replayed search refuses such a trim, and the logic's
search on it can end a step or more from the null. Each trim bit was one device with m = 1, 2, 4 or
8, and m copies share one mismatch draw, so bit 3 carried eight times the error of a unit instead of
about three times. The units of cells 0 and 15 were 0.66 × 1 µm at a low current density.

Fix
---

Each trim bit is now a multi-finger device of 5 × 2^b to 80 fingers of the cells' 1.6 × 2 µm finger
(cells 0 and 15: 5, 10, 20 and 40 fingers), whose mismatch averages over its area. In the sweep on
the rebuilt cells no sample has a trim that falls at a carry (Verification records, Calibration over
mismatch).
