Transient at every segment boundary
===================================

What failed
-----------

CI's top records gave 61.6, 61.5 and 58.7 dB at tt, slow_cold and fast_hot from the settled
transfer (the mean of the last quarter of each sample) but 52.1, 49.0 and 52.0 dB from the whole
record. Fitted over the analysed samples, each sample's transient area was a linear delay plus an
area for every segment boundary crossed, with the sign of the step: +1.0 and −0.6 mV·ns a boundary
at tt (far-end differential). The crossing testbench, which plays the tone's own word steps on the
schematic, reproduced it:

.. list-table:: ``signoff sim signoff/dalsine.toml crossing``, schematic, before the fix
   :header-rows: 1

   * - Corner
     - area_rise_mvns
     - area_fall_mvns
     - delay_rise_ns
     - delay_fall_ns
   * - tt
     - +0.83
     - −0.57
     - 0.817
     - 0.823
   * - slow_cold
     - +0.94
     - −0.65
     - 0.924
     - 0.954
   * - fast_hot
     - +0.80
     - −0.58
     - 0.749
     - 0.744

The slow_cold and fast_hot rows come from the same deck and blocks run directly with ngspice at
those corners, since the blocks had already changed when the bench was added.

Cause
-----

The area is a skew between the two paths that a step's current takes. A cell that crosses a
boundary whole moves between OUTB and OUT through its own switches, while the cell that leaves or
joins MID reaches the outputs through MID and the divider. Zero-volt sources in series with every
switch drain at tt showed the whole-cell transfers 50 to 60 ps ahead of the step's mean delay
(0.53 ns rising and 0.55 ns falling against 0.59 and 0.60 ns at the pins), so every boundary
crossed added about a cell's charge times that lead. Three things held the MID path back:

- The MID switch was half the width of the OUT and OUTB switches and ran in triode, with MID at
  0.86 V only 75 mV above its source. X sat at 0.947 V on OUT or OUTB and at 0.784 V on MID, so a
  cell joining MID first had to pull X down by 160 mV, and one leaving it handed its current on
  early while X jumped up.
- MID carried about 355 fF (an AC estimate of the devices on MID with cell 7 selected, plus the
  30 fF wire). The divider followed MID with that capacitance over the units' gm, which near the
  peaks, where the smallest cells sit on MID, put its part of the step 0.1 to 0.4 ns late.
- The OUTB gate came one stage (the NAND3 of A, M and CAL) after the OUT and MID gates.

Each of these alone moved the area by less than the target. In 140 ns runs of the first twelve
steps, where the original circuit read +0.78 and −0.66 mV·ns: MID lifted to 1.38 V by a separate
divider gate supply with the MID switch as wide as the others gave +0.57 and −0.55; MID
capacitance removed (1 × 0.15 µm units, no wire) gave +0.72 and −0.05; the OUTB gate one stage
earlier gave +0.85 and −0.89; divider drivers four times as strong gave +0.88 and −0.73. Charge
feedthrough from the switch gates was not turned off on its own.

Fix
---

- The divider units are low-threshold devices (nfet_01v8_lvt, 2 × 0.5 µm), which lifts MID to
  about 0.94 V with cell 7 selected, and the MID switch is as wide as the OUT and OUTB switches,
  so X moves by about 80 mV instead of 160 mV when cell 7 joins or leaves MID (operating point of
  the devices on MID).
- Each MID switch has two fingers sharing one drain on MID, which holds MID at about 344 fF in
  spite of the wider switch. That is over the 300 fF budget. Units of 2 × 0.15 µm gave 297 fF and
  the same crossing figures, but their split followed the voltage between OUT and OUTB: the substep
  error at slow_cold rose to 0.129 and the top bench's settled transfer to 57.8 dB.
- The OUTB select B = NOR(A, M) is formed ahead of the retiming latches and latched with A and M, so
  all three gates are two stages from their latches. The latch output inverters have a low
  threshold (NMOS twice the PMOS), so the switch that turns on leads the one that turns off even
  at slow_cold, where the inverters' rising outputs are slow.

.. list-table:: ``signoff sim signoff/dalsine.toml crossing``, schematic, after the fix
   :header-rows: 1

   * - Corner
     - area_rise_mvns
     - area_fall_mvns
     - delay_rise_ns
     - delay_fall_ns
     - delay_skew_ps
   * - tt
     - +0.17
     - −0.03
     - 0.712
     - 0.733
     - −20.8
   * - slow_cold
     - +0.15
     - +0.08
     - 1.151
     - 1.205
     - −54.3
   * - fast_hot
     - +0.21
     - −0.13
     - 0.605
     - 0.607
     - −2.8

The tt row was run with ngspice directly on the deck that signoff writes, the others with
``signoff sim``. The area is within 0.5 mV·ns a boundary at every corner. The rising and falling
delays are within 30 ps at tt and fast_hot but 54 ps apart at slow_cold (29 ps before), which is
still open. The fit residual, the part of each step's area that neither the delay nor the boundary
count explains, is 0.7 mV·ns at tt and 1.0 mV·ns at slow_cold against 0.6 and 0.7 mV·ns before.

On the top testbench at tt (``signoff sim signoff/dalsine.toml top --corner tt``, schematic), the
area per boundary crossed fell from +0.99 and −0.64 to +0.15 and −0.24 mV·ns, and sfdr_db went from
52.1 to 54.7 dB, with the settled transfer at 61.5 dB (61.5 before). The 55 dB goal is
missed by 0.3 dB at tt, and slow_cold and fast_hot have not been run on the top testbench since.

Rising and falling delays
-------------------------

After the fix, falling steps reached the outputs 57 ps after rising ones at slow_cold with the
drawn array's extraction (``signoff sim signoff/dalsine.toml crossing --corner slow_cold``, delays
of 1.153 and 1.210 ns), against the plan's 30 ps. The same deck was run with ngspice directly with
a zero-volt source in series with every switch drain of the steering cells and the divider units,
which separates the paths' currents and leaves the bench's figures as they were (−56.9 ps). On the
sum of those drain currents the skew was also −57 ps, so the load and the line add nothing to it.
The whole-cell switches alone gave −49 ps and the divider units alone −98 ps.

Cause
~~~~~

The gate drivers cross high, so during a transfer both switches of a cell are on and share its
current until the gate that turns off has fallen. The current therefore moves between the rising
edge of one gate and the falling edge of the other. Every transfer of a rising step turns OUT or
MID on and MID or OUTB off, and every transfer of a falling step turns OUTB or MID on and OUT or MID
off. At slow_cold the OUTB gate rose 70 ps after the other two and fell 75 ps before them, and both
put the falling steps behind the rising ones:

.. list-table:: Switch-gate edges at slow_cold, extracted array, mean of every gate that switches in the 24 steps (ps after the falling edge of CLK, at VDD/2)
   :header-rows: 1

   * - Gate
     - Rising, before
     - Falling, before
     - Rising, after
     - Falling, after
   * - GOUT
     - 694
     - 1127
     - 712
     - 1136
   * - GMID
     - 696
     - 1118
     - 710
     - 1130
   * - GOUTB
     - 764
     - 1049
     - 688
     - 1126

GOUTB rose late because the node bS carries an inverter twice the size of those behind A and M
through the same pass gate, so the B latch was written 60 ps after the other two (bS at 555 ps,
aS at 494 ps). It fell early because its pull-down was 1.3 times GOUT's and the pull-up of bQ was
twice that of aQ. The latches themselves are not slower when written high: aS rises at 494 ps and
falls at 550 ps. What is slow is the inverter's rising output (aQ at 874 ps against 588 ps
falling), which turns a switch off and is weak by design.

A divider unit moves to OUT sooner than it moves to OUTB, because GB is driven from the latch node
a stage ahead of GO: GB falls at 610 ps and GO rises at 683 ps when a unit moves to OUT, while GB
rises at 689 ps and GO falls at 972 ps when it moves to OUTB. The units carry the smaller part of
each step, and the sign of their part does not follow the step's direction.

At ss, 1.62 V, 85 C the probed deck gave −44.6 ps by the same mechanism. GOUTB rose at 586 ps
against 547 and 550 ps for GMID and GOUT, and fell at 902 ps against 962 and 969 ps. With ss and the
passives low the crossing figures equal those of slow_cold to every digit, because no device in the
crossing testbench takes the resistor or capacitor corner.

Fix
~~~

In dalsine_steer, the pass gate of the B latch is twice as wide (0.84 and 1.68 µm), so bS is
written with aS and mS. The pull-up of bQ is 0.68 µm and the pull-down of GOUTB is the same as
GOUT's (wdn), so GOUTB falls with the other two gates. The three gates now rise within 24 ps of
each other and fall within 10 ps (table above). The wider pass gates delay CKR by 10 ps at
slow_cold (516 against 506 ps). No device on MID changed, so MID stays at about 344 fF. A steering
cell with cell 7's sizes, run alone at fast_hot with ngspice directly, kept bS within 3 mV of its
rail in both states while its latch was closed for 3.4 µs and B was driven the other way. After the
change the whole-cell switches alone gave +12 ps and the divider units alone −66 ps.

Trials on the probed deck at slow_cold, with the bench's figures from the far ends:

.. list-table:: Probed crossing deck, slow_cold, extracted array
   :header-rows: 1

   * - Change from the circuit before
     - delay_skew_ps
     - area_rise_mvns
     - area_fall_mvns
   * - none
     - −56.9
     - +0.10
     - +0.07
   * - B pass gate 2×, GOUTB pull-down wdn
     - −39.0
     - +0.14
     - −0.05
   * - the same, divider GB pull-down 0.5 µm long
     - −39.5
     - +0.17
     - −0.10
   * - B pass gate 2×, GOUTB pull-down wdn, bQ pull-up 0.42 µm, divider GB pull-up 0.84 µm and pull-down 1.5 µm long
     - +126.3
     - +0.36
     - −0.25
   * - the same with bQ pull-up 0.55 µm and GB pull-down 1 µm long
     - +69.9
     - +0.42
     - −0.16
   * - the same with bQ pull-up 0.68 µm
     - +14.7
     - +0.30
     - −0.15
   * - B pass gate 2×, GOUTB pull-down wdn, bQ pull-up 0.68 µm (committed)
     - −2.3
     - +0.20
     - −0.05

The slower GB pull-down, meant to hold a unit on OUTB until GO is up, moved every trial towards
later rising steps and raised the rising area, so the divider unit was left as it was.

Results
~~~~~~~

The first three rows are ``signoff sim signoff/dalsine.toml crossing --corner NAME`` and the
others ``signoff sim tools/crossed.toml crossing --corner NAME``, one run each. The figures before
the change at tt, slow_cold and fast_hot come from the same command on the previous commit, and at the crossed
corners from the crossed-corner records in the verification records.

.. list-table:: Crossing testbench after the change, drawn array's extraction, other blocks schematic
   :header-rows: 1

   * - Corner
     - area_rise_mvns
     - area_fall_mvns
     - delay_rise_ns
     - delay_fall_ns
     - delay_skew_ps
     - delay_skew_ps before
   * - tt
     - +0.18
     - −0.09
     - 0.735
     - 0.728
     - +6.4
     - −20.0
   * - slow_cold
     - +0.20
     - −0.05
     - 1.196
     - 1.198
     - −2.2
     - −57.0
   * - fast_hot
     - +0.21
     - −0.18
     - 0.619
     - 0.607
     - +11.8
     - −1.5
   * - ss, 1.98 V, 0 C
     - +0.18
     - −0.08
     - 0.736
     - 0.730
     - +5.3
     - −25
   * - ff, 1.62 V, 85 C
     - −0.20
     - 0.00
     - 0.733
     - 0.734
     - −1.4
     - −23
   * - ss, 1.62 V, 85 C
     - −0.12
     - +0.11
     - 1.010
     - 1.018
     - −8.3
     - −45
   * - ff, 1.98 V, 0 C
     - +0.17
     - −0.16
     - 0.595
     - 0.588
     - +7.7
     - −4
   * - ss, 1.62 V, 0 C, res and cap low
     - +0.20
     - −0.05
     - 1.196
     - 1.198
     - −2.2
     - −57
   * - ff, 1.98 V, 85 C, res and cap high
     - +0.21
     - −0.18
     - 0.619
     - 0.607
     - +11.8
     - −2

The rise and fall delays are within 12 ps of each other at every corner and every area is within
0.25 mV·ns a boundary. At fast_hot and at ff, 1.98 V, 0 C the rising steps now lag by 12 and
8 ps, where they were within 4 ps before. At slow_cold the mean of the two delays grew by 16 ps.

The substep testbench at slow_cold (``signoff sim signoff/dalsine.toml substep --corner
slow_cold``) gave error_lsb 0.028 at code 240 (0.028 before), and the step testbench at slow_cold
(``signoff sim signoff/dalsine.toml step --corner slow_cold``) gave settle_ns 1.69 (1.67 before),
against limits of 0.5 sub-steps and 3 ns. Both hold the drawn array's extraction. The divider
units' own difference between their two directions is still there.

The top testbench with this change and the comparator as it was then (``signoff sim
signoff/dalsine.toml top --corner CORNER``, extracted array) gave sfdr_db 54.8 at tt (54.4 before)
and 52.3 at slow_cold (51.4 before), with the settled transfer at 61.5 dB at both. The aim of 55 dB
is still missed at tt by 0.2 dB and at slow_cold by 2.7 dB.
