// Band search and gain step, with the fb edge counter that serves both.
module hydex_search (
  input  logic       ref_d,
  input  logic       rst_ref_n,
  input  logic       fb,
  input  logic       rst_fb_n,
  input  logic       start,             // one cycle
  input  logic       abort,             // reference lost, counts are discarded
  input  logic       band_override_en,
  input  logic [4:0] band_override,
  input  logic       icp_override_en,
  input  logic [2:0] icp_override,
  input  logic [1:0] ref_step,          // fb domain
  input  logic       ref_lost,          // fb domain
  output logic       busy,
  output logic       done,              // one cycle, band and icp valid
  output logic       fail,              // one cycle, calibration can't succeed
  output logic [4:0] band,
  output logic [2:0] icp,
  output logic [1:0] tap
);

  // TIMING IN REFERENCE CYCLES
  localparam int BAND_SETTLE = 8;
  localparam int TAP_SETTLE = 63;
  localparam int TIMEOUT = 1023;      // for a count of 512 plus the crossings

  // TARGETS AT RATIO 16
  // The spread centre (24.9375) gives 199.5 edges in 128 cycles and 798 in 512.
  localparam logic [10:0] BIT_LIMIT = 11'd199;     // a band counting more is too fast
  localparam logic [10:0] NEAR_TARGET = 11'd798;

  localparam logic [1:0] TAP_MID = 2'b00;
  localparam logic [1:0] TAP_HIGH = 2'b01;
  localparam logic [1:0] TAP_LOW = 2'b10;

  // COUNTER, FB DOMAIN
  // A request opens at the next reference edge seen on fb and closes at the edge that ends
  // the window, so both ends carry the same synchroniser delay.
  logic        count_request, count_long;      // reference domain
  logic        request_sync, acknowledge;      // fb domain
  logic [10:0] fb_edges, result;
  logic [9:0]  ref_edges;
  logic        armed, counting;
  logic [10:0] ref_edges_next;
  logic [9:0]  window;

  hydex_sync request_sync_stage (
    .clk   (fb),
    .rst_n (rst_fb_n),
    .d     (count_request),
    .q     (request_sync)
  );

  assign window = count_long ? 10'd511 : 10'd127;
  assign ref_edges_next = {1'b0, ref_edges} + {9'd0, ref_step};

  always_ff @(posedge fb or negedge rst_fb_n) begin
    if (!rst_fb_n) begin
      acknowledge <= 1'b0;
      armed       <= 1'b0;
      counting    <= 1'b0;
      fb_edges    <= '0;
      ref_edges   <= '0;
      result      <= '0;
    end else if (ref_lost) begin
      armed       <= 1'b0;
      counting    <= 1'b0;
      acknowledge <= request_sync;
    end else if (counting) begin
      fb_edges  <= fb_edges + 11'd1;
      ref_edges <= ref_edges_next[9:0];
      if (ref_edges_next > {1'b0, window}) begin
        counting    <= 1'b0;
        result      <= fb_edges + 11'd1;
        acknowledge <= request_sync;
      end
    end else if (armed) begin
      if (ref_step != 2'd0) begin
        armed     <= 1'b0;
        counting  <= 1'b1;
        fb_edges  <= '0;
        ref_edges <= '0;
      end
    end else if (request_sync != acknowledge) begin
      armed <= 1'b1;
    end
  end

  // CALIBRATION, REFERENCE DOMAIN
  typedef enum logic [2:0] {
    IDLE,
    BIT_TRY,
    NEAR_OWN,
    NEAR_OTHER,
    GAIN_HIGH,
    GAIN_LOW
  } phase_t;

  typedef enum logic [1:0] {
    SETTLE,
    COUNT,
    DECIDE
  } step_t;

  phase_t      phase;
  step_t       step;
  logic [9:0]  timer;
  logic [2:0]  bit_index;
  logic [4:0]  code;
  logic [10:0] own_count, high_count;
  logic        acknowledge_sync, count_ready;
  logic [10:0] count;

  hydex_sync acknowledge_sync_stage (
    .clk   (ref_d),
    .rst_n (rst_ref_n),
    .d     (acknowledge),
    .q     (acknowledge_sync)
  );

  // The count is a held fb value, stable from the acknowledge until the next request
  assign count_ready = acknowledge_sync == count_request;
  assign count = result;
  assign busy = phase != IDLE;

  // Distance of a 512-cycle count from the target
  function automatic logic [10:0] distance(input logic [10:0] value);
    return value >= NEAR_TARGET ? value - NEAR_TARGET : NEAR_TARGET - value;
  endfunction

  // Pump trim for the count difference between the taps. The taps' span is a copy of the pump's
  // current through rppd matched to R1, so the difference reads Icp R1 Kvco, and the code whose
  // (20 + 2 icp) units times it comes nearest 434 is taken (ties to the lower code). 434 aims the
  // loop at 1.13 MHz at typical. The end codes match 12.8 and 21.7 counts, and a
  // reading may be a count off, so 12 to 22 counts are within reach.
  function automatic logic [3:0] gain_code(input logic [10:0] difference);
    case (difference)
      11'd12, 11'd13:                 return {1'b1, 3'd7};
      11'd14:                         return {1'b1, 3'd5};
      11'd15, 11'd16:                 return {1'b1, 3'd4};
      11'd17:                         return {1'b1, 3'd3};
      11'd18:                         return {1'b1, 3'd2};
      11'd19, 11'd20:                 return {1'b1, 3'd1};
      11'd21, 11'd22:                 return {1'b1, 3'd0};
      default:                        return {1'b0, 3'd3};
    endcase
  endfunction

  logic [4:0]  kept;
  logic [3:0]  gain_choice;
  logic        below;

  assign kept = count <= BIT_LIMIT ? band : code;    // a slow trial keeps its bit
  assign below = count < NEAR_TARGET;
  assign gain_choice = gain_code(high_count - count);

  always_ff @(posedge ref_d or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      phase         <= IDLE;
      step          <= SETTLE;
      timer         <= '0;
      bit_index     <= '0;
      code          <= '0;
      own_count     <= '0;
      high_count    <= '0;
      count_request <= 1'b0;
      count_long    <= 1'b0;
      band          <= 5'd16;
      icp           <= 3'd3;
      tap           <= TAP_MID;
      done          <= 1'b0;
      fail          <= 1'b0;
    end else begin
      done <= 1'b0;
      fail <= 1'b0;

      if (abort) begin
        // The fb side acknowledges a count in flight at the loss, so the handshake stays
        // paired for the next start.
        phase <= IDLE;
        step  <= SETTLE;
        tap   <= TAP_MID;

      end else if (start) begin
        step       <= SETTLE;
        bit_index  <= 3'd4;
        code       <= 5'd0;
        count_long <= band_override_en;
        icp        <= icp_override_en ? icp_override : 3'd3;
        band       <= band_override_en ? band_override : 5'd16;
        tap        <= TAP_MID;
        timer      <= 10'(BAND_SETTLE);
        if (!band_override_en) begin
          phase <= BIT_TRY;
        end else if (!icp_override_en) begin
          phase <= GAIN_HIGH;
          tap   <= TAP_HIGH;
          timer <= 10'(TAP_SETTLE);
        end else begin
          phase <= IDLE;
          done  <= 1'b1;
        end

      end else if (phase != IDLE) begin
        case (step)
          SETTLE: begin
            if (timer != '0) begin
              timer <= timer - 10'd1;
            end else if (count_ready) begin
              count_request <= !count_request;
              timer         <= 10'(TIMEOUT);
              step          <= COUNT;
            end
          end

          COUNT: begin
            if (count_ready) begin
              step <= DECIDE;
            end else if (timer == '0) begin
              phase <= IDLE;
              step  <= SETTLE;
              tap   <= TAP_MID;
              fail  <= 1'b1;
            end else begin
              timer <= timer - 10'd1;
            end
          end

          default: begin
            step <= SETTLE;
            case (phase)
              // Binary search, one bit a count of 128
              BIT_TRY: begin
                code  <= kept;
                timer <= 10'(BAND_SETTLE);
                if (bit_index == 3'd0) begin
                  phase      <= NEAR_OWN;
                  band       <= kept;
                  count_long <= 1'b1;
                end else begin
                  bit_index <= bit_index - 3'd1;
                  band      <= kept | (5'd1 << (bit_index - 3'd1));
                end
              end

              // Nearer of the band and its neighbour on the target's side, counts of 512
              NEAR_OWN: begin
                own_count <= count;
                if (count == NEAR_TARGET) begin
                  phase <= GAIN_HIGH;
                end else if (below ? code == 5'd31 : code == 5'd0) begin
                  phase <= IDLE;
                  fail  <= 1'b1;
                end else begin
                  phase <= NEAR_OTHER;
                  band  <= below ? code + 5'd1 : code - 5'd1;
                  timer <= 10'(BAND_SETTLE);
                end
              end

              NEAR_OTHER: begin
                phase <= GAIN_HIGH;
                if (distance(count) >= distance(own_count))
                  band <= code;
              end

              // Gain step, a count of 512 at each tap
              GAIN_HIGH: begin
                high_count <= count;
                phase      <= GAIN_LOW;
                tap        <= TAP_LOW;
                timer      <= 10'(TAP_SETTLE);
              end

              default: begin
                phase <= IDLE;
                tap   <= TAP_MID;
                if (gain_choice[3]) begin
                  icp  <= gain_choice[2:0];
                  done <= 1'b1;
                end else begin
                  fail <= 1'b1;
                end
              end
            endcase

            // The band is final, so the gain step starts unless the trim is overridden
            if ((phase == NEAR_OWN && count == NEAR_TARGET) || phase == NEAR_OTHER) begin
              if (icp_override_en) begin
                phase <= IDLE;
                done  <= 1'b1;
              end else begin
                tap   <= TAP_HIGH;
                timer <= 10'(TAP_SETTLE);
              end
            end
          end
        endcase
      end
    end
  end

endmodule
