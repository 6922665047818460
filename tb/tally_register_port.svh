// Inputs move on the falling edge, away from the sampling edge.
task automatic write(input logic [1:0] address, input logic [7:0] data);
  @(negedge clk);
  rg_addr = address;
  rg_wdata = data;
  rg_we = 1'b1;
  @(negedge clk);
  rg_we = 1'b0;
endtask

task automatic read(input logic [1:0] address, output logic [7:0] data);
  @(negedge clk);
  rg_addr = address;
  @(negedge clk);
  data = rg_rdata;
endtask
