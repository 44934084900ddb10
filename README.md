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

The figures below come from CI's whole `signoff run` on a clean clone of commit abf8bfb (`make check`,
held to two cores). The array is drawn, and every bench that holds it
simulates its extraction (Cells and bias reference, Extraction); every other block is schematic,
with estimated wire loads, and the logic is co-simulated where the bench has it. The comparator
rows and the shape row hold 20 mismatch samples at each corner, and the worst sample is given. The model rows
come from the error model of block runs at each corner over 20 mismatch samples (Error model), the
logic's rows from its testbench and the stock OpenROAD flow (Logic). The full table, with the noise
estimate and the curves, is in the datasheet (doc/datasheet.rst).

| Row | Limit | tt (1.8 V, 27 C) | slow_cold (ss, 1.62 V, 0 C) | fast_hot (ff, 1.98 V, 85 C) | Bench |
|---|---|---|---|---|---|
| SFDR, 20.5 MHz tone, calibrated (transistors) | ≥ 45 dB | 57.2 dB | 56.0 dB | 57.1 dB | top |
| READY after reset | ≤ 200 cycles | 171 | 171 | 171 | top |
| Power playing the tone | ≤ 18 mW at tt | 9.06 mW | | | top |
| Full-scale step settled to 0.5% | ≤ 3 ns | 1.01 ns | 1.50 ns | 0.86 ns | step |
| Worst interpolated sub-step error, DC | ≤ 0.5 sub-step at slow_cold | | 0.030 | | substep |
| Comparator trip point from the replica, worst of 20 samples | ≤ 192 nA | 109 nA | 91 nA | 153 nA | cmp |
| Worst untrimmed step error, every trim at code 8, worst of 20 samples (extracted array) | ≤ 4% | 1.52% | | | shape |
| SFDR, worst of 20 calibrated mismatch runs (model) | ≥ 45 dB | 54.0 dB | 53.6 dB | 54.3 dB | model |
| SFDR without mismatch (model) | ≥ 45 dB at tt | 59.6 dB | | | model |
| Model against the transistors, SFDR | ≤ 3 dB at tt | 2.4 dB | | | model, top |
| Runs with every step within 1.5% after trim (model) | ≥ 19 of 20 at slow_cold | 20 of 20 | 20 of 20 | 20 of 20 | model |
| Logic testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | logic |
| Flow violations, worst setup and hold slack (slow and fast Liberty, 5% derate) | 0, ≥ 0, ≥ 0 | 0, 0.130 ns, 0.109 ns | | | flow |
| Trims off code 8 during reset (own row) | 0 | 0 | 0 | 0 | top |
| CAL_ERR after the search (own row) | 0 | 0 | 0 | 0 | top |
| Rise against fall delay, 64 tone steps (own row) | ≤ 30 ps | 17 ps | 21 ps | 24 ps | crossing |
| Step 0 to 128 and back, the one that moves MID most, settled to 0.5% (own row) | ≤ 3 ns | 1.39 ns | 1.74 ns | 1.25 ns | step |
| Comparator trip point after a 0 and after a 1 in one search, cell 0 on the core's CAL load, worse of the two, worst of 20 samples (own row) | ≤ 192 nA | 69 nA | 69 nA | 81 nA | cmp_search |
| SFDR aim (printed) | ≥ 57 dB at tt, ≥ 55 dB | met | met | met | top |
| Transient residual of 64 tone steps, rms (printed against the aim) | ≤ 0.4 mV·ns | 0.49 mV·ns | 0.64 mV·ns | 0.47 mV·ns | crossing |

The worst step after trim is 1.03%, 1.23% and 1.02% at tt, slow_cold and fast_hot, and 14, 9 and 16
runs of 20 hold every step within 0.75% (the stretch row). The settled transfer (the mean of the
last quarter of each sample) gives 61.1 to 61.3 dB, so the dynamic error still costs 4.0 to 5.3 dB, from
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
(Verification records, Cells against the replica over the corners). The calibration sweep and the
tracking figures in this paragraph come from runs before the MID path was repaired, which lowered
VBC and changed the steering switches, and before the comparator gained the inverters before its
set-reset latch, and were not taken again. On the whole core's CAL load, where the selected cell
and branch load the comparator, its trip point after a 0 and after a 1 lies within −231 to −6 nA of
balance for cells 0, 1, 4 and 7 at the three corners with no mismatch (`signoff sim signoff/dalsine.toml
cmp_core --at branch=B` at each corner, extracted array, Replica and comparator reference,
Verification).

The error model reads 2.4 dB above the top bench on the tone at tt (59.6 against 57.2 dB), within
the goal of 3 dB, and 3.4 and 1.4 dB above it at slow_cold and fast_hot, against the plan's aim of
1 dB (Verification records, The model against the transistors). Its path deck carries all sixteen
MID switches and takes MID's capacitance from AC (Error model). Its worst SFDR over mismatch is
optimistic by about as much.

![tone at typical](doc/top_tt.png)

![tone at slow_cold](doc/top_slow_cold.png)

Rows not met, or not built yet, are listed with their reason in `signoff/pending`, which CI prints.

Use
---

On a fresh machine of the project's kind (SKY130 in `$PDK_ROOT`, ngspice 45, Verilator, Icarus, Yosys, OpenROAD with ORFS in `$FLOW_HOME` and `signoff` on the PATH), from the project root:

    make play      # builds the co-simulation library, plays the tone at typical, prints ready_cycles, sfdr_db, power_mw
    make check     # unit and co-simulation tests, then `signoff run` on every configuration

`make check` is the test command that CI runs. `make layout` draws the array into build/layout/dalsine_array.gds with KLayout's Python module (`$PYTHON_EXE` on this machine), extracts it with `signoff extract` and joins the fingers of every drawn device into build/layout/dalsine_array_joined.spice, the array's extracted netlist. `make step`, `make substep`, `make cmp` and `make cmp_search` run one bench at typical (`CORNER=slow_cold` or `fast_hot` for another corner), and `make cmp_core` runs the comparator on the whole core's CAL load for cells and branches 0, 1 and 7, after a 0 and after a 1. `make logic` runs the logic's testbench and its reset test in Icarus (Logic, Verification). `make dr1`, `make dr2` and `make dr3` run the design-review checks, whose results are in the verification records in doc/.
`make flow` runs the logic through the stock OpenROAD flow for sky130hd in build/flow and prints the flow bench's figures: violations, and the worst setup and hold slack at the slow and fast corners with a 5% derate (Logic, Flow).
`make noise` runs the output-noise estimate from .noise at a static code (Output noise), and `make fs255` plays the tone with FS = 255 at the pins and holds the first analysed cycle's amplitude within 0.1% of the last (Verification records, Tone at FS = 255).
`make fs_sweep` runs the error model at slow_cold over 20 mismatch samples with FS = 128, 160, 200 and 255 at the pins (Error model, FS range). `make calsweep` replays the trim search on block runs over 20 mismatch samples at tt, slow_cold and fast_hot and prints a summary (Verification records, Calibration over mismatch). `make crossed` runs the track, cmp, step and crossing benches at the crossed corners of tools/crossed.toml (Verification records, Crossed corners).
The MID path has four targets whose results are in the verification records: `make midop` takes the operating points and X charges with every cell on MID at the three corners and the six crossed ones (MID path operating points), `make midcap` MID's effective capacitance by AC at three corners and sub-steps 0, 8 and 15 (MID's effective capacitance), `make units` every switch's drain current through the crossing bench's words at three corners (Drain currents of each transfer), and `make supply` the top bench at typical with VDD and VSS through a package model (Supply through the package).

Sign-off
--------

The project needs the `signoff` command, which judges what the project builds and is not part of it. `signoff run signoff/dalsine.toml` runs every bench at the corners and mismatch samples of the specification and holds each figure to its limit; `signoff run signoff/dalsine_array.toml` checks the drawn array (DRC, LVS, extraction, the shape row and the planted layout fault). Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, which is the state of signoff/dalsine_switching.toml today: the open items are the rows of signoff/pending, which CI prints.

The locked limits are `signoff/dalsine.limits.toml` and `signoff/dalsine_array.limits.toml`, unchanged copies of the specification's limits; `signoff/dalsine.toml` and `signoff/dalsine_array.toml` add the benches, the blocks and the planted faults. signoff/dalsine.toml also holds rows of the project's own: reset_codes and search_in_range, which fail a top run whose trims are off code 8 during reset or whose search ended at an end of its range, comparator_search, which holds the comparator's trip point after a decision of either sign on the core's CAL load, and delay_skew and mid_step on the MID path.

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

The whole circuit (dalsine_core) holds 1244 transistors and MOS capacitors with the schematic array
(`python3 tools/device_count.py`); the array's joined extraction holds 172 devices and 1,714 wiring
capacitors. The logic is co-simulated as a Verilator library. Every bench's cost is held as a share
of one top run measured beside it on the same machine, since machines of the project's kind differ
by about 1.8 times in speed. The CPU column is user time (`/usr/bin/time`) of one `signoff sim` of each
bench on commit cab03e9, each held to one core and up to seven at once, so every figure carries the
same sharing of the machine. The two top runs, commit b022c8f's beside the new one, ran on the two
cores that CI is held to.

| Bench | Holds | Simulated | CPU | Share of the top run | Plan's share | Time limit |
|---|---|---|---|---|---|---|
| top | dalsine_core, logic, output load | 5.04 µs: reset, search, 272 tone samples | 706 s (168,356 Newton iterations) | 1 | at most 0.7 of commit b022c8f's | 75 min |
| top, commit b022c8f | the same, before the MID path's repair | 5.14 µs | 651 s (182,435 iterations) | 0.92 | | |
| model, one run | cal deck, comparator, path deck in one ngspice process, then the replay | 8 DC states, 6 comparisons, a DC sweep, AC and a 12-step transient | 18.5 s at tt; 13.3 s a run at slow_cold | 1/38 | 1/60 | 4 min |
| step | dalsine_core, logic with CAL_EN low, output load | 380 ns: start-up, codes 0 to 255 and back, 0 to 128 and back | 41.7 s at tt, 31.3 s at slow_cold | 1/17 | 1/15 | 25 min |
| crossing | dalsine_core with the decoded inputs from bench sources, output load | 323 ns: 16 lead-in and 64 tone words, one a clock | 76.7 s at tt | 1/9.2 | 1/10 | 8 min |
| cmp, one sample | bias, replica, comparator, two clock receivers, CAL switch load | 8 comparisons | 3.7 s (5 samples in 18.3 s) | 1/190 | 1/150 | 2 min |
| cmp_search, one sample | bias, replica, comparator, clock receiver, cell 0's steering cell and the other cells' CAL switches | one transient of 13 to 17 comparisons | 21.0 s beside a top run of 2,693 s, commit e502574 (below) | 1/128 | | 3 min |
| substep | dalsine_datapath with the retiming latches held open | 2.57 µs, one code every 10 ns | 50.0 s at slow_cold | 1/14 | | 15 min |
| flow | the logic through the stock OpenROAD flow, timed at two corners | | 89.8 s, one thread | 1/7.9 | | 15 min |
| logic | the RTL in Icarus, and the reset test | | 0.5 s | | | 1 min |

The benches that no row uses (track, calibration, repsel, cmp_core, noise, midcap, midop,
crossing_units, top_supply) are not run by CI and keep the costs recorded in the verification records
and design notes.

The top run restarts the sample clock 44 ns before READY and starts the tone 38 ns after it, 8% fewer
Newton iterations than before with the same codes and an SFDR within 0.13 dB at every corner. Beside
commit b022c8f's run it took 1.08 times as long in this measurement, though with 0.92 of the
iterations, since each iteration cost 18% more on its core. An earlier pair on two other cores, commit
b022c8f against commit 7bd4b8e before the clock's restart was moved, took 486 and 490 s for 182,435 and
182,995 iterations, the same cost an iteration, which puts the new run at about 0.93. The plan's 0.7
is not met: device bypass changed two trim codes and a looser truncation tolerance moved
the SFDR by up to 1 dB (design note "Top bench over its time limit"). The model's sixtieth is not met
either (design note "Model over its time ledger"). The crossing run stays at 1/9.2: eight lead-in words
in place of sixteen moved its residual by 0.10 mV·ns at tt and a 0.5 ns step limit by 0.017, so only
device bypass and a 0.2 ns limit were kept. The model's planted fault now reruns one model run, and
the step and cmp benches were cut within their shares and the flow to 90 s.

cmp_search came with the comparator's inverters and was measured on another machine of the
project's kind, a Xeon at 2.0 GHz with 8 cores, beside a top run of commit e502574 at tt, each held
to one core: the top run took 2,693 s of CPU, five cmp_search samples 105 s (21.0 s a sample, 1/128
of the top run) and five cmp samples 73 s (14.7 s, 1/183). The plan sets no share for cmp_search.

`bash .ci/run` on a clean clone of commit abf8bfb, with a copy of the shared folder beside it,
CI=true and an empty HOME, held to two cores (`taskset -c 0,1`) of that machine, passed in 127.4
minutes of wall time and 247 minutes of CPU (`/usr/bin/time`): 512 tests, SIGNOFF PASS on
signoff/dalsine.toml and signoff/dalsine_array.toml, and SIGNOFF OPEN on
signoff/dalsine_switching.toml, whose block is not drawn yet. By the times of its run folders,
signoff/dalsine.toml's benches took 131 minutes in the three top runs (44 minutes each), 47 in the
61 model runs, 16 in crossing, 16 in cmp, 15 in cmp_search, 6 in step, 4 in the flow and 3 in
substep. The whole CI's CPU is 5.7 of its own top runs against the plan's 4.2. The machine's top run
is near the slowest seen (52 CPU minutes), so the two-core run is over the plan's 100 minutes and
CI's 120 as measured, and CI's cost on two cores stays on the pending list with the shares that it
misses. The three top runs alone fill the two cores for 66 minutes, so the limit cannot be met while
the top run stays at its present share.

Python packages: numpy, scipy, matplotlib and klayout (installed from PyPI by CI), pytest for the tests.
