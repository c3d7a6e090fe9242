// Lock detector on cycle slips and wide PFD pulses.
module hydex_lock (
  input  logic ref_d,
  input  logic rst_ref_n,
  input  logic fb,
  input  logic rst_fb_n,
  input  logic active,      // loop closed
  input  logic frozen,      // reference lost
  input  logic rebase,      // divider restart
  input  logic wide,
  output logic locked,
  output logic loss,        // one cycle, lock dropped with the reference present
  output logic lock_lost    // sticky
);

  localparam int LOCK_CYCLES = 256;
  localparam int WIDE_RUN = 4;
  localparam int ACQUIRE_CYCLES = 625;    // 5 us from the loop close before the count starts
  localparam int RELOCK_CYCLES = 188;     // 1.5 us from a relock restart

  // FB EDGE COUNT
  logic [1:0] fb_gray;

  always_ff @(posedge fb or negedge rst_fb_n) begin
    if (!rst_fb_n)
      fb_gray <= 2'b00;
    else
      fb_gray <= {fb_gray[0], !fb_gray[1]};
  end

  // SAMPLING
  // In lock fb rises near the rising edge of ref_d, so the count is taken on the falling edge,
  // half a period away, and reads exactly one edge a cycle.
  logic [1:0] gray_meta, gray_sync, gray_seen;
  logic       wide_seen;

  always_ff @(negedge ref_d or negedge rst_ref_n) begin
    if (!rst_ref_n)
      gray_meta <= 2'b00;
    else
      gray_meta <= fb_gray;
  end

  always_ff @(posedge ref_d or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      gray_sync <= 2'b00;
      gray_seen <= 2'b00;
      wide_seen <= 1'b0;
    end else begin
      gray_sync <= gray_meta;
      gray_seen <= gray_sync;
      wide_seen <= wide;
    end
  end

  function automatic logic [1:0] gray_to_binary(input logic [1:0] gray);
    return {gray[1], gray[1] ^ gray[0]};
  endfunction

  logic [1:0] fb_step;
  logic       slip;

  assign fb_step = gray_to_binary(gray_sync) - gray_to_binary(gray_seen);
  assign slip = fb_step != 2'd1;

  // DETECTOR
  // The clean count starts only after the loop has had its acquisition time, so the flag
  // rises on a settled phase and not merely on pulses under 2 ns. The first restart after
  // the loop closes waits the full acquisition, a relock restart the shorter time.
  logic [9:0] settle;
  logic       closing;
  logic [8:0] clean;
  logic [2:0] wide_run;

  always_ff @(posedge ref_d or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      settle    <= 10'(ACQUIRE_CYCLES);
      closing   <= 1'b1;
      clean     <= '0;
      wide_run  <= '0;
      locked    <= 1'b0;
      loss      <= 1'b0;
      lock_lost <= 1'b0;
    end else begin
      loss <= 1'b0;
      if (!active) begin
        settle   <= 10'(ACQUIRE_CYCLES);
        closing  <= 1'b1;
        clean    <= '0;
        wide_run <= '0;
        locked   <= 1'b0;
      end else if (rebase) begin
        settle   <= closing ? 10'(ACQUIRE_CYCLES) : 10'(RELOCK_CYCLES);
        closing  <= 1'b0;
        clean    <= '0;
        wide_run <= '0;
        locked   <= 1'b0;
      end else if (frozen) begin
        settle <= closing ? 10'(ACQUIRE_CYCLES) : 10'(RELOCK_CYCLES);
      end else if (settle != '0) begin
        settle <= settle - 10'd1;
      end else begin
        wide_run <= wide_seen ? (wide_run == 3'(WIDE_RUN) ? wide_run : wide_run + 3'd1) : 3'd0;
        if (locked) begin
          if (slip || (wide_seen && wide_run == 3'(WIDE_RUN - 1))) begin
            locked    <= 1'b0;
            loss      <= 1'b1;
            lock_lost <= 1'b1;
            clean     <= '0;
          end
        end else if (slip || wide_seen) begin
          clean <= '0;
        end else if (clean == 9'(LOCK_CYCLES - 1)) begin
          locked <= 1'b1;
        end else begin
          clean <= clean + 9'd1;
        end
      end
    end
  end

endmodule
