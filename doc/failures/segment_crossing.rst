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
  at slow_cold, where a latch written high is slower than one written low.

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
