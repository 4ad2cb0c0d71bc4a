coolpump pump core alone from a fixed input at 200 uA

* Each phase is an ideal pulse behind the clock_gen final stage's output
* resistance, 25 ohm as the mean of the 400 um PMOS pull-up (about 20 ohm)
* and the 112 um NMOS pull-down (about 29 ohm). The edges are the 10 to 90 %
* edges of PH1 at the pump in pump_alone at typical and 200 uA: 0.46 ns
* rising, 0.49 ns falling. The faster edge is delayed by half the
* difference, so the phases cross at mid-swing.
*
* The well junctions of pump_wells are left out, because that cell is never
* drawn. With them the figure moved by 0.003 % at fast_hot.

.param vin=2.2 iload=200u
.param rdriver=25 trise=0.46n tfall=0.49n period=25n
.param width={period / 2 - trise / 2 - tfall / 2}
.param delay_ph1={max(0, (tfall - trise) / 2)}
.param delay_ph2={max(0, (trise - tfall) / 2)}

vpump_in vin 0 {vin}
vph1_source ph1_source 0 pulse(0 {vin} {delay_ph1} {trise} {tfall} {width} {period})
vph2_source ph2_source 0 pulse({vin} 0 {delay_ph2} {tfall} {trise} {width} {period})
rph1 ph1_source ph1 {rdriver}
rph2 ph2_source ph2 {rdriver}

xpump vin ph1 ph2 pump_out 0 dn1 dn2 dn3 dn4 pwa1 pwb1 pwa2 pwb2 pwa3 pwb3 pwa4 pwb4
+ nwa1 nwb1 nwa2 nwb2 nwa3 nwb3 nwa4 nwb4 pump_core
vout_meter pump_out vout 0
cload vout 0 50p
iload vout 0 {iload}

.ic v(vout)={5 * vin - 5.4k * iload}
.tran 0.5n 4u
.control
save v(vout) i(vout_meter)
run
rusage time

* last 40 periods, and the 40 before them to show that the output has settled
meas tran vout_mean avg v(vout) from=3u to=4u
meas tran vout_before avg v(vout) from=2u to=3u
meas tran output avg i(vout_meter) from=3u to=4u
let drift_mv = 1000 * (vout_mean - vout_before)
echo "drift_mv = $&drift_mv"
let expected = 5 * 2.2 - 4 * output / (2 * 40e6 * 9.257e-12)
let error = 100 * abs(vout_mean - expected) / expected
let output_ua = 1e6 * output
echo "error_pct = $&error"
echo "vout_v = $&vout_mean"
echo "expected_v = $&expected"
echo "output_ua = $&output_ua"
.endc
.end
