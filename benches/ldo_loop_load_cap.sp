ldo_loop output capacitance

.include header.spice
.include cells.spice

vout vout 0 dc 10 ac 1
xload vout 0 load_cap

.ac lin 1 1meg 1meg
.control
run
let capacitance = abs(imag(i(vout))) / (2 * pi * 1e6)
echo "result capacitance=$&capacitance"
.endc
.end
