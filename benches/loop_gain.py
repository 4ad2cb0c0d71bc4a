from pathlib import Path

import numpy as np

import spice_run
from measure import MeasureError, read_wrdata

# READING THE NETLIST


def joined_lines(text):
    """Netlist lines with their continuations joined, comments kept."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def plain_words(words):
    """The leading words of a line that are not parameters."""
    plain = []
    for word in words:
        if "=" in word or word.lower() == "params:":
            break
        plain.append(word)
    return plain


def is_transistor(words):
    """Gate position of a MOS line (X of a kit fet, or M), else None."""
    plain = plain_words(words)
    name = plain[0].lower()
    if name.startswith("m") and len(plain) >= 6:
        return 2
    if name.startswith("x") and len(plain) == 6 and "fet" in plain[-1].lower():
        return 2
    return None


# BREAKING A LOOP AT A GATE


def break_gates(text, subcircuit, node, name):
    """Copy of a subcircuit under a new name, with every transistor gate on node
    moved to the new node NODE_load. Both nodes become ports at the end of the
    list, so the copy takes the instance's old nodes followed by the two."""
    load = f"{node}_load"
    body = None
    done = False
    for line in joined_lines(text):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == subcircuit.lower():
            if done:
                raise MeasureError(f"subcircuit {subcircuit} is defined twice")
            ports = plain_words(words[2:])
            if any(port.lower() in (node.lower(), load.lower()) for port in ports):
                raise MeasureError(f"{subcircuit}: {node} is a port already")
            rest = words[2 + len(ports):]
            body = [" ".join([".subckt", name, *ports, node, load, *rest])]
            moved = 0
        elif body is not None and not done:
            if keyword == ".ends":
                if moved == 0:
                    raise MeasureError(f"{subcircuit}: no transistor gate on {node}")
                body.append(f".ends {name}")
                done = True
            elif keyword.startswith(".subckt"):
                raise MeasureError(f"{subcircuit}: nested subcircuits are not read")
            else:
                gate = is_transistor(words) if not keyword.startswith("*") else None
                if gate is not None and words[gate].lower() == node.lower():
                    words[gate] = load
                    moved += 1
                body.append(" ".join(words))
    if body is None:
        raise MeasureError(f"no subcircuit {subcircuit}")
    if not done:
        raise MeasureError(f"subcircuit {subcircuit} is not closed")
    return "\n".join(body) + "\n"


# INJECTION AND LOOP GAIN

def loop_gain(driver, load, through):
    """Loop gain T at the break from the two runs (Middlebrook's general feedback
    theorem, in Tian's form). driver and load are the voltages either side of the
    series source in the voltage run, through is the current i(vinj) in the
    current run for a unit injected current. T is positive at DC for a
    negative-feedback loop."""
    driver, load, through = (np.asarray(value, dtype=complex) for value in (driver, load, through))
    if not (driver.shape == load.shape == through.shape) or driver.size < 2:
        raise MeasureError("the two injection runs do not match")
    if np.any(load == 0) or np.any(through == 0):
        raise MeasureError("an injection run shows no response")
    voltage_ratio = -driver / load
    load_current = -through
    current_ratio = (1 - load_current) / load_current
    denominator = voltage_ratio + current_ratio + 2
    if np.any(denominator == 0):
        raise MeasureError("the injection runs give no finite loop gain")
    return (voltage_ratio * current_ratio - 1) / denominator


def checked_loop_gain(frequency, gain):
    """Frequency, loop gain, magnitude in dB and phase in degrees unwrapped from the
    lowest frequency, where the loop gain must be positive and above unity."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if len(frequency) != len(gain) or len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("loop gain needs a rising frequency axis")
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise MeasureError("the loop gain holds a point that is zero or not finite")
    decibels = 20 * np.log10(np.abs(gain))
    if decibels[0] <= 0:
        raise MeasureError("the loop gain is below unity at the lowest frequency, so the loop is not active")
    if abs(np.angle(gain[0], deg=True)) > 90:
        raise MeasureError("the loop gain is not positive at the lowest frequency, so the break is not in a negative-feedback loop")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    return frequency, gain, decibels, phase


def interpolated(frequency, index, share):
    x0, x1 = np.log10(frequency[index]), np.log10(frequency[index + 1])
    return 10 ** (x0 + share * (x1 - x0))


def worst_margin(frequency, gain):
    """Crossover frequency and phase margin (degrees) at the downward unity
    crossing with the least margin. The phase is unwrapped from the lowest
    frequency, so a loop that gains again at high frequency is judged at its
    last crossing too."""
    frequency, gain, decibels, phase = checked_loop_gain(frequency, gain)
    crossings = np.nonzero((decibels[:-1] > 0) & (decibels[1:] <= 0))[0]
    if len(crossings) == 0:
        raise MeasureError("the loop gain never falls to unity")
    found = []
    for index in crossings:
        share = decibels[index] / (decibels[index] - decibels[index + 1])
        angle = phase[index] + share * (phase[index + 1] - phase[index])
        found.append((180.0 + angle, interpolated(frequency, index, share)))
    margin, crossover = min(found)
    return float(crossover), float(margin)


def worst_gain_margin(frequency, gain):
    """Frequency and gain margin (dB) where the unwrapped phase crosses -180
    degrees or another odd multiple of 180, at the crossing with the least
    margin. Where the phase never gets there, the frequency is None and the
    margin is the one at the last frequency, which bounds the true margin
    from below only if the loop gain keeps falling past the sweep."""
    frequency, gain, decibels, phase = checked_loop_gain(frequency, gain)
    turns = (phase + 180.0) / 360.0
    found = []
    for index in np.nonzero(np.floor(turns[:-1]) != np.floor(turns[1:]))[0]:
        level = max(np.floor(turns[index]), np.floor(turns[index + 1]))
        share = (turns[index] - level) / (turns[index] - turns[index + 1])
        magnitude = decibels[index] + share * (decibels[index + 1] - decibels[index])
        found.append((-magnitude, interpolated(frequency, index, share)))
    if not found:
        return None, float(-decibels[-1])
    margin, crossing = min(found)
    return float(crossing), float(margin)


def read_loop_gain(folder, prefix):
    """Frequency and loop gain from the two files of benches/loop_injection.spice,
    kept as PREFIX_voltage.txt and PREFIX_current.txt."""
    voltage = read_wrdata(folder / f"{prefix}_voltage.txt", ["driver_real", "driver_imag", "load_real", "load_imag"])
    current = read_wrdata(folder / f"{prefix}_current.txt", ["current_real", "current_imag"])
    if len(voltage["time"]) != len(current["time"]) or not np.allclose(voltage["time"], current["time"]):
        raise MeasureError(f"{prefix}: the two runs have different frequencies")
    gain = loop_gain(
        voltage["driver_real"] + 1j * voltage["driver_imag"],
        voltage["load_real"] + 1j * voltage["load_imag"],
        current["current_real"] + 1j * current["current_imag"],
    )
    return voltage["time"], gain


def run_injection(deck, name, folder, also=None):
    """Run a deck that includes benches/loop_injection.spice; return its log and
    the frequency and loop gain at its break. Its injection files are kept as
    loop_NAME_voltage.txt and loop_NAME_current.txt, other files as also maps
    them."""
    outputs = {"loop_voltage.txt": f"loop_{name}_voltage.txt", "loop_current.txt": f"loop_{name}_current.txt"}
    log = spice_run.run_keeping(deck, name, folder, {**outputs, **(also or {})})
    frequency, gain = read_loop_gain(Path(folder), f"loop_{name}")
    return log, frequency, gain


def print_margins(case, frequency, gain):
    """Print the low-frequency gain, crossover, phase margin and gain margin
    of one case; return the phase margin."""
    crossover, margin = worst_margin(frequency, gain)
    crossing, gain_margin = worst_gain_margin(frequency, gain)
    print(f"gain_{case}_db = {20 * np.log10(abs(gain[0])):.4g}")
    print(f"ugf_{case}_mhz = {crossover / 1e6:.4g}")
    print(f"pm_{case}_deg = {margin:.4g}")
    if crossing is None:
        print(f"note: {case}: the phase stays above -180 deg up to {frequency[-1] / 1e6:.4g} MHz, "
              f"so gm_{case}_min_db is the margin at the end of the sweep, a lower bound")
        print(f"gm_{case}_min_db = {gain_margin:.4g}")
    else:
        print(f"f180_{case}_mhz = {crossing / 1e6:.4g}")
        print(f"gm_{case}_db = {gain_margin:.4g}")
    return margin
