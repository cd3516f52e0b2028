//------------------------------------------------------------------------------------------
// ibacs_phase_cosim.sv      d_cosim top of the phase ring
//------------------------------------------------------------------------------------------
// vlnggen orders ports by the compiled model's header, not by this one, so the wrapper has
// one input vector and one output vector; the d_cosim instance lists [rstn ck] and
// [en3 en2 en1 en0], its first node being the most significant bit.
module ibacs_phase_cosim (
    input  logic [1:0] in_v,   // {rst_n, ck}
    output logic [3:0] out_v   // en[3:0]
);

  ibacs_phase u_phase (
      .ck   (in_v[0]),
      .rst_n(in_v[1]),
      .en   (out_v)
  );

endmodule
