// Runs hydex_monitor against an integer loop and sampler, logs each code and decision, and prints the accumulators.
`timescale 1ns/1ps
module monitor_rtl_tb;

  // SETTINGS
  // Phases are in 2^-16 delay-line LSB. The loop is type 2 with gains 2^-kp and 2^-ki.
  longint offset, trim_step;
  int     kp_shift, ki_shift, limit;
  int     clk_q_ps, insertion_ps;    // sampler's clock-to-q, clock tree to the monitor
  int     amplitude_word;
  int     log_file;
  string  log_path;

  // SIGNALS
  logic               ref_d = 0, ref_logic = 0, rst_ref_n = 0, start = 0;
  logic               sample = 0;
  logic               mode, busy, done, rail;
  logic [5:0]         code;
  logic [4:0]         trim;
  logic signed [31:0] i0, q0, i1, q1, i2, q2;

  hydex_monitor dut (
    .ref_d(ref_logic), .rst_ref_n(rst_ref_n), .start(start), .abort(1'b0), .fb_settled(1'b1),
    .sample(sample), .amplitude(amplitude_word[23:0]), .mode(mode), .busy(busy), .done(done),
    .rail(rail), .code(code), .trim(trim),
    .i0(i0), .q0(q0), .i1(i1), .q1(q1), .i2(i2), .q2(q2)
  );

  always #4 ref_d = ~ref_d;
  always @(ref_d) ref_logic <= #(insertion_ps * 1.0e-3) ref_d;

  // LOOP AND SAMPLER
  // The code held before an edge delays that edge of ref_d, and the sampler's answer moves
  // clk_q after it. The monitor's clock comes later than the strobe by the insertion, which may
  // exceed clk_q. fb follows ref_d through the loop, and the trim delays fb in the sampler's
  // branch only.
  longint ref_delay, fb_delay, integral, error, seen;
  int     edges = 0;

  always @(posedge ref_d) begin
    if (rst_ref_n) begin
      ref_delay = (longint'(code) - 32) <<< 16;
      error = ref_delay - fb_delay;
      seen = error + offset - trim_step * (longint'(trim) - 16);
      sample <= #(clk_q_ps * 1.0e-3) seen > 0;
      if (log_file != 0)
        $fdisplay(log_file, "%0d %0d", code, seen > 0);

      fb_delay = fb_delay + (error >>> kp_shift) + integral;
      integral = integral + (error >>> ki_shift);
      edges = edges + 1;
    end
  end

  // RUN
  initial begin
    if (!$value$plusargs("offset=%d", offset) || !$value$plusargs("trim_step=%d", trim_step) ||
        !$value$plusargs("kp=%d", kp_shift) || !$value$plusargs("ki=%d", ki_shift) ||
        !$value$plusargs("amplitude=%d", amplitude_word) || !$value$plusargs("limit=%d", limit) ||
        !$value$plusargs("clk_q_ps=%d", clk_q_ps) || !$value$plusargs("insertion_ps=%d", insertion_ps)) begin
      $display("ERROR missing plusarg");
      $finish;
    end
    log_file = 0;
    if ($value$plusargs("log=%s", log_path)) begin
      log_file = $fopen(log_path, "w");
      if (log_file == 0) begin
        $display("ERROR cannot open %s", log_path);
        $finish;
      end
    end

    repeat (3) @(negedge ref_d);
    rst_ref_n = 1;
    @(negedge ref_d) start = 1;
    @(negedge ref_d) start = 0;

    while (!done && edges < limit)
      @(negedge ref_d);

    if (log_file != 0)
      $fclose(log_file);
    $display("edges %0d", edges);
    $display("done %0d", done);
    $display("rail %0d", rail);
    $display("busy %0d", busy);
    $display("trim %0d", trim);
    $display("code %0d", code);
    $display("MON_I0 %0d", i0);
    $display("MON_Q0 %0d", q0);
    $display("MON_I1 %0d", i1);
    $display("MON_Q1 %0d", q1);
    $display("MON_I2 %0d", i2);
    $display("MON_Q2 %0d", q2);
    $display("END");
    $finish;
  end

endmodule
