import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))

import figures  # noqa: E402
from measure import CLOCK_PERIOD, MeasureError  # noqa: E402

STEPS_PER_PERIOD = 50
STEP = CLOCK_PERIOD / STEPS_PER_PERIOD
SPECIFICATION_EFFICIENCY_PCT = 28


# WAVEFORM FILES

def grid(stop, steps_per_period=STEPS_PER_PERIOD):
    count = round(stop / CLOCK_PERIOD * steps_per_period)
    return np.arange(count + 1) * (CLOCK_PERIOD / steps_per_period)


def square(time, low, high):
    """Clock-rate square wave built from sample indices, so that every period holds
    the same samples and its mean is exactly (low + high) / 2."""
    index = np.rint(time / STEP).astype(int)
    return np.where(index % STEPS_PER_PERIOD < STEPS_PER_PERIOD // 2, high, low)


def write_run(folder, name, time, columns):
    """Write columns the way the decks' wrdata does with wr_singlescale and wr_vecnames."""
    names = list(columns)
    table = np.column_stack([time] + [np.broadcast_to(columns[column], time.shape) for column in names])
    header = " time " + " ".join(names)
    np.savetxt(folder / name, table, fmt="% .12e", header=header, comments="")
    return folder / name


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def arguments(*argv):
    return figures.parser().parse_args([str(item) for item in argv])


# START-UP

ENABLE = 0.2e-6
RAMP = 2e-6


def startup_wave(time):
    vout = np.clip((time - ENABLE) / RAMP, 0, 1) * 10.0 + square(time, -0.02, 0.02)
    vout[(time > 3.0e-6) & (time < 3.2e-6)] += 0.15
    vout[(time > 0.09e-6) & (time < 0.11e-6)] = 11.0
    return vout


def test_startup_settles_from_enable_and_peaks_after_it(run_folder):
    time = grid(6.5e-6)
    write_run(run_folder, "startup.txt", time, {"v(vout)": startup_wave(time)})
    result = figures.startup(arguments("startup", "--enable", ENABLE))

    # the clock average of a ramp lags it by half a period
    assert result["vout_v"] == pytest.approx(10.0, abs=1e-9)
    assert result["settle_us"] == pytest.approx(1e6 * (0.98 * RAMP + CLOCK_PERIOD / 2), abs=1e-3)
    assert result["peak_v"] == pytest.approx(10.17)


def test_startup_reads_the_named_data_file(run_folder):
    time = grid(6.5e-6)
    write_run(run_folder, "reenable.txt", time, {"v(vout)": startup_wave(time)})
    result = figures.startup(arguments("startup", "--enable", ENABLE, "--data", "reenable.txt"))
    assert result["peak_v"] == pytest.approx(10.17)
    with pytest.raises(MeasureError):
        figures.startup(arguments("startup", "--enable", ENABLE))


def test_startup_settles_after_its_last_excursion(run_folder):
    time = grid(6.5e-6)
    vout = np.where(time < 4e-6, 9.0, 10.0)
    write_run(run_folder, "startup.txt", time, {"v(vout)": vout})

    # the clock average of a 1 V step reaches 9.8 V after 0.8 of a period
    expected = 1e6 * (4e-6 + 0.8 * CLOCK_PERIOD - ENABLE)
    assert figures.startup(arguments("startup", "--enable", ENABLE))["settle_us"] == pytest.approx(expected, abs=1e-3)


# LOAD STEP

LOAD_STEP = 1.5e-6
SLOPE = 2e3


def load_step_wave(time):
    before = 10.0 + SLOPE * (time - LOAD_STEP)
    dip = np.maximum(0, 1 - np.abs(time - LOAD_STEP - 0.1e-6) / 0.1e-6)
    after = 9.98 - 0.28 * dip
    after[(time > LOAD_STEP + 1.0e-6) & (time < LOAD_STEP + 1.3e-6)] += 0.06
    return np.where(time < LOAD_STEP, before, after)


def test_load_step_droop_settling_and_overshoot(run_folder):
    time = grid(4.5e-6)
    write_run(run_folder, "load_step.txt", time, {"v(vout)": load_step_wave(time)})
    result = figures.load_step(arguments("load_step", "--step", LOAD_STEP))

    level = 10.0 - SLOPE * 5 * CLOCK_PERIOD
    assert result["drift_before_step_mv"] == pytest.approx(1e3 * SLOPE * 10 * CLOCK_PERIOD, rel=1e-6)
    assert result["droop_mv"] == pytest.approx(1e3 * (level - 9.70), rel=1e-6)
    assert result["settle_pct"] == pytest.approx(100 * (level - 9.98) / level, rel=1e-6)
    assert result["overshoot_mv"] == pytest.approx(60.0, rel=1e-6)
    assert result["overshoots"] == 1


def test_load_step_drift_keeps_its_sign(run_folder):
    time = grid(4.5e-6)
    vout = load_step_wave(time)
    vout = np.where(time < LOAD_STEP, 20.0 - vout, vout)
    write_run(run_folder, "load_step.txt", time, {"v(vout)": vout})
    result = figures.load_step(arguments("load_step", "--step", LOAD_STEP))
    assert result["drift_before_step_mv"] == pytest.approx(-1e3 * SLOPE * 10 * CLOCK_PERIOD, rel=1e-6)


def test_load_step_droop_counts_only_after_the_step(run_folder):
    time = grid(4.5e-6)
    vout = load_step_wave(time)
    vout[(time > 0.2e-6) & (time < 0.3e-6)] = 9.0
    write_run(run_folder, "load_step.txt", time, {"v(vout)": vout})
    result = figures.load_step(arguments("load_step", "--step", LOAD_STEP))
    assert result["droop_mv"] == pytest.approx(1e3 * (10.0 - SLOPE * 5 * CLOCK_PERIOD - 9.70), rel=1e-6)


# STEADY STATE

PUMP_NODES = [f"v(xdut.xpump.{side}{stage})" for stage in range(1, 5) for side in "ab"]
PLATE_NODES = {
    ("a", 1): ["a1"], ("a", 2): ["a2", "a3", "a4"], ("a", 3): ["a3", "a4"], ("a", 4): ["a4"],
    ("b", 1): ["b1"], ("b", 2): ["b2", "b3", "b4"], ("b", 3): ["b3", "b4"], ("b", 4): ["b4"],
}


def steady_columns(time, **changes):
    """A run at 200 uA whose every pumping capacitor holds 3.0 V."""
    phase = square(time, 0.0, 2.3)
    columns = {
        "v(vout)": 10.0 + square(time, -0.01, 0.01),
        "i(vload_meter)": 200e-6,
        "i(vdd)": -1.8e-3,
        "i(vdd18)": -10e-6,
        "v(vdd)": 3.3,
        "v(vdd18)": 1.8,
        "v(xdut.vin)": 2.29,
        "v(xdut.ph1)": phase,
        "v(xdut.ph2)": 2.3 - phase,
    }
    for side, phase_name in (("a", "v(xdut.ph1)"), ("b", "v(xdut.ph2)")):
        for stage, level in ((1, 3.0), (2, 3.0), (3, 6.0), (4, 9.0)):
            columns[f"v(xdut.xpump.{side}{stage})"] = columns[phase_name] + level
    columns.update(changes)
    return columns


def raise_plate(columns, time, side, stage, amount, start=0.0):
    for node in PLATE_NODES[(side, stage)]:
        name = f"v(xdut.xpump.{node})"
        columns[name] = np.where(time >= start, columns[name] + amount, columns[name])


def write_ceiling(folder, vin=2.397, vref_ldo=1.43, vref=1.2, lines=None):
    """The operating point as ngspice's print writes it."""
    if lines is None:
        lines = [f"v(xdut.vin) = {vin:.10e}", f"v(xdut.vref_ldo) = {vref_ldo:.10e}", f"v(vref) = {vref:.10e}"]
    path = folder / "steady_ceiling.txt"
    path.write_text("".join(line + "\n" for line in lines))
    return path


def run_steady(folder, columns, time, **ceiling):
    write_run(folder, "steady.txt", time, columns)
    write_ceiling(folder, **ceiling)
    return figures.steady(arguments("steady", "--start", 2e-6))


def test_steady_efficiency_ripple_and_headroom(run_folder):
    time = grid(2.5e-6)
    result = run_steady(run_folder, steady_columns(time), time)
    assert result["drift_before_window_mv"] == pytest.approx(0.0, abs=1e-9)
    assert result["iload_ua"] == pytest.approx(200.0)
    assert result["eff_pct"] == pytest.approx(100 * 10.0 * 200e-6 / (3.3 * 1.8e-3 + 1.8 * 10e-6), rel=1e-9)
    assert result["ripple_mv"] == pytest.approx(20.0)
    assert result["vin_v"] == pytest.approx(2.29)
    assert result["vref_ldo_clamp_v"] == pytest.approx(1.43)
    assert result["vin_ceiling_v"] == pytest.approx(2.397)
    assert result["vin_headroom_v"] == pytest.approx(0.107)
    assert result["mim_max_v"] == pytest.approx(3.0)
    assert result["mim_margin_v"] == pytest.approx(2.0)


def test_steady_output_power_follows_the_metered_load(run_folder):
    time = grid(2.5e-6)
    full = run_steady(run_folder, steady_columns(time), time)["eff_pct"]
    half = run_steady(run_folder, steady_columns(time, **{"i(vload_meter)": 100e-6}), time)["eff_pct"]
    assert half == pytest.approx(full / 2)


def test_steady_without_load_current_reads_no_efficiency(run_folder):
    time = grid(2.5e-6)
    result = run_steady(run_folder, steady_columns(time, **{"i(vload_meter)": 0.0}), time)
    assert result["iload_ua"] == 0.0
    assert result["eff_pct"] == 0.0
    assert result["eff_pct"] < SPECIFICATION_EFFICIENCY_PCT


def test_steady_without_the_load_meter_fails(run_folder):
    time = grid(2.5e-6)
    columns = steady_columns(time)
    del columns["i(vload_meter)"]
    with pytest.raises(MeasureError, match="vload_meter"):
        run_steady(run_folder, columns, time)


def test_steady_refuses_supplies_that_deliver_no_power(run_folder):
    time = grid(2.5e-6)
    columns = steady_columns(time, **{"i(vdd)": 1.8e-3, "i(vdd18)": 10e-6})
    with pytest.raises(MeasureError):
        run_steady(run_folder, columns, time)


@pytest.mark.parametrize("vin, ceiling", [(2.29, 2.397), (2.397, 2.29)])
def test_steady_headroom_is_ceiling_less_vin_in_either_order(run_folder, vin, ceiling):
    time = grid(2.5e-6)
    columns = steady_columns(time, **{"v(xdut.vin)": vin})
    assert run_steady(run_folder, columns, time, vin=ceiling)["vin_headroom_v"] == pytest.approx(ceiling - vin)


def test_steady_headroom_is_zero_when_vin_sits_at_the_ceiling(run_folder):
    time = grid(2.5e-6)
    columns = steady_columns(time, **{"v(xdut.vin)": 2.397})
    assert run_steady(run_folder, columns, time)["vin_headroom_v"] == pytest.approx(0.0, abs=1e-9)


def test_steady_ceiling_needs_vref_ldo_at_its_clamp(run_folder):
    time = grid(2.5e-6)
    with pytest.raises(MeasureError, match="VREF_LDO"):
        run_steady(run_folder, steady_columns(time), time, vref_ldo=1.15)


def test_steady_without_the_ceiling_file_fails(run_folder):
    time = grid(2.5e-6)
    write_run(run_folder, "steady.txt", time, steady_columns(time))
    with pytest.raises(MeasureError, match="steady_ceiling.txt"):
        figures.steady(arguments("steady", "--start", 2e-6))


@pytest.mark.parametrize(
    "lines",
    [
        [],
        ["v(xdut.vin) = 2.397", "v(vref) = 1.2"],
        ["v(xdut.vin) = 2.397", "v(xdut.vref_ldo) = 1.43", "v(vref) 1.2"],
        ["v(xdut.vin) = 2.397", "v(xdut.vref_ldo) = 1.43", "v(vref) = one"],
        ["v(xdut.vin) = nan", "v(xdut.vref_ldo) = 1.43", "v(vref) = 1.2"],
        ["v(xdut.vin) = 2.397", "v(xdut.vref_ldo) = inf", "v(vref) = 1.2"],
    ],
)
def test_steady_refuses_a_garbled_ceiling_file(run_folder, lines):
    time = grid(2.5e-6)
    with pytest.raises(MeasureError):
        run_steady(run_folder, steady_columns(time), time, lines=lines)


def test_read_printed_takes_ngspice_print_lines(tmp_path):
    path = write_ceiling(tmp_path, lines=["v(xdut.vin) = 2.4017259309e+00", "", "v(vref) = 1.2000000000e+00"])
    assert figures.read_printed(path, ["v(xdut.vin)", "v(vref)"]) == {"v(xdut.vin)": 2.4017259309, "v(vref)": 1.2}


def test_steady_headroom_is_taken_over_the_window(run_folder):
    time = grid(2.5e-6)
    vin = np.where(time < 2e-6, 2.45, 2.29)
    result = run_steady(run_folder, steady_columns(time, **{"v(xdut.vin)": vin}), time)
    assert result["vin_headroom_v"] == pytest.approx(0.107)


@pytest.mark.parametrize("side, stage", sorted(PLATE_NODES))
def test_steady_mim_finds_each_plate(run_folder, side, stage):
    time = grid(2.5e-6)
    columns = steady_columns(time)
    raise_plate(columns, time, side, stage, 1.4)
    result = run_steady(run_folder, columns, time)
    assert result["mim_max_v"] == pytest.approx(4.4)
    assert result["mim_margin_v"] == pytest.approx(0.6)


@pytest.mark.parametrize("first, second", [(1.4, 1.2), (1.2, 1.4)])
def test_steady_mim_takes_the_worse_side_in_either_order(run_folder, first, second):
    time = grid(2.5e-6)
    columns = steady_columns(time)
    raise_plate(columns, time, "a", 2, first)
    raise_plate(columns, time, "b", 2, second)
    assert run_steady(run_folder, columns, time)["mim_max_v"] == pytest.approx(4.4)


def test_steady_mim_counts_a_reversed_plate(run_folder):
    time = grid(2.5e-6)
    columns = steady_columns(time)
    raise_plate(columns, time, "b", 3, -7.4)
    assert run_steady(run_folder, columns, time)["mim_max_v"] == pytest.approx(4.4)


def test_steady_mim_ignores_stress_before_the_window(run_folder):
    time = grid(2.5e-6)
    columns = steady_columns(time)
    raise_plate(columns, time, "a", 4, 3.0)
    raise_plate(columns, time, "a", 4, -3.0, start=1.9e-6)
    assert run_steady(run_folder, columns, time)["mim_max_v"] == pytest.approx(3.0)


def test_steady_drift_before_the_window(run_folder):
    time = grid(2.5e-6)
    vout = 10.0 - 4e3 * (time - 2e-6)
    result = run_steady(run_folder, steady_columns(time, **{"v(vout)": vout}), time)
    assert result["drift_before_window_mv"] == pytest.approx(-1e3 * 4e3 * 10 * CLOCK_PERIOD, rel=1e-6)


# POWER-DOWN

def test_power_down_current_from_both_supplies_after_start(run_folder):
    time = grid(4e-6)
    vdd = np.where(time < 2.5e-6, -1e-3, -0.8e-6 + square(time, -0.5e-6, 0.5e-6))
    write_run(run_folder, "power_down.txt", time, {"i(vdd)": vdd, "i(vdd18)": -0.1e-6, "v(vout)": 0.0})
    result = figures.power_down(arguments("power_down", "--start", 3e-6))
    assert result["idd_ua"] == pytest.approx(0.9, rel=1e-6)


# OUTER STEP

REFERENCE_STEP = 2.4e-6


def outer_step_wave(time, rise=0.1):
    after = 10.0 + rise * (1 - np.exp(-(time - REFERENCE_STEP) / 50e-9))
    after[(time > REFERENCE_STEP + 0.5e-6) & (time < REFERENCE_STEP + 0.8e-6)] += 0.008
    return np.where(time < REFERENCE_STEP, 10.0, after)


def test_outer_step_overshoot_against_the_step(run_folder):
    time = grid(4.4e-6)
    write_run(run_folder, "outer_step.txt", time, {"v(vout)": outer_step_wave(time)})
    result = figures.outer_step(arguments("outer_step", "--step", REFERENCE_STEP))
    assert result["drift_before_step_mv"] == pytest.approx(0.0, abs=1e-9)
    assert result["drift_final_mv"] == pytest.approx(0.0, abs=1e-6)
    assert result["overshoot_pct"] == pytest.approx(8.0, rel=1e-3)


def test_outer_step_that_falls_fails(run_folder):
    time = grid(4.4e-6)
    write_run(run_folder, "outer_step.txt", time, {"v(vout)": outer_step_wave(time, rise=-0.1)})
    with pytest.raises(MeasureError):
        figures.outer_step(arguments("outer_step", "--step", REFERENCE_STEP))


# BIAS START-UP

def bias_current(time, final=10e-6):
    current = np.where(time < 0.5e-6, 0.0, final * (1 - np.exp(-(time - 0.5e-6) / 50e-9)))
    current[(time > 0.1e-6) & (time < 0.12e-6)] = 2 * final
    return current


def test_bias_start_from_enable(run_folder):
    time = grid(1.5e-6)
    write_run(run_folder, "bias_start.txt", time, {"i(vmeter)": bias_current(time)})
    result = figures.bias_start(arguments("bias_start", "--enable", 0.5e-6, "--window", 0.5e-6))
    assert result["start_us"] == pytest.approx(0.05 * math.log(10), abs=1e-3)


def test_bias_start_with_reversed_current_fails(run_folder):
    time = grid(1.5e-6)
    write_run(run_folder, "bias_start.txt", time, {"i(vmeter)": bias_current(time, final=-10e-6)})
    with pytest.raises(MeasureError):
        figures.bias_start(arguments("bias_start", "--enable", 0.5e-6, "--window", 0.5e-6))


# PUMP ALONE

PUMP_STEP = 1.2e-6
PUMP_VIN = 2.2
CEFF = 9.257e-12
PUMPING = 226.8e-12
PHASE_EDGE = 0.5e-9
PHASE_DELAY = 0.03e-9


def trapezoid_phase(time, delay):
    phase = (time - delay) % CLOCK_PERIOD
    rise = np.clip(phase / PHASE_EDGE, 0, 1)
    fall = np.clip((phase - CLOCK_PERIOD / 2) / PHASE_EDGE, 0, 1)
    return np.where(phase < CLOCK_PERIOD / 2, rise, 1 - fall)


def pump_columns(time):
    stepped = time > PUMP_STEP + 1e-12
    settle = np.exp(-np.maximum(time - PUMP_STEP, 0) / 20e-9)
    phase_current = 0.4e-3 * np.sin(2 * np.pi * time / CLOCK_PERIOD)
    return {
        "v(vout)": np.where(stepped, 9.69 + 0.11 * settle, 9.8),
        "v(ph1)": PUMP_VIN * trapezoid_phase(time, 0.0),
        "v(ph2)": PUMP_VIN * (1 - trapezoid_phase(time, PHASE_DELAY)),
        "i(vph1)": phase_current,
        "i(vph2)": -phase_current,
        "i(vpump_in)": -1.2e-3,
        "i(vout_meter)": np.where(stepped, 220e-6, 200e-6),
    }


def pump_arguments():
    return arguments("pump_alone", "--step", PUMP_STEP, "--vin", PUMP_VIN, "--ceff", CEFF,
                     "--pumping", PUMPING)


def test_pump_alone_against_its_equation(run_folder):
    time = grid(2.4e-6, steps_per_period=250)
    write_run(run_folder, "pump_alone.txt", time, pump_columns(time))
    result = figures.pump_alone(pump_arguments())

    frequency = 1 / CLOCK_PERIOD
    expected = 5 * PUMP_VIN - 4 * 200e-6 / (2 * frequency * CEFF)
    stray = (1.2e-3 + 2 * 0.4e-3 / math.pi - 5 * 200e-6) / (PUMP_VIN * frequency)
    assert result["drift_before_step_mv"] == pytest.approx(0.0, abs=1e-9)
    assert result["vout_v"] == pytest.approx(9.8)
    assert result["expected_v"] == pytest.approx(expected)
    assert result["error_pct"] == pytest.approx(100 * (expected - 9.8) / expected)
    assert result["output_ua"] == pytest.approx(200.0)
    assert result["rout_kohm"] == pytest.approx(5.5, rel=1e-6)
    assert result["ceff_pf"] == pytest.approx(9.257)
    assert result["rout_ideal_kohm"] == pytest.approx(4 / (2 * frequency * CEFF) / 1e3)
    assert result["stray_pf"] == pytest.approx(1e12 * stray, rel=2e-3)
    assert result["stray_pct"] == pytest.approx(100 * stray / PUMPING, rel=2e-3)
    assert result["phase_skew_ns"] == pytest.approx(1e9 * PHASE_DELAY, rel=1e-3)


def test_pump_alone_error_is_unsigned(run_folder):
    time = grid(2.4e-6, steps_per_period=250)
    columns = pump_columns(time)
    frequency = 1 / CLOCK_PERIOD
    expected = 5 * PUMP_VIN - 4 * 200e-6 / (2 * frequency * CEFF)
    columns["v(vout)"] = columns["v(vout)"] + 2 * (expected - 9.8)
    write_run(run_folder, "pump_alone.txt", time, columns)
    assert figures.pump_alone(pump_arguments())["error_pct"] == pytest.approx(100 * (expected - 9.8) / expected)


def test_pump_alone_without_a_load_step_fails(run_folder):
    time = grid(2.4e-6, steps_per_period=250)
    columns = pump_columns(time)
    columns["i(vout_meter)"] = 200e-6
    write_run(run_folder, "pump_alone.txt", time, columns)
    with pytest.raises(MeasureError):
        figures.pump_alone(pump_arguments())


# MISSING AND GARBLED INPUTS

CASES = {
    "startup": (["--enable", ENABLE], "startup.txt", lambda time: {"v(vout)": startup_wave(time)}, 6.5e-6),
    "load_step": (["--step", LOAD_STEP], "load_step.txt", lambda time: {"v(vout)": load_step_wave(time)}, 4.5e-6),
    "steady": (["--start", 2e-6], "steady.txt", steady_columns, 2.5e-6),
    "power_down": (["--start", 3e-6], "power_down.txt", lambda time: {"i(vdd)": -1e-6, "i(vdd18)": -1e-7}, 4e-6),
    "outer_step": (["--step", REFERENCE_STEP], "outer_step.txt",
                   lambda time: {"v(vout)": outer_step_wave(time)}, 4.4e-6),
    "bias_start": (["--enable", 0.5e-6, "--window", 0.5e-6], "bias_start.txt",
                   lambda time: {"i(vmeter)": bias_current(time)}, 1.5e-6),
    "pump_alone": (["--step", PUMP_STEP, "--vin", PUMP_VIN, "--ceff", CEFF, "--pumping", PUMPING],
                   "pump_alone.txt", pump_columns, 2.4e-6),
}


def case_run(folder, bench):
    options, name, columns, stop = CASES[bench]
    time = grid(stop)
    if bench == "steady":
        write_ceiling(folder)
    return [bench] + options, name, time, columns(time)


@pytest.mark.parametrize("bench", sorted(CASES))
def test_every_bench_reads_a_good_run(run_folder, bench):
    argv, name, time, columns = case_run(run_folder, bench)
    write_run(run_folder, name, time, columns)
    result = figures.BENCHES[bench](arguments(*argv))
    assert result and all(np.isfinite(value) for value in result.values())


@pytest.mark.parametrize("bench", sorted(CASES))
def test_every_bench_fails_a_missing_file(run_folder, bench):
    argv, _, _, _ = case_run(run_folder, bench)
    with pytest.raises(MeasureError):
        figures.BENCHES[bench](arguments(*argv))


@pytest.mark.parametrize("bench", sorted(CASES))
def test_every_bench_fails_each_missing_column(run_folder, bench):
    argv, name, time, columns = case_run(run_folder, bench)
    for dropped in columns:
        kept = {column: value for column, value in columns.items() if column != dropped}
        if not kept:
            kept = {"v(other)": 0.0}
        write_run(run_folder, name, time, kept)
        with pytest.raises(MeasureError, match=re.escape(dropped)):
            figures.BENCHES[bench](arguments(*argv))


@pytest.mark.parametrize("bench", sorted(CASES))
def test_every_bench_fails_a_value_that_is_not_a_number(run_folder, bench):
    argv, name, time, columns = case_run(run_folder, bench)
    first = next(iter(columns))
    columns[first] = np.where(np.arange(len(time)) == len(time) // 2, np.nan,
                              np.broadcast_to(columns[first], time.shape))
    write_run(run_folder, name, time, columns)
    with pytest.raises(MeasureError):
        figures.BENCHES[bench](arguments(*argv))


@pytest.mark.parametrize("bench", sorted(CASES))
def test_every_bench_fails_a_truncated_file(run_folder, bench):
    argv, name, time, columns = case_run(run_folder, bench)
    path = write_run(run_folder, name, time, columns)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1] + [lines[-1].rsplit(" ", 1)[0]]) + "\n")
    with pytest.raises(MeasureError):
        figures.BENCHES[bench](arguments(*argv))


def test_a_figure_that_is_not_finite_fails(capsys):
    shown = {}
    with pytest.raises(MeasureError):
        figures.show(shown, "eff_pct", float("nan"))
    with pytest.raises(MeasureError):
        figures.show(shown, "eff_pct", float("inf"))
    assert shown == {} and capsys.readouterr().out == ""


def test_without_a_run_folder_nothing_is_read(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError):
        figures.power_down(arguments("power_down", "--start", 3e-6))


# COMMAND LINE

def command(folder, *argv):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(BENCHES / "figures.py")] + [str(item) for item in argv],
                          env=environment, capture_output=True, text=True)


def test_command_prints_each_figure_as_name_and_number(tmp_path):
    time = grid(2.5e-6)
    write_run(tmp_path, "steady.txt", time, steady_columns(time))
    write_ceiling(tmp_path)
    finished = command(tmp_path, "steady", "--start", 2e-6)
    assert finished.returncode == 0, finished.stderr
    printed = dict(line.split(" = ") for line in finished.stdout.splitlines())
    assert float(printed["vin_headroom_v"]) == pytest.approx(0.107)
    assert float(printed["eff_pct"]) == pytest.approx(33.5683, rel=1e-5)
    assert "vin_clamp_margin_v" not in printed


def test_command_exits_non_zero_on_a_missing_file(tmp_path):
    finished = command(tmp_path, "steady", "--start", 2e-6)
    assert finished.returncode == 1
    assert "steady.txt" in finished.stderr
    assert finished.stdout == ""


def test_command_takes_no_load_argument(tmp_path):
    time = grid(2.5e-6)
    write_run(tmp_path, "steady.txt", time, steady_columns(time))
    write_ceiling(tmp_path)
    finished = command(tmp_path, "steady", "--start", 2e-6, "--load", 200e-6)
    assert finished.returncode != 0
    assert finished.stdout == ""
