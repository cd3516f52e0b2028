//------------------------------------------------------------------------------------------
// ibacs_phase.sv            Rank-2 phase ring, divide by four
//------------------------------------------------------------------------------------------
module ibacs_phase (
    input  logic       ck,     // sample clock, 1 GHz
    input  logic       rst_n,  // reset, active low
    output logic [3:0] en      // one-hot enables, one period early
);

  //---- reset synchroniser -----------------------------------------------------------------
  // Asserts at once and releases on the second CK rise: the first flop may go metastable on
  // a release close to an edge, and the second gives it a whole period to resolve.
  logic [1:0] rst_sync;
  logic       rst_s_n;

  always_ff @(posedge ck or negedge rst_n) begin
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};
  end

  assign rst_s_n = rst_sync[1];

  //---- one-hot ring -----------------------------------------------------------------------
  // Bit 0 is set only when bits 2..0 are clear, so an illegal state (0000, or two or more
  // ones) sheds its extra ones out of bit 3 and joins the cycle within three edges
  // (1111, 1110, 1100, 1000); the legal states rotate.
  logic [3:0] en_next;

  assign en_next = {en[2:0], ~|en[2:0]};

  always_ff @(posedge ck or negedge rst_s_n) begin
    if (!rst_s_n) en <= 4'b0000;
    else          en <= en_next;
  end

endmodule
