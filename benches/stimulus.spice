* Shared bench around the whole supply. A deck sets t_enable, t_disable,
* t_test, t_test_end, t_reference, reference_step and code before it
* includes this file.

.include spice/coolpump.spice

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vdd18 vdd18 0 {vdd18}
vref_source vref_source 0 pwl(0 1.2 {t_reference} 1.2 {t_reference + 10n} {1.2 + reference_step})
rref vref_source vref 1k

* LOGIC INPUTS, 50 ohm drivers with 0.3 ns edges
vclk clk_source 0 pulse(0 {vdd18} 0 0.3n 0.3n 12.2n 25n)
rclk clk_source clk 50
ven en_source 0 pwl(0 0 {t_enable} 0 {t_enable + 0.3n} {vdd18} {t_disable} {vdd18} {t_disable + 0.3n} 0)
ren en_source en 50
vtest test_source 0 pwl(0 0 {t_test} 0 {t_test + 0.3n} {vdd18} {t_test_end} {vdd18} {t_test_end + 0.3n} 0)
rtest test_source test 50
rcmp cmp_clk 0 50

* TRIM[4:0] from the code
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

* trim logic input
ccmp cmp_out 0 20f

xdut vdd vdd18 0 vout vref clk en test trim4 trim3 trim2 trim1 trim0 cmp_clk cmp_out coolpump
