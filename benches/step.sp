dalsine step: full-scale code steps with the search skipped

.include $ROOT/spice/dalsine_core.spice
.include $ROOT/benches/dalsine_load.inc
.include $ROOT/benches/dalsine_logic_cosim.inc

.param logic_delay=0
* d_cosim needs a delay of at least 1 ps, so logic_delay=0 gives 1 ps
.model logic_core d_cosim simulation="$ROOT/build/cosim/dalsine_cosim.so" delay={max(logic_delay, 1e-12)}

* xspice devices cut trtol to 1 by default, which doubles the time points for no accuracy the figures need
* no klu: it corrupts the bridges' outputs once the time step grows
* device bypass skips the evaluation of devices whose terminals have not moved
.option xtrtol=7 bypass=1

* supply, reference, clocks through 50 ohm
vdd VDD 0 {vdd}
iref VDD IREF 100u
* the bridges hold every logic output low at the operating point, so the bias starts from zero and
* takes about 300 ns to settle; the sample clock runs three cycles to load the retiming latches, six
* from 4 ns before READY so that the clk domain's synchronisers enable the decode and put cell 0 on
* mid, and again from three cycles before the first word, since it costs most of the run
vclk CLKS CLKB PULSE(0 {vdd} 1n 100p 100p 1.9n 4n 3)
vclkb CLKB CLKR PULSE(0 {vdd} 261n 100p 100p 1.9n 4n 6)
vclkr CLKR 0 PULSE(0 {vdd} 333n 100p 100p 1.9n 4n)
rclk CLKS CLK 50
vclc CLCS 0 PULSE(0 {vdd} 5n 100p 100p 9.9n 20n)
rclc CLCS CLK_CAL 50

* reset, calibration enable, fs = 160
vrst RST_N 0 PWL(0 0 60n 0 60.1n {vdd})
vcal CAL_EN 0 0
vfs7 FS7 0 {vdd}
vfs6 FS6 0 0
vfs5 FS5 0 {vdd}
vfs4 FS4 0 0
vfs3 FS3 0 0
vfs2 FS2 0 0
vfs1 FS1 0 0
vfs0 FS0 0 0

* word 0, 255 from 343 ns, 0 again from 351 ns; all bits switch together
* then 128 from 359 ns and 0 from 367 ns, the step that moves mid most (cell 0's level to cell 8's)
* 127 gives mid the same level, but 128 swings it further on the way and settles later
vword0 WORD0 0 PWL(0 0 343n 0 343.1n {vdd} 351n {vdd} 351.1n 0)
vword1 WORD1 0 PWL(0 0 343n 0 343.1n {vdd} 351n {vdd} 351.1n 0)
vword2 WORD2 0 PWL(0 0 343n 0 343.1n {vdd} 351n {vdd} 351.1n 0)
vword3 WORD3 0 PWL(0 0 343n 0 343.1n {vdd} 351n {vdd} 351.1n 0)
vword4 WORD4 0 PWL(0 0 343n 0 343.1n {vdd} 351n {vdd} 351.1n 0)
vword5 WORD5 0 PWL(0 0 343n 0 343.1n {vdd} 351n {vdd} 351.1n 0)
vword6 WORD6 0 PWL(0 0 343n 0 343.1n {vdd} 351n {vdd} 351.1n 0)
vword7 WORD7 0 PWL(0 0 343n 0 343.1n {vdd} 351n {vdd} 351.1n 0 359n 0 359.1n {vdd} 367n {vdd} 367.1n 0)

.include $ROOT/benches/dalsine_dut.inc

.control
set num_threads=1
save v(clk) v(farp) v(farn) v(xdut.xpath.mid) v(xdut.xpath.xsteering.xsteer7.gout) v(xdut.xpath.xsteering.xsteer7.goutb) v(xdut.xpath.xdivider.xu0.go)
* the 2 ns step limit only acts through the quiet start-up; the clock edges set the step elsewhere
tran 0.1n 379.5n 0 2n
let clk = v(clk)
let outp = v(farp)
let outn = v(farn)
let mid = v(xdut.xpath.mid)
set wr_singlescale
set wr_vecnames
wrdata step.txt clk outp outn mid

* switch gates of cell 7 and divider unit 0, for the retiming check
let gout = v(xdut.xpath.xsteering.xsteer7.gout)
let goutb = v(xdut.xpath.xsteering.xsteer7.goutb)
let gunit = v(xdut.xpath.xdivider.xu0.go)
wrdata step_gates.txt gout goutb gunit
rusage all
.endc
.end
