// Tri-state phase detector with its reset delay and the wide-pulse flag.
`timescale 1ns/1fs
module hydex_pfd_model (
  input  logic ref_clk,
  input  logic fb,
  output logic up,
  output logic dn,
  output logic wide
);
  import hydex_param_pkg::*;

  real reset_ns, wide_ns, wide_sample_ns;

  initial begin
    reset_ns       = get("pfd_reset_ps") * 1.0e-3;
    wide_ns        = get("pfd_wide_ns");
    wide_sample_ns = get("pfd_wide_sample_ns");
    up = 0;
    dn = 0;
    wide = 0;
  end

  // FLIP-FLOPS AND RESET
  logic clearing = 0;

  always @(posedge ref_clk) if (!clearing) up = 1;
  always @(posedge fb) if (!clearing) dn = 1;

  always @(posedge (up & dn)) begin
    clearing = 1;
    #(reset_ns);
    up = 0;
    dn = 0;
    clearing = 0;
  end

  // WIDE FLAG
  // A pulse seen over the threshold is held in seen until the register, clocked by the delayed
  // reference, takes it. A pulse still running at that instant counts as well.
  real pulse_start = 0.0;
  bit  seen = 0;
  wire pulse = up | dn;

  always @(posedge pulse) pulse_start = $realtime;
  always @(negedge pulse) if ($realtime - pulse_start > wide_ns) seen = 1;

  always @(posedge ref_clk) begin
    #(wide_sample_ns);
    wide = seen || (pulse && $realtime - pulse_start > wide_ns);
    seen = 0;
  end
endmodule
