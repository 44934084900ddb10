Retiming flip-flop could not be written high
============================================

The first substep run at the slow, cold corner (ss, 1.62 V, 0 C) put the whole current on OUT at every code. The slave latch of every retiming flip-flop held its node low: the write path from the master (a 0.84 um PMOS in series with a transmission gate whose PMOS was 0.42 um) could not overcome the slave's keeper NMOS (0.42 um by 1 um), so a zero on A, M or L never reached the switch drivers. At typical the same flip-flop worked, which is why the step bench passed there.

The transmission-gate PMOS devices are now 0.84 um and the keeper NMOS devices 2 um long. A flip-flop test at ss, 1.62 V, 0 C and at ff, 1.98 V, 85 C writes both levels.
