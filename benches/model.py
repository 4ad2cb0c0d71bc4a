import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
import settling  # noqa: E402
import spice_run  # noqa: E402
import trimmed  # noqa: E402
from measure import CLOCK_PERIOD, MeasureError  # noqa: E402
from trimmed import CODES, NOMINAL_CODE, REFERENCE, divider_ratios, soft_minimum  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
RUNNER = ROOT / "model" / "run.py"

STAGES = 4
FREQUENCY = 1 / CLOCK_PERIOD
CEFF = 9.257e-12  # effective stage capacitance of the design
TARGET = 10.0
LOAD = 200e-6
PUMP_LEVELS = {"light": 10.8, "full": 10.0}  # held output of the two pump runs, V
DROPOUT_BAND = 0.01  # VIN this far below its regulated level marks the dropout
LDO_FEEDBACK = 1.11e6  # the model's own load on VIN, ohm

# soft-start windows, one clock period each, SOFT_START_PERIODS apart
SOFT_START_FIRST = 0.1e-6
SOFT_START_PERIODS = 20

# supply-current windows of the quiescent run: regulating before EN falls at
# 0.5 us, powered down at the end
REGULATING_WINDOW = (0.25e-6, 0.5e-6)
POWER_DOWN_WINDOW = (1.0e-6, 1.2e-6)

MODEL_FIGURES = ("vout_v", "vin_v", "idd_a", "startup_us", "time_step_ns")
MODEL_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


# FITTING

def log_search(cost, grid, what):
    """Argument of the least cost on a logarithmic grid, refined by golden
    section between the grid points beside the best one. A best point at an
    end of the grid fails."""
    costs = [cost(value) for value in grid]
    best = int(np.argmin(costs))
    if best in (0, len(grid) - 1):
        raise MeasureError(f"{what} lies at the end of its search range")
    low, high = math.log(grid[best - 1]), math.log(grid[best + 1])
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        first, second = high - ratio * (high - low), low + ratio * (high - low)
        if cost(math.exp(first)) < cost(math.exp(second)):
            high = second
        else:
            low = first
    return math.exp((low + high) / 2)


# PUMP

def pump_fit(light, full):
    """Thevenin source and input current of the pump from two runs, each
    giving its VIN, output level, output current and supply current averaged
    over whole clock periods: VOUT = (STAGES + 1) VIN (1 - loss) - Rout IOUT
    through both points, and the supply beyond (STAGES + 1) IOUT as switched
    capacitance charged from VIN at the full load."""
    if full["output"] <= light["output"]:
        raise MeasureError("the full-load pump run carries no more current than the light one")
    matrix = np.array([[(STAGES + 1) * run["vin"], -run["output"]] for run in (light, full)])
    (gain, resistance) = np.linalg.solve(matrix, [light["level"], full["level"]])
    if not 1e3 < resistance < 20e3:
        raise MeasureError(f"pump output resistance {resistance:.0f} ohm is out of reason")
    stray = (full["supply"] - (STAGES + 1) * full["output"]) / (FREQUENCY * full["vin"])
    if stray <= 0:
        raise MeasureError("the pump draws less than it transfers")
    return {
        "resistance": float(resistance),
        "rswitch": float(resistance) - STAGES / (2 * FREQUENCY * CEFF),
        "loss": 1 - float(gain),
        "stray": stray,
    }


def pump_run(data):
    """Averages of a pump run over its last ten clock periods: VIN, the held
    output, its current and the supply current, and the supply current's
    drift over them as a share."""
    time = data["time"]
    supply, change = settling.level_and_drift(time, data["i(vsupply)"], time[-1])
    if supply <= 0:
        raise MeasureError("the pump draws no supply current")
    start = time[-1] - settling.WINDOW_PERIODS * CLOCK_PERIOD
    mean = lambda values: measure.interval_mean(time, values, start, time[-1])
    return {
        "level": mean(data["v(vout)"]),
        "output": mean(data["i(vmeter)"]),
        "supply": supply,
        "supply_drift": change / supply,
        "vin": mean(data["v(vin)"]),
    }


# LDO

def selector_inverse(reference, softness):
    """VREF_LDO that gives the LDO the reference below VREF."""
    if not reference < REFERENCE:
        raise MeasureError(f"LDO reference {reference:.4g} V is not below VREF")
    return reference + softness * math.log(1 / (1 - math.exp(-(REFERENCE - reference) / softness)))


def ldo_fit(levels, outputs):
    """Gain, softness and offset of VIN = gain * soft_minimum(VREF_LDO, VREF) +
    offset, by least squares over the points of a reference sweep. The
    softness is searched; gain and offset are linear for each softness."""
    levels, outputs = np.asarray(levels, dtype=float), np.asarray(outputs, dtype=float)
    if levels.shape != outputs.shape or len(levels) < 4:
        raise MeasureError("the LDO sweep needs at least four points")
    if not (levels.min() < REFERENCE - 0.15 and levels.max() > REFERENCE + 0.15):
        raise MeasureError("the LDO sweep does not reach both sides of VREF")

    def solve(softness):
        reference = soft_minimum(levels, softness)
        matrix = np.column_stack([reference, np.ones_like(reference)])
        (gain, offset), *_ = np.linalg.lstsq(matrix, outputs, rcond=None)
        error = outputs - matrix @ np.array([gain, offset])
        return float(np.sum(error ** 2)), gain, offset

    softness = log_search(lambda value: solve(value)[0], np.geomspace(1e-3, 0.3, 121), "the LDO's softness")
    cost, gain, offset = solve(softness)
    return {"gain": float(gain), "softness": softness, "offset": float(offset),
            "residual": math.sqrt(cost / len(levels))}


def dropout(supplies, outputs, band=DROPOUT_BAND):
    """VDD - VIN where VIN, with VDD falling from its highest point, first
    falls band below its level there, interpolated between points."""
    supplies, outputs = np.asarray(supplies, dtype=float), np.asarray(outputs, dtype=float)
    if supplies.shape != outputs.shape or len(supplies) < 2:
        raise MeasureError("the dropout sweep needs at least two points")
    order = np.argsort(-supplies)
    supplies, outputs = supplies[order], outputs[order]
    edge = (1 - band) * outputs[0]
    below = np.flatnonzero(outputs < edge)
    if below.size == 0:
        raise MeasureError("VIN never leaves regulation in the dropout sweep")
    index = below[0]
    if index == 0:
        raise MeasureError("VIN is out of regulation at the highest supply")
    fraction = (outputs[index - 1] - edge) / (outputs[index - 1] - outputs[index])
    supply = supplies[index - 1] + fraction * (supplies[index] - supplies[index - 1])
    return float(supply - edge)


# OUTER AMPLIFIER

def type_two_network(frequency, real, imaginary):
    """Series R and C of the type II network from the admittance at the held
    output, Y = G + jwCp + jwC / (1 + jwRC): G and Cp are what the amplifier
    and its clamp put beside the network. The time constant RC is searched;
    G, Cp and C are linear for each. Each frequency is weighted by 1/|Y|."""
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(real, dtype=float) + 1j * np.asarray(imaginary, dtype=float)
    if frequency.shape != admittance.shape or len(frequency) < 6:
        raise MeasureError("the admittance sweep needs at least six points")
    omega = 2 * math.pi * frequency
    weight = 1 / np.abs(admittance)

    def solve(tau):
        branch = 1j * omega / (1 + 1j * omega * tau)
        basis = np.column_stack([np.ones_like(omega), 1j * omega, branch]) * weight[:, None]
        matrix = np.vstack([basis.real, basis.imag])
        target = np.concatenate([admittance.real * weight, admittance.imag * weight])
        solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
        return float(np.sum((matrix @ solution - target) ** 2)), solution

    grid = np.geomspace(0.1 / omega.max(), 10 / omega.min(), 161)
    tau = log_search(lambda value: solve(value)[0], grid, "the network's time constant")
    _, (conductance, parallel, capacitance) = solve(tau)
    if capacitance <= 0:
        raise MeasureError("the network's capacitance came out negative")
    return {"r": tau / capacitance, "c": float(capacitance), "g": float(conductance), "cp": float(parallel)}


# SOFT START

def soft_start_step(time, ramp, vdd, first=SOFT_START_FIRST, periods=SOFT_START_PERIODS):
    """Share of VDD - SS that each clock period adds to SS, from SS averaged
    over one period at first and again periods later."""
    early = measure.interval_mean(time, ramp, first, first + CLOCK_PERIOD)
    later_start = first + periods * CLOCK_PERIOD
    late = measure.interval_mean(time, ramp, later_start, later_start + CLOCK_PERIOD)
    if not 0 <= early < late < vdd:
        raise MeasureError(f"the soft start does not rise towards VDD ({early:.4g} V, then {late:.4g} V)")
    return 1 - ((vdd - late) / (vdd - early)) ** (1 / periods)


# FILES

def read_points(path):
    """Lines 'name value ...' that a deck wrote, as lists of numbers by name."""
    points = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    for line in lines:
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words[1:]]
        except ValueError as error:
            raise MeasureError(f"{path}: unparsed line {line!r}") from error
        if not values or not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}: unparsed line {line!r}")
        points.setdefault(words[0], []).append(values)
    if not points:
        raise MeasureError(f"{path} holds no points")
    return points


def single(points, name):
    rows = points.get(name, [])
    if len(rows) != 1 or len(rows[0]) != 1:
        raise MeasureError(f"expected one value of {name}, found {rows}")
    return rows[0][0]


def columns(points, name, count):
    rows = points.get(name, [])
    if len(rows) != count or any(len(row) != 2 for row in rows):
        raise MeasureError(f"expected {count} points of {name}, found {len(rows)}")
    table = np.array(rows)
    return table[:, 0], table[:, 1]


def parameter_text(parameters, corner):
    lines = [f"# Model parameters from the block runs of benches/model.py at {corner}; generated."]
    lines += [f"{name} = {value:.9g}" for name, value in parameters.items()]
    return "\n".join(lines) + "\n"


def model_figures(output):
    """The runner's 'name = number' lines; every one of MODEL_FIGURES must be
    there, and any other line fails."""
    found = {}
    for line in output.splitlines():
        match = MODEL_LINE.match(line.strip())
        if not match:
            raise MeasureError(f"unparsed line from the model: {line!r}")
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise MeasureError(f"unparsed line from the model: {line!r}") from error
        if not math.isfinite(value):
            raise MeasureError(f"the model printed {line!r}")
        found[match.group(1)] = value
    missing = [name for name in MODEL_FIGURES if name not in found]
    if missing:
        raise MeasureError(f"the model printed no {', '.join(missing)}")
    return found


def agreement(model, transistors):
    """Model less transistors: output and VIN in mV, supply current in % of
    the transistors'."""
    if transistors["idd"] <= 0:
        raise MeasureError("the transistors draw no supply current")
    return {
        "vout_mv": 1e3 * (model["vout_v"] - transistors["vout"]),
        "vin_mv": 1e3 * (model["vin_v"] - transistors["vin"]),
        "supply_pct": 100 * (model["idd_a"] - transistors["idd"]) / transistors["idd"],
    }


# RUNS

class Runs:
    def __init__(self, env, folder):
        self.env = env
        self.folder = folder
        self.cpu = 0.0

    def run(self, deck_name, name, values=None, outputs=None, **params):
        """Run a deck of benches/ with new values for some of its .param lines,
        or with .param lines of its own; return the log."""
        deck = spice_run.deck_from(
            BENCHES / deck_name, self.env["SIGNOFF_HEADER"], self.env["SIGNOFF_NETLIST"], **params)
        deck = spice_run.filled(deck, values or {})
        log = spice_run.run_keeping(deck, name, self.folder, outputs or {})
        self.cpu += spice_run.cpu_seconds(log)
        return log


def block_parameters(runs, folder, vdd):
    """Every model parameter from the block runs, and the figures of those
    runs that the bench prints."""
    # OUTPUT NODE
    runs.run("model_output.sp", "output", outputs={"output_points.txt": "output_points.txt"})
    points = read_points(folder / "output_points.txt")
    ladder, divider, capacitance = (single(points, name) for name in ("ladder", "divider", "capacitance"))

    # PUMP INTO TWO OUTPUT LEVELS
    pump = {}
    for label, level in PUMP_LEVELS.items():
        runs.run("model_pump.sp", f"pump_{label}", {"vout_level": level}, {"pump.txt": f"pump_{label}.txt"})
        data = measure.read_wrdata(folder / f"pump_{label}.txt", ["i(vsupply)", "i(vmeter)", "v(vout)", "v(vin)"])
        pump[label] = pump_run(data)
    fit = pump_fit(pump["light"], pump["full"])
    vin = pump["full"]["vin"]

    # the pump's output and input currents at 200 uA into 10 V
    pump_output = LOAD + TARGET / ladder + TARGET / divider
    pump_input = (STAGES + 1) * pump_output + FREQUENCY * fit["stray"] * vin

    # LDO AT DC
    runs.run("model_ldo.sp", "ldo", {"pump_input": pump_input}, {"ldo_points.txt": "ldo_points.txt"})
    points = read_points(folder / "ldo_points.txt")
    ldo = ldo_fit(*columns(points, "transfer", 17))
    ldo_dropout = dropout(*columns(points, "dropout", 16))
    limit = single(points, "limit")
    vref_ldo = selector_inverse((vin - ldo["offset"]) / ldo["gain"], ldo["softness"])

    # LDO BANDWIDTH WITH THE PUMP AT 200 UA
    values = {
        "g_switched": FREQUENCY * fit["stray"],
        "r_series": fit["resistance"] / (STAGES + 1) ** 2,
        "c_series": (STAGES + 1) ** 2 * capacitance,
        "i_transfer": (STAGES + 1) * pump_output,
        "vref_ldo_level": vref_ldo,
    }
    runs.run("ldo_bandwidth.sp", "ldo_bandwidth", values, {"ldo_bandwidth.txt": "ldo_bandwidth.txt"})
    bandwidth = 1e6 * single(read_points(folder / "ldo_bandwidth.txt"), "bandwidth_mhz")

    # OUTER AMPLIFIER AND CLAMP
    runs.run("model_outer.sp", "outer", {"vref_ldo_level": vref_ldo},
             {"outer_points.txt": "outer_points.txt", "outer_admittance.txt": "outer_admittance.txt"})
    points = read_points(folder / "outer_points.txt")
    transconductance = single(points, "gm")
    if transconductance <= 0:
        raise MeasureError("the outer amplifier's transconductance has the wrong sign")
    outer_offset = single(points, "output_current") / transconductance
    clamp = single(points, "clamp")
    data = measure.read_wrdata(folder / "outer_admittance.txt", ["admittance_real", "admittance_imag"])
    network = type_two_network(data["time"], data["admittance_real"], data["admittance_imag"])

    # SOFT START
    runs.run("model_soft_start.sp", "soft_start", outputs={"soft_start.txt": "soft_start.txt"})
    data = measure.read_wrdata(folder / "soft_start.txt", ["v(ss)"])
    step = soft_start_step(data["time"], data["v(ss)"], vdd)

    # SUPPLY CURRENTS OF THE BLOCKS
    values = {"pump_input": pump_input, "vout_gain": TARGET / vin, "vref_ldo_start": vref_ldo}
    runs.run("model_quiescent.sp", "quiescent", values, {"quiescent.txt": "quiescent.txt"})
    data = measure.read_wrdata(folder / "quiescent.txt", ["i(vdd)", "i(vdd18)"])
    mean = lambda name, window: -measure.interval_mean(data["time"], data[name], *window)
    # the model draws the LDO's feedback string from VIN itself
    quiescent_vdd = mean("i(vdd)", REGULATING_WINDOW) - pump_input - vin / LDO_FEEDBACK
    quiescent_vdd18 = mean("i(vdd18)", REGULATING_WINDOW)
    power_down = mean("i(vdd)", POWER_DOWN_WINDOW) + mean("i(vdd18)", POWER_DOWN_WINDOW)

    # DIVIDER RATIOS AND COMPARATOR OFFSET, IN THE TRIM STATE
    found, trim_cpu = trimmed.trim(runs.env, runs.folder, runs.env["SIGNOFF_HEADER"])
    runs.cpu += trim_cpu
    ratios = divider_ratios(found)
    if "reference" not in found:
        raise MeasureError("the trim bench printed no reference")

    # VFB as the tap ratio times the balance: the deck prints six digits,
    # which leave VFB itself in steps of 0.1 mV
    comparator_offset = found["selected"] * found["balance"] - found["reference"]

    parameters = {
        "vdd": vdd,
        "vref": REFERENCE,
        "clock_frequency": FREQUENCY,
        "pump_stages": STAGES,
        "pump_ceff": CEFF,
        "pump_rswitch": fit["rswitch"],
        "pump_loss": fit["loss"],
        "pump_stray": fit["stray"],
        "ldo_gain": ldo["gain"],
        "ldo_softness": ldo["softness"],
        "ldo_offset": ldo["offset"],
        "ldo_bandwidth": bandwidth,
        "ldo_dropout": ldo_dropout,
        "ldo_current_limit": limit,
        "outer_gm": transconductance,
        "outer_offset": outer_offset,
        "outer_r": network["r"],
        "outer_c": network["c"],
        "vref_ldo_clamp": clamp,
        "soft_start_step": step,
        "output_capacitance": capacitance,
        "ladder_resistance": ladder,
        "divider_resistance": divider,
        **{f"divider_ratio_{code}": float(ratio) for code, ratio in zip(CODES, ratios)},
        "quiescent_vdd": quiescent_vdd,
        "quiescent_vdd18": quiescent_vdd18,
        "power_down_current": power_down,
        "comparator_offset": comparator_offset,
    }
    figures = {
        "pump_supply_drift_light_pct": 100 * pump["light"]["supply_drift"],
        "pump_supply_drift_full_pct": 100 * pump["full"]["supply_drift"],
        "pump_output_light_ua": 1e6 * pump["light"]["output"],
        "pump_output_full_ua": 1e6 * pump["full"]["output"],
        "outer_offset_mv": 1e3 * outer_offset,
        "param_pump_rout_kohm": fit["resistance"] / 1e3,
        "param_pump_rswitch_ohm": fit["rswitch"],
        "param_pump_loss_pct": 100 * fit["loss"],
        "param_pump_stray_pf": 1e12 * fit["stray"],
        "param_ldo_gain": ldo["gain"],
        "param_ldo_softness_mv": 1e3 * ldo["softness"],
        "param_ldo_offset_mv": 1e3 * ldo["offset"],
        "param_ldo_fit_residual_mv": 1e3 * ldo["residual"],
        "param_ldo_bandwidth_mhz": bandwidth / 1e6,
        "param_ldo_dropout_mv": 1e3 * ldo_dropout,
        "param_ldo_current_limit_ma": 1e3 * limit,
        "param_outer_gm_us": 1e6 * transconductance,
        "param_outer_r_kohm": network["r"] / 1e3,
        "param_outer_c_pf": 1e12 * network["c"],
        "param_vref_ldo_clamp_v": clamp,
        "param_soft_start_step_ppm": 1e6 * step,
        "param_output_capacitance_pf": 1e12 * capacitance,
        "param_ladder_resistance_mohm": ladder / 1e6,
        "param_divider_resistance_mohm": divider / 1e6,
        "param_divider_ratio_16": ratios[NOMINAL_CODE],
        "param_quiescent_vdd_ua": 1e6 * quiescent_vdd,
        "param_quiescent_vdd18_ua": 1e6 * quiescent_vdd18,
        "param_power_down_current_na": 1e9 * power_down,
        "param_comparator_offset_mv": 1e3 * comparator_offset,
    }
    return parameters, figures


def transistor_run(runs, folder):
    """The supply at 200 uA from its regulating state: output, VIN and
    supply current over the last ten clock periods, and the output's drift."""
    runs.run("model_supply.sp", "supply", outputs={"supply.txt": "supply.txt"})
    data = measure.read_wrdata(folder / "supply.txt", ["v(vout)", "v(xdut.vin)", "i(vdd)", "i(vdd18)"])
    time = data["time"]
    level, drift = settling.level_and_drift(time, data["v(vout)"], time[-1])
    start = time[-1] - settling.WINDOW_PERIODS * CLOCK_PERIOD
    return {
        "vout": level,
        "drift": drift,
        "vin": measure.interval_mean(time, data["v(xdut.vin)"], start, time[-1]),
        "idd": -measure.interval_mean(time, data["i(vdd)"] + data["i(vdd18)"], start, time[-1]),
    }


def model_run(params, folder):
    """The model settled at 200 uA; its figures and the CPU time of the run."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    command = [sys.executable, str(RUNNER), "settled", "--params", str(params), "--load", f"{LOAD:g}",
               "--folder", str(folder)]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired as error:
        raise MeasureError("the model run took more than 600 s") from error
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if result.returncode != 0:
        raise MeasureError(f"the model run failed ({result.returncode}): {result.stderr.strip()}")
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return model_figures(result.stdout), cpu


def main():
    env = spice_run.environment()
    folder = Path(env["SIGNOFF_DIR"])
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise MeasureError("not run by signoff: SIGNOFF_VDD unset") from error
    runs = Runs(env, folder)

    parameters, figures = block_parameters(runs, folder, vdd)
    params = folder / "model.params"
    params.write_text(parameter_text(parameters, os.environ.get("SIGNOFF_CORNER", "")))
    transistors = transistor_run(runs, folder)
    model, model_cpu = model_run(params, folder / "model_run")
    difference = agreement(model, transistors)

    # AGREEMENT
    print(f"vout_error_mv = {abs(difference['vout_mv']):.4g}")
    print(f"vin_error_mv = {abs(difference['vin_mv']):.4g}")
    print(f"supply_error_pct = {abs(difference['supply_pct']):.4g}")
    print(f"vout_difference_mv = {difference['vout_mv']:.4g}")
    print(f"vin_difference_mv = {difference['vin_mv']:.4g}")
    print(f"supply_difference_pct = {difference['supply_pct']:.4g}")

    # MODEL AND TRANSISTORS
    print(f"startup_us = {model['startup_us']:.4g}")
    print(f"model_vout_v = {model['vout_v']:.6g}")
    print(f"model_vin_v = {model['vin_v']:.6g}")
    print(f"model_idd_ma = {1e3 * model['idd_a']:.5g}")
    print(f"model_time_step_ns = {model['time_step_ns']:.4g}")
    print(f"transistors_vout_v = {transistors['vout']:.6g}")
    print(f"transistors_vin_v = {transistors['vin']:.6g}")
    print(f"transistors_idd_ma = {1e3 * transistors['idd']:.5g}")
    settling.show_drift("supply_drift_mv", transistors["drift"])

    # BLOCK RUNS
    # outer_offset_mv is the outer amplifier's input offset in regulation,
    # mostly the clamp's pull-down on VREF_LDO
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"model_cpu_s = {model_cpu:.3g}")
    print(f"cpu_s = {runs.cpu:.4g}")


if __name__ == "__main__":
    spice_run.guarded(main)
