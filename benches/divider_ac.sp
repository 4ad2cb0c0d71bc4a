divider ratio and phase, code 16, to 2 MHz
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include models.spice
.include ../xschem/divider.spice
.param vdd18=1.8
vdd18 vdd18 0 {vdd18}
vout vout 0 dc 10 ac 1
vt4 t4 0 {vdd18}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
xdiv vout 0 vdd18 t4 t3 t2 t1 t0 vfb divider
* outer amplifier input gate and routing
cin vfb 0 50f
.control
set num_threads=1
op
print v(vfb)/v(vout)
ac dec 20 1k 2meg
let ratio = mag(v(vfb))
let phase = 180/pi*ph(v(vfb))
let ratio_db = db(ratio/ratio[0])
meas ac flat_max_db max ratio_db
meas ac flat_min_db min ratio_db
meas ac phase_max_deg max phase
meas ac phase_min_deg min phase
wrdata divider_ac.txt ratio phase
.endc
.end
