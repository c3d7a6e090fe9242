`timescale 1ps/1ps
// Single-vector shell that lets d_cosim run hydex_mash inside ngspice.
module hydex_mash_cosim (
  input  logic [29:0] d_in,
  output logic [4:0]  d_out
);

  // The first node of an XSPICE vector reaches the most significant bit here.
  hydex_mash mash (
    .fb         (d_in[29]),
    .rst_n      (d_in[28]),
    .clear      (d_in[27]),
    .bypass     (d_in[26]),
    .dither_en  (d_in[25]),
    .ratio_int  (d_in[24:20]),
    .ratio_frac (d_in[19:0]),
    .p          (d_out)
  );

endmodule
