coolpump model bench, supply current of the blocks regulating and powered down

* Every block of the top level that draws from VDD or VDD18, with the top
* level's wire loads. The pump and its clock generator run from VIN, so a
* sink on VIN takes their input current at 200 uA until EN falls, and VDD
* carries what the LDO passes to them besides the blocks' own current. The
* clock generator's input, two gates of 5 um in all, is left to the wire
* load on CLKV. VOUT follows VIN as through the pump, which closes the
* outer loop.
.param pump_input=1.7m vout_gain=4.34 vref_ldo_start=1.18 t_disable=0.5u

vdd vdd 0 {vdd}
vdd18 vdd18 0 {vdd18}
vref_source vref_source 0 1.2
rref vref_source vref 1k

* LOGIC INPUTS, 50 ohm drivers with 0.3 ns edges
vclk clk_source 0 pulse(0 {vdd18} 0 0.3n 0.3n 12.2n 25n)
rclk clk_source clk 50
ven en_source 0 pwl(0 {vdd18} {t_disable} {vdd18} {t_disable + 0.3n} 0)
ren en_source en 50
rtest test 0 50
rcmp cmp_clk 0 50
rtrim4 trim4 vdd18 50
rtrim3 trim3 0 50
rtrim2 trim2 0 50
rtrim1 trim1 0 50
rtrim0 trim0 0 50
ccmp cmp_out 0 20f

* BLOCKS, as in the top level
xbias vdd 0 env envb ib_ldo ib_ota bias
xamp vdd 0 ib_ota env envb testv testvb preset vref ss vfb vref_ldo pre outer_amp
xcmp vdd 0 cmp_clkv pre vref cmp_high cmp_low comparator
xdiv vout 0 vdd18 trim4 trim3 trim2 trim1 trim0 vfb divider
xldo vdd 0 ib_ldo env envb testv vref vref_ldo vin ldo
xshift_en en vdd18 vdd18 vdd 0 env envb level_up
xshift_test test vdd18 vdd18 vdd 0 testv testvb level_up
xshift_clk clk en vdd18 vdd 0 clkv clkvb level_up
xshift_cmp cmp_clk en vdd18 vdd 0 cmp_clkv cmp_clkvb level_up
xsoft vdd 0 clkv env testv ss preset soft_start
xshift_out cmp_high vdd18 0 cmp_out level_down

* PUMP IN ITS PLACE
ipump vin 0 pwl(0 {pump_input} {t_disable} {pump_input} {t_disable + 10n} 0)
evout vout 0 vin 0 {vout_gain}

* ESTIMATED WIRE LOADS
cw_vin vin 0 150f
cw_vfb vfb 0 40f
cw_vref_ldo vref_ldo 0 60f
cw_vref vref 0 60f
cw_clkv clkv 0 90f
cw_env env 0 100f
cw_envb envb 0 100f
cw_testv testv 0 100f
cw_pre pre 0 30f
cw_ss ss 0 40f
cw_preset preset 0 40f

* STARTING STATE, at the end of the soft start with VREF_LDO regulating
.ic v(vref_ldo)={vref_ldo_start} v(xamp.comp)={vref_ldo_start} v(ss)={vdd}

.tran 1n 1.2u 0 5n
.control
save i(vdd) i(vdd18) v(vin) v(vout)
run
set wr_singlescale
set wr_vecnames
wrdata quiescent.txt i(vdd) i(vdd18) v(vin) v(vout)
.endc
.end
