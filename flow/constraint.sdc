# cayds_sinc3: one 1 MHz clock from the modulator's clock generator
set period 1000.0
set io_pct 0.2

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5 % on-chip variation, cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# d and rst_n: launched by the modulator on the same edge
set inputs [get_ports {d rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_input_delay -clock clk -max [expr {$period * $io_pct}] $inputs
set_input_delay -clock clk -min 0.0 $inputs

# word and valid: read by the system bus
set outputs [all_outputs]
set_load 0.02 $outputs
set_output_delay -clock clk -max [expr {$period * $io_pct}] $outputs
set_output_delay -clock clk -min 0.0 $outputs
