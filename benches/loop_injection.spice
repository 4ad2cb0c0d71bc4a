* LOOP-GAIN INJECTION
* A deck names the two sides of its break break_driver (the driving side)
* and break_load (the gates moved off it). A series voltage, then a current
* into the driving side, each in one AC run. Both sources are zero at DC, so
* the operating point is the closed loop's.
vinj break_load break_driver dc 0 ac 1
iinj 0 break_driver dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* voltage injection
ac dec 40 1k 1g
let driver_real = real(v(break_driver))
let driver_imag = imag(v(break_driver))
let load_real = real(v(break_load))
let load_imag = imag(v(break_load))
wrdata loop_voltage.txt driver_real driver_imag load_real load_imag

* current injection
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 1k 1g
let current_real = real(i(vinj))
let current_imag = imag(i(vinj))
wrdata loop_current.txt current_real current_imag
.endc
