.subckt dalsine_clock VDD VSS CLK CLK_CAL CKD CKC CKR CKRB

* sample clock receiver
xr1p C1 CLK VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; drives the pulse gate and ckd, pin load about 20 ff
xr1n C1 CLK VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; half the pull-up for equal edges
xr2p CKD C1 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 3x fan-out
xr2n CKD C1 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; half the pull-up

* retiming pulse: ckr is high from each falling edge of clk until the delay line catches up
xl1p D1 C1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad={0.84*0.29} as={0.84*0.29} pd={2*0.84+0.58} ps={2*0.84+0.58} ; long channel sets the pulse width
xl1n D1 C1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58} ; as l1p
xl2p D2 D1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad={0.84*0.29} as={0.84*0.29} pd={2*0.84+0.58} ps={2*0.84+0.58} ; as l1p
xl2n D2 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58} ; as l1p
xl3p D3 D2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad={0.84*0.29} as={0.84*0.29} pd={2*0.84+0.58} ps={2*0.84+0.58} ; as l1p
xl3n D3 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58} ; as l1p

* retiming tree, 48 latches and about 100 ff of wire a phase
xt1p CKRB C1 VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; nand2 of c1 and d3, 250 ff in under 100 ps
xt1q CKRB D3 VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; nand2, ends the pulse
xt1n CKRB C1 TN VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; nand2, series pair at twice the width
xt1m TN D3 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; nand2
xt2p CKR CKRB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; same strength as t1, ckr and ckrb see equal loads
xt2n CKR CKRB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; half the pull-up
ccr CKR VSS 100f ; wire estimate
ccrb CKRB VSS 100f ; wire estimate

* calibration clock receiver
xc1p C2 CLK_CAL VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; pin load about 5 ff
xc1n C2 CLK_CAL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; half the pull-up
xc2p CKC C2 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 3x fan-out, drives the comparator and the logic
xc2n CKC C2 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; half the pull-up
ccc CKC VSS 50f ; wire estimate

.ends dalsine_clock
