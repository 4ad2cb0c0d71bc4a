coolpump model bench, output node at 10 V

vdd18 vdd18 0 {vdd18}
vout vout 0 dc 10 ac 1
cw_vout vout 0 100f

* LOAD CAPACITOR AND DIVIDER AT CODE 16, each behind its own meter
vmeter_ladder vout ladder 0
xload ladder 0 load_cap
vmeter_divider vout divider_top 0
xdiv divider_top 0 vdd18 vdd18 0 0 0 0 vfb divider
cw_vfb vfb 0 40f

.control
op
let ladder = v(vout) / i(vmeter_ladder)
let divider = v(vout) / i(vmeter_divider)
echo "ladder $&ladder" > output_points.txt
echo "divider $&divider" >> output_points.txt

* the ladder and the divider string are open at 1 MHz against the capacitors
ac lin 1 1meg 1meg
let capacitance = abs(imag(i(vout))) / (2 * pi * 1e6)
echo "capacitance $&capacitance" >> output_points.txt
.endc
.end
