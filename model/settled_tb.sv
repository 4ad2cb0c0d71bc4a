// Supply from enable with the stimulator load, traced to a file.
`timescale 1ns / 1ps

module coolpump_settled_tb;

  parameter real time_step = 0.5;           // ns

  logic       en = 0;
  logic       test = 0;
  logic [4:0] trim;
  logic       cmp_clk = 0;
  real        iload = 0;
  real        vout, vin, vref_ldo, idd;
  logic       cmp_out;

  real   load, enable_time, end_time, sample_time;
  int    code, trace;
  string trace_name;

  coolpump_model #(.time_step(time_step)) model (
    .en, .test, .trim, .cmp_clk, .iload, .vout, .vin, .vref_ldo, .idd, .cmp_out
  );

  // STIMULATOR LOAD
  // A sink with 0.5 V of compliance, as in the transistor benches, so that
  // it does not pull the output below ground before the pump starts.
  always @(vout)
    iload = load * $tanh(((vout > 0) ? vout : 0) / 0.5);

  initial begin
    if (!$value$plusargs("load=%f", load)) $fatal(1, "+load missing");
    if (!$value$plusargs("code=%d", code)) $fatal(1, "+code missing");
    if (!$value$plusargs("enable_ns=%f", enable_time)) $fatal(1, "+enable_ns missing");
    if (!$value$plusargs("end_ns=%f", end_time)) $fatal(1, "+end_ns missing");
    if (!$value$plusargs("sample_ns=%f", sample_time)) $fatal(1, "+sample_ns missing");
    if (!$value$plusargs("trace=%s", trace_name)) $fatal(1, "+trace missing");
    if (code < 0 || code > 31) $fatal(1, "code %0d out of range", code);
    if (end_time <= enable_time || sample_time < time_step)
      $fatal(1, "end_ns must follow enable_ns and sample_ns must be at least one time step");
    trim = code[4:0];

    trace = $fopen(trace_name, "w");
    if (trace == 0) $fatal(1, "cannot write %s", trace_name);

    #(enable_time) en = 1;
    #(end_time - enable_time) $fclose(trace);
    $finish(0);
  end

  // TRACE
  // Sampled half a step after the model's own update.
  initial begin
    #(time_step / 2);
    forever begin
      $fdisplay(trace, "%.4f %.9e %.9e %.9e %.9e %.9e", $realtime, vout, vin, vref_ldo, idd, iload);
      #(sample_time);
    end
  end

endmodule
