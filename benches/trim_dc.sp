* coolpump trim state at DC, the blocks that set the code

* The tester's trim state: EN and TEST high, comparator in reset, VOUT forced
* through 10 ohm. The pump and its clock do not run in this state, so they
* are left out. The LDO rides along in its normal mode, with its reference
* and its load from sources, so that the closed-loop runs of the same sample
* can start from its own offset. A script sets code and the conditions vdd
* and vdd18 before this text.

vdd vdd 0 {vdd}
vdd18 vdd18 0 {vdd18}
vref_source vref_source 0 1.2
rref vref_source vref 1k
rforce force vout 10

* TESTER FORCE
* The force source is servoed to the point where PRE crosses VREF, which is
* where the comparator's decision flips, so one operating point gives the
* balance. PRE falls as VFB rises, so the servo's sign gives negative
* feedback. The comparator stays in reset; its own offset, divided by the
* preamplifier's gain, is left out.
bforce force 0 v = 10 + 1000 * (v(pre) - v(vref))

* LEVEL SHIFTER OUTPUTS, EN and TEST high, CMP_CLK low
venv env_source 0 {vdd}
renv env_source env 50
venvb envb 0 0
vtestv testv_source 0 {vdd}
rtestv testv_source testv 50
vtestvb testvb 0 0
rcmp_clk cmp_clkv 0 50

* soft start at its end, no preset pulse
vss_source ss_source 0 {vdd}
rss ss_source ss 1k
rpreset preset 0 50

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

* LDO IN ITS NORMAL MODE
* reference and pump input at the regulating state with no load
vldo_reference ldo_reference 0 1.03
rtestv_ldo testv_ldo 0 50
iload_vin vin 0 0.7m

* BLOCKS
* Same instance names and order as in the top level, so that each device
* draws the mismatch it draws in the whole supply.
xbias vdd 0 env envb ib_ldo ib_ota bias
xamp vdd 0 ib_ota env envb testv testvb preset vref ss vfb vref_ldo pre outer_amp
xcmp vdd 0 cmp_clkv pre vref cmp_high cmp_low comparator
xdiv vout 0 vdd18 trim4 trim3 trim2 trim1 trim0 vfb divider
xldo vdd 0 ib_ldo env envb testv_ldo vref ldo_reference vin ldo

* NEXT STAGES
cvref_ldo vref_ldo 0 60f
ccmp_high cmp_high 0 5f
ccmp_low cmp_low 0 5f

* DIVIDER RATIOS AND BALANCE
* No DC current flows in the tap tree, so one operating point gives the
* ratio of every tap; code c selects tap 31 - c.
.control
op
let ratio = v("xdiv.t[0]") / v(vout)
echo "result tap0=$&ratio"
let ratio = v("xdiv.t[1]") / v(vout)
echo "result tap1=$&ratio"
let ratio = v("xdiv.t[2]") / v(vout)
echo "result tap2=$&ratio"
let ratio = v("xdiv.t[3]") / v(vout)
echo "result tap3=$&ratio"
let ratio = v("xdiv.t[4]") / v(vout)
echo "result tap4=$&ratio"
let ratio = v("xdiv.t[5]") / v(vout)
echo "result tap5=$&ratio"
let ratio = v("xdiv.t[6]") / v(vout)
echo "result tap6=$&ratio"
let ratio = v("xdiv.t[7]") / v(vout)
echo "result tap7=$&ratio"
let ratio = v("xdiv.t[8]") / v(vout)
echo "result tap8=$&ratio"
let ratio = v("xdiv.t[9]") / v(vout)
echo "result tap9=$&ratio"
let ratio = v("xdiv.t[10]") / v(vout)
echo "result tap10=$&ratio"
let ratio = v("xdiv.t[11]") / v(vout)
echo "result tap11=$&ratio"
let ratio = v("xdiv.t[12]") / v(vout)
echo "result tap12=$&ratio"
let ratio = v("xdiv.t[13]") / v(vout)
echo "result tap13=$&ratio"
let ratio = v("xdiv.t[14]") / v(vout)
echo "result tap14=$&ratio"
let ratio = v("xdiv.t[15]") / v(vout)
echo "result tap15=$&ratio"
let ratio = v("xdiv.t[16]") / v(vout)
echo "result tap16=$&ratio"
let ratio = v("xdiv.t[17]") / v(vout)
echo "result tap17=$&ratio"
let ratio = v("xdiv.t[18]") / v(vout)
echo "result tap18=$&ratio"
let ratio = v("xdiv.t[19]") / v(vout)
echo "result tap19=$&ratio"
let ratio = v("xdiv.t[20]") / v(vout)
echo "result tap20=$&ratio"
let ratio = v("xdiv.t[21]") / v(vout)
echo "result tap21=$&ratio"
let ratio = v("xdiv.t[22]") / v(vout)
echo "result tap22=$&ratio"
let ratio = v("xdiv.t[23]") / v(vout)
echo "result tap23=$&ratio"
let ratio = v("xdiv.t[24]") / v(vout)
echo "result tap24=$&ratio"
let ratio = v("xdiv.t[25]") / v(vout)
echo "result tap25=$&ratio"
let ratio = v("xdiv.t[26]") / v(vout)
echo "result tap26=$&ratio"
let ratio = v("xdiv.t[27]") / v(vout)
echo "result tap27=$&ratio"
let ratio = v("xdiv.t[28]") / v(vout)
echo "result tap28=$&ratio"
let ratio = v("xdiv.t[29]") / v(vout)
echo "result tap29=$&ratio"
let ratio = v("xdiv.t[30]") / v(vout)
echo "result tap30=$&ratio"
let ratio = v("xdiv.t[31]") / v(vout)
echo "result tap31=$&ratio"
let ratio = v(vfb) / v(vout)
echo "result selected=$&ratio"
let reference = v(vref)
echo "result reference=$&reference"

let balance = v(vout)
let feedback = v(vfb)
let residual = v(pre) - v(vref)
echo "result balance=$&balance feedback=$&feedback residual=$&residual"
let input = v(vin)
let reference_ldo = v(ldo_reference)
echo "result ldo_light=$&input ldo_light_reference=$&reference_ldo"

* the LDO again at the regulating state with 200 uA
alter vldo_reference dc=1.14
alter iload_vin dc=1.7m
op
let input = v(vin)
let reference_ldo = v(ldo_reference)
echo "result ldo_full=$&input ldo_full_reference=$&reference_ldo"
.endc
.end
