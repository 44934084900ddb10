Trim biases not settled when the search starts
==============================================

Cause
-----

On the first top runs of the unit-based cells, cells 0, 1, 14 and 15 ended at code 15 with CAL_ERR
high at tt, while the DC calibration bench put their null codes near 8. The co-simulated logic
drives its outputs low until its first input event, so FS = 160 reaches the bias block about 5 ns
into the run, and the top bench released RST_N at 60 ns. VBN then settled within 300 ns, but VBTB,
22 µA into about 40 pF of trim gates, took 0.7 µs, and VBTA, 2 µA into about 17 pF, took 2.5 µs.
Cells 0 and 15 are searched first, from about 380 ns.

Fix
---

The trim fingers are 1.6 × 0.6 µm, with a third of the gate of a 2 µm finger, and the references of
VBTB and VBTA are four and ten times larger (88 µA and 21 µA), so both settle within about 100 ns
of VBN. With the replica enabled, VBN carries about 40 pF and every cell is within 0.1% of its
final current 0.48 µs after FS = 160 at ss, 1.62 V, 0 C. RST_N must stay low for at least 0.5 µs
after power-up and before every calibration, and the top bench holds it that long. The top runs
then ended with codes 7 to 9 and CAL_ERR low at all three corners.
