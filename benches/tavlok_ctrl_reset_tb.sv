`timescale 1ns/1ps

module tavlok_ctrl_reset_tb;

  localparam real RefNs  = 4.0;
  localparam int  Resets = 300;
  // released long enough for calibration to end, so that sleep is taken and some resets fall asleep
  localparam int  LongResets = 16;
  localparam int  CalCycles  = 7400;

  logic       ref_clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       fb = 1'b0;
  logic       up_wide = 1'b0;
  logic       dn_wide = 1'b0;
  logic [2:0] n_sel = 3'd0;
  logic       n_req = 1'b0;
  logic [2:0] code_addr = 3'd0;
  logic       step_mode = 1'b0;
  logic       comp_out = 1'b0;
  logic       sleep = 1'b0;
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

  wire [44:0] outputs = {band, p, hold, park, div_rst_n, vsel, bias_en, lock, lock_lost, cal_busy,
                         cal_fail, bad_request, code_rdata, comp_clk, clk_en, asleep, code_edge};

  int  seed = 7;
  int  unknowns = 0;
  int  samples = 0;
  bit  checking = 1'b0;
  int  asleep_resets = 0;

  function automatic int unsigned draw(input int unsigned modulus);
    return $urandom(seed) % modulus;
  endfunction

  // sampled on both reference edges and on every input change
  always @(ref_clk or fb or n_sel or n_req or code_addr or up_wide or dn_wide or step_mode or comp_out or
           sleep or rst_n) begin
    if (checking) begin
      #0.1;
      samples++;
      if ($isunknown(outputs)) unknowns++;
    end
  end

  // random feedback edges, 0.5 to 3 ns apart
  initial begin
    forever begin
      #(0.5 + draw(2500) / 1000.0);
      fb = ~fb;
    end
  end

  // random control inputs on the falling reference edge
  always @(negedge ref_clk) begin
    up_wide   <= draw(2);
    dn_wide   <= draw(2);
    n_sel     <= draw(8);
    n_req     <= draw(16) == 0;
    code_addr <= draw(8);
    step_mode <= draw(2);
  end

  // comparator decisions at any phase of the reference
  initial begin
    forever begin
      #(1.0 + draw(9000) / 1000.0);
      comp_out = draw(2);
    end
  end

  // sleep at any phase of the reference, held for 1 to 400 ns
  initial begin
    forever begin
      #(1.0 + draw(400000) / 1000.0);
      sleep = draw(2);
    end
  end

  initial begin
    #1.0;
    for (int i = 0; i < Resets; i++) begin
      #(draw(4000) / 1000.0);
      rst_n = 1'b0;
      checking = 1'b1;
      #(RefNs * (1 + draw(8)));
      rst_n = 1'b1;
      #(RefNs * (8 + draw(400)));
    end
    for (int i = 0; i < LongResets; i++) begin
      #(draw(4000) / 1000.0);
      if (asleep === 1'b1) asleep_resets++;
      rst_n = 1'b0;
      #(RefNs * (1 + draw(8)));
      rst_n = 1'b1;
      #(RefNs * (CalCycles + draw(2000)));
    end
    checking = 1'b0;
    if (unknowns == 0 && samples > 0) $display("PASS outputs_known_after_reset: %0d samples", samples);
    else $display("FAIL outputs_known_after_reset: %0d of %0d samples unknown", unknowns, samples);
    if (asleep_resets > 0) $display("PASS resets_while_asleep: %0d of %0d", asleep_resets, LongResets);
    else $display("FAIL resets_while_asleep: none of %0d", LongResets);
    $display("reset_unknowns = %0d", unknowns);
    $finish(0);
  end

endmodule
