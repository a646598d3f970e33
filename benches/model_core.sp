model_core: core stepped through codes 0 to 13 and back with both sign edges at code 13, then sign edges at code 5 with the inputs offset
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.param dv=0.01
.option xtrtol=7 rshunt=1e12 itl1=1000

vsup vdd 0 {vdd}
vlines vlines 0 {vdd}

* each copy on the channel's bond wire and decoupling
rsupa vdd supplya 0.5
lsupa supplya vdda 1n
xdecapa vdda 0 sky130_fd_pr__cap_mim_m3_1 w=200 l=200
rsupb vdd supplyb 0.5
lsupb supplyb vddb 1n
xdecapb vddb 0 sky130_fd_pr__cap_mim_m3_1 w=200 l=200

* clock through 50 ohm, and the channel's clock buffer and local line for each copy
vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 2.4n 5n)
rclka clk_source clka 50
xclocka clka clk_locala vdda 0 clock_buffer
cwclka clk_locala 0 40f
rclkb clk_source clkb 50
xclockb clkb clk_localb vddb 0 clock_buffer
cwclkb clk_localb 0 40f

* staircase table through the kit buffers
acodes [d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 dsign] codes
.model codes d_source(input_file="staircase.table")
.model bridge dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p)
abridge [d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 dsign] [a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 asign] bridge
xbuf0 a0 0 0 vlines vlines t0 sky130_fd_sc_hd__buf_2
xbuf1 a1 0 0 vlines vlines t1 sky130_fd_sc_hd__buf_2
xbuf2 a2 0 0 vlines vlines t2 sky130_fd_sc_hd__buf_2
xbuf3 a3 0 0 vlines vlines t3 sky130_fd_sc_hd__buf_2
xbuf4 a4 0 0 vlines vlines t4 sky130_fd_sc_hd__buf_2
xbuf5 a5 0 0 vlines vlines t5 sky130_fd_sc_hd__buf_2
xbuf6 a6 0 0 vlines vlines t6 sky130_fd_sc_hd__buf_2
xbuf7 a7 0 0 vlines vlines t7 sky130_fd_sc_hd__buf_2
xbuf8 a8 0 0 vlines vlines t8 sky130_fd_sc_hd__buf_2
xbuf9 a9 0 0 vlines vlines t9 sky130_fd_sc_hd__buf_2
xbuf10 a10 0 0 vlines vlines t10 sky130_fd_sc_hd__buf_2
xbuf11 a11 0 0 vlines vlines t11 sky130_fd_sc_hd__buf_2
xbuf12 a12 0 0 vlines vlines t12 sky130_fd_sc_hd__buf_2
xbufsign asign 0 0 vlines vlines tsign sky130_fd_sc_hd__buf_2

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

* two copies on the same edges, so everything but the offsets cancels in their difference
xlinesa t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 tsign clk_locala pa0 pa1 pa2 pa3 pa4 pa5 pa6 pa7 pa8 pa9 pa10 pa11 pa12 na0 na1 na2 na3 na4 na5 na6 na7 na8 na9 na10 na11 na12 sa sa_b vdda 0 lines
xlinesb t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 tsign clk_localb pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pb9 pb10 pb11 pb12 nb0 nb1 nb2 nb3 nb4 nb5 nb6 nb7 nb8 nb9 nb10 nb11 nb12 sb sb_b vddb 0 lines
xcorea ga inpa inna pa0 pa1 pa2 pa3 pa4 pa5 pa6 pa7 pa8 pa9 pa10 pa11 pa12 na0 na1 na2 na3 na4 na5 na6 na7 na8 na9 na10 na11 na12 sa sa_b vdda 0 core
xcoreb gb inpb innb pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pb9 pb10 pb11 pb12 nb0 nb1 nb2 nb3 nb4 nb5 nb6 nb7 nb8 nb9 nb10 nb11 nb12 sb sb_b vddb 0 core

* gates either side of the trip point, the offset ramped in over the first code-0 cycle
* so that the charge it takes gives the gate load at code 0, and out again before the
* sign edges at code 5
xreplica vcm vcm vdd 0 vdd 0 slice
vramp ramp 0 pwl(0 0 1n 0 3n 1 151n 1 153n 0)
ega ga_source 0 vol='v(vcm)+dv*v(ramp)'
egb gb_source 0 vol='v(vcm)-dv*v(ramp)'
vga ga_source ga 0
vgb gb_source gb 0

* baseband inputs held through the current sensors: at vcm, then offset alike for the
* sign edges from 160 ns, and in opposite directions for those from 190 ns
vcommon common 0 pwl(0 0 151n 0 153n {dv} 181n {dv} 183n 0)
vdifferential differential 0 pwl(0 0 181n 0 183n {dv})
epa heldpa 0 vol='v(vcm)+v(common)+v(differential)'
ena heldna 0 vol='v(vcm)+v(common)-v(differential)'
epb heldpb 0 vol='v(vcm)-v(common)-v(differential)'
enb heldnb 0 vol='v(vcm)-v(common)+v(differential)'
vpa inpa heldpa 0
vna inna heldna 0
vpb inpb heldpb 0
vnb innb heldnb 0

.control
set num_threads=1
save i(vpa) i(vna) i(vpb) i(vnb) i(vga) i(vgb) v(ramp) v(common) v(differential)
tran 0.1n 210n 0 0.1n
let ia = i(vpa) - i(vna)
let ib = i(vpb) - i(vnb)
let gate_a = i(vga)
let gate_b = i(vgb)
let ramp = v(ramp)
let p_difference = i(vpa) - i(vpb)
let n_difference = i(vna) - i(vnb)
let common = v(common)
let differential = v(differential)
set wr_singlescale
set wr_vecnames
wrdata core_record.txt ia ib gate_a gate_b ramp p_difference n_difference common differential
.endc
.end
