import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import loop_gain  # noqa: E402
import spice_run  # noqa: E402

SWEEP = "dec 40 1k 1g"

# The pump lags the soft start, so VFB is held below the amplifier's reference:
# in the ramp, where SS is the reference, and after it, where VREF is
CASES = {"ramp": ("0.6", "0.3"), "end": ("{vdd}", "1.0")}

DECK = """clamp_loop, {case}
.include {header}
.include {netlist}
.include outer_amp_clamp.spice

vdd vdd 0 {{vdd}}
vdd18 vdd18 0 {{vdd18}}
ren en vdd18 50
rtest test 0 50
xshift_en en vdd18 vdd18 vdd 0 env envb level_up
xshift_test test vdd18 vdd18 vdd 0 testv testvb level_up
xbias vdd 0 env envb ib_ldo ib_ota bias

vref vref 0 1.2
vss ss 0 {ss}
vpreset preset 0 0
vfb vfb 0 {vfb}
xamp vdd 0 ib_ota env envb testv testvb preset vref ss vfb vref_ldo pre clamp_sense clamp_sense_load
+ outer_amp_clamp
cw_vref_ldo vref_ldo 0 60f

* LDO at the clamped reference, the pump as its full-load supply current
xldo vdd 0 ib_ldo env envb testv vref vref_ldo vin ldo
rpump vin 0 1.4k
{injection}
.control
set wr_singlescale
set wr_vecnames
op
let level = v(vref_ldo)
let supply = v(vin)
echo "result level=$&level supply=$&supply"
{injection_runs}
.endc
.end
"""


def main():
    env = spice_run.environment()
    folder = Path(env["SIGNOFF_DIR"])
    cells = Path(env["SIGNOFF_NETLIST"]).read_text()
    broken = loop_gain.break_gates(cells, "outer_amp", "clamp_sense", "outer_amp_clamp")
    (folder / "outer_amp_clamp.spice").write_text(broken)
    injection = loop_gain.INJECTION.format(driver="clamp_sense", load="clamp_sense_load")
    cpu = 0.0

    for case, (ss, vfb) in CASES.items():
        deck = DECK.format(
            case=case,
            ss=ss,
            vfb=vfb,
            header=env["SIGNOFF_HEADER"],
            netlist=env["SIGNOFF_NETLIST"],
            injection=injection,
            injection_runs=loop_gain.INJECTION_RUNS.format(
                sweep=SWEEP, driver="clamp_sense", load="clamp_sense_load", prefix=case
            ),
        )
        log = spice_run.run(deck, case, folder)
        cpu += spice_run.cpu_seconds(log)
        point = spice_run.results(log, case)
        frequency, gain = loop_gain.read_loop_gain(folder, case)
        print(f"vref_ldo_{case}_v = {point['level']:.4g}")
        print(f"vin_{case}_v = {point['supply']:.4g}")
        loop_gain.print_margins(case, frequency, gain)
    print(f"cpu_s = {cpu:.4g}")


if __name__ == "__main__":
    spice_run.guarded(main)
