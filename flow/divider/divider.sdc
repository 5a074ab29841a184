# clock_divider: 1.024 MHz master clock in, 256 or 128 kHz out to clock_phases

source /opt/signoff/sdc.tcl

# clocks
set period [expr {1000.0 / 1.024}]
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.005 [get_ports clk_out]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port budgets
# reset and slow come from registers of the digital core on the master clock and change seldom, so each gets half a
# period late and nothing early. clk_out is timed as data against the master clock, with the same bounds, because
# clock_phases has no timing model and a generated clock on the port would leave its path unchecked.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {$period / 2}] [get_ports {reset slow}]
set_input_delay {*}$outside -min 0 [get_ports {reset slow}]
set_output_delay {*}$outside -max [expr {$period / 2}] [get_ports clk_out]
set_output_delay {*}$outside -min 0 [get_ports clk_out]
