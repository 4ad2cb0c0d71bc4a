Crossings
=========

The three corners of the specification are run whole in CI. Beyond them,
``make crossings`` runs each block's shortest bench once at four crossings
of process, supply, temperature and passives (``signoff/crossings/coolpump.toml``):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
   * - ss_cold_high_vdd
     - ss
     - 3.6 V
     - -20 C
     - high
   * - ff_hot_low_vdd
     - ff
     - 3.0 V
     - 85 C
     - low
   * - ss_passives_low
     - ss
     - 3.0 V
     - -20 C
     - low
   * - ff_passives_high
     - ff
     - 3.6 V
     - 85 C
     - high

The figures below come from one ``make crossings`` run on commit 0f174da,
with the extracted pump core of that commit. The core was redrawn after it
(via3 moved clear of cap2m, per-branch capacitance 0.1 to 0.4 % lower), and
the crossings were not rerun on the redrawn core. The run was stopped before
``pump_alone`` and ``trimmed`` had finished, to free the cores for CI, so
those two benches have no figures at the crossings yet.

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold_high_vdd
     - ff_hot_low_vdd
     - ss_passives_low
     - ff_passives_high
   * - bias_start.start_us
     - at most 1 us
     - 0.048
     - 0.017
     - 0.032
     - 0.055
   * - startup.vout_v
     - 9.75 to 10.25 V
     - 9.994
     - 9.962
     - 9.981
     - 9.977
   * - startup.settle_us
     - at most 6 us
     - 2.75
     - 4.31
     - 4.10
     - 4.00
   * - startup.peak_v
     - at most 10.5 V
     - 10.117
     - 9.975
     - 10.007
     - 10.195
   * - no_load.peak_v
     - at most 10.5 V
     - 10.000
     - 10.011
     - 10.015
     - 9.995
   * - no_load.idd_ma
     - at most 1.2 mA (row at typical)
     - 0.776
     - 0.855
     - 0.774
     - 0.843
   * - ldo_loop.pm_light_deg, pm_full_deg
     - at least 45 deg
     - 73.2, 62.3
     - 63.9, 61.7
     - 62.4, 60.6
     - 75.7, 66.8
   * - limit_loop.pm_short_deg
     - at least 45 deg
     - 82.0
     - 70.6
     - 77.2
     - 81.5
   * - limit_loop.pm_startup_low_deg
     - at least 45 deg
     - 111
     - 88.6
     - 92.8
     - 97.9
   * - clamp_loop.pm_ramp_deg, pm_end_deg
     - at least 45 deg
     - 87.9, 85.0
     - 111.9, 103.5
     - 100.1, 95.8
     - 110.6, 103.6
   * - limit_loop.limit_short_ma
     - none
     - 9.00
     - 7.63
     - 12.28
     - 5.22

Every row met its limit at every crossing that was run, and no block
stopped working. The 200 uA start-up peaks highest with ff and high passives
at 3.6 V (10.195 V), which keeps 0.3 V to the limit. The LDO's current limit
follows the sense resistor, so it spreads from 5.2 mA (passives high) to
12.3 mA (passives low) with VIN shorted. No row bounds it. At 5.2 mA it is
still well above the 1.7 mA that the LDO passes at 200 uA (``ldo_loop``), and
the start-up at that crossing settles in 4.0 us.
