limit_loop LDO current limit broken at its sense node

.include header.spice
.include cells.spice
.include ldo_sns.spice

* VIN shorted (no choke, level 0), or held through a choke at a level of the
* start-up ramp, so that VIN is open to AC apart from the LDO's own
* decoupling
.param choke=0 hold_level=0

vdd vdd 0 {vdd}
vdd18 vdd18 0 {vdd18}
ren en vdd18 50
rtest test 0 50
xshift_en en vdd18 vdd18 vdd 0 env envb level_up
xshift_test test vdd18 vdd18 vdd 0 testv testvb level_up
xbias vdd 0 env envb ib_ldo ib_ota bias
rota ib_ota vdd 1meg

* reference at the VREF_LDO clamp, as during start-up
vref vref 0 1.2
vref_ldo vref_ldo 0 1.2
xldo vdd 0 ib_ldo env envb testv vref vref_ldo vin break_driver break_load ldo_sns
lhold vin hold {choke}
vhold hold 0 {hold_level}

.control
op
let current = i(vhold)
let sense = v(break_driver)
echo "result current=$&current sense=$&sense"
.endc

.include benches/loop_injection.spice
.end
