// Analog top of the real-number model, wired as the transistor top.
`timescale 1ns/1fs
module hydex_pll_model (
  input  logic       refin,
  input  logic       en,
  input  logic [4:0] band,
  input  logic [2:0] icp,
  input  logic       hold,
  input  logic       preset,
  input  logic [1:0] tap,
  input  logic [5:0] code,
  input  logic [4:0] trim,
  input  logic [3:0] p,
  input  logic       div_rst,
  output logic       ref_d,
  output logic       fb,
  output logic       wide,
  output logic       sample,
  output real        vctrl
);
  // BIAS
  logic ready;
  hydex_bias_model bias (.en(en), .ready(ready));

  // REFERENCE PATH AND MONITOR SAMPLER
  logic sampleb;
  hydex_dline_model dline (.in(refin), .code(code), .out(ref_d));
  hydex_sampler_model sampler (.clk(ref_d), .dp(fb), .trim(trim), .q(sample), .qb(sampleb));

  // PHASE DETECTOR, PUMP AND FILTER
  logic up, dn;
  real  current_a, charge_c, preset_s, tap_v, vcp;
  hydex_pfd_model pfd (.ref_clk(ref_d), .fb(fb), .up(up), .dn(dn), .wide(wide));
  hydex_cp_model cp (
    .up(up), .dn(dn), .hold(hold), .preset(preset), .tap(tap), .icp(icp), .vcp(vcp),
    .current_a(current_a), .charge_c(charge_c), .preset_s(preset_s), .tap_v(tap_v)
  );
  hydex_lf_model lf (
    .current_a(current_a), .charge_c(charge_c), .preset_s(preset_s), .tap_v(tap_v), .preset(preset),
    .vcp(vcp), .vctrl(vctrl)
  );

  // OSCILLATOR AND DIVIDER
  real freq_hz;
  hydex_vco_model vco (.vctrl(vctrl), .band(band), .en(en & ready), .freq_hz(freq_hz));
  hydex_div_model div (.freq_hz(freq_hz), .p(p), .rst(div_rst), .fb(fb));
endmodule
