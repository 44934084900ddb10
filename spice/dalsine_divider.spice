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

.ends dalsine_divider

.subckt dalsine_divider_unit VDD VSS MID L CKR CKRB OUT OUTB

* retiming latch, as in the steering cell
xw1 L CKR fS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58} ; minimum pass gate
xw2 L CKRB fS VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={0.84*0.29} as={0.84*0.29} pd={2*0.84+0.58} ps={2*0.84+0.58} ; 2x, passes a full high at ss
xq1 fQ fS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad={0.84*0.29} as={0.84*0.29} pd={2*0.84+0.58} ps={2*0.84+0.58} ; low threshold, as in the steering cell
xq2 fQ fS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58} ; as q1
xk1 fS fQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58} ; weak keeper, loses to the pass gate at ss and 0 c
xk2 fS fQ VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58} ; weak keeper

* low-crossing drivers
xdop GO fQ VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={0.84*0.29} as={0.84*0.29} pd={2*0.84+0.58} ps={2*0.84+0.58} ; strong pull-up, fast turn-on
xdon GO fQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58} ; half the pull-up, slow turn-off
xdbp GB fS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58} ; half of dop, since gb moves a stage ahead of go
xdbn GB fS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58} ; half the pull-up, slow turn-off

* unit switches, 24 ua at the largest step
xso OUT GO MID VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*2+0.58} ps={2*2+0.58} ; low vt lifts mid to about 0.94 v for the mid switch; l = 0.5 keeps the split from following out - outb
xsb OUTB GB MID VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad={2*0.29} as={2*0.29} pd={2*2+0.58} ps={2*2+0.58} ; as so

.ends dalsine_divider_unit
