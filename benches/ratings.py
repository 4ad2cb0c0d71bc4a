from dataclasses import dataclass

from measure import MeasureError

THICK_GATE = 5.5
THICK_DRAIN = 11.0
THICK_BODY = 5.5
THIN_ANY = 1.95
MIM = 5.0
WELL = 11.0
FORWARD = 0.3


@dataclass(frozen=True)
class Limit:
    """v(high) - v(low) must stay at or below limit; with both_ways the
    difference may not exceed it in either direction."""
    device: str
    what: str
    high: str
    low: str
    limit: float
    both_ways: bool = False


def thick_mos(device, nodes, polarity):
    d, g, s, b = nodes["d"], nodes["g"], nodes["s"], nodes["b"]
    limits = [
        Limit(device, "VGS", g, s, THICK_GATE, True),
        Limit(device, "VGD", g, d, THICK_GATE, True),
        Limit(device, "VDS", d, s, THICK_DRAIN, True),
    ]
    if polarity == "n":
        limits += [
            Limit(device, "reverse VBS", s, b, THICK_BODY),
            Limit(device, "reverse VBD", d, b, THICK_BODY),
            Limit(device, "forward source", b, s, FORWARD),
            Limit(device, "forward drain", b, d, FORWARD),
        ]
    else:
        limits += [
            Limit(device, "reverse VBS", b, s, THICK_BODY),
            Limit(device, "reverse VBD", b, d, THICK_BODY),
            Limit(device, "forward source", s, b, FORWARD),
            Limit(device, "forward drain", d, b, FORWARD),
            Limit(device, "n-well to substrate", b, "0", WELL),
        ]
    return limits


def thin_mos(device, nodes, polarity):
    names = ("d", "g", "s", "b")
    limits = []
    for first in range(4):
        for second in range(first + 1, 4):
            a, b = names[first], names[second]
            limits.append(Limit(device, f"V{a.upper()}{b.upper()}", nodes[a], nodes[b], THIN_ANY, True))
    if polarity == "n":
        limits += [
            Limit(device, "forward source", nodes["b"], nodes["s"], FORWARD),
            Limit(device, "forward drain", nodes["b"], nodes["d"], FORWARD),
        ]
    else:
        limits += [
            Limit(device, "forward source", nodes["s"], nodes["b"], FORWARD),
            Limit(device, "forward drain", nodes["d"], nodes["b"], FORWARD),
            Limit(device, "n-well to substrate", nodes["b"], "0", WELL),
        ]
    return limits


def limits_of(device):
    """Every rated voltage of one device; resistors and the estimated parasitic
    capacitors carry no rating."""
    model, nodes = device.model, device.nodes
    if model == "nfet_g5v0d10v5":
        return thick_mos(device.path, nodes, "n")
    if model == "pfet_g5v0d10v5":
        return thick_mos(device.path, nodes, "p")
    if model == "nfet_01v8":
        return thin_mos(device.path, nodes, "n")
    if model == "pfet_01v8":
        return thin_mos(device.path, nodes, "p")
    if model in ("cap_mim_m3_1", "cap_mim_m3_2"):
        return [Limit(device.path, "MIM", nodes["c0"], nodes["c1"], MIM, True)]
    if model.startswith("model__parasitic__diode") or model == "junction":
        return [
            Limit(device.path, "well reverse", nodes["c"], nodes["a"], WELL),
            Limit(device.path, "well forward", nodes["a"], nodes["c"], FORWARD),
        ]
    if model in ("res_high_po", "capacitor"):
        return []
    raise MeasureError(f"{device.path}: no ratings known for {model}")


def margins(limits, extremes):
    """Margin of each limit from the extremes (lowest, highest) of v(high) - v(low)."""
    result = []
    for limit in limits:
        key = (limit.high, limit.low)
        if key not in extremes:
            raise MeasureError(f"no waveform for {limit.device} {limit.what}")
        lowest, highest = extremes[key]
        seen = max(highest, -lowest) if limit.both_ways else highest
        result.append((limit.limit - seen, limit, seen))
    return result
