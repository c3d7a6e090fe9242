// Reference watchdog on fb, with the divider restart on the first returning reference edge.
module hydex_refwatch (
  input  logic       ref_d,
  input  logic       rst_ref_n,
  input  logic       fb,
  input  logic       rst_fb_n,
  input  logic       restart,       // loop close, reference domain
  input  logic       starting,      // sequencer's bias and VCO start, reference domain
  output logic [1:0] ref_step,      // reference edges seen at this fb edge, fb domain
  output logic       ref_lost,      // fb domain
  output logic       lost,          // ref_lost as seen by the reference domain
  output logic       div_rst
);

  // REFERENCE EDGE COUNT
  logic [1:0] ref_gray;

  always_ff @(posedge ref_d or negedge rst_ref_n) begin
    if (!rst_ref_n)
      ref_gray <= 2'b00;
    else
      ref_gray <= {ref_gray[0], !ref_gray[1]};
  end

  // WATCHDOG
  logic [1:0] gray_sync, gray_seen;
  logic [1:0] quiet;

  hydex_sync #(.WIDTH(2)) gray_sync_stage (
    .clk   (fb),
    .rst_n (rst_fb_n),
    .d     (ref_gray),
    .q     (gray_sync)
  );

  function automatic logic [1:0] gray_to_binary(input logic [1:0] gray);
    return {gray[1], gray[1] ^ gray[0]};
  endfunction

  assign ref_step = gray_to_binary(gray_sync) - gray_to_binary(gray_seen);

  // The synchroniser shows an edge two fb cycles late, so the third fb edge in a row that sees
  // no new edge falls 4 fb cycles after the first missing one.
  localparam logic [1:0] QUIET_LIMIT = 2'd3;

  always_ff @(posedge fb or negedge rst_fb_n) begin
    if (!rst_fb_n) begin
      gray_seen <= 2'b00;
      quiet     <= '0;
      ref_lost  <= 1'b0;
    end else begin
      gray_seen <= gray_sync;
      if (ref_step != 2'd0) begin
        quiet    <= '0;
        ref_lost <= 1'b0;
      end else if (quiet != QUIET_LIMIT) begin
        quiet <= quiet + 2'd1;
        if (quiet == QUIET_LIMIT - 2'd1)
          ref_lost <= 1'b1;
      end
    end
  end

  // LOSS IN THE REFERENCE DOMAIN
  // ref_lost clears this pair asynchronously, because ref_d is stopped when it rises. The
  // reference domain therefore finds lost set at the first returning edge.
  logic present_meta, present, started;
  logic lost_clear_n;

  assign lost_clear_n = rst_ref_n & !ref_lost;
  assign lost = started && !present;

  always_ff @(posedge ref_d or negedge lost_clear_n) begin
    if (!lost_clear_n) begin
      present_meta <= 1'b0;
      present      <= 1'b0;
    end else begin
      present_meta <= 1'b1;
      present      <= present_meta;
    end
  end

  // The pair also starts cleared after reset, which is no loss.
  always_ff @(posedge ref_d or negedge rst_ref_n) begin
    if (!rst_ref_n)
      started <= 1'b0;
    else if (present)
      started <= 1'b1;
  end

  // DIVIDER RESTART
  // Held from reset and through the sequencer's start, so that every cell restarts on a running
  // tank before the first count. A CML cell can come up in a small-swing state and never leave
  // it without a restart. Later it is asserted on the first returning reference edge and at
  // the loop close, each time for one period, so the divider's first fb edge comes about one
  // reference period after the release.
  logic restarted;

  always_ff @(posedge ref_d or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      div_rst   <= 1'b1;
      restarted <= 1'b0;
    end else begin
      div_rst <= starting;
      if (lost && !restarted) begin
        div_rst   <= 1'b1;
        restarted <= 1'b1;
      end else if (restart) begin
        div_rst <= 1'b1;
      end
      if (!lost)
        restarted <= 1'b0;
    end
  end

endmodule
