`timescale 1ns/1ps

module tavlok_ctrl_tb;

  localparam real RefNs        = 4.0;
  localparam real RefGhz       = 0.25;
  localparam int  Preset       = 16;
  localparam int  Gate         = 2;
  localparam int  Reload       = 2;
  localparam real PeakLimit    = 1.01;
  localparam int  StartWait    = 64;
  localparam int  Window       = 64;
  localparam real LockLimitNs  = 1000.0;
  localparam int  CalCycles    = 9000;
  localparam int  LockCycles   = 400;
  localparam int  SettleCycles = 100;
  localparam int  TrackCycles  = 512;
  localparam int  CalLimit     = 7000;
  localparam real RunLimitNs   = 1.5e6;
  localparam int  CappedCycles = 1000;
  localparam real JumpPct      = 5.0;
  localparam real LowVolts     = 0.272;
  localparam real HighVolts    = 0.428;
  localparam int  SleepCycles  = 40;
  localparam int  SyncCycles   = 3;
  localparam real WakeLimitNs  = 1500.0;

  // the 20 ordered changes of N, as p codes, starting from the code loaded after calibration
  localparam int Steps = 20;
  int step_code [Steps+1] = '{0, 1, 0, 2, 0, 3, 0, 4, 1, 2, 1, 3, 1, 4, 2, 3, 2, 4, 3, 4, 0};

  logic       ref_clk = 1'b0;
  logic       rst_n = 1'b1;
  logic [2:0] n_sel = 3'd0;
  logic       n_req = 1'b0;
  logic [2:0] code_addr = 3'd0;
  logic       step_mode = 1'b0;
  logic       sleep = 1'b0;
  logic       fb, up, dn, up_wide, dn_wide, comp_out;
  logic [3:0] band;
  logic [2:0] p;
  logic       hold, park, div_rst_n, bias_en;
  logic [4:0] vsel;
  logic       lock, lock_lost, cal_busy, cal_fail, bad_request;
  logic [9:0] code_rdata;
  logic       comp_clk, clk_en, asleep, code_edge;

  always #(RefNs / 2) ref_clk = ~ref_clk;

  tavlok_ctrl u_dut (
    .ref_clk     (ref_clk),
    .rst_n       (rst_n),
    .fb          (fb),
    .up_wide     (up_wide),
    .dn_wide     (dn_wide),
    .n_sel       (n_sel),
    .n_req       (n_req),
    .code_addr   (code_addr),
    .band        (band),
    .p           (p),
    .hold        (hold),
    .park        (park),
    .div_rst_n   (div_rst_n),
    .vsel        (vsel),
    .bias_en     (bias_en),
    .lock        (lock),
    .lock_lost   (lock_lost),
    .cal_busy    (cal_busy),
    .cal_fail    (cal_fail),
    .bad_request (bad_request),
    .step_mode   (step_mode),
    .comp_out    (comp_out),
    .sleep       (sleep),
    .code_rdata  (code_rdata),
    .comp_clk    (comp_clk),
    .clk_en      (clk_en),
    .asleep      (asleep),
    .code_edge   (code_edge)
  );

  tavlok_loop_model u_model (
    .ref_clk   (ref_clk),
    .band      (band),
    .p         (p),
    .hold      (hold),
    .park      (park),
    .div_rst_n (div_rst_n),
    .vsel      (vsel),
    .bias_en   (bias_en),
    .comp_clk  (comp_clk),
    .fb        (fb),
    .comp_out  (comp_out),
    .up        (up),
    .dn        (dn),
    .up_wide   (up_wide),
    .dn_wide   (dn_wide)
  );

  int failures = 0;

  function automatic void check(input string name, input bit ok, input string detail = "");
    if (!ok) failures++;
    if (detail.len() > 0) $display("%s %s: %s", ok ? "PASS" : "FAIL", name, detail);
    else $display("%s %s", ok ? "PASS" : "FAIL", name);
  endfunction

  function automatic real target_ghz(input int code);
    return 2.0 * (code + 4) * RefGhz;
  endfunction

  // monitors
  int  parked_errors = 0;
  int  release_errors = 0;
  int  preset_errors = 0;
  int  wait_errors = 0;
  int  releases = 0;
  int  step_releases = 0;
  int  lost_events = 0;
  int  lock_events = 0;
  real hold_rise = -1.0;
  real hold_fall = -1.0;
  real setting_change = -1.0;
  real tap_change = -1.0;
  real bias_rise = -1.0;
  bit  first_trial = 1'b0;

  always @(posedge up or posedge dn or posedge hold) begin
    #0.02;
    if (hold && (up || dn)) parked_errors++;
  end

  always @(negedge rst_n) begin
    hold_rise = -1.0;
    bias_rise = -1.0;
  end

  always @(posedge bias_en) begin
    bias_rise = $realtime;
    first_trial = 1'b1;
  end

  always @(posedge hold) hold_rise = $realtime;
  always @(band or p) setting_change = $realtime;
  always @(vsel) tap_change = $realtime;

  // hold and div_rst_n on one rising edge, park on the next falling edge
  // hold opens at the sleep gate's end without a release
  bit gate_edge = 1'b0;

  always @(posedge ref_clk) gate_edge = u_dut.sleep_gate;

  always @(negedge hold) begin
    if (rst_n && !gate_edge) begin
      hold_fall = $realtime;
      releases++;
      if (first_trial) begin
        if (bias_rise < 0.0 || $realtime - bias_rise < (StartWait + Preset) * RefNs - 0.01) wait_errors++;
        first_trial = 1'b0;
      end
      // hold at a steady tap for the preset, band and p steady for at least the last two cycles
      if ($realtime - ((hold_rise > tap_change) ? hold_rise : tap_change) < Preset * RefNs - 0.01)
        preset_errors++;
      if ($realtime - ((hold_rise > setting_change) ? hold_rise : setting_change) < Reload * RefNs - 0.01)
        preset_errors++;
      #0.001;
      if (!div_rst_n || !ref_clk || !park) release_errors++;
      if (!cal_busy) begin
        step_releases++;
        #(RefNs / 2 - 0.002);
        if (!park) release_errors++;
        #0.002;
        if (park) release_errors++;
      end
    end
  end

  // park stays high through every trial of the band search
  always @(negedge park)
    if (cal_busy && rst_n && (u_dut.u_seq.state_q == u_dut.u_seq.StTrialHold ||
                              u_dut.u_seq.state_q == u_dut.u_seq.StTrialCount)) release_errors++;

  // calibration length from the release of rst_n
  real rst_release = -1.0;
  int  cal_cycles = -1;
  int  first_cal_cycles = -1;

  always @(posedge rst_n) rst_release = $realtime;
  always @(negedge cal_busy) if (rst_n && rst_release >= 0.0) cal_cycles = $rtoi(($realtime - rst_release) / RefNs + 0.5);

  // clk_en low from reset until the first lock after calibration
  int  gate_errors = 0;
  bit  seen_lock = 1'b0;

  always @(negedge rst_n) seen_lock = 1'b0;
  always @(posedge lock) seen_lock = 1'b1;

  always @(posedge clk_en) begin
    #0.001;
    if (!seen_lock || cal_busy || !rst_n) gate_errors++;
  end

  // comparator clock only with hold low, and only in whole periods of 64 cycles
  int  comp_errors = 0;
  int  comp_edges = 0;
  real comp_rise = -1.0;

  always @(posedge comp_clk) begin
    comp_edges++;
    if (hold || asleep) comp_errors++;
    if (comp_rise > 0.0 && $realtime - comp_rise < 64 * RefNs - 0.01) comp_errors++;
    comp_rise = $realtime;
  end

  always @(negedge comp_clk) if (comp_rise > 0.0 && rst_n && $realtime - comp_rise > 32 * RefNs + 0.01) comp_errors++;

  // highest ring frequency seen since the last clear, sampled every 0.25 ns
  real peak_ghz = 0.0;
  real peak_preset_ghz = 0.0;
  bit  peak_on = 1'b0;

  initial begin
    real ghz;
    forever begin
      #0.25;
      if (peak_on && !$isunknown(band)) begin
        ghz = u_model.ring_ghz(band, u_model.vctrl);
        if (ghz > peak_ghz) peak_ghz = ghz;
        if (hold && ghz > peak_preset_ghz) peak_preset_ghz = ghz;
      end
    end
  end

  always @(posedge lock_lost) lost_events++;

  // asleep: gate closed, bias off, dividers in reset, pump parked and hold open, no lock
  int  sleep_errors = 0;
  int  asleep_cycles = 0;
  real sleep_pin_rise = -1.0;
  real sleep_pin_fall = -1.0;
  real asleep_rise = -1.0;
  real asleep_fall = -1.0;
  real bias_fall = -1.0;
  real div_fall = -1.0;
  real lock_fall = -1.0;

  always @(posedge sleep) sleep_pin_rise = $realtime;
  always @(negedge sleep) sleep_pin_fall = $realtime;
  always @(posedge asleep) asleep_rise = $realtime;
  always @(negedge asleep) asleep_fall = $realtime;
  always @(negedge bias_en) bias_fall = $realtime;
  always @(negedge div_rst_n) div_fall = $realtime;
  always @(negedge lock) lock_fall = $realtime;

  always @(posedge ref_clk) begin
    #0.001;
    if (asleep === 1'b1) begin
      asleep_cycles++;
      if (clk_en !== 1'b0 || bias_en !== 1'b0 || div_rst_n !== 1'b0 || hold !== 1'b0 || park !== 1'b1 ||
          lock !== 1'b0 || comp_clk !== 1'b0 || cal_busy !== 1'b0)
        sleep_errors++;
    end
  end

  always @(posedge lock) lock_events++;

  // stimulus helpers
  task automatic cycles(input int count);
    repeat (count) @(posedge ref_clk);
  endtask

  task automatic request(input logic [2:0] code, output real time_ns);
    @(negedge ref_clk);
    n_sel = code;
    n_req = 1'b1;
    time_ns = $realtime;
    @(negedge ref_clk);
    n_req = 1'b0;
  endtask

  // waits for lock to assert after a request, not for a lock that the request has yet to drop
  task automatic wait_lock(input int events, input int limit, output bit locked);
    locked = 1'b0;
    for (int i = 0; i < limit && !locked; i++) begin
      @(posedge ref_clk);
      #0.001;
      locked = lock && lock_events > events;
    end
  endtask

  task automatic cold_start(input logic [2:0] code, output bit done);
    rst_n = 1'b0;
    n_sel = code;
    cycles(8);
    @(negedge ref_clk);
    rst_n = 1'b1;
    cycles(4);
    done = 1'b0;
    for (int i = 0; i < CalCycles && !done; i++) begin
      @(posedge ref_clk);
      #0.001;
      done = !cal_busy && bias_en;
    end
  endtask

  task automatic code_of(input int address, output logic [9:0] code);
    code_addr = 3'(address);
    #0.001;
    code = code_rdata;
  endtask

  // a stored band reaches its target at the outer taps, within one count
  function automatic bit reaches(input logic [3:0] code_band, input int code);
    real low, high, target;
    target = target_ghz(code);
    low  = u_model.ring_ghz(code_band, LowVolts);
    high = u_model.ring_ghz(code_band, HighVolts);
    return (low <= target * (1.0 + 1.0 / Window)) && (high >= target * (1.0 - 1.0 / Window));
  endfunction

  // margin on the short side at the outer taps, in counts of the 64-cycle window
  function automatic real margin_counts(input logic [3:0] code_band, input int code);
    real target, low, high;
    target = target_ghz(code);
    low  = Window * (target - u_model.ring_ghz(code_band, LowVolts)) / target;
    high = Window * (u_model.ring_ghz(code_band, HighVolts) - target) / target;
    return (low < high) ? low : high;
  endfunction

  // The stored band must have the larger margin of the two bands that bracket the target at
  // 0.35 V, within the two counts that quantisation can cost.
  task automatic check_margins(input string prefix);
    logic [9:0] code;
    int upper;
    real best, own;
    for (int i = 0; i <= 4; i++) begin
      code_of(i, code);
      upper = 0;
      while (upper < 15 && u_model.ring_ghz(4'(upper), 0.35) < target_ghz(i)) upper++;
      best = margin_counts(4'(upper), i);
      if (upper > 0 && margin_counts(4'(upper - 1), i) > best) best = margin_counts(4'(upper - 1), i);
      own = margin_counts(code[3:0], i);
      check($sformatf("%s_n%0d", prefix, 2 * (i + 4)), code[9] && own >= best - 2.0,
            $sformatf("band %0d with %.2f counts, best of bands %0d and %0d %.2f counts", code[3:0],
                      own, upper - 1, upper, best));
    end
  endtask

  // lock voltage of a band at the target of code, and the highest tap below it
  function automatic real lock_volts(input logic [3:0] code_band, input int code);
    real ratio;
    ratio = $ln(target_ghz(code) / (u_model.band_scale * u_model.band_ghz[code_band]));
    return 0.35 + ratio / ((ratio < 0.0) ? u_model.kv_low[code_band] : u_model.kv_high[code_band]);
  endfunction

  function automatic int ideal_tap(input logic [3:0] code_band, input int code);
    int tap;
    tap = $rtoi($floor((lock_volts(code_band, code) - u_model.tap_of(0)) / (u_model.tap_of(1) - u_model.tap_of(0))));
    return (tap < 0) ? 0 : ((tap > 31) ? 31 : tap);
  endfunction

  // every stored tap within limit of the highest tap below its lock voltage
  int tap_worst = 0;

  task automatic check_taps(input string name, input int limit, input bit drifted = 1'b0);
    logic [9:0] code;
    string text = "";
    int worst = 0;
    int error;
    bit ok = 1'b1;
    for (int i = 0; i < 5; i++) begin
      code_of(i, code);
      if (code[9]) begin
        error = int'(code[8:4]) - ideal_tap(code[3:0], i);
        text = {text, $sformatf("%sN = %0d tap %0d for %0d", (text.len() > 0) ? ", " : "", 2 * (i + 4), code[8:4],
                                ideal_tap(code[3:0], i))};
        if (error < 0) error = -error;
        if (error > worst) worst = error;
        if (error > limit) ok = 1'b0;
      end
    end
    if (drifted && worst > tap_worst) tap_worst = worst;
    check(name, ok, $sformatf("%s, worst error %0d", text, worst));
  endtask

  task automatic check_codes(input string prefix, input int first, input int last);
    logic [9:0] code;
    for (int i = first; i <= last; i++) begin
      code_of(i, code);
      check($sformatf("%s_n%0d", prefix, 2 * (i + 4)), code[9] && reaches(code[3:0], i),
            $sformatf("valid %0d, band %0d, %.3f to %.3f GHz at the outer taps for %.1f GHz", code[9],
                      code[3:0], u_model.ring_ghz(code[3:0], LowVolts), u_model.ring_ghz(code[3:0], HighVolts),
                      target_ghz(i)));
    end
  endtask

  real clk_en_fall = -1.0;
  real clk_en_rise = -1.0;
  real lock_rise = -1.0;
  int  clk_en_falls = 0;

  always @(negedge clk_en) begin
    clk_en_fall = $realtime;
    clk_en_falls++;
  end
  int  clk_en_rises = 0;
  real cal_end = -1.0;

  always @(posedge clk_en) begin
    clk_en_rise = $realtime;
    clk_en_rises++;
  end
  always @(negedge cal_busy) cal_end = $realtime;
  always @(posedge lock) lock_rise = $realtime;

  // one DVFS step in either mode, where a running step to a lower tap keeps the old band until two
  // cycles before release and a gated step stops the clock two cycles before the settings change
  task automatic step(input string name, input logic [2:0] code, input bit mode, output bit locked);
    real asked, edge_ns, took, period_error, ratio, preset_ratio, old_ghz;
    int  lost_before, locks_before, falls_before, preset, loaded, expect_preset, expect_load, from_tap;
    bit  lr1, timing, gate_ok, from_lock;
    string kind, gate_text;
    logic [9:0] stored;
    code_of(code, stored);
    lost_before = lost_events;
    locks_before = lock_events;
    falls_before = clk_en_falls;
    lr1 = !mode && clk_en && stored[8:4] < u_dut.running_tap;
    from_lock = lock;
    from_tap = u_dut.running_tap;
    expect_preset = mode ? Gate + Preset : (lr1 ? Preset + Reload : Preset);
    expect_load = mode ? Gate : (lr1 ? Preset : 0);
    old_ghz = target_ghz(p);
    step_mode = mode;
    peak_ghz = 0.0;
    peak_preset_ghz = 0.0;
    peak_on = 1'b1;
    request(code, asked);
    edge_ns = asked + RefNs / 2;
    wait_lock(locks_before, LockCycles, locked);
    took = $realtime - asked;
    period_error = (u_model.fb_period - RefNs) / RefNs;
    preset = (hold_fall > asked) ? $rtoi((hold_fall - edge_ns) / RefNs + 0.5) : -1;
    loaded = (setting_change > asked) ? $rtoi((setting_change - edge_ns) / RefNs + 0.5) : -1;
    cycles(SettleCycles);
    peak_on = 1'b0;
    ratio = peak_ghz / ((old_ghz > target_ghz(code)) ? old_ghz : target_ghz(code));
    preset_ratio = peak_preset_ghz / ((old_ghz > target_ghz(code)) ? old_ghz : target_ghz(code));
    timing = preset == expect_preset && loaded == expect_load;
    kind = mode ? "gated" : (lr1 ? "running to a lower tap" : "running");
    kind = {kind, $sformatf(" from tap %0d to tap %0d", from_tap, stored[8:4])};
    if (mode) gate_text = $sformatf("fell %.1f ns after the request edge, rose %.1f ns after lock",
                                    clk_en_fall - edge_ns, clk_en_rise - lock_rise);
    else gate_text = (clk_en_falls == falls_before) ? "high" : "fell";
    if (mode) begin
      gate_ok = clk_en_falls == falls_before + 1 && clk_en_fall > edge_ns - 0.01 &&
                clk_en_fall < edge_ns + 0.1 && clk_en_rise > lock_rise && clk_en_rise < lock_rise + RefNs + 0.1 &&
                clk_en;
    end else begin
      gate_ok = clk_en_falls == falls_before && clk_en && (preset_ratio <= PeakLimit || !from_lock);
    end
    check(name, locked && took <= LockLimitNs && lock && lost_events == lost_before && p == code &&
          band == stored[3:0] && timing && gate_ok && period_error < 1e-3 && period_error > -1e-3,
          $sformatf({"%s, band at %0d and release at %0d cycles, lock %0d after %.0f ns, clk_en %s, ",
                     "peak %.4f of the higher target during the preset and %.4f to lock, fb period %.3f %% off at lock, lock_lost events %0d, ",
                     "p %0d, band %0d"}, kind, loaded, preset, locked, took, gate_text, preset_ratio, ratio,
                    100.0 * period_error, lost_events - lost_before, p, band));
  endtask

  task automatic step_and_lock(input string name, input logic [2:0] code, output bit locked);
    step(name, code, 1'b0, locked);
  endtask

  task automatic capped(input string name, input logic [2:0] code, input real pct, input bit below);
    real asked;
    int  locks_before;
    if (below) u_model.cap_ghz = target_ghz(code) * (1.0 - pct / 100.0);
    else u_model.floor_ghz = target_ghz(code) * (1.0 + pct / 100.0);
    locks_before = lock_events;
    request(code, asked);
    cycles(CappedCycles);
    check(name, lock_events == locks_before && !lock,
          $sformatf("%0d lock assertions in %0d cycles", lock_events - locks_before, CappedCycles));
    u_model.cap_ghz = 0.0;
    u_model.floor_ghz = 0.0;
  endtask

  task automatic jump(input string name, input logic [2:0] code, input bit below);
    real start, limit;
    int  bound;
    bit  lost, locked;
    step_and_lock({name, "_relock"}, code, locked);
    start = $realtime;
    if (below) u_model.cap_ghz = target_ghz(code) * (1.0 - JumpPct / 100.0);
    else u_model.floor_ghz = target_ghz(code) * (1.0 + JumpPct / 100.0);
    // one slip at the jump's offset, then one window
    bound = $rtoi(100.0 / JumpPct) + Window;
    lost = 1'b0;
    for (int i = 0; i < bound && !lost; i++) begin
      @(posedge ref_clk);
      #0.001;
      lost = lock_lost;
    end
    check(name, locked && lost && !lock,
          $sformatf("lock_lost %0d after %.0f ns, bound %0d cycles", lost, $realtime - start, bound));
    u_model.cap_ghz = 0.0;
    u_model.floor_ghz = 0.0;
  endtask

  task automatic reset_state(input string name);
    bit empty = 1'b1;
    logic [9:0] code;
    for (int i = 0; i < 8; i++) begin
      code_of(i, code);
      if (code !== 10'd0) empty = 1'b0;
    end
    check(name, bias_en === 1'b0 && hold === 1'b1 && park === 1'b1 && div_rst_n === 1'b0 &&
          cal_busy === 1'b0 && cal_fail === 1'b0 && lock === 1'b0 && lock_lost === 1'b0 &&
          bad_request === 1'b0 && empty,
          $sformatf("bias_en %b hold %b park %b div_rst_n %b cal_busy %b lock %b codes empty %0d",
                    bias_en, hold, park, div_rst_n, cal_busy, lock, empty));
  endtask

  real accept_time = -1.0;
  real shift_start = -1.0;
  real shift_end = -1.0;
  int  moves = 0;

  always @(negedge ref_clk) if (u_dut.accept === 1'b1) accept_time = $realtime + RefNs / 2;
  always @(posedge u_dut.shift_busy) begin
    shift_start = $realtime;
    moves++;
  end
  always @(negedge u_dut.shift_busy) shift_end = $realtime;

  // ring drift by a factor, in steps of 0.1 % every 64 cycles, slow enough for the tracking
  task automatic drift(input real factor);
    real start, ratio;
    int  count;
    // the drift starts once tracking runs, after the read that follows a lock
    for (int i = 0; i < 1000 && !u_dut.track; i++) cycles(1);
    start = u_model.band_scale;
    count = $rtoi($ceil($ln(factor >= 1.0 ? factor : 1.0 / factor) / $ln(1.001)));
    for (int i = 1; i <= count; i++) begin
      ratio = $exp($ln(factor) * i / count);
      u_model.band_scale = start * ratio;
      cycles(64);
    end
  endtask

  // a second request while a gated step is in progress, after a delay in cycles
  task automatic request_while_gated(input string name, input logic [2:0] first, input logic [2:0] second,
                                     input int delay, input bit second_mode);
    real asked;
    int  falls_before, locks_before;
    bit  locked;
    logic [9:0] stored;
    code_of(second, stored);
    falls_before = clk_en_falls;
    locks_before = lock_events;
    step_mode = 1'b1;
    request(first, asked);
    cycles(delay);
    step_mode = second_mode;
    request(second, asked);
    wait_lock(locks_before, LockCycles, locked);
    cycles(4);
    check(name, locked && p == second && band == stored[3:0] && clk_en_falls == falls_before + 1 &&
          clk_en && clk_en_rise > lock_rise && clk_en_rise < lock_rise + RefNs + 0.1,
          $sformatf("second request %0d cycles after the first, lock %0d, p %0d, band %0d, clk_en fell %0d times, rose %.1f ns after lock",
                    delay, locked, p, band, clk_en_falls - falls_before, clk_en_rise - lock_rise));
    step_mode = 1'b0;
  endtask

  // a request in the cycle after a tracking move starts shifting the stored taps
  task automatic request_during_move(input string name, input logic [2:0] code);
    real asked, start;
    int  moves_before, preset_tap;
    bit  locked, seen;
    logic [9:0] stored;
    moves_before = moves;
    start = u_model.band_scale;
    seen = 1'b0;
    fork
      drift(0.97);
      begin
        for (int i = 0; i < 4000 && !seen; i++) begin
          @(posedge ref_clk);
          #0.001;
          seen = u_dut.shift_busy;
        end
      end
    join_any
    disable fork;
    @(negedge ref_clk);
    n_sel = code;
    n_req = 1'b1;
    asked = $realtime;
    @(negedge ref_clk);
    n_req = 1'b0;
    for (int i = 0; i < LockCycles && accept_time < asked; i++) cycles(1);
    if (accept_time > $realtime) #(accept_time - $realtime + 0.5);
    else #0.5;
    preset_tap = vsel;
    code_of(code, stored);
    wait_lock(lock_events, LockCycles, locked);
    check(name, seen && accept_time > shift_end && accept_time - shift_end < RefNs + 0.01 &&
          preset_tap == stored[8:4] && locked && p == code,
          $sformatf({"move seen %0d, shift %.0f to %.0f ns, request at %.0f ns accepted at %.0f ns, ",
                     "preset tap %0d against stored tap %0d, lock %0d"}, seen, shift_start, shift_end, asked,
                    accept_time, preset_tap, stored[8:4], locked));
    cycles(SettleCycles);
  endtask

  // a running request accepted in the cycle in which a settled lock starts its tap read
  task automatic request_on_read_start(input string name, input logic [2:0] code);
    int  held, wrong, reads;
    bit  seen, locked;
    logic [9:0] stored;
    seen = 1'b0;
    for (int i = 0; i < LockCycles && !seen; i++) begin
      @(negedge ref_clk);
      seen = u_dut.u_seq.state_q == u_dut.u_seq.StSettle && u_dut.u_seq.timer_q == u_dut.u_seq.Settle - 1;
    end
    n_sel = code;
    n_req = 1'b1;
    @(negedge ref_clk);
    n_req = 1'b0;
    code_of(code, stored);
    held = 0;
    wrong = 0;
    reads = 0;
    for (int i = 0; i < Preset + Reload + 2; i++) begin
      @(posedge ref_clk);
      #0.001;
      if (hold) begin
        held++;
        if (vsel != stored[8:4]) wrong++;
        if (u_dut.u_tap_track.reading_q) reads++;
      end
    end
    wait_lock(lock_events, LockCycles, locked);
    check(name, seen && held >= Preset && wrong == 0 && reads == 0 && locked && p == code,
          $sformatf("read start seen %0d, %0d cycles of hold, %0d of them with vsel off tap %0d and %0d with a read running, lock %0d",
                    seen, held, wrong, stored[8:4], reads, locked));
    cycles(SettleCycles);
  endtask

  // a request for an N with no code, in one mode
  task automatic refused(input string name, input logic [2:0] code, input bit mode);
    real asked;
    int  lost_before, falls_before;
    logic [49:0] codes_then, codes_now;
    logic [3:0] band_before;
    logic [2:0] p_before;
    logic [4:0] vsel_before;
    logic [9:0] stored;
    for (int i = 0; i < 5; i++) begin
      code_of(i, stored);
      codes_then[10*i +: 10] = stored;
    end
    band_before = band;
    p_before = p;
    vsel_before = vsel;
    lost_before = lost_events;
    falls_before = clk_en_falls;
    step_mode = mode;
    // the tracking is stopped for the check, so that nothing else moves the taps
    force u_dut.u_seq.probe_set_i = 1'b0;
    force u_dut.u_tap_track.track_i = 1'b0;
    request(code, asked);
    cycles(2 * LockCycles);
    for (int i = 0; i < 5; i++) begin
      code_of(i, stored);
      codes_now[10*i +: 10] = stored;
    end
    check(name, bad_request && lock && clk_en && band == band_before && p == p_before && vsel == vsel_before &&
          codes_then == codes_now && lost_events == lost_before && clk_en_falls == falls_before,
          $sformatf("%s, bad_request %b lock %b clk_en %b band %0d p %0d vsel %0d codes unchanged %b",
                    mode ? "gated" : "running", bad_request, lock, clk_en, band, p, vsel, codes_then == codes_now));
    release u_dut.u_seq.probe_set_i;
    release u_dut.u_tap_track.track_i;
    step_mode = 1'b0;
  endtask

  function automatic int cycles_between(input real from, input real to);
    return $rtoi((to - from) / RefNs + ((to >= from) ? 0.5 : -0.5));
  endfunction

  // sleep sequence from the rise of the pin: clk_en falls after the synchroniser, and two cycles later
  // asleep rises as bias_en, div_rst_n and lock fall, with no lock_lost
  task automatic fall_asleep(input bit was_locked, output bit ok, output string text);
    int lost_before, gate, after_gate;
    bit divided, open;
    lost_before = lost_events;
    @(negedge ref_clk);
    open = clk_en;
    sleep = 1'b1;
    cycles(SyncCycles + Gate + 2);
    #0.001;
    // a gated step has closed the gate already, and a step in its preset has its dividers in reset
    gate = open ? cycles_between(sleep_pin_rise, clk_en_fall) : SyncCycles;
    after_gate = cycles_between(sleep_pin_rise, asleep_rise) - gate;
    divided = !div_rst_n && div_fall <= asleep_rise;
    ok = asleep && (!open || clk_en_fall > sleep_pin_rise) && gate <= SyncCycles && after_gate == Gate &&
         bias_fall == asleep_rise && divided && (!was_locked || lock_fall == asleep_rise) &&
         lost_events == lost_before;
    text = $sformatf({"clk_en %s %0d cycles after sleep, asleep %0d cycles later, bias_en and ",
                      "div_rst_n with asleep %b, lock with asleep %b, lock_lost events %0d"},
                     open ? "fell" : "already low, gate closed", gate, after_gate,
                     bias_fall == asleep_rise && divided, !was_locked || lock_fall == asleep_rise,
                     lost_events - lost_before);
  endtask

  // wake from the fall of the pin: asleep and bias_en together, the bias wait, then a step to the
  // wake target in the mode on the pins, and clk_en at lock in both modes
  task automatic wake(input string name, input logic [2:0] code, input bit mode, input bit sleep_ok,
                      input string sleep_text, output bit locked);
    real took;
    int  locks_before, lost_before, wait_cycles, release_cycles, expect_wait;
    logic [9:0] stored;
    code_of(code, stored);
    locks_before = lock_events;
    lost_before = lost_events;
    step_mode = mode;
    @(negedge ref_clk);
    sleep = 1'b0;
    wait_lock(locks_before, LockCycles + StartWait + SyncCycles + Gate, locked);
    took = lock_rise - sleep_pin_fall;
    cycles(4);
    expect_wait = StartWait + (mode ? Gate : 0);
    wait_cycles = cycles_between(asleep_fall, hold_rise);
    release_cycles = cycles_between(asleep_fall, hold_fall);
    check(name, sleep_ok && locked && !asleep && bias_rise == asleep_fall &&
          cycles_between(sleep_pin_fall, asleep_fall) <= SyncCycles && wait_cycles == expect_wait &&
          release_cycles == expect_wait + Preset && p == code && band == stored[3:0] &&
          u_dut.running_tap == stored[8:4] && took <= WakeLimitNs && clk_en && clk_en_rise > lock_rise &&
          clk_en_rise < lock_rise + RefNs + 0.1 && lost_events == lost_before,
          $sformatf({"%s; %s wake to N = %0d: settings %0d and release %0d cycles after asleep fell, ",
                     "lock %0d after %.0f ns from sleep falling, clk_en rose %.1f ns after lock, p %0d band %0d tap %0d ",
                     "against band %0d tap %0d"},
                    sleep_text, mode ? "gated" : "running", 2 * (code + 4), wait_cycles, release_cycles, locked,
                    took, clk_en_rise - lock_rise, p, band, u_dut.running_tap, stored[3:0], stored[8:4]));
    step_mode = 1'b0;
    cycles(SettleCycles);
  endtask

  // sleep while locked, stored codes kept, and wake to the N of the last request
  task automatic sleep_and_wake(input string name, input bit mode);
    bit ok, locked;
    string text;
    logic [49:0] codes_then, codes_now;
    logic [9:0] stored;
    logic [2:0] code;
    code = p;
    for (int i = 0; i < 5; i++) begin
      code_of(i, stored);
      codes_then[10*i +: 10] = stored;
    end
    fall_asleep(1'b1, ok, text);
    cycles(SleepCycles);
    for (int i = 0; i < 5; i++) begin
      code_of(i, stored);
      codes_now[10*i +: 10] = stored;
    end
    ok &= codes_then == codes_now;
    wake(name, code, mode, ok, {text, $sformatf(", codes kept %b", codes_then == codes_now)}, locked);
  endtask

  // sleep a few cycles after a request in either mode: the gate closes at once and the wake goes to
  // the requested N
  task automatic sleep_in_step(input string name, input logic [2:0] code, input bit mode, input int delay);
    real asked;
    bit ok, locked;
    string text;
    step_mode = mode;
    request(code, asked);
    cycles(delay);
    fall_asleep(1'b0, ok, text);
    step_mode = 1'b0;
    cycles(SleepCycles);
    wake(name, code, 1'b0, ok, {text, $sformatf(", sleep %0d cycles into a %s step", delay,
                                                mode ? "gated" : "running")}, locked);
  endtask

  // a request while asleep, for an N with a code or without one
  task automatic request_asleep(input string name, input logic [2:0] code, input logic [2:0] expect_code,
                                input bit valid);
    real asked;
    bit ok, locked, flagged;
    string text;
    fall_asleep(1'b1, ok, text);
    cycles(8);
    request(code, asked);
    cycles(4);
    flagged = bad_request;
    ok &= asleep && (flagged == !valid);
    cycles(SleepCycles);
    wake(name, expect_code, 1'b1, ok, {text, $sformatf(", request for code %0d while asleep, bad_request %b",
                                                       code, flagged)}, locked);
    if (!valid) begin
      step_and_lock({name, "_then_valid"}, expect_code == 3'd0 ? 3'd1 : 3'd0, locked);
    end
  endtask

  // sleep falling before asleep has risen: the sequence ends and the wake follows
  task automatic short_sleep(input string name);
    bit locked, seen;
    int locks_before, lost_before;
    logic [2:0] code;
    code = p;
    locks_before = lock_events;
    lost_before = lost_events;
    @(negedge ref_clk);
    sleep = 1'b1;
    cycles(SyncCycles - 1);
    @(negedge ref_clk);
    sleep = 1'b0;
    seen = 1'b0;
    for (int i = 0; i < 2 * SyncCycles + Gate + 2 && !seen; i++) begin
      @(posedge ref_clk);
      #0.001;
      seen = asleep;
    end
    wait_lock(locks_before, LockCycles + StartWait + SyncCycles + Gate, locked);
    cycles(4);
    check(name, seen && locked && p == code && clk_en && cycles_between(asleep_rise, asleep_fall) >= 1 &&
          cycles_between(asleep_fall, hold_fall) == StartWait + Preset && lost_events == lost_before,
          $sformatf({"sleep high for %0d cycles, asleep seen %b for %0d cycles, release %0d cycles after asleep ",
                     "fell, lock %0d at N = %0d, clk_en %b"}, cycles_between(sleep_pin_rise, sleep_pin_fall), seen,
                    cycles_between(asleep_rise, asleep_fall), cycles_between(asleep_fall, hold_fall), locked,
                    2 * (p + 4), clk_en));
    cycles(SettleCycles);
  endtask

  // a run about three times its normal length ends as a failure
  initial begin
    #(RunLimitNs);
    check("run_within_limit", 1'b0, $sformatf("still running at %.0f ns", $realtime));
    $display("failures = %0d", failures);
    $display("calibration_cycles = %0d", first_cal_cycles);
    $display("tap_error = %0d", tap_worst);
    $finish(0);
  end

  // cases
  initial begin
    bit done, locked;
    real asked, scale;
    logic [49:0] codes_before, codes_after;
    logic [3:0] band_before;
    logic [2:0] p_before;
    bit same, busy;
    int lost_before;
    logic [9:0] stored;
    int falls, rises;
    bit sleep_ok;
    string text;

    // cold start, every N calibrated
    #0.1;
    rst_n = 1'b0;
    #1.0;
    reset_state("reset_clears_outputs");
    cold_start(3'd0, done);
    check("cold_start_calibrates", done && !cal_fail, $sformatf("cal_fail %b", cal_fail));
    check_codes("code_reaches", 0, 4);
    check_margins("code_larger_margin");
    check_taps("read_taps", 0);
    first_cal_cycles = cal_cycles;
    check("calibration_length", cal_cycles > 0 && cal_cycles <= CalLimit,
          $sformatf("%0d reference cycles from the release of rst_n", cal_cycles));
    wait_lock(0, LockCycles, locked);
    check("lock_after_calibration", locked && p == 3'd0);
    cycles(SettleCycles);

    // DVFS steps between every ordered pair of N
    for (int i = 0; i < Steps; i++) begin
      step_and_lock($sformatf("dvfs_step_%02d_n%0d_to_n%0d", i + 1, 2 * (step_code[i] + 4),
                              2 * (step_code[i+1] + 4)), 3'(step_code[i+1]), locked);
    end

    // gated steps between every ordered pair of N
    for (int i = 0; i < Steps; i++) begin
      step($sformatf("gated_step_%02d_n%0d_to_n%0d", i + 1, 2 * (step_code[i] + 4), 2 * (step_code[i+1] + 4)),
           3'(step_code[i+1]), 1'b1, locked);
    end

    // step_mode changed between steps
    step("mode_change_running_n8_to_n12", 3'd2, 1'b0, locked);
    step("mode_change_gated_n12_to_n16", 3'd4, 1'b1, locked);
    step("mode_change_running_n16_to_n10", 3'd1, 1'b0, locked);
    step("mode_change_gated_n10_to_n8", 3'd0, 1'b1, locked);

    // requests while a gated step is in progress: in the two cycles before the settings change,
    // during the preset in running mode, and before lock
    request_while_gated("gated_then_gated_before_settings", 3'd3, 3'd1, 0, 1'b1);
    request_while_gated("gated_then_running_in_preset", 3'd4, 3'd2, 8, 1'b0);
    request_while_gated("gated_then_gated_before_lock", 3'd0, 3'd3, 60, 1'b1);
    cycles(SettleCycles);

    // sleep and wake in each mode, sleep during a step, requests while asleep, and a short sleep
    sleep_and_wake("sleep_wake_running_n14", 1'b0);
    step_and_lock("sleep_wake_setup_n10", 3'd1, locked);
    sleep_and_wake("sleep_wake_gated_n10", 1'b1);
    sleep_in_step("sleep_in_running_step_n10_to_n16", 3'd4, 1'b0, 4);
    sleep_in_step("sleep_in_running_step_n16_to_n8", 3'd0, 1'b0, 20);
    sleep_in_step("sleep_in_gated_step_n8_to_n12", 3'd2, 1'b1, 1);
    sleep_in_step("sleep_in_gated_step_n12_to_n14", 3'd3, 1'b1, 30);
    request_asleep("request_asleep_valid_n14_to_n10", 3'd1, 3'd1, 1'b1);
    request_asleep("request_asleep_code_101_keeps_n10", 3'd5, 3'd1, 1'b0);
    short_sleep("sleep_falls_before_asleep");

    // stored taps after a slow drift of 5 % down, then back
    drift(0.95);
    cycles(TrackCycles);
    check_taps("drift_down_taps", 1, 1'b1);
    drift(1.0 / 0.95);
    cycles(TrackCycles);
    check_taps("drift_back_taps", 1, 1'b1);

    // a request while a tracking move is applied to the stored taps
    request_during_move("request_during_tracking_move", 3'd1);
    drift(1.0 / u_model.band_scale);
    cycles(SettleCycles);

    // a running request on the cycle at which the lock's tap read would start
    step_and_lock("read_start_setup_n12", 3'd2, locked);
    request_on_read_start("request_on_read_start_n12_to_n16", 3'd4);

    // code_edge once Vctrl drifts within two taps of either end
    check("code_edge_low_in_range", !code_edge, $sformatf("running tap %0d", u_dut.running_tap));
    scale = u_model.band_scale;
    drift(target_ghz(p) / (scale * u_model.band_ghz[band] * $exp(-u_model.kv_low[band] * (0.35 - 0.2555))));
    cycles(SettleCycles);
    check("code_edge_at_low_end", code_edge && u_dut.running_tap <= 1 && lock,
          $sformatf("code_edge %b, running tap %0d, lock %b", code_edge, u_dut.running_tap, lock));
    drift(scale / u_model.band_scale);
    cycles(SettleCycles);
    check("code_edge_clears", !code_edge, $sformatf("running tap %0d", u_dut.running_tap));
    drift(target_ghz(p) / (scale * u_model.band_ghz[band] * $exp(u_model.kv_high[band] * (0.452 - 0.35))));
    cycles(SettleCycles);
    check("code_edge_at_high_end", code_edge && u_dut.running_tap >= 30 && lock,
          $sformatf("code_edge %b, running tap %0d, lock %b", code_edge, u_dut.running_tap, lock));
    drift(scale / u_model.band_scale);
    cycles(SettleCycles);

    // frequency jump after lock, each side
    jump("jump_down_sets_lock_lost", 3'd2, 1'b1);
    jump("jump_up_sets_lock_lost", 3'd3, 1'b0);

    // ring unable to reach the target
    capped("capped_short_0p5pct_never_locks", 3'd4, 0.5, 1'b1);
    capped("capped_short_1pct_never_locks", 3'd0, 1.0, 1'b1);
    capped("capped_short_2pct_never_locks", 3'd2, 2.0, 1'b1);
    capped("capped_short_3pct_never_locks", 3'd3, 3.0, 1'b1);
    capped("capped_over_0p5pct_never_locks", 3'd1, 0.5, 1'b0);
    capped("capped_over_1pct_never_locks", 3'd4, 1.0, 1'b0);
    capped("capped_over_2pct_never_locks", 3'd2, 2.0, 1'b0);
    capped("capped_over_3pct_never_locks", 3'd0, 3.0, 1'b0);

    // N = 16 inside band 15's reach, more than half a step above its 0.35 V frequency
    scale = target_ghz(4) / (u_model.band_ghz[15] * 1.075);
    u_model.band_scale = scale;
    check("dr1_inside_case_setup",
          target_ghz(4) > u_model.ring_ghz(4'd15, 0.35) +
                          (u_model.ring_ghz(4'd15, 0.35) - u_model.ring_ghz(4'd14, 0.35)) / 2.0 &&
          target_ghz(4) < u_model.ring_ghz(4'd15, HighVolts) * (1.0 - 1.0 / Window),
          $sformatf("band 15 at %.3f GHz (0.35 V) to %.3f GHz (outer tap), band 14 at %.3f GHz (0.35 V)",
                    u_model.ring_ghz(4'd15, 0.35), u_model.ring_ghz(4'd15, HighVolts),
                    u_model.ring_ghz(4'd14, 0.35)));
    cold_start(3'd4, done);
    check_codes("dr1_inside_code_reaches", 4, 4);
    code_of(4, stored);
    check("dr1_inside_stores_band_15", done && !cal_fail && {stored[9], stored[3:0]} == {1'b1, 4'd15},
          $sformatf("cal_fail %b, code %b", cal_fail, stored));
    wait_lock(0, LockCycles, locked);
    check("dr1_inside_locks", locked && p == 3'd4 && band == 4'd15,
          $sformatf("lock %0d, p %0d, band %0d", locked, p, band));

    // N = 16 just outside the reach: cal_fail for that N alone
    scale = target_ghz(4) / (u_model.band_ghz[15] * $exp(u_model.kv_high[15] * (HighVolts - 0.35)) * 1.02);
    u_model.band_scale = scale;
    check("dr1_outside_case_setup", target_ghz(4) > u_model.ring_ghz(4'd15, HighVolts) * (1.0 + 1.0 / Window),
          $sformatf("band 15 reaches %.3f GHz at the upper tap", u_model.ring_ghz(4'd15, HighVolts)));
    cold_start(3'd3, done);
    code_of(4, stored);
    check("dr1_outside_sets_cal_fail", done && cal_fail && stored == 10'd0,
          $sformatf("cal_fail %b, code %b", cal_fail, stored));
    check_codes("cal_fail_alone_code_reaches", 0, 3);
    wait_lock(0, LockCycles, locked);
    check("cal_fail_other_n_locks", locked && p == 3'd3, $sformatf("lock %0d, p %0d", locked, p));
    cycles(SettleCycles);

    // requests that must change nothing
    for (int i = 0; i < 5; i++) begin
      code_of(i, stored);
      codes_before[10*i +: 10] = stored;
    end
    band_before = band;
    p_before = p;
    lost_before = lost_events;
    request(3'd4, asked);
    cycles(2 * LockCycles);
    for (int i = 0; i < 5; i++) begin
      code_of(i, stored);
      codes_after[10*i +: 10] = stored;
    end
    same = (codes_before == codes_after);
    check("request_without_code_sets_bad_request", bad_request && lock && band == band_before &&
          p == p_before && same && lost_events == lost_before,
          $sformatf("bad_request %b lock %b band %0d p %0d codes unchanged %b", bad_request, lock,
                    band, p, same));
    request(3'd5, asked);
    cycles(2 * LockCycles);
    for (int i = 0; i < 5; i++) begin
      code_of(i, stored);
      codes_after[10*i +: 10] = stored;
    end
    same = (codes_before == codes_after);
    check("request_code_101_sets_bad_request", bad_request && lock && band == band_before &&
          p == p_before && same && lost_events == lost_before,
          $sformatf("bad_request %b lock %b band %0d p %0d codes unchanged %b", bad_request, lock,
                    band, p, same));
    refused("refused_running_request_changes_nothing", 3'd4, 1'b0);
    refused("refused_gated_request_changes_nothing", 3'd4, 1'b1);
    step_and_lock("valid_request_after_bad_request", 3'd1, locked);
    check("valid_request_clears_bad_request", !bad_request);
    u_model.band_scale = 1.0;

    // N = 8 below band 0 at 0.35 V, inside and then outside its reach at the lower tap
    u_model.band_scale = target_ghz(0) * 1.04 / u_model.band_ghz[0];
    cold_start(3'd0, done);
    code_of(0, stored);
    check("low_edge_inside_stores_band_0", done && !cal_fail && {stored[9], stored[3:0]} == {1'b1, 4'd0} &&
          u_model.ring_ghz(4'd0, 0.35) > target_ghz(0),
          $sformatf("cal_fail %b, code %b, band 0 at %.3f GHz (0.35 V)", cal_fail, stored,
                    u_model.ring_ghz(4'd0, 0.35)));
    u_model.band_scale = target_ghz(0) * (1.0 + 1.0 / Window) * 1.02 /
                         (u_model.band_ghz[0] * $exp(-u_model.kv_low[0] * (0.35 - LowVolts)));
    cold_start(3'd1, done);
    code_of(0, stored);
    check("low_edge_outside_sets_cal_fail", done && cal_fail && stored == 10'd0 &&
          u_model.ring_ghz(4'd0, LowVolts) > target_ghz(0) * (1.0 + 1.0 / Window),
          $sformatf("cal_fail %b, code %b, band 0 at %.3f GHz (lower tap)", cal_fail, stored,
                    u_model.ring_ghz(4'd0, LowVolts)));
    check_codes("low_edge_other_code_reaches", 1, 4);
    u_model.band_scale = 1.0;

    // rst_n while the gated clock runs, and in the middle of a gated step
    cold_start(3'd2, done);
    wait_lock(0, LockCycles, locked);
    cycles(SettleCycles);
    busy = clk_en;
    @(posedge ref_clk);
    #1.3;
    rst_n = 1'b0;
    #0.3;
    check("reset_drops_clk_en_at_once", busy && locked && clk_en === 1'b0,
          $sformatf("clk_en %b before and %b 0.3 ns after rst_n", busy, clk_en));
    cycles(8);
    @(negedge ref_clk);
    rst_n = 1'b1;
    done = 1'b0;
    for (int i = 0; i < CalCycles && !done; i++) begin
      @(posedge ref_clk);
      #0.001;
      done = !cal_busy && bias_en;
    end
    wait_lock(0, LockCycles, locked);
    cycles(SettleCycles);
    step_mode = 1'b1;
    request(3'd3, asked);
    cycles(6);
    #1.3;
    busy = hold && !clk_en;
    rst_n = 1'b0;
    #0.3;
    step_mode = 1'b0;
    check("reset_mid_gated_step", done && locked && busy && clk_en === 1'b0 && hold === 1'b1 && bias_en === 1'b0,
          $sformatf("clk_en %b hold %b bias_en %b after rst_n", clk_en, hold, bias_en));

    // rst_n in the middle of calibration
    rst_n = 1'b0;
    n_sel = 3'd2;
    cycles(8);
    @(negedge ref_clk);
    rst_n = 1'b1;
    done = 1'b0;
    for (int i = 0; i < CalCycles && !done; i++) begin
      @(posedge ref_clk);
      #0.001;
      code_of(1, stored);
      done = stored != 10'd0;
    end
    cycles(200);
    #1.3;
    busy = cal_busy;
    rst_n = 1'b0;
    #0.5;
    check("reset_mid_calibration_case_setup", busy, $sformatf("cal_busy %b at reset", busy));
    reset_state("reset_mid_calibration_clears");
    cycles(8);
    @(negedge ref_clk);
    rst_n = 1'b1;
    cycles(4);
    done = 1'b0;
    for (int i = 0; i < CalCycles && !done; i++) begin
      @(posedge ref_clk);
      #0.001;
      done = !cal_busy;
    end
    check("reset_mid_calibration_recalibrates", done && !cal_fail);
    check_codes("recalibrated_code_reaches", 0, 4);
    wait_lock(0, LockCycles, locked);
    check("reset_mid_calibration_locks", locked && p == 3'd2, $sformatf("lock %0d, p %0d", locked, p));
    cycles(4);
    check("clk_en_opens_at_lock_after_recalibration", clk_en && clk_en_rise > lock_rise &&
          clk_en_rise < lock_rise + RefNs + 0.1, $sformatf("clk_en %b, rose %.1f ns after lock", clk_en,
                                                        clk_en_rise - lock_rise));

    // sleep during calibration: taken once every code is stored, with clk_en low throughout
    cycles(SettleCycles);
    falls = clk_en_falls;
    rises = clk_en_rises;
    rst_n = 1'b0;
    n_sel = 3'd3;
    cycles(8);
    @(negedge ref_clk);
    rst_n = 1'b1;
    cycles(1000);
    busy = cal_busy;
    @(negedge ref_clk);
    sleep = 1'b1;
    done = 1'b0;
    for (int i = 0; i < CalCycles && !done; i++) begin
      @(posedge ref_clk);
      #0.001;
      done = asleep;
    end
    same = 1'b1;
    for (int i = 0; i < 5; i++) begin
      code_of(i, stored);
      if (!stored[9]) same = 1'b0;
    end
    sleep_ok = done && busy && same && !cal_fail && asleep_rise > cal_end &&
               cycles_between(cal_end, asleep_rise) <= Gate + 2 && clk_en_rises == rises;
    check("sleep_during_calibration_taken_at_end", sleep_ok,
          $sformatf("cal_busy %b at sleep, every code stored %b, asleep %0d cycles after cal_busy fell, clk_en rises %0d",
                    busy, same, cycles_between(cal_end, asleep_rise), clk_en_rises - rises));
    cycles(SleepCycles);
    wake("sleep_during_calibration_wakes_n14", 3'd3, 1'b0, sleep_ok, "sleep held from 1000 cycles into calibration",
         locked);

    // rst_n while asleep: outputs cleared at once, a full calibration at release with clk_en low
    fall_asleep(1'b1, sleep_ok, text);
    cycles(SleepCycles);
    rises = clk_en_rises;
    rst_n = 1'b0;
    #0.5;
    sleep_ok &= asleep === 1'b0;
    reset_state("reset_while_asleep_clears");
    sleep = 1'b0;
    n_sel = 3'd1;
    cycles(8);
    @(negedge ref_clk);
    rst_n = 1'b1;
    done = 1'b0;
    for (int i = 0; i < CalCycles && !done; i++) begin
      @(posedge ref_clk);
      #0.001;
      done = !cal_busy && bias_en;
    end
    sleep_ok &= clk_en_rises == rises;
    wait_lock(0, LockCycles, locked);
    cycles(4);
    check("reset_while_asleep_recalibrates", sleep_ok && done && !cal_fail && cal_cycles <= CalLimit &&
          locked && p == 3'd1 && clk_en && clk_en_rise > lock_rise && clk_en_rise < lock_rise + RefNs + 0.1,
          $sformatf("%s, asleep %b after rst_n, calibration %0d cycles, clk_en low until lock %b, lock %0d at N = %0d",
                    text, asleep, cal_cycles, clk_en_rises == rises + 1, locked, 2 * (p + 4)));
    check_codes("reset_while_asleep_code_reaches", 0, 4);

    // sequencing monitors over the whole run
    check("asleep_outputs", sleep_errors == 0 && asleep_cycles > 0,
          $sformatf("%0d errors over %0d cycles asleep", sleep_errors, asleep_cycles));
    check("wait_before_first_trial", wait_errors == 0, $sformatf("%0d short waits", wait_errors));
    check("parked_whenever_hold", parked_errors == 0, $sformatf("%0d pulses while hold", parked_errors));
    check("clk_en_low_until_lock", gate_errors == 0, $sformatf("%0d rises of clk_en before lock", gate_errors));
    check("comp_clk_with_hold_low", comp_errors == 0 && comp_edges > 0,
          $sformatf("%0d errors over %0d rising edges", comp_errors, comp_edges));
    check("preset_at_least_16_cycles", preset_errors == 0 && releases > 0,
          $sformatf("%0d of %0d releases", preset_errors, releases));
    check("release_order", release_errors == 0 && step_releases > 0,
          $sformatf("%0d errors over %0d releases, %0d of them DVFS steps", release_errors, releases,
                    step_releases));

    $display("failures = %0d", failures);
    $display("calibration_cycles = %0d", first_cal_cycles);
    $display("tap_error = %0d", tap_worst);
    $finish(0);
  end

endmodule
