coolpump outer loop step of 12 mV on VREF

.param t_enable=0.2u t_disable=1 t_reference=6.5u reference_step=12m t_test=1 t_test_end=2 code=16
.param iload=0
.include benches/stimulus.spice

* STIMULATOR LOAD
bload vout 0 i = {iload} * tanh(max(v(vout), 0) / 0.5)

.tran 1n 10u
.control
save v(vout)
run
rusage time
set wr_singlescale
set wr_vecnames
wrdata outer_step.txt v(vout)
.endc
.end
