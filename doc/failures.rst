Design failures
===============

Each entry gives the symptom, the cause and the fix, in the order they were met
on the first cut of the whole supply. Figures are from the schematic at the
corner named, with the bench that showed them.

Kit parasitic diodes stall ngspice
----------------------------------

Symptom
   A four-stage pump of 16 switches ran 2 us in 1.5 s, but with the kit's
   ``model__parasitic__diode_pw2dn`` on each p-well it did not reach 50 ns in
   five minutes. Timestep too small with KLU.

Cause
   The kit writes the series resistance of its parasitic and well diodes as
   900e-12 ohm and ngspice divides it by the area in um2, which leaves a few
   picoohms. The internal node has a conductance near 1e11 S against
   microsiemens elsewhere, and Newton steps fail wherever the anode is not
   ground. With the series resistance set to zero in a private copy of the
   card, the same circuit ran in 0.7 s.

Fix
   ``pump_core`` keeps the kit's ``ps2dn`` diode for every deep n-well (anode
   on VSS, where it integrates) and models the p-well to deep n-well junction
   as a plain capacitor of its estimated value at 2 V (35 to 41 fF). The
   n-well to substrate junctions are capacitor estimates too, because the
   combined library has no ``ps2nw`` card. Forward bias of these junctions is
   therefore not clamped in simulation; the stress bench reads it as a voltage
   against the 0.3 V limit instead. Once the core was drawn the junctions
   moved out of ``pump_core`` into ``pump_wells`` (see "Level-3 junction
   cards stall the supply").

Deep n-well follower forward-biased its own source
---------------------------------------------------

Symptom
   With one deep n-well per switch following the higher of its two terminals,
   the pump bench showed the follower's source forward-biased by up to 0.97 V
   on each 0.2 ns edge.

Cause
   A cross-coupled follower pair cannot charge the well faster than its own
   small devices allow, and the pumping node moves by VIN in 0.2 ns.

Fix
   One deep n-well per stage, following the higher of the stage input and
   output, which move only by the ripple. Tying it straight to the stage
   output was also tried and failed at start-up, where the stage-4 p-well
   sits up to 4.8 V above VOUT.

Output overshoot from enable
----------------------------

Symptom
   ``startup`` at typical: peak 10.57 V against 10.5 V, settling 5.76 us.
   VREF_LDO climbed to 1.92 V while VIN sat at its 2.4 V clamp.

Cause
   While VIN is below about 1.3 V the pump does not move VOUT at all, and the
   amplifier slews the 8.8 pF integrator at about 1 V/us, so the output falls
   behind the soft-start ramp. The type II integrator winds up, and the LDO's
   clamp on VIN does nothing to stop VREF_LDO rising.

Fix
   A clamp on VREF_LDO in ``outer_amp`` at about 1.5 V, where the LDO already
   holds VIN at 2.4 V (the first attempt is the next entry). After the fix:
   peak 10.38 V, settling 4.48 us at typical.

First VREF_LDO clamp leaked into regulation
-------------------------------------------

Symptom
   With a PMOS pair clamp (source degeneration of 220 kohm on the VREF side)
   the output settled at 9.75 V instead of 9.97 V.

Cause
   Degeneration moves the point where the pair splits its current evenly, but
   it also makes the split linear over about I x R. At VREF_LDO = 1.13 V the
   sink still drew about 1.2 uA, which the amplifier had to supply with
   29 mV of error at VFB.

Fix
   Shift both inputs by a source follower and add 0.3 V to the VREF side with
   a resistor that carries a fixed current. The pair then stays exponential
   below its threshold, and more than 0.3 V below it the sink leaks under
   5 nA.

Comparator decided by its last result
-------------------------------------

Symptom
   With INP 5 mV below INN the comparator still reported INP above INN at
   typical, and the reverse at slow_cold.

Cause
   The NAND latch loaded XN and XP with gates whose capacitance depended on
   the latch state, so the StrongARM outputs saw unequal loads set by the
   previous decision.

Fix
   An inverter on each StrongARM output and a NOR latch behind them. The
   loads are equal in every state; the decision takes about 1 ns.

Divider ratio fell 2.3 % at 2 MHz
---------------------------------

Symptom
   ``make divider_ac``: ratio 0.205 dB down at 2 MHz with C_ff at its
   computed 2 pF.

Cause
   The string's own capacitance to substrate and the bottom-plate parasitic
   of the middle node are not in the simple R_up C_ff = R_low C_tap balance.

Fix
   C_ff raised by 2.5 % (two MIM of 41 x 50 um). The ratio is flat within
   0.03 dB to 2 MHz at every corner.

LDO rang in trim mode
---------------------

Symptom
   With the pump stopped and only the 200 pF and the bleeder on VIN, the LDO
   loop had 16 to 28 degrees of margin.

Cause
   The loop is compensated for the pump's series R-C input, which is there
   only while the pump switches.

Fix
   In trim mode a switch adds 120 kohm to the Miller zero resistor, which
   carries no DC current, so entering trim gives no step. An extra Miller
   capacitor switched in was tried first; it dumped charge on entry and sent
   VIN to VDD.

Outer amplifier fold nodes below ground at power-down
-----------------------------------------------------

Symptom
   At slow_cold the fold nodes were coupled to -0.255 V when EN fell.

Cause
   NBIAS fell before NCAS, so the cascode coupled the fold nodes down.

Fix
   A slow pull-down on NBIAS (1/8 um), so that NCAS falls first. The lowest
   node in any run is then -0.04 V.

Feedback node floating at start-up
----------------------------------

Symptom
   In the no-load run from enable at typical (design of 7a60c63) VFB sat at
   0.35 to 0.77 V while VOUT was still below 1 V, and the output peaked at
   10.62 V about 3 us after enable.

Cause
   The tap tree passed the taps through PMOS gates alone. Below a tap voltage
   of about |Vtp| every gate of the selected path is off, so VFB floated,
   held up by the outer amplifier's input gate and the n-well junctions of
   the pass gates. The loop saw an output of about 6 V while the pump had not
   started, did nothing for the first microsecond, and then had to catch up
   with a ramp that was already near its end.

Fix
   A minimum NMOS beside every PMOS pass gate, driven by the complementary
   trim signal. VFB now follows VOUT from zero. The divider's ratio stays
   flat within 0.035 dB to 2 MHz (``make divider_ac``).

Start-up ramp too steep for the pump near 10 V
----------------------------------------------

Symptom
   With VFB defined, the no-load peak at typical was still 10.58 V. VIN sat
   at its 2.4 V clamp from 1.6 to 2.1 us and VREF_LDO wound up to 1.4 V.

Cause
   The soft-start ramp crossed VREF at 0.52 V/us, which asks 4.4 V/us of
   VOUT. Near 10 V the pump at the VIN clamp has only about 2 V of
   headroom over its 0.5 us output time constant, so it could not follow,
   and the integrator stored the difference.

Fix
   The ramp's sample capacitor shrinks from 7 x 7 to 5 x 5 um, so each
   clock period moves SS 1/300 of the way to VDD. The ramp passes 1.2 V
   after about 135 clock periods (3.4 us) at 3.3 V, at about 0.28 V/us.
   With the VREF_LDO clamp stacked under SS as well, the 200 uA start-up at
   slow_cold peaks at 9.99 V and settles in 3.85 us, and the no-load peak at
   typical is 10.005 V (``startup`` at slow_cold and ``no_load`` at typical,
   extracted pump core with ``pump_wells``). At slow_cold with 200 uA the
   pump still reaches the VIN clamp for about 1 us, so some wind-up remains
   there.

LDO current limit oscillated
----------------------------

Symptom
   ``limit_loop`` gave -3.0 deg of phase margin with VIN shorted at typical,
   -9.6 deg at slow_cold and -13.1 deg with VIN held at 1.0 V at
   slow_cold. A transient with VIN shorted at slow_cold rang at about
   270 MHz, 2.0 mA peak to peak in the pass device.

Cause
   The limit loop runs from SNS through M15 into N1, through the Miller
   stage to PG and back through M14. Above the Miller zero C1 is a short,
   and the stage passes the current from N1 to PG through the 37 kohm zero
   resistor, which leaves a flat 22 to 24 dB from 10 to 50 MHz. In the main
   loop the VIN decoupling rolls this off; in the limit loop the next pole is
   SNS itself, 33 kohm on a few femtofarads.

Fix
   3 pF of MIM in series with res_high_po W=1.41 L=4.23 (3 squares at one
   of the kit's widths, about 1.3 kohm with its ends by the kit's formula)
   from SNS to VSS, the bottom plate on the resistor side. A capacitor alone
   reached only 44 deg at fast_hot, and the resistor adds a zero at
   1/(2 pi R C), about 40 MHz. ``limit_loop`` at fast_hot now gives 66 deg
   with VIN shorted and 87 deg or more with VIN charging. The 100 ns time
   constant of SNS means the limit acts about 100 ns later on a hard
   short, and it lets the 200 pF on VIN draw up to 17 mA for about 10 ns
   at enable (``no_load`` at fast_hot, schematic core).

Level-3 junction cards stall the supply
---------------------------------------

Symptom
   With the well junctions moved out of the drawn core into ``pump_wells``
   as the kit's level-3 cards (series resistance removed), ``no_load`` at
   typical stopped advancing at 0.7397 us. It stopped at the same time with
   500 ohm of series resistance and with the saturation currents set to
   1e-30, so conduction was not the cause. A level-1 card with ngspice's
   own sidewall terms ran for over 16 CPU minutes without finishing (the
   run was stopped).

Cause
   The level-3 capacitance model of the cards, and the sidewall terms of the
   level-1 card, at the edges of the p-wells that follow the pumping nodes.
   We did not find which term it is.

Fix
   Level-1 cards built from the kit's figures (saturation current, bottom and
   sidewall capacitance with their corner parameters, grading, built-in
   potential, emission coefficient, breakdown), with bottom and sidewall as
   two diodes per junction. ``no_load`` at typical then runs in 3.7 CPU
   minutes. The cards conduct, so a forward-biased well is now clamped near
   a diode drop in simulation as it would be on silicon.

pump_alone started above its settled output
-------------------------------------------

Symptom
   ``pump_alone`` at fast_hot with no load printed 12.65 V against 10.97 V
   expected (15.2 %), with a fitted output resistance of 32 kohm. The
   output rose from its initial 11.0 V to 12.7 V in 0.5 us and was still
   falling at the load step.

Cause
   Only VOUT had an initial condition. With conducting well junctions the
   operating point left the stage nodes near VOUT, and the pump then lifted
   the output until the extra charge drained through the 5 uA of the
   divider and the load ladder.

Fix
   Initial conditions on every stage node at its pumped level, scaled to
   the loaded output, and a settling check before the step: the bench fails
   if the output moves by more than 5 mV over 20 clock periods.

Extracted pump core doubles the switched stray
----------------------------------------------

Symptom
   With the extracted core in the supply, ``no_load`` at typical draws
   1.002 mA against 0.714 mA on the schematic, and the pump's stray share
   rises from 0.289 to 0.576 mA. ``steady`` at fast_hot gives 26.4 %
   efficiency against the 28 % limit.

Cause
   The schematic kept no bottom-plate or wiring capacitance once the core
   was drawn. Magic's extraction adds the MIM bottom plates and the wiring
   of the drawn core, 163 capacitors in all. We have not split which of
   them carries most of the extra charge.

Fix
   None yet. The efficiency row at fast_hot is listed in
   ``signoff/pending`` with this figure.

Pump wells forward-biased during start-up
-----------------------------------------

Symptom
   ``stress`` at slow_cold: a switch drain forward-biases its p-well by
   1.10 V (xpump.xm46, schematic, CI of 7a60c63) and by 1.089 V (xpump.x95,
   extracted core with ``pump_wells``, before the CI of this design),
   against the 0.3 V limit. It happens in the first clock periods after
   enable.

Cause
   Each well follows the lower (p-well) or higher (n-well) of its switch's
   terminals through a cross-coupled follower pair, which conducts only
   once those terminals are a threshold apart. While VIN is below the
   switch threshold the phases already move the flying nodes by VIN, and
   the wells lag behind them.

Attempts
   Four changes were tried, each run with ``stress`` at slow_cold on the
   schematic of that attempt (the logs were not kept). Each left the worst
   forward bias near 1.1 V.

   1. A slower soft-start ramp, 1/250 of VDD per clock period.
   2. The follower gates moved to the complementary pumping node.
   3. Followers three times wider.
   4. A VREF_LDO clamp that tracks SS, so VIN rises with the ramp (kept,
      because it also closes the start-up overshoot).

   The row stays in ``signoff/pending``. What is left to try is a start-up
   that sets every well before its terminals move apart, for example the
   clock held until VIN clears the switch threshold, with the wells preset
   from a start-up path meanwhile.

Stacked MIM: metal5 spacing
---------------------------

Symptom
   The first draw of the stacked arrays failed DRC with 60 KLayout m5.2
   and 480 Magic met5.2 errors.

Cause
   The metal5 contact columns of the upper devices in adjacent rows sat
   0.79 um apart, against the 1.6 um rule.

Fix
   Those columns are the same net, so they are joined in metal5 down each
   column of the array.

Stacked MIM: upper plate over the lower contact
-----------------------------------------------

Symptom
   Laid straight over the lower unit, the upper device's metal4 plate
   covered the lower device's metal4 contact column, which is on the
   driven node, and would have shorted the two nodes.

Cause
   The kit's generator puts the contact columns of both devices on the
   same side.

Fix
   The upper device is mirrored and shifted by 0.18 um, so its column
   keeps 1.34 um from capm2, and the unit pitch grows to 25.4 um.

Stacked MIM: metal5 cover
-------------------------

Symptom
   With the upper device's contact at full cover, the extracted coupling
   between pumping and driven nodes on stage 2 rose to 2.43 pF (5 % of the
   stage's capacitor).

Cause
   Magic counts metal5 over metal4 inside the MIM as plain overlap, beside
   the device.

Fix
   20 % contact cover and 4.2 um metal5 straps, which bring it to 1.70 pF.
   The remaining parallel coupling (about 3.5 % of each stage against
   1.2 % before) reads as extra pumping capacitance in every supply run,
   worth roughly 0.5 % of the pump-equation error in the optimistic
   direction.

Stacked MIM gains less than its plate cut
-----------------------------------------

Symptom
   The extracted capacitance from PH1 and PH2 to VSS fell by 41 % (0.60 to
   0.35 pF), but the pump's stray share of the no-load current at typical
   fell only 13 % (0.576 to 0.499 mA), and fast_hot efficiency reached
   27.5 % against 28 % (``no_load`` at typical and ``steady`` at fast_hot,
   extracted core).

Cause
   Not split. The rest of the stray (wells, deep n-wells, switches and
   wiring) is untouched by the stack.

Fix
   None in the core yet. The clock drivers and the quiescent currents are
   the other shares of the overhead.

Phase drivers against efficiency and the pump equation
------------------------------------------------------

Symptom
   At fast_hot the pump misses its equation (6.61 % at 200 uA) and the
   supply its efficiency (26.4 %), and the clock drivers draw 0.26 mA of
   their own (``pump_alone``, ``no_load`` and ``steady`` at fast_hot,
   extracted core before the MIM stack).

Cause
   The final-stage gate charge takes 0.170 mA of the drivers' 0.256 mA, and
   the whole transfer current of the pump flows through the final stage's
   20 ohm for a half period, so a smaller stage costs output. The phases
   also crossed with both high for about 0.12 ns at VIN/2.

Attempts
   Each was run at fast_hot and 200 uA on the extracted core before the
   MIM stack, with a copy of the ``pump_alone`` deck that meters the
   driver supply (error 6.61 %, clock 0.256 mA at the start).

   1. Final PMOS 280 um: clock 0.195 mA, error 7.01 %. The same pull-down
      turns the smaller gate on earlier, and the phases overlap high.
   2. Stronger PMOS turn-on (pre-driver NMOS at 12 um): the overlap grew to
      0.22 ns and the error to 6.95 %.
   3. Final NMOS 80 um: clock 0.234 mA, error 6.89 %, from a 5 ns fall
      tail.
   4. PMOS turn-on delayed past the crossing (360/112 um, pre-driver at
      6 um): error 6.74 %.
   5. Final NMOS 112 um (kept): the phases cross within 0.035 ns, clock
      0.242 mA, error 6.52 %, and ``steady`` at fast_hot rises from 26.37
      to 26.95 %.

   Sharing charge between the two drivers' complementary gate nodes could
   save much of the final-stage gate charge, and was not tried.

LDO margin lost when its bias was halved
----------------------------------------

Symptom
   With every LDO current halved, the Miller capacitor at 0.25 pF and its
   zero resistor at 82 kohm, ``ldo_loop`` gave 39.3 and 33.5 deg (light and
   full load) at typical and 44.6 and 36.4 deg at fast_hot.

Cause
   Scaling the capacitor down and the resistor up by the same factor kept
   the gain and the zero's frequency in the ideal sum, but the weaker second
   stage added phase lag near crossover, and the zero's place matters more
   than the crossover frequency.

Fix
   The Miller capacitor back at 0.5 pF, the zero resistor at 58 kohm (zero
   near 5 MHz), and the second stage kept near its old current (seven
   units). ``ldo_loop`` at typical then gives 59.3 and 56.8 deg.

Current limit fell with the halved bias
---------------------------------------

Symptom
   ``limit_loop`` at fast_hot gave a current limit of 6.93 mA instead of
   8.10 mA with VIN shorted.

Cause
   The sense device pulls against a mirror that now carries half the
   current, so it trips earlier.

Fix
   The sense resistor R2 shortened from 36 to 33 um: 7.62 mA at fast_hot
   and 8.13 mA at typical.

Bias current against its resistor
---------------------------------

Symptom
   A bias resistor 1.41 times longer cut the unit current only to 0.63 of
   its old value, not to one half.

Cause
   The constant-gm pair sits near weak inversion, where the current goes
   nearly as 1/R and not as 1/R squared.

Fix
   The resistor at twice its length (110 um) gives about 0.45 of the old
   current, about 3 uA per branch at typical.

Stacked MIM: contacts under the upper dielectric
------------------------------------------------

Symptom
   Every lower capacitor's top-plate contact (68,600 via3 cuts in the core)
   lay under cap2m, and the upper contact's via4 landed on them, yet Magic
   and the kit's KLayout deck were both clean.

Cause
   The kit's generator centres the capm contact in the plate, and the
   stacked cap2m covered it. Rule cap2m.8 (via3 at least 0.14 um from
   cap2m, no overlap) is checked by neither deck.

Fix
   The lower contact anchored at the plate's edge (a strip of about 98
   via3 per unit), the upper device narrowed to 19 um beside it, and a
   KLayout query of via3 against cap2m grown by 0.14 um, which finds none
   (closest 0.425 um). Each metal5 and tab join is now a via field. A first
   redraw with the upper device at 19.3 um failed cap2m.11 (1.34 um from
   the lower device's metal4 contact column) 14,440 times, so the lower
   device grew to 20.7 um.

Closed-loop benches stopped before they had settled
---------------------------------------------------

Symptom
   In the CI of d2e4a71, 7 of the 30 trimmed samples failed their own
   settling check at no load (up to 26.2 mV over 10 clock periods, slow_cold
   sample 4), and ``load_step`` at slow_cold moved 1.13 mV before its step.
   The load step came 2.2 and 2.5 us after the start.

Cause
   The runs start from the pump equation without its losses, so the loop
   must first raise VIN, and with the amplifier currents halved it rings
   for longer before it settles. The windows had been cut to save CPU
   before the bias was halved.

Fix
   VIN starts with a 3.5 % loss estimate of the drawn core, the trimmed
   and load steps come 3.2 us after the start, the steady window 3.5 us
   after it, and the outer-loop step 3.8 us after it (at slow_cold and
   200 uA the loss estimate is too high, and that run needs the longest).
   ``trimmed`` at slow_cold with 4 samples then drifts at most 0.44 mV and
   ``outer_step`` at slow_cold and 200 uA settles before its step.

LDO off at the start of a closed-loop run
-----------------------------------------

Symptom
   ``steady`` at slow_cold, started from ``benches/regulating.spice``, drew
   almost nothing from VDD for the first 150 ns. VIN fell from 2.02 to 1.91 V,
   the output dipped to 9.55 V and came back through a 0.6 us tail, so the
   run needed 4.5 us before its window.

Cause
   VIN was held by its initial condition in the operating point, which broke
   the LDO's loop there, and the stopped pump's charged stage nodes lifted
   VIN by leakage. The error amplifier sat at a rail with the pass device off
   (PG at VDD, N1 near 0 V), and slewed back only after the pump had started
   to drain VIN.

Fix
   VIN is left to the LDO, and the pump's input current from its equation is
   drawn from VIN in the operating point alone and released within 1 ns. The
   flying nodes start at their levels for PH1 low, the stage nodes share the
   output's shortfall as a settled run does, and each well starts at the node
   its follower selects. ``steady`` at slow_cold then settles within 0.7 us
   and ``outer_step`` at no load within about 1.5 us.

Soft minimum of the LDO's reference
-----------------------------------

Symptom
   With the starting state above, the 200 uA runs still drifted by 2 to
   12 mV over 10 clock periods 1.3 us after the start, worst at fast_hot
   (``steady`` at the three corners), and VIN started 50 mV under the
   2 VREF_LDO of its starting state.

Cause
   The LDO takes the lower of VREF_LDO and VREF through two parallel gates of
   its input pair, which near VREF act as a soft minimum with a slope of
   about 2 kT/q (a DC sweep of the LDO gave 0.053 V at 27 C and 0.045 V at
   -20 C). At 200 uA, VIN / 2 is only 35 to 70 mV below VREF, so VREF_LDO
   must sit above VIN / 2. The error was then worked off by the outer loop's
   slow pole near its compensation zero, about 0.45 us.

Fix
   VREF_LDO and the compensation node start at the inverse of the soft
   minimum, and VIN's equation scales C_eff and the stray loss with the
   corner's MIM density. ``steady`` and ``outer_step`` at slow_cold and
   fast_hot then drift by 0.7 mV or less at their windows.

Reading the kit's MIM density shifted the mismatch
--------------------------------------------------

Symptom
   ``trimmed`` at fast_hot stopped at its own check: the closed loop's
   divider ratio was 0.11947, against 0.11996 for the same code in the trim
   DC bench.

Cause
   The starting state read ``sw_cap_mim_ca`` in a ``.param``. Its kit
   expression holds a random draw, which ngspice evaluated again, so every
   mismatch draw after it moved to another device.

Fix
   The deck benches, which have no mismatch, read it through
   ``benches/regulating_nominal.spice``. The trimmed bench reads the
   density from the kit's capacitor file that its header includes and
   passes it as a number. The ratio check stays in, and with it the two runs
   agree within 1e-4 (samples differ by about 3e-3).

Meters on the phase pins tripled the no-load run
------------------------------------------------

Symptom
   ``no_load`` took 346 CPU s for 6.5 us at slow_cold, against 125 s for
   ``startup`` over the same time.

Cause
   The zero-volt meters in series with the pump's phase pins cost about
   three times the CPU per microsecond (68 s/us with every meter, 26 s/us
   without those two, 18 s/us with none, 1 us runs at slow_cold). The cause
   inside ngspice was not looked into.

Fix
   The start-up at no load became a bench of its own without meters
   (``startup_no_load``), and ``no_load`` is a 1.8 us metered run from the
   regulating state.

Trim sweep cost a gmin stepping per point
-----------------------------------------

Symptom
   The first DC trim bench took 17 CPU s per sample for its 82 sweep points,
   against 1.1 s for its operating point.

Cause
   Every point of the sweep needed its own gmin stepping.

Fix
   The tester's force source is servoed to the comparator's threshold in the
   bench, so one operating point gives the balance. It agreed with the swept
   balance within 0.3 mV of output.

Each sample's LDO offset set the length of the trimmed runs
-----------------------------------------------------------

Symptom
   ``trimmed`` at slow_cold, sample 5: the no-load run dipped by 50 mV in
   its first 300 ns and still drifted by 2.48 mV over 10 clock periods
   after 1.7 us, against 2 mV. VREF_LDO had to rise by 16 mV from its
   starting state.

Cause
   The LDO's own offset, which mismatch spreads over about -30 to +33 mV
   at VIN at slow_cold, was not part of the starting state, and the outer
   loop works such an error off through its slow pole.

Fix
   The LDO moved up to fifth place in the top level and rides along in
   the trim DC bench in its normal mode, with its reference and its load
   from sources at the no-load and 200 uA operating points. Its offset at
   VIN is passed to the closed-loop runs. ``trimmed`` at slow_cold with its
   ten samples then drifts by 0.98 mV at most after 1.5 us at no load and
   1.4 us at 200 uA.

Stopped pump's stage nodes at trim entry
----------------------------------------

Symptom
   ``stress`` at fast_hot (extracted core with ``pump_wells``, before the CI
   of the re-enable bench): the DC point of trim entry with 10.0 V forced
   puts 5.80 V on the stage-2 MIM xpump.x3, against 5.0 V. In that
   operating point VIN stands at 3.41 V, above the 2.1 V that the LDO sets.

Cause
   With PH1 high and PH2 low each stage latches with A at its output and B
   at its input, so the stage nodes form three groups (N1 with A1 and B2, N2
   with A2 and B3, N3 with A3 and B4) that no switch ties to anything. The
   operating point finds the other solution, in which A and B of every
   stage stand at the same level between their neighbours and both of a
   stage's switches conduct a little, so the forced output drives current
   back into VIN. A transient of 1 s from the latched state at fast_hot
   (the same deck with the latched levels as initial conditions, run by
   hand) keeps the latch, but the three groups leak downwards: N3 falls
   from 8.4 to 6.39 V, and the top stage's MIM, VOUT less N3, goes from
   1.6 to 3.6 V and is still rising. That run left VREF_LDO to its
   operating point rather than at the level held from regulation, and VIN
   fell to 0.04 V in it, so its rates are an indication only. Neither state is defined by the
   circuit, so the tester's hold time decides the stress.

Fix
   None yet. ``device_ratings`` already has four recorded attempts (see
   "Pump wells forward-biased during start-up"), so it stays in
   ``signoff/pending`` until the whole specification is built. What is left
   to try is to define the groups in TEST: the clock left running in TEST,
   so that the pump itself holds every node near a multiple of VOUT / 5
   whichever way the forced output differs from its own, or a TEST-switched
   ladder from VOUT onto the three groups. The first changes the
   architecture (TEST stops the clocks today) and needs its review.

Well capacitance counted twice
------------------------------

Symptom
   Magic's extraction of the drawn core holds every well and deep n-well
   junction as a linear capacitor (DN1 to VSS 56.1 fF, PWA1 to DN1
   15.8 fF, NWA1 to VSS 12.8 fF), and ``pump_wells`` added the kit's full
   junction capacitance on the same pairs of nets, about 0.47 pF in all at
   0 V. The well junctions were counted twice in every supply bench.

Cause
   ``pump_wells`` was built before the extraction was read for junctions.
   Magic gives no junction device for these wells, but it does give their
   capacitance, at one linear figure per unit area and perimeter.

Fix
   Each level-1 card in ``pump_wells`` now carries the kit's capacitance
   less the extracted figure at zero bias: 0.50 of it for ps2dn, 0.745 for
   pw2dn and 0.63 for the n-well, from the extracted and drawn figures of
   DN1, PWA1 and NWA1 (the other wells agree within 3 %). The pair then
   sums to the kit's junction at zero bias, where the start-up forward
   bias arises, and lies above it under reverse bias (DN4 at 10 V: about
   78 fF against the kit's 49 fF), which errs towards more switched
   capacitance. The diodes keep their full saturation currents.

   We first subtracted the extracted figures exactly, as negative linear
   capacitors beside the diodes. ``stress`` at slow_cold ran its enable and
   trim_high decks in 338 and 313 CPU s, and was stopped after 270 CPU s
   of trim_low, which we took for a slowdown. The unchanged design later
   took as long on the same loaded machine, so the slowdown was not real.
   The scaled cards were kept all the same, because they keep every
   element positive and err towards more capacitance.

VIN ceiling from a copy of the blocks
-------------------------------------

Symptom
   The first VIN headroom figure of ``steady`` took its ceiling from a copy
   of the bias, the outer amplifier with VFB held low and the LDO, placed
   after the supply in the deck. It gave the ceiling (2.40173 V at
   typical) but added 19 % to the bench's CPU, and still 10 to 14 % with
   the logic nets shared and the bias mirrored from the supply.

Cause
   The copy's outer amplifier and LDO are about 14 % of the supply's
   transistors, and they are solved at every step of the transient.

Fix
   An operating point after the transient, with the pump stopped and its
   input current drawn by ``iprime``, gives the same figure from the
   supply's own devices for 1.5 % more CPU. SS must be held at VDD there,
   because the stopped soft start leaves it at 1.33 V, which puts the
   clamp 12 mV low.

Icarus 13 and $isunknown on a concatenation
-------------------------------------------

Symptom
   The model stopped at its first step with "EN or TEST unknown" while
   both inputs were driven to 0.

Cause
   Icarus 13 returns 1 from ``$isunknown({en, test})`` whatever the bits
   are. Each input alone gives the right answer.

Fix
   Each input is tested alone, and only when an input changes, because
   system functions cost a large share of each 0.5 ns step in vvp.

Model bench's pump runs
-----------------------

Symptom
   With the pump fed from an ideal VIN source, the fitted pump predicted
   the supply's VIN 8.6 mV high at typical. A pump run with a free output
   did not settle in 1.2 us (-3.1 mV over 10 clock periods at no load).
   DC sweeps of the LDO fell back on gmin stepping at almost every point
   (30 s against 1.5 s for separate operating points).

Cause
   The LDO's output impedance and ripple are part of what the pump sees,
   and the 50 pF output with the pump's output resistance settles slowly.

Fix
   The model bench's pump runs are fed by the LDO itself and hold VOUT at
   10.0 and 10.8 V with a source, which settles the supply current within
   0.1 % in 0.7 us. The LDO's DC points are separate operating points. The
   VIN error then fell to 0.2 mV.

Model output above the transistors
----------------------------------

Symptom
   The first model bench put the model's settled output 9 to 36 mV above
   the transistors' at 200 uA (``model`` at the three corners).

Cause
   The VREF_LDO clamp sinks about 95 nA at the regulating level, which
   against the outer amplifier's 25 uS is an input offset of -1.4 to
   -4.0 mV. The model had no term for it.

Fix
   ``outer_offset`` (VFB less its target at balance, from the outer
   amplifier's block run) is a parameter of the model. The output then
   agrees within 2.2 to 3.0 mV and VIN within 0.3 to 0.5 mV.
