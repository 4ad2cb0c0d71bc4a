import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import clamp_loop  # noqa: E402
import ldo_loop  # noqa: E402
import limit_loop  # noqa: E402
import loop_gain  # noqa: E402
import spice_run  # noqa: E402
from measure import MeasureError  # noqa: E402

AMPLIFIER = """* amplifier
.subckt amp vdd vss bias out
XM1 out in vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' m=1
XM2 out out vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 m=1
XM3 in bias vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1 nf=1 m=1
XR1 in out vss sky130_fd_pr__res_high_po W=0.35 L=10 mult=1 m=1
.ends
"""


def norton_runs(gain, source, load):
    """Both injection runs of a transconductance gain driving a source admittance,
    fed back into a load admittance, worked out by hand."""
    total = gain + source + load
    driver = -(gain + load) / total
    gate = source / total
    through = -load / total
    return driver, gate, through


# LOOP GAIN FROM THE TWO RUNS

def test_loop_gain_of_a_unilateral_stage():
    frequency = np.logspace(3, 9, 61)
    gain = 1e-3
    source = 1e-4 + 2j * np.pi * frequency * 1e-12
    load = 1e-5 + 2j * np.pi * frequency * 0.2e-12
    result = loop_gain.loop_gain(*norton_runs(gain, source, load))
    assert np.allclose(result, gain / (source + load), rtol=1e-9)


def test_loop_gain_is_exact_where_the_load_is_heavy():
    # a voltage ratio alone would read (gain + load) / source here
    result = loop_gain.loop_gain(*norton_runs(1e-3, np.full(2, 1e-4), np.full(2, 1e-3)))
    assert np.allclose(result, 1e-3 / 1.1e-3)


def test_loop_gain_of_a_bilateral_break():
    # admittances seen at the divider side (a) and the gate side (b) of the break
    frequency = np.logspace(3, 9, 61)
    y11 = 1e-4 + 2j * np.pi * frequency * 1e-12
    y22 = 1e-5 + 2j * np.pi * frequency * 0.2e-12
    y12 = 1e-3 - 2j * np.pi * frequency * 0.05e-12
    y21 = 2e-4 - 2j * np.pi * frequency * 0.05e-12
    total = y11 + y12 + y21 + y22
    driver = -(y12 + y22) / total
    gate = (y11 + y21) / total
    through = -(y21 + y22) / total
    result = loop_gain.loop_gain(driver, gate, through)
    assert np.allclose(result, (y12 - y21) / (y11 + y22 + 2 * y21), rtol=1e-9)


def test_loop_gain_rejects_mismatched_runs():
    with pytest.raises(MeasureError):
        loop_gain.loop_gain([1, 2], [1, 2], [1, 2, 3])


def test_loop_gain_rejects_a_dead_run():
    with pytest.raises(MeasureError):
        loop_gain.loop_gain([1, 2], [0, 1], [1, 1])


def run_ngspice(folder, lines):
    (folder / ".spiceinit").write_text(spice_run.SPICEINIT)
    (folder / "check.sp").write_text("\n".join(lines) + "\n")
    subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, check=True, capture_output=True)


def test_injection_include_in_ngspice_gives_the_known_loop_gain(tmp_path):
    run_ngspice(tmp_path, [
        "injection check",
        "g1 break_driver 0 break_load 0 10m",
        "r1 break_driver 0 1k",
        "c1 break_driver 0 1n",
        "rl break_load 0 10k",
        "cl break_load 0 10p",
        ".include benches/loop_injection.spice",
        ".end",
    ])
    frequency, result = loop_gain.read_loop_gain(tmp_path, "loop")
    omega = 2j * np.pi * frequency
    expected = 10e-3 / (1e-3 + omega * 1e-9 + 1e-4 + omega * 10e-12)
    assert frequency[0] == pytest.approx(1e3) and frequency[-1] == pytest.approx(1e9)
    assert len(frequency) == 241
    assert np.allclose(result, expected, rtol=1e-4)


def test_ldo_loop_ac_deck_breaks_a_bilateral_loop_at_fb(tmp_path):
    # the deck's own include and closed-loop run around a loop whose gate side
    # also feeds back into the divider side and is bridged by a capacitor
    text = (Path(ldo_loop.__file__).parent / "ldo_loop_ac.sp").read_text().splitlines()
    include = [line for line in text if line.startswith(".include benches/")]
    control = text[text.index(".control"):text.index(".endc") + 1]
    run_ngspice(tmp_path, [
        "ldo_loop_ac check",
        "g1 break_driver 0 break_load 0 10m",
        "g2 break_load 0 break_driver 0 1m",
        "r1 break_driver 0 1k",
        "c1 break_driver 0 1n",
        "rl break_load 0 10k",
        "cl break_load 0 10p",
        "cc break_driver break_load 2p",
        "vref_ldo vref_ldo 0 dc 0 ac 0",
        "rref vref_ldo vin 1k",
        "rvin vin 0 1k",
        *include,
        *control,
        ".end",
    ])
    frequency, result = loop_gain.read_loop_gain(tmp_path, "loop")
    omega = 2j * np.pi * frequency
    expected = (10e-3 - 1e-3) / (1e-3 + omega * 1e-9 + 1e-4 + omega * 10e-12 + 2 * 1e-3)
    assert include == [".include benches/loop_injection.spice"]
    assert frequency[0] == pytest.approx(1e3) and frequency[-1] == pytest.approx(1e9)
    assert np.allclose(result, expected, rtol=1e-4)
    closed = loop_gain.read_wrdata(tmp_path / "closed.txt", ["real_part", "imag_part"])
    assert np.allclose(closed["real_part"], 0.5)


# MARGINS

def two_pole(frequency, dc_gain, first, second):
    s = 1j * frequency
    return dc_gain / ((1 + s / first) * (1 + s / second))


def test_worst_margin_of_a_two_pole_loop():
    frequency = np.logspace(2, 10, 801)
    crossover, margin = loop_gain.worst_margin(frequency, two_pole(frequency, 1e4, 1e3, 1e7))
    assert crossover == pytest.approx(7.86e6, rel=0.01)
    assert margin == pytest.approx(180 - 90 - np.degrees(np.arctan(0.786)), abs=0.2)


def test_worst_margin_finds_a_late_crossing_past_180_degrees():
    # a resonance that lifts the loop gain over unity again, past -180 degrees
    frequency = np.logspace(3, 9, 6001)
    s = 1j * frequency
    late = 100 / (1 + s / 1e4) / (1 + s / (200 * 1e8) + (s / 1e8) ** 2)
    crossover, margin = loop_gain.worst_margin(frequency, late)
    assert crossover > 1e8
    assert margin < -30


def synthetic(decibels, phase):
    frequency = np.logspace(0, len(decibels) - 1, len(decibels))
    gain = 10 ** (np.asarray(decibels, dtype=float) / 20) * np.exp(1j * np.radians(phase))
    return frequency, gain


def test_worst_margin_finds_an_early_crossing_with_less_margin():
    frequency, gain = synthetic([40, -10, 10, -10], [0, -150, -100, -100])
    crossover, margin = loop_gain.worst_margin(frequency, gain)
    assert margin == pytest.approx(60)
    assert crossover == pytest.approx(10 ** 0.8)


def test_worst_margin_needs_an_active_loop():
    frequency = np.logspace(3, 6, 31)
    with pytest.raises(MeasureError, match="not active"):
        loop_gain.worst_margin(frequency, two_pole(frequency, 0.5, 1e3, 1e5))


def test_worst_margin_refuses_positive_feedback():
    frequency = np.logspace(3, 6, 31)
    with pytest.raises(MeasureError, match="not positive"):
        loop_gain.worst_margin(frequency, -two_pole(frequency, 100, 1e3, 1e5))


def test_gain_margin_of_a_three_pole_loop():
    # three equal poles give -180 degrees at sqrt(3) times the pole, where |T| is 1/8 of DC
    frequency = np.logspace(3, 9, 601)
    gain = 2 / (1 + 1j * frequency / 1e6) ** 3
    crossing, margin = loop_gain.worst_gain_margin(frequency, gain)
    assert crossing == pytest.approx(np.sqrt(3) * 1e6, rel=0.005)
    assert margin == pytest.approx(20 * np.log10(4), abs=0.02)


def test_gain_margin_takes_the_worst_crossing_in_either_order():
    frequency, gain = synthetic([40, 10, -10, -30, -14], [0, -150, -190, -170, -210])
    crossing, margin = loop_gain.worst_gain_margin(frequency, gain)
    assert margin == pytest.approx(5)
    assert crossing == pytest.approx(10 ** 1.75)
    frequency, gain = synthetic([40, -10, -30, -30, 20], [0, -150, -190, -170, -190])
    crossing, margin = loop_gain.worst_gain_margin(frequency, gain)
    assert margin == pytest.approx(5)
    assert crossing == pytest.approx(10 ** 3.5)


def test_gain_margin_without_a_crossing_is_the_end_of_the_sweep():
    frequency = np.logspace(2, 10, 801)
    gain = two_pole(frequency, 1e4, 1e3, 1e7)
    crossing, margin = loop_gain.worst_gain_margin(frequency, gain)
    assert crossing is None
    assert margin == pytest.approx(-20 * np.log10(abs(gain[-1])))
    assert margin == pytest.approx(120, abs=0.01)


def test_gain_margin_refuses_positive_feedback():
    frequency = np.logspace(3, 9, 61)
    with pytest.raises(MeasureError, match="not positive"):
        loop_gain.worst_gain_margin(frequency, -2 / (1 + 1j * frequency / 1e6) ** 3)


# FILLING THE DECKS

DECK = """title
.param vin_level=2.05 iload=0
.param deficit={5 * vin_level - vout_start}
r1 a 0 {iload}
"""


def test_filled_sets_only_the_named_values():
    text = spice_run.filled(DECK, {"iload": 200e-6, "vin_level": 2.3})
    assert text.splitlines()[1] == ".param vin_level=2.3 iload=0.0002"
    assert text.splitlines()[2:] == DECK.splitlines()[2:]


def test_filled_refuses_a_missing_or_repeated_name():
    with pytest.raises(MeasureError, match="0 times"):
        spice_run.filled(DECK, {"vout": 10})
    with pytest.raises(MeasureError, match="2 times"):
        spice_run.filled(DECK + ".param iload=1\n", {"iload": 0})


@pytest.mark.parametrize("name, names", [
    ("pump", ["vin_level", "iload", "vout_start"]),
    ("ac", ["vin_level", "testing", "g_switched", "r_series", "c_series", "i_transfer"]),
    ("load_cap", []),
])
def test_decks_hold_a_title_and_the_parameters_set(name, names):
    text = ldo_loop.deck(name, {key: 1 for key in names})
    assert text.splitlines()[0].startswith("ldo_loop ")
    assert ".include header.spice" in text and ".include cells.spice" in text


@pytest.mark.parametrize("script", [clamp_loop, limit_loop])
def test_break_decks_take_every_case_and_include_the_injection(script):
    deck = script.DECK.read_text()
    for values in script.CASES.values():
        text = spice_run.filled(deck, values)
        assert text.splitlines()[0].startswith(script.DECK.stem + " ")
        assert ".include header.spice" in text and ".include cells.spice" in text
    assert ".include benches/loop_injection.spice" in deck
    assert "break_driver break_load" in deck


# BREAKING A SUBCIRCUIT

def test_break_gates_moves_only_gates_and_adds_both_ports():
    text = loop_gain.break_gates(AMPLIFIER, "amp", "in", "amp_in")
    lines = text.splitlines()
    assert lines[0] == ".subckt amp_in vdd vss bias out in in_load"
    assert lines[1].startswith("XM1 out in_load vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5")
    assert "ad='int((nf+1)/2) * W/nf * 0.29' m=1" in lines[1]
    assert lines[3].startswith("XM3 in bias vss vss")
    assert lines[4].startswith("XR1 in out vss")
    assert lines[-1] == ".ends amp_in"


def test_break_gates_finds_no_gate_on_a_drain_only_node():
    with pytest.raises(MeasureError, match="no transistor gate"):
        loop_gain.break_gates(AMPLIFIER, "amp", "bias_missing", "amp_x")


def test_break_gates_refuses_a_port():
    with pytest.raises(MeasureError, match="port already"):
        loop_gain.break_gates(AMPLIFIER, "amp", "out", "amp_out")


def test_break_gates_needs_the_subcircuit():
    with pytest.raises(MeasureError, match="no subcircuit"):
        loop_gain.break_gates(AMPLIFIER, "ldo", "fb", "ldo_fb")
