`timescale 1ps/1ps
// Counting model of the feedback divider around the real modulator, for the loop's settling run.
module hydex_divmodel_cosim (
  input  logic [1:0] d_in,   // vco, rst_n
  output logic [0:0] d_out   // fb
);

  localparam logic [4:0]  RATIO_INT  = 5'd24;
  localparam logic [19:0] RATIO_FRAC = 20'd983040;
  localparam int          HIGH_CYCLES = 8;

  logic       vco, rst_n, fb;
  logic [4:0] p, p_used;
  logic [5:0] count;

  assign vco = d_in[1];
  assign rst_n = d_in[0];
  assign d_out[0] = fb;

  hydex_mash mash (
    .fb         (fb),
    .rst_n      (rst_n),
    .clear      (1'b0),
    .bypass     (1'b0),
    .dither_en  (1'b0),
    .ratio_int  (RATIO_INT),
    .ratio_frac (RATIO_FRAC),
    .p          (p)
  );

  // DIVIDER
  // As in hydex_div, the word present at an fb rising edge divides the period that the edge opens.
  always_ff @(posedge vco or negedge rst_n) begin
    if (!rst_n) begin
      count  <= '0;
      fb     <= 1'b0;
      p_used <= p;
    end else if (count == 6'd15 + {1'b0, p_used}) begin
      count  <= '0;
      fb     <= 1'b1;
      p_used <= p;
    end else begin
      count <= count + 6'd1;
      if (count == HIGH_CYCLES - 1)
        fb <= 1'b0;
    end
  end

endmodule
