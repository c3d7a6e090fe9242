// Bias generator: the currents are ready a start-up time after en rises.
`timescale 1ns/1fs
module hydex_bias_model (
  input  logic en,
  output logic ready
);
  import hydex_param_pkg::*;

  real    start_ns;
  integer generation = 0;
  integer timer;

  initial begin
    start_ns = get("bias_start_ns");
    ready = 0;
  end

  // A timer whose enable fell before it ran out carries an old generation and is ignored
  always @(en) begin
    generation = generation + 1;
    if (!en) ready = 0;
    else timer <= #(start_ns) generation;
  end

  always @(timer) if (en && timer == generation) ready = 1;
endmodule
