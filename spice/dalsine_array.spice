.subckt dalsine_array VDD VSS VBN VBC TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27 TRIM28 TRIM29 TRIM30 TRIM31 TRIM32 TRIM33 TRIM34 TRIM35 TRIM36 TRIM37 TRIM38 TRIM39 TRIM40 TRIM41 TRIM42 TRIM43 TRIM44 TRIM45 TRIM46 TRIM47 TRIM48 TRIM49 TRIM50 TRIM51 TRIM52 TRIM53 TRIM54 TRIM55 TRIM56 TRIM57 TRIM58 TRIM59 TRIM60 TRIM61 TRIM62 TRIM63 X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 X13 X14 X15

* trim biases: every device at least five fingers, so that all sit in one model bin; trim fingers are
* 1.6 x 0.6 um, a third of a cell finger's gate, and the references are large, so that both biases
* settle within 100 ns of the bias block
* vbtb: twenty cell fingers mirrored into 212 trim fingers, a trim finger carries 1/10.58 of a cell finger
xtr TR VBN VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 nf=20 ad=4.64 as=5.104 pd=11.6 ps=14.8 ; twenty cell fingers at vbn, 88 ua
xtrc TRD VBC TR VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=20 ad=2.9 as=3.19 pd=11.6 ps=13.6 ; twenty cascode fingers, so tr sits at the cells' source level
xtp1 TRD TRD VDD VDD sky130_fd_pr__pfet_01v8 w=160 l=2 nf=16 ad=23.2 as=24.65 pd=9.28 ps=29.28 ; 1:1, 0.55 ua/um keeps vsg near 1 v at ss and 0 c
xtp2 VBTB TRD VDD VDD sky130_fd_pr__pfet_01v8 w=160 l=2 nf=16 ad=23.2 as=24.65 pd=9.28 ps=29.28 ; 1:1
xtdb VBTB VBTB VSS VSS sky130_fd_pr__nfet_01v8 w=338.56 l=0.6 nf=212 ad=49.09 as=49.32 pd=122.96 ps=126.16 ; 212 trim fingers of 1.597 um
xcbb VSS VBTB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ; moscap
* vbta: fifty trim fingers at vbtb mirrored into 250, 1/52.9 of a cell finger, for cells 0, 1, 14 and 15
xta TA VBTB VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=0.6 nf=50 ad=11.6 as=11.83 pd=29 ps=32.2 ; fifty trim fingers at vbtb, 21 ua
xtp3 TA TA VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=2.32 ps=22.32 ; 1:1, 0.5 ua/um
xtp4 VBTA TA VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=2.32 ps=22.32 ; 1:1
xtda VBTA VBTA VSS VSS sky130_fd_pr__nfet_01v8 w=400 l=0.6 nf=250 ad=58 as=58.23 pd=145 ps=148.2 ; 250 trim fingers
xcba VSS VBTA VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ; moscap

* cells: nf fingers of one 1.6 x 2 um unit, widths within 2.5% to hit the step ratios; trim lsb about 1.08% of the step
xc0 VSS VBN VBC VBTA TRIM0 TRIM1 TRIM2 TRIM3 X0 dalsine_array_cell nf=8 wf=1.6 nt=5 wt=1.61 ; 38.4 ua, lsb 5 fingers at vbta
xc1 VSS VBN VBC VBTA TRIM4 TRIM5 TRIM6 TRIM7 X1 dalsine_array_cell nf=24 wf=1.578 nt=15 wt=1.59 ; 113.8 ua, lsb 15 fingers at vbta
xc2 VSS VBN VBC VBTB TRIM8 TRIM9 TRIM10 TRIM11 X2 dalsine_array_cell nf=40 wf=1.533 nt=5 wt=1.573 ; 184.8 ua, lsb 5 fingers at vbtb
xc3 VSS VBN VBC VBTB TRIM12 TRIM13 TRIM14 TRIM15 X3 dalsine_array_cell nf=52 wf=1.604 nt=7 wt=1.517 ; 248.7 ua, lsb 7 fingers at vbtb
xc4 VSS VBN VBC VBTB TRIM16 TRIM17 TRIM18 TRIM19 X4 dalsine_array_cell nf=64 wf=1.575 nt=8 wt=1.616 ; 303.1 ua, lsb 8 fingers at vbtb
xc5 VSS VBN VBC VBTB TRIM20 TRIM21 TRIM22 TRIM23 X5 dalsine_array_cell nf=72 wf=1.6 nt=9 wt=1.642 ; 345.8 ua, lsb 9 fingers at vbtb
xc6 VSS VBN VBC VBTB TRIM24 TRIM25 TRIM26 TRIM27 X6 dalsine_array_cell nf=80 wf=1.558 nt=10 wt=1.6 ; 375.2 ua, lsb 10 fingers at vbtb
xc7 VSS VBN VBC VBTB TRIM28 TRIM29 TRIM30 TRIM31 X7 dalsine_array_cell nf=80 wf=1.627 nt=10 wt=1.669 ; 390.2 ua, lsb 10 fingers at vbtb
xc8 VSS VBN VBC VBTB TRIM32 TRIM33 TRIM34 TRIM35 X8 dalsine_array_cell nf=80 wf=1.627 nt=10 wt=1.669 ; 390.2 ua, lsb 10 fingers at vbtb
xc9 VSS VBN VBC VBTB TRIM36 TRIM37 TRIM38 TRIM39 X9 dalsine_array_cell nf=80 wf=1.558 nt=10 wt=1.6 ; 375.2 ua, lsb 10 fingers at vbtb
xc10 VSS VBN VBC VBTB TRIM40 TRIM41 TRIM42 TRIM43 X10 dalsine_array_cell nf=72 wf=1.6 nt=9 wt=1.642 ; 345.8 ua, lsb 9 fingers at vbtb
xc11 VSS VBN VBC VBTB TRIM44 TRIM45 TRIM46 TRIM47 X11 dalsine_array_cell nf=64 wf=1.575 nt=8 wt=1.616 ; 303.1 ua, lsb 8 fingers at vbtb
xc12 VSS VBN VBC VBTB TRIM48 TRIM49 TRIM50 TRIM51 X12 dalsine_array_cell nf=52 wf=1.604 nt=7 wt=1.517 ; 248.7 ua, lsb 7 fingers at vbtb
xc13 VSS VBN VBC VBTB TRIM52 TRIM53 TRIM54 TRIM55 X13 dalsine_array_cell nf=40 wf=1.533 nt=5 wt=1.573 ; 184.8 ua, lsb 5 fingers at vbtb
xc14 VSS VBN VBC VBTA TRIM56 TRIM57 TRIM58 TRIM59 X14 dalsine_array_cell nf=24 wf=1.578 nt=15 wt=1.59 ; 113.8 ua, lsb 15 fingers at vbta
xc15 VSS VBN VBC VBTA TRIM60 TRIM61 TRIM62 TRIM63 X15 dalsine_array_cell nf=8 wf=1.6 nt=5 wt=1.61 ; 38.4 ua, lsb 5 fingers at vbta

.ends dalsine_array

.subckt dalsine_array_cell VSS VBN VBC VBT T0 T1 T2 T3 X nf=8 wf=1.6 nt=5 wt=1.6

* source, 91.4% of the step; fingers share diffusion, so each edge strip counts once
xm S VBN VSS VSS sky130_fd_pr__nfet_01v8 w={nf*wf} l=2 nf={nf} ad={(nf/2)*wf*0.29} as={(nf/2+1)*wf*0.29} pd={nf*0.58} ps={nf*0.58+2*wf} ; l = 2 for matching and output resistance

* binary trim from the trim finger at a trim bias; wt within 6% of 1.6 um centres every trim step
xt0 D0 VBT VSS VSS sky130_fd_pr__nfet_01v8 w={nt*wt} l=0.6 nf={nt} ad={(nt/2)*wt*0.29} as={(nt/2+1)*wt*0.29} pd={nt*0.58} ps={nt*0.58+2*wt} ; lsb
xs0 S T0 D0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum switch
xt1 D1 VBT VSS VSS sky130_fd_pr__nfet_01v8 w={2*nt*wt} l=0.6 nf={2*nt} ad={nt*wt*0.29} as={(nt+1)*wt*0.29} pd={2*nt*0.58} ps={2*nt*0.58+2*wt} ; 2 lsb
xs1 S T1 D1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as xs0
xt2 D2 VBT VSS VSS sky130_fd_pr__nfet_01v8 w={4*nt*wt} l=0.6 nf={4*nt} ad={2*nt*wt*0.29} as={(2*nt+1)*wt*0.29} pd={4*nt*0.58} ps={4*nt*0.58+2*wt} ; 4 lsb
xs2 S T2 D2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as xs0
xt3 D3 VBT VSS VSS sky130_fd_pr__nfet_01v8 w={8*nt*wt} l=0.6 nf={8*nt} ad={4*nt*wt*0.29} as={(4*nt+1)*wt*0.29} pd={8*nt*0.58} ps={8*nt*0.58+2*wt} ; 8 lsb
xs3 S T3 D3 VSS sky130_fd_pr__nfet_01v8 w={0.42*max(1,nt/3)} l=0.15 ad={0.122*max(1,nt/3)} as={0.122*max(1,nt/3)} pd={1.42*max(1,nt/3)} ps={1.42*max(1,nt/3)} ; up to 33 ua, drop under 20 mv

* cascode
xk X VBC S VSS sky130_fd_pr__nfet_01v8 w={nf} l=0.5 nf={nf} ad={(nf/2)*0.29} as={(nf/2+1)*0.29} pd={nf*0.58} ps={nf*0.58+2} ; a 1 um finger a source finger, so every cell's source sits at one level

.ends dalsine_array_cell
