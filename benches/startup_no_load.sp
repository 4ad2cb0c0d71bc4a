coolpump start-up from enable at no load

.param t_enable=0.2u t_disable=1 t_reference=1 reference_step=0 t_test=1 t_test_end=2 code=16
.include benches/stimulus.spice

.tran 1n 6.5u 0 5n
.control
save v(vout)
run
rusage time
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vout)
.endc
.end
