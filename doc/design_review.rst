Design review
=============

The architecture was reviewed before design work by readers who had only the requirements and the architecture, and who worked concrete cases through it. Each fault they showed is listed here with its fix and with the test or run that covers it. Where that test comes with a later part, the row says so.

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
     - ``make dr1``: step and top with the co-simulation output delay at 0 and at 1.5 ns, switch-gate crossings compared. Output-delay constraints on A, M and L come with the flow.
   * - DR2
     - One PMOS mirror for all replica branches is either inaccurate (0.5% sigma at cells 0 and 15) or too slow after a branch change (1 to 3 uA off in the MSB window).
     - high
     - Each branch has its own PMOS mirror, kept on through the search and switched by REPSEL between CAL and a diode load near VPRE. Cells are taken in the order 0, 15, 1, 14 to 7, 8, and branch 0 is selected through the bias wait.
     - ``make dr2``: replica transient stepping REPSEL in search order at typical. The 20-sample replica run at every corner comes with the model.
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
     - MID capacitance kept under 300 fF (about 344 fF at tt after the change, over the budget; design note "Transient at every segment boundary"), and the model takes the MID term from a divider block run.
     - Comes with the model: divider and steer blocks playing the tone at typical, against the model with and without the term.
   * - DR7
     - Steps at plus and minus 1.48% antisymmetric about mid-scale meet the 1.5% row and give 44.3 dB.
     - low
     - The budget is a post-trim sigma, and the model row judges SFDR directly.
     - tests/test_sfdr.py: that pattern gives 44.3 dB.
   * - DR8
     - FS handed back in the cycle that READY rose, so the first tone samples have the wrong amplitude.
     - low
     - FS is restored, then 8 cycles pass before READY rises.
     - Search sequence in tests/test_logic_cosim.py. The tone at FS = 255 comes with the model's make targets.
   * - DR9
     - READY rose after a search ran off its range, with nothing reported.
     - low
     - CAL_ERR output.
     - tests/test_logic_cosim.py with the decision held high and held low. The behavioural cell 11% and 5% high comes with the logic bench.
