ldo_loop pump from a fixed VIN

.include header.spice
.include cells.spice

.param vin_level=2.05 iload=0 vout_start=9.9
.param deficit={5 * vin_level - vout_start}

vdd vdd 0 {vdd}
vdd18 vdd18 0 {vdd18}
vin vin 0 {vin_level}
vclk clk_source 0 pulse(0 {vdd18} 0 0.3n 0.3n 12.2n 25n)
rclk clk_source clk 50
ren en vdd18 50
rtest test 0 50
xshift_en en vdd18 vdd18 vdd 0 env envb level_up
xshift_test test vdd18 vdd18 vdd 0 testv testvb level_up
xshift_clk clk en vdd18 vdd 0 clkv clkvb level_up

xclock vin 0 clkv env testv ph1 ph2 clock_gen
xpump vin ph1 ph2 pump_out 0 dn1 dn2 dn3 dn4 pwa1 pwb1 pwa2 pwb2 pwa3 pwb3 pwa4 pwb4 nwa1 nwb1 nwa2 nwb2 nwa3 nwb3 nwa4 nwb4 pump_core
xwells 0 dn1 dn2 dn3 dn4 pwa1 pwb1 pwa2 pwb2 pwa3 pwb3 pwa4 pwb4 nwa1 nwb1 nwa2 nwb2 nwa3 nwb3 nwa4 nwb4 pump_wells
vmeter pump_out vout 0
xload vout 0 load_cap
xdiv vout 0 vdd18 vdd18 0 0 0 0 vfb divider
iload vout 0 {iload}

* STARTING STATE
* The clock starts with PH1 low and PH2 high, so every A node starts at its
* low level and every B node at its high level. The stages share the output's
* deficit as in a settled run, 1/6, 1/6, 1/4 and 5/12 from the input.
.ic v(vout)={vout_start}
+ v(xpump.n1)={2 * vin_level - deficit / 6} v(xpump.n2)={3 * vin_level - deficit / 3}
+ v(xpump.n3)={4 * vin_level - deficit * 7 / 12}
+ v(xpump.a1)={vin_level} v(xpump.a2)={2 * vin_level - deficit / 6} v(xpump.a3)={3 * vin_level - deficit / 3}
+ v(xpump.a4)={4 * vin_level - deficit * 7 / 12}
+ v(xpump.b1)={2 * vin_level - deficit / 6} v(xpump.b2)={3 * vin_level - deficit / 3}
+ v(xpump.b3)={4 * vin_level - deficit * 7 / 12} v(xpump.b4)={vout_start}

.tran 1n 1.5u 0 5n
.control
save i(vin) i(vmeter) v(vout)
run
set wr_singlescale
set wr_vecnames
wrdata pump.txt i(vin) i(vmeter) v(vout)
.endc
.end
