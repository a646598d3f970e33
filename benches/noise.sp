noise: front end at the lo, baseband stage at baseband
.include ../circuits/slice.spice
.include ../circuits/commutator.spice
.include ../circuits/driver.spice
.include ../circuits/core.spice
.include ../circuits/selfbias.spice
.include ../circuits/ota.spice
.include ../circuits/baseband.spice
.param vdd=1.8

vsup vdd 0 {vdd}
von on 0 {vdd}

* front end: every unit on, sign 0, baseband inputs held at vcm
vrf rf_source 0 dc 0 ac 1
rrf rf_source rf 50
xbias rf g vcm vdd vdd 0 selfbias
xcore g inp inn on on on on on on on on on on on on on 0 0 0 0 0 0 0 0 0 0 0 0 0 0 on vdd 0 core
eground ground 0 vcm 0 1
vsensep inp ground 0
vsensen inn ground 0
hfront front 0 vsensep 1

* baseband stage loaded by the front end as the commutator averages it: two
* cores of four units on, one steered to each input, so that common-mode noise
* is not turned into differential noise as a held sign would
rrfb rfb 0 50
xbiasb rfb gb vcmb vdd vdd 0 selfbias
xcoreb gb inpb innb on on on on 0 0 0 0 0 0 0 0 0 0 0 0 0 on on on on on on on on on 0 on vdd 0 core
xcorec gb inpb innb on on on on 0 0 0 0 0 0 0 0 0 0 0 0 0 on on on on on on on on on on 0 vdd 0 core
xbaseband inpb innb bbp bbn vcmb iref vdd 0 baseband
iiref vdd iref 10u
cloadp bbp 0 2p
cloadn bbn 0 2p
iin innb inpb dc 0 ac 1

.control
* front end at the lo of each channel: 25, 13.56 and 6.78 mhz
ac lin 1 25meg 25meg
let front_gain = mag(v(front))
print front_gain > front_gain.txt
noise v(front) vrf lin 1 25meg 25meg 1
setplot noise1
print all > front.txt
setplot ac1
ac lin 1 13.56meg 13.56meg
let front_gain = mag(v(front))
print front_gain > front_gain_13m56.txt
noise v(front) vrf lin 1 13.56meg 13.56meg 1
setplot noise2
print all > front_13m56.txt
setplot ac2
ac lin 1 6.78meg 6.78meg
let front_gain = mag(v(front))
print front_gain > front_gain_6m78.txt
noise v(front) vrf lin 1 6.78meg 6.78meg 1
setplot noise3
print all > front_6m78.txt

* baseband stage
setplot ac3
ac lin 1 500k 500k
let base_gain = mag(v(bbp) - v(bbn))
print base_gain > base_gain.txt
noise v(bbp,bbn) iin lin 1 500k 500k 1
setplot noise4
print all > base.txt
.endc
.end
