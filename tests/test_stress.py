import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import netlist  # noqa: E402
import ratings  # noqa: E402
import stress  # noqa: E402
from measure import MeasureError  # noqa: E402

LEAF = """
.subckt leaf IN OUT VDD VSS
XM1 OUT IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1
+ ad=0.58 m=1
XM2 OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 m=1
XC1 OUT MID sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
C2 MID VSS 1f m=1
XR1 MID VSS VSS sky130_fd_pr__res_high_po W=0.35 L=10 mult=1 m=1
.ends
"""

TOP = """
.subckt top A B VDD
x1 A net VDD 0 leaf
x2 net B VDD 0 leaf
.ends top
"""


def flat():
    subcircuits = netlist.read_subcircuits(LEAF, TOP)
    return netlist.flatten(subcircuits, "top", "xdut", {"a": "in", "b": "out", "vdd": "vdd"})


def test_flatten_maps_ports_and_inner_nets():
    devices = {device.path: device for device in flat()}
    assert set(devices) == {
        "xdut.x1.xm1", "xdut.x1.xm2", "xdut.x1.xc1", "xdut.x1.c2", "xdut.x1.xr1",
        "xdut.x2.xm1", "xdut.x2.xm2", "xdut.x2.xc1", "xdut.x2.c2", "xdut.x2.xr1",
    }
    assert devices["xdut.x1.xm1"].nodes == {"d": "xdut.net", "g": "in", "s": "vdd", "b": "vdd"}
    assert devices["xdut.x2.xm2"].nodes == {"d": "out", "g": "xdut.net", "s": "0", "b": "0"}
    assert devices["xdut.x2.xc1"].nodes == {"c0": "out", "c1": "xdut.x2.mid"}


def test_flatten_refuses_an_unknown_device():
    text = ".subckt bad A\nXQ1 A 0 0 sky130_fd_pr__npn_05v5 m=1\n.ends\n"
    with pytest.raises(MeasureError):
        netlist.flatten(netlist.read_subcircuits(text), "bad", "x", {"a": "a"})


def test_flatten_refuses_an_unrated_element():
    text = ".subckt bad A\nR1 A 0 1k\n.ends\n"
    with pytest.raises(MeasureError):
        netlist.flatten(netlist.read_subcircuits(text), "bad", "x", {"a": "a"})


def test_flatten_rates_a_well_junction():
    text = ".subckt wells VSS PW DN\ndpw PW DN pump_pw2dn area=1e-10\n.ends\n"
    devices = netlist.flatten(netlist.read_subcircuits(text), "wells", "x", {"vss": "0", "pw": "pw", "dn": "dn"})
    assert [(device.path, device.model, device.nodes) for device in devices] == [
        ("x.dpw", "junction", {"a": "pw", "c": "dn"})]
    found = {limit.what: limit for limit in ratings.limits_of(devices[0])}
    assert found["well forward"].high == "pw" and found["well forward"].limit == ratings.FORWARD


def test_flatten_refuses_a_diode_of_another_card():
    text = ".subckt bad A\nd1 A 0 someother area=1e-12\n.ends\n"
    with pytest.raises(MeasureError):
        netlist.flatten(netlist.read_subcircuits(text), "bad", "x", {"a": "a"})


def test_flatten_refuses_a_source():
    text = ".subckt bad A\nv1 A 0 0\n.ends\n"
    with pytest.raises(MeasureError):
        netlist.flatten(netlist.read_subcircuits(text), "bad", "x", {"a": "a"})


def test_flatten_refuses_a_port_count_mismatch():
    text = ".subckt top A\nx1 A 0 leaf\n.ends\n"
    with pytest.raises(MeasureError):
        netlist.flatten(netlist.read_subcircuits(LEAF, text), "top", "x", {"a": "a"})


def test_unclosed_subcircuit_fails():
    with pytest.raises(MeasureError):
        netlist.read_subcircuits(".subckt open A\nC1 A 0 1f\n")


def limits_of(path):
    device = {device.path: device for device in flat()}[path]
    return ratings.limits_of(device)


def test_nmos_limits():
    found = {limit.what: limit for limit in limits_of("xdut.x2.xm2")}
    assert found["VGS"].limit == 5.5 and found["VGS"].both_ways
    assert found["VDS"].limit == 11.0
    assert (found["forward drain"].high, found["forward drain"].low) == ("0", "out")
    assert found["forward drain"].limit == 0.3


def test_pmos_forward_bias_is_source_over_well():
    found = {limit.what: limit for limit in limits_of("xdut.x1.xm1")}
    assert (found["forward drain"].high, found["forward drain"].low) == ("xdut.net", "vdd")
    assert found["n-well to substrate"].limit == 11.0


def test_margins_pick_the_direction_and_the_rating():
    limits = limits_of("xdut.x2.xm2")
    extremes = {(limit.high, limit.low): (0.0, 0.0) for limit in limits}
    extremes[("xdut.net", "0")] = (-0.2, 6.0)
    extremes[("0", "out")] = (-10.0, 0.45)
    found = {limit.what: (margin, seen) for margin, limit, seen in ratings.margins(limits, extremes)}
    assert found["VGS"] == pytest.approx((-0.5, 6.0))
    assert found["forward drain"] == pytest.approx((-0.15, 0.45))


def test_margins_use_either_sign_of_a_gate_voltage():
    limits = limits_of("xdut.x2.xm2")
    for extreme in ((-6.0, 0.1), (-0.1, 6.0)):
        extremes = {(limit.high, limit.low): (0.0, 0.0) for limit in limits}
        extremes[("xdut.net", "0")] = extreme
        found = {limit.what: margin for margin, limit, _ in ratings.margins(limits, extremes)}
        assert found["VGS"] == pytest.approx(-0.5)


def test_margins_refuse_a_missing_pair():
    limits = limits_of("xdut.x2.xm2")
    with pytest.raises(MeasureError):
        ratings.margins(limits, {})


def test_read_extremes_refuses_garbled_and_missing_lines():
    pairs = [("a", "b"), ("c", "0")]
    found = stress.read_extremes("pair 0 -1 2\npair 1 0.5 3\n", pairs, "deck")
    assert found[("c", "0")] == (0.5, 3.0)
    with pytest.raises(MeasureError):
        stress.read_extremes("pair 0 -1 2\n", pairs, "deck")
    with pytest.raises(MeasureError):
        stress.read_extremes("pair 0 -1 two\npair 1 0 1\n", pairs, "deck")


def test_quoted_expressions_are_one_token():
    text = "\n".join([
        ".subckt q A B",
        "XM1 A B 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 ad='int((nf+1)/2) * W/nf * 0.29'",
        "+ pd = {2 * W}",
        ".ends",
    ])
    devices = netlist.flatten(netlist.read_subcircuits(text), "q", "x", {"a": "a", "b": "b"})
    assert devices[0].nodes == {"d": "a", "g": "b", "s": "0", "b": "0"}


def test_probes_save_every_node_and_measure_every_pair():
    pairs = [("a", "b"), ("c", "0")]
    text = stress.probes_include(["a", "b", "c"], pairs)
    saved = [word for line in text.splitlines() if line.startswith((".save", "+"))
             for word in line.split()[1:]]
    assert saved == ["a", "b", "c"]
    control = text.split(".control\n")[1].split(".endc")[0]
    assert control.index('v("a") - v("b")') < control.index('echo "pair 0') < control.index('v("c") - 0')
    assert 'echo "pair 1' in control


def test_setup_include_puts_models_and_cells_ahead_of_the_parameters():
    text = stress.setup_include("/run/header.spice", "/run/cells.spice", {"code": 31, "vout_start": "10.2954"})
    assert text.splitlines() == [
        ".include /run/header.spice", ".include /run/cells.spice", ".param code=31 vout_start=10.2954"]


def test_every_deck_includes_its_setup_first_and_its_probes():
    for name, deck in stress.DECKS.items():
        includes = [line.split()[1] for line in (stress.ROOT / "benches" / deck).read_text().splitlines()
                    if line.startswith(".include")]
        assert includes[0] == stress.SETUP, name
        assert includes[-1] == stress.PROBES, name


def test_run_deck_refuses_a_missing_deck_or_include(tmp_path, monkeypatch):
    env = {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": str(tmp_path / "run")}
    monkeypatch.setattr(stress, "ROOT", tmp_path)
    with pytest.raises(MeasureError):
        stress.run_deck("enable", {}, env, "")
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / stress.DECKS["enable"]).write_text(
        f"title\n.include {stress.SETUP}\n.tran 1n 1u\n.end\n")
    with pytest.raises(MeasureError):
        stress.run_deck("enable", {}, env, "")
    assert not (tmp_path / "run").exists()


def test_point_deck_reads_the_tap_of_each_trim_code():
    lines = (stress.ROOT / "benches" / stress.DECKS["trim_point"]).read_text().splitlines()
    ratios = {}
    for index, line in enumerate(lines):
        if line.startswith("let ratio ="):
            tap = line.split('"')[1]
            ratios[lines[index + 1].split("result ")[1].split("=")[0]] = tap
    assert ratios == {f"ratio{code}": f"xdut.xdiv.t[{31 - code}]" for code in stress.TRIM_CODES.values()}
