import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import loop_gain  # noqa: E402
import measure  # noqa: E402
import settling  # noqa: E402
import spice_run  # noqa: E402
from measure import MeasureError  # noqa: E402

BENCHES = Path(__file__).resolve().parent
STAGES = 4
LOADS = {"light": 0.0, "full": 200e-6}
VIN = {"light": 2.05, "full": 2.30}

# starting output of a pump run, below (STAGES + 1) VIN
DEFICIT = 0.35  # V at no load
ROUT = 5e3  # ohm

# The supply current over the last ten clock periods of a pump run must agree
# with the ten before within this share, else the run has not settled.

# in trim mode the pump stops with PH1 high and VIN carries only the LDO's
# own decoupling and the TEST bleeder; VIN sits near 2.1 V there
TRIM_VIN = 2.1


# DECKS

def deck(name, values=None):
    text = (BENCHES / f"ldo_loop_{name}.sp").read_text()
    return spice_run.filled(text, values or {})


def run_ac(folder, case, values):
    """CPU time, frequency and loop gain at FB of one AC deck; its closed-loop
    response is kept as closed_CASE.txt."""
    log, frequency, gain = loop_gain.run_injection(
        deck("ac", values), f"ac_{case}", folder, {"closed.txt": f"closed_{case}.txt"})
    return spice_run.cpu_seconds(log), frequency, gain


def run_pump(folder, load, values):
    """Averages of a pump run over its last ten clock periods, and the CPU time."""
    name = f"pump_{load}"
    log = spice_run.run_keeping(deck("pump", values), name, folder, {"pump.txt": f"{name}.txt"})
    cpu = spice_run.cpu_seconds(log)
    data = measure.read_wrdata(folder / f"{name}.txt", ["i(vin)", "i(vmeter)", "v(vout)"])
    time = data["time"]
    supply, change = settling.level_and_drift(time, -data["i(vin)"], time[-1])
    start = time[-1] - settling.WINDOW_PERIODS * measure.CLOCK_PERIOD
    averages = {
        "supply": supply,
        "drift": change / supply,
        "output": measure.interval_mean(time, data["i(vmeter)"], start, time[-1]),
        "level": measure.interval_mean(time, data["v(vout)"], start, time[-1]),
    }
    return averages, cpu


# BENCH

def main():
    env = spice_run.environment()
    folder = Path(env["SIGNOFF_DIR"])
    spice_run.link_includes(env, folder)
    cells = Path(env["SIGNOFF_NETLIST"]).read_text()
    (folder / "ldo_fb.spice").write_text(loop_gain.break_gates(cells, "ldo", "fb", "ldo_fb"))
    cpu = 0.0

    log = spice_run.run(deck("load_cap"), "load_cap", folder)
    cpu += spice_run.cpu_seconds(log)
    output_capacitance = spice_run.results(log, "load_cap")["capacitance"]

    # PUMP RUNS
    runs = {}
    for load, current in LOADS.items():
        start = (STAGES + 1) * VIN[load] - DEFICIT - ROUT * current
        values = {"vin_level": VIN[load], "iload": current, "vout_start": start}
        runs[load], seconds = run_pump(folder, load, values)
        cpu += seconds
        drift = runs[load]["drift"]
        if not np.isfinite(drift):
            raise MeasureError(f"pump_{load}: the supply current's drift could not be measured")
        print(f"supply_{load}_drift_pct = {100 * drift:.3g}")

    deficit = {load: (STAGES + 1) * VIN[load] - runs[load]["level"] for load in LOADS}
    outputs = {load: runs[load]["output"] for load in LOADS}
    rout = (deficit["full"] - deficit["light"]) / (outputs["full"] - outputs["light"])
    if not 1e3 < rout < 20e3:
        raise MeasureError(f"pump output resistance {rout:.0f} ohm is out of reason")
    print(f"rout_kohm = {rout / 1e3:.4g}")
    print(f"output_pf = {output_capacitance * 1e12:.4g}")

    # LOOP GAIN WITH THE PUMP
    ratio = (STAGES + 1) ** 2
    for load in LOADS:
        supply = runs[load]["supply"]
        transfer = (STAGES + 1) * outputs[load]
        switched = (supply - transfer) / VIN[load]
        if switched <= 0:
            raise MeasureError(f"{load}: the pump draws less than it transfers")
        values = {
            "vin_level": VIN[load],
            "testing": 0,
            "g_switched": switched,
            "r_series": rout / ratio,
            "c_series": ratio * output_capacitance,
            "i_transfer": transfer,
        }
        seconds, frequency, gain = run_ac(folder, load, values)
        cpu += seconds
        print(f"supply_{load}_ma = {supply * 1e3:.4g}")
        direct = loop_gain.print_margins(load, frequency, gain)

        # closed-loop cross-check, valid only while reference and feedback share one response
        data = measure.read_wrdata(folder / f"closed_{load}.txt", ["real_part", "imag_part"])
        response = data["real_part"] + 1j * data["imag_part"]
        closed_gain = measure.loop_gain_from_closed_loop(response)
        crossover, margin = measure.phase_margin(data["time"][1:], closed_gain)
        print(f"ugf_{load}_closed_mhz = {crossover / 1e6:.4g}")
        print(f"pm_{load}_closed_deg = {margin:.4g}")
        if abs(margin - direct) > 10:
            print(f"note: {load}: the closed-loop estimate differs from the loop gain at FB by "
                  f"{margin - direct:.3g} deg")

    # LOOP GAIN IN TRIM MODE
    stopped = {"g_switched": 0, "c_series": 0, "i_transfer": 0}
    seconds, frequency, gain = run_ac(folder, "trim", {"vin_level": TRIM_VIN, "testing": 1, **stopped})
    cpu += seconds
    loop_gain.print_margins("trim", frequency, gain)
    print(f"cpu_s = {cpu:.4g}")


if __name__ == "__main__":
    spice_run.guarded(main)
