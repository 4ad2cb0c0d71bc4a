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

This is v0.2 with the first part of v0.3, the real-number model. Every
block is transistors in its own xschem schematic, and the pump core is
drawn by a Magic script (`layout/pump_core.tcl`). Every
supply bench simulates the pump core's extracted netlist, with the well and
deep n-well junctions that Magic does not extract beside it in `pump_wells`.
The other blocks are simulated from their schematics. Each figure below says
which view it comes from.

## Results

Every figure below comes from one run: `.ci/run` with an empty HOME on a
clean clone of commit 3e8b448 (2026-12-23), which ran `signoff run` on
`signoff/coolpump.toml` (the extracted pump core with `pump_wells`, and the
schematic of every other block) and on `signoff/pump_core.toml`. It ended in
SIGNOFF OPEN for both, with every failure on `signoff/pending`, and the
planted faults (two in the supply's configuration, one in the core's) were
caught. Trimmed rows give the
range over the ten fixed-seed mismatch samples of each corner. Rows marked
(own) are the project's own rows in `signoff/coolpump.toml`, and rows marked
pending are listed in `signoff/pending` with their reason. Figures of
`model` compare the real-number model with the transistors at the same
corner.

| Row | Figure | Limit | typical | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|---|
| regulates, regulates_typical | startup.vout_v | 9.75 to 10.25 V | 9.981 | 9.986 | 9.978 | met |
| startup_time | startup.settle_us | at most 6 us | 3.51 | 3.57 | 3.46 | met |
| startup_peak | startup.peak_v | at most 10.5 V | 9.995 | 10.062 | 9.995 | met |
| startup_peak_no_load (own) | startup_no_load.peak_v | at most 10.5 V | 10.006 | 9.994 | 10.017 | met |
| startup_time_no_load (own) | startup_no_load.settle_us | at most 6 us | 3.61 | 3.85 | 3.40 | met |
| reenable_peak (own) | reenable.peak_v at 0 and 200 uA | at most 10.5 V | 10.010, 9.993 | 9.991, 10.045 | 10.010, 9.992 | met |
| reenable_time (own) | reenable.settle_us at 0 and 200 uA | at most 6 us | 3.88, 3.50 | 4.64, 3.57 | 3.33, 3.46 | met |
| trimmed_output_0ua | trimmed.vout_0ua_v | 9.75 to 10.25 V | 9.989 to 10.002 | 9.984 to 10.011 | 9.991 to 10.004 | met |
| trimmed_output_200ua | trimmed.vout_200ua_v | 9.75 to 10.25 V | 9.945 to 9.991 | 9.963 to 10.007 | 9.937 to 9.979 | met |
| untrimmed_spread (stretch) | trimmed.vout_untrimmed_v at 27 C and 3.3 V, mean and 3 sigma | none | below the table |  |  | printed |
| trim_spare_codes (own) | trimmed.spare_codes | at least 2 | 9 to 15 | 8 to 15 | 9 to 15 | met |
| load_step_droop | load_step.droop_mv | at most 600 mV | 310 | 293 | 330 | met |
| load_step_settling | load_step.settle_pct | at most 2 % | 0.243 | 0.180 | 0.304 | met |
| load_step_overshoot | load_step.overshoot_mv | at most 150 mV | 0.99 | 2.13 | 0.04 | met |
| load_step_overshoots | load_step.overshoots | at most 1 | 0 | 0 | 0 | met |
| efficiency | steady.eff_pct | at least 28 % | 33.8 | 38.4 | 29.8 | met |
| efficiency_typical (stretch) | steady.eff_pct | at least 40 % | 33.8 |  |  | missed |
| ripple | steady.ripple_mv | at most 100 mV | 19.6 | 16.9 | 24.1 | met |
| vin_headroom (own) | steady.vin_headroom_v | at least 0 V | 0.112 | 0.142 | 0.075 | met |
| mim_margin (own) | steady.mim_margin_v | at least 0 V | 0.665 | 0.705 | 0.618 | met |
| no_load_current | no_load.idd_ma | at most 1.2 mA | 0.795 |  |  | met |
| power_down_current (stretch) | power_down.idd_ua | at most 1 uA |  |  | 0.826 | met |
| bias_startup | bias_start.start_us | at most 1 us | 0.232 | 0.107 | 0.039 | met |
| ldo_phase_margin_light | ldo_loop.pm_light_deg, VREF_LDO held | at least 45 deg | 69.8 | 75.9 | 64.0 | met |
| ldo_phase_margin_full | ldo_loop.pm_full_deg, VREF_LDO held | at least 45 deg | 64.5 | 69.3 | 60.2 | met |
| ldo_phase_margin_trim (own) | ldo_loop.pm_trim_deg | at least 45 deg | 68.7 | 70.2 | 67.0 | met |
| outer_loop_overshoot | outer_step.overshoot_pct at 0 and 200 uA | at most 20 % | 0.76, 3.31 | 0.07, 0.20 | 3.62, 8.13 | met |
| current_limit_phase_margin_short (own) | limit_loop.pm_short_deg | at least 45 deg | 79.1 | 85.5 | 72.2 | met |
| current_limit_phase_margin_startup_low, _high (own) | limit_loop.pm_startup_low_deg, pm_startup_high_deg | at least 45 deg | 95, 94 | 100, 99 | 90, 90 | met |
| vref_ldo_clamp_phase_margin_ramp, _end (own) | clamp_loop.pm_ramp_deg, pm_end_deg | at least 45 deg | 107, 101 | 103, 99 | 107, 100 | met |
| model_agreement | model.vout_error_mv | at most 150 mV | 2.99 | 2.96 | 2.22 | met |
| model_vin_agreement (own) | model.vin_error_mv | at most 25 mV | 0.28 | 0.27 | 0.53 | met |
| model_supply_agreement (own) | model.supply_error_pct | at most 3 % | 0.11 | 0.23 | 0.13 | met |
| ldo_closed_loop_bandwidth (own) | ldo_bandwidth.bandwidth_mhz | 24 to 34.5 MHz | 29.7 | 28.6 | 32.5 | met |
| settled-state rows (own) | largest drift of each regulating run against its bound | 0.5 to 10 mV, 0.5 % | within | within | within | met |
| device_ratings | stress.margin_v | at least 0 V | -0.709 | -0.773 | -0.800 | pending |
| pump_equation | pump_alone.error_pct at 0, 100 and 200 uA | at most 5 % | 4.15, 3.95, 3.93 | 3.46, 2.85, 2.37 | 4.89, 5.19, 5.84 | pending |
| trim_on_transistors, logic rows | | | | | | not built, pending |

Signoff labels each row "on the schematic", because every block but the
pump core is simulated from its schematic; the pump core is its extracted
netlist in every supply bench.

The untrimmed output comes from the trim DC bench, which runs at 27 C and
3.3 V, the condition of production trim, whatever the corner's temperature
and supply; only the process follows the corner. Under that condition the
output at code 16 before trim has a mean of 9.975 to 9.986 V and a 3 sigma
of 0.165 to 0.178 V over the three processes, ten samples each.

The settled-state rows bound how far each run that starts from its
regulating state still drifts: the clock-averaged output over its last 10
clock periods less that over the 10 before. Their largest figures in the run
were 0.64 mV for `steady`, 0.55 mV for `load_step`, 0.27 and 0.21 mV before
and after the outer step (bound 0.5 mV), 1.44 mV over 20 periods for
`pump_alone` (bound 5 mV), 0.47 mV for `no_load`, 0.07 and 1.58 mV for the
trimmed runs at no load and 200 uA (bound 2 mV), 0.8 mV for the trim decks
of `stress` (bound 10 mV), 0.52 mV for the transistor run of `model`, and
0.35 % for the pump runs of `ldo_loop` and 0.06 % for those of `model`
(bound 0.5 %).

Every sample's no-load trimmed run starts from code 16's regulating state
at its corner with the sample's own code on TRIM, so its outer loop must
move the output by the code difference: from -78.3 to +136.3 mV over the 30
samples, each ending within 2 mV of settled.

In `reenable` at no load the output is still at 9.65 to 9.77 V when EN
rises again after 3 us. The soft start restarts from zero, so the outer
amplifier starts VREF_LDO and VIN low, and the cross-coupled switches
conduct both ways, so the pump first pulls the output down towards 5 VIN:
to 6.56 V at typical, 7.12 V at slow_cold and 6.11 V at fast_hot, 2.4 to
3.6 us after EN rises (read from the run's saved output). It is back within
2 % in 4.64 us at worst (slow_cold), against 6 us. At 200 uA the output is
within 0.3 V of ground when EN rises, and the re-enable is a plain start-up.

Each sample's code comes from `benches/trim_dc.sp`, a DC bench of the bias,
the outer amplifier, the comparator and the divider in the TEST state at
27 C and 3.3 V, with the tester's force through 10 ohm servoed to the point
where PRE crosses VREF. The LDO rides along in its normal mode, so that the
sample's closed-loop runs start from its own LDO offset, and the trimmed
bench checks that the closed loop sees the divider ratio that the trim saw.
Over the 30 samples the outer amplifier's input offset runs from -14.3 to
+9.2 mV, the codes chosen from 12 to 23 of 0 to 31 (about 19 mV a code), and
at least 8 codes are left to spare at the nearer end of the range.

`steady` measures VIN's headroom against the VIN that the LDO gives with
VREF_LDO at its clamp. After the transient, an operating point of the same
run stops the pump, so the output and VFB sit near ground and the outer
amplifier drives VREF_LDO to its clamp, while the pump's input current at
200 uA is drawn from VIN and SS is held at VDD. The efficiency takes the
load current from a meter in series with the load.

The direct loop gain of the LDO crosses over at 10.1 and 14.9 MHz (light
and full load) at typical, with 15.8 and 12.2 dB of gain margin; the least
gain margin is 10.3 dB, in TEST at slow_cold. The closed-loop estimate,
printed beside it, agrees within 1.8 deg at every corner. These margins are
of the LDO alone, with VREF_LDO held by an ideal source so that the outer
loop is open. With the outer loop closed the light-load margin is lower,
and it is not given here.

The stress bench names the device with the least margin. At fast_hot it is
the pump MIM xpump.x3 (extracted name) at 5.80 V in the DC point of trim
entry, against 5.0 V; at typical and slow_cold it is a pump switch that
forward-biases its well during start-up by up to 1.07 V, against 0.3 V.

The supply current at no load and typical, by block (`no_load`, same run):

| Block | mA |
|---|---|
| pump strays and crowbar | 0.444 |
| clock drivers | 0.234 |
| LDO (beyond what it passes) | 0.032 |
| level shifters | 0.024 |
| divider (referred to VDD) | 0.020 |
| outer amplifier | 0.018 |
| load-cap ladder (referred to VDD) | 0.010 |
| soft start | 0.006 |
| bias | 0.006 |
| VDD18 | 0.002 |
| total | 0.795 |

The pump alone, from a fixed 2.2 V input at 200 uA, in the same run:

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| fitted output resistance (kohm), against 5.40 ideal with C_eff 9.26 pF | 5.32 | 4.85 | 5.87 |
| switched stray capacitance (pF) | 4.22 | 4.18 | 4.26 |
| phase crossing, worst time between one phase rising and the other falling through VIN/2 (ns), against 0.2 ns | 0.037 | 0.056 | 0.034 |

The model bench, in the same run, against the transistors at 200 uA:

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| model VOUT, V (transistors) | 9.9715 (9.9745) | 9.9808 (9.9837) | 9.9721 (9.9699) |
| model VIN, V (transistors) | 2.2890 (2.2893) | 2.2585 (2.2587) | 2.3287 (2.3281) |
| model supply current, mA (transistors) | 1.786 (1.788) | 1.732 (1.736) | 1.864 (1.862) |
| model start-up from enable, us (startup bench) | 3.37 (3.51) | 3.75 (3.57) | 3.08 (3.46) |
| pump Rout, kohm | 5.02 | 4.60 | 5.47 |
| LDO closed-loop bandwidth, MHz | 29.7 | 28.1 | 32.8 |
| outer amplifier offset in regulation, mV | -3.34 | -1.45 | -4.03 |

`signoff run signoff/pump_core.toml` on the drawn core alone, in the same
run, gives DRC and LVS clean and its row pump_core_equation at 5.52 % at
fast_hot against 5 % (pending).

## Setting up

The project needs ngspice 45, xschem, Magic, Icarus Verilog 13 (`iverilog`
and `vvp`, for the model), the SKY130 PDK under `PDK_ROOT` (sky130A), GNU
make, Python 3 with pip, and the `signoff` command, which is
the project's sign-off. Only `SIGNOFF PASS` on the last line of `signoff run`
is signed off; `SIGNOFF OPEN` means that everything that failed is on
`signoff/pending`.

```
make run        # the supply from enable at typical: prints its figures, writes doc/startup.png
make test       # unit tests, then signoff run on each configuration in signoff/
make crossings  # each block's shortest bench at four crossings, outside CI (not run on this design)
```

Both targets install the Python packages of `requirements.txt`, netlist
every cell from `xschem/` into `build/xschem/` and draw the pump core into
`build/gds/pump_core.gds` (`make layout`; `make layout_png` redraws
`doc/pump_core_layout.png` with KLayout's Python module, found through
`PYTHON_EXE`). `signoff/coolpump.toml` signs off the supply and
`signoff/pump_core.toml` the drawn pump core alone. `doc/startup.png` is written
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
| pump_core | four stages of two branches, g5v0d10v5 switches, NMOS in p-wells inside one deep n-well per stage, followers for every well, 16/49/32/16 pF per branch as cap_mim_m3_1 with cap_mim_m3_2 stacked over it; drawn by `layout/pump_core.tcl` |
| pump_wells | the drawn core's well and deep n-well junctions as level-1 diodes built from the kit's figures, beside the core and outside LVS |
| clock_gen | EN and TEST gating on VIN, one split into two matched paths held complementary, skewed pre-drivers for break-before-make, 400/112 um final stages sized so that the phases cross at mid-swing |
| ldo | PMOS pass device, two-stage Miller amplifier whose reference is the lower of VREF_LDO and VREF, gain-of-2 res_high_po feedback, current limit with 3 pF and 1.3 kohm on its sense node, 200 pF thick-oxide decoupling, TEST bleeder |
| outer_amp | PMOS-input folded cascode, reference the lower of VREF and the soft-start ramp, type II network on VREF_LDO (a 0.69 x 146 um res_high_po and a 47 x 47 um MIM, which the model bench fits as 73.6 kohm and 4.41 pF at typical), VREF_LDO clamp near 1.43 V stacked under the soft-start ramp, output to the comparator in TEST |
| soft_start | switched-capacitor ramp from CLK (54 fF into 16 pF, each clock period moves SS about 1/300 of the way to VDD, 1/283 in the model bench at typical, about 3.4 us to VREF at 3.3 V), preset pulse of 50 to 80 ns when TEST falls |
| divider | 2.5 Mohm res_high_po string, 32 taps of 570 ohm, C_ff and C_tap, tap tree of PMOS gates with a minimum NMOS beside each, decoded on VDD18 |
| comparator | StrongARM latch on VDD with a NOR output latch |
| bias | constant-gm reference with start-up, 5 uA to the LDO and to the outer amplifier |
| level_up, level_down | thick-oxide shifters VDD18 to VDD (with an enable that stops the clock shifters in power-down) and VDD to VDD18 |
| load_cap | 50 pF as three 150 pF MIM in series, each across a 2 Mohm section of a 6 Mohm ladder |

The top level `spice/coolpump.spice` instantiates the cells and adds the
estimated wire loads of the long nets between blocks; the drawn core holds
its own wiring, and none of those loads lay inside it. The bias, the outer
amplifier, the comparator, the divider and the LDO come first in the top
level, because ngspice draws each device's mismatch in the order of
instantiation and the trim DC bench holds these five alone in the same
order.

The benches are plain ngspice decks in `benches/`, around the whole supply
except `bias_start` (the bias with its loads), `pump_alone` (the pump and its
clock generator from a fixed VIN), `ldo_bandwidth` (the LDO with the
pump's averaged input) and the trim DC bench. `startup`,
`startup_no_load`, `power_down` and the enable deck of `stress` start from
enable. `steady`, `load_step`, `outer_step`, `no_load`, `reenable`,
`trimmed` and the trim decks of `stress` start near their regulating state,
which `benches/regulating.spice` computes at the run's own corner, code and
load from the pump equation. The no-load run of `trimmed` starts from code
16's state with the sample's own code on TRIM, so that its loop has to move
the output. `reenable` lowers EN 0.2 us after that state
for 3 us and raises it again, so it needs no settled start. Each of the
others prints how far its output still drifts
over its last clock periods, and rows of the project's own bound that
figure, so a run that has not settled fails. `no_load`, `ldo_loop`,
`limit_loop`, `clamp_loop`, `stress`, `trimmed` and `model` are scripts that fill
plain decks of `benches/` with their parameters and run them; `no_load`
runs a copy of the top level with zero-volt meters on the block supplies
and the phase pins to split the supply current by block. Their measurements
are in `benches/measure.py`, `benches/settling.py`, `benches/figures.py`
and the scripts, tested in `tests/`. The design review is in `doc/design_review.rst`, the failures
met on the way in `doc/failures.rst` and the crossings in
`doc/crossings.rst`.

## Layout

The pump core is drawn by `layout/pump_core.tcl`, which places the kit's
devices with Magic's generators and draws its own wires. The switches, their
followers and the deep n-wells of the four stages sit in a column in the
middle, and the MIM arrays of the two branches lie on either side as mirror
images, so both phases see the same strays. Every pumping capacitor is a
cap_mim_m3_1 with a cap_mim_m3_2 stacked over it, which halves the metal3
bottom plate on the driven node. The core measures 561.7 x 261.2 um
(146,900 um2, from `signoff run signoff/pump_core.toml`). DRC and LVS are
clean. Magic extracts no device for the well and deep n-well junctions, so
`pump_wells` holds them beside the core in the simulated supply.

![pump core layout](doc/pump_core_layout.png)

## Model

`model/coolpump.sv` is a clock-averaged real-number model of the supply in
SystemVerilog, stepped every 0.5 ns in Icarus. It reads like its equations:

- the pump is a Thevenin source of 5 VIN (1 - pump_loss) behind
  Rout = 4 / (2 f C_eff) + pump_rswitch, conducting both ways, and draws
  five times its output current plus f pump_stray VIN from VIN;
- the LDO follows ldo_gain times the soft minimum of VREF_LDO and VREF,
  plus its offset, through its closed-loop pole, between dropout and its
  current limit;
- the outer amplifier drives the type II network on VREF_LDO from the lower
  of VREF and the soft-start ramp, with its input offset, under the
  VREF_LDO clamp;
- the output node carries the load capacitance, the divider, the ladder and
  the load, and TRIM selects the divider ratio;
- the quiescent and power-down currents are drawn from VDD and VDD18, and
  in TEST the pump stops, VIN and VREF_LDO hold, and CMP_OUT takes the
  comparator's decision on each CMP_CLK rising edge.

Every parameter comes from a block run that the `model` bench makes at the
same corner: the pump (extracted core, fed by the LDO, output held at 10.0
and 10.8 V) for Rout, the stray loss and the switched stray; operating
points and an AC run of the LDO; a run of the outer amplifier for its
transconductance, offset, network and clamp; the soft start, the output
node, the block supply currents with EN high and low, and the trim DC bench
for the 32 divider ratios and the comparator offset. The bench then runs the
model and, from the regulating state, the whole supply to its settled
output at 200 uA, and prints the model's error on VOUT, VIN and the supply
current. `model/run.py` compiles and runs the model.

Records too long for CI run the model from the parameter file of the model
bench at typical, and are kept in `doc/model_records.rst`:

```
make model_load     # output, VIN, supply current and efficiency from 0 to 300 uA
make model_trim     # output against trim code at 0 and 200 uA
make model_bursts   # 100 bursts of 20 us at 200 uA, EN low for 20 us between them
```

## Simulation cost

CPU seconds of each bench at each corner in the CI run of 3e8b448, one
thread per ngspice run, with the number of runs in parentheses. Deck benches
give ngspice's analysis time, script benches the CPU time of their child
ngspice runs. power_down runs at fast_hot alone; ldo_bandwidth prints no CPU
figure and takes about a second a corner.

| Bench | typical | slow_cold | fast_hot | all corners |
|---|---|---|---|---|
| trimmed (10 samples, four runs each) | 3720 | 3717 | 3558 | 10994 |
| reenable (2 loads) | 1095 | 1069 | 1102 | 3266 |
| stress (four decks) | 1040 | 1003 | 1101 | 3144 |
| outer_step (2 loads) | 810 | 791 | 814 | 2415 |
| pump_alone (3 loads) | 555 | 534 | 467 | 1556 |
| startup | 490 | 478 | 475 | 1444 |
| startup_no_load | 435 | 469 | 478 | 1382 |
| no_load | 378 | 431 | 334 | 1143 |
| load_step | 240 | 248 | 246 | 734 |
| model (block runs, the model and one supply run) | 212 | 219 | 210 | 641 |
| steady | 168 | 190 | 170 | 528 |
| ldo_loop (two pump runs and five small decks) | 117 | 127 | 116 | 360 |
| power_down |  |  | 108 | 108 |
| bias_start, limit_loop, clamp_loop | 8 | 12 | 10 | 29 |
| sum | 9267 | 9289 | 9188 | 27744 |

The whole `.ci/run` took 455.5 CPU minutes (user and system time of every
process it started, the pump core's configuration and the fault reruns
included) and 60.5 minutes on 8 cores, against the 180 CPU minutes asked of
this version. The slowest single ngspice run at slow_cold took 539 CPU s
(`reenable` at no load), against the 5 minutes allowed, and ten runs at
slow_cold took more than 300 CPU s (both `reenable` loads, `startup`,
`startup_no_load`, the metered deck of `no_load`, both `outer_step` loads
and three decks of `stress`).

This machine is much slower than the one that ran the CI of 9aeaf2c (120.1
CPU minutes for the design before the repairs and the model). The benches
whose decks did not change (all of them now simulate the repaired
`pump_wells`) took 2.4 to 4.0 times their CPU in that run (`ldo_loop` 2.4,
`startup` 4.0, 3.2 over all of them). The stress bench of the design before
the well repair, run here at slow_cold beside other runs, took 918 CPU s
against 351 s in that CI, and a Python loop on one core took 12.3 CPU s
alone and 12.1 to 15.3 s with seven copies beside it, so the factor is
mostly the machine, not the load. At the speed of that CI the whole run
would take roughly 140 to 175 CPU minutes, but that is an estimate; the
budget and the 5-minute rule were not shown on this machine.

The changes of this version that add CPU are the trimmed no-load runs from
code 16 (3.1 us in place of 1.5 us, 55 % more simulated time for that
bench), the
model bench, and `ldo_bandwidth` with its fault, which reruns it at every
corner.
