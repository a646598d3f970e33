* code lines from a d_source table, for the variants that stagger the lines

acodes [d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 dsign] codes
