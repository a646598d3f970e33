startup: supply ramp and reset release
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include fixture.spice
.param vdd=1.8

* supply ramp in 0.5 us, reset released at 1 us. vcm trails the supply by tens
* of mv at the end of the ramp at ss_cold, so reset must outlast the ramp.
vsup supply 0 pwl(0 0 0.5u {vdd})
vreset reset_source 0 pwl(0 0 1u 0 1.0001u {vdd})

* quiet 50 ohm source
rrf rf 0 50

.model codes d_source(input_file="$ROOT/build/tables/startup.table")

.save v(bbp) v(bbn) v(xdut.g) v(xdut.vcm)
.control
tran 0.2n 3u 0 0.2n
let g = v(xdut.g)
let vcm = v(xdut.vcm)
let cm = (v(bbp) + v(bbn)) / 2
set wr_singlescale
set wr_vecnames
wrdata record.txt g vcm cm
.endc
.end
