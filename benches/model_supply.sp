coolpump model bench, the supply settled at 200 uA

.param t_reference=1 reference_step=0 t_test=1 t_test_end=2 t_disable=1 t_enable=2 code=16
.param vout_start=10 iload_start=200u
.include benches/regulating_nominal.spice
.include benches/regulating.spice

* STIMULATOR LOAD
* The output stays near 10 V from the start, so a plain sink serves.
iload vout 0 200u

.tran 1n 2.1u 0 5n
.control
save v(vout) v(xdut.vin) i(vdd) i(vdd18)
run
set wr_singlescale
set wr_vecnames
wrdata supply.txt v(vout) v(xdut.vin) i(vdd) i(vdd18)
.endc
.end
