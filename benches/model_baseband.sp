model_baseband: baseband stage, feedback network, gate coupling and slice conductance, small signal
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include ../circuits/baseband.spice
.option rshunt=1e12 itl1=1000

* supply and reference
vsup supply 0 {vdd}
rsup supply supply_r 0.5
lsup supply_r vdd 1n
iiref vdd iref 10u

* ota open loop. its output resistance is several times r_f, so its gain is read
* with the feedback network as load, the far ends held as c_bb holds them
xreplica vcm vcm vdd 0 vdd 0 slice
xota inp inn bbp bbn cms vcm iref vdd 0 ota
xnetwork bbp bbn held held cms 0 feedback
eheld held 0 vol='v(vcm)'
vinp inp inp_bias dc 0 ac 0.5
vinn inn inp_bias dc 0 ac 0.5 180
einp inp_bias 0 vol='v(vcm)'
cloadp bbp 0 2p
cloadn bbn 0 2p

* the blocks below sit on a supply and trip point of their own
vtest test 0 {vdd}
xreplica_test vcmt vcmt test 0 test 0 slice

* r_f and c_f from one output to the opposite input, and c_bb beside them
efh fh 0 vol='v(vcmt)'
xfeedback_f fo fh fh fi fcms 0 feedback
vfo fo fo_bias dc 0 ac 1
efo fo_bias 0 vol='v(vcmt)'
vfi fi fh 0
xfeedback_b fh fh bi fh bcms 0 feedback
vbi bi bi_bias dc 0 ac 1
ebi bi_bias 0 vol='v(vcmt)'

* c_ac from rf, and all else that g sees in the self-bias
xcouple_rf rfc gc vcmc test test 0 selfbias
vrfc rfc 0 dc 0 ac 1
vgc gc gc_bias dc 0
egc gc_bias 0 vol='v(vcmc)'
xcouple_g 0 gg vcmg test test 0 selfbias
vgg gg 0 dc {vdd/2} ac 1

* thirteen units on with x steered to inp, and no unit on with both commutator
* switches on, which leaves the two switches in series
eslice gs 0 vol='v(vcmt)'
xcore_on gs pon non test test test test test test test test test test test test test 0 0 0 0 0 0 0 0 0 0 0 0 0 0 test test 0 core
vpon pon pon_bias dc 0 ac 1
epon pon_bias 0 vol='v(vcmt)'
enon non 0 vol='v(vcmt)'
xcore_off gs poff noff 0 0 0 0 0 0 0 0 0 0 0 0 0 test test test test test test test test test test test test test 0 0 test 0 core
vpoff poff poff_bias dc 0 ac 1
epoff poff_bias 0 vol='v(vcmt)'
enoff noff 0 vol='v(vcmt)'

* the gate driven with no unit, one unit and thirteen units on, outputs held: the
* gate's coupling to x, and the delay from gate to current at each end of the code range
xcore_none gd0 pd0 nd0 0 0 0 0 0 0 0 0 0 0 0 0 0 test test test test test test test test test test test test test 0 test test 0 core
vgd0 gd0 gs dc 0 ac 1
vpd0 pd0 pd0_bias dc 0
epd0 pd0_bias 0 vol='v(vcmt)'
end0 nd0 0 vol='v(vcmt)'
xcore_one gd1 pd1 nd1 test 0 0 0 0 0 0 0 0 0 0 0 0 0 test test test test test test test test test test test test 0 test test 0 core
vgd1 gd1 gs dc 0 ac 1
vpd1 pd1 pd1_bias dc 0
epd1 pd1_bias 0 vol='v(vcmt)'
end1 nd1 0 vol='v(vcmt)'
xcore_all gd13 pd13 nd13 test test test test test test test test test test test test test 0 0 0 0 0 0 0 0 0 0 0 0 0 0 test test 0 core
vgd13 gd13 gs dc 0 ac 1
vpd13 pd13 pd13_bias dc 0
epd13 pd13_bias 0 vol='v(vcmt)'
end13 nd13 0 vol='v(vcmt)'

.nodeset v(vcm)={vdd/2} v(bbp)={vdd/2} v(bbn)={vdd/2}
.nodeset v(xota.d1)=0.8 v(xota.d2)=0.8 v(xota.cmc)=0.8 v(vcmt)={vdd/2} v(vcmc)={vdd/2} v(vcmg)={vdd/2}

.control
set num_threads=1
* a failed operating point must stop the run, never fall back to a transient
optran 1 1 1 0 0 0
op
ac dec 20 1k 1g
let frequency_hz = real(frequency)
let ota_re = real((v(bbp) - v(bbn))/(v(inp) - v(inn)))
let ota_im = imag((v(bbp) - v(bbn))/(v(inp) - v(inn)))
let feedback_re = real(i(vfi))
let feedback_im = imag(i(vfi))
let input_re = real(i(vbi))
let input_im = imag(i(vbi))
let coupling_re = real(i(vgc))
let coupling_im = imag(i(vgc))
let gate_re = real(i(vgg))
let gate_im = imag(i(vgg))
let on_re = real(i(vpon))
let on_im = imag(i(vpon))
let off_re = real(i(vpoff))
let off_im = imag(i(vpoff))
let none_re = real(i(vpd0))
let none_im = imag(i(vpd0))
let one_re = real(i(vpd1))
let one_im = imag(i(vpd1))
let all_re = real(i(vpd13))
let all_im = imag(i(vpd13))
set wr_singlescale
set wr_vecnames
wrdata response.txt frequency_hz ota_re ota_im feedback_re feedback_im input_re input_im coupling_re coupling_im gate_re gate_im on_re on_im off_re off_im none_re none_im one_re one_im all_re all_im
.endc
.end
