dalsine top: reset, calibration and the 20.5 mhz tone

.include $ROOT/spice/dalsine_core.spice
.include $ROOT/benches/dalsine_load.inc
.include $ROOT/benches/dalsine_logic_cosim.inc
.include $ROOT/benches/tone_words.inc

.param logic_delay=0
* d_cosim needs a delay of at least 1 ps, so logic_delay=0 gives 1 ps
.model logic_core d_cosim simulation="$ROOT/build/cosim/dalsine_cosim.so" delay={max(logic_delay, 1e-12)}

* xspice devices cut trtol to 1 by default, which doubles the time points for no accuracy the figures need
* no klu: it corrupts the bridges' outputs once the time step grows
.option xtrtol=7

* supply, reference, clocks through 50 ohm
vdd VDD 0 {vdd}
iref VDD IREF 100u
* the sample clock stops through the search and restarts 170 ns before READY; with ideal
* supplies it has no path into CAL, and running it there would double the run time
vclk CLKS CLKR PULSE(0 {vdd} 1n 100p 100p 1.9n 4n 50)
vclkr CLKR 0 PULSE(0 {vdd} 3301n 100p 100p 1.9n 4n)
rclk CLKS CLK 50
vclc CLCS 0 PULSE(0 {vdd} 5n 100p 100p 9.9n 20n)
rclc CLCS CLK_CAL 50

* reset, calibration enable, fs = 160
vrst RST_N 0 PWL(0 0 60n 0 60.1n {vdd})
vcal CAL_EN 0 {vdd}
vfs7 FS7 0 {vdd}
vfs6 FS6 0 0
vfs5 FS5 0 {vdd}
vfs4 FS4 0 0
vfs3 FS3 0 0
vfs2 FS2 0 0
vfs1 FS1 0 0
vfs0 FS0 0 0


.include $ROOT/benches/dalsine_dut.inc

.control
set num_threads=1
save v(clk_cal) v(rst_n) v(ready) v(farp) v(farn) i(vdd)
tran 0.25n 4.70u
let clk_cal = v(clk_cal)
let rst_n = v(rst_n)
let ready = v(ready)
let outp = v(farp)
let outn = v(farn)
let ivdd = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata top.txt clk_cal rst_n ready outp outn ivdd
rusage all
.endc
.end
