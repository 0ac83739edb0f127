# Sequencer constraints

current_design sequencer

# Reference clock from the tester's 100 MHz
set clk_period 10.0
create_clock -name ref_clk -period $clk_period [get_ports ref_clk]
set_clock_uncertainty -setup 0.2 [get_clocks ref_clk]
set_clock_uncertainty -hold 0.05 [get_clocks ref_clk]

# Derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs] ;# pF

# Budget the ports at 20% of the period
set inputs [get_ports {rst_n test_en hold_count[*]}]
set_input_delay -max 2.0 -clock ref_clk $inputs
set_input_delay -min 0.0 -clock ref_clk $inputs
set_output_delay -max 2.0 -clock ref_clk [all_outputs]
set_output_delay -min 0.0 -clock ref_clk [all_outputs]

# test_en and rst_n are asynchronous and reach only their synchronisers, so their hold and
# removal checks are dropped. Their setup and recovery bound is kept.
set_false_path -hold -from [get_ports {test_en rst_n}]
