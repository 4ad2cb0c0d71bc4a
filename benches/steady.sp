coolpump efficiency and ripple at 200 uA

.param t_reference=1 reference_step=0 t_test=1 t_test_end=2 t_disable=1 t_enable=2 code=16
.param vout_start=10 iload_start=200u
.include benches/regulating_nominal.spice
.include benches/regulating.spice

* STIMULATOR LOAD
* The output stays near 10 V from the start, so a plain sink serves. The
* meter gives the current that the load really draws.
vload_meter vout load 0
iload load 0 200u

* SOFT-START HOLD
* Open in the transient. The operating point that follows it needs SS at
* its settled level, which the stopped soft start leaves undefined.
rsoft_hold xdut.ss soft_hold 1e12
vsoft_hold soft_hold 0 {vdd}

.tran 1n 2.5u 0 5n
.control
save v(vout) i(vload_meter) i(vdd) i(vdd18) v(vdd) v(vdd18) v(xdut.vin) v(xdut.ph1) v(xdut.ph2) v(xdut.xpump.a1) v(xdut.xpump.b1) v(xdut.xpump.a2) v(xdut.xpump.b2) v(xdut.xpump.a3) v(xdut.xpump.b3) v(xdut.xpump.a4) v(xdut.xpump.b4)
run
set wr_singlescale
set wr_vecnames
wrdata steady.txt v(vout) i(vload_meter) i(vdd) i(vdd18) v(vdd) v(vdd18) v(xdut.vin) v(xdut.ph1) v(xdut.ph2) v(xdut.xpump.a1) v(xdut.xpump.b1) v(xdut.xpump.a2) v(xdut.xpump.b2) v(xdut.xpump.a3) v(xdut.xpump.b3) v(xdut.xpump.a4) v(xdut.xpump.b4)

* VIN CEILING
* In the operating point the pump is stopped and the output sits near
* ground, so VFB is low and the outer amplifier drives VREF_LDO to its
* clamp. The LDO then gives the highest VIN that it can at this corner,
* loaded in place of the pump by iprime, the pump's input current at
* 200 uA. The load is released, because the stopped pump cannot carry it.
alter rsoft_hold 1
alter iload dc=0
save v(xdut.vin) v(xdut.vref_ldo) v(vref)
op
print v(xdut.vin) v(xdut.vref_ldo) v(vref) > steady_ceiling.txt
rusage time
.endc
.end
