// LC oscillator: frequency from each band's tuning curve, so Kvco is the local slope.
`timescale 1ns/1fs
module hydex_vco_model (
  input  real        vctrl,
  input  logic [4:0] band,
  input  logic       en,            // bias ready and enabled
  output real        freq_hz
);
  import hydex_param_pkg::*;

  localparam int MAX_POINTS = 32;

  int  points;
  real volts[MAX_POINTS];
  real ghz[32][MAX_POINTS];
  real start_ns, vdd;

  initial begin
    points = $rtoi(get("vco_points"));
    start_ns = get("vco_start_ns");
    vdd = get("vdd");
    if (points < 2 || points > MAX_POINTS) begin
      $display("MODEL ERROR: vco_points must be 2 to %0d", MAX_POINTS);
      errors++;
      points = 2;
    end
    for (int k = 0; k < points; k++) volts[k] = get1("vco_v", k);
    for (int b = 0; b < 32; b++)
      for (int k = 0; k < points; k++) ghz[b][k] = get2("vco_ghz", b, k);
    for (int k = 1; k < points; k++)
      if (volts[k] <= volts[k - 1]) begin
        $display("MODEL ERROR: vco_v points must rise");
        errors++;
      end
    freq_hz = 0.0;
  end

  // TUNING CURVE
  // Straight between the points, and the end segments carried on beyond them
  function real curve_hz(int b, real v);
    int k;
    if (v < 0.0) v = 0.0;
    if (v > vdd) v = vdd;
    k = 1;
    while (k < points - 1 && v > volts[k]) k++;
    return 1.0e9 * (ghz[b][k - 1] + (ghz[b][k] - ghz[b][k - 1]) * (v - volts[k - 1]) / (volts[k] - volts[k - 1]));
  endfunction

  // START-UP
  logic running = 0;
  integer generation = 0, timer;

  always @(en) begin
    generation = generation + 1;
    if (!en) running = 0;
    else timer <= #(start_ns) generation;
  end

  always @(timer) if (en && timer == generation) running = 1;

  always @(vctrl or band or running) freq_hz = running ? curve_hz(band, vctrl) : 0.0;
endmodule
