import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
import spice_run  # noqa: E402
from measure import CLOCK_PERIOD, MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TARGET = 10.0
NOMINAL_CODE = 16
CODES = range(32)
TRIM_TEMP = 27
TRIM_VDD = 3.3
TRIM_VDD18 = 1.8
STEP_TIME = 7.5e-6
FINAL_PERIODS = 10

# The tester's state: EN high, TEST high (pump stopped, amplifier open loop),
# VOUT forced. The amplifier output PRE is compared with VREF by the comparator,
# so the output at which PRE crosses VREF is the one the loop would hold.
TRIM_DECK = """trimmed, DC trim at 27 C and 3.3 V
.include {header}
.include {netlist}
.param code=16
.include {root}/benches/trim_state.spice

.control
{codes}
{balance}
.endc
.end
"""

TRANSIENT_DECK = """trimmed, closed loop at the corner with code {code}
.include {header}
.include {netlist}
.param t_enable=0.1u t_disable=1 t_reference=1 reference_step=0 t_test=1 t_test_end=2 code={code}
.include {root}/benches/stimulus.spice

* STIMULATOR LOAD
iload vout 0 pwl(0 0 {step} 0 {step_end} 200u)

.tran 1n 10.5u
.control
save v(vout)
run
set wr_singlescale
set wr_vecnames
wrdata loop.txt v(vout)
.endc
.end
"""


def trim_header(header):
    text = Path(header).read_text()
    text, temps = re.subn(r"^\.temp .*$", f".temp {TRIM_TEMP}", text, flags=re.MULTILINE)
    text, supplies = re.subn(r"^\.param vdd=.*$", f".param vdd={TRIM_VDD}", text, flags=re.MULTILINE)
    text, logic = re.subn(r"^\.param vdd18=.*$", f".param vdd18={TRIM_VDD18}", text, flags=re.MULTILINE)
    if (temps, supplies, logic) != (1, 1, 1):
        raise MeasureError("the header has no single .temp, vdd and vdd18 to set for the trim")
    return text


def trim_codes(env, folder):
    header = folder / "header_trim.spice"
    header.write_text(trim_header(env["SIGNOFF_HEADER"]))

    # VFB is the selected tap with no DC current in the tap tree, so one
    # operating point gives the ratio of every code: code c selects tap 31 - c
    ratio_steps = ["op"]
    for code in CODES:
        tap = 31 - code
        ratio_steps.append(f'let ratio = v("xdut.xdiv.t[{tap}]") / v(vout)')
        ratio_steps.append(f'echo "result ratio{code}=$&ratio"')
    ratio_steps.append('let selected = v(xdut.vfb) / v(vout)')
    ratio_steps.append('echo "result selected=$&selected"')
    balance = "\n".join([
        "dc vforce 9.5 10.5 10m",
        "meas dc balance find v(vout) when v(xdut.pre)=v(vref) cross=1",
        'echo "result balance=$&balance"',
    ])
    deck = TRIM_DECK.format(
        header=header, netlist=env["SIGNOFF_NETLIST"], root=ROOT,
        codes="\n".join(ratio_steps), balance=balance,
    )
    log = spice_run.run(deck, "trim", folder)
    found = spice_run.results(log, "trim")
    ratios = np.array([found[f"ratio{code}"] for code in CODES])
    if np.any(np.diff(ratios) >= 0):
        raise MeasureError("the divider ratio does not fall with the code")
    if abs(found["selected"] - ratios[NOMINAL_CODE]) > 1e-4 * ratios[NOMINAL_CODE]:
        raise MeasureError("VFB is not the tap that code 16 selects")

    # the amplifier balances at a fixed VFB whatever the code
    untrimmed = found["balance"]
    outputs = untrimmed * ratios[NOMINAL_CODE] / ratios
    code = int(np.argmin(np.abs(outputs - TARGET)))
    return code, untrimmed, outputs[code], spice_run.cpu_seconds(log)


def closed_loop(env, folder, code):
    deck = TRANSIENT_DECK.format(
        header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], root=ROOT,
        code=code, step=STEP_TIME, step_end=STEP_TIME + 10e-9,
    )
    log = spice_run.run(deck, "loop", folder)
    data = measure.read_wrdata(folder / "loop.txt", ["v(vout)"])
    time, vout = data["time"], data["v(vout)"]
    window = FINAL_PERIODS * CLOCK_PERIOD
    before = measure.interval_mean(time, vout, STEP_TIME - window, STEP_TIME)
    after = measure.interval_mean(time, vout, time[-1] - window, time[-1])
    return before, after, spice_run.cpu_seconds(log)


def main():
    env = spice_run.environment()
    folder = Path(env["SIGNOFF_DIR"])
    code, untrimmed, expected, trim_cpu = trim_codes(env, folder)
    no_load, full_load, loop_cpu = closed_loop(env, folder, code)
    print(f"code = {code}")
    print(f"vout_expected_v = {expected:.5g}")
    print(f"vout_untrimmed_v = {untrimmed:.5g}")
    print(f"vout_0ua_v = {no_load:.5g}")
    print(f"vout_200ua_v = {full_load:.5g}")
    print(f"cpu_s = {trim_cpu + loop_cpu:.4g}")


if __name__ == "__main__":
    spice_run.guarded(main)
