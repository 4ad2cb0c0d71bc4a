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
       runs, the CPU of each bench recorded. That was not enough at first
       (the CI of 7a60c63 took 311 CPU minutes), and the closed-loop runs
       now start from a computed regulating state (V6). The CI time is met
       and is no longer pending.
     - the CPU table of the README, from the run it names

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

Repairs of the first cut
------------------------

The first cut (CI of 7a60c63) was read again against the specification. Each
repair below has its failing case, the fix and the run that covers it. Runs
named "before CI" are single benches at one corner on the design as
committed here, with the extracted pump core.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - V1
     - Start-up overshoot at light load: the no-load enable peaked near
       10.6 V at typical, and the 200 uA start-up at slow_cold reached
       10.42 V. VREF_LDO wound up to its clamp while the pump lagged the
       soft-start ramp. A re-enable with the output still charged was not
       run at all.
     - serious
     - A minimum NMOS beside every PMOS tap gate of the divider, so VFB
       follows VOUT from zero; a soft-start step of 1/300 of VDD per clock
       period; the VREF_LDO clamp stacked under SS. In the CI run of the
       README the no-load peaks are 9.994 to 10.017 V, the 200 uA start-up
       peaks 9.995 to 10.062 V, and the no-load start-up settles in 3.40 to
       3.85 us. ``reenable`` lowers EN for 3 us from regulation and raises
       it again: peaks 9.991 to 10.045 V and back within 2 % in 3.33 to
       4.64 us over both loads and the three corners. At no load the output
       first falls to 6.1 to 7.1 V, because the soft start restarts from
       zero and the switches conduct both ways; that costs time but stays
       inside the 6 us.
     - ``startup_no_load.peak_v`` and ``startup_no_load.settle_us`` (rows
       ``startup_peak_no_load`` and ``startup_time_no_load`` of the
       project's own), ``reenable.peak_v`` and ``reenable.settle_us`` at 0
       and 200 uA (rows ``reenable_peak`` and ``reenable_time``), all at
       every corner, and ``startup.peak_v`` at every corner; the crossings
       have not been run on this design (``doc/crossings.rst``)
   * - V2
     - Device ratings: a switch drain forward-biases its p-well by about
       1.1 V at start-up, and the DC point of trim entry put 5.26 to 5.78 V
       on a stage-2 MIM.
     - serious
     - Not closed. Four attempts on the start-up forward bias are recorded
       in ``doc/failures.rst``, so the row stays pending until the whole
       specification is built. In the CI run of the README the least
       margins are -0.709, -0.773 and -0.800 V (typical, slow_cold,
       fast_hot): the start-up forward bias reaches 1.07 V at slow_cold,
       the trim-entry DC point puts 5.27 and 5.80 V on the stage-2 MIM at
       typical and fast_hot, and the clock driver's xclock.xm1 drain is
       forward-biased by up to 0.80 V at trim entry and exit. Nothing in
       TEST defines the stopped pump's three node groups; the operating
       point finds a state in which both switches of each stage conduct a
       little and the forced output lifts VIN to 3.41 V at fast_hot, so the
       fix of R6 holds only while the latch holds. Defining the groups in
       TEST is the next change to try.
     - ``stress.margin_v``, pending ``device_ratings``
   * - V3
     - The VIN window: regulation at 200 uA needs VIN within about 70 mV of
       the 2.4 V clamp at fast_hot, and the stage-2 MIM sees 2 VIN.
     - serious
     - ``steady`` prints VIN, its headroom to the VIN that the LDO gives
       with VREF_LDO at its clamp (D3), and the highest voltage on a
       pumping MIM, with rows of the project's own that keep both margins
       positive. Before CI at fast_hot with the extracted core:
       VIN 2.344 V, 56 mV to the clamp, MIM 4.41 V. After the repairs of V5
       the MIM sees 4.38 V and the headroom of D3 is 75 mV (CI run of the
       README). Series MIM on stage 2
       was not taken, because its area and plate stray cost the efficiency
       that fast_hot lacked then. Mismatch is not applied in ``steady``.
     - ``steady.vin_headroom_v`` and ``steady.mim_margin_v`` at every
       corner
   * - V4
     - pump_equation at fast_hot and 200 uA: 5.53 % against 5 %.
     - serious
     - Not closed. With the extracted core it was 6.61 %, and 5.84 % with
       the stacked MIM and the phase drivers of V5 (CI run of the README).
       The attempts are recorded in ``doc/failures.rst``.
     - ``pump_alone.error_pct``, pending ``pump_equation``
   * - V5
     - Efficiency margin: 28.6 % at fast_hot, and about 0.8 mA of the
       1.84 mA at 200 uA is overhead.
     - serious
     - ``no_load`` prints the supply current by block from zero-volt meters
       in a copy of the top level that the bench writes. The extracted core
       doubled the pump's switched stray and took fast_hot to 26.4 %. Three
       changes brought it back: stacked MIM (bottom plate on PH1 from 0.60 to
       0.35 pF), the phase drivers' NMOS at 112 um (phases cross at
       mid-swing), and the bias and amplifier currents halved (LDO, amplifier
       and bias from 0.183 to 0.081 mA at fast_hot). fast_hot is 29.8 % and
       typical 33.8 % (CI run of the README); the 40 % stretch is missed.
     - ``no_load`` breakdown, ``steady.eff_pct`` (met at every corner; the
       40 % stretch at typical is missed and printed)
   * - V6
     - CI time: 311 CPU minutes in the CI of 7a60c63, too much for CI to end
       within 120 minutes on a 2-core machine. Each trimmed sample (283 to
       299 CPU s at slow_cold) and each outer step started from a full
       enable.
     - serious
     - Every run uses KLU and a 5 ns maximum step. The closed-loop runs
       start from the state that ``benches/regulating.spice`` computes at
       their own corner, code and load: VIN from the pump equation with C_eff
       and the stray loss scaled by the corner's MIM density, VREF_LDO
       through the soft minimum of the LDO's reference, flying nodes by
       phase, wells at their followers' nodes, and the pump's input current
       drawn from VIN in the operating point alone. Each prints its drift,
       which rows of the project's own bound. Each trimmed sample takes its
       code from ``benches/trim_dc.sp``, a DC bench of the four code-setting
       blocks with the tester's force servoed to the comparator's threshold.
       The whole run took 104.3 CPU minutes in the CI of 7510403, and
       120.1 with the re-enable bench added (CI of 9aeaf2c). A second run
       of the same simulations (CI of b96b3c3) took 133.2. The CI of
       3e8b448, with the repairs D1 to D5 and the model, took 455.5 CPU
       minutes on a machine about three times slower, so the 180 minutes
       asked of it were not shown (README).
     - the CPU table of the README, the rows ending in ``_settled`` and
       ``trim_spare_codes``
   * - V7
     - The VREF_LDO clamp and the LDO's current limit are loops while they
       act, and their stability was not shown.
     - moderate
     - ``clamp_loop`` and ``limit_loop`` break each at its sense node and
       print the loop gain, with rows of the project's own at 45 deg. The
       limit loop oscillated and got 3 pF with a 1.3 kohm zero resistor on
       its sense node. The least margins are 72 deg for the limit with VIN
       shorted at fast_hot and 98.8 deg for the clamp at slow_cold (CI run of the
       README).
     - ``limit_loop`` and ``clamp_loop`` at every corner
   * - V8
     - ``ldo_loop`` inferred the loop gain from the closed-loop response,
       which holds only if the reference and feedback paths share their
       frequency response.
     - moderate
     - Tian's two injections at FB with the pump's averaged load at light
       and full load; the rows read that figure, the crossover frequency
       and the gain margin are printed, and the closed-loop figure is
       printed beside it as a cross-check. The two agree within 1.8 deg
       at every corner (CI run of the README), so no failure note was
       needed.
     - ``ldo_loop`` at every corner and ``tests/test_loop_gain.py``

Review of the v0.2 changes
--------------------------

The changes above were given, with the specification, to a reviewer who had
not worked on them. The reviewer read the diff of the schematics, the top
level and the benches that start from the regulating state, and ran
``no_load`` and ``startup`` at fast_hot and slow_cold, some on a copy with
linear well capacitors. ``layout/pump_core.tcl``, the loop-gain scripts and
the unit tests were not read.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - The first level-1 well cards stopped every supply run at fast_hot,
       0.319 us after the start, with a timestep too small.
     - serious
     - Bottom and sidewall of each junction as two level-1 diodes. ``no_load``
       at fast_hot then runs to the end (peak 10.02 V on the schematic core).
     - every supply bench at fast_hot
   * - C2
     - The MIM bottom plates left the simulated supply with the split of
       the core, so efficiency and no-load current read high.
     - serious
     - The supply simulates the extracted core (layout key of
       ``pump_core``). Efficiency at fast_hot fell to 26.4 % and was brought
       back by the repairs of V5.
     - ``steady.eff_pct``, ``no_load.idd_ma``
   * - C3
     - ``regulating.spice`` starts SS at VDD, where the stacked clamp is
       fully on. After a real enable SS may stop lower, and the clamp could
       leak into regulation at 200 uA.
     - moderate (estimated)
     - Not changed. The 200 uA start-up from a full enable regulates at
       9.982 V at slow_cold before CI, which a leaking clamp would pull
       down. The trimmed rows do not see this case.
     - ``startup.vout_v`` at every corner
   * - C4
     - No bench enables a mismatch sample at its trimmed code, so the peak
       from enable is not judged with mismatch.
     - moderate
     - Not run yet. The peaks at nominal leave 0.48 V to the limit.
     - open
   * - C5
     - The soft-start ramp is faster at 3.6 V, where VIN has the least
       headroom.
     - minor
     - The fast_hot peaks are 10.02 V. At ff, 85 C and 3.0 V
       (``make crossings``) the 200 uA start-up peaks at 9.975 V and
       settles in 4.31 us.
     - ``startup`` and ``no_load`` at fast_hot; ``make crossings``
   * - C6
     - The 3 pF on the limit's sense node lets the 200 pF on VIN draw up to
       17 mA for about 10 ns at enable, and R7 was drawn at W = 1 um, no
       width of the kit's.
     - moderate
     - R7 moved to W = 1.41 um, L = 4.23 um (3 squares). The inrush is not
       limited and no transient bench shorts VIN yet.
     - ``limit_loop``; inrush open
   * - C7
     - The level-1 cards drop the capacitance temperature coefficients and
       model no parasitic bipolar, and Magic's own well capacitance adds to
       the cards' once the core is extracted.
     - moderate
     - Not changed. The double count adds well capacitance, which is
       pessimistic for efficiency. The forward-bias row is read as a
       voltage against 0.3 V, with no credit for the clamp.
     - ``stress.margin_v``
   * - C8
     - Zero-volt meters sat in the delivered top level.
     - minor
     - Moved into a copy of the top level that ``benches/no_load.py``
       writes in its run folder.
     - ``tests/test_no_load.py``, ``no_load``
   * - C9
     - The divider's NMOS gates see 1.95 V at fast_hot against their
       1.95 V rating, as the PMOS gates did before.
     - minor
     - Not changed. The thin-oxide rating is read by the stress bench.
     - ``stress.margin_v``

Review of the stacked MIM
-------------------------

Each pumping capacitor became a cap_mim_m3_1 with a cap_mim_m3_2 stacked
over it, at half the unit count, to halve the bottom plate on the driven
nodes. The change and the specification were given to a reviewer who had not
worked on it. The reviewer read the schematic, the layout script, the GDS
and the extracted netlist with KLayout's Python module, and ran
``pump_core_equation`` at fast_hot once. No DRC, extraction or stress run was
made by the reviewer.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - M1
     - Every lower top-plate contact lay under cap2m, against rule cap2m.8,
       which neither DRC deck checks.
     - serious
     - Contact strip at the plate's edge, upper device narrowed beside it.
       A KLayout query finds no via3 within 0.14 um of cap2m.
     - the query (not part of CI); DRC and LVS of ``pump_core.toml``
   * - M2
     - Each metal5 half joined its node through a single via3 and via4, on
       a stage that carries about 0.3 mA.
     - moderate
     - Via fields of 8 to 112 cuts at every join. No electromigration table
       is on this machine, so the current density was not checked.
     - LVS of ``pump_core.toml``; electromigration open
   * - M3
     - Magic extracts metal4 over the lower capm and metal5 over the upper
       cap2m as overlap beside each stage, about 2.4 % of the pumping
       capacitance that the silicon does not have.
     - moderate
     - Not changed. The reviewer's estimate is that the pump-equation error
       reads about 0.26 points low and the load-step droop up to 26 mV low.
       No row changes its verdict on it.
     - ``pump_alone``, ``pump_core_equation``
   * - M4
     - Power-down with VOUT held up by the divider is simulated for 2 us
       only, while the trim-entry point already puts 4.78 to 5.80 V on a
       pump MIM.
     - moderate
     - Not run. The trim-entry point is part of the pending
       ``device_ratings`` row; a power-down DC point is not built.
     - ``stress`` (trim point); power-down point open
   * - M5
     - The 5.0 V rating of cap_mim_m3_2 was assumed.
     - minor
     - The SkyWater PDK documentation (Device Details, MiM capacitor) gives
       0 to 5.0 V for both constructions and allows stacking, as the
       reviewer read it. ``benches/ratings.py`` rates both at 5.0 V.
     - ``stress.margin_v``
   * - M6
     - The kit models both films with the same parameters, so their
       difference is not simulated.
     - minor
     - Not changed. The two halves are in parallel, so a difference between
       the films narrows the spread.
     - none
   * - M7
     - Metal5 now covers the arrays and carries the phases.
     - minor
     - Not changed. The macro's abstract must block metal5 over the core
       when it is built.
     - open
   * - M8
     - Antennas are not checked by signoff.
     - minor
     - Not changed. The switch gates join their drains below metal4.
     - open
   * - M9
     - The two branches could differ.
     - minor
     - They match: the extracted pumping capacitors agree within 0.01 fF
       and the strays within 1 fF.
     - ``signoff extract``

Repairs after the review of the drawn core
------------------------------------------

The drawn core and the benches were read again after the CI of 534bf55, and
five faults were found (D1 to D5); D6 was found later in the README. Each
repair below names the run or reading that covers it. The single-bench runs
were made on this machine while other runs shared it, so their CPU figures
are comparable only within a row.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - Magic extracts each well and deep n-well junction as a linear
       capacitor (DN1 to VSS 56.1 fF), and ``pump_wells`` added the kit's
       junction capacitance on the same nets, about 0.47 pF in all at 0 V,
       so the start-up well lag saw up to twice the capacitance.
     - serious
     - Each card of ``pump_wells`` carries the kit's capacitance less the
       extracted figure at zero bias (0.50, 0.745 and 0.63 of it for
       ps2dn, pw2dn and the n-well), so the pair sums to the kit's
       junction at 0 V and errs high under reverse bias
       (``doc/failures.rst``). ``stress`` at slow_cold before and after
       the change: the start-up forward bias of xpump.x83 went from 1.080
       to 1.073 V and the least margin from -0.780 to -0.773 V, so the
       double count was not what drives the forward bias. The trim decks
       did not change (0.697 and 0.766 V on xclock.xm1, 4.789 V on the
       stage-2 MIM at the trim-entry point).
     - ``stress`` at slow_cold (``signoff sim``, both versions on the same
       machine), and every supply bench in CI
   * - D2
     - No test reached ``benches/figures.py``, which computes the main rows,
       and ``steady`` took the delivered current from ``--load``, so with
       the load source gone from ``steady.sp`` efficiency would have read
       about 76 % and passed.
     - serious
     - ``tests/test_figures.py`` gives every bench function of
       ``figures.py`` known answers tight enough to catch a factor of 2 or
       a swapped sign or edge, unequal values in both orders where it picks
       a worst (each MIM plate, either branch), and missing or garbled
       inputs that must fail. ``steady`` meters the load with a zero-volt
       source in series and takes output power from it; with no load
       current the efficiency reads 0 %. ``steady`` at typical, slow_cold
       and fast_hot gave 200 uA from the meter and 33.83, 38.35 and
       29.78 % efficiency (``signoff sim``, with the deck of D3, whose
       transient is the same but for an open 1 Tohm hold on SS).
     - ``tests/test_figures.py``; ``steady.eff_pct`` at every corner in CI
   * - D3
     - ``vin_clamp_margin`` was 2 VREF - VIN. With VREF_LDO at its clamp the
       LDO's soft minimum and offset give VIN 2.397 to 2.403 V, so the row
       read a few millivolts either side of zero in the very case it
       exists for.
     - serious
     - ``steady`` now measures the ceiling in the same run: after the
       transient an operating point stops the pump, so the output and VFB
       sit near ground and the outer amplifier drives VREF_LDO to its
       clamp, while ``iprime`` draws the pump's input current at 200 uA and
       SS is held at VDD. The row ``vin_headroom`` holds
       ``steady.vin_headroom_v``, that ceiling less VIN, above 0. It reads
       112, 142 and 75 mV at typical, slow_cold and fast_hot (ceiling
       2.402, 2.401 and 2.403 V), so fast_hot misses the 100 mV aim. A
       run at typical driven past the ceiling (400 uA) read +1.1 mV. A
       copy of the bias, outer amplifier and LDO beside the supply gave
       the same ceiling (2.40173 V at typical) for 19 % more CPU, against
       1.5 % for the operating point.
     - ``signoff sim`` of ``steady`` at the three corners; the 400 uA case
       on an edited copy of the deck, not kept; ``tests/test_figures.py``;
       ``steady.vin_headroom_v`` at every corner in CI
   * - D4
     - Each trimmed loop started at its own sample's balance with VREF_LDO
       preset, so a dead outer amplifier would still have passed
       ``trimmed_output``.
     - serious
     - Every sample's no-load run starts from code 16's regulating state at
       the corner, with the sample's own code on TRIM, and runs 3.1 us
       rather than 1.5 us, so its loop must move the output by the code
       difference. ``trimmed`` prints that move as ``moved_0ua_mv``, and
       its drift row stands as before. At slow_cold the ten samples moved
       by -59.6 to +136.3 mV (codes 13 to 23) and ended at 9.984 to
       10.011 V, drifting 0.007 to 0.046 mV against 2 mV. The no-load run
       took 175 to 210 CPU s per sample on this machine, against 70 to
       81 s for the 1.4 us run at 200 uA.
     - ``signoff sim`` of ``trimmed`` at slow_cold (ten samples), and
       ``trimmed.vout_0ua_v`` with ``trimmed.drift_0ua_mv`` at every corner
       and sample in CI
   * - D5
     - Documents that no longer held: ``doc/startup.png`` came from the
       first cut, ``doc/crossings.rst`` cited a commit outside the history
       and figures no longer printed, this table called ``ci_time`` and
       efficiency pending, the ``device_ratings`` reason named the
       trim-entry MIM as its mechanism with no attempt on it, ``ldo_loop``
       printed ``pm_trim_deg`` with no row, and the README gave the
       untrimmed spread under every corner though it is taken at 27 C and
       3.3 V.
     - minor
     - ``make run`` redrew ``doc/startup.png`` at typical on this design,
       with EN's time read from ``benches/startup.sp``. The crossings
       figures were taken out and ``crossings`` went on ``signoff/pending``
       as not run on this design. M4 and V5 say what is met. The
       ``device_ratings`` reason names its three mechanisms and which have
       attempts. The project row ``ldo_phase_margin_trim`` holds
       ``pm_trim_deg`` to 45 deg (67.0 deg at fast_hot). The README gives
       the untrimmed spread once, with its condition.
     - ``make run`` (typical), ``signoff sim`` of ``ldo_loop`` at fast_hot,
       ``tests/test_plot_startup.py``, and ``ldo_loop.pm_trim_deg`` at
       every corner in CI
   * - D6
     - The README gave the LDO's phase margins without their condition:
       VREF_LDO held, outer loop open.
     - minor
     - Both rows and the crossover paragraph state it; the closed-loop
       margin is not given.
     - ``README.md``, read against ``benches/ldo_loop_ac.sp``
