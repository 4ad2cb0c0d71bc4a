coolpump model bench, outer amplifier and its VREF_LDO clamp

.param vref_ldo_level=1.18

vdd vdd 0 {vdd}
vref vref 0 1.2

* EN high and TEST low at the shifter outputs, the soft start at its end
renv env vdd 50
venvb envb 0 0
rtestv testv 0 50
rtestvb testvb vdd 50
vpreset preset 0 0
rss ss vdd 1k

* AMPLIFIER WITH ITS OUTPUT HELD
* VREF_LDO is held at its regulating level. The source takes the output
* current, and drives the type II network in the second AC run.
xbias vdd 0 env envb ib_ldo ib_ota bias
rldo ib_ldo vdd 1meg
vfb vfb 0 dc 1.2 ac 0
xamp vdd 0 ib_ota env envb testv testvb preset vref ss vfb vref_ldo pre outer_amp
vhold vref_ldo 0 dc {vref_ldo_level} ac 0
cpre pre 0 30f

* AMPLIFIER AT ITS CLAMP
* VFB held low, so that the amplifier drives VREF_LDO up into the clamp.
* It has a bias of its own.
xbias_clamp vdd 0 env envb ib_ldo_clamp ib_ota_clamp bias
rldo_clamp ib_ldo_clamp vdd 1meg
vfb_clamp vfb_clamp 0 1.0
xamp_clamp vdd 0 ib_ota_clamp env envb testv testvb preset vref ss vfb_clamp vref_ldo_clamp pre_clamp
+ outer_amp
cw_vref_ldo_clamp vref_ldo_clamp 0 60f
cpre_clamp pre_clamp 0 30f

.control
set wr_singlescale
set wr_vecnames

* OPERATING POINT
op
let output_current = i(vhold)
let clamp = v(vref_ldo_clamp)
echo "output_current $&output_current" > outer_points.txt
echo "clamp $&clamp" >> outer_points.txt

* TRANSCONDUCTANCE, VFB to the held output
alter vfb acmag=1
ac lin 1 1k 1k
let transconductance = -real(i(vhold))
echo "gm $&transconductance" >> outer_points.txt

* OUTPUT ADMITTANCE, with the type II network
alter vfb acmag=0
alter vhold acmag=1
ac dec 10 1k 10meg
let admittance_real = -real(i(vhold))
let admittance_imag = -imag(i(vhold))
wrdata outer_admittance.txt admittance_real admittance_imag
.endc
.end
