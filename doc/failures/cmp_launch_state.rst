Launch flip-flop state in the cmp testbench
===========================================

Cause
-----

The cmp testbench first launched PRE and STB from an XSPICE d_dff on CKC. Its state outlives an
analysis, and a set input did not restore it at the start of the next one, so from the second
comparison of a search PRE started low and every decision read 0. Resetting the circuit before
each comparison cost 1.3 s each and discarded the alter of the cell current. The transistor
flip-flop that replaced it was then started from initial conditions that disagreed with its open
slave latch, and it toggled at time zero in some runs.

Fix
---

The launch flip-flop is built from transistors, clocked by a second copy of the clock block, and
its initial conditions agree with the clock being high at time zero (master holding, slave open).
launch_delay moves the edge of that second clock, so PRE and STB follow CKC's rising edges exactly
at launch_delay = 0.
