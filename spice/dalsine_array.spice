.subckt dalsine_array VDD VSS VBN VBC TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27 TRIM28 TRIM29 TRIM30 TRIM31 TRIM32 TRIM33 TRIM34 TRIM35 TRIM36 TRIM37 TRIM38 TRIM39 TRIM40 TRIM41 TRIM42 TRIM43 TRIM44 TRIM45 TRIM46 TRIM47 TRIM48 TRIM49 TRIM50 TRIM51 TRIM52 TRIM53 TRIM54 TRIM55 TRIM56 TRIM57 TRIM58 TRIM59 TRIM60 TRIM61 TRIM62 TRIM63 X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 X13 X14 X15

* trim bias, a quarter of the cell density
xtb1 TBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.953 l=2 ad=0.566 as=0.566 pd=4.486 ps=4.486 ; 12.5 ua at the cell density
xtb2 TBP TBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror, l = 1 for matching
xtb3 VBT TBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1:1
xtb4 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 0.78 ua/um sets the trim lsb
xcbt VSS VBT VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ; moscap

* cells, 1 ua of step is 0.156 um of source
xc0 VSS VBN VBC VBT TRIM0 TRIM1 TRIM2 TRIM3 X0 dalsine_array_cell wq=1.611 wt=0.66 wc=3.46 ; 38.4 ua
xc1 VSS VBN VBC VBT TRIM4 TRIM5 TRIM6 TRIM7 X1 dalsine_array_cell wq=4.32 wt=1.955 wc=10.24 ; 113.8 ua
xc2 VSS VBN VBC VBT TRIM8 TRIM9 TRIM10 TRIM11 X2 dalsine_array_cell wq=6.872 wt=3.174 wc=16.63 ; 184.8 ua
xc3 VSS VBN VBC VBT TRIM12 TRIM13 TRIM14 TRIM15 X3 dalsine_array_cell wq=9.169 wt=4.272 wc=22.39 ; 248.7 ua
xc4 VSS VBN VBC VBT TRIM16 TRIM17 TRIM18 TRIM19 X4 dalsine_array_cell wq=11.122 wt=5.205 wc=27.28 ; 303.1 ua
xc5 VSS VBN VBC VBT TRIM20 TRIM21 TRIM22 TRIM23 X5 dalsine_array_cell wq=12.656 wt=5.938 wc=31.12 ; 345.8 ua
xc6 VSS VBN VBC VBT TRIM24 TRIM25 TRIM26 TRIM27 X6 dalsine_array_cell wq=13.713 wt=6.444 wc=33.77 ; 375.2 ua
xc7 VSS VBN VBC VBT TRIM28 TRIM29 TRIM30 TRIM31 X7 dalsine_array_cell wq=14.252 wt=6.701 wc=35.12 ; 390.2 ua
xc8 VSS VBN VBC VBT TRIM32 TRIM33 TRIM34 TRIM35 X8 dalsine_array_cell wq=14.252 wt=6.701 wc=35.12 ; 390.2 ua
xc9 VSS VBN VBC VBT TRIM36 TRIM37 TRIM38 TRIM39 X9 dalsine_array_cell wq=13.713 wt=6.444 wc=33.77 ; 375.2 ua
xc10 VSS VBN VBC VBT TRIM40 TRIM41 TRIM42 TRIM43 X10 dalsine_array_cell wq=12.656 wt=5.938 wc=31.12 ; 345.8 ua
xc11 VSS VBN VBC VBT TRIM44 TRIM45 TRIM46 TRIM47 X11 dalsine_array_cell wq=11.122 wt=5.205 wc=27.28 ; 303.1 ua
xc12 VSS VBN VBC VBT TRIM48 TRIM49 TRIM50 TRIM51 X12 dalsine_array_cell wq=9.169 wt=4.272 wc=22.39 ; 248.7 ua
xc13 VSS VBN VBC VBT TRIM52 TRIM53 TRIM54 TRIM55 X13 dalsine_array_cell wq=6.872 wt=3.174 wc=16.63 ; 184.8 ua
xc14 VSS VBN VBC VBT TRIM56 TRIM57 TRIM58 TRIM59 X14 dalsine_array_cell wq=4.32 wt=1.955 wc=10.24 ; 113.8 ua
xc15 VSS VBN VBC VBT TRIM60 TRIM61 TRIM62 TRIM63 X15 dalsine_array_cell wq=1.611 wt=0.66 wc=3.46 ; 38.4 ua

.ends dalsine_array

.subckt dalsine_array_cell VSS VBN VBC VBT T0 T1 T2 T3 X wq=1 wt=0.5 wc=3

* source in four quarters, 92% of the step; 0.23 um added for the narrow-width loss
xq0 S VBN VSS VSS sky130_fd_pr__nfet_01v8 w={wq} l=2 ad={wq*0.29} as={wq*0.29} pd={2*wq+0.58} ps={2*wq+0.58} ; quarter, l = 2 for matching and output resistance
xq1 S VBN VSS VSS sky130_fd_pr__nfet_01v8 w={wq} l=2 ad={wq*0.29} as={wq*0.29} pd={2*wq+0.58} ps={2*wq+0.58} ; quarter
xq2 S VBN VSS VSS sky130_fd_pr__nfet_01v8 w={wq} l=2 ad={wq*0.29} as={wq*0.29} pd={2*wq+0.58} ps={2*wq+0.58} ; quarter
xq3 S VBN VSS VSS sky130_fd_pr__nfet_01v8 w={wq} l=2 ad={wq*0.29} as={wq*0.29} pd={2*wq+0.58} ps={2*wq+0.58} ; quarter

* binary trim, 1% of the step a code
xt0 D0 VBT VSS VSS sky130_fd_pr__nfet_01v8 w={wt} l=1 ad={wt*0.29} as={wt*0.29} pd={2*wt+0.58} ps={2*wt+0.58} ; lsb, 0.78 ua/um at vbt
xs0 S T0 D0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum switch, drop under 5 mv
xt1 D1 VBT VSS VSS sky130_fd_pr__nfet_01v8 w={wt} l=1 ad={wt*0.29} as={wt*0.29} pd={2*wt+0.58} ps={2*wt+0.58} m=2 ; 2 lsb
xs1 S T1 D1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as xs0
xt2 D2 VBT VSS VSS sky130_fd_pr__nfet_01v8 w={wt} l=1 ad={wt*0.29} as={wt*0.29} pd={2*wt+0.58} ps={2*wt+0.58} m=4 ; 4 lsb
xs2 S T2 D2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as xs0
xt3 D3 VBT VSS VSS sky130_fd_pr__nfet_01v8 w={wt} l=1 ad={wt*0.29} as={wt*0.29} pd={2*wt+0.58} ps={2*wt+0.58} m=8 ; 8 lsb
xs3 S T3 D3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as xs0

* cascode
xk X VBC S VSS sky130_fd_pr__nfet_01v8 w={wc} l=0.5 ad={wc*0.29} as={wc*0.29} pd={2*wc+0.58} ps={2*wc+0.58} ; 0.09 um/ua, about 0.18 v overdrive

.ends dalsine_array_cell
