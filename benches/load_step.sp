coolpump load step from 0 to 200 uA

.param t_reference=1 reference_step=0 t_test=1 t_test_end=2 t_disable=1 t_enable=2 code=16
.param vout_start=10 iload_start=0
.include benches/regulating_nominal.spice
.include benches/regulating.spice

* STIMULATOR LOAD
* 0 to 200 uA in 10 ns at 3.2 us, once the output has settled at no load
iload vout 0 pwl(0 0 1.5u 0 1.51u 200u)

.tran 1n 3.5u 0 5n
.control
save v(vout)
run
rusage time
set wr_singlescale
set wr_vecnames
wrdata load_step.txt v(vout)
.endc
.end
