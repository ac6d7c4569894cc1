# Calibration logic on its 250 MHz clock

set clk_period 4.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# port drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Restart comes from a register on clk. Offset is static once the lane is configured, and is
# timed alike so that no path from it is left unbounded.
set synchronous [get_ports {restart offset[*]}]
set_input_delay -clock clk -max [expr {0.25 * $clk_period}] $synchronous
set_input_delay -clock clk -min 0.0 $synchronous
set_output_delay -clock clk -max [expr {0.25 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Sample (the latch's output) and the release of rst_n are asynchronous to clk, and each lands
# only on the first flop of its own two-flop synchroniser. No clock relation holds there, but
# each wire is still bounded to half a period without the clock tree, so that the synchroniser
# keeps most of a period to resolve.
set asynchronous [get_ports {sample rst_n}]
set_input_delay -clock clk 0.0 $asynchronous
set_max_delay -ignore_clock_latency -from $asynchronous [expr {0.5 * $clk_period}]
# no hold or removal relation to an asynchronous edge
set_false_path -hold -from $asynchronous

# on-chip variation
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
