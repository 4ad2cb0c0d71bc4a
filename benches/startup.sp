coolpump start-up from enable with 200 uA

.param t_enable=0.2u t_disable=1 t_reference=1 reference_step=0 t_test=1 t_test_end=2 code=16
.include benches/stimulus.spice

* STIMULATOR LOAD
* 200 uA sink with about 0.5 V of compliance, so that it does not pull
* the output below ground while the pump starts
bload vout 0 i = 200u * tanh(max(v(vout), 0) / 0.5)

.tran 1n 6.5u 0 5n
.control
save v(vout) v(xdut.vin) v(xdut.vref_ldo)
run
rusage time
set wr_singlescale
set wr_vecnames
let iload = 200u * tanh((v(vout) + abs(v(vout))) / 2 / 0.5)
wrdata startup.txt v(vout) v(xdut.vin) v(xdut.vref_ldo) iload
.endc
.end
