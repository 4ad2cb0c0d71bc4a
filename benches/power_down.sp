coolpump supply current with EN low

* a short burst, then EN falls and the current is taken once the supply
* has shut down
.param t_enable=0.2u t_disable=1.2u t_reference=1 reference_step=0 t_test=1 t_test_end=2 code=16
.include benches/stimulus.spice

.tran 1n 4u 0 5n
.control
save i(vdd) i(vdd18) v(vout)
run
rusage time
set wr_singlescale
set wr_vecnames
wrdata power_down.txt i(vdd) i(vdd18) v(vout)
.endc
.end
