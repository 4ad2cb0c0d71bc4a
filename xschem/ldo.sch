v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -160 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -120 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -80 0 0 {name=p3 lab=IB}
C {ipin.sym} -400 -40 0 0 {name=p4 lab=ENV}
C {ipin.sym} -400 0 0 0 {name=p5 lab=ENVB}
C {ipin.sym} -400 40 0 0 {name=p6 lab=TESTV}
C {ipin.sym} -400 80 0 0 {name=p7 lab=VREF}
C {ipin.sym} -400 120 0 0 {name=p8 lab=VREF_LDO}
C {opin.sym} -400 160 0 0 {name=p9 lab=VIN}
T {Bias and enable} -60 -140 0 0 0.4 0.4 {}
T {Error amplifier} 380 -140 0 0 0.4 0.4 {}
T {Miller compensation} 1260 -140 0 0 0.4 0.4 {}
T {Trim mode} 1700 -140 0 0 0.4 0.4 {}
T {Pass device and current limit} 2140 -140 0 0 0.4 0.4 {}
T {Feedback} 2580 -140 0 0 0.4 0.4 {}
T {VIN decoupling} 3020 -140 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M1
W=4
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l11 lab=IB}
C {lab_pin.sym} 20 30 0 1 {name=l12 lab=IB}
C {lab_pin.sym} 20 0 0 1 {name=l13 lab=VDD}
T {IB diode, one 3 uA unit} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 260 0 0 {name=M2
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 230 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} -20 260 0 0 {name=l15 lab=ENV}
C {lab_pin.sym} 20 290 0 1 {name=l16 lab=IB}
C {lab_pin.sym} 20 260 0 1 {name=l17 lab=VDD}
T {IB to VDD when disabled} -60 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 520 0 0 {name=M3
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 490 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} -20 520 0 0 {name=l19 lab=ENV}
C {lab_pin.sym} 20 550 0 1 {name=l20 lab=PG}
C {lab_pin.sym} 20 520 0 1 {name=l21 lab=VDD}
T {pass gate to VDD when disabled} -60 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 780 0 0 {name=M4
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 750 0 1 {name=l22 lab=N1}
C {lab_pin.sym} -20 780 0 0 {name=l23 lab=ENVB}
C {lab_pin.sym} 20 810 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 20 780 0 1 {name=l25 lab=VSS}
T {holds M11 off when disabled} -60 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 0 0 0 {name=M5
W=16
L=2
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 460 -30 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=l27 lab=IB}
C {lab_pin.sym} 460 30 0 1 {name=l28 lab=TAIL}
C {lab_pin.sym} 460 0 0 1 {name=l29 lab=VDD}
T {tail, four units, 12 uA} 380 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 260 0 0 {name=M6
W=80
L=1
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 460 230 0 1 {name=l30 lab=TAIL}
C {lab_pin.sym} 420 260 0 0 {name=l31 lab=VREF_LDO}
C {lab_pin.sym} 460 290 0 1 {name=l32 lab=NM}
C {lab_pin.sym} 460 260 0 1 {name=l33 lab=TAIL}
T {wide for weak inversion} 380 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 520 0 0 {name=M7
W=80
L=1
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 460 490 0 1 {name=l34 lab=TAIL}
C {lab_pin.sym} 420 520 0 0 {name=l35 lab=VREF}
C {lab_pin.sym} 460 550 0 1 {name=l36 lab=NM}
C {lab_pin.sym} 460 520 0 1 {name=l37 lab=TAIL}
T {parallel to M6, the lower gate wins} 380 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 780 0 0 {name=M8
W=80
L=1
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 460 750 0 1 {name=l38 lab=TAIL}
C {lab_pin.sym} 420 780 0 0 {name=l39 lab=FB}
C {lab_pin.sym} 460 810 0 1 {name=l40 lab=N1}
C {lab_pin.sym} 460 780 0 1 {name=l41 lab=TAIL}
T {matches M6 and M7} 380 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 0 0 0 {name=M9
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 900 -30 0 1 {name=l42 lab=NM}
C {lab_pin.sym} 860 0 0 0 {name=l43 lab=NM}
C {lab_pin.sym} 900 30 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 900 0 0 1 {name=l45 lab=VSS}
T {mirror unit} 820 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 260 0 0 {name=M10
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 900 230 0 1 {name=l46 lab=N1}
C {lab_pin.sym} 860 260 0 0 {name=l47 lab=NM}
C {lab_pin.sym} 900 290 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 900 260 0 1 {name=l49 lab=VSS}
T {mirror unit} 820 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 520 0 0 {name=M11
W=7
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 900 490 0 1 {name=l50 lab=PG}
C {lab_pin.sym} 860 520 0 0 {name=l51 lab=N1}
C {lab_pin.sym} 900 550 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 900 520 0 1 {name=l53 lab=VSS}
T {3.5 x M10, 21 uA at balance} 820 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 880 780 0 0 {name=M12
W=28
L=2
nf=7
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 900 750 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 860 780 0 0 {name=l55 lab=IB}
C {lab_pin.sym} 900 810 0 1 {name=l56 lab=PG}
C {lab_pin.sym} 900 780 0 1 {name=l57 lab=VDD}
T {seven units, 21 uA} 820 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1320 0 0 0 {name=R1
W=0.35
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1320 -30 0 1 {name=l58 lab=N1}
C {lab_pin.sym} 1320 30 0 1 {name=l59 lab=NZ}
C {lab_pin.sym} 1300 0 0 0 {name=l60 lab=VSS}
T {58k, sets the gain above the zero} 1260 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 260 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 1320 230 0 1 {name=l61 lab=NZT}
C {lab_pin.sym} 1320 290 0 1 {name=l62 lab=PG}
T {0.5 pF, zero near 5 MHz} 1260 310 0 0 0.2 0.2 {}
C {capa.sym} 1320 520 0 0 {name=C2
m=1
value=3.1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1320 490 0 1 {name=l63 lab=PG}
C {lab_pin.sym} 1320 550 0 1 {name=l64 lab=VSS}
T {estimated parasitic, C1 bottom plate to substrate} 1260 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1320 780 0 0 {name=R6
W=0.35
L=240
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1320 750 0 1 {name=l65 lab=NZ}
C {lab_pin.sym} 1320 810 0 1 {name=l66 lab=NZT}
C {lab_pin.sym} 1300 780 0 0 {name=l67 lab=VSS}
T {adds 240k in trim mode} 1260 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1320 1040 0 0 {name=M18
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1340 1010 0 1 {name=l68 lab=NZ}
C {lab_pin.sym} 1300 1040 0 0 {name=l69 lab=TB}
C {lab_pin.sym} 1340 1070 0 1 {name=l70 lab=NZT}
C {lab_pin.sym} 1340 1040 0 1 {name=l71 lab=VSS}
T {shorts R6 outside trim mode} 1260 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1760 0 0 0 {name=M19
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1780 -30 0 1 {name=l72 lab=VDD}
C {lab_pin.sym} 1740 0 0 0 {name=l73 lab=TESTV}
C {lab_pin.sym} 1780 30 0 1 {name=l74 lab=TB}
C {lab_pin.sym} 1780 0 0 1 {name=l75 lab=VDD}
T {TESTV inverter} 1700 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1760 260 0 0 {name=M20
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1780 230 0 1 {name=l76 lab=TB}
C {lab_pin.sym} 1740 260 0 0 {name=l77 lab=TESTV}
C {lab_pin.sym} 1780 290 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 1780 260 0 1 {name=l79 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1760 520 0 0 {name=R5
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1760 490 0 1 {name=l80 lab=VIN}
C {lab_pin.sym} 1760 550 0 1 {name=l81 lab=BL}
C {lab_pin.sym} 1740 520 0 0 {name=l82 lab=VSS}
T {bleeder, about 43 uA at 2.2 V} 1700 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1760 780 0 0 {name=M16
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1780 750 0 1 {name=l83 lab=BL}
C {lab_pin.sym} 1740 780 0 0 {name=l84 lab=TESTV}
C {lab_pin.sym} 1780 810 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 1780 780 0 1 {name=l86 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 0 0 0 {name=M13
W=300
L=0.5
nf=30
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2220 -30 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 2180 0 0 0 {name=l88 lab=PG}
C {lab_pin.sym} 2220 30 0 1 {name=l89 lab=VIN}
C {lab_pin.sym} 2220 0 0 1 {name=l90 lab=VDD}
T {wide for gm at 0.2 mA load} 2140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 260 0 0 {name=M14
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2220 230 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 2180 260 0 0 {name=l92 lab=PG}
C {lab_pin.sym} 2220 290 0 1 {name=l93 lab=SNS}
C {lab_pin.sym} 2220 260 0 1 {name=l94 lab=VDD}
T {senses 1/300 of M13} 2140 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 520 0 0 {name=R2
W=0.35
L=33
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2200 490 0 1 {name=l95 lab=SNS}
C {lab_pin.sym} 2200 550 0 1 {name=l96 lab=VSS}
C {lab_pin.sym} 2180 520 0 0 {name=l97 lab=VSS}
T {M15 trips near 6 to 9 mA} 2140 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 780 0 0 {name=M15
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2220 750 0 1 {name=l98 lab=N1}
C {lab_pin.sym} 2180 780 0 0 {name=l99 lab=SNS}
C {lab_pin.sym} 2220 810 0 1 {name=l100 lab=VSS}
C {lab_pin.sym} 2220 780 0 1 {name=l101 lab=VSS}
T {pulls N1 down over the limit} 2140 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2640 0 0 0 {name=R3
W=0.35
L=600
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2640 -30 0 1 {name=l102 lab=VIN}
C {lab_pin.sym} 2640 30 0 1 {name=l103 lab=FB}
C {lab_pin.sym} 2620 0 0 0 {name=l104 lab=VSS}
T {600k, 1.8 uA at 2.2 V} 2580 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2640 260 0 0 {name=R4
W=0.35
L=600
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2640 230 0 1 {name=l105 lab=FB}
C {lab_pin.sym} 2640 290 0 1 {name=l106 lab=VSS}
C {lab_pin.sym} 2620 260 0 0 {name=l107 lab=VSS}
T {600k} 2580 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2640 520 0 0 {name=C3 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 2640 490 0 1 {name=l108 lab=FB}
C {lab_pin.sym} 2640 550 0 1 {name=l109 lab=VIN}
T {1 pF, holds the gain of 2 at high frequency} 2580 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2640 780 0 0 {name=C4 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 2640 750 0 1 {name=l110 lab=FB}
C {lab_pin.sym} 2640 810 0 1 {name=l111 lab=VSS}
T {1 pF} 2580 830 0 0 0.2 0.2 {}
C {capa.sym} 2640 1040 0 0 {name=C5
m=1
value=5.8f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2640 1010 0 1 {name=l112 lab=VIN}
C {lab_pin.sym} 2640 1070 0 1 {name=l113 lab=VSS}
T {estimated parasitic, C3 bottom plate to substrate} 2580 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3080 0 0 0 {name=M17
W=3480
L=20
nf=174
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 3100 -30 0 1 {name=l114 lab=VSS}
C {lab_pin.sym} 3060 0 0 0 {name=l115 lab=VIN}
C {lab_pin.sym} 3100 30 0 1 {name=l116 lab=VSS}
C {lab_pin.sym} 3100 0 0 1 {name=l117 lab=VSS}
T {200 pF in inversion} 3020 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 1100 0 0 {name=C6 model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 1070 0 1 {name=l118 lab=SNS}
C {lab_pin.sym} 2200 1130 0 1 {name=l119 lab=SNSC}
T {3 pF, rolls off the limit loop near 300 MHz} 2140 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 1360 0 0 {name=R7
W=1.41
L=4.23
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2200 1330 0 1 {name=l120 lab=SNSC}
C {lab_pin.sym} 2200 1390 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 2180 1360 0 0 {name=l122 lab=VSS}
T {3 squares at a kit width, about 1.3 kohm with its ends: zero near 40 MHz keeps the gain down} 2140 1410 0 0 0.2 0.2 {}
