OUTB select latch not written at the slow corner
================================================

The first version of the pulsed retiming latches passed the crossing testbench at typical, but at
slow_cold (ss, 1.62 V, 0 C) every falling step from the seventh on came out at half its size or
less. The OUTB select B = NOR(A, M) is formed ahead of its latch, and the NOR2's series pull-up
(two 0.84 µm PMOS) could not hold B high while the open latch pulled its storage node up against
the keeper: B sagged to 1.29 V and the node stopped at 0.8 V. With GOUT already low and GOUTB still
low, the cell was on neither output and its X node fell to 0 V.

The NOR2 pull-up is now two 4 µm PMOS in series, and the latch output inverters have a low
threshold (NMOS twice the PMOS), so a latch written high passes its value on as early as one
written low. The same step at slow_cold then writes B within the pulse, GOUTB rises before GOUT
falls, and X dips by 30 mV instead of collapsing.
