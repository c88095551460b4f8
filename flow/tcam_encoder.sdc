current_design tcam_encoder

create_clock -name clk -period 5.0 [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Budgets count from the clk port, which the macro shares, so the tree's latency
# counts against hold. The array bench's clk to valid match (clk_to_match at
# slow_cold) and clk to eval (clk_to_eval at fast_hot, when the next search's
# outputs may first move) bound these two; the datasheet names the run.
set_input_delay -clock clk -max 3.5 [get_ports match*]
set_input_delay -clock clk -min 0.2 [get_ports match*]

# reset released and search launched by registers on clk
set_input_delay -clock clk -max 1.0 [get_ports {rst_n search}]
set_input_delay -clock clk -min 0.2 [get_ports {rst_n search}]

set_output_delay -clock clk -max 1.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
