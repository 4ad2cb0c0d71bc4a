coolpump model bench, pump and clock generator from the LDO into a held output

* VOUT is held by a source, so the run does not wait for the output
* capacitor and only the stages settle. Runs at two levels give the pump's
* Thevenin source.
.param vout_level=10
.include benches/regulating_nominal.spice

* VIN that gives about 200 uA into 10 V, from the pump equation with the
* drawn core's output resistance and loss at typical and the corner's MIM
* density. VREF_LDO is set for it through the LDO's reference selector, as
* in benches/regulating.spice, and both runs use it.
.param pump_loss=0.039 pump_resistance=5.0k
.param vin_level = {(10 + pump_resistance * 206u / mim_scale) / (5 * (1 - pump_loss / mim_scale))}
.param ldo_half = {(vin_level - ldo_offset) / 2}
.param vref_ldo_level = {ldo_half + ldo_slope * ln(1 / (1 - exp(-(1.2 - ldo_half) / ldo_slope)))}

vdd vdd 0 {vdd}
vdd18 vdd18 0 {vdd18}
vclk clk_source 0 pulse(0 {vdd18} 0 0.3n 0.3n 12.2n 25n)
rclk clk_source clk 50
ren en vdd18 50
rtest test 0 50
xshift_en en vdd18 vdd18 vdd 0 env envb level_up
xshift_test test vdd18 vdd18 vdd 0 testv testvb level_up
xshift_clk clk en vdd18 vdd 0 clkv clkvb level_up

* LDO
* Its reference from a source, and a meter between its output and the
* pump, so that the pump sees the LDO's own output impedance and ripple.
xbias vdd 0 env envb ib_ldo ib_ota bias
rota ib_ota vdd 1meg
vref vref 0 1.2
vref_ldo vref_ldo 0 {vref_ldo_level}
xldo vdd 0 ib_ldo env envb testv vref vref_ldo vin_ldo ldo
vsupply vin_ldo vin 0

* PUMP ON VIN
* The clock generator runs from VIN as in the supply, so the meter holds
* the drivers' current beside the pump's.
xclock vin 0 clkv env testv ph1 ph2 clock_gen
xpump vin ph1 ph2 pump_out 0 dn1 dn2 dn3 dn4 pwa1 pwb1 pwa2 pwb2 pwa3 pwb3 pwa4 pwb4 nwa1 nwb1 nwa2 nwb2 nwa3 nwb3 nwa4 nwb4 pump_core
xwells 0 dn1 dn2 dn3 dn4 pwa1 pwb1 pwa2 pwb2 pwa3 pwb3 pwa4 pwb4 nwa1 nwb1 nwa2 nwb2 nwa3 nwb3 nwa4 nwb4 pump_wells
cw_vin vin 0 150f
cw_ph1 ph1 0 120f
cw_ph2 ph2 0 120f
vmeter pump_out vout 0
vout vout 0 {vout_level}

* STARTING STATE
* As in benches/pump_alone.sp: the stages share the output's shortfall from
* 5 VIN 1/6, 1/6, 1/4 and 5/12 from the input, and each well starts at the
* node its follower selects.
.param vout_start = {vout_level}
.param deficit = {5 * vin_level - vout_start}
.param stage1 = {2 * vin_level - deficit / 6}
.param stage2 = {3 * vin_level - deficit / 3}
.param stage3 = {4 * vin_level - deficit * 7 / 12}
.ic v(xpump.n1)={stage1} v(xpump.n2)={stage2} v(xpump.n3)={stage3}
+ v(xpump.a1)={vin_level} v(xpump.b1)={stage1} v(xpump.a2)={stage1} v(xpump.b2)={stage2}
+ v(xpump.a3)={stage2} v(xpump.b3)={stage3} v(xpump.a4)={stage3} v(xpump.b4)={vout_start}
+ v(pwa1)={vin_level} v(pwb1)={vin_level} v(nwa1)={stage1} v(nwb1)={stage1} v(dn1)={stage1}
+ v(pwa2)={stage1} v(pwb2)={stage1} v(nwa2)={stage2} v(nwb2)={stage2} v(dn2)={stage2}
+ v(pwa3)={stage2} v(pwb3)={stage2} v(nwa3)={stage3} v(nwb3)={stage3} v(dn3)={stage3}
+ v(pwa4)={stage3} v(pwb4)={stage3} v(nwa4)={vout_start} v(nwb4)={vout_start} v(dn4)={vout_start}

* PUMP INPUT IN THE OPERATING POINT
* As in benches/regulating.spice, the pump's input current is drawn from
* VIN in the operating point alone, so that the LDO starts loaded.
.param vin_current = {5 * (5 * (1 - pump_loss / mim_scale) * vin_level - vout_level) / (pump_resistance / mim_scale) + 40meg * 8p * vin_level}
iprime vin 0 pwl(0 {vin_current} 1n 0)

.tran 1n 0.7u 0 5n
.control
save i(vsupply) i(vmeter) v(vout) v(vin)
run
set wr_singlescale
set wr_vecnames
wrdata pump.txt i(vsupply) i(vmeter) v(vout) v(vin)
.endc
.end
