.subckt dalsine_replica VDD VSS VBN VBC VPRE CALEN REPSEL0 REPSEL1 REPSEL2 REPSEL3 REPSEL4 REPSEL5 REPSEL6 REPSEL7 CAL

* each branch is its 4 ma step plus half a trim step, built like a cell: sources of the cells' 1.6 x 2 um
* finger under the cells' cascode finger, so branch and cell move together over corners
* finger widths within 2% of the cells' set the ratios; the models' width terms still move
* branch 0's share by about 0.3% over the corners
* branches 6 and 7 mirrors stop at w = 1000 um, the widest that the models accept
xb0 VDD VSS VBC SS0 CALEN REPSEL0 CAL dalsine_replica_branch nu=9 wen=2.8 wmir=322 lmir=5 wsw=1.9 wld=2.6 ; 38.64 ua
xs0 SS0 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=14.157 l=2 nf=9 ad=2.053 as=2.509 pd=5.22 ps=8.37 ; 9 fingers of 1.5730 um
xb1 VDD VSS VBC SS1 CALEN REPSEL1 CAL dalsine_replica_branch nu=26 wen=8.2 wmir=552 lmir=2.9 wsw=5.7 wld=7.6 ; 114.43 ua
xs1 SS1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=41.793 l=2 nf=26 ad=6.060 as=6.526 pd=15.08 ps=18.29 ; 26 fingers of 1.6074 um
xb2 VDD VSS VBC SS2 CALEN REPSEL2 CAL dalsine_replica_branch nu=42 wen=13.3 wmir=703 lmir=2.27 wsw=9.3 wld=12.4 ; 185.86 ua
xs2 SS2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=67.812 l=2 nf=42 ad=9.833 as=10.301 pd=24.36 ps=27.59 ; 42 fingers of 1.6146 um
xb3 VDD VSS VBC SS3 CALEN REPSEL3 CAL dalsine_replica_branch nu=57 wen=17.9 wmir=816 lmir=1.96 wsw=12.5 wld=16.6 ; 249.97 ua
xs3 SS3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=91.365 l=2 nf=57 ad=13.248 as=13.713 pd=33.06 ps=36.27 ; 57 fingers of 1.6029 um
xb4 VDD VSS VBC SS4 CALEN REPSEL4 CAL dalsine_replica_branch nu=69 wen=21.8 wmir=901 lmir=1.78 wsw=15.2 wld=20.4 ; 304.73 ua
xs4 SS4 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=111.259 l=2 nf=69 ad=16.133 as=16.600 pd=40.02 ps=43.24 ; 69 fingers of 1.6125 um
xb5 VDD VSS VBC SS5 CALEN REPSEL5 CAL dalsine_replica_branch nu=79 wen=24.8 wmir=963 lmir=1.66 wsw=17.4 wld=23.2 ; 347.64 ua
xs5 SS5 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=126.986 l=2 nf=79 ad=18.413 as=18.879 pd=45.82 ps=49.03 ; 79 fingers of 1.6074 um
xb6 VDD VSS VBC SS6 CALEN REPSEL6 CAL dalsine_replica_branch nu=86 wen=26.9 wmir=1000 lmir=1.59 wsw=18.9 wld=25.2 ; 377.26 ua
xs6 SS6 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=137.812 l=2 nf=86 ad=19.983 as=20.447 pd=49.88 ps=53.08 ; 86 fingers of 1.6025 um
xb7 VDD VSS VBC SS7 CALEN REPSEL7 CAL dalsine_replica_branch nu=89 wen=28 wmir=1000 lmir=1.53 wsw=19.6 wld=26.2 ; 392.26 ua
xs7 SS7 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=143.310 l=2 nf=89 ad=20.780 as=21.247 pd=51.62 ps=54.84 ; 89 fingers of 1.6102 um

.ends dalsine_replica

.subckt dalsine_replica_branch VDD VSS VBC SS CALEN REPSEL CAL nu=9 wen=1 wmir=100 lmir=2 wsw=1 wld=2.0

* cascode on the sources' common node, the cells' cascode finger, one a source finger
xcas S VBC SS VSS sky130_fd_pr__nfet_01v8 w={nu} l=0.5 nf={nu} ad={nu/2*0.29} as={(nu/2+1)*0.29} pd={nu*0.58} ps={nu*0.58+2}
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
