// ibacs_phase -- Rank-2 phase generator of the IBACS track-and-hold.
//
// Makes the four demultiplexer enables EN[3:0] from the 1 GHz sample clock:
// one-hot, one enable per clock period, advancing on every rising edge of ck
// (0001 -> 0010 -> 0100 -> 1000 -> 0001), so each Rank-2 slice is enabled once
// every four periods (250 MS/s per slice).
//
// Timing intent: EN[3:0] leave this block ONE CLOCK PERIOD EARLY on purpose.
// A transistor-level retiming flop in the analog path samples them on the next
// rising edge of ck, so the standard-cell logic here only has to settle within
// a whole period (1 ns) and its clock-to-Q and routing skew never reach the
// sampling instants; only the retiming flop's own clock-to-Q does.
//
// Reset: rst_n asserts asynchronously (all enables off at once, whatever ck
// does) and is released synchronously through a two-flop synchroniser, so the
// ring leaves reset on a ck rising edge with a full period of recovery time.
// While reset is held, and until the synchronised release, en = 4'b0000.
// Leaving reset, the ring is 0000; the self-correcting next-state function
// below turns that into 0001 on the first clock edge after release.

module ibacs_phase (
    input  logic       ck,     // sample clock, 1 GHz
    input  logic       rst_n,  // asynchronous reset, active low
    output logic [3:0] en      // one-hot Rank-2 enables, one period early
);

  // Two-flop reset synchroniser: asserts with rst_n, releases two ck edges
  // after rst_n rises (the first flop may go metastable on a release close
  // to an edge; the second gives it a whole period to resolve).
  logic [1:0] rst_sync;
  logic       rst_s_n;

  always_ff @(posedge ck or negedge rst_n) begin
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};
  end

  assign rst_s_n = rst_sync[1];

  // One-hot ring, self-correcting: bit 0 is set only when bits 2..0 are all
  // clear, bits 3..1 shift up. Any illegal state (0000 or two or more ones)
  // loses its extra ones out of bit 3 and reaches the legal cycle within at
  // most three clock periods (1111 -> 1110 -> 1100 -> 1000); the legal states
  // map onto each other as a plain rotation.
  logic [3:0] en_next;

  assign en_next = {en[2:0], ~|en[2:0]};

  always_ff @(posedge ck or negedge rst_s_n) begin
    if (!rst_s_n) en <= 4'b0000;
    else          en <= en_next;
  end

endmodule
