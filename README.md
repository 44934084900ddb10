dalsine
=======

dalsine is a self-calibrating sine-shaping current DAC on SKY130 for the IF path of the pulse modulator of a superconducting-qubit controller. An 8-bit triangular phase word at 250 MS/s selects one of 16 nonuniform current steps, Δk = (cos(kπ/16) − cos((k+1)π/16))/2 of the 4 mA differential full scale, and a 16-way divider of equal cascode units interpolates the selected step by the four LSBs. Each cell has a 4-bit trim source, which a successive-approximation search sets against a long-channel replica at start-up. It runs from 1.62 to 1.98 V over 0 to 85 C into a doubly terminated 50 ohm load.

```
 IREF, FS[7:0] -> logic FS override -> bias -VBN,VBC-+-> array: 16 cells + trims -X[15:0]-> steer x16 -> OUT, OUTB
                                                      |        ^ TRIM[63:0]                      | MID  | CAL bus
                                                      +-> replica, 8 branches -> CAL <-----------)------+
 WORD[7:0], CLK -> logic decode -> A,M,L -> retiming latches        divider x16 <-MID --+         comparator -> CMP
 CLK_CAL, RST_N, CAL_EN -> logic search -> CALSEL, REPSEL, TRIM, PRE, STB               OUT, OUTB      |
 READY, CAL_ERR <- logic <-------------------------------------------------------------------------- CMP
```

Code 16k + m puts the cells below k on OUT, m/16 of cell k on OUT through the divider, and the rest on OUTB, so I_OUT + I_OUTB = I_FS at every code.

Results
-------

Every figure below is from the schematic (transistors with estimated wire loads, the logic co-simulated where the bench has it). Only the array is drawn so far (Array layout reference), and no figure below is from an extracted layout. The error model is not built yet.

The figures come from the whole `signoff run` in CI (`make check`). The comparator row holds 20 mismatch samples at each corner, and the worst sample is given.

| Row | Limit | tt (1.8 V, 27 C) | slow_cold (ss, 1.62 V, 0 C) | fast_hot (ff, 1.98 V, 85 C) | Bench |
|---|---|---|---|---|---|
| SFDR, 20.5 MHz tone, calibrated (transistors) | ≥ 45 dB | 52.1 dB | 49.0 dB | 52.0 dB | top |
| READY after reset | ≤ 200 cycles | 171 | 171 | 171 | top |
| Power playing the tone | ≤ 18 mW at tt | 8.73 mW | 7.47 mW | 9.82 mW | top |
| Full-scale step settled to 0.5% | ≤ 3 ns | 1.52 ns | 1.77 ns | 1.34 ns | step |
| Worst interpolated sub-step error, DC | ≤ 0.5 sub-step at slow_cold | | 0.019 | | substep |
| Comparator trip point from the replica, 20 samples | ≤ 192 nA | 122 nA | 97 nA | 134 nA | cmp |

READY counts CLK_CAL rising edges from the first after RST_N rises, that edge included, to the one that raises READY: two reset-synchroniser cycles, 16 for the bias, 9 for each of the 16 cells and 8 for the FS restore, plus the launching edge. The calibrated step errors, the model's SFDR over mismatch and its agreement with the transistors, the logic bench and reset test, and the flow are not built yet.

The steering cells, divider and clock changed after that run (design note "Transient at every segment boundary"). Run alone at typical afterwards, the top bench gives 54.7 dB, and the other corners have not been run since.

![tone at typical](doc/top_tt.png)

![tone at slow_cold](doc/top_slow_cold.png)

Rows not met, or not built yet, are listed with their reason in `signoff/pending`, which CI prints.

Use
---

On a fresh machine of the project's kind (SKY130 in `$PDK_ROOT`, ngspice 45, Verilator, Icarus, Yosys and `signoff` on the PATH), from the project root:

    make play      # builds the co-simulation library, plays the tone at typical, prints ready_cycles, sfdr_db, power_mw
    make check     # unit and co-simulation tests, then `signoff run` on every configuration

`make check` is the test command that CI runs. `make layout` draws the array into build/layout/dalsine_array.gds, with KLayout's Python module (`$PYTHON_EXE` on this machine). `make step`, `make substep` and `make cmp` run one bench at typical (`CORNER=slow_cold` or `fast_hot` for another corner). `make dr1`, `make dr2` and `make dr3` run the design-review checks, whose results are in the verification records in doc/.
`make calsweep` replays the trim search on block runs over 20 mismatch samples at tt, slow_cold and fast_hot and prints a summary (Verification records, Calibration over mismatch).

Sign-off
--------

The project needs the `signoff` command, which judges what the project builds and is not part of it. `signoff run signoff/dalsine.toml` runs every bench at the corners and mismatch samples of the specification and holds each figure to its limit. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, which is the state of this design today.

The locked limits are `signoff/dalsine.limits.toml`, an unchanged copy of the specification's limits, and `signoff/dalsine.toml` adds the benches and the blocks.

Layout of the project
---------------------

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and dalsine_core.spice connecting them |
| rtl/ | the logic in SystemVerilog, and the wrapper for ngspice's d_cosim |
| benches/ | ngspice decks, their post scripts, the output load and the logic's co-simulation subcircuit |
| model/ | measurement routines (SFDR, settling, sub-step error, power, ready cycles) and the stimulus generators |
| tests/ | pytest tests, and their own inputs in tests/cases/ |
| doc/ | block references, the design review, verification records, and a note for each design failure |
| tools/ | the co-simulation build, the device count and the array layout script |

Simulation cost
---------------

The whole circuit (dalsine_core) holds 1171 transistors and MOS capacitors (`python3 tools/device_count.py`), and the logic is co-simulated as a Verilator library. CPU times are for one ngspice thread on this project's machine, from `signoff sim` runs at typical while the design was brought up (Verification records, Bench runs).

| Bench | Holds | Simulated | CPU at tt |
|---|---|---|---|
| top | dalsine_core, logic, output load | 4.7 us: reset, search, 272 tone samples | 20.2 min |
| step | dalsine_core, logic with CAL_EN low, output load | 490 ns | 4.1 min |
| substep | dalsine_core with the decoded inputs from bench sources, output load | 10.26 us, one code every 40 ns | 13.6 min |
| cmp | bias, replica, comparator, two clock receivers, CAL switch load | 8 comparisons a sample | 11 s a sample |
| calibration | bias, array and replica at DC, then the cmp bench, in one ngspice process | 24 operating points and 8 comparisons a sample | 14 to 18 s a sample |
| crossing | dalsine_core with the decoded inputs from bench sources, output load | 241 ns, 24 tone steps held 8 ns each | 3 min |

The top bench holds the sample clock still through the search, which halved its run time (design note "Top bench over its time limit"). The top and step figures are from runs without KLU on a shared machine, where the top bench took 42 minutes before the retiming flip-flops became pulsed latches (Verification records, Segment crossing and retiming latches). CI ran `signoff run` in 16.6 minutes of wall time on 8 cores, with the three top runs in parallel.

Python packages: numpy, scipy and matplotlib (installed from PyPI by CI), pytest for the tests.
