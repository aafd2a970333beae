# Sequencer at 50 MHz on sq_cmos
current_design sequencer

set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# boundary
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [get_ports arm]

# en is asynchronous and synchronised, so it has no hold check, but every flop must leave reset within half a period, before arm's first falling edge.
set_max_delay -ignore_clock_latency [expr {$clk_period / 2}] -from [get_ports en]
set_false_path -hold -from [get_ports en]

# blank is held while en is high and every flop is cleared while en is low, so a loose bound of one period with no hold check is enough.
set_max_delay -ignore_clock_latency $clk_period -from [get_ports {blank[*]}]
set_false_path -hold -from [get_ports {blank[*]}]

# The clamp sees sq_cmos itself, not the tree, so arm must change between a falling edge and the next rising edge at the clk port.
set_output_delay -max 0.0 -clock clk [get_ports arm]
set_output_delay -min 0.0 -clock clk -clock_fall -add_delay [get_ports arm]
