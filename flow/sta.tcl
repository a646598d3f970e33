# corner and files from the environment
set corner $env(SEQUENCER_CORNER)
set results $env(FLOW_RESULTS)
set report_file $env(STA_REPORT)
set flow_dir [file dirname [file normalize [info script]]]

read_liberty $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$corner.lib
read_verilog $results/6_final.v
link_design sequencer
read_sdc $flow_dir/constraint.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# cell area, without the taps and fill that the flow's netlist leaves out
set area 0.0
set cells 0
foreach instance [get_cells *] {
  set area [expr {$area + [get_property [get_property $instance liberty_cell] area]}]
  incr cells
}

# summary
set report [open $report_file w]
puts $report "corner $corner"
puts $report "period_ns [format %.4f [get_property [get_clocks clk] period]]"
puts $report "setup_slack_ns [format %.4f [worst_slack -max]]"
puts $report "hold_slack_ns [format %.4f [worst_slack -min]]"
puts $report "area_um2 [format %.2f $area]"
puts $report "cells $cells"
puts $report ""
close $report
report_power -digits 6 >> $report_file

# worst paths for the reader
set paths [file rootname $report_file].paths
report_checks -path_delay max -digits 3 > $paths
report_checks -path_delay min -digits 3 >> $paths
check_setup -verbose >> $paths
report_check_types -max_slew -max_capacitance -violators >> $paths
report_parasitic_annotation >> $paths
