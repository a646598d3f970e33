* the bench's reference current: a current of the bench's own into an nmos
* mirror, whose output draws it through a pmos mirror on the given supply. the
* channel's iref pin sees the pmos mirror's output, 35 megohm at tt, which can
* deliver only as far as that supply allows. long devices keep the copy within
* 4 % of the current at every corner (10.0 to 10.4 ua from 10 ua).
.subckt bench_reference in supply out vss
xnd in in vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xno pg in vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpd pg pg supply supply sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpo out pg supply supply sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
.ends
