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
  logic        carry2_d, carry3_d, carry3_dd;
  logic [22:0] lfsr;

  // ACCUMULATOR CHAIN
  logic        dither;
  logic [20:0] sum1, sum2, sum3;
  logic        carry1, carry2, carry3;

  assign dither = dither_en & ~bypass & lfsr[0];

  assign sum1 = {1'b0, acc1} + {1'b0, ratio_frac} + {20'd0, dither};
  assign sum2 = {1'b0, acc2} + {1'b0, sum1[19:0]};
  assign sum3 = {1'b0, acc3} + {1'b0, sum2[19:0]};

  assign carry1 = sum1[20];
  assign carry2 = sum2[20];
  assign carry3 = sum3[20];

  // NOISE CANCELLATION
  // Sum of c1, the first difference of c2 and the second difference of c3, so -3 to +4.
  logic signed [3:0] offset, offset_q;

  assign offset = $signed({3'b000, carry1})
                + $signed({3'b000, carry2}) - $signed({3'b000, carry2_d})
                + $signed({3'b000, carry3}) - $signed({2'b00, carry3_d, 1'b0})
                + $signed({3'b000, carry3_dd});

  // OUTPUT
  // The integer part is added after the register, so a cleared or bypassed modulator presents
  // the integer ratio before its first fb edge. The divider retimes p on its next fb edge.
  assign p = ratio_int - 5'd16 + {offset_q[3], offset_q};

  // REGISTERS
  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n) begin
      acc1      <= '0;
      acc2      <= '0;
      acc3      <= '0;
      carry2_d  <= 1'b0;
      carry3_d  <= 1'b0;
      carry3_dd <= 1'b0;
      offset_q  <= '0;
    end else if (clear || bypass) begin
      acc1      <= '0;
      acc2      <= '0;
      acc3      <= '0;
      carry2_d  <= 1'b0;
      carry3_d  <= 1'b0;
      carry3_dd <= 1'b0;
      offset_q  <= '0;
    end else begin
      acc1      <= sum1[19:0];
      acc2      <= sum2[19:0];
      acc3      <= sum3[19:0];
      carry2_d  <= carry2;
      carry3_d  <= carry3;
      carry3_dd <= carry3_d;
      offset_q  <= offset;
    end
  end

  // DITHER SOURCE
  // x^23 + x^18 + 1, maximal length. It stands still while unused so that its
  // sequence restarts from the same state when the dither is turned back on.
  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n)
      lfsr <= 23'd1;
    else if (dither_en && !bypass)
      lfsr <= {lfsr[21:0], lfsr[22] ^ lfsr[17]};
  end

endmodule
