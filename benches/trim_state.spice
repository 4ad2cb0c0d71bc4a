* The tester's trim state around the whole supply: EN and TEST high, the
* clock stopped, VOUT forced to 10.0 V through 10 ohm. A deck sets code
* before it includes this file; vtrim0 to vtrim4 can be altered.

.include spice/coolpump.spice

vdd vdd 0 {vdd}
vdd18 vdd18 0 {vdd18}
vref_source vref_source 0 1.2
rref vref_source vref 1k
rclk clk 0 50
ren en vdd18 50
rtest test vdd18 50
rcmp cmp_clk 0 50
vtrim4 trim4_source 0 {vdd18 * (floor(code / 16) - 2 * floor(code / 32))}
vtrim3 trim3_source 0 {vdd18 * (floor(code / 8) - 2 * floor(code / 16))}
vtrim2 trim2_source 0 {vdd18 * (floor(code / 4) - 2 * floor(code / 8))}
vtrim1 trim1_source 0 {vdd18 * (floor(code / 2) - 2 * floor(code / 4))}
vtrim0 trim0_source 0 {vdd18 * (code - 2 * floor(code / 2))}
rtrim4 trim4_source trim4 50
rtrim3 trim3_source trim3 50
rtrim2 trim2_source trim2 50
rtrim1 trim1_source trim1 50
rtrim0 trim0_source trim0 50
ccmp cmp_out 0 20f
vforce force 0 10
rforce force vout 10

xdut vdd vdd18 0 vout vref clk en test trim4 trim3 trim2 trim1 trim0 cmp_clk cmp_out coolpump
