dalsine datasheet
=================

dalsine is a self-calibrating sine-shaping current DAC for SKY130. An 8-bit triangular phase word at
250 MS/s selects one of sixteen current steps shaped to a cosine, and a divider of sixteen equal units
interpolates the selected step by the word's four LSBs, so a phase accumulator folded into the word
plays a sine with no look-up table. At start-up a clocked comparator sets each step's 4-bit trim
against a long-channel replica, and READY rises when every step is set. The IP drives the
differential IF input of a pulse modulator through a doubly terminated 50 Ω load.

Block diagram
-------------

::

    IREF, FS[7:0] --> FS override --> bias --VBN, VBC--> array: 16 cells, 4-bit trims --X[15:0]--> steering x16 --> OUT, OUTB
                                        |                        ^ TRIM[63:0]                        | MID     | CAL
                                        +--> replica, 8 branches --> CAL <---------------------------)---------+
    WORD[7:0], CLK --> decode --> A, M, L --> retiming latches                  divider x16 <-- MID -+         comparator --> CMP
    CLK_CAL, RST_N, CAL_EN --> search --> CALSEL, REPSEL, TRIM, PRE, STB                     OUT, OUTB              |
    READY, CAL_ERR <-- search <-------------------------------------------------------------------------------------+

Word 16k + m puts the cells below k on OUT, m/16 of cell k on OUT through the divider and the rest
on OUTB, so I_OUT + I_OUTB is the full scale at every word.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - OUT, OUTB
     - output
     - current outputs, each into its 50 Ω load to VDD
   * - IREF
     - input
     - 100 µA reference current, sunk by the bias block
   * - FS[7:0]
     - input
     - full scale of 25 µA × FS (4 mA at 160); static while READY is high
   * - WORD[7:0]
     - input
     - phase word, registered at the rising edge of CLK; ignored while READY is low
   * - CLK
     - input
     - 250 MHz sample clock; the switches move at its falling edge
   * - CLK_CAL
     - input
     - 50 MHz calibration clock, asynchronous to CLK
   * - RST_N
     - input
     - active low; the search starts at its release
   * - CAL_EN
     - input
     - low skips the search and holds every trim at code 8
   * - READY
     - output
     - every trim set and FS back from the pins
   * - CAL_ERR
     - output
     - a search ended at code 0 or 15

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - supply, temperature
     - 1.62 to 1.98 V, 0 to 85 C
   * - CLK, CLK_CAL
     - 250 MHz and 50 MHz, each through 50 Ω with 100 ps edges
   * - reference
     - 100 µA into IREF
   * - full scale
     - 4 mA (FS = 160); the search always runs at 4 mA
   * - load, each output
     - 1 pF pad, 50 Ω to VDD, a 50 Ω line of 200 ps to 50 Ω to VDD
   * - reset
     - RST_N low for at least 0.5 µs after power-up and before each calibration
   * - supply connection
     - VDD and VSS each through a bond wire of up to 1 nH and 0.1 Ω and a pad; dalsine_decap (407 pF of MIM, 100,800 µm²) is inside the IP, and every other figure holds with an ideal supply
   * - first samples after READY
     - MID floats up while no cell is on it (reset and calibration), and the cell that the first word after READY selects pulls it down in about 3.4 ns at ss, 0 C (Design review, M6), so a pulse should start no earlier than the second sample after READY; no bench plays a pulse there

Results
-------

Corners: tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, 0 C, resistors and capacitors high) and fast_hot
(ff, 1.98 V, 85 C, low). "Extracted" marks a bench that holds the drawn array's extraction with every
other block as schematic with estimated wire loads; "schematic" one without the array; "model" the
error model of its block runs (Error model). Every figure comes from CI's ``signoff run`` on a clean clone of commit abf8bfb, the model's with 20
mismatch samples at each corner, except the noise estimate, the FS range and the flow's area and
power, which name their own runs.

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 12 12 18

   * - Figure
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Run, kind
   * - SFDR, 20.5 MHz tone, calibrated
     - ≥ 45 dB
     - 57.2 dB
     - 56.0 dB
     - 57.1 dB
     - top, extracted
   * - SFDR, worst of 20 calibrated mismatch runs
     - ≥ 45 dB
     - 54.0 dB
     - 53.6 dB
     - 54.3 dB
     - model
   * - SFDR without mismatch
     - ≥ 45 dB at tt
     - 59.6 dB
     -
     -
     - model
   * - model against transistors, SFDR
     - ≤ 3 dB at tt
     - 2.4 dB
     -
     -
     - model, top
   * - steps within 1.5% after trim
     - 19 of 20 at slow_cold
     - 20 of 20
     - 20 of 20
     - 20 of 20
     - model
   * - worst step error after trim, of 20
     -
     - 1.03%
     - 1.23%
     - 1.02%
     - model
   * - READY after reset
     - ≤ 200 cycles
     - 171
     - 171
     - 171
     - top, extracted
   * - full-scale step settled to 0.5%
     - ≤ 3 ns
     - 1.01 ns
     - 1.50 ns
     - 0.86 ns
     - step, extracted
   * - step 0 to 128 and back, settled to 0.5%
     - ≤ 3 ns (own row)
     - 1.39 ns
     - 1.74 ns
     - 1.25 ns
     - step, extracted
   * - rise against fall delay, 64 tone steps
     - ≤ 30 ps (own row)
     - 17 ps
     - 21 ps
     - 24 ps
     - crossing, extracted
   * - transient residual, 64 tone steps, rms
     - 0.4 mV·ns aimed
     - 0.49 mV·ns
     - 0.64 mV·ns
     - 0.47 mV·ns
     - crossing, extracted
   * - worst interpolated sub-step, DC
     - ≤ 0.5 sub-step at slow_cold
     -
     - 0.030
     -
     - substep, extracted
   * - comparator trip point, worst of 20
     - ≤ 192 nA
     - 109 nA
     - 91 nA
     - 153 nA
     - cmp, schematic
   * - comparator trip point after a 0 and after a 1 in a search, cell 0 on the core's CAL load, worst of 20
     - ≤ 192 nA (own row)
     - 69 nA
     - 69 nA
     - 81 nA
     - cmp_search, schematic
   * - power playing the tone
     - ≤ 18 mW at tt
     - 9.06 mW
     -
     -
     - top, extracted
   * - untrimmed step error, worst of 20
     - ≤ 4%
     - 1.52%
     -
     -
     - shape, extracted
   * - output noise, code 128 (estimate)
     -
     - 13.9 µV rms
     -
     -
     - noise, extracted
   * - logic setup, hold slack, violations
     - ≥ 0, ≥ 0, 0
     - 0.130 ns, 0.109 ns, 0
     -
     -
     - flow, slow and fast Liberty with 5% derate

The error model reads 2.4 dB above the transistors on the tone at tt, within the 3 dB goal, and 3.4
and 1.4 dB above them at slow_cold and fast_hot, so its SFDR over mismatch is optimistic by about
that much (Verification records, The model against the transistors).
The stretch rows are printed but gate nothing: 50 dB of model SFDR is met at every corner, and steps
within 0.75% hold in 14, 9 and 16 runs of 20.

Noise
-----

The output noise is an estimate from ``.noise`` at a static code, since ngspice has no periodic
noise analysis and its devices are silent in transient (Output noise). At tt, code 128, the far-end
differential output carries 13.9 µV rms from 1 kHz to 125 MHz (1.31 nV/√Hz at 20.5 MHz), 74.1 dB
below a full-scale sine; at code 255, where the bias's noise no longer cancels, 40.7 µV and 64.8 dB.
Switching noise, clock jitter and folded noise are not in the estimate.

Curves
------

The tone at typical and at the worst corner, from the top bench's records in CI (extracted array, commit cab03e9):

.. image:: top_tt.png

.. image:: top_slow_cold.png

Each step's error with every trim at code 8 and after the search, at slow_cold over 20 mismatch
runs (model, ``signoff sim signoff/dalsine.toml model --corner slow_cold --samples 20 --at fs=160``
on commit 488bead, whose MID path is the final one with a different VBC bias):

.. image:: steps_slow_cold.png

The full-scale step at slow_cold (step bench in CI, extracted array, commit cab03e9):

.. image:: step_slow_cold.png

The drawn array (Cells and bias reference, Layout):

.. image:: array_layout.png

FS range
--------

The search always runs at 4 mA, and the trims it finds hold every step within 1.5% over FS = 128 to
255 at the pins, in 20 of 20 mismatch runs at slow_cold each (model, ``make fs_sweep``; Error model,
FS range). The full scale follows FS with the bias's FS mirror: 157.1 mV at the far end with FS = 255
against 100.1 mV with 160, 1.570 times where 255/160 is 1.594 (top bench at tt, ``make fs255``).

.. list-table::
   :header-rows: 1

   * - FS at the pins
     - 128 (3.2 mA)
     - 160 (4 mA)
     - 200 (5 mA)
     - 255 (6.375 mA)
   * - runs with every step within 1.5%
     - 20 of 20
     - 20 of 20
     - 20 of 20
     - 20 of 20
   * - worst step error after trim
     - 1.46%
     - 1.44%
     - 1.42%
     - 1.38%
   * - within 0.75%
     - 8 of 20
     - 8 of 20
     - 9 of 20
     - 6 of 20
   * - SFDR, worst of 20
     - 52.8 dB
     - 52.6 dB
     - 52.1 dB
     - 52.3 dB
   * - SFDR without mismatch
     - 57.0 dB
     - 57.1 dB
     - 57.3 dB
     - 57.1 dB

Logic
-----

The calibration logic and the decode are synthesised and routed by the stock OpenROAD flow for
sky130hd: 1,146 cells with 168 flip-flops, 10,010 µm² of cell area in a die of 144.8 µm square, no
DRC or antenna violation, and 2.51 mW at tt with the flow's default activity, which is an estimate
(Logic, Flow). Its testbench passes 359 checks and its reset test finds no unknown output (Logic,
Verification).
