//------------------------------------------------------------------------------------------
// model_tb.sv              Real-number model: DC steps or a coherent tone
//------------------------------------------------------------------------------------------
`timescale 1ps/1fs

module model_tb;

  //---- stimulus settings ------------------------------------------------------------------
  real    fin_hz     = 0.0;       // 0: DC steps as the mismatch deck
  real    amplitude  = 0.2;       // differential peak, V
  real    stop_ns    = 47.0;
  real    step_ps    = 5.0;       // input update for the tone

  real         inp, inn;
  logic        ck, rst_n;
  logic [19:0] trim;
  real         out0p, out0n, out1p, out1n, out2p, out2n, out3p, out3n;
  logic [3:0]  ph;
  real         held [4];

  ibacs_model dut (
    .inp(inp), .inn(inn), .ck(ck), .rst_n(rst_n), .trim(trim),
    .out0p(out0p), .out0n(out0n), .out1p(out1p), .out1n(out1n),
    .out2p(out2p), .out2n(out2n), .out3p(out3p), .out3n(out3n), .ph(ph)
  );

  //---- clock, reset and trim as the mismatch deck ------------------------------------------
  // Mid-points of the deck's edges: CK rises at 0.52 ns + n, falls at 1.02 ns + n; reset
  // releases at 5.025 ns.
  initial begin
    ck = 1'b0;
    #520;
    forever begin
      ck = 1'b1;
      #500;
      ck = 1'b0;
      #500;
    end
  end

  initial begin
    rst_n = 1'b0;
    #5025 rst_n = 1'b1;
  end

  // +trimK=code sets branch K's code, 16 unless given
  initial begin
    int code;
    trim = {4{5'd16}};
    for (int k = 0; k < 4; k++)
      if ($value$plusargs($sformatf("trim%0d=%%d", k), code)) begin
        if (code < 0 || code > 31) $fatal(1, "model_tb: trim%0d=%0d is outside 0 to 31", k, code);
        trim[5*k +: 5] = 5'(code);
      end
  end

  //---- input -------------------------------------------------------------------------------
  // DC: +100 mV differential, -100 mV from 35.025 ns. Tone: amplitude sin(2 pi fin t).
  initial begin
    void'($value$plusargs("fin=%f", fin_hz));
    void'($value$plusargs("amplitude=%f", amplitude));
    void'($value$plusargs("stop=%f", stop_ns));
    if (fin_hz == 0.0) begin
      inp = 1.05;
      inn = 0.95;
      #35025;
      inp = 0.95;
      inn = 1.05;
    end else begin
      forever begin
        inp = 1.0 + 0.5 * amplitude * $sin(2.0 * 3.14159265358979 * fin_hz * $realtime * 1e-12);
        inn = 2.0 - inp;
        #(step_ps);
      end
    end
  end

  initial begin
    #(stop_ns * 1000.0);
    $finish;
  end

  //---- held samples: branch k read 1.5 ns after PHk falls ----------------------------------
  always @(*) begin
    held[0] = out0p - out0n;
    held[1] = out1p - out1n;
    held[2] = out2p - out2n;
    held[3] = out3p - out3n;
  end

  // The next fall of PHk comes 4 ns later, after the read.
  for (genvar k = 0; k < 4; k++) begin : read
    real fall_ps;
    always @(negedge ph[k]) if (rst_n) begin
      fall_ps = $realtime;
      #1500;
      $display("held %0d %.3f %.9e", k, fall_ps, held[k]);
    end
  end

endmodule
