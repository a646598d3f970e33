* fully differential two-stage miller ota with cmfb

.subckt ota inp inn outp outn cms cm_ref iref vdd vss
* bias, 10 ua a unit
xnref iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnbp bp iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 40 ua, so bp settles quickly against the output stage's gates
xpbp bp bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=2 ad=6.96 as=13.92 pd=48.58 ps=97.16
xnbt bt iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 40 ua, likewise against the tail's gates
xpbt bt bt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=1 nf=4 ad=17.4 as=26.1 pd=121.16 ps=181.74 ; wider unit, low vdsat for the tails

* fixed load bias from a replica tail and pair
* the replica's drain sits where the tail's does, so the fixed part of the load
* follows the tail's current as the input common mode moves. otherwise the
* cmfb must absorb the tail's change, and the output common mode creeps while
* c_bb charges at start-up.
xpbl rt bt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=1 nf=4 ad=17.4 as=26.1 pd=121.16 ps=181.74 ; 40 ua, which charges the loads' gates within the supply ramp
xrp bl inp rt rt sky130_fd_pr__pfet_01v8_lvt w=56 l=0.42 nf=2 ad=8.12 as=16.24 pd=56.58 ps=113.16 ; the pair's current density
xrn bl inn rt rt sky130_fd_pr__pfet_01v8_lvt w=56 l=0.42 nf=2 ad=8.12 as=16.24 pd=56.58 ps=113.16
xnbl bl bl vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16

* input stage, 800 ua
xtail tail bt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2400 l=1 nf=80 ad=348 as=356.7 pd=2423.2 ps=2483.78
* the lvt pair's vsg climbs steeply with l at ss -40 c, so l stays near the
* minimum and leaves the tail its headroom
xm1 d1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=1120 l=0.42 nf=112 ad=162.4 as=165.3 pd=1152.48 ps=1173.06
xm2 d2 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=1120 l=0.42 nf=112 ad=162.4 as=165.3 pd=1152.48 ps=1173.06
* the loads' flicker noise set the stage's input noise at the baseband, so the
* fixed part, three quarters of each load, is long
xm3a d1 bl vss vss sky130_fd_pr__nfet_01v8 w=240 l=4 nf=8 ad=34.8 as=43.5 pd=242.32 ps=302.9
xm4a d2 bl vss vss sky130_fd_pr__nfet_01v8 w=240 l=4 nf=8 ad=34.8 as=43.5 pd=242.32 ps=302.9
* the rest is steered by the cmfb, at l = 2 to keep the pole at cmc well above
* the common-mode crossover
xm3b d1 cmc vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xm4b d2 cmc vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16

* anti-latch: once the inputs climb out of the pair's range these take the
* tail current into both first-stage outputs, which pulls the outputs and,
* through r_f, the inputs back down
xclamp1 d1 cm_ref tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=0.42 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xclamp2 d2 cm_ref tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=0.42 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* output stage
xm6 outp d1 vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
xm8 outn d2 vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
xm7 outp bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=960 l=1 nf=80 ad=139.2 as=142.68 pd=983.2 ps=1007.78
xm9 outn bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=960 l=1 nf=80 ad=139.2 as=142.68 pd=983.2 ps=1007.78

* miller compensation with nulling resistor
* about 700 ohm keeps the zero near 60 mhz and above, where the loaded gain still
* fits two poles within the model's bounds
xrz1 d1 z1 vss sky130_fd_pr__res_high_po w=2 l=3
xrz2 d2 z2 vss sky130_fd_pr__res_high_po w=2 l=3
xcc1 z1 outp sky130_fd_pr__cap_mim_m3_1 w=47.3 l=47.3
xcc2 z2 outn sky130_fd_pr__cap_mim_m3_1 w=47.3 l=47.3

* common-mode error amplifier
xmc5 ctail bt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=1 nf=6 ad=17.4 as=23.2 pd=121.74 ps=162.32
xmc1 cmc cms ctail ctail sky130_fd_pr__pfet_01v8_lvt w=112 l=0.42 nf=8 ad=16.24 as=20.3 pd=114.32 ps=142.9
xmc2 cmr cm_ref ctail ctail sky130_fd_pr__pfet_01v8_lvt w=112 l=0.42 nf=8 ad=16.24 as=20.3 pd=114.32 ps=142.9
xmc3 cmc cmc vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmc4 cmr cmr vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends
