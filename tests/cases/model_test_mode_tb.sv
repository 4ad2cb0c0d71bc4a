// Trim mode of the model with the output forced through 1 kohm.
`timescale 1ns / 1ps

module coolpump_test_mode_tb;

  logic       en = 0;
  logic       test = 0;
  logic [4:0] trim = 16;
  logic       cmp_clk = 0;
  real        iload = 0;
  real        vout, vin, vref_ldo, idd;
  logic       cmp_out;
  real        force_level = 0;
  bit         forcing = 0;

  coolpump_model model (
    .en, .test, .trim, .cmp_clk, .iload, .vout, .vin, .vref_ldo, .idd, .cmp_out
  );

  always @(vout or forcing or force_level)
    iload = forcing ? (vout - force_level) / 1e3 : 0;

  task automatic strobe(input string name);
    #100 cmp_clk = 1;
    #10 $display("%s = %b", name, cmp_out);
    cmp_clk = 0;
  endtask

  initial begin
    #200 en = 1;
    #7800 $display("vin_regulating = %.6f", vin);
    $display("vref_ldo_regulating = %.6f", vref_ldo);
    strobe("decision_regulating");

    test = 1;
    forcing = 1;
    force_level = 10.05;
    #2000 strobe("decision_high");
    force_level = 9.95;
    #2000 strobe("decision_low");
    $display("vin_test = %.6f", vin);
    $display("vref_ldo_test = %.6f", vref_ldo);

    forcing = 0;
    test = 0;
    #5 $display("vref_ldo_preset = %.6f", vref_ldo);
    #8000 $display("vout_after = %.6f", vout);
    $finish(0);
  end

endmodule
