* fully differential two-stage miller ota with cmfb

.subckt ota inp inn outp outn cms cm_ref iref vdd vss
* bias, 10 ua a unit
xnref iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnbp bp iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbp bp bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnbt bt iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbt bt bt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; wider unit, low vdsat for the tails
* the long fixed loads need a reference of their own length
xpbl bl bt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnbl bl bl vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input stage
xtail tail bt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=400 l=1 nf=20 ad=58 as=63.8 pd=405.8 ps=446.38
* the lvt pair's vsg climbs steeply with l at ss -40 c, so l stays near the
* minimum and leaves the tail its headroom
xm1 d1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=560 l=0.42 nf=56 ad=81.2 as=84.1 pd=576.24 ps=596.82
xm2 d2 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=560 l=0.42 nf=56 ad=81.2 as=84.1 pd=576.24 ps=596.82
* the loads' flicker noise dominates the stage's input noise at the baseband,
* and c_bb raises its noise gain, so the loads are long
xm3a d1 bl vss vss sky130_fd_pr__nfet_01v8 w=18 l=4 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16
xm4a d2 bl vss vss sky130_fd_pr__nfet_01v8 w=18 l=4 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16
* the rest of each load is steered by the cmfb, at l = 2 so that the pole at
* cmc stays above the common-mode crossover. the fixed part sinks 45 % of its
* side's share of the tail, which balances the cmfb with x near vcm, and must
* stay under the current that the anti-latch clamps deliver at ss_cold.
xm3b d1 cmc vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xm4b d2 cmc vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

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
xcc1 z1 outp sky130_fd_pr__cap_mim_m3_1 w=33 l=33
xcc2 z2 outn sky130_fd_pr__cap_mim_m3_1 w=33 l=33

* common-mode error amplifier
xmc5 ctail bt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
xmc1 cmc cms ctail ctail sky130_fd_pr__pfet_01v8_lvt w=112 l=0.42 nf=8 ad=16.24 as=20.3 pd=114.32 ps=142.9
xmc2 cmr cm_ref ctail ctail sky130_fd_pr__pfet_01v8_lvt w=112 l=0.42 nf=8 ad=16.24 as=20.3 pd=114.32 ps=142.9
xmc3 cmc cmc vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmc4 cmr cmr vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends
