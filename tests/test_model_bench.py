import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import model  # noqa: E402
import run  # noqa: E402
from measure import CLOCK_PERIOD, MeasureError  # noqa: E402

FREQUENCY = 1 / CLOCK_PERIOD


# FITTING

def test_log_search_finds_the_least_cost_between_grid_points():
    found = model.log_search(lambda value: math.log(value / 3.7e-7) ** 2, np.geomspace(1e-9, 1e-4, 11), "tau")
    assert found == pytest.approx(3.7e-7, rel=1e-6)


def test_log_search_fails_when_the_least_cost_lies_at_an_end():
    with pytest.raises(MeasureError):
        model.log_search(lambda value: value, np.geomspace(1e-9, 1e-4, 11), "tau")


# PUMP

def pump_point(vin, output, loss=0.04, resistance=5000.0, stray=7e-12):
    return {
        "vin": vin,
        "output": output,
        "level": 5 * vin * (1 - loss) - resistance * output,
        "supply": 5 * output + FREQUENCY * stray * vin,
    }


def test_pump_fit_recovers_the_thevenin_source_and_the_stray():
    fit = model.pump_fit(pump_point(2.301, 50e-6), pump_point(2.299, 207e-6))
    assert fit["resistance"] == pytest.approx(5000.0, rel=1e-9)
    assert fit["loss"] == pytest.approx(0.04, rel=1e-9)
    assert fit["stray"] == pytest.approx(7e-12, rel=1e-9)
    assert fit["rswitch"] == pytest.approx(5000.0 - 4 / (2 * FREQUENCY * 9.257e-12), rel=1e-9)


def test_pump_fit_needs_the_full_run_to_carry_more_current():
    with pytest.raises(MeasureError):
        model.pump_fit(pump_point(2.3, 207e-6), pump_point(2.3, 50e-6))


def test_pump_fit_refuses_a_pump_that_draws_less_than_it_transfers():
    with pytest.raises(MeasureError):
        model.pump_fit(pump_point(2.3, 50e-6, stray=-1e-12), pump_point(2.3, 207e-6, stray=-1e-12))


def pump_waveforms(supply_slope=0.0):
    time = np.linspace(0, 0.7e-6, 7001)
    ripple = np.sin(2 * np.pi * time / CLOCK_PERIOD)
    return {
        "time": time,
        "i(vsupply)": 1.7e-3 + supply_slope * time + 0.5e-3 * ripple,
        "i(vmeter)": 207e-6 + 100e-6 * ripple,
        "v(vout)": np.full_like(time, 10.0),
        "v(vin)": 2.3 + 0.01 * ripple,
    }


def test_pump_run_averages_whole_periods_and_gives_the_drift_as_a_share():
    steady = model.pump_run(pump_waveforms())
    assert steady["supply"] == pytest.approx(1.7e-3, rel=1e-6)
    assert steady["output"] == pytest.approx(207e-6, rel=1e-6)
    assert steady["vin"] == pytest.approx(2.3, rel=1e-6)
    assert steady["supply_drift"] == pytest.approx(0, abs=1e-6)
    rising = model.pump_run(pump_waveforms(supply_slope=1.0))
    # 1 A/s moves the mean by 0.25 uA over ten periods
    assert rising["supply_drift"] == pytest.approx(0.25e-6 / rising["supply"], rel=1e-3)


def test_pump_run_fails_without_supply_current():
    data = pump_waveforms()
    data["i(vsupply)"] = -data["i(vsupply)"]
    with pytest.raises(MeasureError):
        model.pump_run(data)


# LDO

def test_soft_minimum_is_the_lower_input_less_s_ln2_where_they_meet():
    assert model.soft_minimum(1.2, 0.05) == pytest.approx(1.2 - 0.05 * math.log(2))
    assert model.soft_minimum(0.8, 0.05) == pytest.approx(0.8, abs=1e-4)
    assert model.soft_minimum(1.6, 0.05, 1.2) == pytest.approx(model.soft_minimum(1.2, 0.05, 1.6))


def test_selector_inverse_undoes_the_soft_minimum():
    level = model.selector_inverse(1.15, 0.052)
    assert level > 1.15
    assert model.soft_minimum(level, 0.052) == pytest.approx(1.15, abs=1e-12)
    with pytest.raises(MeasureError):
        model.selector_inverse(1.2, 0.052)


LDO_LEVELS = [0.9, 0.95, 1.0, 1.05, 1.075, 1.1, 1.125, 1.15, 1.175, 1.2, 1.225, 1.25, 1.275, 1.3, 1.35, 1.4, 1.5]


def test_ldo_fit_recovers_gain_softness_and_offset():
    outputs = 1.98 * model.soft_minimum(LDO_LEVELS, 0.047) + 0.004
    fit = model.ldo_fit(LDO_LEVELS, outputs)
    assert fit["gain"] == pytest.approx(1.98, rel=1e-5)
    assert fit["softness"] == pytest.approx(0.047, rel=1e-4)
    assert fit["offset"] == pytest.approx(0.004, abs=1e-6)
    assert fit["residual"] < 1e-6


def test_ldo_fit_needs_a_sweep_across_vref():
    low = [level for level in LDO_LEVELS if level < 1.1]
    with pytest.raises(MeasureError):
        model.ldo_fit(low, 2 * np.array(low))
    with pytest.raises(MeasureError):
        model.ldo_fit(LDO_LEVELS[:3], [1.8, 1.9, 2.0])


def dropout_sweep():
    supplies = np.array([3.6, 3.0, 2.8, 2.7, 2.65, 2.6, 2.575, 2.55, 2.525, 2.5, 2.475, 2.45, 2.425, 2.4, 2.35, 2.3])
    # regulated at 2.4 V, then VDD less 0.1 V
    return supplies, np.minimum(2.4, supplies - 0.1)


def test_dropout_is_vdd_less_vin_where_vin_has_lost_one_percent():
    supplies, outputs = dropout_sweep()
    assert model.dropout(supplies, outputs) == pytest.approx(0.1, abs=1e-9)
    assert model.dropout(supplies[::-1], outputs[::-1]) == pytest.approx(0.1, abs=1e-9)


def test_dropout_fails_when_vin_never_leaves_regulation():
    supplies, _ = dropout_sweep()
    with pytest.raises(MeasureError):
        model.dropout(supplies, np.full_like(supplies, 2.4))


# OUTER AMPLIFIER

def network_admittance(resistance=73.6e3, capacitance=4.4e-12, conductance=1.5e-6, parallel=0.1e-12):
    frequency = np.geomspace(1e3, 1e7, 41)
    omega = 2 * np.pi * frequency
    admittance = conductance + 1j * omega * parallel + 1j * omega * capacitance / (
        1 + 1j * omega * resistance * capacitance)
    return frequency, admittance.real, admittance.imag


def test_type_two_network_recovers_r_and_c_beside_the_amplifier():
    found = model.type_two_network(*network_admittance())
    assert found["r"] == pytest.approx(73.6e3, rel=1e-4)
    assert found["c"] == pytest.approx(4.4e-12, rel=1e-4)
    assert found["g"] == pytest.approx(1.5e-6, rel=1e-3)
    assert found["cp"] == pytest.approx(0.1e-12, rel=1e-2)


def test_type_two_network_tells_r_from_c():
    found = model.type_two_network(*network_admittance(resistance=35e3, capacitance=8.8e-12))
    assert found["r"] == pytest.approx(35e3, rel=1e-4)
    assert found["c"] == pytest.approx(8.8e-12, rel=1e-4)


def test_type_two_network_needs_a_sweep():
    frequency, real, imaginary = network_admittance()
    with pytest.raises(MeasureError):
        model.type_two_network(frequency[:4], real[:4], imaginary[:4])


# SOFT START

def soft_start_ramp(step, vdd=3.3):
    """SS held for each clock period and moved by step of VDD - SS at its end."""
    time = np.arange(0, 0.65e-6, 0.1e-9)
    periods = np.floor(time / CLOCK_PERIOD)
    return time, vdd - vdd * (1 - step) ** periods


def test_soft_start_step_recovers_the_share_per_period():
    time, ramp = soft_start_ramp(1 / 290)
    assert model.soft_start_step(time, ramp, 3.3) == pytest.approx(1 / 290, rel=1e-6)


def test_soft_start_step_fails_on_a_falling_ramp():
    time, ramp = soft_start_ramp(1 / 290)
    with pytest.raises(MeasureError):
        model.soft_start_step(time, 3.3 - ramp, 3.3)


# DIVIDER

def trim_taps():
    taps = {f"tap{tap}": 0.11 + 0.0005 * tap for tap in range(32)}
    taps["selected"] = taps["tap15"]
    return taps


def test_divider_ratios_run_from_tap_31_at_code_0():
    ratios = model.divider_ratios(trim_taps())
    assert ratios[0] == pytest.approx(0.11 + 0.0005 * 31)
    assert ratios[16] == pytest.approx(0.11 + 0.0005 * 15)
    assert ratios[31] == pytest.approx(0.11)


def test_divider_ratios_fail_on_a_missing_tap_or_a_wrong_selection():
    taps = trim_taps()
    del taps["tap7"]
    with pytest.raises(MeasureError):
        model.divider_ratios(taps)
    taps = trim_taps()
    taps["selected"] = taps["tap16"]
    with pytest.raises(MeasureError):
        model.divider_ratios(taps)


# FILES

def test_read_points_groups_lines_by_name(tmp_path):
    path = tmp_path / "points.txt"
    path.write_text("transfer 0.9 1.80251\ntransfer 1.0 2.00081\nlimit 0.00727214\n")
    points = model.read_points(path)
    assert points["transfer"] == [[0.9, 1.80251], [1.0, 2.00081]]
    assert model.single(points, "limit") == pytest.approx(7.27214e-3)
    levels, outputs = model.columns(points, "transfer", 2)
    assert list(outputs) == [1.80251, 2.00081]
    with pytest.raises(MeasureError):
        model.columns(points, "transfer", 3)


def test_read_points_fails_on_a_split_line_or_a_missing_file(tmp_path):
    path = tmp_path / "points.txt"
    path.write_text("dropout 2.75 2.401Note: Starting dynamic gmin stepping\n")
    with pytest.raises(MeasureError):
        model.read_points(path)
    with pytest.raises(MeasureError):
        model.read_points(tmp_path / "missing.txt")


def test_parameter_file_reads_back_through_the_runner(tmp_path):
    path = tmp_path / "model.params"
    path.write_text(model.parameter_text({"vdd": 3.3, "pump_rswitch": -392.2, "outer_c": 4.409e-12}, "typical"))
    assert run.read_parameters(path) == {"vdd": 3.3, "pump_rswitch": -392.2, "outer_c": 4.409e-12}


MODEL_OUTPUT = "vout_v = 9.999330\nvin_v = 2.294630\nidd_a = 1.789600e-03\nstartup_us = 3.3700\ntime_step_ns = 0.5\n"


def test_model_figures_reads_the_runner():
    found = model.model_figures(MODEL_OUTPUT)
    assert found["vout_v"] == pytest.approx(9.99933)
    assert found["idd_a"] == pytest.approx(1.7896e-3)


def test_model_figures_fails_on_a_missing_or_garbled_line():
    with pytest.raises(MeasureError):
        model.model_figures(MODEL_OUTPUT.replace("vin_v = 2.294630\n", ""))
    with pytest.raises(MeasureError):
        model.model_figures(MODEL_OUTPUT + "warning: something\n")
    with pytest.raises(MeasureError):
        model.model_figures(MODEL_OUTPUT.replace("2.294630", "nan"))


# AGREEMENT

def test_agreement_is_model_less_transistors():
    transistors = {"vout": 9.975, "vin": 2.289, "idd": 1.8e-3}
    found = model.agreement({"vout_v": 10.0, "vin_v": 2.294, "idd_a": 1.818e-3}, transistors)
    assert found["vout_mv"] == pytest.approx(25.0)
    assert found["vin_mv"] == pytest.approx(5.0)
    assert found["supply_pct"] == pytest.approx(1.0)
    lower = model.agreement({"vout_v": 9.95, "vin_v": 2.284, "idd_a": 1.782e-3}, transistors)
    assert lower["vout_mv"] == pytest.approx(-25.0)
    assert lower["supply_pct"] == pytest.approx(-1.0)


def test_agreement_needs_supply_current():
    with pytest.raises(MeasureError):
        model.agreement({"vout_v": 10.0, "vin_v": 2.3, "idd_a": 1e-3}, {"vout": 10.0, "vin": 2.3, "idd": 0.0})
