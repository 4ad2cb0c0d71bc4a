v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Resistor string} 0 -1000 0 0 0.4 0.4 {}
T {Compensation} 400 -1000 0 0 0.4 0.4 {}
T {Tap tree} 800 -1000 0 0 0.4 0.4 {}
T {Trim buffers on VDD18} 1800 -1000 0 0 0.4 0.4 {}
T {eight 274 kohm segments, 2.19 Mohm above T31} 40 -900 0 0 0.2 0.2 {}
T {31 steps of 570 ohm,
19 mV of VOUT each} 40 -650 0 0 0.2 0.2 {}
T {291 kohm, so that code 16
(tap 15) gives 10.0 V} 40 -420 0 0 0.2 0.2 {}
T {C_ff = 2 pF as two 4 pF in series,
each holds 4.4 V at 10 V;
the middle is tied to U3 so that both
halves keep their share at DC} 440 -900 0 0 0.2 0.2 {}
T {C_tap / C_ff = 2.2 Mohm / 0.30 Mohm,
flat ratio from DC to past 2 MHz} 440 -560 0 0 0.2 0.2 {}
T {estimated bottom-plate parasitics,
0.6 % of each MIM} 440 -320 0 0 0.2 0.2 {}
T {PMOS pass gates carry the taps near 1.2 V;
the minimum NMOS beside each one keeps VFB defined
while VOUT is still under about 4 V at start-up} 840 -900 0 0 0.2 0.2 {}
T {tap = 31 - code, so a higher code
raises VOUT; TRIM high picks the even side} 840 -780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -800 0 0 {name=RU[7:0] W=0.35 L=274.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -830 0 0 {name=l1 lab=VOUT,U[6:0]}
C {lab_pin.sym} 0 -770 0 0 {name=l2 lab=U[6:0],T[31]}
C {lab_pin.sym} -20 -800 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -560 0 0 {name=RT[30:0] W=2 L=2.28 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -590 0 0 {name=l4 lab=T[31:1]}
C {lab_pin.sym} 0 -530 0 0 {name=l5 lab=T[30:0]}
C {lab_pin.sym} -20 -560 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -320 0 0 {name=RB W=0.35 L=292.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -350 0 0 {name=l7 lab=T[0]}
C {lab_pin.sym} 0 -290 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} -20 -320 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -800 0 0 {name=C1 model=cap_mim_m3_1 W=41 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -830 0 0 {name=l10 lab=VOUT}
C {lab_pin.sym} 400 -770 0 0 {name=l11 lab=U[3]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -660 0 0 {name=C2 model=cap_mim_m3_1 W=41 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -690 0 0 {name=l12 lab=U[3]}
C {lab_pin.sym} 400 -630 0 0 {name=l13 lab=T[15]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -460 0 0 {name=C3 model=cap_mim_m3_1 W=70 L=105 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -490 0 0 {name=l14 lab=T[15]}
C {lab_pin.sym} 400 -430 0 0 {name=l15 lab=VSS}
C {capa.sym} 400 -260 0 0 {name=C4 value=24f m=1}
C {lab_pin.sym} 400 -290 0 0 {name=l16 lab=U[3]}
C {lab_pin.sym} 400 -230 0 0 {name=l17 lab=VSS}
C {capa.sym} 600 -260 0 0 {name=C5 value=24f m=1}
C {lab_pin.sym} 600 -290 0 0 {name=l18 lab=T[15]}
C {lab_pin.sym} 600 -230 0 0 {name=l19 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -640 0 0 {name=MA0[15:0] W=1 L=0.15 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -670 0 1 {name=l20 lab=T[30:0:2]}
C {lab_pin.sym} 780 -640 0 0 {name=l21 lab=TRIMB[0]}
C {lab_pin.sym} 820 -610 0 1 {name=l22 lab=A[15:0]}
C {lab_pin.sym} 820 -640 0 1 {name=l23 lab=VDD18}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -640 0 0 {name=MA1[15:0] W=1 L=0.15 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -670 0 1 {name=l24 lab=T[31:1:2]}
C {lab_pin.sym} 980 -640 0 0 {name=l25 lab=TRIMT[0]}
C {lab_pin.sym} 1020 -610 0 1 {name=l26 lab=A[15:0]}
C {lab_pin.sym} 1020 -640 0 1 {name=l27 lab=VDD18}
C {sky130_fd_pr/pfet_01v8.sym} 800 -480 0 0 {name=MB0[7:0] W=1 L=0.15 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -510 0 1 {name=l28 lab=A[14:0:2]}
C {lab_pin.sym} 780 -480 0 0 {name=l29 lab=TRIMB[1]}
C {lab_pin.sym} 820 -450 0 1 {name=l30 lab=B[7:0]}
C {lab_pin.sym} 820 -480 0 1 {name=l31 lab=VDD18}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -480 0 0 {name=MB1[7:0] W=1 L=0.15 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -510 0 1 {name=l32 lab=A[15:1:2]}
C {lab_pin.sym} 980 -480 0 0 {name=l33 lab=TRIMT[1]}
C {lab_pin.sym} 1020 -450 0 1 {name=l34 lab=B[7:0]}
C {lab_pin.sym} 1020 -480 0 1 {name=l35 lab=VDD18}
C {sky130_fd_pr/pfet_01v8.sym} 800 -320 0 0 {name=MC0[3:0] W=1 L=0.15 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -350 0 1 {name=l36 lab=B[6:0:2]}
C {lab_pin.sym} 780 -320 0 0 {name=l37 lab=TRIMB[2]}
C {lab_pin.sym} 820 -290 0 1 {name=l38 lab=C[3:0]}
C {lab_pin.sym} 820 -320 0 1 {name=l39 lab=VDD18}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -320 0 0 {name=MC1[3:0] W=1 L=0.15 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -350 0 1 {name=l40 lab=B[7:1:2]}
C {lab_pin.sym} 980 -320 0 0 {name=l41 lab=TRIMT[2]}
C {lab_pin.sym} 1020 -290 0 1 {name=l42 lab=C[3:0]}
C {lab_pin.sym} 1020 -320 0 1 {name=l43 lab=VDD18}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -640 0 0 {name=MD0[1:0] W=1 L=0.15 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -670 0 1 {name=l44 lab=C[2:0:2]}
C {lab_pin.sym} 1180 -640 0 0 {name=l45 lab=TRIMB[3]}
C {lab_pin.sym} 1220 -610 0 1 {name=l46 lab=D[1:0]}
C {lab_pin.sym} 1220 -640 0 1 {name=l47 lab=VDD18}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -640 0 0 {name=MD1[1:0] W=1 L=0.15 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -670 0 1 {name=l48 lab=C[3:1:2]}
C {lab_pin.sym} 1380 -640 0 0 {name=l49 lab=TRIMT[3]}
C {lab_pin.sym} 1420 -610 0 1 {name=l50 lab=D[1:0]}
C {lab_pin.sym} 1420 -640 0 1 {name=l51 lab=VDD18}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -480 0 0 {name=ME0 W=1 L=0.15 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -510 0 1 {name=l52 lab=D[0]}
C {lab_pin.sym} 1180 -480 0 0 {name=l53 lab=TRIMB[4]}
C {lab_pin.sym} 1220 -450 0 1 {name=l54 lab=VFB}
C {lab_pin.sym} 1220 -480 0 1 {name=l55 lab=VDD18}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -480 0 0 {name=ME1 W=1 L=0.15 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -510 0 1 {name=l56 lab=D[1]}
C {lab_pin.sym} 1380 -480 0 0 {name=l57 lab=TRIMT[4]}
C {lab_pin.sym} 1420 -450 0 1 {name=l58 lab=VFB}
C {lab_pin.sym} 1420 -480 0 1 {name=l59 lab=VDD18}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -800 0 0 {name=MIP[4:0] W=2 L=0.15 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -830 0 1 {name=l60 lab=VDD18}
C {lab_pin.sym} 1780 -800 0 0 {name=l61 lab=TRIM[4:0]}
C {lab_pin.sym} 1820 -770 0 1 {name=l62 lab=TRIMB[4:0]}
C {lab_pin.sym} 1820 -800 0 1 {name=l63 lab=VDD18}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -680 0 0 {name=MIN[4:0] W=1 L=0.15 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -710 0 1 {name=l64 lab=TRIMB[4:0]}
C {lab_pin.sym} 1780 -680 0 0 {name=l65 lab=TRIM[4:0]}
C {lab_pin.sym} 1820 -650 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 1820 -680 0 1 {name=l67 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -800 0 0 {name=MTP[4:0] W=2 L=0.15 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -830 0 1 {name=l68 lab=VDD18}
C {lab_pin.sym} 1980 -800 0 0 {name=l69 lab=TRIMB[4:0]}
C {lab_pin.sym} 2020 -770 0 1 {name=l70 lab=TRIMT[4:0]}
C {lab_pin.sym} 2020 -800 0 1 {name=l71 lab=VDD18}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -680 0 0 {name=MTN[4:0] W=1 L=0.15 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -710 0 1 {name=l72 lab=TRIMT[4:0]}
C {lab_pin.sym} 1980 -680 0 0 {name=l73 lab=TRIMB[4:0]}
C {lab_pin.sym} 2020 -650 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 2020 -680 0 1 {name=l75 lab=VSS}
C {iopin.sym} -300 -900 0 0 {name=p1 lab=VOUT}
C {iopin.sym} -300 -870 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -840 0 0 {name=p3 lab=VDD18}
C {ipin.sym} -300 -810 0 0 {name=p4 lab=TRIM[4:0]}
C {opin.sym} -220 -900 0 0 {name=p5 lab=VFB}
C {sky130_fd_pr/nfet_01v8.sym} 800 460 0 0 {name=NA0[15:0] W=0.42 L=0.15 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 430 0 1 {name=l1000 lab=T[30:0:2]}
C {lab_pin.sym} 780 460 0 0 {name=l1001 lab=TRIMT[0]}
C {lab_pin.sym} 820 490 0 1 {name=l1002 lab=A[15:0]}
C {lab_pin.sym} 820 460 0 1 {name=l1003 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 460 0 0 {name=NA1[15:0] W=0.42 L=0.15 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 430 0 1 {name=l1004 lab=T[31:1:2]}
C {lab_pin.sym} 980 460 0 0 {name=l1005 lab=TRIMB[0]}
C {lab_pin.sym} 1020 490 0 1 {name=l1006 lab=A[15:0]}
C {lab_pin.sym} 1020 460 0 1 {name=l1007 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 620 0 0 {name=NB0[7:0] W=0.42 L=0.15 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 590 0 1 {name=l1008 lab=A[14:0:2]}
C {lab_pin.sym} 780 620 0 0 {name=l1009 lab=TRIMT[1]}
C {lab_pin.sym} 820 650 0 1 {name=l1010 lab=B[7:0]}
C {lab_pin.sym} 820 620 0 1 {name=l1011 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 620 0 0 {name=NB1[7:0] W=0.42 L=0.15 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 590 0 1 {name=l1012 lab=A[15:1:2]}
C {lab_pin.sym} 980 620 0 0 {name=l1013 lab=TRIMB[1]}
C {lab_pin.sym} 1020 650 0 1 {name=l1014 lab=B[7:0]}
C {lab_pin.sym} 1020 620 0 1 {name=l1015 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 780 0 0 {name=NC0[3:0] W=0.42 L=0.15 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 750 0 1 {name=l1016 lab=B[6:0:2]}
C {lab_pin.sym} 780 780 0 0 {name=l1017 lab=TRIMT[2]}
C {lab_pin.sym} 820 810 0 1 {name=l1018 lab=C[3:0]}
C {lab_pin.sym} 820 780 0 1 {name=l1019 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 780 0 0 {name=NC1[3:0] W=0.42 L=0.15 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 750 0 1 {name=l1020 lab=B[7:1:2]}
C {lab_pin.sym} 980 780 0 0 {name=l1021 lab=TRIMB[2]}
C {lab_pin.sym} 1020 810 0 1 {name=l1022 lab=C[3:0]}
C {lab_pin.sym} 1020 780 0 1 {name=l1023 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 460 0 0 {name=ND0[1:0] W=0.42 L=0.15 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 430 0 1 {name=l1024 lab=C[2:0:2]}
C {lab_pin.sym} 1180 460 0 0 {name=l1025 lab=TRIMT[3]}
C {lab_pin.sym} 1220 490 0 1 {name=l1026 lab=D[1:0]}
C {lab_pin.sym} 1220 460 0 1 {name=l1027 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 460 0 0 {name=ND1[1:0] W=0.42 L=0.15 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 430 0 1 {name=l1028 lab=C[3:1:2]}
C {lab_pin.sym} 1380 460 0 0 {name=l1029 lab=TRIMB[3]}
C {lab_pin.sym} 1420 490 0 1 {name=l1030 lab=D[1:0]}
C {lab_pin.sym} 1420 460 0 1 {name=l1031 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 620 0 0 {name=NE0 W=0.42 L=0.15 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 590 0 1 {name=l1032 lab=D[0]}
C {lab_pin.sym} 1180 620 0 0 {name=l1033 lab=TRIMT[4]}
C {lab_pin.sym} 1220 650 0 1 {name=l1034 lab=VFB}
C {lab_pin.sym} 1220 620 0 1 {name=l1035 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 620 0 0 {name=NE1 W=0.42 L=0.15 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 590 0 1 {name=l1036 lab=D[1]}
C {lab_pin.sym} 1380 620 0 0 {name=l1037 lab=TRIMB[4]}
C {lab_pin.sym} 1420 650 0 1 {name=l1038 lab=VFB}
C {lab_pin.sym} 1420 620 0 1 {name=l1039 lab=VSS}
T {Tap tree, NMOS half} 800 100 0 0 0.4 0.4 {}
