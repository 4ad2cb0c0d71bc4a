coolpump efficiency and ripple at 200 uA

.param t_enable=0.2u t_disable=1 t_reference=1 reference_step=0 t_test=1 t_test_end=2 code=16
.include benches/stimulus.spice

* STIMULATOR LOAD
* 200 uA sink with about 0.5 V of compliance, so that it does not pull
* the output below ground while the pump starts
bload vout 0 i = 200u * tanh(max(v(vout), 0) / 0.5)

.tran 1n 8u
.control
save v(vout) i(vdd) i(vdd18) v(vdd) v(vdd18)
run
rusage time
set wr_singlescale
set wr_vecnames
wrdata steady.txt v(vout) i(vdd) i(vdd18) v(vdd) v(vdd18)
.endc
.end
