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
C {iopin.sym} -400 -1200 0 0 {name=p905 lab=DN1}
C {iopin.sym} -400 -1160 0 0 {name=p906 lab=DN2}
C {iopin.sym} -400 -1120 0 0 {name=p907 lab=DN3}
C {iopin.sym} -400 -1080 0 0 {name=p908 lab=DN4}
C {iopin.sym} -400 -1040 0 0 {name=p909 lab=PWA1}
C {iopin.sym} -400 -1000 0 0 {name=p910 lab=PWB1}
C {iopin.sym} -400 -960 0 0 {name=p911 lab=PWA2}
C {iopin.sym} -400 -920 0 0 {name=p912 lab=PWB2}
C {iopin.sym} -400 -880 0 0 {name=p913 lab=PWA3}
C {iopin.sym} -400 -840 0 0 {name=p914 lab=PWB3}
C {iopin.sym} -400 -800 0 0 {name=p915 lab=PWA4}
C {iopin.sym} -400 -760 0 0 {name=p916 lab=PWB4}
C {iopin.sym} -400 -720 0 0 {name=p917 lab=NWA1}
C {iopin.sym} -400 -680 0 0 {name=p918 lab=NWB1}
C {iopin.sym} -400 -640 0 0 {name=p919 lab=NWA2}
C {iopin.sym} -400 -600 0 0 {name=p920 lab=NWB2}
C {iopin.sym} -400 -560 0 0 {name=p921 lab=NWA3}
C {iopin.sym} -400 -520 0 0 {name=p922 lab=NWB3}
C {iopin.sym} -400 -480 0 0 {name=p923 lab=NWA4}
C {iopin.sym} -400 -440 0 0 {name=p924 lab=NWB4}
T {Stage 1, Dickson} 0 -1300 0 0 0.5 0.5 {}
T {Shared deep n-well} 0 -570 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 660 -450 0 0 {name=M1
W=10.0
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
C {lab_pin.sym} 680 -480 0 1 {name=p1 lab=VIN}
C {lab_pin.sym} 680 -420 0 1 {name=p2 lab=DN1}
C {lab_pin.sym} 640 -450 0 0 {name=p3 lab=N1}
C {lab_pin.sym} 680 -450 0 1 {name=p4 lab=DN1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 860 -450 0 0 {name=M2
W=10.0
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
C {lab_pin.sym} 880 -480 0 1 {name=p5 lab=N1}
C {lab_pin.sym} 880 -420 0 1 {name=p6 lab=DN1}
C {lab_pin.sym} 840 -450 0 0 {name=p7 lab=VIN}
C {lab_pin.sym} 880 -450 0 1 {name=p8 lab=DN1}
T {deep n-well follower on the
stage input and output, fast
enough for the spikes on the
output node} 620 -390 0 0 0.18 0.18 {}
T {Branch A (PH1)} 0 -1100 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 60 -900 0 0 {name=M3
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
C {lab_pin.sym} 80 -930 0 1 {name=p11 lab=A1}
C {lab_pin.sym} 80 -870 0 1 {name=p12 lab=VIN}
C {lab_pin.sym} 40 -900 0 0 {name=p13 lab=B1}
C {lab_pin.sym} 80 -900 0 1 {name=p14 lab=PWA1}
T {stage 1 carries q, wider only
loads the other branch} 20 -840 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 -900 0 0 {name=M4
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
C {lab_pin.sym} 380 -930 0 1 {name=p15 lab=N1}
C {lab_pin.sym} 380 -870 0 1 {name=p16 lab=A1}
C {lab_pin.sym} 340 -900 0 0 {name=p17 lab=B1}
C {lab_pin.sym} 380 -900 0 1 {name=p18 lab=NWA1}
T {twice the NMOS, least
on-resistance times gate load} 320 -840 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 -900 0 0 {name=M5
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
C {lab_pin.sym} 680 -930 0 1 {name=p19 lab=PWA1}
C {lab_pin.sym} 680 -870 0 1 {name=p20 lab=VIN}
C {lab_pin.sym} 640 -900 0 0 {name=p21 lab=A1}
C {lab_pin.sym} 680 -900 0 1 {name=p22 lab=PWA1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 860 -900 0 0 {name=M6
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
C {lab_pin.sym} 880 -930 0 1 {name=p23 lab=PWA1}
C {lab_pin.sym} 880 -870 0 1 {name=p24 lab=A1}
C {lab_pin.sym} 840 -900 0 0 {name=p25 lab=VIN}
C {lab_pin.sym} 880 -900 0 1 {name=p26 lab=PWA1}
T {p-well follower, holds the
body within 0.15 V of a
falling node} 620 -840 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 -900 0 0 {name=M7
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
C {lab_pin.sym} 1180 -930 0 1 {name=p27 lab=A1}
C {lab_pin.sym} 1180 -870 0 1 {name=p28 lab=NWA1}
C {lab_pin.sym} 1140 -900 0 0 {name=p29 lab=N1}
C {lab_pin.sym} 1180 -900 0 1 {name=p30 lab=NWA1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1360 -900 0 0 {name=M8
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
C {lab_pin.sym} 1380 -930 0 1 {name=p31 lab=N1}
C {lab_pin.sym} 1380 -870 0 1 {name=p32 lab=NWA1}
C {lab_pin.sym} 1340 -900 0 0 {name=p33 lab=A1}
C {lab_pin.sym} 1380 -900 0 1 {name=p34 lab=NWA1}
T {n-well follower, charges the
well only} 1120 -840 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2260 -900 0 0 {name=C3 model=cap_mim_m3_1 W=20.7 L=20 MF=10 spiceprefix=X}
C {lab_pin.sym} 2260 -930 0 1 {name=p39 lab=A1}
C {lab_pin.sym} 2260 -870 0 1 {name=p40 lab=PH1}
C {sky130_fd_pr/cap_mim_m3_2.sym} 2560 -900 0 0 {name=C4 model=cap_mim_m3_2 W=19 L=20 MF=10 spiceprefix=X}
C {lab_pin.sym} 2560 -930 0 1 {name=p950 lab=PH1}
C {lab_pin.sym} 2560 -870 0 1 {name=p951 lab=A1}
T {10 stacked pairs of 20.7 and 19 um
by 20 um, 16.2 pF, one seventh of the
branch. The upper one is narrower to
keep cap2m clear of the via3 field} 2220 -840 0 0 0.18 0.18 {}
T {Branch B (PH2)} 0 -200 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 60 0 0 0 {name=M9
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
C {lab_pin.sym} 80 -30 0 1 {name=p43 lab=B1}
C {lab_pin.sym} 80 30 0 1 {name=p44 lab=VIN}
C {lab_pin.sym} 40 0 0 0 {name=p45 lab=A1}
C {lab_pin.sym} 80 0 0 1 {name=p46 lab=PWB1}
T {stage 1 carries q, wider only
loads the other branch} 20 60 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 0 0 0 {name=M10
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
C {lab_pin.sym} 380 -30 0 1 {name=p47 lab=N1}
C {lab_pin.sym} 380 30 0 1 {name=p48 lab=B1}
C {lab_pin.sym} 340 0 0 0 {name=p49 lab=A1}
C {lab_pin.sym} 380 0 0 1 {name=p50 lab=NWB1}
T {twice the NMOS, least
on-resistance times gate load} 320 60 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 0 0 0 {name=M11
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
C {lab_pin.sym} 680 -30 0 1 {name=p51 lab=PWB1}
C {lab_pin.sym} 680 30 0 1 {name=p52 lab=VIN}
C {lab_pin.sym} 640 0 0 0 {name=p53 lab=B1}
C {lab_pin.sym} 680 0 0 1 {name=p54 lab=PWB1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 860 0 0 0 {name=M12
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
C {lab_pin.sym} 880 -30 0 1 {name=p55 lab=PWB1}
C {lab_pin.sym} 880 30 0 1 {name=p56 lab=B1}
C {lab_pin.sym} 840 0 0 0 {name=p57 lab=VIN}
C {lab_pin.sym} 880 0 0 1 {name=p58 lab=PWB1}
T {p-well follower, holds the
body within 0.15 V of a
falling node} 620 60 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 0 0 0 {name=M13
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
C {lab_pin.sym} 1180 -30 0 1 {name=p59 lab=B1}
C {lab_pin.sym} 1180 30 0 1 {name=p60 lab=NWB1}
C {lab_pin.sym} 1140 0 0 0 {name=p61 lab=N1}
C {lab_pin.sym} 1180 0 0 1 {name=p62 lab=NWB1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1360 0 0 0 {name=M14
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
C {lab_pin.sym} 1380 -30 0 1 {name=p63 lab=N1}
C {lab_pin.sym} 1380 30 0 1 {name=p64 lab=NWB1}
C {lab_pin.sym} 1340 0 0 0 {name=p65 lab=B1}
C {lab_pin.sym} 1380 0 0 1 {name=p66 lab=NWB1}
T {n-well follower, charges the
well only} 1120 60 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2260 0 0 0 {name=C7 model=cap_mim_m3_1 W=20.7 L=20 MF=10 spiceprefix=X}
C {lab_pin.sym} 2260 -30 0 1 {name=p71 lab=B1}
C {lab_pin.sym} 2260 30 0 1 {name=p72 lab=PH2}
C {sky130_fd_pr/cap_mim_m3_2.sym} 2560 0 0 0 {name=C8 model=cap_mim_m3_2 W=19 L=20 MF=10 spiceprefix=X}
C {lab_pin.sym} 2560 -30 0 1 {name=p952 lab=PH2}
C {lab_pin.sym} 2560 30 0 1 {name=p953 lab=B1}
T {10 stacked pairs of 20.7 and 19 um
by 20 um, 16.2 pF, one seventh of the
branch. The upper one is narrower to
keep cap2m clear of the via3 field} 2220 60 0 0 0.18 0.18 {}
T {Stage 2, Dickson} 3000 -1300 0 0 0.5 0.5 {}
T {Shared deep n-well} 3000 -570 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3660 -450 0 0 {name=M15
W=10.0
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
C {lab_pin.sym} 3680 -480 0 1 {name=p75 lab=N1}
C {lab_pin.sym} 3680 -420 0 1 {name=p76 lab=DN2}
C {lab_pin.sym} 3640 -450 0 0 {name=p77 lab=N2}
C {lab_pin.sym} 3680 -450 0 1 {name=p78 lab=DN2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3860 -450 0 0 {name=M16
W=10.0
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
C {lab_pin.sym} 3880 -480 0 1 {name=p79 lab=N2}
C {lab_pin.sym} 3880 -420 0 1 {name=p80 lab=DN2}
C {lab_pin.sym} 3840 -450 0 0 {name=p81 lab=N1}
C {lab_pin.sym} 3880 -450 0 1 {name=p82 lab=DN2}
T {deep n-well follower on the
stage input and output, fast
enough for the spikes on the
output node} 3620 -390 0 0 0.18 0.18 {}
T {Branch A (PH1)} 3000 -1100 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3060 -900 0 0 {name=M17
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
C {lab_pin.sym} 3080 -930 0 1 {name=p85 lab=A2}
C {lab_pin.sym} 3080 -870 0 1 {name=p86 lab=N1}
C {lab_pin.sym} 3040 -900 0 0 {name=p87 lab=B2}
C {lab_pin.sym} 3080 -900 0 1 {name=p88 lab=PWA2}
T {stage 2 carries 3q, widest
pair} 3020 -840 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3360 -900 0 0 {name=M18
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
C {lab_pin.sym} 3380 -930 0 1 {name=p89 lab=N2}
C {lab_pin.sym} 3380 -870 0 1 {name=p90 lab=A2}
C {lab_pin.sym} 3340 -900 0 0 {name=p91 lab=B2}
C {lab_pin.sym} 3380 -900 0 1 {name=p92 lab=NWA2}
T {twice the NMOS} 3320 -840 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3660 -900 0 0 {name=M19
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
C {lab_pin.sym} 3680 -930 0 1 {name=p93 lab=PWA2}
C {lab_pin.sym} 3680 -870 0 1 {name=p94 lab=N1}
C {lab_pin.sym} 3640 -900 0 0 {name=p95 lab=A2}
C {lab_pin.sym} 3680 -900 0 1 {name=p96 lab=PWA2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3860 -900 0 0 {name=M20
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
C {lab_pin.sym} 3880 -930 0 1 {name=p97 lab=PWA2}
C {lab_pin.sym} 3880 -870 0 1 {name=p98 lab=A2}
C {lab_pin.sym} 3840 -900 0 0 {name=p99 lab=N1}
C {lab_pin.sym} 3880 -900 0 1 {name=p100 lab=PWA2}
T {p-well follower, holds the
body within 0.15 V of a
falling node} 3620 -840 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4160 -900 0 0 {name=M21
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
C {lab_pin.sym} 4180 -930 0 1 {name=p101 lab=A2}
C {lab_pin.sym} 4180 -870 0 1 {name=p102 lab=NWA2}
C {lab_pin.sym} 4140 -900 0 0 {name=p103 lab=N2}
C {lab_pin.sym} 4180 -900 0 1 {name=p104 lab=NWA2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4360 -900 0 0 {name=M22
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
C {lab_pin.sym} 4380 -930 0 1 {name=p105 lab=N2}
C {lab_pin.sym} 4380 -870 0 1 {name=p106 lab=NWA2}
C {lab_pin.sym} 4340 -900 0 0 {name=p107 lab=A2}
C {lab_pin.sym} 4380 -900 0 1 {name=p108 lab=NWA2}
T {n-well follower, charges the
well only} 4120 -840 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5260 -900 0 0 {name=C11 model=cap_mim_m3_1 W=20.7 L=20 MF=30 spiceprefix=X}
C {lab_pin.sym} 5260 -930 0 1 {name=p113 lab=A2}
C {lab_pin.sym} 5260 -870 0 1 {name=p114 lab=PH1}
C {sky130_fd_pr/cap_mim_m3_2.sym} 5560 -900 0 0 {name=C12 model=cap_mim_m3_2 W=19 L=20 MF=30 spiceprefix=X}
C {lab_pin.sym} 5560 -930 0 1 {name=p954 lab=PH1}
C {lab_pin.sym} 5560 -870 0 1 {name=p955 lab=A2}
T {30 stacked pairs, 48.7 pF, carries
3q and holds 2 VIN (4.8 V at the
clamp)} 5220 -840 0 0 0.18 0.18 {}
T {Branch B (PH2)} 3000 -200 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3060 0 0 0 {name=M23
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
C {lab_pin.sym} 3080 -30 0 1 {name=p117 lab=B2}
C {lab_pin.sym} 3080 30 0 1 {name=p118 lab=N1}
C {lab_pin.sym} 3040 0 0 0 {name=p119 lab=A2}
C {lab_pin.sym} 3080 0 0 1 {name=p120 lab=PWB2}
T {stage 2 carries 3q, widest
pair} 3020 60 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3360 0 0 0 {name=M24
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
C {lab_pin.sym} 3380 -30 0 1 {name=p121 lab=N2}
C {lab_pin.sym} 3380 30 0 1 {name=p122 lab=B2}
C {lab_pin.sym} 3340 0 0 0 {name=p123 lab=A2}
C {lab_pin.sym} 3380 0 0 1 {name=p124 lab=NWB2}
T {twice the NMOS} 3320 60 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3660 0 0 0 {name=M25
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
C {lab_pin.sym} 3680 -30 0 1 {name=p125 lab=PWB2}
C {lab_pin.sym} 3680 30 0 1 {name=p126 lab=N1}
C {lab_pin.sym} 3640 0 0 0 {name=p127 lab=B2}
C {lab_pin.sym} 3680 0 0 1 {name=p128 lab=PWB2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3860 0 0 0 {name=M26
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
C {lab_pin.sym} 3880 -30 0 1 {name=p129 lab=PWB2}
C {lab_pin.sym} 3880 30 0 1 {name=p130 lab=B2}
C {lab_pin.sym} 3840 0 0 0 {name=p131 lab=N1}
C {lab_pin.sym} 3880 0 0 1 {name=p132 lab=PWB2}
T {p-well follower, holds the
body within 0.15 V of a
falling node} 3620 60 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4160 0 0 0 {name=M27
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
C {lab_pin.sym} 4180 -30 0 1 {name=p133 lab=B2}
C {lab_pin.sym} 4180 30 0 1 {name=p134 lab=NWB2}
C {lab_pin.sym} 4140 0 0 0 {name=p135 lab=N2}
C {lab_pin.sym} 4180 0 0 1 {name=p136 lab=NWB2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4360 0 0 0 {name=M28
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
C {lab_pin.sym} 4380 -30 0 1 {name=p137 lab=N2}
C {lab_pin.sym} 4380 30 0 1 {name=p138 lab=NWB2}
C {lab_pin.sym} 4340 0 0 0 {name=p139 lab=B2}
C {lab_pin.sym} 4380 0 0 1 {name=p140 lab=NWB2}
T {n-well follower, charges the
well only} 4120 60 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5260 0 0 0 {name=C15 model=cap_mim_m3_1 W=20.7 L=20 MF=30 spiceprefix=X}
C {lab_pin.sym} 5260 -30 0 1 {name=p145 lab=B2}
C {lab_pin.sym} 5260 30 0 1 {name=p146 lab=PH2}
C {sky130_fd_pr/cap_mim_m3_2.sym} 5560 0 0 0 {name=C16 model=cap_mim_m3_2 W=19 L=20 MF=30 spiceprefix=X}
C {lab_pin.sym} 5560 -30 0 1 {name=p956 lab=PH2}
C {lab_pin.sym} 5560 30 0 1 {name=p957 lab=B2}
T {30 stacked pairs, 48.7 pF, carries
3q and holds 2 VIN (4.8 V at the
clamp)} 5220 60 0 0 0.18 0.18 {}
T {Stage 3, Cockcroft-Walton} 6000 -1300 0 0 0.5 0.5 {}
T {Shared deep n-well} 6000 -570 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6660 -450 0 0 {name=M29
W=10.0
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
C {lab_pin.sym} 6680 -480 0 1 {name=p149 lab=N2}
C {lab_pin.sym} 6680 -420 0 1 {name=p150 lab=DN3}
C {lab_pin.sym} 6640 -450 0 0 {name=p151 lab=N3}
C {lab_pin.sym} 6680 -450 0 1 {name=p152 lab=DN3}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6860 -450 0 0 {name=M30
W=10.0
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
C {lab_pin.sym} 6880 -480 0 1 {name=p153 lab=N3}
C {lab_pin.sym} 6880 -420 0 1 {name=p154 lab=DN3}
C {lab_pin.sym} 6840 -450 0 0 {name=p155 lab=N2}
C {lab_pin.sym} 6880 -450 0 1 {name=p156 lab=DN3}
T {deep n-well follower on the
stage input and output, fast
enough for the spikes on the
output node} 6620 -390 0 0 0.18 0.18 {}
T {Branch A (PH1)} 6000 -1100 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6060 -900 0 0 {name=M31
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
C {lab_pin.sym} 6080 -930 0 1 {name=p159 lab=A3}
C {lab_pin.sym} 6080 -870 0 1 {name=p160 lab=N2}
C {lab_pin.sym} 6040 -900 0 0 {name=p161 lab=B3}
C {lab_pin.sym} 6080 -900 0 1 {name=p162 lab=PWA3}
T {stage 3 carries 2q} 6020 -840 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6360 -900 0 0 {name=M32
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
C {lab_pin.sym} 6380 -930 0 1 {name=p163 lab=N3}
C {lab_pin.sym} 6380 -870 0 1 {name=p164 lab=A3}
C {lab_pin.sym} 6340 -900 0 0 {name=p165 lab=B3}
C {lab_pin.sym} 6380 -900 0 1 {name=p166 lab=NWA3}
T {twice the NMOS} 6320 -840 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6660 -900 0 0 {name=M33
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
C {lab_pin.sym} 6680 -930 0 1 {name=p167 lab=PWA3}
C {lab_pin.sym} 6680 -870 0 1 {name=p168 lab=N2}
C {lab_pin.sym} 6640 -900 0 0 {name=p169 lab=A3}
C {lab_pin.sym} 6680 -900 0 1 {name=p170 lab=PWA3}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6860 -900 0 0 {name=M34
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
C {lab_pin.sym} 6880 -930 0 1 {name=p171 lab=PWA3}
C {lab_pin.sym} 6880 -870 0 1 {name=p172 lab=A3}
C {lab_pin.sym} 6840 -900 0 0 {name=p173 lab=N2}
C {lab_pin.sym} 6880 -900 0 1 {name=p174 lab=PWA3}
T {p-well follower, holds the
body within 0.15 V of a
falling node} 6620 -840 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7160 -900 0 0 {name=M35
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
C {lab_pin.sym} 7180 -930 0 1 {name=p175 lab=A3}
C {lab_pin.sym} 7180 -870 0 1 {name=p176 lab=NWA3}
C {lab_pin.sym} 7140 -900 0 0 {name=p177 lab=N3}
C {lab_pin.sym} 7180 -900 0 1 {name=p178 lab=NWA3}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7360 -900 0 0 {name=M36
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
C {lab_pin.sym} 7380 -930 0 1 {name=p179 lab=N3}
C {lab_pin.sym} 7380 -870 0 1 {name=p180 lab=NWA3}
C {lab_pin.sym} 7340 -900 0 0 {name=p181 lab=A3}
C {lab_pin.sym} 7380 -900 0 1 {name=p182 lab=NWA3}
T {n-well follower, charges the
well only} 7120 -840 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 8260 -900 0 0 {name=C19 model=cap_mim_m3_1 W=20.7 L=20 MF=20 spiceprefix=X}
C {lab_pin.sym} 8260 -930 0 1 {name=p187 lab=A3}
C {lab_pin.sym} 8260 -870 0 1 {name=p188 lab=A2}
C {sky130_fd_pr/cap_mim_m3_2.sym} 8560 -900 0 0 {name=C20 model=cap_mim_m3_2 W=19 L=20 MF=20 spiceprefix=X}
C {lab_pin.sym} 8560 -930 0 1 {name=p958 lab=A2}
C {lab_pin.sym} 8560 -870 0 1 {name=p959 lab=A3}
T {20 stacked pairs, 32.5 pF, carries
2q and holds VIN} 8220 -840 0 0 0.18 0.18 {}
T {Branch B (PH2)} 6000 -200 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6060 0 0 0 {name=M37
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
C {lab_pin.sym} 6080 -30 0 1 {name=p191 lab=B3}
C {lab_pin.sym} 6080 30 0 1 {name=p192 lab=N2}
C {lab_pin.sym} 6040 0 0 0 {name=p193 lab=A3}
C {lab_pin.sym} 6080 0 0 1 {name=p194 lab=PWB3}
T {stage 3 carries 2q} 6020 60 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6360 0 0 0 {name=M38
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
C {lab_pin.sym} 6380 -30 0 1 {name=p195 lab=N3}
C {lab_pin.sym} 6380 30 0 1 {name=p196 lab=B3}
C {lab_pin.sym} 6340 0 0 0 {name=p197 lab=A3}
C {lab_pin.sym} 6380 0 0 1 {name=p198 lab=NWB3}
T {twice the NMOS} 6320 60 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6660 0 0 0 {name=M39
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
C {lab_pin.sym} 6680 -30 0 1 {name=p199 lab=PWB3}
C {lab_pin.sym} 6680 30 0 1 {name=p200 lab=N2}
C {lab_pin.sym} 6640 0 0 0 {name=p201 lab=B3}
C {lab_pin.sym} 6680 0 0 1 {name=p202 lab=PWB3}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6860 0 0 0 {name=M40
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
C {lab_pin.sym} 6880 -30 0 1 {name=p203 lab=PWB3}
C {lab_pin.sym} 6880 30 0 1 {name=p204 lab=B3}
C {lab_pin.sym} 6840 0 0 0 {name=p205 lab=N2}
C {lab_pin.sym} 6880 0 0 1 {name=p206 lab=PWB3}
T {p-well follower, holds the
body within 0.15 V of a
falling node} 6620 60 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7160 0 0 0 {name=M41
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
C {lab_pin.sym} 7180 -30 0 1 {name=p207 lab=B3}
C {lab_pin.sym} 7180 30 0 1 {name=p208 lab=NWB3}
C {lab_pin.sym} 7140 0 0 0 {name=p209 lab=N3}
C {lab_pin.sym} 7180 0 0 1 {name=p210 lab=NWB3}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7360 0 0 0 {name=M42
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
C {lab_pin.sym} 7380 -30 0 1 {name=p211 lab=N3}
C {lab_pin.sym} 7380 30 0 1 {name=p212 lab=NWB3}
C {lab_pin.sym} 7340 0 0 0 {name=p213 lab=B3}
C {lab_pin.sym} 7380 0 0 1 {name=p214 lab=NWB3}
T {n-well follower, charges the
well only} 7120 60 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 8260 0 0 0 {name=C23 model=cap_mim_m3_1 W=20.7 L=20 MF=20 spiceprefix=X}
C {lab_pin.sym} 8260 -30 0 1 {name=p219 lab=B3}
C {lab_pin.sym} 8260 30 0 1 {name=p220 lab=B2}
C {sky130_fd_pr/cap_mim_m3_2.sym} 8560 0 0 0 {name=C24 model=cap_mim_m3_2 W=19 L=20 MF=20 spiceprefix=X}
C {lab_pin.sym} 8560 -30 0 1 {name=p960 lab=B2}
C {lab_pin.sym} 8560 30 0 1 {name=p961 lab=B3}
T {20 stacked pairs, 32.5 pF, carries
2q and holds VIN} 8220 60 0 0 0.18 0.18 {}
T {Stage 4, Cockcroft-Walton} 9000 -1300 0 0 0.5 0.5 {}
T {Shared deep n-well} 9000 -570 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 9660 -450 0 0 {name=M43
W=10.0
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
C {lab_pin.sym} 9680 -480 0 1 {name=p223 lab=N3}
C {lab_pin.sym} 9680 -420 0 1 {name=p224 lab=DN4}
C {lab_pin.sym} 9640 -450 0 0 {name=p225 lab=VOUT}
C {lab_pin.sym} 9680 -450 0 1 {name=p226 lab=DN4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 9860 -450 0 0 {name=M44
W=10.0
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
C {lab_pin.sym} 9880 -480 0 1 {name=p227 lab=VOUT}
C {lab_pin.sym} 9880 -420 0 1 {name=p228 lab=DN4}
C {lab_pin.sym} 9840 -450 0 0 {name=p229 lab=N3}
C {lab_pin.sym} 9880 -450 0 1 {name=p230 lab=DN4}
T {deep n-well follower on the
stage input and output, fast
enough for the spikes on the
output node} 9620 -390 0 0 0.18 0.18 {}
T {Branch A (PH1)} 9000 -1100 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 9060 -900 0 0 {name=M45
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
C {lab_pin.sym} 9080 -930 0 1 {name=p233 lab=A4}
C {lab_pin.sym} 9080 -870 0 1 {name=p234 lab=N3}
C {lab_pin.sym} 9040 -900 0 0 {name=p235 lab=B4}
C {lab_pin.sym} 9080 -900 0 1 {name=p236 lab=PWA4}
T {stage 4 carries q, its stray
costs the most output} 9020 -840 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 9360 -900 0 0 {name=M46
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
C {lab_pin.sym} 9380 -930 0 1 {name=p237 lab=VOUT}
C {lab_pin.sym} 9380 -870 0 1 {name=p238 lab=A4}
C {lab_pin.sym} 9340 -900 0 0 {name=p239 lab=B4}
C {lab_pin.sym} 9380 -900 0 1 {name=p240 lab=NWA4}
T {twice the NMOS} 9320 -840 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 9660 -900 0 0 {name=M47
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
C {lab_pin.sym} 9680 -930 0 1 {name=p241 lab=PWA4}
C {lab_pin.sym} 9680 -870 0 1 {name=p242 lab=N3}
C {lab_pin.sym} 9640 -900 0 0 {name=p243 lab=A4}
C {lab_pin.sym} 9680 -900 0 1 {name=p244 lab=PWA4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 9860 -900 0 0 {name=M48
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
C {lab_pin.sym} 9880 -930 0 1 {name=p245 lab=PWA4}
C {lab_pin.sym} 9880 -870 0 1 {name=p246 lab=A4}
C {lab_pin.sym} 9840 -900 0 0 {name=p247 lab=N3}
C {lab_pin.sym} 9880 -900 0 1 {name=p248 lab=PWA4}
T {p-well follower, holds the
body within 0.15 V of a
falling node} 9620 -840 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 10160 -900 0 0 {name=M49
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
C {lab_pin.sym} 10180 -930 0 1 {name=p249 lab=A4}
C {lab_pin.sym} 10180 -870 0 1 {name=p250 lab=NWA4}
C {lab_pin.sym} 10140 -900 0 0 {name=p251 lab=VOUT}
C {lab_pin.sym} 10180 -900 0 1 {name=p252 lab=NWA4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 10360 -900 0 0 {name=M50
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
C {lab_pin.sym} 10380 -930 0 1 {name=p253 lab=VOUT}
C {lab_pin.sym} 10380 -870 0 1 {name=p254 lab=NWA4}
C {lab_pin.sym} 10340 -900 0 0 {name=p255 lab=A4}
C {lab_pin.sym} 10380 -900 0 1 {name=p256 lab=NWA4}
T {n-well follower, charges the
well only} 10120 -840 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 11260 -900 0 0 {name=C27 model=cap_mim_m3_1 W=20.7 L=20 MF=10 spiceprefix=X}
C {lab_pin.sym} 11260 -930 0 1 {name=p261 lab=A4}
C {lab_pin.sym} 11260 -870 0 1 {name=p262 lab=A3}
C {sky130_fd_pr/cap_mim_m3_2.sym} 11560 -900 0 0 {name=C28 model=cap_mim_m3_2 W=19 L=20 MF=10 spiceprefix=X}
C {lab_pin.sym} 11560 -930 0 1 {name=p962 lab=A3}
C {lab_pin.sym} 11560 -870 0 1 {name=p963 lab=A4}
T {10 stacked pairs, 16.2 pF, holds VIN} 11220 -840 0 0 0.18 0.18 {}
T {Branch B (PH2)} 9000 -200 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 9060 0 0 0 {name=M51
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
C {lab_pin.sym} 9080 -30 0 1 {name=p265 lab=B4}
C {lab_pin.sym} 9080 30 0 1 {name=p266 lab=N3}
C {lab_pin.sym} 9040 0 0 0 {name=p267 lab=A4}
C {lab_pin.sym} 9080 0 0 1 {name=p268 lab=PWB4}
T {stage 4 carries q, its stray
costs the most output} 9020 60 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 9360 0 0 0 {name=M52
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
C {lab_pin.sym} 9380 -30 0 1 {name=p269 lab=VOUT}
C {lab_pin.sym} 9380 30 0 1 {name=p270 lab=B4}
C {lab_pin.sym} 9340 0 0 0 {name=p271 lab=A4}
C {lab_pin.sym} 9380 0 0 1 {name=p272 lab=NWB4}
T {twice the NMOS} 9320 60 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 9660 0 0 0 {name=M53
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
C {lab_pin.sym} 9680 -30 0 1 {name=p273 lab=PWB4}
C {lab_pin.sym} 9680 30 0 1 {name=p274 lab=N3}
C {lab_pin.sym} 9640 0 0 0 {name=p275 lab=B4}
C {lab_pin.sym} 9680 0 0 1 {name=p276 lab=PWB4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 9860 0 0 0 {name=M54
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
C {lab_pin.sym} 9880 -30 0 1 {name=p277 lab=PWB4}
C {lab_pin.sym} 9880 30 0 1 {name=p278 lab=B4}
C {lab_pin.sym} 9840 0 0 0 {name=p279 lab=N3}
C {lab_pin.sym} 9880 0 0 1 {name=p280 lab=PWB4}
T {p-well follower, holds the
body within 0.15 V of a
falling node} 9620 60 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 10160 0 0 0 {name=M55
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
C {lab_pin.sym} 10180 -30 0 1 {name=p281 lab=B4}
C {lab_pin.sym} 10180 30 0 1 {name=p282 lab=NWB4}
C {lab_pin.sym} 10140 0 0 0 {name=p283 lab=VOUT}
C {lab_pin.sym} 10180 0 0 1 {name=p284 lab=NWB4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 10360 0 0 0 {name=M56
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
C {lab_pin.sym} 10380 -30 0 1 {name=p285 lab=VOUT}
C {lab_pin.sym} 10380 30 0 1 {name=p286 lab=NWB4}
C {lab_pin.sym} 10340 0 0 0 {name=p287 lab=B4}
C {lab_pin.sym} 10380 0 0 1 {name=p288 lab=NWB4}
T {n-well follower, charges the
well only} 10120 60 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 11260 0 0 0 {name=C31 model=cap_mim_m3_1 W=20.7 L=20 MF=10 spiceprefix=X}
C {lab_pin.sym} 11260 -30 0 1 {name=p293 lab=B4}
C {lab_pin.sym} 11260 30 0 1 {name=p294 lab=B3}
C {sky130_fd_pr/cap_mim_m3_2.sym} 11560 0 0 0 {name=C32 model=cap_mim_m3_2 W=19 L=20 MF=10 spiceprefix=X}
C {lab_pin.sym} 11560 -30 0 1 {name=p964 lab=B3}
C {lab_pin.sym} 11560 30 0 1 {name=p965 lab=B4}
T {10 stacked pairs, 16.2 pF, holds VIN} 11220 60 0 0 0.18 0.18 {}
