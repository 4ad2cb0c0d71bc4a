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

Schematic figures from `signoff run signoff/coolpump.toml` (each row's bench,
worst corner over typical, slow_cold and fast_hot; trimmed rows over 10
fixed-seed mismatch samples at each corner). Rows marked pending are listed in
`signoff/pending` with their reason.

RESULTS_TABLE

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

CPU seconds of each bench at slow_cold, from the same signoff run (one thread
per ngspice run):

CPU_TABLE
