// Testbench of the test block: a fixed pseudo-random bit on d each cycle, changed 2 ns after the
// rising edge, and one line a cycle with d, q and both tie outputs, sampled 3 ns before the next edge.
`timescale 1ns/1ps
module tb_block;
  parameter CYCLES = 64;
  reg clk = 0;
  reg d = 0;
  wire q, q_tiehi, q_tielo;
  reg [15:0] lfsr = 16'hace1;
  integer cycle;

  ti_block dut (.clk(clk), .d(d), .q(q), .q_tiehi(q_tiehi), .q_tielo(q_tielo));

  initial begin
    for (cycle = 0; cycle < CYCLES; cycle = cycle + 1) begin
      #2 d = lfsr[0];
      lfsr = {lfsr[0] ^ lfsr[2] ^ lfsr[3] ^ lfsr[5], lfsr[15:1]};
      #3 clk = 0;
      #2 $display("cycle %0d d %b q %b hi %b lo %b", cycle, d, q, q_tiehi, q_tielo);
      #3 clk = 1;
    end
    $display("end of trace");
    $finish;
  end
endmodule
