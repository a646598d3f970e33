model_ac: ideal elements in the layout of the model_baseband record
* made with: cd tests/cases && ngspice -b model_ac.sp > model_ac.log
* ota: 80, poles at 1 and 200 MHz; r_f 1.5 kohm, c_f 22 pf, c_bb 90 pf;
* c_ac 55 pf, gate stray 50 ff, r_bias 11 kohm; r_on 30 ohm, g_ds 40 us a unit;
* gate to x 30 ff, and 0.8 ms a unit 25 ps behind the gate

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

* gate to x with no unit, one unit and thirteen units on
vgate gate 0 dc 0 ac 1
tdelay gate 0 late 0 z0=50 td=25p
rlate late 0 50
vpd0 pd0 0 0
cgx0 gate pd0 30f
vpd1 pd1 0 0
cgx1 gate pd1 30f
gone pd1 0 late 0 0.8m
vpd13 pd13 0 0
cgx13 gate pd13 30f
gall pd13 0 late 0 10.4m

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
let none_re = real(i(vpd0))
let none_im = imag(i(vpd0))
let one_re = real(i(vpd1))
let one_im = imag(i(vpd1))
let all_re = real(i(vpd13))
let all_im = imag(i(vpd13))
set wr_singlescale
set wr_vecnames
wrdata model_ac.txt frequency_hz ota_re ota_im feedback_re feedback_im input_re input_im coupling_re coupling_im gate_re gate_im on_re on_im off_re off_im none_re none_im one_re one_im all_re all_im
.endc
.end
