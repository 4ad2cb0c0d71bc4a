import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import netlist  # noqa: E402
import ratings  # noqa: E402
import settling  # noqa: E402
import spice_run  # noqa: E402
from measure import CLOCK_PERIOD, MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TOP_PORTS = "vdd vdd18 0 vout vref clk en test trim4 trim3 trim2 trim1 trim0 cmp_clk cmp_out"
TRIM_CODES = {"trim_high": 31, "trim_low": 0}
REFERENCE = 1.2
REGULATING = 1.5e-6  # from the starting state to TEST rising
DECKS_AT_ONCE = 2

DECKS = {"enable": "stress_enable.sp", "trim_high": "stress_trim.sp", "trim_low": "stress_trim.sp",
         "trim_point": "stress_point.sp"}
SETUP = "stress_setup.spice"  # models, cells and .param lines, included first
PROBES = "stress_probes.spice"  # saves and extremes, included last


def setup_include(header, netlist_path, params):
    lines = [f".include {header}", f".include {netlist_path}"]
    if params:
        lines.append(".param " + " ".join(f"{name}={value}" for name, value in params.items()))
    return "\n".join(lines) + "\n"


def probes_include(nodes, pairs):
    lines = []
    for start in range(0, len(nodes), 10):
        lines.append((".save " if start == 0 else "+ ") + " ".join(nodes[start:start + 10]))
    return "\n".join(lines + [".control", extremes_script(pairs), ".endc"]) + "\n"


def run_deck(name, params, env, probes):
    """Run a deck of benches/ in a folder of its own, beside its two includes."""
    path = ROOT / "benches" / DECKS[name]
    try:
        deck = path.read_text()
    except OSError as error:
        raise MeasureError(f"{name}: cannot read {path}: {error}") from error
    for include in (SETUP, PROBES):
        if f".include {include}" not in deck:
            raise MeasureError(f"{name}: {path.name} does not include {include}")
    folder = Path(env["SIGNOFF_DIR"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / SETUP).write_text(setup_include(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], params))
    (folder / PROBES).write_text(probes)
    return spice_run.run(deck, name, folder)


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
    limits = [limit for device in devices(env["SIGNOFF_NETLIST"]) for limit in ratings.limits_of(device)]
    pairs = sorted({(limit.high, limit.low) for limit in limits})
    nodes = sorted({node for pair in pairs for node in pair if node != "0"})
    taps = [f"xdut.xdiv.t[{31 - code}]" for code in TRIM_CODES.values()]
    if not set(taps + ["vout"]) <= set(nodes):
        raise MeasureError("the output and the divider taps of the trim codes are not among the rated nodes")
    probes = probes_include(nodes, pairs)

    # The DC point runs first, because the trim decks start from the outputs
    # that its divider ratios give.
    logs = {"trim_point": run_deck("trim_point", {}, env, probes)}
    ratios = spice_run.results(logs["trim_point"], "trim_point")
    runs = {"enable": {}}
    for name, code in TRIM_CODES.items():
        if f"ratio{code}" not in ratios:
            raise MeasureError(f"trim_point: no divider ratio for code {code}")
        runs[name] = {
            "code": code,
            "vout_start": f"{REFERENCE / ratios[f'ratio{code}']:.4f}",
            "t_test": f"{REGULATING:.6g}",
            "drift_window": f"{settling.WINDOW_PERIODS * CLOCK_PERIOD:.6g}",
        }

    # Every run rewrites the .spiceinit that a starting ngspice reads, so each
    # deck has a folder of its own. Two at a time leave the cores to the
    # other benches that signoff runs beside this one.
    with ThreadPoolExecutor(max_workers=DECKS_AT_ONCE) as pool:
        logs.update(zip(runs, pool.map(lambda item: run_deck(*item, env, probes), runs.items())))
    for name in TRIM_CODES:
        levels = spice_run.results(logs[name], name)
        if not {"earlier", "entry"} <= set(levels):
            raise MeasureError(f"{name}: the output levels before TEST were not measured")
        settling.show_drift(f"drift_{name}_mv", levels["entry"] - levels["earlier"])

    worst = None
    cpu = 0.0
    for name in DECKS:
        log = logs[name]
        cpu += spice_run.cpu_seconds(log)
        print(f"CPU of {name}: {spice_run.cpu_seconds(log):.4g} s")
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
