* 2-path commutator

.subckt commutator x inp inn sp sn vss
* nmos alone, because a pmos at x does not conduct at ss_cold. each switch sits in
* a p-well of its own over deep n-well with the body on its source, which takes the
* body effect out of its threshold. a body on x would couple both gates' edges into x.
xmp x sp inp inp sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=137.4 ps=148.85
xmn x sn inn inn sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=137.4 ps=148.85
.ends
