###############################################################################
# Created by write_sdc
###############################################################################
current_design sequencer
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 5.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {ftw[0]}]
set_input_delay 1.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {ftw[0]}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {ftw[10]}]
