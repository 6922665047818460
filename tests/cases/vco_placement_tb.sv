// Prints band 3 of model_vco over VI after placing its bands by +shift and +skew.
`timescale 1ns / 1ps

module vco_placement_tb;
  logic       step = 1'b0, on = 1'b0;
  logic [2:0] bank = 3'd3;
  real        vi = 1.25, vp = 1.25, vreg = 2.5;
  real        frequency, cycles;
  real        shift, bend, v;

  model_vco vco (.*);

  initial begin
    if (!$value$plusargs("shift=%f", shift)) $fatal(1, "no +shift given");
    if (!$value$plusargs("skew=%f", bend)) $fatal(1, "no +skew given");
    #1;
    vco.place(shift, bend);
    for (int k = 0; k <= 10; k++) begin
      v = 0.5 + 0.15 * k;
      $display("f %.4f %.9e", v, vco.band_frequency(bank, v));
    end
    $finish;
  end
endmodule
