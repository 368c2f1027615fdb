`timescale 1ns/1fs

// tile-side driver of tavlok_ctrl for the gated-step bench: stored codes loaded by a backdoor, the
// loop ideal, and the reference fast except around the gated request
module tavlok_gated_top #(
  parameter real         RefNs     = 4.0,
  parameter real         FastNs    = 0.0625,
  parameter int unsigned RealAfter = 4,
  parameter real         OldOpenNs = 4.0,
  parameter real         NewOpenNs = 4.0,
  parameter logic [2:0]  OldSel    = 3'd0,
  parameter logic [2:0]  NewSel    = 3'd4,
  parameter real         OldVolts  = 0.35,
  parameter real         NewVolts  = 0.35,
  parameter real         Vdd       = 0.7,
  parameter logic [49:0] Stored    = 50'd0
) (
  input  logic       gate_en,
  output logic [3:0] band,
  output logic [2:0] p,
  output logic       hold,
  output logic [4:0] vsel,
  output logic       clk_en,
  output logic       rst_n,
  output logic       n_req,
  output logic       lock,
  output logic       done
);

  localparam int unsigned ResetCycles = 4;
  localparam real         DryLimitNs  = 20000.0;

  logic       ref_clk;
  logic       fast;
  logic       fb;
  logic       comp_out;
  logic [2:0] n_sel;
  logic       step_mode;
  logic       park, div_rst_n, lock_lost, cal_busy, cal_fail, bias_en, bad_request;
  logic       comp_clk, code_edge;
  logic [9:0] code_rdata;

  tavlok_ctrl u_ctrl (
    .ref_clk     (ref_clk),
    .rst_n       (rst_n),
    .fb          (fb),
    .up_wide     (1'b0),
    .dn_wide     (1'b0),
    .n_sel       (n_sel),
    .n_req       (n_req),
    .code_addr   (3'd0),
    .step_mode   (step_mode),
    .sleep       (1'b0),
    .comp_out    (comp_out),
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
    .asleep      (),
    .code_edge   (code_edge)
  );

  // ref stays inside Icarus; it runs at FastNs while the clock is gated or settled, and at the
  // real period from the request until the step's change has passed
  initial begin
    ref_clk = 1'b0;
    fast    = 1'b1;
  end
  always #((fast ? FastNs : RefNs) / 2) ref_clk = ~ref_clk;

  // ideal loop: one fb edge a reference cycle while the dividers run
  initial fb = 1'b0;
  always @(posedge ref_clk) if (div_rst_n === 1'b1) fb <= 1'b1;
  always @(negedge ref_clk) fb <= 1'b0;

  // comparator: the ideal loop sits at the lock voltage of the running N
  function automatic real tap_volts(input logic [4:0] tap);
    return Vdd * (0.2525 + 0.0065 * real'(tap)) / 0.7;
  endfunction

  always_comb comp_out = (((p == OldSel) ? OldVolts : NewVolts) > tap_volts(vsel));

  function automatic real now_ns();
    return $realtime;
  endfunction

  initial begin
    rst_n     = 1'b0;
    n_req     = 1'b0;
    n_sel     = OldSel;
    step_mode = 1'b0;
    done      = 1'b0;
    repeat (ResetCycles) @(posedge ref_clk);
    @(negedge ref_clk);
    rst_n = 1'b1;
    wait (u_ctrl.rst_sync_n === 1'b1);
    @(negedge ref_clk);

    // Backdoor: the state at the end of a calibration, in place of thousands of reference cycles
    // of it. StLoad then takes n_sel as its first request, as it does after a calibration.
    for (int address = 0; address < 5; address++) begin
      u_ctrl.u_code_regs.valid_q[address] = Stored[10 * (4 - address) + 9];
      u_ctrl.u_code_regs.pos_q[address]   = {Stored[10 * (4 - address) + 4 +: 5], 6'b100000};
      u_ctrl.u_code_regs.band_q[address]  = Stored[10 * (4 - address) +: 4];
    end
    u_ctrl.u_seq.state_q    = u_ctrl.u_seq.StLoad;
    u_ctrl.u_seq.bias_en_q  = 1'b1;
    u_ctrl.u_seq.cal_busy_q = 1'b0;
    u_ctrl.u_seq.cal_n_q    = 3'd4;
    u_ctrl.u_seq.p_q        = 3'd4;
    u_ctrl.u_seq.search_q   = 1'b0;

    // the first lock, then the old N's clock for a few cycles
    wait (lock === 1'b1 && clk_en === 1'b1);
    $display("first_lock_ns = %.4f", now_ns());
    #(OldOpenNs);

    // the gated request on the real reference
    @(posedge ref_clk);
    fast = 1'b0;
    @(negedge ref_clk);
    n_sel     = NewSel;
    step_mode = 1'b1;
    n_req     = 1'b1;
    $display("request_ns = %.4f", now_ns());
    @(negedge ref_clk);
    n_req = 1'b0;
    repeat (RealAfter) @(posedge ref_clk);
    fast = 1'b1;

    // lock at the new N after its hold, then its clock for a few cycles
    wait (hold === 1'b1);
    wait (hold === 1'b0);
    wait (lock === 1'b1 && clk_en === 1'b1);
    $display("second_lock_ns = %.4f", now_ns());
    #(NewOpenNs);
    done = 1'b1;
    $display("done_ns = %.4f", now_ns());
    if ($test$plusargs("dry")) $finish;
  end

  // alone in Icarus the reference would run for ever
  initial begin
    if ($test$plusargs("dry")) begin
      #(DryLimitNs);
      $display("dry_timeout = 1");
      $finish;
    end
  end

endmodule
