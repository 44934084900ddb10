dalsine step: full-scale code steps with the search skipped

.include $ROOT/spice/dalsine_core.spice
.include $ROOT/benches/dalsine_load.inc
.include $ROOT/benches/dalsine_logic_cosim.inc

.param logic_delay=0
* d_cosim needs a delay of at least 1 ps, so logic_delay=0 gives 1 ps
.model logic_core d_cosim simulation="$ROOT/build/cosim/dalsine_cosim.so" delay={max(logic_delay, 1e-12)}

* xspice devices cut trtol to 1 by default, which doubles the time points for no accuracy the figures need
.option xtrtol=7 klu

* supply, reference, clocks through 50 ohm
vdd VDD 0 {vdd}
iref VDD IREF 100u
vclk CLKS 0 PULSE(0 {vdd} 1n 100p 100p 1.9n 4n)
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

* word 0, 255 from 403 ns, 0 again from 443 ns; all bits switch together
vword0 WORD0 0 PWL(0 0 403n 0 403.1n {vdd} 443n {vdd} 443.1n 0)
vword1 WORD1 0 PWL(0 0 403n 0 403.1n {vdd} 443n {vdd} 443.1n 0)
vword2 WORD2 0 PWL(0 0 403n 0 403.1n {vdd} 443n {vdd} 443.1n 0)
vword3 WORD3 0 PWL(0 0 403n 0 403.1n {vdd} 443n {vdd} 443.1n 0)
vword4 WORD4 0 PWL(0 0 403n 0 403.1n {vdd} 443n {vdd} 443.1n 0)
vword5 WORD5 0 PWL(0 0 403n 0 403.1n {vdd} 443n {vdd} 443.1n 0)
vword6 WORD6 0 PWL(0 0 403n 0 403.1n {vdd} 443n {vdd} 443.1n 0)
vword7 WORD7 0 PWL(0 0 403n 0 403.1n {vdd} 443n {vdd} 443.1n 0)

xlogic VDD 0 CKD CKC RST_N CAL_EN CMP
+ WORD0 WORD1 WORD2 WORD3 WORD4 WORD5 WORD6 WORD7
+ FS0 FS1 FS2 FS3 FS4 FS5 FS6 FS7
+ A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15
+ M0 M1 M2 M3 M4 M5 M6 M7 M8 M9 M10 M11 M12 M13 M14 M15
+ L0 L1 L2 L3 L4 L5 L6 L7 L8 L9 L10 L11 L12 L13 L14 L15
+ CALSEL0 CALSEL1 CALSEL2 CALSEL3 CALSEL4 CALSEL5 CALSEL6 CALSEL7 CALSEL8 CALSEL9 CALSEL10 CALSEL11 CALSEL12 CALSEL13 CALSEL14 CALSEL15
+ REPSEL0 REPSEL1 REPSEL2 REPSEL3 REPSEL4 REPSEL5 REPSEL6 REPSEL7
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 TRIM15
+ TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27 TRIM28 TRIM29 TRIM30 TRIM31
+ TRIM32 TRIM33 TRIM34 TRIM35 TRIM36 TRIM37 TRIM38 TRIM39 TRIM40 TRIM41 TRIM42 TRIM43 TRIM44 TRIM45 TRIM46 TRIM47
+ TRIM48 TRIM49 TRIM50 TRIM51 TRIM52 TRIM53 TRIM54 TRIM55 TRIM56 TRIM57 TRIM58 TRIM59 TRIM60 TRIM61 TRIM62 TRIM63
+ FSI0 FSI1 FSI2 FSI3 FSI4 FSI5 FSI6 FSI7 PRE STB CALEN READY CAL_ERR dalsine_logic_cosim

xdut VDD 0 OUTI OUTBI IREF CLK CLK_CAL CKD CKC CMP
+ A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15
+ M0 M1 M2 M3 M4 M5 M6 M7 M8 M9 M10 M11 M12 M13 M14 M15
+ L0 L1 L2 L3 L4 L5 L6 L7 L8 L9 L10 L11 L12 L13 L14 L15
+ CALSEL0 CALSEL1 CALSEL2 CALSEL3 CALSEL4 CALSEL5 CALSEL6 CALSEL7 CALSEL8 CALSEL9 CALSEL10 CALSEL11 CALSEL12 CALSEL13 CALSEL14 CALSEL15
+ REPSEL0 REPSEL1 REPSEL2 REPSEL3 REPSEL4 REPSEL5 REPSEL6 REPSEL7
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 TRIM15
+ TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27 TRIM28 TRIM29 TRIM30 TRIM31
+ TRIM32 TRIM33 TRIM34 TRIM35 TRIM36 TRIM37 TRIM38 TRIM39 TRIM40 TRIM41 TRIM42 TRIM43 TRIM44 TRIM45 TRIM46 TRIM47
+ TRIM48 TRIM49 TRIM50 TRIM51 TRIM52 TRIM53 TRIM54 TRIM55 TRIM56 TRIM57 TRIM58 TRIM59 TRIM60 TRIM61 TRIM62 TRIM63
+ FSI7 FSI6 FSI5 FSI4 FSI3 FSI2 FSI1 FSI0 PRE STB CALEN dalsine_core

* outputs into the load
vout OUTI OUT 0
voutb OUTBI OUTB 0
xloadp OUT FARP VDD dalsine_load
xloadn OUTB FARN VDD dalsine_load

.control
set num_threads=1
save v(clk) v(farp) v(farn) v(xdut.xsteer7.gout) v(xdut.xsteer7.goutb) v(xdut.xdivider.xu0.go)
tran 0.1n 490n
let clk = v(clk)
let outp = v(farp)
let outn = v(farn)
set wr_singlescale
set wr_vecnames
wrdata step.txt clk outp outn

* switch gates of cell 7 and divider unit 0, for the retiming check
let gout = v(xdut.xsteer7.gout)
let goutb = v(xdut.xsteer7.goutb)
let gunit = v(xdut.xdivider.xu0.go)
wrdata step_gates.txt gout goutb gunit
.endc
.end
