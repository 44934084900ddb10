Cells and replica apart over the corners
========================================

Cause
-----

The first cells were four quarters from 1.6 to 14.3 µm wide at one length, the replica's sources
single devices from 2.94 to 9.59 µm long, and the trims L = 1 µm devices on a bias of their own.
The kit's models move devices of different widths and lengths by different amounts, so with every
trim at code 8 cell 0 sat 12.2% below its branch at slow_cold and 11.1% above it at fast_hot, and
the trims (−8% to +7%) saturated without any mismatch. In the calibration sweep (``make
calsweep``, 20 samples a corner) every run that finished at slow_cold and fast_hot raised CAL_ERR,
with step errors up to 8.2%. The replica's shape moved ±1.4% and the trim step 0.66 to 1.39% of a
cell's current.

Attempts
--------

Each attempt was measured with benches/track.sp, every trim at code 8, at tt, slow_cold, fast_hot
and the four crossed corners, without mismatch (schematic).

* Cells, trims and the VBN diode from one 1.6 × 2 µm finger, replica branches as stacks of three
  such fingers in series for the long channel. The replica's shape held ±0.13%, but a stack moves
  with temperature against a single finger, and cells and branches spread from −2.0% (cold) to
  +3.3% (hot), 5.1% in all. Stacks of two spread 4.2%.
* Replica branches of single fingers without a cascode. The spread fell to 2.9%, now with the
  supply, since the branch's drain sits at the pfet mirror's gate.
* Branches built like a cell, fingers under a cascode at VBC. Cells sat within 1.6% of their
  branches, but branch 0's share moved ±0.36% over the process corners. Splitting the branches into
  identical 9-finger devices did not remove it.

Every ratio device also has to sit in the cells' model bin. The models bin on a device's total
width (1 to 3, 3 to 5, 5 to 7 and 7 to 1010 µm), so trim bits of 1.6 and 3.2 µm moved 4 to 5%
against the cells, and the 5 to 7 µm bin stopped the simulation at L = 2 µm with a negative Pclm.

The remaining drift of branch 0 came from its pfet mirror. At 0.6 µA per square the pfet_01v8
mirror needed 1.2 V of VSG at 1.62 V, ss, 0 C, which left the new cascode 0.04 V and the mirror's
input and output 0.3 V apart in VSD.

Fix
---

* Every source, trim and bias-diode device is a multi-finger device of the 1.6 × 2 µm finger at
  least five fingers wide, every cascode a multi-finger device of a 1 × 0.5 µm finger, one a source
  finger. The trims sit on two unit-count trim biases (1/10.6 and 1/52.9 of a cell finger), and
  their finger widths centre the trim step of every cell.
* Every replica branch is built like a cell. Its pfet mirror is pfet_01v8_lvt at 2.5 µA per square,
  4000 µm² a side, in two devices a side, with low-threshold steering switches. Branches 0 and 1
  run at six and three times their step into 6:1 and 3:1 mirrors for the source area.

At the seven corners every cell is now within −1.7% to +0.4% of its branch, the replica's shape
within −0.10% to +0.14%, and the trim step 1.00 to 1.16% of the cell's current (Cells and bias,
Verification records).
