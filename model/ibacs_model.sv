//------------------------------------------------------------------------------------------
// ibacs_model.sv            Real-number model of the two-rank track-and-hold
//------------------------------------------------------------------------------------------
`timescale 1ps/1fs

module ibacs_model #(
    parameter real STEP_PS  = 10.0,   // integration step
    parameter real BLANK_PS = 263.0   // Rank-2 blank at tt (ibacs_r2_drv, about 1.6 x tcq)
) (
    input  real         inp, inn,     // Rank-1 input, V
    input  logic        ck, rst_n,    // sample clock; reset, active low
    input  logic [19:0] trim,         // branch k's code at trim[5k+4:5k]
    output real         out0p, out0n, out1p, out1n, out2p, out2n, out3p, out3n,
    output logic [3:0]  ph            // high while branch k tracks
);

  //---- parameters: defaults at tt ---------------------------------------------------------
  // Defaults from the tt sign-off runs: chain gain 0.66 (record), Rank-2 held gain 0.764 and
  // common modes (rank2, mismatch), bandwidth 2.56 GHz and feedthrough -60.4 dB (Rank-1
  // extracted), HD3 -42.7 dBc (Rank-1 in track) and -60.4 dBc (r2_hd3), noise 1.34 mVrms,
  // trim step 0.53 % a code (held, codes 16 and 20, bench model).
  real vdd              = 1.2;
  real r1_gain          = 0.865;
  real r1_offset_mv     = 0.0;
  real r1_tau_ps        = 62.0;
  real r1_a3            = 0.73;
  real r1_feedthrough   = 0.00095;
  real r1_cm_v          = 1.07;
  real r2_gain      [4] = '{0.764, 0.764, 0.764, 0.764};
  real r2_offset_mv [4] = '{0.0, 0.0, 0.0, 0.0};
  real r2_tau_ps        = 60.0;
  real r2_a3            = 0.095;
  real r2_trim_step_pct = 0.53;
  real r2_cm_v          = 1.083;
  real noise_vin_rms_mv = 1.34;
  real seed             = 1.0;

  //---- parameters from plusargs ------------------------------------------------------------
  // +key=value overrides a default; ibacs/model_params.py refuses unknown keys and non-numbers.
  function automatic real given(string key, real value);
    real read;
    return $value$plusargs({key, "=%f"}, read) ? read : value;
  endfunction

  task read_params();
    vdd              = given("vdd", vdd);
    r1_gain          = given("r1_gain", r1_gain);
    r1_offset_mv     = given("r1_offset_mv", r1_offset_mv);
    r1_tau_ps        = given("r1_tau_ps", r1_tau_ps);
    r1_a3            = given("r1_a3", r1_a3);
    r1_feedthrough   = given("r1_feedthrough", r1_feedthrough);
    r1_cm_v          = given("r1_cm_v", r1_cm_v);
    for (int k = 0; k < 4; k++) begin
      r2_gain[k]      = given($sformatf("r2_gain%0d", k), r2_gain[k]);
      r2_offset_mv[k] = given($sformatf("r2_offset%0d_mv", k), r2_offset_mv[k]);
    end
    r2_tau_ps        = given("r2_tau_ps", r2_tau_ps);
    r2_a3            = given("r2_a3", r2_a3);
    r2_trim_step_pct = given("r2_trim_step_pct", r2_trim_step_pct);
    r2_cm_v          = given("r2_cm_v", r2_cm_v);
    noise_vin_rms_mv = given("noise_vin_rms_mv", noise_vin_rms_mv);
    seed             = given("seed", seed);
    if (r1_tau_ps <= 0.0 || r2_tau_ps <= 0.0)
      $fatal(1, "ibacs_model: time constants must be positive");
  endtask

  //---- noise generator: 64-bit LCG and Box-Muller -----------------------------------------
  localparam real TWO_PI = 6.283185307179586;
  logic [63:0] lcg;

  function automatic real uniform();
    lcg = lcg * 64'd6364136223846793005 + 64'd1442695040888963407;
    return (real'(lcg[63:11]) + 1.0) / 9007199254740992.0;  // (0, 1], 53 bits
  endfunction

  function automatic real gauss();
    real u1, u2;
    u1 = uniform();
    u2 = uniform();
    return $sqrt(-2.0 * $ln(u1)) * $cos(TWO_PI * u2);
  endfunction

  //---- start -------------------------------------------------------------------------------
  bit ready;

  initial begin
    read_params();
    lcg = 64'(longint'(seed)) ^ 64'h9E3779B97F4A7C15;
    void'(uniform());
    $display("ibacs_model: vdd %g r1 gain %g offset %g mV tau %g ps a3 %g ft %g cm %g",
             vdd, r1_gain, r1_offset_mv, r1_tau_ps, r1_a3, r1_feedthrough, r1_cm_v);
    for (int k = 0; k < 4; k++)
      $display("ibacs_model: r2 branch %0d gain %g offset %g mV", k, r2_gain[k], r2_offset_mv[k]);
    $display("ibacs_model: r2 tau %g ps a3 %g step %g %% cm %g noise %g mV seed %0d", r2_tau_ps,
             r2_a3, r2_trim_step_pct, r2_cm_v, noise_vin_rms_mv, longint'(seed));
    ready = 1;
  end

  //---- phase logic and Rank-2 windows ------------------------------------------------------
  logic [3:0] en, retimed;
  logic       blank;

  ibacs_phase u_phase (.ck(ck), .rst_n(rst_n), .en(en));

  // retiming flops
  always_ff @(posedge ck) retimed <= en;

  // blank after each CK rise
  always begin
    @(posedge ck) blank = 1'b1;
    #(BLANK_PS)   blank = 1'b0;
  end

  assign ph = retimed & ~{4{blank | ~rst_n}};

  //---- analog state ------------------------------------------------------------------------
  // v1: Rank-1 differential output; v2[k]: branch k's differential output.
  real      v1, v1_held, x_held, y1_last, t_last, v2 [4], g2 [4];
  bit       r1_track, tick;
  bit [3:0] r2_track;

  initial begin
    blank   = 1'b1;
    v1      = 0.0;
    v1_held = 0.0;
    x_held  = 0.0;
    y1_last = 0.0;
    t_last  = 0.0;
    v2      = '{0.0, 0.0, 0.0, 0.0};
    g2      = '{0.0, 0.0, 0.0, 0.0};
    r1_track = 1'b0;
    r2_track = 4'b0;
    tick     = 1'b0;
  end

  always #(STEP_PS) tick = ~tick;

  // trim: g2k(code) = g2k (1 + step (code - 16))
  function automatic real branch_gain(bit [1:0] k);
    return r2_gain[k] * (1.0 + r2_trim_step_pct / 100.0 * (real'(trim[5*k +: 5]) - 16.0));
  endfunction

  // Rank-2 branch k tracking: y2 = g2k (u - a3 u^3), one pole
  task automatic settle(bit [1:0] k, real dt);
    real u, y2;
    u     = v1 + r2_offset_mv[k] * 1e-3;
    y2    = g2[k] * (u - r2_a3 * u * u * u);
    v2[k] = y2 + (v2[k] - y2) * $exp(-dt / r2_tau_ps);
  endtask

  // branch k's outputs
  task automatic drive(bit [1:0] k);
    real p, n;
    p = r2_cm_v + 0.5 * v2[k];
    n = r2_cm_v - 0.5 * v2[k];
    case (k)
      0: begin out0p = p; out0n = n; end
      1: begin out1p = p; out1n = n; end
      2: begin out2p = p; out2n = n; end
      3: begin out3p = p; out3n = n; end
    endcase
  endtask

  // Every event first integrates up to now under the modes held so far, then takes the new
  // modes, so a clock edge between two steps falls at its own instant.
  always @(tick, ck, rst_n, ph) begin : evolve
    real      dt, x, y1, target;
    bit [3:0] moved;
    if (ready) begin
      dt     = $realtime - t_last;
      t_last = $realtime;
      x      = inp - inn + r1_offset_mv * 1e-3;
      y1     = r1_gain * (x - r1_a3 * x * x * x);  // Rank-1: y1 = g1 (x - a3 x^3)
      target = 0.5 * (y1 + y1_last);               // the step's mean target
      y1_last = y1;

      if (!rst_n) begin
        v1 = 0.0;
        v2 = '{0.0, 0.0, 0.0, 0.0};
      end else begin
        // Rank-1: one pole in track, feedthrough in hold
        if (r1_track) v1 = target + (v1 - target) * $exp(-dt / r1_tau_ps);
        else          v1 = v1_held + r1_feedthrough * (x - x_held);

        if (r2_track[0]) settle(0, dt);
        if (r2_track[1]) settle(1, dt);
        if (r2_track[2]) settle(2, dt);
        if (r2_track[3]) settle(3, dt);
      end

      // sample on CK fall, input-referred noise once a held sample
      if (r1_track && !(ck && rst_n)) begin
        v1      = v1 + r1_gain * noise_vin_rms_mv * 1e-3 * gauss();
        v1_held = v1;
        x_held  = x;
      end
      r1_track = ck && rst_n;

      // outputs about their common modes
      moved = r2_track | {4{!rst_n}};
      if (moved[0]) drive(0);
      if (moved[1]) drive(1);
      if (moved[2]) drive(2);
      if (moved[3]) drive(3);

      // window opens: gain at this trim code
      if (ph[0] && !r2_track[0]) g2[0] = branch_gain(0);
      if (ph[1] && !r2_track[1]) g2[1] = branch_gain(1);
      if (ph[2] && !r2_track[2]) g2[2] = branch_gain(2);
      if (ph[3] && !r2_track[3]) g2[3] = branch_gain(3);
      r2_track = ph;
    end
  end

endmodule
