Extracted array too large to simulate
=====================================

The first shape run on the extracted array at typical was killed: all 20 mismatch samples ended with
exit code −9 after almost seven minutes. Magic extracts one transistor for every finger, so the
array's netlist holds 4,129 transistors and 1,729 capacitors where the schematic holds 171 devices.
One sample run alone took 8 min 53 s of CPU and 4.2 GB of memory for two operating points, and the
samples that signoff starts together exceeded the machine's 23 GB. Without mismatch a run took as long.

Magic's netlist also sinks 11.6% less current than the schematic on the same VBN at tt (3544 µA
against 4009 µA at FS 160), because the kit's models give a lone 1.6 µm finger less current than
the same finger inside an nf device. The trims reach about 7.6% above code 8, which can not make up
that gap against the schematic's replica.

The same netlist with the parallel fingers of each device merged into one device of nf fingers, and
every capacitor kept, ran in 1.8 s and 0.24 GB.


Fix
---

``make layout`` joins the fingers of each drawn device in Magic's netlist into one device of nf
fingers, with the fingers' junction areas summed and every wiring capacitor kept
(tools/join_fingers.py), and signoff/dalsine_array.toml names that netlist as the array's
extraction. LVS holds it against the schematic. A shape run on it takes about 2 s and 0.24 GB, and
it sinks the schematic's current within 0.1% at tt.
