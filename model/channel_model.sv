// Real-number model of the readout channel from the charge at IN to the latched HIT.
`timescale 1ns / 1ps

module channel_model (
    input  logic       clk_cmp,        // comparator clock, after its gate
    input  logic [5:0] code,
    input  logic       inj,
    input  logic       dac_on,
    input  real        vth,            // threshold above VBL, V
    input  real        ileak,          // detector leakage, A
    output real        out,            // CSA output from its baseline, V
    output real        shout,          // shaper output from VBL, V
    output logic       hit
);

  localparam real ELECTRON = 1.602176634e-19;

  // PARAMETERS
  // Every value can be replaced by a plusarg (+name=value), which is how the model bench hands over what the
  // block runs gave at its corner. The defaults are the typical corner's.
  real csa_gain_uv_per_e = 15.0;      // OUT step per electron, with the shaper's R1 and C1 on OUT
  real csa_rise_ns       = 3.0;
  real ik_na             = 4.0;       // Krummenacher return current
  real vlin_mv           = 60.0;      // pair's linear range: the return is exponential inside, a ramp beyond
  real shaper_gain       = 4.6;       // R2 over R1, inverting
  real tau_diff_ns       = 45.0;      // R1 C1
  real tau_int_ns        = 45.0;      // R2 C2
  real baseline_mv       = 0.0;       // SHOUT against VBL at idle
  real threshold_gain    = 1.0;       // comparator: a pulse must peak above threshold_gain * vth + offset
  real offset_mv         = 0.0;
  real dac_e_per_code    = 380.0;
  real dac_offset_e      = 0.0;
  real release_ns        = 700.0;     // injection capacitor's return ramp
  real tau_comp_us       = 50.0;      // leakage loop
  real enc_e             = 0.0;       // 0 turns the noise off
  integer seed           = 1;
  real step_ns           = 0.5;

  initial begin
    void'($value$plusargs("csa_gain_uv_per_e=%f", csa_gain_uv_per_e));
    void'($value$plusargs("csa_rise_ns=%f", csa_rise_ns));
    void'($value$plusargs("ik_na=%f", ik_na));
    void'($value$plusargs("vlin_mv=%f", vlin_mv));
    void'($value$plusargs("shaper_gain=%f", shaper_gain));
    void'($value$plusargs("tau_diff_ns=%f", tau_diff_ns));
    void'($value$plusargs("tau_int_ns=%f", tau_int_ns));
    void'($value$plusargs("baseline_mv=%f", baseline_mv));
    void'($value$plusargs("threshold_gain=%f", threshold_gain));
    void'($value$plusargs("offset_mv=%f", offset_mv));
    void'($value$plusargs("dac_e_per_code=%f", dac_e_per_code));
    void'($value$plusargs("dac_offset_e=%f", dac_offset_e));
    void'($value$plusargs("release_ns=%f", release_ns));
    void'($value$plusargs("tau_comp_us=%f", tau_comp_us));
    void'($value$plusargs("enc_e=%f", enc_e));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("model_step_ns=%f", step_ns));
  end

  // STATE
  real charge;                         // at IN, integrated by the CSA and removed by the return, C
  real integrator;                     // ideal CSA output, V
  real highpass_lag;                   // low-passed OUT inside the CR stage, V
  real shaped;                         // shaper output from its baseline, V
  real icomp;                          // leakage sunk by the slow loop, A
  real injected;                       // charge put on IN by the last injection, C
  real release_current;
  real release_left_ns;
  real noise_e;

  initial begin
    charge          = 0.0;
    integrator      = 0.0;
    highpass_lag    = 0.0;
    shaped          = 0.0;
    icomp           = 0.0;
    injected        = 0.0;
    release_current = 0.0;
    release_left_ns = 0.0;
    noise_e         = 0.0;
    out             = 0.0;
    shout           = 0.0;
    hit             = 1'b0;
  end

  // INJECTION
  // The step lands at once on Cinj. Its noise is one normal draw in electrons per pulse, sized from the ENC
  // that .noise gives through the shaper, so the S-curve's width is an estimate and not a transient noise run.
  always @(posedge inj) begin
    if (dac_on) begin
      if (enc_e > 0.0)
        noise_e = enc_e * $dist_normal(seed, 0, 1000000) / 1.0e6;
      injected = (dac_offset_e + dac_e_per_code * code) * ELECTRON;
      charge   = charge + injected + noise_e * ELECTRON;
    end
  end

  // A detector hit, a 1 ns pulse in the benches, lands at once.
  task automatic detector_hit(input real electrons);
    charge = charge + electrons * ELECTRON;
  endtask

  // The bottom plate returns as a current-limited ramp, so the charge leaves IN at a constant current.
  always @(negedge inj) begin
    if (injected != 0.0) begin
      release_current = injected / (release_ns * 1.0e-9);
      release_left_ns = release_ns;
      injected        = 0.0;
    end
  end

  // TIME STEP
  real a_q, i_return, i_in, dt, u_rise, u_diff, u_int, u_comp;

  always begin
    #(step_ns);
    dt     = step_ns * 1.0e-9;
    a_q    = csa_gain_uv_per_e * 1.0e-6 / ELECTRON;
    u_rise = 1.0 - $exp(-step_ns / csa_rise_ns);
    u_diff = 1.0 - $exp(-step_ns / tau_diff_ns);
    u_int  = 1.0 - $exp(-step_ns / tau_int_ns);
    u_comp = 1.0 - $exp(-step_ns / (tau_comp_us * 1.0e3));

    // leakage loop
    icomp = icomp + (ileak - icomp) * u_comp;

    // CSA with the Krummenacher return: IK tanh(V/Vlin) takes charge off IN
    i_return = ik_na * 1.0e-9 * tanh_of(a_q * charge / (vlin_mv * 1.0e-3));
    i_in     = ileak - icomp;
    if (release_left_ns > 0.0) begin
      i_in            = i_in - release_current;
      release_left_ns = release_left_ns - step_ns;
    end
    charge     = charge + (i_in - i_return) * dt;
    integrator = integrator + (-a_q * charge - integrator) * u_rise;
    out        = integrator;

    // CR-RC shaper, inverting
    highpass_lag = highpass_lag + (out - highpass_lag) * u_diff;
    shaped       = shaped + (-shaper_gain * (out - highpass_lag) - shaped) * u_int;
    shout        = shaped + baseline_mv * 1.0e-3;
  end

  // DISCRIMINATOR
  // The gain and the offset hold what a shaped pulse needs beyond VTH: the preamplifier's lag, which grows with
  // the threshold, and the offsets and kickback at the corner.
  always @(posedge clk_cmp)
    hit <= shout > threshold_gain * vth + offset_mv * 1.0e-3;

  function automatic real tanh_of(input real x);
    real e2;
    if (x > 20.0)
      return 1.0;
    if (x < -20.0)
      return -1.0;
    e2 = $exp(2.0 * x);
    return (e2 - 1.0) / (e2 + 1.0);
  endfunction

endmodule
