.subckt dalsine_replica VDD VSS VBN VBC VPRE CALEN REPSEL0 REPSEL1 REPSEL2 REPSEL3 REPSEL4 REPSEL5 REPSEL6 REPSEL7 CAL

* each branch is its 4 ma step plus half a trim step, built like a cell: sources of the cells' 1.6 x 2 um
* finger under the cells' cascode finger, so branch and cell move together over corners
* finger widths within 2% of the cells' set the ratios; the models' width terms still move
* branch 0's share by about 0.3% over the corners
* branches 0 and 1 run at six and three times their step into a 6:1 and a 3:1 mirror, for the source
* area that holds their sigma near 0.3%
xb0 VDD VSS VBC SS0 CALEN REPSEL0 CAL dalsine_replica_branch nu=54 r=6 wen=2.8 wmir=175.7 nfm=18 lmir=11.38 wsw=1.9 wld=2.6 ; 38.64 ua
xs0 SS0 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=84.474 l=2 nf=54 ad=12.249 as=12.702 pd=31.32 ps=34.45 ; 54 fingers of 1.5643 um
xb1 VDD VSS VBC SS1 CALEN REPSEL1 CAL dalsine_replica_branch nu=78 r=3 wen=8.2 wmir=427.8 nfm=44 lmir=9.35 wsw=5.7 wld=7.6 ; 114.43 ua
xs1 SS1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=124.879 l=2 nf=78 ad=18.107 as=18.572 pd=45.24 ps=48.44 ; 78 fingers of 1.6010 um
xb2 VDD VSS VBC SS2 CALEN REPSEL2 CAL dalsine_replica_branch nu=42 r=1 wen=13.3 wmir=545.0 nfm=54 lmir=7.34 wsw=9.3 wld=12.4 ; 185.86 ua
xs2 SS2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=67.568 l=2 nf=42 ad=9.797 as=10.264 pd=24.36 ps=27.58 ; 42 fingers of 1.6088 um
xb3 VDD VSS VBC SS3 CALEN REPSEL3 CAL dalsine_replica_branch nu=57 r=1 wen=17.9 wmir=632.9 nfm=64 lmir=6.32 wsw=12.5 wld=16.6 ; 249.97 ua
xs3 SS3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=90.955 l=2 nf=57 ad=13.189 as=13.651 pd=33.06 ps=36.25 ; 57 fingers of 1.5957 um
xb4 VDD VSS VBC SS4 CALEN REPSEL4 CAL dalsine_replica_branch nu=69 r=1 wen=21.8 wmir=698.1 nfm=70 lmir=5.73 wsw=15.2 wld=20.4 ; 304.73 ua
xs4 SS4 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=110.784 l=2 nf=69 ad=16.064 as=16.529 pd=40.02 ps=43.23 ; 69 fingers of 1.6056 um
xb5 VDD VSS VBC SS5 CALEN REPSEL5 CAL dalsine_replica_branch nu=79 r=1 wen=24.8 wmir=746.3 nfm=76 lmir=5.36 wsw=17.4 wld=23.2 ; 347.64 ua
xs5 SS5 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=126.406 l=2 nf=79 ad=18.329 as=18.793 pd=45.82 ps=49.02 ; 79 fingers of 1.6001 um
xb6 VDD VSS VBC SS6 CALEN REPSEL6 CAL dalsine_replica_branch nu=86 r=1 wen=26.9 wmir=776.7 nfm=78 lmir=5.15 wsw=18.9 wld=25.2 ; 377.26 ua
xs6 SS6 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=137.177 l=2 nf=86 ad=19.891 as=20.353 pd=49.88 ps=53.07 ; 86 fingers of 1.5951 um
xb7 VDD VSS VBC SS7 CALEN REPSEL7 CAL dalsine_replica_branch nu=89 r=1 wen=28 wmir=792.1 nfm=80 lmir=5.05 wsw=19.6 wld=26.2 ; 392.26 ua
xs7 SS7 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=142.615 l=2 nf=89 ad=20.679 as=21.144 pd=51.62 ps=54.82 ; 89 fingers of 1.6024 um

.ends dalsine_replica

.subckt dalsine_replica_branch VDD VSS VBC SS CALEN REPSEL CAL nu=9 r=1 wen=1 wmir=100 nfm=10 lmir=2 wsw=1 wld=2.0

* cascode on the sources' common node, the cells' cascode finger, one a source finger
xcas S VBC SS VSS sky130_fd_pr__nfet_01v8 w={nu} l=0.5 nf={nu} ad={nu/2*0.29} as={(nu/2+1)*0.29} pd={nu*0.58} ps={nu*0.58+2}
xen G CALEN S VSS sky130_fd_pr__nfet_01v8 w={r*wen} l=0.15 ad={r*wen*0.29} as={r*wen*0.29} pd={2*r*wen+0.58} ps={2*r*wen+0.58} ; 14 ua/um, drop under 10 mv

* mirror r:1, low-threshold pmos at about 2.5 ua per square: the lower vsg leaves the cascode 0.2 v of
* headroom at 1.62 v, ss and 0 c, which the standard pfet at weak inversion did not, and the stronger
* inversion lowers gm/i; 4000 um2 a side holds the mirror near 0.15% sigma (branch 0: 2000 um2,
* which keeps its 6:1 mirror to a 35 ns time constant); both sides are
* two devices of fingers of one width and length, each at most 1000 um, the widest bin
* the input side has its own copy of the steering switch, so both mirror devices see the same drain voltage
xmd1 D G VDD VDD sky130_fd_pr__pfet_01v8_lvt w={r*wmir/2} l={lmir} nf={r*nfm/2} ad={r*nfm/4*wmir/nfm*0.29} as={(r*nfm/4+1)*wmir/nfm*0.29} pd={r*nfm*0.29} ps={r*nfm*0.29+2*wmir/nfm}
xmd2 D G VDD VDD sky130_fd_pr__pfet_01v8_lvt w={r*wmir/2} l={lmir} nf={r*nfm/2} ad={r*nfm/4*wmir/nfm*0.29} as={(r*nfm/4+1)*wmir/nfm*0.29} pd={r*nfm*0.29} ps={r*nfm*0.29+2*wmir/nfm}
xmc G VSS D VDD sky130_fd_pr__pfet_01v8_lvt w={r*wsw} l=0.35 nf={2*r} ad={r*wsw*0.145} as={r*wsw*0.29} pd={r*wsw+0.58} ps={2*r*wsw+0.58}
xmo1 M G VDD VDD sky130_fd_pr__pfet_01v8_lvt w={wmir/2} l={lmir} nf={nfm/2} ad={nfm/4*wmir/nfm*0.29} as={(nfm/4+1)*wmir/nfm*0.29} pd={nfm*0.29} ps={nfm*0.29+2*wmir/nfm}
xmo2 M G VDD VDD sky130_fd_pr__pfet_01v8_lvt w={wmir/2} l={lmir} nf={nfm/2} ad={nfm/4*wmir/nfm*0.29} as={(nfm/4+1)*wmir/nfm*0.29} pd={nfm*0.29} ps={nfm*0.29+2*wmir/nfm}

* select drivers, minimum size, since they move once a cell
xi1p RB REPSEL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi1n RB REPSEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi2p R RB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi2n R RB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* steering pair, two fingers on a shared drain; with the gate at vss each side is a cascode
* at tt and ss, so the mirror output stays put when cal moves or the branch changes sides
xscal CAL RB M VDD sky130_fd_pr__pfet_01v8_lvt w={wsw} l=0.35 nf=2 ad={wsw*0.145} as={wsw*0.29} pd={wsw+0.58} ps={2*wsw+0.58}
xsld L R M VDD sky130_fd_pr__pfet_01v8_lvt w={wsw} l=0.35 nf=2 ad={wsw*0.145} as={wsw*0.29} pd={wsw+0.58} ps={2*wsw+0.58}

* load, about vpre at tt, so the mirror output moves 3 mv when the branch changes sides
xld L L VSS VSS sky130_fd_pr__nfet_01v8 w={wld} l=1 ad={wld*0.29} as={wld*0.29} pd={2*wld+0.58} ps={2*wld+0.58}

.ends dalsine_replica_branch
