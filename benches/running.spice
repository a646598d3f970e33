* supply and resets of a channel that has been running: the channel's reset
* released long before, the sequencer's registers reset for the first 10 ns,
* because they start unknown
vsup supply 0 {vdd}
vreset reset_source 0 {vdd}
vsequencer_reset sequencer_reset 0 pwl(0 0 10n 0 10.1n {vdd})

* the flip-flops' outputs float while the clock is low, so the operating point
* holds them, with the clock line, where the reset codes leave them. left to gmin
* stepping at ff_cold, every line and the clock line settled at mid-supply with
* 140 mA through the drivers, and the channel took about a microsecond of
* the record to leave that state.
.ic v(xdut.clk_local)=0 v(xdut.xclock.mid)={vdd}
.ic v(xdut.xline0.out)={vdd} v(xdut.xline1.out)={vdd} v(xdut.xline2.out)={vdd} v(xdut.xline3.out)={vdd} v(xdut.xline4.out)={vdd} v(xdut.xline5.out)={vdd} v(xdut.xline6.out)={vdd} v(xdut.xline7.out)={vdd} v(xdut.xline8.out)={vdd} v(xdut.xline9.out)={vdd} v(xdut.xline10.out)={vdd} v(xdut.xline11.out)={vdd} v(xdut.xline12.out)={vdd}
.ic v(xdut.xlinesign.out)={vdd}
