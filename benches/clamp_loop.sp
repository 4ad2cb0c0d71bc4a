clamp_loop VREF_LDO clamp broken at its sense follower

.include header.spice
.include cells.spice
.include outer_amp_clamp.spice

* The pump lags the soft start, so VFB is held below the amplifier's
* reference: in the ramp, where SS is the reference, and after it, where
* VREF is.
.param ss_level=0.6 vfb_level=0.3

vdd vdd 0 {vdd}
vdd18 vdd18 0 {vdd18}
ren en vdd18 50
rtest test 0 50
xshift_en en vdd18 vdd18 vdd 0 env envb level_up
xshift_test test vdd18 vdd18 vdd 0 testv testvb level_up
xbias vdd 0 env envb ib_ldo ib_ota bias

vref vref 0 1.2
vss ss 0 {ss_level}
vpreset preset 0 0
vfb vfb 0 {vfb_level}
xamp vdd 0 ib_ota env envb testv testvb preset vref ss vfb vref_ldo pre break_driver break_load
+ outer_amp_clamp
cw_vref_ldo vref_ldo 0 60f

* LDO at the clamped reference, the pump as its full-load supply current
xldo vdd 0 ib_ldo env envb testv vref vref_ldo vin ldo
rpump vin 0 1.4k

.control
op
let level = v(vref_ldo)
let supply = v(vin)
echo "result level=$&level supply=$&supply"
.endc

.include benches/loop_injection.spice
.end
