startup: supply ramp and reset release, iref ramping with the supply
.include fixture.spice
.include sequencer.spice
.include reference.spice
.param vdd=1.8

* supply ramp in 0.5 us, reset released at 1 us. vcm trails the supply by tens
* of mv at the end of the ramp at ss_cold, so reset must outlast the ramp.
vsup supply 0 pwl(0 0 0.5u {vdd})
vreset reset_source 0 pwl(0 0 1u 0 1.0001u {vdd})
vsequencer_reset sequencer_reset reset_source 0

* iref from the bench's reference on the channel's supply, its current ramping
* with the supply, so that iref reaches 10 ua only as the supply does. the
* fixture's ideal 10 ua source is set to 0 below, which leaves it open.
ireference 0 reference_in pwl(0 0 0.5u 10u)
xreference reference_in vdd iref 0 bench_reference

* quiet 50 ohm source
rrf rf 0 50

.model word d_source(input_file="$ROOT/benches/word_8192.table")

.save v(bbp) v(bbn) v(xdut.g) v(xdut.vcm) v(sign) v(vdd) v(xdut.xprecharge.rst) v(xdut.xbias.hold) @m.xreference.xpo.msky130_fd_pr__pfet_01v8_lvt[id]
.control
alter @iiref[dc] = 0
tran 0.2n 2u 0 0.2n
let g = v(xdut.g)
let vcm = v(xdut.vcm)
let cm = (v(bbp) + v(bbn)) / 2
let sign = v(sign)
let supply_v = v(vdd)
let precharge = v(xdut.xprecharge.rst)
let bypass = v(xdut.xbias.hold)
let iref_i = @m.xreference.xpo.msky130_fd_pr__pfet_01v8_lvt[id]
set wr_singlescale
set wr_vecnames
wrdata record.txt g vcm cm sign supply_v iref_i precharge bypass
.endc
.end
