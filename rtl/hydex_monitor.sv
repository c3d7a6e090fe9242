// Jitter-transfer monitor: sampler null, three tones over dither, and the I and Q correlators.
module hydex_monitor (
  input  logic               ref_d,
  input  logic               rst_ref_n,
  input  logic               start,          // one cycle
  input  logic               abort,          // one cycle
  input  logic               fb_settled,     // ratio 25 with spread off is in effect
  input  logic               sample,         // sampler decision, 1 when fb rose first
  input  logic [23:0]        amplitude,      // tones 2, 1, 0 in delay-line LSB
  output logic               mode,           // asks for ratio 25 with spread off
  output logic               busy,
  output logic               done,           // sticky until the next start
  output logic               rail,           // sticky until the next start
  output logic [5:0]         code,
  output logic [4:0]         trim,
  output logic signed [31:0] i0,
  output logic signed [31:0] q0,
  output logic signed [31:0] i1,
  output logic signed [31:0] q1,
  output logic signed [31:0] i2,
  output logic signed [31:0] q2
);

  // TIMING IN REFERENCE CYCLES
  localparam int WAIT_CYCLES = 750;          // 6 us at ratio 25 before the null
  localparam int TRIM_SETTLE = 4;            // trim to registered decision is two cycles
  localparam int NULL_SAMPLES = 128;
  localparam int CAPTURE_CYCLES = 128000;

  localparam logic [5:0] CODE_MID = 6'd32;
  localparam logic [4:0] TRIM_MID = 5'd16;
  localparam logic [7:0] HALF = 8'(NULL_SAMPLES / 2);

  // SINE TABLE
  // Quarter wave over 500 phase steps, scaled by 256, so that every tone falls on exact
  // steps: 0.25 MHz moves 1 step, 0.5 MHz 2 and 1.5 MHz 6 at 125 MHz.
  localparam real PI = 3.14159265358979;

  function automatic logic [8:0] quarter_sine(input int step);
    return 9'($rtoi($sin(PI * step / 250.0) * 256.0 + 0.5));
  endfunction

  logic [8:0] quarter [128];

  for (genvar k = 0; k < 128; k++) begin : g_quarter
    localparam logic [8:0] VALUE = k <= 125 ? quarter_sine(k) : 9'd0;
    assign quarter[k] = VALUE;
  end

  // Phase runs from 0 to 499
  function automatic logic [8:0] advance(input logic [8:0] phase, input logic [8:0] step);
    logic [9:0] next;
    next = {1'b0, phase} + {1'b0, step};
    return next >= 10'd500 ? 9'(next - 10'd500) : next[8:0];
  endfunction

  function automatic logic [6:0] fold(input logic [8:0] phase);
    logic [8:0] half;
    half = phase >= 9'd250 ? phase - 9'd250 : phase;
    return 7'(half > 9'd125 ? 9'd250 - half : half);
  endfunction

  function automatic logic signed [9:0] sine(input logic [8:0] phase, input logic [8:0] magnitude);
    return phase >= 9'd250 ? -$signed({1'b0, magnitude}) : $signed({1'b0, magnitude});
  endfunction

  logic signed [9:0] tone [3], sine_value [3], cosine_value [3];
  logic [8:0]        tone_phase [3], sine_phase [3], cosine_phase [3];

  for (genvar t = 0; t < 3; t++) begin : g_lookup
    assign tone[t] = sine(tone_phase[t], quarter[fold(tone_phase[t])]);
    assign sine_value[t] = sine(sine_phase[t], quarter[fold(sine_phase[t])]);
    assign cosine_value[t] = sine(cosine_phase[t], quarter[fold(cosine_phase[t])]);
  end

  // Phase step of each tone
  function automatic logic [8:0] step_of(input int tone_index);
    return tone_index == 0 ? 9'd1 : tone_index == 1 ? 9'd2 : 9'd6;
  endfunction

  // CONTROL
  typedef enum logic [2:0] {
    IDLE,
    ENTER,
    WAIT,
    NULL_SETTLE,
    NULL_COUNT,
    NULL_STEP,
    CAPTURE,
    LEAVE
  } state_t;

  state_t      state;
  logic [16:0] cycles;
  logic [7:0]  ones, last_ones;
  logic [4:0]  last_trim;
  logic        stepped, last_up;
  logic        decision;
  logic        balanced, want_up, reversed;
  logic [7:0]  offset, last_offset;
  logic [4:0]  null_trim;
  logic        injecting;
  logic [5:0]  valid;       // tone pipeline: table, products, sum, code, sampler, decision

  assign busy = state != IDLE;
  assign mode = state != IDLE;

  // DECISION
  // q moves 0.2 to 0.4 ns after the strobe, less than the clock tree may delay ref_d here, so a
  // rising-edge register could take the new decision. q is taken on the falling edge instead,
  // while the sampler's latch holds it, and moved into the pipeline on the next rising edge.
  logic sample_held;

  always_ff @(negedge ref_d or negedge rst_ref_n) begin
    if (!rst_ref_n)
      sample_held <= 1'b0;
    else
      sample_held <= sample;
  end

  always_ff @(posedge ref_d or negedge rst_ref_n) begin
    if (!rst_ref_n)
      decision <= 1'b0;
    else
      decision <= sample_held;
  end

  // Balance of a null window and the step it asks for. More ones mean that fb is early,
  // and a higher trim delays it.
  assign balanced = ones == HALF;
  assign want_up = ones > HALF;
  assign reversed = stepped && want_up != last_up;
  assign offset = want_up ? ones - HALF : HALF - ones;
  assign last_offset = last_ones > HALF ? last_ones - HALF : HALF - last_ones;
  assign null_trim = reversed && offset > last_offset ? last_trim : trim;

  always_ff @(posedge ref_d or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      state     <= IDLE;
      cycles    <= '0;
      ones      <= '0;
      last_ones <= '0;
      last_trim <= TRIM_MID;
      stepped   <= 1'b0;
      last_up   <= 1'b0;
      trim      <= TRIM_MID;
      done      <= 1'b0;
      rail      <= 1'b0;
      injecting <= 1'b0;
    end else if (abort) begin
      state     <= IDLE;
      injecting <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          if (start) begin
            state <= ENTER;
            done  <= 1'b0;
            rail  <= 1'b0;
          end
        end

        ENTER: begin
          if (fb_settled) begin
            state  <= WAIT;
            cycles <= 17'(WAIT_CYCLES - 1);
          end
        end

        WAIT: begin
          if (cycles == '0) begin
            state   <= NULL_SETTLE;
            cycles  <= 17'(TRIM_SETTLE - 1);
            trim    <= TRIM_MID;
            stepped <= 1'b0;
          end else begin
            cycles <= cycles - 17'd1;
          end
        end

        // Null the sampler offset with the delay line at mid-range
        NULL_SETTLE: begin
          if (cycles == '0) begin
            state  <= NULL_COUNT;
            cycles <= 17'(NULL_SAMPLES - 1);
            ones   <= '0;
          end else begin
            cycles <= cycles - 17'd1;
          end
        end

        NULL_COUNT: begin
          ones <= ones + {7'd0, decision};
          if (cycles == '0)
            state <= NULL_STEP;
          else
            cycles <= cycles - 17'd1;
        end

        // An even window or a reversal ends the null, a reversal on the nearer of the two codes.
        // A trim that ends on either rail refuses the capture.
        NULL_STEP: begin
          if (balanced || reversed || (want_up ? trim == 5'd31 : trim == 5'd0)) begin
            trim <= null_trim;
            if (null_trim == 5'd0 || null_trim == 5'd31) begin
              state <= LEAVE;
              rail  <= 1'b1;
            end else begin
              state     <= CAPTURE;
              cycles    <= '0;
              injecting <= 1'b1;
            end
          end else begin
            state     <= NULL_SETTLE;
            cycles    <= 17'(TRIM_SETTLE - 1);
            last_trim <= trim;
            last_ones <= ones;
            last_up   <= want_up;
            stepped   <= 1'b1;
            trim      <= want_up ? trim + 5'd1 : trim - 5'd1;
          end
        end

        CAPTURE: begin
          if (injecting) begin
            cycles <= cycles + 17'd1;
            if (cycles == 17'(CAPTURE_CYCLES - 1))
              injecting <= 1'b0;
          end else if (valid == '0) begin
            state <= LEAVE;
          end
        end

        default: begin
          state <= IDLE;
          done  <= 1'b1;
        end
      endcase
    end
  end

  // TONES
  logic [30:0]        lfsr, lfsr_next;
  logic signed [9:0]  tone_held [3];
  logic signed [17:0] product [3];
  logic signed [13:0] dither;
  logic signed [19:0] sum;
  logic signed [11:0] level;
  logic signed [12:0] shifted;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [22:0]        dither_scaled;    // the low ten bits are the fraction dropped
  /* verilator lint_on UNUSEDSIGNAL */

  // x^31 + x^28 + 1, advanced 12 steps a cycle so that every dither value is fresh
  function automatic logic [30:0] lfsr_advance(input logic [30:0] value);
    logic [30:0] next;
    next = value;
    for (int n = 0; n < 12; n++)
      next = {next[29:0], next[30] ^ next[27]};
    return next;
  endfunction

  assign lfsr_next = lfsr_advance(lfsr);

  // Uniform over +-2995/256, that is +-11.7 LSB
  assign dither_scaled = {11'd0, lfsr[11:0]} * 23'd1497;

  assign level = 12'((sum + 20'sd128) >>> 8);
  assign shifted = 13'(level) + 13'sd32;

  always_ff @(posedge ref_d or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      lfsr   <= 31'd1;
      valid  <= '0;
      dither <= '0;
      sum    <= '0;
      code   <= CODE_MID;
      for (int t = 0; t < 3; t++) begin
        tone_phase[t] <= '0;
        tone_held[t]  <= '0;
        product[t]    <= '0;
      end
    end else begin
      if (abort || state != CAPTURE) begin
        valid <= '0;
        for (int t = 0; t < 3; t++)
          tone_phase[t] <= '0;
      end else begin
        valid <= {valid[4:0], injecting};
        if (injecting)
          for (int t = 0; t < 3; t++)
            tone_phase[t] <= advance(tone_phase[t], step_of(t));
      end

      if (injecting || valid[1:0] != '0)
        lfsr <= lfsr_next;

      // Table, products, sum and code, a register each
      for (int t = 0; t < 3; t++) begin
        tone_held[t] <= tone[t];
        product[t]   <= $signed({1'b0, amplitude[8 * t +: 8]}) * tone_held[t];
      end
      dither <= $signed({1'b0, dither_scaled[22:10]}) - 14'sd2995;
      sum <= 20'(product[0]) + 20'(product[1]) + 20'(product[2]) + 20'(dither);

      if (!valid[2] || abort)
        code <= CODE_MID;
      else if (shifted < 13'sd0)
        code <= 6'd0;
      else if (shifted > 13'sd63)
        code <= 6'd63;
      else
        code <= shifted[5:0];
    end
  end

  // CORRELATORS
  // A decision counts +1 when fb rose first and -1 otherwise, against the tone values that
  // set the code it answers. A sum stays within 128000 x 256, so 26 bits hold it.
  logic signed [9:0]  sine_held [3], cosine_held [3];
  logic signed [25:0] accumulator [6];

  always_ff @(posedge ref_d or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      for (int t = 0; t < 3; t++) begin
        sine_phase[t]   <= '0;
        cosine_phase[t] <= 9'd125;
        sine_held[t]    <= '0;
        cosine_held[t]  <= '0;
      end
      for (int n = 0; n < 6; n++)
        accumulator[n] <= '0;
    end else begin
      for (int t = 0; t < 3; t++) begin
        sine_held[t]   <= sine_value[t];
        cosine_held[t] <= cosine_value[t];
      end

      if (state == NULL_STEP) begin
        for (int t = 0; t < 3; t++) begin
          sine_phase[t]   <= '0;
          cosine_phase[t] <= 9'd125;
        end
        for (int n = 0; n < 6; n++)
          accumulator[n] <= '0;
      end else if (!abort) begin
        if (valid[4])
          for (int t = 0; t < 3; t++) begin
            sine_phase[t]   <= advance(sine_phase[t], step_of(t));
            cosine_phase[t] <= advance(cosine_phase[t], step_of(t));
          end
        if (valid[5])
          for (int t = 0; t < 3; t++) begin
            accumulator[2 * t]     <= decision ? accumulator[2 * t] + 26'(cosine_held[t])
                                               : accumulator[2 * t] - 26'(cosine_held[t]);
            accumulator[2 * t + 1] <= decision ? accumulator[2 * t + 1] + 26'(sine_held[t])
                                               : accumulator[2 * t + 1] - 26'(sine_held[t]);
          end
      end
    end
  end

  assign i0 = 32'(accumulator[0]);
  assign q0 = 32'(accumulator[1]);
  assign i1 = 32'(accumulator[2]);
  assign q1 = 32'(accumulator[3]);
  assign i2 = 32'(accumulator[4]);
  assign q2 = 32'(accumulator[5]);

endmodule
