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
