Replica and comparator
======================

During calibration the selected cell sinks its current from the CAL bus through its CAL switch, and
one branch of the replica sources a copy of the cell's design step into the same bus. The
comparator precharges CAL to VPRE, lets the difference of the two currents integrate on the bus for
20 ns, and resolves the sign in a sense latch. CMP = 1 means that the cell sinks more than the
replica. Both blocks are off while CALEN is low and then draw only leakage (5 nA at typical).

Replica
-------

Each of the eight branches is an nfet_01v8 source with its gate on VBN, an enable switch in its
drain, and its own pfet_01v8 mirror. The mirror stays on through the whole search, and REPSEL moves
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
   * - VBN
     - input
     - gate bias of the array's current sources, from dalsine_bias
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

The branch current is the step of a 4 mA full scale plus half a trim step,
I_FS (cos(bπ/16) − cos((b+1)π/16)) / 2 × 1.005, from 38.62 µA (branch 0) to 392.13 µA (branch 7).
The source widths were tuned at tt, 1.8 V, 27 C on VBN from dalsine_bias with IREF = 100 µA and
FSI = 160, with CAL held at VPRE. Every branch is within 0.01% of its target there.

.. list-table:: Branch sizes (µm)
   :header-rows: 1

   * - Branch
     - Target (µA)
     - Source W / L
     - Enable W
     - Mirror W / L
     - Steering W
     - Load W
   * - 0
     - 38.62
     - 25.93 / 9.59
     - 2.8
     - 322 / 5
     - 1.9
     - 2.6
   * - 1
     - 114.38
     - 45.23 / 5.55
     - 8.2
     - 552 / 2.9
     - 5.7
     - 7.6
   * - 2
     - 185.74
     - 58.1 / 4.33
     - 13.3
     - 703 / 2.27
     - 9.3
     - 12.4
   * - 3
     - 249.97
     - 67.83 / 3.72
     - 17.9
     - 816 / 1.96
     - 12.5
     - 16.6
   * - 4
     - 304.59
     - 75.16 / 3.36
     - 21.8
     - 901 / 1.78
     - 15.2
     - 20.4
   * - 5
     - 347.50
     - 80.3 / 3.13
     - 24.8
     - 963 / 1.66
     - 17.4
     - 23.2
   * - 6
     - 377.06
     - 83.79 / 3.0
     - 26.9
     - 1000 / 1.59
     - 18.9
     - 25.2
   * - 7
     - 392.13
     - 85.54 / 2.94
     - 28
     - 1000 / 1.53
     - 19.6
     - 26.2

The sizes follow from the mismatch budget of 0.3% for a branch with its mirror. At VBN the source
runs at gm/I = 5.5 /V, and at 0.6 µA per square the mirror runs at gm/I = 12.5 /V, so a source of
250 µm² (0.12%) and two mirror devices of 1600 µm² each (0.26% for the pair) give 0.28%. Every
branch has the same areas, since the relative error does not depend on the current, and the lengths
follow from the ratio W/L that the current sets. The model accepts no device wider than 1010 µm,
so branches 6 and 7 keep W = 1000 µm at a slightly shorter L.

The low current density of the mirror is set by headroom. The pfet_01v8 threshold is close to 1 V,
and at 1.62 V, ss, 0 C the mirror's gate sits 1.2 V below VDD, which leaves the nfet source 0.4 V
at its drain. The enable switch (14 µA per µm of width) drops less than 25 mV.

The steering pair is two pfets of L = 0.25 µm at about 3 µA per square with their gates at VSS or
VDD. With the gate at VSS a switch is in saturation at tt and ss, so the mirror output sits at
1.36 to 1.43 V whichever side is selected and whatever CAL does within a comparison. The mirror's
diode side has its own copy of that switch, gate at VSS, so both mirror devices see the same drain
voltage at every corner. At ff the CAL-side switch is in triode, since VPRE (1.2 V) is above its
threshold, and the mirror output then follows CAL. The diode load (nfet, L = 1 µm) holds the other
side about 0.93 V at typical, so the mirror output moves 3 mV when the branch changes sides.

.. list-table:: Operating points, CAL held at VPRE
   :header-rows: 1

   * - Corner
     - VBN (V)
     - VPRE (V)
     - Source drain (V)
     - Mirror output (V)
     - Branch current against tt
   * - tt, 1.8 V, 27 C
     - 0.871
     - 0.954
     - 0.62 to 0.63
     - 1.36 to 1.40
     - 0
   * - ss, 1.62 V, 0 C
     - 0.882
     - 0.735
     - 0.39 to 0.41
     - 1.37 to 1.43
     - −3.2% (branch 0) to −4.9% (branch 7)
   * - ff, 1.98 V, 85 C
     - 0.856
     - 1.199
     - 0.89 to 0.90
     - 1.41 to 1.43
     - −0.8% (branch 0) to +1.0% (branch 7)

With CALEN high the replica draws its eight branch currents twice (source side and mirror output),
about 4 mA from VDD. The sources put about 11 pF of gate capacitance on VBN (2010 µm² in all).

Comparator
----------

The comparator captures PRE and STB in latches that are open while CKC is low and hold while it is
high, so the logic's enables, launched by a rising edge, act one phase later. CAL and a dummy node
are precharged to VPRE during the high phases in which the captured PRE is 1. At the falling edge
the precharge opens and the difference current integrates on CAL. STB passes a second latch, open
while CKC is high, so it is still held through the following low phase. The sense latch evaluates
from the falling edge in which the held STB is 1 until the next rising edge, and a set-reset latch
keeps the decision on CMP. An enable that arrives late after a rising edge therefore cannot open a
precharge in the middle of an integration.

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
   * - CMP
     - output
     - 1 when CAL ended below the dummy, that is the cell current is the larger

The sense latch is a StrongARM latch with an nfet input pair (W = 8 µm, L = 1 µm, 1.7 mV sigma for
the pair), cross-coupled pairs of W = 2 µm, L = 0.5 µm and a tail of W = 4 µm. Its inputs sit at
VPRE, 0.74 to 1.2 V, which suits nfet inputs at every corner. The precharge switches are a
transmission gate of W = 8 µm (nfet) and 4 µm (pfet) on CAL and an equal one on the dummy, because
at VPRE neither device alone conducts well at every corner. They hold CAL within 5 mV of VPRE with
2 µA on the bus. CMP settles 0.9 ns after the strobing edge at tt, 0.6 ns at fast_hot and 4.7 ns at
slow_cold, where the input pair has little overdrive, so it is valid 5 ns before the logic reads it.

When the tail turns on, the input pair draws 15 to 30 fC from CAL and from the dummy as its
channels form. The dummy is therefore loaded like CAL: an nfet with the drain area and overlap of
the sixteen cell switches (W = 4 µm each), a pfet with those of the replica's eight steering
switches, and a MIM capacitor of 5.9 × 5.9 µm for the wire. The MIM capacitor was trimmed so that
the offsets at tt and fast_hot, which move in opposite directions with it, are about equal. The
offset depends on that match, so a change of the CAL switches or of the replica's steering
switches needs the dummy changed with it.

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

The difference current integrates for 20 ns, so 192 nA gives 24 mV (budget at least 19 mV).

The offset is the bench current at which the decision changes, less the replica current of the
same sample. Its systematic part comes from the kick left over by the dummy match and from the
precharge injection, and its random part from the input pair, the latch and the precharge
switches. The random part at tt is 17 nA (2.2 mV on CAL), so the latch and precharge offset is
6.5 mV at 3 sigma (budget 10 mV). At fast_hot it is 33 nA, or 12 mV at 3 sigma, which is over that
budget although the trip point stays within the specification's limit.

Verification
------------

The cmp testbench (benches/cmp.sp) holds the bias and clock blocks, the replica with branch 0
selected, the comparator, fifteen off cell switches to nodes at VPRE, the selected cell's switch in
series with a bench current, and 40 fF of wire on CAL. PRE and STB come from a transistor
flip-flop clocked by a copy of CKC from a second clock block. The run first takes the replica
current with CAL held at VPRE, then searches the trip point with eight comparisons over ±0.8 µA
(6.25 nA resolution), each a 52 ns transient from cycle 0 of a cell to the rising edge at which the
logic reads CMP. It prints offset_na and precharge_gate_v, the highest precharge gate voltage from
0.5 ns after the falling edge that starts an integration up to the strobe.

.. list-table:: offset_na, schematic, signoff sim with 20 mismatch samples
   :header-rows: 1

   * - Corner
     - Nominal (nA)
     - 20 samples (nA)
     - Sigma (nA)
   * - tt, 1.8 V, 27 C
     - 91
     - 47 to 122
     - 17
   * - slow_cold, 1.62 V, 0 C
     - 72
     - 34 to 97
     - 17
   * - fast_hot, 1.98 V, 85 C
     - 66
     - 9 to 134
     - 33

The trip point lies below the replica current at tt and slow_cold and above it at fast_hot. A sample
takes about 11 s of CPU under signoff sim at each corner, and 16 s in a standalone run, which also
reads the model library.

Late enables (design review DR3). With launch_delay = 1 ns, PRE rises 1.2 ns after the rising
edge of CKC, inside the high phase that follows the integration's first falling edge. The captured
PRE stays 0, and the precharge gate stays below 1 mV from 0.5 ns after that falling edge to the
strobe at tt, slow_cold and fast_hot. With 20 mismatch samples at each corner the ranges of offset_na are
the same as with launch_delay = 0, and single samples differ by one search step (6.25 nA) at most.

Branch changes (design review DR2). benches/replica_repsel.sp holds the bias block and the replica
with CAL tied to VPRE by a bench source and steps REPSEL in the order of the search: 16 wait cycles
on branch 0, then each branch for two cells of 9 cycles. It prints each branch's DC current into
CAL and the largest difference between that current and its mean over any of the branch's eight
integration windows. At tt every branch is within 0.7 nA (goal 20 nA). The same run at 1.62 V, ss,
0 C gives at most 6.7 nA (branch 1).

Replica mismatch. A 100-sample run of the eight branches at tt, on an ideal VBN so that the bias
block's own mismatch is left out, gives sigma of 0.26 to 0.29% (branch 0: 0.29%).

Open problems
-------------

The replica's branches have different source and mirror lengths, so they do not move alike over
the corners. Against tt, branch 0 loses 3.2% at slow_cold and branch 7 loses 4.9%, and at fast_hot
they move by −0.8% and +1.0%. The cells are all L = 2 µm, so this spread of up to 1.8% stays in the
calibrated steps. Equal lengths in every branch remove it, but at the area that branch 0 needs they
put about 50 pF on VBN.

The dummy is matched to the CAL load of the cmp testbench, 16 cell CAL switches of 4 µm. In
dalsine_core the cell CAL switches are sized at 50 µA/µm, 1.0 to 7.8 µm wide and 81 µm in all, so
the core's CAL bus carries about 8 fF more than the dummy.

The random offset at fast_hot is over the 10 mV budget at 3 sigma.

The replica's 11 pF on VBN is about twice the array's own gate load, and VBN has to settle within
the 8 cycles between the FS restore and READY. That settling has not been simulated with the
replica in place.

In the low phase after a decision CAL integrates the whole difference current and can reach a
rail before the next precharge. The precharge brings it back within 2 mV of VPRE in 10 ns at every
corner (about 16 nA of offset), but the cmp testbench starts each search step from a precharged bus
and does not include that history.
