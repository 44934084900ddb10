Model over its time ledger
==========================

The plan gives the error model 30 s of CPU a run, so that CI's 61 model runs and a fault that reruns
20 of them fit a machine of 2 cores within CI's 120 minutes. A run takes 46.5 s alone at slow_cold
without mismatch, 3 s for the cal deck, about 12 s for the comparator and 31 s for the path deck
(``/usr/bin/time`` on benches/model.py, extracted array).

The first path deck held all sixteen steering cells, the replica and the DC states in one circuit
(ngspice runs on the slow_cold corner's netlist without mismatch, extracted array). Its netlist expansion alone took 20 to 28 s, growing faster than its device count: without the
steering cells it took 3.9 s, and with eight of them 7.5 s. Its DC sweeps needed 265 Newton
iterations a state, since every state flips retiming latches, and the transient with one clock
pulse a state did not settle: the bias drifted by 0.2% over 100 ns after the cells left CAL. The
deck now steers cells 0 to 7 only, reads every DC figure from the settled words of the crossing
transient, and takes the comparator at six comparisons instead of eight.

The transient still takes about 100 time points a clock period (2,000 in all), since the clock block
and the switches move at every edge. On tt sample 2's path deck (ngspice run alone, extracted
array), a truncation tolerance of 20 or a relative tolerance of 3e-3 saved 30% of the points but
moved MID's fitted charge from 211 to 178 and 136 fF and the SFDR by 0.8 and 1.1 dB, so neither was
taken.

In two of 21 samples at tt (``signoff sim signoff/dalsine.toml model --corner tt``) the first deck's operating point left every switch of some cells off,
with the latches in the states that ``.nodeset`` only suggested. The bias then started 40% high and
those runs hung past their time limit. The latches are now held by ``.ic`` at the first state while
the operating point is found, the clock stays stopped for 40 ns while the bias settles, and the model
fails a run whose full-scale current moves by more than 0.2% across the words.

The ledger stays missed by half. CI's cost on 2 cores is recorded in the README.

All sixteen MID switches at a sixtieth of a top run
---------------------------------------------------

The plan next gave a model run a sixtieth of the top run, about 7 s of CPU here, with a path deck
that carries all sixteen MID switches. The first such deck, every steering cell whole and cells 8
to 15 held on OUTB, took 23 to 27 s a run (cal deck 1.4 s, comparator about 4 s, path deck about
20 s with 2 s of netlist expansion, 2.4 s of operating point and AC and a transient of 1,960 points
at 4.9 Newton iterations a point). Measured alone on one core at tt (``signoff sim
signoff/dalsine.toml model --corner tt --samples 0 -j 1``, extracted array, on the work tree that
became commit 9e0d622), each change below was judged by the model's figures.

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - Change
     - Path deck alone, tt
   * - device bypass
     - 17.6 to 14.4 s, the same points
   * - cells 8 to 15 as their four switches with the gates held, MID's capacitance unchanged at 244.67 fF
     - 17.6 to 13.1 s, with bypass 10.7 s
   * - the trapezoidal rule with xmu 0.45 in place of Gear
     - 10.7 to 8.0 s
   * - 12 steps in place of 18, the lead cut from 19 to 9 ns
     - 8.0 to 5.3 s
   * - truncation tolerance 14 (not kept)
     - 20% less, but the SFDR at tt moved 0.29 dB against a tighter reltol
   * - absolute tolerances 0.1 nA and 10 µV (not kept)
     - the full-scale current then moved 0.62% across the words and the run failed its own check

Device bypass was later taken out of both decks. In CI's run held to two cores of commit 9304880
the cal deck of slow_cold sample 9 gave cell 0 654 µA at every trim code instead of 32 µA, since
bypass left devices unevaluated from one DC state to the next, and the run failed its own check that
each trim code raises the cell. Without bypass the same deck gives 32.4 µA rising by 0.31 µA a code,
and the model at tt moved from 59.59 to 59.61 dB at the same cost.

The comparator deck then lost its dummy first cycle and its operating points were solved directly
from a nodeset, with every decision unchanged (cmp bench, samples 1 to 10 at three corners). A run
now takes about 12.5 s of ngspice, 1.5 s for the cal deck, about 3.5 s for the comparator and 7.5 s
for the path deck with its DC sweep, AC and transient (933 points). That is about a thirty-fifth of
the top run, against the ledger's sixtieth. Netlist expansion alone is 2 s of the path deck, and
its 12 steps need about 70 points each for the clock's edges and the switches, so a sixtieth was
not reached.
