import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
import spice_run  # noqa: E402
from measure import MeasureError  # noqa: E402

STAGES = 4
LOADS = {"light": 0.0, "full": 200e-6}
VIN = {"light": 2.05, "full": 2.30}

PUMP_DECK = """ldo_loop pump run, {load}
.include {header}
.include {netlist}

vdd vdd 0 {{vdd}}
vdd18 vdd18 0 {{vdd18}}
vin vin 0 {vin}
vclk clk_source 0 pulse(0 {{vdd18}} 0 0.3n 0.3n 12.2n 25n)
rclk clk_source clk 50
ren en vdd18 50
rtest test 0 50
xshift_en en vdd18 vdd18 vdd 0 env envb level_up
xshift_test test vdd18 vdd18 vdd 0 testv testvb level_up
xshift_clk clk en vdd18 vdd 0 clkv clkvb level_up

xclock vin 0 clkv env testv ph1 ph2 clock_gen
xpump vin ph1 ph2 pump_out 0 pump_core
vmeter pump_out vout 0
xload vout 0 load_cap
xdiv vout 0 vdd18 vdd18 0 0 0 0 vfb divider
iload vout 0 {iload}
.ic v(vout)={vout}

.tran 1n 4u
.control
save i(vin) i(vmeter) v(vout)
run
meas tran supply avg i(vin) from=3u to=4u
meas tran output avg i(vmeter) from=3u to=4u
meas tran level avg v(vout) from=3u to=4u
echo "result supply=$&supply output=$&output level=$&level"
.endc
.end
"""

LOAD_CAP_DECK = """ldo_loop output capacitance
.include {header}
.include {netlist}
vout vout 0 dc 10 ac 1
xload vout 0 load_cap
.ac lin 1 1meg 1meg
.control
run
let capacitance = abs(imag(i(vout))) / (2 * pi * 1e6)
echo "result capacitance=$&capacitance"
.endc
.end
"""

AC_DECK = """ldo_loop AC, {load}
.include {header}
.include {netlist}

vdd vdd 0 {{vdd}}
vdd18 vdd18 0 {{vdd18}}
ren en vdd18 50
rtest test 0 50
xshift_en en vdd18 vdd18 vdd 0 env envb level_up
xshift_test test vdd18 vdd18 vdd 0 testv testvb level_up
xbias vdd 0 env envb ib_ldo ib_ota bias
rota ib_ota vdd 1meg
vref vref 0 1.2
vref_ldo vref_ldo 0 dc {reference} ac 1
xldo vdd 0 ib_ldo env envb testv vref vref_ldo vin ldo

* pump seen from VIN: the output behind a 1:{ratio} transformer, the switched
* losses as a conductance, and the transferred load current
rswitched vin 0 {switched}
rseries vin series {series}
cseries series 0 {capacitance}
itransfer vin 0 {transfer}

.ac dec 40 1k 1g
.control
run
let real_part = real(v(vin))
let imag_part = imag(v(vin))
set wr_singlescale
set wr_vecnames
wrdata ac_{load}.txt real_part imag_part
.endc
.end
"""


def main():
    env = spice_run.environment()
    folder = Path(env["SIGNOFF_DIR"])
    common = {"header": env["SIGNOFF_HEADER"], "netlist": env["SIGNOFF_NETLIST"]}
    cpu = 0.0

    log = spice_run.run(LOAD_CAP_DECK.format(**common), "load_cap", folder)
    output_capacitance = spice_run.results(log, "load_cap")["capacitance"]

    runs = {}
    for load, current in LOADS.items():
        guess = (STAGES + 1) * VIN[load] - 5.5e3 * current
        deck = PUMP_DECK.format(load=load, vin=VIN[load], iload=current, vout=guess, **common)
        log = spice_run.run(deck, f"pump_{load}", folder)
        cpu += spice_run.cpu_seconds(log)
        runs[load] = spice_run.results(log, f"pump_{load}")

    deficit = {load: (STAGES + 1) * VIN[load] - runs[load]["level"] for load in LOADS}
    outputs = {load: runs[load]["output"] for load in LOADS}
    rout = (deficit["full"] - deficit["light"]) / (outputs["full"] - outputs["light"])
    if not 1e3 < rout < 20e3:
        raise MeasureError(f"pump output resistance {rout:.0f} ohm is out of reason")
    print(f"rout_kohm = {rout / 1e3:.4g}")
    print(f"output_pf = {output_capacitance * 1e12:.4g}")

    ratio = (STAGES + 1) ** 2
    for load in LOADS:
        supply = -runs[load]["supply"]
        transfer = (STAGES + 1) * outputs[load]
        switched = (supply - transfer) / VIN[load]
        if switched <= 0:
            raise MeasureError(f"{load}: the pump draws less than it transfers")
        deck = AC_DECK.format(
            load=load,
            reference=VIN[load] / 2,
            ratio=ratio,
            switched=1 / switched,
            series=rout / ratio,
            capacitance=ratio * output_capacitance,
            transfer=transfer,
            **common,
        )
        log = spice_run.run(deck, f"ac_{load}", folder)
        cpu += spice_run.cpu_seconds(log)
        data = measure.read_wrdata(folder / f"ac_{load}.txt", ["real_part", "imag_part"])
        response = data["real_part"] + 1j * data["imag_part"]
        gain = measure.loop_gain_from_closed_loop(response)
        crossover, margin = measure.phase_margin(data["time"][1:], gain)
        print(f"supply_{load}_ma = {supply * 1e3:.4g}")
        print(f"ugf_{load}_mhz = {crossover / 1e6:.4g}")
        print(f"pm_{load}_deg = {margin:.4g}")
    print(f"cpu_s = {cpu:.4g}")


if __name__ == "__main__":
    spice_run.guarded(main)
