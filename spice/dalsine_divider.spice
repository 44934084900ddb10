.subckt dalsine_divider VDD VSS MID L0 L1 L2 L3 L4 L5 L6 L7 L8 L9 L10 L11 L12 L13 L14 L15 CKR CKRB OUT OUTB

* 16 equal common-gate units
xu0 VDD VSS MID L0 CKR CKRB OUT OUTB dalsine_divider_unit
xu1 VDD VSS MID L1 CKR CKRB OUT OUTB dalsine_divider_unit
xu2 VDD VSS MID L2 CKR CKRB OUT OUTB dalsine_divider_unit
xu3 VDD VSS MID L3 CKR CKRB OUT OUTB dalsine_divider_unit
xu4 VDD VSS MID L4 CKR CKRB OUT OUTB dalsine_divider_unit
xu5 VDD VSS MID L5 CKR CKRB OUT OUTB dalsine_divider_unit
xu6 VDD VSS MID L6 CKR CKRB OUT OUTB dalsine_divider_unit
xu7 VDD VSS MID L7 CKR CKRB OUT OUTB dalsine_divider_unit
xu8 VDD VSS MID L8 CKR CKRB OUT OUTB dalsine_divider_unit
xu9 VDD VSS MID L9 CKR CKRB OUT OUTB dalsine_divider_unit
xu10 VDD VSS MID L10 CKR CKRB OUT OUTB dalsine_divider_unit
xu11 VDD VSS MID L11 CKR CKRB OUT OUTB dalsine_divider_unit
xu12 VDD VSS MID L12 CKR CKRB OUT OUTB dalsine_divider_unit
xu13 VDD VSS MID L13 CKR CKRB OUT OUTB dalsine_divider_unit
xu14 VDD VSS MID L14 CKR CKRB OUT OUTB dalsine_divider_unit
xu15 VDD VSS MID L15 CKR CKRB OUT OUTB dalsine_divider_unit

* the units sit in one isolated p-well tied to mid, so their threshold carries no body effect and mid
* stays high enough for the selected cell's mid switch to saturate
* the well's junction to the deep n-well at vdd loads mid: about 120 um2 and 45 um of edge, 50 to 57 ff
* from the kit's junction values over the corners; given as a capacitor because the kit's diode model
* for it stopped the transient at fast_hot (time step too small)
cwell MID VDD 55f

.ends dalsine_divider

.subckt dalsine_divider_unit VDD VSS MID L CKR CKRB OUT OUTB

* select and its complement, both settled before the latch opens
xi1 LB L VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58} ; minimum
xi2 LB L VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={0.84*0.29} as={0.84*0.29} pd={2*0.84+0.58} ps={2*0.84+0.58} ; 2x

* retiming latch written on both sides, so fs and fq move together and go and gb are one stage from them
xw1 L CKR fS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58} ; minimum pass gate
xw2 L CKRB fS VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={0.84*0.29} as={0.84*0.29} pd={2*0.84+0.58} ps={2*0.84+0.58} ; 2x, passes a full high at ss
xw3 LB CKR fQ VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58} ; as w1
xw4 LB CKRB fQ VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={0.84*0.29} as={0.84*0.29} pd={2*0.84+0.58} ps={2*0.84+0.58} ; as w2
xq1 fQ fS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58} ; weak, so the write moves fq with fs and does not wait for it
xq2 fQ fS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58} ; as q1
xk1 fS fQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58} ; weak keeper, loses to the pass gate at ss and 0 c
xk2 fS fQ VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58} ; weak keeper

* low-crossing drivers, equal on both sides: early strong pull-up, late weak pull-down
xdop GO fQ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad={1.5*0.29} as={1.5*0.29} pd={2*1.5+0.58} ps={2*1.5+0.58} ; low threshold: turns on early in fq's fall and off late in its rise
xdon GO fQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58} ; long, for a late turn-off
xdbp GB fS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad={1.5*0.29} as={1.5*0.29} pd={2*1.5+0.58} ps={2*1.5+0.58} ; as dop
xdbn GB fS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58} ; as don

* unit switches, 24 ua at the largest step; at l = 0.3 the split follows out - outb, about 0.15 sub-step
* of integral error at slow_cold, which the sub-step row leaves room for
xso OUT GO MID MID sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.3 ad={1.4*0.29} as={1.4*0.29} pd={2*1.4+0.58} ps={2*1.4+0.58} ; low vt and the body at mid keep mid high; narrow, for little gate charge and capacitance on mid
xsb OUTB GB MID MID sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.3 ad={1.4*0.29} as={1.4*0.29} pd={2*1.4+0.58} ps={2*1.4+0.58} ; as so

.ends dalsine_divider_unit
