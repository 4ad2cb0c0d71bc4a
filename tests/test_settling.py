import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import settling  # noqa: E402
from measure import CLOCK_PERIOD, MeasureError  # noqa: E402

WINDOW = settling.WINDOW_PERIODS * CLOCK_PERIOD


def test_level_and_drift_of_a_ramp():
    time = np.linspace(0, 2e-6, 2001)
    value = 10 + 4e3 * time
    level, drift = settling.level_and_drift(time, value, 1.5e-6)
    assert level == pytest.approx(10 + 4e3 * (1.5e-6 - WINDOW / 2))
    assert drift == pytest.approx(4e3 * WINDOW)


def test_drift_keeps_its_sign():
    time = np.linspace(0, 2e-6, 2001)
    _, falling = settling.level_and_drift(time, 10 - 4e3 * time, 2e-6)
    _, rising = settling.level_and_drift(time, 10 + 2e3 * time, 2e-6)
    assert falling == pytest.approx(-4e3 * WINDOW)
    assert rising == pytest.approx(2e3 * WINDOW)


def test_ripple_of_whole_periods_gives_no_drift():
    time = np.linspace(0, 1e-6, 40001)
    value = 10 + 0.02 * np.sin(2 * np.pi * time / CLOCK_PERIOD)
    level, drift = settling.level_and_drift(time, value, 1e-6)
    assert level == pytest.approx(10, abs=1e-6)
    assert drift == pytest.approx(0, abs=1e-6)


def test_drift_needs_two_windows_inside_the_run():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        settling.level_and_drift(time, np.ones_like(time), 1.5 * WINDOW)
    with pytest.raises(MeasureError):
        settling.level_and_drift(time, np.ones_like(time), 1.1e-6)


def test_show_drift_prints_millivolts_with_their_sign(capsys):
    settling.show_drift("drift_mv", -0.4e-3)
    settling.show_drift("drift_mv", 2.5e-3)
    assert capsys.readouterr().out == "drift_mv = -0.4\ndrift_mv = 2.5\n"


def test_show_drift_fails_a_drift_that_was_not_measured():
    for drift in (float("nan"), float("inf")):
        with pytest.raises(MeasureError):
            settling.show_drift("drift_mv", drift)
