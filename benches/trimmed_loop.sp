* coolpump trimmed output, closed loop at one load

* The whole supply starts near a regulating state at the run's own corner,
* from the trim DC bench: at 200 uA the output of the chosen code, at no
* load that of code 16, which the loop must then move to the chosen code's
* output. A script sets code, vout_start, iload, stop, mim_scale, ldo_slope
* and ldo_offset before this text.
.param t_reference=1 reference_step=0 t_test=1 t_test_end=2 t_disable=1 t_enable=2
.param iload_start={iload}
.include benches/regulating.spice

* STIMULATOR LOAD
iload vout 0 {iload}

.tran 1n {stop} 0 5n
.control
save v(vout) v(xdut.vfb)
run
set wr_singlescale
set wr_vecnames
wrdata loop.txt v(vout) v(xdut.vfb)
.endc
.end
