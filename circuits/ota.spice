* fully differential two-stage miller ota with cmfb

.subckt ota inp inn outp outn cms cm_ref iref vdd vss
* bias, 10 ua a unit
xnref iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnbp bp iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbp bp bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnbt bt iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbt bt bt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; wider unit, low vdsat for the tails

* fixed load bias from a replica tail and pair
* the replica's drain sits where the tail's does, so the fixed half of the load
* follows the tail's current as the input common mode moves. otherwise the
* cmfb must absorb the tail's change, and the output common mode creeps while
* c_bb charges at start-up.
xpbl rt bt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xrp bl inp rt rt sky130_fd_pr__pfet_01v8_lvt w=14 l=0.42 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 ; the pair's current density
xrn bl inn rt rt sky130_fd_pr__pfet_01v8_lvt w=14 l=0.42 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
xnbl bl bl vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* start-up followers
* pc sits one vgs above cm_ref, so each follower passes about 1 ua into its
* input in operation and charges c_bb fast while the inputs are well below
* cm_ref after power-up. r_f alone would take several microseconds.
xppc pc bt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnpc pc pc cm_ref vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfp vdd pc inp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfn vdd pc inn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* input stage, 400 ua
xtail tail bt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1200 l=1 nf=60 ad=174 as=179.8 pd=1217.4 ps=1257.98
* the lvt pair's vsg climbs steeply with l at ss -40 c, so l stays near the
* minimum and leaves the tail its headroom
xm1 d1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=560 l=0.42 nf=56 ad=81.2 as=84.1 pd=576.24 ps=596.82
xm2 d2 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=560 l=0.42 nf=56 ad=81.2 as=84.1 pd=576.24 ps=596.82
* the loads' flicker noise set the stage's input noise at the baseband, so the
* fixed half is long
xm3a d1 bl vss vss sky130_fd_pr__nfet_01v8 w=80 l=4 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
xm4a d2 bl vss vss sky130_fd_pr__nfet_01v8 w=80 l=4 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
* half of each load is steered by the cmfb, at l = 2 to keep the pole at cmc
* well above the common-mode crossover
xm3b d1 cmc vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xm4b d2 cmc vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16

* anti-latch: once the inputs climb out of the pair's range these take the
* tail current into both first-stage outputs, which pulls the outputs and,
* through r_f, the inputs back down
xclamp1 d1 cm_ref tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=0.42 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xclamp2 d2 cm_ref tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=0.42 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* output stage
xm6 outp d1 vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
xm8 outn d2 vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
xm7 outp bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=480 l=1 nf=40 ad=69.6 as=73.08 pd=491.6 ps=516.18
xm9 outn bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=480 l=1 nf=40 ad=69.6 as=73.08 pd=491.6 ps=516.18

* miller compensation with nulling resistor
xrz1 d1 z1 vss sky130_fd_pr__res_high_po w=1 l=3.44
xrz2 d2 z2 vss sky130_fd_pr__res_high_po w=1 l=3.44
xcc1 z1 outp sky130_fd_pr__cap_mim_m3_1 w=47.3 l=47.3
xcc2 z2 outn sky130_fd_pr__cap_mim_m3_1 w=47.3 l=47.3

* common-mode error amplifier
xmc5 ctail bt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=1 nf=6 ad=17.4 as=23.2 pd=121.74 ps=162.32
xmc1 cmc cms ctail ctail sky130_fd_pr__pfet_01v8_lvt w=112 l=0.42 nf=8 ad=16.24 as=20.3 pd=114.32 ps=142.9
xmc2 cmr cm_ref ctail ctail sky130_fd_pr__pfet_01v8_lvt w=112 l=0.42 nf=8 ad=16.24 as=20.3 pd=114.32 ps=142.9
xmc3 cmc cmc vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmc4 cmr cmr vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends
