leakage_6m78_tight: leakage_6m78 with tighter tolerances, to see how far its figures move
.include fixture.spice
.include sequencer.spice
.include running.spice
.param vdd=1.8

* quiet 50 ohm source
rrf rf 0 50

* a quarter of the default reltol, vntol of 10 nv against 1 uv, and no device bypass
.option reltol=2.5e-4 vntol=1e-8 bypass=0

.model word d_source(input_file="$ROOT/benches/word_2222.table")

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
