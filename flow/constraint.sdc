current_design tavlok_ctrl

set ref_period 4000
set fb_period 800

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]

# fb is constrained at 1.25 GHz rather than its 250 MHz in lock, because calibration trials
# count it with the ring on any band, up to 7.6 GHz over N = 8 at the fast corner
create_clock -name fb_clk -period $fb_period [get_ports fb]

set_clock_uncertainty 10 [all_clocks]

# the gray count is sampled on the falling ref edge through two flip-flops, so fb and ref are
# asynchronous apart from lock. Each crossing keeps a skew bound of one fb period, so that no
# more than one bit of the count is in flight when it is sampled, and has no hold check.
set_max_delay $fb_period -ignore_clock_latency -from [get_clocks fb_clk] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks fb_clk] -to [get_clocks ref_clk]

# the synchronised reset releases the fb counter at any fb phase, which costs at most its first count
set_max_delay $fb_period -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks fb_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks fb_clk]

# tile and pll ports
set async_inputs [get_ports {rst_n up_wide dn_wide sleep comp_out}]
set tile_inputs [get_ports {n_sel* n_req code_addr* step_mode}]

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 4 [all_outputs]

set_input_delay -max [expr 0.3 * $ref_period] -clock ref_clk $tile_inputs
set_input_delay -min 0 -clock ref_clk $tile_inputs
set_output_delay -max [expr 0.2 * $ref_period] -clock ref_clk [all_outputs]
set_output_delay -min 0 -clock ref_clk [all_outputs]

# the reset, the pfd flags, sleep and the comparator decision reach two-flip-flop synchronisers at
# any phase of ref, so they get a route bound of a quarter period instead of an input delay, and
# no hold check
set_input_delay 0 -clock ref_clk $async_inputs
set_max_delay [expr 0.25 * $ref_period] -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

set_timing_derate -early 0.95
set_timing_derate -late 1.05
