mix13_retune: the 13.56 mhz ism channel after a retune from 25 mhz without reset
.include fixture.spice
.include sequencer.spice
.include running.spice
.param vdd=1.8

* 800 khz above the lo of tuning word 4443, 10 mv open circuit through 50 ohm
vtone rf_source 0 sin(0 10m 14359265.137)
rrf rf_source rf 50

.model word d_source(input_file="$ROOT/benches/word_retune.table")

.save v(bbp) v(bbn) v(xdut.xcore.x) v(xdut.vcm) v(vdd) i(vsup)
.control
tran 0.2n 2.25u 0 0.2n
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
