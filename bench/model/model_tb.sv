// Testbench that runs the channel model alone for one detector hit, or under the test sequencer in bisect mode.
`timescale 1ns / 1ps

module model_tb;

  // SETTINGS
  // +tb_run=peak or +tb_run=bisect. The model's own parameters come as its plusargs.
  string  run_kind       = "peak";
  real    charge_e       = 10000.0;
  real    threshold_v    = 0.13;       // VTH above VBL
  real    hit_at_ns      = 300.0;
  real    record_ns      = 800.0;
  real    timeout_ns     = 25000.0;
  integer record_file;
  real    busy_at_ns;

  initial begin
    void'($value$plusargs("tb_run=%s", run_kind));
    void'($value$plusargs("tb_charge_e=%f", charge_e));
    void'($value$plusargs("tb_threshold_v=%f", threshold_v));
    void'($value$plusargs("tb_hit_at_ns=%f", hit_at_ns));
    void'($value$plusargs("tb_record_ns=%f", record_ns));
    void'($value$plusargs("tb_timeout_ns=%f", timeout_ns));
  end

  // CLOCK AND INPUTS
  // As in the transistor decks: CLK rises at 2 ns and every 10 ns, RST_N rises at 50 ns, START at 207 ns.
  logic clk = 1'b0;
  logic rst_n;
  logic start = 1'b0;

  initial begin
    #2;
    forever begin
      clk = 1'b1;
      #5;
      clk = 1'b0;
      #5;
    end
  end

  // SEQUENCER AND CLOCK GATES
  // OR gates park a stopped clock high. The sequencer's clock runs from START until the sequence ends; the
  // comparator's runs freely when idle and only inside the strobe window when busy.
  logic [5:0] code;
  logic       inj, dac_on, strobe, busy, nohit, done, hit;
  logic [7:0] count;
  logic [5:0] result;

  wire seq_clk = clk | !(start | busy);
  wire cmp_clk = clk | !(strobe | !busy);

  test_sequencer sequencer (
      .clk(seq_clk),
      .rst_n(rst_n),
      .start(start),
      .mode(1'b1),
      .code_in(6'd0),
      .npulse(3'd0),
      .hit(hit),
      .code(code),
      .inj(inj),
      .dac_on(dac_on),
      .strobe(strobe),
      .busy(busy),
      .count(count),
      .result(result),
      .nohit(nohit),
      .done(done)
  );

  // MODEL
  // The leakage loop has settled before every run, so the model sees no net leakage.
  real out, shout;

  channel_model model (
      .clk_cmp(cmp_clk),
      .code(code),
      .inj(inj),
      .dac_on(dac_on),
      .vth(threshold_v),
      .ileak(0.0),
      .out(out),
      .shout(shout),
      .hit(hit)
  );

  // RUNS
  // RST_N falls from unknown just after 0, so the asynchronous reset sees an edge.
  initial begin
    rst_n = 1'bx;
    #0.01;
    rst_n = 1'b0;
    #50.09;
    rst_n = 1'b1;
    if (run_kind == "peak")
      run_peak();
    else if (run_kind == "bisect")
      run_bisect();
    else
      $display("error: unknown run %s", run_kind);
    $finish;
  end

  // Samples and the hit fall between the model's updates, so none races them.
  task automatic run_peak();
    record_file = $fopen("model_peak.dat", "w");
    fork
      begin
        #(hit_at_ns + 0.1 - $realtime);
        model.detector_hit(charge_e);
      end
      begin
        #(hit_at_ns - 100.0 + 0.25 - $realtime);
        repeat (int'((record_ns + 100.0) / 0.5)) begin
          $fdisplay(record_file, "%.4f %.9e %.9e", $realtime, out, shout);
          #0.5;
        end
      end
    join
    $fclose(record_file);
    $display("peak run: recorded");
  endtask

  task automatic run_bisect();
    #(207.0 - 50.1);
    start = 1'b1;
    fork
      begin
        @(posedge busy);
        busy_at_ns = $realtime;
        @(posedge done);
        $display("bisect run: busy_ns %.1f done_ns %.1f result %0d nohit %0d", busy_at_ns, $realtime, result,
                 nohit);
      end
      begin
        #(timeout_ns);
        $display("bisect run: timeout");
      end
    join_any
    disable fork;
  endtask

endmodule
