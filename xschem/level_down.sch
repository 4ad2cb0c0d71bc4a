v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Thick-oxide inverter on VDD18} 0 -400 0 0 0.4 0.4 {}
T {thick gates, because IN swings to VDD} 140 -330 0 0 0.2 0.2 {}
T {PMOS has only VDD18 of drive,
so it is the wider one} 140 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -280 0 0 {name=M1 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 -310 0 1 {name=l1 lab=VDD18}
C {lab_pin.sym} 80 -280 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 120 -250 0 1 {name=l3 lab=OUT}
C {lab_pin.sym} 120 -280 0 1 {name=l4 lab=VDD18}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 -160 0 0 {name=M2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 -190 0 1 {name=l5 lab=OUT}
C {lab_pin.sym} 80 -160 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 120 -130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 120 -160 0 1 {name=l8 lab=VSS}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=IN}
C {iopin.sym} -200 -270 0 0 {name=p2 lab=VDD18}
C {iopin.sym} -200 -240 0 0 {name=p3 lab=VSS}
C {opin.sym} -120 -300 0 0 {name=p4 lab=OUT}
