###############################################################################
# Created by write_sdc
# Tue Dec 22 22:14:49 2026
###############################################################################
current_design peatag_bist
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 10.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_input_delay 0.3000 -clock [get_clocks {clk}] -min -add_delay [get_ports {match[0]}]
set_input_delay 1.5000 -clock [get_clocks {clk}] -max -add_delay [get_ports {match[0]}]
set_input_delay 0.3000 -clock [get_clocks {clk}] -min -add_delay [get_ports {match[10]}]
set_input_delay 1.5000 -clock [get_clocks {clk}] -max -add_delay [get_ports {match[10]}]
set_input_delay 0.3000 -clock [get_clocks {clk}] -min -add_delay [get_ports {match[11]}]
set_input_delay 1.5000 -clock [get_clocks {clk}] -max -add_delay [get_ports {match[11]}]
set_input_delay 0.3000 -clock [get_clocks {clk}] -min -add_delay [get_ports {match[12]}]
set_input_delay 1.5000 -clock [get_clocks {clk}] -max -add_delay [get_ports {match[12]}]
set_input_delay 0.3000 -clock [get_clocks {clk}] -min -add_delay [get_ports {match[13]}]
set_input_delay 1.5000 -clock [get_clocks {clk}] -max -add_delay [get_ports {match[13]}]
set_input_delay 0.3000 -clock [get_clocks {clk}] -min -add_delay [get_ports {match[14]}]
set_input_delay 1.5000 -clock [get_clocks {clk}] -max -add_delay [get_ports {match[14]}]
set_input_delay 0.3000 -clock [get_clocks {clk}] -min -add_delay [get_ports {match[15]}]
set_input_delay 1.5000 -clock [get_clocks {clk}] -max -add_delay [get_ports {match[15]}]
set_input_delay 0.3000 -clock [get_clocks {clk}] -min -add_delay [get_ports {match[1]}]
set_input_delay 1.5000 -clock [get_clocks {clk}] -max -add_delay [get_ports {match[1]}]
set_input_delay 0.3000 -clock [get_clocks {clk}] -min -add_delay [get_ports {match[2]}]
set_input_delay 1.5000 -clock [get_clocks {clk}] -max -add_delay [get_ports {match[2]}]
set_input_delay 0.3000 -clock [get_clocks {clk}] -min -add_delay [get_ports {match[3]}]
set_input_delay 1.5000 -clock [get_clocks {clk}] -max -add_delay [get_ports {match[3]}]
set_input_delay 0.3000 -clock [get_clocks {clk}] -min -add_delay [get_ports {match[4]}]
set_input_delay 1.5000 -clock [get_clocks {clk}] -max -add_delay [get_ports {match[4]}]
set_input_delay 0.3000 -clock [get_clocks {clk}] -min -add_delay [get_ports {match[5]}]
set_input_delay 1.5000 -clock [get_clocks {clk}] -max -add_delay [get_ports {match[5]}]
set_input_delay 0.3000 -clock [get_clocks {clk}] -min -add_delay [get_ports {match[6]}]
set_input_delay 1.5000 -clock [get_clocks {clk}] -max -add_delay [get_ports {match[6]}]
set_input_delay 0.3000 -clock [get_clocks {clk}] -min -add_delay [get_ports {match[7]}]
set_input_delay 1.5000 -clock [get_clocks {clk}] -max -add_delay [get_ports {match[7]}]
set_input_delay 0.3000 -clock [get_clocks {clk}] -min -add_delay [get_ports {match[8]}]
set_input_delay 1.5000 -clock [get_clocks {clk}] -max -add_delay [get_ports {match[8]}]
set_input_delay 0.3000 -clock [get_clocks {clk}] -min -add_delay [get_ports {match[9]}]
set_input_delay 1.5000 -clock [get_clocks {clk}] -max -add_delay [get_ports {match[9]}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {rst_n}]
set_input_delay 2.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {rst_n}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {start}]
set_input_delay 2.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {start}]
set_output_delay -0.3000 -clock [get_clocks {clk}] -clock_fall -min -add_delay [get_ports {addr[0]}]
set_output_delay 0.5000 -clock [get_clocks {clk}] -clock_fall -max -add_delay [get_ports {addr[0]}]
set_output_delay -0.3000 -clock [get_clocks {clk}] -clock_fall -min -add_delay [get_ports {addr[1]}]
set_output_delay 0.5000 -clock [get_clocks {clk}] -clock_fall -max -add_delay [get_ports {addr[1]}]
set_output_delay -0.3000 -clock [get_clocks {clk}] -clock_fall -min -add_delay [get_ports {addr[2]}]
set_output_delay 0.5000 -clock [get_clocks {clk}] -clock_fall -max -add_delay [get_ports {addr[2]}]
set_output_delay -0.3000 -clock [get_clocks {clk}] -clock_fall -min -add_delay [get_ports {addr[3]}]
set_output_delay 0.5000 -clock [get_clocks {clk}] -clock_fall -max -add_delay [get_ports {addr[3]}]
set_output_delay -0.3000 -clock [get_clocks {clk}] -clock_fall -min -add_delay [get_ports {din[0]}]
set_output_delay 0.5000 -clock [get_clocks {clk}] -clock_fall -max -add_delay [get_ports {din[0]}]
set_output_delay -0.3000 -clock [get_clocks {clk}] -clock_fall -min -add_delay [get_ports {din[10]}]
set_output_delay 0.5000 -clock [get_clocks {clk}] -clock_fall -max -add_delay [get_ports {din[10]}]
set_output_delay -0.3000 -clock [get_clocks {clk}] -clock_fall -min -add_delay [get_ports {din[11]}]
set_output_delay 0.5000 -clock [get_clocks {clk}] -clock_fall -max -add_delay [get_ports {din[11]}]
set_output_delay -0.3000 -clock [get_clocks {clk}] -clock_fall -min -add_delay [get_ports {din[12]}]
set_output_delay 0.5000 -clock [get_clocks {clk}] -clock_fall -max -add_delay [get_ports {din[12]}]
set_output_delay -0.3000 -clock [get_clocks {clk}] -clock_fall -min -add_delay [get_ports {din[13]}]
set_output_delay 0.5000 -clock [get_clocks {clk}] -clock_fall -max -add_delay [get_ports {din[13]}]
set_output_delay -0.3000 -clock [get_clocks {clk}] -clock_fall -min -add_delay [get_ports {din[14]}]
set_output_delay 0.5000 -clock [get_clocks {clk}] -clock_fall -max -add_delay [get_ports {din[14]}]
set_output_delay -0.3000 -clock [get_clocks {clk}] -clock_fall -min -add_delay [get_ports {din[15]}]
set_output_delay 0.5000 -clock [get_clocks {clk}] -clock_fall -max -add_delay [get_ports {din[15]}]
set_output_delay -0.3000 -clock [get_clocks {clk}] -clock_fall -min -add_delay [get_ports {din[1]}]
set_output_delay 0.5000 -clock [get_clocks {clk}] -clock_fall -max -add_delay [get_ports {din[1]}]
set_output_delay -0.3000 -clock [get_clocks {clk}] -clock_fall -min -add_delay [get_ports {din[2]}]
set_output_delay 0.5000 -clock [get_clocks {clk}] -clock_fall -max -add_delay [get_ports {din[2]}]
set_output_delay -0.3000 -clock [get_clocks {clk}] -clock_fall -min -add_delay [get_ports {din[3]}]
set_output_delay 0.5000 -clock [get_clocks {clk}] -clock_fall -max -add_delay [get_ports {din[3]}]
set_output_delay -0.3000 -clock [get_clocks {clk}] -clock_fall -min -add_delay [get_ports {din[4]}]
set_output_delay 0.5000 -clock [get_clocks {clk}] -clock_fall -max -add_delay [get_ports {din[4]}]
set_output_delay -0.3000 -clock [get_clocks {clk}] -clock_fall -min -add_delay [get_ports {din[5]}]
set_output_delay 0.5000 -clock [get_clocks {clk}] -clock_fall -max -add_delay [get_ports {din[5]}]
set_output_delay -0.3000 -clock [get_clocks {clk}] -clock_fall -min -add_delay [get_ports {din[6]}]
set_output_delay 0.5000 -clock [get_clocks {clk}] -clock_fall -max -add_delay [get_ports {din[6]}]
set_output_delay -0.3000 -clock [get_clocks {clk}] -clock_fall -min -add_delay [get_ports {din[7]}]
set_output_delay 0.5000 -clock [get_clocks {clk}] -clock_fall -max -add_delay [get_ports {din[7]}]
set_output_delay -0.3000 -clock [get_clocks {clk}] -clock_fall -min -add_delay [get_ports {din[8]}]
set_output_delay 0.5000 -clock [get_clocks {clk}] -clock_fall -max -add_delay [get_ports {din[8]}]
set_output_delay -0.3000 -clock [get_clocks {clk}] -clock_fall -min -add_delay [get_ports {din[9]}]
set_output_delay 0.5000 -clock [get_clocks {clk}] -clock_fall -max -add_delay [get_ports {din[9]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {done}]
set_output_delay 2.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {done}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {fail}]
set_output_delay 2.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {fail}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {fail_element[0]}]
set_output_delay 2.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {fail_element[0]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {fail_element[1]}]
set_output_delay 2.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {fail_element[1]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {fail_element[2]}]
set_output_delay 2.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {fail_element[2]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {fail_key[0]}]
set_output_delay 2.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {fail_key[0]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {fail_key[10]}]
set_output_delay 2.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {fail_key[10]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {fail_key[11]}]
set_output_delay 2.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {fail_key[11]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {fail_key[12]}]
set_output_delay 2.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {fail_key[12]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {fail_key[13]}]
set_output_delay 2.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {fail_key[13]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {fail_key[14]}]
set_output_delay 2.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {fail_key[14]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {fail_key[15]}]
set_output_delay 2.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {fail_key[15]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {fail_key[1]}]
set_output_delay 2.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {fail_key[1]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {fail_key[2]}]
set_output_delay 2.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {fail_key[2]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {fail_key[3]}]
set_output_delay 2.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {fail_key[3]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {fail_key[4]}]
set_output_delay 2.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {fail_key[4]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {fail_key[5]}]
set_output_delay 2.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {fail_key[5]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {fail_key[6]}]
set_output_delay 2.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {fail_key[6]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {fail_key[7]}]
set_output_delay 2.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {fail_key[7]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {fail_key[8]}]
set_output_delay 2.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {fail_key[8]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {fail_key[9]}]
set_output_delay 2.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {fail_key[9]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {fail_word[0]}]
set_output_delay 2.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {fail_word[0]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {fail_word[1]}]
set_output_delay 2.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {fail_word[1]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {fail_word[2]}]
set_output_delay 2.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {fail_word[2]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {fail_word[3]}]
set_output_delay 2.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {fail_word[3]}]
set_output_delay -0.3000 -clock [get_clocks {clk}] -clock_fall -min -add_delay [get_ports {macro_rst_n}]
set_output_delay 0.5000 -clock [get_clocks {clk}] -clock_fall -max -add_delay [get_ports {macro_rst_n}]
set_output_delay -0.3000 -clock [get_clocks {clk}] -clock_fall -min -add_delay [get_ports {se}]
set_output_delay 0.5000 -clock [get_clocks {clk}] -clock_fall -max -add_delay [get_ports {se}]
set_output_delay -0.3000 -clock [get_clocks {clk}] -clock_fall -min -add_delay [get_ports {we}]
set_output_delay 0.5000 -clock [get_clocks {clk}] -clock_fall -max -add_delay [get_ports {we}]
group_path -name from_macro\
    -from [list [get_ports {match[0]}]\
           [get_ports {match[10]}]\
           [get_ports {match[11]}]\
           [get_ports {match[12]}]\
           [get_ports {match[13]}]\
           [get_ports {match[14]}]\
           [get_ports {match[15]}]\
           [get_ports {match[1]}]\
           [get_ports {match[2]}]\
           [get_ports {match[3]}]\
           [get_ports {match[4]}]\
           [get_ports {match[5]}]\
           [get_ports {match[6]}]\
           [get_ports {match[7]}]\
           [get_ports {match[8]}]\
           [get_ports {match[9]}]]
group_path -name to_macro\
    -to [list [get_ports {addr[0]}]\
           [get_ports {addr[1]}]\
           [get_ports {addr[2]}]\
           [get_ports {addr[3]}]\
           [get_ports {din[0]}]\
           [get_ports {din[10]}]\
           [get_ports {din[11]}]\
           [get_ports {din[12]}]\
           [get_ports {din[13]}]\
           [get_ports {din[14]}]\
           [get_ports {din[15]}]\
           [get_ports {din[1]}]\
           [get_ports {din[2]}]\
           [get_ports {din[3]}]\
           [get_ports {din[4]}]\
           [get_ports {din[5]}]\
           [get_ports {din[6]}]\
           [get_ports {din[7]}]\
           [get_ports {din[8]}]\
           [get_ports {din[9]}]\
           [get_ports {macro_rst_n}]\
           [get_ports {se}]\
           [get_ports {we}]]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0100 [get_ports {done}]
set_load -pin_load 0.0100 [get_ports {fail}]
set_load -pin_load 0.0100 [get_ports {macro_rst_n}]
set_load -pin_load 0.0100 [get_ports {se}]
set_load -pin_load 0.0100 [get_ports {we}]
set_load -pin_load 0.0100 [get_ports {addr[3]}]
set_load -pin_load 0.0100 [get_ports {addr[2]}]
set_load -pin_load 0.0100 [get_ports {addr[1]}]
set_load -pin_load 0.0100 [get_ports {addr[0]}]
set_load -pin_load 0.0100 [get_ports {din[15]}]
set_load -pin_load 0.0100 [get_ports {din[14]}]
set_load -pin_load 0.0100 [get_ports {din[13]}]
set_load -pin_load 0.0100 [get_ports {din[12]}]
set_load -pin_load 0.0100 [get_ports {din[11]}]
set_load -pin_load 0.0100 [get_ports {din[10]}]
set_load -pin_load 0.0100 [get_ports {din[9]}]
set_load -pin_load 0.0100 [get_ports {din[8]}]
set_load -pin_load 0.0100 [get_ports {din[7]}]
set_load -pin_load 0.0100 [get_ports {din[6]}]
set_load -pin_load 0.0100 [get_ports {din[5]}]
set_load -pin_load 0.0100 [get_ports {din[4]}]
set_load -pin_load 0.0100 [get_ports {din[3]}]
set_load -pin_load 0.0100 [get_ports {din[2]}]
set_load -pin_load 0.0100 [get_ports {din[1]}]
set_load -pin_load 0.0100 [get_ports {din[0]}]
set_load -pin_load 0.0100 [get_ports {fail_element[2]}]
set_load -pin_load 0.0100 [get_ports {fail_element[1]}]
set_load -pin_load 0.0100 [get_ports {fail_element[0]}]
set_load -pin_load 0.0100 [get_ports {fail_key[15]}]
set_load -pin_load 0.0100 [get_ports {fail_key[14]}]
set_load -pin_load 0.0100 [get_ports {fail_key[13]}]
set_load -pin_load 0.0100 [get_ports {fail_key[12]}]
set_load -pin_load 0.0100 [get_ports {fail_key[11]}]
set_load -pin_load 0.0100 [get_ports {fail_key[10]}]
set_load -pin_load 0.0100 [get_ports {fail_key[9]}]
set_load -pin_load 0.0100 [get_ports {fail_key[8]}]
set_load -pin_load 0.0100 [get_ports {fail_key[7]}]
set_load -pin_load 0.0100 [get_ports {fail_key[6]}]
set_load -pin_load 0.0100 [get_ports {fail_key[5]}]
set_load -pin_load 0.0100 [get_ports {fail_key[4]}]
set_load -pin_load 0.0100 [get_ports {fail_key[3]}]
set_load -pin_load 0.0100 [get_ports {fail_key[2]}]
set_load -pin_load 0.0100 [get_ports {fail_key[1]}]
set_load -pin_load 0.0100 [get_ports {fail_key[0]}]
set_load -pin_load 0.0100 [get_ports {fail_word[3]}]
set_load -pin_load 0.0100 [get_ports {fail_word[2]}]
set_load -pin_load 0.0100 [get_ports {fail_word[1]}]
set_load -pin_load 0.0100 [get_ports {fail_word[0]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {clk}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {rst_n}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {start}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {match[15]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {match[14]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {match[13]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {match[12]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {match[11]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {match[10]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {match[9]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {match[8]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {match[7]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {match[6]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {match[5]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {match[4]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {match[3]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {match[2]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {match[1]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {match[0]}]
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
