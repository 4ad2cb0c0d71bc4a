import math

import numpy as np

CLOCK_PERIOD = 25e-9
OVERSHOOT_THRESHOLD = 0.020


class MeasureError(ValueError):
    pass


# WAVEFORM FILES

def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not header or not rows:
        raise MeasureError(f"{path} holds no data")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    if any(len(row) != len(header) for row in rows):
        raise MeasureError(f"{path} has rows of the wrong length")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path} holds a value that is not a number") from error
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")
    columns = {name: table[:, header.index(name)] for name in header}
    time = columns[header[0]]
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise MeasureError(f"{path} has no rising time axis")
    columns["time"] = time
    return columns


def _check(time, *signals):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2:
        raise MeasureError("a waveform needs at least two samples")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time must not run backwards")
    out = [time]
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.shape != time.shape:
            raise MeasureError("signal and time differ in length")
        if not np.all(np.isfinite(signal)):
            raise MeasureError("signal holds a value that is not finite")
        out.append(signal)
    return out


def _window(time, start, stop):
    if stop <= start:
        raise MeasureError(f"empty window {start} to {stop}")
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise MeasureError(f"window {start} to {stop} lies outside the run")
    return (time >= start) & (time <= stop)


def whole_periods(start, stop, period=CLOCK_PERIOD):
    """Latest window of whole clock periods that ends at stop and starts after start."""
    count = math.floor((stop - start) / period + 1e-9)
    if count < 1:
        raise MeasureError("the window is shorter than one clock period")
    return stop - count * period, stop


# CLOCK AVERAGING

def interval_mean(time, value, start, stop):
    """Exact mean of a piecewise-linear waveform over [start, stop]."""
    time, value = _check(time, value)
    _window(time, start, stop)
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    level = np.interp(grid, time, value)
    return float(np.trapezoid(level, grid) / (stop - start))


def clock_average(time, value, period=CLOCK_PERIOD):
    """Moving mean over one clock period, defined from time[0] + period on."""
    time, value = _check(time, value)
    if time[-1] - time[0] < period:
        raise MeasureError("the run is shorter than one clock period")
    integral = np.concatenate(([0.0], np.cumsum(0.5 * (value[1:] + value[:-1]) * np.diff(time))))
    keep = time >= time[0] + period
    ends = time[keep]
    starts = ends - period
    mean = (integral[keep] - np.interp(starts, time, integral)) / period
    return ends, mean


# STEP RESPONSE

def settle_time(time, average, final, band, start):
    """Time from start until the averaged signal stays within band (a fraction) of final."""
    time, average = _check(time, average)
    if start > time[-1]:
        raise MeasureError("settling starts after the run")
    after = time >= start
    outside = after & (np.abs(average - final) > band * abs(final))
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    if last == len(time) - 1:
        return float(time[-1] - start)
    return float(time[last + 1] - start)


def droop(time, value, step_time, level_before):
    """Lowest output after the step, below the level it held before the step."""
    time, value = _check(time, value)
    after = time >= step_time
    if not np.any(after):
        raise MeasureError("the step lies after the run")
    lowest = int(np.argmin(np.where(after, value, np.inf)))
    return float(level_before - value[lowest]), float(time[lowest])


def overshoot(time, average, final, start, threshold=OVERSHOOT_THRESHOLD):
    """Highest excursion of the averaged output above final after start, and how many
    separate excursions exceed final by more than threshold."""
    time, average = _check(time, average)
    after = time >= start
    if not np.any(after):
        raise MeasureError("overshoot window lies after the run")
    excess = average[after] - final
    above = excess > threshold
    rises = int(np.count_nonzero(above[1:] & ~above[:-1]) + (1 if above[0] else 0))
    return float(max(excess.max(), 0.0)), rises


# STEADY STATE

def peak_to_peak(time, value, start, stop):
    time, value = _check(time, value)
    inside = _window(time, start, stop)
    level = value[inside]
    return float(level.max() - level.min())


def efficiency(time, output_power, input_power, start, stop):
    """Output over input power, both averaged over the same window."""
    time, output_power, input_power = _check(time, output_power, input_power)
    drawn = interval_mean(time, input_power, start, stop)
    if drawn <= 0:
        raise MeasureError("no power drawn from the supplies")
    return interval_mean(time, output_power, start, stop) / drawn


# TIMING

def crossings(time, value, level, rising=True):
    """Interpolated times where value crosses level in one direction."""
    time, value = _check(time, value)
    below = value < level
    if rising:
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        index = np.nonzero(~below[:-1] & below[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def phase_skew(time, first, second, level, start):
    """Worst time between a rising edge of one phase and the nearest falling edge of the
    other at the same level, over both directions."""
    worst = 0.0
    found = 0
    for rising_phase, falling_phase in ((first, second), (second, first)):
        up = crossings(time, rising_phase, level, rising=True)
        down = crossings(time, falling_phase, level, rising=False)
        up = up[up >= start]
        down = down[down >= start]
        if len(up) == 0 or len(down) == 0:
            continue
        for edge in up:
            nearest = down[np.argmin(np.abs(down - edge))]
            worst = max(worst, abs(edge - nearest))
            found += 1
    if found == 0:
        raise MeasureError("the phases have no edges after start")
    return worst


def linear_fit(x, y):
    """Slope and intercept of a least-squares line."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) < 2 or len(x) != len(y) or np.ptp(x) == 0:
        raise MeasureError("a line needs two distinct points")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


# LOOP GAIN

def loop_gain_from_closed_loop(response):
    """Loop gain T from a closed-loop response H normalised to its first point,
    H / H(0) = T / (1 + T), for every point after the first. The loop gain must be
    large at the first point."""
    response = np.asarray(response, dtype=complex)
    if len(response) < 3 or not np.all(np.isfinite(response)) or response[0] == 0:
        raise MeasureError("the closed-loop response holds no usable points")
    normalised = response[1:] / response[0]
    if np.any(normalised == 1):
        raise MeasureError("the closed-loop response is flat, so no loop gain shows")
    return normalised / (1 - normalised)


def phase_margin(frequency, gain):
    """Crossover frequency and phase margin (degrees) of a loop gain, at its first
    fall through unity. The phase is read at the crossover alone, because a loop
    gain recovered from a closed-loop response is noisy where it is large."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if len(frequency) != len(gain) or len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("loop gain needs a rising frequency axis")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError("the loop gain is below unity at the lowest frequency")
    below = np.nonzero(magnitude <= 1)[0]
    if len(below) == 0:
        raise MeasureError("the loop gain never falls to unity")
    index = below[0]
    x0, x1 = np.log10(frequency[index - 1]), np.log10(frequency[index])
    y0, y1 = np.log10(magnitude[index - 1]), np.log10(magnitude[index])
    share = y0 / (y0 - y1)
    crossover = 10 ** (x0 + share * (x1 - x0))
    at_crossover = gain[index - 1] + share * (gain[index] - gain[index - 1])
    angle = np.degrees(np.angle(at_crossover))
    if angle > 0:
        angle -= 360.0
    return float(crossover), float(180.0 + angle)
