.subckt dalsine_core VDD VSS OUT OUTB IREF CLK CLK_CAL CKD CKC CMP
+ A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15
+ M0 M1 M2 M3 M4 M5 M6 M7 M8 M9 M10 M11 M12 M13 M14 M15
+ L0 L1 L2 L3 L4 L5 L6 L7 L8 L9 L10 L11 L12 L13 L14 L15
+ CALSEL0 CALSEL1 CALSEL2 CALSEL3 CALSEL4 CALSEL5 CALSEL6 CALSEL7 CALSEL8 CALSEL9 CALSEL10 CALSEL11 CALSEL12 CALSEL13 CALSEL14 CALSEL15
+ REPSEL0 REPSEL1 REPSEL2 REPSEL3 REPSEL4 REPSEL5 REPSEL6 REPSEL7
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27 TRIM28 TRIM29 TRIM30 TRIM31 TRIM32 TRIM33 TRIM34 TRIM35 TRIM36 TRIM37 TRIM38 TRIM39 TRIM40 TRIM41 TRIM42 TRIM43 TRIM44 TRIM45 TRIM46 TRIM47 TRIM48 TRIM49 TRIM50 TRIM51 TRIM52 TRIM53 TRIM54 TRIM55 TRIM56 TRIM57 TRIM58 TRIM59 TRIM60 TRIM61 TRIM62 TRIM63
+ FSI7 FSI6 FSI5 FSI4 FSI3 FSI2 FSI1 FSI0 PRE STB CALEN

xclock VDD VSS CLK CLK_CAL CKD CKC CKR CKRB dalsine_clock
xdecap VDD VSS dalsine_decap
xpath VDD VSS OUT OUTB IREF CKR CKRB CKC CMP
+ A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15
+ M0 M1 M2 M3 M4 M5 M6 M7 M8 M9 M10 M11 M12 M13 M14 M15
+ L0 L1 L2 L3 L4 L5 L6 L7 L8 L9 L10 L11 L12 L13 L14 L15
+ CALSEL0 CALSEL1 CALSEL2 CALSEL3 CALSEL4 CALSEL5 CALSEL6 CALSEL7 CALSEL8 CALSEL9 CALSEL10 CALSEL11 CALSEL12 CALSEL13 CALSEL14 CALSEL15
+ REPSEL0 REPSEL1 REPSEL2 REPSEL3 REPSEL4 REPSEL5 REPSEL6 REPSEL7
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27 TRIM28 TRIM29 TRIM30 TRIM31 TRIM32 TRIM33 TRIM34 TRIM35 TRIM36 TRIM37 TRIM38 TRIM39 TRIM40 TRIM41 TRIM42 TRIM43 TRIM44 TRIM45 TRIM46 TRIM47 TRIM48 TRIM49 TRIM50 TRIM51 TRIM52 TRIM53 TRIM54 TRIM55 TRIM56 TRIM57 TRIM58 TRIM59 TRIM60 TRIM61 TRIM62 TRIM63
+ FSI7 FSI6 FSI5 FSI4 FSI3 FSI2 FSI1 FSI0 PRE STB CALEN dalsine_datapath

.ends dalsine_core

.subckt dalsine_datapath VDD VSS OUT OUTB IREF CKR CKRB CKC CMP
+ A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15
+ M0 M1 M2 M3 M4 M5 M6 M7 M8 M9 M10 M11 M12 M13 M14 M15
+ L0 L1 L2 L3 L4 L5 L6 L7 L8 L9 L10 L11 L12 L13 L14 L15
+ CALSEL0 CALSEL1 CALSEL2 CALSEL3 CALSEL4 CALSEL5 CALSEL6 CALSEL7 CALSEL8 CALSEL9 CALSEL10 CALSEL11 CALSEL12 CALSEL13 CALSEL14 CALSEL15
+ REPSEL0 REPSEL1 REPSEL2 REPSEL3 REPSEL4 REPSEL5 REPSEL6 REPSEL7
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27 TRIM28 TRIM29 TRIM30 TRIM31 TRIM32 TRIM33 TRIM34 TRIM35 TRIM36 TRIM37 TRIM38 TRIM39 TRIM40 TRIM41 TRIM42 TRIM43 TRIM44 TRIM45 TRIM46 TRIM47 TRIM48 TRIM49 TRIM50 TRIM51 TRIM52 TRIM53 TRIM54 TRIM55 TRIM56 TRIM57 TRIM58 TRIM59 TRIM60 TRIM61 TRIM62 TRIM63
+ FSI7 FSI6 FSI5 FSI4 FSI3 FSI2 FSI1 FSI0 PRE STB CALEN

xbias VDD VSS IREF FSI7 FSI6 FSI5 FSI4 FSI3 FSI2 FSI1 FSI0 VBN VBC VPRE dalsine_bias
xarray VDD VSS VBN VBC TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27 TRIM28 TRIM29 TRIM30 TRIM31 TRIM32 TRIM33 TRIM34 TRIM35 TRIM36 TRIM37 TRIM38 TRIM39 TRIM40 TRIM41 TRIM42 TRIM43 TRIM44 TRIM45 TRIM46 TRIM47 TRIM48 TRIM49 TRIM50 TRIM51 TRIM52 TRIM53 TRIM54 TRIM55 TRIM56 TRIM57 TRIM58 TRIM59 TRIM60 TRIM61 TRIM62 TRIM63 X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 X13 X14 X15 dalsine_array

xsteering VDD VSS
+ X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 X13 X14 X15
+ A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15
+ M0 M1 M2 M3 M4 M5 M6 M7 M8 M9 M10 M11 M12 M13 M14 M15
+ CALSEL0 CALSEL1 CALSEL2 CALSEL3 CALSEL4 CALSEL5 CALSEL6 CALSEL7 CALSEL8 CALSEL9 CALSEL10 CALSEL11 CALSEL12 CALSEL13 CALSEL14 CALSEL15
+ CKR CKRB OUT MID OUTB CAL dalsine_steering

xdivider VDD VSS MID L0 L1 L2 L3 L4 L5 L6 L7 L8 L9 L10 L11 L12 L13 L14 L15 CKR CKRB OUT OUTB dalsine_divider
xreplica VDD VSS VBN VBC VPRE CALEN REPSEL0 REPSEL1 REPSEL2 REPSEL3 REPSEL4 REPSEL5 REPSEL6 REPSEL7 CAL dalsine_replica
xcomparator VDD VSS CAL VPRE CKC PRE STB CALEN REPSEL1 REPSEL2 REPSEL3 REPSEL4 REPSEL5 REPSEL6 REPSEL7 CMP dalsine_comparator

* wire estimates
cwo OUT VSS 150f
cwb OUTB VSS 150f
cwm MID VSS 30f
cwc CAL VSS 40f

.ends dalsine_datapath

.subckt dalsine_steering VDD VSS
+ X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 X13 X14 X15
+ A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15
+ M0 M1 M2 M3 M4 M5 M6 M7 M8 M9 M10 M11 M12 M13 M14 M15
+ CALSEL0 CALSEL1 CALSEL2 CALSEL3 CALSEL4 CALSEL5 CALSEL6 CALSEL7 CALSEL8 CALSEL9 CALSEL10 CALSEL11 CALSEL12 CALSEL13 CALSEL14 CALSEL15
+ CKR CKRB OUT MID OUTB CAL

* steering: switches at 45 ua/um to out and outb, so x sits low enough for the mid switch to saturate,
* and at 25 ua/um in cells 0, 1, 14 and 15, whose cascodes need x higher at ss, 1.62 v, 85 c; mid
* switches 1.6 times as wide, so x moves by 40 mv or less whether its drain is at mid or at an output;
* drivers as for 10 ua/um, since fast gates left the least transient a sample; cal switches at 50 ua/um
* keep the cal bus under 200 ff
xsteer0 VDD VSS X0 A0 M0 CALSEL0 CKR CKRB OUT MID OUTB CAL dalsine_steer wsw=1.54 wmid=2.46 wcal=1.0 wdp=0.84 wdn=0.42
xsteer1 VDD VSS X1 A1 M1 CALSEL1 CKR CKRB OUT MID OUTB CAL dalsine_steer wsw=4.55 wmid=7.28 wcal=2.28 wdp=1.42 wdn=0.42
xsteer2 VDD VSS X2 A2 M2 CALSEL2 CKR CKRB OUT MID OUTB CAL dalsine_steer wsw=4.11 wmid=6.57 wcal=3.7 wdp=2.31 wdn=0.58
xsteer3 VDD VSS X3 A3 M3 CALSEL3 CKR CKRB OUT MID OUTB CAL dalsine_steer wsw=5.53 wmid=8.84 wcal=4.97 wdp=3.11 wdn=0.78
xsteer4 VDD VSS X4 A4 M4 CALSEL4 CKR CKRB OUT MID OUTB CAL dalsine_steer wsw=6.74 wmid=10.78 wcal=6.06 wdp=3.79 wdn=0.95
xsteer5 VDD VSS X5 A5 M5 CALSEL5 CKR CKRB OUT MID OUTB CAL dalsine_steer wsw=7.68 wmid=12.3 wcal=6.92 wdp=4.32 wdn=1.08
xsteer6 VDD VSS X6 A6 M6 CALSEL6 CKR CKRB OUT MID OUTB CAL dalsine_steer wsw=8.34 wmid=13.34 wcal=7.5 wdp=4.69 wdn=1.17
xsteer7 VDD VSS X7 A7 M7 CALSEL7 CKR CKRB OUT MID OUTB CAL dalsine_steer wsw=8.67 wmid=13.87 wcal=7.8 wdp=4.88 wdn=1.22
xsteer8 VDD VSS X8 A8 M8 CALSEL8 CKR CKRB OUT MID OUTB CAL dalsine_steer wsw=8.67 wmid=13.87 wcal=7.8 wdp=4.88 wdn=1.22
xsteer9 VDD VSS X9 A9 M9 CALSEL9 CKR CKRB OUT MID OUTB CAL dalsine_steer wsw=8.34 wmid=13.34 wcal=7.5 wdp=4.69 wdn=1.17
xsteer10 VDD VSS X10 A10 M10 CALSEL10 CKR CKRB OUT MID OUTB CAL dalsine_steer wsw=7.68 wmid=12.3 wcal=6.92 wdp=4.32 wdn=1.08
xsteer11 VDD VSS X11 A11 M11 CALSEL11 CKR CKRB OUT MID OUTB CAL dalsine_steer wsw=6.74 wmid=10.78 wcal=6.06 wdp=3.79 wdn=0.95
xsteer12 VDD VSS X12 A12 M12 CALSEL12 CKR CKRB OUT MID OUTB CAL dalsine_steer wsw=5.53 wmid=8.84 wcal=4.97 wdp=3.11 wdn=0.78
xsteer13 VDD VSS X13 A13 M13 CALSEL13 CKR CKRB OUT MID OUTB CAL dalsine_steer wsw=4.11 wmid=6.57 wcal=3.7 wdp=2.31 wdn=0.58
xsteer14 VDD VSS X14 A14 M14 CALSEL14 CKR CKRB OUT MID OUTB CAL dalsine_steer wsw=4.55 wmid=7.28 wcal=2.28 wdp=1.42 wdn=0.42
xsteer15 VDD VSS X15 A15 M15 CALSEL15 CKR CKRB OUT MID OUTB CAL dalsine_steer wsw=1.54 wmid=2.46 wcal=1.0 wdp=0.84 wdn=0.42

.ends dalsine_steering
