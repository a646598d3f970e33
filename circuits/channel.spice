* mixer-dac receive channel

.subckt channel rf bbp bbn therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 sign clk rst_n iref vdd vss
xbias rf g vcm rst_n vdd vss selfbias

* supply decoupling against the bond wire
xdecap vdd vss sky130_fd_pr__cap_mim_m3_1 w=200 l=200

* retiming on one local clock line
xclock clk clk_local vdd vss clock_buffer
cwclk clk_local vss 40f ; wire of about 200 um to the 14 flip-flops
xline0 therm0 clk_local q0 qb0 vdd vss driver
xline1 therm1 clk_local q1 qb1 vdd vss driver
xline2 therm2 clk_local q2 qb2 vdd vss driver
xline3 therm3 clk_local q3 qb3 vdd vss driver
xline4 therm4 clk_local q4 qb4 vdd vss driver
xline5 therm5 clk_local q5 qb5 vdd vss driver
xline6 therm6 clk_local q6 qb6 vdd vss driver
xline7 therm7 clk_local q7 qb7 vdd vss driver
xline8 therm8 clk_local q8 qb8 vdd vss driver
xline9 therm9 clk_local q9 qb9 vdd vss driver
xline10 therm10 clk_local q10 qb10 vdd vss driver
xline11 therm11 clk_local q11 qb11 vdd vss driver
xline12 therm12 clk_local q12 qb12 vdd vss driver
xlinesign sign clk_local s s_b vdd vss driver strength=3 ; drives the sign last stage and its wide switches

xcore g inp inn q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 s s_b vdd vss core

xbaseband inp inn bbp bbn vcm iref vdd vss baseband
xprecharge inp inn rst_n vdd vss precharge

* wire loads of the code lines, about 100 um each
cwq0 q0 vss 10f
cwqb0 qb0 vss 10f
cwq1 q1 vss 10f
cwqb1 qb1 vss 10f
cwq2 q2 vss 10f
cwqb2 qb2 vss 10f
cwq3 q3 vss 10f
cwqb3 qb3 vss 10f
cwq4 q4 vss 10f
cwqb4 qb4 vss 10f
cwq5 q5 vss 10f
cwqb5 qb5 vss 10f
cwq6 q6 vss 10f
cwqb6 qb6 vss 10f
cwq7 q7 vss 10f
cwqb7 qb7 vss 10f
cwq8 q8 vss 10f
cwqb8 qb8 vss 10f
cwq9 q9 vss 10f
cwqb9 qb9 vss 10f
cwq10 q10 vss 10f
cwqb10 qb10 vss 10f
cwq11 q11 vss 10f
cwqb11 qb11 vss 10f
cwq12 q12 vss 10f
cwqb12 qb12 vss 10f
cws s vss 10f
cwsb s_b vss 10f
.ends
