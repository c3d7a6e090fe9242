// Sense-amplifier sampler: q tells whether fb, delayed by the trim, rose before the strobe.
`timescale 1ns/1fs
module hydex_sampler_model (
  input  logic       clk,
  input  logic       dp,
  input  logic [4:0] trim,
  output logic       q,
  output logic       qb
);
  import hydex_param_pkg::*;

  real    offset_ps, trim_ps, aperture_ps, sigma_ps, clk_q_ps;
  integer seed;

  initial begin
    offset_ps   = get("sampler_offset_ps");
    trim_ps     = get("sampler_trim_ps");
    aperture_ps = get("sampler_aperture_ps");
    sigma_ps    = get("sampler_sigma_ps");
    clk_q_ps    = get("sampler_clk_q_ps");
    seed        = $rtoi(get("sampler_seed"));
    q = 0;
    qb = 1;
  end

  // FB HISTORY
  real rise_last = -1.0e9, rise_before = -1.0e9;
  real fall_last = -1.0e9, fall_before = -1.0e9;

  always @(posedge dp) begin
    rise_before = rise_last;
    rise_last = $realtime;
  end

  always @(negedge dp) begin
    fall_before = fall_last;
    fall_last = $realtime;
  end

  function bit high_at(real t);
    real fall;
    if (t >= rise_last) return !(fall_last > rise_last && fall_last <= t);
    if (t >= rise_before) begin
      fall = (fall_last < rise_last) ? fall_last : fall_before;
      return !(fall > rise_before && fall <= t);
    end
    return 0;
  endfunction

  function real distance(real a, real b);
    return (a > b) ? a - b : b - a;
  endfunction

  // DECISION
  // q settles clk_q after the strobe, so an fb edge that the offset or the trim moves ahead of
  // the strobe is already in the history when the decision is taken.
  always @(posedge clk) begin : decide
    real strobe, shift, instant, nearest;
    strobe = $realtime;
    #(clk_q_ps * 1.0e-3);
    shift = (int'(trim) - 16) * trim_ps * 1.0e-3;
    instant = strobe - offset_ps * 1.0e-3 + sigma_ps * 1.0e-3 * $dist_normal(seed, 0, 1000000) / 1.0e6;
    nearest = distance(instant, rise_last + shift);
    if (distance(instant, rise_before + shift) < nearest) nearest = distance(instant, rise_before + shift);

    if (nearest < aperture_ps * 0.5e-3) q = $random(seed) & 1;
    else q = high_at(instant - shift);
    qb = ~q;
  end
endmodule
