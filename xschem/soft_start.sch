v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Non-overlapping phases} 0 -1160 0 0 0.4 0.4 {}
T {Switched-capacitor ramp} 1000 -1160 0 0 0.4 0.4 {}
T {Preset pulse and reset} 0 -560 0 0 0.4 0.4 {}
T {Each period moves SS 1/300 of the way to VDD,
so the ramp passes 1.2 V after about 135 clock periods
(3.4 us) at 3.3 V, at about 0.28 V/us. A steeper ramp
outruns the pump near 10 V, where VIN is at its clamp,
and the outer loop winds up. Cap ratios and the clock
set it, not the bias} 1040 -1100 0 0 0.2 0.2 {}
T {54 fF, charged to VDD on PA} 1240 -900 0 0 0.2 0.2 {}
T {16 pF holds the ramp} 1440 -780 0 0 0.2 0.2 {}
T {the NMOS share switch stops the ramp
near VDD - Vth, well above VREF} 1040 -660 0 0 0.2 0.2 {}
T {discharges 16 pF inside the preset pulse} 1440 -600 0 0 0.2 0.2 {}
T {100 ns RC: the preset pulse after TEST falls
lasts about 60 ns, at least two clock periods} 40 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -1000 0 0 {name=M1 W=2 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -1030 0 1 {name=sM1 lab=VDD}
C {lab_pin.sym} -20 -1000 0 0 {name=gM1 lab=CLK}
C {lab_pin.sym} 20 -970 0 1 {name=dM1 lab=CLKB}
C {lab_pin.sym} 20 -1000 0 1 {name=bM1 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -860 0 0 {name=M2 W=1 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -890 0 1 {name=dM2 lab=CLKB}
C {lab_pin.sym} -20 -860 0 0 {name=gM2 lab=CLK}
C {lab_pin.sym} 20 -830 0 1 {name=sM2 lab=VSS}
C {lab_pin.sym} 20 -860 0 1 {name=bM2 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -1000 0 0 {name=M3 W=2 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -1030 0 1 {name=sM3 lab=VDD}
C {lab_pin.sym} 180 -1000 0 0 {name=gM3 lab=CLK}
C {lab_pin.sym} 220 -970 0 1 {name=dM3 lab=NA1}
C {lab_pin.sym} 220 -1000 0 1 {name=bM3 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -860 0 0 {name=M4 W=2 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -890 0 1 {name=sM4 lab=NA1}
C {lab_pin.sym} 180 -860 0 0 {name=gM4 lab=PB}
C {lab_pin.sym} 220 -830 0 1 {name=dM4 lab=PA}
C {lab_pin.sym} 220 -860 0 1 {name=bM4 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -720 0 0 {name=M5 W=1 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -750 0 1 {name=dM5 lab=PA}
C {lab_pin.sym} 180 -720 0 0 {name=gM5 lab=CLK}
C {lab_pin.sym} 220 -690 0 1 {name=sM5 lab=VSS}
C {lab_pin.sym} 220 -720 0 1 {name=bM5 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -720 0 0 {name=M6 W=1 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -750 0 1 {name=dM6 lab=PA}
C {lab_pin.sym} 380 -720 0 0 {name=gM6 lab=PB}
C {lab_pin.sym} 420 -690 0 1 {name=sM6 lab=VSS}
C {lab_pin.sym} 420 -720 0 1 {name=bM6 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -1000 0 0 {name=M7 W=2 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -1030 0 1 {name=sM7 lab=VDD}
C {lab_pin.sym} 580 -1000 0 0 {name=gM7 lab=CLKB}
C {lab_pin.sym} 620 -970 0 1 {name=dM7 lab=NB1}
C {lab_pin.sym} 620 -1000 0 1 {name=bM7 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -860 0 0 {name=M8 W=2 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -890 0 1 {name=sM8 lab=NB1}
C {lab_pin.sym} 580 -860 0 0 {name=gM8 lab=PA}
C {lab_pin.sym} 620 -830 0 1 {name=dM8 lab=PB}
C {lab_pin.sym} 620 -860 0 1 {name=bM8 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -720 0 0 {name=M9 W=1 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -750 0 1 {name=dM9 lab=PB}
C {lab_pin.sym} 580 -720 0 0 {name=gM9 lab=CLKB}
C {lab_pin.sym} 620 -690 0 1 {name=sM9 lab=VSS}
C {lab_pin.sym} 620 -720 0 1 {name=bM9 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -720 0 0 {name=M10 W=1 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -750 0 1 {name=dM10 lab=PB}
C {lab_pin.sym} 780 -720 0 0 {name=gM10 lab=PA}
C {lab_pin.sym} 820 -690 0 1 {name=sM10 lab=VSS}
C {lab_pin.sym} 820 -720 0 1 {name=bM10 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -1000 0 0 {name=M11 W=2 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -1030 0 1 {name=sM11 lab=VDD}
C {lab_pin.sym} 780 -1000 0 0 {name=gM11 lab=PA}
C {lab_pin.sym} 820 -970 0 1 {name=dM11 lab=PAB}
C {lab_pin.sym} 820 -1000 0 1 {name=bM11 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -860 0 0 {name=M12 W=1 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -890 0 1 {name=dM12 lab=PAB}
C {lab_pin.sym} 780 -860 0 0 {name=gM12 lab=PA}
C {lab_pin.sym} 820 -830 0 1 {name=sM12 lab=VSS}
C {lab_pin.sym} 820 -860 0 1 {name=bM12 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -1000 0 0 {name=M13 W=1 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -1030 0 1 {name=sM13 lab=VDD}
C {lab_pin.sym} 1180 -1000 0 0 {name=gM13 lab=PAB}
C {lab_pin.sym} 1220 -970 0 1 {name=dM13 lab=SAMPLE}
C {lab_pin.sym} 1220 -1000 0 1 {name=bM13 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -800 0 0 {name=M14 W=1 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -830 0 1 {name=dM14 lab=SS}
C {lab_pin.sym} 1180 -800 0 0 {name=gM14 lab=PB}
C {lab_pin.sym} 1220 -770 0 1 {name=sM14 lab=SAMPLE}
C {lab_pin.sym} 1220 -800 0 1 {name=bM14 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -640 0 0 {name=M15 W=4 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 -670 0 1 {name=dM15 lab=SS}
C {lab_pin.sym} 1380 -640 0 0 {name=gM15 lab=RESET}
C {lab_pin.sym} 1420 -610 0 1 {name=sM15 lab=VSS}
C {lab_pin.sym} 1420 -640 0 1 {name=bM15 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -400 0 0 {name=M16 W=2 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=sM16 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=gM16 lab=TESTV}
C {lab_pin.sym} 20 -370 0 1 {name=dM16 lab=TESTB}
C {lab_pin.sym} 20 -400 0 1 {name=bM16 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -260 0 0 {name=M17 W=1 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -290 0 1 {name=dM17 lab=TESTB}
C {lab_pin.sym} -20 -260 0 0 {name=gM17 lab=TESTV}
C {lab_pin.sym} 20 -230 0 1 {name=sM17 lab=VSS}
C {lab_pin.sym} 20 -260 0 1 {name=bM17 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -400 0 0 {name=M18 W=2 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=sM18 lab=VDD}
C {lab_pin.sym} 380 -400 0 0 {name=gM18 lab=RAMPED}
C {lab_pin.sym} 420 -370 0 1 {name=dM18 lab=DELAYED}
C {lab_pin.sym} 420 -400 0 1 {name=bM18 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -260 0 0 {name=M19 W=1 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -290 0 1 {name=dM19 lab=DELAYED}
C {lab_pin.sym} 380 -260 0 0 {name=gM19 lab=RAMPED}
C {lab_pin.sym} 420 -230 0 1 {name=sM19 lab=VSS}
C {lab_pin.sym} 420 -260 0 1 {name=bM19 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -400 0 0 {name=M20 W=2 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=sM20 lab=VDD}
C {lab_pin.sym} 580 -400 0 0 {name=gM20 lab=DELAYED}
C {lab_pin.sym} 620 -370 0 1 {name=dM20 lab=PULSEB}
C {lab_pin.sym} 620 -400 0 1 {name=bM20 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -400 0 0 {name=M21 W=2 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -430 0 1 {name=sM21 lab=VDD}
C {lab_pin.sym} 780 -400 0 0 {name=gM21 lab=TESTB}
C {lab_pin.sym} 820 -370 0 1 {name=dM21 lab=PULSEB}
C {lab_pin.sym} 820 -400 0 1 {name=bM21 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -260 0 0 {name=M22 W=2 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -290 0 1 {name=dM22 lab=PULSEB}
C {lab_pin.sym} 580 -260 0 0 {name=gM22 lab=DELAYED}
C {lab_pin.sym} 620 -230 0 1 {name=sM22 lab=NC1}
C {lab_pin.sym} 620 -260 0 1 {name=bM22 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -120 0 0 {name=M23 W=2 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -150 0 1 {name=dM23 lab=NC1}
C {lab_pin.sym} 580 -120 0 0 {name=gM23 lab=TESTB}
C {lab_pin.sym} 620 -90 0 1 {name=sM23 lab=VSS}
C {lab_pin.sym} 620 -120 0 1 {name=bM23 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -400 0 0 {name=M24 W=2 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=sM24 lab=VDD}
C {lab_pin.sym} 980 -400 0 0 {name=gM24 lab=PULSEB}
C {lab_pin.sym} 1020 -370 0 1 {name=dM24 lab=PRESET}
C {lab_pin.sym} 1020 -400 0 1 {name=bM24 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -400 0 0 {name=M25 W=2 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 1 {name=sM25 lab=VDD}
C {lab_pin.sym} 1180 -400 0 0 {name=gM25 lab=ENV}
C {lab_pin.sym} 1220 -370 0 1 {name=dM25 lab=PRESET}
C {lab_pin.sym} 1220 -400 0 1 {name=bM25 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -260 0 0 {name=M26 W=2 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -290 0 1 {name=dM26 lab=PRESET}
C {lab_pin.sym} 980 -260 0 0 {name=gM26 lab=PULSEB}
C {lab_pin.sym} 1020 -230 0 1 {name=sM26 lab=NC2}
C {lab_pin.sym} 1020 -260 0 1 {name=bM26 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -120 0 0 {name=M27 W=2 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -150 0 1 {name=dM27 lab=NC2}
C {lab_pin.sym} 980 -120 0 0 {name=gM27 lab=ENV}
C {lab_pin.sym} 1020 -90 0 1 {name=sM27 lab=VSS}
C {lab_pin.sym} 1020 -120 0 1 {name=bM27 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -400 0 0 {name=M28 W=2 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 1 {name=sM28 lab=VDD}
C {lab_pin.sym} 1380 -400 0 0 {name=gM28 lab=TESTB}
C {lab_pin.sym} 1420 -370 0 1 {name=dM28 lab=RESET}
C {lab_pin.sym} 1420 -400 0 1 {name=bM28 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -400 0 0 {name=M29 W=2 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 -430 0 1 {name=sM29 lab=VDD}
C {lab_pin.sym} 1580 -400 0 0 {name=gM29 lab=PULSEB}
C {lab_pin.sym} 1620 -370 0 1 {name=dM29 lab=RESET}
C {lab_pin.sym} 1620 -400 0 1 {name=bM29 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -400 0 0 {name=M30 W=2 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 -430 0 1 {name=sM30 lab=VDD}
C {lab_pin.sym} 1780 -400 0 0 {name=gM30 lab=ENV}
C {lab_pin.sym} 1820 -370 0 1 {name=dM30 lab=RESET}
C {lab_pin.sym} 1820 -400 0 1 {name=bM30 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -260 0 0 {name=M31 W=2 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 -290 0 1 {name=dM31 lab=RESET}
C {lab_pin.sym} 1380 -260 0 0 {name=gM31 lab=TESTB}
C {lab_pin.sym} 1420 -230 0 1 {name=sM31 lab=NC3}
C {lab_pin.sym} 1420 -260 0 1 {name=bM31 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -120 0 0 {name=M32 W=2 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 -150 0 1 {name=dM32 lab=NC3}
C {lab_pin.sym} 1380 -120 0 0 {name=gM32 lab=PULSEB}
C {lab_pin.sym} 1420 -90 0 1 {name=sM32 lab=NC4}
C {lab_pin.sym} 1420 -120 0 1 {name=bM32 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 20 0 0 {name=M33 W=2 L=0.5 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 -10 0 1 {name=dM33 lab=NC4}
C {lab_pin.sym} 1380 20 0 0 {name=gM33 lab=ENV}
C {lab_pin.sym} 1420 50 0 1 {name=sM33 lab=VSS}
C {lab_pin.sym} 1420 20 0 1 {name=bM33 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -880 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -910 0 0 {name=l1 lab=SAMPLE}
C {lab_pin.sym} 1200 -850 0 0 {name=l2 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -800 0 0 {name=C2 model=cap_mim_m3_1 W=88 L=90 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -830 0 0 {name=l3 lab=SS}
C {lab_pin.sym} 1400 -770 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 -400 0 0 {name=R1 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -430 0 0 {name=l5 lab=TESTB}
C {lab_pin.sym} 200 -370 0 0 {name=l6 lab=RAMPED}
C {lab_pin.sym} 180 -400 0 0 {name=l7 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -260 0 0 {name=C3 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -290 0 0 {name=l8 lab=RAMPED}
C {lab_pin.sym} 200 -230 0 0 {name=l9 lab=VSS}
C {iopin.sym} -300 -1100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -1070 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -1040 0 0 {name=p3 lab=CLK}
C {ipin.sym} -300 -1010 0 0 {name=p4 lab=ENV}
C {ipin.sym} -300 -980 0 0 {name=p5 lab=TESTV}
C {opin.sym} -200 -1100 0 0 {name=p6 lab=SS}
C {opin.sym} -200 -1070 0 0 {name=p7 lab=PRESET}
