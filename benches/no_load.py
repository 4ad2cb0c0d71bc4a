import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np

import figures  # noqa: E402
import measure  # noqa: E402
import settling  # noqa: E402
import spice_run  # noqa: E402
from measure import CLOCK_PERIOD, MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TOP_INCLUDE = ".include spice/coolpump.spice"

# zero-volt meters put in series with block pins in a copy of the top level:
# instance, pin position on its line, meter name
METERS = [
    ("xshift_en", 4, "shift"),
    ("xshift_test", 4, "shift"),
    ("xshift_clk", 4, "shift"),
    ("xshift_cmp", 4, "shift"),
    ("xbias", 1, "bias"),
    ("xsoft", 1, "soft"),
    ("xamp", 1, "amp"),
    ("xldo", 1, "ldo"),
    ("xcmp", 1, "cmp"),
    ("xclock", 1, "clock"),
    ("xpump", 1, "pump"),
    ("xpump", 2, "ph1"),
    ("xpump", 3, "ph2"),
    ("xdiv", 1, "div"),
    ("xload", 1, "load"),
]

METER_NAMES = list(dict.fromkeys(name for _, _, name in METERS))
BLOCKS_DECK = ROOT / "benches" / "no_load_blocks.sp"
BREAKDOWN_PERIODS = 20


def metered_top(text):
    """The top level with a meter vsense_NAME between each listed pin and its
    net; the pin moves to the net METER_NAME."""
    lines = text.splitlines()
    meters = {}
    for instance, position, name in METERS:
        found = [index for index, line in enumerate(lines) if line.split()[:1] == [instance]]
        if len(found) != 1:
            raise MeasureError(f"the top level has {len(found)} lines for {instance}")
        words = lines[found[0]].split()
        net = words[position]
        meters.setdefault(name, net)
        if meters[name] != net:
            raise MeasureError(f"meter {name} spans two nets, {meters[name]} and {net}")
        words[position] = f"METER_{name.upper()}"
        lines[found[0]] = " ".join(words)
    end = [index for index, line in enumerate(lines) if re.match(r"\.ends\b", line)]
    if len(end) != 1:
        raise MeasureError("the top level must hold one .ends")
    added = [f"vsense_{name} {net} METER_{name.upper()} 0" for name, net in meters.items()]
    return "\n".join(lines[:end[0]] + added + lines[end[0]:]) + "\n", list(meters)


def breakdown(data, start, stop):
    """Supply current of each block referred to VDD, from the meters' means
    over whole clock periods."""
    mean = lambda name: measure.interval_mean(data["time"], data[name], start, stop)
    positive = lambda name: measure.interval_mean(data["time"], np.maximum(data[name], 0), start, stop)
    current = {name: mean(f"i(v.xdut.vsense_{name})") for name in METER_NAMES}

    # VIN comes through the LDO's pass device one for one, and an ideal
    # pump draws STAGES + 1 times its output current from VIN; the charge
    # that the drivers push into the phase pins comes from VIN
    phases = positive("i(v.xdut.vsense_ph1)") + positive("i(v.xdut.vsense_ph2)")
    ratio = figures.PUMP_STAGES + 1
    parts = {
        "clock_ma": current["clock"] - phases,
        "pump_stray_ma": current["pump"] + phases - ratio * (current["div"] + current["load"]),
        "divider_ma": ratio * current["div"],
        "load_cap_ma": ratio * current["load"],
        "ldo_ma": current["ldo"] - current["clock"] - current["pump"],
        "amp_ma": current["amp"],
        "bias_ma": current["bias"],
        "soft_start_ma": current["soft"],
        "comparator_ma": current["cmp"],
        "shifters_ma": current["shift"],
        "vdd18_ma": -mean("i(vdd18)"),
    }
    total = -(mean("i(vdd)") + mean("i(vdd18)"))
    return parts, total


def main():
    env = spice_run.environment()
    folder = Path(env["SIGNOFF_DIR"])
    header, cells = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]

    # BY BLOCK, FROM THE REGULATING STATE
    blocks = folder / "blocks"
    blocks.mkdir(parents=True, exist_ok=True)
    top, _ = metered_top((ROOT / "spice/coolpump.spice").read_text())
    (blocks / "coolpump_metered.spice").write_text(top)
    regulating = (ROOT / "benches/regulating.spice").read_text()
    if regulating.count(TOP_INCLUDE) != 1:
        raise MeasureError("benches/regulating.spice does not include the top level once")
    (blocks / "regulating_metered.spice").write_text(
        regulating.replace(TOP_INCLUDE, f".include {blocks / 'coolpump_metered.spice'}"))
    log = spice_run.run(spice_run.deck_from(BLOCKS_DECK, header, cells), "no_load_blocks", blocks)
    cpu = spice_run.cpu_seconds(log)
    names = ["i(vdd)", "i(vdd18)", "v(vout)"] + [f"i(v.xdut.vsense_{name})" for name in METER_NAMES]
    data = measure.read_wrdata(blocks / "no_load_blocks.txt", names)
    stop = data["time"][-1]
    _, drift = settling.level_and_drift(data["time"], data["v(vout)"], stop)
    settling.show_drift("drift_blocks_mv", drift)
    start, stop = measure.whole_periods(stop - BREAKDOWN_PERIODS * CLOCK_PERIOD, stop)
    parts, total = breakdown(data, start, stop)
    for name, value in parts.items():
        print(f"{name} = {1e3 * value:.5g}")
    print(f"idd_ma = {1e3 * total:.5g}")
    print(f"parts_error_ua = {1e6 * (sum(parts.values()) - total):.3g}")
    print(f"cpu_s = {cpu:.4g}")


if __name__ == "__main__":
    spice_run.guarded(main)
