* code lines from the sequencer's rtl through d_cosim

* clock from the bench's source, reset from sequencer_reset, tuning word from the bench's table
.model sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
asense [clk_source sequencer_reset] [clk_digital rst_digital] sense
aword [w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0] word

asequencer [clk_digital rst_digital w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0]
+ [d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 dsign] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]
