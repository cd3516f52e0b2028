//------------------------------------------------------------------------------------------
// ibacs_model_tb.sv         Long records of the real-number model
//------------------------------------------------------------------------------------------
`timescale 1ps/1fs

module ibacs_model_tb;

  localparam real PERIOD_PS     = 1000.0;
  localparam real FIRST_RISE_PS = 500.0;
  localparam real RELEASE_PS    = 5300.0;
  localparam real SETTLE_PS     = 30000.0;   // after the release, before the first record
  localparam real READ_PS       = 1500.0;    // held output read after its window closes
  localparam real STEP_V        = 0.1;       // trim record: +-100 mV, as the mismatch deck
  localparam int  LEVELS        = 129;       // linearity record: -200..200 mV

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

  //---- clock ---------------------------------------------------------------------------------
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

  //---- held samples ------------------------------------------------------------------------
  // Each line: branch, tag, sample instant (the CK fall), held differential output.
  int      fd, tag, tag_at_fall;
  realtime fall_time;
  bit      recording;

  always @(negedge ck) begin
    tag_at_fall = tag;
    fall_time   = $realtime;
  end

  function automatic real branch_out(int k);
    case (k)
      0:       return out0p - out0n;
      1:       return out1p - out1n;
      2:       return out2p - out2n;
      default: return out3p - out3n;
    endcase
  endfunction

  for (genvar k = 0; k < 4; k++) begin : reader
    int      sample_tag;
    realtime sample_time;
    always begin
      @(negedge ph[k]);
      sample_tag  = tag_at_fall;
      sample_time = fall_time;
      #(READ_PS);
      if (recording && sample_tag >= 0)
        $fdisplay(fd, "%0d %0d %.1f %.9e", k, sample_tag, sample_time, branch_out(k));
    end
  end

  //---- stimulus ------------------------------------------------------------------------------
  real fin_ghz;
  bit  sine;

  // a level for a number of cycles, its samples tagged id; the trim code changes with it
  task automatic level(real volts, int cycles, int id, int code = -1);
    @(posedge ck);
    #100;
    inp = 1.0 + volts / 2.0;
    inn = 1.0 - volts / 2.0;
    tag = id;
    if (code >= 0) trim = {4{5'(code)}};
    repeat (cycles - 1) @(posedge ck);
  endtask

  // Updates 2.5 ps off the clock's grid, so no sample races its input.
  initial begin
    #2.5;
    forever begin
      if (sine) begin
        inp = 1.0 + 0.1 * $sin(6.283185307179586 * fin_ghz * ($realtime / 1000.0));
        inn = 2.0 - inp;
      end
      #5;
    end
  end

  string record, file;
  int    cycles, length;

  initial begin
    if (!$value$plusargs("record=%s", record)) $fatal(1, "ibacs_model_tb: +record= missing");
    if (!$value$plusargs("out=%s", file)) $fatal(1, "ibacs_model_tb: +out= missing");
    fd = $fopen(file, "w");
    if (fd == 0) $fatal(1, "ibacs_model_tb: cannot write %s", file);
    inp       = 1.0;
    inn       = 1.0;
    trim      = {4{5'd16}};
    tag       = -1;
    sine      = 0;
    recording = 0;
    rst_n     = 1'b0;
    #(RELEASE_PS) rst_n = 1'b1;
    #(SETTLE_PS);

    if (record == "spectrum") begin
      // coherent: an odd number of cycles in the record
      if (!$value$plusargs("cycles=%d", cycles) || !$value$plusargs("length=%d", length))
        $fatal(1, "ibacs_model_tb: the spectrum record needs +cycles= and +length=");
      fin_ghz = real'(cycles) / real'(length);
      sine    = 1;
      tag     = 0;
      repeat (8) @(posedge ck);
      recording = 1;
      repeat (length + 8) @(posedge ck);
    end else if (record == "linearity") begin
      // every level held four cycles, one sample a branch, after four to settle
      recording = 1;
      for (int i = 0; i < LEVELS; i++) begin
        level(-0.2 + 0.4 * i / (LEVELS - 1), 4, -1);
        level(-0.2 + 0.4 * i / (LEVELS - 1), 4, i);
      end
    end else if (record == "trim") begin
      // tag = 2 code + (level > 0); the first four cycles a step take the new code
      recording = 1;
      for (int code = 0; code < 32; code++) begin
        level(STEP_V, 4, -1, code);
        level(STEP_V, 4, 2 * code + 1);
        level(-STEP_V, 4, -1);
        level(-STEP_V, 4, 2 * code);
      end
    end else $fatal(1, "ibacs_model_tb: unknown record '%s'", record);

    repeat (4) @(posedge ck);
    #(READ_PS + 100.0);
    $fclose(fd);
    $finish;
  end

endmodule
