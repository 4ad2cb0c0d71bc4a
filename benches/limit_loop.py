import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import loop_gain  # noqa: E402
import spice_run  # noqa: E402

SWEEP = "dec 40 1k 1g"

# VIN shorted, then held through a choke at two levels of the start-up ramp,
# so that VIN is open to AC apart from the LDO's own decoupling
CASES = {
    "short": "vhold vin 0 0",
    "startup_low": "lhold vin hold 1k\nvhold hold 0 1.0",
    "startup_high": "lhold vin hold 1k\nvhold hold 0 1.8",
}

DECK = """limit_loop, {case}
.include {header}
.include {netlist}
.include ldo_sns.spice

vdd vdd 0 {{vdd}}
vdd18 vdd18 0 {{vdd18}}
ren en vdd18 50
rtest test 0 50
xshift_en en vdd18 vdd18 vdd 0 env envb level_up
xshift_test test vdd18 vdd18 vdd 0 testv testvb level_up
xbias vdd 0 env envb ib_ldo ib_ota bias
rota ib_ota vdd 1meg

* reference at the VREF_LDO clamp, as during start-up
vref vref 0 1.2
vref_ldo vref_ldo 0 1.2
xldo vdd 0 ib_ldo env envb testv vref vref_ldo vin sns sns_load ldo_sns
{hold}
{injection}
.control
set wr_singlescale
set wr_vecnames
op
let current = i(vhold)
let sense = v(sns)
echo "result current=$&current sense=$&sense"
{injection_runs}
.endc
.end
"""


def main():
    env = spice_run.environment()
    folder = Path(env["SIGNOFF_DIR"])
    cells = Path(env["SIGNOFF_NETLIST"]).read_text()
    (folder / "ldo_sns.spice").write_text(loop_gain.break_gates(cells, "ldo", "sns", "ldo_sns"))
    injection = loop_gain.INJECTION.format(driver="sns", load="sns_load")
    cpu = 0.0

    for case, hold in CASES.items():
        deck = DECK.format(
            case=case,
            header=env["SIGNOFF_HEADER"],
            netlist=env["SIGNOFF_NETLIST"],
            hold=hold,
            injection=injection,
            injection_runs=loop_gain.INJECTION_RUNS.format(
                sweep=SWEEP, driver="sns", load="sns_load", prefix=case
            ),
        )
        log = spice_run.run(deck, case, folder)
        cpu += spice_run.cpu_seconds(log)
        point = spice_run.results(log, case)
        frequency, gain = loop_gain.read_loop_gain(folder, case)
        print(f"limit_{case}_ma = {point['current'] * 1e3:.4g}")
        loop_gain.print_margins(case, frequency, gain)
    print(f"cpu_s = {cpu:.4g}")


if __name__ == "__main__":
    spice_run.guarded(main)
