* baseband stage: ota with r_f, c_f, c_bb and the common-mode sense

.subckt baseband inp inn bbp bbn vcm iref vdd vss
xota inp inn bbp bbn cms vcm iref vdd vss ota
xnetwork bbp bbn inp inn cms vss feedback
.ends

.subckt feedback outp outn inp inn cms vss
* 1.6 kohm and 20 pf a side
xrfp outp inn vss sky130_fd_pr__res_high_po w=2 l=8.61
xrfn outn inp vss sky130_fd_pr__res_high_po w=2 l=8.61
xcfp outp inn sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85
xcfn outn inp sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85

* 300 pf a side takes the lo-rate current and holds x's common-mode ripple at
* the band edge. a gate capacitor would distort that ripple, so it is all mim.
xcbp inp vss sky130_fd_pr__cap_mim_m3_1 w=387.04 l=387.04
xcbn inn vss sky130_fd_pr__cap_mim_m3_1 w=387.04 l=387.04

* common-mode sense
xrs1 outp cms vss sky130_fd_pr__res_high_po w=0.5 l=147
xrs2 outn cms vss sky130_fd_pr__res_high_po w=0.5 l=147
xcs1 outp cms sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcs2 outn cms sky130_fd_pr__cap_mim_m3_1 w=14 l=14
.ends

* reset precharge of the baseband inputs
.subckt precharge inp inn rst_n vdd vss
* a replica of its own per input, on only while rst_n is low, charges c_bb
* to the units' trip point, where the running channel holds it. vcm must not
* do this, because 250 ohm against both c_bb would leave g off its bias at
* release.
xinvp rst rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn rst rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xholdp0 inp inp rst rst_n vdd vss slice
xholdp1 inp inp rst rst_n vdd vss slice
xholdp2 inp inp rst rst_n vdd vss slice
xholdp3 inp inp rst rst_n vdd vss slice
xholdn0 inn inn rst rst_n vdd vss slice
xholdn1 inn inn rst rst_n vdd vss slice
xholdn2 inn inn rst rst_n vdd vss slice
xholdn3 inn inn rst rst_n vdd vss slice
.ends
