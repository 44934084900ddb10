Design review
=============

The architecture was reviewed before design work by readers who had only the requirements and the architecture, and who worked concrete cases through it. Each fault they showed is listed here with its fix and with the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - DR1
     - Retiming latches transparent while CLK is low pass the next code, which the zero-delay co-simulation launches within tens of ps, so the switches move 2 ns early.
     - high
     - Retiming latches opened by a short pulse that dalsine_clock makes from each falling edge of CLK (dalsine_steer, dalsine_divider). The logic keeps about 2 ns of setup; the pulse closes 1.1 ns (tt) to 1.3 ns (slow_cold) after the falling edge, which leaves 0.7 to 0.9 ns of hold before the next rising edge.
     - ``make dr1``: step and top with the co-simulation output delay at 0 and at 1.5 ns, switch-gate crossings compared. Output delays on A, M and L in the flow's SDC, met at the slow and fast corners by the flow bench (Logic, Flow).
   * - DR2
     - One PMOS mirror for all replica branches is either inaccurate (0.5% sigma at cells 0 and 15) or too slow after a branch change (1 to 3 uA off in the MSB window).
     - high
     - Each branch has its own PMOS mirror, kept on through the search and switched by REPSEL between CAL and a diode load near VPRE. Cells are taken in the order 0, 15, 1, 14 to 7, 8, and branch 0 is selected through the bias wait.
     - ``make dr2``: replica transient stepping REPSEL in search order at typical. ``make calsweep``: every branch into CAL at VPRE, 20 samples at each of three corners.
   * - DR3
     - A precharge enable launched by the same rising edge arrives 0.3 to 1 ns late and opens a runt precharge in mid-integration.
     - medium
     - The comparator captures PRE and STB while CLK_CAL is low.
     - ``make dr3``: cmp with PRE and STB launched 1 ns after the rising edge.
   * - DR4
     - The longest transistor runs overrun the CI time.
     - medium
     - CAL_EN pin to skip the search in the step bench, minutes = 45 on top, planted faults aimed at short rows.
     - Device count and CPU time of every bench at typical, and the CI wall time, are recorded in the README.
   * - DR5
     - The SFDR figure depended on the way it was computed (59.9 dB at one point a sample, 62.2 dB at 16), and counting the DC bin caps SFDR at 45 dB for a 0.28% offset.
     - medium
     - One routine in model/sfdr.py serves the top bench and the model, and the spur search starts at the first bin above DC.
     - tests/model/test_sfdr.py: 62.16 dB on the ideal transfer, a planted spur, a DC offset, unequal spurs in both orders, a missing or garbled record.
   * - DR6
     - The charge on MID between segments lowers SFDR by 1.3 to 3.8 dB against a static model.
     - medium
     - MID capacitance kept under 300 fF (about 344 fF at tt after the change, over the budget; design note "Transient at every segment boundary"), and the model takes MID's charge from the divider and steering cells playing tone steps in its path deck.
     - ``signoff sim signoff/dalsine.toml model`` at the three corners: the model with and without MID's charge gives 59.5 and 61.6 dB at tt, 57.1 and 57.7 dB at slow_cold, 59.7 and 62.5 dB at fast_hot (Error model, Figures). The top bench gives 54.8, 52.3 and 55.9 dB, so the model still reads 3.8 to 4.8 dB high (design note "Model against the transistors").
   * - DR7
     - Steps at plus and minus 1.48% antisymmetric about mid-scale meet the 1.5% row and give 44.3 dB.
     - low
     - The budget is a post-trim sigma, and the model row judges SFDR directly.
     - tests/model/test_sfdr.py: that pattern gives 44.3 dB.
   * - DR8
     - FS handed back in the cycle that READY rose, so the first tone samples have the wrong amplitude.
     - low
     - FS is restored, then 8 cycles pass before READY rises.
     - Search sequence in tests/test_logic_cosim.py and the logic testbench, which expects FSI to follow FS from 8 cycles before READY. ``make fs255``: the top bench with FS = 255 at the pins, the first analysed cycle's amplitude within 0.1% of the last (Verification records, Tone at FS = 255).
   * - DR9
     - READY rose after a search ran off its range, with nothing reported.
     - low
     - CAL_ERR output.
     - tests/test_logic_cosim.py with the decision held high and held low. The logic testbench expects CAL_ERR with a behavioural cell 11% high and none with one 5% high (Logic, Verification).

Review of the first landing
---------------------------

The circuit as first landed was read block by block against its CI records, and the work that followed was reviewed before it was built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - With every trim at code 8, cell 0 sat 12.2% below its replica branch at slow_cold and 11.1% above it at fast_hot, beyond the trim's range, and the replica's shape moved 1.4%. Cell quarters of 1.6 to 14.3 µm and replica sources of 2.94 to 9.59 µm length move apart over the kit's corners.
     - high
     - Cells, trims, trim biases, the VBN diode and the replica branches from one 1.6 × 2 µm finger, every device that carries a ratio at least five fingers wide (one model bin), cascodes from one 1 × 0.5 µm finger; replica branches built like cells, with low-threshold pfet mirrors (design note "Cells and replica apart over the corners").
     - ``signoff sim signoff/dalsine.toml track`` at the three corners and ``tools/crossed.toml`` at the crossed ones; ``make calsweep``; the shape row of signoff/dalsine_array.toml.
   * - R2
     - The segment crossing's transient costs about 10 dB: an area of +1.0 and −0.6 mV·ns for every segment boundary a sample crosses at tt.
     - high
     - The cell on MID reached the outputs 50 to 60 ps after the cells that cross a boundary whole. Low-threshold divider units of 2 × 0.5 µm, a MID switch as wide as the OUT and OUTB switches, and OUTB's select latched beside A and M bring the paths into step (design note "Transient at every segment boundary").
     - The crossing bench at three corners (at most 0.21 mV·ns a boundary); top at every corner.
   * - R3
     - A search that runs off its range passes unseen, since the top bench printed neither CAL_ERR nor the codes.
     - medium
     - The top bench prints cal_err and every final code, held by the rows reset_codes and search_in_range of signoff/dalsine.toml.
     - top at every corner in CI.
   * - R4
     - CI did not fit a machine of the project's kind: substep passed its 30 minutes and each top run took about 35 CPU minutes.
     - high
     - Top without KLU, with a 2 ns largest step and pulsed retiming latches (1,153 devices instead of 1,417, and 1,167 since the comparator's dummy capacitors); substep on dalsine_datapath with the retiming latches held open and no clock, one code every 10 ns into the load's DC equivalent; every bench's time limit at least twice its CPU time.
     - Time points and CPU time of every bench in the README.
   * - R5
     - An ngspice output file was committed.
     - low
     - Removed, and ignored.
     - .gitignore.
   * - R6
     - With KLU and a larger time step the co-simulated logic's trim outputs came out wrong from the first nanoseconds (cells 1, 4, 7, 10 and 13 at code 0 during reset).
     - high
     - No KLU in any deck that carries the co-simulation; the top bench prints every trim code at the end of reset.
     - Row reset_codes of the top bench at every corner.
   * - N1
     - CI does not fit a 2-core machine once the model, the flow and four faults are added.
     - high
     - A ledger per bench (top at most 37,000 time points, substep 5, cmp 0.25, shape 0.17 and model 0.5 CPU minutes a run), faults aimed at short rows. The model takes 0.78 CPU minutes a run (design note "Model over its time ledger").
     - CPU time of every bench and of the whole CI in the README.
   * - N2
     - A crossing term applied once a transition cannot make the model agree, since the tone crosses 2.4 boundaries a sample.
     - high
     - The crossing bench plays the tone's own word steps and gives an area per boundary crossed, for each direction.
     - The crossing bench at three corners; the model applies a delay and an area a boundary by direction, with an area a divider unit moved and MID's charge, fitted to its path deck's steps (Error model).
   * - N3
     - The trim range did not close at the first tolerances: cell-to-replica drift, shape, mismatch and the comparator took 7.9% of a 7.5% range.
     - high
     - Unit-based cells and replica, trim step held at 1.00 to 1.16% of a cell's current over the corners, trim centred on the measured drift.
     - ``make calsweep``: worst margin of 4.45 trim steps over 60 runs.
   * - N4
     - Nothing trimmed the array under mismatch before the layout.
     - medium
     - The search replayed in Python (model/search.py) on block runs.
     - ``make calsweep``, tests/model/test_search.py.
   * - N5
     - A fault in the drawn array's SPICE cannot move a model figure once the benches simulate its extraction.
     - medium
     - Circuit faults go into blocks that stay schematic.
     - The planted faults in signoff/dalsine.toml and signoff/dalsine_array.toml; tests/faults/replica_branch_width.patch narrows replica branch 0's source by 3%, which the model's step_error row catches (3.72% at cell 0, slow_cold); that fault was later retired for one on the model's one-run row (P3).

Review of the changed architecture
----------------------------------

The unit-based cells, trims and replica, the pulsed retiming latches and the segment-crossing mend were reviewed before the final runs by a reader who had no part in them and had only the specification and the changed design. The reader ran scratch decks without mismatch on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - V1
     - The comparator's fixed trip-point error grows with the load that the selected cell and branch put on CAL, and the cmp bench measures only branch 0 with 4 µm switches. In dalsine_core, with cell k at code 8 against branch k, the trip point lies 27 nA (tt) and 61 nA (fast_hot) from balance for cell 0, but 1.25 µA (tt), 0.60 µA (slow_cold) and 2.01 µA (fast_hot) for cell 7 and 1.55 µA for cell 4 at fast_hot. The dummy is matched to about 160 fF, while CAL carries about 410 fF with cell 7, so the latch kicks CAL and the dummy differently. Cells 4 to 11 end about 0.5% high at fast_hot, nearly in proportion to their steps, which acts mostly as a gain error.
     - medium
     - The dummy's load follows the selected branch. REPSEL1 to REPSEL7 each switch a MIM capacitor of 83 to 267 fF onto the dummy at its bottom plate, trimmed on the core's CAL load to balance slow_cold against fast_hot, and the fixed dummy capacitor was reduced by the switches' junctions, so branch 0 is unchanged. The replica's steering switch is not made a cascode. The comparator row is still measured, as defined, on the smallest branch.
     - cmp_core testbench (``signoff sim signoff/dalsine.toml cmp_core --at branch=B``) for cells and branches 0, 1, 4 and 7 at tt, slow_cold and fast_hot, extracted array, no mismatch: trip errors of −184 to 301 nA, from 1.3 µA (tt), 0.59 µA (slow_cold) and 2.3 µA (fast_hot) for cell 7 before. The comparator row with 20 samples at each corner, worst of 72, 84 and 116 nA. Branches 2, 3, 5 and 6 and mismatch on the core's load are not run (Comparator reference, Open problems).
   * - V2
     - The CAL capacitance budget (200 fF, at least 19 mV at 192 nA in 20 ns) holds in the cmp bench (160 fF) but not in the core for the larger cells: 194 to 200 fF with cell 0, 266 to 290 fF with cell 1 and 320 to 457 fF with cell 7 over the corners, since the replica's steering switch is in triode at tt and the cell's cascode at slow_cold. 192 nA is 0.5% of cell 0's step only; 0.5% of cell 7's step is 1.95 µA.
     - low
     - The budget is restated per branch as 0.5% of the branch's step in 20 ns, which every branch meets with margin. The load itself is unchanged by V1, whose dummy capacitors follow it instead.
     - Comparator reference, Budgets.

The reader found no fault in the DC tracking of cells and replica over tt, ss and ff at the supply and temperature extremes and at fs and sf, in the calibration level against the mission level of a cell (within 0.06% across the cells), in the search's sequence and timing, in the start-up budgets, or in the power. The timing of the pulsed latches at the corners, the start-up transient and the extracted array were not part of that review.

Review of the specification as built
------------------------------------

The circuit as built was read block by block, CI's run on a clean clone was repeated on a machine of
the project's kind and its top records were split by what moves in each sample. Each finding is
listed here with its repair, those on the MID path first, then those on the error model and on CI's
cost.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - S1
     - At ss, 1.62 V, 0 C with cell 7 on MID, MID was at 0.750 V and X7 at 0.669 V, so the MID switch had 81 mV against a Vdsat of 103 mV and ran in triode. X fell 59 mV whenever a cell joined MID and its 200 fF rode on MID, about 12 fC a move.
     - high
     - The divider units sit in an isolated p-well tied to MID, which takes the body effect out of their threshold and lifts MID by 80 to 90 mV at slow_cold. The steering switches run at 45 µA/µm to OUT and OUTB, which lowers X, and the MID switches are 1.6 times as wide, so that X stays within 40 mV whether its switch drains into MID or into an output. VBC is lower so that the cascodes keep their margin with X near 0.6 V.
     - ``make midop`` at the three corners and the six crossed ones (Verification records, MID path operating points).
   * - S2
     - Divider units broke before they made when they moved to OUT, GB falling 73 ps before GO rose at slow_cold, while units moving to OUTB overlapped.
     - high
     - Each unit's latch is written on both sides, with a weak forward inverter so that both sides move together, and GO and GB are each one inverter from it, with equal low-threshold pull-ups and long pull-downs. Judged from the drain currents a unit still breaks before it makes, in both directions, by 125 to 184 ps at worst, which comes from the moves made while MID changes cell (design note "The MID path").
     - ``make units``: every switch's drain current through the crossing bench's words at three corners (Verification records, Drain currents of each transfer). Open, on the pending list.
   * - S3
     - MID's pole and the units' gate charge depended on the segment: τ of 73 ps with cell 7 and 362 ps with cell 0, 146 mV of swing between them, 1.55 fC of gate charge a unit moved.
     - high
     - MID's effective capacitance is at most 300 fF at every corner and sub-step, and no longer depends on the sub-step since the MID switch is saturated. The units are narrower (1.4 µm at 0.3 µm), which halves their gate charge. The swing between segments is unchanged.
     - ``make midcap`` at three corners and sub-steps 0, 8 and 15 (Verification records, MID's effective capacitance). The crossing bench's split of its residual names the share of MID's current change.
   * - S4
     - The crossing bench held each word for two clocks, fitted no constant and printed a residual 4 to 13 times the area per boundary that it judged.
     - medium
     - The crossing bench plays 64 consecutive tone words one a clock, fits a delay for each direction and a constant, and prints residual_mvns and delay_skew_ps. A row of the project's own holds the skew within 30 ps at every corner, and the residual is printed against its aim of 0.4 mV·ns.
     - Crossing bench at three corners in CI (rows delay_skew and residual_aim).
   * - S5
     - Transfer timing was judged from gate voltages at VDD/2, while an on switch at ss, 1.62 V has about 29 mV of overdrive.
     - medium
     - Transfers are judged from drain currents: each switch's current through half of the moved current, and the dip of the sum.
     - ``make units`` (crossing_units bench at three corners).
   * - S6
     - The step bench played only 0 to 255 and back, where cells 0 and 15 carry the same current, so MID never moved.
     - medium
     - The step bench also plays 0 to 128 and back, the step that moves MID most, and prints settle_mid_ns, held by a row of the project's own at 3 ns at every corner.
     - Step bench at three corners in CI (row mid_step).
   * - S7
     - Every bench had an ideal VDD, so code-dependent supply bounce on the switch gates, the latches and the terminations never appeared.
     - medium
     - dalsine_decap, 407 pF of MIM capacitors with a damped part, is inside dalsine_core. The package bench feeds VDD and VSS through 1 nH and 0.1 Ω bond wires and 1 pF pads.
     - ``make supply`` against the top bench at tt (Verification records, Supply through the package).
   * - P1
     - X cannot move by 20 mV or less between OUT and MID for any switch size at one switch width, because of drain-induced barrier lowering over the 0.87 V between the drains.
     - high
     - The requirement is the charge, at most 4 fC a move. The MID switch is made wider than the output switches, which offsets the shift, so X moves 40 mV or less.
     - ``make midop``: the worst charge a move at every corner.
   * - P4
     - The locked residual depended on which steps were played: any 24 consecutive steps of the top records gave 0.58 to 0.84 mV·ns at tt against 0.72 over all 256.
     - medium
     - The crossing bench plays 64 consecutive steps, which lie within 10% of the whole period on the top records.
     - Crossing bench (benches/crossing.py, tests/benches/test_crossing.py).
   * - P5
     - A delay for each direction hides their skew, which alone leaves a second harmonic: 50 ps gives 57.4 dB.
     - medium
     - Row delay_skew of the project's own, at most 30 ps at every corner.
     - Crossing bench at three corners in CI.
   * - S8
     - With six bisections the comparator's trip point ends at ±787.5 nA, and the model only rejected ±792 nA or more, so a comparator stuck at one decision passed.
     - medium
     - The model reads the window (±0.8 µA) and the number of bisections from the comparator deck that ran, and fails a trip within one step (25 nA) of the window's edge, so at ±775 nA or beyond.
     - tests/model/test_errors.py: trips at ±787.5 and ±776 nA fail, at ±762.5 and ±774 nA pass, a deck without its bisection lines fails.
   * - S9
     - The model's terms had no test that could fail: compliance was tested only at 0, the MID ratio only at 1, MID's level never, and the unit-area and MID-charge terms only at zero.
     - medium
     - Known-answer tests for each term in both directions. Compliance now comes from a DC sweep of each output by −0.1 V with the cells held, 0.015 to 0.019%/V at the three corners, where the fit to the words' levels gave −0.17 to +0.50%/V of noise (model without mismatch, ``signoff sim`` at each corner, commit 26fc27b, extracted array).
     - tests/model/test_errors.py. 33 mutations (signs, factors of 2, swapped directions, a term left out) applied one at a time to a copy of the model each failed the suite.
   * - S10
     - The worst-of-edges test could not fail on a sum, since one edge had zero shift in both records.
     - low
     - Both edges shift by unequal nonzero amounts, in both orders.
     - tests/benches/test_measure.py, test_crossing_shift_is_the_worst_in_both_orders.
   * - S11
     - The model played the pin-FS cell record whenever the file existed, whatever its FS was.
     - low
     - The record is read exactly when FS is not 160, and a run fails if it is missing then or present otherwise.
     - tests/model/test_errors.py.
   * - S12
     - The model's path deck carried eight of MID's sixteen switches, fitted MID's capacitance to its steps and had no cell-move terms; the model read 4.7 dB above the transistors at tt.
     - high
     - The path deck holds all sixteen cells (cells 8 to 15 as held cells with their switches), takes MID's capacitance from AC (241 to 246 fF over CI's 60 mismatch runs of commit cab03e9, extracted array) and fits a delay, a unit area and a boundary area for each direction with MID's measured charge. The cell-move kinds are not in the form: on the top records they took the held-out residual down by 0.005 to 0.015 mV·ns, and fitted to the path deck's steps they traded against the delays (Error model, Parameters).
     - ``make top_split`` on the top records, and the model without mismatch against the top bench at three corners (Verification records, The model against the transistors).
   * - S13
     - CI did not fit a slower machine: 52 CPU minutes a top run and 121 s a model run on the project's slowest machine, over 200 minutes on two cores.
     - high
     - Each bench's CPU is held as a share of a top run (README, Simulation cost): the flow, step, crossing, cmp and model runs were cut, the model's planted fault moved to the one-run row, and the top run lost 8%.
     - Two-core CI in the README. Open, on the pending list.
   * - P2
     - Shares of a top run did not bound CI's time: CI came to 5.4 top runs, 130 to 141 minutes on two cores of the slowest machine.
     - high
     - The top run was to cost at most 0.7 of commit b022c8f's. With the same codes and an SFDR within 0.2 dB it reached 0.92: device bypass moved the codes and looser truncation moved the SFDR by up to 1 dB (design note "Top bench over its time limit").
     - Side-by-side top runs at tt (design note "Top bench over its time limit"). Open, on the pending list.
   * - P3
     - The model's share was smaller than its path deck alone, and the richer form needs more.
     - high
     - The charges come from an operating point, a DC sweep and AC, the timing from a 12-step transient; held cells, the trapezoidal rule and fewer steps cut a run from 27 s to about 12.7 s of ngspice. The model's planted fault is one divider unit four times as wide (tests/faults/divider_unit_wide.patch), 41.9 dB on the one-run row sfdr_model_typical (model at tt on a patched copy of commit 26fc27b, extracted array); the replica-width fault and its 20 reruns were retired.
     - The fault in CI (row sfdr_model_typical); model CPU in the README. The share of 1/60 is missed.
   * - S14
     - After a 1 the decision latch loaded XA more than XB: the trip lay 281 to over 390 nA below balance at fast_hot.
     - high
     - Two equal inverters between XA, XB and the latch.
     - Row comparator_search, 20 samples a corner.

Review of the changed MID path
------------------------------

The repaired MID path was reviewed before the final runs by a reader who had no part in it and had
only the specification and the changed circuit. The reader ran scratch decks without mismatch on the
schematic array at the three corners and at ss, 1.62 V, 85 C, ff, 1.62 V, 0 C and tt, 1.62 V, 85 C.
The circuit was then changed as below, and every figure in the verification records comes from the
changed circuit.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - M1
     - At ss, 1.62 V, 85 C with cell 0 on MID, X0 fell to 0.504 V and the cascode had 131 mV against a Vdsat of 178 mV, in triode. Cells 0 and 15 had 9 to 14 mV of margin on OUT or OUTB.
     - medium
     - VBC lowered further and made stiffer (62 µA into a diode of 3.4 µm), the switches of cells 0, 1, 14 and 15 at 25 µA/µm instead of 45, and the MID switches made 1.6 times as wide as the output switches, which lifts X on MID.
     - ``make midop`` at ss, 1.62 V, 85 C and the other corners.
   * - M2
     - Divider units broke before they made in both directions: with 15 units moving at ss, 1.62 V, 0 C both drain currents of unit 0 were zero at once and the units' sum fell to 22 µA of 365 µA.
     - high
     - M3, one cause, is repaired. The units still break before they make, worst when MID changes cell. An interlock between each unit's two drivers was tried and left more transient a sample (design note "The MID path").
     - ``make units``. Open, on the pending list.
   * - M3
     - The latch written on both sides did not move its two sides together: fQ was written against a full-size forward inverter and followed fS by 80 to 120 ps at ss, 0 C, and GO, which turns the unit on, hangs from fQ.
     - medium
     - The forward inverter is made weak (1 µm long), like the keeper.
     - ``make units``.
   * - M4
     - When 15 units move, their rising gates lift MID by about 180 mV at ss, 0 C through the gate-to-source capacitance, and the units' sum falls to 95 µA with both gates high.
     - medium
     - Narrower units (1.4 µm instead of 2 µm) carry less gate charge. No reduced-swing driver or compensating dummy was built; the share left is part of the units' and MID's term in the crossing bench's split.
     - Crossing bench's split at three corners.
   * - M5
     - The unit's comment gave the split's dependence on OUT − OUTB as under 0.05 sub-step, but the integral error at ss, 0 C in segment 0 is 0.14 sub-step (3.6% between units on OUT and on OUTB at 92 mV).
     - low
     - Comment corrected. The differential error, which the sub-step row holds, is 0.03 to 0.05 sub-step.
     - Substep row in CI.
   * - M6
     - With no cell on MID, as in reset and calibration, MID and its well float to 1.50 V at ss, 0 C and 1.90 V at ff, 85 C, so the first MID cell after READY must pull MID down about 0.45 V, longer than a sample.
     - low
     - No change. The first samples after READY are warm-up in every bench, and a pulse must not start within the first few samples after READY; the datasheet says so.
     - Top bench, whose 16 warm-up samples hold the settling.
   * - M7
     - The well's capacitance was 45 fF against 62 to 70 fF from the kit's junction values for the stated area, and the deep n-well's tie to VDD is not in the netlist, so LVS could not check it.
     - low
     - cwell is 55 fF for the narrower units' smaller well. The deep n-well tie and the well's junction go to the drawn switching core, whose extraction carries them.
     - ``make midcap``; the drawn switching core.
