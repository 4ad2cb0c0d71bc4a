coolpump pump core from a fixed input

* The pump core and its clock generator from a fixed 2.2 V input, loaded by
* the output capacitor, the divider at code 16 and iload. After 2 us a 20 uA
* step gives the output resistance around iload.

.param iload=0
.param vin=2.2
.include benches/regulating_nominal.spice

vdd vdd 0 {vdd}
vdd18 vdd18 0 {vdd18}
vpump_in vin_pump 0 {vin}
vdriver vin_driver 0 {vin}
vclk clk_source 0 pulse(0 {vdd18} 0 0.3n 0.3n 12.2n 25n)
rclk clk_source clk 50
ren en vdd18 50
rtest test 0 50
xshift_en en vdd18 vdd18 vdd 0 env envb level_up
xshift_test test vdd18 vdd18 vdd 0 testv testvb level_up
xshift_clk clk en vdd18 vdd 0 clkv clkvb level_up

xclock vin_driver 0 clkv env testv ph1_driver ph2_driver clock_gen
vph1 ph1_driver ph1 0
vph2 ph2_driver ph2 0
xpump vin_pump ph1 ph2 pump_out 0 dn1 dn2 dn3 dn4 pwa1 pwb1 pwa2 pwb2 pwa3 pwb3 pwa4 pwb4 nwa1 nwb1 nwa2 nwb2 nwa3 nwb3 nwa4 nwb4 pump_core
xwells 0 dn1 dn2 dn3 dn4 pwa1 pwb1 pwa2 pwb2 pwa3 pwb3 pwa4 pwb4 nwa1 nwb1 nwa2 nwb2 nwa3 nwb3 nwa4 nwb4 pump_wells
vout_meter pump_out vout 0
xload vout 0 load_cap
xdiv vout 0 vdd18 vdd18 0 0 0 0 vfb divider
iload vout 0 pwl(0 {iload} 2u {iload} 2.01u {iload + 20u})

* STARTING STATE
* The output from the pump equation with the loss and C_eff of
* benches/regulating.spice, the stages sharing its shortfall from 5 VIN
* 1/6, 1/6, 1/4 and 5/12 from the input; the divider and the load-cap
* ladder draw about 9 uA besides iload. PH1 is low in the operating point,
* so the flying nodes of branch A start at their low level and those of
* branch B a stage higher, and each well starts at the node its follower
* selects. With VOUT alone set, the operating point leaves the stage nodes
* near VOUT through the switches' junctions, and with the ideal output and
* mid-level flying nodes the output still moves by several millivolts
* 2 us after the start.
.param vout_start = {5 * vin * (1 - 0.035 / mim_scale) - 4 * (iload + 9u) / (2 * 40meg * 9.257p * mim_scale)}
.param deficit = {5 * vin - vout_start}
.param stage1 = {2 * vin - deficit / 6}
.param stage2 = {3 * vin - deficit / 3}
.param stage3 = {4 * vin - deficit * 7 / 12}
.ic v(vout)={vout_start}
+ v(xpump.n1)={stage1} v(xpump.n2)={stage2} v(xpump.n3)={stage3}
+ v(xpump.a1)={vin} v(xpump.b1)={stage1} v(xpump.a2)={stage1} v(xpump.b2)={stage2}
+ v(xpump.a3)={stage2} v(xpump.b3)={stage3} v(xpump.a4)={stage3} v(xpump.b4)={vout_start}
+ v(pwa1)={vin} v(pwb1)={vin} v(nwa1)={stage1} v(nwb1)={stage1} v(dn1)={stage1}
+ v(pwa2)={stage1} v(pwb2)={stage1} v(nwa2)={stage2} v(nwb2)={stage2} v(dn2)={stage2}
+ v(pwa3)={stage2} v(pwb3)={stage2} v(nwa3)={stage3} v(nwb3)={stage3} v(dn3)={stage3}
+ v(pwa4)={stage3} v(pwb4)={stage3} v(nwa4)={vout_start} v(nwb4)={vout_start} v(dn4)={vout_start}
.tran 1n 3.5u 0 5n
.control
save v(vout) v(ph1) v(ph2) i(vph1) i(vph2) i(vpump_in) i(vout_meter)
run
rusage time
set wr_singlescale
set wr_vecnames
wrdata pump_alone.txt v(vout) v(ph1) v(ph2) i(vph1) i(vph2) i(vpump_in) i(vout_meter)
.endc
.end
