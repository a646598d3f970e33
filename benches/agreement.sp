agreement: single-tone conversion at a 25 mhz lo, against the model
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include ../circuits/baseband.spice
.include ../circuits/channel.spice
.include fixture.spice
.include sequencer.spice
.include running.spice

* the wanted tone of mix25, 10 mv open circuit through 50 ohm
vtone rf_source 0 sin(0 10m 25.9375meg)
rrf rf_source rf 50

.model word d_source(input_file="$ROOT/benches/word_8192.table")

.control
set num_threads=1
save v(bbp) v(bbn)
tran 0.2n $STOP 0 0.2n
let bbp = v(bbp)
let bbn = v(bbn)
set wr_singlescale
set wr_vecnames
wrdata record.txt bbp bbn
.endc
.end
