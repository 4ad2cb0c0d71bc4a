v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -1400 0 0 {name=p900 lab=VIN}
C {ipin.sym} -400 -1360 0 0 {name=p901 lab=PH1}
C {ipin.sym} -400 -1320 0 0 {name=p902 lab=PH2}
C {opin.sym} -340 -1280 0 0 {name=p903 lab=VOUT}
C {iopin.sym} -400 -1240 0 0 {name=p904 lab=VSS}
T {Stage 1, Dickson} 0 -1300 0 0 0.5 0.5 {}
T {Branch A} 0 -1100 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 60 -900 0 0 {name=M1
W=20
L=0.5
nf=4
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
C {lab_pin.sym} 80 -930 0 1 {name=p1 lab=A1}
C {lab_pin.sym} 80 -870 0 1 {name=p2 lab=VIN}
C {lab_pin.sym} 40 -900 0 0 {name=p3 lab=B1}
C {lab_pin.sym} 80 -900 0 1 {name=p4 lab=PWA1}
T {W 20: carries q, wider adds gate load on B1} 20 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 -900 0 0 {name=M2
W=40
L=0.5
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
C {lab_pin.sym} 380 -930 0 1 {name=p5 lab=N1}
C {lab_pin.sym} 380 -870 0 1 {name=p6 lab=A1}
C {lab_pin.sym} 340 -900 0 0 {name=p7 lab=B1}
C {lab_pin.sym} 380 -900 0 1 {name=p8 lab=NWA1}
T {W 40: twice the NMOS, least R times gate C} 320 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 -900 0 0 {name=M3
W=6.0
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
C {lab_pin.sym} 680 -930 0 1 {name=p9 lab=PWA1}
C {lab_pin.sym} 680 -870 0 1 {name=p10 lab=VIN}
C {lab_pin.sym} 640 -900 0 0 {name=p11 lab=A1}
C {lab_pin.sym} 680 -900 0 1 {name=p12 lab=PWA1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 860 -900 0 0 {name=M4
W=6.0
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
C {lab_pin.sym} 880 -930 0 1 {name=p13 lab=PWA1}
C {lab_pin.sym} 880 -870 0 1 {name=p14 lab=A1}
C {lab_pin.sym} 840 -900 0 0 {name=p15 lab=VIN}
C {lab_pin.sym} 880 -900 0 1 {name=p16 lab=PWA1}
T {W 6: p-well follower, keeps body forward bias under 0.25 V at 2.4 V and 200 uA} 620 -840 0 0 0.2 0.2 {}
T {Deep n-well on the stage output, above both NMOS terminals. A follower pair lagged the 0.2 ns edges and forward-biased its source by up to 0.97 V.} 1120 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1660 -900 0 0 {name=M5
W=2.0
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
C {lab_pin.sym} 1680 -930 0 1 {name=p17 lab=A1}
C {lab_pin.sym} 1680 -870 0 1 {name=p18 lab=NWA1}
C {lab_pin.sym} 1640 -900 0 0 {name=p19 lab=N1}
C {lab_pin.sym} 1680 -900 0 1 {name=p20 lab=NWA1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1860 -900 0 0 {name=M6
W=2.0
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
C {lab_pin.sym} 1880 -930 0 1 {name=p21 lab=N1}
C {lab_pin.sym} 1880 -870 0 1 {name=p22 lab=NWA1}
C {lab_pin.sym} 1840 -900 0 0 {name=p23 lab=A1}
C {lab_pin.sym} 1880 -900 0 1 {name=p24 lab=NWA1}
T {W 2: n-well follower, charges the well only} 1620 -840 0 0 0.2 0.2 {}
C {capa.sym} 2100 -900 0 0 {name=C1 m=1 value=35f}
C {lab_pin.sym} 2100 -930 0 1 {name=p25 lab=N1}
C {lab_pin.sym} 2100 -870 0 1 {name=p26 lab=PWA1}
T {p-well to deep n-well junction at 2 V, estimate. The kit pw2dn diode is not used here because its series resistance scales to picohms and stalls ngspice.} 2060 -770 0 0 0.15 0.15 {}
C {sky130_fd_pr/diode.sym} 2250 -900 0 0 {name=D1 model=model__parasitic__diode_ps2dn area=176 perim=54 spiceprefix=X}
C {lab_pin.sym} 2250 -870 0 1 {name=p27 lab=VSS}
C {lab_pin.sym} 2250 -930 0 1 {name=p28 lab=N1}
T {p-well 104 um2 42 um, deep n-well 176 um2 54 um, as drawn estimate} 2060 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2450 -900 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=20 spiceprefix=X}
C {lab_pin.sym} 2450 -930 0 1 {name=p29 lab=A1}
C {lab_pin.sym} 2450 -870 0 1 {name=p30 lab=PH1}
T {20 units of 20 x 20 um, 16.2 pF} 2410 -840 0 0 0.2 0.2 {}
C {capa.sym} 2650 -900 0 0 {name=C3 m=1 value=97f}
C {lab_pin.sym} 2650 -930 0 1 {name=p31 lab=PH1}
C {lab_pin.sym} 2650 -870 0 1 {name=p32 lab=VSS}
T {MIM bottom plate to substrate, 0.6 % estimate} 2610 -840 0 0 0.2 0.2 {}
T {Branch B} 0 -200 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 60 0 0 0 {name=M7
W=20
L=0.5
nf=4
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
C {lab_pin.sym} 80 -30 0 1 {name=p33 lab=B1}
C {lab_pin.sym} 80 30 0 1 {name=p34 lab=VIN}
C {lab_pin.sym} 40 0 0 0 {name=p35 lab=A1}
C {lab_pin.sym} 80 0 0 1 {name=p36 lab=PWB1}
T {W 20: carries q, wider adds gate load on B1} 20 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 0 0 0 {name=M8
W=40
L=0.5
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
C {lab_pin.sym} 380 -30 0 1 {name=p37 lab=N1}
C {lab_pin.sym} 380 30 0 1 {name=p38 lab=B1}
C {lab_pin.sym} 340 0 0 0 {name=p39 lab=A1}
C {lab_pin.sym} 380 0 0 1 {name=p40 lab=NWB1}
T {W 40: twice the NMOS, least R times gate C} 320 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 0 0 0 {name=M9
W=6.0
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
C {lab_pin.sym} 680 -30 0 1 {name=p41 lab=PWB1}
C {lab_pin.sym} 680 30 0 1 {name=p42 lab=VIN}
C {lab_pin.sym} 640 0 0 0 {name=p43 lab=B1}
C {lab_pin.sym} 680 0 0 1 {name=p44 lab=PWB1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 860 0 0 0 {name=M10
W=6.0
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
C {lab_pin.sym} 880 -30 0 1 {name=p45 lab=PWB1}
C {lab_pin.sym} 880 30 0 1 {name=p46 lab=B1}
C {lab_pin.sym} 840 0 0 0 {name=p47 lab=VIN}
C {lab_pin.sym} 880 0 0 1 {name=p48 lab=PWB1}
T {W 6: p-well follower, keeps body forward bias under 0.25 V at 2.4 V and 200 uA} 620 60 0 0 0.2 0.2 {}
T {Deep n-well on the stage output, above both NMOS terminals. A follower pair lagged the 0.2 ns edges and forward-biased its source by up to 0.97 V.} 1120 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1660 0 0 0 {name=M11
W=2.0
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
C {lab_pin.sym} 1680 -30 0 1 {name=p49 lab=B1}
C {lab_pin.sym} 1680 30 0 1 {name=p50 lab=NWB1}
C {lab_pin.sym} 1640 0 0 0 {name=p51 lab=N1}
C {lab_pin.sym} 1680 0 0 1 {name=p52 lab=NWB1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1860 0 0 0 {name=M12
W=2.0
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
C {lab_pin.sym} 1880 -30 0 1 {name=p53 lab=N1}
C {lab_pin.sym} 1880 30 0 1 {name=p54 lab=NWB1}
C {lab_pin.sym} 1840 0 0 0 {name=p55 lab=B1}
C {lab_pin.sym} 1880 0 0 1 {name=p56 lab=NWB1}
T {W 2: n-well follower, charges the well only} 1620 60 0 0 0.2 0.2 {}
C {capa.sym} 2100 0 0 0 {name=C4 m=1 value=35f}
C {lab_pin.sym} 2100 -30 0 1 {name=p57 lab=N1}
C {lab_pin.sym} 2100 30 0 1 {name=p58 lab=PWB1}
T {p-well to deep n-well junction at 2 V, estimate. The kit pw2dn diode is not used here because its series resistance scales to picohms and stalls ngspice.} 2060 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/diode.sym} 2250 0 0 0 {name=D2 model=model__parasitic__diode_ps2dn area=176 perim=54 spiceprefix=X}
C {lab_pin.sym} 2250 30 0 1 {name=p59 lab=VSS}
C {lab_pin.sym} 2250 -30 0 1 {name=p60 lab=N1}
T {p-well 104 um2 42 um, deep n-well 176 um2 54 um, as drawn estimate} 2060 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2450 0 0 0 {name=C5 model=cap_mim_m3_1 W=20 L=20 MF=20 spiceprefix=X}
C {lab_pin.sym} 2450 -30 0 1 {name=p61 lab=B1}
C {lab_pin.sym} 2450 30 0 1 {name=p62 lab=PH2}
T {20 units of 20 x 20 um, 16.2 pF} 2410 60 0 0 0.2 0.2 {}
C {capa.sym} 2650 0 0 0 {name=C6 m=1 value=97f}
C {lab_pin.sym} 2650 -30 0 1 {name=p63 lab=PH2}
C {lab_pin.sym} 2650 30 0 1 {name=p64 lab=VSS}
T {MIM bottom plate to substrate, 0.6 % estimate} 2610 60 0 0 0.2 0.2 {}
T {Stage 2, Dickson} 3000 -1300 0 0 0.5 0.5 {}
T {Branch A} 3000 -1100 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3060 -900 0 0 {name=M13
W=30
L=0.5
nf=6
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
C {lab_pin.sym} 3080 -930 0 1 {name=p65 lab=A2}
C {lab_pin.sym} 3080 -870 0 1 {name=p66 lab=N1}
C {lab_pin.sym} 3040 -900 0 0 {name=p67 lab=B2}
C {lab_pin.sym} 3080 -900 0 1 {name=p68 lab=PWA2}
T {W 30: carries 3q, widest pair} 3020 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3360 -900 0 0 {name=M14
W=60
L=0.5
nf=6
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
C {lab_pin.sym} 3380 -930 0 1 {name=p69 lab=N2}
C {lab_pin.sym} 3380 -870 0 1 {name=p70 lab=A2}
C {lab_pin.sym} 3340 -900 0 0 {name=p71 lab=B2}
C {lab_pin.sym} 3380 -900 0 1 {name=p72 lab=NWA2}
T {W 60: twice the NMOS} 3320 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3660 -900 0 0 {name=M15
W=6.0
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
C {lab_pin.sym} 3680 -930 0 1 {name=p73 lab=PWA2}
C {lab_pin.sym} 3680 -870 0 1 {name=p74 lab=N1}
C {lab_pin.sym} 3640 -900 0 0 {name=p75 lab=A2}
C {lab_pin.sym} 3680 -900 0 1 {name=p76 lab=PWA2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3860 -900 0 0 {name=M16
W=6.0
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
C {lab_pin.sym} 3880 -930 0 1 {name=p77 lab=PWA2}
C {lab_pin.sym} 3880 -870 0 1 {name=p78 lab=A2}
C {lab_pin.sym} 3840 -900 0 0 {name=p79 lab=N1}
C {lab_pin.sym} 3880 -900 0 1 {name=p80 lab=PWA2}
T {W 6: p-well follower, keeps body forward bias under 0.25 V at 2.4 V and 200 uA} 3620 -840 0 0 0.2 0.2 {}
T {Deep n-well on the stage output, above both NMOS terminals. A follower pair lagged the 0.2 ns edges and forward-biased its source by up to 0.97 V.} 4120 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4660 -900 0 0 {name=M17
W=2.0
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
C {lab_pin.sym} 4680 -930 0 1 {name=p81 lab=A2}
C {lab_pin.sym} 4680 -870 0 1 {name=p82 lab=NWA2}
C {lab_pin.sym} 4640 -900 0 0 {name=p83 lab=N2}
C {lab_pin.sym} 4680 -900 0 1 {name=p84 lab=NWA2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4860 -900 0 0 {name=M18
W=2.0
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
C {lab_pin.sym} 4880 -930 0 1 {name=p85 lab=N2}
C {lab_pin.sym} 4880 -870 0 1 {name=p86 lab=NWA2}
C {lab_pin.sym} 4840 -900 0 0 {name=p87 lab=A2}
C {lab_pin.sym} 4880 -900 0 1 {name=p88 lab=NWA2}
T {W 2: n-well follower, charges the well only} 4620 -840 0 0 0.2 0.2 {}
C {capa.sym} 5100 -900 0 0 {name=C7 m=1 value=41f}
C {lab_pin.sym} 5100 -930 0 1 {name=p89 lab=N2}
C {lab_pin.sym} 5100 -870 0 1 {name=p90 lab=PWA2}
T {p-well to deep n-well junction at 2 V, estimate. The kit pw2dn diode is not used here because its series resistance scales to picohms and stalls ngspice.} 5060 -770 0 0 0.15 0.15 {}
C {sky130_fd_pr/diode.sym} 5250 -900 0 0 {name=D3 model=model__parasitic__diode_ps2dn area=205 perim=59 spiceprefix=X}
C {lab_pin.sym} 5250 -870 0 1 {name=p91 lab=VSS}
C {lab_pin.sym} 5250 -930 0 1 {name=p92 lab=N2}
T {p-well 125 um2 47 um, deep n-well 205 um2 59 um, as drawn estimate} 5060 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5450 -900 0 0 {name=C8 model=cap_mim_m3_1 W=20 L=20 MF=60 spiceprefix=X}
C {lab_pin.sym} 5450 -930 0 1 {name=p93 lab=A2}
C {lab_pin.sym} 5450 -870 0 1 {name=p94 lab=PH1}
T {60 units, 48.7 pF: carries 3q. Holds 2 VIN, 4.8 V at the clamp} 5410 -840 0 0 0.2 0.2 {}
C {capa.sym} 5650 -900 0 0 {name=C9 m=1 value=292f}
C {lab_pin.sym} 5650 -930 0 1 {name=p95 lab=PH1}
C {lab_pin.sym} 5650 -870 0 1 {name=p96 lab=VSS}
T {MIM bottom plate to substrate, 0.6 % estimate} 5610 -840 0 0 0.2 0.2 {}
T {Branch B} 3000 -200 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3060 0 0 0 {name=M19
W=30
L=0.5
nf=6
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
C {lab_pin.sym} 3080 -30 0 1 {name=p97 lab=B2}
C {lab_pin.sym} 3080 30 0 1 {name=p98 lab=N1}
C {lab_pin.sym} 3040 0 0 0 {name=p99 lab=A2}
C {lab_pin.sym} 3080 0 0 1 {name=p100 lab=PWB2}
T {W 30: carries 3q, widest pair} 3020 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3360 0 0 0 {name=M20
W=60
L=0.5
nf=6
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
C {lab_pin.sym} 3380 -30 0 1 {name=p101 lab=N2}
C {lab_pin.sym} 3380 30 0 1 {name=p102 lab=B2}
C {lab_pin.sym} 3340 0 0 0 {name=p103 lab=A2}
C {lab_pin.sym} 3380 0 0 1 {name=p104 lab=NWB2}
T {W 60: twice the NMOS} 3320 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3660 0 0 0 {name=M21
W=6.0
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
C {lab_pin.sym} 3680 -30 0 1 {name=p105 lab=PWB2}
C {lab_pin.sym} 3680 30 0 1 {name=p106 lab=N1}
C {lab_pin.sym} 3640 0 0 0 {name=p107 lab=B2}
C {lab_pin.sym} 3680 0 0 1 {name=p108 lab=PWB2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3860 0 0 0 {name=M22
W=6.0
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
C {lab_pin.sym} 3880 -30 0 1 {name=p109 lab=PWB2}
C {lab_pin.sym} 3880 30 0 1 {name=p110 lab=B2}
C {lab_pin.sym} 3840 0 0 0 {name=p111 lab=N1}
C {lab_pin.sym} 3880 0 0 1 {name=p112 lab=PWB2}
T {W 6: p-well follower, keeps body forward bias under 0.25 V at 2.4 V and 200 uA} 3620 60 0 0 0.2 0.2 {}
T {Deep n-well on the stage output, above both NMOS terminals. A follower pair lagged the 0.2 ns edges and forward-biased its source by up to 0.97 V.} 4120 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4660 0 0 0 {name=M23
W=2.0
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
C {lab_pin.sym} 4680 -30 0 1 {name=p113 lab=B2}
C {lab_pin.sym} 4680 30 0 1 {name=p114 lab=NWB2}
C {lab_pin.sym} 4640 0 0 0 {name=p115 lab=N2}
C {lab_pin.sym} 4680 0 0 1 {name=p116 lab=NWB2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4860 0 0 0 {name=M24
W=2.0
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
C {lab_pin.sym} 4880 -30 0 1 {name=p117 lab=N2}
C {lab_pin.sym} 4880 30 0 1 {name=p118 lab=NWB2}
C {lab_pin.sym} 4840 0 0 0 {name=p119 lab=B2}
C {lab_pin.sym} 4880 0 0 1 {name=p120 lab=NWB2}
T {W 2: n-well follower, charges the well only} 4620 60 0 0 0.2 0.2 {}
C {capa.sym} 5100 0 0 0 {name=C10 m=1 value=41f}
C {lab_pin.sym} 5100 -30 0 1 {name=p121 lab=N2}
C {lab_pin.sym} 5100 30 0 1 {name=p122 lab=PWB2}
T {p-well to deep n-well junction at 2 V, estimate. The kit pw2dn diode is not used here because its series resistance scales to picohms and stalls ngspice.} 5060 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/diode.sym} 5250 0 0 0 {name=D4 model=model__parasitic__diode_ps2dn area=205 perim=59 spiceprefix=X}
C {lab_pin.sym} 5250 30 0 1 {name=p123 lab=VSS}
C {lab_pin.sym} 5250 -30 0 1 {name=p124 lab=N2}
T {p-well 125 um2 47 um, deep n-well 205 um2 59 um, as drawn estimate} 5060 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5450 0 0 0 {name=C11 model=cap_mim_m3_1 W=20 L=20 MF=60 spiceprefix=X}
C {lab_pin.sym} 5450 -30 0 1 {name=p125 lab=B2}
C {lab_pin.sym} 5450 30 0 1 {name=p126 lab=PH2}
T {60 units, 48.7 pF: carries 3q. Holds 2 VIN, 4.8 V at the clamp} 5410 60 0 0 0.2 0.2 {}
C {capa.sym} 5650 0 0 0 {name=C12 m=1 value=292f}
C {lab_pin.sym} 5650 -30 0 1 {name=p127 lab=PH2}
C {lab_pin.sym} 5650 30 0 1 {name=p128 lab=VSS}
T {MIM bottom plate to substrate, 0.6 % estimate} 5610 60 0 0 0.2 0.2 {}
T {Stage 3, Cockcroft-Walton} 6000 -1300 0 0 0.5 0.5 {}
T {Branch A} 6000 -1100 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6060 -900 0 0 {name=M25
W=25
L=0.5
nf=5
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
C {lab_pin.sym} 6080 -930 0 1 {name=p129 lab=A3}
C {lab_pin.sym} 6080 -870 0 1 {name=p130 lab=N2}
C {lab_pin.sym} 6040 -900 0 0 {name=p131 lab=B3}
C {lab_pin.sym} 6080 -900 0 1 {name=p132 lab=PWA3}
T {W 25: carries 2q} 6020 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6360 -900 0 0 {name=M26
W=50
L=0.5
nf=5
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
C {lab_pin.sym} 6380 -930 0 1 {name=p133 lab=N3}
C {lab_pin.sym} 6380 -870 0 1 {name=p134 lab=A3}
C {lab_pin.sym} 6340 -900 0 0 {name=p135 lab=B3}
C {lab_pin.sym} 6380 -900 0 1 {name=p136 lab=NWA3}
T {W 50: twice the NMOS} 6320 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6660 -900 0 0 {name=M27
W=6.0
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
C {lab_pin.sym} 6680 -930 0 1 {name=p137 lab=PWA3}
C {lab_pin.sym} 6680 -870 0 1 {name=p138 lab=N2}
C {lab_pin.sym} 6640 -900 0 0 {name=p139 lab=A3}
C {lab_pin.sym} 6680 -900 0 1 {name=p140 lab=PWA3}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6860 -900 0 0 {name=M28
W=6.0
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
C {lab_pin.sym} 6880 -930 0 1 {name=p141 lab=PWA3}
C {lab_pin.sym} 6880 -870 0 1 {name=p142 lab=A3}
C {lab_pin.sym} 6840 -900 0 0 {name=p143 lab=N2}
C {lab_pin.sym} 6880 -900 0 1 {name=p144 lab=PWA3}
T {W 6: p-well follower, keeps body forward bias under 0.25 V at 2.4 V and 200 uA} 6620 -840 0 0 0.2 0.2 {}
T {Deep n-well on the stage output, above both NMOS terminals. A follower pair lagged the 0.2 ns edges and forward-biased its source by up to 0.97 V.} 7120 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7660 -900 0 0 {name=M29
W=2.0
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
C {lab_pin.sym} 7680 -930 0 1 {name=p145 lab=A3}
C {lab_pin.sym} 7680 -870 0 1 {name=p146 lab=NWA3}
C {lab_pin.sym} 7640 -900 0 0 {name=p147 lab=N3}
C {lab_pin.sym} 7680 -900 0 1 {name=p148 lab=NWA3}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7860 -900 0 0 {name=M30
W=2.0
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
C {lab_pin.sym} 7880 -930 0 1 {name=p149 lab=N3}
C {lab_pin.sym} 7880 -870 0 1 {name=p150 lab=NWA3}
C {lab_pin.sym} 7840 -900 0 0 {name=p151 lab=A3}
C {lab_pin.sym} 7880 -900 0 1 {name=p152 lab=NWA3}
T {W 2: n-well follower, charges the well only} 7620 -840 0 0 0.2 0.2 {}
C {capa.sym} 8100 -900 0 0 {name=C13 m=1 value=38f}
C {lab_pin.sym} 8100 -930 0 1 {name=p153 lab=N3}
C {lab_pin.sym} 8100 -870 0 1 {name=p154 lab=PWA3}
T {p-well to deep n-well junction at 2 V, estimate. The kit pw2dn diode is not used here because its series resistance scales to picohms and stalls ngspice.} 8060 -770 0 0 0.15 0.15 {}
C {sky130_fd_pr/diode.sym} 8250 -900 0 0 {name=D5 model=model__parasitic__diode_ps2dn area=190 perim=57 spiceprefix=X}
C {lab_pin.sym} 8250 -870 0 1 {name=p155 lab=VSS}
C {lab_pin.sym} 8250 -930 0 1 {name=p156 lab=N3}
T {p-well 114 um2 45 um, deep n-well 190 um2 57 um, as drawn estimate} 8060 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 8450 -900 0 0 {name=C14 model=cap_mim_m3_1 W=20 L=20 MF=40 spiceprefix=X}
C {lab_pin.sym} 8450 -930 0 1 {name=p157 lab=A3}
C {lab_pin.sym} 8450 -870 0 1 {name=p158 lab=A2}
T {40 units, 32.5 pF: carries 2q, holds VIN} 8410 -840 0 0 0.2 0.2 {}
C {capa.sym} 8650 -900 0 0 {name=C15 m=1 value=195f}
C {lab_pin.sym} 8650 -930 0 1 {name=p159 lab=A2}
C {lab_pin.sym} 8650 -870 0 1 {name=p160 lab=VSS}
T {MIM bottom plate to substrate, 0.6 % estimate} 8610 -840 0 0 0.2 0.2 {}
T {Branch B} 6000 -200 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6060 0 0 0 {name=M31
W=25
L=0.5
nf=5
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
C {lab_pin.sym} 6080 -30 0 1 {name=p161 lab=B3}
C {lab_pin.sym} 6080 30 0 1 {name=p162 lab=N2}
C {lab_pin.sym} 6040 0 0 0 {name=p163 lab=A3}
C {lab_pin.sym} 6080 0 0 1 {name=p164 lab=PWB3}
T {W 25: carries 2q} 6020 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6360 0 0 0 {name=M32
W=50
L=0.5
nf=5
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
C {lab_pin.sym} 6380 -30 0 1 {name=p165 lab=N3}
C {lab_pin.sym} 6380 30 0 1 {name=p166 lab=B3}
C {lab_pin.sym} 6340 0 0 0 {name=p167 lab=A3}
C {lab_pin.sym} 6380 0 0 1 {name=p168 lab=NWB3}
T {W 50: twice the NMOS} 6320 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6660 0 0 0 {name=M33
W=6.0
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
C {lab_pin.sym} 6680 -30 0 1 {name=p169 lab=PWB3}
C {lab_pin.sym} 6680 30 0 1 {name=p170 lab=N2}
C {lab_pin.sym} 6640 0 0 0 {name=p171 lab=B3}
C {lab_pin.sym} 6680 0 0 1 {name=p172 lab=PWB3}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6860 0 0 0 {name=M34
W=6.0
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
C {lab_pin.sym} 6880 -30 0 1 {name=p173 lab=PWB3}
C {lab_pin.sym} 6880 30 0 1 {name=p174 lab=B3}
C {lab_pin.sym} 6840 0 0 0 {name=p175 lab=N2}
C {lab_pin.sym} 6880 0 0 1 {name=p176 lab=PWB3}
T {W 6: p-well follower, keeps body forward bias under 0.25 V at 2.4 V and 200 uA} 6620 60 0 0 0.2 0.2 {}
T {Deep n-well on the stage output, above both NMOS terminals. A follower pair lagged the 0.2 ns edges and forward-biased its source by up to 0.97 V.} 7120 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7660 0 0 0 {name=M35
W=2.0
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
C {lab_pin.sym} 7680 -30 0 1 {name=p177 lab=B3}
C {lab_pin.sym} 7680 30 0 1 {name=p178 lab=NWB3}
C {lab_pin.sym} 7640 0 0 0 {name=p179 lab=N3}
C {lab_pin.sym} 7680 0 0 1 {name=p180 lab=NWB3}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7860 0 0 0 {name=M36
W=2.0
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
C {lab_pin.sym} 7880 -30 0 1 {name=p181 lab=N3}
C {lab_pin.sym} 7880 30 0 1 {name=p182 lab=NWB3}
C {lab_pin.sym} 7840 0 0 0 {name=p183 lab=B3}
C {lab_pin.sym} 7880 0 0 1 {name=p184 lab=NWB3}
T {W 2: n-well follower, charges the well only} 7620 60 0 0 0.2 0.2 {}
C {capa.sym} 8100 0 0 0 {name=C16 m=1 value=38f}
C {lab_pin.sym} 8100 -30 0 1 {name=p185 lab=N3}
C {lab_pin.sym} 8100 30 0 1 {name=p186 lab=PWB3}
T {p-well to deep n-well junction at 2 V, estimate. The kit pw2dn diode is not used here because its series resistance scales to picohms and stalls ngspice.} 8060 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/diode.sym} 8250 0 0 0 {name=D6 model=model__parasitic__diode_ps2dn area=190 perim=57 spiceprefix=X}
C {lab_pin.sym} 8250 30 0 1 {name=p187 lab=VSS}
C {lab_pin.sym} 8250 -30 0 1 {name=p188 lab=N3}
T {p-well 114 um2 45 um, deep n-well 190 um2 57 um, as drawn estimate} 8060 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 8450 0 0 0 {name=C17 model=cap_mim_m3_1 W=20 L=20 MF=40 spiceprefix=X}
C {lab_pin.sym} 8450 -30 0 1 {name=p189 lab=B3}
C {lab_pin.sym} 8450 30 0 1 {name=p190 lab=B2}
T {40 units, 32.5 pF: carries 2q, holds VIN} 8410 60 0 0 0.2 0.2 {}
C {capa.sym} 8650 0 0 0 {name=C18 m=1 value=195f}
C {lab_pin.sym} 8650 -30 0 1 {name=p191 lab=B2}
C {lab_pin.sym} 8650 30 0 1 {name=p192 lab=VSS}
T {MIM bottom plate to substrate, 0.6 % estimate} 8610 60 0 0 0.2 0.2 {}
T {Stage 4, Cockcroft-Walton} 9000 -1300 0 0 0.5 0.5 {}
T {Branch A} 9000 -1100 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 9060 -900 0 0 {name=M37
W=15
L=0.5
nf=3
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
C {lab_pin.sym} 9080 -930 0 1 {name=p193 lab=A4}
C {lab_pin.sym} 9080 -870 0 1 {name=p194 lab=N3}
C {lab_pin.sym} 9040 -900 0 0 {name=p195 lab=B4}
C {lab_pin.sym} 9080 -900 0 1 {name=p196 lab=PWA4}
T {W 15: carries q, stray on A4 and B4 costs most} 9020 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 9360 -900 0 0 {name=M38
W=30
L=0.5
nf=3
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
C {lab_pin.sym} 9380 -930 0 1 {name=p197 lab=VOUT}
C {lab_pin.sym} 9380 -870 0 1 {name=p198 lab=A4}
C {lab_pin.sym} 9340 -900 0 0 {name=p199 lab=B4}
C {lab_pin.sym} 9380 -900 0 1 {name=p200 lab=NWA4}
T {W 30: twice the NMOS} 9320 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 9660 -900 0 0 {name=M39
W=6.0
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
C {lab_pin.sym} 9680 -930 0 1 {name=p201 lab=PWA4}
C {lab_pin.sym} 9680 -870 0 1 {name=p202 lab=N3}
C {lab_pin.sym} 9640 -900 0 0 {name=p203 lab=A4}
C {lab_pin.sym} 9680 -900 0 1 {name=p204 lab=PWA4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 9860 -900 0 0 {name=M40
W=6.0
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
C {lab_pin.sym} 9880 -930 0 1 {name=p205 lab=PWA4}
C {lab_pin.sym} 9880 -870 0 1 {name=p206 lab=A4}
C {lab_pin.sym} 9840 -900 0 0 {name=p207 lab=N3}
C {lab_pin.sym} 9880 -900 0 1 {name=p208 lab=PWA4}
T {W 6: p-well follower, keeps body forward bias under 0.25 V at 2.4 V and 200 uA} 9620 -840 0 0 0.2 0.2 {}
T {Deep n-well on the stage output, above both NMOS terminals. A follower pair lagged the 0.2 ns edges and forward-biased its source by up to 0.97 V.} 10120 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 10660 -900 0 0 {name=M41
W=2.0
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
C {lab_pin.sym} 10680 -930 0 1 {name=p209 lab=A4}
C {lab_pin.sym} 10680 -870 0 1 {name=p210 lab=NWA4}
C {lab_pin.sym} 10640 -900 0 0 {name=p211 lab=VOUT}
C {lab_pin.sym} 10680 -900 0 1 {name=p212 lab=NWA4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 10860 -900 0 0 {name=M42
W=2.0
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
C {lab_pin.sym} 10880 -930 0 1 {name=p213 lab=VOUT}
C {lab_pin.sym} 10880 -870 0 1 {name=p214 lab=NWA4}
C {lab_pin.sym} 10840 -900 0 0 {name=p215 lab=A4}
C {lab_pin.sym} 10880 -900 0 1 {name=p216 lab=NWA4}
T {W 2: n-well follower, charges the well only} 10620 -840 0 0 0.2 0.2 {}
C {capa.sym} 11100 -900 0 0 {name=C19 m=1 value=32f}
C {lab_pin.sym} 11100 -930 0 1 {name=p217 lab=VOUT}
C {lab_pin.sym} 11100 -870 0 1 {name=p218 lab=PWA4}
T {p-well to deep n-well junction at 2 V, estimate. The kit pw2dn diode is not used here because its series resistance scales to picohms and stalls ngspice.} 11060 -770 0 0 0.15 0.15 {}
C {sky130_fd_pr/diode.sym} 11250 -900 0 0 {name=D7 model=model__parasitic__diode_ps2dn area=162 perim=51 spiceprefix=X}
C {lab_pin.sym} 11250 -870 0 1 {name=p219 lab=VSS}
C {lab_pin.sym} 11250 -930 0 1 {name=p220 lab=VOUT}
T {p-well 94 um2 39 um, deep n-well 162 um2 51 um, as drawn estimate} 11060 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 11450 -900 0 0 {name=C20 model=cap_mim_m3_1 W=20 L=20 MF=20 spiceprefix=X}
C {lab_pin.sym} 11450 -930 0 1 {name=p221 lab=A4}
C {lab_pin.sym} 11450 -870 0 1 {name=p222 lab=A3}
T {20 units, 16.2 pF: holds VIN} 11410 -840 0 0 0.2 0.2 {}
C {capa.sym} 11650 -900 0 0 {name=C21 m=1 value=97f}
C {lab_pin.sym} 11650 -930 0 1 {name=p223 lab=A3}
C {lab_pin.sym} 11650 -870 0 1 {name=p224 lab=VSS}
T {MIM bottom plate to substrate, 0.6 % estimate} 11610 -840 0 0 0.2 0.2 {}
T {Branch B} 9000 -200 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 9060 0 0 0 {name=M43
W=15
L=0.5
nf=3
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
C {lab_pin.sym} 9080 -30 0 1 {name=p225 lab=B4}
C {lab_pin.sym} 9080 30 0 1 {name=p226 lab=N3}
C {lab_pin.sym} 9040 0 0 0 {name=p227 lab=A4}
C {lab_pin.sym} 9080 0 0 1 {name=p228 lab=PWB4}
T {W 15: carries q, stray on A4 and B4 costs most} 9020 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 9360 0 0 0 {name=M44
W=30
L=0.5
nf=3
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
C {lab_pin.sym} 9380 -30 0 1 {name=p229 lab=VOUT}
C {lab_pin.sym} 9380 30 0 1 {name=p230 lab=B4}
C {lab_pin.sym} 9340 0 0 0 {name=p231 lab=A4}
C {lab_pin.sym} 9380 0 0 1 {name=p232 lab=NWB4}
T {W 30: twice the NMOS} 9320 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 9660 0 0 0 {name=M45
W=6.0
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
C {lab_pin.sym} 9680 -30 0 1 {name=p233 lab=PWB4}
C {lab_pin.sym} 9680 30 0 1 {name=p234 lab=N3}
C {lab_pin.sym} 9640 0 0 0 {name=p235 lab=B4}
C {lab_pin.sym} 9680 0 0 1 {name=p236 lab=PWB4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 9860 0 0 0 {name=M46
W=6.0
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
C {lab_pin.sym} 9880 -30 0 1 {name=p237 lab=PWB4}
C {lab_pin.sym} 9880 30 0 1 {name=p238 lab=B4}
C {lab_pin.sym} 9840 0 0 0 {name=p239 lab=N3}
C {lab_pin.sym} 9880 0 0 1 {name=p240 lab=PWB4}
T {W 6: p-well follower, keeps body forward bias under 0.25 V at 2.4 V and 200 uA} 9620 60 0 0 0.2 0.2 {}
T {Deep n-well on the stage output, above both NMOS terminals. A follower pair lagged the 0.2 ns edges and forward-biased its source by up to 0.97 V.} 10120 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 10660 0 0 0 {name=M47
W=2.0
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
C {lab_pin.sym} 10680 -30 0 1 {name=p241 lab=B4}
C {lab_pin.sym} 10680 30 0 1 {name=p242 lab=NWB4}
C {lab_pin.sym} 10640 0 0 0 {name=p243 lab=VOUT}
C {lab_pin.sym} 10680 0 0 1 {name=p244 lab=NWB4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 10860 0 0 0 {name=M48
W=2.0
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
C {lab_pin.sym} 10880 -30 0 1 {name=p245 lab=VOUT}
C {lab_pin.sym} 10880 30 0 1 {name=p246 lab=NWB4}
C {lab_pin.sym} 10840 0 0 0 {name=p247 lab=B4}
C {lab_pin.sym} 10880 0 0 1 {name=p248 lab=NWB4}
T {W 2: n-well follower, charges the well only} 10620 60 0 0 0.2 0.2 {}
C {capa.sym} 11100 0 0 0 {name=C22 m=1 value=32f}
C {lab_pin.sym} 11100 -30 0 1 {name=p249 lab=VOUT}
C {lab_pin.sym} 11100 30 0 1 {name=p250 lab=PWB4}
T {p-well to deep n-well junction at 2 V, estimate. The kit pw2dn diode is not used here because its series resistance scales to picohms and stalls ngspice.} 11060 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/diode.sym} 11250 0 0 0 {name=D8 model=model__parasitic__diode_ps2dn area=162 perim=51 spiceprefix=X}
C {lab_pin.sym} 11250 30 0 1 {name=p251 lab=VSS}
C {lab_pin.sym} 11250 -30 0 1 {name=p252 lab=VOUT}
T {p-well 94 um2 39 um, deep n-well 162 um2 51 um, as drawn estimate} 11060 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 11450 0 0 0 {name=C23 model=cap_mim_m3_1 W=20 L=20 MF=20 spiceprefix=X}
C {lab_pin.sym} 11450 -30 0 1 {name=p253 lab=B4}
C {lab_pin.sym} 11450 30 0 1 {name=p254 lab=B3}
T {20 units, 16.2 pF: holds VIN} 11410 60 0 0 0.2 0.2 {}
C {capa.sym} 11650 0 0 0 {name=C24 m=1 value=97f}
C {lab_pin.sym} 11650 -30 0 1 {name=p255 lab=B3}
C {lab_pin.sym} 11650 30 0 1 {name=p256 lab=VSS}
T {MIM bottom plate to substrate, 0.6 % estimate} 11610 60 0 0 0.2 0.2 {}
