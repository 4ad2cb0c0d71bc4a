import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import spice_run  # noqa: E402
import trimmed  # noqa: E402
from measure import MeasureError  # noqa: E402


def taps(ratios):
    """Trim bench results for code ratios given from code 0 up; code c is tap 31 - c."""
    found = {f"tap{31 - code}": ratio for code, ratio in enumerate(ratios)}
    found["selected"] = ratios[trimmed.NOMINAL_CODE]
    return found


def falling(step=0.0019):
    return 0.12 * (1 + step * (trimmed.NOMINAL_CODE - np.arange(32)))


def balance_for(code, ratios):
    """Untrimmed output at code 16 whose best code is the one given."""
    return 10.0 * ratios[code] / ratios[trimmed.NOMINAL_CODE]


def test_a_high_balance_takes_a_lower_code():
    ratios = falling()
    code, spare, expected = trimmed.choose_code(balance_for(12, ratios), ratios)
    assert code == 12
    assert spare == 12
    assert expected == pytest.approx(10.0, abs=1e-9)


def test_a_low_balance_takes_a_higher_code():
    ratios = falling()
    assert balance_for(29, ratios) < 10.0
    code, spare, _ = trimmed.choose_code(balance_for(29, ratios), ratios)
    assert (code, spare) == (29, 2)


def test_the_nearer_end_counts_either_way():
    ratios = falling()
    low = trimmed.choose_code(balance_for(1, ratios), ratios)
    high = trimmed.choose_code(balance_for(30, ratios), ratios)
    assert (low[0], low[1]) == (1, 1)
    assert (high[0], high[1]) == (30, 1)


def test_divider_ratios_come_back_by_code():
    ratios = falling()
    assert np.allclose(trimmed.divider_ratios(taps(ratios)), ratios)


def test_a_ratio_that_rises_with_the_code_fails():
    ratios = falling()[::-1]
    found = taps(ratios)
    with pytest.raises(MeasureError):
        trimmed.divider_ratios(found)


def test_a_selected_tap_off_code_16_fails():
    found = taps(falling())
    found["selected"] = found["tap14"]
    with pytest.raises(MeasureError):
        trimmed.divider_ratios(found)


def test_a_missing_tap_fails():
    found = taps(falling())
    del found["tap3"]
    with pytest.raises((MeasureError, KeyError)):
        trimmed.divider_ratios(found)


def kit(tmp_path, delta, factor="1"):
    parameters = tmp_path / "parameters_cap_high.spice"
    parameters.write_text(f".param sw_cap_mim_ca = {{2e-15+corner_factor*{delta}}} + process_mc_factor*GAUSS(0,1,1)\n")
    header = tmp_path / "header.spice"
    header.write_text(f".param corner_factor={factor}\n.include {parameters}\n.temp 85\n")
    return header


def test_corner_start_reads_the_mim_density_and_the_temperature(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    start = trimmed.corner_start(kit(tmp_path, "-2.2e-16"))
    assert float(start["mim_scale"]) == pytest.approx(0.89)
    assert float(start["ldo_slope"]) == pytest.approx(2.05 * 8.617e-5 * 358.15, rel=1e-3)
    monkeypatch.setenv("SIGNOFF_TEMP", "-20")
    start = trimmed.corner_start(kit(tmp_path, "2.3e-16"))
    assert float(start["mim_scale"]) == pytest.approx(1.115)
    assert float(start["ldo_slope"]) == pytest.approx(0.0447, rel=1e-2)


def test_corner_start_needs_its_inputs(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(MeasureError):
        trimmed.corner_start(kit(tmp_path, "0.0"))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    header = tmp_path / "bare.spice"
    header.write_text(".temp 27\n")
    with pytest.raises(MeasureError):
        trimmed.corner_start(header)


def test_deck_from_puts_the_title_first_and_the_parameters_before_the_body(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title line\n.include benches/regulating.spice\n.end\n")
    text = spice_run.deck_from(deck, "head.spice", "cells.spice", code=17, stop="1.5e-06")
    lines = text.splitlines()
    assert lines[:5] == ["* title line", ".include head.spice", ".include cells.spice",
                         ".param code=17", ".param stop=1.5e-06"]
    assert lines[5] == ".include benches/regulating.spice"


def test_soft_minimum_follows_the_lower_input():
    assert trimmed.soft_minimum(1.0, 0.05) == pytest.approx(1.0 - 0.05 * np.log(1 + np.exp(-4)), abs=1e-9)
    assert trimmed.soft_minimum(1.4, 0.05) == pytest.approx(1.2, abs=1e-3)
    assert trimmed.soft_minimum(1.2, 0.05) == pytest.approx(1.2 - 0.05 * np.log(2), abs=1e-9)


def test_ldo_offset_is_vin_against_twice_the_reference():
    slope = 0.05
    light = 2 * trimmed.soft_minimum(1.03, slope) - 0.012
    full = 2 * trimmed.soft_minimum(1.14, slope) + 0.004
    found = {"ldo_light": light, "ldo_full": full, "ldo_light_reference": 1.03, "ldo_full_reference": 1.14}
    assert trimmed.ldo_offset(found, "0ua", slope) == pytest.approx(-0.012)
    assert trimmed.ldo_offset(found, "200ua", slope) == pytest.approx(0.004)
    with pytest.raises(KeyError):
        trimmed.ldo_offset({"ldo_light": light, "ldo_light_reference": 1.03}, "200ua", slope)
