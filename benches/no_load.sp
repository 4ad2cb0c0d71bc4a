coolpump supply current regulating at no load

.param t_enable=0.2u t_disable=1 t_reference=1 reference_step=0 t_test=1 t_test_end=2 code=16
.include benches/stimulus.spice

.tran 1n 8u
.control
save i(vdd) i(vdd18) v(vout)
run
rusage time
set wr_singlescale
set wr_vecnames
wrdata no_load.txt i(vdd) i(vdd18) v(vout)
.endc
.end
