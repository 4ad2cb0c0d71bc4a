import numpy as np

from measure import CLOCK_PERIOD, MeasureError, interval_mean

WINDOW_PERIODS = 10


def level_and_drift(time, value, stop, periods=WINDOW_PERIODS):
    """Mean of value over the whole clock periods that end at stop, and how far it
    moved from the mean over as many periods just before them."""
    window = periods * CLOCK_PERIOD
    level = interval_mean(time, value, stop - window, stop)
    earlier = interval_mean(time, value, stop - 2 * window, stop - window)
    return level, level - earlier


def show_drift(name, drift):
    """Print a drift in mV as a figure; rows of the configuration bound it, so
    that a run which has not settled fails there. A drift that could not be
    measured fails here."""
    if not np.isfinite(drift):
        raise MeasureError(f"{name}: the drift could not be measured")
    print(f"{name} = {1e3 * drift:.3g}")
