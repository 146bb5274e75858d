current_design wake_sequencer

# clock
create_clock -name clk -period 10.0 -waveform {0.0 5.0} [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# inputs
# pd and the release of rst_n change at the clock fall before the sampling rise,
# 4.5 to 5.5 ns after the rise, since the high phase lasts at least 4.5 ns.
set input_early 4.5
set input_late 5.5
set_input_delay -clock clk -min $input_early [get_ports {pd rst_n}]
set_input_delay -clock clk -max $input_late [get_ports {pd rst_n}]

# outputs
set output_budget 2.0
set_output_delay -clock clk -min 0.0 [all_outputs]
set_output_delay -clock clk -max $output_budget [all_outputs]

# header interlock
# The discharge and weak-header gates form a loop, cut at u_discharge B so that the wake
# chain from pd through the discharge to the weak header stays timed in full.
set_disable_timing -from B -to Y [get_cells u_discharge]

# Asleep, pd drives the headers and the discharge with the clock stopped and awake the
# state masks it, so these paths get no hold check and a bound of 2 ns from pin to pin
# (the bound below adds the input and output delays that OpenSTA counts in it).
set pd_to_header 2.0
set_max_delay [expr {$input_late + $output_budget + $pd_to_header}] -ignore_clock_latency \
  -from [get_ports pd] -to [get_ports {weak_on discharge}]
set_false_path -hold -from [get_ports pd] -to [get_ports {weak_on discharge}]
