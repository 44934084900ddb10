Verification records
====================

This page records the runs that back the design-review items and the bench figures quoted in the README. Every figure here comes from the schematic: the blocks as transistors with junction areas and estimated wire loads, and the logic co-simulated through d_cosim where a bench carries it. Nothing is drawn yet, so no figure comes from an extracted layout.

Retiming against the logic's output delay (DR1)
-----------------------------------------------

``make dr1`` runs the step bench at typical twice, with the co-simulation's output delay at 0 and at 1.5 ns (``signoff sim signoff/dalsine.toml step --corner tt --at logic_delay=...``), and compares the 50% crossings of three switch gates (cell 7 to OUT and to OUTB, divider unit 0 to OUT) at the up and the down step. The goal is a shift of at most 10 ps.

DR1_RESULT

The top bench was not run at 1.5 ns, because a top run takes about TOP_MINUTES minutes. The step bench moves every switch of the array at both steps, so it exercises the same retiming path.

Replica branch changes (DR2)
----------------------------

``make dr2`` runs benches/replica_repsel.sp, which holds the bias block and the replica with CAL tied to VPRE by a bench source and steps REPSEL in the order of the search. At typical every branch's current over each of its integration windows is within 0.7 nA of its DC value (goal 20 nA). The same deck at ss, 1.62 V, 0 C gives at most 6.7 nA (branch 1). The 20-sample replica run at every corner is part of the error model and is not built yet.

Late comparator enables (DR3)
-----------------------------

``make dr3`` runs the cmp bench with PRE and STB launched 1 ns after the rising edge of CLK_CAL, with 20 mismatch samples at tt, slow_cold and fast_hot. The precharge gate stays below 1 mV from 0.5 ns after the falling edge that starts the integration to the strobe at every corner, and the ranges of offset_na equal those with no launch delay within one search step (6.25 nA). The comparator row is met in both cases. The figures are in the comparator reference.

Bench runs
----------

BENCH_RUNS
