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
* the sample clock runs ten cycles, which load the calmode synchroniser and the retiming latches,
* then stops through the search and restarts 44 ns before READY (3905 ns at every corner); with
* ideal supplies it has no path into CAL, and running it there would double the run time
vclk CLKS CLKR PULSE(0 {vdd} 1n 100p 100p 1.9n 4n 10)
vclkr CLKR 0 PULSE(0 {vdd} 3861n 100p 100p 1.9n 4n)
rclk CLKS CLK 50
vclc CLCS 0 PULSE(0 {vdd} 5n 100p 100p 9.9n 20n)
rclc CLCS CLK_CAL 50

* reset, calibration enable, fs pins from fs_code
* reset held for the 0.5 us that the biases and the replica need from the logic's first fs
.param fs_code=160
vrst RST_N 0 PWL(0 0 500n 0 500.1n {vdd})
vcal CAL_EN 0 {vdd}
vfs7 FS7 0 {vdd*(floor(fs_code/128)-2*floor(fs_code/256))}
vfs6 FS6 0 {vdd*(floor(fs_code/64)-2*floor(fs_code/128))}
vfs5 FS5 0 {vdd*(floor(fs_code/32)-2*floor(fs_code/64))}
vfs4 FS4 0 {vdd*(floor(fs_code/16)-2*floor(fs_code/32))}
vfs3 FS3 0 {vdd*(floor(fs_code/8)-2*floor(fs_code/16))}
vfs2 FS2 0 {vdd*(floor(fs_code/4)-2*floor(fs_code/8))}
vfs1 FS1 0 {vdd*(floor(fs_code/2)-2*floor(fs_code/4))}
vfs0 FS0 0 {vdd*(floor(fs_code/1)-2*floor(fs_code/2))}

.control
set num_threads=1
save v(clk_cal) v(rst_n) v(ready) v(farp) v(farn) i(vdd) v(cal_err)
save v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(trim7) v(trim8) v(trim9) v(trim10) v(trim11) v(trim12) v(trim13) v(trim14) v(trim15) v(trim16) v(trim17) v(trim18) v(trim19) v(trim20) v(trim21) v(trim22) v(trim23) v(trim24) v(trim25) v(trim26) v(trim27) v(trim28) v(trim29) v(trim30) v(trim31)
save v(trim32) v(trim33) v(trim34) v(trim35) v(trim36) v(trim37) v(trim38) v(trim39) v(trim40) v(trim41) v(trim42) v(trim43) v(trim44) v(trim45) v(trim46) v(trim47) v(trim48) v(trim49) v(trim50) v(trim51) v(trim52) v(trim53) v(trim54) v(trim55) v(trim56) v(trim57) v(trim58) v(trim59) v(trim60) v(trim61) v(trim62) v(trim63)
tran 0.25n 5.04u 0 2n
let clk_cal = v(clk_cal)
let rst_n = v(rst_n)
let ready = v(ready)
let outp = v(farp)
let outn = v(farn)
let ivdd = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata top.txt clk_cal rst_n ready outp outn ivdd
* trim nets and cal_err, read at the end of reset and at the end of the run
let cal_err = v(cal_err)
let trim_0 = v(trim0)
let trim_1 = v(trim1)
let trim_2 = v(trim2)
let trim_3 = v(trim3)
let trim_4 = v(trim4)
let trim_5 = v(trim5)
let trim_6 = v(trim6)
let trim_7 = v(trim7)
let trim_8 = v(trim8)
let trim_9 = v(trim9)
let trim_10 = v(trim10)
let trim_11 = v(trim11)
let trim_12 = v(trim12)
let trim_13 = v(trim13)
let trim_14 = v(trim14)
let trim_15 = v(trim15)
let trim_16 = v(trim16)
let trim_17 = v(trim17)
let trim_18 = v(trim18)
let trim_19 = v(trim19)
let trim_20 = v(trim20)
let trim_21 = v(trim21)
let trim_22 = v(trim22)
let trim_23 = v(trim23)
let trim_24 = v(trim24)
let trim_25 = v(trim25)
let trim_26 = v(trim26)
let trim_27 = v(trim27)
let trim_28 = v(trim28)
let trim_29 = v(trim29)
let trim_30 = v(trim30)
let trim_31 = v(trim31)
let trim_32 = v(trim32)
let trim_33 = v(trim33)
let trim_34 = v(trim34)
let trim_35 = v(trim35)
let trim_36 = v(trim36)
let trim_37 = v(trim37)
let trim_38 = v(trim38)
let trim_39 = v(trim39)
let trim_40 = v(trim40)
let trim_41 = v(trim41)
let trim_42 = v(trim42)
let trim_43 = v(trim43)
let trim_44 = v(trim44)
let trim_45 = v(trim45)
let trim_46 = v(trim46)
let trim_47 = v(trim47)
let trim_48 = v(trim48)
let trim_49 = v(trim49)
let trim_50 = v(trim50)
let trim_51 = v(trim51)
let trim_52 = v(trim52)
let trim_53 = v(trim53)
let trim_54 = v(trim54)
let trim_55 = v(trim55)
let trim_56 = v(trim56)
let trim_57 = v(trim57)
let trim_58 = v(trim58)
let trim_59 = v(trim59)
let trim_60 = v(trim60)
let trim_61 = v(trim61)
let trim_62 = v(trim62)
let trim_63 = v(trim63)
wrdata top_trims.txt cal_err trim_0 trim_1 trim_2 trim_3 trim_4 trim_5 trim_6 trim_7 trim_8 trim_9 trim_10 trim_11 trim_12 trim_13 trim_14 trim_15 trim_16 trim_17 trim_18 trim_19 trim_20 trim_21 trim_22 trim_23 trim_24 trim_25 trim_26 trim_27 trim_28 trim_29 trim_30 trim_31 trim_32 trim_33 trim_34 trim_35 trim_36 trim_37 trim_38 trim_39 trim_40 trim_41 trim_42 trim_43 trim_44 trim_45 trim_46 trim_47 trim_48 trim_49 trim_50 trim_51 trim_52 trim_53 trim_54 trim_55 trim_56 trim_57 trim_58 trim_59 trim_60 trim_61 trim_62 trim_63
rusage all
.endc
