cmp_core testbench: comparator trip point on the core's cal load, cell k at code 8 against replica branch k
.include $ROOT/spice/dalsine_bias.spice
.include $ROOT/spice/dalsine_clock.spice
.include $ROOT/spice/dalsine_array.spice
.include $ROOT/spice/dalsine_steer.spice
.include $ROOT/spice/dalsine_replica.spice
.include $ROOT/spice/dalsine_comparator.spice
.include $ROOT/spice/dalsine_core.spice
.include $ROOT/benches/launch_flop.inc

.param vdd=1.8
.param branch=0

* supply, reference, bias at fs 160
vdd VDD 0 {vdd}
iref VDD IREF 100u
xbias VDD 0 IREF VDD 0 VDD 0 0 0 0 0 VBN VBC VPRE dalsine_bias

* calibration clock through 50 ohm, 100 ps edges; it starts in the high phase of a cell's cycle 0
vclk CLKS 0 PULSE({vdd} 0 2n 100p 100p 9.9n 20n)
rclk CLKS CLK_CAL 50
xclock VDD 0 0 CLK_CAL CKD CKC CKR CKRB dalsine_clock

* pre and stb from a flip-flop on a copy of ckc: pre = 1 in cycle 0, 0 in cycle 1, 1 in cycle 2
vclkl CLKLS 0 PULSE({vdd} 0 2n 100p 100p 9.9n 20n)
rclkl CLKLS CLK_CAL_LAUNCH 50
xclockl VDD 0 0 CLK_CAL_LAUNCH CKDL CKL CKRL CKRBL dalsine_clock
xlaunch VDD 0 CKL PREF STBF launch_flop
rpre PREF PRE 2k
rstb STBF STB 2k
cpre PRE 0 5f
cstb STB 0 5f

* every cell at code 8
vt0 T0 0 0
vt1 T1 0 0
vt2 T2 0 0
vt3 T3 0 {vdd}
xarray VDD 0 VBN VBC T0 T1 T2 T3 T0 T1 T2 T3 T0 T1 T2 T3 T0 T1 T2 T3 T0 T1 T2 T3 T0 T1 T2 T3 T0 T1 T2 T3 T0 T1 T2 T3 T0 T1 T2 T3 T0 T1 T2 T3 T0 T1 T2 T3 T0 T1 T2 T3 T0 T1 T2 T3 T0 T1 T2 T3 T0 T1 T2 T3 T0 T1 T2 T3 X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 X13 X14 X15 dalsine_array

* steering as in the core while cell k is calibrated, retiming latches held open: its cal switch on, every other cell on outb
xsteering VDD 0
+ X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 X13 X14 X15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ CALSEL0 CALSEL1 CALSEL2 CALSEL3 CALSEL4 CALSEL5 CALSEL6 CALSEL7 CALSEL8 CALSEL9 CALSEL10 CALSEL11 CALSEL12 CALSEL13 CALSEL14 CALSEL15
+ VDD 0 OUT MID OUTB CAL dalsine_steering

* outputs at the level of the terminated load
rout OUT VDD 25
routb OUTB VDD 25
rmid MID VDD 25

* calsel and repsel from the bench parameter
vcalsel0 CALSEL0 0 {branch==0 ? vdd : 0}
vcalsel1 CALSEL1 0 {branch==1 ? vdd : 0}
vcalsel2 CALSEL2 0 {branch==2 ? vdd : 0}
vcalsel3 CALSEL3 0 {branch==3 ? vdd : 0}
vcalsel4 CALSEL4 0 {branch==4 ? vdd : 0}
vcalsel5 CALSEL5 0 {branch==5 ? vdd : 0}
vcalsel6 CALSEL6 0 {branch==6 ? vdd : 0}
vcalsel7 CALSEL7 0 {branch==7 ? vdd : 0}
vcalsel8 CALSEL8 0 {branch==8 ? vdd : 0}
vcalsel9 CALSEL9 0 {branch==9 ? vdd : 0}
vcalsel10 CALSEL10 0 {branch==10 ? vdd : 0}
vcalsel11 CALSEL11 0 {branch==11 ? vdd : 0}
vcalsel12 CALSEL12 0 {branch==12 ? vdd : 0}
vcalsel13 CALSEL13 0 {branch==13 ? vdd : 0}
vcalsel14 CALSEL14 0 {branch==14 ? vdd : 0}
vcalsel15 CALSEL15 0 {branch==15 ? vdd : 0}

vrepsel0 REPSEL0 0 {branch==0 ? vdd : 0}
vrepsel1 REPSEL1 0 {branch==1 ? vdd : 0}
vrepsel2 REPSEL2 0 {branch==2 ? vdd : 0}
vrepsel3 REPSEL3 0 {branch==3 ? vdd : 0}
vrepsel4 REPSEL4 0 {branch==4 ? vdd : 0}
vrepsel5 REPSEL5 0 {branch==5 ? vdd : 0}
vrepsel6 REPSEL6 0 {branch==6 ? vdd : 0}
vrepsel7 REPSEL7 0 {branch==7 ? vdd : 0}

* the bench current adds to the selected cell at its x node
ibench IB 0 0
vbench 0 IB 0
fbench0 X0 0 vbench {branch==0 ? 1 : 0}
fbench1 X1 0 vbench {branch==1 ? 1 : 0}
fbench2 X2 0 vbench {branch==2 ? 1 : 0}
fbench3 X3 0 vbench {branch==3 ? 1 : 0}
fbench4 X4 0 vbench {branch==4 ? 1 : 0}
fbench5 X5 0 vbench {branch==5 ? 1 : 0}
fbench6 X6 0 vbench {branch==6 ? 1 : 0}
fbench7 X7 0 vbench {branch==7 ? 1 : 0}

* replica and comparator, cmp into a logic input and its wire
xrep VDD 0 VBN VBC VPRE VDD REPSEL0 REPSEL1 REPSEL2 REPSEL3 REPSEL4 REPSEL5 REPSEL6 REPSEL7 CALR dalsine_replica
vrep CALR CAL 0
xcmp VDD 0 CAL VPRE CKC PRE STB VDD REPSEL1 REPSEL2 REPSEL3 REPSEL4 REPSEL5 REPSEL6 REPSEL7 CMP dalsine_comparator
ccmp CMP 0 10f
cwire CAL 0 40f

* holds cal at vpre while the currents are measured, open otherwise
ehold HOLD 0 VPRE 0 1
rhold CAL HOLD 1e12

* start every latch from a known state
.ic v(xlaunch.sa)=0 v(xlaunch.sb)={vdd} v(xlaunch.sc)=0 v(xlaunch.ma)={vdd} v(xlaunch.mb)=0 v(xlaunch.mc)={vdd}
.ic v(xcmp.sq)=0 v(xcmp.sqb)={vdd} v(xcmp.stbq)=0 v(xcmp.xsts.a)=0 v(xcmp.xsts.qb)={vdd} v(xcmp.stbm)=0 v(xcmp.xstm.a)=0 v(xcmp.xstm.qb)={vdd} v(xcmp.preq)={vdd} v(xcmp.xpre.a)={vdd} v(xcmp.xpre.qb)=0

.control
set num_threads=1
option reltol=1e-4

* replica and cell currents with cal held at vpre
alter rhold = 1
op
set result = "$&i(vrep)"
set net = "$&i(ehold)"
destroy
setplot const
let replica = $result
let balance = $net
let cell = replica - balance
if replica <= 0
  echo "error: replica current not measured"
  quit 1
end
if cell <= 0
  echo "error: cell current not measured"
  quit 1
end

* trip point by bisection over 8 ua in ten comparisons; cmp = 1 means the cell is larger
* the search is centred on the bench current that balances the two at vpre
alter rhold = 1e12
let low = balance - 4e-6
let high = balance + 4e-6
let step = 0
while step < 10
  let middle = (low + high) / 2
  alter ibench dc = $&middle
  tran 1n 52n
  let decision_v = -1
  meas tran decision_v find v(cmp) at=51.5n
  let decision_v = decision_v / v(vdd)[0]
  set result = "$&decision_v"
  destroy
  setplot const
  let decision = $result
  if decision < -0.5
    echo "error: decision not measured"
    quit 1
  end
  if decision > 0.5
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end

* a trip point at either end of the range is not a measurement
let trip = (low + high) / 2
let margin = 3.9e-6
if abs(trip - balance) > margin
  echo "error: trip point outside the search range"
  quit 1
end

let error_na = (trip - balance) * 1e9
let offset = abs(trip - balance) * 1e9
let replica_ua = replica * 1e6
let cell_ua = cell * 1e6
echo "replica_ua = $&replica_ua"
echo "cell_ua = $&cell_ua"
echo "trip_error_na = $&error_na"
echo "offset_na = $&offset"
.endc
.end
