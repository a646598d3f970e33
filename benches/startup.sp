startup: supply ramp and reset release
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include fixture.spice
.include sequencer.spice
.param vdd=1.8

* supply ramp in 0.5 us, reset released at 1 us. vcm trails the supply by tens
* of mv at the end of the ramp at ss_cold, so reset must outlast the ramp.
vsup supply 0 pwl(0 0 0.5u {vdd})
vreset reset_source 0 pwl(0 0 1u 0 1.0001u {vdd})
vsequencer_reset sequencer_reset reset_source 0

* quiet 50 ohm source
rrf rf 0 50

.model word d_source(input_file="$ROOT/benches/word_8192.table")

.save v(bbp) v(bbn) v(xdut.g) v(xdut.vcm) v(sign) v(vdd)
.control
tran 0.2n 2u 0 0.2n
let g = v(xdut.g)
let vcm = v(xdut.vcm)
let cm = (v(bbp) + v(bbn)) / 2
let sign = v(sign)
let supply_v = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata record.txt g vcm cm sign supply_v
.endc
.end
