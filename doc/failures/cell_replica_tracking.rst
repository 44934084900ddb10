Cells and replica apart over the corners
========================================

In the calibration sweep (``make calsweep``, 20 mismatch samples a corner) every run that finished at slow_cold raised CAL_ERR, with cells 0, 1 and 15 at code 15 and step errors of 5.5 to 8.2%, and every run that finished at fast_hot raised it with cell 15 at code 0 and step errors of 1.1 to 2.0%. The nominal runs without mismatch do the same (margin of −12.6 trim steps at slow_cold, −0.04 at fast_hot), so mismatch is not the cause.

The cells' quarter sources are 1.6 to 14.3 µm wide at one length, and the replica's sources 2.94 to 9.59 µm long. The kit's corner models move devices of different widths and lengths by different amounts, so cells and branches drift apart by more than the trim's range at slow_cold, and the replica's shape, which is right at tt by its tuning, moves at the other corners. The trim step also moves (0.66 to 0.97% of a cell's current at slow_cold, 1.03 to 1.39% at fast_hot). The spread of VBN from the bias block adds to the drift, because cells and replica of different geometry follow VBN by different amounts.

Not fixed yet. Every cell source needs to be built from one unit finger and every replica branch from one long-channel unit, with the trim centred on the drift that remains.
