import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import loop_gain  # noqa: E402
import spice_run  # noqa: E402

DECK = Path(__file__).resolve().parent / "clamp_loop.sp"
CASES = {"ramp": {"ss_level": 0.6, "vfb_level": 0.3}, "end": {"ss_level": "{vdd}", "vfb_level": 1.0}}


def main():
    env = spice_run.environment()
    folder = Path(env["SIGNOFF_DIR"])
    spice_run.link_includes(env, folder)
    cells = Path(env["SIGNOFF_NETLIST"]).read_text()
    (folder / "outer_amp_clamp.spice").write_text(
        loop_gain.break_gates(cells, "outer_amp", "clamp_sense", "outer_amp_clamp"))
    cpu = 0.0

    for case, values in CASES.items():
        deck = spice_run.filled(DECK.read_text(), values)
        log, frequency, gain = loop_gain.run_injection(deck, case, folder)
        cpu += spice_run.cpu_seconds(log)
        point = spice_run.results(log, case)
        print(f"vref_ldo_{case}_v = {point['level']:.4g}")
        print(f"vin_{case}_v = {point['supply']:.4g}")
        loop_gain.print_margins(case, frequency, gain)
    print(f"cpu_s = {cpu:.4g}")


if __name__ == "__main__":
    spice_run.guarded(main)
