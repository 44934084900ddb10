Comparator trip error on the CAL load of the selected cell
==========================================================

Cause
-----

The comparator's dummy was matched to the CAL load of the cmp testbench, which holds branch 0 and
16 cell switches of 4 µm. In dalsine_core a larger cell and branch load CAL more, mostly through
the selected mirror's output node. That node carries the mirror's output drain, up to 790 µm wide,
and follows CAL through the steering switch, which is in triode at tt and fast_hot. At 1 MHz CAL
measures 197 fF with cell 0 and 427 fF with cell 7 at tt, and 484 fF with cell 7 at fast_hot,
while the dummy stayed matched to the 184 fF of the cmp testbench. The sense latch's kick
therefore moved the dummy further than CAL, and the trip point of cell 7 lay 1.3 µA (tt) and 2.3 µA (fast_hot) above the replica current.

Fix
---

Each of REPSEL1 to REPSEL7 switches a MIM capacitor of 83 to 267 fF onto the dummy, by an nfet at
its bottom plate. The fixed MIM capacitor of the dummy was reduced from 5.9 to 4.7 µm a side to
make up for the junctions of the seven switches, so branch 0 sees the dummy it had before. The
capacitors were trimmed on cells 1 and 7 to balance slow_cold against fast_hot, and those of
branches 2 to 6 were set between them in proportion to each branch's added CAL capacitance.

With a 200 fF capacitor on branch 7 at tt, a 1 µm switch left 383 nA of trip error and a 4 µm
switch 70 nA, because the switch's resistance hides part of the capacitor from the kick. The
switches are sized at 1 µm for each 50 fF.

Results
-------

Trip error is the cell current at the trip point less the replica current, with cell k at code 8
against branch k and no mismatch. The runs are ``signoff sim signoff/dalsine.toml cmp_core
--corner CORNER --at branch=B``, on the extracted array with the other blocks as schematics.

.. list-table:: Trip error (nA)
   :header-rows: 1

   * - Cell and branch
     - tt, before
     - tt, after
     - slow_cold, before
     - slow_cold, after
     - fast_hot, before
     - fast_hot, after
   * - 0
     - 35
     - 35
     - −4
     - 4
     - 152
     - 145
   * - 1
     - 332
     - −82
     - 184
     - −82
     - 613
     - 74
   * - 4
     - not run
     - −90
     - not run
     - −160
     - not run
     - 199
   * - 7
     - 1301
     - −98
     - 590
     - −184
     - 2309
     - 301

The comparator row, on the cmp testbench with branch 0 and 20 mismatch samples, has a worst of
72 nA at tt, 84 nA at slow_cold and 116 nA at fast_hot, against 78 nA at tt and 147 nA at fast_hot
before the change (schematic, ``signoff sim signoff/dalsine.toml cmp --samples 20``). Every branch
share in the track bench stays within 0.19% at the three corners, since the replica is unchanged.

The added capacitors do not follow the corners as CAL does, so cell 7 keeps about 300 nA at
fast_hot, 0.07% of its step. Making the replica's steering switch a saturated cascode would remove
most of the branch-dependent load at its source, but the mirror output then needs a window of
about 0.25 V between VPRE plus the switch's saturation voltage and the mirror's own limit at every
corner, and a bias to place it there. That was not made.
