weights: conversion transconductance of the core at codes 5 and 12 into the baseband stage
.include ../circuits/slice.spice
.include ../circuits/commutator.spice
.include ../circuits/driver.spice
.include ../circuits/core.spice
.include ../circuits/selfbias.spice
.include ../circuits/ota.spice
.include ../circuits/baseband.spice
.param vdd=1.8
.option xtrtol=7 rshunt=1e12 itl1=1000

vsup vdd 0 {vdd}
vlines vlines 0 {vdd}
vreset rst_n 0 {vdd}

* clock through 50 ohm, the channel's clock buffer and local line
vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 2.4n 5n)
rclk clk_source clk 50
xclock clk clk_local vdd 0 clock_buffer
cwclk clk_local 0 40f

* codes of 70 ns each after two clocks at code 0: 5 and 12 with sign 0, then 12 and 5
* with sign 1. the lines change half a clock before the retiming edge, as the
* sequencer's outputs do.
vfirst first 0 pwl(0 0 12.5n 0 12.6n {vdd})
vsecond second 0 pwl(0 0 82.5n 0 82.6n {vdd} 222.5n {vdd} 222.6n 0)
vsignal signal 0 pwl(0 0 152.5n 0 152.6n {vdd})
xbuf0 first 0 0 vlines vlines t0 sky130_fd_sc_hd__buf_2
xbuf1 first 0 0 vlines vlines t1 sky130_fd_sc_hd__buf_2
xbuf2 first 0 0 vlines vlines t2 sky130_fd_sc_hd__buf_2
xbuf3 first 0 0 vlines vlines t3 sky130_fd_sc_hd__buf_2
xbuf4 first 0 0 vlines vlines t4 sky130_fd_sc_hd__buf_2
xbuf5 second 0 0 vlines vlines t5 sky130_fd_sc_hd__buf_2
xbuf6 second 0 0 vlines vlines t6 sky130_fd_sc_hd__buf_2
xbuf7 second 0 0 vlines vlines t7 sky130_fd_sc_hd__buf_2
xbuf8 second 0 0 vlines vlines t8 sky130_fd_sc_hd__buf_2
xbuf9 second 0 0 vlines vlines t9 sky130_fd_sc_hd__buf_2
xbuf10 second 0 0 vlines vlines t10 sky130_fd_sc_hd__buf_2
xbuf11 second 0 0 vlines vlines t11 sky130_fd_sc_hd__buf_2
xbuf12 0 0 0 vlines vlines t12 sky130_fd_sc_hd__buf_2
xbufsign signal 0 0 vlines vlines tsign sky130_fd_sc_hd__buf_2

* two copies on the same code lines, the tone of one inverted, so that only the
* tone's own response is left in their difference
* retiming lines and the code lines' wires to the core
.subckt lines t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 tsign clk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 s s_b vdd vss
xline0 t0 clk q0 qb0 vdd vss driver
xline1 t1 clk q1 qb1 vdd vss driver
xline2 t2 clk q2 qb2 vdd vss driver
xline3 t3 clk q3 qb3 vdd vss driver
xline4 t4 clk q4 qb4 vdd vss driver
xline5 t5 clk q5 qb5 vdd vss driver
xline6 t6 clk q6 qb6 vdd vss driver
xline7 t7 clk q7 qb7 vdd vss driver
xline8 t8 clk q8 qb8 vdd vss driver
xline9 t9 clk q9 qb9 vdd vss driver
xline10 t10 clk q10 qb10 vdd vss driver
xline11 t11 clk q11 qb11 vdd vss driver
xline12 t12 clk q12 qb12 vdd vss driver
xlinesign tsign clk s s_b vdd vss driver strength=3
cw0 q0 vss 10f
cw1 q1 vss 10f
cw2 q2 vss 10f
cw3 q3 vss 10f
cw4 q4 vss 10f
cw5 q5 vss 10f
cw6 q6 vss 10f
cw7 q7 vss 10f
cw8 q8 vss 10f
cw9 q9 vss 10f
cw10 q10 vss 10f
cw11 q11 vss 10f
cw12 q12 vss 10f
cwb0 qb0 vss 10f
cwb1 qb1 vss 10f
cwb2 qb2 vss 10f
cwb3 qb3 vss 10f
cwb4 qb4 vss 10f
cwb5 qb5 vss 10f
cwb6 qb6 vss 10f
cwb7 qb7 vss 10f
cwb8 qb8 vss 10f
cwb9 qb9 vss 10f
cwb10 qb10 vss 10f
cwb11 qb11 vss 10f
cwb12 qb12 vss 10f
cws s vss 10f
cwsb s_b vss 10f
.ends

xlinesa t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 tsign clk_local pa0 pa1 pa2 pa3 pa4 pa5 pa6 pa7 pa8 pa9 pa10 pa11 pa12 na0 na1 na2 na3 na4 na5 na6 na7 na8 na9 na10 na11 na12 sa sa_b vdd 0 lines
vtonea tonea 0 sin(0 10m 25meg 0 0 0)
rrfa tonea rfa 50
xbiasa rfa ga vcma rst_n vdd 0 selfbias
iirefa vdd irefa 10u
xcorea ga core_pa core_na pa0 pa1 pa2 pa3 pa4 pa5 pa6 pa7 pa8 pa9 pa10 pa11 pa12 na0 na1 na2 na3 na4 na5 na6 na7 na8 na9 na10 na11 na12 sa sa_b vdd 0 core
vpa core_pa inpa 0
vna core_na inna 0
xbasebanda inpa inna bbpa bbna vcma irefa vdd 0 baseband
cloadpa bbpa 0 2p
cloadna bbna 0 2p

xlinesb t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 tsign clk_local pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pb9 pb10 pb11 pb12 nb0 nb1 nb2 nb3 nb4 nb5 nb6 nb7 nb8 nb9 nb10 nb11 nb12 sb sb_b vdd 0 lines
vtoneb toneb 0 sin(0 10m 25meg 0 0 180)
rrfb toneb rfb 50
xbiasb rfb gb vcmb rst_n vdd 0 selfbias
iirefb vdd irefb 10u
xcoreb gb core_pb core_nb pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pb9 pb10 pb11 pb12 nb0 nb1 nb2 nb3 nb4 nb5 nb6 nb7 nb8 nb9 nb10 nb11 nb12 sb sb_b vdd 0 core
vpb core_pb inpb 0
vnb core_nb innb 0
xbasebandb inpb innb bbpb bbnb vcmb irefb vdd 0 baseband
cloadpb bbpb 0 2p
cloadnb bbnb 0 2p

.nodeset v(xbasebanda.xota.d1)=0.8 v(xbasebanda.xota.d2)=0.8 v(xbasebanda.xota.cmc)=0.8
.nodeset v(bbpa)=0.9 v(bbna)=0.9 v(inpa)=0.9 v(inna)=0.9 v(irefa)=0.8 v(vcma)={vdd/2} v(ga)={vdd/2}
.nodeset v(xbasebandb.xota.d1)=0.8 v(xbasebandb.xota.d2)=0.8 v(xbasebandb.xota.cmc)=0.8
.nodeset v(bbpb)=0.9 v(bbnb)=0.9 v(inpb)=0.9 v(innb)=0.9 v(irefb)=0.8 v(vcmb)={vdd/2} v(gb)={vdd/2}

.control
set num_threads=1
save i(vpa) i(vna) i(vpb) i(vnb) v(ga) v(gb) v(xcorea.x) v(xcoreb.x) v(inpa) v(inna) v(inpb) v(innb)
tran 0.1n 295n 0 0.1n
let ip = i(vpa) - i(vpb)
let in = i(vna) - i(vnb)
let g = v(ga) - v(gb)
let x = v(xcorea.x) - v(xcoreb.x)
let inp = v(inpa) - v(inpb)
let inn = v(inna) - v(innb)
set wr_singlescale
set wr_vecnames
wrdata record.txt ip in g x inp inn
.endc
.end
