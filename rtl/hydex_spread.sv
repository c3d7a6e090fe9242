// Spread profile on fb, and the ratio word that it hands to the modulator.
module hydex_spread (
  input  logic        fb,
  input  logic        rst_fb_n,
  input  logic        search,          // ratio 16 for the counts, modulator bypassed
  input  logic        spread_on,
  input  logic        dither,
  input  logic [4:0]  ratio_int,
  input  logic [19:0] ratio_frac,
  input  logic        load,            // new settings, clears the modulator
  input  logic        ref_lost,
  output logic [4:0]  mash_int,
  output logic [19:0] mash_frac,
  output logic        mash_bypass,
  output logic        mash_clear,
  output logic        mash_dither
);

  // TRIANGLE
  // 2000 fb cycles down and 2000 up, 31.25 kHz in lock. Each step is 65.536 units of 2^-20,
  // kept exact by a remainder in thousandths, so the trough is 0.125 below RATIO. The ratio
  // itself is stepped, which keeps a full-width subtraction off the fb cycle.
  localparam int HALF_PERIOD = 2000;

  logic [10:0] position;
  logic        falling;
  logic [9:0]  remainder;
  logic [24:0] ratio;

  always_ff @(posedge fb or negedge rst_fb_n) begin
    if (!rst_fb_n) begin
      position  <= '0;
      falling   <= 1'b0;
      remainder <= '0;
      ratio     <= {5'd16, 20'd0};
    end else if (!spread_on || search || load) begin
      position  <= '0;
      falling   <= 1'b0;
      remainder <= '0;
      ratio     <= {ratio_int, ratio_frac};
    end else begin
      if (!falling) begin
        if (remainder >= 10'd464) begin
          remainder <= remainder - 10'd464;
          ratio     <= ratio - 25'd66;
        end else begin
          remainder <= remainder + 10'd536;
          ratio     <= ratio - 25'd65;
        end
      end else begin
        if (remainder < 10'd536) begin
          remainder <= remainder + 10'd464;
          ratio     <= ratio + 25'd66;
        end else begin
          remainder <= remainder - 10'd536;
          ratio     <= ratio + 25'd65;
        end
      end
      if (position == 11'(HALF_PERIOD - 1)) begin
        position <= '0;
        falling  <= !falling;
      end else begin
        position <= position + 11'd1;
      end
    end
  end

  // RATIO WORD
  // Registered on fb so that p moves only just after an fb edge.
  always_ff @(posedge fb or negedge rst_fb_n) begin
    if (!rst_fb_n) begin
      mash_int    <= 5'd16;
      mash_frac   <= '0;
      mash_bypass <= 1'b1;
      mash_clear  <= 1'b1;
      mash_dither <= 1'b0;
    end else begin
      mash_int    <= search ? 5'd16 : ratio[24:20];
      mash_frac   <= search ? 20'd0 : ratio[19:0];
      mash_bypass <= search || (!spread_on && ratio_frac == 20'd0);
      mash_clear  <= load || ref_lost;
      mash_dither <= dither && !search;
    end
  end

endmodule
