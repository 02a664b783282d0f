create_clock -name clk_core -period 5.0 [get_ports clk_core]
create_clock -name clk_aon -period 30517.578
set core_period [get_property [get_clocks clk_core] period]

set_input_delay 1.0 -clock clk_core [get_ports rst_core_n]
set_input_delay 0.0 -clock clk_aon [get_ports {gray_aon[*] ready_aon}]
set_output_delay 1.0 -clock clk_core [get_ports {gray_core[*] gray_core_top_n ready_core ready_core_n block_id[*]}]
set_load 0.005 [all_outputs]
set_driving_cell -lib_cell SI_BUF_X2 -pin X [all_inputs]

# The Gray bits change one at a time, so skew between them must stay below one
# core period for the captured word to be off by at most one count.
set_max_delay -ignore_clock_latency $core_period -from [get_ports {gray_aon[*]}] -to [get_pins {crossing*sync/D}]

# The ready level crosses alone, and one core period keeps its delay as
# short as the Gray bits'.
set_max_delay -ignore_clock_latency $core_period -from [get_ports ready_aon] -to [get_pins ready_crossing/D]

# A synchroniser's first stage may go metastable on any hold violation by design,
# so no hold requirement applies on the same paths.
set_false_path -hold -from [get_ports {gray_aon[*]}] -to [get_pins {crossing*sync/D}]
set_false_path -hold -from [get_ports ready_aon] -to [get_pins ready_crossing/D]
