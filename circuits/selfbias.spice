* replica self-bias of the slice gates

.subckt selfbias rf g vcm rst_n vdd vss
* replica of four units, switches on, input tied to output
xreplica0 vcm vcm vdd vss vdd vss slice
xreplica1 vcm vcm vdd vss vdd vss slice
xreplica2 vcm vcm vdd vss vdd vss slice
xreplica3 vcm vcm vdd vss vdd vss slice

* 32 mhz pole against the replica's 1/gm
xdecouple vcm vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* ac coupling and gate bias
xcouple rf g sky130_fd_pr__cap_mim_m3_1 w=173 l=173 ; 60 pf keeps the code-dependent gate charge under 0.4 % of g
xbias vcm g vss sky130_fd_pr__res_high_po w=0.35 l=11 ; 12 kohm, a 0.7 us pole with c_ac

* bypass across r_bias while reset is asserted
* it holds g at vcm up the supply ramp, so no r_bias c_ac settling is left at
* release. it must be wide: at ss_cold a 1 um switch is above 100 kohm.
* r_bias stays low although it is about 6 % of the front end's noise at
* 6.78 mhz. once the units switch, their gate charge steps g by about 9 mv at
* ff_cold, and that step must settle within the first microsecond.
* the bypass opens some nanoseconds after the baseband precharge, through a
* slow first inverter
xinvp rst rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvn rst rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdelayp hold rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdelayn hold rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbypassp g hold vcm vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=24.58 ps=36.87
xbypassn g rst vcm vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=24.58 ps=36.87
.ends
