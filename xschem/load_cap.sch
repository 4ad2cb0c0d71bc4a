v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output capacitor stack} 0 -700 0 0 0.4 0.4 {}
T {three 150 pF in series make 50 pF
and share 10.5 V at 3.5 V each;
30 units of 50 x 50 um} 140 -640 0 0 0.2 0.2 {}
T {2 Mohm ladder holds the shares at DC,
1.7 uA at 10 V} 540 -640 0 0 0.2 0.2 {}
T {estimated bottom-plate parasitics,
0.6 % of 150 pF} 940 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -500 0 0 {name=C1 model=cap_mim_m3_1 W=50 L=50 MF=30 spiceprefix=X}
C {lab_pin.sym} 100 -530 0 0 {name=l1 lab=VOUT}
C {lab_pin.sym} 100 -470 0 0 {name=l2 lab=UPPER}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -350 0 0 {name=C2 model=cap_mim_m3_1 W=50 L=50 MF=30 spiceprefix=X}
C {lab_pin.sym} 100 -380 0 0 {name=l3 lab=UPPER}
C {lab_pin.sym} 100 -320 0 0 {name=l4 lab=LOWER}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -200 0 0 {name=C3 model=cap_mim_m3_1 W=50 L=50 MF=30 spiceprefix=X}
C {lab_pin.sym} 100 -230 0 0 {name=l5 lab=LOWER}
C {lab_pin.sym} 100 -170 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 500 -500 0 0 {name=R1 W=0.35 L=2009 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 -530 0 0 {name=l7 lab=VOUT}
C {lab_pin.sym} 500 -470 0 0 {name=l8 lab=UPPER}
C {lab_pin.sym} 480 -500 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 500 -350 0 0 {name=R2 W=0.35 L=2009 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 -380 0 0 {name=l10 lab=UPPER}
C {lab_pin.sym} 500 -320 0 0 {name=l11 lab=LOWER}
C {lab_pin.sym} 480 -350 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 500 -200 0 0 {name=R3 W=0.35 L=2009 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 -230 0 0 {name=l13 lab=LOWER}
C {lab_pin.sym} 500 -170 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 480 -200 0 0 {name=l15 lab=VSS}
C {capa.sym} 900 -500 0 0 {name=C4 value=0.9p m=1}
C {lab_pin.sym} 900 -530 0 0 {name=l16 lab=UPPER}
C {lab_pin.sym} 900 -470 0 0 {name=l17 lab=VSS}
C {capa.sym} 900 -350 0 0 {name=C5 value=0.9p m=1}
C {lab_pin.sym} 900 -380 0 0 {name=l18 lab=LOWER}
C {lab_pin.sym} 900 -320 0 0 {name=l19 lab=VSS}
C {iopin.sym} -200 -500 0 0 {name=p1 lab=VOUT}
C {iopin.sym} -200 -470 0 0 {name=p2 lab=VSS}
