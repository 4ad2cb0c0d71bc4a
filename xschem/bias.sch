v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Constant-gm core} 140 -520 0 0 0.4 0.4 {}
T {Start-up} 580 -520 0 0 0.4 0.4 {}
T {Power-down} 980 -520 0 0 0.4 0.4 {}
T {Outputs} 1380 -520 0 0 0.4 0.4 {}
T {K = 4 against M1} 240 -170 0 0 0.2 0.2 {}
T {110 um at 1 um wide, about 37 kohm,
sets 3 uA per branch at typical} 240 -60 0 0 0.2 0.2 {}
T {L = 2 um for output resistance
against the 3.0 to 3.6 V supply} 440 -460 0 0 0.2 0.2 {}
T {weak pull-up, under 0.1 uA
once the core runs} 840 -460 0 0 0.2 0.2 {}
T {3 uA sinks, copies of M1} 1440 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -400 0 0 {name=M3 W=8 L=2 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 180 -400 0 0 {name=l2 lab=PB}
C {lab_pin.sym} 220 -370 0 1 {name=l3 lab=PB}
C {lab_pin.sym} 220 -400 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -400 0 0 {name=M4 W=8 L=2 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 380 -400 0 0 {name=l6 lab=PB}
C {lab_pin.sym} 420 -370 0 1 {name=l7 lab=NB}
C {lab_pin.sym} 420 -400 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -200 0 0 {name=M1 W=4 L=2 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l9 lab=NB}
C {lab_pin.sym} 380 -200 0 0 {name=l10 lab=NB}
C {lab_pin.sym} 420 -170 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 420 -200 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -200 0 0 {name=M2 W=16 L=2 nf=4 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l13 lab=PB}
C {lab_pin.sym} 180 -200 0 0 {name=l14 lab=NB}
C {lab_pin.sym} 220 -170 0 1 {name=l15 lab=RS}
C {lab_pin.sym} 220 -200 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 -60 0 0 {name=R1 W=1 L=110 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -90 0 0 {name=l17 lab=RS}
C {lab_pin.sym} 200 -30 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 180 -60 0 0 {name=l19 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -300 0 0 {name=M5 W=1 L=1 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l20 lab=PB}
C {lab_pin.sym} 580 -300 0 0 {name=l21 lab=STARTUP}
C {lab_pin.sym} 620 -270 0 1 {name=l22 lab=NB}
C {lab_pin.sym} 620 -300 0 1 {name=l23 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -400 0 0 {name=M6 W=0.5 L=20 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -430 0 1 {name=l24 lab=VDD}
C {lab_pin.sym} 780 -400 0 0 {name=l25 lab=ENVB}
C {lab_pin.sym} 820 -370 0 1 {name=l26 lab=STARTUP}
C {lab_pin.sym} 820 -400 0 1 {name=l27 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -200 0 0 {name=M7 W=2 L=1 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l28 lab=STARTUP}
C {lab_pin.sym} 780 -200 0 0 {name=l29 lab=NB}
C {lab_pin.sym} 820 -170 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 820 -200 0 1 {name=l31 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -200 0 0 {name=M8 W=1 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l32 lab=STARTUP}
C {lab_pin.sym} 980 -200 0 0 {name=l33 lab=ENVB}
C {lab_pin.sym} 1020 -170 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 1020 -200 0 1 {name=l35 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -400 0 0 {name=M9 W=1 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} 980 -400 0 0 {name=l37 lab=ENV}
C {lab_pin.sym} 1020 -370 0 1 {name=l38 lab=PB}
C {lab_pin.sym} 1020 -400 0 1 {name=l39 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -200 0 0 {name=M10 W=1 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l40 lab=NB}
C {lab_pin.sym} 1180 -200 0 0 {name=l41 lab=ENVB}
C {lab_pin.sym} 1220 -170 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 1220 -200 0 1 {name=l43 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -200 0 0 {name=M11 W=4 L=2 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 1 {name=l44 lab=IB_LDO}
C {lab_pin.sym} 1380 -200 0 0 {name=l45 lab=NB}
C {lab_pin.sym} 1420 -170 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 1420 -200 0 1 {name=l47 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 -200 0 0 {name=M12 W=4 L=2 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 1 {name=l48 lab=IB_OTA}
C {lab_pin.sym} 1580 -200 0 0 {name=l49 lab=NB}
C {lab_pin.sym} 1620 -170 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 1620 -200 0 1 {name=l51 lab=VSS}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -340 0 0 {name=p3 lab=ENV}
C {ipin.sym} -200 -310 0 0 {name=p4 lab=ENVB}
C {iopin.sym} -200 -280 0 0 {name=p5 lab=IB_LDO}
C {iopin.sym} -200 -250 0 0 {name=p6 lab=IB_OTA}
