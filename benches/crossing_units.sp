dalsine crossing units: the crossing bench's words, judged from the switches' drain currents

.include $ROOT/spice/dalsine_core.spice
.include $ROOT/benches/dalsine_load.inc
.include $ROOT/benches/crossing_codes.inc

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
save v(clk)
foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save @m.xdut.xpath.xsteering.xsteer{$cell}.xso.msky130_fd_pr__nfet_01v8[id]
  save @m.xdut.xpath.xsteering.xsteer{$cell}.xsm.msky130_fd_pr__nfet_01v8[id]
  save @m.xdut.xpath.xsteering.xsteer{$cell}.xsb.msky130_fd_pr__nfet_01v8[id]
end
foreach unit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save @m.xdut.xpath.xdivider.xu{$unit}.xso.msky130_fd_pr__nfet_01v8_lvt[id]
  save @m.xdut.xpath.xdivider.xu{$unit}.xsb.msky130_fd_pr__nfet_01v8_lvt[id]
end
* largest step 20 ps: overlaps are read in ps, and the default step moved them by up to 7 ps
tran 0.1n 323.3n 0 20p
let last = time[length(time) - 1]
if last < 323.2n
  echo "error: transient stopped at $&last s"
  quit 1
end

* drain currents under short names for the record
let clk = v(clk)
set names = ( clk )
foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let c{$cell}_out = @m.xdut.xpath.xsteering.xsteer{$cell}.xso.msky130_fd_pr__nfet_01v8[id]
  let c{$cell}_mid = @m.xdut.xpath.xsteering.xsteer{$cell}.xsm.msky130_fd_pr__nfet_01v8[id]
  let c{$cell}_outb = @m.xdut.xpath.xsteering.xsteer{$cell}.xsb.msky130_fd_pr__nfet_01v8[id]
  set names = ( $names c{$cell}_out c{$cell}_mid c{$cell}_outb )
end
foreach unit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let u{$unit}_out = @m.xdut.xpath.xdivider.xu{$unit}.xso.msky130_fd_pr__nfet_01v8_lvt[id]
  let u{$unit}_outb = @m.xdut.xpath.xdivider.xu{$unit}.xsb.msky130_fd_pr__nfet_01v8_lvt[id]
  set names = ( $names u{$unit}_out u{$unit}_outb )
end
set wr_singlescale
set wr_vecnames
wrdata crossing_units.txt $names
rusage all
.endc
.end
