v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1400 0 0 {name=p1 lab=VSS}
C {iopin.sym} -400 -1360 0 0 {name=p2 lab=DN1}
C {iopin.sym} -400 -1320 0 0 {name=p3 lab=DN2}
C {iopin.sym} -400 -1280 0 0 {name=p4 lab=DN3}
C {iopin.sym} -400 -1240 0 0 {name=p5 lab=DN4}
C {iopin.sym} -400 -1200 0 0 {name=p6 lab=PWA1}
C {iopin.sym} -400 -1160 0 0 {name=p7 lab=PWB1}
C {iopin.sym} -400 -1120 0 0 {name=p8 lab=PWA2}
C {iopin.sym} -400 -1080 0 0 {name=p9 lab=PWB2}
C {iopin.sym} -400 -1040 0 0 {name=p10 lab=PWA3}
C {iopin.sym} -400 -1000 0 0 {name=p11 lab=PWB3}
C {iopin.sym} -400 -960 0 0 {name=p12 lab=PWA4}
C {iopin.sym} -400 -920 0 0 {name=p13 lab=PWB4}
C {iopin.sym} -400 -880 0 0 {name=p14 lab=NWA1}
C {iopin.sym} -400 -840 0 0 {name=p15 lab=NWB1}
C {iopin.sym} -400 -800 0 0 {name=p16 lab=NWA2}
C {iopin.sym} -400 -760 0 0 {name=p17 lab=NWB2}
C {iopin.sym} -400 -720 0 0 {name=p18 lab=NWA3}
C {iopin.sym} -400 -680 0 0 {name=p19 lab=NWB3}
C {iopin.sym} -400 -640 0 0 {name=p20 lab=NWA4}
C {iopin.sym} -400 -600 0 0 {name=p21 lab=NWB4}
C {code.sym} 0 -700 0 0 {name=junctions only_toplevel=false value="* DEEP N-WELL TO SUBSTRATE, n-well ring footprint
ddn1 VSS DN1 pump_ps2dn area=466.0e-12
ddn1s VSS DN1 pump_ps2dn_side area=95.2e-6
ddn2 VSS DN2 pump_ps2dn area=509.6e-12
ddn2s VSS DN2 pump_ps2dn_side area=101.5e-6
ddn3 VSS DN3 pump_ps2dn area=487.8e-12
ddn3s VSS DN3 pump_ps2dn_side area=98.4e-6
ddn4 VSS DN4 pump_ps2dn area=444.3e-12
ddn4s VSS DN4 pump_ps2dn_side area=92.0e-6
* P-WELL TO DEEP N-WELL
dpwa1 PWA1 DN1 pump_pw2dn area=119.4e-12
dpwa1s PWA1 DN1 pump_pw2dn_side area=44.0e-6
dpwb1 PWB1 DN1 pump_pw2dn area=119.4e-12
dpwb1s PWB1 DN1 pump_pw2dn_side area=44.0e-6
dpwa2 PWA2 DN2 pump_pw2dn area=134.9e-12
dpwa2s PWA2 DN2 pump_pw2dn_side area=47.1e-6
dpwb2 PWB2 DN2 pump_pw2dn area=134.9e-12
dpwb2s PWB2 DN2 pump_pw2dn_side area=47.1e-6
dpwa3 PWA3 DN3 pump_pw2dn area=127.1e-12
dpwa3s PWA3 DN3 pump_pw2dn_side area=45.6e-6
dpwb3 PWB3 DN3 pump_pw2dn area=127.1e-12
dpwb3s PWB3 DN3 pump_pw2dn_side area=45.6e-6
dpwa4 PWA4 DN4 pump_pw2dn area=111.7e-12
dpwa4s PWA4 DN4 pump_pw2dn_side area=42.4e-6
dpwb4 PWB4 DN4 pump_pw2dn area=111.7e-12
dpwb4s PWB4 DN4 pump_pw2dn_side area=42.4e-6
* PMOS N-WELL TO SUBSTRATE
dnwa1 VSS NWA1 pump_nw area=91.9e-12
dnwa1s VSS NWA1 pump_nw_side area=45.4e-6
dnwb1 VSS NWB1 pump_nw area=91.9e-12
dnwb1s VSS NWB1 pump_nw_side area=45.4e-6
dnwa2 VSS NWA2 pump_nw area=112.4e-12
dnwa2s VSS NWA2 pump_nw_side area=48.5e-6
dnwb2 VSS NWB2 pump_nw area=112.4e-12
dnwb2s VSS NWB2 pump_nw_side area=48.5e-6
dnwa3 VSS NWA3 pump_nw area=102.1e-12
dnwa3s VSS NWA3 pump_nw_side area=46.9e-6
dnwb3 VSS NWB3 pump_nw area=102.1e-12
dnwb3s VSS NWB3 pump_nw_side area=46.9e-6
dnwa4 VSS NWA4 pump_nw area=81.6e-12
dnwa4s VSS NWA4 pump_nw_side area=43.8e-6
dnwb4 VSS NWB4 pump_nw area=81.6e-12
dnwb4s VSS NWB4 pump_nw_side area=43.8e-6
* LEVEL-1 CARDS FROM THE KIT'S ps2dn, pw2dn AND pd2nw FIGURES, WITHOUT RS
* Bottom and sidewall as two diodes: area in m2 on the one, perimeter in m
* on the other. ngspice's own sidewall terms in a level-1 card stall the
* supply run.
* Magic extracts each of these junctions as a linear capacitor on the same
* pair of nets, so each card carries the kit's capacitance less that figure
* at zero bias: 0.50 of it for ps2dn (56.1 of 113.8 fF on DN1), 0.745 for
* pw2dn (15.8 of 62.1 fF on PWA1) and 0.63 for the n-well (12.8 of 34.7 fF
* on NWA1). The pair then sums to the kit's junction at zero bias and lies
* above it under reverse bias.
.model pump_ps2dn d level=1 is=6.1049e-5 n=1.0791 cjo=\{0.50*sw_dnw_sub_cj\} m=0.49 vj=0.5348
+ eg=1.17 xti=1.0 tnom=30 bv=16.95 ibv=1.06e-3
.model pump_ps2dn_side d level=1 is=8.1115e-10 n=1.0791 cjo=\{0.50*8.1664e-10*sw_func_dnw_sub_cj\} m=0.20024 vj=0.5348
+ eg=1.17 xti=1.0 tnom=30 bv=16.95 ibv=1.06e-3
.model pump_pw2dn d level=1 is=1.4693e-5 n=1.0791 cjo=\{0.745*sw_pw_dnw_cj\} m=0.33982 vj=0.58758
+ eg=1.17 xti=3.0 tnom=30 bv=16.38 ibv=1.06e-3
.model pump_pw2dn_side d level=1 is=7.41e-12 n=1.0791 cjo=\{0.745*3.743e-10*sw_func_pw_dnw_cj\} m=0.23357 vj=0.5348
+ eg=1.17 xti=3.0 tnom=30 bv=16.38 ibv=1.06e-3
.model pump_nw d level=1 is=4.21e-6 n=1.0791 cjo=\{0.63*sw_nw_pw_cj\} m=0.4509 vj=0.5348
+ eg=1.17 xti=5.2 tnom=30 bv=16.848 ibv=1.06e-3
.model pump_nw_side d level=1 is=4.94e-12 n=1.0791 cjo=\{0.63*5.822e-10*sw_func_nw_pw_cj\} m=0.2433 vj=0.5348
+ eg=1.17 xti=5.2 tnom=30 bv=16.848 ibv=1.06e-3"}
T {Well junctions of the drawn pump core, areas and perimeters as in layout/pump_core.tcl.
Magic extracts only a linear capacitance for these wells, so the junctions are
simulated here, beside the core and outside LVS, less that linear figure at zero bias.

The cards are level-1 forms of the kit's ps2dn, pw2dn and pd2nw (the n-well diode) figures:
saturation current, area and sidewall capacitance with their corner parameters, emission
coefficient, breakdown. The kit's own cards stall ngspice twice over: their series
resistance, divided by the area, falls to picohms, and their level-3 capacitance stalls
the supply at 0.74 us even with conduction switched off (doc/failures.rst).} 0 -520 0 0 0.2 0.2 {}
