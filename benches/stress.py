import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import netlist  # noqa: E402
import ratings  # noqa: E402
import spice_run  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TOP_PORTS = "vdd vdd18 0 vout vref clk en test trim4 trim3 trim2 trim1 trim0 cmp_clk cmp_out"

# Enable with 200 uA, release the load, then power down.
ENABLE_DECK = """stress, enable, load release and power-down
.include {header}
.include {netlist}
.param t_enable=0.2u t_disable=8u t_reference=1 reference_step=0 t_test=1 t_test_end=2 code=16
.include {root}/benches/stimulus.spice

* 200 uA with 0.5 V of compliance, released in 10 ns at 6 us
bload vout 0 i = 200u * tanh(max(v(vout), 0) / 0.5) * (1 - min(max((time - 6u) / 10n, 0), 1))

.tran 1n 10u
.control
save {saves}
run
{extremes}
.endc
.end
"""

# The tester's sequence: EN, then TEST, then 10.0 V forced through a relay,
# released, and TEST low. The code sets the untrimmed output high or low.
TRIM_DECK = """stress, trim entry and exit with code {code}
.include {header}
.include {netlist}
.param t_enable=0.2u t_disable=1 t_reference=1 reference_step=0 t_test=6.2u t_test_end=9u code={code}
.include {root}/benches/stimulus.spice

vforce force 0 10
vrelay relay 0 pwl(0 0 6.5u 0 6.51u 1 8.5u 1 8.51u 0)
srelay force vout relay 0 relay_model
.model relay_model sw vt=0.5 vh=0.1 ron=10 roff=1e12

.tran 1n 12u
.control
save {saves}
run
{extremes}
.endc
.end
"""

# The trim state as a DC point.
POINT_DECK = """stress, DC point of trim entry with 10.0 V forced
.include {header}
.include {netlist}
.param code=16
.include {root}/benches/trim_state.spice

* The stopped pump has no DC path to its stage nodes, which hold the charge
* the pumping left; start the solution from that latched state with PH1 high.
.nodeset v(xdut.xpump.n1)=4.2 v(xdut.xpump.n2)=6.3 v(xdut.xpump.n3)=8.4
+ v(xdut.xpump.a1)=4.2 v(xdut.xpump.a2)=6.3 v(xdut.xpump.a3)=8.4 v(xdut.xpump.a4)=10
+ v(xdut.xpump.b1)=2.1 v(xdut.xpump.b2)=4.2 v(xdut.xpump.b3)=6.3 v(xdut.xpump.b4)=8.4

.control
save {saves}
op
{extremes}
.endc
.end
"""


def devices(netlist_path):
    texts = [Path(netlist_path).read_text(), (ROOT / "spice" / "coolpump.spice").read_text()]
    subcircuits = netlist.read_subcircuits(*texts)
    ports = subcircuits["coolpump"][0]
    bench_nodes = TOP_PORTS.split()
    if len(ports) != len(bench_nodes):
        raise MeasureError("the bench and coolpump disagree on the ports")
    return netlist.flatten(subcircuits, "coolpump", "xdut", dict(zip(ports, bench_nodes)))


def vector(node):
    return "0" if node == "0" else f'v("{node}")'


def extremes_script(pairs):
    lines = []
    for index, (high, low) in enumerate(pairs):
        lines.append(f"let d = {vector(high)} - {vector(low)}")
        lines.append("let lo = vecmin(d)")
        lines.append("let hi = vecmax(d)")
        lines.append(f'echo "pair {index} $&lo $&hi"')
    return "\n".join(lines)


def read_extremes(log, pairs, name):
    found = {}
    for line in log.splitlines():
        if line.startswith("pair "):
            words = line.split()
            if len(words) != 4:
                raise MeasureError(f"{name}: cannot read '{line}'")
            try:
                found[int(words[1])] = (float(words[2]), float(words[3]))
            except ValueError as error:
                raise MeasureError(f"{name}: cannot read '{line}'") from error
    if len(found) != len(pairs):
        raise MeasureError(f"{name}: {len(pairs) - len(found)} voltage pairs were not measured")
    return {pairs[index]: value for index, value in found.items()}


def main():
    env = spice_run.environment()
    folder = Path(env["SIGNOFF_DIR"])
    limits = [limit for device in devices(env["SIGNOFF_NETLIST"]) for limit in ratings.limits_of(device)]
    pairs = sorted({(limit.high, limit.low) for limit in limits})
    nodes = sorted({node for pair in pairs for node in pair if node != "0"})
    common = {
        "header": env["SIGNOFF_HEADER"],
        "netlist": env["SIGNOFF_NETLIST"],
        "root": ROOT,
        "saves": " ".join(nodes),
        "extremes": extremes_script(pairs),
    }
    runs = {
        "enable": ENABLE_DECK.format(**common),
        "trim_high": TRIM_DECK.format(code=31, **common),
        "trim_low": TRIM_DECK.format(code=0, **common),
        "trim_point": POINT_DECK.format(**common),
    }
    # The decks run side by side, each in a folder of its own, because every
    # run rewrites the .spiceinit that a starting ngspice reads.
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        logs = dict(zip(runs, pool.map(lambda item: spice_run.run(item[1], item[0], folder / item[0]), runs.items())))
    worst = None
    cpu = 0.0
    for name, log in logs.items():
        cpu += spice_run.cpu_seconds(log)
        found = ratings.margins(limits, read_extremes(log, pairs, name))
        least = min(found, key=lambda item: item[0])
        margin, limit, seen = least
        print(f"least margin in {name}: {margin:.3f} V, {limit.device} {limit.what} "
              f"{seen:.3f} V against {limit.limit} V")
        if worst is None or margin < worst[0]:
            worst = (margin, limit, seen, name)
    margin, limit, seen, name = worst
    print(f"device with the least margin: {limit.device} {limit.what} in {name}")
    print(f"devices checked: {len({item.device for item in limits})}, limits: {len(limits)}")
    print(f"margin_v = {margin:.4g}")
    print(f"cpu_s = {cpu:.4g}")


if __name__ == "__main__":
    spice_run.guarded(main)
