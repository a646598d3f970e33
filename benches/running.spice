* supply and resets of a channel that has been running: the channel's reset
* released long before, the sequencer's registers reset for the first 10 ns,
* because they start unknown
vsup supply 0 {vdd}
vreset reset_source 0 {vdd}
vsequencer_reset sequencer_reset 0 pwl(0 0 10n 0 10.1n {vdd})
