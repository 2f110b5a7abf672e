# ------------------------------------------------------------------------------
# constraint.sdc  timing constraints for the sequencer
# ------------------------------------------------------------------------------

set clk_period 1000.0
set io_delay   [expr {0.2 * $clk_period}]

# ---- clock -------------------------------------------------------------------

create_clock -name clk -period $clk_period [get_ports CLK]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- ports -------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_input_delay  $io_delay -clock clk [get_ports BG]
set_output_delay $io_delay -clock clk [get_ports {DUM_ON RUN BGOOD}]

# SLEEP_INT is asynchronous to CLK and only sets the reset synchroniser, so
# its paths are bounded at a tenth of the period from the pin instead of being
# timed against CLK, and have no hold check.
set_max_delay [expr {0.1 * $clk_period}] -ignore_clock_latency -from [get_ports SLEEP_INT]
set_false_path -hold -from [get_ports SLEEP_INT]
