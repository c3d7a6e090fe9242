// Prints the ratio word that hydex_spread hands to the modulator, one line an fb cycle.
`timescale 1ns/1ps
module spread_tb;
  localparam int CYCLES = 6000;  // one and a half triangles

  logic        fb = 0, rst_fb_n = 0, spread_on = 0;
  logic [4:0]  mash_int;
  logic [19:0] mash_frac;
  logic        mash_bypass, mash_clear, mash_dither;

  hydex_spread dut (
    .fb(fb), .rst_fb_n(rst_fb_n), .search(1'b0), .spread_on(spread_on), .dither(1'b0),
    .ratio_int(5'd25), .ratio_frac(20'd0), .load(1'b0), .ref_lost(1'b0),
    .mash_int(mash_int), .mash_frac(mash_frac), .mash_bypass(mash_bypass),
    .mash_clear(mash_clear), .mash_dither(mash_dither)
  );

  always #4 fb = ~fb;

  initial begin
    #10 rst_fb_n = 1;

    // Spread off for a few cycles loads the ratio word, as the sequencer does before it turns spread on
    repeat (4) @(posedge fb);
    #1 spread_on = 1;
    repeat (CYCLES) begin
      @(posedge fb);
      #1 $display("RATIO %0d %0d %0d", mash_int, mash_frac, mash_bypass);
    end
    $display("DONE");
    $finish;
  end
endmodule
