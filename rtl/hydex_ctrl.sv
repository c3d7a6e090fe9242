// Control logic of HYDEX on three clocks: ref_d, fb and pclk.
module hydex_ctrl (
  input  logic        ref_d,        // delayed reference from hydex_dline, 125 MHz
  input  logic        fb,           // divided clock from hydex_div
  input  logic        pclk,         // APB clock, runs without the reference
  input  logic        presetn,      // APB reset, asynchronous, active low; resets the whole controller
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  input  logic        wide,         // hydex_pfd: UP or DN pulse over the wide delay this cycle
  input  logic        sample,       // hydex_sampler q: 1 when fb rose before ref_d
  output logic        en,           // analog enables (bias, VCO, divider, buffer); low at once when CTRL.enable is low
  output logic [4:0]  band,         // VCO band
  output logic [2:0]  icp,          // pump trim, 0.75 to 1.3 times
  output logic        hold,         // pump steers both currents to the dummy node
  output logic        preset,       // ladder on vcp and R1 shorted
  output logic [1:0]  tap,          // 2'b00 vdd/2, 2'b01 vdd/2 + 0.25 V, 2'b10 vdd/2 - 0.25 V
  output logic [5:0]  code,         // delay-line code, rests at 32
  output logic [4:0]  trim,         // sampler trim, 16 is zero offset, each step delays fb by about 2.7 ps
  output logic [3:0]  p,            // divider ratio less 16 (16 to 31), changes within the first half of the fb period
  output logic        div_rst,      // restarts every divider cell together, held through the start
  output logic        lock          // lock flag, gated by ref_lost directly
);

  // REGISTERS, PCLK
  logic        enable, spread_en, mash_dither, icp_override_en, band_override_en;
  logic [2:0]  icp_override;
  logic [4:0]  band_override, ratio_int;
  logic [19:0] ratio_frac;
  logic [23:0] mon_amp;
  logic        monitor_toggle;
  logic        lock_lost, ref_lost, cal_fail, monitor_done, monitor_rail;
  logic [31:0] mon_i0, mon_q0, mon_i1, mon_q1, mon_i2, mon_q2;

  hydex_regs regs (
    .pclk             (pclk),
    .presetn          (presetn),
    .psel             (psel),
    .penable          (penable),
    .pwrite           (pwrite),
    .paddr            (paddr),
    .pwdata           (pwdata),
    .prdata           (prdata),
    .pready           (pready),
    .enable           (enable),
    .spread_en        (spread_en),
    .mash_dither      (mash_dither),
    .icp_override_en  (icp_override_en),
    .icp_override     (icp_override),
    .band_override_en (band_override_en),
    .band_override    (band_override),
    .ratio_int        (ratio_int),
    .ratio_frac       (ratio_frac),
    .mon_amp          (mon_amp),
    .monitor_toggle   (monitor_toggle),
    .lock             (lock),
    .lock_lost        (lock_lost),
    .ref_lost         (ref_lost),
    .cal_fail         (cal_fail),
    .monitor_done     (monitor_done),
    .monitor_rail     (monitor_rail),
    .band             (band),
    .icp              (icp),
    .trim             (trim),
    .mon_i0           (mon_i0),
    .mon_q0           (mon_q0),
    .mon_i1           (mon_i1),
    .mon_q1           (mon_q1),
    .mon_i2           (mon_i2),
    .mon_q2           (mon_q2)
  );

  // RESETS
  // CTRL.enable low holds the reference domain in reset, and the fb domain stays in reset
  // until the VCO has had its start time.
  logic rst_ref_n, rst_fb_n;
  logic seq_en, fb_run;

  hydex_sync_reset ref_reset (
    .clk    (ref_d),
    .arst_n (presetn & enable),
    .rst_n  (rst_ref_n)
  );

  // presetn reaches the fb domain through en, whose enable flop it clears. Left out of the term,
  // it can't hide the first fall of en in a simulation that starts in reset, where fb stays
  // still under div_rst and no clock edge would resolve the synchroniser.
  hydex_sync_reset fb_reset (
    .clk    (fb),
    .arst_n (en & fb_run),
    .rst_n  (rst_fb_n)
  );

  assign en = enable & seq_en;

  // SETTINGS, PCLK TO REF_D
  localparam int SETTINGS_WIDTH = 61;
  localparam logic [SETTINGS_WIDTH-1:0] SETTINGS_RESET =
    {1'b1, 1'b1, 1'b0, 3'd3, 1'b0, 5'd16, 5'd25, 20'd0, 8'd2, 8'd3, 8'd7};

  logic [SETTINGS_WIDTH-1:0] settings_pclk, settings;
  // The reference domain takes the settings as they arrive, so neither handshake flag is read
  /* verilator lint_off UNUSEDSIGNAL */
  logic        settings_sent, settings_load;
  /* verilator lint_on UNUSEDSIGNAL */
  logic        ref_spread_en, ref_mash_dither, ref_icp_override_en, ref_band_override_en;
  logic [2:0]  ref_icp_override;
  logic [4:0]  ref_band_override, ref_ratio_int;
  logic [19:0] ref_ratio_frac;
  logic [23:0] ref_mon_amp;

  assign settings_pclk = {spread_en, mash_dither, icp_override_en, icp_override,
                          band_override_en, band_override, ratio_int, ratio_frac, mon_amp};

  hydex_sync_word #(.WIDTH(SETTINGS_WIDTH), .RESET(SETTINGS_RESET)) settings_crossing (
    .src_clk   (pclk),
    .src_rst_n (presetn),
    .src_data  (settings_pclk),
    .src_done  (settings_sent),
    .dst_clk   (ref_d),
    .dst_rst_n (rst_ref_n),
    .dst_data  (settings),
    .dst_load  (settings_load)
  );

  assign {ref_spread_en, ref_mash_dither, ref_icp_override_en, ref_icp_override,
          ref_band_override_en, ref_band_override, ref_ratio_int, ref_ratio_frac,
          ref_mon_amp} = settings;

  // Monitor start, a toggle that rests at 0 while disabled
  logic monitor_sync, monitor_seen, monitor_start;

  hydex_sync monitor_start_sync (
    .clk   (ref_d),
    .rst_n (rst_ref_n),
    .d     (monitor_toggle),
    .q     (monitor_sync)
  );

  always_ff @(posedge ref_d or negedge rst_ref_n) begin
    if (!rst_ref_n)
      monitor_seen <= 1'b0;
    else
      monitor_seen <= monitor_sync;
  end

  assign monitor_start = monitor_sync != monitor_seen;

  // REFERENCE WATCHDOG AND DIVIDER RESTART
  logic [1:0] ref_step;
  logic       lost, restart;

  hydex_refwatch refwatch (
    .ref_d     (ref_d),
    .rst_ref_n (rst_ref_n),
    .fb        (fb),
    .rst_fb_n  (rst_fb_n),
    .restart   (restart),
    .starting  (!fb_run),
    .ref_step  (ref_step),
    .ref_lost  (ref_lost),
    .lost      (lost),
    .div_rst   (div_rst)
  );

  // SEQUENCER
  logic        search_start, search_busy, search_done, search_fail;
  logic        locked, lock_loss, lock_active;
  logic        monitor_go, monitor_abort, monitor_busy, monitor_mode;
  logic        seq_hold, fb_settled;
  logic [27:0] fb_config;

  hydex_seq seq (
    .ref_d         (ref_d),
    .rst_ref_n     (rst_ref_n),
    .spread_en     (ref_spread_en),
    .mash_dither   (ref_mash_dither),
    .ratio_int     (ref_ratio_int),
    .ratio_frac    (ref_ratio_frac),
    .monitor_start (monitor_start),
    .lost          (lost),
    .search_busy   (search_busy),
    .search_done   (search_done),
    .search_fail   (search_fail),
    .locked        (locked),
    .lock_loss     (lock_loss),
    .monitor_busy  (monitor_busy),
    .monitor_mode  (monitor_mode),
    .fb_settled    (fb_settled),
    .en            (seq_en),
    .fb_run        (fb_run),
    .preset        (preset),
    .hold          (seq_hold),
    .search_start  (search_start),
    .restart       (restart),
    .lock_active   (lock_active),
    .monitor_go    (monitor_go),
    .monitor_abort (monitor_abort),
    .cal_fail      (cal_fail),
    .fb_config     (fb_config)
  );

  assign hold = seq_hold | ref_lost;

  // BAND SEARCH AND GAIN STEP
  hydex_search search (
    .ref_d            (ref_d),
    .rst_ref_n        (rst_ref_n),
    .fb               (fb),
    .rst_fb_n         (rst_fb_n),
    .start            (search_start),
    .abort            (lost),
    .band_override_en (ref_band_override_en),
    .band_override    (ref_band_override),
    .icp_override_en  (ref_icp_override_en),
    .icp_override     (ref_icp_override),
    .ref_step         (ref_step),
    .ref_lost         (ref_lost),
    .busy             (search_busy),
    .done             (search_done),
    .fail             (search_fail),
    .band             (band),
    .icp              (icp),
    .tap              (tap)
  );

  // LOCK DETECTOR
  hydex_lock lock_detector (
    .ref_d     (ref_d),
    .rst_ref_n (rst_ref_n),
    .fb        (fb),
    .rst_fb_n  (rst_fb_n),
    .active    (lock_active),
    .frozen    (lost),
    .rebase    (div_rst),
    .wide      (wide),
    .locked    (locked),
    .loss      (lock_loss),
    .lock_lost (lock_lost)
  );

  assign lock = locked & ~ref_lost;

  // FB DOMAIN SETTINGS AND SPREAD
  localparam logic [27:0] FB_CONFIG_RESET = {1'b1, 1'b0, 1'b0, 5'd16, 20'd0};

  logic [27:0] fb_settings;
  logic        fb_load;
  logic        fb_search, fb_spread_on, fb_dither;
  logic [4:0]  fb_ratio_int, mash_int;
  logic [19:0] fb_ratio_frac, mash_frac;
  logic        mash_bypass, mash_clear, mash_dither_en;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [4:0]  mash_p;    // bit 4 stays 0 for ratios 16 to 31
  /* verilator lint_on UNUSEDSIGNAL */

  hydex_sync_word #(.WIDTH(28), .RESET(FB_CONFIG_RESET)) fb_crossing (
    .src_clk   (ref_d),
    .src_rst_n (rst_ref_n),
    .src_data  (fb_config),
    .src_done  (fb_settled),
    .dst_clk   (fb),
    .dst_rst_n (rst_fb_n),
    .dst_data  (fb_settings),
    .dst_load  (fb_load)
  );

  assign {fb_search, fb_spread_on, fb_dither, fb_ratio_int, fb_ratio_frac} = fb_settings;

  hydex_spread spread (
    .fb          (fb),
    .rst_fb_n    (rst_fb_n),
    .search      (fb_search),
    .spread_on   (fb_spread_on),
    .dither      (fb_dither),
    .ratio_int   (fb_ratio_int),
    .ratio_frac  (fb_ratio_frac),
    .load        (fb_load),
    .ref_lost    (ref_lost),
    .mash_int    (mash_int),
    .mash_frac   (mash_frac),
    .mash_bypass (mash_bypass),
    .mash_clear  (mash_clear),
    .mash_dither (mash_dither_en)
  );

  hydex_mash mash (
    .fb         (fb),
    .rst_n      (rst_fb_n),
    .clear      (mash_clear),
    .bypass     (mash_bypass),
    .dither_en  (mash_dither_en),
    .ratio_int  (mash_int),
    .ratio_frac (mash_frac),
    .p          (mash_p)
  );

  assign p = mash_p[3:0];

  // MONITOR
  hydex_monitor monitor (
    .ref_d      (ref_d),
    .rst_ref_n  (rst_ref_n),
    .start      (monitor_go),
    .abort      (monitor_abort),
    .fb_settled (fb_settled),
    .sample     (sample),
    .amplitude  (ref_mon_amp),
    .mode       (monitor_mode),
    .busy       (monitor_busy),
    .done       (monitor_done),
    .rail       (monitor_rail),
    .code       (code),
    .trim       (trim),
    .i0         (mon_i0),
    .q0         (mon_q0),
    .i1         (mon_i1),
    .q1         (mon_q1),
    .i2         (mon_i2),
    .q2         (mon_q2)
  );

endmodule
