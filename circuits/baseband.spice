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

* 150 pf a side takes the lo-rate current and holds the common-mode ripple at x
xcbp inp vss sky130_fd_pr__cap_mim_m3_1 w=273.68 l=273.68
xcbn inn vss sky130_fd_pr__cap_mim_m3_1 w=273.68 l=273.68

* common-mode sense
xrs1 outp cms vss sky130_fd_pr__res_high_po w=0.5 l=147
xrs2 outn cms vss sky130_fd_pr__res_high_po w=0.5 l=147
xcs1 outp cms sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcs2 outn cms sky130_fd_pr__cap_mim_m3_1 w=14 l=14
.ends
