coolpump bias start-up from enable

* The bias block with its real loads (the LDO and the outer amplifier), its
* enable from the EN level shifter, and an ammeter in the LDO's bias line.

vdd vdd 0 {vdd}
vdd18 vdd18 0 {vdd18}
vref vref 0 1.2
ven en_source 0 pwl(0 0 0.5u 0 0.5003u {vdd18})
ren en_source en 50
rtest test 0 50

xshift_en en vdd18 vdd18 vdd 0 env envb level_up
xshift_test test vdd18 vdd18 vdd 0 testv testvb level_up
xbias vdd 0 env envb ib_ldo_meter ib_ota bias
vmeter ib_ldo ib_ldo_meter 0
xldo vdd 0 ib_ldo env envb testv vref vref_ldo vin ldo
xamp vdd 0 ib_ota env envb testv testvb preset vref ss vfb vref_ldo pre outer_amp

* the loop around the blocks held open: VFB and the soft-start ramp at their
* settled levels, the LDO loaded by about 0.2 mA and 200 pF
vfb vfb 0 1.2
vss_ramp ss 0 {vdd}
vpreset preset 0 0
rload vin 0 11k
cvin vin 0 200p

.tran 1n 2.5u
.control
save i(vmeter)
run
rusage time
set wr_singlescale
set wr_vecnames
wrdata bias_start.txt i(vmeter)
.endc
.end
