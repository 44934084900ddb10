.subckt dalsine_bias VDD VSS IREF FSI7 FSI6 FSI5 FSI4 FSI3 FSI2 FSI1 FSI0 VBN VBC VPRE

* reference diode
xref IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=61.5 l=2 nf=123 ad=8.917 as=9.062 pd=71.34 ps=72.34 ; 123 units, not 128, to make up the drain-voltage loss of the fs branches

* fs-weighted mirror
xfs0 FSD0 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.072 as=0.217 pd=0.58 ps=1.58 ; 1 units
xfsw0 NFS FSI0 FSD0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; switch, drop under 20 mv
xfs1 FSD1 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=2 ad=0.145 as=0.29 pd=1.16 ps=2.16 ; 2 units
xfsw1 NFS FSI1 FSD1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; switch, drop under 20 mv
xfs2 FSD2 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=4 ad=0.29 as=0.435 pd=2.32 ps=3.32 ; 4 units
xfsw2 NFS FSI2 FSD2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; switch, drop under 20 mv
xfs3 FSD3 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=8 ad=0.58 as=0.725 pd=4.64 ps=5.64 ; 8 units
xfsw3 NFS FSI3 FSD3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; switch, drop under 20 mv
xfs4 FSD4 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=16 ad=1.16 as=1.305 pd=9.28 ps=10.28 ; 16 units
xfsw4 NFS FSI4 FSD4 VSS sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 ad=0.1624 as=0.1624 pd=1.7 ps=1.7 ; switch, drop under 20 mv
xfs5 FSD5 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=32 ad=2.32 as=2.465 pd=18.56 ps=19.56 ; 32 units
xfsw5 NFS FSI5 FSD5 VSS sky130_fd_pr__nfet_01v8 w=1.12 l=0.15 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 ; switch, drop under 20 mv
xfs6 FSD6 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 nf=64 ad=4.64 as=4.785 pd=37.12 ps=38.12 ; 64 units
xfsw6 NFS FSI6 FSD6 VSS sky130_fd_pr__nfet_01v8 w=2.24 l=0.15 ad=0.6496 as=0.6496 pd=5.06 ps=5.06 ; switch, drop under 20 mv
xfs7 FSD7 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=2 nf=128 ad=9.28 as=9.425 pd=74.24 ps=75.24 ; 128 units
xfsw7 NFS FSI7 FSD7 VSS sky130_fd_pr__nfet_01v8 w=4.48 l=0.15 ad=1.2992 as=1.2992 pd=9.54 ps=9.54 ; switch, drop under 20 mv

* pmos mirror
xpd NFS NFS VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=4.64 ps=14.64 ; 200 ua at fs 255
xpn VBN NFS VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=4.64 ps=14.64 ; 1:1 into the vbn diode
xpc VBC NFS VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=2.32 ps=12.32 ; 1:2 into the vbc diode, so vbc is stiff against the cascodes' kicks

* cascoded vbn diode
xnd NDS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=45.556 l=2 nf=28 ad=6.61 as=7.08 pd=16.24 ps=19.5 ; 28 cell fingers of 1.627 um, the cell density at fs 160
xndc VBN VBC NDS VSS sky130_fd_pr__nfet_01v8 w=28 l=0.5 nf=28 ad=4.06 as=4.35 pd=8.12 ps=10.7 ; the cells' cascode finger, one a source finger, so vds matches

* cascode bias
xbc VBC VBC VSS VSS sky130_fd_pr__nfet_01v8 w=3.4 l=2 nf=2 ad=0.493 as=0.986 pd=1.87 ps=3.74 ; vgs near 1.15 v at 62 ua, low enough that the cascodes stay saturated with x at 0.6 v

* precharge level
xpr VDD VDD VPRE VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; switch density, tracks the x nodes
xprs VPRE VBN VSS VSS sky130_fd_pr__nfet_01v8 w=15.6 l=2 nf=4 ad=2.262 as=3.393 pd=2.32 ps=10.12 ; 100 ua sink

* decoupling
xcbn VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ; moscap, 0.9 pf
xcbc VSS VBC VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 m=2 ; moscap, 3.4 pf: the cascodes kick vbc at every move, and the cells follow it through their sources
xcpr VSS VPRE VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 m=2 ; moscap, 3.4 pf

.ends dalsine_bias
