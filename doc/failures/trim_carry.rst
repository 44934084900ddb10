Trim not monotonic at the major carry
=====================================

In the calibration sweep (``make calsweep``, 20 mismatch samples a corner) the current of a cell fell from trim code 7 to code 8 in 6 samples at tt and slow_cold and in 3 at fast_hot, by up to 1.55 trim steps, almost always in cell 0 or 15. The replayed search refuses such a trim, and the logic's search on it can end a step or more from the null. In the runs that finished at tt the two worst step errors (1.96% and 1.59%) were in cells that ended at code 7. Over the sweep the step from code 7 to 8 spread by about one trim step (sigma) in cells 0 and 15 and by 0.2 to 0.4 trim steps in the others, against the budget of half a trim step for the trim's differential error.

Each trim bit of dalsine_array is one device with m = 1, 2, 4 or 8, and m copies share one mismatch draw, so bit 3 carries eight times the error of a unit instead of about three times. The units of cells 0 and 15 are 0.66 × 1 µm at a low current density, where a unit's current mismatches by several percent.

Not fixed yet. The bits need units that mismatch apart (fingers or separate instances) and enough area for half a trim step at the carry in cells 0 and 15.
