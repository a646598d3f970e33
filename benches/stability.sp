stability of the baseband stage, differential and common-mode loops

.include ../circuits/slice.spice
.include ../circuits/commutator.spice
.include ../circuits/driver.spice
.include ../circuits/core.spice
.include ../circuits/selfbias.spice
.include ../circuits/ota.spice
.include ../circuits/baseband.spice

* supply and reference
vsup supply 0 {vdd}
rsup supply supply_r 0.5
lsup supply_r vdd 1n
iiref vdd iref 10u
von on 0 {vdd}

* front end as the load, as the commutator averages it: two cores of four units
* on, one steered to each input, as in the noise bench. the codes at a 25 mhz lo
* hold 8.5 units on on average, and x spends half of each lo period on each
* input. a held sign would hang the whole front end on inp alone.
rrf rf 0 50
xbias rf g vcm vdd vdd 0 selfbias
xcorep g inp inn on on on on 0 0 0 0 0 0 0 0 0 0 0 0 0 on on on on on on on on on 0 on vdd 0 core
xcoren g inp inn on on on on 0 0 0 0 0 0 0 0 0 0 0 0 0 on on on on on on on on on on 0 vdd 0 core

* ota and its feedback network, with the loop-break probes between them
xota inp inn outa outb cms vcm iref vdd 0 ota
xnetwork bbp bbn inp inn cms 0 feedback
vprobep bbp outa dc 0 ac 0
vproben bbn outb dc 0 ac 0
iprobep 0 bbp dc 0 ac 0
iproben 0 bbn dc 0 ac 0
cloadp bbp 0 2p
cloadn bbn 0 2p

* newton starts near the answer, so the operating point needs no gmin stepping
* (the first-stage outputs sit at one output-device vgs, near 0.8 v at every corner)
.nodeset v(vcm)={vdd/2} v(inp)={vdd/2} v(inn)={vdd/2} v(bbp)={vdd/2} v(bbn)={vdd/2} v(g)={vdd/2}
.nodeset v(xota.d1)=0.8 v(xota.d2)=0.8 v(xota.cmc)=0.8

.control
set num_threads=1
* a failed operating point must stop the run, never fall back to a transient
optran 1 1 1 0 0 0
op

* input pair tail, vds - vdsat
let vds_tail = abs(@m.xota.xtail.msky130_fd_pr__pfet_01v8_lvt[vds])
let vdsat_tail = abs(@m.xota.xtail.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let tail_margin_mv = 1000*(vds_tail - vdsat_tail) + 0*v(bbp)
print tail_margin_mv

* loop gain at the probes, t = (tv ti - 1)/(tv + ti + 2) from one
* voltage and one current injection (middlebrook)

* differential loop, voltage injection
alter @vprobep[acmag] = 1
alter @vproben[acmag] = 1
alter @vproben[acphase] = 180
ac dec 40 10 1g
let tv = -(v(outa) - v(outb))/(v(bbp) - v(bbn))
let gain = (v(outa) - v(outb))/(v(inp) - v(inn))
let dc_gain_db = db(gain[0])
print dc_gain_db
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0

* differential loop, current injection
alter @iprobep[acmag] = 1
alter @iproben[acmag] = 1
alter @iproben[acphase] = 180
ac dec 40 10 1g
let iy = 0.5*(i(vprobep) - i(vproben))
let ti = iy/(1 - iy)
let loop_db = db((ac1.tv*ti - 1)/(ac1.tv + ti + 2))
let loop_deg = 180/pi*cph((ac1.tv*ti - 1)/(ac1.tv + ti + 2))
meas ac ugf when loop_db=0 fall=1 > /dev/null
meas ac phase find loop_deg at=ugf > /dev/null
* a loop that is positive at dc gets -180, so the row fails
let pm_diff_deg = (abs(loop_deg[0]) lt 90)*(180 + phase) - (abs(loop_deg[0]) ge 90)*180
let ugf_diff_mhz = ugf/1e6
print pm_diff_deg
print ugf_diff_mhz
alter @iprobep[acmag] = 0
alter @iproben[acmag] = 0

* common-mode loop, voltage injection
alter @vprobep[acmag] = 1
alter @vproben[acmag] = 1
alter @vproben[acphase] = 0
ac dec 40 10 1g
let tv = -(v(outa) + v(outb))/(v(bbp) + v(bbn))
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0

* common-mode loop, current injection
alter @iprobep[acmag] = 1
alter @iproben[acmag] = 1
alter @iproben[acphase] = 0
ac dec 40 10 1g
let iy = 0.5*(i(vprobep) + i(vproben))
let ti = iy/(1 - iy)
let loop_db = db((ac3.tv*ti - 1)/(ac3.tv + ti + 2))
let loop_deg = 180/pi*cph((ac3.tv*ti - 1)/(ac3.tv + ti + 2))
meas ac ugf when loop_db=0 fall=1 > /dev/null
meas ac phase find loop_deg at=ugf > /dev/null
let pm_cm_deg = (abs(loop_deg[0]) lt 90)*(180 + phase) - (abs(loop_deg[0]) ge 90)*180
let ugf_cm_mhz = ugf/1e6
print pm_cm_deg
print ugf_cm_mhz
.endc
.end
