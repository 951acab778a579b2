current_design sorvane_ctrl

# 16 MHz conversion clock
set clock_period 62.5
set io_delay [expr {$clock_period * 0.2}]

create_clock -name clk -period $clock_period [get_ports CLK]
set_clock_uncertainty 0.2 [get_clocks clk]

set_input_delay $io_delay -clock clk [get_ports {RST_N PD TRIP}]
set_output_delay $io_delay -clock clk [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# 5% on every cell and net delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05
