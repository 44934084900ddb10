model path testbench: cells 0 to 7 steered through words that cross segment boundaries, 8 to 15 on outb

.include $ROOT/benches/model_codes.inc
* cells 0 to 7 whole and 8 to 15 as their switches alone, written from the netlists into the run folder
.include model_steering.inc

* supply, reference, bias, clock through 50 ohm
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
rclk CLKS CLK 50
rclc CLK_CAL 0 50
xclock VDD 0 CLK CLK_CAL CKD CKC CKR CKRB dalsine_clock

* every trim at the centre code, cal off
vtrim0 T0 0 0
vtrim3 T3 0 {vdd}
vcals CALS 0 0
xarray VDD 0 VBN VBC
+ T0 T0 T0 T3 T0 T0 T0 T3 T0 T0 T0 T3 T0 T0 T0 T3 T0 T0 T0 T3 T0 T0 T0 T3 T0 T0 T0 T3 T0 T0 T0 T3
+ T0 T0 T0 T3 T0 T0 T0 T3 T0 T0 T0 T3 T0 T0 T0 T3 T0 T0 T0 T3 T0 T0 T0 T3 T0 T0 T0 T3 T0 T0 T0 T3
+ X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 X13 X14 X15 dalsine_array

xdivider VDD 0 MID L0 L1 L2 L3 L4 L5 L6 L7 L8 L9 L10 L11 L12 L13 L14 L15 CKR CKRB OUTI OUTBI dalsine_divider

* the core's wire estimates
cwo OUTI 0 150f
cwb OUTBI 0 150f
cwm MID 0 30f

* outputs into the load as the line's own impedance: with both ends matched the far end is the
* pad delayed by the line, whose lc sections rang at every step
vout OUTI OUT 0
voutb OUTBI OUTB 0
cpadp OUT 0 1p
rnearp OUT VDD 50
rfarp OUT VDD 50
cpadn OUTB 0 1p
rnearn OUTB VDD 50
rfarn OUTB VDD 50

* unit ac current into mid, open at dc
iprobe 0 MID dc 0 ac 1

* cal held at vpre
ehold HOLD 0 VPRE 0 1
vcal CAL HOLD 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* no co-simulation here, so klu is safe; the trapezoidal rule, damped slightly so that the pad's
* 25 ps pole does not ring
option klu
option method=trap xmu=0.45

* the cells' compliance from each output's meter stepped by -0.1 v, alone and with the other, every
* latch held; it runs ahead of the save list so that its plot keeps every cell's meter
dc vout 0 -0.1 -0.1 voutb 0 -0.1 -0.1
wrdata model_compliance.txt v(outi) v(outbi) i(vx0) i(vx1) i(vx2) i(vx3) i(vx4) i(vx5) i(vx6) i(vx7) i(vx8) i(vx9) i(vx10) i(vx11) i(vx12) i(vx13) i(vx14) i(vx15)

save v(clk) v(out) v(outb) v(mid) i(vout) i(voutb) i(vx0) i(vx1) i(vx2) i(vx3) i(vx4) i(vx5) i(vx6) i(vx7)

* mid's admittance at the first word, every latch held
op
let level = v(mid)
set mid_level = "$&level"
ac dec 5 5meg 80meg
let vreal = real(v(mid))
let vimag = imag(v(mid))
let vmid = $mid_level + 0*real(frequency)
wrdata model_midac.txt vreal vimag vmid

foreach hold $holds
  alter $hold = 1e12
end
tran 0.1n $stop_time 0 0.5n
let last = time[length(time) - 1]
if last < $stop_least
  echo "error: transient stopped at $&last s"
  quit 1
end
wrdata model_path.txt v(clk) v(out) v(outb) v(mid) i(vout) i(voutb) i(vx0) i(vx1) i(vx2) i(vx3) i(vx4) i(vx5) i(vx6) i(vx7)
rusage all
.endc
.end
