// ibacs_phase_cosim -- top level for ngspice d_cosim, compiled to a shared
// library by `ngspice vlnggen`. The generated shim lists ports in the order
// of the compiled model's header, not in the order of the module header, so the
// wrapper has exactly one input vector and one output vector and the order
// inside each vector is fixed by the bit indices:
//   d_cosim inputs  [rstn ck]         -> in_v[1] = rst_n, in_v[0] = ck
//   d_cosim outputs [en3 en2 en1 en0] -> out_v[3:0] = en[3:0]
// (the shim maps the first node of a vector to its most significant bit).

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
