`timescale 1ns/1fs

// tile-side driver of tavlok_ctrl for the transistor dividers: the codes of an Icarus calibration
// pass are loaded by a backdoor, then each request waits for its code's feedback periods
module tavlok_divider_logic_top #(
  parameter real         RefNs   = 0.25,
  parameter int unsigned Steps   = 20,
  parameter int unsigned Periods = 2,
  parameter int unsigned Timeout = 160,
  parameter logic [62:0] Order   = 63'd0,
  parameter logic [24:0] Stored  = 25'd0
) (
  input  logic       fb,
  output logic [3:0] band,
  output logic [2:0] p,
  output logic       div_rst_n,
  output logic [2:0] n_sel,
  output logic       bad_request,
  output logic       done
);

  localparam int unsigned ResetCycles = 4;

  logic       ref_clk;
  logic       rst_n;
  logic       n_req;
  logic       hold, park, lock, lock_lost, cal_busy, cal_fail, bias_en;
  logic [4:0] vsel;
  logic [9:0] code_rdata;
  logic       comp_clk, clk_en, code_edge;
  int         fb_edges;

  tavlok_ctrl u_ctrl (
    .ref_clk     (ref_clk),
    .rst_n       (rst_n),
    .fb          (fb),
    .up_wide     (1'b0),
    .dn_wide     (1'b0),
    .n_sel       (n_sel),
    .n_req       (n_req),
    .code_addr   (3'd0),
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
    .step_mode   (1'b0),
    .sleep       (1'b0),
    .comp_out    (1'b0),
    .code_rdata  (code_rdata),
    .comp_clk    (comp_clk),
    .clk_en      (clk_en),
    .asleep      (),
    .code_edge   (code_edge)
  );

  // ref stays inside Icarus, since as a port each of its edges would cut an analog time step
  initial ref_clk = 1'b0;
  always #(RefNs / 2) ref_clk = ~ref_clk;

  // Order holds 21 codes, the first in the top three bits
  function automatic logic [2:0] code_at(int unsigned index);
    return Order[3 * (20 - index) +: 3];
  endfunction

  // fb periods of the running code, counted from its release
  always @(posedge fb) if (div_rst_n === 1'b1) fb_edges = fb_edges + 1;
  always @(negedge div_rst_n) fb_edges = 0;

  task automatic wait_periods();
    int unsigned waited;
    waited = 0;
    @(posedge div_rst_n);
    while (fb_edges < Periods + 1 && waited < Timeout) begin
      @(posedge ref_clk);
      waited++;
    end
  endtask

  initial begin
    rst_n    = 1'b0;
    n_req    = 1'b0;
    n_sel    = code_at(0);
    done     = 1'b0;
    fb_edges = 0;
    repeat (ResetCycles) @(posedge ref_clk);
    @(negedge ref_clk);
    rst_n = 1'b1;
    wait (u_ctrl.rst_sync_n === 1'b1);
    @(negedge ref_clk);

    // Backdoor: the state at the end of a calibration, in place of 3,300 reference cycles of it.
    // StLoad then takes n_sel as its first request, as it does after a calibration.
    for (int address = 0; address < 5; address++) begin
      u_ctrl.u_code_regs.valid_q[address] = Stored[5 * (4 - address) + 4];
      u_ctrl.u_code_regs.band_q[address]  = Stored[5 * (4 - address) +: 4];
    end
    u_ctrl.u_seq.state_q    = u_ctrl.u_seq.StLoad;
    u_ctrl.u_seq.bias_en_q  = 1'b1;
    u_ctrl.u_seq.cal_busy_q = 1'b0;
    u_ctrl.u_seq.cal_n_q    = 3'd4;
    u_ctrl.u_seq.p_q        = 3'd4;
    u_ctrl.u_seq.search_q   = 1'b0;

    // each request once the running code has shown its periods
    for (int unsigned step = 1; step <= Steps; step++) begin
      wait_periods();
      @(negedge ref_clk);
      n_sel = code_at(step);
      n_req = 1'b1;
      @(negedge ref_clk);
      n_req = 1'b0;
    end
    wait_periods();
    done = 1'b1;
  end

endmodule
