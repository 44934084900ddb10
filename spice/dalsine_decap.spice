.subckt dalsine_decap VDD VSS

* each footprint is a 30 x 30 um mim_m3_1 (met3 to met4) under a mim_m3_2 (met4 to met5), 3.64 pf in
* 900 um2; met4 is the plate the pair shares, so met3 and met5 go to the other net

* direct part, 28 footprints, 102 pf in 25,200 um2: it takes a clock edge's charge at once, about
* 10 mv a pc, until the damped part shares it within a ns
xcd1 VSS VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=28 m=28
xcd2 VDD VSS sky130_fd_pr__cap_mim_m3_2 w=30 l=30 mult=28 m=28

* damped part, 84 footprints, 305 pf in 75,600 um2: 407 pf in all hold an edge to 2.5 mv a pc and
* put the resonance with the 2 nh supply loop near 180 mhz, above the tone's 125 mhz band and
* below the 250 mhz clock
xcr1 VSS DAMP sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=84 m=84
xcr2 DAMP VSS sky130_fd_pr__cap_mim_m3_2 w=30 l=30 mult=84 m=84

* 2 ohm of poly, 24 x 1 um (24 um2), near the loop's 2.2 ohm impedance at resonance; it cuts the
* peak from 25 ohm undamped to under 5 ohm
xrd VDD DAMP sky130_fd_pr__res_generic_po w=24 l=1

.ends dalsine_decap
