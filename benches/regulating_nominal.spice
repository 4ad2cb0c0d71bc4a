* Corner figures for benches/regulating.spice in runs without mismatch,
* included ahead of it. Reading the kit's MIM density evaluates a random
* draw again and shifts every mismatch draw after it, which does no harm
* here because these runs have none. The slope takes its value near 27 C,
* because a .param cannot read the temperature, and the LDO's offset is
* taken as zero. The trimmed bench sets all three from its own corner and
* sample.
.param mim_scale = {sw_cap_mim_ca / 2e-15}
.param ldo_slope = 0.052
.param ldo_offset = 0
