`timescale 1ns / 1ps

module sequencer_tb;

  localparam real PERIOD_NS = 10.0;
  localparam int  CODES = 64;

  // TESTER SIDE
  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       start = 1'b0;
  logic       mode = 1'b0;
  logic [5:0] code_in = '0;
  logic [2:0] npulse = '0;
  real        vth = 1.0e9;
  real        ileak = 0.0;

  // Clock edges sit a quarter of the model's 0.5 ns step off its grid, so that no comparator edge
  // shares a time step with a SHOUT update.
  initial begin
    #0.25;
    forever #(PERIOD_NS / 2) clk = ~clk;
  end

  // CHANNEL
  wire        seq_clk;
  wire        cmp_clk;
  wire [5:0]  code;
  wire        inj;
  wire        dac_on;
  wire        strobe;
  wire        busy;
  wire [7:0]  count;
  wire [5:0]  result;
  wire        nohit;
  wire        done;
  wire        hit;
  wire real   out;
  wire real   shout;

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

  channel_model model (
      .clk_cmp(cmp_clk),
      .code   (code),
      .inj    (inj),
      .dac_on (dac_on),
      .vth    (vth),
      .ileak  (ileak),
      .out    (out),
      .shout  (shout),
      .hit    (hit)
  );

  // CHECKS
  int    checks = 0;
  int    failures = 0;
  string case_name = "power-up";

  function automatic void check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s: %s", case_name, what);
    end
  endfunction

  // STEP RECORD
  // A step is one INJ pulse. Its decisions are the model's HIT after each comparator edge while BUSY.
  int         steps;
  int         hit_steps;
  int         stale_steps;                 // steps that opened with HIT still high
  int         undecided_steps;
  int         stray_decisions;             // comparator edges while BUSY outside INJ
  int         wrong_codes;
  int         seq_edges;
  logic [5:0] first_code;
  logic [5:0] step_code;
  logic       step_hit;
  logic       step_stale;
  int         step_decisions;
  real        sampled_peak;
  real        sampled_last;
  real        shout_peak;
  realtime    peak_time;
  realtime    first_decision;
  realtime    last_decision;

  always @(posedge seq_clk) seq_edges++;

  always @(posedge inj) begin
    step_code      = code;
    step_hit       = 1'b0;
    step_stale     = 1'b0;
    step_decisions = 0;
    sampled_peak   = -1.0e9;
    shout_peak     = -1.0e9;
    if (dac_on !== 1'b1)
      check(1'b0, $sformatf("DAC_ON is %b at an injection", dac_on));
  end

  always @(shout)
    if (inj === 1'b1 && shout > shout_peak) begin
      shout_peak = shout;
      peak_time  = $realtime;
    end

  // HIT read here is the previous decision, since the model updates it after the edge.
  always @(posedge cmp_clk)
    if (busy === 1'b1) begin
      if (inj !== 1'b1) begin
        stray_decisions++;
      end else begin
        if (step_decisions == 0) begin
          step_stale     = hit === 1'b1;
          first_decision = $realtime;
        end
        step_decisions++;
        last_decision = $realtime;
        sampled_last  = shout;
        if (shout > sampled_peak)
          sampled_peak = shout;
      end
    end

  // The decision of an edge is read 1 ns after it, because the gated comparator clock is parked high after the
  // last edge of a window and has no falling edge there.
  always @(posedge cmp_clk) begin
    #1;
    if (busy === 1'b1 && inj === 1'b1 && hit === 1'b1)
      step_hit = 1'b1;
  end

  always @(negedge inj) begin
    steps++;
    if (steps == 1)
      first_code = step_code;
    if (step_hit)
      hit_steps++;
    if (step_stale)
      stale_steps++;
    if (step_decisions == 0)
      undecided_steps++;
    if (mode == 1'b0 && step_code !== code_in)
      wrong_codes++;
  end

  // SEQUENCES
  logic [7:0] final_count;
  logic [5:0] final_result;
  logic       final_nohit;

  task automatic check_idle(input string when);
    check(code === 6'd0 && inj === 1'b0 && dac_on === 1'b0 && strobe === 1'b0 && busy === 1'b0,
          $sformatf("%s: CODE %b INJ %b DAC_ON %b STROBE %b BUSY %b, expected all low", when, code, inj,
                    dac_on, strobe, busy));
    check(count === 8'd0 && result === 6'd0 && nohit === 1'b0 && done === 1'b0,
          $sformatf("%s: COUNT %b RESULT %b NOHIT %b DONE %b, expected all low", when, count, result, nohit,
                    done));
  endtask

  task automatic clear_record;
    steps           = 0;
    hit_steps       = 0;
    stale_steps     = 0;
    undecided_steps = 0;
    stray_decisions = 0;
    wrong_codes     = 0;
    first_code      = 'x;
  endtask

  // A sequence that never ends is cut by a reset, so that the cases after it still run.
  task automatic recover;
    start = 1'b0;
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (dut.STEP_CYCLES) @(negedge clk);
  endtask

  task automatic run_sequence(input logic run_mode, input logic [5:0] run_code, input logic [2:0] run_npulse);
    int limit;
    int cycles;

    @(negedge clk);
    mode    = run_mode;
    code_in = run_code;
    npulse  = run_npulse;
    clear_record();
    start = 1'b1;

    limit  = ((run_mode ? 7 : 1 << run_npulse) + 1) * dut.STEP_CYCLES;
    cycles = 0;
    while (busy !== 1'b1 && cycles < 4) begin
      @(negedge clk);
      cycles++;
    end
    check(busy === 1'b1, "BUSY not raised by START");
    while (done !== 1'b1 && cycles < limit) begin
      @(negedge clk);
      cycles++;
    end
    check(done === 1'b1, $sformatf("no DONE within %0d cycles", limit));
    if (done !== 1'b1)
      recover();
    final_count  = count;
    final_result = result;
    final_nohit  = nohit;

    start = 1'b0;
    repeat (3) @(negedge clk);
    check(busy === 1'b0 && done === 1'b1 && dac_on === 1'b0 && inj === 1'b0 && strobe === 1'b0,
          $sformatf("after START fell: BUSY %b DONE %b DAC_ON %b INJ %b STROBE %b", busy, done, dac_on, inj,
                    strobe));
    check(count === final_count && result === final_result && nohit === final_nohit,
          "COUNT, RESULT or NOHIT changed after DONE");
    seq_edges = 0;
    repeat (5) @(negedge clk);
    check(seq_edges == 0, $sformatf("sequencer clock ran %0d edges in idle", seq_edges));
    check(undecided_steps == 0, $sformatf("%0d steps without a comparator edge", undecided_steps));
    check(stray_decisions == 0, $sformatf("%0d comparator edges outside INJ", stray_decisions));
  endtask

  // MODEL LEVELS
  // The level of a code is the highest SHOUT at a comparator edge of its step, less the comparator's
  // offset, so any threshold below it hits.
  real level[CODES];
  real tail[CODES];                        // the same at the last comparator edge

  function automatic int first_hit(input real threshold);
    for (int k = 0; k < CODES; k++)
      if (level[k] > threshold)
        return k;
    return CODES;
  endfunction

  // Thresholds fall midway between the levels of two codes, below code 0 or above code 63.
  function automatic real threshold_below(input int target);
    if (target == 0)
      return level[0] - (level[1] - level[0]) / 2.0;
    if (target == CODES)
      return level[CODES-1] + (level[CODES-1] - level[CODES-2]) / 2.0;
    return (level[target-1] + level[target]) / 2.0;
  endfunction

  task automatic calibrate;
    for (int k = 0; k < CODES; k++) begin
      case_name = $sformatf("calibration code %0d", k);
      vth = 1.0e9;
      run_sequence(1'b0, 6'(k), 3'd0);
      check(final_count === 8'd0, $sformatf("COUNT %0d with VTH out of reach", final_count));
      level[k] = sampled_peak - model.offset_mv * 1.0e-3;
      tail[k]  = sampled_last - model.offset_mv * 1.0e-3;
      if (k > 0) begin
        check(level[k] > level[k-1], $sformatf("level %.6f V not above code %0d's %.6f V", level[k], k - 1,
                                               level[k-1]));
        check(peak_time >= first_decision && peak_time <= last_decision,
              $sformatf("SHOUT peaks at %.2f ns, outside the comparator edges from %.2f to %.2f ns", peak_time,
                        first_decision, last_decision));
      end
    end
  endtask

  // COUNT MODE
  task automatic count_case(input string name, input logic [5:0] run_code, input logic [2:0] run_npulse,
                            input real threshold);
    int pulses;
    int expected;

    case_name = $sformatf("count %s, code %0d, NPULSE %0d, VTH %.4f V", name, run_code, run_npulse, threshold);
    vth       = threshold;
    pulses    = 1 << run_npulse;
    expected  = level[run_code] > threshold ? pulses : 0;
    run_sequence(1'b0, run_code, run_npulse);

    check(steps == pulses, $sformatf("%0d pulses, expected %0d", steps, pulses));
    check(wrong_codes == 0, $sformatf("%0d pulses at a code other than CODE_IN", wrong_codes));
    check(final_count === 8'(expected), $sformatf("COUNT %0d, expected %0d", final_count, expected));
    check(final_count === 8'(hit_steps),
          $sformatf("COUNT %0d, but %0d steps had a decision of 1", final_count, hit_steps));
    check(final_count <= pulses, $sformatf("COUNT %0d above %0d pulses", final_count, pulses));
    check(final_nohit === 1'b0, "NOHIT set in count mode");
  endtask

  // BISECT MODE
  task automatic bisect_case(input int target);
    real threshold;
    int  expected;

    threshold = threshold_below(target);
    expected  = first_hit(threshold);
    case_name = $sformatf("bisect, VTH %.4f V, first hit at code %0d", threshold, expected);
    vth       = threshold;
    run_sequence(1'b1, 6'(CODES - 1 - target), 3'(target));

    if (expected == CODES) begin
      check(final_result === 6'd63 && final_nohit === 1'b1,
            $sformatf("RESULT %0d NOHIT %b, expected 63 and 1", final_result, final_nohit));
    end else begin
      check(final_result === 6'(expected) && final_nohit === 1'b0,
            $sformatf("RESULT %0d NOHIT %b, expected %0d and 0", final_result, final_nohit, expected));
    end
    // One step a bit, and a last trial at code 0 when every code down to 1 hits.
    check(steps == (expected <= 1 ? 7 : 6), $sformatf("%0d steps", steps));
    check(first_code === 6'd32, $sformatf("first step at code %0d, expected 32", first_code));
    check(final_count === 8'd0, $sformatf("COUNT %0d in bisect mode", final_count));
  endtask

  // RESET IN A SEQUENCE
  task automatic reset_in_sequence(input logic run_mode, input logic [5:0] run_code, input logic [2:0] run_npulse,
                                   input int reset_step);
    int cycles;

    @(negedge clk);
    mode    = run_mode;
    code_in = run_code;
    npulse  = run_npulse;
    clear_record();
    start  = 1'b1;
    cycles = 0;
    while (!(steps == reset_step - 1 && strobe === 1'b1) && cycles < (reset_step + 1) * dut.STEP_CYCLES) begin
      @(posedge clk);
      cycles++;
    end
    check(strobe === 1'b1, $sformatf("never reached the strobe of step %0d", reset_step));

    // Reset lands between clock edges, with INJ and STROBE high.
    #3.3;
    start = 1'b0;
    rst_n = 1'b0;
    #1;
    check_idle("during reset");
    repeat (3) @(negedge clk);
    seq_edges = 0;
    repeat (3) @(negedge clk);
    check(seq_edges == 0, $sformatf("sequencer clock ran %0d edges during reset", seq_edges));
    #2.1;
    rst_n = 1'b1;

    // One step of idle also lets the channel settle after the cut pulse.
    repeat (dut.STEP_CYCLES) @(negedge clk);
    check_idle("after reset");
    check(seq_edges == 0, $sformatf("sequencer clock ran %0d edges after reset", seq_edges));
  endtask

  // TESTS
  int bisect_targets[12] = '{0, 1, 2, 3, 21, 31, 32, 33, 42, CODES - 2, CODES - 1, CODES};

  initial begin
    real middle;

    if (model.enc_e != 0.0)
      $fatal(1, "the model's noise is on (enc_e = %f)", model.enc_e);

    #1.3;
    rst_n = 1'b0;
    repeat (4) @(negedge clk);
    #1.3;
    rst_n = 1'b1;
    repeat (4) @(negedge clk);
    case_name = "power-up reset";
    check_idle("after reset");

    calibrate();

    // Count mode, every NPULSE
    middle = threshold_below(21);
    count_case("just above VTH", 6'd21, 3'd0, middle);
    count_case("just below VTH", 6'd20, 3'd1, middle);
    count_case("VTH above code 63", 6'd63, 3'd2, threshold_below(CODES));
    count_case("smallest step", 6'd1, 3'd3, threshold_below(1));
    count_case("VTH below the baseline", 6'd0, 3'd4, threshold_below(0));
    count_case("mid-range", 6'd42, 3'd5, threshold_below(42));
    count_case("one code short", 6'd33, 3'd6, threshold_below(34));

    // HIT held high across strobe windows
    // VTH sits between the baseline and SHOUT at the last edge of a code 63 step, so every window ends high.
    count_case("HIT held between windows", 6'd63, 3'd7, (level[0] + tail[CODES-1]) / 2.0);
    check(tail[CODES-1] > level[0], $sformatf("SHOUT at the last edge of code 63 is %.6f V, not above the baseline",
                                              tail[CODES-1]));
    check(stale_steps > 0, "HIT never stayed high into the next window, so the held case was not exercised");

    // A detector hit just before START leaves HIT high when the first window opens.
    case_name = "HIT held from acquisition";
    @(negedge clk);
    model.detector_hit(model.dac_offset_e + model.dac_e_per_code * (CODES - 1));
    repeat (4) @(negedge clk);
    count_case("after a detector hit", 6'd0, 3'd1, middle);
    check(stale_steps > 0, "HIT was low when the first window opened, so the held case was not exercised");

    // Bisect mode
    foreach (bisect_targets[i])
      bisect_case(bisect_targets[i]);

    // Reset in a sequence, then a full sequence
    case_name = "reset in bisect";
    vth = threshold_below(42);
    reset_in_sequence(1'b1, 6'd0, 3'd0, 3);
    bisect_case(42);
    case_name = "reset in count";
    vth = threshold_below(42);
    reset_in_sequence(1'b0, 6'd42, 3'd3, 4);
    count_case("after reset", 6'd42, 3'd3, threshold_below(42));

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

  initial begin
    #20ms;
    $fatal(1, "sequencer bench did not finish");
  end

endmodule
