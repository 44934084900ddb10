.subckt dalsine_steer VDD VSS X A M CALSEL CKR CKRB OUT MID OUTB CAL wsw=4 wmid=2 wcal=2 wdp=1 wdn=0.42

* retiming flip-flops, capture on the falling edge of ckr
* master open while ckr is high, slave while it is low; keepers are weak so the inputs overwrite them
xam1 A CKR aM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58}
xam2 A CKRB aM VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={0.84*0.29} as={0.84*0.29} pd={2*0.84+0.58} ps={2*0.84+0.58}
xam3 aMB aM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58}
xam4 aMB aM VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={0.84*0.29} as={0.84*0.29} pd={2*0.84+0.58} ps={2*0.84+0.58}
xam5 aM aMB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58} ; weak keeper, loses to the write path at ss and 0 c
xam6 aM aMB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58}
xas1 aMB CKRB aS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58}
xas2 aMB CKR aS VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={0.84*0.29} as={0.84*0.29} pd={2*0.84+0.58} ps={2*0.84+0.58}
xas3 aQ aS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58}
xas4 aQ aS VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={0.84*0.29} as={0.84*0.29} pd={2*0.84+0.58} ps={2*0.84+0.58}
xas5 aS aQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58}
xas6 aS aQ VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58}

xmm1 M CKR mM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58}
xmm2 M CKRB mM VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={0.84*0.29} as={0.84*0.29} pd={2*0.84+0.58} ps={2*0.84+0.58}
xmm3 mMB mM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58}
xmm4 mMB mM VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={0.84*0.29} as={0.84*0.29} pd={2*0.84+0.58} ps={2*0.84+0.58}
xmm5 mM mMB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58}
xmm6 mM mMB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58}
xms1 mMB CKRB mS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58}
xms2 mMB CKR mS VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={0.84*0.29} as={0.84*0.29} pd={2*0.84+0.58} ps={2*0.84+0.58}
xms3 mQ mS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58}
xms4 mQ mS VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={0.84*0.29} as={0.84*0.29} pd={2*0.84+0.58} ps={2*0.84+0.58}
xms5 mS mQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58}
xms6 mS mQ VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58}

* cal select, static during a run
xcbp CB CALSEL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58}
xcbn CB CALSEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58}

* outb gate logic: high when the cell is neither below k, nor k, nor on cal
xg1 NB aS VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={0.84*0.29} as={0.84*0.29} pd={2*0.84+0.58} ps={2*0.84+0.58}
xg2 NB mS VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={0.84*0.29} as={0.84*0.29} pd={2*0.84+0.58} ps={2*0.84+0.58}
xg3 NB CB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={0.84*0.29} as={0.84*0.29} pd={2*0.84+0.58} ps={2*0.84+0.58}
xg4 NB aS G1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad={1.26*0.29} as={1.26*0.29} pd={2*1.26+0.58} ps={2*1.26+0.58}
xg5 G1 mS G2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad={1.26*0.29} as={1.26*0.29} pd={2*1.26+0.58} ps={2*1.26+0.58}
xg6 G2 CB VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad={1.26*0.29} as={1.26*0.29} pd={2*1.26+0.58} ps={2*1.26+0.58}

* low-crossing drivers: strong pull-up, weak pull-down, so a pair crosses high and the cell never opens
xdop GOUT aS VDD VDD sky130_fd_pr__pfet_01v8 w={wdp} l=0.15 ad={wdp*0.29} as={wdp*0.29} pd={2*wdp+0.58} ps={2*wdp+0.58}
xdon GOUT aS VSS VSS sky130_fd_pr__nfet_01v8 w={wdn} l=0.15 ad={wdn*0.29} as={wdn*0.29} pd={2*wdn+0.58} ps={2*wdn+0.58}
xdmp GMID mS VDD VDD sky130_fd_pr__pfet_01v8 w={wdp} l=0.15 ad={wdp*0.29} as={wdp*0.29} pd={2*wdp+0.58} ps={2*wdp+0.58}
xdmn GMID mS VSS VSS sky130_fd_pr__nfet_01v8 w={wdn} l=0.15 ad={wdn*0.29} as={wdn*0.29} pd={2*wdn+0.58} ps={2*wdn+0.58}
xdbp GOUTB NB VDD VDD sky130_fd_pr__pfet_01v8 w={wdp} l=0.15 ad={wdp*0.29} as={wdp*0.29} pd={2*wdp+0.58} ps={2*wdp+0.58}
xdbn GOUTB NB VSS VSS sky130_fd_pr__nfet_01v8 w={wdn} l=0.15 ad={wdn*0.29} as={wdn*0.29} pd={2*wdn+0.58} ps={2*wdn+0.58}
xdcp GCAL CB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={0.84*0.29} as={0.84*0.29} pd={2*0.84+0.58} ps={2*0.84+0.58}
xdcn GCAL CB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*0.42+0.58} ps={2*0.42+0.58}

* switches; gates at vdd when on, so x sits near vdd - 0.85 v
xso OUT GOUT X VSS sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={wsw*0.29} as={wsw*0.29} pd={2*wsw+0.58} ps={2*wsw+0.58}
xsb OUTB GOUTB X VSS sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={wsw*0.29} as={wsw*0.29} pd={2*wsw+0.58} ps={2*wsw+0.58}
xsm MID GMID X VSS sky130_fd_pr__nfet_01v8 w={wmid} l=0.15 ad={wmid*0.29} as={wmid*0.29} pd={2*wmid+0.58} ps={2*wmid+0.58}
xsc CAL GCAL X VSS sky130_fd_pr__nfet_01v8 w={wcal} l=0.15 ad={wcal*0.29} as={wcal*0.29} pd={2*wcal+0.58} ps={2*wcal+0.58}

.ends dalsine_steer
