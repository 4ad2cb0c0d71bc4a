v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1000 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -960 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -920 0 0 {name=p3 lab=IB}
C {ipin.sym} -400 -880 0 0 {name=p4 lab=ENV}
C {ipin.sym} -400 -840 0 0 {name=p5 lab=ENVB}
C {ipin.sym} -400 -800 0 0 {name=p6 lab=TESTV}
C {ipin.sym} -400 -760 0 0 {name=p7 lab=TESTVB}
C {ipin.sym} -400 -720 0 0 {name=p8 lab=PRESET}
C {ipin.sym} -400 -680 0 0 {name=p9 lab=VREF}
C {ipin.sym} -400 -640 0 0 {name=p10 lab=SS}
C {ipin.sym} -400 -600 0 0 {name=p11 lab=VFB}
C {opin.sym} -400 -560 0 0 {name=p12 lab=VREF_LDO}
C {opin.sym} -400 -520 0 0 {name=p13 lab=PRE}
T {Bias} -60 -130 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MB1
W=20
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
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=IB}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {low overdrive, tail headroom at 3.0 V} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 0 0 0 {name=MB2
W=10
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
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=NBIAS}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=VDD}
T {1.5 uA} 380 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 0 0 0 {name=MB3
W=2
L=2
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
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=NBIAS}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=NBIAS}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=VSS}
T {one third of M5 and M6} 800 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 0 0 0 {name=MB4
W=5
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
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=IB}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=NCAS}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=VDD}
T {0.75 uA} 1220 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 280 0 0 {name=MB5
W=1
L=12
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
C {lab_pin.sym} 20 250 0 1 {name=l17 lab=NCAS}
C {lab_pin.sym} -20 280 0 0 {name=l18 lab=NCAS}
C {lab_pin.sym} 20 310 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 280 0 1 {name=l20 lab=VSS}
T {long diode, M5 and M6 kept saturated} -40 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 280 0 0 {name=MB6
W=1
L=2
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
C {lab_pin.sym} 440 250 0 1 {name=l21 lab=PCAS}
C {lab_pin.sym} 400 280 0 0 {name=l22 lab=NBIAS}
C {lab_pin.sym} 440 310 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 440 280 0 1 {name=l24 lab=VSS}
T {0.75 uA} 380 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 280 0 0 {name=MB7
W=1
L=6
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
C {lab_pin.sym} 860 250 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 820 280 0 0 {name=l26 lab=PCAS}
C {lab_pin.sym} 860 310 0 1 {name=l27 lab=PCAS}
C {lab_pin.sym} 860 280 0 1 {name=l28 lab=VDD}
T {long diode, M9 and M10 kept saturated} 800 330 0 0 0.2 0.2 {}
T {Input pair} -60 670 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 800 0 0 {name=M1
W=40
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
C {lab_pin.sym} 20 770 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l30 lab=IB}
C {lab_pin.sym} 20 830 0 1 {name=l31 lab=TAIL}
C {lab_pin.sym} 20 800 0 1 {name=l32 lab=VDD}
T {6 uA tail, 1.4 V/us into C1} -40 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 800 0 0 {name=M2
W=12
L=2
nf=2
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
C {lab_pin.sym} 440 770 0 1 {name=l33 lab=TAIL}
C {lab_pin.sym} 400 800 0 0 {name=l34 lab=VFB}
C {lab_pin.sym} 440 830 0 1 {name=l35 lab=FOLD_FB}
C {lab_pin.sym} 440 800 0 1 {name=l36 lab=TAIL}
T {26 uS at 2 uA, near weak inversion} 380 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 800 0 0 {name=M3
W=12
L=2
nf=2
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
C {lab_pin.sym} 860 770 0 1 {name=l37 lab=TAIL}
C {lab_pin.sym} 820 800 0 0 {name=l38 lab=VREF}
C {lab_pin.sym} 860 830 0 1 {name=l39 lab=FOLD_REF}
C {lab_pin.sym} 860 800 0 1 {name=l40 lab=TAIL}
T {lower of VREF and SS takes the tail} 800 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 800 0 0 {name=M4
W=12
L=2
nf=2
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
C {lab_pin.sym} 1280 770 0 1 {name=l41 lab=TAIL}
C {lab_pin.sym} 1240 800 0 0 {name=l42 lab=SS_GATE}
C {lab_pin.sym} 1280 830 0 1 {name=l43 lab=FOLD_REF}
C {lab_pin.sym} 1280 800 0 1 {name=l44 lab=TAIL}
T {wells on TAIL for headroom at 3.0 V} 1220 850 0 0 0.2 0.2 {}
T {Folded cascode} -60 1270 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1400 0 0 {name=M5
W=6
L=2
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
C {lab_pin.sym} 20 1370 0 1 {name=l45 lab=FOLD_FB}
C {lab_pin.sym} -20 1400 0 0 {name=l46 lab=NBIAS}
C {lab_pin.sym} 20 1430 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 20 1400 0 1 {name=l48 lab=VSS}
T {4.5 uA sinks leave 1.5 uA in each cascode} -40 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 1400 0 0 {name=M6
W=6
L=2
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
C {lab_pin.sym} 440 1370 0 1 {name=l49 lab=FOLD_REF}
C {lab_pin.sym} 400 1400 0 0 {name=l50 lab=NBIAS}
C {lab_pin.sym} 440 1430 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 440 1400 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 1400 0 0 {name=M7
W=4
L=1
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
C {lab_pin.sym} 860 1370 0 1 {name=l53 lab=AMP_OUT}
C {lab_pin.sym} 820 1400 0 0 {name=l54 lab=NCAS}
C {lab_pin.sym} 860 1430 0 1 {name=l55 lab=FOLD_FB}
C {lab_pin.sym} 860 1400 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 1400 0 0 {name=M8
W=4
L=1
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
C {lab_pin.sym} 1280 1370 0 1 {name=l57 lab=MIRROR}
C {lab_pin.sym} 1240 1400 0 0 {name=l58 lab=NCAS}
C {lab_pin.sym} 1280 1430 0 1 {name=l59 lab=FOLD_REF}
C {lab_pin.sym} 1280 1400 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1680 0 0 {name=M9
W=8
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
C {lab_pin.sym} 20 1650 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} -20 1680 0 0 {name=l62 lab=MIRROR}
C {lab_pin.sym} 20 1710 0 1 {name=l63 lab=TOP_OUT}
C {lab_pin.sym} 20 1680 0 1 {name=l64 lab=VDD}
T {wide for low saturation voltage} -40 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 1680 0 0 {name=M10
W=8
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
C {lab_pin.sym} 440 1650 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 400 1680 0 0 {name=l66 lab=MIRROR}
C {lab_pin.sym} 440 1710 0 1 {name=l67 lab=TOP_MIR}
C {lab_pin.sym} 440 1680 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 1680 0 0 {name=M11
W=8
L=1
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
C {lab_pin.sym} 860 1650 0 1 {name=l69 lab=TOP_OUT}
C {lab_pin.sym} 820 1680 0 0 {name=l70 lab=PCAS}
C {lab_pin.sym} 860 1710 0 1 {name=l71 lab=AMP_OUT}
C {lab_pin.sym} 860 1680 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 1680 0 0 {name=M12
W=8
L=1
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
C {lab_pin.sym} 1280 1650 0 1 {name=l73 lab=TOP_MIR}
C {lab_pin.sym} 1240 1680 0 0 {name=l74 lab=PCAS}
C {lab_pin.sym} 1280 1710 0 1 {name=l75 lab=MIRROR}
C {lab_pin.sym} 1280 1680 0 1 {name=l76 lab=VDD}
T {Mode switches} 1840 -130 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 0 0 0 {name=M13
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
C {lab_pin.sym} 1920 -30 0 1 {name=l77 lab=AMP_OUT}
C {lab_pin.sym} 1880 0 0 0 {name=l78 lab=TESTVB}
C {lab_pin.sym} 1920 30 0 1 {name=l79 lab=VREF_LDO}
C {lab_pin.sym} 1920 0 0 1 {name=l80 lab=VSS}
T {normal mode output} 1860 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2320 0 0 0 {name=M14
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2340 -30 0 1 {name=l81 lab=AMP_OUT}
C {lab_pin.sym} 2300 0 0 0 {name=l82 lab=TESTV}
C {lab_pin.sym} 2340 30 0 1 {name=l83 lab=VREF_LDO}
C {lab_pin.sym} 2340 0 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2740 0 0 0 {name=M15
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
C {lab_pin.sym} 2760 -30 0 1 {name=l85 lab=AMP_OUT}
C {lab_pin.sym} 2720 0 0 0 {name=l86 lab=TESTV}
C {lab_pin.sym} 2760 30 0 1 {name=l87 lab=PRE}
C {lab_pin.sym} 2760 0 0 1 {name=l88 lab=VSS}
T {trim mode output} 2700 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3160 0 0 0 {name=M16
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 3180 -30 0 1 {name=l89 lab=AMP_OUT}
C {lab_pin.sym} 3140 0 0 0 {name=l90 lab=TESTVB}
C {lab_pin.sym} 3180 30 0 1 {name=l91 lab=PRE}
C {lab_pin.sym} 3180 0 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 280 0 0 {name=M17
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
C {lab_pin.sym} 1920 250 0 1 {name=l93 lab=PRE}
C {lab_pin.sym} 1880 280 0 0 {name=l94 lab=TESTVB}
C {lab_pin.sym} 1920 310 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1920 280 0 1 {name=l96 lab=VSS}
T {PRE held low outside trim} 1860 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2320 280 0 0 {name=M18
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
C {lab_pin.sym} 2340 250 0 1 {name=l97 lab=SS}
C {lab_pin.sym} 2300 280 0 0 {name=l98 lab=TESTVB}
C {lab_pin.sym} 2340 310 0 1 {name=l99 lab=SS_GATE}
C {lab_pin.sym} 2340 280 0 1 {name=l100 lab=VSS}
T {soft start input} 2280 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2740 280 0 0 {name=M19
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2760 250 0 1 {name=l101 lab=SS}
C {lab_pin.sym} 2720 280 0 0 {name=l102 lab=TESTV}
C {lab_pin.sym} 2760 310 0 1 {name=l103 lab=SS_GATE}
C {lab_pin.sym} 2760 280 0 1 {name=l104 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3160 280 0 0 {name=M20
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
C {lab_pin.sym} 3180 250 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 3140 280 0 0 {name=l106 lab=TESTVB}
C {lab_pin.sym} 3180 310 0 1 {name=l107 lab=SS_GATE}
C {lab_pin.sym} 3180 280 0 1 {name=l108 lab=VDD}
T {M4 off in trim, soft start held at 0} 3120 330 0 0 0.2 0.2 {}
T {Preset and enable} 1840 570 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 700 0 0 {name=M21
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
C {lab_pin.sym} 1920 670 0 1 {name=l109 lab=VREF_LDO}
C {lab_pin.sym} 1880 700 0 0 {name=l110 lab=PRESET}
C {lab_pin.sym} 1920 730 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1920 700 0 1 {name=l112 lab=VSS}
T {only 0.1 pF here, C1 is behind R1} 1860 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2320 700 0 0 {name=M22
W=10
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
C {lab_pin.sym} 2340 670 0 1 {name=l113 lab=COMP}
C {lab_pin.sym} 2300 700 0 0 {name=l114 lab=PRESET}
C {lab_pin.sym} 2340 730 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 2340 700 0 1 {name=l116 lab=VSS}
T {about 0.5 kohm, empties C1 within 25 ns} 2280 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2740 700 0 0 {name=M23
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
C {lab_pin.sym} 2760 670 0 1 {name=l117 lab=VREF_LDO}
C {lab_pin.sym} 2720 700 0 0 {name=l118 lab=ENVB}
C {lab_pin.sym} 2760 730 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 2760 700 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3160 700 0 0 {name=M24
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
C {lab_pin.sym} 3180 670 0 1 {name=l121 lab=COMP}
C {lab_pin.sym} 3140 700 0 0 {name=l122 lab=ENVB}
C {lab_pin.sym} 3180 730 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 3180 700 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 980 0 0 {name=M25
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
C {lab_pin.sym} 1920 950 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 1880 980 0 0 {name=l126 lab=ENV}
C {lab_pin.sym} 1920 1010 0 1 {name=l127 lab=IB}
C {lab_pin.sym} 1920 980 0 1 {name=l128 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2320 980 0 0 {name=M26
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
C {lab_pin.sym} 2340 950 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 2300 980 0 0 {name=l130 lab=ENV}
C {lab_pin.sym} 2340 1010 0 1 {name=l131 lab=PCAS}
C {lab_pin.sym} 2340 980 0 1 {name=l132 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2740 980 0 0 {name=M27
W=1
L=8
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
C {lab_pin.sym} 2760 950 0 1 {name=l133 lab=NBIAS}
C {lab_pin.sym} 2720 980 0 0 {name=l134 lab=ENVB}
C {lab_pin.sym} 2760 1010 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 2760 980 0 1 {name=l136 lab=VSS}
T {slow, holds fold nodes at VSS while NCAS falls} 2700 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3160 980 0 0 {name=M28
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
C {lab_pin.sym} 3180 950 0 1 {name=l137 lab=NCAS}
C {lab_pin.sym} 3140 980 0 0 {name=l138 lab=ENVB}
C {lab_pin.sym} 3180 1010 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 3180 980 0 1 {name=l140 lab=VSS}
T {Compensation} 1840 1270 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 1900 1400 0 0 {name=R1 W=0.69 L=146 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1900 1370 0 1 {name=l141 lab=VREF_LDO}
C {lab_pin.sym} 1900 1430 0 1 {name=l142 lab=COMP}
C {lab_pin.sym} 1880 1400 0 0 {name=l143 lab=VSS}
T {70 kohm, zero at the 0.5 MHz pump pole} 1860 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2320 1400 0 0 {name=C1 model=cap_mim_m3_1 W=47 L=47 MF=1 spiceprefix=X}
C {lab_pin.sym} 2320 1370 0 1 {name=l144 lab=COMP}
C {lab_pin.sym} 2320 1430 0 1 {name=l145 lab=VSS}
T {4.4 pF, gm over C sets a 1 MHz crossover} 2280 1450 0 0 0.2 0.2 {}
T {VREF_LDO clamp} 1840 1570 0 0 0.4 0.4 {}
T {followers shift VREF_LDO and VREF down by one VGS each;
280 kohm and 0.75 uA lift the VREF side by 0.19 V} 1880 1640 0 0 0.2 0.2 {}
T {the pair hands its 6 uA to the sink once VREF_LDO passes
about 1.4 V, where the LDO already holds VIN near 2.4 V;
it bounds the wind-up of C1 while the pump lags at start} 2700 1640 0 0 0.2 0.2 {}
T {6 uA tail, more than the amplifier can source} 2700 2200 0 0 0.2 0.2 {}
T {40 um pair in weak inversion, so 0.25 V below
the clamp the sink leaks under 20 nA} 3540 2200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 1800 0 0 {name=MCF1 W=2 L=2 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1920 1770 0 1 {name=dMCF1 lab=VDD}
C {lab_pin.sym} 1880 1800 0 0 {name=gMCF1 lab=VREF_LDO}
C {lab_pin.sym} 1920 1830 0 1 {name=sMCF1 lab=CLAMP_SENSE}
C {lab_pin.sym} 1920 1800 0 1 {name=bMCF1 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 2000 0 0 {name=MCF2 W=1 L=2 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1920 1970 0 1 {name=dMCF2 lab=CLAMP_SENSE}
C {lab_pin.sym} 1880 2000 0 0 {name=gMCF2 lab=NBIAS}
C {lab_pin.sym} 1920 2030 0 1 {name=sMCF2 lab=VSS}
C {lab_pin.sym} 1920 2000 0 1 {name=bMCF2 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2320 1800 0 0 {name=MCF3 W=2 L=2 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2340 1770 0 1 {name=dMCF3 lab=CLAMP_STACK}
C {lab_pin.sym} 2300 1800 0 0 {name=gMCF3 lab=VREF}
C {lab_pin.sym} 2340 1830 0 1 {name=sMCF3 lab=CLAMP_REF}
C {lab_pin.sym} 2340 1800 0 1 {name=bMCF3 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2320 2000 0 0 {name=MCF4 W=2 L=2 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2340 1970 0 1 {name=dMCF4 lab=CLAMP_REF}
C {lab_pin.sym} 2300 2000 0 0 {name=gMCF4 lab=NBIAS}
C {lab_pin.sym} 2340 2030 0 1 {name=sMCF4 lab=VSS}
C {lab_pin.sym} 2340 2000 0 1 {name=bMCF4 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2320 1560 0 0 {name=MCF5 W=5 L=2 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2340 1530 0 1 {name=sMCF5 lab=VDD}
C {lab_pin.sym} 2300 1560 0 0 {name=gMCF5 lab=IB}
C {lab_pin.sym} 2340 1590 0 1 {name=dMCF5 lab=CLAMP_HIGH}
C {lab_pin.sym} 2340 1560 0 1 {name=bMCF5 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2740 1800 0 0 {name=MCT W=40 L=2 nf=4 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2760 1770 0 1 {name=sMCT lab=VDD}
C {lab_pin.sym} 2720 1800 0 0 {name=gMCT lab=IB}
C {lab_pin.sym} 2760 1830 0 1 {name=dMCT lab=CLAMP_TAIL}
C {lab_pin.sym} 2760 1800 0 1 {name=bMCT lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2740 2000 0 0 {name=MCA W=40 L=1 nf=4 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2760 1970 0 1 {name=sMCA lab=CLAMP_TAIL}
C {lab_pin.sym} 2720 2000 0 0 {name=gMCA lab=CLAMP_SENSE}
C {lab_pin.sym} 2760 2030 0 1 {name=dMCA lab=VSS}
C {lab_pin.sym} 2760 2000 0 1 {name=bMCA lab=CLAMP_TAIL}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3160 2000 0 0 {name=MCB W=40 L=1 nf=4 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3180 1970 0 1 {name=sMCB lab=CLAMP_TAIL}
C {lab_pin.sym} 3140 2000 0 0 {name=gMCB lab=CLAMP_HIGH}
C {lab_pin.sym} 3180 2030 0 1 {name=dMCB lab=CLAMP_OUT}
C {lab_pin.sym} 3180 2000 0 1 {name=bMCB lab=CLAMP_TAIL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3160 2200 0 0 {name=MCD W=1 L=2 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3180 2170 0 1 {name=dMCD lab=CLAMP_OUT}
C {lab_pin.sym} 3140 2200 0 0 {name=gMCD lab=CLAMP_OUT}
C {lab_pin.sym} 3180 2230 0 1 {name=sMCD lab=VSS}
C {lab_pin.sym} 3180 2200 0 1 {name=bMCD lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3580 2200 0 0 {name=MCS W=2 L=2 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3600 2170 0 1 {name=dMCS lab=VREF_LDO}
C {lab_pin.sym} 3560 2200 0 0 {name=gMCS lab=CLAMP_OUT}
C {lab_pin.sym} 3600 2230 0 1 {name=sMCS lab=VSS}
C {lab_pin.sym} 3600 2200 0 1 {name=bMCS lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2320 1680 0 0 {name=RC W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2320 1650 0 1 {name=lrc1 lab=CLAMP_HIGH}
C {lab_pin.sym} 2320 1710 0 1 {name=lrc2 lab=CLAMP_REF}
C {lab_pin.sym} 2300 1680 0 0 {name=lrc3 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2320 2500 0 0 {name=MCF6 W=2 L=2 nf=1 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2340 2470 0 1 {name=dMCF6 lab=VDD}
C {lab_pin.sym} 2300 2500 0 0 {name=gMCF6 lab=SS_GATE}
C {lab_pin.sym} 2340 2530 0 1 {name=sMCF6 lab=CLAMP_STACK}
C {lab_pin.sym} 2340 2500 0 1 {name=bMCF6 lab=VSS}
T {stacked on MCF3, so the clamp follows the lower of SS
and VREF: during the ramp VREF_LDO cannot wind far above
the ramp while the pump lags it; SS_GATE sits at VDD in
trim, which leaves the clamp on VREF} 2280 2560 0 0 0.2 0.2 {}
