// S-curves of the model with noise: hit counts of the sequencer's count mode against DAC code at a few thresholds.
`timescale 1ns / 1ps

module scurve_tb;

  localparam real PERIOD_NS = 10.0;
  localparam int  NPULSE = 7;          // 128 pulses a code
  localparam int  HALF_WINDOW = 4;     // codes scanned on each side of the expected 50% point

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic [5:0] code_in = '0;
  real        vth = 1.0e9;
  real        ileak = 0.0;

  // Off the model's 0.5 ns grid, as in the sequencer testbench
  initial begin
    #0.25;
    forever #(PERIOD_NS / 2) clk = ~clk;
  end

  wire        seq_clk, cmp_clk, inj, dac_on, strobe, busy, nohit, done, hit;
  wire [5:0]  code, result;
  wire [7:0]  count;
  wire real   out, shout;

  clock_gates gates (
      .clk(clk), .start(start), .busy(busy), .strobe(strobe), .seq_clk(seq_clk), .cmp_clk(cmp_clk)
  );

  test_sequencer sequencer (
      .clk(seq_clk), .rst_n(rst_n), .start(start), .mode(1'b0), .code_in(code_in), .npulse(3'(NPULSE)),
      .hit(hit), .code(code), .inj(inj), .dac_on(dac_on), .strobe(strobe), .busy(busy), .count(count),
      .result(result), .nohit(nohit), .done(done)
  );

  channel_model model (
      .clk_cmp(cmp_clk), .code(code), .inj(inj), .dac_on(dac_on), .vth(vth), .ileak(ileak), .out(out),
      .shout(shout), .hit(hit)
  );

  // PEAK PER ELECTRON
  // A noiseless detector hit of 10 ke gives the model's own gain, which turns thresholds in electrons into volts.
  real peak;
  always @(shout)
    if (shout > peak)
      peak = shout;

  task automatic count_at(input int at_code, output int hits);
    code_in = 6'(at_code);
    @(negedge clk) start = 1'b1;
    // DONE of the last sequence stays high until this START is seen.
    wait (done === 1'b0);
    wait (done === 1'b1);
    hits = count;
    @(negedge clk) start = 1'b0;
    wait (busy === 1'b0);
    repeat (4) @(negedge clk);
  endtask

  real volts_per_electron, threshold_e, thresholds[3];
  int  centre, hits, scan_code;
  real charge_e;

  initial begin
    thresholds[0] = 2000.0;
    thresholds[1] = 5000.0;
    thresholds[2] = 10000.0;
    repeat (3) @(negedge clk);
    if (model.enc_e <= 0.0)
      $fatal(1, "the S-curve needs the noise on: +enc_e=ENC");
    rst_n = 1'b1;
    #1000;
    peak = -1.0e9;
    model.detector_hit(10000.0);
    #3000;
    volts_per_electron = (peak - model.baseline_mv * 1.0e-3) / 10000.0;
    $display("volts_per_electron = %g", volts_per_electron);
    $display("enc_e = %g", model.enc_e);
    $display("dac_e_per_code = %g", model.dac_e_per_code);
    $display("dac_offset_e = %g", model.dac_offset_e);
    $display("pulses = %0d", 1 << NPULSE);
    $display("== points");

    foreach (thresholds[index]) begin
      threshold_e = thresholds[index];
      vth = model.baseline_mv * 1.0e-3 + threshold_e * volts_per_electron;
      centre = $rtoi((threshold_e - model.dac_offset_e) / model.dac_e_per_code + 0.5);
      for (int at_code = centre - HALF_WINDOW; at_code <= centre + HALF_WINDOW; at_code++) begin
        if (at_code < 0 || at_code > 63)
          continue;
        count_at(at_code, hits);
        $display("%0d %0d %0d %0d", $rtoi(threshold_e), at_code, hits, 1 << NPULSE);
      end
    end
    // THRESHOLD SCAN
    // The DAC's step is several times the ENC, so the width is measured by moving the threshold in steps of a
    // fifth of the ENC under a fixed code near 5 ke. Offset is the code's charge less the threshold.
    scan_code = $rtoi((5000.0 - model.dac_offset_e) / model.dac_e_per_code + 0.5);
    charge_e = model.dac_offset_e + scan_code * model.dac_e_per_code;
    $display("== threshold scan");
    for (int step = -15; step <= 15; step++) begin
      threshold_e = (charge_e * volts_per_electron - model.offset_mv * 1.0e-3
                     + (1.0 - model.threshold_gain) * model.baseline_mv * 1.0e-3)
                    / (model.threshold_gain * volts_per_electron) - step * model.enc_e / 5.0;
      vth = model.baseline_mv * 1.0e-3 + threshold_e * volts_per_electron;
      count_at(scan_code, hits);
      $display("%0d %0d %0d %0d", scan_code, $rtoi(charge_e - threshold_e), hits, 1 << NPULSE);
    end
    $display("== end");
    $finish(0);
  end

endmodule
