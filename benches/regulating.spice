* The whole supply with EN high from t=0 and its capacitors started near the
* regulating state. A deck sets code, vout_start, iload_start, t_reference,
* reference_step, t_test, t_test_end, t_disable, t_enable, mim_scale,
* ldo_slope and ldo_offset before it includes this file. EN falls at
* t_disable and rises again at t_enable.

.include spice/coolpump.spice

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vdd18 vdd18 0 {vdd18}
vref_source vref_source 0 pwl(0 1.2 {t_reference} 1.2 {t_reference + 10n} {1.2 + reference_step})
rref vref_source vref 1k

* LOGIC INPUTS, 50 ohm drivers with 0.3 ns edges
vclk clk_source 0 pulse(0 {vdd18} 0 0.3n 0.3n 12.2n 25n)
rclk clk_source clk 50
ven en_source 0 pwl(0 {vdd18} {t_disable} {vdd18} {t_disable + 0.3n} 0 {t_enable} 0 {t_enable + 0.3n} {vdd18})
ren en_source en 50
vtest test_source 0 pwl(0 0 {t_test} 0 {t_test + 0.3n} {vdd18} {t_test_end} {vdd18} {t_test_end + 0.3n} 0)
rtest test_source test 50
rcmp cmp_clk 0 50

* TRIM[4:0] from the code
vtrim4 trim4_source 0 {vdd18 * (floor(code / 16) - 2 * floor(code / 32))}
vtrim3 trim3_source 0 {vdd18 * (floor(code / 8) - 2 * floor(code / 16))}
vtrim2 trim2_source 0 {vdd18 * (floor(code / 4) - 2 * floor(code / 8))}
vtrim1 trim1_source 0 {vdd18 * (floor(code / 2) - 2 * floor(code / 4))}
vtrim0 trim0_source 0 {vdd18 * (code - 2 * floor(code / 2))}
rtrim4 trim4_source trim4 50
rtrim3 trim3_source trim3 50
rtrim2 trim2_source trim2 50
rtrim1 trim1_source trim1 50
rtrim0 trim0_source trim0 50

* trim logic input
ccmp cmp_out 0 20f

xdut vdd vdd18 0 vout vref clk en test trim4 trim3 trim2 trim1 trim0 cmp_clk cmp_out coolpump

* STARTING STATE
* VIN from the pump equation VOUT = 5 VIN (1 - loss) - 4 IL / (2 f C_eff),
* with the drawn core's 3.5 % of switched-stray loss. Both terms scale with
* the corner's MIM density (mim_scale against 2 fF/um2), because C_eff is
* MIM and the stray is not. An
* error in this VIN is worked off by the outer loop's slow pole near its
* compensation zero (about 0.45 us), so it sets how long a run must settle.
.param pump_stages=4 pump_frequency=40meg pump_ceff=9.257p pump_loss=0.035
.param vin_start = {(vout_start + pump_stages * iload_start / (2 * pump_frequency * pump_ceff * mim_scale)) / ((pump_stages + 1) * (1 - pump_loss / mim_scale))}

* The LDO's reference is the lower of VREF_LDO and VREF, taken by two
* parallel gates of its input pair, so near VREF it follows a soft minimum,
* VIN / 2 = -s ln(exp(-VREF_LDO / s) + exp(-VREF / s)), with s about
* 2 kT/q (0.053 V at 27 C and 0.045 V at -20 C in a DC sweep of the LDO).
* VREF_LDO and the compensation node start at its inverse, less the LDO's
* own offset at VIN (ldo_offset), and the soft start at its end.
.param ldo_half = {(vin_start - ldo_offset) / 2}
.param vref_ldo_start = {ldo_half + ldo_slope * ln(1 / (1 - exp(-(1.2 - ldo_half) / ldo_slope)))}

* The stages share the output's shortfall from 5 VIN as a settled run does,
* 1/6, 1/6, 1/4 and 5/12 from the input. PH1 is low in the operating point,
* so the flying nodes of branch A start at their low level and those of
* branch B a stage higher. Each p-well starts at its switch's lower node,
* each n-well and deep n-well at the higher one, where the followers hold
* them. With mid-level flying nodes or wells left to the operating point,
* the output carries a tail of several millivolts for a microsecond.
.param deficit = {(pump_stages + 1) * vin_start - vout_start}
.param stage1 = {2 * vin_start - deficit / 6}
.param stage2 = {3 * vin_start - deficit / 3}
.param stage3 = {4 * vin_start - deficit * 7 / 12}
.ic v(vout)={vout_start} v(xdut.vref_ldo)={vref_ldo_start} v(xdut.xamp.comp)={vref_ldo_start} v(xdut.ss)={vdd}
+ v(xdut.xpump.n1)={stage1} v(xdut.xpump.n2)={stage2} v(xdut.xpump.n3)={stage3}
+ v(xdut.xpump.a1)={vin_start} v(xdut.xpump.b1)={stage1}
+ v(xdut.xpump.a2)={stage1} v(xdut.xpump.b2)={stage2}
+ v(xdut.xpump.a3)={stage2} v(xdut.xpump.b3)={stage3}
+ v(xdut.xpump.a4)={stage3} v(xdut.xpump.b4)={vout_start}
+ v(xdut.pwa1)={vin_start} v(xdut.pwb1)={vin_start} v(xdut.nwa1)={stage1} v(xdut.nwb1)={stage1} v(xdut.dn1)={stage1}
+ v(xdut.pwa2)={stage1} v(xdut.pwb2)={stage1} v(xdut.nwa2)={stage2} v(xdut.nwb2)={stage2} v(xdut.dn2)={stage2}
+ v(xdut.pwa3)={stage2} v(xdut.pwb3)={stage2} v(xdut.nwa3)={stage3} v(xdut.nwb3)={stage3} v(xdut.dn3)={stage3}
+ v(xdut.pwa4)={stage3} v(xdut.pwb4)={stage3} v(xdut.nwa4)={vout_start} v(xdut.nwb4)={vout_start} v(xdut.dn4)={vout_start}

* PUMP INPUT IN THE OPERATING POINT
* VIN is left to the LDO, so that it starts in regulation with its own
* offset. The stopped pump draws nothing in the operating point, and its
* charged stage nodes lift VIN by leakage until the pass device is off, so
* the LDO would then need about 200 ns to slew back while the pump drains
* VIN. The pump's input current, from its equation with 8 pF of switched
* stray and driver capacitance, is therefore drawn from VIN in the operating
* point alone and released within the first nanosecond.
.param load_ladder=2meg divider_string=2.5meg switched_overhead=8p
.param vin_current = {(pump_stages + 1) * (iload_start + vout_start / load_ladder + vout_start / divider_string) + pump_frequency * switched_overhead * vin_start}
iprime xdut.vin 0 pwl(0 {vin_current} 1n 0)
