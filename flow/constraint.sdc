current_design sequencer

set period 5.0
create_clock -name clk -period $period [get_ports clk]

# clock edges as the bench gives the channel
set_input_transition 0.1 [all_inputs]

# host register on the same clock, a fifth of the period for its clock-to-q and route
set host_max 1.0
set host_min 0.0
set_input_delay -clock clk -max $host_max [get_ports {ftw[*] rst_n}]
set_input_delay -clock clk -min $host_min [get_ports {ftw[*] rst_n}]

# one buf_2 input (under 2 fF) and its route on each line
set_load 0.01 [all_outputs]
# the edge that buffer_max below assumes
set_max_transition 0.2 [all_outputs]

# Each line passes a sky130_fd_sc_hd__buf_2 on its own supply and is retimed in
# the channel by a flip-flop clocked up to clock_offset before or after us.
set window_open 0.0    ;# sampling starts at the channel's clock edge
set window_close 0.22  ;# and ends 220 ps later (tt and ss_cold benches)
set buffer_min 0.05    ;# buf_2 at ff_n40C_1v95, 2 fF, 20 ps edge
set buffer_max 0.35    ;# buf_2 at ss_n40C_1v60, 10 fF, 0.2 ns edge
set clock_offset 0.1   ;# channel clk pin against ours
set outputs [get_ports {therm[*] sign}]
set_output_delay -clock clk -max [expr {$buffer_max + $clock_offset - $window_open}] $outputs
set_output_delay -clock clk -min [expr {$buffer_min - $clock_offset - $window_close}] $outputs
