coolpump pump core from a fixed input

* The pump core and its clock generator from a fixed 2.2 V input, loaded by
* the output capacitor, the divider at code 16 and iload. After 3 us a 20 uA
* step gives the output resistance around iload.

.param iload=0
.param vin=2.2
.param vout_start={5 * vin - 5.4k * iload}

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
xpump vin_pump ph1 ph2 pump_out 0 pump_core
vout_meter pump_out vout 0
xload vout 0 load_cap
xdiv vout 0 vdd18 vdd18 0 0 0 0 vfb divider
iload vout 0 pwl(0 {iload} 3u {iload} 3.01u {iload + 20u})

.ic v(vout)={vout_start}
.tran 1n 5u
.control
save v(vout) v(ph1) v(ph2) i(vph1) i(vph2) i(vpump_in) i(vout_meter)
run
rusage time
set wr_singlescale
set wr_vecnames
wrdata pump_alone.txt v(vout) v(ph1) v(ph2) i(vph1) i(vph2) i(vpump_in) i(vout_meter)
.endc
.end
