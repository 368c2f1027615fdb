`timescale 1ns/1ps

module tavlok_tap_track #(
  parameter int unsigned MoveMask = 8
) (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       read_i,
  input  logic       track_i,
  input  logic       abort_i,
  input  logic       load_i,
  input  logic [4:0] load_tap_i,
  input  logic       comp_out_i,
  output logic       comp_clk_o,
  output logic       probe_set_o,
  output logic [4:0] probe_o,
  output logic       read_done_o,
  output logic [4:0] read_tap_o,
  output logic       move_o,
  output logic       move_up_o,
  output logic [4:0] move_from_o,
  output logic       mask_o,
  output logic [4:0] tap_o
);

  logic       comp_sync;
  logic [5:0] phase_q, phase_d;
  logic       comp_clk_q, comp_clk_d;
  logic       reading_q, reading_d;
  logic [4:0] result_q, result_d;
  logic [4:0] bit_q, bit_d;
  logic [4:0] tap_q, tap_d;
  logic       upper_q, upper_d;
  logic       agree_q, agree_d;
  logic [3:0] mask_q, mask_d;
  logic       running;
  logic       decide;
  logic       above;
  logic       last_bit;

  tavlok_sync u_comp_sync (
    .clk_i  (clk_i),
    .rst_ni (rst_ni),
    .d_i    (comp_out_i),
    .q_o    (comp_sync)
  );

  // each decision period applies the probe tap while comp_clk is low, so that vpre settles for 32
  // cycles before the rising edge, and takes the synchronised decision on the last cycle of the
  // high half, 31 cycles after that edge
  assign running = (reading_q | track_i) & ~abort_i;
  assign decide  = running && (phase_q == 6'd63);
  assign above   = comp_sync;
  assign last_bit = bit_q[0];
  assign comp_clk_d = running && !read_i && (phase_q >= 6'd31) && (phase_q != 6'd63);

  always_comb begin
    phase_d     = running ? phase_q + 1'b1 : '0;
    reading_d   = reading_q & ~abort_i;
    result_d    = result_q;
    bit_d       = bit_q;
    tap_d       = tap_q;
    upper_d     = upper_q;
    agree_d     = agree_q;
    mask_d      = (mask_q != '0) ? mask_q - 1'b1 : '0;
    read_done_o = 1'b0;
    move_o      = 1'b0;
    move_up_o   = 1'b0;

    if (read_i) begin
      reading_d = 1'b1;
      result_d  = '0;
      bit_d     = 5'b10000;
      phase_d   = '0;
    end else if (decide && reading_q) begin
      // successive approximation, ending on the highest tap below Vctrl
      if (above) result_d = result_q | bit_q;
      bit_d = bit_q >> 1;
      if (last_bit) begin
        reading_d   = 1'b0;
        read_done_o = 1'b1;
        tap_d       = result_d;
        upper_d     = 1'b0;
        agree_d     = 1'b0;
      end
    end else if (decide) begin
      // Vctrl is kept between the running tap and the one above it, where two decisions in a row
      // outside that window move the tap by one and a decision inside it turns the probe around
      if (!upper_q) begin
        if (above) begin
          agree_d = 1'b0;
          upper_d = (tap_q != 5'd31);
        end else if (agree_q && tap_q != 5'd0) begin
          agree_d = 1'b0;
          tap_d   = tap_q - 1'b1;
          move_o  = 1'b1;
        end else begin
          agree_d = (tap_q != 5'd0);
        end
      end else begin
        if (!above) begin
          agree_d = 1'b0;
          upper_d = 1'b0;
        end else if (agree_q) begin
          agree_d   = 1'b0;
          tap_d     = tap_q + 1'b1;
          upper_d   = (tap_q != 5'd30);
          move_o    = 1'b1;
          move_up_o = 1'b1;
        end else begin
          agree_d = 1'b1;
        end
      end
      if (move_o) mask_d = 4'(MoveMask);
    end

    if (!track_i && !reading_d) begin
      upper_d = 1'b0;
      agree_d = 1'b0;
    end

    if (load_i) begin
      tap_d   = load_tap_i;
      upper_d = 1'b0;
      agree_d = 1'b0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      phase_q    <= '0;
      comp_clk_q <= 1'b0;
      reading_q  <= 1'b0;
      result_q   <= '0;
      bit_q      <= '0;
      tap_q      <= 5'd15;
      upper_q    <= 1'b0;
      agree_q    <= 1'b0;
      mask_q     <= '0;
    end else begin
      phase_q    <= phase_d;
      comp_clk_q <= comp_clk_d;
      reading_q  <= reading_d;
      result_q   <= result_d;
      bit_q      <= bit_d;
      tap_q      <= tap_d;
      upper_q    <= upper_d;
      agree_q    <= agree_d;
      mask_q     <= mask_d;
    end
  end

  assign comp_clk_o  = comp_clk_q;
  assign probe_set_o = read_i | running;
  assign probe_o     = reading_d ? (result_d | bit_d) : (upper_d ? tap_d + 1'b1 : tap_d);
  assign move_from_o = tap_q;
  assign read_tap_o  = result_d;
  assign mask_o      = (mask_q != '0);
  assign tap_o       = tap_q;

endmodule
