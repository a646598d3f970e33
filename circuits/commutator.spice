* 2-path commutator

.subckt commutator x inp inn sp sn vss
* nmos alone, because a pmos at x does not conduct at ss_cold
xmp x sp inp vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=91.6 ps=103.05
xmn x sn inn vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=91.6 ps=103.05
.ends
