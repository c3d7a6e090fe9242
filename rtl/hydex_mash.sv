// MASH 1-1-1 modulator that sets the feedback divider ratio on every fb edge.
module hydex_mash (
  input  logic        fb,
  input  logic        rst_n,
  input  logic        clear,       // empties the accumulators, synchronous
  input  logic        bypass,      // spread off at an integer ratio
  input  logic        dither_en,
  input  logic [4:0]  ratio_int,
  input  logic [19:0] ratio_frac,
  output logic [4:0]  p            // divider ratio less 16
);

  // STATE
  logic [19:0] acc1, acc2, acc3;
  logic        top1_q;
  logic [1:0]  top2_q, top3_q;
  logic        carry2_qq, carry3_qq, carry3_qqq;
  logic [22:0] lfsr;

  // ACCUMULATOR CHAIN
  // Each stage adds the previous stage's sum, so the stages hold the running totals
  // acc1 + f, acc1 + acc2 + f and acc1 + acc2 + acc3 + f (f is the fraction plus the dither).
  // The totals are formed side by side, each by carry-save reduction into one adder, so fb is
  // not held up by three carry chains in a row. The dither enters as the free carry-in bit.
  // A stage's carry is its total's overflow less the overflow of the total before it, so the
  // overflows are registered and the carries taken after the register.
  logic        dither;
  logic [21:0] acc1_wide, acc2_wide, acc3_wide, frac_wide;
  logic [20:0] save1, keep1, total1;
  logic [21:0] save2, keep2, save12, keep12, save3, keep3, total2, total3;
  logic        carry1_q, carry2_q, carry3_q;

  assign dither = dither_en & ~bypass & lfsr[0];

  assign acc1_wide = {2'b00, acc1};
  assign acc2_wide = {2'b00, acc2};
  assign acc3_wide = {2'b00, acc3};
  assign frac_wide = {2'b00, ratio_frac};

  assign save1 = acc1_wide[20:0] ^ frac_wide[20:0];
  assign keep1 = {acc1_wide[19:0] & frac_wide[19:0], dither};

  assign save2 = acc1_wide ^ acc2_wide ^ frac_wide;
  assign keep2 = {(acc1_wide[20:0] & acc2_wide[20:0]) | (acc1_wide[20:0] & frac_wide[20:0])
                   | (acc2_wide[20:0] & frac_wide[20:0]), dither};

  assign save12 = acc1_wide ^ acc2_wide ^ acc3_wide;
  assign keep12 = {(acc1_wide[20:0] & acc2_wide[20:0]) | (acc1_wide[20:0] & acc3_wide[20:0])
                    | (acc2_wide[20:0] & acc3_wide[20:0]), 1'b0};
  assign save3 = save12 ^ keep12 ^ frac_wide;
  assign keep3 = {(save12[20:0] & keep12[20:0]) | (save12[20:0] & frac_wide[20:0])
                   | (keep12[20:0] & frac_wide[20:0]), dither};

  assign total1 = save1 + keep1;
  assign total2 = save2 + keep2;
  assign total3 = save3 + keep3;

  assign carry1_q = top1_q;
  assign carry2_q = top2_q != {1'b0, top1_q};
  assign carry3_q = top3_q != top2_q;

  // NOISE CANCELLATION
  // Sum of c1, the first difference of c2 and the second difference of c3, so -3 to +4.
  // The carries are combined after the register, which keeps the adders alone on the fb
  // cycle. p still moves only just after the fb edge.
  logic signed [3:0] offset;

  assign offset = $signed({3'b000, carry1_q})
                + $signed({3'b000, carry2_q}) - $signed({3'b000, carry2_qq})
                + $signed({3'b000, carry3_q}) - $signed({2'b00, carry3_qq, 1'b0})
                + $signed({3'b000, carry3_qqq});

  // OUTPUT
  // The integer part is added after the register, so a cleared or bypassed modulator presents
  // the integer ratio before its first fb edge. The divider retimes p on its next fb edge.
  assign p = ratio_int - 5'd16 + {offset[3], offset};

  // REGISTERS
  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n) begin
      acc1       <= '0;
      acc2       <= '0;
      acc3       <= '0;
      top1_q     <= 1'b0;
      top2_q     <= '0;
      top3_q     <= '0;
      carry2_qq  <= 1'b0;
      carry3_qq  <= 1'b0;
      carry3_qqq <= 1'b0;
    end else if (clear || bypass) begin
      acc1       <= '0;
      acc2       <= '0;
      acc3       <= '0;
      top1_q     <= 1'b0;
      top2_q     <= '0;
      top3_q     <= '0;
      carry2_qq  <= 1'b0;
      carry3_qq  <= 1'b0;
      carry3_qqq <= 1'b0;
    end else begin
      acc1       <= total1[19:0];
      acc2       <= total2[19:0];
      acc3       <= total3[19:0];
      top1_q     <= total1[20];
      top2_q     <= total2[21:20];
      top3_q     <= total3[21:20];
      carry2_qq  <= carry2_q;
      carry3_qq  <= carry3_q;
      carry3_qqq <= carry3_qq;
    end
  end

  // DITHER SOURCE
  // x^23 + x^18 + 1, maximal length. It stands still while unused so that its
  // sequence restarts from the same state when the dither is turned back on.
  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n)
      lfsr       <= 23'd1;
    else if (dither_en && !bypass)
      lfsr       <= {lfsr[21:0], lfsr[22] ^ lfsr[17]};
  end

endmodule
