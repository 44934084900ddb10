.subckt dalsine_logic_cosim VDD VSS CKD CKC RST_N CAL_EN CMP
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
+ FSI0 FSI1 FSI2 FSI3 FSI4 FSI5 FSI6 FSI7
+ PRE STB CALEN READY CAL_ERR

* every bus is listed msb first, as d_cosim maps the first node of a vector to its msb
* the d_cosim model logic_core is defined by the deck, because ngspice lowercases a string
* parameter passed into a subcircuit and the library path can hold capitals
* the bridges are referred to node 0, so VSS must be ground

* inputs
aadc [CKD CKC RST_N CAL_EN CMP
+ WORD7 WORD6 WORD5 WORD4 WORD3 WORD2 WORD1 WORD0
+ FS7 FS6 FS5 FS4 FS3 FS2 FS1 FS0
+ ] [d_ckd d_ckc d_rst_n d_cal_en d_cmp
+ d_word7 d_word6 d_word5 d_word4 d_word3 d_word2 d_word1 d_word0
+ d_fs7 d_fs6 d_fs5 d_fs4 d_fs3 d_fs2 d_fs1 d_fs0
+ ] logic_in

* logic
acosim [d_ckd d_ckc d_rst_n d_cal_en d_cmp
+ d_word7 d_word6 d_word5 d_word4 d_word3 d_word2 d_word1 d_word0
+ d_fs7 d_fs6 d_fs5 d_fs4 d_fs3 d_fs2 d_fs1 d_fs0
+ ] [d_a15 d_a14 d_a13 d_a12 d_a11 d_a10 d_a9 d_a8 d_a7 d_a6 d_a5 d_a4 d_a3 d_a2 d_a1 d_a0
+ d_m15 d_m14 d_m13 d_m12 d_m11 d_m10 d_m9 d_m8 d_m7 d_m6 d_m5 d_m4 d_m3 d_m2 d_m1 d_m0
+ d_l15 d_l14 d_l13 d_l12 d_l11 d_l10 d_l9 d_l8 d_l7 d_l6 d_l5 d_l4 d_l3 d_l2 d_l1 d_l0
+ d_calsel15 d_calsel14 d_calsel13 d_calsel12 d_calsel11 d_calsel10 d_calsel9 d_calsel8 d_calsel7 d_calsel6 d_calsel5 d_calsel4 d_calsel3 d_calsel2 d_calsel1 d_calsel0
+ d_repsel7 d_repsel6 d_repsel5 d_repsel4 d_repsel3 d_repsel2 d_repsel1 d_repsel0
+ d_trim63 d_trim62 d_trim61 d_trim60 d_trim59 d_trim58 d_trim57 d_trim56 d_trim55 d_trim54 d_trim53 d_trim52 d_trim51 d_trim50 d_trim49 d_trim48
+ d_trim47 d_trim46 d_trim45 d_trim44 d_trim43 d_trim42 d_trim41 d_trim40 d_trim39 d_trim38 d_trim37 d_trim36 d_trim35 d_trim34 d_trim33 d_trim32
+ d_trim31 d_trim30 d_trim29 d_trim28 d_trim27 d_trim26 d_trim25 d_trim24 d_trim23 d_trim22 d_trim21 d_trim20 d_trim19 d_trim18 d_trim17 d_trim16
+ d_trim15 d_trim14 d_trim13 d_trim12 d_trim11 d_trim10 d_trim9 d_trim8 d_trim7 d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0
+ d_fsi7 d_fsi6 d_fsi5 d_fsi4 d_fsi3 d_fsi2 d_fsi1 d_fsi0
+ d_pre d_stb d_calen d_ready d_cal_err
+ ] logic_core

* outputs
adac [d_a15 d_a14 d_a13 d_a12 d_a11 d_a10 d_a9 d_a8 d_a7 d_a6 d_a5 d_a4 d_a3 d_a2 d_a1 d_a0
+ d_m15 d_m14 d_m13 d_m12 d_m11 d_m10 d_m9 d_m8 d_m7 d_m6 d_m5 d_m4 d_m3 d_m2 d_m1 d_m0
+ d_l15 d_l14 d_l13 d_l12 d_l11 d_l10 d_l9 d_l8 d_l7 d_l6 d_l5 d_l4 d_l3 d_l2 d_l1 d_l0
+ d_calsel15 d_calsel14 d_calsel13 d_calsel12 d_calsel11 d_calsel10 d_calsel9 d_calsel8 d_calsel7 d_calsel6 d_calsel5 d_calsel4 d_calsel3 d_calsel2 d_calsel1 d_calsel0
+ d_repsel7 d_repsel6 d_repsel5 d_repsel4 d_repsel3 d_repsel2 d_repsel1 d_repsel0
+ d_trim63 d_trim62 d_trim61 d_trim60 d_trim59 d_trim58 d_trim57 d_trim56 d_trim55 d_trim54 d_trim53 d_trim52 d_trim51 d_trim50 d_trim49 d_trim48
+ d_trim47 d_trim46 d_trim45 d_trim44 d_trim43 d_trim42 d_trim41 d_trim40 d_trim39 d_trim38 d_trim37 d_trim36 d_trim35 d_trim34 d_trim33 d_trim32
+ d_trim31 d_trim30 d_trim29 d_trim28 d_trim27 d_trim26 d_trim25 d_trim24 d_trim23 d_trim22 d_trim21 d_trim20 d_trim19 d_trim18 d_trim17 d_trim16
+ d_trim15 d_trim14 d_trim13 d_trim12 d_trim11 d_trim10 d_trim9 d_trim8 d_trim7 d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0
+ d_fsi7 d_fsi6 d_fsi5 d_fsi4 d_fsi3 d_fsi2 d_fsi1 d_fsi0
+ d_pre d_stb d_calen d_ready d_cal_err
+ ] [A15 A14 A13 A12 A11 A10 A9 A8 A7 A6 A5 A4 A3 A2 A1 A0
+ M15 M14 M13 M12 M11 M10 M9 M8 M7 M6 M5 M4 M3 M2 M1 M0
+ L15 L14 L13 L12 L11 L10 L9 L8 L7 L6 L5 L4 L3 L2 L1 L0
+ CALSEL15 CALSEL14 CALSEL13 CALSEL12 CALSEL11 CALSEL10 CALSEL9 CALSEL8 CALSEL7 CALSEL6 CALSEL5 CALSEL4 CALSEL3 CALSEL2 CALSEL1 CALSEL0
+ REPSEL7 REPSEL6 REPSEL5 REPSEL4 REPSEL3 REPSEL2 REPSEL1 REPSEL0
+ TRIM63 TRIM62 TRIM61 TRIM60 TRIM59 TRIM58 TRIM57 TRIM56 TRIM55 TRIM54 TRIM53 TRIM52 TRIM51 TRIM50 TRIM49 TRIM48
+ TRIM47 TRIM46 TRIM45 TRIM44 TRIM43 TRIM42 TRIM41 TRIM40 TRIM39 TRIM38 TRIM37 TRIM36 TRIM35 TRIM34 TRIM33 TRIM32
+ TRIM31 TRIM30 TRIM29 TRIM28 TRIM27 TRIM26 TRIM25 TRIM24 TRIM23 TRIM22 TRIM21 TRIM20 TRIM19 TRIM18 TRIM17 TRIM16
+ TRIM15 TRIM14 TRIM13 TRIM12 TRIM11 TRIM10 TRIM9 TRIM8 TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ FSI7 FSI6 FSI5 FSI4 FSI3 FSI2 FSI1 FSI0
+ PRE STB CALEN READY CAL_ERR
+ ] logic_out

* threshold at half the supply, 1 ps so that the bridge adds no delay of its own
.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12


* 100 ps edges like a strong standard cell, where the bridge default is 1 ns
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise=100e-12 t_fall=100e-12
.ends dalsine_logic_cosim
