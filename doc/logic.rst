Logic
=====

The logic decodes the phase word for the switches in the CLK domain and runs the trim search in the
CLK_CAL domain. It is synthesisable SystemVerilog in ``rtl/``: ``dalsine_logic`` is the top module,
``dalsine_search`` holds the search, ``dalsine_decode`` the decode and ``dalsine_sync`` the two-flop
synchroniser used for every crossing and reset. Every flip-flop has an asynchronous reset to a
defined value, so no output is unknown after reset. The two clocks are asynchronous to each other.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``clk``
     - in
     - CKD, buffered CLK, 250 MHz, clocks the decode
   * - ``clk_cal``
     - in
     - CKC, buffered CLK_CAL, 50 MHz, clocks the search
   * - ``rst_n``
     - in
     - RST_N pin, asserted low asynchronously, released through a synchroniser in each domain
   * - ``cal_en``
     - in
     - CAL_EN pin, low skips the search
   * - ``word[7:0]``
     - in
     - WORD pins, sampled at the rising edge of ``clk``
   * - ``fs[7:0]``
     - in
     - FS pins, passed to ``fsi`` after the search
   * - ``cmp``
     - in
     - comparator decision, high when the cell current is larger than the replica current
   * - ``a[15:0]``, ``m[15:0]``, ``l[15:0]``
     - out
     - cells to OUT, cell to MID, divider units to OUT
   * - ``calsel[15:0]``
     - out
     - one-hot, the cell whose X node is on the CAL bus
   * - ``repsel[7:0]``
     - out
     - one-hot, the replica branch on the CAL bus
   * - ``trim[63:0]``
     - out
     - cell i's trim code on ``trim[4i+3:4i]``, MSB first
   * - ``fsi[7:0]``
     - out
     - full-scale code for the bias block
   * - ``pre``, ``stb``
     - out
     - comparator precharge and strobe enables
   * - ``calen``
     - out
     - CALMODE, enables the replica and the comparator
   * - ``ready``, ``cal_err``
     - out
     - READY and CAL_ERR pins

Every output comes straight from a flip-flop. The search outputs change only at rising edges of
``clk_cal`` and the decode outputs only at rising edges of ``clk``, except at an asynchronous reset.

Reset and synchronisers
-----------------------

.. list-table::
   :header-rows: 1

   * - Instance
     - Clock
     - Input
     - Reset value
     - Use
   * - ``reset_cal``
     - ``clk_cal``
     - 1
     - 0
     - reset of the search
   * - ``reset_clk``
     - ``clk``
     - 1
     - 0
     - reset of the decode and of the two synchronisers below
   * - ``cal_en_cal``
     - ``clk_cal``
     - ``cal_en``
     - 1
     - CAL_EN into the search, reset by RST_N directly
   * - ``calmode_clk``
     - ``clk``
     - ``calen``
     - 1
     - CALMODE into the decode
   * - ``ready_clk``
     - ``clk``
     - ``ready``
     - 0
     - READY into the decode

The CAL_EN synchroniser is released by RST_N itself rather than by the synchronised reset, so its
output is valid at the first edge on which the search leaves reset. CAL_EN and FS are static pins
and are not expected to change while they are used. ``cmp`` is sampled without a synchroniser,
because the comparator's SR latch holds it from the falling edge of CKC until after the next rising
edge.

Reset values of the outputs:

.. list-table::
   :header-rows: 1

   * - Output
     - Value
   * - ``trim``
     - code 8 in every cell (``0x8888888888888888``)
   * - ``fsi``
     - 160
   * - ``repsel``
     - branch 0
   * - ``pre``, ``calen``
     - 1
   * - ``calsel``, ``stb``, ``ready``, ``cal_err``, ``a``, ``m``, ``l``
     - 0

Search sequence
---------------

Edges are numbered from the first rising edge of CKC after RST_N rises, which is edge 0. The state
named for an edge holds from that edge to the next.

.. list-table::
   :header-rows: 1

   * - Edges
     - Phase
     - Outputs
   * - 0 to 1
     - reset synchroniser
     - reset values
   * - 2 to 17
     - bias wait, 16 cycles
     - reset values
   * - 18 to 161
     - search, 9 cycles a cell
     - see below
   * - 162 to 169
     - FS restore, 8 cycles
     - ``fsi`` follows FS, ``calsel`` 0, ``repsel`` branch 0, ``calen`` 0
   * - 170 on
     - ready
     - ``ready`` 1, ``repsel`` 0, ``fsi`` follows FS

READY therefore rises at edge 170, which is 2 + 16 + 16 × 9 + 8 = 170 cycles after edge 0.

The cells are taken in the order 0, 15, 1, 14, 2, 13, 3, 12, 4, 11, 5, 10, 6, 9, 7, 8. Replica
branch b serves cells b and 15 − b, so ``repsel`` selects branch min(i, 15 − i) and steps up once
every two cells. Cell n of this order starts at edge 18 + 9n. Within a cell:

.. list-table::
   :header-rows: 1

   * - Cycle
     - ``pre``
     - ``stb``
     - Trim of the cell after the edge
   * - 0
     - 1
     - 0
     - 8, the cell and its branch go on CAL
   * - 1
     - 0
     - 1
     - trial 1000
   * - 2
     - 1
     - 0
     -
   * - 3
     - 0
     - 1
     - bit 3 decided, trial bit 2
   * - 4
     - 1
     - 0
     -
   * - 5
     - 0
     - 1
     - bit 2 decided, trial bit 1
   * - 6
     - 1
     - 0
     -
   * - 7
     - 0
     - 1
     - bit 1 decided, trial bit 0
   * - 8
     - 1
     - 0
     -

Bit 0 is decided at cycle 0 of the next cell, or at edge 162 for the last cell. A decision reads
``cmp`` at the edge and keeps the trial bit when it is low. A high ``cmp`` means the cell is too
large, and because a higher code gives more current, the bit is cleared. The comparator captures
``pre`` and ``stb`` while CKC is low and acts on them in the following high phase, so the charge
integrates from the falling edge of an odd cycle to the falling edge of the next cycle, and the
decision is read at the rising edge after that.

CAL_ERR is set at the edge that decides a cell's last bit when the final code is 0 or 15, which is
the case exactly when every decision of that cell was high or every one was low. It stays set until
the next reset.

With CAL_EN low the search and the bias wait are skipped. ``fsi`` follows FS from edge 2, READY
rises at edge 10, every trim stays at code 8 and CAL_ERR stays low.

Decode
------

The decode is enabled when the synchronised READY is high and the synchronised CALMODE is low. While
it is enabled, the rising edge of ``clk`` loads

    a[i] = (i < k),    m[i] = (i = k),    l[j] = (j < f),    where WORD = 16k + f,

and while it is disabled it loads zeros, so WORD is ignored until READY. The retiming latches
capture A, M and L in a short pulse that starts at the following falling edge of CLK. After READY rises, the first
decoded word appears at the third rising edge of ``clk``.

Co-simulation
-------------

``rtl/dalsine_cosim.sv`` wraps ``dalsine_logic`` for d_cosim. Its input is
``din[20:0] = {clk, clk_cal, rst_n, cal_en, cmp, word, fs}`` and its outputs, concatenated, are
``{a, m, l, calsel, repsel, trim, fsi, pre, stb, calen, ready, cal_err}``, split into ``dout0`` to
``dout3`` of 32 bits and ``dout4`` of 21 bits. The split is needed because the Verilator shim of
d_cosim fails to compile a port wider than 64 bits and addresses bits with a shift of a 32-bit
integer. Verilator keeps ports of 17 to 32 bits in declaration order, so the five outputs reach
d_cosim as one 149-bit vector. The first node of each bracketed d_cosim vector is the most
significant bit.

The library is built by ``tools/build_cosim.sh`` into ``build/cosim/dalsine_cosim.so``:

    ngspice vlnggen -- --top-module dalsine_cosim -Wall rtl/dalsine_cosim.sv rtl/dalsine_logic.sv
    rtl/dalsine_search.sv rtl/dalsine_decode.sv rtl/dalsine_sync.sv

run in ``build/cosim``. vlnggen names its output after a ``.v`` source only, so it writes ``.so``,
which the script renames. The script also stops if the port order that Verilator generated is not
the one the subcircuit assumes.

``benches/dalsine_logic_cosim.inc`` contains the subcircuit ``dalsine_logic_cosim`` with the ports
``VDD VSS CKD CKC RST_N CAL_EN CMP WORD0..7 FS0..7 A0..15 M0..15 L0..15 CALSEL0..15 REPSEL0..7
TRIM0..63 FSI0..7 PRE STB CALEN READY CAL_ERR``.

.. list-table::
   :header-rows: 1

   * - Parameter or model
     - Value
   * - ``logic_delay``
     - delay of every output after the input edge that causes it, default 0 (d_cosim's minimum of
       1 ps is used then)
   * - ``cosim_library``
     - ``"$ROOT/build/cosim/dalsine_cosim.so"``
   * - input bridges
     - threshold at half of ``{vdd}``, 1 ps delay
   * - output bridges
     - 0 to ``{vdd}``, 100 ps rise and fall

The bridges are referred to ground, so VSS must be the ground node. VDD and VSS are not used
inside. Only one instance can be placed in a simulation, because d_cosim marks the library
irreversible and the shim keeps its state in static storage. A second transient after ``reset``
reloads the library and starts again from time zero.

Verilator applies the asynchronous reset only at an edge, and RST_N that is low from time zero has
none. The outputs therefore stay at zero until the first CKC edge in reset, after which the reset
values above appear. Testbenches must hold RST_N low over at least one CKC rising edge.

Tests
-----

``python3 -m pytest tests/test_logic_cosim.py`` runs the decks in ``tests/cases/logic_cosim_*.sp``
with one ngspice thread each in ``build/cosim/tests/``. It fails if the library is missing or older
than the RTL. The pin states are read from ``wrdata`` tables and compared after every CKC edge with
a reference of the sequence above.

.. list-table::
   :header-rows: 1

   * - Deck
     - Stimulus
     - Checks
   * - decode
     - CAL_EN low, words 0x35, 0xCA, 0x0F, 0xF0, 0x00, 0xFF, 0x5A
     - A, M, L zero before READY, each word decoded (0x35 gives A = 0x0007, M = 0x0008,
       L = 0x001F), FSI = FS, outputs within 0.2 ns of CKD
   * - reset
     - reset, release, reset again during the search, release
     - reset values at the pins before each release and 3 ns after the second assert, search
       restarting at edge 18
   * - search_low
     - CMP low
     - sequence, every trim 15, CAL_ERR high, READY at edge 170
   * - search_high
     - CMP high
     - sequence, every trim 0, CAL_ERR high, READY at edge 170
   * - search_mixed
     - CMP alternating every two cycles
     - sequence, trims 5 and 10, CAL_ERR low
   * - calen_low
     - CAL_EN low, ``logic_delay`` 1.5 ns
     - READY at edge 10, trims 8, CAL_ERR low, outputs 1.5 to 1.7 ns after their clock edge

Verification
------------

The testbench ``tests/logic/dalsine_logic_tb.sv`` runs ``dalsine_logic`` in Icarus against a
behavioural model of the analog side. Cell i gives its design step times 1 + e_i + 0.01 (c − 8) at
trim code c, where e_i is its set error. Replica branch b gives the step of cell b plus half a trim
step and serves cells b and 15 − b. The comparator goes high when the selected cell's current
exceeds the selected branch's by more than 40 nA. It captures ``pre`` and ``stb`` at a falling edge
of CKC and latches its decision at the next falling edge, which the logic reads at the rising edge
after that. CKD runs at 250 MHz and CKC at a period of 20.066 ns from an offset of 3.141 ns, so the
two clocks slip by 66 ps a cycle and no two rising edges coincide. The expected trim codes come from
a successive-approximation search that the testbench computes from the same currents, and the
expected outputs at every CKC edge from those codes and the search sequence above.

.. list-table::
   :header-rows: 1

   * - Case
     - Stimulus
     - Checks
   * - model
     - none
     - the testbench's own search gives code 8 for a cell 0.2% high, 12 for 3.8% low, 3 for 5% high
       and 0 for 11% high, and its decode of word 0x35 gives A = 0x0007, M = 0x0008 and L = 0x001F
   * - reset
     - RST_N low from time 0 with the clocks running
     - reset values of every output
   * - search
     - set errors of −3.8% to +3.3%, FS = 255, a new pseudo-random WORD every CKD cycle
     - outputs at 22 spot edges and at every edge from 0 to 199, final trim codes, READY at edge 170,
       ``fsi`` equal to FS from edge 162, 64 strobes each with one cell, one branch and a known trim
       selected and none of them changed during the integration, CAL_ERR low, A, M and L zero until
       the third CKD edge after READY and decoded from then on, then each of the 256 words decoded in
       turn with a new word every cycle
   * - cell 9 11% high
     - the errors of search with cell 9 at +11%
     - outputs at 3 spot edges and at every edge, then trim codes, READY, ``fsi`` and strobes as in
       search, CAL_ERR high (DR9)
   * - cell 9 5% high
     - the errors of search with cell 9 at +5%
     - as for cell 9 11% high, with trim code 3 and CAL_ERR low (DR9)
   * - reset in the search
     - cell 0 11% high, RST_N asserted after edge 60, then the errors of search
     - CAL_ERR high before the reset, reset values 0.3 ns after RST_N falls and after three CKC edges,
       then a whole search checked as in search except for the sweep of the 256 words
   * - CAL_EN low
     - FS = 93
     - outputs at every edge, READY at edge 10, ``fsi`` equal to FS from edge 2, no strobe, every trim
       at code 8, CAL_ERR low, decode after READY

The testbench prints a line starting ``fail:`` for each failed check, and ends with ``checks = N``
and ``failures = N``.

The reset test ``tests/logic/dalsine_logic_reset_tb.sv`` checks every one of the 149 output bits for
x or z at 92 points and prints a line starting ``unknown:`` for each unknown bit, then
``reset_unknowns = N``. The points are with RST_N low from time 0 before any clock edge, in reset
with the clocks running, at 40 CKC edges after each of two releases, 0.3 ns after a reset in the
search and at the three edges after it, and in a reset asserted with both clocks stopped. RST_N
starts unknown and is driven low at time 0. A variable that is initialised low in its declaration
gives the flip-flops no falling edge, so in Icarus every output would stay unknown.

``python3 benches/logic.py`` compiles both testbenches with ``iverilog -g2012``, runs them with
``vvp`` in the folder that ``SIGNOFF_DIR`` names, and prints ``failures = N`` and
``reset_unknowns = N``. ``make logic`` runs it in ``build/logic``. It exits with an error and prints
no figure when a tool is missing, a compilation or a simulation fails, or a log holds a line it does
not expect, a summary line that is missing, repeated or not a count, no checks, or a number of item
lines that differs from its count. signoff runs it as the bench ``logic`` for the rows
``logic_bench`` and ``logic_reset``, at tt only, because no corner bears on a zero-delay simulation.

The planted fault ``tests/faults/logic_cal_err_code.patch`` tests CAL_ERR on the stored code of the
cell, which still holds the trial of bit 0, instead of on the final code. With it applied to a copy,
the testbench reports 7 failures (CAL_ERR missing in the case with cell 9 11% high and in the
reset in the search) and the reset test none.

.. list-table::
   :header-rows: 1

   * - Run of ``benches/logic.py`` on this RTL
     - Checks
     - Result
   * - testbench
     - 359
     - ``failures = 0``
   * - reset test
     - 92 points, 149 bits each
     - ``reset_unknowns = 0``

The two runs take less than a second of CPU time together.

Flow
----

The logic is placed and routed by the stock OpenROAD flow (ORFS) for the sky130hd platform.
``flow/run.sh`` runs it from synthesis to the final report, without the GDS merge, in a work folder outside the sources
(``build/flow`` for ``make flow``, the run folder for the flow bench), then times each corner
alone. Yosys reads the four sources of ``dalsine_logic`` through its built-in slang frontend
(``SYNTH_HDL_FRONTEND = slang``), so no conversion step is needed, and ``dalsine_cosim.sv`` is left
out. The flow's ``make lvs`` is not run.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - core utilisation, aspect ratio, core margin
     - 40%, 1, 4 µm
   * - placement density
     - 0.65
   * - ``CORNERS``
     - slow (``ss_100C_1v60``), fast (``ff_n40C_1v95``), from the PDK's sky130_fd_sc_hd Liberty
   * - derate
     - 5%, ``set_timing_derate -early 0.95 -late 1.05`` in the SDC, on cell and net delays
   * - repair margins
     - setup 0.05 ns, hold 0.1 ns
   * - cell padding in placement
     - 1 site each side
   * - detailed routing
     - one access point a pin (``-min_access_points 1``)
   * - static IR drop
     - not analysed
   * - threads
     - 1 (``NUM_CORES``)

The core margin keeps the power grid's met4 stripe at the right core edge, with its via pads on
met3, away from the met3 pins. With the platform's margin the router was left with 13 met3 spacing
errors between VDD and those pins.

Most of the flow's time went into pin access and the router's repair passes. One access point a pin
and a site of padding beside each cell cut the flow bench from 153 to 72 CPU seconds, each alone on
one core (``signoff sim signoff/dalsine.toml flow``, commits 7bd4b8e and 98af337), with no routing
violation and the same slacks within 0.03 ns. A second thread shortens routing but adds
to its CPU time, so the flow runs with one.

The SDC (``flow/dalsine_logic.sdc``) is read by every step, so the derate is seen by the flow's own
repair and reports. Port delays count from the clock pins, and once the tree is built the clocks
are propagated, so the logic's clock latency lies on every port path. This is the physical case,
because CKD and CKC come from the same receivers in dalsine_clock that clock the retiming latches
and the comparator.

.. list-table::
   :header-rows: 1

   * - Clock or port
     - Against
     - Delay
     - Reason
   * - ``clk``
     -
     - period 4 ns
     - CKD, 250 MHz
   * - ``clk_cal``
     -
     - period 20 ns
     - CKC, 50 MHz
   * - both clocks
     -
     - asynchronous groups, uncertainty 0.1 ns, transition 0.15 ns
     - every crossing passes a two-flop synchroniser
   * - every input, every output
     -
     - transition 0.15 ns, load 20 fF
     - receivers in front, and a latch or switch gate with its wire behind
   * - ``word[7:0]``
     - rising ``clk``
     - input 2.0 ns
     - WORD changes at the falling edges of CLK
   * - ``a``, ``m``, ``l``
     - falling ``clk``
     - output max 0.0 ns, min −1.3 ns
     - the retiming latches open a gate delay after the falling edge and close 1.1 to 1.3 ns
       later (design review, DR1)
   * - ``cmp``
     - falling ``clk_cal``
     - input max 4.0 ns, min 0.0 ns
     - the sense latch evaluates from the falling edge, 4 ns are allowed for it and the SR latch
       behind it, and the SR latch holds the decision past the next rising edge
   * - ``trim``, ``calsel``, ``repsel``, ``fsi``, ``pre``, ``stb``, ``calen``, ``ready``,
       ``cal_err``
     - rising ``clk_cal``
     - output max 10.5 ns, min −0.2 ns
     - settled 0.5 ns before the falling edge, where the comparator's capture latches open and the
       integration starts, and held 0.2 ns past the rising edge that closes them
   * - ``rst_n``, ``cal_en``, ``fs[7:0]``
     -
     - false path
     - RST_N asserts asynchronously and is released through the reset synchronisers, CAL_EN
       passes its own synchroniser, and FS is static while the search samples it

OpenSTA makes the hold check of A, M and L between the next rising edge and the falling edge before
it, so the code launched at 4 ns must not reach the pins before the latches opened at 2 ns have
closed at 3.3 ns. The setup check gives the code the 2 ns to the falling edge, less the
uncertainty.

After the final report, ``flow/sta_corner.tcl`` loads the routed database, the committed SDC and the
OpenRCX extraction (``6_final.spef``) in OpenROAD with one Liberty at a time, which gives each
corner its own figures. The extraction is the platform's single RC corner. The same script at the
typical Liberty (``tt_025C_1v80``) gives the power. ORFS's own final report, with both corners in
one session, gave the same setup slack and a hold slack 12 ps lower (0.094 ns).

The flow bench (``benches/flow.py``, bench ``flow`` of signoff/dalsine.toml) runs ``flow/run.sh``
and prints the figures below. It fails if a tool, a report or a metric is missing or a value does
not parse, and a slack of OpenSTA's 1e30 (no path timed) is a failure.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - ``violations``
     - detailed routing DRC errors, plus nets that break the antenna rule after routing, plus
       endpoints with negative setup or hold slack and pins over their maximum slew or capacitance
       at the slow and fast corners
   * - ``setup_slack_ns``, ``hold_slack_ns``
     - worst over the two corners, with the derate; each corner alone as ``setup_slack_slow_ns``
       and so on
   * - ``power_typical_mw``
     - total power at the typical Liberty with OpenSTA's default switching activity
   * - ``cells``, ``cell_area_um2``, ``die_area_um2``
     - standard cells (tap cells included, fill cells not), their area, the die area

The figures below come from the flow bench in CI's run held to two cores on a clean clone of
commit cab03e9. The bench took 90 s of CPU with one thread beside other benches (README, Simulation
cost), against its limit of 15 minutes.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - fast
   * - worst setup slack
     - 0.130 ns
     - 1.272 ns
   * - worst hold slack
     - 0.367 ns
     - 0.109 ns
   * - setup and hold violations, maximum slew and capacitance violations
     - 0
     - 0
   * - total power, default activity
     - 1.98 mW
     - 2.91 mW

The routing has no DRC error and no antenna violation, so ``violations`` is 0, ``setup_slack_ns``
is 0.130 ns and ``hold_slack_ns`` is 0.109 ns. The design holds 1,137 standard cells with
9,965 µm² of cell area in a die of 144.8 × 144.8 µm (20,967 µm²). Before the flow's settings changed
(one run of commit 7bd4b8e) it held 1,146 cells, among them 168 flip-flops, 229 tap cells and 205
buffers, with 10,010 µm², and the worst setup path ran from the decode's registers to M. Synthesis
alone gave 7,486 µm². At typical the logic draws 2.51 mW with the default activity, which is not the tone's, so the figure is an
estimate.
