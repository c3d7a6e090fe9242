`timescale 1ps/1ps
// Oscillator cycle at which the counting divider model raises and drops fb, for the loop's settling run.
module hydex_divmodel_ratios;

  localparam int HALF_PERIOD = 160;

  logic       vco = 1'b0;
  logic       rst_n = 1'b1;
  logic [0:0] fb;
  int         periods = 300;
  int         cycles = 0;
  int         rises = 0;

  hydex_divmodel_cosim divider (
    .d_in  ({vco, rst_n}),
    .d_out (fb)
  );

  always #HALF_PERIOD vco = ~vco;

  // Cycles are counted from the release, the first rising edge after it being cycle 1.
  always @(posedge vco)
    if (rst_n)
      cycles <= cycles + 1;

  always @(posedge fb[0]) begin
    $display("rise %0d", cycles);
    rises = rises + 1;
    if (rises > periods)
      $finish;
  end

  always @(negedge fb[0])
    if (rst_n)
      $display("fall %0d", cycles);

  initial begin
    void'($value$plusargs("periods=%d", periods));
    // The reset must fall to reach the asynchronous resets.
    #10 rst_n = 1'b0;
    repeat (4) @(negedge vco);
    rst_n = 1'b1;
  end

endmodule
