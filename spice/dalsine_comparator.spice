.subckt dalsine_comparator VDD VSS CAL VPRE CKC PRE STB CALEN REPSEL1 REPSEL2 REPSEL3 REPSEL4 REPSEL5 REPSEL6 REPSEL7 CMP

* local clock, minimum size for a few gate loads
xc1p CN CKC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc1n CN CKC VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc2p CP CN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc2n CP CN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* pre and stb open while ckc is low and held while it is high, so an enable that
* arrives late after a rising edge acts only one phase later; minimum-size latches
xpre VDD VSS PRE CN CP PREQ dalsine_comparator_latch
xstm VDD VSS STB CN CP STBM dalsine_comparator_latch
* stb is held once more through the low phase that follows, where the latch evaluates
xsts VDD VSS STBM CP CN STBQ dalsine_comparator_latch

* precharge gate: ckc high and pre captured, minimum size
xp1 VDD CKC PG VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp2 VDD PREQ PG VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp3 VDD CALEN PG VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp4 PG CKC P1 VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84
xp5 P1 PREQ P2 VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84
xp6 P2 CALEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84
* switch gate drivers, 30 ff of gates each in 0.2 ns at ss
xp7 PH PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp8 PH PG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp9 PL PH VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp10 PL PH VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* strobe: ckc low and stb captured, minimum size
xe1 VDD CN EG VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xe2 VDD STBQ EG VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xe3 VDD CALEN EG VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xe4 EG CN E1 VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84
xe5 E1 STBQ E2 VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84
xe6 E2 CALEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84
xe7 EV EG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the tail and four reset gates
xe8 EV EG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge switches, cal and its dummy alike; they hold cal within 5 mv of vpre at 2 ua
* vpre sits 0.74 to 1.2 v, where neither device alone conducts at every corner
xpn CAL PH VPRE VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpp CAL PL VPRE VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn DUM PH VPRE VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdp DUM PL VPRE VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* dummy load, a copy of what hangs on cal outside this block, so the latch kick moves both alike at every corner
* sixteen cell switch drains, w = 4 um each
xdl1 DUM VSS DUM VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
* the replica's eight steering drains, two fingers each
xdl2 DUM VDD DUM VDD sky130_fd_pr__pfet_01v8 w=50 l=0.25 ad=7.3 as=7.3 pd=52.5 ps=52.5
* wire and branch 0's mirror seen through its switch, less the junctions of the switched capacitors below;
* trimmed in the cmp testbench so that the offsets at tt and ff are about equal
xdl3 DUM VSS sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7

* branches 1 to 7 load cal more, mostly with the selected mirror's output seen through its steering switch,
* so repsel adds a mim capacitor to the dummy; sides trimmed on the core's cal load to balance ss against ff
* bottom-plate switches at 50 ff/um: an unselected capacitor adds only its switch's junction, and a narrower
* switch hides part of its capacitor from the fast kick
xdc1 DUM DB1 sky130_fd_pr__cap_mim_m3_1 w=6.29 l=6.29
xds1 DB1 REPSEL1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98
xdc2 DUM DB2 sky130_fd_pr__cap_mim_m3_1 w=8.07 l=8.07
xds2 DB2 REPSEL2 VSS VSS sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
xdc3 DUM DB3 sky130_fd_pr__cap_mim_m3_1 w=9.31 l=9.31
xds3 DB3 REPSEL3 VSS VSS sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
xdc4 DUM DB4 sky130_fd_pr__cap_mim_m3_1 w=10.12 l=10.12
xds4 DB4 REPSEL4 VSS VSS sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
xdc5 DUM DB5 sky130_fd_pr__cap_mim_m3_1 w=10.78 l=10.78
xds5 DB5 REPSEL5 VSS VSS sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18
xdc6 DUM DB6 sky130_fd_pr__cap_mim_m3_1 w=11.23 l=11.23
xds6 DB6 REPSEL6 VSS VSS sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
xdc7 DUM DB7 sky130_fd_pr__cap_mim_m3_1 w=11.4 l=11.4
xds7 DB7 REPSEL7 VSS VSS sky130_fd_pr__nfet_01v8 w=5.3 l=0.15 ad=1.537 as=1.537 pd=11.18 ps=11.18

* sense latch; near the trip point cmp settles within 7.4 ns of the strobing edge at ss, and is read 10 ns after it
xt T EV VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input pair, 8 um2 each for 1.7 mv sigma
xi1 P CAL T VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xi2 Q DUM T VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* cross-coupled pairs at l = 0.5 um, their offset divided by the input pair's gain
xn1 XA XB P VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 XB XA Q VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1 XA XB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 XB XA VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* resets, minimum size
xr1 XA EV VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr2 XB EV VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr3 P EV VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr4 Q EV VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* two equal inverters on each side: the sense latch sees the same load whichever decision is held,
* since a latch gate on xa or xb would carry more capacitance on the side that holds the last decision
xba1p YA XA VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xba1n YA XA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xba2p ZA YA VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xba2n ZA YA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbb1p YB XB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbb1n YB XB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbb2p ZB YB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbb2n ZB YB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* decision latch, minimum size; zb falls when cal ends below the dummy, which is cmp = 1
xs1p SQ ZB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xs2p SQ SQB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xs1n SQ ZB S1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xs2n S1 SQB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* calen low clears the decision; the three-high stack is wider
xs3p SQB ZA VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xs4p SQB SQ VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xs5p SQB CALEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xs3n SQB ZA S2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xs4n S2 SQ S3 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xs5n S3 CALEN VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1

* output buffer
xo1p OB SQ VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xo1n OB SQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xo2p CMP OB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; wire to the logic
xo2n CMP OB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends dalsine_comparator

* latch, open while en is high (enb low); the feedback gate opens only when the input gate closes
.subckt dalsine_comparator_latch VDD VSS D EN ENB Q
xgn D EN A VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgp D ENB A VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xap QB A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xan QB A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbp Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbn Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfn Q ENB A VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfp Q EN A VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends dalsine_comparator_latch
