cmp testbench: comparator trip point against replica branch 0
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/dalsine_bias.spice
.include ../spice/dalsine_clock.spice
.include ../spice/dalsine_replica.spice
.include ../spice/dalsine_comparator.spice
.include $ROOT/benches/launch_flop.inc

.param vdd=1.8
.param launch_delay=0

* supply, reference, bias at fs 160
vdd VDD 0 {vdd}
iref VDD IREF 100u
xbias VDD 0 IREF VDD 0 VDD 0 0 0 0 0 VBN VBC VPRE dalsine_bias

* calibration clock through 50 ohm, 100 ps edges; it starts in the high phase that precharges cal,
* the first falling edge starts the integration and the second one strobes
vclk CLKS 0 PULSE({vdd} 0 2n 100p 100p 9.9n 20n)
rclk CLKS CLK_CAL 50
xclock VDD 0 0 CLK_CAL CKD CKC CKR CKRB dalsine_clock

* pre and stb from a flip-flop on ckc, as in the logic: pre = 0 until the rising edge at 12 ns, then 1,
* while the comparator holds the pre = 1 of the phase before time zero
* its clock is a copy of ckc from a second clock block, launch_delay later
vclkl CLKLS 0 PULSE({vdd} 0 {2n+launch_delay} 100p 100p 9.9n 20n)
rclkl CLKLS CLK_CAL_LAUNCH 50
xclockl VDD 0 0 CLK_CAL_LAUNCH CKDL CKL CKRL CKRBL dalsine_clock
xlaunch VDD 0 CKL PREF STBF launch_flop
rpre PREF PRE 2k
rstb STBF STB 2k
cpre PRE 0 5f
cstb STB 0 5f

* replica with branch 0 selected, calen high
xrep VDD 0 VBN VBC VPRE VDD VDD 0 0 0 0 0 0 0 CAL dalsine_replica

* comparator, cmp into a logic input and its wire
xcmp VDD 0 CAL VPRE CKC PRE STB VDD 0 0 0 0 0 0 0 CMP dalsine_comparator
ccmp CMP 0 10f

* cal switches of the other 15 cells, off, their x nodes at the vpre level
ex XOFF 0 VPRE 0 1
xoff1 CAL 0 XOFF 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoff2 CAL 0 XOFF 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoff3 CAL 0 XOFF 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoff4 CAL 0 XOFF 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoff5 CAL 0 XOFF 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoff6 CAL 0 XOFF 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoff7 CAL 0 XOFF 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoff8 CAL 0 XOFF 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoff9 CAL 0 XOFF 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoff10 CAL 0 XOFF 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoff11 CAL 0 XOFF 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoff12 CAL 0 XOFF 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoff13 CAL 0 XOFF 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoff14 CAL 0 XOFF 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoff15 CAL 0 XOFF 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* the cell under test: its cal switch on, the bench current in place of the cell
xon CAL VDD XON 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
icell XON 0 0
cwire CAL 0 40f

* holds cal at vpre while the replica current is measured, open otherwise
ehold HOLD 0 VPRE 0 1
rhold CAL HOLD 1e12

* a starting point for the bias and the replica mirrors, without which the direct solve of every
* comparison's operating point fails and falls back to gmin stepping
.nodeset v(vbn)=0.78 v(vbc)=1.13
.nodeset v(xrep.xb0.g)={vdd-0.8} v(xrep.xb1.g)={vdd-0.8} v(xrep.xb2.g)={vdd-0.8} v(xrep.xb3.g)={vdd-0.8}
.nodeset v(xrep.xb4.g)={vdd-0.8} v(xrep.xb5.g)={vdd-0.8} v(xrep.xb6.g)={vdd-0.8} v(xrep.xb7.g)={vdd-0.8}

* start every latch from a known state
.ic v(xlaunch.sa)={vdd} v(xlaunch.sb)=0 v(xlaunch.sc)={vdd} v(xlaunch.ma)=0 v(xlaunch.mb)={vdd} v(xlaunch.mc)=0
.ic v(xcmp.sq)=0 v(xcmp.sqb)={vdd} v(xcmp.stbq)=0 v(xcmp.xsts.a)=0 v(xcmp.xsts.qb)={vdd} v(xcmp.stbm)=0 v(xcmp.xstm.a)=0 v(xcmp.xstm.qb)={vdd} v(xcmp.preq)={vdd} v(xcmp.xpre.a)={vdd} v(xcmp.xpre.qb)=0

.control
set num_threads=1
* the decisions depend on the operating point of the replica mirrors to well under a search step, so
* newton runs at 1e-5, while trtol and abstol keep the time steps that reltol=1e-4 gave
option reltol=1e-5 abstol=1e-13 trtol=70
option klu

* replica current into cal held at vpre
save i(ehold)
alter rhold = 1
op
set result = "$&i(ehold)"
destroy
setplot const
let replica = $result
if replica <= 0
  echo "error: replica current not measured"
  quit 1
end

* trip point by bisection over 1.6 ua in eight comparisons; cmp = 1 means the cell is larger
* cal integrates a constant current between the clock edges, so the largest step there is 2 ns
* precharge_gate_v is the highest precharge gate voltage from 0.5 ns after the falling edge that
* starts the integration up to the strobe, over every comparison
alter rhold = 1e12
save v(cmp) v(ckc) v(xcmp.ph) v(vdd)
let low = replica - 0.8e-6
let high = replica + 0.8e-6
let gate = 0
let step = 0
while step < 8
  let middle = (low + high) / 2
  alter icell dc = $&middle
  tran 1n 32n 0 2n
  let decision_v = -1
  meas tran decision_v find v(cmp) at=31.5n
  let decision_v = decision_v / v(vdd)[0]
  set result = "$&decision_v"
  let integration_start = -1
  let strobe = -1
  meas tran integration_start when v(ckc)=0.5*v(vdd) fall=1
  meas tran strobe when v(ckc)=0.5*v(vdd) fall=2
  let integration_start = integration_start + 0.5n
  let gate_v = -1
  meas tran gate_v max v(xcmp.ph) from=$&integration_start to=$&strobe
  set peak = "$&gate_v"
  destroy
  setplot const
  let decision = $result
  if $peak < -0.5
    echo "error: precharge gate not measured"
    quit 1
  end
  if $peak > gate
    let gate = $peak
  end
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

let trip = (low + high) / 2
let offset = abs(trip - replica) * 1e9
let replica_ua = replica * 1e6
let trip_ua = trip * 1e6
echo "replica_ua = $&replica_ua"
echo "trip_ua = $&trip_ua"
echo "offset_na = $&offset"
echo "precharge_gate_v = $&gate"
.endc
.end
