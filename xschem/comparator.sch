v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM latch} 0 -760 0 0 0.4 0.4 {}
T {Output SR latch} 1200 -760 0 0 0.4 0.4 {}
T {4 um pair: the preamplifier output is
near a rail, so offset is no concern} 440 -120 0 0 0.2 0.2 {}
T {precharge high while CMP_CLK is low,
no static current} 40 -700 0 0 0.2 0.2 {}
T {XN falls first when INP is above INN} 640 -460 0 0 0.2 0.2 {}
T {equal inverter loads on XN and XP: the latch gates
alone would load them by the last decision} 1000 -120 0 0 0.2 0.2 {}
T {NOR latch holds through precharge} 1440 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=M1 W=4 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=dM1 lab=TAIL}
C {lab_pin.sym} 380 0 0 0 {name=gM1 lab=CLK}
C {lab_pin.sym} 420 30 0 1 {name=sM1 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=bM1 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -160 0 0 {name=M2 W=4 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -190 0 1 {name=dM2 lab=DN}
C {lab_pin.sym} 180 -160 0 0 {name=gM2 lab=INP}
C {lab_pin.sym} 220 -130 0 1 {name=sM2 lab=TAIL}
C {lab_pin.sym} 220 -160 0 1 {name=bM2 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -160 0 0 {name=M3 W=4 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -190 0 1 {name=dM3 lab=DP}
C {lab_pin.sym} 580 -160 0 0 {name=gM3 lab=INN}
C {lab_pin.sym} 620 -130 0 1 {name=sM3 lab=TAIL}
C {lab_pin.sym} 620 -160 0 1 {name=bM3 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -320 0 0 {name=M4 W=2 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -350 0 1 {name=dM4 lab=XN}
C {lab_pin.sym} 180 -320 0 0 {name=gM4 lab=XP}
C {lab_pin.sym} 220 -290 0 1 {name=sM4 lab=DN}
C {lab_pin.sym} 220 -320 0 1 {name=bM4 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -320 0 0 {name=M5 W=2 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -350 0 1 {name=dM5 lab=XP}
C {lab_pin.sym} 580 -320 0 0 {name=gM5 lab=XN}
C {lab_pin.sym} 620 -290 0 1 {name=sM5 lab=DP}
C {lab_pin.sym} 620 -320 0 1 {name=bM5 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -480 0 0 {name=M6 W=2 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -510 0 1 {name=sM6 lab=VDD}
C {lab_pin.sym} 180 -480 0 0 {name=gM6 lab=XP}
C {lab_pin.sym} 220 -450 0 1 {name=dM6 lab=XN}
C {lab_pin.sym} 220 -480 0 1 {name=bM6 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -480 0 0 {name=M7 W=2 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -510 0 1 {name=sM7 lab=VDD}
C {lab_pin.sym} 580 -480 0 0 {name=gM7 lab=XN}
C {lab_pin.sym} 620 -450 0 1 {name=dM7 lab=XP}
C {lab_pin.sym} 620 -480 0 1 {name=bM7 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -480 0 0 {name=M8 W=1 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -510 0 1 {name=sM8 lab=VDD}
C {lab_pin.sym} -20 -480 0 0 {name=gM8 lab=CLK}
C {lab_pin.sym} 20 -450 0 1 {name=dM8 lab=XN}
C {lab_pin.sym} 20 -480 0 1 {name=bM8 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -480 0 0 {name=M9 W=1 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -510 0 1 {name=sM9 lab=VDD}
C {lab_pin.sym} 780 -480 0 0 {name=gM9 lab=CLK}
C {lab_pin.sym} 820 -450 0 1 {name=dM9 lab=XP}
C {lab_pin.sym} 820 -480 0 1 {name=bM9 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -300 0 0 {name=M10 W=1 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=sM10 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=gM10 lab=CLK}
C {lab_pin.sym} 20 -270 0 1 {name=dM10 lab=DN}
C {lab_pin.sym} 20 -300 0 1 {name=bM10 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -300 0 0 {name=M11 W=1 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -330 0 1 {name=sM11 lab=VDD}
C {lab_pin.sym} 780 -300 0 0 {name=gM11 lab=CLK}
C {lab_pin.sym} 820 -270 0 1 {name=dM11 lab=DP}
C {lab_pin.sym} 820 -300 0 1 {name=bM11 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -600 0 0 {name=M12 W=1 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -630 0 1 {name=sM12 lab=VDD}
C {lab_pin.sym} 980 -600 0 0 {name=gM12 lab=XN}
C {lab_pin.sym} 1020 -570 0 1 {name=dM12 lab=SET}
C {lab_pin.sym} 1020 -600 0 1 {name=bM12 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -440 0 0 {name=M13 W=0.5 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -470 0 1 {name=dM13 lab=SET}
C {lab_pin.sym} 980 -440 0 0 {name=gM13 lab=XN}
C {lab_pin.sym} 1020 -410 0 1 {name=sM13 lab=VSS}
C {lab_pin.sym} 1020 -440 0 1 {name=bM13 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -300 0 0 {name=M14 W=1 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=sM14 lab=VDD}
C {lab_pin.sym} 980 -300 0 0 {name=gM14 lab=XP}
C {lab_pin.sym} 1020 -270 0 1 {name=dM14 lab=RESET}
C {lab_pin.sym} 1020 -300 0 1 {name=bM14 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -200 0 0 {name=M15 W=0.5 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=dM15 lab=RESET}
C {lab_pin.sym} 980 -200 0 0 {name=gM15 lab=XP}
C {lab_pin.sym} 1020 -170 0 1 {name=sM15 lab=VSS}
C {lab_pin.sym} 1020 -200 0 1 {name=bM15 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -600 0 0 {name=M16 W=2 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 -630 0 1 {name=sM16 lab=VDD}
C {lab_pin.sym} 1380 -600 0 0 {name=gM16 lab=RESET}
C {lab_pin.sym} 1420 -570 0 1 {name=dM16 lab=PN1}
C {lab_pin.sym} 1420 -600 0 1 {name=bM16 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -440 0 0 {name=M17 W=2 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 -470 0 1 {name=sM17 lab=PN1}
C {lab_pin.sym} 1380 -440 0 0 {name=gM17 lab=OUTB}
C {lab_pin.sym} 1420 -410 0 1 {name=dM17 lab=OUT}
C {lab_pin.sym} 1420 -440 0 1 {name=bM17 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -280 0 0 {name=M18 W=1 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 -310 0 1 {name=dM18 lab=OUT}
C {lab_pin.sym} 1380 -280 0 0 {name=gM18 lab=RESET}
C {lab_pin.sym} 1420 -250 0 1 {name=sM18 lab=VSS}
C {lab_pin.sym} 1420 -280 0 1 {name=bM18 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 -280 0 0 {name=M19 W=1 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 -310 0 1 {name=dM19 lab=OUT}
C {lab_pin.sym} 1580 -280 0 0 {name=gM19 lab=OUTB}
C {lab_pin.sym} 1620 -250 0 1 {name=sM19 lab=VSS}
C {lab_pin.sym} 1620 -280 0 1 {name=bM19 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -600 0 0 {name=M20 W=2 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 -630 0 1 {name=sM20 lab=VDD}
C {lab_pin.sym} 1780 -600 0 0 {name=gM20 lab=SET}
C {lab_pin.sym} 1820 -570 0 1 {name=dM20 lab=PN2}
C {lab_pin.sym} 1820 -600 0 1 {name=bM20 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -440 0 0 {name=M21 W=2 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 -470 0 1 {name=sM21 lab=PN2}
C {lab_pin.sym} 1780 -440 0 0 {name=gM21 lab=OUT}
C {lab_pin.sym} 1820 -410 0 1 {name=dM21 lab=OUTB}
C {lab_pin.sym} 1820 -440 0 1 {name=bM21 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 -280 0 0 {name=M22 W=1 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 -310 0 1 {name=dM22 lab=OUTB}
C {lab_pin.sym} 1780 -280 0 0 {name=gM22 lab=SET}
C {lab_pin.sym} 1820 -250 0 1 {name=sM22 lab=VSS}
C {lab_pin.sym} 1820 -280 0 1 {name=bM22 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 -280 0 0 {name=M23 W=1 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 -310 0 1 {name=dM23 lab=OUTB}
C {lab_pin.sym} 1980 -280 0 0 {name=gM23 lab=OUT}
C {lab_pin.sym} 2020 -250 0 1 {name=sM23 lab=VSS}
C {lab_pin.sym} 2020 -280 0 1 {name=bM23 lab=VSS}
C {iopin.sym} -300 -700 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -670 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -640 0 0 {name=p3 lab=CLK}
C {ipin.sym} -300 -610 0 0 {name=p4 lab=INP}
C {ipin.sym} -300 -580 0 0 {name=p5 lab=INN}
C {opin.sym} -200 -700 0 0 {name=p6 lab=OUT}
C {opin.sym} -200 -670 0 0 {name=p7 lab=OUTB}
