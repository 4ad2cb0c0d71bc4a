coolpump outer loop step of 12 mV on VREF

.param iload=0
.param t_reference=2.4u reference_step=12m t_test=1 t_test_end=2 t_disable=1 t_enable=2 code=16
.param vout_start=10 iload_start={iload}
.include benches/regulating_nominal.spice
.include benches/regulating.spice

* STIMULATOR LOAD
* The output stays near 10 V from the first step on, so a plain sink serves.
iload vout 0 {iload}

.tran 1n 4.8u 0 5n
.control
save v(vout)
run
rusage time
set wr_singlescale
set wr_vecnames
wrdata outer_step.txt v(vout)
.endc
.end
