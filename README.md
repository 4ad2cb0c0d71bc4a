# coolpump

coolpump is the 10.0 V compliance supply for the stimulator channels of an
implantable neural interface, a hard macro on SKY130 that runs from a 3.0 to
3.6 V rail over -20 to 85 C with nothing off chip. A hybrid four-stage charge
pump (two Dickson stages, then two Cockcroft-Walton stages, cross-coupled and
latched) runs from a fixed 40 MHz clock into a 50 pF MIM load. The output is
regulated by the pump's input voltage: a capless LDO sets VIN, and an outer
folded-cascode amplifier compares a 5-bit trimmed res_high_po divider with the
1.2 V reference and sets the LDO's reference. With the clock fixed the pump
follows VOUT = 5 VIN - 4 IL / (2 f C_eff), C_eff = 9.26 pF. In trim mode the
pump stops with PH1 high and the outer amplifier becomes the preamplifier of
a clocked StrongARM comparator.

```
 VDD ──► bias ──► (ldo, outer_amp)
 VDD ──► ldo ──VIN──► clock_gen ──PH1/PH2──► pump_core ──VOUT──► load_cap, stimulator
          ▲                ▲ CLK, EN, TEST                 │
          │ VREF_LDO       │                               ▼
          └── outer_amp ◄──┴──── VFB ◄── divider (TRIM[4:0])
                ▲    ▲ soft_start (CLK-timed ramp, preset)
              VREF   └──(TEST)──► comparator ──► level_down ──► CMP_OUT
```

This is v0.1: every block is first-cut transistors in its own xschem
schematic, and the whole supply regulates at every corner in ngspice. Nothing
is drawn yet, so every figure below comes from the schematic.

## Results

Every figure below comes from one run: `.ci/run` on a clean clone of commit
7a60c63 (2026-12-22), which ran `signoff run signoff/coolpump.toml` on the
schematic of every block. Trimmed rows give the range over the 10 fixed-seed
mismatch samples of each corner. Rows marked pending are listed in
`signoff/pending` with their reason.

| Row | Figure | Limit | typical | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|---|
| regulates, regulates_typical | startup.vout_v | 9.75 to 10.25 V | 9.973 | 9.963 | 9.986 | met |
| startup_time | startup.settle_us | at most 6 us | 4.37 | 5.28 | 3.80 | met |
| startup_peak | startup.peak_v | at most 10.5 V | 10.33 | 10.42 | 10.27 | met |
| trimmed_output_0ua | trimmed.vout_0ua_v | 9.75 to 10.25 V | 9.973 to 9.996 | 9.955 to 9.981 | 9.989 to 9.997 | met |
| trimmed_output_200ua | trimmed.vout_200ua_v | 9.75 to 10.25 V | 9.960 to 9.997 | 9.959 to 9.985 | 9.974 to 9.991 | met |
| untrimmed_spread (stretch) | trimmed.vout_untrimmed_v, mean and 3 sigma | none | 9.984 +- 0.173 | 9.977 +- 0.182 | 9.987 +- 0.168 | printed |
| load_step_droop | load_step.droop_mv | at most 600 mV | 315 | 294 | 344 | met |
| load_step_settling | load_step.settle_pct | at most 2 % | 0.078 | 0.022 | 0.122 | met |
| load_step_overshoot | load_step.overshoot_mv | at most 150 mV | 0.17 | 0.38 | 1.50 | met |
| load_step_overshoots | load_step.overshoots | at most 1 | 0 | 0 | 0 | met |
| efficiency | steady.eff_pct | at least 28 % | 32.9 | 37.4 | 28.6 | met |
| efficiency_typical (stretch) | steady.eff_pct | at least 40 % | 32.9 | | | missed |
| ripple | steady.ripple_mv | at most 100 mV | 21.3 | 18.1 | 23.8 | met |
| no_load_current | no_load.idd_ma | at most 1.2 mA | 0.851 | | | met |
| power_down_current (stretch) | power_down.idd_ua | at most 1 uA | | | 0.835 | met |
| bias_startup | bias_start.start_us | at most 1 us | 0.038 | 0.049 | 0.030 | met |
| ldo_phase_margin_light | ldo_loop.pm_light_deg | at least 45 deg | 62.3 | 67.6 | 57.3 | met |
| ldo_phase_margin_full | ldo_loop.pm_full_deg | at least 45 deg | 58.1 | 62.4 | 54.5 | met |
| outer_loop_overshoot | outer_step.overshoot_pct at 0 and 200 uA | at most 20 % | 0.14, 0.13 | 0.28, 0.59 | 1.54, 7.40 | met |
| device_ratings | stress.margin_v | at least 0 V | -0.740 | -0.804 | -0.780 | pending |
| pump_equation | pump_alone.error_pct at 0, 100 and 200 uA | at most 5 % | 3.56, 3.50, 3.64 | 3.04, 2.53, 2.12 | 4.24, 4.75, 5.53 | pending |
| model_agreement, trim_on_transistors, logic rows | | | | | | not built, pending |

The trim range holds the spread: the codes chosen over the 30 samples run
from 12 to 23 of 0 to 31, about 19 mV a code.

The stress bench names the device with the least margin. At typical and
slow_cold it is a pump well forward-biased during start-up (xpump.xm52 by
1.04 V at typical, xpump.xm46 by 1.10 V at slow_cold, against 0.3 V); at
fast_hot it is the stage-2 MIM xpump.xc15 at 5.78 V in the DC point of trim
entry, against 5.0 V.

The pump alone, from a fixed 2.2 V input at 200 uA, in the same run:

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| fitted output resistance (kohm), against 5.40 ideal with C_eff 9.26 pF | 5.49 | 4.98 | 6.06 |
| switched stray capacitance (pF) | 4.01 | 4.05 | 3.99 |
| phase crossing, worst time between one phase rising and the other falling through VIN/2 (ns), against 0.2 ns | 0.139 | 0.162 | 0.116 |

## Setting up

The project needs ngspice 45, xschem, the SKY130 PDK under `PDK_ROOT`
(sky130A), GNU make, Python 3 with pip, and the `signoff` command, which is
the project's sign-off. Only `SIGNOFF PASS` on the last line of `signoff run`
is signed off; `SIGNOFF OPEN` means that everything that failed is on
`signoff/pending`.

```
make run     # the supply from enable at typical: prints its figures, writes doc/startup.png
make test    # unit tests, then signoff run on each configuration in signoff/
```

Both targets install the Python packages of `requirements.txt` and netlist
every cell from `xschem/` into `build/xschem/`. `doc/startup.png` is written
by `make run` (through `benches/plot_startup.py`) and shows VOUT, VIN and the
load current from enable. `make divider_ac` runs the divider alone, ratio and
phase to 2 MHz.

![VOUT, VIN and load current from enable at typical](doc/startup.png)

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | main rail |
| VDD18 | supply | 1.6 to 1.95 V | logic interface rail |
| VSS | ground | 0 V | substrate and return |
| VOUT | output | 10.0 V, 0 to 200 uA | compliance supply |
| VREF | input | 1.2 V | reference, gate load only |
| CLK | input | VDD18 logic | 40 MHz pump clock |
| EN | input | VDD18 logic | high runs the supply, low powers it down |
| TEST | input | VDD18 logic | trim mode: pump stopped with PH1 high, amplifier open loop |
| TRIM[4:0] | input | VDD18 logic | divider code, 16 nominal, a higher code raises VOUT by about 19 mV |
| CMP_CLK | input | VDD18 logic | comparator strobe, rising edge decides |
| CMP_OUT | output | VDD18 logic | high when the divided output is above VREF |

## Blocks

| Cell | Contents |
|---|---|
| pump_core | four stages of two branches, g5v0d10v5 switches, NMOS in p-wells inside one deep n-well per stage, followers for every well, 16/49/32/16 pF of MIM per branch |
| clock_gen | EN and TEST gating on VIN, one split into two matched paths held complementary, skewed pre-drivers for break-before-make, 400/160 um final stages |
| ldo | PMOS pass device, two-stage Miller amplifier whose reference is the lower of VREF_LDO and VREF, gain-of-2 res_high_po feedback, current limit, 200 pF thick-oxide decoupling, TEST bleeder |
| outer_amp | PMOS-input folded cascode, reference the lower of VREF and the soft-start ramp, type II network on VREF_LDO (35 kohm, 8.8 pF), VREF_LDO clamp near 1.43 V, output to the comparator in TEST |
| soft_start | switched-capacitor ramp from CLK (0.1 pF into 16 pF, 1.6 to 1.9 us to VREF), preset pulse of 50 to 80 ns when TEST falls |
| divider | 2.5 Mohm res_high_po string, 32 taps of 570 ohm, C_ff and C_tap, PMOS tap tree decoded on VDD18 |
| comparator | StrongARM latch on VDD with a NOR output latch |
| bias | constant-gm reference with start-up, 5 uA to the LDO and to the outer amplifier |
| level_up, level_down | thick-oxide shifters VDD18 to VDD (with an enable that stops the clock shifters in power-down) and VDD to VDD18 |
| load_cap | 50 pF as three 150 pF MIM in series with a 2 Mohm ladder |

The top level `spice/coolpump.spice` instantiates the cells and adds the
estimated wire loads of the long nets. The benches are plain ngspice decks in
`benches/`, around the whole supply except `bias_start` (the bias with its
loads) and `pump_alone` (the pump and its clock generator from a fixed VIN);
`ldo_loop`, `stress` and `trimmed` are scripts that write and run their own
decks. Their measurements are in `benches/measure.py`, tested in `tests/`.
The design review is in `doc/design_review.rst` and the failures met on the
way in `doc/failures.rst`.

## Simulation cost

CPU seconds of each bench at slow_cold, from the same run, one thread per
ngspice run (no_load runs at typical alone and power_down at fast_hot alone,
so theirs are given at that corner). The CPU time comes from each ngspice
log.

| Bench | Runs at slow_cold | CPU s per run | CPU s in all |
|---|---|---|---|
| startup | 1 | 171 | 171 |
| load_step | 1 | 272 | 272 |
| steady | 1 | 169 | 169 |
| no_load (typical) | 1 | 206 | 206 |
| power_down (fast_hot) | 1 | 69 | 69 |
| outer_step | 2 loads | 458, 466 | 924 |
| bias_start | 1 | 1.2 | 1.2 |
| pump_alone | 3 loads | 111, 97, 85 | 293 |
| ldo_loop | 1 (two pump runs and the AC decks) | 109 | 109 |
| stress | 1 (decks enable 271, trim_high 362, trim_low 334, trim_point 3) | 970 | 970 |
| trimmed | 10 samples (DC trim 88 to 116, closed loop 233 to 282) | 321 to 384 | 3546 |

The whole `.ci/run` took 40.4 minutes on 8 cores and 311 CPU minutes, against
the 30-minute aim, and three benches run over 5 CPU minutes at slow_cold:
outer_step, stress and every trimmed sample. Each of them starts its
closed-loop transients from a full enable. Both misses are listed in
`signoff/pending`.
