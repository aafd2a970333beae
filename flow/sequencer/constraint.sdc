# Sequencer at 50 MHz on sq_cmos
current_design sequencer

set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# boundary
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [get_ports {arm_a arm_b}]

# en is asynchronous and synchronised, so it has no hold check, but every flop it clears must leave reset within half a period, before arm's first falling edge.
set_max_delay -ignore_clock_latency [expr {$clk_period / 2}] -from [get_ports en]
set_false_path -hold -from [get_ports en]

# blank is held while en is high and the flops it feeds are cleared while en is low, so a loose bound of one period with no hold check is enough.
set_max_delay -ignore_clock_latency $clk_period -from [get_ports {blank[*]}]
set_false_path -hold -from [get_ports {blank[*]}]

# data_n is registered at the falling edge. We budget it as stable from 5 ns before that edge to 0.5 ns after it; the flow script prints what the block itself needs.
set_input_delay -max [expr {$clk_period - 5.0}] -clock clk -clock_fall [get_ports data_n]
set_input_delay -min 0.5 -clock clk -clock_fall [get_ports data_n]

# The clamps see sq_cmos itself, not the tree, so each arm must change between a falling edge and the next rising edge at the clk port.
set_output_delay -max 0.0 -clock clk [get_ports {arm_a arm_b}]
set_output_delay -min 0.0 -clock clk -clock_fall -add_delay [get_ports {arm_a arm_b}]
