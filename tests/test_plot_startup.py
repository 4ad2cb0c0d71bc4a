import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import plot_startup  # noqa: E402
from measure import MeasureError  # noqa: E402


def test_enable_time_is_read_with_its_suffix():
    deck = "title\n.param t_enable=0.2u t_disable=1 code=16\n"
    assert plot_startup.enable_time(deck) == pytest.approx(0.2e-6)


def test_enable_time_without_a_suffix_is_in_seconds():
    assert plot_startup.enable_time(".param t_disable=1 t_enable=3e-6\n") == pytest.approx(3e-6)


def test_the_startup_deck_sets_its_enable():
    deck = (Path(__file__).resolve().parents[1] / "benches" / "startup.sp").read_text()
    assert plot_startup.enable_time(deck) == pytest.approx(0.2e-6)


def test_a_deck_without_enable_fails():
    with pytest.raises(MeasureError):
        plot_startup.enable_time(".param t_disable=1\n")


def test_a_deck_setting_enable_twice_fails():
    with pytest.raises(MeasureError):
        plot_startup.enable_time(".param t_enable=1u\n.param t_enable=2u\n")
