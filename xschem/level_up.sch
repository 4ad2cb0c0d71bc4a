v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input gate on VDD18} -40 -420 0 0 0.4 0.4 {}
T {Cross-coupled shifter} 360 -420 0 0 0.4 0.4 {}
T {Output buffers on VDD} 960 -420 0 0 0.4 0.4 {}
T {thin oxide, all terminals on VDD18} 20 -360 0 0 0.2 0.2 {}
T {ENA low holds OUT low and stops the shifter,
so a running CLK costs nothing in power-down} 20 80 0 0 0.2 0.2 {}
T {pull-down wins over the crossed PMOS
at VDD18 = 1.6 V, ss, -20 C} 300 -100 0 0 0.2 0.2 {}
T {long and narrow, so the
NMOS overpowers it} 480 -360 0 0 0.2 0.2 {}
T {equal rise and fall into
the clock generator input} 1000 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 80 -280 0 0 {name=M1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 -310 0 1 {name=l1 lab=VDD18}
C {lab_pin.sym} 60 -280 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 100 -250 0 1 {name=l3 lab=INB}
C {lab_pin.sym} 100 -280 0 1 {name=l4 lab=VDD18}
C {sky130_fd_pr/nfet_01v8.sym} 80 -160 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 -190 0 1 {name=l5 lab=INB}
C {lab_pin.sym} 60 -160 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 100 -130 0 1 {name=l7 lab=NAND}
C {lab_pin.sym} 100 -160 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -280 0 0 {name=M3 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -310 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 380 -280 0 0 {name=l10 lab=X}
C {lab_pin.sym} 420 -250 0 1 {name=l11 lab=XB}
C {lab_pin.sym} 420 -280 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -280 0 0 {name=M4 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -310 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 580 -280 0 0 {name=l14 lab=XB}
C {lab_pin.sym} 620 -250 0 1 {name=l15 lab=X}
C {lab_pin.sym} 620 -280 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -160 0 0 {name=M5 W=4 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -190 0 1 {name=l17 lab=XB}
C {lab_pin.sym} 380 -160 0 0 {name=l18 lab=INT}
C {lab_pin.sym} 420 -130 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 420 -160 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -160 0 0 {name=M6 W=4 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -190 0 1 {name=l21 lab=X}
C {lab_pin.sym} 580 -160 0 0 {name=l22 lab=INB}
C {lab_pin.sym} 620 -130 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 620 -160 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -280 0 0 {name=M7 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -310 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 980 -280 0 0 {name=l26 lab=XB}
C {lab_pin.sym} 1020 -250 0 1 {name=l27 lab=OUT}
C {lab_pin.sym} 1020 -280 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -160 0 0 {name=M8 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -190 0 1 {name=l29 lab=OUT}
C {lab_pin.sym} 980 -160 0 0 {name=l30 lab=XB}
C {lab_pin.sym} 1020 -130 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1020 -160 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -280 0 0 {name=M9 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -310 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1180 -280 0 0 {name=l34 lab=X}
C {lab_pin.sym} 1220 -250 0 1 {name=l35 lab=OUTB}
C {lab_pin.sym} 1220 -280 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -160 0 0 {name=M10 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -190 0 1 {name=l37 lab=OUTB}
C {lab_pin.sym} 1180 -160 0 0 {name=l38 lab=X}
C {lab_pin.sym} 1220 -130 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1220 -160 0 1 {name=l40 lab=VSS}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=IN}
C {ipin.sym} -200 -330 0 0 {name=p7 lab=ENA}
C {iopin.sym} -200 -270 0 0 {name=p2 lab=VDD18}
C {iopin.sym} -200 -240 0 0 {name=p3 lab=VDD}
C {iopin.sym} -200 -210 0 0 {name=p4 lab=VSS}
C {opin.sym} -120 -300 0 0 {name=p5 lab=OUT}
C {opin.sym} -120 -270 0 0 {name=p6 lab=OUTB}
C {sky130_fd_pr/pfet_01v8.sym} -100 -280 0 0 {name=M11 W=2 L=0.15 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -310 0 1 {name=sM11 lab=VDD18}
C {lab_pin.sym} -120 -280 0 0 {name=gM11 lab=ENA}
C {lab_pin.sym} -80 -250 0 1 {name=dM11 lab=INB}
C {lab_pin.sym} -80 -280 0 1 {name=bM11 lab=VDD18}
C {sky130_fd_pr/nfet_01v8.sym} 80 -40 0 0 {name=M12 W=1 L=0.15 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 -70 0 1 {name=dM12 lab=NAND}
C {lab_pin.sym} 60 -40 0 0 {name=gM12 lab=ENA}
C {lab_pin.sym} 100 -10 0 1 {name=sM12 lab=VSS}
C {lab_pin.sym} 100 -40 0 1 {name=bM12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -280 0 0 {name=M13 W=2 L=0.15 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -310 0 1 {name=sM13 lab=VDD18}
C {lab_pin.sym} 180 -280 0 0 {name=gM13 lab=INB}
C {lab_pin.sym} 220 -250 0 1 {name=dM13 lab=INT}
C {lab_pin.sym} 220 -280 0 1 {name=bM13 lab=VDD18}
C {sky130_fd_pr/nfet_01v8.sym} 200 -160 0 0 {name=M14 W=1 L=0.15 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -190 0 1 {name=dM14 lab=INT}
C {lab_pin.sym} 180 -160 0 0 {name=gM14 lab=INB}
C {lab_pin.sym} 220 -130 0 1 {name=sM14 lab=VSS}
C {lab_pin.sym} 220 -160 0 1 {name=bM14 lab=VSS}
