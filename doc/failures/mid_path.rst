The MID path
============

What failed
-----------

Every sample hands a cell to the divider through MID, and that path cost the transistors 6 to 9 dB
of SFDR: CI's top records of commit b022c8f gave 54.8, 52.3 and 55.9 dB at tt, slow_cold and
fast_hot, against 61.5 dB from the settled transfer. The crossing bench (64 tone words one a clock)
on the same circuit left 0.72, 0.99 and 0.61 mV·ns rms once a delay for each direction and a
constant were taken out. Three faults sat in the path:

- At slow_cold the selected cell's MID switch ran in triode (81 mV of Vds against a Vdsat of
  103 mV with cell 7), so X followed MID and the cell's X capacitance rode on MID.
- X moved 59 mV whenever a cell joined MID, about 12 fC a move.
- Divider units broke before they made when they moved to OUT, and overlapped when they moved to
  OUTB, so their error depended on the direction.

Cause
-----

A switch whose gate is at VDD stays saturated only while its drain is above VDD less its threshold.
The MID switch's drain is MID, one unit's Vgs below VDD, and the units' threshold carried the body
effect of MID's 0.75 to 1.1 V, so MID sat too low. The output switches' drains sit 0.6 to 0.9 V
above MID, and drain-induced barrier lowering then shifts X between the two drains by 40 to 110 mV
for any one switch size. In the divider, GO was two stages from the unit's latch and GB one, and a
unit conducts only within about 90 mV of its on-level, so the edge that leaves always won.

Fix
---

- The divider units sit in one isolated p-well tied to MID. Their threshold loses the body effect
  and MID rises by 80 to 90 mV at slow_cold. The units are 1.4 µm wide at 0.3 µm, and the well's junction to
  the deep n-well (55 fF) is in the netlist.
- The steering switches to OUT and OUTB run at 45 µA/µm instead of 10 (25 µA/µm in cells 0, 1, 14
  and 15), which lowers X, and the MID switches are 1.6 times as wide, which lifts X on MID by about
  as much as the drain shift lowers it. The drivers keep the sizes that they had for 10 µA/µm, so
  the gates switch fast.
- VBC is lower, so the cascodes stay saturated with X near 0.6 V, and stiffer: its diode (3.4 µm in
  two fingers) takes 62 µA instead of 31 µA, with 3.4 pF of decoupling instead of 1.7 pF. The
  cascodes' gate-to-drain capacitance kicks VBC at every move, the cells follow it through their
  sources, and with the lower VBC that moved the cells' current with the segment.
- Each unit's latch is written on both sides with a weak forward inverter, so both sides move
  together, and GO and GB each hang one equal driver from it.

With every cell on MID in turn the MID switch keeps at least 50 mV of Vds over its Vdsat at every
corner and crossed corner, X gives up at most 3.1 fC a move, and MID's effective capacitance is
244 to 257 fF at every sub-step (Verification records, MID path operating points and MID's effective
capacitance).

Attempts
--------

Each attempt was run with ``signoff sim signoff/dalsine.toml top`` and ``crossing`` at the three
corners on the circuit of that attempt, schematic steering and divider with the drawn array's
extraction. The first three circuits were not committed; the fourth is commit 8a2d589, the fifth
ecf79af, the sixth 488bead and the seventh 46d10ff. The crossing bench of the first four attempts
led in with 4 words, that of the later ones with the top bench's 16 warm-up words. The sixth's
figures come from CI's run of commit 488bead on two cores, which was stopped before its faults and
the array's configuration had run.

.. list-table:: Top bench SFDR and crossing residual for each attempt
   :header-rows: 1

   * - Attempt
     - SFDR tt / slow_cold / fast_hot (dB)
     - Residual tt / slow_cold / fast_hot (mV·ns)
   * - Before (commit b022c8f; SFDR from CI)
     - 54.8 / 52.3 / 55.9
     - 0.72 / 0.99 / 0.61
   * - 1: units tied to MID, switches at 25 µA/µm with drivers scaled to them, VBC lower, latch written on both sides
     - 55.9 / 52.8 / 56.5
     - 0.69 / 1.01 / 0.53
   * - 2: as 1 with the drivers sized for 10 µA/µm
     - 55.8 / 53.8 / 56.6
     - 0.54 / 0.76 / 0.55
   * - 3: as 2 with the switches at 45 µA/µm
     - 56.0 / 54.4 / 56.5
     - 0.53 / 0.68 / 0.55
   * - 4: as 3 with MID switches 1.6 times as wide, VBC lower again (diode 1.9 µm), a weak forward inverter in the unit's latch, units 1.4 µm wide
     - 57.2 / 56.1 / 57.1
     - 0.50 / 0.67 / 0.47
   * - 5: as 4 with the diode at 1.7 µm and cells 0, 1, 14 and 15 at 25 µA/µm
     - 57.2 / 56.1 / 57.1
     - 0.50 at tt
   * - 6: as 5 with VBC's decoupling four times as large (6.8 pF)
     - 57.1 / 56.1 / 57.1
     - 0.49 / 0.65 / 0.47
   * - 7: as 5 with VBC from twice the current (62 µA) and 3.4 pF of decoupling
     - see README, Results
     - see What is left

The fourth attempt met the aims of 57 dB at tt and 55 dB at every corner. The later ones keep them
and restore margins that the fourth lost. With the diode at 1.9 µm the cells' current moved with
the segment by 0.22% across the model's path deck, over the 0.2% within which the model takes the
bias as settled, and with it at 1.5 µm the cascode of cell 0 kept only 9 mV of margin at ss,
1.62 V, 85 C. The fifth attempt at 1.7 µm still failed that check in 8 of 40 mismatch runs of the
model at tt and slow_cold (0.20 to 0.23%). The sixth passed it in every run (at most 0.11% at
slow_cold), but in CI's run of commit 488bead its full-scale step at slow_cold settled in 5.4 ns
against the 3 ns row: VBC, kicked by all sixteen cascodes at once, recovered with a time constant
of tens of nanoseconds and left the output 1% high. The seventh halves VBC's impedance instead, and
settles in 1.51 ns at slow_cold with at most 0.15% on the model's check (``signoff sim`` of step
and of model with 20 samples at slow_cold). The settled transfer gives 61.1 to 61.3 dB. These tries
were dropped:

- Native (nfet_03v3_nvt) units lifted MID to 1.39 to 1.51 V at slow_cold, within 0.1 V of the
  outputs, where the units leave saturation.
- The kit's diode model for the well's junction stopped every transient at fast_hot (time step too
  small), so its capacitance is given as a capacitor.
- Low-threshold pull-ups in the steering drivers delayed every move and raised the residual to
  1.45 mV·ns at tt with 58 ps of skew.
- Longer pull-downs in the steering drivers (0.3 µm) raised the residual at tt from 0.54 to
  0.60 mV·ns, and drivers sized for 6 µA/µm raised it to 0.68 mV·ns.
- An interlock between each unit's drivers, GO falling only once GB had risen and the other way,
  moved both edges later and raised the residual at tt from 0.54 to 0.74 mV·ns.
- The former units (2 µm at 0.5 µm, body at VSS) with switches at 60 µA/µm left the MID switch
  19 mV of margin at fast_hot and X 9.6 fC a move.
- The crossing bench first led in with 4 words. On the fifth attempt's circuit its operating point
  needed gmin stepping, the first latch write kicked the bias, and the first analysed steps at tt
  carried up to 1.9 mV·ns of that recovery (residual 0.62 against 0.50 mV·ns). The bench now leads
  in with the top bench's 16 warm-up words, as the top bench does.

What is left
------------

The crossing bench splits its own residual by what moves in each step (benches/crossing.py,
residual_split: a least-squares fit over the 64 steps, adding the units moved by direction and
MID's current change, then an area for each kind of cell move weighted by the cell's current).
The figures below come from the crossing bench at the three corners in CI's run of commit 488bead,
whose MID path is the final one with a different VBC bias, against the same split of commit
b022c8f's circuit.

.. list-table:: rms residual after each set of terms (mV·ns)
   :header-rows: 1

   * - Circuit and corner
     - Delays and constant
     - and units and MID
     - and cell moves
   * - b022c8f tt
     - 0.72
     - 0.42
     - 0.38
   * - b022c8f slow_cold
     - 0.99
     - 0.56
     - 0.49
   * - b022c8f fast_hot
     - 0.61
     - 0.36
     - 0.33
   * - 488bead tt
     - 0.49
     - 0.38
     - 0.36
   * - 488bead slow_cold
     - 0.65
     - 0.47
     - 0.45
   * - 488bead fast_hot
     - 0.47
     - 0.31
     - 0.30

The repair took most of the units' and MID's share: at tt it held 0.34 (mV·ns)² of the 0.52 before,
and holds 0.10 of the 0.24 now. Cell moves explain 2 to 4% of what is left. The remainder, 0.30 to
0.45 mV·ns, is in no term of the split and changed little, so the aim of 0.4 mV·ns is missed at
every corner (0.47 to 0.65 mV·ns).

Three findings are still open. Judged from the drain currents, every kind of move still breaks
before it makes: the cells by up to 46 ps and the units by up to 184 ps, the units' worst when MID
changes cell and MID's current itself dips (Verification records, Drain currents of each transfer). The
units' gates lift MID when many units move at once, because nothing cancels their gate charge. MID
still swings by 155 to 180 mV between cells 0 and 7, about 10% more than before, so the charge that
moves through the divider between segments is 40 to 44 fC against about 44 fC before. A reduced
gate swing on the units, or gate-charge dummies, would address the last two.
