dalsine top through the package: reset, calibration and the 20.5 mhz tone with the ip's own decoupling

.include $ROOT/benches/dalsine_package.inc

.control
save v(vdd_ip) v(vss_ip)
.endc

.include $ROOT/benches/top_bench.inc

* the ip, with its own decoupling inside dalsine_core, behind the package
xpackage VDD 0 VDD_IP VSS_IP dalsine_package

* logic, core and load as in the top bench, with the ip on its own supply nets and the terminations on
* the board's vdd; the logic's bridges are referred to node 0, so its levels stay the board's
xlogic VDD_IP 0 CKD CKC RST_N CAL_EN CMP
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

xdut VDD_IP VSS_IP OUTI OUTBI IREF CLK CLK_CAL CKD CKC CMP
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

vout OUTI OUT 0
voutb OUTBI OUTB 0
xloadp OUT FARP VDD dalsine_load
xloadn OUTB FARN VDD dalsine_load

* ripple across the ip's pins and its ground's bounce against the board, over the analysed tone
.control
let last = time[length(time) - 1]
if last < 5.139u
  echo "error: transient stopped at $&last s"
  quit 1
end
let rail = v(vdd_ip) - v(vss_ip)
let rail_pp = -1
meas tran rail_pp pp rail from=4111n to=5135n
let ground_pp = -1
meas tran ground_pp pp v(vss_ip) from=4111n to=5135n
if rail_pp <= 0 or ground_pp <= 0
  echo "error: supply ripple not measured"
  quit 1
end
let ripple_mv = rail_pp * 1e3
let bounce_mv = ground_pp * 1e3
echo "supply_ripple_mv = $&ripple_mv"
echo "ground_bounce_mv = $&bounce_mv"
.endc
.end
