model_ac: ideal elements in the layout of the model_baseband record
* made with: cd tests/cases && ngspice -b model_ac.sp > model_ac.log
* ota: 80, poles at 1 and 200 MHz; r_f 1.5 kohm, c_f 22 pf, c_bb 90 pf;
* c_ac 55 pf, gate stray 50 ff, r_bias 11 kohm; r_on 30 ohm, g_ds 40 us a unit

* ota as two rc poles behind a gain of 80
vinp inp 0 dc 0 ac 0.5
vinn inn 0 dc 0 ac 0.5 180
efirst n1 0 inp inn 80
rfirst n1 n2 1k
cfirst n2 0 159.154943p
esecond n3 0 n2 0 1
rsecond n3 n4 1k
csecond n4 0 795.774715f
ebbp bbp 0 n4 0 0.5
ebbn bbn 0 n4 0 -0.5

* feedback network
vfo fo 0 dc 0 ac 1
rf fo fi 1.5k
cf fo fi 22p
vfi fi 0 0
vbi bi 0 dc 0 ac 1
cbb bi 0 90p
rfb bi 0 1.5k
cfb bi 0 22p

* gate coupling
vrfc rfc 0 dc 0 ac 1
cac rfc gc 55p
vgc gc 0 0
vgg gg 0 dc 0.9 ac 1
cacg gg 0 55p
cstray gg 0 50f
rbias gg 0 11k

* thirteen units behind one switch, and two switches in series
vpon pon 0 dc 0 ac 1
ron pon xon 30
rslices xon 0 {1/(13*40u)}
cx xon 0 0.3p
vpoff poff 0 dc 0 ac 1
roff poff 0 60

.control
set num_threads=1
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
set wr_singlescale
set wr_vecnames
wrdata model_ac.txt frequency_hz ota_re ota_im feedback_re feedback_im input_re input_im coupling_re coupling_im gate_re gate_im on_re on_im off_re off_im
.endc
.end
