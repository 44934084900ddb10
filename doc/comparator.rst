Replica and comparator
======================

During calibration the selected cell sinks its current from the CAL bus through its CAL switch, and
one branch of the replica sources a copy of the cell's design step into the same bus. The
comparator precharges CAL to VPRE, lets the difference of the two currents integrate on the bus for
20 ns, and resolves the sign in a sense latch. CMP = 1 means that the cell sinks more than the
replica. Both blocks are off while CALEN is low and then draw only leakage (5 nA at typical).

Replica
-------

Each of the eight branches is built like a cell of the array: source fingers of 1.6 × 2 µm on VBN
under as many cascode fingers of 1 × 0.5 µm on VBC, so that a branch and its cells move together over
process, supply and temperature (Cells and bias). An enable switch follows the cascode, then the
branch's own mirror of pfet_01v8_lvt. The mirror stays on through the whole search, and REPSEL moves
its output between CAL and a diode load. Branch b serves cells b and 15 − b, so the order of the
search (0, 15, 1, 14, ...) only ever steps the selected branch up.

.. list-table:: Ports of dalsine_replica
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     -
   * - VBN, VBC
     - input
     - gate biases of the array's source and cascode fingers, from dalsine_bias
   * - VPRE
     - input
     - not used inside the block; the diode loads sit near it by sizing
   * - CALEN
     - input
     - high enables every branch; low leaves the replica without current
   * - REPSEL0 to REPSEL7
     - input
     - one-hot, puts branch b on CAL
   * - CAL
     - output
     - the selected branch's current

The branch current is the step of a 4 mA full scale plus half a trim step, from 38.6 µA
(branch 0) to 392.3 µA (branch 7). Finger widths within 2% of 1.6 µm set each branch's ratio; they
were centred on the design shares over tt, ss and ff at 0 and 85 C and both supplies, with VBN from
dalsine_bias at IREF = 100 µA and FSI = 160 and CAL held at VPRE. Branches 0 and 1 run at six and
three times their step into 6:1 and 3:1 mirrors, which gives their sources the area for a sigma near
0.3%.

.. list-table:: Branch sizes (µm)
   :header-rows: 1

   * - Branch
     - Target (µA)
     - Source fingers × width
     - Mirror ratio
     - Mirror output W / L
   * - 0
     - 38.64
     - 54 × 1.58
     - 6:1
     - 175.7 / 11.38
   * - 1
     - 114.43
     - 78 × 1.60
     - 3:1
     - 427.8 / 9.35
   * - 2
     - 185.86
     - 42 × 1.62
     - 1:1
     - 545.0 / 7.34
   * - 3
     - 249.97
     - 57 × 1.60
     - 1:1
     - 632.9 / 6.32
   * - 4
     - 304.73
     - 69 × 1.61
     - 1:1
     - 698.1 / 5.73
   * - 5
     - 347.64
     - 79 × 1.61
     - 1:1
     - 746.3 / 5.36
   * - 6
     - 377.26
     - 86 × 1.60
     - 1:1
     - 776.7 / 5.15
   * - 7
     - 392.26
     - 89 × 1.61
     - 1:1
     - 792.1 / 5.05

Each mirror side is two equal multi-finger devices, so that no device is wider than 1000 µm, the
widest model bin. The mirrors run at 2.5 µA per square with 4000 µm² a side (branch 0: 2000 µm²,
which keeps its 6:1 mirror at a time constant near 35 ns). The low threshold leaves the mirror's gate
0.72 V above VSS at 1.62 V, ss, 0 C, so the cascode keeps 0.2 V, and the mirror's input and output
see 0.55 V and 0.47 V there. The steering pair and the mirror input's copy of it are
pfet_01v8_lvt of L = 0.35 µm with their gates at VSS or VDD; the copy carries r times the current at
r times the width. The diode load (nfet, L = 1 µm) holds the unselected side near VPRE.

.. list-table:: Operating points, CAL held at VPRE (benches/track.sp, schematic)
   :header-rows: 1

   * - Corner
     - VBN (V)
     - VPRE (V)
     - Branch source (V)
     - Mirror gate (V)
     - Mirror output (V)
   * - tt, 1.8 V, 27 C
     - 0.766
     - 0.996
     - 0.505 to 0.506
     - 0.99 to 1.00
     - 1.12 to 1.19
   * - ss, 1.62 V, 0 C
     - 0.789
     - 0.771
     - 0.462 to 0.464
     - 0.72
     - 1.10 to 1.15
   * - ff, 1.98 V, 85 C
     - 0.733
     - 1.248
     - 0.573 to 0.575
     - 1.30 to 1.31
     - 1.11 to 1.38

With CALEN high the replica draws its branch currents on both sides of the mirrors, about 4.6 mA from
VDD (2.43 mA on the source side, where branches 0 and 1 run at six and three times their step, and
2.20 mA at the outputs). The mirrors take
several hundred nanoseconds to start after CALEN rises, so RST_N must stay low for at least 0.5 µs
(Cells and bias, Start-up).

Comparator
----------

The comparator captures PRE and STB in latches that are open while CKC is low and hold while it is
high, so the logic's enables, launched by a rising edge, act one phase later. CAL and a dummy node
are precharged to VPRE during the high phases in which the captured PRE is 1. At the falling edge
the precharge opens and the difference current integrates on CAL. STB passes a second latch, open
while CKC is high, so it is still held through the following low phase. The sense latch evaluates
from the falling edge in which the held STB is 1 until the next rising edge, and a set-reset latch
keeps the decision on CMP. An enable that arrives late after a rising edge therefore cannot open a
precharge in the middle of an integration. The set-reset latch is driven through two equal
inverters on each of the sense latch's outputs, which rest in the same state through every reset
phase, so the sense latch sees the same load whichever decision is held and the trip point does not
depend on the decision before it.

.. list-table:: Ports of dalsine_comparator
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     -
   * - CAL
     - inout
     - calibration bus, precharged and sensed
   * - VPRE
     - input
     - precharge level from dalsine_bias
   * - CKC
     - input
     - buffered CLK_CAL
   * - PRE, STB
     - input
     - enables from the logic, captured while CKC is low
   * - CALEN
     - input
     - low disables precharge and strobe and clears CMP
   * - REPSEL1 to REPSEL7
     - input
     - the replica's branch selects, which add the branch's capacitor to the dummy
   * - CMP
     - output
     - 1 when CAL ended below the dummy, that is the cell current is the larger

The sense latch is a StrongARM latch with an nfet input pair (W = 8 µm, L = 1 µm, 1.7 mV sigma for
the pair), cross-coupled pairs of W = 2 µm, L = 0.5 µm and a tail of W = 4 µm. Its inputs sit at
VPRE, 0.74 to 1.2 V, which suits nfet inputs at every corner. The precharge switches are a
transmission gate of W = 8 µm (nfet) and 4 µm (pfet) on CAL and an equal one on the dummy, because
at VPRE neither device alone conducts well at every corner. They hold CAL within 5 mV of VPRE with
2 µA on the bus. The logic reads CMP at the rising edge 10 ns after the strobing edge. The slowest
decision of a search, whose input lies within one 12.5 nA step of the trip point, crossed VDD/2 at
most 2.1 ns after the strobing edge at tt, 7.4 ns at slow_cold and 1.2 ns at fast_hot in 20 mismatch
samples (cmp_search testbench, cmp_settle_ns), so it settles at least 2.6 ns before it is read.

When the tail turns on, the input pair draws 15 to 30 fC from CAL and from the dummy as its
channels form. The dummy is therefore loaded like CAL: an nfet with the drain area and overlap of
the sixteen cell switches (W = 4 µm each), a pfet with those of the replica's eight steering
switches, and a MIM capacitor of 4.7 × 4.7 µm for the wire and branch 0's mirror. The MIM capacitor
was trimmed in the cmp testbench so that the offsets at tt and fast_hot, which move in opposite
directions with it, are about equal. The offset depends on that match, so a change of the CAL
switches or of the replica's steering switches needs the dummy changed with it.

A larger cell and branch load CAL more, mostly through the selected mirror's output node, which
follows CAL through the steering switch. Each of REPSEL1 to REPSEL7 therefore adds a MIM capacitor to
the dummy. The capacitor's bottom plate is switched to VSS by an nfet of 1 µm for each 50 fF, so an
unselected capacitor adds only its switch's junction (about 25 fF for all seven, taken off the fixed
MIM capacitor). A narrower switch hides part of its capacitor from the kick, which lasts about
100 ps. The added load does not track the corners as CAL does. CAL grows from slow_cold to
fast_hot, while the MIM capacitors do not, so the capacitors were trimmed on the core's CAL load
to balance the trip errors at slow_cold and fast_hot.

.. list-table:: Dummy capacitors switched by REPSEL
   :header-rows: 1

   * - Branch
     - MIM side (µm)
     - Capacitance (fF, nominal)
     - Switch W (µm)
   * - 1
     - 6.29
     - 83
     - 1.7
   * - 2
     - 8.07
     - 135
     - 2.7
   * - 3
     - 9.31
     - 179
     - 3.6
   * - 4
     - 10.12
     - 211
     - 4.2
   * - 5
     - 10.78
     - 239
     - 4.8
   * - 6
     - 11.23
     - 259
     - 5.2
   * - 7
     - 11.40
     - 267
     - 5.3

Budgets
-------

.. list-table:: CAL capacitance at tt, from the slope of a 1 µA step
   :header-rows: 1

   * - Part
     - fF
   * - 15 cell switches, off (W = 4 µm, L = 0.15 µm)
     - 41
   * - selected cell switch and the comparator's own input
     - 32
   * - replica: eight steering drains and the selected mirror through its switch
     - 47
   * - wire estimate
     - 40
   * - total (budget 200 fF)
     - 160

The difference current integrates for 20 ns, so 192 nA gives 24 mV (budget at least 19 mV) in the
cmp bench. In dalsine_core CAL carries more when a larger cell and branch are selected (design review V2),
so the budget holds per branch as 0.5% of the branch's step in 20 ns: 19 mV for cell 0 and 85 mV
for cell 7 at 457 fF.

.. list-table:: CAL capacitance in the cmp_core testbench, small signal at 1 MHz with precharge and strobe off (fF)
   :header-rows: 1

   * - Cell and branch
     - tt
     - slow_cold
     - fast_hot
   * - cmp testbench, branch 0
     - 184
     - 170
     - 193
   * - 0
     - 197
     - 194
     - 204
   * - 1
     - 275
     - 255
     - 303
   * - 7
     - 427
     - 344
     - 484
   * - 0, no branch selected
     - 149
     - not run
     - not run
   * - 7, no branch selected
     - 179
     - not run
     - not run

With no branch selected, cell 7 adds only 30 fF more than cell 0 at tt, so the selected mirror's
output makes up most of the load, 48 fF for branch 0 and 248 fF for branch 7.

The offset is the bench current at which the decision changes, less the replica current of the
same sample. Its systematic part comes from the kick left over by the dummy match and from the
precharge injection, and its random part from the input pair, the latch and the precharge
switches. In the cmp testbench, where 1 nA integrates to 0.11 mV on CAL in 20 ns at tt and 0.10 mV
at fast_hot, the random part is 21 nA at tt (2.3 mV), so the latch and precharge offset is 6.9 mV
at 3 sigma (budget 10 mV). At fast_hot it is 40 nA, or 12 mV at 3 sigma, which is over that budget
although the trip point stays within the specification's limit.

Verification
------------

The cmp testbench (benches/cmp.sp) holds the bias and clock blocks, the replica with branch 0
selected, the comparator, fifteen off cell switches of 4 µm to nodes at VPRE, the selected cell's
4 µm switch in series with a bench current, and 40 fF of wire on CAL. PRE and STB come from a
transistor flip-flop clocked by a copy of CKC from a second clock block. The run first takes the
replica current with CAL held at VPRE, then searches the trip point with eight comparisons over
±0.8 µA (6.25 nA resolution), each a 32 ns transient from the precharge to the read, started with
the decision latch at 0. It prints offset_na, held by the specification's comparator row, and
precharge_gate_v, the highest precharge gate voltage from 0.5 ns after the falling edge that starts
an integration up to the strobe. The error model and the calibration sweep take the comparator's
trip point from this testbench.

.. list-table:: offset_na, cmp testbench, schematic, 20 mismatch samples (CI's run of commit abf8bfb)
   :header-rows: 1

   * - Corner
     - 20 samples (nA)
     - Sigma (nA)
   * - tt, 1.8 V, 27 C
     - 28 to 109
     - 21
   * - slow_cold, 1.62 V, 0 C
     - 47 to 91
     - 13
   * - fast_hot, 1.98 V, 85 C
     - 3 to 153
     - 40

The sigma is that of the signed trip error. The trip point lies below the replica current in every
sample, by 70 to 77 nA on average at the three corners, since this testbench's CAL load differs from
the core's (Open problems).

Search order. The cmp_search testbench (benches/cmp_search.sp) puts cell 0 and branch 0 on the CAL
load that dalsine_core gives them: cell 0's steering cell with its CAL switch on, the CAL switches
of the other fifteen cells at their widths in dalsine_steering, the whole replica with branch 0
selected, the comparator and the 40 fF wire estimate. A bench current stands for cell 0, so the
drawn array's cascode drain on X0, about 10 fF behind the CAL switch, is not in it. The run takes
the balance (the bench current at which cell and replica are equal with CAL held at VPRE), then
runs one transient in the search's own pattern: CLK_CAL through 50 Ω with 100 ps edges, PRE and STB
changing 0.4 ns after each rising edge, one comparison every two cycles, and the bench current
stepping 0.4 ns after the rising edge at which the logic reads the comparison before, as a trim
code does. Two bisections of six steps over ±0.4 µA (12.5 nA resolution) share the transient, each
comparison serving the bisection that matches the decision before it, and a comparison at ±0.8 µA
from balance puts the comparator on a side whose bisection is not done. The run fails if a trip
point ends at either end of the window or such a comparison decides wrong. It prints
trip_after_zero_na and trip_after_one_na (signed), trip_na (the larger magnitude, held by the row
comparator_search), replica_ua, comparisons, and cmp_settle_ns, the latest crossing of VDD/2 by CMP
after a strobing edge, over the comparisons that moved it. The search's transient runs at a Newton
tolerance of 1e-3; against 1e-4, single trip points moved by one step at most over 20 samples at
fast_hot, and the balance is solved at 1e-5. The search routine (benches/cmp_search.inc) is tested
on a behavioural comparator with known trip points (tests/benches/test_cmp_search.py).

.. list-table:: cmp_search, schematic, 20 mismatch samples (CI's run of commit abf8bfb), trip points in nA
   :header-rows: 1

   * - Corner
     - After a 0
     - After a 1
     - trip_na, worst
     - cmp_settle_ns
   * - tt, 1.8 V, 27 C
     - −56 to 19
     - −69 to 19
     - 69
     - 1.36 to 2.08
   * - slow_cold, 1.62 V, 0 C
     - −69 to 6
     - −69 to 6
     - 69
     - 2.82 to 7.37
   * - fast_hot, 1.98 V, 85 C
     - −81 to 56
     - −81 to 56
     - 81
     - 0.96 to 1.23

The two trip points of a sample agree within one step in every sample. Their sigma is 23, 21 and
36 nA at tt, slow_cold and fast_hot, and their mean −11, −28 and −1 nA. A sample costs about a
128th of a top run's CPU (README, Simulation cost).

Core load (design review V1). The cmp_core testbench (benches/cmp_core.sp) puts the comparator on
the whole CAL load of dalsine_core: the drawn array with every cell at code 8, all sixteen steering
cells with cell k's CAL switch on and every other cell on OUTB, the whole replica with branch k
selected, and 40 fF of wire. The bench parameter branch selects k (``--at branch=7``). The bench
current is added at cell k's X node, so the cell's cascode drain and its switches stay on CAL as in
the core. The run takes the replica and cell currents with CAL held at VPRE and then runs the
search of cmp_search with eight steps over ±1.6 µA (12.5 nA resolution). It prints replica_ua,
cell_ua, trip_after_zero_na, trip_after_one_na and trip_na. A run takes about 2 minutes of CPU.

.. list-table:: Trip points after a 0 and after a 1 (nA), cmp_core, extracted array, no mismatch, commit e502574
   :header-rows: 1

   * - Cell and branch
     - tt
     - slow_cold
     - fast_hot
   * - 0
     - −6, −19
     - −31, −31
     - −6, −6
   * - 1
     - −131, −131
     - −119, −131
     - −144, −144
   * - 4
     - −169, −194
     - −169, −194
     - −169, −194
   * - 7
     - −219, −231
     - −219, −231
     - −169, −181

For cell 0, cmp_search gives −19, −31 and −6 nA after either decision at the three corners, within
one step of cmp_core. For the larger cells 0.5% of the step is 0.57 to 1.95 µA.

Late enables (design review DR3). With launch_delay = 1 ns, PRE rises 1.2 ns after the rising
edge of CKC, inside the high phase that follows the integration's first falling edge. The captured
PRE stays 0, and the precharge gate stays below 1 mV from 0.5 ns after that falling edge to the
strobe at tt and fast_hot and below 1.1 mV at slow_cold. With 20 mismatch samples at each corner
(``make dr3``) the worst offset_na is 109, 97 and 153 nA at tt, slow_cold and fast_hot, and single
samples differ from their runs with launch_delay = 0 by one search step (6.25 nA) at most.

Branch changes (design review DR2). benches/replica_repsel.sp holds the bias block and the replica
with CAL tied to VPRE by a bench source and steps REPSEL in the order of the search: 16 wait cycles
on branch 0, then each branch for two cells of 9 cycles. It prints each branch's DC current into
CAL and the largest difference between that current and its mean over any of the branch's eight
integration windows. With the branches built like cells and their low-threshold mirrors, every
branch is within 12 nA at tt (goal 20 nA, ``make dr2``). The deck was not run again at 1.62 V, ss,
0 C after that change.

Replica mismatch. In ``make calsweep`` (20 samples at tt, slow_cold and fast_hot) each branch's share
of the eight has a sigma of 0.11 to 0.33% of its value, 0.3% or less except branch 2 at slow_cold
(0.33%). The plan's figure is 0.3% (Verification records, Calibration over mismatch).

Open problems
-------------

The REPSEL capacitors were trimmed on cells 1 and 7 with the comparator before its inverters, and
branches 2 to 6 were set between them. Of those, only cell 4 was run on the core's load, and the
spread over mismatch on that load is not measured for cells other than 0. The largest measured
error is 231 nA, cell 7 after a 1 at tt and slow_cold, 0.06% of its step. A saturated cascode in
the replica's steering switch would take most of the branch-dependent load off CAL and is not made.

The dummy's fixed capacitor was trimmed on the cmp testbench's CAL load, 16 cell CAL switches of
4 µm, while the comparator still leaned towards the decision that it held. In dalsine_core the cell
CAL switches are 1.0 to 7.8 µm wide and 81 µm in all, and cell 0's steering cell hangs on X0, so the
systematic trip error is −1 to −28 nA on the core's load (cmp_search) and −70 to −77 nA on the
testbench's (cmp). At the crossed corner of ff, 1.98 V, 85 C with res and cap high, where the MIM
capacitors grow and the junctions do not, the trip point lies 119 nA below balance on the core's
load and 191 nA on the testbench's, without mismatch (Verification records, Crossed corners).

The random offset at fast_hot, 40 nA sigma (about 12 mV on CAL at 3 sigma), is over the 10 mV
budget, although the worst of 20 samples stays within the 192 nA row on both loads.

In the low phase after a decision CAL integrates the whole difference current and can reach a
rail before the next precharge. The precharge brings it back within 2 mV of VPRE in 10 ns at every
corner (about 16 nA of offset). The cmp_search testbench carries that history with the decision's,
while the cmp testbench, and so the error model, starts each comparison from a precharged bus with
the decision latch at 0.

A decision closer to the trip point regenerates more slowly. The slowest of the search testbench's
decisions, within 12.5 nA of the trip point, settled 7.4 ns after the strobing edge at slow_cold; a
decision that has not settled by the rising edge 10 ns after it reaches the search's flip-flops as
it stands.
