dalsine shape: untrimmed step ratios of the 16 cells with every trim at code 8

.include $ROOT/spice/dalsine_bias.spice
.include $ROOT/spice/dalsine_array.spice

* supply, reference, fs 160
vdd VDD 0 {vdd}
iref VDD IREF 100u
xbias VDD 0 IREF VDD 0 VDD 0 0 0 0 0 VBN VBC VPRE dalsine_bias

* every cell's trim bit b on one source: code 8, then 9 for the trim step
vt0 T0 0 0
vt1 T1 0 0
vt2 T2 0 0
vt3 T3 0 {vdd}
xarray VDD 0 VBN VBC T0 T1 T2 T3 T0 T1 T2 T3 T0 T1 T2 T3 T0 T1 T2 T3 T0 T1 T2 T3 T0 T1 T2 T3 T0 T1 T2 T3 T0 T1 T2 T3 T0 T1 T2 T3 T0 T1 T2 T3 T0 T1 T2 T3 T0 T1 T2 T3 T0 T1 T2 T3 T0 T1 T2 T3 T0 T1 T2 T3 T0 T1 T2 T3 X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 X13 X14 X15 dalsine_array

* each cell through a cal switch of its steering cell's size into the vpre level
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

.control
set num_threads=1
option reltol=1e-5

* code 8
op
set vsup = "$&v(vdd)"
set code8_0 = "$&i(vcell0)"
set code8_1 = "$&i(vcell1)"
set code8_2 = "$&i(vcell2)"
set code8_3 = "$&i(vcell3)"
set code8_4 = "$&i(vcell4)"
set code8_5 = "$&i(vcell5)"
set code8_6 = "$&i(vcell6)"
set code8_7 = "$&i(vcell7)"
set code8_8 = "$&i(vcell8)"
set code8_9 = "$&i(vcell9)"
set code8_10 = "$&i(vcell10)"
set code8_11 = "$&i(vcell11)"
set code8_12 = "$&i(vcell12)"
set code8_13 = "$&i(vcell13)"
set code8_14 = "$&i(vcell14)"
set code8_15 = "$&i(vcell15)"
destroy

* code 9
alter vt0 dc = $vsup
op
set code9_0 = "$&i(vcell0)"
set code9_1 = "$&i(vcell1)"
set code9_2 = "$&i(vcell2)"
set code9_3 = "$&i(vcell3)"
set code9_4 = "$&i(vcell4)"
set code9_5 = "$&i(vcell5)"
set code9_6 = "$&i(vcell6)"
set code9_7 = "$&i(vcell7)"
set code9_8 = "$&i(vcell8)"
set code9_9 = "$&i(vcell9)"
set code9_10 = "$&i(vcell10)"
set code9_11 = "$&i(vcell11)"
set code9_12 = "$&i(vcell12)"
set code9_13 = "$&i(vcell13)"
set code9_14 = "$&i(vcell14)"
set code9_15 = "$&i(vcell15)"
destroy

* step ratios against the cosine steps, which sum to one
setplot const
let code8 = vector(16)
let code9 = vector(16)
let code8[0] = $code8_0
let code9[0] = $code9_0
let code8[1] = $code8_1
let code9[1] = $code9_1
let code8[2] = $code8_2
let code9[2] = $code9_2
let code8[3] = $code8_3
let code9[3] = $code9_3
let code8[4] = $code8_4
let code9[4] = $code9_4
let code8[5] = $code8_5
let code9[5] = $code9_5
let code8[6] = $code8_6
let code9[6] = $code9_6
let code8[7] = $code8_7
let code9[7] = $code9_7
let code8[8] = $code8_8
let code9[8] = $code9_8
let code8[9] = $code8_9
let code9[9] = $code9_9
let code8[10] = $code8_10
let code9[10] = $code9_10
let code8[11] = $code8_11
let code9[11] = $code9_11
let code8[12] = $code8_12
let code9[12] = $code9_12
let code8[13] = $code8_13
let code9[13] = $code9_13
let code8[14] = $code8_14
let code9[14] = $code9_14
let code8[15] = $code8_15
let code9[15] = $code9_15
let cell = vector(16)
let ideal = (cos(cell * pi / 16) - cos((cell + 1) * pi / 16)) / 2
let total = mean(code8) * 16
let error = abs(code8 / total / ideal - 1) * 100
let lsb = (code9 / code8 - 1) * 100
let worst = vecmax(error)
echo "error_pct = $&worst"
let microamps = total * 1e6
echo "total_ua = $&microamps"
let value = error[0]
echo "cell0_error_pct = $&value"
let value = lsb[0]
echo "cell0_trim_step_pct = $&value"
let value = error[1]
echo "cell1_error_pct = $&value"
let value = lsb[1]
echo "cell1_trim_step_pct = $&value"
let value = error[2]
echo "cell2_error_pct = $&value"
let value = lsb[2]
echo "cell2_trim_step_pct = $&value"
let value = error[3]
echo "cell3_error_pct = $&value"
let value = lsb[3]
echo "cell3_trim_step_pct = $&value"
let value = error[4]
echo "cell4_error_pct = $&value"
let value = lsb[4]
echo "cell4_trim_step_pct = $&value"
let value = error[5]
echo "cell5_error_pct = $&value"
let value = lsb[5]
echo "cell5_trim_step_pct = $&value"
let value = error[6]
echo "cell6_error_pct = $&value"
let value = lsb[6]
echo "cell6_trim_step_pct = $&value"
let value = error[7]
echo "cell7_error_pct = $&value"
let value = lsb[7]
echo "cell7_trim_step_pct = $&value"
let value = error[8]
echo "cell8_error_pct = $&value"
let value = lsb[8]
echo "cell8_trim_step_pct = $&value"
let value = error[9]
echo "cell9_error_pct = $&value"
let value = lsb[9]
echo "cell9_trim_step_pct = $&value"
let value = error[10]
echo "cell10_error_pct = $&value"
let value = lsb[10]
echo "cell10_trim_step_pct = $&value"
let value = error[11]
echo "cell11_error_pct = $&value"
let value = lsb[11]
echo "cell11_trim_step_pct = $&value"
let value = error[12]
echo "cell12_error_pct = $&value"
let value = lsb[12]
echo "cell12_trim_step_pct = $&value"
let value = error[13]
echo "cell13_error_pct = $&value"
let value = lsb[13]
echo "cell13_trim_step_pct = $&value"
let value = error[14]
echo "cell14_error_pct = $&value"
let value = lsb[14]
echo "cell14_trim_step_pct = $&value"
let value = error[15]
echo "cell15_error_pct = $&value"
let value = lsb[15]
echo "cell15_trim_step_pct = $&value"
.endc
.end
