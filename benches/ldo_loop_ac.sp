ldo_loop LDO loop gain at FB

.include header.spice
.include cells.spice
.include ldo_fb.spice

.param vin_level=2.05 testing=0
.param g_switched=299u r_series=196 c_series=1.42n i_transfer=26u

vdd vdd 0 {vdd}
vdd18 vdd18 0 {vdd18}
ren en vdd18 50
vtest test_drive 0 {testing * vdd18}
rtest test test_drive 50
xshift_en en vdd18 vdd18 vdd 0 env envb level_up
xshift_test test vdd18 vdd18 vdd 0 testv testvb level_up
xbias vdd 0 env envb ib_ldo ib_ota bias
rota ib_ota vdd 1meg
vref vref 0 1.2
vref_ldo vref_ldo 0 dc {vin_level / 2} ac 0
* broken at FB, the divider side driving the gates
xldo vdd 0 ib_ldo env envb testv vref vref_ldo vin break_driver break_load ldo_fb

* PUMP AT VIN
* The output behind a 1:25 transformer (Rout/25 in series with 25 Cout), the
* switched losses as a conductance and the transferred load current. In trim
* mode the clock stops, and every pump value is set to zero.
gswitched vin 0 vin 0 {g_switched}
rseries vin series {r_series}
cseries series 0 {c_series}
itransfer vin 0 {i_transfer}

.include benches/loop_injection.spice

* CLOSED LOOP FROM VREF_LDO
.control
alter iinj acmag=0
alter vref_ldo acmag=1
ac dec 40 1k 1g
let real_part = real(v(vin))
let imag_part = imag(v(vin))
wrdata closed.txt real_part imag_part
.endc
.end
