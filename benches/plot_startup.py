import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_startup.py STARTUP_TXT PNG")
    data = measure.read_wrdata(sys.argv[1], ["v(vout)", "v(xdut.vin)", "iload"])
    time = data["time"] * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=100)
    top.plot(time, data["v(vout)"], linewidth=0.6, label="VOUT")
    top.plot(time, data["v(xdut.vin)"], linewidth=0.6, label="VIN")
    top.set_ylabel("V")
    top.legend(loc="lower right")
    top.grid(alpha=0.3)
    bottom.plot(time, data["iload"] * 1e6, linewidth=0.8, color="tab:green")
    bottom.set_ylabel("load, uA")
    bottom.set_xlabel("time from start of run, us (EN rises at 1 us)")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
