.subckt dalsine_steer VDD VSS X A M CALSEL CKR CKRB OUT MID OUTB CAL wsw=4 wmid=4 wcal=2 wdp=1 wdn=0.42

* outb select, decoded ahead of the latches so that all three switch gates are two stages from them
xbn1 B A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58} ; minimum nor2
xbn2 B M VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58} ; minimum nor2
xbp1 B A BP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad={4*0.29} as={4*0.29} pd={2*4+0.58} ps={2*4+0.58} ; series pair must overwrite the latch keeper at ss and 0 c
xbp2 BP M VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad={4*0.29} as={4*0.29} pd={2*4+0.58} ps={2*4+0.58} ; as bp1

* retiming latches, open while the ckr pulse is high just after the falling edge of clk
* keepers are weak so the inputs overwrite them; a stopped clock leaves every latch closed
xaw1 A CKR aS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58} ; minimum pass gate
xaw2 A CKRB aS VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={0.84*0.29} as={0.84*0.29} pd={2*0.84+0.58} ps={2*0.84+0.58} ; 2x, passes a full high at ss
xaq1 aQ aS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad={0.84*0.29} as={0.84*0.29} pd={2*0.84+0.58} ps={2*0.84+0.58} ; low threshold: a latch written high passes on early, one written low late
xaq2 aQ aS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58} ; so the switch turning on leads the one turning off
xak1 aS aQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58} ; weak keeper, loses to the pass gate at ss and 0 c
xak2 aS aQ VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58} ; weak keeper

xmw1 M CKR mS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58} ; as aw1
xmw2 M CKRB mS VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={0.84*0.29} as={0.84*0.29} pd={2*0.84+0.58} ps={2*0.84+0.58} ; as aw2
xmq1 mQ mS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad={0.84*0.29} as={0.84*0.29} pd={2*0.84+0.58} ps={2*0.84+0.58} ; as aq1
xmq2 mQ mS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58} ; as aq2
xmk1 mS mQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58} ; as ak1
xmk2 mS mQ VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58} ; as ak2

xbw1 B CKR bS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad={0.84*0.29} as={0.84*0.29} pd={2*0.84+0.58} ps={2*0.84+0.58} ; 2x aw1 for the 2x inverter on bs, so b is written with a and m
xbw2 B CKRB bS VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad={1.68*0.29} as={1.68*0.29} pd={2*1.68+0.58} ps={2*1.68+0.58} ; 2x aw2, as bw1
xbq1 bQ bS VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad={1.68*0.29} as={1.68*0.29} pd={2*1.68+0.58} ps={2*1.68+0.58} ; 2x aq1, since the nor2 driver is twice the load of an inverter
xbq2 bQ bS VDD VDD sky130_fd_pr__pfet_01v8 w=0.68 l=0.15 ad={0.68*0.29} as={0.68*0.29} pd={2*0.68+0.58} ps={2*0.68+0.58} ; under 2x aq2 so goutb falls with gout and gmid (at 0.84 it fell 80 ps early at slow_cold)
xbk1 bS bQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58} ; as ak1
xbk2 bS bQ VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58} ; as ak2

* low-crossing drivers: strong pull-up, weak pull-down, so a pair crosses high and the cell never opens
xdop GOUT aQ VDD VDD sky130_fd_pr__pfet_01v8 w={wdp} l=0.15 ad={wdp*0.29} as={wdp*0.29} pd={2*wdp+0.58} ps={2*wdp+0.58} ; sized in the core for a fast edge into the switch gate
xdon GOUT aQ VSS VSS sky130_fd_pr__nfet_01v8 w={wdn} l=0.15 ad={wdn*0.29} as={wdn*0.29} pd={2*wdn+0.58} ps={2*wdn+0.58} ; a quarter of the pull-up, slow fall
xdmp GMID mQ VDD VDD sky130_fd_pr__pfet_01v8 w={wdp*wmid/wsw} l=0.15 ad={wdp*wmid/wsw*0.29} as={wdp*wmid/wsw*0.29} pd={2*wdp*wmid/wsw+0.58} ps={2*wdp*wmid/wsw+0.58} ; scaled with the mid switch for the same edge
xdmn GMID mQ VSS VSS sky130_fd_pr__nfet_01v8 w={wdn*wmid/wsw} l=0.15 ad={wdn*wmid/wsw*0.29} as={wdn*wmid/wsw*0.29} pd={2*wdn*wmid/wsw+0.58} ps={2*wdn*wmid/wsw+0.58} ; as dmp
xdbp GOUTB bQ DP VDD sky130_fd_pr__pfet_01v8 w={2*wdp} l=0.15 ad={2*wdp*0.29} as={2*wdp*0.29} pd={4*wdp+0.58} ps={4*wdp+0.58} ; nor2 with calsel, series pair at twice the width
xdbc DP CALSEL VDD VDD sky130_fd_pr__pfet_01v8 w={2*wdp} l=0.15 ad={2*wdp*0.29} as={2*wdp*0.29} pd={4*wdp+0.58} ps={4*wdp+0.58} ; as dbp
xdbn GOUTB bQ VSS VSS sky130_fd_pr__nfet_01v8 w={wdn} l=0.15 ad={wdn*0.29} as={wdn*0.29} pd={2*wdn+0.58} ps={2*wdn+0.58} ; as don, so the three switches turn off together
xdbd GOUTB CALSEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58} ; minimum, static

* switches; gates at vdd when on, so x sits one vgs below vdd whichever switch carries the cell
xso OUT GOUT X VSS sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={wsw*0.29} as={wsw*0.29} pd={2*wsw+0.58} ps={2*wsw+0.58} ; narrow, at the core's current density, so x sits low enough for the mid switch to saturate
xsb OUTB GOUTB X VSS sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={wsw*0.29} as={wsw*0.29} pd={2*wsw+0.58} ps={2*wsw+0.58} ; as xso
xsm MID GMID X VSS sky130_fd_pr__nfet_01v8 w={wmid} l=0.15 nf=2 ad={wmid/2*0.29} as={wmid*0.29} pd={wmid+0.58} ps={2*wmid+1.16} ; as xso; two fingers share one drain to halve its load on mid
xsc CAL CALSEL X VSS sky130_fd_pr__nfet_01v8 w={wcal} l=0.15 ad={wcal*0.29} as={wcal*0.29} pd={2*wcal+0.58} ps={2*wcal+0.58} ; 50 ua/um, holds the cal bus under 200 ff; static, driven by the logic

.ends dalsine_steer
