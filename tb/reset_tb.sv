`timescale 1ns / 1ps

module reset_tb;

  localparam real PERIOD_NS = 10.0;
  localparam int  IDLE_CYCLES = 1000;
  localparam int  BITS = 28;

  // TESTER SIDE
  // Every input but CLK, RST_N and START stays unknown, so no idle output can lean on one.
  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       start = 1'b0;
  logic       mode = 1'bx;
  logic [5:0] code_in = 'x;
  logic [2:0] npulse = 'x;
  logic       hit = 1'bx;

  initial forever #(PERIOD_NS / 2) clk = ~clk;

  // SEQUENCER AND CLOCK GATES
  wire       seq_clk;
  wire       cmp_clk;
  wire [5:0] code;
  wire       inj;
  wire       dac_on;
  wire       strobe;
  wire       busy;
  wire [7:0] count;
  wire [5:0] result;
  wire       nohit;
  wire       done;

  clock_gates gates (
      .clk    (clk),
      .start  (start),
      .busy   (busy),
      .strobe (strobe),
      .seq_clk(seq_clk),
      .cmp_clk(cmp_clk)
  );

  test_sequencer dut (
      .clk    (seq_clk),
      .rst_n  (rst_n),
      .start  (start),
      .mode   (mode),
      .code_in(code_in),
      .npulse (npulse),
      .hit    (hit),
      .code   (code),
      .inj    (inj),
      .dac_on (dac_on),
      .strobe (strobe),
      .busy   (busy),
      .count  (count),
      .result (result),
      .nohit  (nohit),
      .done   (done)
  );

  // OUTPUT BITS
  // Idle values: every sequencer output low, the sequencer clock parked high, and the comparator clock
  // following CLK, since the comparator runs freely outside a sequence.
  logic [BITS-1:0] unknown_seen = '0;
  logic [BITS-1:0] wrong_seen = '0;
  int              seq_edges = 0;
  bit              watching = 1'b0;

  function automatic logic [BITS-1:0] outputs();
    return {code, inj, dac_on, strobe, busy, count, result, nohit, done, seq_clk, cmp_clk};
  endfunction

  function automatic logic [BITS-1:0] idle_values();
    return {26'd0, 1'b1, clk};
  endfunction

  function automatic string bit_name(input int index);
    if (index >= 22) return $sformatf("code[%0d]", index - 22);
    if (index == 21) return "inj";
    if (index == 20) return "dac_on";
    if (index == 19) return "strobe";
    if (index == 18) return "busy";
    if (index >= 10) return $sformatf("count[%0d]", index - 10);
    if (index >= 4) return $sformatf("result[%0d]", index - 4);
    if (index == 3) return "nohit";
    if (index == 2) return "done";
    if (index == 1) return "seq_clk";
    return "cmp_clk";
  endfunction

  function automatic int unknown_bits(input logic [BITS-1:0] value);
    int total = 0;
    for (int i = 0; i < BITS; i++)
      if ($isunknown(value[i]))
        total++;
    return total;
  endfunction

  // Counted bit by bit, because Icarus's $countones miscounts an expression such as a | b.
  function automatic int set_bits(input logic [BITS-1:0] value);
    int total = 0;
    for (int i = 0; i < BITS; i++)
      if (value[i] === 1'b1)
        total++;
    return total;
  endfunction

  task automatic sample(input bit with_clocks);
    logic [BITS-1:0] value;
    logic [BITS-1:0] expected;

    value    = outputs();
    expected = idle_values();
    for (int i = with_clocks ? 0 : 2; i < BITS; i++)
      if ($isunknown(value[i]))
        unknown_seen[i] = 1'b1;
      else if (value[i] !== expected[i])
        wrong_seen[i] = 1'b1;
  endtask

  always @(posedge seq_clk)
    if (watching)
      seq_edges++;

  // RESET
  initial begin
    int unknown_before;
    int unknown_outputs;

    // Power-up, flops and gated clocks still unknown
    repeat (3) @(posedge clk);
    #1;
    unknown_before = unknown_bits(outputs());
    $display("unknown_before_reset = %0d", unknown_before);
    if (unknown_before == 0)
      $fatal(1, "the outputs were known before reset, so the test does not start from an unknown state");

    // Reset between clock edges, with the sequencer clock still unknown
    #2.2;
    rst_n = 1'b0;
    #1;
    sample(1'b0);

    @(posedge clk);
    watching = 1'b1;
    repeat (6) begin
      #1 sample(1'b1);
      #(PERIOD_NS / 2) sample(1'b1);
      #(PERIOD_NS / 2 - 1);
    end

    // Release, then idle with START low
    #2.7;
    rst_n = 1'b1;
    @(posedge clk);
    repeat (IDLE_CYCLES) begin
      #1 sample(1'b1);
      #(PERIOD_NS / 2) sample(1'b1);
      #(PERIOD_NS / 2 - 1);
    end
    if (seq_edges != 0)
      wrong_seen[1] = 1'b1;

    for (int i = BITS - 1; i >= 0; i--)
      if (unknown_seen[i])
        $display("FAIL %s unknown", bit_name(i));
      else if (wrong_seen[i])
        $display("FAIL %s not at its idle value", bit_name(i));
    unknown_outputs = set_bits(unknown_seen | wrong_seen);
    $display("seq_clk_edges = %0d", seq_edges);
    $display("unknown_bits = %0d", set_bits(unknown_seen));
    $display("wrong_bits = %0d", set_bits(wrong_seen));
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
