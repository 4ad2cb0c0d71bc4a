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
   against the 0.3 V limit instead.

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
