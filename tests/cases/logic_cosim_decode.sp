logic co-simulation, decode and bit order
.param vdd=1.8
.param logic_delay=0
* d_cosim needs a delay of at least 1 ps, so logic_delay=0 gives 1 ps
.model logic_core d_cosim simulation="$ROOT/build/cosim/dalsine_cosim.so" delay={max(logic_delay, 1e-12)}
.include "$ROOT/benches/dalsine_logic_cosim.inc"

* supply, clocks and reset
vdd vdd 0 {vdd}
vckd ckd 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
vckc ckc 0 pulse(0 {vdd} 3n 100p 100p 9.9n 20n)
vrst rst_n 0 pwl(0 0 51n 0 51.1n {vdd})
vcal cal_en 0 0
vcmp cmp 0 0

* words 0x35, 0xca, 0x0f, 0xf0, 0x00, 0xff, 0x5a
vword0 word0 0 pwl(0 {vdd} 400n {vdd} 400.1n 0 440n 0 440.1n {vdd} 480n {vdd} 480.1n 0 560n 0 560.1n {vdd} 600n {vdd} 600.1n 0)
vword1 word1 0 pwl(0 0 400n 0 400.1n {vdd} 480n {vdd} 480.1n 0 560n 0 560.1n {vdd})
vword2 word2 0 pwl(0 {vdd} 400n {vdd} 400.1n 0 440n 0 440.1n {vdd} 480n {vdd} 480.1n 0 560n 0 560.1n {vdd} 600n {vdd} 600.1n 0)
vword3 word3 0 pwl(0 0 400n 0 400.1n {vdd} 480n {vdd} 480.1n 0 560n 0 560.1n {vdd})
vword4 word4 0 pwl(0 {vdd} 400n {vdd} 400.1n 0 480n 0 480.1n {vdd} 520n {vdd} 520.1n 0 560n 0 560.1n {vdd})
vword5 word5 0 pwl(0 {vdd} 400n {vdd} 400.1n 0 480n 0 480.1n {vdd} 520n {vdd} 520.1n 0 560n 0 560.1n {vdd} 600n {vdd} 600.1n 0)
vword6 word6 0 pwl(0 0 400n 0 400.1n {vdd} 440n {vdd} 440.1n 0 480n 0 480.1n {vdd} 520n {vdd} 520.1n 0 560n 0 560.1n {vdd})
vword7 word7 0 pwl(0 0 400n 0 400.1n {vdd} 440n {vdd} 440.1n 0 480n 0 480.1n {vdd} 520n {vdd} 520.1n 0 560n 0 560.1n {vdd} 600n {vdd} 600.1n 0)

* fs 200
xdut vdd 0 ckd ckc rst_n cal_en cmp
+ word0 word1 word2 word3 word4 word5 word6 word7
+ 0 0 0 vdd 0 0 vdd vdd
+ a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15
+ m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15
+ l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15
+ calsel0 calsel1 calsel2 calsel3 calsel4 calsel5 calsel6 calsel7 calsel8 calsel9 calsel10 calsel11 calsel12 calsel13 calsel14 calsel15
+ repsel0 repsel1 repsel2 repsel3 repsel4 repsel5 repsel6 repsel7
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15
+ trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31
+ trim32 trim33 trim34 trim35 trim36 trim37 trim38 trim39 trim40 trim41 trim42 trim43 trim44 trim45 trim46 trim47
+ trim48 trim49 trim50 trim51 trim52 trim53 trim54 trim55 trim56 trim57 trim58 trim59 trim60 trim61 trim62 trim63
+ fsi0 fsi1 fsi2 fsi3 fsi4 fsi5 fsi6 fsi7
+ pre stb calen ready cal_err
+ dalsine_logic_cosim

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ckc) v(ckd) v(rst_n) v(cal_en) v(cmp) v(a0) v(a1) v(a2) v(a3) v(a4) v(a5) v(a6) v(a7)
+ v(a8) v(a9) v(a10) v(a11) v(a12) v(a13) v(a14) v(a15) v(m0) v(m1) v(m2) v(m3) v(m4) v(m5)
+ v(m6) v(m7) v(m8) v(m9) v(m10) v(m11) v(m12) v(m13) v(m14) v(m15) v(l0) v(l1) v(l2) v(l3)
+ v(l4) v(l5) v(l6) v(l7) v(l8) v(l9) v(l10) v(l11) v(l12) v(l13) v(l14) v(l15) v(calsel0)
+ v(calsel1) v(calsel2) v(calsel3) v(calsel4) v(calsel5) v(calsel6) v(calsel7) v(calsel8)
+ v(calsel9) v(calsel10) v(calsel11) v(calsel12) v(calsel13) v(calsel14) v(calsel15) v(repsel0)
+ v(repsel1) v(repsel2) v(repsel3) v(repsel4) v(repsel5) v(repsel6) v(repsel7) v(trim0) v(trim1)
+ v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(trim7) v(trim8) v(trim9) v(trim10) v(trim11)
+ v(trim12) v(trim13) v(trim14) v(trim15) v(trim16) v(trim17) v(trim18) v(trim19) v(trim20)
+ v(trim21) v(trim22) v(trim23) v(trim24) v(trim25) v(trim26) v(trim27) v(trim28) v(trim29)
+ v(trim30) v(trim31) v(trim32) v(trim33) v(trim34) v(trim35) v(trim36) v(trim37) v(trim38)
+ v(trim39) v(trim40) v(trim41) v(trim42) v(trim43) v(trim44) v(trim45) v(trim46) v(trim47)
+ v(trim48) v(trim49) v(trim50) v(trim51) v(trim52) v(trim53) v(trim54) v(trim55) v(trim56)
+ v(trim57) v(trim58) v(trim59) v(trim60) v(trim61) v(trim62) v(trim63) v(fsi0) v(fsi1) v(fsi2)
+ v(fsi3) v(fsi4) v(fsi5) v(fsi6) v(fsi7) v(pre) v(stb) v(calen) v(ready) v(cal_err)
tran 1n 700n
wrdata edges.txt v(ckd) v(ckc) v(rst_n) v(ready) v(a0) v(l0)
linearize
wrdata states.txt all
.endc
.end
