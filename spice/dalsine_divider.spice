.subckt dalsine_divider VDD VSS MID L0 L1 L2 L3 L4 L5 L6 L7 L8 L9 L10 L11 L12 L13 L14 L15 CKR CKRB OUT OUTB

* 16 equal common-gate units; w*l held small because each on unit's cgs loads mid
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

* retiming flip-flop, as in the steering cell
xfm1 L CKR fM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58} ; minimum pass gate
xfm2 L CKRB fM VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={0.84*0.29} as={0.84*0.29} pd={2*0.84+0.58} ps={2*0.84+0.58} ; 2x, passes a full high at ss
xfm3 fMB fM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58} ; minimum inverter
xfm4 fMB fM VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={0.84*0.29} as={0.84*0.29} pd={2*0.84+0.58} ps={2*0.84+0.58} ; 2x for equal edges, drives the slave
xfm5 fM fMB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58} ; weak keeper, loses to the write path at ss and 0 c
xfm6 fM fMB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58} ; weak keeper
xfs1 fMB CKRB fS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58} ; minimum pass gate
xfs2 fMB CKR fS VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={0.84*0.29} as={0.84*0.29} pd={2*0.84+0.58} ps={2*0.84+0.58} ; 2x, passes a full high at ss
xfs3 fQ fS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58} ; minimum inverter
xfs4 fQ fS VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={0.84*0.29} as={0.84*0.29} pd={2*0.84+0.58} ps={2*0.84+0.58} ; 2x for equal edges
xfs5 fS fQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58} ; weak keeper
xfs6 fS fQ VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58} ; weak keeper

* low-crossing drivers
xdop GO fS VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={0.84*0.29} as={0.84*0.29} pd={2*0.84+0.58} ps={2*0.84+0.58} ; strong pull-up, fast turn-on
xdon GO fS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58} ; half the pull-up, slow turn-off
xdbp GB fQ VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={0.84*0.29} as={0.84*0.29} pd={2*0.84+0.58} ps={2*0.84+0.58} ; strong pull-up, fast turn-on
xdbn GB fQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58} ; half the pull-up, slow turn-off

* unit switches, 24 ua at the largest step
xso OUT GO MID VSS sky130_fd_pr__nfet_01v8 w=3.4 l=0.5 ad={3.4*0.29} as={3.4*0.29} pd={2*3.4+0.58} ps={2*3.4+0.58} ; l for matching and output resistance, w*l for mid capacitance
xsb OUTB GB MID VSS sky130_fd_pr__nfet_01v8 w=3.4 l=0.5 ad={3.4*0.29} as={3.4*0.29} pd={2*3.4+0.58} ps={2*3.4+0.58} ; as so

.ends dalsine_divider_unit
