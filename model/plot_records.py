import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))

import run  # noqa: E402

SHOWN_BURSTS = 3


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_records.py BURSTS_TRACE PNG")
    period = run.BURST_ON_NS + run.BURST_OFF_NS
    end = run.ENABLE_NS + SHOWN_BURSTS * period
    trace = run.read_trace(sys.argv[1], end)
    shown = trace["time_ns"] <= end
    time = trace["time_ns"][shown] / 1e3

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=100)
    top.plot(time, trace["vout"][shown], linewidth=0.8, label="VOUT")
    top.plot(time, trace["vin"][shown], linewidth=0.8, label="VIN")
    top.set_ylabel("V")
    top.legend(loc="center right")
    top.grid(alpha=0.3)
    bottom.plot(time, trace["iload"][shown] * 1e6, linewidth=0.8, color="tab:green")
    bottom.set_ylabel("load, uA")
    bottom.set_xlabel("time, us (model, first three bursts)")
    bottom.grid(alpha=0.3)
    for burst in range(SHOWN_BURSTS):
        enable = (run.ENABLE_NS + burst * period) / 1e3
        for axis in (top, bottom):
            axis.axvspan(enable, enable + run.BURST_ON_NS / 1e3, color="grey", alpha=0.12, linewidth=0)
    figure.tight_layout()
    figure.savefig(sys.argv[2])


if __name__ == "__main__":
    try:
        main()
    except run.ModelError as error:
        sys.exit(f"error: {error}")
