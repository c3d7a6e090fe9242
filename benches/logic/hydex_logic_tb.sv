// Self-checking testbench of hydex_ctrl closed around the real-number model.
`timescale 1ns/1fs
module hydex_logic_tb;

  // REGISTER MAP
  localparam logic [7:0] CTRL = 8'h00, RATIO = 8'h04, MON_AMP = 8'h08, STATUS = 8'h0C;
  localparam logic [7:0] MON_I0 = 8'h10, MON_Q0 = 8'h14;
  localparam int ENABLE = 0, SPREAD_EN = 1, MASH_DITHER = 2, MONITOR_START = 3;
  localparam int BAND_OVERRIDE_EN = 8, BAND_FIELD = 9;
  localparam int ST_LOCK = 0, ST_LOCK_LOST = 1, ST_REF_LOST = 2, ST_CAL_FAIL = 3;
  localparam int ST_MONITOR_DONE = 4, ST_MONITOR_RAIL = 5, ST_REFUSED = 19;

  // LIMITS
  localparam real REF_NS = 8.0;
  localparam real PCLK_NS = 20.0;
  localparam real LOCK_LIMIT_US = 40.0;
  localparam real RELOCK_LIMIT_US = 5.0;
  localparam real PHASE_PS = 100.0;          // mean PFD phase of each of the last two 32-cycle windows
  localparam real DRIFT_PS = 10.0;           // change of that mean between the two windows
  localparam int  HOLD_FB_CYCLES = 6;        // 4 fb cycles of the watchdog and 2 of synchronisation
  localparam int  SEARCH_CYCLES = 5 * 128;
  localparam real TRIANGLE_US = 32.0;
  localparam int  CAPTURE_CYCLES = 128000;
  localparam real STATUS_WAIT_NS = 500.0;    // STATUS crosses to pclk through synchronisers
  localparam real START_US = 2.0;            // bias and VCO start, div_rst held
  localparam real SETTLE_US = 0.45;          // divider running before the first count
  localparam real FIRST_FB_NS = 16.0;        // first fb edge after the release, two reference periods

  // CLOSED LOOP
  // The logic's ref_d arrives through a clock tree later than the sampler's strobe. The
  // insertion is longer than the sampler's clock-to-q, so a decision register on the rising
  // edge would take the new decision.
  localparam real CLOCK_INSERTION_NS = 0.4;

  logic        refin = 0, pclk = 0, presetn = 0;
  logic        psel = 0, penable = 0, pwrite = 0;
  logic [7:0]  paddr = 0;
  logic [31:0] pwdata = 0, prdata;
  logic        pready;
  logic        ref_d, ref_logic = 0, fb, wide, sample;
  logic        en, hold, preset, div_rst, lock;
  logic [4:0]  band, trim;
  logic [2:0]  icp;
  logic [1:0]  tap;
  logic [5:0]  code;
  logic [3:0]  p;
  real         vctrl;

  always @(ref_d) ref_logic <= #(CLOCK_INSERTION_NS) ref_d;

  hydex_ctrl ctrl (
    .ref_d(ref_logic), .fb(fb), .pclk(pclk), .presetn(presetn),
    .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
    .prdata(prdata), .pready(pready),
    .wide(wide), .sample(sample),
    .en(en), .band(band), .icp(icp), .hold(hold), .preset(preset), .tap(tap),
    .code(code), .trim(trim), .p(p), .div_rst(div_rst), .lock(lock)
  );

  hydex_pll_model pll (
    .refin(refin), .en(en), .band(band), .icp(icp), .hold(hold), .preset(preset), .tap(tap),
    .code(code), .trim(trim), .p(p), .div_rst(div_rst),
    .ref_d(ref_d), .fb(fb), .wide(wide), .sample(sample), .vctrl(vctrl)
  );

  // APB
  initial begin
    #3.3;
    forever #(PCLK_NS / 2.0) pclk = ~pclk;
  end

  task automatic apb_write(logic [7:0] address, logic [31:0] data);
    @(posedge pclk);
    psel <= 1; pwrite <= 1; paddr <= address; pwdata <= data; penable <= 0;
    @(posedge pclk);
    penable <= 1;
    do @(posedge pclk); while (!pready);
    psel <= 0; penable <= 0; pwrite <= 0;
  endtask

  task automatic apb_read(logic [7:0] address, output logic [31:0] data);
    @(posedge pclk);
    psel <= 1; pwrite <= 0; paddr <= address; penable <= 0;
    @(posedge pclk);
    penable <= 1;
    do @(posedge pclk); while (!pready);
    data = prdata;
    psel <= 0; penable <= 0;
  endtask

  // REFERENCE
  // ref_running low stops refin low, skip drops that many rising edges.
  bit  ref_running = 1;
  int  skip = 0;
  real ref_first_return = -1.0, ref_d_last_rise = 0.0;
  bit  waiting_return = 0;

  initial forever begin
    #(REF_NS / 2.0);
    if (refin) refin = 0;
    else if (ref_running) begin
      if (skip > 0) skip--;
      else begin
        refin = 1;
        if (waiting_return) begin
          ref_first_return = $realtime;
          waiting_return = 0;
        end
      end
    end
  end

  always @(posedge ref_d) ref_d_last_rise = $realtime;

  // CHECKS
  int    checks = 0, failures = 0;
  string case_name;

  task automatic check(bit pass, string what);
    checks++;
    if (pass) $display("PASS %0.3f us: %s", $realtime * 1.0e-3, what);
    else begin
      failures++;
      $display("FAIL %0.3f us: %s", $realtime * 1.0e-3, what);
    end
  endtask

  // PHASE AT THE PFD
  // Each PFD reset gives the cycle's phase, positive when ref_d leads fb.
  real phases[64];
  int  phase_count = 0;

  always @(negedge (pll.up | pll.dn)) begin
    phases[phase_count % 64] = pll.cp.dn_rise - pll.cp.up_rise;
    phase_count++;
  end

  // Mean phase in ps of the older (0) or newer (1) of the last two 32-cycle windows
  function automatic real window_ps(int newer);
    real sum;
    sum = 0.0;
    for (int k = 0; k < 32; k++) sum += phases[(phase_count - 64 + 32 * newer + k) % 64];
    return sum * 1.0e3 / 32.0;
  endfunction

  task automatic settled(output bit ok, output string what);
    real older, newer, worst;
    older = window_ps(0);
    newer = window_ps(1);
    worst = (older * older > newer * newer) ? older : newer;
    what = $sformatf("phase settled when lock rose: window means %0.1f and %0.1f ps (limit %0.0f), drift %0.1f ps (limit %0.0f)",
                     older, newer, PHASE_PS, newer - older, DRIFT_PS);
    ok = phase_count >= 64 && worst * worst <= PHASE_PS * PHASE_PS &&
         (newer - older) * (newer - older) <= DRIFT_PS * DRIFT_PS;
  endtask

  // REFERENCE CYCLES
  // Cycles since the last wide flag, wide cycles and reference edges, and the monitor's decision
  // register. At each strobe sample still holds the answer to the one before, because q moves
  // clk_q later, and the logic's edge after that strobe must have taken exactly that answer.
  // Its next edge comes a clock insertion after this one, so it is checked here.
  int     clean_cycles = 0, wide_count = 0, ref_edges = 0;
  bit     q_last = 0;
  longint decisions_seen = 0, decisions_wrong = 0;

  always @(posedge ref_d) begin
    clean_cycles = wide ? 0 : clean_cycles + 1;
    if (wide) wide_count++;
    ref_edges++;
    if (ctrl.monitor.busy) begin
      decisions_seen++;
      if (ctrl.monitor.decision !== q_last) decisions_wrong++;
    end
    q_last = sample;
  end

  // DIVIDER RESTART AT START-UP
  // First en rise, first div_rst release and first fb edge after it, and the opening of the
  // first search count, each after start_up clears them.
  real t_en_rise = -1.0, t_div_release = -1.0, t_first_fb = -1.0, t_first_count = -1.0;
  int  fb_held = 0, edge_en_rise = 0, edge_div_release = 0;

  always @(posedge en) if (t_en_rise < 0.0) begin
    t_en_rise = $realtime;
    edge_en_rise = ref_edges;
  end

  always @(negedge div_rst) if (t_div_release < 0.0) begin
    t_div_release = $realtime;
    edge_div_release = ref_edges;
  end

  always @(posedge ctrl.search.counting) if (t_first_count < 0.0) t_first_count = $realtime;

  // FB COUNT AND RATIO HISTORY
  longint fb_count = 0, mark_at = -1;
  real    ratio_sum = 0.0, mark_sum = 0.0;
  always @(posedge fb) begin
    fb_count++;
    ratio_sum += 16 + p;
    if (fb_count == mark_at) mark_sum = ratio_sum;
    if (t_div_release < 0.0) fb_held++;
    else if (t_first_fb < 0.0) t_first_fb = $realtime;
  end

  // CYCLE SLIPS
  // fb edges are counted at each falling edge of ref_d, and every new largest shortfall of fb
  // edges against reference cycles since the loop last closed is a slip of fb.
  longint ref_falls = 0, fb_base = 0, shortfall_most = 0;
  int     slips = 0;

  always @(negedge preset) begin
    ref_falls = 0;
    fb_base = fb_count;
    shortfall_most = 0;
  end

  always @(negedge ref_d) if (!preset && en) begin
    ref_falls++;
    if (ref_falls - (fb_count - fb_base) > shortfall_most + 1) begin
      shortfall_most = ref_falls - (fb_count - fb_base) - 1;
      slips++;
    end
  end

  // EVENT TRACE
  always @(en or preset or hold or tap or band or icp or div_rst or lock or trim)
    $display("EVENT %0.3f us: en %0b preset %0b hold %0b tap %0d band %0d icp %0d div_rst %0b lock %0b trim %0d p %0d vctrl %0.3f phase %0.1f ps",
             $realtime * 1.0e-3, en, preset, hold, tap, band, icp, div_rst, lock, trim, p, vctrl,
             phases[(phase_count + 63) % 64] * 1.0e3);

  // SEQUENCE ASSERTIONS
  // Each rule counts once a case, at its first violation, checked on pclk.
  bit  monitor_allowed = 0;
  bit  assertions_on = 0;
  bit  seen_lock_hold = 0, seen_lock_off = 0, seen_lock_ratio = 0, seen_code = 0;
  bit  seen_lock_wide = 0;

  always @(posedge pclk) if (assertions_on) begin
    if (lock && (hold || preset) && !seen_lock_hold) begin
      seen_lock_hold = 1;
      check(0, $sformatf("lock high with hold %0b or preset %0b", hold, preset));
    end
    if (lock && !en && !seen_lock_off) begin
      seen_lock_off = 1;
      check(0, "lock high with en low");
    end
    if (lock && (p < 5 || p > 13) && !seen_lock_ratio) begin
      seen_lock_ratio = 1;
      check(0, $sformatf("lock high with divider ratio %0d outside 21 to 29", 16 + p));
    end
    if (code !== 6'd32 && !monitor_allowed && !seen_code) begin
      seen_code = 1;
      check(0, $sformatf("delay-line code %0d away from 32 outside the monitor", code));
    end
  end

  // Lock may rise only after 256 reference cycles free of the wide flag
  bit    settled_at_lock = 0;
  string settled_what = "";

  always @(posedge lock) settled(settled_at_lock, settled_what);

  always @(posedge lock) if (assertions_on) begin
    if (clean_cycles < 256 && !seen_lock_wide) begin
      seen_lock_wide = 1;
      check(0, $sformatf("lock rose %0d cycles after a wide flag", clean_cycles));
    end
  end

  // CASE SETTINGS
  int  band_low, band_high, expect_icp, forced_band;
  real lock_us, relock_us;

  // START-UP TO LOCK
  // Most cases start this way, so lock time and settling are checked in each of them.
  task automatic start_up(output bit locked, input logic [31:0] control = (1 << ENABLE) | (1 << MASH_DITHER));
    real t_enable, t_end;
    logic [31:0] status;
    logic reset_at_enable;

    presetn = 0;
    #100;
    presetn = 1;
    assertions_on = 1;
    #200;
    t_en_rise = -1.0;
    t_div_release = -1.0;
    t_first_fb = -1.0;
    t_first_count = -1.0;
    fb_held = 0;
    apb_write(CTRL, control);
    t_enable = $realtime;
    ref_edges = 0;
    reset_at_enable = div_rst;
    t_end = t_enable + 1.5e3 * LOCK_LIMIT_US;
    while (!lock && $realtime < t_end) #10;
    locked = lock;
    startup_restart(reset_at_enable);
    lock_us = ($realtime - t_enable) * 1.0e-3;
    check(lock && lock_us <= LOCK_LIMIT_US, $sformatf("lock %0.2f us after enable (limit %0.0f)", lock_us, LOCK_LIMIT_US));
    if (!lock) begin
      apb_read(STATUS, status);
      $display("INFO no lock: STATUS 0x%08h, cal_fail %0b, band %0d, icp %0d", status, status[ST_CAL_FAIL], band, icp);
      return;
    end
    check(settled_at_lock, settled_what);
    check(int'(band) >= band_low && int'(band) <= band_high,
          $sformatf("band %0d chosen, right bands %0d to %0d", band, band_low, band_high));
    #(STATUS_WAIT_NS);
    apb_read(STATUS, status);
    check(status[ST_LOCK] && !status[ST_CAL_FAIL] && !status[ST_LOCK_LOST] && !status[ST_REF_LOST],
          $sformatf("STATUS after lock 0x%08h: lock 1, cal_fail, lock_lost and ref_lost 0", status));
    check(status[10:6] == band && status[13:11] == icp,
          $sformatf("STATUS band %0d and icp %0d match the outputs %0d and %0d", status[10:6], status[13:11], band, icp));
    $display("INFO lock_us %0.3f band %0d icp %0d vctrl %0.4f", lock_us, band, icp, vctrl);
  endtask

  // div_rst from enable through the start, released on a running tank before the first count
  task automatic startup_restart(logic reset_at_enable);
    real held_us, lead_us;
    held_us = (t_div_release - t_en_rise) * 1.0e-3;
    lead_us = (t_first_count - t_div_release) * 1.0e-3;
    check(reset_at_enable === 1'b1 && t_en_rise > 0.0 && t_div_release > t_en_rise && held_us > START_US - 0.5e-3 * REF_NS,
          $sformatf("div_rst %b at enable and held %0.3f us after en rose (at least %0.1f)", reset_at_enable, held_us, START_US));
    check(t_first_count > 0.0 && lead_us >= SETTLE_US,
          $sformatf("div_rst released %0.3f us before the first search count (at least %0.2f)", lead_us, SETTLE_US));
    check(fb_held == 0 && t_first_fb > 0.0 && t_first_fb - t_div_release <= FIRST_FB_NS,
          $sformatf("fb still while held (%0d edges), first edge %0.2f ns after the release (limit %0.0f)",
                    fb_held, t_first_fb - t_div_release, FIRST_FB_NS));
    $display("INFO en rose after ref_d edge %0d from enable, div_rst fell after edge %0d, %0.1f ns later; first fb %0.2f ns after, first count %0.1f cycles after",
             edge_en_rise, edge_div_release, t_div_release - t_en_rise, t_first_fb - t_div_release, (t_first_count - t_div_release) / REF_NS);
  endtask

  // Lock must then stay up with the codes still
  task automatic hold_lock(real us, string what);
    real t_end;
    logic [4:0] band_then;
    logic [2:0] icp_then;
    bit dropped;
    band_then = band;
    icp_then = icp;
    dropped = 0;
    t_end = $realtime + us * 1.0e3;
    while ($realtime < t_end) begin
      #10;
      if (!lock || band != band_then || icp != icp_then) dropped = 1;
    end
    check(!dropped, $sformatf("lock, band and icp held for %0.1f us %s", us, what));
  endtask

  // CASES
  task automatic case_startup();
    bit locked;
    start_up(locked);
    if (!locked) return;
    if (expect_icp >= 0)
      check(icp == expect_icp, $sformatf("gain step chose icp %0d, expected the end code %0d", icp, expect_icp));
    hold_lock(5.0, "after lock");
  endtask

  task automatic case_cal_fail();
    real t_end;
    bit ever_locked;
    logic [31:0] status;
    presetn = 0;
    #100;
    presetn = 1;
    assertions_on = 1;
    #200;
    apb_write(CTRL, (1 << ENABLE) | (1 << MASH_DITHER));
    ever_locked = 0;
    t_end = $realtime + 2.0e3 * LOCK_LIMIT_US;
    while ($realtime < t_end) begin
      #10;
      if (lock) ever_locked = 1;
    end
    apb_read(STATUS, status);
    check(status[ST_CAL_FAIL], $sformatf("cal_fail set after %0.0f us with the target out of range", 2.0 * LOCK_LIMIT_US));
    check(!ever_locked && !status[ST_LOCK], "lock never set");
  endtask

  // Reference stopped for 1 us during the third search bit
  task automatic case_ref_loss_search();
    real t_enable, t_return, t_end;
    int changes;
    logic [4:0] last_band, first_band;
    logic [31:0] status;
    bit locked;

    presetn = 0;
    #100;
    presetn = 1;
    assertions_on = 1;
    #200;
    apb_write(CTRL, (1 << ENABLE) | (1 << MASH_DITHER));
    t_enable = $realtime;

    changes = 0;
    t_end = t_enable + 30.0e3;
    while (!preset && $realtime < t_end) #10;
    last_band = band;
    while (changes < 2 && $realtime < t_end) begin
      #10;
      if (band != last_band) begin
        changes++;
        last_band = band;
      end
    end
    check(changes == 2, $sformatf("search reached its third bit (%0d band changes)", changes));
    if (changes < 2) return;
    #500;
    $display("INFO reference stopped at band %0d", band);
    ref_running = 0;
    #1000;
    waiting_return = 1;
    ref_running = 1;
    while (ref_first_return < 0.0) #1;
    t_return = ref_first_return;

    // The first search value after the return must be the first bit's
    first_band = band;
    if (first_band != 5'd16) begin
      t_end = t_return + 20.0e3;
      while (band == first_band && $realtime < t_end) #1;
      first_band = band;
    end
    check(first_band == 5'd16, $sformatf("search restarted from the first bit (first band %0d after the return)", first_band));

    t_end = t_return + 1.0e3 * LOCK_LIMIT_US;
    while (!lock && $realtime < t_end) #10;
    locked = lock;
    check(locked, $sformatf("lock %0.2f us after the reference returned (limit %0.0f)", ($realtime - t_return) * 1.0e-3, LOCK_LIMIT_US));
    if (!locked) return;
    check(($realtime - t_return) >= SEARCH_CYCLES * REF_NS,
          $sformatf("a whole search ran after the return (%0.2f us, at least %0.2f)", ($realtime - t_return) * 1.0e-3, SEARCH_CYCLES * REF_NS * 1.0e-3));
    check(int'(band) >= band_low && int'(band) <= band_high, $sformatf("band %0d chosen, right bands %0d to %0d", band, band_low, band_high));
    #(STATUS_WAIT_NS);
    apb_read(STATUS, status);
    check(!status[ST_CAL_FAIL] && status[ST_LOCK], $sformatf("STATUS after the restarted calibration 0x%08h: lock 1, cal_fail 0", status));
  endtask

  // Reference stopped while locked, for a while or for good. The first missing edge is timed at
  // ref_d, which the watchdog sees, once the last one has passed the delay line.
  task automatic stop_reference(output real t_missing);
    ref_running = 0;
    #1;
    t_missing = ref_d_last_rise + REF_NS;
  endtask

  task automatic case_ref_loss_locked();
    real t_missing, t_return, t_end, t_hold;
    logic [4:0] band_then;
    logic [2:0] icp_then;
    bit locked, codes_moved, preset_seen, lock_seen;

    start_up(locked);
    if (!locked) return;
    hold_lock(2.0, "before the loss");
    band_then = band;
    icp_then = icp;
    codes_moved = 0;
    preset_seen = 0;
    lock_seen = 0;

    stop_reference(t_missing);
    t_hold = -1.0;
    t_end = t_missing + 2000.0;
    while ($realtime < t_end) begin
      #1;
      if (hold && t_hold < 0.0) t_hold = $realtime;
      if (lock && $realtime > t_missing + HOLD_FB_CYCLES * REF_NS) lock_seen = 1;
      if (band != band_then || icp != icp_then) codes_moved = 1;
      if (preset) preset_seen = 1;
    end
    check(t_hold >= 0.0 && t_hold - t_missing <= HOLD_FB_CYCLES * REF_NS,
          $sformatf("hold %0.1f ns after the first missing edge (limit %0.0f)", t_hold - t_missing, HOLD_FB_CYCLES * REF_NS));
    check(!lock_seen, $sformatf("lock low through the outage from %0d cycles after the first missing edge", HOLD_FB_CYCLES));

    waiting_return = 1;
    ref_running = 1;
    while (ref_first_return < 0.0) #1;
    t_return = ref_first_return;
    t_end = t_return + 2.0e3 * RELOCK_LIMIT_US;
    while (!lock && $realtime < t_end) begin
      #1;
      if (band != band_then || icp != icp_then) codes_moved = 1;
      if (preset) preset_seen = 1;
    end
    relock_us = ($realtime - t_return) * 1.0e-3;
    check(lock && relock_us <= RELOCK_LIMIT_US, $sformatf("relock %0.3f us after the reference returned (limit %0.0f)", relock_us, RELOCK_LIMIT_US));
    check(!codes_moved, "band and icp held through the outage and the relock");
    check(!preset_seen, "no band search after the outage");
    $display("INFO relock_us %0.3f", relock_us);
    if (lock) hold_lock(3.0, "after the relock");
  endtask

  task automatic case_ref_never();
    real t_missing, t_write;
    logic [31:0] status;
    bit locked;

    start_up(locked);
    if (!locked) return;
    hold_lock(1.0, "before the loss");
    stop_reference(t_missing);
    #2000;
    check(!lock, "lock output low 2 us into the outage");
    apb_read(STATUS, status);
    check(status[ST_REF_LOST] && !status[ST_LOCK],
          $sformatf("STATUS read over APB during the outage 0x%08h: ref_lost 1, lock 0", status));
    apb_write(CTRL, 32'd0);
    t_write = $realtime;
    #(3 * PCLK_NS);
    check(!en, $sformatf("en low within 3 pclk cycles of writing enable 0 (en %0b)", en));
    status = 'x;
    apb_read(STATUS, status);
    check(!$isunknown(status) && !status[ST_LOCK], $sformatf("STATUS readable after the write, lock 0 (0x%08h)", status));
  endtask

  // One dropped reference edge while locked is a cycle slip with the reference present
  task automatic case_slip();
    real t_slip, t_end, t_drop, t_preset;
    logic [31:0] status;
    bit locked;

    start_up(locked);
    if (!locked) return;
    hold_lock(2.0, "before the slip");
    skip = 1;
    t_slip = $realtime;
    t_drop = -1.0;
    t_preset = -1.0;
    t_end = t_slip + 10.0e3;
    while ($realtime < t_end && t_preset < 0.0) begin
      #1;
      if (!lock && t_drop < 0.0) t_drop = $realtime;
      if (preset && t_preset < 0.0) t_preset = $realtime;
    end
    check(t_drop >= 0.0 && t_drop - t_slip <= 1.0e3, $sformatf("lock dropped %0.3f us after the slip", (t_drop - t_slip) * 1.0e-3));
    check(t_preset >= 0.0, $sformatf("new band search started %0.3f us after the slip", (t_preset - t_slip) * 1.0e-3));
    #(STATUS_WAIT_NS);
    apb_read(STATUS, status);
    check(status[ST_LOCK_LOST], $sformatf("lock_lost set after the slip (STATUS 0x%08h)", status));
    t_end = $realtime + 1.0e3 * LOCK_LIMIT_US;
    while (!lock && $realtime < t_end) #10;
    check(lock, "lock again after the new search");
  endtask

  // Spread on for a whole triangle
  task automatic spread_on(output longint fb_start);
    apb_write(CTRL, (1 << ENABLE) | (1 << SPREAD_EN) | (1 << MASH_DITHER));
    fb_start = fb_count;
  endtask

  task automatic case_spread();
    real t_end, t_poll, mean_ratio, sum_start;
    longint fb_start;
    logic [31:0] status;
    bit locked, ref_lost_seen, dropped, hold_seen;
    int ratios_seen[32];

    start_up(locked);
    if (!locked) return;
    spread_on(fb_start);
    #2000;
    fb_start = fb_count;
    sum_start = ratio_sum;
    ref_lost_seen = 0;
    dropped = 0;
    hold_seen = 0;
    for (int k = 0; k < 32; k++) ratios_seen[k] = 0;
    mark_at = fb_start + 4000;
    t_end = $realtime + 1.0e3 * (TRIANGLE_US + 2.0);
    t_poll = $realtime;
    while ($realtime < t_end) begin
      #10;
      if (!lock) dropped = 1;
      if (hold) hold_seen = 1;
      ratios_seen[16 + p] = 1;
      if ($realtime - t_poll >= 1000.0) begin
        t_poll = $realtime;
        apb_read(STATUS, status);
        if (status[ST_REF_LOST]) ref_lost_seen = 1;
      end
    end
    mean_ratio = (fb_count >= mark_at) ? (mark_sum - sum_start) / 4000.0 : 0.0;
    apb_read(STATUS, status);
    check(!dropped && status[ST_LOCK] && !status[ST_LOCK_LOST], "lock held through a whole triangle with spread on");
    check(!ref_lost_seen && !status[ST_REF_LOST] && !hold_seen, "ref_lost never set with spread on");
    check(ratios_seen[21] + ratios_seen[22] + ratios_seen[28] + ratios_seen[29] > 0,
          "the modulator moved the ratio with spread on");
    check(mean_ratio > 24.9375 - 0.005 && mean_ratio < 24.9375 + 0.005,
          $sformatf("mean ratio over one triangle %0.5f (24.9375 expected)", mean_ratio));
  endtask

  // Monitor entered from spread at the triangle's trough
  task automatic case_monitor();
    real t_end, t_start, t_poll, t_p_moved, block_mean, lowest, t_code_first, t_code_last, t_done;
    longint fb_start, block_start, lowest_at, trough_at;
    real block_sum;
    logic [31:0] status, mon_i, mon_q;
    logic [3:0] p_held;
    bit locked, p_moved, dropped;

    start_up(locked);
    if (!locked) return;
    spread_on(fb_start);

    // Trough of the first whole triangle, from 250-cycle block means of the ratio
    #2000;
    lowest = 99.0;
    lowest_at = 0;
    block_start = fb_count;
    block_sum = ratio_sum;
    while (fb_count < block_start + 4000) begin
      @(posedge fb);
      #0.1;  // after the edge's own bookkeeping
      if ((fb_count - block_start) % 250 == 0 && fb_count != block_start) begin
        block_mean = (ratio_sum - block_sum) / 250.0;
        block_sum = ratio_sum;
        if (block_mean < lowest) begin
          lowest = block_mean;
          lowest_at = fb_count - 125;
        end
      end
    end
    check(lowest < 24.9, $sformatf("triangle trough found, block mean %0.4f", lowest));
    trough_at = lowest_at + 4000;
    while (fb_count < trough_at) @(posedge fb);

    monitor_allowed = 1;
    apb_write(CTRL, (1 << ENABLE) | (1 << SPREAD_EN) | (1 << MASH_DITHER) | (1 << MONITOR_START));
    t_start = $realtime;

    // p is watched from 1 us after the start up to the last STATUS poll that still read busy
    #1000;
    p_held = p;
    p_moved = 0;
    t_p_moved = -1.0;
    dropped = 0;
    t_code_first = -1.0;
    t_code_last = -1.0;
    t_done = -1.0;
    t_poll = $realtime;
    t_end = t_start + (CAPTURE_CYCLES + 750 + 2000) * REF_NS;
    while ($realtime < t_end && t_done < 0.0) begin
      @(posedge ref_d);
      if (code != 6'd32) begin
        if (t_code_first < 0.0) t_code_first = $realtime;
        t_code_last = $realtime;
      end
      if (p != p_held) t_p_moved = $realtime;
      if (!lock) dropped = 1;
      if ($realtime - t_poll >= 2000.0) begin
        t_poll = $realtime;
        apb_read(STATUS, status);
        if (status[ST_MONITOR_DONE]) t_done = $realtime;
        else if (t_p_moved > 0.0) p_moved = 1;
      end
    end
    #500;
    apb_read(STATUS, status);
    check(status[ST_MONITOR_DONE] && t_done > 0.0,
          $sformatf("monitor_done %0.1f us after monitor_start", (t_done - t_start) * 1.0e-3));
    check(t_code_first > 0.0 && t_code_last - t_code_first >= (CAPTURE_CYCLES - 10) * REF_NS,
          $sformatf("delay line carried tones for %0.1f us", (t_code_last - t_code_first) * 1.0e-3));
    check(!p_moved, $sformatf("p constant at %0d through the capture", p_held));
    check(status[18:14] != 5'd0 && status[18:14] != 5'd31 && !status[ST_MONITOR_RAIL],
          $sformatf("sampler trim %0d off its rails, monitor_rail %0b", status[18:14], status[ST_MONITOR_RAIL]));
    check(!dropped, "lock held through the monitor");
    apb_read(MON_I0, mon_i);
    apb_read(MON_Q0, mon_q);
    check(mon_i != 0 || mon_q != 0, $sformatf("tone 0 accumulators hold a result (I %0d, Q %0d)", $signed(mon_i), $signed(mon_q)));
    check(decisions_seen > CAPTURE_CYCLES && decisions_wrong == 0,
          $sformatf("decision register held the previous strobe's answer with %0.1f ns of clock insertion (%0d wrong of %0d)",
                    CLOCK_INSERTION_NS, decisions_wrong, decisions_seen));
  endtask

  // Monitor with a sampler offset beyond the trim's reach: the capture is refused and flagged
  task automatic case_monitor_rail();
    real t_end, t_start;
    logic [31:0] status;
    bit locked, dropped;

    start_up(locked);
    if (!locked) return;
    apb_write(CTRL, (1 << ENABLE) | (1 << MASH_DITHER) | (1 << MONITOR_START));
    t_start = $realtime;
    t_end = t_start + 40.0e3;
    dropped = 0;
    status = '0;
    while ($realtime < t_end && !status[ST_MONITOR_DONE]) begin
      #1000;
      if (!lock) dropped = 1;
      apb_read(STATUS, status);
    end
    check(status[ST_MONITOR_DONE] && status[ST_MONITOR_RAIL],
          $sformatf("monitor_done and monitor_rail set %0.1f us after monitor_start (STATUS 0x%08h)", ($realtime - t_start) * 1.0e-3, status));
    check(status[18:14] == 5'd0 || status[18:14] == 5'd31, $sformatf("sampler trim %0d on a rail", status[18:14]));
    check(!dropped, "lock held through the refused capture");
  endtask

  // Band forced through CTRL to one that tops out 0.2% short of 3.125 GHz: the loop slips a
  // cycle about every 4 us and the wide-free stretches are shorter than 256 cycles
  task automatic case_railed();
    real t_end;
    bit ever_locked;
    logic [31:0] status;

    presetn = 0;
    #100;
    presetn = 1;
    assertions_on = 1;
    #200;
    apb_write(CTRL, (1 << ENABLE) | (1 << MASH_DITHER) | (1 << BAND_OVERRIDE_EN) | (forced_band << BAND_FIELD));
    ever_locked = 0;
    t_end = $realtime + 1.0e3 * 2.0 * LOCK_LIMIT_US;
    while ($realtime < t_end) begin
      #10;
      if (lock) ever_locked = 1;
    end
    check(slips >= 3, $sformatf("the railed loop slipped %0d times", slips));
    check(!ever_locked, "lock never set while the loop slips");
    apb_read(STATUS, status);
    check(!status[ST_LOCK], $sformatf("STATUS lock 0 (0x%08h)", status));
  endtask

  // Band forced through CTRL to one that bottoms out 0.2% above the spread's trough: it locks
  // at ratio 25, and with spread on the loop slips near the trough, which must drop lock
  task automatic case_railed_trough();
    logic [31:0] control, status;
    real t_end, t_check;
    int slips_before, seen;
    bit locked, held, lost_seen;

    control = (1 << ENABLE) | (1 << MASH_DITHER) | (1 << BAND_OVERRIDE_EN) | (forced_band << BAND_FIELD);
    start_up(locked, control);
    if (!locked) return;
    apb_write(CTRL, control | (1 << SPREAD_EN));
    slips_before = slips;
    seen = slips;
    held = 0;
    lost_seen = 0;
    t_check = -1.0;
    t_end = $realtime + 1.0e3 * (TRIANGLE_US + 8.0);
    while ($realtime < t_end) begin
      #10;
      if (slips > seen) begin
        seen = slips;
        t_check = $realtime + 64 * REF_NS;
      end
      if (t_check > 0.0 && $realtime >= t_check) begin
        t_check = -1.0;
        if (lock) held = 1;
        apb_read(STATUS, status);
        if (status[ST_LOCK_LOST]) lost_seen = 1;
      end
    end
    check(slips > slips_before, $sformatf("the loop slipped %0d times with spread on", slips - slips_before));
    check(!held, "lock low 64 cycles after every slip");
    check(lost_seen, "lock_lost set after a slip");
  endtask

  // REFUSED WRITES
  // A RATIO, CTRL or MON_AMP write that could wrap the divider or clip the code is refused and
  // flagged, and the loop must not see it
  int p_low = 99, p_high = -1;

  always @(p) begin
    if (int'(p) < p_low) p_low = p;
    if (int'(p) > p_high) p_high = p;
  end

  function automatic logic [31:0] ratio_word(real ratio);
    return 32'($rtoi(ratio * 1048576.0 + 0.5));
  endfunction

  task automatic write_refused(logic [7:0] address, logic [31:0] data, logic [31:0] kept, bit in_lock, string what);
    logic [31:0] status, status_again, readback;
    logic [60:0] settings_then;
    logic [4:0]  ratio_int_then;
    logic [19:0] ratio_frac_then;
    logic        spread_then;
    int          slips_then, wide_then;
    bit          dropped;
    real         t_end;

    settings_then = ctrl.settings;
    ratio_int_then = ctrl.fb_ratio_int;
    ratio_frac_then = ctrl.fb_ratio_frac;
    spread_then = ctrl.fb_spread_on;
    slips_then = slips;
    wide_then = wide_count;
    p_low = p;
    p_high = p;
    dropped = !lock;
    apb_write(address, data);
    t_end = $realtime + 1000.0;
    while ($realtime < t_end) begin
      #10;
      if (!lock) dropped = 1;
    end
    apb_read(STATUS, status);
    apb_read(STATUS, status_again);
    apb_read(address, readback);
    check(status[ST_REFUSED] && status_again[ST_REFUSED] && readback == kept && ctrl.settings == settings_then,
          $sformatf("%s refused: flag %0b after two reads, read back 0x%08h (kept 0x%08h), settings kept %0b",
                    what, status_again[ST_REFUSED], readback, kept, ctrl.settings == settings_then));
    if (in_lock) begin
      check(!dropped && slips == slips_then && wide_count == wide_then,
            $sformatf("%s: lock dropped %0b, %0d slips and %0d wide cycles", what, dropped, slips - slips_then, wide_count - wide_then));
      check(ctrl.fb_ratio_int == ratio_int_then && ctrl.fb_ratio_frac == ratio_frac_then && ctrl.fb_spread_on == spread_then &&
            (spread_then ? p_low >= 5 && p_high <= 13 : p_low == p_high),
            $sformatf("%s: modulator word %0d + %0d/2^20 kept, divider ratio %0d to %0d", what, ctrl.fb_ratio_int,
                      ctrl.fb_ratio_frac, 16 + p_low, 16 + p_high));
    end
    apb_write(STATUS, 32'(1) << ST_REFUSED);
    apb_read(STATUS, status);
    check(!status[ST_REFUSED], $sformatf("flag cleared by writing 1 to STATUS bit %0d", ST_REFUSED));
  endtask

  // A legal write is taken as written and reaches the reference domain
  task automatic write_accepted(logic [7:0] address, logic [31:0] data, string what);
    logic [31:0] status, readback;
    real t_end;
    bit arrived;

    apb_write(address, data);
    apb_read(STATUS, status);
    apb_read(address, readback);
    t_end = $realtime + 1000.0;
    arrived = 0;
    while (!arrived && $realtime < t_end) begin
      #10;
      case (address)
        RATIO:   arrived = {ctrl.ref_ratio_int, ctrl.ref_ratio_frac} == data[24:0];
        MON_AMP: arrived = ctrl.ref_mon_amp == data[23:0];
        default: arrived = ctrl.ref_spread_en == data[SPREAD_EN];
      endcase
    end
    check(!status[ST_REFUSED] && readback == data && arrived,
          $sformatf("%s taken: flag %0b, read back 0x%08h, in the reference domain %0b", what, status[ST_REFUSED], readback, arrived));
  endtask

  task automatic case_registers();
    localparam logic [31:0] SPREAD_OFF = (1 << ENABLE) | (1 << MASH_DITHER);
    localparam logic [31:0] SPREAD_ON = SPREAD_OFF | (1 << SPREAD_EN);
    real refused_off[3] = '{0.0, 15.0, 18.99};
    real refused_on[6] = '{0.0, 15.0, 18.99, 19.0, 28.0, 31.0};
    real taken_off[4] = '{19.0, 27.99, 28.0, 31.0};
    bit locked;

    start_up(locked);
    if (!locked) return;

    // Modulator bypassed at 25
    foreach (refused_off[k])
      write_refused(RATIO, ratio_word(refused_off[k]), ratio_word(25.0), 1,
                    $sformatf("RATIO %0.2f with spread off", refused_off[k]));

    // Spread on at 25
    write_accepted(CTRL, SPREAD_ON, "CTRL spread on at ratio 25");
    #2000;
    foreach (refused_on[k])
      write_refused(RATIO, ratio_word(refused_on[k]), ratio_word(25.0), 1,
                    $sformatf("RATIO %0.2f with spread on", refused_on[k]));
    write_accepted(MON_AMP, {8'd0, 8'd2, 8'd3, 8'd13}, "MON_AMP 13, 3, 2 (sum 18)");
    write_refused(MON_AMP, {8'd0, 8'd2, 8'd3, 8'd14}, {8'd0, 8'd2, 8'd3, 8'd13}, 1, "MON_AMP 14, 3, 2 (sum 19)");

    // Legal words away from 25, which the locked band can't follow
    write_accepted(RATIO, ratio_word(27.99), "RATIO 27.99 with spread on");
    write_accepted(CTRL, SPREAD_OFF, "CTRL spread off at ratio 27.99");
    foreach (taken_off[k])
      write_accepted(RATIO, ratio_word(taken_off[k]), $sformatf("RATIO %0.2f with spread off", taken_off[k]));
    write_refused(CTRL, SPREAD_ON, SPREAD_OFF, 0, "CTRL spread on at ratio 31");
  endtask

  // RUN
  initial begin
    if (!$value$plusargs("case=%s", case_name)) begin
      $display("TB ERROR: no +case=NAME");
      $finish;
    end
    if (!$value$plusargs("band_low=%d", band_low)) band_low = -1;
    if (!$value$plusargs("band_high=%d", band_high)) band_high = -1;
    if (!$value$plusargs("expect_icp=%d", expect_icp)) expect_icp = -1;
    if (!$value$plusargs("forced_band=%d", forced_band)) forced_band = 0;
    #1;
    if (hydex_param_pkg::errors > 0) begin
      $display("TB ERROR: %0d parameter errors", hydex_param_pkg::errors);
      $finish;
    end

    if (case_name == "startup") case_startup();
    else if (case_name == "cal_fail") case_cal_fail();
    else if (case_name == "ref_loss_search") case_ref_loss_search();
    else if (case_name == "ref_loss_locked") case_ref_loss_locked();
    else if (case_name == "ref_never") case_ref_never();
    else if (case_name == "slip") case_slip();
    else if (case_name == "spread") case_spread();
    else if (case_name == "monitor") case_monitor();
    else if (case_name == "monitor_rail") case_monitor_rail();
    else if (case_name == "railed") case_railed();
    else if (case_name == "railed_trough") case_railed_trough();
    else if (case_name == "registers") case_registers();
    else begin
      $display("TB ERROR: unknown case %s", case_name);
      $finish;
    end

    if (checks == 0) $display("TB ERROR: no check ran");
    else $display("RESULT case %s checks %0d failed %0d", case_name, checks, failures);
    $finish;
  end

  // A run that ends in no case at all must not read as passed
  initial begin
    #(3.0e6);
    $display("TB ERROR: simulation ran past 3 ms");
    $finish;
  end
endmodule
