import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import loop_gain  # noqa: E402
import spice_run  # noqa: E402

DECK = Path(__file__).resolve().parent / "limit_loop.sp"
CASES = {
    "short": {"choke": 0, "hold_level": 0},
    "startup_low": {"choke": 1e3, "hold_level": 1.0},
    "startup_high": {"choke": 1e3, "hold_level": 1.8},
}


def main():
    env = spice_run.environment()
    folder = Path(env["SIGNOFF_DIR"])
    spice_run.link_includes(env, folder)
    cells = Path(env["SIGNOFF_NETLIST"]).read_text()
    (folder / "ldo_sns.spice").write_text(loop_gain.break_gates(cells, "ldo", "sns", "ldo_sns"))
    cpu = 0.0

    for case, values in CASES.items():
        deck = spice_run.filled(DECK.read_text(), values)
        log, frequency, gain = loop_gain.run_injection(deck, case, folder)
        cpu += spice_run.cpu_seconds(log)
        point = spice_run.results(log, case)
        print(f"limit_{case}_ma = {point['current'] * 1e3:.4g}")
        loop_gain.print_margins(case, frequency, gain)
    print(f"cpu_s = {cpu:.4g}")


if __name__ == "__main__":
    spice_run.guarded(main)
