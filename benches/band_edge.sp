band_edge: common-mode input impedance and noise gain of the baseband stage against added c_bb

.include ../circuits/slice.spice
.include ../circuits/commutator.spice
.include ../circuits/driver.spice
.include ../circuits/core.spice
.include ../circuits/selfbias.spice
.include ../circuits/ota.spice
.include ../circuits/baseband.spice
.param cextra=0

vsup supply 0 {vdd}
rsup supply supply_r 0.5
lsup supply_r vdd 1n
iiref vdd iref 10u
von on 0 {vdd}

* front end as the commutator averages it, as in the stability bench
rrf rf 0 50
xbias rf g vcm vdd vdd 0 selfbias
xcorep g inp inn on on on on 0 0 0 0 0 0 0 0 0 0 0 0 0 on on on on on on on on on 0 on vdd 0 core
xcoren g inp inn on on on on 0 0 0 0 0 0 0 0 0 0 0 0 0 on on on on on on on on on on 0 vdd 0 core

* closed loop, with a source in series with each ota input for the noise gain
xota inp_ota inn_ota bbp bbn cms vcm iref vdd 0 ota
xnetwork bbp bbn inp inn cms 0 feedback
vseriesp inp inp_ota dc 0 ac 0
vseriesn inn inn_ota dc 0 ac 0
cloadp bbp 0 2p
cloadn bbn 0 2p

* c_bb added a side, and common-mode current into both inputs
caddp inp 0 {cextra}
caddn inn 0 {cextra}
iinp 0 inp dc 0 ac 0
iinn 0 inn dc 0 ac 0

.nodeset v(vcm)={vdd/2} v(inp)={vdd/2} v(inn)={vdd/2} v(bbp)={vdd/2} v(bbn)={vdd/2} v(g)={vdd/2}
.nodeset v(xota.d1)=0.8 v(xota.d2)=0.8 v(xota.cmc)=0.8

.control
set num_threads=1
optran 1 1 1 0 0 0
foreach added 0 25 50 100 150 200
  alterparam cextra = {$added * 1e-12}
  reset
  op

  * common mode at 5 mhz
  alter @iinp[acmag] = 1
  alter @iinn[acmag] = 1
  alter @iinn[acphase] = 0
  ac lin 1 5meg 5meg
  let z_cm = mag(v(inp) + v(inn)) / 2
  echo "z_cm_5m_ohm_c$added = $&z_cm"
  * differential
  alter @iinn[acphase] = 180
  ac lin 1 5meg 5meg
  let z_dm = mag(v(inp) - v(inn)) / 2
  echo "z_dm_5m_ohm_c$added = $&z_dm"
  alter @iinp[acmag] = 0
  alter @iinn[acmag] = 0

  * ota input noise to the differential output
  alter @vseriesp[acmag] = 0.5
  alter @vseriesn[acmag] = 0.5
  alter @vseriesn[acphase] = 180
  ac lin 1 750k 750k
  let noise_gain = mag(v(bbp) - v(bbn))
  echo "noise_gain_750k_c$added = $&noise_gain"
  alter @vseriesp[acmag] = 0
  alter @vseriesn[acmag] = 0
end
.endc
.end
