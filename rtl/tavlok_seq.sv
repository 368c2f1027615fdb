`timescale 1ns/1ps

module tavlok_seq #(
  parameter int unsigned CountWidth = 10
) (
  input  logic                  clk_i,
  input  logic                  rst_ni,
  input  logic [2:0]            n_sel_i,
  input  logic                  n_req_i,
  input  logic                  step_mode_i,
  input  logic                  sleep_i,
  input  logic                  lock_i,
  input  logic [CountWidth-1:0] fb_count_i,
  output logic [2:0]            step_addr_o,
  input  logic [9:0]            step_code_i,
  output logic                  write_o,
  output logic [2:0]            write_addr_o,
  output logic [3:0]            write_band_o,
  output logic                  tap_write_o,
  output logic                  tap_clear_o,
  output logic [2:0]            tap_addr_o,
  input  logic                  shift_busy_i,
  output logic                  read_o,
  output logic                  track_o,
  output logic                  abort_o,
  input  logic                  read_done_i,
  output logic                  load_o,
  output logic [4:0]            load_tap_o,
  input  logic [4:0]            tap_i,
  input  logic                  probe_set_i,
  input  logic [4:0]            probe_i,
  output logic [3:0]            band_o,
  output logic [2:0]            p_o,
  output logic                  hold_o,
  output logic                  park_o,
  output logic                  div_rst_no,
  output logic [4:0]            vsel_o,
  output logic                  bias_en_o,
  output logic                  cal_busy_o,
  output logic                  cal_fail_o,
  output logic                  bad_request_o,
  output logic                  clk_en_o,
  output logic                  asleep_o,
  output logic                  sleep_gate_o,
  output logic                  run_o,
  output logic                  accept_o
);

  localparam int unsigned StartWait  = 64;
  localparam int unsigned Preset     = 16;
  localparam int unsigned Window     = 64;
  localparam int unsigned NumCodes   = 5;
  localparam int unsigned Bands      = 16;
  localparam int unsigned Gate       = 2;
  localparam int unsigned Reload     = 2;
  localparam int unsigned LockLimit  = 1024;
  localparam int unsigned Settle     = 128;
  localparam int unsigned TimerWidth = 11;
  localparam logic [CountWidth-1:0] Target = CountWidth'(Window);

  localparam logic [4:0] TapLow    = 5'd3;
  localparam logic [4:0] TapMiddle = 5'd15;
  localparam logic [4:0] TapHigh   = 5'd27;

  typedef enum logic [4:0] {
    StWait,
    StTrialHold,
    StTrialCount,
    StCalDecide,
    StReadHold,
    StRun,
    StSettle,
    StRead,
    StTrack,
    StLoad,
    StIdle,
    StGate,
    StStepHold,
    StKeep,
    StKeepLoad,
    StSleepGate,
    StAsleep,
    StWake
  } state_e;

  state_e state_q, state_d;

  logic [TimerWidth-1:0] timer_q, timer_d;
  logic [3:0]            band_q, band_d;
  logic [2:0]            p_q, p_d;
  logic                  hold_q, hold_d;
  logic                  park_q, park_d;
  logic                  div_rst_nq, div_rst_nd;
  logic [4:0]            vsel_q, vsel_d;
  logic                  bias_en_q, bias_en_d;
  logic                  cal_busy_q, cal_busy_d;
  logic                  cal_fail_q, cal_fail_d;
  logic                  bad_request_q, bad_request_d;
  logic                  clk_en_q, clk_en_d;
  logic                  asleep_q, asleep_d;

  // step in progress and a request held over a tracking move
  logic [3:0]            next_band_q, next_band_d;
  logic [2:0]            next_p_q, next_p_d;
  logic [4:0]            next_tap_q, next_tap_d;
  logic                  pending_q, pending_d;
  logic [2:0]            pending_sel_q, pending_sel_d;

  // N of the last accepted request, or of a valid request while asleep, taken at wake
  logic                  wake_valid_q, wake_valid_d;
  logic [2:0]            wake_sel_q, wake_sel_d;

  // band search
  logic [2:0]            cal_n_q, cal_n_d;
  logic                  search_q, search_d;
  logic [4:0]            low_q, low_d;
  logic [4:0]            high_q, high_d;
  logic                  candidate_q, candidate_d;
  logic                  tap_high_q, tap_high_d;
  logic [CountWidth-1:0] start_q, start_d;
  logic [1:0][CountWidth-1:0] low_count_q, low_count_d;
  logic [1:0][CountWidth-1:0] high_count_q, high_count_d;

  logic [CountWidth-1:0] trial_count;
  logic [4:0]            next_low, next_high;
  logic [3:0]            next_middle;
  logic [3:0]            upper_code, lower_code, request_band;
  logic [4:0]            request_tap;
  logic                  code_valid;
  logic [2:0]            request_sel;
  logic                  request;
  logic                  requests_open;
  logic                  loop_runs;
  logic                  has_upper;
  logic [4:0]            upper_band;
  logic [1:0]            candidate_valid;
  logic [1:0]            reaches;
  logic [1:0][CountWidth-1:0] margin;
  logic                  choice;
  logic                  request_valid;
  logic                  sleeping;
  logic                  sleep_take;
  logic                  wake_take;

  assign trial_count = fb_count_i - start_q;
  assign sleeping    = (state_q == StSleepGate) || (state_q == StAsleep) || (state_q == StWake);
  assign wake_take   = (state_q == StWake) && (timer_q == TimerWidth'(StartWait - 1)) && !n_req_i &&
                       !sleep_i;
  assign request     = n_req_i | pending_q | wake_take;
  assign request_sel = wake_take ? wake_sel_q : ((pending_q && !n_req_i) ? pending_sel_q : n_sel_i);
  assign step_addr_o = (cal_busy_q && state_q != StLoad) ? cal_n_q : request_sel;
  assign request_valid = (request_sel < 3'(NumCodes)) && step_code_i[9] && (wake_valid_q || !wake_take);
  assign request_tap   = step_code_i[8:4];
  assign code_valid    = step_code_i[9];
  assign loop_runs     = (state_q == StRun) || (state_q == StSettle) || (state_q == StRead) ||
                         (state_q == StTrack);
  assign requests_open = !cal_busy_q && (loop_runs || state_q == StIdle || state_q == StGate ||
                                         state_q == StStepHold || state_q == StKeep ||
                                         state_q == StKeepLoad || wake_take);

  // sleep waits for the end of calibration, so that a full set of codes exists at wake, and
  // otherwise interrupts any state, a step included
  assign sleep_take = sleep_i && !cal_busy_q && state_q != StWait && state_q != StSleepGate &&
                      state_q != StAsleep;

  // the bracketing bands are the lowest band that counts at least the target (upper_band) and
  // the band below it, and only one exists when every band is fast (0) or every band is slow (16)
  assign upper_band = low_q;
  assign has_upper       = (upper_band != 5'(Bands));
  assign candidate_valid = {has_upper, upper_band != 5'd0};
  assign upper_code      = upper_band[3:0];
  assign lower_code      = 4'(upper_band - 5'd1);
  assign request_band    = step_code_i[3:0];

  // next search interval
  assign next_low    = (trial_count >= Target) ? low_q : 5'(band_q) + 5'd1;
  assign next_high   = (trial_count >= Target) ? 5'(band_q) : high_q;
  assign next_middle = 4'((next_low + next_high) >> 1);

  // reach at the outer taps, with the margin on the short side
  for (genvar i = 0; i < 2; i++) begin : g_reach
    assign reaches[i] = candidate_valid[i] && (low_count_q[i] <= Target) &&
                        (high_count_q[i] >= Target);
    assign margin[i]  = ((Target - low_count_q[i]) < (high_count_q[i] - Target)) ?
                        (Target - low_count_q[i]) : (high_count_q[i] - Target);
  end

  assign choice = (reaches == 2'b11) ? (margin[1] > margin[0]) : reaches[1];

  always_comb begin
    state_d       = state_q;
    timer_d       = timer_q;
    band_d        = band_q;
    p_d           = p_q;
    hold_d        = hold_q;
    park_d        = park_q;
    div_rst_nd    = div_rst_nq;
    vsel_d        = vsel_q;
    bias_en_d     = bias_en_q;
    cal_busy_d    = cal_busy_q;
    cal_fail_d    = cal_fail_q;
    bad_request_d = bad_request_q;
    clk_en_d      = clk_en_q;
    asleep_d      = asleep_q;
    wake_valid_d  = wake_valid_q;
    wake_sel_d    = wake_sel_q;
    next_band_d   = next_band_q;
    next_p_d      = next_p_q;
    next_tap_d    = next_tap_q;
    pending_d     = pending_q;
    pending_sel_d = pending_sel_q;
    cal_n_d       = cal_n_q;
    search_d      = search_q;
    low_d         = low_q;
    high_d        = high_q;
    candidate_d   = candidate_q;
    tap_high_d    = tap_high_q;
    start_d       = start_q;
    low_count_d   = low_count_q;
    high_count_d  = high_count_q;
    write_o       = 1'b0;
    write_addr_o  = cal_n_q;
    write_band_o  = choice ? upper_code : lower_code;
    tap_write_o   = 1'b0;
    tap_clear_o   = 1'b0;
    tap_addr_o    = cal_busy_q ? cal_n_q : p_q;
    read_o        = 1'b0;
    abort_o       = 1'b0;
    load_o        = 1'b0;
    load_tap_o    = next_tap_q;
    accept_o      = 1'b0;

    // comparator probe taps while a read or tracking runs
    if (probe_set_i) vsel_d = probe_i;

    case (state_q)
      // bias enable and power-up wait
      StWait: begin
        bias_en_d  = 1'b1;
        cal_busy_d = 1'b1;
        if (bias_en_q) begin
          timer_d = timer_q + 1'b1;
          if (timer_q == TimerWidth'(StartWait - 1)) begin
            state_d  = StTrialHold;
            timer_d  = '0;
            cal_n_d  = '0;
            search_d = 1'b1;
            low_d    = '0;
            high_d   = 5'(Bands);
            band_d   = 4'(Bands / 2);
            p_d      = '0;
            vsel_d   = TapMiddle;
          end
        end
      end

      // Vctrl preset on the tap, dividers in reset
      StTrialHold: begin
        timer_d = timer_q + 1'b1;
        if (timer_q == TimerWidth'(Preset - 1)) begin
          state_d    = StTrialCount;
          timer_d    = '0;
          hold_d     = 1'b0;
          div_rst_nd = 1'b1;
        end
      end

      // the window opens on the second cycle after release, so that the first fb edge after the
      // divider restart falls before it whatever the divider's start-up delay
      StTrialCount: begin
        timer_d = timer_q + 1'b1;
        if (timer_q == TimerWidth'(1)) begin
          start_d = fb_count_i;
        end
        if (timer_q == TimerWidth'(Window + 1)) begin
          state_d    = StTrialHold;
          timer_d    = '0;
          hold_d     = 1'b1;
          div_rst_nd = 1'b0;
          if (search_q) begin
            low_d  = next_low;
            high_d = next_high;
            if (next_low == next_high) begin
              search_d    = 1'b0;
              candidate_d = (next_low == 5'd0);
              tap_high_d  = 1'b0;
              band_d      = (next_low == 5'd0) ? 4'd0 : 4'(next_low - 5'd1);
              vsel_d      = TapLow;
            end else begin
              band_d = next_middle;
            end
          end else if (!tap_high_q) begin
            low_count_d[candidate_q] = trial_count;
            tap_high_d = 1'b1;
            vsel_d     = TapHigh;
          end else begin
            high_count_d[candidate_q] = trial_count;
            if (!candidate_q && has_upper) begin
              candidate_d = 1'b1;
              tap_high_d  = 1'b0;
              band_d      = upper_code;
              vsel_d      = TapLow;
            end else begin
              state_d = StCalDecide;
            end
          end
        end
      end

      // store the band with the larger margin, or flag this N
      StCalDecide: begin
        if (reaches != 2'b00) begin
          write_o = 1'b1;
        end else begin
          cal_fail_d = 1'b1;
        end
        if (cal_n_q == 3'(NumCodes - 1)) begin
          state_d = StReadHold;
          timer_d = '0;
          cal_n_d = '0;
        end else begin
          state_d  = StTrialHold;
          cal_n_d  = cal_n_q + 1'b1;
          p_d      = cal_n_q + 1'b1;
          search_d = 1'b1;
          low_d    = '0;
          high_d   = 5'(Bands);
          band_d   = 4'(Bands / 2);
          vsel_d   = TapMiddle;
        end
      end

      // each stored band locked once, with the clock gated, and its tap read
      StReadHold: begin
        timer_d = timer_q + 1'b1;
        if (timer_q == '0) begin
          band_d     = request_band;
          p_d        = cal_n_q;
          vsel_d     = TapMiddle;
          hold_d     = 1'b1;
          park_d     = 1'b1;
          div_rst_nd = 1'b0;
          if (!code_valid) begin
            timer_d = '0;
            if (cal_n_q == 3'(NumCodes - 1)) begin
              state_d = StLoad;
            end else begin
              cal_n_d = cal_n_q + 1'b1;
            end
          end
        end else if (timer_q == TimerWidth'(Preset)) begin
          state_d    = StRun;
          timer_d    = '0;
          hold_d     = 1'b0;
          park_d     = 1'b0;
          div_rst_nd = 1'b1;
        end
      end

      // lock after a release, bounded during calibration only
      StRun: begin
        timer_d = timer_q + 1'b1;
        if (lock_i) begin
          state_d = StSettle;
          timer_d = '0;
          if (!cal_busy_q) clk_en_d = 1'b1;
        end else if (cal_busy_q && timer_q == TimerWidth'(LockLimit - 1)) begin
          tap_clear_o = 1'b1;
          cal_fail_d  = 1'b1;
          timer_d     = '0;
          if (cal_n_q == 3'(NumCodes - 1)) begin
            state_d = StLoad;
          end else begin
            state_d = StReadHold;
            cal_n_d = cal_n_q + 1'b1;
          end
        end
      end

      StSettle: begin
        timer_d = timer_q + 1'b1;
        if (timer_q == TimerWidth'(Settle - 1)) begin
          state_d = StRead;
          timer_d = '0;
          read_o  = 1'b1;
        end
      end

      // the read's tap is stored with no shift of the other codes, and tracking starts from it
      StRead: begin
        if (read_done_i) begin
          tap_write_o = 1'b1;
          if (!cal_busy_q) begin
            state_d = StTrack;
          end else if (cal_n_q == 3'(NumCodes - 1)) begin
            state_d = StLoad;
          end else begin
            state_d = StReadHold;
            timer_d = '0;
            cal_n_d = cal_n_q + 1'b1;
          end
        end
      end

      // a lost lock stops the read or the tracking until lock is back
      StTrack: ;

      // gated step: the settings follow clk_en's fall by two cycles
      StGate: begin
        timer_d = timer_q + 1'b1;
        if (timer_q == TimerWidth'(Gate - 1)) begin
          state_d    = StStepHold;
          timer_d    = '0;
          band_d     = next_band_q;
          p_d        = next_p_q;
          vsel_d     = next_tap_q;
          hold_d     = 1'b1;
          park_d     = 1'b1;
          div_rst_nd = 1'b0;
          load_o     = 1'b1;
        end
      end

      // DVFS preset, released on a rising edge
      StStepHold: begin
        timer_d = timer_q + 1'b1;
        if (timer_q == TimerWidth'(Preset - 1)) begin
          state_d    = StRun;
          timer_d    = '0;
          hold_d     = 1'b0;
          park_d     = 1'b0;
          div_rst_nd = 1'b1;
        end
      end

      // running step to a lower tap: Vctrl falls on the old band first, because the new band at the
      // old Vctrl would run the clock above both targets until the preset had moved the filter
      StKeep: begin
        timer_d = timer_q + 1'b1;
        if (timer_q == TimerWidth'(Preset - 1)) begin
          state_d = StKeepLoad;
          timer_d = '0;
          band_d  = next_band_q;
          p_d     = next_p_q;
          load_o  = 1'b1;
        end
      end

      StKeepLoad: begin
        timer_d = timer_q + 1'b1;
        if (timer_q == TimerWidth'(Reload - 1)) begin
          state_d    = StRun;
          timer_d    = '0;
          hold_d     = 1'b0;
          park_d     = 1'b0;
          div_rst_nd = 1'b1;
        end
      end

      // cal_busy falls with the first load, after the last read's lock has been dropped
      StLoad: cal_busy_d = 1'b0;

      StIdle: ;

      // clock gated first, then bias off, dividers in reset and hold open, so that Vctrl stays on
      // the filter with the pump parked
      StSleepGate: begin
        timer_d = timer_q + 1'b1;
        if (timer_q == TimerWidth'(Gate - 1)) begin
          state_d    = StAsleep;
          timer_d    = '0;
          asleep_d   = 1'b1;
          bias_en_d  = 1'b0;
          hold_d     = 1'b0;
          park_d     = 1'b1;
          div_rst_nd = 1'b0;
        end
      end

      StAsleep: begin
        if (!sleep_i) begin
          state_d   = StWake;
          timer_d   = '0;
          asleep_d  = 1'b0;
          bias_en_d = 1'b1;
        end
      end

      // bias settle as after reset, then a step to the wake target in the mode on the pins
      StWake: begin
        if (timer_q != TimerWidth'(StartWait - 1)) timer_d = timer_q + 1'b1;
      end

      default: state_d = StIdle;
    endcase

    if (!cal_busy_q && !lock_i && (state_q == StSettle || state_q == StRead || state_q == StTrack)) begin
      state_d = StRun;
      timer_d = '0;
      abort_o = 1'b1;
    end

    // requests are ignored during calibration, and n_sel is loaded once the last code is stored
    if ((request && requests_open) || state_q == StLoad) begin
      // a request that comes while a tracking move is applied to the stored taps waits for the
      // move, at most five cycles, so that its preset tap includes it
      if (shift_busy_i) begin
        pending_d     = 1'b1;
        pending_sel_d = request_sel;
      end else if (request_valid) begin
        // a tap read that a settled lock starts in this cycle gives way to the step, since the
        // read would otherwise run on through the preset and drive vsel with its probe taps
        accept_o      = 1'b1;
        abort_o       = 1'b1;
        read_o        = 1'b0;
        bad_request_d = 1'b0;
        pending_d     = 1'b0;
        wake_valid_d  = 1'b1;
        wake_sel_d    = request_sel;
        timer_d       = '0;
        next_band_d   = request_band;
        next_p_d      = request_sel;
        next_tap_d    = request_tap;
        load_tap_o    = request_tap;
        if (step_mode_i) begin
          // gated, also when a step is in progress: the clock stops at once
          state_d  = StGate;
          clk_en_d = 1'b0;
        end else if (clk_en_q && request_tap < tap_i) begin
          state_d    = StKeep;
          vsel_d     = request_tap;
          hold_d     = 1'b1;
          park_d     = 1'b1;
          div_rst_nd = 1'b0;
        end else begin
          // running step to a tap at or above the running one, and every step while the clock is
          // stopped by a gated step or by calibration, whose gate then opens at lock
          state_d    = StStepHold;
          band_d     = request_band;
          p_d        = request_sel;
          vsel_d     = request_tap;
          hold_d     = 1'b1;
          park_d     = 1'b1;
          div_rst_nd = 1'b0;
          load_o     = 1'b1;
        end
      end else begin
        bad_request_d = 1'b1;
        pending_d     = 1'b0;
        if (state_q == StLoad || wake_take) state_d = StIdle;
      end
    end

    // requests while asleep only move the wake target, and one for an N without a code leaves it
    if (request && sleeping && !wake_take) begin
      pending_d = 1'b0;
      if (request_valid) begin
        bad_request_d = 1'b0;
        wake_valid_d  = 1'b1;
        wake_sel_d    = request_sel;
      end else begin
        bad_request_d = 1'b1;
      end
    end

    if (sleep_take) begin
      state_d  = StSleepGate;
      timer_d  = '0;
      clk_en_d = 1'b0;
      abort_o  = 1'b1;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q       <= StWait;
      timer_q       <= '0;
      band_q        <= '0;
      p_q           <= '0;
      hold_q        <= 1'b1;
      park_q        <= 1'b1;
      div_rst_nq    <= 1'b0;
      vsel_q        <= TapMiddle;
      bias_en_q     <= 1'b0;
      cal_busy_q    <= 1'b0;
      cal_fail_q    <= 1'b0;
      bad_request_q <= 1'b0;
      clk_en_q      <= 1'b0;
      asleep_q      <= 1'b0;
      wake_valid_q  <= 1'b0;
      wake_sel_q    <= '0;
      next_band_q   <= '0;
      next_p_q      <= '0;
      next_tap_q    <= TapMiddle;
      pending_q     <= 1'b0;
      pending_sel_q <= '0;
      cal_n_q       <= '0;
      search_q      <= 1'b1;
      low_q         <= '0;
      high_q        <= 5'(Bands);
      candidate_q   <= 1'b0;
      tap_high_q    <= 1'b0;
      start_q       <= '0;
      low_count_q   <= '0;
      high_count_q  <= '0;
    end else begin
      state_q       <= state_d;
      timer_q       <= timer_d;
      band_q        <= band_d;
      p_q           <= p_d;
      hold_q        <= hold_d;
      park_q        <= park_d;
      div_rst_nq    <= div_rst_nd;
      vsel_q        <= vsel_d;
      bias_en_q     <= bias_en_d;
      cal_busy_q    <= cal_busy_d;
      cal_fail_q    <= cal_fail_d;
      bad_request_q <= bad_request_d;
      clk_en_q      <= clk_en_d;
      asleep_q      <= asleep_d;
      wake_valid_q  <= wake_valid_d;
      wake_sel_q    <= wake_sel_d;
      next_band_q   <= next_band_d;
      next_p_q      <= next_p_d;
      next_tap_q    <= next_tap_d;
      pending_q     <= pending_d;
      pending_sel_q <= pending_sel_d;
      cal_n_q       <= cal_n_d;
      search_q      <= search_d;
      low_q         <= low_d;
      high_q        <= high_d;
      candidate_q   <= candidate_d;
      tap_high_q    <= tap_high_d;
      start_q       <= start_d;
      low_count_q   <= low_count_d;
      high_count_q  <= high_count_d;
    end
  end

  assign band_o        = band_q;
  assign p_o           = p_q;
  assign hold_o        = hold_q;
  assign park_o        = park_q;
  assign div_rst_no    = div_rst_nq;
  assign vsel_o        = vsel_q;
  assign bias_en_o     = bias_en_q;
  assign cal_busy_o    = cal_busy_q;
  assign cal_fail_o    = cal_fail_q;
  assign bad_request_o = bad_request_q;
  assign clk_en_o      = clk_en_q;
  assign asleep_o      = asleep_q;
  assign sleep_gate_o  = (state_q == StSleepGate);
  assign run_o         = loop_runs;
  assign track_o       = (state_q == StTrack) && lock_i;

endmodule
