dalsine track: every cell against its replica branch at dc, trims at codes 8, 0, 1 and 15

.include $ROOT/spice/dalsine_bias.spice
.include $ROOT/spice/dalsine_array.spice
.include $ROOT/spice/dalsine_replica.spice

* supply, reference, fs 160
vdd VDD 0 {vdd}
iref VDD IREF 100u
xbias VDD 0 IREF VDD 0 VDD 0 0 0 0 0 VBN VBC VPRE dalsine_bias

* every cell's trim bit b on one bench source, so one change moves all codes together
vt0 T0 0 0
vt1 T1 0 0
vt2 T2 0 0
vt3 T3 0 {vdd}
xarray VDD 0 VBN VBC T0 T1 T2 T3 T0 T1 T2 T3 T0 T1 T2 T3 T0 T1 T2 T3 T0 T1 T2 T3 T0 T1 T2 T3 T0 T1 T2 T3 T0 T1 T2 T3 T0 T1 T2 T3 T0 T1 T2 T3 T0 T1 T2 T3 T0 T1 T2 T3 T0 T1 T2 T3 T0 T1 T2 T3 T0 T1 T2 T3 T0 T1 T2 T3 X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 X13 X14 X15 dalsine_array

* each cell through the cal switch of its steering cell into the vpre level, as while it is calibrated
ehold HOLD 0 VPRE 0 1
xcal0 HC0 VDD X0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
vcell0 HOLD HC0 0
xcal1 HC1 VDD X1 0 sky130_fd_pr__nfet_01v8 w=2.28 l=0.15 ad=0.661 as=0.661 pd=5.14 ps=5.14
vcell1 HOLD HC1 0
xcal2 HC2 VDD X2 0 sky130_fd_pr__nfet_01v8 w=3.7 l=0.15 ad=1.073 as=1.073 pd=7.98 ps=7.98
vcell2 HOLD HC2 0
xcal3 HC3 VDD X3 0 sky130_fd_pr__nfet_01v8 w=4.97 l=0.15 ad=1.441 as=1.441 pd=10.52 ps=10.52
vcell3 HOLD HC3 0
xcal4 HC4 VDD X4 0 sky130_fd_pr__nfet_01v8 w=6.06 l=0.15 ad=1.757 as=1.757 pd=12.70 ps=12.70
vcell4 HOLD HC4 0
xcal5 HC5 VDD X5 0 sky130_fd_pr__nfet_01v8 w=6.92 l=0.15 ad=2.007 as=2.007 pd=14.42 ps=14.42
vcell5 HOLD HC5 0
xcal6 HC6 VDD X6 0 sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
vcell6 HOLD HC6 0
xcal7 HC7 VDD X7 0 sky130_fd_pr__nfet_01v8 w=7.8 l=0.15 ad=2.262 as=2.262 pd=16.18 ps=16.18
vcell7 HOLD HC7 0
xcal8 HC8 VDD X8 0 sky130_fd_pr__nfet_01v8 w=7.8 l=0.15 ad=2.262 as=2.262 pd=16.18 ps=16.18
vcell8 HOLD HC8 0
xcal9 HC9 VDD X9 0 sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
vcell9 HOLD HC9 0
xcal10 HC10 VDD X10 0 sky130_fd_pr__nfet_01v8 w=6.92 l=0.15 ad=2.007 as=2.007 pd=14.42 ps=14.42
vcell10 HOLD HC10 0
xcal11 HC11 VDD X11 0 sky130_fd_pr__nfet_01v8 w=6.06 l=0.15 ad=1.757 as=1.757 pd=12.70 ps=12.70
vcell11 HOLD HC11 0
xcal12 HC12 VDD X12 0 sky130_fd_pr__nfet_01v8 w=4.97 l=0.15 ad=1.441 as=1.441 pd=10.52 ps=10.52
vcell12 HOLD HC12 0
xcal13 HC13 VDD X13 0 sky130_fd_pr__nfet_01v8 w=3.7 l=0.15 ad=1.073 as=1.073 pd=7.98 ps=7.98
vcell13 HOLD HC13 0
xcal14 HC14 VDD X14 0 sky130_fd_pr__nfet_01v8 w=2.28 l=0.15 ad=0.661 as=0.661 pd=5.14 ps=5.14
vcell14 HOLD HC14 0
xcal15 HC15 VDD X15 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
vcell15 HOLD HC15 0

* replica, the selected branch into cal held at vpre
vr0 R0 0 {vdd}
vr1 R1 0 0
vr2 R2 0 0
vr3 R3 0 0
vr4 R4 0 0
vr5 R5 0 0
vr6 R6 0 0
vr7 R7 0 0
xrep VDD 0 VBN VBC VPRE VDD R0 R1 R2 R3 R4 R5 R6 R7 CALR dalsine_replica
vrep HOLD CALR 0

.control
set num_threads=1
option reltol=1e-5

* codes 8, 0, 1 and 15 for every cell
op
set vsup = "$&v(vdd)"
destroy
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = $vsup
op
set cell0 = "$&i(vcell0)"
set cell1 = "$&i(vcell1)"
set cell2 = "$&i(vcell2)"
set cell3 = "$&i(vcell3)"
set cell4 = "$&i(vcell4)"
set cell5 = "$&i(vcell5)"
set cell6 = "$&i(vcell6)"
set cell7 = "$&i(vcell7)"
set cell8 = "$&i(vcell8)"
set cell9 = "$&i(vcell9)"
set cell10 = "$&i(vcell10)"
set cell11 = "$&i(vcell11)"
set cell12 = "$&i(vcell12)"
set cell13 = "$&i(vcell13)"
set cell14 = "$&i(vcell14)"
set cell15 = "$&i(vcell15)"
destroy
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
op
set cell16 = "$&i(vcell0)"
set cell17 = "$&i(vcell1)"
set cell18 = "$&i(vcell2)"
set cell19 = "$&i(vcell3)"
set cell20 = "$&i(vcell4)"
set cell21 = "$&i(vcell5)"
set cell22 = "$&i(vcell6)"
set cell23 = "$&i(vcell7)"
set cell24 = "$&i(vcell8)"
set cell25 = "$&i(vcell9)"
set cell26 = "$&i(vcell10)"
set cell27 = "$&i(vcell11)"
set cell28 = "$&i(vcell12)"
set cell29 = "$&i(vcell13)"
set cell30 = "$&i(vcell14)"
set cell31 = "$&i(vcell15)"
destroy
alter vt0 dc = $vsup
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
op
set cell32 = "$&i(vcell0)"
set cell33 = "$&i(vcell1)"
set cell34 = "$&i(vcell2)"
set cell35 = "$&i(vcell3)"
set cell36 = "$&i(vcell4)"
set cell37 = "$&i(vcell5)"
set cell38 = "$&i(vcell6)"
set cell39 = "$&i(vcell7)"
set cell40 = "$&i(vcell8)"
set cell41 = "$&i(vcell9)"
set cell42 = "$&i(vcell10)"
set cell43 = "$&i(vcell11)"
set cell44 = "$&i(vcell12)"
set cell45 = "$&i(vcell13)"
set cell46 = "$&i(vcell14)"
set cell47 = "$&i(vcell15)"
destroy
alter vt0 dc = $vsup
alter vt1 dc = $vsup
alter vt2 dc = $vsup
alter vt3 dc = $vsup
op
set cell48 = "$&i(vcell0)"
set cell49 = "$&i(vcell1)"
set cell50 = "$&i(vcell2)"
set cell51 = "$&i(vcell3)"
set cell52 = "$&i(vcell4)"
set cell53 = "$&i(vcell5)"
set cell54 = "$&i(vcell6)"
set cell55 = "$&i(vcell7)"
set cell56 = "$&i(vcell8)"
set cell57 = "$&i(vcell9)"
set cell58 = "$&i(vcell10)"
set cell59 = "$&i(vcell11)"
set cell60 = "$&i(vcell12)"
set cell61 = "$&i(vcell13)"
set cell62 = "$&i(vcell14)"
set cell63 = "$&i(vcell15)"
destroy

* replica branches one at a time
alter vr0 dc = $vsup
alter vr1 dc = 0
alter vr2 dc = 0
alter vr3 dc = 0
alter vr4 dc = 0
alter vr5 dc = 0
alter vr6 dc = 0
alter vr7 dc = 0
op
set rep0 = "$&i(vrep)"
destroy
alter vr0 dc = 0
alter vr1 dc = $vsup
alter vr2 dc = 0
alter vr3 dc = 0
alter vr4 dc = 0
alter vr5 dc = 0
alter vr6 dc = 0
alter vr7 dc = 0
op
set rep1 = "$&i(vrep)"
destroy
alter vr0 dc = 0
alter vr1 dc = 0
alter vr2 dc = $vsup
alter vr3 dc = 0
alter vr4 dc = 0
alter vr5 dc = 0
alter vr6 dc = 0
alter vr7 dc = 0
op
set rep2 = "$&i(vrep)"
destroy
alter vr0 dc = 0
alter vr1 dc = 0
alter vr2 dc = 0
alter vr3 dc = $vsup
alter vr4 dc = 0
alter vr5 dc = 0
alter vr6 dc = 0
alter vr7 dc = 0
op
set rep3 = "$&i(vrep)"
destroy
alter vr0 dc = 0
alter vr1 dc = 0
alter vr2 dc = 0
alter vr3 dc = 0
alter vr4 dc = $vsup
alter vr5 dc = 0
alter vr6 dc = 0
alter vr7 dc = 0
op
set rep4 = "$&i(vrep)"
destroy
alter vr0 dc = 0
alter vr1 dc = 0
alter vr2 dc = 0
alter vr3 dc = 0
alter vr4 dc = 0
alter vr5 dc = $vsup
alter vr6 dc = 0
alter vr7 dc = 0
op
set rep5 = "$&i(vrep)"
destroy
alter vr0 dc = 0
alter vr1 dc = 0
alter vr2 dc = 0
alter vr3 dc = 0
alter vr4 dc = 0
alter vr5 dc = 0
alter vr6 dc = $vsup
alter vr7 dc = 0
op
set rep6 = "$&i(vrep)"
destroy
alter vr0 dc = 0
alter vr1 dc = 0
alter vr2 dc = 0
alter vr3 dc = 0
alter vr4 dc = 0
alter vr5 dc = 0
alter vr6 dc = 0
alter vr7 dc = $vsup
op
set rep7 = "$&i(vrep)"
destroy

* collect: codes 8, 0, 1, 15 of every cell, then the eight branches
setplot const
let currents = vector(72)
let currents[0] = $cell0
let currents[1] = $cell1
let currents[2] = $cell2
let currents[3] = $cell3
let currents[4] = $cell4
let currents[5] = $cell5
let currents[6] = $cell6
let currents[7] = $cell7
let currents[8] = $cell8
let currents[9] = $cell9
let currents[10] = $cell10
let currents[11] = $cell11
let currents[12] = $cell12
let currents[13] = $cell13
let currents[14] = $cell14
let currents[15] = $cell15
let currents[16] = $cell16
let currents[17] = $cell17
let currents[18] = $cell18
let currents[19] = $cell19
let currents[20] = $cell20
let currents[21] = $cell21
let currents[22] = $cell22
let currents[23] = $cell23
let currents[24] = $cell24
let currents[25] = $cell25
let currents[26] = $cell26
let currents[27] = $cell27
let currents[28] = $cell28
let currents[29] = $cell29
let currents[30] = $cell30
let currents[31] = $cell31
let currents[32] = $cell32
let currents[33] = $cell33
let currents[34] = $cell34
let currents[35] = $cell35
let currents[36] = $cell36
let currents[37] = $cell37
let currents[38] = $cell38
let currents[39] = $cell39
let currents[40] = $cell40
let currents[41] = $cell41
let currents[42] = $cell42
let currents[43] = $cell43
let currents[44] = $cell44
let currents[45] = $cell45
let currents[46] = $cell46
let currents[47] = $cell47
let currents[48] = $cell48
let currents[49] = $cell49
let currents[50] = $cell50
let currents[51] = $cell51
let currents[52] = $cell52
let currents[53] = $cell53
let currents[54] = $cell54
let currents[55] = $cell55
let currents[56] = $cell56
let currents[57] = $cell57
let currents[58] = $cell58
let currents[59] = $cell59
let currents[60] = $cell60
let currents[61] = $cell61
let currents[62] = $cell62
let currents[63] = $cell63
let currents[64] = -$rep0
let currents[65] = -$rep1
let currents[66] = -$rep2
let currents[67] = -$rep3
let currents[68] = -$rep4
let currents[69] = -$rep5
let currents[70] = -$rep6
let currents[71] = -$rep7
setplot new
let index = vector(72)
setscale index
let currents = const.currents
let current = currents
set wr_singlescale
set wr_vecnames
wrdata track.txt current

.endc
.end
