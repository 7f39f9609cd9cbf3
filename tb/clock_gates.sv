`timescale 1ns / 1ps

module clock_gates (
    input  logic clk,
    input  logic start,
    input  logic busy,
    input  logic strobe,
    output wire  seq_clk,
    output wire  cmp_clk
);

  wire seq_enable;
  wire cmp_enable;

  // SEQUENCER CLOCK
  sky130_fd_sc_hd__or2_1 seq_enable_gate (.X(seq_enable), .A(start), .B(busy));
  sky130_fd_sc_hd__dlclkp_1 seq_gate (.GCLK(seq_clk), .GATE(seq_enable), .CLK(clk));

  // COMPARATOR CLOCK
  sky130_fd_sc_hd__or2b_1 cmp_enable_gate (.X(cmp_enable), .A(strobe), .B_N(busy));
  sky130_fd_sc_hd__dlclkp_1 cmp_gate (.GCLK(cmp_clk), .GATE(cmp_enable), .CLK(clk));

endmodule
