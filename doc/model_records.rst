Model records
=============

The real-number model in ``model/coolpump.sv`` is a clock-averaged model of
the supply, stepped every 0.5 ns in Icarus. The pump is a Thevenin source of
5 VIN (1 - pump_loss) behind Rout = 4 / (2 f C_eff) + pump_rswitch, which
conducts both ways and draws five times its output current plus the switched
stray charge from VIN. The LDO follows twice the soft minimum of VREF_LDO
and VREF through its closed-loop pole, sources current only and stops at its
current limit and dropout. The outer amplifier drives the type II network on
VREF_LDO from the lower of VREF and the soft-start ramp, under the VREF_LDO
clamp, and the output node carries the load capacitance, the divider, the
ladder and the load. ``model/run.py`` compiles a testbench around it, runs
it and measures the trace.

The parameters come from a file of ``name = value`` lines, which the model
bench writes from block runs at each corner. Two figures are constants of
the model rather than parameters, because they are fixed by the layout of
the LDO and no bench reads them:

.. list-table::
   :header-rows: 1

   * - Constant
     - Value
     - Source
   * - vin_capacitance
     - 200 pF
     - the LDO's thick-oxide decoupling on VIN
   * - vin_load
     - 1.11 Mohm
     - the LDO's feedback string, two res_high_po of 557 kohm

Both matter only while the supply is off or re-enabled, where VIN holds
the charge that the pump and its clock drivers draw.

Parameter file
--------------

Every figure below was made from the parameter file that the model bench
wrote at typical (``signoff sim signoff/coolpump.toml model ldo_bandwidth
--corner typical,slow_cold,fast_hot``, on the design of the commit that
added this note), passed as ``PARAMS``. In that run the model's settled
output at 200 uA was 9.9715 V against the transistors' 9.9745 V, VIN
2.2890 V against 2.2893 V, and the supply current 1.786 mA against
1.788 mA. The records are the model's figures, not the transistors'.

Each record is a make target outside CI. A target stops when its parameter
file is missing. ``PARAMS`` defaults to the file that
``signoff sim signoff/coolpump.toml model --corner typical`` writes.

Output against load
-------------------

``make model_load`` runs the supply from enable at code 16 for 12 us at
each load and averages over the last 1 us. Efficiency is the delivered
output power over the power drawn from VDD and VDD18. Start-up is the time
from EN rising until the output stays within 2 % of its final value.

.. list-table::
   :header-rows: 1

   * - Load (uA)
     - VOUT (V)
     - VIN (V)
     - Supply (mA)
     - Efficiency (%)
     - Start-up (us)
   * - 0
     - 9.9715
     - 2.0803
     - 0.725
     - 0.0
     - 3.33
   * - 25
     - 9.9715
     - 2.1064
     - 0.858
     - 8.8
     - 3.33
   * - 50
     - 9.9715
     - 2.1325
     - 0.990
     - 15.3
     - 3.33
   * - 75
     - 9.9715
     - 2.1586
     - 1.123
     - 20.2
     - 3.33
   * - 100
     - 9.9715
     - 2.1847
     - 1.255
     - 24.1
     - 3.33
   * - 125
     - 9.9715
     - 2.2107
     - 1.388
     - 27.2
     - 3.34
   * - 150
     - 9.9715
     - 2.2368
     - 1.521
     - 29.8
     - 3.35
   * - 175
     - 9.9715
     - 2.2629
     - 1.653
     - 32.0
     - 3.35
   * - 200
     - 9.9715
     - 2.2890
     - 1.786
     - 33.8
     - 3.37
   * - 225
     - 9.9715
     - 2.3151
     - 1.919
     - 35.4
     - 3.39
   * - 250
     - 9.9715
     - 2.3412
     - 2.051
     - 36.8
     - 3.42
   * - 275
     - 9.9715
     - 2.3673
     - 2.184
     - 38.0
     - 3.46
   * - 300
     - 9.9710
     - 2.3933
     - 2.316
     - 39.1
     - 3.53

The output holds 9.9715 V to 0.1 mV up to 275 uA and falls by 0.5 mV at
300 uA, where VIN (2.393 V) is 8 mV below the ceiling that ``steady``
measures at typical. The model's 33.8 % at 200 uA agrees with
``steady.eff_pct`` at typical (33.8 %, ``signoff sim`` before the CI of
this version). At no load the model draws 0.725 mA, against the
transistors' 0.796 mA in ``no_load`` (CI of 9aeaf2c). The model takes its
quiescent and stray currents at 200 uA, and the difference at no load was
not traced.

Output against trim code
------------------------

``make model_trim`` runs the same settled case at every code, at no load
and at 200 uA. The target prints all 32 codes; every fourth is given here.

.. list-table::
   :header-rows: 1

   * - Code
     - VOUT (V)
     - VIN at no load (V)
     - VIN at 200 uA (V)
   * - 0
     - 9.6770
     - 2.0189
     - 2.2276
   * - 4
     - 9.7490
     - 2.0339
     - 2.2426
   * - 8
     - 9.8220
     - 2.0491
     - 2.2578
   * - 12
     - 9.8962
     - 2.0646
     - 2.2733
   * - 16
     - 9.9715
     - 2.0803
     - 2.2890
   * - 20
     - 10.0479
     - 2.0963
     - 2.3049
   * - 24
     - 10.1256
     - 2.1125
     - 2.3211
   * - 28
     - 10.2044
     - 2.1289
     - 2.3376
   * - 31
     - 10.2643
     - 2.1414
     - 2.3501

The output is the same at both loads to 0.1 mV at every code. It rises by
17.9 mV a code at code 0 and by 20.0 mV at code 31, because each tap
changes the ratio by the same resistance, 0.587 V over the whole range.
VIN at code 31 and 200 uA is 2.350 V, 51 mV below the ceiling.

Bursts
------

``make model_bursts`` runs a train of 100 bursts at code 16. Each burst
holds EN high for 20 us and applies 200 uA (with the benches' 0.5 V of
compliance) from 6 us after EN rises, the specification's start-up time,
until EN falls. EN is then low for 20 us with no load. A burst starts in
regulation when the output stays within 9.8 to 10.2 V (2 % of 10.0 V)
throughout the 1 us before its load is applied.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - bursts in regulation
     - 100 of 100
   * - worst output in the 1 us before a load
     - 9.9694 V
   * - peak output
     - 9.9715 V
   * - lowest output with the load on
     - 9.7029 V
   * - mean supply current over the train
     - 0.736 mA

The lowest output with the load on is the droop of the 200 uA step, which
the model gives as 269 mV against 310 mV in ``load_step`` at typical (CI of
9aeaf2c).

.. image:: model_bursts.png
   :alt: VOUT, VIN and load current over the first three bursts (model)

The plot shows the first three bursts, with each burst shaded.

Not run
-------

- The records at any corner but typical.
- A burst train with the load applied at EN rising, which would need the
  start-up to finish under load.
