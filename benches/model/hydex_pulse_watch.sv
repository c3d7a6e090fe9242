// Widest UP or DN pulse of the phase detector, and the pulses counted, while watching is set.
`timescale 1ns/1fs
module hydex_pulse_watch (
  input  logic   up,
  input  logic   dn,
  input  logic   watching,      // taken as each pulse ends
  output real    widest_ns,
  output longint pulses
);
  real rise = 0.0;
  wire pulse = up | dn;

  initial begin
    widest_ns = 0.0;
    pulses = 0;
  end

  always @(posedge pulse) rise = $realtime;

  always @(negedge pulse)
    if (watching) begin
      pulses = pulses + 1;
      if ($realtime - rise > widest_ns) widest_ns = $realtime - rise;
    end
endmodule
