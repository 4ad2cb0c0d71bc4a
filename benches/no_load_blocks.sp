* coolpump supply current by block, regulating at no load

* The whole supply starts near its regulating state at no load, with a
* zero-volt meter in series with each block's supply pin and with each
* phase pin of the pump (regulating_metered.spice, written by the script
* from benches/regulating.spice around a metered copy of the top level).
* The meters on the phase pins triple the cost of a run, so this run is
* kept short, and the start-up at no load is a bench of its own.
.param code=16 vout_start=10 iload_start=0
.param t_reference=1 reference_step=0 t_test=1 t_test_end=2 t_disable=1 t_enable=2
.include benches/regulating_nominal.spice
.include regulating_metered.spice

.tran 1n 1.8u 0 5n
.control
save i(vdd) i(vdd18) v(vout) i(v.xdut.vsense_shift) i(v.xdut.vsense_bias) i(v.xdut.vsense_soft) i(v.xdut.vsense_amp) i(v.xdut.vsense_ldo) i(v.xdut.vsense_cmp) i(v.xdut.vsense_clock) i(v.xdut.vsense_pump) i(v.xdut.vsense_ph1) i(v.xdut.vsense_ph2) i(v.xdut.vsense_div) i(v.xdut.vsense_load)
run
set wr_singlescale
set wr_vecnames
wrdata no_load_blocks.txt i(vdd) i(vdd18) v(vout) i(v.xdut.vsense_shift) i(v.xdut.vsense_bias) i(v.xdut.vsense_soft) i(v.xdut.vsense_amp) i(v.xdut.vsense_ldo) i(v.xdut.vsense_cmp) i(v.xdut.vsense_clock) i(v.xdut.vsense_pump) i(v.xdut.vsense_ph1) i(v.xdut.vsense_ph2) i(v.xdut.vsense_div) i(v.xdut.vsense_load)
.endc
.end
