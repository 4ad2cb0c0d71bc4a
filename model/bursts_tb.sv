// Train of load bursts with the supply powered down between them, traced to a file.
`timescale 1ns / 1ps

module coolpump_bursts_tb;

  parameter real time_step = 0.5;           // ns

  logic       en = 0;
  logic       test = 0;
  logic [4:0] trim;
  logic       cmp_clk = 0;
  logic       load_on = 0;
  real        iload = 0;
  real        vout, vin, vref_ldo, idd;
  logic       cmp_out;

  real   load, enable_time, on_time, off_time, load_delay, sample_time;
  int    code, bursts, trace;
  string trace_name;

  coolpump_model #(.time_step(time_step)) model (
    .en, .test, .trim, .cmp_clk, .iload, .vout, .vin, .vref_ldo, .idd, .cmp_out
  );

  // STIMULATOR LOAD
  // The same 0.5 V compliance as the settled bench.
  always @(vout or load_on)
    iload = load_on ? load * $tanh(((vout > 0) ? vout : 0) / 0.5) : 0;

  initial begin
    if (!$value$plusargs("load=%f", load)) $fatal(1, "+load missing");
    if (!$value$plusargs("code=%d", code)) $fatal(1, "+code missing");
    if (!$value$plusargs("enable_ns=%f", enable_time)) $fatal(1, "+enable_ns missing");
    if (!$value$plusargs("bursts=%d", bursts)) $fatal(1, "+bursts missing");
    if (!$value$plusargs("on_ns=%f", on_time)) $fatal(1, "+on_ns missing");
    if (!$value$plusargs("off_ns=%f", off_time)) $fatal(1, "+off_ns missing");
    if (!$value$plusargs("load_delay_ns=%f", load_delay)) $fatal(1, "+load_delay_ns missing");
    if (!$value$plusargs("sample_ns=%f", sample_time)) $fatal(1, "+sample_ns missing");
    if (!$value$plusargs("trace=%s", trace_name)) $fatal(1, "+trace missing");
    if (code < 0 || code > 31) $fatal(1, "code %0d out of range", code);
    if (bursts < 1 || load_delay <= 0 || load_delay >= on_time || off_time <= 0)
      $fatal(1, "bursts need a count, a load delay inside the burst and a gap");
    if (sample_time < time_step) $fatal(1, "sample_ns must be at least one time step");
    trim = code[4:0];

    trace = $fopen(trace_name, "w");
    if (trace == 0) $fatal(1, "cannot write %s", trace_name);

    #(enable_time);
    repeat (bursts) begin
      en = 1;
      #(load_delay) load_on = 1;
      #(on_time - load_delay) en = 0;
      load_on = 0;
      #(off_time);
    end
    $fclose(trace);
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
