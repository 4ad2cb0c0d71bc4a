coolpump load step from 0 to 200 uA

.param t_enable=0.2u t_disable=1 t_reference=1 reference_step=0 t_test=1 t_test_end=2 code=16
.include benches/stimulus.spice

* STIMULATOR LOAD
* 0 to 200 uA in 10 ns at 6.5 us, once the output has settled at no load
iload vout 0 pwl(0 0 6.5u 0 6.51u 200u)

.tran 1n 10u
.control
save v(vout)
run
rusage time
set wr_singlescale
set wr_vecnames
wrdata load_step.txt v(vout)
.endc
.end
