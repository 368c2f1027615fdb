`timescale 1ns/1ps

// cold start of tavlok_ctrl against the real-number loop model, printing the stored codes
module tavlok_calibrate_tb;

  localparam real RefNs     = 4.0;
  localparam int  CalCycles = 9000;

  logic       ref_clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [2:0] code_addr = 3'd0;
  logic       fb, up, dn, up_wide, dn_wide, comp_out;
  logic [3:0] band;
  logic [2:0] p;
  logic       hold, park, div_rst_n, bias_en;
  logic [4:0] vsel;
  logic       lock, lock_lost, cal_busy, cal_fail, bad_request;
  logic [9:0] code_rdata;
  logic       comp_clk, clk_en, code_edge;

  always #(RefNs / 2) ref_clk = ~ref_clk;

  tavlok_ctrl u_dut (
    .ref_clk     (ref_clk),
    .rst_n       (rst_n),
    .fb          (fb),
    .up_wide     (up_wide),
    .dn_wide     (dn_wide),
    .n_sel       (3'd0),
    .n_req       (1'b0),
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
    .step_mode   (1'b0),
    .sleep       (1'b0),
    .comp_out    (comp_out),
    .code_rdata  (code_rdata),
    .comp_clk    (comp_clk),
    .clk_en      (clk_en),
    .asleep      (),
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

  initial begin
    int cycles;
    repeat (8) @(posedge ref_clk);
    @(negedge ref_clk);
    rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);
    cycles = 0;
    while (!(cal_busy === 1'b0 && bias_en === 1'b1) && cycles < CalCycles) begin
      @(posedge ref_clk);
      cycles++;
    end
    if (cycles >= CalCycles) begin
      $display("calibration_timeout = 1");
      $finish(0);
    end

    @(negedge ref_clk);
    for (int address = 0; address < 5; address++) begin
      code_addr = 3'(address);
      #0.001;
      $display("code %0d band %0d valid %0d", address, code_rdata[3:0], code_rdata[9]);
    end
    $display("cal_fail = %0d", cal_fail);
    $display("calibration_cycles = %0d", cycles + 4);
    $finish(0);
  end

endmodule
