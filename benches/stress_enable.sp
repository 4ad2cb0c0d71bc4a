stress, enable, load release and power-down

.include stress_setup.spice
.param t_enable=0.2u t_release=4.5u t_disable=5.7u t_stop=6.9u
.param t_reference=1 reference_step=0 t_test=1 t_test_end=2 code=16
.include benches/stimulus.spice

* LOAD
* 200 uA with 0.5 V of compliance, released in 10 ns. The release follows the
* start-up overshoot, and EN falls once the output is back within about 30 mV.
bload vout 0 i = 200u * tanh(max(v(vout), 0) / 0.5) * (1 - min(max((time - {t_release}) / 10n, 0), 1))

.tran 1n {t_stop} 0 5n
.control
run
.endc

.include stress_probes.spice
.end
