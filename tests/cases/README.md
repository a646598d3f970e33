# Test cases

Every file here is written by the project itself.

| File | Made by | Read by |
|---|---|---|
| wrdata_record.sp | source deck, a small RC circuit that writes the mixing benches' vector names | |
| wrdata_record.txt | `cd tests/cases && ngspice -b wrdata_record.sp > wrdata_record.log` (ngspice-45) | tests/test_post.py |
| wrdata_record.log | the same command | tests/test_post.py |
| model_ac.sp | source deck, an RC network with known values in the form of the baseband run, and a delayed transconductance beside a gate-to-x capacitance | |
| model_ac.txt, model_ac.log | `cd tests/cases && ngspice -b model_ac.sp > model_ac.log` (ngspice-45) | tests/test_model.py |
| model_garbled_parameters.txt | a parameter file with a value that is not a number | tests/test_model.py |
| model_deck/ | a small deck template, fixture, circuits, netlist and header for the model's deck writer | tests/test_model.py |
| flow_sta_*.rpt | `flow/sta.tcl` through `bash flow/run.sh`, one for each corner | tests/test_flow.py |
| flow_final.sdc | the first 12 lines of the flow's `6_1_fill.sdc` | tests/test_flow.py |
| flow_route_clean.log | the detailed-routing part of the flow's `5_2_route.log` | tests/test_flow.py |
| flow_route_stopped.log, flow_route_stopped_drc.rpt | the same step stopped early with `DETAILED_ROUTE_ARGS="-droute_end_iter 1 -verbose 1"` | tests/test_flow.py |

The record keeps the layout that wrdata writes with `wr_singlescale` and
`wr_vecnames` set. It has one header line of column names (time first), then one
row per time point, with every value in exponent form with eight digits after the
point and each line ending in a space. The log is from a clean run, and its
"Initial Transient Solution" must not be taken for the transient operating-point
fallback.

The synthetic mixing records of tests/test_post.py, the model records and run
folders of tests/test_model.py, the d_source tables of
tests/test_sequence.py, and the vectors and stub sequencers of
tests/test_vectors.py and tests/test_logic.py are written to pytest's temporary
folders at run time.
