coolpump model bench, soft-start ramp from enable

vdd vdd 0 {vdd}
vdd18 vdd18 0 {vdd18}
vclk clk_source 0 pulse(0 {vdd18} 0 0.3n 0.3n 12.2n 25n)
rclk clk_source clk 50
ven en_source 0 pwl(0 0 50n 0 50.3n {vdd18})
ren en_source en 50
rtest test 0 50
xshift_en en vdd18 vdd18 vdd 0 env envb level_up
xshift_test test vdd18 vdd18 vdd 0 testv testvb level_up
xshift_clk clk en vdd18 vdd 0 clkv clkvb level_up

xsoft vdd 0 clkv env testv ss preset soft_start
cw_ss ss 0 40f
cw_preset preset 0 40f
cw_clkv clkv 0 90f

* the outer amplifier's gates on SS
xbias vdd 0 env envb ib_ldo ib_ota bias
rldo ib_ldo vdd 1meg
vref vref 0 1.2
vfb vfb 0 1.2
xamp vdd 0 ib_ota env envb testv testvb preset vref ss vfb vref_ldo pre outer_amp
cw_vref_ldo vref_ldo 0 60f
cpre pre 0 30f

.tran 1n 0.65u 0 5n
.control
save v(ss)
run
set wr_singlescale
set wr_vecnames
wrdata soft_start.txt v(ss)
.endc
.end
