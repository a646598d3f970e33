* code lines from a d_source table, for the variants that stagger the lines

acodes [d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 dsign] codes
.model bridge dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p)
abridge [d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 dsign] [a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 asign] bridge
