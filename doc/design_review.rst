Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan, each working concrete failing cases by hand. The
table keeps every finding with its fix and the bench or run that covers it.
The cases after the table come from a second reading of the plan and the
specification; they were checked against the first-cut transistors where a
short run could show them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - fast_hot, 3.6 V, 200 uA: 4 % stray of 230 pF switches 0.81 mA and
       takes efficiency to 26.5 %.
     - serious
     - All pumping capacitors are MIM with the bottom plate on the driven or
       lower node; switched stray budget 5 pF.
     - ``steady.eff_pct`` at every corner, ``no_load.idd_ma``, and the
       stray figures printed by ``pump_alone``
   * - R2
     - 200 uA: the Cockcroft-Walton stages carry 3q, 2q and q through the
       lower capacitors, so Rout is 5.3 kohm at best and the open-loop droop
       1.1 V.
     - serious
     - Capacitors split 1:3:2:1 (16, 49, 32, 16 pF per branch, C_eff
       9.26 pF); Rout budget 6.5 kohm; the outer loop holds the droop.
     - ``pump_alone`` (fitted Rout printed), ``load_step.droop_mv``
   * - R3
     - fast_hot: a dominant-pole outer loop crossing at 1 MHz keeps 36 to
       45 degrees and overshoots 25 to 35 %.
     - serious
     - Type II network on VREF_LDO (35 kohm, 8.8 pF) with its zero near the
       pump pole; crossover 0.8 to 1.2 MHz.
     - ``outer_step.overshoot_pct`` at 0 and 200 uA at every corner,
       ``startup.settle_us``
   * - R4
     - Every corner: C_ff alone against the string's spread capacitance
       leaves 34 degrees of lag at 0.3 MHz.
     - serious
     - C_ff (two 4.1 pF MIM in series, middle tied to the string) and C_tap
       (14.7 pF) at tap 15, ratio 7.3.
     - ``make divider_ac`` (ratio within 0.03 dB and phase within 2 degrees
       to 2 MHz), ``outer_step``
   * - R5
     - typical, 200 uA: a resistive load hides the pump's series R-C input
       and reports a margin the LDO does not have.
     - serious
     - ``ldo_loop`` loads the LDO with the pump's averaged input (Rout/25 in
       series with 25 C_out, the switched losses as a conductance), all
       taken from a short pump run at the same corner.
     - ``ldo_loop.pm_light_deg``, ``ldo_loop.pm_full_deg``
   * - R6
     - TEST high with 10.0 V forced and both phases low: eight
       diode-connected switches pass current into VIN.
     - serious
     - The clock stops with PH1 high and PH2 low, the state in which every
       backward switch has VGS = 0; EN stays high through trim.
     - ``stress`` trim entry, transient and DC point with the forced output
   * - R7
     - typical, untrimmed 10.2 V: forcing before TEST winds up VREF_LDO and
       the exit reaches 11 V.
     - serious
     - TEST first, force, release, then TEST low; TEST falling presets
       VREF_LDO low for 50 to 80 ns and restarts the soft start.
     - ``stress`` trim exit with code 31 and code 0
   * - R8
     - slow_cold: an RC-timed soft start takes 6.4 to 6.9 us in all.
     - serious
     - Switched-capacitor ramp clocked by CLK (1.55 to 1.88 us to VREF over
       the corners).
     - ``startup.settle_us`` and ``startup.peak_v`` at every corner
   * - R9
     - 3.6 V: 1.8 V tap switches and shifters would see VDD.
     - serious
     - TRIM is decoded on VDD18 with 1.8 V PMOS pass gates at the taps near
       1.2 V; every other device on VDD is thick oxide.
     - ``stress`` over every device, the 1.8 V ones included
   * - R10
     - fast_hot, 1 to 2 ns of both phases low: 80 mV dips and 130 to 170 mV
       ripple.
     - serious
     - Complementary phases from one split with a pass gate matching the
       inverter delay and cross-coupled pairs; break-before-make only inside
       each driver.
     - ``steady.ripple_mv``, ``pump_alone.phase_skew_ns``
   * - M1
     - Open loop the droop is about 0.6 V.
     - minor
     - The loop is credited; the LDO output impedance is kept under 20 ohm
       to 1 MHz.
     - ``load_step.droop_mv``
   * - M2
     - A search interrupted in bit 2 raises done up to 7 LSB off.
     - minor
     - Reset while EN or TEST is low. The trim search is not built yet.
     - pending ``trim_search`` and ``trim_bench``
   * - M3
     - With the pump stopped the LDO is nearly unloaded and may ring.
     - minor
     - A TEST bleeder of about 43 uA, and in trim mode the Miller zero
       resistor grows by 120 kohm.
     - ``stress`` trim entry
   * - M4
     - 74 runs, 53 of them full enables, take 35 to 45 minutes.
     - minor
     - One closed-loop run per trimmed sample through both loads, the
       untrimmed output from the DC data, the stress bench in separate
       runs, the CPU of each bench recorded. Not enough yet: the CI of
       7a60c63 took 40.4 minutes on 8 cores (311 CPU minutes), and outer_step,
       stress and each trimmed sample exceed 5 CPU minutes at slow_cold,
       because their closed-loop runs start from a full enable. Listed as
       ``ci_time`` in ``signoff/pending``.
     - the CPU table of the README, from that run

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - The trim search resets when TEST or EN falls, so TRIM returns to its
       reset value after trim and after every power-down, and the output
       leaves 10.0 V +/- 0.25 V.
     - serious
     - The macro reads TRIM[4:0] as an input and stores nothing. The trim
       search drives TRIM only while TEST is high; in normal operation TRIM
       comes from a code the tester reads at done and programs into
       non-volatile storage on the chip. The search and its mux are not built
       yet; the rule is part of their pending description.
     - pending ``trim_search``: VOUT after trim exit and after a re-enable
   * - S2
     - The search leaves reset when TEST rises, before the tester has forced
       10.0 V. VOUT decays through the divider and the load ladder (about
       90 us), every decision reads low, and done rises with a wrong code.
     - serious
     - A START input on the trim search, asserted by the tester once the
       forced 10.0 V has settled; trim_cosim runs in the tester's order with
       a delay between TEST rising and the force. Not built yet.
     - pending ``trim_search`` and ``trim_cosim``
