.subckt dalsine_replica VDD VSS VBN VPRE CALEN REPSEL0 REPSEL1 REPSEL2 REPSEL3 REPSEL4 REPSEL5 REPSEL6 REPSEL7 CAL

* each branch is its 4 ma step plus half a trim step, tuned at tt on the bias block's vbn at fsi = 160
* 250 um2 sources and 1600 um2 mirror devices hold every branch near 0.28% sigma
* branches 6 and 7 stop at w = 1000 um, the widest that the models accept
xb0 VDD VSS VBN CALEN REPSEL0 CAL dalsine_replica_branch wsrc=25.93 lsrc=9.59 wen=2.8 wmir=322 lmir=5 wsw=1.9 wld=2.6 ; 38.62 ua
xb1 VDD VSS VBN CALEN REPSEL1 CAL dalsine_replica_branch wsrc=45.23 lsrc=5.55 wen=8.2 wmir=552 lmir=2.9 wsw=5.7 wld=7.6 ; 114.38 ua
xb2 VDD VSS VBN CALEN REPSEL2 CAL dalsine_replica_branch wsrc=58.1 lsrc=4.33 wen=13.3 wmir=703 lmir=2.27 wsw=9.3 wld=12.4 ; 185.74 ua
xb3 VDD VSS VBN CALEN REPSEL3 CAL dalsine_replica_branch wsrc=67.83 lsrc=3.72 wen=17.9 wmir=816 lmir=1.96 wsw=12.5 wld=16.6 ; 249.97 ua
xb4 VDD VSS VBN CALEN REPSEL4 CAL dalsine_replica_branch wsrc=75.16 lsrc=3.36 wen=21.8 wmir=901 lmir=1.78 wsw=15.2 wld=20.4 ; 304.59 ua
xb5 VDD VSS VBN CALEN REPSEL5 CAL dalsine_replica_branch wsrc=80.3 lsrc=3.13 wen=24.8 wmir=963 lmir=1.66 wsw=17.4 wld=23.2 ; 347.50 ua
xb6 VDD VSS VBN CALEN REPSEL6 CAL dalsine_replica_branch wsrc=83.79 lsrc=3.0 wen=26.9 wmir=1000 lmir=1.59 wsw=18.9 wld=25.2 ; 377.06 ua
xb7 VDD VSS VBN CALEN REPSEL7 CAL dalsine_replica_branch wsrc=85.54 lsrc=2.94 wen=28 wmir=1000 lmir=1.53 wsw=19.6 wld=26.2 ; 392.13 ua

.ends dalsine_replica

.subckt dalsine_replica_branch VDD VSS VBN CALEN REPSEL CAL wsrc=10 lsrc=4 wen=1 wmir=100 lmir=2 wsw=1 wld=2.0

* source and enable
xsrc S VBN VSS VSS sky130_fd_pr__nfet_01v8 w={wsrc} l={lsrc} ad={wsrc*0.145} as={wsrc*0.145} pd={wsrc+0.58} ps={wsrc+0.58}
xen G CALEN S VSS sky130_fd_pr__nfet_01v8 w={wen} l=0.15 ad={wen*0.29} as={wen*0.29} pd={2*wen+0.58} ps={2*wen+0.58} ; 14 ua/um, drop under 10 mv

* mirror, 0.6 ua per square keeps the source drain above 0.4 v at 1.62 v
* the input side has its own copy of the steering switch, so both mirror devices see the same drain voltage
xmd D G VDD VDD sky130_fd_pr__pfet_01v8 w={wmir} l={lmir} ad={wmir*0.145} as={wmir*0.145} pd={wmir+0.58} ps={wmir+0.58}
xmc G VSS D VDD sky130_fd_pr__pfet_01v8 w={wsw} l=0.25 nf=2 ad={wsw*0.145} as={wsw*0.29} pd={wsw+0.58} ps={2*wsw+0.58}
xmo M G VDD VDD sky130_fd_pr__pfet_01v8 w={wmir} l={lmir} ad={wmir*0.145} as={wmir*0.145} pd={wmir+0.58} ps={wmir+0.58}

* select drivers, minimum size, since they move once a cell
xi1p RB REPSEL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi1n RB REPSEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi2p R RB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi2n R RB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* steering pair, two fingers on a shared drain; with the gate at vss each side is a cascode
* at tt and ss, so the mirror output stays put when cal moves or the branch changes sides
xscal CAL RB M VDD sky130_fd_pr__pfet_01v8 w={wsw} l=0.25 nf=2 ad={wsw*0.145} as={wsw*0.29} pd={wsw+0.58} ps={2*wsw+0.58}
xsld L R M VDD sky130_fd_pr__pfet_01v8 w={wsw} l=0.25 nf=2 ad={wsw*0.145} as={wsw*0.29} pd={wsw+0.58} ps={2*wsw+0.58}

* load, about vpre at tt, so the mirror output moves 3 mv when the branch changes sides
xld L L VSS VSS sky130_fd_pr__nfet_01v8 w={wld} l=1 ad={wld*0.29} as={wld*0.29} pd={2*wld+0.58} ps={2*wld+0.58}

.ends dalsine_replica_branch
