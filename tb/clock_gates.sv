`timescale 1ns / 1ps

module clock_gates (
    input  logic clk,
    input  logic start,
    input  logic busy,
    input  logic strobe,
    output wire  seq_clk,
    output wire  cmp_clk
);

  wire seq_stop;
  wire cmp_stop;

  // SEQUENCER CLOCK
  sky130_fd_sc_hd__nor2_1 seq_stop_gate (.Y(seq_stop), .A(start), .B(busy));
  sky130_fd_sc_hd__or2_1 seq_gate (.X(seq_clk), .A(seq_stop), .B(clk));

  // COMPARATOR CLOCK
  sky130_fd_sc_hd__nor2b_1 cmp_stop_gate (.Y(cmp_stop), .A(strobe), .B_N(busy));
  sky130_fd_sc_hd__or2_1 cmp_gate (.X(cmp_clk), .A(cmp_stop), .B(clk));

endmodule
