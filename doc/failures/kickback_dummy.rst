Sense latch kickback on an unequal dummy
========================================

Cause
-----

When the tail of the sense latch turns on, its input pair forms its channels and draws charge from
CAL and from the dummy alike, about 15 fC at typical and 30 fC at fast_hot, which moves both nodes
by 100 to 230 mV within 100 ps. The first dummy was a 130 fF MIM capacitor while CAL had about
190 fF of junctions, overlap and wire, so the dummy fell further. At fast_hot that difference
reversed a 21 mV input before the latch resolved, and the trip point sat 222 to 316 nA above the
replica current in all 20 mismatch samples. The MIM capacitor also follows the capacitor corner while CAL follows the
transistor corner, so no single MIM value worked at all three corners.

Fix
---

The dummy load is built from the devices that load CAL: an nfet with the drain area and overlap of
the sixteen cell switches, a pfet with those of the replica's eight steering switches, and a MIM
capacitor for the wire, trimmed so that the offsets at tt and fast_hot are about equal. The
systematic offset is now 91, 72 and 66 nA at tt, slow_cold and fast_hot.

Isolating the input pair from CAL with switches that open before the tail turns on was tried and
rejected. The gates then carry the kick alone and fall to about 0.5 V, so the latch did not resolve
within the phase at tt and slow_cold.

The offset still depends on the CAL load matching the dummy. A change of the CAL switches or of
the replica's steering switches needs the dummy changed with it.
