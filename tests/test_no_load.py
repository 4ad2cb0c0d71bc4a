import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import no_load  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def test_every_meter_sits_on_the_top_level():
    top, names = no_load.metered_top((ROOT / "spice/coolpump.spice").read_text())
    assert names == ["shift", "bias", "soft", "amp", "ldo", "cmp", "clock", "pump", "ph1", "ph2", "div", "load"]
    lines = top.splitlines()
    assert "vsense_pump VIN METER_PUMP 0" in lines
    assert "vsense_ph2 PH2 METER_PH2 0" in lines
    pump = next(line for line in lines if line.startswith("xpump "))
    assert pump.split()[1:5] == ["METER_PUMP", "METER_PH1", "METER_PH2", "VOUT"]
    assert lines.index("vsense_load VOUT METER_LOAD 0") < lines.index(".ends coolpump")


def test_a_missing_instance_fails():
    with pytest.raises(MeasureError):
        no_load.metered_top("* top\n.subckt coolpump VDD\nxbias VDD 0 bias\n.ends coolpump\n")


def metered_run(ph_amplitude=1e-3):
    time = np.linspace(0, 1e-6, 40001)
    period = 25e-9
    flat = lambda value: np.full_like(time, value)
    data = {"time": time, "i(vdd)": flat(-1.0e-3), "i(vdd18)": flat(-2e-6), "v(vout)": flat(10.0)}
    currents = {"shift": 20e-6, "bias": 5e-6, "soft": 6e-6, "amp": 14e-6, "ldo": 0.9e-3, "cmp": 0.0,
                "clock": 0.3e-3, "pump": 0.5e-3, "div": 4e-6, "load": 5e-6}
    for name, value in currents.items():
        data[f"i(v.xdut.vsense_{name})"] = flat(value)
    wave = ph_amplitude * np.sin(2 * np.pi * time / period)
    data["i(v.xdut.vsense_ph1)"] = wave
    data["i(v.xdut.vsense_ph2)"] = -wave
    return data


def test_breakdown_splits_the_driver_charge_between_clock_and_pump():
    parts, total = no_load.breakdown(metered_run(), 0, 1e-6)
    phases = 2 * 1e-3 / np.pi
    assert parts["clock_ma"] == pytest.approx(0.3e-3 - phases, rel=1e-3)
    assert parts["pump_stray_ma"] == pytest.approx(0.5e-3 + phases - 5 * 9e-6, rel=1e-3)
    assert parts["ldo_ma"] == pytest.approx(0.1e-3)
    assert parts["divider_ma"] == pytest.approx(20e-6)
    assert parts["vdd18_ma"] == pytest.approx(2e-6)
    assert total == pytest.approx(1.002e-3)


def test_breakdown_needs_every_meter():
    data = metered_run()
    del data["i(v.xdut.vsense_ph2)"]
    with pytest.raises(KeyError):
        no_load.breakdown(data, 0, 1e-6)
