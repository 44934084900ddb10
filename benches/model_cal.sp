model cal testbench: cells at the untrimmed code and each trim bit, replica branches

* supply, reference, bias
vdd VDD 0 {vdd}
iref VDD IREF 100u
* fs pins from fs_code
.param fs_code=160
vfs7 FSI7 0 {vdd*(floor(fs_code/128)-2*floor(fs_code/256))}
vfs6 FSI6 0 {vdd*(floor(fs_code/64)-2*floor(fs_code/128))}
vfs5 FSI5 0 {vdd*(floor(fs_code/32)-2*floor(fs_code/64))}
vfs4 FSI4 0 {vdd*(floor(fs_code/16)-2*floor(fs_code/32))}
vfs3 FSI3 0 {vdd*(floor(fs_code/8)-2*floor(fs_code/16))}
vfs2 FSI2 0 {vdd*(floor(fs_code/4)-2*floor(fs_code/8))}
vfs1 FSI1 0 {vdd*(floor(fs_code/2)-2*floor(fs_code/4))}
vfs0 FSI0 0 {vdd*(floor(fs_code/1)-2*floor(fs_code/2))}
xbias VDD 0 IREF FSI7 FSI6 FSI5 FSI4 FSI3 FSI2 FSI1 FSI0 VBN VBC VPRE dalsine_bias

* state s sets trim code 0, 1, 2, 4, 8, 8, 8, 8 in every cell and selects replica branch s; the cells
* share only gate nodes, so one operating point a state gives all sixteen currents
vstate STATE 0 0
bt0 T0 0 V = abs(v(STATE) - 1) < 0.5 ? v(VDD) : 0
bt1 T1 0 V = abs(v(STATE) - 2) < 0.5 ? v(VDD) : 0
bt2 T2 0 V = abs(v(STATE) - 3) < 0.5 ? v(VDD) : 0
bt3 T3 0 V = v(STATE) > 3.5 ? v(VDD) : 0
xarray VDD 0 VBN VBC
+ T0 T1 T2 T3 T0 T1 T2 T3 T0 T1 T2 T3 T0 T1 T2 T3 T0 T1 T2 T3 T0 T1 T2 T3 T0 T1 T2 T3 T0 T1 T2 T3
+ T0 T1 T2 T3 T0 T1 T2 T3 T0 T1 T2 T3 T0 T1 T2 T3 T0 T1 T2 T3 T0 T1 T2 T3 T0 T1 T2 T3 T0 T1 T2 T3
+ X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 X13 X14 X15 dalsine_array

* each cell through a cal switch sized as in the core (50 ua/um of its design step, at least 1 um)
* into its own meter on a copy of vpre, the level that the precharge gives cal
ehold HOLDX 0 VPRE 0 1
xcal0 CX0 VDD X0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcal1 CX1 VDD X1 0 sky130_fd_pr__nfet_01v8 w=2.28 l=0.15 ad=0.661 as=0.661 pd=5.14 ps=5.14
xcal2 CX2 VDD X2 0 sky130_fd_pr__nfet_01v8 w=3.7 l=0.15 ad=1.073 as=1.073 pd=7.98 ps=7.98
xcal3 CX3 VDD X3 0 sky130_fd_pr__nfet_01v8 w=4.97 l=0.15 ad=1.441 as=1.441 pd=10.52 ps=10.52
xcal4 CX4 VDD X4 0 sky130_fd_pr__nfet_01v8 w=6.06 l=0.15 ad=1.757 as=1.757 pd=12.7 ps=12.7
xcal5 CX5 VDD X5 0 sky130_fd_pr__nfet_01v8 w=6.92 l=0.15 ad=2.007 as=2.007 pd=14.42 ps=14.42
xcal6 CX6 VDD X6 0 sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
xcal7 CX7 VDD X7 0 sky130_fd_pr__nfet_01v8 w=7.8 l=0.15 ad=2.262 as=2.262 pd=16.18 ps=16.18
xcal8 CX8 VDD X8 0 sky130_fd_pr__nfet_01v8 w=7.8 l=0.15 ad=2.262 as=2.262 pd=16.18 ps=16.18
xcal9 CX9 VDD X9 0 sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
xcal10 CX10 VDD X10 0 sky130_fd_pr__nfet_01v8 w=6.92 l=0.15 ad=2.007 as=2.007 pd=14.42 ps=14.42
xcal11 CX11 VDD X11 0 sky130_fd_pr__nfet_01v8 w=6.06 l=0.15 ad=1.757 as=1.757 pd=12.7 ps=12.7
xcal12 CX12 VDD X12 0 sky130_fd_pr__nfet_01v8 w=4.97 l=0.15 ad=1.441 as=1.441 pd=10.52 ps=10.52
xcal13 CX13 VDD X13 0 sky130_fd_pr__nfet_01v8 w=3.7 l=0.15 ad=1.073 as=1.073 pd=7.98 ps=7.98
xcal14 CX14 VDD X14 0 sky130_fd_pr__nfet_01v8 w=2.28 l=0.15 ad=0.661 as=0.661 pd=5.14 ps=5.14
xcal15 CX15 VDD X15 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcell0 HOLDX CX0 0
vcell1 HOLDX CX1 0
vcell2 HOLDX CX2 0
vcell3 HOLDX CX3 0
vcell4 HOLDX CX4 0
vcell5 HOLDX CX5 0
vcell6 HOLDX CX6 0
vcell7 HOLDX CX7 0
vcell8 HOLDX CX8 0
vcell9 HOLDX CX9 0
vcell10 HOLDX CX10 0
vcell11 HOLDX CX11 0
vcell12 HOLDX CX12 0
vcell13 HOLDX CX13 0
vcell14 HOLDX CX14 0
vcell15 HOLDX CX15 0

* replica into cal held at vpre through a meter
brep0 REPSEL0 0 V = abs(v(STATE) - 0) < 0.5 ? v(VDD) : 0
brep1 REPSEL1 0 V = abs(v(STATE) - 1) < 0.5 ? v(VDD) : 0
brep2 REPSEL2 0 V = abs(v(STATE) - 2) < 0.5 ? v(VDD) : 0
brep3 REPSEL3 0 V = abs(v(STATE) - 3) < 0.5 ? v(VDD) : 0
brep4 REPSEL4 0 V = abs(v(STATE) - 4) < 0.5 ? v(VDD) : 0
brep5 REPSEL5 0 V = abs(v(STATE) - 5) < 0.5 ? v(VDD) : 0
brep6 REPSEL6 0 V = abs(v(STATE) - 6) < 0.5 ? v(VDD) : 0
brep7 REPSEL7 0 V = abs(v(STATE) - 7) < 0.5 ? v(VDD) : 0
xrep VDD 0 VBN VBC VPRE VDD REPSEL0 REPSEL1 REPSEL2 REPSEL3 REPSEL4 REPSEL5 REPSEL6 REPSEL7 CAL dalsine_replica
vreplica CAL HOLDX 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-4
dc vstate 0 7 1
wrdata model_cal.txt i(vreplica) i(vcell0) i(vcell1) i(vcell2) i(vcell3) i(vcell4) i(vcell5) i(vcell6) i(vcell7) i(vcell8) i(vcell9) i(vcell10) i(vcell11) i(vcell12) i(vcell13) i(vcell14) i(vcell15)
destroy
setplot const
rusage all
.endc
.end
