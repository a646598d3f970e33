* code-line drivers

.subckt driver d clk q q_b vdd vss strength=1
* tspc flip-flop, out is the inverse of d
* out falls straight from the clock edge but rises a stage later through y. the
* last stages are built around that offset, so keep it when resizing.
xm1 n1 d vdd vdd sky130_fd_pr__pfet_01v8 w={1*strength} l=0.15 ad={0.29*strength} as={0.29*strength} pd={2.58*strength} ps={2.58*strength}
xm2 x clk n1 vdd sky130_fd_pr__pfet_01v8 w={1*strength} l=0.15 ad={0.29*strength} as={0.29*strength} pd={2.58*strength} ps={2.58*strength}
xm3 x d vss vss sky130_fd_pr__nfet_01v8 w={0.5*strength} l=0.15 ad={0.145*strength} as={0.145*strength} pd={1.58*strength} ps={1.58*strength}
xm4 y clk vdd vdd sky130_fd_pr__pfet_01v8 w={0.84*strength} l=0.15 ad={0.2436*strength} as={0.2436*strength} pd={2.26*strength} ps={2.26*strength}
xm5 y x n2 vss sky130_fd_pr__nfet_01v8 w={1.5*strength} l=0.15 ad={0.435*strength} as={0.435*strength} pd={3.58*strength} ps={3.58*strength}
xm6 n2 clk vss vss sky130_fd_pr__nfet_01v8 w={1.5*strength} l=0.15 ad={0.435*strength} as={0.435*strength} pd={3.58*strength} ps={3.58*strength}
xm7 out y vdd vdd sky130_fd_pr__pfet_01v8 w={2*strength} l=0.15 ad={0.58*strength} as={0.58*strength} pd={4.58*strength} ps={4.58*strength}
xm8 out y n3 vss sky130_fd_pr__nfet_01v8 w={1.5*strength} l=0.15 ad={0.435*strength} as={0.435*strength} pd={3.58*strength} ps={3.58*strength}
xm9 n3 clk vss vss sky130_fd_pr__nfet_01v8 w={1.5*strength} l=0.15 ad={0.435*strength} as={0.435*strength} pd={3.58*strength} ps={3.58*strength}

* front stages
xm10 q out vdd vdd sky130_fd_pr__pfet_01v8 w={8*strength} l=0.15 ad={2.32*strength} as={2.32*strength} pd={16.58*strength} ps={16.58*strength}
xm11 q out vss vss sky130_fd_pr__nfet_01v8 w={4*strength} l=0.15 ad={1.16*strength} as={1.16*strength} pd={8.58*strength} ps={8.58*strength}
xm12 q_b q vdd vdd sky130_fd_pr__pfet_01v8 w={12*strength} l=0.15 ad={3.48*strength} as={3.48*strength} pd={24.58*strength} ps={24.58*strength}
xm13 q_b q vss vss sky130_fd_pr__nfet_01v8 w={6*strength} l=0.15 ad={1.74*strength} as={1.74*strength} pd={12.58*strength} ps={12.58*strength}
.ends

.subckt driver_last q q_b en en_b vdd vss
* en_b leads en by a stage at both edges. each side of the slice carries half the
* weight, so the unit follows the mean of the two gates. the skewed sizes make
* that mean come equally late at turn-on and turn-off.
xm1 en q_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm2 en q_b vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm3 en_b q vdd vdd sky130_fd_pr__pfet_01v8 w=17 l=0.15 ad=4.93 as=4.93 pd=34.58 ps=34.58
xm4 en_b q vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
.ends

.subckt driver_sign_last q q_b sp sn vdd vss
* both makes come a stage after q or q_b falls and both breaks a stage later,
* so either sign sees the same short break before make
xm1 a q_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2 a q_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* sp, a nand of q and the delayed q_b
xm3 sp q vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=121.16 ps=121.16
xm4 sp a vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm5 sp q n1 vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=61.16 ps=61.16
xm6 n1 a vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=61.16 ps=61.16
* sn
xm7 sn q_b vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=97.16 ps=97.16
xm8 sn q_b vss vss sky130_fd_pr__nfet_01v8 w=10.5 l=0.15 ad=3.045 as=3.045 pd=22.16 ps=22.16
.ends

.subckt clock_buffer clk_in clk_out vdd vss
xm1 mid clk_in vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm2 mid clk_in vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm3 clk_out mid vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm4 clk_out mid vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends
