//------------------------------------------------------------------------------------------
// logic_reset_tb.sv         Phase ring from an unknown start, in Icarus
//------------------------------------------------------------------------------------------
`timescale 1ps/1fs

module logic_reset_tb;

  localparam int PERIOD_PS = 1000;
  localparam int EDGES     = 8;   // checked edges after the release

  logic       ck, rst_n;
  logic [3:0] en;
  int         unknown, samples, ring;

  ibacs_phase u_phase (.ck(ck), .rst_n(rst_n), .en(en));

  // outputs that are X or Z
  task automatic count(string when);
    samples++;
    if ($onehot(en)) ring++;
    $display("logic_reset: en = %b %s", en, when);
    for (int k = 0; k < 4; k++)
      if ($isunknown(en[k])) begin
        unknown++;
        $display("logic_reset: en[%0d] = %b %s (t = %0d ps)", k, en[k], when, $time);
      end
  endtask

  //---- clock: unknown, then running -------------------------------------------------------
  initial begin
    ck = 1'bx;
    #(2 * PERIOD_PS);
    ck = 1'b0;
    forever #(PERIOD_PS / 2) ck = ~ck;
  end

  //---- reset from an unknown start ---------------------------------------------------------
  initial begin
    unknown = 0;
    samples = 0;
    ring    = 0;
    rst_n   = 1'bx;
    #(5 * PERIOD_PS + 100);
    rst_n = 1'b0;
    #(3 * PERIOD_PS);
    count("in reset");
    #(PERIOD_PS / 2 - 100 + 300);
    rst_n = 1'b1;
    for (int e = 1; e <= EDGES; e++) begin
      @(posedge ck);
      #(PERIOD_PS / 4);
      count($sformatf("%0d edges after the release", e));
    end
    if (samples != EDGES + 1) $fatal(1, "logic_reset: %0d samples taken, %0d expected", samples, EDGES + 1);
    // known outputs from a ring that never runs mean flops that never clocked
    if (unknown == 0 && ring < EDGES - 3)
      $fatal(1, "logic_reset: the ring ran at %0d of %0d edges", ring, EDGES);
    $display("unknown_outputs = %0d", unknown);
    $display("logic_reset: %0d samples of en[3:0]: in reset and at %0d edges after the release", samples, EDGES);
    $finish;
  end

endmodule
