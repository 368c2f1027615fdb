`timescale 1ns/1ps

module tavlok_ctrl (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       fb,
  input  logic       up_wide,
  input  logic       dn_wide,
  input  logic [2:0] n_sel,
  input  logic       n_req,
  input  logic [2:0] code_addr,
  input  logic       step_mode,
  input  logic       sleep,
  input  logic       comp_out,
  output logic [3:0] band,
  output logic [2:0] p,
  output logic       hold,
  output logic       park,
  output logic       div_rst_n,
  output logic [4:0] vsel,
  output logic       bias_en,
  output logic       lock,
  output logic       lock_lost,
  output logic       cal_busy,
  output logic       cal_fail,
  output logic       bad_request,
  output logic [9:0] code_rdata,
  output logic       comp_clk,
  output logic       clk_en,
  output logic       asleep,
  output logic       code_edge
);

  localparam int unsigned CountWidth = 10;

  logic                  rst_sync_n;
  logic [1:0]            wide_sync;
  logic                  sleep_sync;
  logic                  sleep_gate;
  logic [CountWidth-1:0] fb_count;
  logic [2:0]            step_addr;
  logic [9:0]            step_code;
  logic                  code_write;
  logic [2:0]            code_write_addr;
  logic [3:0]            code_write_band;
  logic                  tap_write;
  logic                  tap_clear;
  logic [2:0]            tap_addr;
  logic                  shift_busy;
  logic                  park_rise;
  logic                  park_fall_q;
  logic                  run;
  logic                  accept;
  logic                  locked;
  logic                  read;
  logic                  track;
  logic                  abort;
  logic                  read_done;
  logic [4:0]            read_tap;
  logic                  load;
  logic [4:0]            load_tap;
  logic [4:0]            running_tap;
  logic                  probe_set;
  logic [4:0]            probe;
  logic                  move;
  logic                  move_up;
  logic [4:0]            move_from;
  logic                  move_mask;

  tavlok_reset_sync u_reset_sync (
    .clk_i  (ref_clk),
    .rst_ni (rst_n),
    .rst_no (rst_sync_n)
  );

  tavlok_sync #(
    .Width (2)
  ) u_wide_sync (
    .clk_i  (ref_clk),
    .rst_ni (rst_sync_n),
    .d_i    ({up_wide, dn_wide}),
    .q_o    (wide_sync)
  );

  tavlok_sync u_sleep_sync (
    .clk_i  (ref_clk),
    .rst_ni (rst_sync_n),
    .d_i    (sleep),
    .q_o    (sleep_sync)
  );

  tavlok_fb_counter #(
    .Width (CountWidth)
  ) u_fb_counter (
    .clk_ref_i (ref_clk),
    .clk_fb_i  (fb),
    .rst_ni    (rst_sync_n),
    .count_o   (fb_count)
  );

  tavlok_seq #(
    .CountWidth (CountWidth)
  ) u_seq (
    .clk_i         (ref_clk),
    .rst_ni        (rst_sync_n),
    .n_sel_i       (n_sel),
    .n_req_i       (n_req),
    .step_mode_i   (step_mode),
    .sleep_i       (sleep_sync),
    .lock_i        (locked),
    .fb_count_i    (fb_count),
    .step_addr_o   (step_addr),
    .step_code_i   (step_code),
    .write_o       (code_write),
    .write_addr_o  (code_write_addr),
    .write_band_o  (code_write_band),
    .tap_write_o   (tap_write),
    .tap_clear_o   (tap_clear),
    .tap_addr_o    (tap_addr),
    .shift_busy_i  (shift_busy),
    .read_o        (read),
    .track_o       (track),
    .abort_o       (abort),
    .read_done_i   (read_done),
    .load_o        (load),
    .load_tap_o    (load_tap),
    .tap_i         (running_tap),
    .probe_set_i   (probe_set),
    .probe_i       (probe),
    .band_o        (band),
    .p_o           (p),
    .hold_o        (hold),
    .park_o        (park_rise),
    .div_rst_no    (div_rst_n),
    .vsel_o        (vsel),
    .bias_en_o     (bias_en),
    .cal_busy_o    (cal_busy),
    .cal_fail_o    (cal_fail),
    .bad_request_o (bad_request),
    .clk_en_o      (clk_en),
    .asleep_o      (asleep),
    .sleep_gate_o  (sleep_gate),
    .run_o         (run),
    .accept_o      (accept)
  );

  tavlok_tap_track u_tap_track (
    .clk_i       (ref_clk),
    .rst_ni      (rst_sync_n),
    .read_i      (read),
    .track_i     (track),
    .abort_i     (abort),
    .load_i      (load),
    .load_tap_i  (load_tap),
    .comp_out_i  (comp_out),
    .comp_clk_o  (comp_clk),
    .probe_set_o (probe_set),
    .probe_o     (probe),
    .read_done_o (read_done),
    .read_tap_o  (read_tap),
    .move_o      (move),
    .move_up_o   (move_up),
    .move_from_o (move_from),
    .mask_o      (move_mask),
    .tap_o       (running_tap)
  );

  tavlok_code_regs u_code_regs (
    .clk_i        (ref_clk),
    .rst_ni       (rst_sync_n),
    .write_i      (code_write),
    .write_addr_i (code_write_addr),
    .write_band_i (code_write_band),
    .tap_write_i  (tap_write),
    .tap_clear_i  (tap_clear),
    .tap_addr_i   (tap_addr),
    .tap_i        (read_tap),
    .shift_i      (move),
    .shift_up_i   (move_up),
    .shift_from_i (move_from),
    .shift_addr_i (p),
    .shift_busy_o (shift_busy),
    .step_addr_i  (step_addr),
    .step_code_o  (step_code),
    .read_addr_i  (code_addr),
    .read_code_o  (code_rdata)
  );

  tavlok_lock_detect #(
    .CountWidth (CountWidth)
  ) u_lock_detect (
    .clk_i        (ref_clk),
    .rst_ni       (rst_sync_n),
    .enable_i     (run | sleep_gate),
    .mask_i       (hold | cal_busy | shift_busy | move_mask | sleep_gate),
    .clear_lost_i (accept),
    .wide_i       (|wide_sync),
    .fb_count_i   (fb_count),
    .lock_o       (locked),
    .lock_lost_o  (lock_lost)
  );

  // the loop also locks during calibration, which the tile does not see
  // lock is held through the two cycles of the sleep gate and falls with asleep
  assign lock = locked & (run | sleep_gate) & ~cal_busy;

  assign code_edge = bias_en & ~cal_busy & ((running_tap <= 5'd1) | (running_tap >= 5'd30));

  // park rises with hold on a rising edge and falls on the falling edge after hold is released,
  // and the two flops overlap to keep their OR free of a gap across the step
  always_ff @(negedge ref_clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      park_fall_q <= 1'b1;
    end else begin
      park_fall_q <= park_rise;
    end
  end

  assign park = park_rise | park_fall_q;

endmodule
