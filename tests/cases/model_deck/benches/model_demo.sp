model_demo: a deck template with a fixture, for the deck writer
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include ../circuits/top.spice
.include fixture.spice

vsup vdd 0 1.8
xtop a b vdd 0 top
.model word d_source(input_file="$ROOT/benches/word.table")

.control
tran 1n $STOP
.endc
.end
