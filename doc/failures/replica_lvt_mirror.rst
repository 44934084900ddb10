Replica mirror without headroom for the branch cascode
======================================================

Cause
-----

Once every replica branch had a cascode at VBC under its pfet mirror, the branch needed about
0.6 V at the mirror's gate. The pfet_01v8 mirror at 0.6 µA per square held its gate 1.2 V below
VDD at 1.62 V, ss, 0 C, so the gate sat at 0.42 V, the cascode was off its saturation and the
branch's source sat 70 mV below the cells'. Raising the mirror to 5 µA per square for less
mismatch made it worse, and the pfet steering switches, gate at VSS, dropped 0.8 V at the same
corner, which left both mirror devices near triode; branch 1 then lost 4.9%.

Fix
---

The mirror devices and the steering switches are pfet_01v8_lvt. At 2.5 µA per square the gate
sits at 0.72 V at 1.62 V, ss, 0 C, the mirror's input and output see 0.55 V and 0.47 V, and the
branch's source is within 30 mV of the cells'. The steering switches keep their widths: doubling
them put about 200 µm of drain on CAL, and the comparator's trip point moved to 184 nA from the
replica at typical without mismatch (330 nA at ff, 1.98 V, 0 C). At their widths it is within
3 to 66 nA over 20 samples at typical.
