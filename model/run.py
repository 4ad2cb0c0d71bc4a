#!/usr/bin/env python3
import argparse
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

MODEL_DIR = Path(__file__).resolve().parent
MODEL_SOURCE = MODEL_DIR / "coolpump.sv"

PARAMETERS = (
    "vdd", "vref", "clock_frequency",
    "pump_stages", "pump_ceff", "pump_rswitch", "pump_loss", "pump_stray",
    "ldo_gain", "ldo_softness", "ldo_offset", "ldo_bandwidth", "ldo_dropout",
    "ldo_current_limit",
    "outer_gm", "outer_offset", "outer_r", "outer_c", "vref_ldo_clamp", "soft_start_step",
    "output_capacitance", "ladder_resistance", "divider_resistance",
    *(f"divider_ratio_{code}" for code in range(32)),
    "quiescent_vdd", "quiescent_vdd18", "power_down_current", "comparator_offset",
)

# RUN SETTINGS
TIME_STEP_NS = 0.5
ENABLE_NS = 200.0
SETTLED_END_NS = 12000.0
AVERAGE_NS = 1000.0
SAMPLE_NS = 5.0
NOMINAL_CODE = 16
SETTLE_BAND = 0.02
DRIFT_LIMIT_V = 1e-3                # last 1 us against the 1 us before it

# BURST TRAIN
NOMINAL_OUTPUT_V = 10.0
BURST_COUNT = 100
BURST_ON_NS = 20000.0
BURST_OFF_NS = 20000.0
BURST_LOAD_DELAY_NS = 6000.0        # the specification's start-up time
BURST_START_WINDOW_NS = 1000.0
BURST_SAMPLE_NS = 10.0

LOAD_STEPS_A = tuple(step * 25e-6 for step in range(13))
TRIM_LOADS_A = (0.0, 200e-6)

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
LINE = re.compile(r"([a-z][a-z0-9_]*)\s*=\s*(\S+)")
TIME_STEP_LINE = re.compile(r"time_step_ns = (\S+)")
TRACE_COLUMNS = ("time_ns", "vout", "vin", "vref_ldo", "idd", "iload")


class ModelError(Exception):
    pass


# PARAMETER FILE
def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no parameter file {path}")
    parameters = {}
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        match = LINE.fullmatch(line)
        if not match or not NUMBER.fullmatch(match.group(2)):
            raise ModelError(f"{path}:{number}: not a 'name = number' line: {raw!r}")
        name, value = match.group(1), float(match.group(2))
        if name not in PARAMETERS:
            raise ModelError(f"{path}:{number}: unknown model parameter {name}")
        if name in parameters:
            raise ModelError(f"{path}:{number}: {name} given twice")
        if not math.isfinite(value):
            raise ModelError(f"{path}:{number}: {name} is not finite")
        parameters[name] = value
    return parameters


def plusargs(values):
    return [f"+{name}={format(value, '.17g')}" for name, value in values.items()]


# ICARUS
def compile_bench(bench, folder, time_step):
    iverilog = shutil.which("iverilog")
    if iverilog is None:
        raise ModelError("iverilog not found on PATH")
    top = f"coolpump_{bench}_tb"
    output = Path(folder) / f"{bench}.vvp"
    command = [iverilog, "-g2012", "-Wall", "-s", top, f"-P{top}.time_step={time_step}",
               "-o", str(output), str(MODEL_SOURCE), str(MODEL_DIR / f"{bench}_tb.sv")]
    result = subprocess.run(command, capture_output=True, text=True)
    messages = (result.stdout + result.stderr).strip()
    if result.returncode != 0 or messages:
        raise ModelError(f"iverilog failed on {bench}_tb.sv:\n{messages}")
    return output


def run_bench(vvp, folder, arguments):
    simulator = shutil.which("vvp")
    if simulator is None:
        raise ModelError("vvp not found on PATH")
    command = [simulator, "-n", vvp.name, *arguments]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    output = (result.stdout + result.stderr).strip()
    if result.returncode != 0:
        raise ModelError(f"vvp exited with {result.returncode}:\n{output}")
    time_step = None
    for line in output.splitlines():
        match = TIME_STEP_LINE.fullmatch(line.strip())
        if match and time_step is None and NUMBER.fullmatch(match.group(1)):
            time_step = float(match.group(1))
        else:
            raise ModelError(f"unparsed line from vvp: {line!r}")
    if time_step is None:
        raise ModelError("the model printed no time step")
    return time_step


def read_trace(path, end_ns):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no trace {path}")
    try:
        trace = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ModelError(f"unparsed trace {path}: {error}") from None
    if trace.shape[0] < 2 or trace.shape[1] != len(TRACE_COLUMNS):
        raise ModelError(f"trace {path} has shape {trace.shape}")
    if not np.all(np.isfinite(trace)):
        raise ModelError(f"trace {path} holds a value that is not finite")
    if trace[-1, 0] < end_ns - 2 * np.max(np.diff(trace[:, 0])):
        raise ModelError(f"trace {path} ends at {trace[-1, 0]} ns before {end_ns} ns")
    return dict(zip(TRACE_COLUMNS, trace.T))


# MEASUREMENTS
def window_mean(time, value, start, stop):
    inside = (time >= start) & (time < stop)
    if not np.any(inside):
        raise ModelError(f"no samples from {start} to {stop} ns")
    return float(np.mean(value[inside]))


def settle_time(time, value, start, final, band):
    """Time from start until value stays within band * |final| of final."""
    after = time >= start
    if not np.any(after):
        raise ModelError(f"no samples after {start} ns")
    outside = np.flatnonzero(after & (np.abs(value - final) > band * abs(final)))
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= time.size:
        raise ModelError("the output is outside its band at the end of the run")
    return float(time[last + 1] - start)


def settled_figures(trace, end_ns, vdd):
    time, vout = trace["time_ns"], trace["vout"]
    start = end_ns - AVERAGE_NS
    figures = {
        "vout_v": window_mean(time, vout, start, end_ns),
        "vin_v": window_mean(time, trace["vin"], start, end_ns),
        "idd_a": window_mean(time, trace["idd"], start, end_ns),
        "iload_a": window_mean(time, trace["iload"], start, end_ns),
    }
    before = window_mean(time, vout, start - AVERAGE_NS, start)
    if abs(figures["vout_v"] - before) > DRIFT_LIMIT_V:
        raise ModelError(f"output not settled: {figures['vout_v'] - before:+.6f} V over the last 1 us")
    figures["startup_us"] = settle_time(time, vout, ENABLE_NS, figures["vout_v"], SETTLE_BAND) / 1e3
    figures["efficiency_pct"] = 100 * figures["vout_v"] * figures["iload_a"] / (vdd * figures["idd_a"])
    return figures


def burst_figures(trace, bursts, on_ns, off_ns, load_delay_ns):
    time, vout = trace["time_ns"], trace["vout"]
    starts, lows, in_regulation = [], [], 0
    for burst in range(bursts):
        enable = ENABLE_NS + burst * (on_ns + off_ns)
        load_on = enable + load_delay_ns
        window = (time >= load_on - BURST_START_WINDOW_NS) & (time < load_on)
        loaded = (time >= load_on) & (time < enable + on_ns)
        if not np.any(window) or not np.any(loaded):
            raise ModelError(f"burst {burst} has no samples")
        start_low, start_high = float(np.min(vout[window])), float(np.max(vout[window]))
        starts.extend((start_low, start_high))
        lows.append(float(np.min(vout[loaded])))
        if max(abs(start_low - NOMINAL_OUTPUT_V), abs(start_high - NOMINAL_OUTPUT_V)) \
                <= SETTLE_BAND * NOMINAL_OUTPUT_V:
            in_regulation += 1
    train = time >= ENABLE_NS
    worst_start = max(starts, key=lambda level: abs(level - NOMINAL_OUTPUT_V))
    return {
        "peak_v": float(np.max(vout)),
        "worst_start_v": worst_start,
        "loaded_low_v": min(lows),
        "bursts_in_regulation": in_regulation,
        "bursts": bursts,
        "mean_idd_a": float(np.mean(trace["idd"][train])),
    }


# RUNS
class Bench:
    def __init__(self, bench, params, folder, time_step):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.parameters = read_parameters(params)
        self.vvp = compile_bench(bench, self.folder, time_step)

    def run(self, trace_name, end_ns, arguments):
        trace = self.folder / trace_name
        trace.unlink(missing_ok=True)
        time_step = run_bench(self.vvp, self.folder, plusargs(self.parameters) + arguments
                              + [f"+trace={trace_name}"])
        return time_step, read_trace(trace, end_ns)


def run_settled(bench, load, code, name):
    arguments = [f"+load={format(load, '.17g')}", f"+code={code}", f"+enable_ns={ENABLE_NS}",
                 f"+end_ns={SETTLED_END_NS}", f"+sample_ns={SAMPLE_NS}"]
    time_step, trace = bench.run(name, SETTLED_END_NS, arguments)
    return time_step, settled_figures(trace, SETTLED_END_NS, bench.parameters.get("vdd", math.nan))


def settled(arguments):
    bench = Bench("settled", arguments.params, arguments.folder, arguments.time_step)
    time_step, figures = run_settled(bench, arguments.load, NOMINAL_CODE, "settled.txt")
    print(f"vout_v = {figures['vout_v']:.6f}")
    print(f"vin_v = {figures['vin_v']:.6f}")
    print(f"idd_a = {figures['idd_a']:.6e}")
    print(f"startup_us = {figures['startup_us']:.4f}")
    print(f"time_step_ns = {time_step:g}")


def load_sweep(arguments):
    bench = Bench("settled", arguments.params, arguments.folder, arguments.time_step)
    print(f"# parameters {arguments.params}, code {NOMINAL_CODE}")
    print("load_ua vout_v vin_v idd_ma efficiency_pct startup_us")
    for load in LOAD_STEPS_A:
        time_step, figures = run_settled(bench, load, NOMINAL_CODE, f"load_{round(load * 1e6):03d}ua.txt")
        print(f"{load * 1e6:.0f} {figures['vout_v']:.4f} {figures['vin_v']:.4f} "
              f"{figures['idd_a'] * 1e3:.4f} {figures['efficiency_pct']:.2f} {figures['startup_us']:.3f}")
    print(f"# time_step_ns = {time_step:g}")


def trim_sweep(arguments):
    bench = Bench("settled", arguments.params, arguments.folder, arguments.time_step)
    print(f"# parameters {arguments.params}")
    print("code " + " ".join(f"vout_{load * 1e6:.0f}ua_v vin_{load * 1e6:.0f}ua_v" for load in TRIM_LOADS_A))
    for code in range(32):
        columns = []
        for load in TRIM_LOADS_A:
            time_step, figures = run_settled(bench, load, code, f"trim_{code:02d}_{round(load * 1e6):03d}ua.txt")
            columns.append(f"{figures['vout_v']:.4f} {figures['vin_v']:.4f}")
        print(f"{code} " + " ".join(columns))
    print(f"# time_step_ns = {time_step:g}")


def bursts(arguments):
    bench = Bench("bursts", arguments.params, arguments.folder, arguments.time_step)
    end_ns = ENABLE_NS + arguments.count * (BURST_ON_NS + BURST_OFF_NS)
    time_step, trace = bench.run("bursts.txt", end_ns, [
        f"+load={format(arguments.load, '.17g')}", f"+code={NOMINAL_CODE}",
        f"+enable_ns={ENABLE_NS}", f"+bursts={arguments.count}", f"+on_ns={BURST_ON_NS}",
        f"+off_ns={BURST_OFF_NS}", f"+load_delay_ns={BURST_LOAD_DELAY_NS}",
        f"+sample_ns={BURST_SAMPLE_NS}"])
    figures = burst_figures(trace, arguments.count, BURST_ON_NS, BURST_OFF_NS, BURST_LOAD_DELAY_NS)
    print(f"# parameters {arguments.params}, code {NOMINAL_CODE}, load {arguments.load * 1e6:g} uA")
    print(f"# {BURST_ON_NS / 1e3:g} us on with the load from {BURST_LOAD_DELAY_NS / 1e3:g} us, "
          f"{BURST_OFF_NS / 1e3:g} us off")
    print(f"bursts = {figures['bursts']}")
    print(f"bursts_in_regulation = {figures['bursts_in_regulation']}")
    print(f"worst_start_v = {figures['worst_start_v']:.4f}")
    print(f"peak_v = {figures['peak_v']:.4f}")
    print(f"loaded_low_v = {figures['loaded_low_v']:.4f}")
    print(f"mean_idd_ma = {figures['mean_idd_a'] * 1e3:.4f}")
    print(f"time_step_ns = {time_step:g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="real-number model of the coolpump supply")
    commands = parser.add_subparsers(dest="command", required=True)

    def command(name, function, help_text):
        sub = commands.add_parser(name, help=help_text)
        sub.add_argument("--params", required=True, help="parameter file, name = value lines")
        sub.add_argument("--folder", required=True, help="folder for the compiled bench and traces")
        sub.add_argument("--time-step", type=float, default=TIME_STEP_NS, help="model time step, ns")
        sub.set_defaults(function=function)
        return sub

    command("settled", settled, "from enable to the settled output at code 16").add_argument(
        "--load", type=float, required=True, help="load current, A")
    command("load", load_sweep, "settled output and efficiency from 0 to 300 uA")
    command("trim", trim_sweep, "settled output against the trim code at 0 and 200 uA")
    burst = command("bursts", bursts, "train of bursts with the supply powered down between them")
    burst.add_argument("--load", type=float, default=200e-6, help="load current in each burst, A")
    burst.add_argument("--count", type=int, default=BURST_COUNT, help="number of bursts")

    arguments = parser.parse_args(argv)
    try:
        arguments.function(arguments)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
