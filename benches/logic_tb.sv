//------------------------------------------------------------------------------------------
// logic_tb.sv               Self-checking bench of the phase ring and model
//------------------------------------------------------------------------------------------
`timescale 1ps/1fs

module logic_tb;

  localparam real PERIOD_PS      = 1000.0;
  localparam real FIRST_RISE_PS  = 500.0;
  localparam real EDGE_TOL_PS    = 0.5;
  localparam real READ_PS        = 1500.0;   // held output read after its window closes
  localparam real HELD_TOL_V     = 0.5e-3;
  localparam int  RELEASE_STEPS  = 20;
  localparam int  RELEASE_FIRST  = 2;        // edges from release to 0001: two synchroniser
  localparam int  RELEASE_BOUND  = 3;        // flops, one ring edge, less a release on an edge
  localparam int  RECOVERY_BOUND = 4;        // edges from an illegal state to the cycle
  localparam int  MIN_CHECKS     = 3000;

  //---- model --------------------------------------------------------------------------------
  real         inp, inn;
  logic        ck, rst_n;
  logic [19:0] trim;
  real         out0p, out0n, out1p, out1n, out2p, out2n, out3p, out3n;
  logic [3:0]  ph;

  ibacs_model dut (
      .inp  (inp),   .inn  (inn),   .ck   (ck),    .rst_n(rst_n), .trim (trim),
      .out0p(out0p), .out0n(out0n), .out1p(out1p), .out1n(out1n),
      .out2p(out2p), .out2n(out2n), .out3p(out3p), .out3n(out3n),
      .ph   (ph)
  );

  //---- failure count -------------------------------------------------------------------------
  int failures, checks;

  task automatic check(bit ok, string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 40) $display("logic_tb: FAIL at %0.1f ps: %s", $realtime, what);
    end
  endtask

  //---- clock and input -----------------------------------------------------------------------
  // Rises at 500 ps + n ns. The input steps once a cycle while Rank-1 tracks, so its held
  // sample is one level and the hold feedthrough adds nothing.
  int cycle;

  initial begin
    ck = 1'b0;
    #(FIRST_RISE_PS);
    forever begin
      ck = 1'b1;
      #(PERIOD_PS / 2);
      ck = 1'b0;
      #(PERIOD_PS / 2);
    end
  end

  always begin
    @(posedge ck) cycle++;
    #100;
    inp = 1.0 + 0.1 * $sin(2.39996 * cycle);
    inn = 2.0 - inp;
  end

  function automatic real magnitude(real x);
    return x < 0.0 ? -x : x;
  endfunction

  function automatic real since_rise(realtime t);
    real phase;
    phase = (t - FIRST_RISE_PS) - PERIOD_PS * $floor((t - FIRST_RISE_PS) / PERIOD_PS);
    return (phase > PERIOD_PS - EDGE_TOL_PS) ? phase - PERIOD_PS : phase;
  endfunction

  //---- windows: one-hot, order, alignment, 25 % ---------------------------------------------
  bit       checking;
  int       epoch, last_open;
  realtime  opened [4];
  bit [3:0] ph_last;

  task automatic start_checks();
    last_open = -1;
    opened    = '{-1.0, -1.0, -1.0, -1.0};
    ph_last   = ph;
    epoch++;
    checking  = 1;
  endtask

  always @(ph) begin
    if (checking) begin
      check($onehot0(ph), $sformatf("windows overlap: ph = %b", ph));
      for (int k = 0; k < 4; k++) begin
        if (ph[k] && !ph_last[k]) begin
          check(magnitude(since_rise($realtime) - dut.BLANK_PS) < EDGE_TOL_PS,
                $sformatf("window %0d opens %0.1f ps after a CK rise", k, since_rise($realtime)));
          if (last_open >= 0)
            check(k == (last_open + 1) % 4, $sformatf("window %0d follows window %0d", k, last_open));
          if (opened[k] >= 0.0)
            check(magnitude($realtime - opened[k] - 4.0 * PERIOD_PS) < EDGE_TOL_PS,
                  $sformatf("window %0d reopens after %0.1f ps", k, $realtime - opened[k]));
          last_open = k;
          opened[k] = $realtime;
        end
        if (!ph[k] && ph_last[k]) begin
          check(magnitude(since_rise($realtime)) < EDGE_TOL_PS,
                $sformatf("window %0d closes %0.1f ps after a CK rise", k, since_rise($realtime)));
          if (opened[k] >= 0.0)
            check(magnitude($realtime - opened[k] - (PERIOD_PS - dut.BLANK_PS)) < EDGE_TOL_PS,
                  $sformatf("window %0d open for %0.1f ps", k, $realtime - opened[k]));
        end
      end
    end
    ph_last = ph;
  end

  // one window a cycle
  always begin
    @(posedge ck);
    #(dut.BLANK_PS + 10.0);
    if (checking && last_open >= 0) check($onehot(ph), $sformatf("no single window: ph = %b", ph));
  end

  //---- held outputs: the model's gain times Rank-1's held sample ----------------------------
  function automatic real branch_out(int k);
    case (k)
      0:       return out0p - out0n;
      1:       return out1p - out1n;
      2:       return out2p - out2n;
      default: return out3p - out3n;
    endcase
  endfunction

  function automatic real expected_out(int k, real v1_held);
    real gain, u;
    gain = dut.r2_gain[k] * (1.0 + dut.r2_trim_step_pct / 100.0 * (real'(trim[5*k +: 5]) - 16.0));
    u    = v1_held + dut.r2_offset_mv[k] * 1e-3;
    return gain * (u - dut.r2_a3 * u * u * u);
  endfunction

  for (genvar k = 0; k < 4; k++) begin : held
    real expected;
    int  started;
    always begin
      @(negedge ph[k]);
      if (checking) begin
        expected = expected_out(k, dut.v1_held);
        started  = epoch;
        #(READ_PS);
        if (checking && started == epoch)
          check(magnitude(branch_out(k) - expected) < HELD_TOL_V,
                $sformatf("branch %0d holds %0.5f V, gain times Rank-1's sample %0.5f V", k,
                          branch_out(k), expected));
      end
    end
  end

  //---- reset released at every CK phase ----------------------------------------------------
  int release_worst, release_missed, recovery_worst, recovery_missed;

  task automatic reset_at(real offset_ps);
    int found;
    checking = 0;
    @(posedge ck);
    #250;
    rst_n = 1'b0;
    repeat (3) @(posedge ck);
    #250;
    check(dut.en == 4'b0 && ph == 4'b0, $sformatf("in reset: en = %b, ph = %b", dut.en, ph));
    check(out0p == dut.r2_cm_v && out0n == dut.r2_cm_v && out1p == dut.r2_cm_v &&
          out1n == dut.r2_cm_v && out2p == dut.r2_cm_v && out2n == dut.r2_cm_v &&
          out3p == dut.r2_cm_v && out3n == dut.r2_cm_v, "in reset: outputs off the common mode");

    @(posedge ck);
    /* verilator lint_off ZERODLY */
    if (offset_ps > 0.0) #(offset_ps);
    /* verilator lint_on ZERODLY */
    rst_n = 1'b1;
    found = 0;
    for (int e = 1; e <= RELEASE_BOUND + 2 && found == 0; e++) begin
      @(posedge ck);
      #100;
      if (dut.en == 4'b0001) found = e;
      else check(dut.en == 4'b0000, $sformatf("release at +%0.0f ps: en = %b", offset_ps, dut.en));
    end
    check(found >= RELEASE_FIRST && found <= RELEASE_BOUND,
          $sformatf("release at +%0.0f ps: 0001 after %0d edges", offset_ps, found));
    if (found > release_worst) release_worst = found;
    if (found == 0) release_missed++;

    // first window is branch 0, one edge after 0001
    @(posedge ck);
    #(dut.BLANK_PS + 10.0);
    check(ph == 4'b0001, $sformatf("release at +%0.0f ps: first window ph = %b", offset_ps, ph));
    start_checks();
    repeat (12) @(posedge ck);
  endtask

  //---- illegal ring states -------------------------------------------------------------------
  task automatic force_state(bit [3:0] state);
    int       found;
    bit [3:0] last;
    checking = 0;
    @(posedge ck);
    #300;
    force dut.u_phase.en = state;
    #100;
    release dut.u_phase.en;
    found = $onehot(state) ? 0 : -1;
    for (int e = 1; e <= RECOVERY_BOUND + 2 && found < 0; e++) begin
      @(posedge ck);
      #100;
      if ($onehot(dut.en)) found = e;
    end
    check(found >= 0 && found <= RECOVERY_BOUND,
          $sformatf("state %b: legal after %0d edges", state, found));
    if (found > recovery_worst) recovery_worst = found;
    if (found < 0) recovery_missed++;

    // then the rotation
    last = dut.en;
    repeat (8) begin
      @(posedge ck);
      #100;
      check(dut.en == {last[2:0], last[3]}, $sformatf("state %b: %b follows %b", state, dut.en, last));
      last = dut.en;
    end
    start_checks();
    repeat (8) @(posedge ck);
  endtask

  //---- sequence ------------------------------------------------------------------------------
  initial begin
    failures       = 0;
    checks         = 0;
    release_worst   = 0;
    release_missed  = 0;
    recovery_worst  = 0;
    recovery_missed = 0;
    checking       = 0;
    inp            = 1.0;
    inn            = 1.0;
    trim           = {5'd22, 5'd18, 5'd14, 5'd10};
    rst_n          = 1'b0;

    reset_at(300.0);
    repeat (40) @(posedge ck);

    for (int i = 0; i < RELEASE_STEPS; i++) reset_at(i * PERIOD_PS / RELEASE_STEPS);
    for (int s = 0; s < 16; s++) force_state(4'(s));

    check(checks >= MIN_CHECKS, $sformatf("only %0d checks ran", checks));
    $display("checks = %0d", checks);
    $display("release_edges_worst = %0d", release_worst);
    $display("releases_missed = %0d", release_missed);
    $display("recovery_edges_worst = %0d", recovery_worst);
    $display("states_not_recovered = %0d", recovery_missed);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
