`timescale 1ns/1ps

module tavlok_loop_model (
  input  logic       ref_clk,
  input  logic [3:0] band,
  input  logic [2:0] p,
  input  logic       hold,
  input  logic       park,
  input  logic       div_rst_n,
  input  logic [4:0] vsel,
  input  logic       bias_en,
  input  logic       comp_clk,
  output logic       fb,
  output logic       comp_out,
  output logic       up,
  output logic       dn,
  output logic       up_wide,
  output logic       dn_wide
);

  // pump current and reset width from the pump and pfd benches at tt, filter as drawn, hold switch at its 700 ohm limit
  localparam real Icp      = 53.5e-6;
  localparam real R        = 3.0e3;
  localparam real C1       = 20.0e-12;
  localparam real C2       = 1.0e-12;
  localparam real RHold    = 700.0;
  localparam real ResetNs  = 0.057;
  localparam real WideNs   = 0.100;
  localparam real PumpTop  = 0.60;
  localparam real PumpBase = 0.10;
  localparam real Vdd      = 0.70;

  // integration steps, each dividing the 2 ns half period
  localparam real StepNs       = 0.04;
  localparam real ParkedStepNs = 0.2;
  localparam real GridOffsetNs = 0.001;

  // band shift and frequency limits, set by the testbench
  real band_scale = 1.0;
  real cap_ghz    = 0.0;
  real floor_ghz  = 0.0;

  real vctrl = 0.0;
  real vc1   = 0.0;
  real ring_phase = 0.0;
  real next_rise, next_fall;
  real pump_ns = 0.0;
  real segment_start = 0.0;
  real up_time, dn_time;
  real fb_rise = 0.0;
  real fb_period = 0.0;
  int  divide_by;
  bit  running = 1'b0;

  // ring frequency at Vctrl 0.35 V and kv = d ln f / dVctrl below and above 0.35 V
  real band_ghz [16];
  real kv_low   [16];
  real kv_high  [16];

  task automatic row(input int code, input real ghz, input real below, input real above);
    band_ghz[code] = ghz;
    kv_low[code]   = below;
    kv_high[code]  = above;
  endtask

  // ring bench at tt, commit e9d5e58
  initial begin
    row( 0, 1.4304, 1.967, 1.688);
    row( 1, 1.4993, 1.970, 1.689);
    row( 2, 1.5796, 1.969, 1.687);
    row( 3, 1.6638, 1.967, 1.685);
    row( 4, 1.7689, 1.965, 1.683);
    row( 5, 1.8750, 1.961, 1.681);
    row( 6, 2.0018, 1.958, 1.678);
    row( 7, 2.1385, 1.954, 1.675);
    row( 8, 2.3250, 1.949, 1.672);
    row( 9, 2.5111, 1.944, 1.667);
    row(10, 2.7426, 1.936, 1.661);
    row(11, 3.0044, 1.928, 1.651);
    row(12, 3.3605, 1.913, 1.636);
    row(13, 3.7569, 1.895, 1.612);
    row(14, 4.2839, 1.862, 1.580);
    row(15, 4.9314, 1.820, 1.523);
  end

  function automatic real ring_ghz(input logic [3:0] code, input real volts);
    real ghz, v;
    v = (volts < 0.0) ? 0.0 : ((volts > Vdd) ? Vdd : volts);
    ghz = band_scale * band_ghz[code] * $exp(((v < 0.35) ? kv_low[code] : kv_high[code]) * (v - 0.35));
    if (cap_ghz > 0.0 && ghz > cap_ghz) ghz = cap_ghz;
    if (floor_ghz > 0.0 && ghz < floor_ghz) ghz = floor_ghz;
    return ghz;
  endfunction

  // ladder taps as a fraction of vdd
  function automatic real tap_of(input int code);
    return Vdd * (0.2525 + 0.0065 * code) / 0.7;
  endfunction

  function automatic real tap_volts();
    if (!bias_en) return 0.0;
    return tap_of(vsel);
  endfunction

  // clocked comparator of vctrl against vpre, latched until the next rising comp_clk
  initial comp_out = 1'b0;

  always @(posedge comp_clk) comp_out = vctrl > tap_volts();

  // net UP minus DN time since the last filter update
  function automatic void close_segment();
    pump_ns += (real'(up) - real'(dn)) * ($realtime - segment_start);
    segment_start = $realtime;
  endfunction

  // tristate PFD
  initial begin
    up = 1'b0;
    dn = 1'b0;
    up_wide = 1'b0;
    dn_wide = 1'b0;
    fb = 1'b0;
  end

  always @(posedge ref_clk) begin
    if (!park && !up) begin
      close_segment();
      up = 1'b1;
      up_time = $realtime;
    end
  end

  always @(posedge fb) begin
    if (!park && !dn) begin
      close_segment();
      dn = 1'b1;
      dn_time = $realtime;
    end
  end

  always @(posedge park) begin
    close_segment();
    up = 1'b0;
    dn = 1'b0;
  end

  always @(up or dn) begin
    if (up && dn) begin
      #(ResetNs);
      if (up && dn) begin
        close_segment();
        up_wide = (dn_time - up_time) > WideNs;
        dn_wide = (up_time - dn_time) > WideNs;
        up = 1'b0;
        dn = 1'b0;
      end
    end
  end

  // dividers count N ring cycles from a restart and raise fb one ring cycle after div_rst_n
  // rises, as the transistor divide-by-P does
  task automatic divider_edges(input real stop, input real ghz);
    real edge_time;
    forever begin
      if (!running || !(ghz > 0.0)) break;
      if (next_rise < next_fall) begin
        edge_time = $realtime + (next_rise - ring_phase) / ghz;
        if (edge_time > stop) break;
        #(edge_time - $realtime);
        ring_phase = next_rise;
        next_rise += divide_by;
        if (div_rst_n) begin
          fb = 1'b1;
          fb_period = $realtime - fb_rise;
          fb_rise = $realtime;
        end
      end else begin
        edge_time = $realtime + (next_fall - ring_phase) / ghz;
        if (edge_time > stop) break;
        #(edge_time - $realtime);
        ring_phase = next_fall;
        next_fall += divide_by;
        fb = 1'b0;
      end
    end
    if (ghz > 0.0) ring_phase += ghz * (stop - $realtime);
    #(stop - $realtime);
  endtask

  // filter with the pump charge of the step, or the hold switch
  task automatic filter_step(input real step_ns);
    real charge, total, mean, difference, tau, decay, vpre;
    close_segment();
    charge = Icp * pump_ns * 1e-9;
    pump_ns = 0.0;
    if ((charge > 0.0 && vctrl >= PumpTop) || (charge < 0.0 && vctrl <= PumpBase)) charge = 0.0;
    if (hold) begin
      vpre  = tap_volts();
      vctrl = vpre + (vctrl - vpre) * $exp(-step_ns * 1e-9 / (RHold * C2));
      vc1   = vpre + (vc1 - vpre) * $exp(-step_ns * 1e-9 / (RHold * C1));
    end else begin
      total      = C1 * vc1 + C2 * vctrl + charge;
      mean       = total / (C1 + C2);
      difference = vctrl + charge / C2 - vc1;
      tau        = R * C1 * C2 / (C1 + C2);
      decay      = difference * $exp(-step_ns * 1e-9 / tau);
      vctrl      = mean + decay * C1 / (C1 + C2);
      vc1        = mean - decay * C2 / (C1 + C2);
    end
  endtask

  initial begin
    real start, stop, step_ns, ghz;
    start = GridOffsetNs;
    #(start);
    forever begin
      step_ns = (park === 1'b0) ? StepNs : ParkedStepNs;
      stop = start + step_ns;

      // divider restart
      if (div_rst_n !== 1'b1) begin
        running = 1'b0;
        fb = 1'b0;
      end else if (!running) begin
        running   = 1'b1;
        divide_by = 2 * (int'(p) + 4);
        next_rise = $floor(ring_phase) + 1.0;
        next_fall = next_rise + divide_by / 2;
      end

      ghz = $isunknown(band) ? 0.0 : ring_ghz(band, vctrl);
      divider_edges(stop, ghz);
      filter_step(step_ns);
      start = stop;
    end
  end

endmodule
