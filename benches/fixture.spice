* channel bench fixture: bond wire, clock, reference, code lines and loads

.include ../circuits/slice.spice
.include ../circuits/commutator.spice
.include ../circuits/driver.spice
.include ../circuits/core.spice
.include ../circuits/selfbias.spice
.include ../circuits/ota.spice
.include ../circuits/baseband.spice
.include ../circuits/channel.spice

* xtrtol keeps the analog timestep control at its default, because ngspice lowers
* trtol to 1 once xspice devices are present. nodes held only by leakage (a
* disabled slice's inner nodes, the flip-flops' dynamic nodes) get a 1 tohm shunt,
* without which the operating point fails at ff_cold, and ss_hot needs more than
* 100 newton iterations. device bypass skips the evaluation of a device whose
* terminals did not move, which the idle flip-flops and units allow.
.option xtrtol=7 rshunt=1e12 itl1=1000 bypass=1

* bond wire
rsup supply supply_r 0.5
lsup supply_r vdd 1n

* clock through 50 ohm, rising half a period away from the reset release times
vclk clk_source 0 pulse(0 {vdd} 2.5n 100p 100p 2.4n 5n)
rclk clk_source clk 50

iiref vdd iref 10u

* code lines d0 .. dsign, from sequencer.spice or table.spice, through buffers on
* their own supply
.model bridge dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p)
abridge [d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 dsign] [a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 asign] bridge
vlines vlines 0 {vdd}
xbuf0 a0 0 0 vlines vlines therm0 sky130_fd_sc_hd__buf_2
xbuf1 a1 0 0 vlines vlines therm1 sky130_fd_sc_hd__buf_2
xbuf2 a2 0 0 vlines vlines therm2 sky130_fd_sc_hd__buf_2
xbuf3 a3 0 0 vlines vlines therm3 sky130_fd_sc_hd__buf_2
xbuf4 a4 0 0 vlines vlines therm4 sky130_fd_sc_hd__buf_2
xbuf5 a5 0 0 vlines vlines therm5 sky130_fd_sc_hd__buf_2
xbuf6 a6 0 0 vlines vlines therm6 sky130_fd_sc_hd__buf_2
xbuf7 a7 0 0 vlines vlines therm7 sky130_fd_sc_hd__buf_2
xbuf8 a8 0 0 vlines vlines therm8 sky130_fd_sc_hd__buf_2
xbuf9 a9 0 0 vlines vlines therm9 sky130_fd_sc_hd__buf_2
xbuf10 a10 0 0 vlines vlines therm10 sky130_fd_sc_hd__buf_2
xbuf11 a11 0 0 vlines vlines therm11 sky130_fd_sc_hd__buf_2
xbuf12 a12 0 0 vlines vlines therm12 sky130_fd_sc_hd__buf_2
xbufsign asign 0 0 vlines vlines sign sky130_fd_sc_hd__buf_2

* reset, from the bench's reset_source
xbufreset reset_source 0 0 vlines vlines rst_n sky130_fd_sc_hd__buf_2

* newton starts near the answer, so the operating point needs no stepping. with
* mismatch, gmin stepping from a cold start lands on a false solution with the
* reset line, the clock line and iref at mid-supply, so those are set too.
.nodeset v(xdut.xbaseband.xota.d1)=0.8 v(xdut.xbaseband.xota.d2)=0.8 v(xdut.xbaseband.xota.cmc)=0.8
.nodeset v(bbp)=0.9 v(bbn)=0.9 v(xdut.inp)=0.9 v(xdut.inn)=0.9
.nodeset v(rst_n)={vdd} v(xdut.xbias.rst)=0 v(xdut.xbias.hold)={vdd} v(xdut.xprecharge.rst)=0 v(xdut.clk_local)=0 v(iref)=0.8 v(xdut.vcm)={vdd/2} v(xdut.g)={vdd/2}

xdut rf bbp bbn therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 sign clk rst_n iref vdd 0 channel
cloadp bbp 0 2p
cloadn bbn 0 2p
