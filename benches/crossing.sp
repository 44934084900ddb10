dalsine crossing: 64 consecutive words of the tone, one a clock

.include $ROOT/spice/dalsine_core.spice
.include $ROOT/benches/dalsine_load.inc
.include $ROOT/benches/crossing_codes.inc

* device bypass skips the evaluation of devices whose terminals have not moved
.option bypass=1

* supply, reference, clocks through 50 ohm
vdd VDD 0 {vdd}
iref VDD IREF 100u
vclk CLKS 0 PULSE(0 {vdd} 1n 100p 100p 1.9n 4n)
rclk CLKS CLK 50
rclc CLK_CAL 0 50

* static logic levels: mission mode, trims at code 8, fs at 160
vhigh HIGH 0 {vdd}
vlow LOW 0 0

xdut VDD 0 OUTI OUTBI IREF CLK CLK_CAL CKD CKC CMP
+ A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15
+ M0 M1 M2 M3 M4 M5 M6 M7 M8 M9 M10 M11 M12 M13 M14 M15
+ L0 L1 L2 L3 L4 L5 L6 L7 L8 L9 L10 L11 L12 L13 L14 L15
+ LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW
+ LOW LOW LOW LOW LOW LOW LOW LOW
+ LOW LOW LOW HIGH LOW LOW LOW HIGH LOW LOW LOW HIGH LOW LOW LOW HIGH
+ LOW LOW LOW HIGH LOW LOW LOW HIGH LOW LOW LOW HIGH LOW LOW LOW HIGH
+ LOW LOW LOW HIGH LOW LOW LOW HIGH LOW LOW LOW HIGH LOW LOW LOW HIGH
+ LOW LOW LOW HIGH LOW LOW LOW HIGH LOW LOW LOW HIGH LOW LOW LOW HIGH
+ HIGH LOW HIGH LOW LOW LOW LOW LOW LOW LOW LOW dalsine_core
ccmp CMP 0 5f

* outputs into the load
vout OUTI OUT 0
voutb OUTBI OUTB 0
xloadp OUT FARP VDD dalsine_load
xloadn OUTB FARN VDD dalsine_load

.control
set num_threads=1
save v(clk) v(farp) v(farn)
* a larger step limit moves the residual, since the areas are taken from the time points
tran 0.1n 323.3n 0 0.2n
let last = time[length(time) - 1]
if last < 323.2n
  echo "error: transient stopped at $&last s"
  quit 1
end
let clk = v(clk)
let outp = v(farp)
let outn = v(farn)
set wr_singlescale
set wr_vecnames
wrdata crossing.txt clk outp outn
rusage all
.endc
.end
