coolpump re-enable after 3 us of power-down with the output still charged

.param iload=0
.param t_disable=0.2u t_enable=3.2u t_reference=1 reference_step=0 t_test=1 t_test_end=2 code=16
.param vout_start=10 iload_start={iload}
.include benches/regulating_nominal.spice
.include benches/regulating.spice

* STIMULATOR LOAD
* as in the start-up bench, because at 200 uA the output falls to ground
* while EN is low
bload vout 0 i = {iload} * tanh(max(v(vout), 0) / 0.5)

.tran 1n 9.7u 0 5n
.control
save v(vout)
run
rusage time
set wr_singlescale
set wr_vecnames
wrdata reenable.txt v(vout)
.endc
.end
