// Model bench run: lock time, relock over return phases, and one monitor capture, printed as figures.
`timescale 1ns/1fs
module hydex_model_tb;

  // REGISTER MAP
  localparam logic [7:0] CTRL = 8'h00, STATUS = 8'h0C;
  localparam logic [7:0] MON_I0 = 8'h10, MON_Q0 = 8'h14, MON_I1 = 8'h18, MON_Q1 = 8'h1C;
  localparam logic [7:0] MON_I2 = 8'h20, MON_Q2 = 8'h24;
  localparam int ENABLE = 0, SPREAD_EN = 1, MASH_DITHER = 2, MONITOR_START = 3;
  localparam int ST_LOCK = 0, ST_CAL_FAIL = 3, ST_MONITOR_DONE = 4, ST_MONITOR_RAIL = 5;

  // TIMING
  localparam real REF_NS = 8.0;
  localparam real PCLK_NS = 20.0;
  localparam real LOCK_WAIT_US = 80.0;        // twice the lock limit
  localparam real RELOCK_WAIT_US = 20.0;      // four times the relock limit
  localparam real OUTAGE_NS = 2000.0;
  localparam real SETTLE_US = 4.0;            // locked time before each outage
  localparam int  CAPTURE_CYCLES = 128000;

  `include "hydex_closed_loop.svh"

  // REFERENCE
  // An outage is set during a low half: the next rising edge waits for resume_at, and that
  // edge is recorded as the return.
  real resume_at = -1.0, ref_return = -1.0;

  initial begin
    #4.0;
    forever begin
      if (resume_at > $realtime) begin
        #(resume_at - $realtime);
        ref_return = $realtime;
      end
      refin = 1;
      #(REF_NS / 2.0) refin = 0;
      #(REF_NS / 2.0);
    end
  end

  // FB RATIO HISTORY
  longint fb_count = 0;
  real    ratio_sum = 0.0;
  always @(posedge fb) begin
    fb_count++;
    ratio_sum += 16 + p;
  end

  // PFD PULSES IN LOCK WITH THE SPREAD ON
  // Pulses count while lock is set and the reference runs. Watching stops at the low half that
  // begins an outage, whose missing edge would stretch the pulse.
  bit     spread = 0, watching = 0;
  real    widest_ns;
  longint pulses;

  hydex_pulse_watch watch (.up(pll.up), .dn(pll.dn), .watching(watching && lock), .widest_ns(widest_ns),
                           .pulses(pulses));

  always @(posedge lock) watching = spread;

  // START-UP TO LOCK
  task automatic start_up(output bit locked);
    real t_enable, t_end;
    logic [31:0] status;

    presetn = 0;
    #100;
    presetn = 1;
    #200;
    apb_write(CTRL, (1 << ENABLE) | (32'(spread) << SPREAD_EN) | (1 << MASH_DITHER));
    t_enable = $realtime;
    t_end = t_enable + 1.0e3 * LOCK_WAIT_US;
    while (!lock && $realtime < t_end) #1;
    locked = lock;
    if (!locked) begin
      apb_read(STATUS, status);
      $display("TB ERROR: no lock %0.1f us after enable, STATUS 0x%08h", LOCK_WAIT_US, status);
      return;
    end
    $display("FIGURE lock_us %0.4f", ($realtime - t_enable) * 1.0e-3);
    $display("FIGURE band %0d", band);
    $display("FIGURE icp_code %0d", icp);
    $display("FIGURE vctrl_lock_v %0.5f", vctrl);
  endtask

  // RELOCK AT SEVERAL RETURN PHASES
  // Each outage lasts 2 us plus a return phase that steps through the reference period and,
  // because the step is not a multiple of the VCO period, through the VCO cycle as well.
  task automatic case_relock(int phases);
    real shift, t_end;
    logic [4:0] band_then;
    logic [2:0] icp_then;
    bit locked;

    start_up(locked);
    if (!locked) return;
    band_then = band;
    icp_then = icp;
    for (int k = 0; k < phases; k++) begin
      #(SETTLE_US * 1.0e3);
      if (!lock) begin
        $display("TB ERROR: lock lost before outage %0d", k);
        return;
      end
      ref_return = -1.0;
      @(negedge refin);
      watching = 0;
      shift = OUTAGE_NS + k * (REF_NS / phases + 0.04);
      resume_at = $realtime + REF_NS / 2.0 + shift;
      while (ref_return < 0.0) #0.5;
      t_end = ref_return + 1.0e3 * RELOCK_WAIT_US;
      while (!lock && $realtime < t_end) #1;
      if (!lock) begin
        $display("TB ERROR: no relock %0.1f us after the reference returned (outage %0d)", RELOCK_WAIT_US, k);
        return;
      end
      if (band != band_then || icp != icp_then) begin
        $display("TB ERROR: codes moved through outage %0d: band %0d to %0d, icp %0d to %0d", k, band_then, band, icp_then, icp);
        return;
      end
      $display("FIGURE relock_us_%0d %0.4f", k, ($realtime - ref_return) * 1.0e-3);
      $display("FIGURE relock_shift_ns_%0d %0.3f", k, shift - OUTAGE_NS);
    end
    if (spread) begin
      #(SETTLE_US * 1.0e3);
      $display("FIGURE wide_pulse_ns %0.4f", widest_ns);
      $display("FIGURE wide_pulses %0d", pulses);
    end
    $display("DONE");
  endtask

  // MONITOR ENTERED AT THE SPREAD TROUGH
  task automatic case_monitor();
    real lowest, block_sum, block_mean, t_start, t_end;
    longint block_start, lowest_at;
    logic [31:0] status, value;
    bit locked;

    start_up(locked);
    if (!locked) return;
    apb_write(CTRL, (1 << ENABLE) | (1 << SPREAD_EN) | (1 << MASH_DITHER));

    // Trough of the first whole triangle, from 250-cycle means of the ratio
    #2000;
    lowest = 99.0;
    lowest_at = 0;
    block_start = fb_count;
    block_sum = ratio_sum;
    while (fb_count < block_start + 4000) begin
      @(posedge fb);
      #0.1;
      if ((fb_count - block_start) % 250 == 0) begin
        block_mean = (ratio_sum - block_sum) / 250.0;
        block_sum = ratio_sum;
        if (block_mean < lowest) begin
          lowest = block_mean;
          lowest_at = fb_count - 125;
        end
      end
    end
    while (fb_count < lowest_at + 4000) @(posedge fb);
    $display("FIGURE monitor_entry_ratio %0.4f", lowest);

    apb_write(CTRL, (1 << ENABLE) | (1 << SPREAD_EN) | (1 << MASH_DITHER) | (1 << MONITOR_START));
    t_start = $realtime;
    t_end = t_start + (CAPTURE_CYCLES + 3000) * REF_NS;
    status = '0;
    while (!status[ST_MONITOR_DONE] && $realtime < t_end) begin
      #2000;
      apb_read(STATUS, status);
    end
    if (!status[ST_MONITOR_DONE]) begin
      $display("TB ERROR: monitor_done not set %0.0f us after monitor_start", (t_end - t_start) * 1.0e-3);
      return;
    end
    $display("FIGURE monitor_rail %0d", status[ST_MONITOR_RAIL]);
    $display("FIGURE monitor_trim %0d", status[18:14]);
    $display("FIGURE monitor_lock %0d", status[ST_LOCK]);
    apb_read(MON_I0, value); $display("MON MON_I0 %0d", $signed(value));
    apb_read(MON_Q0, value); $display("MON MON_Q0 %0d", $signed(value));
    apb_read(MON_I1, value); $display("MON MON_I1 %0d", $signed(value));
    apb_read(MON_Q1, value); $display("MON MON_Q1 %0d", $signed(value));
    apb_read(MON_I2, value); $display("MON MON_I2 %0d", $signed(value));
    apb_read(MON_Q2, value); $display("MON MON_Q2 %0d", $signed(value));
    $display("DONE");
  endtask

  // RUN
  string case_name;
  int    phases, spread_arg;

  initial begin
    if (!$value$plusargs("case=%s", case_name)) begin
      $display("TB ERROR: no +case=NAME");
      $finish;
    end
    if (!$value$plusargs("phases=%d", phases)) phases = 8;
    if ($value$plusargs("spread=%d", spread_arg)) spread = spread_arg != 0;
    #1;
    if (hydex_param_pkg::errors > 0) begin
      $display("TB ERROR: %0d parameter errors", hydex_param_pkg::errors);
      $finish;
    end
    if (case_name == "relock") case_relock(phases);
    else if (case_name == "monitor") case_monitor();
    else $display("TB ERROR: unknown case %s", case_name);
    $finish;
  end

  initial begin
    #(3.0e6);
    $display("TB ERROR: simulation ran past 3 ms");
    $finish;
  end
endmodule
