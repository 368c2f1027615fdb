`timescale 1ns/1ps

// tile-side driver of tavlok_ctrl for the behavioural loop
module tavlok_model_top #(
  parameter int unsigned Move     = 0,
  parameter int unsigned CalAllow = 7200,
  parameter int unsigned LockWait = 250,
  parameter int unsigned Spacing  = 300,
  parameter int unsigned Settle   = 250,
  parameter int unsigned Tail     = 0,
  parameter int unsigned Wakes    = 5,
  parameter int unsigned Asleep   = 32,
  parameter int unsigned WakeWait = 450
) (
  input  logic       ref_clk,
  input  logic       fb,
  input  logic       up_wide,
  input  logic       dn_wide,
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
  output logic       comp_clk,
  output logic       clk_en,
  output logic       code_edge,
  output logic       n_req,
  output logic       supply_move,
  output logic       drift_move,
  output logic       done,
  output logic [4:0] valid,
  output logic       sleep,
  output logic       asleep,
  output logic       drift_flip
);

  localparam int unsigned ResetCycles = 8;
  localparam int unsigned Steps = 20;

  typedef enum logic [3:0] {Reset, Calibrate, ReadCodes, FirstLock, Switch, Request, Wait, Sleep, Awake,
                            Finish} state_e;

  // run 0: twenty running steps, a quiet tail at N = 16, then the twenty steps gated.
  // run 1: codes stored at the other supply end, the supply moved to the corner's own and twenty
  // steps, then the ring moved to the other temperature end and twenty steps more.
  // Both runs end with a wake to each N, alternately running and gated, requested while asleep. In
  // run 1 the ring's fit moves between the temperature ends during each sleep, with no tracking.

  state_e      state_q;
  logic        rst_n;
  logic [2:0]  n_sel;
  logic [2:0]  code_addr;
  logic [9:0]  code_rdata;
  logic [15:0] count_q;
  logic [4:0]  step_q;
  logic        pass_q;
  logic        step_mode_q;
  logic        seen_busy_q;
  logic [2:0]  wake_q;

  tavlok_ctrl u_ctrl (
    .ref_clk     (ref_clk),
    .rst_n       (rst_n),
    .fb          (fb),
    .up_wide     (up_wide),
    .dn_wide     (dn_wide),
    .n_sel       (n_sel),
    .n_req       (n_req),
    .code_addr   (code_addr),
    .step_mode   (step_mode_q),
    .comp_out    (comp_out),
    .sleep       (sleep),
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
    .code_rdata  (code_rdata),
    .comp_clk    (comp_clk),
    .clk_en      (clk_en),
    .asleep      (asleep),
    .code_edge   (code_edge)
  );

  // every ordered pair of distinct codes once, an Euler circuit of the complete graph that starts
  // and ends at N = 16, so the tail runs at the top frequency:
  // 4 3 4 2 4 1 4 0 3 2 3 1 3 0 2 1 2 0 1 0 4
  function automatic logic [2:0] code_at(int unsigned index);
    logic [62:0] twenty;
    twenty = {3'd4, 3'd3, 3'd4, 3'd2, 3'd4, 3'd1, 3'd4, 3'd0, 3'd3, 3'd2, 3'd3, 3'd1, 3'd3, 3'd0, 3'd2, 3'd1,
              3'd2, 3'd0, 3'd1, 3'd0, 3'd4};
    return twenty[3 * (20 - index) +: 3];
  endfunction

  initial begin
    state_q     = Reset;
    rst_n       = 1'b0;
    n_sel       = code_at(0);
    n_req       = 1'b0;
    code_addr   = 3'd0;
    count_q     = '0;
    step_q      = '0;
    pass_q      = 1'b0;
    step_mode_q = 1'b0;
    seen_busy_q = 1'b0;
    wake_q      = '0;
    sleep       = 1'b0;
    drift_flip  = 1'b0;
    supply_move = 1'b0;
    drift_move  = 1'b0;
    done        = 1'b0;
    valid       = '0;
  end

  always @(posedge ref_clk) begin
    count_q <= count_q + 1'b1;
    n_req   <= 1'b0;
    if (cal_busy) seen_busy_q <= 1'b1;

    case (state_q)
      Reset: if (count_q == ResetCycles) begin
        rst_n   <= 1'b1;
        count_q <= '0;
        state_q <= Calibrate;
      end

      // fixed waits, so that the run ends at a time known ahead; a calibration that outlasts its
      // allowance delays the end, and the bench reports the run as cut short
      Calibrate: if (count_q >= CalAllow && seen_busy_q && !cal_busy) begin
        count_q <= '0;
        state_q <= ReadCodes;
      end

      // two cycles an address, the read data sampled on the second
      ReadCodes: begin
        code_addr <= count_q[3:1];
        if (count_q[0] && count_q[3:1] < 5) valid[count_q[3:1]] <= code_rdata[9];
        if (count_q == 11) begin
          count_q <= '0;
          state_q <= FirstLock;
        end
      end

      // the moved run shifts the supply, and the oscillator's fit with it, while tracking follows
      FirstLock: if (count_q == LockWait) begin
        count_q <= '0;
        state_q <= (Move == 0) ? Request : Switch;
        if (Move != 0) supply_move <= 1'b1;
      end

      Switch: if (count_q == Settle) begin
        count_q <= '0;
        state_q <= Request;
      end

      Request: begin
        step_q  <= step_q + 1'b1;
        n_sel   <= code_at(step_q + 1);
        n_req   <= 1'b1;
        count_q <= '0;
        state_q <= Wait;
      end

      // the first pass ends with the tail, or with the temperature move and its settling
      Wait: begin
        if (Move != 0 && !pass_q && step_q == Steps && count_q == Spacing) drift_move <= 1'b1;
        if (count_q == ((step_q == Steps && !pass_q) ? Spacing + ((Move == 0) ? Tail : Settle) : Spacing)) begin
          count_q <= '0;
          state_q <= Request;
          if (step_q == Steps) begin
            step_q <= '0;
            pass_q <= 1'b1;
            if (pass_q) state_q <= Sleep;
            else if (Move == 0) step_mode_q <= 1'b1;
          end
        end
      end

      // the fit flips once asleep, and the request comes after the flip's ramp
      Sleep: begin
        sleep <= 1'b1;
        step_mode_q <= wake_q[0];
        if (Move != 0 && count_q == 8) drift_flip <= ~drift_flip;
        if (count_q == Asleep - 8) begin
          n_sel <= wake_q;
          n_req <= 1'b1;
        end
        if (count_q == Asleep) begin
          sleep   <= 1'b0;
          count_q <= '0;
          state_q <= Awake;
        end
      end

      Awake: if (count_q == WakeWait) begin
        count_q <= '0;
        wake_q  <= wake_q + 1'b1;
        if (wake_q == 3'(Wakes - 1)) state_q <= Finish;
        else state_q <= Sleep;
      end

      Finish: done <= 1'b1;

      default: ;
    endcase
  end

endmodule
