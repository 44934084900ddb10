Verification records
====================

This page records the runs that back the design-review items and the bench figures quoted in the README. Each section says what its figures come from: the schematic, with the blocks as transistors with junction areas and estimated wire loads, or the drawn array's extraction with the other blocks as schematic. The logic is co-simulated through d_cosim where a bench carries it.

Retiming against the logic's output delay (DR1)
-----------------------------------------------

``make dr1`` runs the step bench at typical twice, with the co-simulation's output delay at 0 and at 1.5 ns (``signoff sim signoff/dalsine.toml step --corner tt --at logic_delay=...``), and compares the 50% crossings of three switch gates (cell 7 to OUT and to OUTB, divider unit 0 to OUT) at the up and the down step. The goal is a shift of at most 10 ps.

.. list-table:: make dr1, pulsed retiming latches, extracted array, tt
   :header-rows: 1

   * - Output delay
     - settle_ns
     - Up step (ns)
     - Down step (ns)
   * - 0
     - 1.144
     - 1.069
     - 1.144
   * - 1.5 ns
     - 1.144
     - 1.070
     - 1.144

The worst shift of a switch-gate crossing between the two runs was 1.2 ps, against the goal of 10 ps. The step bench holds the drawn array's extraction and every other block as schematic.

The top bench was not run at 1.5 ns, because a top run takes about 27 minutes of CPU. The step bench moves every switch of the array at both steps, so it exercises the same retiming path.

Replica branch changes (DR2)
----------------------------

``make dr2`` runs benches/replica_repsel.sp (the repsel bench of signoff/dalsine.toml, which no row uses) at the corner given by ``CORNER``. It holds the bias block and the replica with CAL tied to VPRE by a bench source and steps REPSEL in the order of the search. The figure is the largest difference between a branch's current over each of its integration windows and its DC value, against a goal of 20 nA.

.. list-table:: make dr2, schematic, replica built like the cells
   :header-rows: 1

   * - Corner
     - Worst window error (nA)
     - Branch
   * - tt
     - 10.9
     - 2
   * - slow_cold
     - 21.9
     - 2

At slow_cold branch 2 misses the goal by 1.9 nA and branch 3 meets it at 20.0 nA. The mirrors of 4000 µm² a side settle more slowly than the smaller ones this check first ran on (0.7 nA at tt and 6.7 nA at slow_cold). The goal was set from the 192 nA resolution of the smallest step; for branch 2, whose step is 186 µA at tt, the error is 0.012% of the current and about a fortieth of the comparator's 0.5% of that step. The goal stays unmet at slow_cold. The 20-sample run of every branch at three corners is part of the calibration sweep below.

Late comparator enables (DR3)
-----------------------------

``make dr3`` runs the cmp bench with PRE and STB launched 1 ns after the rising edge of CLK_CAL, with 20 mismatch samples at tt, slow_cold and fast_hot. With the comparator's inverters before its set-reset latch, the precharge gate stays below 0.46 mV at tt, 1.10 mV at slow_cold and 0.66 mV at fast_hot from 0.5 ns after the falling edge that starts the integration to the strobe, and every sample's offset_na equals its value with no launch delay within one search step (6.25 nA). The worst is 109, 97 and 153 nA at tt, slow_cold and fast_hot (109, 91 and 153 nA with no launch delay), so the comparator row is met in both cases.

Tone at FS = 255 (DR8)
----------------------

``make fs255`` runs the top bench at the corner given by ``CORNER`` with FS = 255 on its pins
(``signoff sim signoff/dalsine.toml top --corner tt --at fs_code=255``; the bench parameter
``fs_code`` is 160 by default) and then benches/fs255_post.py on its record. The search runs at
FS = 160 whatever the pins say, so the array steps from 4 to 6.375 mA when the logic restores FS,
8 cycles of CLK_CAL before READY. The post script takes the mean of the last quarter of each
analysed sample, as the settled transfer does, and fits each cycle's samples by least squares to
the design transfer of the same words with an offset. ``first_last_pct`` is the gain of the first
cycle (samples 0 to 11) over that of the last (samples 244 to 255), less one, in percent. It must
lie within ±0.1%. A sine fit over one cycle would not serve, because the 12.19 samples of a cycle
fall on different phases from cycle to cycle, which moves a sine fit of the ideal tone by up to
0.2%. ``full_scale_mv`` is the last cycle's gain, the far-end differential amplitude of a
full-scale tone.

.. list-table:: make fs255, extracted array, other blocks schematic, logic co-simulated, tt
   :header-rows: 1

   * - Figure
     - Value
   * - first_last_pct
     - 0.0015%
   * - full_scale_mv
     - 157.14 mV
   * - Spread of the 21 cycles' gains about the last
     - −0.0033% to +0.0025%
   * - sfdr_db (sfdr_settled_db)
     - 54.6 dB (61.3 dB)
   * - power_mw
     - 13.67 mW
   * - ready_cycles
     - 171

The first cycle is within 0.0015% of the last, so the array has settled to the new full scale
well before the tone is analysed. Two runs from the same commit, one of them by ``make fs255``,
gave the same figures and took 1,339 and 1,471 s of ngspice time for 36,440 accepted time points.
The full scale reaches 157.1 mV against 100.06 mV at FS = 160, a ratio of 1.570 where 255/160 is
1.594. Cells 3 and 12 ended their search at code 7 and every other cell at code 8.

Calibration over mismatch
-------------------------

The calibration bench replays the logic's trim search on currents taken from the blocks at one corner and mismatch sample. It is a command bench of signoff/dalsine.toml (benches/calibration.py), which puts the corner's models and the blocks in front of two decks and runs both in one ngspice process:

* benches/calibration.sp holds the bias block with FSI at 160, the array and the replica. Each cell's X node goes through a CAL switch sized as in the core (50 µA/µm of its design step, at least 1 µm) into its own meter on a copy of VPRE, and CAL goes into a meter on the same copy. The deck takes one operating point at each of the 16 trim codes, every cell at the same code since the cells share only gate nodes, and one for each replica branch.
* benches/cmp.sp, unchanged, finds the comparator's trip point against branch 0 by its eight comparisons. With the same seed it draws the same mismatch as the cmp bench, so the trip point is that bench's for the same sample.

model/search.py replays the search of the logic (rtl/dalsine_search.sv) on these currents. It takes the cells in the order 0, 15, 1, 14 to 7, 8, compares cell i with branch b = position / 2, starts from the trial code 1000 and keeps each bit when CMP is 0, MSB first. CMP is 1 when the cell's current exceeds its branch by more than the signed trip point, which is the bench current at which the decision changes less the replica current. CAL_ERR is set when a final code is 0 or 15, as in the logic. A cell current that does not rise with every code, a missing or non-finite current, or a trip point at the end of the bisection window fails the run.

.. list-table:: Figures of the calibration bench
   :header-rows: 1

   * - Figure
     - Definition
   * - step_error_pct
     - worst over the 16 cells of \|(I_k / ΣI) / Δk − 1\| with the replayed codes, ΣI over the 16 trimmed cells
   * - steps_ok, steps_ok_tight
     - 1 when step_error_pct is within 1.5% or within 0.75%
   * - cal_err
     - 1 when a final code is 0 or 15
   * - margin_steps
     - the continuous code at which a cell meets its branch plus the trip point, as a distance in trim steps from the nearer end of 0 to 15, worst cell (negative when outside the range)
   * - trip_offset_na
     - the signed trip point
   * - replica_b0_ua to replica_b7_ua
     - each branch into CAL held at VPRE
   * - worst_step, code_0 to code_15
     - the cell with the worst step error, and the final codes

``make calsweep`` runs ``signoff sim signoff/dalsine.toml calibration --corner CORNER --samples 20 -j 2 --out build/calsweep/CORNER`` at tt, slow_cold and fast_hot, one corner after another, and benches/calsweep.py summarises the runs. Every figure is from the schematic of the blocks as they are in this tree. A run that fails counts against both step limits. The worst step error and margin are over the runs that finished.

The first sweep, on the cells as first landed (schematic), failed at every corner: runs whose trim
fell at the major carry (6 of 20 at tt and slow_cold, 3 at fast_hot; design note "Trim not monotonic
at the major carry"), CAL_ERR in every finished run at slow_cold and fast_hot with step errors up to
8.2%, and branch shares with a sigma up to 0.34% (design note "Cells and replica apart over the
corners"). The sweep below was run on the cells, trims and replica built from one finger, with the
drawn array's extraction.

.. list-table:: make calsweep, 20 samples a corner, extracted array with the other blocks as schematic, after the comparator's REPSEL capacitors
   :header-rows: 1

   * - Corner
     - Runs failed
     - Every step within 1.5%
     - Within 0.75%
     - Worst step error
     - Worst margin (trim steps)
     - CAL_ERR
   * - tt
     - 0
     - 20 of 20
     - 12 of 20
     - 1.05%
     - 5.25
     - 0
   * - slow_cold
     - 0
     - 20 of 20
     - 10 of 20
     - 1.17%
     - 4.46
     - 0
   * - fast_hot
     - 0
     - 20 of 20
     - 11 of 20
     - 0.98%
     - 5.80
     - 0

No run's trim falls at a carry. The stretch figure, every step within 0.75% in 19 of 20 runs, is not
met at any corner. The sweep before the comparator change gave the same worst errors with 10, 9 and
11 runs within 0.75% and margins of 5.26, 4.51 and 5.79 steps. The calibration bench measures the
trip point on branch 0 only (the cmp testbench), so the load-dependent trip error of the larger
branches (Replica and comparator reference, Verification) is not in these figures.

.. list-table:: Replica branch share of the eight, sigma over mean (%), same runs
   :header-rows: 1

   * - Corner
     - b0
     - b1
     - b2
     - b3
     - b4
     - b5
     - b6
     - b7
   * - tt
     - 0.27
     - 0.27
     - 0.28
     - 0.23
     - 0.16
     - 0.18
     - 0.13
     - 0.20
   * - slow_cold
     - 0.29
     - 0.29
     - 0.30
     - 0.25
     - 0.18
     - 0.20
     - 0.14
     - 0.21
   * - fast_hot
     - 0.24
     - 0.24
     - 0.25
     - 0.20
     - 0.14
     - 0.17
     - 0.11
     - 0.18

Every branch is within the plan's 0.3%. The branch currents themselves spread by 0.7 to 0.9% together,
which is the bias block's mismatch moving VBN; the shares leave that out, and so does the search,
since cells and branches follow VBN alike.

A sample took 14 to 18 s of CPU on the first cells (user time of the whole sweep divided by its runs, with the machine shared), most of it in the cmp testbench's eight transients. One run at tt on the rebuilt cells took 22 s of wall time (signoff sim, schematic array). No row uses the bench yet, so CI does not run it; its time limit is 2 minutes.

Cells against the replica over the corners
------------------------------------------

benches/track.sp holds the bias block at FS 160, the array and the replica. Each cell's X node goes
through a CAL switch of its steering cell's size into a copy of VPRE, and the replica's branches go
one at a time into CAL at the same level. It takes operating points at trim codes 8, 0, 1 and 15 for
every cell and one for each branch (benches/track_post.py, benches/tracking.py). The figures below
come from ``signoff sim signoff/dalsine.toml track`` at the three corners and ``signoff sim
tools/crossed.toml track`` (``make crossed``) at the crossed ones, on the extracted array. The plan
asks for every cell within ±2% of its branch, every branch share within ±0.2% and a trim step of
0.9 to 1.25% of the cell at every corner; all three hold everywhere. The bench holds no resistor or
capacitor of the kit in its DC paths, so the crossed passives give the figures of their process
corner.

.. list-table:: benches/track.sp, extracted array, every trim at code 8, no mismatch
   :header-rows: 1

   * - Corner
     - Cell over its branch, less 1 (%)
     - Worst branch share (%)
     - Trim step (% of the cell)
     - Null code
     - Untrimmed step error (%)
   * - tt, 1.8 V, 27 C
     - −1.02 to +0.31
     - +0.04
     - 1.06 to 1.09
     - 7.7 to 9.0
     - 0.70
   * - slow_cold, ss, 1.62 V, 0 C
     - −1.63 to +0.00
     - −0.19
     - 0.99 to 1.04
     - 8.0 to 9.6
     - 0.79
   * - fast_hot, ff, 1.98 V, 85 C
     - −0.54 to +0.37
     - +0.13
     - 1.09 to 1.17
     - 7.7 to 8.5
     - 0.61
   * - ss, 1.98 V, 0 C
     - −1.32 to +0.29
     - −0.18
     - 1.05 to 1.08
     - 7.7 to 9.3
     - 0.81
   * - ff, 1.62 V, 85 C
     - −0.82 to +0.04
     - +0.13
     - 1.07 to 1.10
     - 8.0 to 8.7
     - 0.59
   * - ss, 1.62 V, 85 C
     - −1.42 to −0.13
     - −0.04
     - 1.05 to 1.07
     - 8.2 to 9.4
     - 0.68
   * - ff, 1.98 V, 0 C
     - −0.97 to +0.32
     - +0.06
     - 1.06 to 1.11
     - 7.7 to 8.9
     - 0.68
   * - ss, 1.62 V, 0 C, res and cap low
     - −1.63 to +0.00
     - −0.19
     - 0.99 to 1.04
     - 8.0 to 9.6
     - 0.79
   * - ff, 1.98 V, 85 C, res and cap high
     - −0.54 to +0.37
     - +0.13
     - 1.09 to 1.17
     - 7.7 to 8.5
     - 0.61

The null code is where a cell would equal its branch on its mean trim step; the search lands within
half a step of it, and code 7.5 is the centre of the range. With 20 mismatch samples at tt the cells
stay within −1.71% to +1.48% of their branches (schematic array, ``signoff sim ... track --samples 20``).

Crossed corners
---------------

Each block's shortest bench was run once at the crossings that the specification's ranges allow
(``make crossed``, signoff sim with tools/crossed.toml, no mismatch): ss at 1.98 V and 0 C, ff at
1.62 V and 85 C, ss at 1.62 V and 85 C, ff at 1.98 V and 0 C, and the passives crossed (ss with
res and cap low at 1.62 V and 0 C, ff with them high at 1.98 V and 85 C). The array is the drawn
one's extraction. The track figures are in the table above.

.. list-table:: Crossed corners, one run each
   :header-rows: 1

   * - Corner
     - cmp offset_na
     - cmp_search trip_na
     - step settle_ns
     - crossing, worst area a boundary (mV·ns)
     - crossing, rise less fall delay (ps)
   * - ss, 1.98 V, 0 C
     - 147
     - 81
     - 1.14
     - 0.18
     - +5.3
   * - ff, 1.62 V, 85 C
     - 16
     - 44
     - 1.16
     - 0.20
     - −1.4
   * - ss, 1.62 V, 85 C
     - 72
     - 31
     - 1.53
     - 0.12
     - −8.3
   * - ff, 1.98 V, 0 C
     - 47
     - 6
     - 1.22
     - 0.17
     - +7.7
   * - ss, 1.62 V, 0 C, res and cap low
     - 28
     - 6
     - 1.69
     - 0.20
     - −2.2
   * - ff, 1.98 V, 85 C, res and cap high
     - 191
     - 119
     - 1.21
     - 0.21
     - +11.8

No block stopped working and no row was missed at a crossing: the comparator stays within its
192 nA (no mismatch), the full-scale step settles within 3 ns, every crossing area is within the
plan's 0.5 mV·ns, and the rise and fall delays are within the plan's 30 ps of each other. At ff,
1.98 V, 85 C with res and cap high the cmp testbench's trip point lies 191 nA below balance, 1 nA
inside the row with no mismatch, and cmp_search's 119 nA (Replica and comparator reference, Open
problems). The cmp and cmp_search columns (schematic, no array in the benches) come from
``make crossed CROSSED_BENCHES="cmp cmp_search"`` after the comparator gained the inverters before
its set-reset latch, the step column (extracted array) from ``signoff sim tools/crossed.toml step``
at each corner after the comparator's dummy gained its REPSEL capacitors and the OUTB gate driver
changed, the crossing columns from the runs of the design note "Transient at every segment
boundary", section "Rising and falling delays". The comparator on the whole core's CAL load
(cmp_core) was not run at the crossed corners. No crossed case was added as a row of
signoff/dalsine.toml, since none missed a row.

Before those two changes the same benches gave the same picture except for the delays: rise and
fall were 45 ps apart at ss, 1.62 V, 85 C and 57 ps apart with ss and the passives low, as at
slow_cold. The crossing bench's residual, the part of a step's area that its fit leaves, then
reached 3.1 to 3.3 mV·ns for rising steps at ff, 1.62 V, 85 C and ss, 1.62 V, 85 C, against 0.5 to
1.1 mV·ns elsewhere; that was not looked into further.

Bench runs
----------

The runs below were made with ``signoff sim`` while the first cells were brought up, one bench at one corner, all on the schematic, before the cells, the replica and the retiming latches were rebuilt; they are kept as the record of that circuit. The README's results, on the rebuilt circuit with the drawn array's extraction, come from the whole ``signoff run`` of CI. One change fell between these runs: the logic now turns the replica off at the FS restore rather than at READY. The column "Logic" says which version a run used.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Figures
     - CPU (min)
     - Logic
   * - top
     - tt
     - ready_cycles 171, sfdr_db 52.1, power_mw 8.73
     - 21.1
     - replica off at READY
   * - top
     - slow_cold
     - ready_cycles 171, sfdr_db 49.0, power_mw 7.47
     - 18.6
     - replica off at READY
   * - top
     - fast_hot
     - ready_cycles 171, sfdr_db 52.0, power_mw 9.82
     - 16.6
     - replica off at the FS restore
   * - step
     - tt
     - settle_ns 1.52
     - 3.2
     - replica off at the FS restore
   * - step
     - slow_cold
     - settle_ns 1.77 (2.81 before the change)
     - 3.5
     - replica off at the FS restore
   * - step
     - fast_hot
     - settle_ns 1.58
     - about 4
     - replica off at READY
   * - substep
     - tt
     - error_lsb 0.018
     - 13.6
     - none in the bench
   * - substep
     - slow_cold
     - error_lsb 0.019
     - 13.0
     - none in the bench

The substep bench drives the decoded inputs from bench sources and has no logic. The cmp runs with 20 mismatch samples at each corner are listed in the comparator reference.

Interpolated sub-steps
----------------------

The substep testbench holds dalsine_datapath (the core without its clock block) with the retiming
latches held open, so no clock runs, and steps the decoded inputs through the 256 codes from bench
sources, one every 10 ns, into the load's DC equivalent. Each code is read 9.5 ns after its step.
It uses Gear integration, since the trapezoidal rule left the output current ringing point to point
(design note "Substep bench over its CPU budget").

.. list-table:: ``signoff sim signoff/dalsine.toml substep --corner CORNER``, extracted array
   :header-rows: 1

   * - Corner
     - error_lsb (sub-steps)
     - Worst code
   * - tt
     - 0.030
     - 240
   * - slow_cold
     - 0.028
     - 240
   * - fast_hot
     - 0.032
     - 240

The row, at most 0.5 sub-steps at slow_cold, is met with the planted divider fault's 1.04 sub-steps
well above it (the fault applied by hand to a copy and run at slow_cold). Each run took about
3 minutes of wall time alone, 2.9 minutes of it ngspice's (6,311 time points at slow_cold).

Segment crossing and retiming latches
-------------------------------------

The crossing testbench (benches/crossing.sp) plays the tone's first 25 words, each held for two
sample periods, through dalsine_core with the decoded inputs from bench sources. Its figures before
and after the change of the steering cells, divider and clock are in the design note "Transient at
every segment boundary". Each run took about 3 minutes of CPU and 4,540 accepted time points at
tt (``signoff sim signoff/dalsine.toml crossing --corner tt``).

MID capacitance was estimated at tt by an AC run of the devices on MID alone, biased at their
operating point with cell 7 selected and 15 divider units on OUT: 325 fF before and 314 fF after,
plus the 30 fF wire estimate of dalsine_core, so about 344 fF against the 300 fF budget. This is a schematic estimate, not an extraction.

The retiming pulse and latch were run alone (dalsine_clock with 48 latches on CKR and CKRB,
ngspice directly) at the three corners, with CLK stopped for 3.3 µs high and then low while the
data input changed. Every latch kept its state through both stops.

.. list-table:: Retiming pulse and latch, schematic
   :header-rows: 1

   * - Corner
     - CLK falling edge to CKR rising (ns)
     - Pulse width (ns)
     - CLK falling edge to latch output (ns)
   * - tt
     - 0.21
     - 0.88
     - 0.64
   * - slow_cold
     - 0.55
     - 0.74
     - 1.20
   * - fast_hot
     - 0.17
     - 0.83
     - 0.46

The top bench was run at tt before and after the change, one at a time, without KLU. CPU time is
that of the ngspice process. Other simulations shared the machine during both runs.

.. list-table:: ``signoff sim signoff/dalsine.toml top --corner tt``, schematic
   :header-rows: 1

   * - Circuit
     - Devices in dalsine_core
     - sfdr_db
     - Settled transfer (dB)
     - ready_cycles
     - power_mw
     - Accepted time points
     - CPU (min)
   * - master-slave flip-flops
     - 1419
     - 52.1
     - 61.5
     - 171
     - 8.73
     - 45,817
     - 42
   * - pulsed latches, levelled MID path, 2 × 0.15 µm units
     - 1171
     - 52.1
     - 57.8
     - 171
     - 8.71
     - 46,626
     - 27.8
   * - the same with 2 × 0.5 µm units (committed)
     - 1171
     - 54.7
     - 61.5
     - 171
     - 8.72
     - 46,624
     - 20.2

The settled transfer is ``sfdr_settled_db`` of top_post.py on the same record; for the run before
the change it was computed afterwards from its top.txt. The top bench was not run at slow_cold or
fast_hot after the change.

Fitted over the 253 analysed samples with a step, as in the crossing testbench, the area per
boundary crossed fell from +0.99 and −0.64 mV·ns (rising, falling) to −0.01 and −0.05 mV·ns with
the 0.15 µm units and to +0.15 and −0.24 mV·ns with the 0.5 µm units, with delays of 0.769 and
0.810 ns. With the 0.15 µm units the whole record still gave 52.1 dB, because the settled transfer
lost 3.7 dB and the part of each sample's area that neither the delay nor the boundary count
explains grew from 0.54 to 0.84 mV·ns rms.

The step testbench at tt after the change gave settle_ns 1.38 (1.52 before) in 4.1 minutes of CPU
without KLU.

The substep testbench at slow_cold (``signoff sim signoff/dalsine.toml substep --corner
slow_cold``) gave error_lsb 0.129 at code 0 with 2 × 0.15 µm low-threshold divider units and 0.022
at code 240 with the committed 2 × 0.5 µm units, against 0.019 before and the 0.5 limit. Each run
took 14 minutes of CPU.

Whole circuit after the rebuild
-------------------------------

CI's ``signoff run`` on a clean clone, with the drawn array's extraction and every other block as
schematic, gave the figures of the README's results table. The top bench's final trim codes were 7 to
9 at tt (cells 3 and 12 at 7, cells 2 and 13 at 9), 8 or 9 at slow_cold and 7 or 8 at fast_hot,
with every trim at code 8 while RST_N was low and CAL_ERR low at every corner. The settled transfer
gave 61.5 dB at every corner against 54.4, 51.4 and 56.0 dB for the whole record.

Three top runs made before, with ``signoff sim ... top --corner CORNER --out ...`` at once on the
same commit but with the sample clock running 50 cycles at the start, gave the same SFDR, codes and
power, with 36,765 to 38,922 accepted time points; the ten-cycle start brought the points to 35,098
to 36,986 in CI.


Error model against the top bench
---------------------------------

The error model without mismatch stands beside the top bench, both from CI's ``signoff run`` on a
clean clone of commit b5df7e7, with the drawn array's extraction and every other block schematic.
The same model figures came from ``signoff sim signoff/dalsine.toml model`` at each corner before.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model SFDR
     - Model, levels alone
     - Top bench SFDR
     - Top bench, settled transfer
   * - tt
     - 59.5 dB
     - 62.5 dB
     - 54.8 dB
     - 61.5 dB
   * - slow_cold
     - 57.1 dB
     - 62.5 dB
     - 52.3 dB
     - 61.5 dB
   * - fast_hot
     - 59.7 dB
     - 62.5 dB
     - 55.9 dB
     - 61.5 dB

The static parts agree within 1 dB and the whole tone is 3.8 to 4.8 dB apart, against the goal of
3 dB at tt and the plan's aim of 1 dB (design note "Model against the transistors"). The model's
own figures over mismatch are in its reference (Error model, Figures).

The model against the transistors
---------------------------------

With all sixteen MID switches on its path deck and MID's capacitance from AC, the model without
mismatch (``signoff sim signoff/dalsine.toml model --corner CORNER --samples 0`` at slow_cold and
fast_hot, and CI's run at tt, commit abf8bfb) stands beside the top bench of CI's run held to two
cores of commit abf8bfb, both with the drawn array's extraction and every other block schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model SFDR
     - Model, levels alone
     - Top bench SFDR
     - Top bench, settled transfer
     - Apart
   * - tt
     - 59.61 dB
     - 62.28 dB
     - 57.22 dB
     - 61.23 dB
     - 2.39 dB
   * - slow_cold
     - 59.41 dB
     - 62.25 dB
     - 56.01 dB
     - 61.31 dB
     - 3.40 dB
   * - fast_hot
     - 58.46 dB
     - 62.29 dB
     - 57.07 dB
     - 61.13 dB
     - 1.39 dB

The specification's 3 dB at tt is met (goal sfdr_agreement_db in CI). The plan's aim of 1 dB at every
corner is not: the model still reads 1.4 to 3.4 dB high. MID's charge takes the model from 62.2 to
59.6 dB at tt, and its delay, unit and boundary terms take little more, while the transistors lose
4.0 to 5.3 dB from their settled transfer.

The form was first tried on the top bench's own records of CI's run of commit 3850bdc, the same
circuit (``make top_split TOP_RECORDS=... TOP_START=4.111e-6``, model/transient.py): each of the 256
analysed samples' area against its settled level, fitted on alternate samples and scored on the
others, and the record replayed from its settled levels with the fitted areas.

.. list-table::
   :header-rows: 1

   * - Terms
     - tt
     - slow_cold
     - fast_hot
   * - a delay for each direction and a constant: held-out rms, replayed SFDR
     - 0.44 mV·ns, 61.23 dB
     - 0.62 mV·ns, 61.33 dB
     - 0.45 mV·ns, 61.14 dB
   * - and the units moved by direction and MID's current change
     - 0.32 mV·ns, 57.59 dB
     - 0.45 mV·ns, 56.30 dB
     - 0.29 mV·ns, 57.39 dB
   * - and an area for each kind of cell move, weighted by the cell's current
     - 0.31 mV·ns, 57.35 dB
     - 0.43 mV·ns, 55.67 dB
     - 0.28 mV·ns, 57.37 dB
   * - the measured areas replayed, one point a sample
     - 56.63 dB
     - 55.33 dB
     - 56.99 dB
   * - the record itself
     - 57.19 dB
     - 56.07 dB
     - 57.10 dB

The full set replays the records within 0.16, 0.40 and 0.27 dB. On this circuit the units and MID's
current change carry most of the transient, and the kinds of cell move add 0.01 to 0.02 mV·ns. The
review's split of an earlier circuit (0.69, 0.98, 0.59 mV·ns with delays alone) is not reproduced
because the MID path has since been repaired. The one-point replay of the measured areas itself lies
0.1 to 0.7 dB below the records, which bounds how closely a form of one area a sample can follow them.

Supply through the package
--------------------------

Every other testbench feeds dalsine_core from an ideal VDD. The package testbench
(benches/top_supply.sp, ``make supply``) is the top testbench with VDD and VSS reaching the IP
through a bond wire of 1 nH and 0.1 Ω each and a pad of 1 pF to the board's ground, from an ideal
board supply. The output terminations stay on the board's VDD, so the output current enters through
OUT and OUTB and leaves through the VSS wire alone, while the IP's own current goes out through the
VDD wire and back through the VSS wire. The logic's bridges keep the board's levels, because d_cosim
refers them to node 0.

The IP's decoupling, dalsine_decap inside dalsine_core, sees the two wires as one loop of 2 nH. It
holds 407 pF of MIM capacitors, a mim_m3_1 under a mim_m3_2 on each 30 × 30 µm footprint, in
100,800 µm²: 102 pF directly across the pins and 305 pF behind 2 Ω of poly. The supply's
code-dependent current is the charge that the switch and divider drivers draw at each clock edge,
which depends on the cells being switched. The 407 pF hold that charge to 2.5 mV a pC. With the loop
they resonate near 180 MHz, above the 125 MHz to which spurs are searched and below the 250 MHz
clock. The resistor is close to the loop's characteristic impedance of 2.2 Ω and holds the peak to
4.6 Ω at 191 MHz, against 25 Ω undamped (AC of the package and the decoupling alone).

Both runs were made at tt on commit 488bead, ``make supply`` and ``signoff sim signoff/dalsine.toml
top --corner tt`` (``build/supply/package_tt`` and ``build/supply/ideal_tt``), schematic with the
drawn array's extraction. The ripple is v(VDD_IP) − v(VSS_IP) peak to peak over the 256 analysed
samples, and the ground bounce v(VSS_IP) peak to peak against the board's ground. Commit 46d10ff later doubled VBC's bias current and halved its added decoupling; these figures
were not taken again after it.

.. list-table:: Top testbench at tt
   :header-rows: 1

   * - Supply
     - sfdr_db
     - sfdr_settled_db
     - power_mw
     - Ripple across the pins (mV)
     - Ground bounce (mV)
     - Accepted time points
     - CPU (min)
   * - ideal
     - 57.14
     - 61.23
     - 9.001
     -
     -
     - 36,419
     - 8.8
   * - package
     - 57.28
     - 61.09
     - 8.999
     - 5.37
     - 64.5
     - 106,824
     - 26.6

The tone loses nothing through the package (0.14 dB more), against the 1 dB beyond which the design
would change, and the settled transfer loses 0.14 dB. READY came after 171 cycles in both runs with
CAL_ERR low, and the search ended at the same trim codes. The two pads resonate with the two wires
in parallel near 5 GHz, where only the wires' 0.1 Ω damps the package's impedance from VSS_IP to
the board's ground; that ringing, common to both pins, is the likely cause of the ground bounce and
of the threefold time points.


MID path operating points
-------------------------

The selected cell k reaches the outputs through its MID switch, MID and the divider, while the cells
below k sit on OUT and those above on OUTB. At every corner and crossed corner the selected cell's
MID switch must stay saturated with MID − X_k ≥ Vdsat + 50 mV, every cascode and source must keep
Vds ≥ Vdsat + 50 mV, and X must give up at most 4 fC when its cell moves between OUT, MID and OUTB.

The midop testbench holds dalsine_datapath at DC with the retiming latches held open, the decoded
inputs from bench sources and the output load. It takes an operating point at each code 16k + 8 for
k = 0 to 15, and at the two decodes that put every cell on OUTB (as in calibration) and every cell on
OUT, so X of every cell is known on OUT, MID and OUTB. The charge of a move is C_X times the change
of X between neighbouring segments (X on OUTB with cell k − 1 selected, on MID with k, on OUT with
k + 1), and the larger of the two moves is given. C_X is Im(Y)/ω of the admittance that a unit AC
current into X sees at 200 MHz with every cell on OUTB. At 10 MHz and below, the switches' gm, 100
to 1000 times ωC there, leaves Im(Y) within the solver's precision, so the bench fails a run in which
C_X moves by more than 10% from 100 to 400 MHz. The MID switch's margin is MID − X_k less the Vdsat
that the model reports for that switch. The cascode and source margins are Vds − Vdsat of each
cell's two devices as the model reports them, worst over all 18 operating points. Because the
extraction renumbers the array's devices, ``make midop`` runs the bench twice at each corner: on
the drawn array's extraction, whose wiring holds most of C_X, for X, MID and the charge, and on the
schematic array (``--schematic --at schematic_array=1``) for the cascode and source margins. The
steering cells and the divider are schematic in both runs, which agree on the MID margin and the
lowest X within 0.1 mV.

The figures below come from ``make midop`` on commit b638b33, with the steering cells and the
divider schematic. Each run took under a minute, most of it reading the models.

.. list-table:: Worst figures over the 16 cells, the cascode and source from the schematic array
   :header-rows: 1

   * - Corner
     - MID switch, Vds − Vdsat (mV)
     - X charge a move (fC)
     - Lowest X (V)
     - Cascode, Vds − Vdsat (mV)
     - Source, Vds − Vdsat (mV)
   * - Budget
     - ≥ 50
     - ≤ 4
     - about 0.40 at slow_cold
     - ≥ 50
     - ≥ 50
   * - tt (1.8 V, 27 C)
     - 106
     - 0.48
     - 0.808
     - 361
     - 114
   * - slow_cold (ss, 1.62 V, 0 C)
     - 92
     - 0.92
     - 0.598
     - 193
     - 99
   * - fast_hot (ff, 1.98 V, 85 C)
     - 103
     - 2.19
     - 1.026
     - 508
     - 136
   * - ss, 1.98 V, 0 C
     - 121
     - 0.84
     - 0.917
     - 491
     - 112
   * - ff, 1.62 V, 85 C
     - 80
     - 1.87
     - 0.693
     - 193
     - 123
   * - ss, 1.62 V, 85 C
     - 53
     - 1.60
     - 0.610
     - 97
     - 121
   * - ff, 1.98 V, 0 C
     - 133
     - 3.13
     - 1.011
     - 598
     - 111
   * - ss, 1.62 V, 0 C, res and cap low
     - 92
     - 0.92
     - 0.598
     - 193
     - 99
   * - ff, 1.98 V, 85 C, res and cap high
     - 103
     - 2.19
     - 1.026
     - 508
     - 136

Every requirement holds at every corner. The MID switch keeps at least 53 mV over its Vdsat,
the least at ss, 1.62 V, 85 C, every cascode at least 97 mV and every source at least 99 mV,
and X gives up at most 3.1 fC a move. X moves by a few millivolts between its three switches,
because the MID switch is 1.6 times as wide as the output switches. Cell 0 reaches OUTB only when
every cell is there, and cell 15 reaches OUT only in the decode beyond code 255, so their outer
moves are bounds rather than moves of normal operation.

.. table:: Each cell selected at slow_cold (ss, 1.62 V, 0 C), extracted array

   ====  =======  ============  ============  =============  ==========  ===========  ========  ===========
   Cell  MID (V)  X on OUT (V)  X on MID (V)  X on OUTB (V)  Vdsat (mV)  Margin (mV)  C_X (fF)  Charge (fC)
   ====  =======  ============  ============  =============  ==========  ===========  ========  ===========
   0     0.992    0.637         0.636         0.633          106         250          18        0.06       
   1     0.933    0.657         0.657         0.654          106         170          43        0.15       
   2     0.901    0.602         0.607         0.599          129         165          60        0.50       
   3     0.877    0.606         0.612         0.603          133         131          82        0.73       
   4     0.861    0.609         0.616         0.606          133         112          84        0.79       
   5     0.848    0.608         0.615         0.606          132         101          105       0.92       
   6     0.840    0.609         0.615         0.608          131         95           111       0.77       
   7     0.836    0.608         0.613         0.607          131         92           116       0.70       
   8     0.836    0.607         0.613         0.608          131         92           116       0.70       
   9     0.840    0.608         0.615         0.609          131         95           111       0.77       
   10    0.848    0.606         0.615         0.608          132         101          105       0.92       
   11    0.861    0.606         0.616         0.609          133         112          84        0.79       
   12    0.877    0.603         0.612         0.606          133         131          82        0.73       
   13    0.901    0.599         0.607         0.602          129         165          60        0.50       
   14    0.933    0.654         0.657         0.657          106         170          43        0.15       
   15    0.992    0.633         0.636         0.637          106         250          18        0.06       
   ====  =======  ============  ============  =============  ==========  ===========  ========  ===========

.. table:: Each cell selected at fast_hot (ff, 1.98 V, 85 C), extracted array

   ====  =======  ============  ============  =============  ==========  ===========  ========  ===========
   Cell  MID (V)  X on OUT (V)  X on MID (V)  X on OUTB (V)  Vdsat (mV)  Margin (mV)  C_X (fF)  Charge (fC)
   ====  =======  ============  ============  =============  ==========  ===========  ========  ===========
   0     1.458    1.079         1.067         1.071          118         272          15        0.17       
   1     1.389    1.109         1.090         1.101          122         178          39        0.74       
   2     1.352    1.049         1.033         1.041          148         170          50        0.78       
   3     1.325    1.053         1.028         1.045          162         135          70        1.75       
   4     1.306    1.053         1.026         1.046          168         112          69        1.83       
   5     1.292    1.051         1.029         1.046          156         106          88        1.95       
   6     1.283    1.050         1.028         1.047          151         104          92        2.07       
   7     1.278    1.049         1.026         1.048          149         103          97        2.18       
   8     1.278    1.048         1.026         1.049          149         103          97        2.19       
   9     1.283    1.047         1.028         1.050          151         104          92        2.07       
   10    1.292    1.046         1.029         1.051          156         106          88        1.95       
   11    1.306    1.046         1.026         1.053          168         112          69        1.83       
   12    1.325    1.045         1.028         1.053          162         135          70        1.75       
   13    1.352    1.041         1.033         1.049          148         170          50        0.78       
   14    1.389    1.101         1.090         1.109          122         178          39        0.74       
   15    1.458    1.071         1.067         1.079          118         272          15        0.17       
   ====  =======  ============  ============  =============  ==========  ===========  ========  ===========

MID's effective capacitance
---------------------------

MID's effective capacitance is Im(Y)/ω of the admittance that a unit AC current into MID sees, with
dalsine_datapath held at a static code with the retiming latches open (benches/midcap.sp, 2 to
200 MHz, taken at 20 MHz, where it moves by under 1% over a decade). It includes the selected cell's
X node wherever the MID switch lets X follow MID. The figures come from ``make midcap`` on commit
b638b33 (schematic steering and divider with the drawn array's extraction), with cells 0, 7 and 15
selected at sub-steps 0, 8 and 15; the run on commit 488bead, before VBC's bias changed, gave the
same figures within 0.1 fF.

.. list-table:: Largest of cells 0, 7 and 15, and MID's level with cells 0 and 7
   :header-rows: 1

   * - Corner
     - Sub-step 0 (fF)
     - Sub-step 8 (fF)
     - Sub-step 15 (fF)
     - MID, cell 0 / cell 7 (V)
   * - tt
     - 250.5
     - 250.5
     - 250.5
     - 1.216 / 1.053
   * - slow_cold
     - 257.3
     - 257.3
     - 257.3
     - 0.992 / 0.836
   * - fast_hot
     - 243.5
     - 243.5
     - 243.5
     - 1.458 / 1.278

The budget of 300 fF holds at every corner, and the sub-step no longer moves the figure: before
the repair cell 7 gave 231 fF at sub-step 0 and 338 fF at sub-step 15 at slow_cold, because its
triode MID switch let X7 follow MID. MID moves by 155 to 180 mV between cells 0 and 7, so 40 to
44 fC pass through the divider when the segment changes between them.

Drain currents of each transfer
-------------------------------

The crossing_units bench plays the crossing bench's 80 words with every steering switch's and
divider unit's drain current saved (ngspice's device currents, a 20 ps largest step). For each move
it takes the time at which the arriving switch's current rises through half the moved current and
the time at which the leaving one's falls through it; the overlap is the first less the second, so
a negative overlap breaks before it makes. The dip is how far the sum of the cell's or unit's
switch currents falls below the moved current. Each figure is the worst over the moves of its kind.
The figures come from ``make units`` on commit b638b33.

.. list-table:: Worst overlap (ps) and dip (%) by kind of move
   :header-rows: 1

   * - Move
     - tt
     - slow_cold
     - fast_hot
   * - unit to OUT
     - −138 / 100
     - −177 / 100
     - −125 / 100
   * - unit to OUTB
     - −162 / 76
     - −184 / 53
     - −143 / 89
   * - cell OUT to MID
     - −31 / 43
     - −39 / 44
     - −40 / 49
   * - cell OUT to OUTB
     - −22 / 32
     - −37 / 36
     - −19 / 33
   * - cell MID to OUT
     - −16 / 34
     - −35 / 37
     - −3 / 28
   * - cell MID to OUTB
     - −20 / 30
     - −32 / 34
     - −8 / 23
   * - cell OUTB to OUT
     - −34 / 47
     - −45 / 49
     - −27 / 42
   * - cell OUTB to MID
     - −39 / 56
     - −46 / 59
     - −42 / 57

Every kind still breaks before it makes. The units' worst cases are moves made while MID changes
cell, when the cell leaving MID lets go before the one joining it takes over and MID's current
itself dips, so the units' currents fall together whatever their gates do. Against commit b022c8f
(crossing_units at tt, 64 words after 4), the cells' worst overlaps went from −10 to −69 ps to
−16 to −39 ps and their dips from 28 to 82% to 30 to 56%. The units' make-before-break is open
(design note "The MID path").
