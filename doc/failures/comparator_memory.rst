Comparator decision held in its next comparison
===============================================

Cause
-----

The set-reset latch that holds CMP took its inputs straight from the sense latch's outputs XA and
XB. With a 1 held (SQ high, SQB low), the nfet under XA in the SQB gate had its drain and its stack
at VSS and a full channel, while the stack under XB's nfet was open, and the two gates were 1.26 and
0.84 µm wide. XA therefore carried more capacitance than XB and fell later, so the next regeneration
leaned towards another 1, and with a 0 held it leaned the other way. A successive-approximation
search makes decisions of alternating sign, so each trial bit was judged with the lean of the one
before.

The cmp and cmp_core testbenches ran each bisection step as a fresh transient from an initial
condition with the latch at 0, so they only measured the trip point after a 0, and the lean after
a 1 was never seen.

Fix
---

XA and XB each drive two equal minimum inverters in series, and the set-reset latch is driven from
the second. Both inverter chains rest in the same state through the reset phase, whatever the latch
holds, so the sense latch sees equal loads at the strobe. The latch itself is unchanged.

The cmp_search testbench runs two bisections in one transient in the search's own pattern of PRE and
STB, each comparison serving the bisection that matches the decision before it, for cell 0 and
branch 0 on the core's CAL load. Its worse trip point is held by the row comparator_search.

Results
-------

Trip points from balance after a 0 and after a 1, cmp_search, 20 mismatch samples a corner
(``signoff sim signoff/dalsine.toml cmp_search``, schematic), their ranges in nA, before on commit
cea36d3 and after on commit e502574 (the same figures as CI's run of commit abf8bfb).

.. list-table::
   :header-rows: 1

   * - Corner
     - After a 0, before
     - After a 1, before
     - After a 0, after
     - After a 1, after
   * - tt
     - −19 to 56
     - −181 to −81
     - −56 to 19
     - −69 to 19
   * - slow_cold
     - −56 to 19
     - −106 to −31
     - −69 to 6
     - −69 to 6
   * - fast_hot
     - 94 to 206
     - −381 to −281, and beyond −390 in 3 samples
     - −81 to 56
     - −81 to 56

The worse trip point was 181, 106 and over 390 nA at tt, slow_cold and fast_hot before, and is 69,
69 and 81 nA with the inverters. On the whole core's CAL load (cmp_core, extracted array, no mismatch, commits cea36d3 and e502574)
cell 0 tripped at +31 nA after a 0 and −131 nA after a 1 at tt and at +119 and −406 nA at fast_hot
before, and now within 19 nA of balance at three corners, both orders agreeing within one 12.5 nA
step.

The trip point of the cmp testbench (schematic, 20 samples, CI's runs of commits cab03e9 and abf8bfb),
taken after a 0 on its own CAL load of sixteen 4 µm switches,
moved by about 40 to 100 nA with the lean gone: its systematic part is now −70 to −77 nA at the
three corners, against −1 to −28 nA on the core's load, and the worst of 20 samples is 109, 91 and
153 nA at tt, slow_cold and fast_hot (72, 84 and 116 nA before). The dummy's trim had been made on
that testbench's load with the lean after a 0 in it (Replica and comparator reference, Open
problems).
