import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import run  # noqa: E402
from run import ModelError  # noqa: E402

TYPICAL = ROOT / "tests" / "cases" / "model_typical.params"
VIN_LOAD = 1.11e6                   # coolpump_model's vin_load


def write_parameters(folder, changes=(), drop=()):
    parameters = run.read_parameters(TYPICAL)
    parameters.update(dict(changes))
    lines = [f"{name} = {value!r}" for name, value in parameters.items() if name not in drop]
    path = Path(folder) / "model.params"
    path.write_text("\n".join(lines) + "\n")
    return path, parameters


def settle(folder, load, changes=(), code=run.NOMINAL_CODE):
    path, parameters = write_parameters(folder, changes)
    bench = run.Bench("settled", path, folder, run.TIME_STEP_NS)
    _, figures = run.run_settled(bench, load, code, "trace.txt")
    return figures, parameters


def output_resistance(parameters):
    return (parameters["pump_stages"] / (2 * parameters["clock_frequency"] * parameters["pump_ceff"])
            + parameters["pump_rswitch"])


def output_current(parameters, vout, load):
    return load + vout / parameters["ladder_resistance"] + vout / parameters["divider_resistance"]


def pump_input_voltage(parameters, vout, load):
    stages = parameters["pump_stages"]
    return ((vout + output_resistance(parameters) * output_current(parameters, vout, load))
            / ((stages + 1) * (1 - parameters["pump_loss"])))


# PARAMETER FILE
def test_typical_file_holds_every_parameter():
    assert set(run.read_parameters(TYPICAL)) == set(run.PARAMETERS)


def test_model_reads_exactly_the_runner_names():
    source = (ROOT / "model" / "coolpump.sv").read_text()
    read = set()
    for name in run.PARAMETERS:
        if name.startswith("divider_ratio_"):
            continue
        if f'("{name}")' in source:
            read.add(name)
    assert read == {name for name in run.PARAMETERS if not name.startswith("divider_ratio_")}
    assert '$sformatf("divider_ratio_%0d", code)' in source


@pytest.mark.parametrize("line", [
    "pump_ceff = 9.257p",
    "pump_ceff 9.257e-12",
    "pump_ceff = nan",
    "pump_ceff = 1_0",
    "pump_ceff = ",
])
def test_garbled_line_fails(tmp_path, line):
    path = tmp_path / "bad.params"
    path.write_text(TYPICAL.read_text().replace("pump_ceff = 9.257e-12", line))
    with pytest.raises(ModelError, match="bad.params"):
        run.read_parameters(path)


def test_unknown_and_repeated_names_fail(tmp_path):
    path = tmp_path / "unknown.params"
    path.write_text(TYPICAL.read_text() + "pump_cap = 9e-12\n")
    with pytest.raises(ModelError, match="unknown model parameter pump_cap"):
        run.read_parameters(path)
    path.write_text(TYPICAL.read_text() + "vdd = 3.6\n")
    with pytest.raises(ModelError, match="vdd given twice"):
        run.read_parameters(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ModelError, match="no parameter file"):
        run.read_parameters(tmp_path / "none.params")


# MODEL RUNS
def test_missing_parameter_stops_the_model(tmp_path, capsys):
    path, _ = write_parameters(tmp_path, drop=("ldo_bandwidth",))
    status = run.main(["settled", "--params", str(path), "--load", "200e-6", "--folder", str(tmp_path)])
    assert status == 1
    assert "ldo_bandwidth is missing" in capsys.readouterr().err


def test_garbled_file_stops_the_runner(tmp_path, capsys):
    path = tmp_path / "garbled.params"
    path.write_text(TYPICAL.read_text().replace("outer_r = 35e3", "outer_r = 35k"))
    status = run.main(["settled", "--params", str(path), "--load", "200e-6", "--folder", str(tmp_path)])
    assert status == 1
    assert "outer_r = 35k" in capsys.readouterr().err


def test_impossible_parameter_stops_the_model(tmp_path, capsys):
    path, _ = write_parameters(tmp_path, {"pump_rswitch": -6000.0})
    status = run.main(["settled", "--params", str(path), "--load", "0", "--folder", str(tmp_path)])
    assert status == 1
    assert "output resistance" in capsys.readouterr().err


def test_settled_prints_its_figures(tmp_path, capsys):
    status = run.main(["settled", "--params", str(TYPICAL), "--load", "200e-6", "--folder", str(tmp_path)])
    assert status == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["vout_v", "vin_v", "idd_a", "startup_us", "time_step_ns"]
    assert float(lines[-1].split(" = ")[1]) == run.TIME_STEP_NS


def test_ideal_pump_settles_on_the_divider_ratio(tmp_path):
    # code 16 alone gets an odd ratio, so a wrong code or bit order shows
    ideal = {"pump_rswitch": 0.0, "pump_loss": 0.0, "divider_ratio_16": 0.125}
    figures, parameters = settle(tmp_path, 200e-6, ideal)
    assert figures["vout_v"] == pytest.approx(1.2 / 0.125, abs=3e-3)
    assert figures["vin_v"] == pytest.approx(pump_input_voltage(parameters, 9.6, 200e-6), abs=1e-3)


@pytest.mark.parametrize("offset", [-4e-3, 4e-3])
def test_amplifier_offset_moves_the_output_by_its_sign(tmp_path, offset):
    ideal = {"pump_rswitch": 0.0, "pump_loss": 0.0, "divider_ratio_16": 0.125, "outer_offset": offset}
    figures, _ = settle(tmp_path, 200e-6, ideal)
    assert figures["vout_v"] == pytest.approx((1.2 + offset) / 0.125, abs=3e-3)


def test_pump_input_follows_the_pump_equation(tmp_path):
    changes = {"pump_rswitch": 800.0, "pump_loss": 0.05}
    figures, parameters = settle(tmp_path, 200e-6, changes)
    assert figures["vout_v"] == pytest.approx(10.0, abs=3e-3)
    assert figures["vin_v"] == pytest.approx(pump_input_voltage(parameters, 10.0, 200e-6), abs=1e-3)


def test_doubled_stage_capacitance_lowers_the_pump_input(tmp_path):
    single, parameters = settle(tmp_path, 200e-6)
    doubled, _ = settle(tmp_path, 200e-6, {"pump_ceff": 2 * parameters["pump_ceff"]})
    stages = parameters["pump_stages"]
    ideal = stages / (2 * parameters["clock_frequency"] * parameters["pump_ceff"])
    expected = (ideal / 2) * output_current(parameters, 10.0, 200e-6) / ((stages + 1) * (1 - parameters["pump_loss"]))
    assert single["vin_v"] - doubled["vin_v"] == pytest.approx(expected, abs=1e-3)


def test_supply_current_sums_the_pump_input_and_quiescent_currents(tmp_path):
    changes = {"quiescent_vdd": 150e-6, "quiescent_vdd18": 20e-6, "pump_stray": 6e-12}
    figures, parameters = settle(tmp_path, 100e-6, changes)
    stages, vin = parameters["pump_stages"], figures["vin_v"]
    expected = ((stages + 1) * output_current(parameters, 10.0, 100e-6)
                + parameters["clock_frequency"] * parameters["pump_stray"] * vin + vin / VIN_LOAD
                + 150e-6 + 20e-6)
    assert figures["idd_a"] == pytest.approx(expected, rel=2e-3)
    assert figures["efficiency_pct"] == pytest.approx(100 * 10.0 * 100e-6 / (parameters["vdd"] * expected), rel=2e-3)


def test_start_up_follows_the_soft_start_ramp(tmp_path):
    slow, parameters = settle(tmp_path, 200e-6)
    fast, _ = settle(tmp_path, 200e-6, {"soft_start_step": 2 * parameters["soft_start_step"]})
    ramp_us = (math.log(parameters["vdd"] / (parameters["vdd"] - parameters["vref"]))
               / (parameters["soft_start_step"] * parameters["clock_frequency"]) * 1e6)
    assert slow["startup_us"] == pytest.approx(ramp_us, rel=0.1)
    assert fast["startup_us"] == pytest.approx(ramp_us / 2, rel=0.15)


def test_higher_code_raises_the_output(tmp_path):
    low, parameters = settle(tmp_path, 0.0, code=12)
    high, _ = settle(tmp_path, 0.0, code=20)
    assert low["vout_v"] == pytest.approx(1.2 / parameters["divider_ratio_12"], abs=3e-3)
    assert high["vout_v"] == pytest.approx(1.2 / parameters["divider_ratio_20"], abs=3e-3)


# TRIM MODE
def trim_mode(folder, changes=()):
    path, parameters = write_parameters(folder, changes)
    vvp = Path(folder) / "test_mode.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "coolpump_test_mode_tb", "-o", str(vvp),
                    str(ROOT / "model" / "coolpump.sv"), str(ROOT / "tests" / "cases" / "model_test_mode_tb.sv")],
                   check=True)
    result = subprocess.run(["vvp", "-n", str(vvp), *run.plusargs(parameters)],
                            capture_output=True, text=True, check=True)
    return dict(line.split(" = ") for line in result.stdout.splitlines())


def test_trim_mode_holds_the_loop_and_decides_on_the_forced_output(tmp_path):
    figures = trim_mode(tmp_path)
    assert figures["decision_regulating"] == "0"
    assert figures["decision_high"] == "1"
    assert figures["decision_low"] == "0"
    assert figures["vin_test"] == figures["vin_regulating"]
    assert figures["vref_ldo_test"] == figures["vref_ldo_regulating"]
    assert float(figures["vref_ldo_preset"]) == 0
    assert float(figures["vout_after"]) == pytest.approx(10.0, abs=3e-3)


@pytest.mark.parametrize("offset, high, low", [(0.01, "0", "0"), (-0.01, "1", "1")])
def test_comparator_offset_moves_the_decision(tmp_path, offset, high, low):
    # 10.05 V and 9.95 V put VFB 6 mV either side of VREF
    figures = trim_mode(tmp_path, {"comparator_offset": offset})
    assert (figures["decision_high"], figures["decision_low"]) == (high, low)


# MEASUREMENTS
def test_settle_time_of_an_exponential():
    time = np.arange(0, 10000, 5.0)
    value = 10 * (1 - np.exp(-np.maximum(time - 200, 0) / 1000))
    # within 2 % after ln(50) time constants
    assert run.settle_time(time, value, 200, 10, 0.02) == pytest.approx(1000 * math.log(50), abs=5)


def test_settle_time_counts_the_last_excursion():
    time = np.arange(0, 10000, 5.0)
    value = np.full(time.size, 10.0)
    value[(time > 3000) & (time < 3500)] = 9.0
    assert run.settle_time(time, value, 200, 10, 0.02) == pytest.approx(3300, abs=5)
    value[-1] = 11.0
    with pytest.raises(ModelError, match="outside its band"):
        run.settle_time(time, value, 200, 10, 0.02)


def synthetic_trace(time, vout, idd, iload):
    size = time.size
    return {"time_ns": time, "vout": vout, "vin": np.full(size, 2.3), "vref_ldo": np.full(size, 1.17),
            "idd": idd, "iload": iload}


def test_settled_figures_of_a_known_trace():
    time = np.arange(0, run.SETTLED_END_NS, 5.0)
    vout = np.where(time < 1200, 0.0, 10.0)
    trace = synthetic_trace(time, vout, np.full(time.size, 2e-3), np.full(time.size, 2e-4))
    figures = run.settled_figures(trace, run.SETTLED_END_NS, 3.3)
    assert figures["vout_v"] == pytest.approx(10.0)
    assert figures["startup_us"] == pytest.approx(1.0, abs=0.01)
    assert figures["efficiency_pct"] == pytest.approx(100 * 10 * 2e-4 / (3.3 * 2e-3))


def test_settled_figures_refuse_a_drifting_output():
    time = np.arange(0, run.SETTLED_END_NS, 5.0)
    vout = 10.0 + 2e-3 * time / 1000
    trace = synthetic_trace(time, vout, np.full(time.size, 2e-3), np.full(time.size, 2e-4))
    with pytest.raises(ModelError, match="not settled"):
        run.settled_figures(trace, run.SETTLED_END_NS, 3.3)


def burst_trace(levels):
    on, off, delay = 20000.0, 20000.0, 6000.0
    end = run.ENABLE_NS + len(levels) * (on + off)
    time = np.arange(0, end, 10.0)
    vout = np.zeros(time.size)
    for burst, (start_level, peak, low) in enumerate(levels):
        enable = run.ENABLE_NS + burst * (on + off)
        vout[(time >= enable + 2000) & (time < enable + on)] = start_level
        vout[(time >= enable + 3000) & (time < enable + 3010)] = peak
        vout[(time >= enable + delay) & (time < enable + delay + 10)] = low
    trace = synthetic_trace(time, vout, np.full(time.size, 1e-3), np.zeros(time.size))
    return trace, on, off, delay


@pytest.mark.parametrize("order", [1, -1])
def test_bursts_pick_the_worst_in_either_order(order):
    levels = [(10.0, 10.1, 9.7), (9.75, 10.6, 9.6), (10.1, 10.05, 9.8)][::order]
    trace, on, off, delay = burst_trace(levels)
    figures = run.burst_figures(trace, len(levels), on, off, delay)
    assert figures["peak_v"] == pytest.approx(10.6)
    assert figures["worst_start_v"] == pytest.approx(9.75)
    assert figures["loaded_low_v"] == pytest.approx(9.6)
    assert figures["bursts_in_regulation"] == 2


def test_a_high_start_is_out_of_regulation():
    trace, on, off, delay = burst_trace([(10.0, 10.0, 9.7), (10.25, 10.3, 9.9)])
    figures = run.burst_figures(trace, 2, on, off, delay)
    assert figures["worst_start_v"] == pytest.approx(10.25)
    assert figures["bursts_in_regulation"] == 1


def test_trace_with_a_gap_or_nan_fails(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text("0.25 0 0 0 0 0\n5.25 nan 0 0 0 0\n")
    with pytest.raises(ModelError, match="not finite"):
        run.read_trace(path, 5)
    path.write_text("0.25 0 0 0 0 0\n5.25 0 0 0\n")
    with pytest.raises(ModelError):
        run.read_trace(path, 5)
    path.write_text("0.25 0 0 0 0 0\n5.25 0 0 0 0 0\n")
    with pytest.raises(ModelError, match="ends at"):
        run.read_trace(path, 100)
    with pytest.raises(ModelError, match="no trace"):
        run.read_trace(tmp_path / "none.txt", 5)
