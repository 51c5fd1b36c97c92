current_design decimator

# CLOCK
create_clock -name trk_e -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks trk_e]
set_clock_uncertainty -hold 0.05 [get_clocks trk_e]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# test_en and rst_n are asynchronous. Each keeps a bound of one period and
# loses its hold check, because test_en enters through the synchronizer and
# every register but the synchronizer's first stage sees a low D input while
# rst_n is released.
set_input_delay 0.0 -clock trk_e [get_ports {test_en rst_n}]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports {test_en rst_n}]
set_false_path -hold -from [get_ports {test_en rst_n}]

# tclr and tsel are gated by hold, which rises half a period after trk_e, so
# every output must settle within half a period.
set_output_delay 5.0 -max -clock trk_e [all_outputs]
set_output_delay 0.0 -min -clock trk_e [all_outputs]
