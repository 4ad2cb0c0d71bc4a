import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
import settling  # noqa: E402
from measure import CLOCK_PERIOD, MeasureError  # noqa: E402

SETTLE_BAND = 0.02
MIM_RATING = 5.0
PUMP_STAGES = 4
FINAL_PERIODS = 10


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def show(figures, name, value):
    value = float(value)
    if not np.isfinite(value):
        raise MeasureError(f"{name} is not a finite number")
    figures[name] = value
    print(f"{name} = {value:.6g}")


def show_drift(figures, name, drift):
    settling.show_drift(name, drift)
    figures[name] = 1e3 * drift


def read_printed(path, names):
    """Read the "name = value" lines that ngspice's print writes for an operating point."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    values = {}
    for line in lines:
        if not line.strip():
            continue
        name, equals, value = line.partition(" = ")
        try:
            number = float(value)
        except ValueError:
            number = None
        if not equals or number is None or not np.isfinite(number):
            raise MeasureError(f"{path} holds a line that is not a finite value: {line!r}")
        values[name.strip()] = number
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    return values


def final_level(time, vout):
    start, stop = measure.whole_periods(time[-1] - FINAL_PERIODS * CLOCK_PERIOD, time[-1])
    return measure.interval_mean(time, vout, start, stop)


# BENCHES

def startup(args):
    figures = {}
    data = measure.read_wrdata(run_folder() / args.data, ["v(vout)"])
    time, vout = data["time"], data["v(vout)"]
    final = final_level(time, vout)
    ends, average = measure.clock_average(time, vout)
    show(figures, "vout_v", final)
    show(figures, "settle_us", 1e6 * measure.settle_time(ends, average, final, SETTLE_BAND, args.enable))
    show(figures, "peak_v", vout[time >= args.enable].max())
    return figures


def load_step(args):
    figures = {}
    data = measure.read_wrdata(run_folder() / "load_step.txt", ["v(vout)"])
    time, vout = data["time"], data["v(vout)"]
    start, stop = measure.whole_periods(args.step - FINAL_PERIODS * CLOCK_PERIOD, args.step)
    before = measure.interval_mean(time, vout, start, stop)

    # the run starts near its settled state, not from enable
    _, drift = settling.level_and_drift(time, vout, args.step)
    show_drift(figures, "drift_before_step_mv", drift)
    final = final_level(time, vout)
    depth, lowest = measure.droop(time, vout, args.step, before)
    ends, average = measure.clock_average(time, vout)
    height, count = measure.overshoot(ends, average, final, lowest)
    show(figures, "droop_mv", 1e3 * depth)
    show(figures, "settle_pct", 100 * abs(final - before) / before)
    show(figures, "overshoot_mv", 1e3 * height)
    show(figures, "overshoots", count)
    return figures


def steady(args):
    figures = {}
    pump_nodes = [f"v(xdut.xpump.{side}{stage})" for stage in range(1, 5) for side in "ab"]
    names = ["v(vout)", "i(vload_meter)", "i(vdd)", "i(vdd18)", "v(vdd)", "v(vdd18)",
             "v(xdut.vin)", "v(xdut.ph1)", "v(xdut.ph2)"] + pump_nodes
    data = measure.read_wrdata(run_folder() / "steady.txt", names)
    clamped = read_printed(run_folder() / "steady_ceiling.txt",
                           ["v(xdut.vin)", "v(xdut.vref_ldo)", "v(vref)"])
    time, vout = data["time"], data["v(vout)"]
    start, stop = measure.whole_periods(args.start, time[-1])

    # the run starts near its settled state, not from enable
    _, drift = settling.level_and_drift(time, vout, start)
    show_drift(figures, "drift_before_window_mv", drift)
    delivered = vout * data["i(vload_meter)"]
    drawn = -data["v(vdd)"] * data["i(vdd)"] - data["v(vdd18)"] * data["i(vdd18)"]
    show(figures, "iload_ua", 1e6 * measure.interval_mean(time, data["i(vload_meter)"], start, stop))
    show(figures, "eff_pct", 100 * measure.efficiency(time, delivered, drawn, start, stop))
    show(figures, "ripple_mv", 1e3 * measure.peak_to_peak(time, vout, start, stop))

    # VIN against the VIN of the operating point with VREF_LDO at its clamp
    if clamped["v(xdut.vref_ldo)"] <= clamped["v(vref)"]:
        raise MeasureError("VREF_LDO is not above VREF in the clamped operating point")
    vin = measure.interval_mean(time, data["v(xdut.vin)"], start, stop)
    show(figures, "vin_v", vin)
    show(figures, "vref_ldo_clamp_v", clamped["v(xdut.vref_ldo)"])
    show(figures, "vin_ceiling_v", clamped["v(xdut.vin)"])
    show(figures, "vin_headroom_v", clamped["v(xdut.vin)"] - vin)

    # Dickson stages hold their node against a phase, Cockcroft-Walton
    # stages against the same side one stage lower
    node = lambda side, stage: data[f"v(xdut.xpump.{side}{stage})"]
    window = (time >= start) & (time <= stop)
    worst = 0.0
    for side, phase in (("a", "v(xdut.ph1)"), ("b", "v(xdut.ph2)")):
        plates = [(node(side, 1), data[phase]), (node(side, 2), data[phase]),
                  (node(side, 3), node(side, 2)), (node(side, 4), node(side, 3))]
        for top, bottom in plates:
            worst = max(worst, float(np.abs(top - bottom)[window].max()))
    show(figures, "mim_max_v", worst)
    show(figures, "mim_margin_v", MIM_RATING - worst)
    return figures


def supply_current(args, file_name):
    names = ["i(vdd)", "i(vdd18)"]
    data = measure.read_wrdata(run_folder() / file_name, names)
    time = data["time"]
    start, stop = measure.whole_periods(args.start, time[-1])
    drawn = -(data["i(vdd)"] + data["i(vdd18)"])
    return measure.interval_mean(time, drawn, start, stop)


def power_down(args):
    figures = {}
    show(figures, "idd_ua", 1e6 * supply_current(args, "power_down.txt"))
    return figures


def outer_step(args):
    figures = {}
    data = measure.read_wrdata(run_folder() / "outer_step.txt", ["v(vout)"])
    time, vout = data["time"], data["v(vout)"]
    before, drift_before = settling.level_and_drift(time, vout, args.step)
    final, drift_final = settling.level_and_drift(time, vout, time[-1])
    if final - before <= 0:
        raise MeasureError("the output did not follow the reference step up")

    # the run starts near its settled state, not from enable
    show_drift(figures, "drift_before_step_mv", drift_before)
    show_drift(figures, "drift_final_mv", drift_final)

    ends, average = measure.clock_average(time, vout)
    height, _ = measure.overshoot(ends, average, final, args.step)
    show(figures, "overshoot_pct", 100 * height / (final - before))
    return figures


def bias_start(args):
    figures = {}
    data = measure.read_wrdata(run_folder() / "bias_start.txt", ["i(vmeter)"])
    time, current = data["time"], data["i(vmeter)"]
    final = measure.interval_mean(time, current, time[-1] - args.window, time[-1])
    if final <= 0:
        raise MeasureError("the bias gives no current")
    show(figures, "start_us", 1e6 * measure.settle_time(time, current, final, 0.1, args.enable))
    return figures


def pump_alone(args):
    figures = {}
    names = ["v(vout)", "v(ph1)", "v(ph2)", "i(vph1)", "i(vph2)", "i(vpump_in)", "i(vout_meter)"]
    data = measure.read_wrdata(run_folder() / "pump_alone.txt", names)
    time, vout = data["time"], data["v(vout)"]
    frequency = 1 / CLOCK_PERIOD
    before = measure.whole_periods(args.step - 40 * CLOCK_PERIOD, args.step)
    after = measure.whole_periods(time[-1] - 40 * CLOCK_PERIOD, time[-1])

    level = measure.interval_mean(time, vout, *before)
    _, drift = settling.level_and_drift(time, vout, before[1], periods=20)
    show_drift(figures, "drift_before_step_mv", drift)
    output = measure.interval_mean(time, data["i(vout_meter)"], *before)
    stepped = measure.interval_mean(time, vout, *after)
    stepped_output = measure.interval_mean(time, data["i(vout_meter)"], *after)
    expected = (args.stages + 1) * args.vin - args.stages * output / (2 * frequency * args.ceff)
    if stepped_output == output:
        raise MeasureError("the load step moved no current")
    resistance = (level - stepped) / (stepped_output - output)

    # charge from the supplies: the VIN port, and each phase while its driver
    # pulls it high; what the pulled-low phases return goes to ground
    drawn = (
        -data["i(vpump_in)"]
        + np.maximum(data["i(vph1)"], 0)
        + np.maximum(data["i(vph2)"], 0)
    )
    supply = measure.interval_mean(time, drawn, *before)
    stray = (supply - (args.stages + 1) * output) / (args.vin * frequency)
    skew = measure.phase_skew(time, data["v(ph1)"], data["v(ph2)"], args.vin / 2, before[0])

    show(figures, "error_pct", 100 * abs(level - expected) / expected)
    show(figures, "vout_v", level)
    show(figures, "expected_v", expected)
    show(figures, "output_ua", 1e6 * output)
    show(figures, "rout_kohm", resistance / 1e3)
    show(figures, "ceff_pf", 1e12 * args.ceff)
    show(figures, "rout_ideal_kohm", args.stages / (2 * frequency * args.ceff) / 1e3)
    show(figures, "stray_pf", 1e12 * stray)
    show(figures, "stray_pct", 100 * stray / args.pumping)
    show(figures, "phase_skew_ns", 1e9 * skew)
    return figures


def parser():
    parser = argparse.ArgumentParser()
    sub = parser.add_subparsers(dest="bench", required=True)
    command = sub.add_parser("startup")
    command.add_argument("--enable", type=float, required=True)
    command.add_argument("--data", default="startup.txt")
    sub.add_parser("load_step").add_argument("--step", type=float, required=True)
    for name in ("steady", "power_down"):
        sub.add_parser(name).add_argument("--start", type=float, required=True)
    sub.add_parser("outer_step").add_argument("--step", type=float, required=True)
    command = sub.add_parser("pump_alone")
    for name in ("step", "vin", "ceff", "pumping"):
        command.add_argument(f"--{name}", type=float, required=True)
    command.add_argument("--stages", type=int, default=4)
    command = sub.add_parser("bias_start")
    command.add_argument("--enable", type=float, required=True)
    command.add_argument("--window", type=float, required=True)
    return parser


BENCHES = {bench.__name__: bench for bench in (startup, load_step, steady, power_down, outer_step,
                                                bias_start, pump_alone)}


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        BENCHES[args.bench](args)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
