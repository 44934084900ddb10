Substep bench over its CPU budget
=================================

What failed
-----------

The substep testbench held each of the 256 codes for 20 ns in a transient of dalsine_core, with the
sample clock running. It took 6.6 minutes of CPU alone at slow_cold (20,008 time points) against a
budget of 5, and 11 to 15 minutes under CI's load.

Cause
-----

The row is a DC figure, but every code cost about 78 time points. Most of them followed the clock's
edges, which toggle the retiming pulse and all 48 retiming latches twice a code whether or not a
bit changes.

Attempts
--------

- A DC sweep of a code source through a behavioural decoder, with dalsine_datapath (the core
  without its clock block) and the retiming latches held open. With hard steps between codes every
  point needed dynamic gmin stepping, about 3.3 s each.
- The same sweep with every decoded input ramped over half a code, eight points a code. The first
  32 codes took 249 points and 20 s of analysis with two gmin-stepping solutions, but over the
  whole sweep 268 points needed gmin stepping within 13 minutes. A latch held open still has a
  small hysteresis, since its keeper's loop gain through the open pass gate is above one, so the
  operating point jumps wherever a latch flips and Newton cannot follow it from the last point.
- A transient of dalsine_datapath with the retiming latches held open and no clock, one code every
  10 ns, each read 9.5 ns after its step. With the trapezoidal rule the output current rang point
  to point by 14 µA peak to peak once the step reached its 2 ns limit, since the pad capacitor and
  the terminations form a 25 ps pole, and an average over a window then depended on how many
  points it held. Gear integration removes the ringing.

Fix
---

The third attempt with Gear integration is the substep bench. At slow_cold it gave error_lsb 0.028
at code 240 (0.030 with the old bench) in 6,311 time points and 2.9 minutes of CPU alone
(``signoff sim signoff/dalsine.toml substep --corner slow_cold``, schematic blocks around the
extracted array). The planted divider fault still fails the row.
