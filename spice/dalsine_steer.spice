.subckt dalsine_steer VDD VSS X A M CALSEL CKR CKRB OUT MID OUTB CAL wsw=4 wmid=2 wcal=2 wdp=1 wdn=0.42

* retiming flip-flops, capture on the falling edge of ckr
* master open while ckr is high, slave while it is low; keepers are weak so the inputs overwrite them
xam1 A CKR aM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58} ; minimum pass gate
xam2 A CKRB aM VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={0.84*0.29} as={0.84*0.29} pd={2*0.84+0.58} ps={2*0.84+0.58} ; 2x, passes a full high at ss
xam3 aMB aM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58} ; minimum inverter
xam4 aMB aM VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={0.84*0.29} as={0.84*0.29} pd={2*0.84+0.58} ps={2*0.84+0.58} ; 2x for equal edges, drives the slave
xam5 aM aMB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58} ; weak keeper, loses to the write path at ss and 0 c
xam6 aM aMB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58} ; weak keeper
xas1 aMB CKRB aS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58} ; minimum pass gate
xas2 aMB CKR aS VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={0.84*0.29} as={0.84*0.29} pd={2*0.84+0.58} ps={2*0.84+0.58} ; 2x, passes a full high at ss
xas3 aQ aS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58} ; minimum inverter
xas4 aQ aS VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={0.84*0.29} as={0.84*0.29} pd={2*0.84+0.58} ps={2*0.84+0.58} ; 2x for equal edges
xas5 aS aQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58} ; weak keeper
xas6 aS aQ VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58} ; weak keeper

xmm1 M CKR mM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58} ; minimum pass gate
xmm2 M CKRB mM VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={0.84*0.29} as={0.84*0.29} pd={2*0.84+0.58} ps={2*0.84+0.58} ; 2x, passes a full high at ss
xmm3 mMB mM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58} ; minimum inverter
xmm4 mMB mM VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={0.84*0.29} as={0.84*0.29} pd={2*0.84+0.58} ps={2*0.84+0.58} ; 2x for equal edges, drives the slave
xmm5 mM mMB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58} ; weak keeper, loses to the write path at ss and 0 c
xmm6 mM mMB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58} ; weak keeper
xms1 mMB CKRB mS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58} ; minimum pass gate
xms2 mMB CKR mS VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={0.84*0.29} as={0.84*0.29} pd={2*0.84+0.58} ps={2*0.84+0.58} ; 2x, passes a full high at ss
xms3 mQ mS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58} ; minimum inverter
xms4 mQ mS VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={0.84*0.29} as={0.84*0.29} pd={2*0.84+0.58} ps={2*0.84+0.58} ; 2x for equal edges
xms5 mS mQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58} ; weak keeper
xms6 mS mQ VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58} ; weak keeper

* cal select, static during a run
xcbp CB CALSEL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58} ; minimum, static
xcbn CB CALSEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58} ; minimum, static

* outb gate logic: high when the cell is neither below k, nor k, nor on cal
xg1 NB aS VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={0.84*0.29} as={0.84*0.29} pd={2*0.84+0.58} ps={2*0.84+0.58} ; 2x minimum, single device pulls nb up
xg2 NB mS VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={0.84*0.29} as={0.84*0.29} pd={2*0.84+0.58} ps={2*0.84+0.58} ; as g1
xg3 NB CB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={0.84*0.29} as={0.84*0.29} pd={2*0.84+0.58} ps={2*0.84+0.58} ; as g1
xg4 NB aS G1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad={1.26*0.29} as={1.26*0.29} pd={2*1.26+0.58} ps={2*1.26+0.58} ; 3x, stack of three
xg5 G1 mS G2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad={1.26*0.29} as={1.26*0.29} pd={2*1.26+0.58} ps={2*1.26+0.58} ; 3x, stack of three
xg6 G2 CB VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad={1.26*0.29} as={1.26*0.29} pd={2*1.26+0.58} ps={2*1.26+0.58} ; 3x, stack of three

* low-crossing drivers: strong pull-up, weak pull-down, so a pair crosses high and the cell never opens
xdop GOUT aS VDD VDD sky130_fd_pr__pfet_01v8 w={wdp} l=0.15 ad={wdp*0.29} as={wdp*0.29} pd={2*wdp+0.58} ps={2*wdp+0.58} ; wsw/8, about 60 ps rise into the switch gate
xdon GOUT aS VSS VSS sky130_fd_pr__nfet_01v8 w={wdn} l=0.15 ad={wdn*0.29} as={wdn*0.29} pd={2*wdn+0.58} ps={2*wdn+0.58} ; a quarter of the pull-up, slow fall
xdmp GMID mS VDD VDD sky130_fd_pr__pfet_01v8 w={wdp} l=0.15 ad={wdp*0.29} as={wdp*0.29} pd={2*wdp+0.58} ps={2*wdp+0.58} ; as xdop
xdmn GMID mS VSS VSS sky130_fd_pr__nfet_01v8 w={wdn} l=0.15 ad={wdn*0.29} as={wdn*0.29} pd={2*wdn+0.58} ps={2*wdn+0.58} ; as xdon
xdbp GOUTB NB VDD VDD sky130_fd_pr__pfet_01v8 w={wdp} l=0.15 ad={wdp*0.29} as={wdp*0.29} pd={2*wdp+0.58} ps={2*wdp+0.58} ; as xdop
xdbn GOUTB NB VSS VSS sky130_fd_pr__nfet_01v8 w={wdn} l=0.15 ad={wdn*0.29} as={wdn*0.29} pd={2*wdn+0.58} ps={2*wdn+0.58} ; as xdon
xdcp GCAL CB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={0.84*0.29} as={0.84*0.29} pd={2*0.84+0.58} ps={2*0.84+0.58} ; static gate, speed irrelevant
xdcn GCAL CB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58} ; minimum

* switches; gates at vdd when on, so x sits near vdd - 0.85 v
xso OUT GOUT X VSS sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={wsw*0.29} as={wsw*0.29} pd={2*wsw+0.58} ps={2*wsw+0.58} ; 10 ua/um, saturated with the gate at vdd
xsb OUTB GOUTB X VSS sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={wsw*0.29} as={wsw*0.29} pd={2*wsw+0.58} ps={2*wsw+0.58} ; as xso
xsm MID GMID X VSS sky130_fd_pr__nfet_01v8 w={wmid} l=0.15 ad={wmid*0.29} as={wmid*0.29} pd={2*wmid+0.58} ps={2*wmid+0.58} ; half of xso, holds mid capacitance down
xsc CAL GCAL X VSS sky130_fd_pr__nfet_01v8 w={wcal} l=0.15 ad={wcal*0.29} as={wcal*0.29} pd={2*wcal+0.58} ps={2*wcal+0.58} ; 50 ua/um, holds the cal bus under 200 ff

.ends dalsine_steer
