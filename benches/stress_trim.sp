stress, trim entry and exit from the regulating state

.include stress_setup.spice
.param t_force={t_test + 0.3u} t_release={t_test + 0.6u} t_test_end={t_test + 0.9u} t_stop={t_test + 3.4u}
.param t_reference=1 reference_step=0 iload_start=0 t_disable=1 t_enable=2
.include benches/regulating_nominal.spice
.include benches/regulating.spice

* TESTER
* TEST rises, 10.0 V is forced through a relay, released, and TEST falls.
* The forced state settles within 0.3 us, and a longer hold only moves a few
* inner nodes by tens of mV. The run ends 2.5 us after TEST falls, past the
* largest forward bias of the clock drivers about 2.2 us after it.
vforce force 0 10
vrelay relay 0 pwl(0 0 {t_force} 0 {t_force + 10n} 1 {t_release} 1 {t_release + 10n} 0)
srelay force vout relay 0 relay_model
.model relay_model sw vt=0.5 vh=0.1 ron=10 roff=1e12

* Nothing is kept from before the two drift windows, so the pull-in from the
* starting state stays out of the extremes. The enable deck covers start-up.
.csparam t_test={t_test} drift_window={drift_window}
.tran 1n {t_stop} {t_test - 2 * drift_window} 5n
.control
run
let earlier_start = t_test - 2 * drift_window
let window_start = t_test - drift_window
meas tran earlier avg v(vout) from=$&earlier_start to=$&window_start
meas tran entry avg v(vout) from=$&window_start to=$&t_test
echo "result earlier=$&earlier entry=$&entry"
.endc

.include stress_probes.spice
.end
