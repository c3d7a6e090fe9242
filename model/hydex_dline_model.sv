// Reference delay line: both edges are delayed by the code present at the input edge.
`timescale 1ns/1fs
module hydex_dline_model (
  input  logic       in,
  input  logic [5:0] code,
  output logic       out
);
  import hydex_param_pkg::*;

  real delay0_ps, lsb_ps, inl_lsb;

  initial begin
    delay0_ps = get("dline_delay0_ps");
    lsb_ps    = get("dline_lsb_ps");
    inl_lsb   = get("dline_inl_lsb");
    out = 0;
  end

  // INL is a bow against the end-point line, largest at mid code
  function real delay_ns(int c);
    real x;
    x = (c - 31.5) / 31.5;
    return (delay0_ps + lsb_ps * (c + inl_lsb * (1.0 - x * x))) * 1.0e-3;
  endfunction

  // Transport delay, so edges closer than the delay are all kept
  always @(in) out <= #(delay_ns(code)) in;
endmodule
