// Clock-averaged real-number model of the coolpump supply.
`timescale 1ns / 1ps

module coolpump_model #(
  parameter real time_step = 0.5,           // ns
  parameter real vin_capacitance = 200e-12, // LDO decoupling on VIN
  parameter real vin_load = 1.11e6          // LDO feedback string, 2 x 557 kohm
) (
  input  logic       en,
  input  logic       test,
  input  logic [4:0] trim,
  input  logic       cmp_clk,
  input  real        iload,                 // A, drawn from VOUT
  output real        vout,
  output real        vin,
  output real        vref_ldo,
  output real        idd,                   // A, VDD plus VDD18
  output logic       cmp_out
);

  localparam real PI = 3.141592653589793;

  // PARAMETERS FROM BLOCK RUNS
  real vdd, vref, clock_frequency;
  real pump_stages, pump_ceff, pump_rswitch, pump_loss, pump_stray;
  real ldo_gain, ldo_softness, ldo_offset, ldo_bandwidth, ldo_dropout, ldo_current_limit;
  real outer_gm, outer_offset, outer_r, outer_c, vref_ldo_clamp, soft_start_step;
  real output_capacitance, ladder_resistance, divider_resistance;
  real divider_ratio [0:31];
  real quiescent_vdd, quiescent_vdd18, power_down_current, comparator_offset;

  real output_resistance;
  bit  ready = 0;

  function automatic real required(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value))
      $fatal(1, "model parameter %s is missing", name);
    if (value != value)
      $fatal(1, "model parameter %s is not a number", name);
    return value;
  endfunction

  function automatic real positive(input string name);
    real value;
    value = required(name);
    if (value <= 0)
      $fatal(1, "model parameter %s = %g must be positive", name, value);
    return value;
  endfunction

  function automatic real not_negative(input string name);
    real value;
    value = required(name);
    if (value < 0)
      $fatal(1, "model parameter %s = %g must not be negative", name, value);
    return value;
  endfunction

  initial begin
    vdd = positive("vdd");
    vref = positive("vref");
    clock_frequency = positive("clock_frequency");

    pump_stages = positive("pump_stages");
    pump_ceff = positive("pump_ceff");
    pump_rswitch = required("pump_rswitch");
    pump_loss = not_negative("pump_loss");
    pump_stray = not_negative("pump_stray");

    ldo_gain = positive("ldo_gain");
    ldo_softness = positive("ldo_softness");
    ldo_offset = required("ldo_offset");
    ldo_bandwidth = positive("ldo_bandwidth");
    ldo_dropout = not_negative("ldo_dropout");
    ldo_current_limit = positive("ldo_current_limit");

    outer_gm = positive("outer_gm");
    outer_offset = required("outer_offset");
    outer_r = positive("outer_r");
    outer_c = positive("outer_c");
    vref_ldo_clamp = positive("vref_ldo_clamp");
    soft_start_step = positive("soft_start_step");

    output_capacitance = positive("output_capacitance");
    ladder_resistance = positive("ladder_resistance");
    divider_resistance = positive("divider_resistance");
    for (int code = 0; code < 32; code++)
      divider_ratio[code] = positive($sformatf("divider_ratio_%0d", code));

    quiescent_vdd = not_negative("quiescent_vdd");
    quiescent_vdd18 = not_negative("quiescent_vdd18");
    power_down_current = not_negative("power_down_current");
    comparator_offset = required("comparator_offset");

    if (pump_loss >= 1)
      $fatal(1, "model parameter pump_loss = %g must be below 1", pump_loss);
    if (soft_start_step >= 1)
      $fatal(1, "model parameter soft_start_step = %g must be below 1", soft_start_step);
    output_resistance = pump_stages / (2 * clock_frequency * pump_ceff) + pump_rswitch;
    if (output_resistance <= 0)
      $fatal(1, "pump output resistance %g ohm must be positive", output_resistance);

    $display("time_step_ns = %g", time_step);
    ready = 1;
  end

  // LDO REFERENCE
  // The lower of VREF_LDO and VREF, taken by parallel gates of one input
  // pair, follows a soft minimum. Written around the lower input so that
  // the exponentials never overflow.
  function automatic real soft_minimum(input real a, input real b, input real s);
    real lower;
    lower = (a < b) ? a : b;
    return lower - s * $ln(1 + $exp(-((a > b) ? a - b : b - a) / s));
  endfunction

  // STATE
  real dt;
  real vfb, target, clamp_level;
  real comp;                   // integrating node of the type II network
  real amplifier_current;
  real soft_start;
  real clock_phase;            // fraction of the clock period since the last SS step
  real vin_target, pump_current, vin_current, pass_current;
  logic test_before;

  initial begin
    vout = 0;
    vin = 0;
    vref_ldo = 0;
    idd = 0;
    comp = 0;
    soft_start = 0;
    clock_phase = 0;
    pump_current = 0;
    pass_current = 0;
    test_before = 0;
    cmp_out = 0;
  end

  // INPUT CHECKS
  // Checked on change rather than every step, because system functions are
  // slow in vvp. Icarus 13 reports a concatenation as unknown whatever its
  // bits, so each input is tested alone.
  always @(en, test, trim, ready)
    if (ready) begin
      if ($isunknown(en) || $isunknown(test))
        $fatal(1, "EN or TEST unknown at %t", $realtime);
      if (en && $isunknown(trim))
        $fatal(1, "TRIM unknown with EN high at %t", $realtime);
    end

  always @(iload)
    if (iload != iload)
      $fatal(1, "load current is not a number at %t", $realtime);

  always #(time_step) if (ready) begin
    dt = time_step * 1e-9;

    vfb = divider_ratio[trim] * vout;

    // SOFT START
    // Reset while EN is low or TEST is high. Each clock period the sampling
    // capacitor shares its charge at VDD with the ramp capacitor.
    if (!en || test) begin
      soft_start = 0;
      clock_phase = 0;
    end else begin
      clock_phase += dt * clock_frequency;
      if (clock_phase >= 1) begin
        clock_phase -= 1;
        soft_start += soft_start_step * (vdd - soft_start);
      end
    end

    // OUTER AMPLIFIER
    // EN low and the preset pulse at TEST falling discharge VREF_LDO and the
    // integrating node. In TEST the amplifier drives the comparator and both
    // nodes hold their charge.
    if (!en || (test_before && !test)) begin
      comp = 0;
      vref_ldo = 0;
    end else if (!test) begin
      target = (soft_start < vref) ? soft_start : vref;
      // outer_offset is VFB less the target at balance, mostly the clamp's
      // pull-down on VREF_LDO
      amplifier_current = outer_gm * (target + outer_offset - vfb);
      vref_ldo = comp + outer_r * amplifier_current;

      // The clamp's reference is stacked under the soft-start ramp, so its
      // level follows the amplifier's target up to VREF.
      clamp_level = vref_ldo_clamp - (vref - target);
      if (vref_ldo > clamp_level) begin
        vref_ldo = clamp_level;
        amplifier_current = (clamp_level - comp) / outer_r;
      end
      if (vref_ldo < 0) begin
        vref_ldo = 0;
        amplifier_current = -comp / outer_r;
      end
      comp += dt * amplifier_current / outer_c;
    end
    test_before = test;

    // PUMP
    // Thevenin source behind its output resistance. The cross-coupled
    // switches conduct both ways, so a charged output drives current back
    // into VIN when the supply is enabled again.
    if (en && !test) begin
      pump_current = ((pump_stages + 1) * (1 - pump_loss) * vin - vout) / output_resistance;
      vin_current = (pump_stages + 1) * pump_current + clock_frequency * pump_stray * vin;
    end else begin
      pump_current = 0;
      vin_current = 0;
    end
    vin_current += vin / vin_load;

    // LDO
    // A follower of its reference through its closed-loop pole. The pass
    // device sources current only, up to its limit.
    vin_target = ldo_gain * soft_minimum(vref_ldo, vref, ldo_softness) + ldo_offset;
    if (vin_target > vdd - ldo_dropout)
      vin_target = vdd - ldo_dropout;
    if (vin_target < 0)
      vin_target = 0;
    if (en) begin
      pass_current = vin_current + vin_capacitance * 2 * PI * ldo_bandwidth * (vin_target - vin);
      if (pass_current > ldo_current_limit)
        pass_current = ldo_current_limit;
      if (pass_current < 0)
        pass_current = 0;
    end else begin
      pass_current = 0;
    end
    vin += dt * (pass_current - vin_current) / vin_capacitance;

    // OUTPUT NODE
    vout += dt * (pump_current - vout / ladder_resistance - vout / divider_resistance - iload)
            / output_capacitance;

    // SUPPLY CURRENT
    idd = en ? pass_current + quiescent_vdd + quiescent_vdd18 : power_down_current;
  end

  // COMPARATOR
  // Outside TEST the preamplifier output is held low, so the decision is low.
  always @(posedge cmp_clk)
    if (en)
      cmp_out <= test && (divider_ratio[trim] * vout > vref + comparator_offset);

endmodule
