leakage_13m56: lo leakage at the rf pin, tuning word 4443 (13.56 mhz), no signal
.include fixture.spice
.include sequencer.spice
.include running.spice
.param vdd=1.8

* quiet 50 ohm source
rrf rf 0 50

.model word d_source(input_file="$ROOT/benches/word_4443.table")

* 0.5 us of settling, then the 1.5 us window
.save v(rf) v(sign) v(vdd)
.control
tran 0.2n 2u 0 0.2n
let rf = v(rf)
let sign = v(sign)
let supply_v = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata record.txt rf sign supply_v
.endc
.end
