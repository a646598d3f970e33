mix25: three-tone conversion at a 25 mhz lo
.include fixture.spice
.include sequencer.spice
.include running.spice
.param vdd=1.8

* three tones of 10 mv open circuit through 50 ohm
vtone1 rf_a 0 sin(0 10m 25.75meg)
vtone3 rf_b rf_a sin(0 10m 74.125meg)
vtone5 rf_source rf_b sin(0 10m 124.5meg)
rrf rf_source rf 50

.model word d_source(input_file="$ROOT/benches/word_8192.table")

.save v(bbp) v(bbn) v(xdut.xcore.x) v(xdut.vcm) v(vdd) i(vsup)
.control
tran 0.2n 8.5u 0 0.2n
let bbp = v(bbp)
let bbn = v(bbn)
let x = v(xdut.xcore.x)
let vcm = v(xdut.vcm)
let supply_v = v(vdd)
let supply_i = -i(vsup)
set wr_singlescale
set wr_vecnames
wrdata record.txt bbp bbn x vcm supply_v supply_i
.endc
.end
