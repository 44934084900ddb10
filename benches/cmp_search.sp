cmp_search testbench: comparator trip points after a 0 and after a 1, cell 0 against replica branch 0 on the core's cal load
.include $ROOT/spice/dalsine_bias.spice
.include $ROOT/spice/dalsine_clock.spice
.include $ROOT/spice/dalsine_steer.spice
.include $ROOT/spice/dalsine_replica.spice
.include $ROOT/spice/dalsine_comparator.spice

.param vdd=1.8
.param cell=38.4u

* supply, reference, bias at fs 160
vdd VDD 0 {vdd}
iref VDD IREF 100u
xbias VDD 0 IREF VDD 0 VDD 0 0 0 0 0 VBN VBC VPRE dalsine_bias

* receiver of the calibration clock, whose source is in the search's timing below
xclock VDD 0 0 CLK_CAL CKD CKC CKR CKRB dalsine_clock

* cell 0's steering cell as in the core, its cal switch on and the retiming latches held open; a
* bench current in place of the cell, with the search's current drawn through vbench
xsteer0 VDD 0 X0 0 0 VDD VDD 0 OUT MID OUTB CAL dalsine_steer wsw=1.54 wmid=2.46 wcal=1.0 wdp=0.84 wdn=0.42
icell X0 0 {cell}
vbench X0 IB 0
rout OUT VDD 25
routb OUTB VDD 25
rmid MID VDD 25

* the cal switches of cells 1 to 15, off, at the widths of dalsine_steering; their x nodes at the vpre level
ex XOFF 0 VPRE 0 1
xoff1 CAL 0 XOFF 0 sky130_fd_pr__nfet_01v8 w=2.28 l=0.15 ad={2.28*0.29} as={2.28*0.29} pd={2*2.28+0.58} ps={2*2.28+0.58}
xoff2 CAL 0 XOFF 0 sky130_fd_pr__nfet_01v8 w=3.7 l=0.15 ad={3.7*0.29} as={3.7*0.29} pd={2*3.7+0.58} ps={2*3.7+0.58}
xoff3 CAL 0 XOFF 0 sky130_fd_pr__nfet_01v8 w=4.97 l=0.15 ad={4.97*0.29} as={4.97*0.29} pd={2*4.97+0.58} ps={2*4.97+0.58}
xoff4 CAL 0 XOFF 0 sky130_fd_pr__nfet_01v8 w=6.06 l=0.15 ad={6.06*0.29} as={6.06*0.29} pd={2*6.06+0.58} ps={2*6.06+0.58}
xoff5 CAL 0 XOFF 0 sky130_fd_pr__nfet_01v8 w=6.92 l=0.15 ad={6.92*0.29} as={6.92*0.29} pd={2*6.92+0.58} ps={2*6.92+0.58}
xoff6 CAL 0 XOFF 0 sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad={7.5*0.29} as={7.5*0.29} pd={2*7.5+0.58} ps={2*7.5+0.58}
xoff7 CAL 0 XOFF 0 sky130_fd_pr__nfet_01v8 w=7.8 l=0.15 ad={7.8*0.29} as={7.8*0.29} pd={2*7.8+0.58} ps={2*7.8+0.58}
xoff8 CAL 0 XOFF 0 sky130_fd_pr__nfet_01v8 w=7.8 l=0.15 ad={7.8*0.29} as={7.8*0.29} pd={2*7.8+0.58} ps={2*7.8+0.58}
xoff9 CAL 0 XOFF 0 sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad={7.5*0.29} as={7.5*0.29} pd={2*7.5+0.58} ps={2*7.5+0.58}
xoff10 CAL 0 XOFF 0 sky130_fd_pr__nfet_01v8 w=6.92 l=0.15 ad={6.92*0.29} as={6.92*0.29} pd={2*6.92+0.58} ps={2*6.92+0.58}
xoff11 CAL 0 XOFF 0 sky130_fd_pr__nfet_01v8 w=6.06 l=0.15 ad={6.06*0.29} as={6.06*0.29} pd={2*6.06+0.58} ps={2*6.06+0.58}
xoff12 CAL 0 XOFF 0 sky130_fd_pr__nfet_01v8 w=4.97 l=0.15 ad={4.97*0.29} as={4.97*0.29} pd={2*4.97+0.58} ps={2*4.97+0.58}
xoff13 CAL 0 XOFF 0 sky130_fd_pr__nfet_01v8 w=3.7 l=0.15 ad={3.7*0.29} as={3.7*0.29} pd={2*3.7+0.58} ps={2*3.7+0.58}
xoff14 CAL 0 XOFF 0 sky130_fd_pr__nfet_01v8 w=2.28 l=0.15 ad={2.28*0.29} as={2.28*0.29} pd={2*2.28+0.58} ps={2*2.28+0.58}
xoff15 CAL 0 XOFF 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad={1.0*0.29} as={1.0*0.29} pd={2*1.0+0.58} ps={2*1.0+0.58}

* the whole replica with branch 0 selected, the comparator, cmp into a logic input, the core's wire estimate
xrep VDD 0 VBN VBC VPRE VDD VDD 0 0 0 0 0 0 0 CAL dalsine_replica
xcmp VDD 0 CAL VPRE CKC PRE STB VDD 0 0 0 0 0 0 0 CMP dalsine_comparator
ccmp CMP 0 5f
cwire CAL 0 40f

* holds cal at vpre while the balance is measured, open otherwise
ehold HOLD 0 VPRE 0 1
rhold CAL HOLD 1e12

.nodeset v(vbn)=0.78 v(vbc)=1.13
.nodeset v(xrep.xb0.g)={vdd-0.8} v(xrep.xb1.g)={vdd-0.8} v(xrep.xb2.g)={vdd-0.8} v(xrep.xb3.g)={vdd-0.8}
.nodeset v(xrep.xb4.g)={vdd-0.8} v(xrep.xb5.g)={vdd-0.8} v(xrep.xb6.g)={vdd-0.8} v(xrep.xb7.g)={vdd-0.8}

* the comparator starts from a known state, holding the pre = 1 of the phase before time zero
.ic v(xcmp.sq)=0 v(xcmp.sqb)={vdd} v(xcmp.stbq)=0 v(xcmp.xsts.a)=0 v(xcmp.xsts.qb)={vdd} v(xcmp.stbm)=0 v(xcmp.xstm.a)=0 v(xcmp.xstm.qb)={vdd} v(xcmp.preq)={vdd} v(xcmp.xpre.a)={vdd} v(xcmp.xpre.qb)=0

.control
set num_threads=1
option klu

* balance: the bench current at which cell and replica are equal with cal held at vpre
option reltol=1e-5 abstol=1e-13
alter rhold = 1
op
set result = "$&i(ehold)"
destroy
setplot const
let balance = $result
alter rhold = 1e12

* the search's transient at a looser newton tolerance, which moved single trip points by one step at most
option reltol=1e-3
let search_window = 0.4e-6
let search_steps = 6
.endc

.include $ROOT/benches/cmp_search.inc

.control
let zero_na = trip_zero * 1e9
let one_na = trip_one * 1e9
let trip_na = trip_worst * 1e9
let replica_ua = (balance + @icell[dc]) * 1e6
echo "replica_ua = $&replica_ua"
echo "comparisons = $&comparisons"
echo "trip_after_zero_na = $&zero_na"
echo "trip_after_one_na = $&one_na"
echo "trip_na = $&trip_na"

* the record for the decision's settling
set wr_singlescale
set wr_vecnames
wrdata cmp_search.txt ckc cmp
.endc
.end
