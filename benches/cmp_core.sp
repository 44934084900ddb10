cmp_core testbench: comparator trip points after a 0 and after a 1 on the core's cal load, cell k at code 8 against replica branch k
.include $ROOT/spice/dalsine_bias.spice
.include $ROOT/spice/dalsine_clock.spice
.include $ROOT/spice/dalsine_array.spice
.include $ROOT/spice/dalsine_steer.spice
.include $ROOT/spice/dalsine_replica.spice
.include $ROOT/spice/dalsine_comparator.spice
.include $ROOT/spice/dalsine_core.spice

.param vdd=1.8
.param branch=0

* supply, reference, bias at fs 160
vdd VDD 0 {vdd}
iref VDD IREF 100u
xbias VDD 0 IREF VDD 0 VDD 0 0 0 0 0 VBN VBC VPRE dalsine_bias

* receiver of the calibration clock, whose source is in the search's timing below
xclock VDD 0 0 CLK_CAL CKD CKC CKR CKRB dalsine_clock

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

* the search's bench current adds to the selected cell at its x node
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

* the comparator starts from a known state, holding the pre = 1 of the phase before time zero
.ic v(xcmp.sq)=0 v(xcmp.sqb)={vdd} v(xcmp.stbq)=0 v(xcmp.xsts.a)=0 v(xcmp.xsts.qb)={vdd} v(xcmp.stbm)=0 v(xcmp.xstm.a)=0 v(xcmp.xstm.qb)={vdd} v(xcmp.preq)={vdd} v(xcmp.xpre.a)={vdd} v(xcmp.xpre.qb)=0

.control
set num_threads=1
option klu

* replica and cell currents with cal held at vpre
option reltol=1e-5 abstol=1e-13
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

* the search's transient at a looser newton tolerance, which moved single trip points by one step at most
alter rhold = 1e12
option reltol=1e-3
let search_window = 1.6e-6
let search_steps = 8
.endc

.include $ROOT/benches/cmp_search.inc

.control
let zero_na = trip_zero * 1e9
let one_na = trip_one * 1e9
let trip_na = trip_worst * 1e9
let replica_ua = replica * 1e6
let cell_ua = cell * 1e6
echo "replica_ua = $&replica_ua"
echo "cell_ua = $&cell_ua"
echo "comparisons = $&comparisons"
echo "trip_after_zero_na = $&zero_na"
echo "trip_after_one_na = $&one_na"
echo "trip_na = $&trip_na"
.endc
.end
