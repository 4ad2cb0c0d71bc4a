import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def enable_time(deck_text):
    """EN's rising edge, from the deck's own t_enable parameter."""
    found = re.findall(r"^\.param\b.*?\bt_enable\s*=\s*([0-9.eE+-]+)([fpnum]?)\b", deck_text,
                       flags=re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise MeasureError("the deck does not set t_enable once")
    number, suffix = found[0]
    return float(number) * SUFFIXES[suffix.lower()]


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plot_startup.py STARTUP_TXT DECK PNG")
    enable = enable_time(Path(sys.argv[2]).read_text())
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
    bottom.set_xlabel(f"time from start of run, us (EN rises at {1e6 * enable:.3g} us)")
    bottom.grid(alpha=0.3)
    for axis in (top, bottom):
        axis.axvline(1e6 * enable, color="grey", linewidth=0.6, linestyle="--")
    figure.tight_layout()
    figure.savefig(sys.argv[3])


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"error: {error}")
