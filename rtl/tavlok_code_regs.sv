`timescale 1ns/1ps

module tavlok_code_regs #(
  parameter int unsigned NumCodes = 5,
  parameter int unsigned Offset10 = 550
) (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       write_i,
  input  logic [2:0] write_addr_i,
  input  logic [3:0] write_band_i,
  input  logic       tap_write_i,
  input  logic       tap_clear_i,
  input  logic [2:0] tap_addr_i,
  input  logic [4:0] tap_i,
  input  logic       shift_i,
  input  logic       shift_up_i,
  input  logic [4:0] shift_from_i,
  input  logic [2:0] shift_addr_i,
  output logic       shift_busy_o,
  input  logic [2:0] step_addr_i,
  output logic [9:0] step_code_o,
  input  logic [2:0] read_addr_i,
  output logic [9:0] read_code_o
);

  // tap positions carry six fraction bits, and a read stores the middle of its tap
  localparam int unsigned Fraction = 6;
  localparam int unsigned PosWidth = 5 + Fraction;
  localparam int unsigned RatioBits = 13;
  localparam logic [PosWidth-1:0] PosMax = '1;
  localparam logic [PosWidth-1:0] Half = PosWidth'(1 << (Fraction - 1));
  localparam logic [PosWidth-1:0] One = PosWidth'(1 << Fraction);

  logic [NumCodes-1:0]               valid_q;
  logic [NumCodes-1:0][3:0]          band_q;
  logic [NumCodes-1:0][PosWidth-1:0] pos_q;
  logic [NumCodes-1:0][4:0]          tap_q;

  logic                busy_q;
  logic [2:0]          index_q;
  logic                up_q;
  logic [4:0]          from_q;
  logic [2:0]          running_q;
  logic [PosWidth-1:0] pos, moved;
  logic signed [PosWidth+1:0]            distance;
  logic signed [PosWidth+RatioBits+1:0] product;
  logic signed [PosWidth+1:0]            step;
  logic signed [PosWidth+2:0]            sum;

  // 2^13 / (Offset + k) for each running tap k. The offset of 55 taps lies between 38.85, where a
  // supply change moves every tap in proportion, and 69.6, where the ring's nearly linear tuning
  // extrapolates to zero (about -0.2 V) and a ring drift moves each lock point in proportion.
  logic [31:0][RatioBits-6:0] ratio;
  for (genvar k = 0; k < 32; k++) begin : g_ratio
    assign ratio[k] = (RatioBits-5)'((2 * 10 * (1 << RatioBits) + Offset10 + 10 * k) /
                                     (2 * (Offset10 + 10 * k)));
  end

  // a move of the running tap by one shifts every other stored tap by (Offset + p) / (Offset + k),
  // with p its position and k the running tap before the move, so that a move up and back cancel
  assign pos      = pos_q[index_q];
  assign distance = $signed({2'b00, pos}) - $signed({2'b00, from_q, {Fraction{1'b0}}});
  assign product  = distance * $signed({1'b0, ratio[from_q]});
  assign step     = (index_q == running_q) ? $signed({2'b00, One}) :
                    $signed({2'b00, One}) + (PosWidth+2)'((product + (1 << (RatioBits - 1))) >>> RatioBits);
  assign sum      = up_q ? $signed({3'b000, pos}) + step : $signed({3'b000, pos}) - step;
  assign moved    = (sum < 0) ? '0 : ((sum > $signed({3'b000, PosMax})) ? PosMax : sum[PosWidth-1:0]);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      valid_q   <= '0;
      band_q    <= '0;
      pos_q     <= '0;
      busy_q    <= 1'b0;
      index_q   <= '0;
      up_q      <= 1'b0;
      from_q    <= '0;
      running_q <= '0;
    end else begin
      if (write_i && (write_addr_i < 3'(NumCodes))) begin
        valid_q[write_addr_i] <= 1'b1;
        band_q[write_addr_i]  <= write_band_i;
      end
      if (tap_clear_i && (tap_addr_i < 3'(NumCodes))) begin
        valid_q[tap_addr_i] <= 1'b0;
      end
      if (tap_write_i && (tap_addr_i < 3'(NumCodes))) begin
        pos_q[tap_addr_i] <= {tap_i, Half[Fraction-1:0]};
      end

      // one stored code a cycle
      if (busy_q) begin
        if (valid_q[index_q]) pos_q[index_q] <= moved;
        index_q <= index_q + 1'b1;
        if (index_q == 3'(NumCodes - 1)) busy_q <= 1'b0;
      end else if (shift_i) begin
        busy_q    <= 1'b1;
        index_q   <= '0;
        up_q      <= shift_up_i;
        from_q    <= shift_from_i;
        running_q <= shift_addr_i;
      end
    end
  end

  // the tap nearest each position, where a tie goes to the lower tap so that a code just read
  // loads exactly the tap its read found
  for (genvar i = 0; i < NumCodes; i++) begin : g_tap
    logic [PosWidth:0] nearest;
    assign nearest  = {1'b0, pos_q[i]} + {1'b0, Half} - 1'b1;
    assign tap_q[i] = nearest[PosWidth] ? 5'd31 : nearest[PosWidth-1:Fraction];
  end

  assign shift_busy_o = busy_q;

  // read ports, empty outside the stored codes
  always_comb begin
    step_code_o = '0;
    read_code_o = '0;
    if (step_addr_i < 3'(NumCodes)) begin
      step_code_o = {valid_q[step_addr_i], tap_q[step_addr_i], band_q[step_addr_i]};
    end
    if (read_addr_i < 3'(NumCodes)) begin
      read_code_o = {valid_q[read_addr_i], tap_q[read_addr_i], band_q[read_addr_i]};
    end
  end

endmodule
