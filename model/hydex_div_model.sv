// Divider by 16 + p as a phase integrator: fb rises where the VCO cycles reach the ratio.
`timescale 1ns/1fs
module hydex_div_model (
  input  real        freq_hz,
  input  logic [3:0] p,
  input  logic       rst,
  output logic       fb
);
  import hydex_param_pkg::*;

  real latency_ns, high_ns;

  initial begin
    latency_ns = get("div_latency_ns");
    high_ns = get("div_high_ns");
    fb = 0;
  end

  // PHASE
  // cycles counts VCO cycles since the last fb. Every change of frequency first integrates the
  // old one, then moves the predicted crossing. A wake-up carries the generation of the
  // prediction that made it, so a stale one is dropped.
  real    cycles = 0.0;
  real    ratio = 16.0;
  real    last_hz = 0.0;
  real    t_last = 0.0;
  integer generation = 0, wake;

  task integrate();
    cycles = cycles + last_hz * ($realtime - t_last) * 1.0e-9;
    t_last = $realtime;
  endtask

  task predict();
    generation = generation + 1;
    if (!rst && last_hz > 0.0)
      wake <= #(((ratio - cycles) > 0.0 ? (ratio - cycles) : 0.0) / last_hz * 1.0e9) generation;
  endtask

  always @(freq_hz) begin
    integrate();
    last_hz = freq_hz;
    predict();
  end

  // OUTPUT PULSE
  // Each pulse carries a serial number, and a restart drops the pulses already on their way.
  integer serial = 0, dropped = 0, rise, fall;

  always @(rise) if (rise > dropped) fb = 1;
  always @(fall) if (fall > dropped) fb = 0;

  // The ratio bits are retimed on fb, so each word divides the period after the edge that took it
  always @(rst) begin
    integrate();
    cycles = 0.0;
    ratio = 16.0 + p;
    if (rst) begin
      dropped = serial;
      fb = 0;
    end
    predict();
  end

  always @(wake) if (wake == generation && !rst) begin
    integrate();
    cycles = cycles - ratio;
    ratio = 16.0 + p;
    serial = serial + 1;
    rise <= #(latency_ns) serial;
    fall <= #(latency_ns + high_ns) serial;
    predict();
  end
endmodule
