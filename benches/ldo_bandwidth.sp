coolpump LDO closed-loop bandwidth from its reference, at the full pump load

* The pump at 200 uA as seen from VIN, averaged over the clock as in the
* loop-gain bench: the output behind a 1:25 transformer (Rout/25 in series
* with 25 Cout), the switched losses as a conductance and the transferred
* load current. The values are those of the pump run at typical; the model
* bench sets its own corner's.
.param g_switched=291u r_series=200 c_series=1.32n i_transfer=1.028m
.param vref_ldo_level=1.1705

vdd vdd 0 {vdd}
vdd18 vdd18 0 {vdd18}
ren en vdd18 50
rtest test 0 50
xshift_en en vdd18 vdd18 vdd 0 env envb level_up
xshift_test test vdd18 vdd18 vdd 0 testv testvb level_up
xbias vdd 0 env envb ib_ldo ib_ota bias
rota ib_ota vdd 1meg

* REFERENCE
* VREF_LDO at its regulating level, where both gates of the LDO's reference
* pair take part, as in the supply
vref vref 0 1.2
vref_ldo vref_ldo 0 dc {vref_ldo_level} ac 1
xldo vdd 0 ib_ldo env envb testv vref vref_ldo vin ldo
cw_vin vin 0 150f

* PUMP AT VIN
gswitched vin 0 vin 0 {g_switched}
rseries vin series {r_series}
cseries series 0 {c_series}
itransfer vin 0 {i_transfer}

.control
ac dec 40 1k 1g
let response = abs(v(vin))
let edge = response[0] / sqrt(2)
meas ac bandwidth_hz when response=$&edge fall=1
let bandwidth_mhz = bandwidth_hz / 1e6
let peaking_db = db(vecmax(response) / response[0])
print bandwidth_mhz peaking_db
echo "bandwidth_mhz $&bandwidth_mhz" > ldo_bandwidth.txt
.endc
.end
