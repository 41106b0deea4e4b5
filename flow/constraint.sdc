set clk_period 10
create_clock -name clk -period $clk_period [get_ports clk]

set to_macro [get_ports {macro_rst_n we se addr[*] din[*]}]
set from_macro [get_ports {match[*]}]
set test_inputs [get_ports {rst_n start}]
set test_outputs [get_ports {done fail fail_element[*] fail_word[*] fail_key[*]}]

# macro inputs, latched at CLK falling with 0.5 ns setup and 0.3 ns hold
set_output_delay -clock clk -clock_fall -max 0.5 $to_macro
set_output_delay -clock clk -clock_fall -min -0.3 $to_macro

# MATCH moves between 0.3 and 2.5 ns after CLK rises (1.75 ns at ss_cold) and is sampled at CLK
# falling, so setup is a half-cycle path and hold is checked against the falling edge before
set_input_delay -clock clk -max 2.5 $from_macro
set_input_delay -clock clk -min 0.3 $from_macro

set_input_delay -clock clk -max [expr {0.2 * $clk_period}] $test_inputs
set_input_delay -clock clk -min 0 $test_inputs
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] $test_outputs
set_output_delay -clock clk -min 0 $test_outputs

# own groups, so the report gives the macro's window apart from the rest
group_path -name to_macro -to $to_macro
group_path -name from_macro -from $from_macro

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
