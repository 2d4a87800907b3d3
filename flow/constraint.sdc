# ----------------------------------------------------------------------------
# constraint.sdc   Symbol clock, port delays and derate of gleqa_ctrl
# ----------------------------------------------------------------------------

current_design gleqa_ctrl

# symbol clock, 28 MHz
set clk_period 35.714
set io_fraction 0.2

create_clock -name clk -period $clk_period [get_ports clk]

# data from the platform, symbol bits to the gate drivers
set_input_delay  [expr {$clk_period * $io_fraction}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {$clk_period * $io_fraction}] -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05
