dalsine
=======

dalsine is a self-calibrating sine-shaping current DAC on SKY130 for the IF path of the pulse modulator of a superconducting-qubit controller. An 8-bit triangular phase word at 250 MS/s selects one of 16 nonuniform current steps, Δk = (cos(kπ/16) − cos((k+1)π/16))/2 of the 4 mA differential full scale, and a 16-way divider of equal cascode units interpolates the selected step by the four LSBs. Each cell has a 4-bit trim source, which a successive-approximation search sets at start-up against a replica built from the cells' own 2 µm long fingers. It runs from 1.62 to 1.98 V over 0 to 85 C into a doubly terminated 50 ohm load.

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

The figures below come from CI's whole `signoff run` on a clean clone of commit 3850bdc (`make check`,
8 cores); later commits changed documents only. The array is drawn, and every bench that holds it
simulates its extraction (Cells and bias reference, Extraction); every other block is schematic,
with estimated wire loads, and the logic is co-simulated where the bench has it. The comparator and
shape rows hold 20 mismatch samples at each corner, and the worst sample is given. The model rows
come from the error model of block runs at each corner over 20 mismatch samples (Error model), the
logic's rows from its testbench and the stock OpenROAD flow (Logic). The full table, with the noise
estimate and the curves, is in the datasheet (doc/datasheet.rst).

| Row | Limit | tt (1.8 V, 27 C) | slow_cold (ss, 1.62 V, 0 C) | fast_hot (ff, 1.98 V, 85 C) | Bench |
|---|---|---|---|---|---|
| SFDR, 20.5 MHz tone, calibrated (transistors) | ≥ 45 dB | 57.2 dB | 56.1 dB | 57.1 dB | top |
| READY after reset | ≤ 200 cycles | 171 | 171 | 171 | top |
| Power playing the tone | ≤ 18 mW at tt | 9.06 mW | | | top |
| Full-scale step settled to 0.5% | ≤ 3 ns | 1.00 ns | 1.51 ns | 0.87 ns | step |
| Worst interpolated sub-step error, DC | ≤ 0.5 sub-step at slow_cold | | 0.030 | | substep |
| Comparator trip point from the replica, worst of 20 samples | ≤ 192 nA | 72 nA | 84 nA | 116 nA | cmp |
| Worst untrimmed step error, every trim at code 8, worst of 20 samples (extracted array) | ≤ 4% | 1.52% | | | shape |
| SFDR, worst of 20 calibrated mismatch runs (model) | ≥ 45 dB | 54.7 dB | 54.7 dB | 55.7 dB | model |
| SFDR without mismatch (model) | ≥ 45 dB at tt | 59.3 dB | | | model |
| Model against the transistors, SFDR | ≤ 3 dB at tt | 2.1 dB | | | model, top |
| Runs with every step within 1.5% after trim (model) | ≥ 19 of 20 at slow_cold | 20 of 20 | 20 of 20 | 20 of 20 | model |
| Logic testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | logic |
| Flow violations, worst setup and hold slack (slow and fast Liberty, 5% derate) | 0, ≥ 0, ≥ 0 | 0, 0.142 ns, 0.106 ns | | | flow |
| Trims off code 8 during reset (own row) | 0 | 0 | 0 | 0 | top |
| CAL_ERR after the search (own row) | 0 | 0 | 0 | 0 | top |
| Rise against fall delay, 64 tone steps (own row) | ≤ 30 ps | 17 ps | 22 ps | 23 ps | crossing |
| Step 0 to 128 and back, the one that moves MID most, settled to 0.5% (own row) | ≤ 3 ns | 1.38 ns | 1.75 ns | 1.26 ns | step |
| SFDR aim (printed) | ≥ 57 dB at tt, ≥ 55 dB | met | met | met | top |
| Transient residual of 64 tone steps, rms (printed against the aim) | ≤ 0.4 mV·ns | 0.49 mV·ns | 0.64 mV·ns | 0.47 mV·ns | crossing |

The worst step after trim is 1.03%, 1.31% and 1.29% at tt, slow_cold and fast_hot, and 15, 9 and 9
runs of 20 hold every step within 0.75% (the stretch row). The settled transfer (the mean of the
last quarter of each sample) gives 61.1 to 61.3 dB, so the dynamic error still costs 4 to 5 dB, from
6 to 9 dB before the MID path was repaired (design note "The MID path"). The MID path's own figures,
with the runs that made them, are in the verification records: the MID switch keeps at least 53 mV
over its Vdsat and X gives up at most 3.1 fC a move at every corner and crossed corner (MID path
operating points), MID's effective capacitance is 244 to 257 fF (MID's effective capacitance), the
tone loses nothing through a package of 1 nH bond wires (Supply through the package), and judged
from the drain currents every move still breaks before it makes (Drain currents of each transfer),
which stays on the pending list.

The shape row's configuration (signoff/dalsine_array.toml) runs its 20 samples at tt, where the
worst untrimmed step error is 1.52% in CI's run; slow_cold and fast_hot were not run for this commit.

READY counts CLK_CAL rising edges from the first after RST_N rises, that edge included, to the one
that raises READY: two reset-synchroniser cycles, 16 for the bias, 9 for each of the 16 cells and 8
for the FS restore, plus the launching edge. RST_N must stay low for at least 0.5 µs after power-up
and before every calibration, the start-up of the bias and the replica (Cells and bias reference,
Start-up).

Calibration over mismatch is replayed from block runs (`make calsweep`, 20 samples a corner, the
drawn array's extraction): every step is within 1.5% of its design value in 20 of 20 runs at tt,
slow_cold and fast_hot, the worst is 1.17% (slow_cold), and at least 4.4 trim steps of range are
left in every run. Within 0.75% holds in 10 to 12 of 20 (Verification records, Calibration over
mismatch). With every trim at code 8 each cell is within −1.6% to +0.4% of its replica branch at
the three corners and the four crossed ones, and each branch's share within 0.2% of its design share
(Verification records, Cells against the replica over the corners). On the core's CAL load, where
the selected cell and branch load the comparator, its trip point lies within −184 to +301 nA of
balance for cells 0, 1, 4 and 7 at the three corners with no mismatch (`signoff sim ... cmp_core`,
extracted array, Replica and
comparator reference, Verification). The calibration sweep, the tracking and cmp_core figures in
this paragraph come from runs before the MID path was repaired, which lowered VBC and changed the
steering switches, and were not taken again.

The error model reads 2.1 dB above the top bench on the tone at tt (59.3 against 57.2 dB), within
the goal of 3 dB. The model itself was not changed; the transistors came closer to it once the MID
path was repaired. Its worst SFDR over mismatch is still optimistic by about that much (design note
"Model against the transistors").

![tone at typical](doc/top_tt.png)

![tone at slow_cold](doc/top_slow_cold.png)

Rows not met, or not built yet, are listed with their reason in `signoff/pending`, which CI prints.

Use
---

On a fresh machine of the project's kind (SKY130 in `$PDK_ROOT`, ngspice 45, Verilator, Icarus, Yosys, OpenROAD with ORFS in `$FLOW_HOME` and `signoff` on the PATH), from the project root:

    make play      # builds the co-simulation library, plays the tone at typical, prints ready_cycles, sfdr_db, power_mw
    make check     # unit and co-simulation tests, then `signoff run` on every configuration

`make check` is the test command that CI runs. `make layout` draws the array into build/layout/dalsine_array.gds with KLayout's Python module (`$PYTHON_EXE` on this machine), extracts it with `signoff extract` and joins the fingers of every drawn device into build/layout/dalsine_array_joined.spice, the array's extracted netlist. `make step`, `make substep` and `make cmp` run one bench at typical (`CORNER=slow_cold` or `fast_hot` for another corner), and `make cmp_core` runs the comparator on the core's CAL load for cells and branches 0, 1 and 7. `make logic` runs the logic's testbench and its reset test in Icarus (Logic, Verification). `make dr1`, `make dr2` and `make dr3` run the design-review checks, whose results are in the verification records in doc/.
`make flow` runs the logic through the stock OpenROAD flow for sky130hd in build/flow and prints the flow bench's figures: violations, and the worst setup and hold slack at the slow and fast corners with a 5% derate (Logic, Flow).
`make noise` runs the output-noise estimate from .noise at a static code (Output noise), and `make fs255` plays the tone with FS = 255 at the pins and holds the first analysed cycle's amplitude within 0.1% of the last (Verification records, Tone at FS = 255).
`make fs_sweep` runs the error model at slow_cold over 20 mismatch samples with FS = 128, 160, 200 and 255 at the pins (Error model, FS range). `make calsweep` replays the trim search on block runs over 20 mismatch samples at tt, slow_cold and fast_hot and prints a summary (Verification records, Calibration over mismatch). `make crossed` runs the track, cmp, step and crossing benches at the crossed corners of tools/crossed.toml (Verification records, Crossed corners).
The MID path has four targets whose results are in the verification records: `make midop` takes the operating points and X charges with every cell on MID at the three corners and the six crossed ones (MID path operating points), `make midcap` MID's effective capacitance by AC at three corners and sub-steps 0, 8 and 15 (MID's effective capacitance), `make units` every switch's drain current through the crossing bench's words at three corners (Drain currents of each transfer), and `make supply` the top bench at typical with VDD and VSS through a package model (Supply through the package).

Sign-off
--------

The project needs the `signoff` command, which judges what the project builds and is not part of it. `signoff run signoff/dalsine.toml` runs every bench at the corners and mismatch samples of the specification and holds each figure to its limit; `signoff run signoff/dalsine_array.toml` checks the drawn array (DRC, LVS, extraction, the shape row and the planted layout fault). Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, which is the state of signoff/dalsine.toml today: the one open item is the model's agreement with the transistors on the tone, 4.7 dB at tt against the goal of 3 dB.

The locked limits are `signoff/dalsine.limits.toml` and `signoff/dalsine_array.limits.toml`, unchanged copies of the specification's limits; `signoff/dalsine.toml` and `signoff/dalsine_array.toml` add the benches, the blocks and the planted faults. signoff/dalsine.toml also holds two rows of the project's own, reset_codes and search_in_range, which fail a top run whose trims are off code 8 during reset or whose search ended at an end of its range.

Layout of the project
---------------------

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and dalsine_core.spice connecting them |
| rtl/ | the logic in SystemVerilog, and the wrapper for ngspice's d_cosim |
| benches/ | ngspice decks, their post scripts, the output load and the logic's co-simulation subcircuit, and the benches' own measurement routines and record reading (settling, sub-step error, power, ready cycles, tracking, the segment crossing, the amplitude of a tone cycle, the calibration sweep's summary) |
| model/ | the error model: its block decks' generator and reading, the replayed trim search, the transfer, the tone and its SFDR routine, the split of the top records by what moves, and the stimulus generators |
| tests/ | pytest tests, those of the benches' routines in tests/benches/ and of the model in tests/model/, and their own inputs in tests/cases/ |
| doc/ | the datasheet, block references, the error model, the design review, verification records, and a note for each design failure |
| flow/ | the logic's configuration and SDC for the stock OpenROAD flow, its run script and the script that times each corner alone |
| tools/ | the co-simulation build, the device count, the array layout script and its picture, the joining of the extracted fingers (with its extraction configuration), and the configuration of the crossed corners |

Simulation cost
---------------

The whole circuit (dalsine_core) holds 1167 transistors and MOS capacitors with the schematic array
(`python3 tools/device_count.py`); the array's joined extraction holds 172 devices and 1,714 wiring
capacitors. The logic is co-simulated as a Verilator library. Time points and CPU times are ngspice's
own statistics (`rusage all`) from CI's run of `signoff run` on a clean clone of commit b5df7e7, on
this project's machine with 8 cores, where eight simulations ran at once. The cmp and shape decks
print no statistics, so their column gives the wall time of a sample from its run folder.

| Bench | Holds | Simulated | Accepted time points | CPU in CI | Time limit |
|---|---|---|---|---|---|
| top | dalsine_core, logic, output load | 5.14 us: reset, search, 272 tone samples | 34,694 to 36,571 | 11.3 to 12.1 min | 75 min |
| step | dalsine_core, logic with CAL_EN low, output load | 508 ns: codes 0 to 255 and back, then 0 to 128 and back | 8,373 to 9,244 | 2.4 to 3.4 min | 25 min |
| substep | dalsine_datapath with the retiming latches held open and the decoded inputs from bench sources, the load's DC equivalent | 2.57 us, one code every 10 ns | 5,830 | 1.4 min | 15 min |
| cmp | bias, replica, comparator, two clock receivers, CAL switch load | 8 comparisons a sample | | 22 s a sample (31 s at most) | 2 min |
| shape | bias block and the extracted array, DC | 2 operating points a sample | | about 1 s a sample | 1 min |
| model | a cal deck (bias, extracted array, replica), the cmp bench and a path deck (bias, clock block, extracted array, steering cells 0 to 7, divider, load) in one ngspice process | 8 DC states, 6 comparisons, a 119 ns transient | 1,776 to 2,031 | 20 to 30 s of ngspice a run | 4 min |
| logic | the RTL in Icarus with a behavioural analog side, and the reset test | six runs from reset, the 256 words and 92 reset points | | under 0.5 s alone | 1 min |
| flow | the logic, through the stock OpenROAD flow and timed at two corners | | | 5.5 to 6.1 min with two threads (3.8 to 4.2 min of wall time), from four runs outside CI | 15 min |
| track | bias, array and replica at DC | 4 codes and 8 branches | | seconds; no row uses it, CI does not run it | 2 min |
| calibration | bias, array and replica at DC, then the cmp bench, in one ngspice process | 24 operating points and 8 comparisons a sample | | 22 s a sample alone; CI does not run it | 2 min |
| crossing | dalsine_core with the decoded inputs from bench sources, output load; crossing_units the same with every switch's drain current and a 20 ps largest step | 323 ns: the top bench's 16 warm-up words, then its first 64 analysed words, one a clock | 6,226 to 6,849; crossing_units 17,619 to 17,786 (make units) | 1.6 to 2.2 min; crossing_units 2.1 to 3.7 min alone, not in CI | 8 min, crossing_units 12 min |
| repsel | bias and replica, REPSEL stepped in the search's order (make dr2) | 3.2 us | | 6 s alone; no row uses it, CI does not run it | 10 min |
| cmp_core | bias, extracted array, steering cells, replica, comparator, two clock receivers | 10 comparisons a branch | | about 3 min of wall time a branch, two at once; no row uses it, CI does not run it | 8 min |
| noise | dalsine_datapath at a static code with the retiming latches held open, output load | .noise from 1 kHz to 125 MHz, 3 operating points | | 14 s of wall time alone; no row uses it, CI does not run it | 2 min |
| midcap | dalsine_datapath at a static code with the retiming latches held open, output load, an AC current into MID | cells 0, 7 and 15 selected at one sub-step (make midcap runs 0, 8 and 15), an operating point and AC from 2 to 200 MHz each | | 11 to 12 s alone, 1 s of it analysis; no row uses it, CI does not run it | 2 min |
| midop | dalsine_datapath at DC with the retiming latches held open, output load, AC probes on the X nodes | 18 operating points and AC at each X (make midop runs it twice a corner at nine corners) | | under a minute a run, most of it reading the models; not in CI | 4 min |
| top_supply | the top bench with VDD and VSS through the package | as top | 106,824 | 26.6 min alone (make supply); not in CI | 75 min |

`bash .ci/run` on a clean clone of commit 3850bdc, with a copy of the shared folder beside it, CI=true
and an empty HOME, passed in 16.3 minutes of wall time and 94 minutes of CPU on this machine's 8 cores
(`/usr/bin/time`): 446 tests, SIGNOFF PASS on signoff/dalsine.toml and signoff/dalsine_array.toml,
and SIGNOFF OPEN on signoff/dalsine_switching.toml, whose block is not drawn yet. The top runs took
11.3 to 12.1 CPU minutes here, against 29.2 to 30.7 in the run of commit b5df7e7 on another machine
of the project's kind, so this machine is about 2.5 times as fast for this work.
CI held to two cores was not measured for this commit. A run of commit 488bead held to two cores
(`taskset -c 0,1`) was stopped after 94 minutes, once its step row had failed, with its faults and
the array's configuration still to run, while other simulations ran on the other six cores.
At 94 CPU minutes here, two cores need at least 47 minutes of wall time on this machine. Scaled to
the slowest machine of the project's kind (52 CPU minutes a top run against 11.7 here) that is about
420 CPU minutes, or 210 minutes on two cores, well over the 120 minutes that CI is allowed, so CI's
cost on two cores is on the pending list.

The plan's ledger is held for the top bench's time points, the substep bench, the cmp samples and
the shape row. It is missed for the model, 46.5 s a run alone against 30 s (design note "Model over
its time ledger"), and for the top bench's CPU time, which the rebuilt circuit did not cut by a
quarter (design note "Top bench over its time limit").

Python packages: numpy, scipy, matplotlib and klayout (installed from PyPI by CI), pytest for the tests.
