* coolpump top level

.subckt coolpump VDD VDD18 VSS VOUT VREF CLK EN TEST TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0]
+ CMP_CLK CMP_OUT

* BLOCKS OF THE TRIM DC BENCH
* These five come first and in this order, because ngspice draws the
* mismatch of each device in the order of instantiation. The trim DC bench
* holds the same five alone in the same order, so a sample's code and its
* LDO offset are found on the mismatch that its closed-loop runs see.
xbias VDD VSS ENV ENVB IB_LDO IB_OTA bias
xamp VDD VSS IB_OTA ENV ENVB TESTV TESTVB PRESET VREF SS VFB VREF_LDO PRE outer_amp
xcmp VDD VSS CMP_CLKV PRE VREF CMP_HIGH CMP_LOW comparator
xdiv VOUT VSS VDD18 TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] VFB divider
xldo VDD VSS IB_LDO ENV ENVB TESTV VREF VREF_LDO VIN ldo

* INPUT LEVEL SHIFTERS
* EN gates the clock shifters, so a running CLK draws nothing in power-down
xshift_en EN VDD18 VDD18 VDD VSS ENV ENVB level_up
xshift_test TEST VDD18 VDD18 VDD VSS TESTV TESTVB level_up
xshift_clk CLK EN VDD18 VDD VSS CLKV CLKVB level_up
xshift_cmp CMP_CLK EN VDD18 VDD VSS CMP_CLKV CMP_CLKVB level_up

* SOFT START
xsoft VDD VSS CLKV ENV TESTV SS PRESET soft_start

* PUMP
xclock VIN VSS CLKV ENV TESTV PH1 PH2 clock_gen
xpump VIN PH1 PH2 VOUT VSS DN1 DN2 DN3 DN4 PWA1 PWB1 PWA2 PWB2 PWA3 PWB3 PWA4 PWB4 NWA1 NWB1 NWA2 NWB2 NWA3 NWB3 NWA4 NWB4 pump_core
xwells VSS DN1 DN2 DN3 DN4 PWA1 PWB1 PWA2 PWB2 PWA3 PWB3 PWA4 PWB4 NWA1 NWB1 NWA2 NWB2 NWA3 NWB3 NWA4 NWB4 pump_wells
xload VOUT VSS load_cap

* COMPARATOR OUTPUT
xshift_out CMP_HIGH VDD18 VSS CMP_OUT level_down

* ESTIMATED WIRE LOADS
* Long nets across the macro, from the floorplan of the area budget
* (about 700 x 700 um), at 0.15 fF/um for metal 2 to metal 4 routing.
cw_vin VIN VSS 150f
cw_ph1 PH1 VSS 120f
cw_ph2 PH2 VSS 120f
cw_vout VOUT VSS 100f
cw_vfb VFB VSS 40f
cw_vref_ldo VREF_LDO VSS 60f
cw_vref VREF VSS 60f
cw_clkv CLKV VSS 90f
cw_env ENV VSS 100f
cw_envb ENVB VSS 100f
cw_testv TESTV VSS 100f
cw_pre PRE VSS 30f
cw_ss SS VSS 40f
cw_preset PRESET VSS 40f

.ends coolpump
