# Trim register constraints

current_design trim_register

# define the 1 MHz clock on clk
set clk_period 1000
create_clock -name clk -period $clk_period [get_ports clk]

# Allow 0.5 ns of uncertainty for setup only, because launch and capture share one clock tree.
set_clock_uncertainty -setup 0.5 [get_clocks clk]

# derate every delay by 5 % at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The tester changes rst_n, trim_we and trim_code while clk is low (the trim bench does so in
# the middle of the low phase), so they are timed from the falling edge with 300 ns allowed for
# its skew and the 1 kOhm, 2 pF edge. That leaves 200 ns before the sampling edge.
set tester_inputs [get_ports {rst_n trim_we trim_code[*]}]
set_input_delay -clock clk -clock_fall -max 300 $tester_inputs
set_input_delay -clock clk -clock_fall -min 0 $tester_inputs
set_input_transition 2.0 [all_inputs]

# The code must settle within 200 ns of the rising edge, which leaves the level shifters and the
# DAC 800 ns of the period.
set_output_delay -clock clk -max 800 [get_ports {code[*]}]
set_output_delay -clock clk -min 0 [get_ports {code[*]}]
set_load 0.02 [get_ports {code[*]}]
