* coolpump supply current and peak from enable at no load

* A script sets t_enable before this text.
.param t_disable=1 t_reference=1 reference_step=0 t_test=1 t_test_end=2 code=16
.include benches/stimulus.spice

.tran 1n 6.5u 0 5n
.control
save i(vdd) i(vdd18) v(vout)
run
set wr_singlescale
set wr_vecnames
wrdata no_load.txt i(vdd) i(vdd18) v(vout)
.endc
.end
