// Start-up sequencer: start, calibration, loop close, lock, spread, monitor and recalibration.
module hydex_seq (
  input  logic        ref_d,
  input  logic        rst_ref_n,

  // settings
  input  logic        spread_en,
  input  logic        mash_dither,
  input  logic [4:0]  ratio_int,
  input  logic [19:0] ratio_frac,
  input  logic        monitor_start,

  // status
  input  logic        lost,             // reference lost
  input  logic        search_busy,
  input  logic        search_done,
  input  logic        search_fail,
  input  logic        locked,
  input  logic        lock_loss,
  input  logic        monitor_busy,
  input  logic        monitor_mode,     // monitor asks for ratio 25 with spread off
  input  logic        fb_settled,       // the fb domain holds fb_config

  // controls
  output logic        en,
  output logic        fb_run,           // releases the fb domain
  output logic        preset,
  output logic        hold,
  output logic        search_start,
  output logic        restart,
  output logic        lock_active,
  output logic        monitor_go,
  output logic        monitor_abort,
  output logic        cal_fail,
  output logic [27:0] fb_config         // search, spread, dither, ratio integer and fraction
);

  // TIMING IN REFERENCE CYCLES
  localparam int START_CYCLES = 250;      // bias and VCO start, 2 us
  localparam int PRESET_CYCLES = 63;      // preset tap settling, 0.5 us
  localparam int CONFIG_TIMEOUT = 1023;   // fb domain silent, the VCO is not running

  localparam logic [4:0] MONITOR_RATIO = 5'd25;

  typedef enum logic [2:0] {
    START,
    SETTLE,
    CALIBRATE,
    WAIT_REFERENCE,
    CLOSE,
    RUN,
    MONITOR,
    FAIL
  } state_t;

  state_t     state;
  logic [9:0] timer, waited;
  logic       spread_on;

  // FB DOMAIN SETTINGS
  always_comb begin
    if (state == CLOSE || state == RUN)
      fb_config = {1'b0, spread_on && spread_en, mash_dither, ratio_int, ratio_frac};
    else if (state == MONITOR && monitor_mode)
      fb_config = {1'b0, 1'b0, 1'b0, MONITOR_RATIO, 20'd0};
    else if (state == MONITOR)
      fb_config = {1'b0, spread_on && spread_en, mash_dither, ratio_int, ratio_frac};
    else
      fb_config = {1'b1, 1'b0, 1'b0, 5'd16, 20'd0};
  end

  assign lock_active = state == RUN || state == MONITOR;

  // SEQUENCE
  always_ff @(posedge ref_d or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      state         <= START;
      timer         <= 10'(START_CYCLES - 1);
      waited        <= '0;
      spread_on     <= 1'b0;
      en            <= 1'b0;
      fb_run        <= 1'b0;
      preset        <= 1'b1;
      hold          <= 1'b1;
      search_start  <= 1'b0;
      restart       <= 1'b0;
      monitor_go    <= 1'b0;
      monitor_abort <= 1'b0;
      cal_fail      <= 1'b0;
    end else begin
      en            <= 1'b1;
      search_start  <= 1'b0;
      restart       <= 1'b0;
      monitor_go    <= 1'b0;
      monitor_abort <= 1'b0;
      if (timer != '0)
        timer <= timer - 10'd1;

      case (state)
        START: begin
          if (timer == '0) begin
            state  <= SETTLE;
            timer  <= 10'(PRESET_CYCLES - 1);
            waited <= '0;
            fb_run <= 1'b1;
          end
        end

        // Preset at vdd/2, then the search starts from its first bit
        SETTLE: begin
          if (lost) begin
            state <= WAIT_REFERENCE;
          end else if (timer == '0 && fb_settled) begin
            state        <= CALIBRATE;
            search_start <= 1'b1;
          end else if (timer == '0) begin
            waited <= waited + 10'd1;
            if (waited == 10'(CONFIG_TIMEOUT))
              state <= FAIL;
          end
        end

        CALIBRATE: begin
          if (lost) begin
            state <= WAIT_REFERENCE;
          end else if (search_fail) begin
            state <= FAIL;
          end else if (search_done) begin
            state  <= CLOSE;
            timer  <= 10'(PRESET_CYCLES - 1);
            waited <= '0;
          end
        end

        // Counts taken before the loss are dropped
        WAIT_REFERENCE: begin
          if (!lost && !search_busy) begin
            state  <= SETTLE;
            timer  <= 10'(PRESET_CYCLES - 1);
            waited <= '0;
          end
        end

        // Back at vdd/2 and at the run ratio, then restart the divider and release the loop
        CLOSE: begin
          if (lost) begin
            state <= WAIT_REFERENCE;
          end else if (timer == '0 && fb_settled) begin
            state   <= RUN;
            restart <= 1'b1;
            preset  <= 1'b0;
            hold    <= 1'b0;
          end else if (timer == '0) begin
            waited <= waited + 10'd1;
            if (waited == 10'(CONFIG_TIMEOUT))
              state <= FAIL;
          end
        end

        RUN: begin
          if (lock_loss) begin
            state     <= SETTLE;
            timer     <= 10'(PRESET_CYCLES - 1);
            waited    <= '0;
            spread_on <= 1'b0;
            preset    <= 1'b1;
            hold      <= 1'b1;
          end else if (locked) begin
            spread_on <= 1'b1;
            if (monitor_start) begin
              state      <= MONITOR;
              monitor_go <= 1'b1;
            end
          end
        end

        MONITOR: begin
          if (lock_loss) begin
            state         <= SETTLE;
            timer         <= 10'(PRESET_CYCLES - 1);
            waited        <= '0;
            spread_on     <= 1'b0;
            preset        <= 1'b1;
            hold          <= 1'b1;
            monitor_abort <= 1'b1;
          end else if (lost) begin
            state         <= RUN;
            monitor_abort <= 1'b1;
          end else if (!monitor_busy && !monitor_go) begin
            state <= RUN;
          end
        end

        default: begin
          cal_fail <= 1'b1;
          preset   <= 1'b1;
          hold     <= 1'b1;
        end
      endcase
    end
  end

endmodule
