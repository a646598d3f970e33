mix25_stagger: mix25 with the code lines staggered by up to 1 ns, rising changes 150 ps late
.include fixture.spice
.include table.spice
.param vdd=1.8

vsup supply 0 {vdd}
vreset reset_source 0 {vdd}

* three tones of 10 mv open circuit through 50 ohm
vtone1 rf_a 0 sin(0 10m 25.75meg)
vtone3 rf_b rf_a sin(0 10m 74.125meg)
vtone5 rf_source rf_b sin(0 10m 124.5meg)
rrf rf_source rf 50

.model codes d_source(input_file="$ROOT/build/tables/mix25_stagger.table")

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
