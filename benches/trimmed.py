import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
import settling  # noqa: E402
import spice_run  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TRIM_DECK = ROOT / "benches" / "trim_dc.sp"
LOOP_DECK = ROOT / "benches" / "trimmed_loop.sp"
TARGET = 10.0
NOMINAL_CODE = 16
CODES = range(32)
# load and length of each closed-loop run, and the trim bench's LDO point
# at that load. The no-load run starts from code 16's regulating state with
# the chosen code on TRIM, so its outer loop must move the output by the
# code difference; it needs about 1.6 us more to settle.
LOADS = {"0ua": (0.0, 3.1e-6), "200ua": (200e-6, 1.4e-6)}
FROM_NOMINAL = {"0ua": True, "200ua": False}
LDO_POINTS = {"0ua": "ldo_light", "200ua": "ldo_full"}
REFERENCE = 1.2

# production trim runs at room temperature and nominal supply
TRIM_TEMP = 27
TRIM_VDD = 3.3
TRIM_VDD18 = 1.8

BALANCE_ERROR = 1e-3  # PRE - VREF left by the servo, V
SELECTOR_SLOPE = 2.05  # soft minimum of the LDO's reference, in kT/q
BOLTZMANN_VOLT = 8.617e-5  # k/q, V/K

# The divider ratio that the closed loop sees must be the one the trim
# saw. Samples differ by about 3e-3, and the trim bench prints six digits.
RATIO_AGREEMENT = 1e-4


def trim_header(header):
    text = Path(header).read_text()
    text, temps = re.subn(r"^\.temp .*$", f".temp {TRIM_TEMP}", text, flags=re.MULTILINE)
    text, supplies = re.subn(r"^\.param vdd=.*$", f".param vdd={TRIM_VDD}", text, flags=re.MULTILINE)
    text, logic = re.subn(r"^\.param vdd18=.*$", f".param vdd18={TRIM_VDD18}", text, flags=re.MULTILINE)
    if (temps, supplies, logic) != (1, 1, 1):
        raise MeasureError("the header has no single .temp, vdd and vdd18 to set for the trim")
    return text


def divider_ratios(found):
    """Ratio VFB / VOUT of every code; code c selects tap 31 - c."""
    try:
        ratios = np.array([found[f"tap{31 - code}"] for code in CODES])
        selected = found["selected"]
    except KeyError as error:
        raise MeasureError(f"the trim bench printed no {error.args[0]}") from error
    if np.any(np.diff(ratios) >= 0) or ratios[-1] <= 0:
        raise MeasureError("the divider ratio does not fall with the code")
    if abs(selected - ratios[NOMINAL_CODE]) > RATIO_AGREEMENT * ratios[NOMINAL_CODE]:
        raise MeasureError("VFB is not the tap that code 16 selects")
    return ratios


def choose_code(balance, ratios):
    """Code whose output lies nearest the target, from the balance found at
    the nominal code; the amplifier balances at one VFB whatever the code."""
    outputs = balance * ratios[NOMINAL_CODE] / ratios
    code = int(np.argmin(np.abs(outputs - TARGET)))
    spare = min(code - CODES[0], CODES[-1] - code)
    return code, spare, float(outputs[code])


def trim(env, folder, header):
    deck = spice_run.deck_from(TRIM_DECK, header, env["SIGNOFF_NETLIST"], code=NOMINAL_CODE)
    log = spice_run.run(deck, "trim_dc", folder / "trim_dc")
    found = spice_run.results(log, "trim_dc")
    if not (abs(found["residual"]) < BALANCE_ERROR and 9 < found["balance"] < 11):
        raise MeasureError(
            f"the trim servo did not balance: PRE - VREF = {1e3 * found['residual']:.3g} mV "
            f"at VOUT = {found['balance']:.4g} V")
    return found, spice_run.cpu_seconds(log)


def corner_start(header):
    """The starting state's corner figures: MIM density against 2 fF/um2, read
    from the kit's capacitor parameters that the header includes, and the
    slope of the LDO's reference selector, about 2 kT/q. Reading the density
    inside the deck would evaluate a random draw again and shift the
    mismatch of every device after it."""
    text = Path(header).read_text()
    found = re.findall(r"^\.include\s+(\S*parameters_cap_\w+\.spice)\s*$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise MeasureError("the header does not include one capacitor parameter file")
    density = re.findall(r"^\.param\s+sw_cap_mim_ca\s*=\s*\{2e-15\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\}",
                         Path(found[0]).read_text(), flags=re.MULTILINE)
    factor = re.findall(r"^\.param\s+corner_factor\s*=\s*([-+0-9.eE]+)\s*$", text, flags=re.MULTILINE)
    if len(density) != 1 or len(factor) != 1:
        raise MeasureError("cannot read the corner's MIM density")
    mim_scale = (2e-15 + float(factor[0]) * float(density[0])) / 2e-15
    if "SIGNOFF_TEMP" not in os.environ:
        raise MeasureError("not run by signoff: SIGNOFF_TEMP unset")
    temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    return {"mim_scale": f"{mim_scale:.5g}", "ldo_slope": f"{SELECTOR_SLOPE * BOLTZMANN_VOLT * temperature:.4g}"}


def soft_minimum(reference_ldo, slope, reference=REFERENCE):
    """The LDO's reference, the lower of VREF_LDO and VREF through two
    parallel gates of its input pair: -s ln(exp(-a/s) + exp(-b/s)), written
    around the lower input so that a small slope cannot underflow."""
    first, second = np.asarray(reference_ldo, dtype=float), np.asarray(reference, dtype=float)
    lower = np.minimum(first, second)
    return lower - slope * np.log1p(np.exp(-np.abs(first - second) / slope))


def ldo_offset(found, load, slope):
    """VIN of the trim bench's LDO against twice its reference, at the LDO
    point of the load."""
    name = LDO_POINTS[load]
    return found[name] - 2 * soft_minimum(found[f"{name}_reference"], slope)


def closed_loop(env, folder, code, start, load, current, stop, offset, corner):
    deck = spice_run.deck_from(
        LOOP_DECK, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
        code=code, vout_start=f"{start:.4f}", iload=f"{current:g}", stop=f"{stop:g}",
        ldo_offset=f"{offset:.5f}", **corner,
    )
    run_folder = folder / f"loop_{load}"
    log = spice_run.run(deck, "loop", run_folder)
    data = measure.read_wrdata(run_folder / "loop.txt", ["v(vout)", "v(xdut.vfb)"])
    time, vout = data["time"], data["v(vout)"]
    ratio = data["v(xdut.vfb)"][0] / vout[0]
    level, drift = settling.level_and_drift(time, vout, time[-1])
    return level, drift, ratio, spice_run.cpu_seconds(log)


def main():
    env = spice_run.environment()
    folder = Path(env["SIGNOFF_DIR"])

    # CODE FROM THE DC BENCH
    trim_file = folder / "header_trim.spice"
    trim_file.write_text(trim_header(env["SIGNOFF_HEADER"]))
    found, cpu = trim(env, folder, trim_file)
    ratios = divider_ratios(found)
    untrimmed = found["balance"]
    code, spare, expected = choose_code(untrimmed, ratios)
    offset = found["feedback"] - found["reference"]

    # The same blocks at the corner's own temperature and supply give the
    # output that the closed loop starts from, and the ratio that it must
    # share.
    corner, corner_cpu = trim(env, folder / "corner", env["SIGNOFF_HEADER"])
    corner_ratios = divider_ratios(corner)
    corner_ratio = corner_ratios[code]
    starts = {True: corner["balance"], False: corner["balance"] * corner_ratios[NOMINAL_CODE] / corner_ratio}
    cpu += corner_cpu

    # CLOSED LOOP AT EACH LOAD
    figures = corner_start(env["SIGNOFF_HEADER"])
    levels = {}
    for load, (current, stop) in LOADS.items():
        shift = ldo_offset(corner, load, float(figures["ldo_slope"]))
        print(f"ldo_offset_{load}_mv = {1e3 * shift:.4g}")
        start = starts[FROM_NOMINAL[load]]
        level, drift, ratio, loop_cpu = closed_loop(env, folder, code, start, load, current, stop, shift, figures)
        cpu += loop_cpu
        if FROM_NOMINAL[load]:
            print(f"moved_{load}_mv = {1e3 * (level - start):.4g}")
        if abs(ratio - corner_ratio) > RATIO_AGREEMENT * corner_ratio:
            raise MeasureError(
                f"the closed loop's divider ratio {ratio:.7g} differs from the trim bench's "
                f"{corner_ratio:.7g}, so the two runs do not share their mismatch")
        settling.show_drift(f"drift_{load}_mv", drift)
        levels[load] = level

    print(f"amp_offset_mv = {1e3 * offset:.4g}")
    print(f"code = {code}")
    print(f"spare_codes = {spare}")
    print(f"vout_expected_v = {expected:.5g}")
    print(f"vout_untrimmed_v = {untrimmed:.5g}")
    print(f"vout_0ua_v = {levels['0ua']:.5g}")
    print(f"vout_200ua_v = {levels['200ua']:.5g}")
    print(f"cpu_s = {cpu:.4g}")


if __name__ == "__main__":
    spice_run.guarded(main)
