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
     - tests/test_sfdr.py: 62.16 dB on the ideal transfer, a planted spur, a DC offset, unequal spurs in both orders, a missing or garbled record.
   * - DR6
     - The charge on MID between segments lowers SFDR by 1.3 to 3.8 dB against a static model.
     - medium
     - MID capacitance kept under 300 fF (about 344 fF at tt after the change, over the budget; design note "Transient at every segment boundary"), and the model takes MID's charge from the divider and steering cells playing tone steps in its path deck.
     - ``signoff sim signoff/dalsine.toml model`` at the three corners: the model with and without MID's charge gives 59.5 and 61.6 dB at tt, 57.1 and 57.7 dB at slow_cold, 59.7 and 62.5 dB at fast_hot (Error model, Figures). The top bench gives 54.8, 52.3 and 55.9 dB, so the model still reads 3.8 to 4.8 dB high (design note "Model against the transistors").
   * - DR7
     - Steps at plus and minus 1.48% antisymmetric about mid-scale meet the 1.5% row and give 44.3 dB.
     - low
     - The budget is a post-trim sigma, and the model row judges SFDR directly.
     - tests/test_sfdr.py: that pattern gives 44.3 dB.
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
     - ``make calsweep``, tests/test_search.py.
   * - N5
     - A fault in the drawn array's SPICE cannot move a model figure once the benches simulate its extraction.
     - medium
     - Circuit faults go into blocks that stay schematic.
     - The planted faults in signoff/dalsine.toml and signoff/dalsine_array.toml; tests/faults/replica_branch_width.patch narrows replica branch 0's source by 3%, which the model's step_error row catches (3.72% at cell 0, slow_cold).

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
