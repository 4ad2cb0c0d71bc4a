v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {EN and TEST gating} 0 -1360 0 0 0.4 0.4 {}
T {Phase split} 600 -1360 0 0 0.4 0.4 {}
T {PH1 driver} 1000 -1360 0 0 0.4 0.4 {}
T {PH2 driver} 1000 -560 0 0 0.4 0.4 {}
T {thick gates on the VIN rail: CLKV, ENV and TESTV swing to VDD,
and a PMOS gate at VDD above VIN stays off} 40 -1300 0 0 0.2 0.2 {}
T {P = CLK or TEST or not EN, so a stopped
clock leaves PH1 high and PH2 low} 40 -1000 0 0 0.2 0.2 {}
T {always-on pass gate matches the
inverter delay of the PH2 path} 640 -1300 0 0 0.2 0.2 {}
T {weak cross-coupled pairs hold
the two paths complementary} 640 -780 0 0 0.2 0.2 {}
T {skewed pre-drivers: each output device turns off fast and on slow,
a gap of about 0.2 ns, so the final stage never conducts through} 1040 -1300 0 0 0.2 0.2 {}
T {final stage about 20 ohm, below the pump switches; the NMOS is held to 112 um
so each phase falls as the other rises (at 160 um the highs overlapped by 0.12 ns
at fast_hot, which cost pump output and drew more from the phases)} 1840 -1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -1200 0 0 {name=M1 W=4 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -1230 0 1 {name=sM1 lab=VIN}
C {lab_pin.sym} -20 -1200 0 0 {name=gM1 lab=CLK}
C {lab_pin.sym} 20 -1170 0 1 {name=dM1 lab=NOR1}
C {lab_pin.sym} 20 -1200 0 1 {name=bM1 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -1060 0 0 {name=M2 W=4 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -1090 0 1 {name=sM2 lab=NOR1}
C {lab_pin.sym} -20 -1060 0 0 {name=gM2 lab=TESTV}
C {lab_pin.sym} 20 -1030 0 1 {name=dM2 lab=GATED}
C {lab_pin.sym} 20 -1060 0 1 {name=bM2 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -920 0 0 {name=M3 W=1 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -950 0 1 {name=dM3 lab=GATED}
C {lab_pin.sym} -20 -920 0 0 {name=gM3 lab=CLK}
C {lab_pin.sym} 20 -890 0 1 {name=sM3 lab=VSS}
C {lab_pin.sym} 20 -920 0 1 {name=bM3 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -920 0 0 {name=M4 W=1 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -950 0 1 {name=dM4 lab=GATED}
C {lab_pin.sym} 180 -920 0 0 {name=gM4 lab=TESTV}
C {lab_pin.sym} 220 -890 0 1 {name=sM4 lab=VSS}
C {lab_pin.sym} 220 -920 0 1 {name=bM4 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -1200 0 0 {name=M5 W=2 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -1230 0 1 {name=sM5 lab=VIN}
C {lab_pin.sym} 380 -1200 0 0 {name=gM5 lab=ENV}
C {lab_pin.sym} 420 -1170 0 1 {name=dM5 lab=P}
C {lab_pin.sym} 420 -1200 0 1 {name=bM5 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -1060 0 0 {name=M6 W=2 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -1090 0 1 {name=sM6 lab=VIN}
C {lab_pin.sym} 380 -1060 0 0 {name=gM6 lab=GATED}
C {lab_pin.sym} 420 -1030 0 1 {name=dM6 lab=P}
C {lab_pin.sym} 420 -1060 0 1 {name=bM6 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -920 0 0 {name=M7 W=2 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -950 0 1 {name=dM7 lab=P}
C {lab_pin.sym} 380 -920 0 0 {name=gM7 lab=ENV}
C {lab_pin.sym} 420 -890 0 1 {name=sM7 lab=NAND1}
C {lab_pin.sym} 420 -920 0 1 {name=bM7 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -780 0 0 {name=M8 W=2 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -810 0 1 {name=dM8 lab=NAND1}
C {lab_pin.sym} 380 -780 0 0 {name=gM8 lab=GATED}
C {lab_pin.sym} 420 -750 0 1 {name=sM8 lab=VSS}
C {lab_pin.sym} 420 -780 0 1 {name=bM8 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -1200 0 0 {name=M9 W=1 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -1230 0 1 {name=dM9 lab=IN1}
C {lab_pin.sym} 580 -1200 0 0 {name=gM9 lab=VIN}
C {lab_pin.sym} 620 -1170 0 1 {name=sM9 lab=P}
C {lab_pin.sym} 620 -1200 0 1 {name=bM9 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -1060 0 0 {name=M10 W=2 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -1090 0 1 {name=sM10 lab=P}
C {lab_pin.sym} 580 -1060 0 0 {name=gM10 lab=VSS}
C {lab_pin.sym} 620 -1030 0 1 {name=dM10 lab=IN1}
C {lab_pin.sym} 620 -1060 0 1 {name=bM10 lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -1200 0 0 {name=M11 W=2 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -1230 0 1 {name=sM11 lab=VIN}
C {lab_pin.sym} 780 -1200 0 0 {name=gM11 lab=P}
C {lab_pin.sym} 820 -1170 0 1 {name=dM11 lab=IN2}
C {lab_pin.sym} 820 -1200 0 1 {name=bM11 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -1060 0 0 {name=M12 W=1 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -1090 0 1 {name=dM12 lab=IN2}
C {lab_pin.sym} 780 -1060 0 0 {name=gM12 lab=P}
C {lab_pin.sym} 820 -1030 0 1 {name=sM12 lab=VSS}
C {lab_pin.sym} 820 -1060 0 1 {name=bM12 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -1200 0 0 {name=M13 W=4 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -1230 0 1 {name=sM13 lab=VIN}
C {lab_pin.sym} 980 -1200 0 0 {name=gM13 lab=IN1}
C {lab_pin.sym} 1020 -1170 0 1 {name=dM13 lab=Y1}
C {lab_pin.sym} 1020 -1200 0 1 {name=bM13 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -1060 0 0 {name=M14 W=2 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -1090 0 1 {name=dM14 lab=Y1}
C {lab_pin.sym} 980 -1060 0 0 {name=gM14 lab=IN1}
C {lab_pin.sym} 1020 -1030 0 1 {name=sM14 lab=VSS}
C {lab_pin.sym} 1020 -1060 0 1 {name=bM14 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -1200 0 0 {name=M15 W=16 L=0.5 nf=2 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -1230 0 1 {name=sM15 lab=VIN}
C {lab_pin.sym} 1180 -1200 0 0 {name=gM15 lab=Y1}
C {lab_pin.sym} 1220 -1170 0 1 {name=dM15 lab=Z1}
C {lab_pin.sym} 1220 -1200 0 1 {name=bM15 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -1060 0 0 {name=M16 W=6 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -1090 0 1 {name=dM16 lab=Z1}
C {lab_pin.sym} 1180 -1060 0 0 {name=gM16 lab=Y1}
C {lab_pin.sym} 1220 -1030 0 1 {name=sM16 lab=VSS}
C {lab_pin.sym} 1220 -1060 0 1 {name=bM16 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -1200 0 0 {name=M17 W=40 L=0.5 nf=4 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 -1230 0 1 {name=sM17 lab=VIN}
C {lab_pin.sym} 1380 -1200 0 0 {name=gM17 lab=Z1}
C {lab_pin.sym} 1420 -1170 0 1 {name=dM17 lab=GP1}
C {lab_pin.sym} 1420 -1200 0 1 {name=bM17 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -1060 0 0 {name=M18 W=8 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 -1090 0 1 {name=dM18 lab=GP1}
C {lab_pin.sym} 1380 -1060 0 0 {name=gM18 lab=Z1}
C {lab_pin.sym} 1420 -1030 0 1 {name=sM18 lab=VSS}
C {lab_pin.sym} 1420 -1060 0 1 {name=bM18 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -1200 0 0 {name=M19 W=8 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 -1230 0 1 {name=sM19 lab=VIN}
C {lab_pin.sym} 1580 -1200 0 0 {name=gM19 lab=Z1}
C {lab_pin.sym} 1620 -1170 0 1 {name=dM19 lab=GN1}
C {lab_pin.sym} 1620 -1200 0 1 {name=bM19 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 -1060 0 0 {name=M20 W=16 L=0.5 nf=2 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 -1090 0 1 {name=dM20 lab=GN1}
C {lab_pin.sym} 1580 -1060 0 0 {name=gM20 lab=Z1}
C {lab_pin.sym} 1620 -1030 0 1 {name=sM20 lab=VSS}
C {lab_pin.sym} 1620 -1060 0 1 {name=bM20 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -1200 0 0 {name=M21 W=400 L=0.5 nf=40 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 -1230 0 1 {name=sM21 lab=VIN}
C {lab_pin.sym} 1780 -1200 0 0 {name=gM21 lab=GP1}
C {lab_pin.sym} 1820 -1170 0 1 {name=dM21 lab=PH1}
C {lab_pin.sym} 1820 -1200 0 1 {name=bM21 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 -1060 0 0 {name=M22 W=112 L=0.5 nf=14 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 -1090 0 1 {name=dM22 lab=PH1}
C {lab_pin.sym} 1780 -1060 0 0 {name=gM22 lab=GN1}
C {lab_pin.sym} 1820 -1030 0 1 {name=sM22 lab=VSS}
C {lab_pin.sym} 1820 -1060 0 1 {name=bM22 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -400 0 0 {name=M23 W=4 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=sM23 lab=VIN}
C {lab_pin.sym} 980 -400 0 0 {name=gM23 lab=IN2}
C {lab_pin.sym} 1020 -370 0 1 {name=dM23 lab=Y2}
C {lab_pin.sym} 1020 -400 0 1 {name=bM23 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -260 0 0 {name=M24 W=2 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -290 0 1 {name=dM24 lab=Y2}
C {lab_pin.sym} 980 -260 0 0 {name=gM24 lab=IN2}
C {lab_pin.sym} 1020 -230 0 1 {name=sM24 lab=VSS}
C {lab_pin.sym} 1020 -260 0 1 {name=bM24 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -400 0 0 {name=M25 W=16 L=0.5 nf=2 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 1 {name=sM25 lab=VIN}
C {lab_pin.sym} 1180 -400 0 0 {name=gM25 lab=Y2}
C {lab_pin.sym} 1220 -370 0 1 {name=dM25 lab=Z2}
C {lab_pin.sym} 1220 -400 0 1 {name=bM25 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -260 0 0 {name=M26 W=6 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -290 0 1 {name=dM26 lab=Z2}
C {lab_pin.sym} 1180 -260 0 0 {name=gM26 lab=Y2}
C {lab_pin.sym} 1220 -230 0 1 {name=sM26 lab=VSS}
C {lab_pin.sym} 1220 -260 0 1 {name=bM26 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -400 0 0 {name=M27 W=40 L=0.5 nf=4 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 1 {name=sM27 lab=VIN}
C {lab_pin.sym} 1380 -400 0 0 {name=gM27 lab=Z2}
C {lab_pin.sym} 1420 -370 0 1 {name=dM27 lab=GP2}
C {lab_pin.sym} 1420 -400 0 1 {name=bM27 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -260 0 0 {name=M28 W=8 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 -290 0 1 {name=dM28 lab=GP2}
C {lab_pin.sym} 1380 -260 0 0 {name=gM28 lab=Z2}
C {lab_pin.sym} 1420 -230 0 1 {name=sM28 lab=VSS}
C {lab_pin.sym} 1420 -260 0 1 {name=bM28 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -400 0 0 {name=M29 W=8 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 -430 0 1 {name=sM29 lab=VIN}
C {lab_pin.sym} 1580 -400 0 0 {name=gM29 lab=Z2}
C {lab_pin.sym} 1620 -370 0 1 {name=dM29 lab=GN2}
C {lab_pin.sym} 1620 -400 0 1 {name=bM29 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 -260 0 0 {name=M30 W=16 L=0.5 nf=2 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 -290 0 1 {name=dM30 lab=GN2}
C {lab_pin.sym} 1580 -260 0 0 {name=gM30 lab=Z2}
C {lab_pin.sym} 1620 -230 0 1 {name=sM30 lab=VSS}
C {lab_pin.sym} 1620 -260 0 1 {name=bM30 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -400 0 0 {name=M31 W=400 L=0.5 nf=40 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 -430 0 1 {name=sM31 lab=VIN}
C {lab_pin.sym} 1780 -400 0 0 {name=gM31 lab=GP2}
C {lab_pin.sym} 1820 -370 0 1 {name=dM31 lab=PH2}
C {lab_pin.sym} 1820 -400 0 1 {name=bM31 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 -260 0 0 {name=M32 W=112 L=0.5 nf=14 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 -290 0 1 {name=dM32 lab=PH2}
C {lab_pin.sym} 1780 -260 0 0 {name=gM32 lab=GN2}
C {lab_pin.sym} 1820 -230 0 1 {name=sM32 lab=VSS}
C {lab_pin.sym} 1820 -260 0 1 {name=bM32 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -700 0 0 {name=M33 W=1 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -730 0 1 {name=sM33 lab=VIN}
C {lab_pin.sym} 580 -700 0 0 {name=gM33 lab=Y1}
C {lab_pin.sym} 620 -670 0 1 {name=dM33 lab=Y2}
C {lab_pin.sym} 620 -700 0 1 {name=bM33 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -560 0 0 {name=M34 W=0.5 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -590 0 1 {name=dM34 lab=Y2}
C {lab_pin.sym} 580 -560 0 0 {name=gM34 lab=Y1}
C {lab_pin.sym} 620 -530 0 1 {name=sM34 lab=VSS}
C {lab_pin.sym} 620 -560 0 1 {name=bM34 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -700 0 0 {name=M35 W=1 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -730 0 1 {name=sM35 lab=VIN}
C {lab_pin.sym} 780 -700 0 0 {name=gM35 lab=Y2}
C {lab_pin.sym} 820 -670 0 1 {name=dM35 lab=Y1}
C {lab_pin.sym} 820 -700 0 1 {name=bM35 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -560 0 0 {name=M36 W=0.5 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -590 0 1 {name=dM36 lab=Y1}
C {lab_pin.sym} 780 -560 0 0 {name=gM36 lab=Y2}
C {lab_pin.sym} 820 -530 0 1 {name=sM36 lab=VSS}
C {lab_pin.sym} 820 -560 0 1 {name=bM36 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -420 0 0 {name=M37 W=4 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -450 0 1 {name=sM37 lab=VIN}
C {lab_pin.sym} 580 -420 0 0 {name=gM37 lab=Z1}
C {lab_pin.sym} 620 -390 0 1 {name=dM37 lab=Z2}
C {lab_pin.sym} 620 -420 0 1 {name=bM37 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -280 0 0 {name=M38 W=2 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -310 0 1 {name=dM38 lab=Z2}
C {lab_pin.sym} 580 -280 0 0 {name=gM38 lab=Z1}
C {lab_pin.sym} 620 -250 0 1 {name=sM38 lab=VSS}
C {lab_pin.sym} 620 -280 0 1 {name=bM38 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -420 0 0 {name=M39 W=4 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -450 0 1 {name=sM39 lab=VIN}
C {lab_pin.sym} 780 -420 0 0 {name=gM39 lab=Z2}
C {lab_pin.sym} 820 -390 0 1 {name=dM39 lab=Z1}
C {lab_pin.sym} 820 -420 0 1 {name=bM39 lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -280 0 0 {name=M40 W=2 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -310 0 1 {name=dM40 lab=Z1}
C {lab_pin.sym} 780 -280 0 0 {name=gM40 lab=Z2}
C {lab_pin.sym} 820 -250 0 1 {name=sM40 lab=VSS}
C {lab_pin.sym} 820 -280 0 1 {name=bM40 lab=VSS}
C {iopin.sym} -300 -1300 0 0 {name=p1 lab=VIN}
C {iopin.sym} -300 -1270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -1240 0 0 {name=p3 lab=CLK}
C {ipin.sym} -300 -1210 0 0 {name=p4 lab=ENV}
C {ipin.sym} -300 -1180 0 0 {name=p5 lab=TESTV}
C {opin.sym} -200 -1300 0 0 {name=p6 lab=PH1}
C {opin.sym} -200 -1270 0 0 {name=p7 lab=PH2}
