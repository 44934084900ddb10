Replica mirror output out of saturation
=======================================

Cause
-----

The first replica branches steered the mirror output with pfet switches of L = 0.5 µm at about
10 µA per square. The pfet_01v8 threshold with the body at VDD is close to 1 V, so the common
source of the pair sat at 1.52 to 1.57 V. At 1.62 V, ss, 0 C that left 0.1 V across the mirror
output and the branches delivered 12 to 21% less than at typical. The diode side of the mirror saw
1.2 V while the output side saw 0.3 to 0.6 V, so the mirror ratio also moved with the corner.

Fix
---

The steering switches are L = 0.25 µm at about 3 µA per square, which puts the common source at
1.36 to 1.43 V at typical and slow_cold and keeps 0.19 V or more across the mirror output. The
mirror's diode side has its own copy of the switch, gate at VSS, so both mirror devices see the same
drain voltage at every corner. After the fix the branches lose 3.2 to 4.9% at slow_cold, mostly in
the nfet sources, whose drains sit at 0.4 V there.
