Model against the transistors
=============================

Without mismatch the error model gives 59.5, 57.1 and 59.7 dB at tt, slow_cold and fast_hot, where
the top bench gives 54.8, 52.3 and 55.9 dB (CI's run of commit b5df7e7). The specification asks for
3 dB at tt, and the plan aims at 1 dB. The static part agrees within 1 dB: the model's levels alone
give 62.5 dB and the top bench's settled transfer 61.5 dB. What the model misses lies in the
transient of each sample.

First attempt: delay and area a boundary
----------------------------------------

The plan gives the model a delay and an area for every segment boundary crossed, each by direction.
The path deck first steered cells 0, 1 and 5 to 10 through the tone's own steps between segments 5
and 10 (85, 127, 169 and back), run with ngspice on the slow_cold corner's netlist without mismatch
(model, extracted array). Every step there is about 47 mV, so the delay and the boundary term
could only be told apart by two steps against three, and the fit gave −3.0 and +2.0 mV·ns a
boundary, rising and falling, with 43.9 dB at slow_cold. The crossing bench's own fit over 24 tone
steps (``signoff sim signoff/dalsine.toml crossing --corner slow_cold``, extracted array) gives +0.20 and −0.05 mV·ns, but leaves 1.07 and 0.66 mV·ns rms per step that
neither term explains, and with its terms the model gives 59.0 dB against the top bench's 52.3 dB.

Second attempt: divider units and MID's charge
----------------------------------------------

Fitted to the same crossing bench run's 24 steps, the sub-step change (divider units moved between OUT and
OUTB) took the residual from 1.07 to 0.83 mV·ns rising and from 0.66 to 0.56 falling, and MID's
charge, C·R·ΔV_MID·(2m'/16 − 1), to 0.74 and 0.38. Both terms went into the model, fitted to 17
steps of cells 0 to 7 chosen so that the terms are not collinear, with MID's charge taken from the
same fit. That is the model as built: 4.7 dB apart at tt, 4.8 at slow_cold and 3.8 at fast_hot.

Third attempt: the top bench's own transient
--------------------------------------------

To see what the model's form can reach, the same terms were fitted to the 256 analysed samples of
the top bench's record at slow_cold from CI's run of commit b5df7e7 (extracted array). The residual fell from 0.97 mV·ns rms with delay and boundary
terms to 0.57 with the units and MID's charge (C of 604 fF, against 305 fF from the path deck).
With those fitted terms in place of the path deck's, the model gives 55.4 dB against the record's
52.3 dB: 3.1 dB apart, with every parameter taken from the transistors' own tone.

Cause and what is left
----------------------

A per-sample area that depends only on the boundaries, the units moved and MID's level cannot carry
what each sample's transient holds: which cells move, by how much their gates overlap, and how the
charge at X and MID of the cells that move settles. That part is about 0.6 mV·ns rms a sample at
slow_cold, and it sets the transistors' SFDR. Modelling it would need the areas of each cell's own
transfers, measured for every cell and direction, which is most of a top run. The path deck's MID
also carries only eight of the sixteen MID switches, so its charge is about half the top bench's.

The goal stays on the pending list with its best figure, 4.7 dB at tt. The rows that the model
judges (step errors and the worst SFDR over mismatch) hold at every corner, and the model reads
optimistic against the transistors by 3.8 to 4.8 dB, which the datasheet states beside its SFDR.

After the MID path was repaired (design note "The MID path"), CI's run of commit 3850bdc gives
59.3 dB from the model and 57.2 dB from the transistors at tt, 2.1 dB apart, within the goal. The
model was not changed, so the gap closed on the transistors' side.
