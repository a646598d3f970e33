# Design notes

Each entry is a failure met while the channel was designed, with its cause and
the fix now in the circuits or benches.

## Replica trip point off by 7 mV

The first self-bias drew its replica as single devices four units wide. Its trip
point came out 7 mV above the units' own, so each enabled unit drove 5.8 uA of
DC current into x at tt, which the baseband stage turned into a common-mode
shift of its inputs. The replica is now four instances of the slice itself with
the switches held on, and the DC current into x at g = x = vcm reads 0 at tt,
ss_cold and ff_cold (a DC run of one unit against the self-bias).

## Transient stalled at 1 ps with KLU

With `.option klu`, the channel's transient stopped at 1 ps with "timestep too
small". The default sparse solver runs it, and at the same speed once the
timestep control is fixed (below), so the benches keep the default solver. It
also keeps .noise working, which KLU breaks.

## XSPICE devices quadrupled the time points

ngspice lowers trtol from 7 to 1 once any XSPICE device is in the circuit. The
code table's d_source and dac_bridge did that, and a 200 ns probe took 3925 time
points instead of 2198. The mixing benches set `xtrtol=7`, which restores the
analog default for the whole circuit.

## Supply spikes through the bond wire

With 1 nH and 0.5 ohm in series and no on-chip decoupling, the clock and slice
edges rang the channel's supply. The channel now carries 80 pF of MIM
decoupling on vdd.

## Start-up too long to simulate

R_bias of 100 kOhm against C_ac of 60 pF gave a 6 us time constant and about 30
us to settle within 10 mV, which is 7 times the mixing record. R_bias went to
10 kOhm, and is 12 kOhm since the gate-bias bypass (see "R_bias of 100 kOhm
left the gate charge step unsettled"). Its noise reaches the gate through the
source impedance, about 0.1 dB of noise figure at 25 MHz and 2 dB at 5 MHz, and
its baseband noise never reaches the output because the LO has no DC term.

## Loop-break probes inside the OTA

The OTA's first cut broke its loops with zero-valued sources inside the
subcircuit. No ideal source may sit in a block, so the common-mode sense moved
into the feedback network (`feedback` in the baseband stage), the OTA gained
the port `cms`, and the stability bench places its probes between the OTA and
the network.

## Common-mode margin read at 180 degrees

With the common-mode probe at the error amplifier's output, the phase was 180
degrees at DC. A second common-mode loop runs through R_f, the input common mode
and the tail's output conductance, and a break that misses it reads a sign
flip. The probes now sit at the OTA outputs, with the sense network on the load
side, so every common-mode loop passes through the break.

## Input tail in triode at ss_cold

The pfet_01v8_lvt threshold is near 0.69 V at L = 1 um at ss and -40 C, and
with the pair at L = 1 the tail kept -52 mV of margin and the gain fell to
10 dB. The pair is at L = 0.42 and the tails have a bias leg of their own with
a low Vdsat, which leaves 165 mV at ss_cold.

## Common-mode loop out of range at ss_cold

A short tail lost 28 % of its current to channel-length modulation while 70 %
of the first-stage load was fixed, so the steered half fell to 1 uA and the
output sat 320 mV off. The tail is at L = 1 and the load is split half and
half, with a 1 : 2.5 mirror from the error amplifier.

## Open-loop gain short of 60 dB

The pair's output conductance held the first stage down, 45 to 50 dB in all.
With the pair at L = 0.42, the output devices at L = 0.5 and 100 kOhm sense
resistors the gain is 53.5 to 56.5 dB. A cascode would reach 60 dB but has no
headroom at ss_cold. The loop gain is still above 40 dB at the baseband tones.

## Operating point needed gmin stepping

The stability bench's operating point at ss_cold converged only through gmin
stepping. Node starting values on the first-stage outputs and the common-mode
control node let Newton converge directly, and `optran 1 1 1 0 0 0` makes a
failed operating point an error instead of a transient fallback.

## OTA held at the supply rail

The first whole-channel run at tt gave -3.8 dB of gain with both outputs at
1.79 V and x 264 mV above vcm. The PMOS input pair had cut off: with the
outputs high, R_f lifts the inputs above the pair's range, the first stage then
holds the output devices off, and the outputs stay high. That state is a
second solution of the operating point and can be reached at power-up. Two
small PMOS devices beside the pair (`xclamp1`, `xclamp2`), gates at cm_ref,
take the tail current into both first-stage outputs once the inputs climb out
of range, which pulls the outputs and the inputs back down. An operating point
started from the stuck state now lands at 0.92 V, and the margins are
unchanged (72 and 90 degrees at tt).

## Operating point lost at ff_cold and ss_hot

The mixing benches fell back to a transient operating point at ff_cold, and
once at ss_hot. Two causes were found. The dac_bridge of the code table gives
half the supply on its outputs until the first event, so every code buffer and
retiming flip-flop sat at its trip point; the bridge now gives 0 (out_undef),
as the table's first line does. And a disabled slice's inner nodes, between
its open switches and the inverter, are held only by leakage, which at -40 C
leaves the matrix nearly singular; the decks set `rshunt=1e12` (1 TOhm from
every node to ground, 1 pA at 1 V, which moves such a node by 1 mV in an LO
period), with which gmin stepping converges at ff_cold and the other corners
converge directly. Under signoff's ngspice settings (ngbehavior=hsa) the
operating point at ss_hot still failed, and converged directly once Newton was
allowed 1000 iterations (`itl1=1000`) in place of 100; hand runs without those
settings had hidden it. The fixture also gives the OTA's internal nodes
starting values. A weak keeper on the flip-flops' dynamic output node was tried first
and dropped: its gate load on q moved the unit edges by 15 to 35 ps and broke
the 40 ps spread at ss_hot.

## Kit model bin with a negative Dsub

An nfet_01v8 of 2 um fingers at L = 1 um (the CMFB diode loads, nf = 2)
stopped hand runs that load the kit through its `tt` library section with
"Dsub is negative" in BSIM4 parameter checking. The diodes are now single
4 um fingers.

## Unit on and off instants from one switch

Letting en_b alone decide a unit's turn-off did not work: the slice's PMOS
source node holds 20 to 30 fF and keeps that side conducting for about 100 ps
after its switch opens. A unit's instants follow the mean of its en and en_b
edges, so the last stage is skewed instead (en rises slowly and falls fast,
en_b falls slowly and rises fast), which centres the pulse error within 10 ps
at every corner.

## Sign line late and asymmetric

The first sign last stage, NAND gates on both sp and sn, was about 100 ps late
against the units and 90 ps different between its two directions. sn is now an
inverter and sp a NAND with the inverted q_b, so both making edges come one
stage after a falling flip-flop output and both breaking edges one stage later.

## Last-stage ramps over 60 ps at ss_hot

Undersized last stages ramped in 66 to 70 ps at ss_hot. They were scaled up,
and the slowest ramp is now 54 ps.

## Noise estimate loaded by a held sign

The first noise bench loaded the baseband stage with a core whose sign was
held at 0, so x hung on one input only. That turned common-mode noise of the
OTA's bias into differential noise, which the commutator in operation moves to
the LO harmonics instead, and it read 12.6 dB at tt. The baseband run now has
two cores of four units, one steered to each input, as the commutator loads
the stage on average, and reads 9.8 dB.

## Mismatch line of the budget

The plan counted unit mismatch at 0.002 of HR3 for the worst of 8 samples.
`mixdac.budget` computes 0.0061 with sigma(g_u)/g_u of 2 %, seeds 1 to 8, and
the rms over 4000 samples is 0.00195, so the plan's figure is the rms rather
than a worst case. The budget's linear sum is then 33.9 dB against the 34 dB
bar, while its root sum of squares is 40.3 dB. The seeds were not changed after
the result was seen. The transistor mismatch run at tt (8 samples, in the
clean-clone CI run of 021a8a8 on the schematic core) read 41.7 dB at worst. The
units' own g_u spread was not measured.

## Rejection at ss_hot set by the commutator's on-resistance

At ss_hot the channel's HR3 at 25 MHz was 36.2 dB, and the core bench (the
core alone, with its gate held 10 mV either side of vcm and its outputs held at
vcm) gave 37.6 dB on the schematic. The core bench's waveform separated the
budget's lines: the mean weight in the code-12 samples was 2.303 times that in
the code-5 samples instead of 2.4, and a staircase with those measured weights
and ideal edges gave 37.7 dB for HR3 and 41.9 dB for HR5, against 37.6 and
41.5 dB from the full waveform. Timing, pulse error and the sign gap therefore
cost almost nothing at ss_hot. The weights fall with the number of units on
because the units' output conductance works against the commutator's
on-resistance (alpha near 0.006 at ss_hot, about 60 ohm at a gate drive of
0.8 V). The commutator switches went from W = 40 to W = 80 um, which took the
core bench's HR3 at ss_hot to 41.8 dB on the schematic.

## Sign line late once the commutator was doubled

The doubled switches doubled the sign last stage, whose inputs then loaded the
sign line's front stages twice as much. The sign edges came 57 to 93 ps later
than the unit edges at ss_hot and the spread read 103 ps. Doubling only the
front stages made it worse (125 ps), because the flip-flop's output then drove
twice the gate. The sign line's driver is now the unit driver at twice the
width throughout (`strength=2`), so every node sees the same ratio of drive to
load, and the inverter that delays q_b in the sign last stage was doubled with
its load. The spread is 7 to 14 ps over the locked corners, and the both-off
time at the falling sign edge 29 ps at ss_cold. Note that the sign flip-flop
now puts twice a unit's load on the local clock line.

## Last stages slow against the drawn wiring

The schematic carried 2 fF on each en and en_b line. The extracted core gives
8 to 9 fF, a third of it to the rails beside the drain stripes, and 12 to
14 fF on sp and sn. With those loads in the driver bench the en rise took
71 ps at ss_cold against the 60 ps row. The unit last stage went from
3.3/6/13.5/1.7 um to 5/8/17/2.6 um, keeping its skew, which brought the ramps
to at most 53 ps and the pulse error to within 10 ps at every corner. The
driver bench now loads the lines with the extracted figures.

## Sign stage torn in the drawn core

After the resize the sign stage's NMOS of sn had two fingers, but the vss track
in the layout script still stopped at the first source stripe. The second
stripe floated, LVS split sn and put a gate on s_b, and DRC found the via with
no metal over it. The track now runs to the last stripe, as on the other side.

## Gate-bias bypass too weak to hold g at reset

The first proposal for the reset bypass across R_bias used 1 um switches. The
design review measured 125 kOhm for them at ss_cold, more than R_bias itself,
and left g 0.19 to 0.38 V below vcm at release with 21 to 27 us to settle
through 100 kOhm. The switches are now 20 um wide. vcm itself trails a 1 us
supply ramp by 40 mV at ss_cold when reset is released at its end, so the
start-up bench ramps the supply in 0.5 us and releases reset at 1 us, and the
datasheet's reset must outlast the supply ramp.

## Start-up settling judged against the signal's own end

The start-up post script compared g with the mean of its own last 0.5 us. A
6 us tail in a 3 us record looks flat there and read as settled. g is now
judged against vcm, and a record whose LO-period average still drifts at its
end (a tail as slow as twice the record would still move more than 10 mV) is
refused as not settled.

## Sign-off run too long for two cores

The sign-off run held about 92 simulated microseconds and cost about 245
core-minutes, which on a 2-core machine exceeds CI's 120 minutes. Each lever
below was measured on the channel at tt and ss_hot before it was kept, on the
design as it stood before the commutator was resized (schematic core), with one
ngspice per run and seven to nine runs sharing the 8 cores. Figures are gain,
HR3 and HR5 in dB, and the CPU seconds of the run.

| Run | tt | ss_hot | CPU, ss_hot |
|---|---|---|---|
| mix25 as it was: 0.5 us settling, 4 us record, LO + 750, 3 LO + 500, 5 LO + 250 kHz | 17.53, 41.89, 46.30 | 15.26, 36.51, 40.55 | 872 s |
| 3.2 us record, LO + 937.5, 3 LO + 625, 5 LO + 312.5 kHz | 17.53, 42.23, 46.27 | 15.25, 36.56, 40.06 | 733 s |
| the same with device bypass (`bypass=1`) | 17.53, 42.31, 46.18 | 15.25, 36.54, 39.83 | 651 s |
| the same with `reltol=2e-3` | 17.53, 41.83, 46.12 | 15.23, 37.07, 35.64 | 682 s |
| the same with `reltol=2e-3` and device bypass | 17.53, 42.06, 45.99 | 15.22, 38.31, 38.83 | 569 s |
| the same with sky130_fd_sc_hd__buf_1 code buffers | | 15.25, 36.94, 40.70 | 712 s |
| mix13 as it was: 2 us record, LO + 500 kHz | 17.70 | 15.43 | 521 s |
| mix13 with one period of LO + 800 kHz (1.25 us) | 17.70 | 15.43 | 391 s |

The shorter mix13 record moved the gain by 0.002 dB and was kept. Device bypass
moved every figure by 0.23 dB or less against the 3.2 us record and was kept.
reltol moved HR5 at ss_hot by 4.4 dB and the smaller code buffers moved it by
0.65 dB, so neither was kept. The 3.2 us record kept the gain within 0.01 dB
but moved HR3 at tt by 0.34 dB and HR5 at ss_hot by 0.50 dB, beyond the 0.3 dB
that a lever was allowed. Shifting the window within one record shows how
finely these figures resolve: in the 4 us record at ss_hot, a start at 0.2,
0.3, 0.4 or 0.5 us gives HR3 from 36.18 to 36.51 dB, and in the 3.2 us record
from 36.44 to 36.68 dB. The shorter record was kept, with that shift of HR5 at
ss_hot recorded here, because without it the mixing runs alone exceed the
budget. Its three offsets still land the wanted tone's HD2 and HD3
(1.875 and 2.8125 MHz) off the rejection bins.

The start-up run was cut from 6 to 3 us by the gate-bias bypass, which holds g
at vcm while reset is asserted, so no R_bias C_ac settling is left to record.

With the sequencer, the flow and the model in the run, the clean-clone run of
948e327 printed 260.4 CPU minutes against the 200 allowed at the release. Its
mixing runs took 11 to 16 minutes each against 9 to 11 with the code table. In
a 0.3 us probe of mix25 at tt, the RTL through d_cosim took 9 % more time points
and 16 % more Newton iterations than the table, and the rest of the rise is
contention among the runs sharing the machine. The new benches added about 28
(agreement 20, the flow 6, lo_sweep 2). The levers tried for this release, each
on mix25 at tt and ss_hot unless said:

| Lever | Figures moved (gain, HR3, HR5) | CPU | Kept |
|---|---|---|---|
| `vntol=1e-5` | 0, +0.7, -1.2 dB at tt; 0, -0.2, -0.4 dB at ss_hot | -15 % in a 0.2 us probe | no |
| `trtol` 14 in place of 7 | 0, +2.3, +1.4 dB at tt; 0, -0.1, -0.9 dB at ss_hot | -15 % | no |
| both | 0, +1.6, -2.8 dB at tt | | no |
| KLU solver | | 0.5 us did not finish in 3.5 min against 81 s | no |
| window from 0.3 us, not 0.5 us (a record 0.2 us shorter) | HR3 up to 0.33 dB at ff_cold and ss_cold, x - vcm 4 mV at ff_cold | -5 % of the mixing runs | no |
| the sequencer clocked by a digital oscillator, not through a bridge from the bench clock | | -3 % in a 0.3 us probe | no |
| mix13 read by a sine fit over 0.48 us | gain from 17.47 to 18.03 dB over window starts from 0.25 to 1 us, against 17.78 dB | -50 % of mix13 | no |
| start-up record of 2 us, not 3 us | settling at ss_cold 0.88 us in both | -1 min a corner | yes |
| the flow on one thread | same figures | 350 s, against 348 to 560 s on eight | yes |

The window shift was not kept: x - vcm at ff_cold still moved by 4 mV between
the two windows, which points to a slow tail inside the earlier window, such as
the R_bias C_ac one (0.7 us) that the codes' first gate-load step would set off.
The row stays pending.

The clean-clone run of ad83904 printed 280.3 CPU minutes (channel 277.8, core
2.5) in 65 minutes. Its mixing runs record 8.5 us each, because a tone plan
whose products miss the rejection bins needs an 8 us window, and mix25 alone
took 246 of those minutes. The agreement bench went, since mix13 runs the
model beside its own transistor deck, and the weights bench came (8 minutes).
The convergence record (`runs/accuracy.txt`) keeps CI at the default reltol,
whose rejection figures lie within 0.53 dB of reltol 1.25e-4 with half its
time points. That run shared the machine with up to eight other simulations.
A second clean-clone run, of cd4591d, on an otherwise idle machine gave the
same figures and printed 146.7 CPU minutes in 30 minutes (mix25 109), within
the 200 that fit two cores. The CPU time of a run nearly doubles
when the cores are oversubscribed, so the budget holds for a CI run that has
its machine to itself.

## R_bias of 100 kOhm left the gate charge step unsettled

With the reset bypass in place R_bias went back to 100 kOhm for its noise at
6.78 MHz. The mixing benches then read x 135 mV above vcm at ff_cold, with HR3
at a 5 MHz LO down to 22.6 dB, and one mismatch sample at ss_hot (a run that no
row holds) sat with x 430 to 470 mV above vcm and the OTA's input pair cut off,
at -6 dB of gain. The record showed x - vcm falling with a time constant of
several microseconds: once the units start switching, their average gate
charge steps g away from vcm (about 9 mV at ff_cold), and 100 kOhm against
C_ac takes 6 us to return it. The bypass helps only while reset is asserted,
before the units switch. R_bias is back at 12 kOhm (0.7 us), and its noise at
6.78 MHz stays on the pending list.

## The drawn core slowed every channel run

Magic extracts each gate stripe as a device, so the drawn core came back as 278
devices against 122 in its schematic, and a 0.3 us mix25 run at tt took 70 s
of CPU against 46 s once each device's fingers were put back together
(`layout/fingers.py`, the same time points and iterations, a third less load
time). The configurations simulate the merged netlist, which signoff matches
against the schematic.

The clean-clone CI run of fcc9581, with every lever above, printed 190.8 CPU
minutes for the two configurations (123 of them in the twelve mix25 runs), with
8 runs sharing the 8 cores. Three levers were recorded: the shorter records with
device bypass, the start-up bypass, and the merged fingers. The run is still
over the 160 core-minutes that fit two cores and stays on the pending list.
Shorter settling before the records (0.3 instead of 0.5 us) moved HR3 at ss_hot
by up to 0.33 dB in the old records and was not taken.

## Rejection at a 5 MHz LO against a 31 dB target

At a 5 MHz LO at ff_cold the slices' output conductance works against the
ripple across the commutated C_bb, which is five times larger there than at
25 MHz (finding R2-1). Three attempts were recorded against a margin target of
31 dB, each from one mix5 run at ff_cold:

| Attempt | HR3, HR5 at 5 MHz | Cost |
|---|---|---|
| commutator switches doubled (kept, for 25 MHz) | 30.5, 36.6 dB (CI run of fcc9581) | none at 5 MHz, where on-resistance is not the limit |
| C_bb of 200 pF a side (mix5 run outside CI on fcc9581, output not kept) | 33.2, 38.1 dB | OTA phase margin 58.8 deg at ff_cold (72.1 with 100 pF), noise figure estimate 10.6 dB at tt, twice the C_bb area |
| C_bb of 150 pF a side (the same, output not kept) | 32.0, 37.5 dB | phase margin 64.1 deg at ff_cold, noise figure estimate 10.15 dB at tt |

A larger C_bb raises the OTA's noise gain at the baseband and lowers its phase
margin, and 150 pF already takes the noise figure past the specification's
10 dB stretch row. C_bb stays at 100 pF, and the 5 MHz figure (30.5 dB against
28 dB, the specification's in-band bar) stays on the pending list against the
31 dB target.

## HR5 moved by the tone level and the code-line stagger

The 20 mV variant of mix25 moved HR5 at ss_hot by +1.2 dB, and the staggered
variant moved HR5 at tt by -2.5 dB, while gain and HR3 moved by 0.22 dB or less.
The fifth-harmonic tone sits on the lowest bin of the 3.2 us record
(312.5 kHz), where a drift of the output over the record (the gate bias and
the OTA's inputs still settling from the operating point) would leak in through
the rectangular window. That cause fits the figures moving by up to 0.3 dB with
the window's start in one record, but no run has confirmed it. Neither
variant's rows were missed (HR5 41.1 and 43.5 dB), and both cases stay listed
as misses.

Both variants were run again with the present tone plan on 09ab0f2's
circuits. With 20 mV tones, HR3 rose by 0.46 and 0.22 dB and HR5 fell by 0.62
and 0.05 dB at tt and ss_hot against mix25 in the clean-clone run of ad83904,
within the case's 1 dB, so that case is closed. The staggered variant at
reltol 2.5e-4 read HR3 0.09 dB higher and HR5 0.35 dB lower than mix25 at the
same tolerance in the accuracy runs of 4066e4c (48.32 against 48.67 dB),
0.05 dB beyond the case's 0.3 dB, so the stagger case stays listed.

Both ran again on the final band-edge circuits (17e7cb5), the staggered lines
now beside mix25 itself at reltol 2.5e-4 in the same run. With 20 mV tones,
HR3 and HR5 moved by +0.21 and +0.03 dB at tt and by +0.34 and -0.21 dB at
ss_hot against mix25 at 10 mV on the same circuits, within the case's 1 dB.
The staggered lines moved HR3 by +0.20 and HR5 by -0.52 dB at reltol 2.5e-4,
beyond the 0.3 dB case, which stays listed.

## False operating point in the mismatch runs

With the reset line, the bypass and the extracted core in the channel, the
operating point of the mismatch samples at ss_hot failed dynamic gmin stepping
and true gmin stepping then settled on a false solution: rst_n at 0.77 V, the
local clock line at 0.66 V, iref at 0.01 V and the baseband outputs at 1.25 V.
ngspice accepted it, and the transient took about 2.5 us to recover, which left
HR3 at 25 dB in the record. The fixture now gives rst_n, the inverted reset,
the clock line, iref, vcm and g their starting values, and the operating point
of every tt mismatch sample and of the ss_hot samples converges directly.

## Sequencer silent when d_cosim could not load it

When the compiled sequencer was missing from the run folder, ngspice printed
"Unable to open input file" and ran on with every code line undefined, so the
dac bridges held the lines at 0 and the run ended without an error. The mixing
benches would then fail only through their gain, and the start-up bench, which
holds no tone, would have passed on an idle channel. Every post script of a
channel bench now fails on that line of the log, and the start-up bench also
records the sign line, which must stay low while reset is held and toggle at
the 25 MHz LO rate over the last 0.5 us.

## Reset release against the clock edge

The sequencer's registers start unknown in Icarus, so they must be reset before
the first code. The first d_cosim runs asserted the channel's own reset for the
first 10 ns of each mixing bench, which takes the operating point in reset and
opens the bypass 10 ns in. Its charge injection lands on g, and whatever step
it leaves decays with R_bias C_ac (0.7 us), inside the record. Those runs
(mix25 by `signoff sim`) read gain, HR3 and HR5 of 17.60, 43.93 and 47.66 dB at
tt and 15.48, 39.34 and 41.60 dB at ss_hot. The mixing benches now keep the
channel's reset released, as in a channel that has been running, and reset only
the sequencer for the first 10 ns (sequencer_reset). The start-up bench ties
the two together and releases both at 1 us. The bench clock's rising edges were
at 0.05 + 5k ns, so a release at 1 us met a rising edge in the same picosecond;
the clock now starts half a period later, which puts every release 2.5 ns from
a rising edge.

## Agreement run left in reset

The agreement bench's transistor run first carried its own copy of the mixing
benches' supply and reset lines. When the mixing benches moved to a reset of
the sequencer alone, the copy still held the old lines, the sequencer never
left reset at ss_hot and ff_cold, and the transistor gain read -56 and -41 dB,
so the row failed as it should. The supply and reset lines of a running
channel now stand once, in benches/running.spice, which every mixing bench and
the agreement run include.

## Sequencer outputs too slow for the output budget

The first constraint let the code buffers' input edge be as slow as 0.8 ns, and
the buffer delay that goes with such an edge put the setup slack at -0.17 ns at
ss_n40C_1v60. The SDC now caps the outputs' transition at 0.2 ns, for which the
buffer takes at most 0.35 ns, and the flow sizes the output drivers to it.

## OTA gain read without its load

The model first took the OTA's open-loop gain unloaded, 55 dB at tt. Its output
resistance is several times R_f, so loaded by the feedback network the gain is
37 dB, with a second pole near 0.8 GHz. The baseband run now reads the OTA with
the feedback network as its load and the far ends held, and the model uses two
poles.

## Quarter-wave table as an array parameter

Icarus 13 accepts neither unpacked nor packed array parameters, so the first
form of the table's step indices did not compile. They are returned by a
function with a case statement.

## Stability read with the front end on one input

The stability bench held the sign at 0 with every unit on, so the whole front
end hung on inp and inn carried nothing, as in the first noise bench. It now
carries two cores of four units on, one steered to each input, as the noise
bench does and as the commutator loads the stage on average (8.5 units on at a
25 MHz LO, x on each input for half of each period). The figures moved by less
than a degree:

| Corner | pm_diff_deg | pm_cm_deg | tail_margin_mv |
|---|---|---|---|
| tt | 72.30 to 71.71 | 90.08 to 90.06 | 405.9 to 406.6 |
| ss_cold | 77.16 to 76.84 | 95.00 to 95.00 | 158.1 to 157.6 |
| ss_hot | 72.65 to 72.17 | 90.04 to 90.02 | 330.5 to 330.9 |
| ff_cold | 72.12 to 71.37 | 89.96 to 89.93 | 502.0 to 503.1 |

## R_bias's noise weighted as each unit's own

The noise estimate counted all the front end's noise other than the source's
as the units' own, independent from unit to unit, and weighted it by the mean
number of units on. R_bias's noise reaches the units through g, which they all
share, so it adds up across the units as the source's does and follows the
mean square of the code. The estimate now takes the self-bias's noise (R_bias
and the replica) apart and weights it so; a noiseless mixer reads 0 dB with a
pure sine LO and 0.91 dB hard-switched. At tt the noise figure went from 9.754
to 9.750 dB at 25 MHz, from 9.626 to 9.616 dB at 13.56 MHz and from 9.827 to
9.795 dB at 6.78 MHz, and R_bias's share of the front end's noise is unchanged.

## Start-up biased before the supply was up

The start-up bench drove iref with an ideal 10 uA source from t = 0, so the
OTA was biased while the supply was still at 0. The bench now feeds iref from
a reference of its own: a current that ramps with the supply, copied through an
NMOS mirror and a PMOS mirror on the channel's supply, which can deliver only
as far as the supply allows. It reaches 90 % at 0.47 us and ends at 10.23 uA at
tt and 9.98 uA at ss_cold. The settling time went from 0.645 to 0.716 us at tt
and from 0.88 to 0.95 us at ss_cold. Shorter records were tried on the same
runs: at ss_cold the common mode still moves by 4.3 mV/us at 1.8 us, more than
the drift test allows, so the record stays at 2 us. With iref arriving at 2.5 us,
1.5 us after the reset release, the channel settles by 2.91 us at ss_cold and
2.81 us at ff_cold; at ff_cold the baseband common mode sits at 0.69 V until
iref comes.

## Intermodulation on the rejection bins

The three tones at LO + 937.5 kHz, 3 LO + 625 kHz and 5 LO + 312.5 kHz were
evenly spaced, so 2 f3 - f1 and f1 + f5 - f3 fell on the fifth- and
third-harmonic bins, and inverting one tone moved HR5 at tt by 1.9 dB. A plan
on bins 2, 5 and 3 of a 5.12 us window kept every third-order product off the
bins but let second-order ones through the even LO components, which the
sign edges' small asymmetry leaves in the commutated current. In the accuracy
runs of 0b4f966 inverting the third-harmonic tone moved HR5 at tt from 47.2 to
45.8 dB (f3 - f1 through 2 LO lands on the fifth-harmonic bin), and inverting
the fifth moved HR3 by 0.5 dB. No plan of fewer than seven bins below 1 MHz
keeps both orders off every bin. The benches now carry LO + 750 kHz,
3 LO - 875 kHz and 5 LO - 500 kHz on an 8 us window (bins 6, 7 and 4), which
does, at 8.5 us of simulated time against 3.7 us before.

## Floor of an aperiodic word set by the staircase's alignment

The first floors of word 1638 disagreed with the ideal model by up to 14 dB.
At a word whose sequence does not repeat within the window, the close-in
spurs convert each tone onto the neighbouring bins, and those conversions add
as vectors whose phases follow where the staircase starts against the tones:
moving the first code by 2.5 ns moved the floor by up to 7 dB. The floor now
starts the staircase where the benches' sequencer puts its first code
(37.5 ns, five pipeline edges after the reset release at 10.1 ns and one
falling-edge launch), with the tones as sines from t = 0 as the SIN sources
are, and the model's tones lead its word by the same time. The plan was chosen
among the product-free ones for the highest floor at words 1638, 2222 and 4443
at that alignment (46.2, 47.8 and 51.4 dB, within 0.7 dB for a first code
0.5 ns either way).

## Model records read as non-uniform

The model stamped its samples with seven digits, so a record of 10 us no
longer sat on one uniform grid and the reader resampled it, which needs the
record to run past the window. The first mix13 command failed the same way,
because the model stamps each 1 ns sample at its first step, 25 ps into it.
The stamps have 13 digits, the model records exactly the transistor bench's
window, and the reader takes a uniform record up to half a step off the
window's start as it is.

## Tighter xtrtol ignored in a deck

An `.option xtrtol=3.5` line after the fixture's `.option xtrtol=7` left the
run unchanged, point for point. The xtrtol variant of the accuracy runs
includes a copy of the fixture with the value changed.

## Weight compression read against held inputs

The row weight_compression first read G(12)/12 over G(5)/5 from the core bench
of the model's block runs, whose commutator drives inputs held at an ideal vcm,
and at ff_cold alone. The weights bench holds codes 5 and 12 with either sign,
with the core driving the baseband stage and its gate driven through C_ac from
50 ohm. At 25 MHz the stage's input reads 12 to 18 ohm resistive beside about
50 ohm of C_bb, which adds to the switch against the units' output
conductance. On the commutator of 80 um switches the ratio read 0.9906 at tt,
0.9888 at ss_cold, 0.9802 at ss_hot and 0.9905 at ff_cold, with 39.5, 102,
152 and 16.7 ohm for the switch (commit ee8c0c2), so ss_hot stood 0.001 above
the row's 0.979.

The bench runs two copies whose tones are in opposite phase and reads the
difference, because the units' DC current steps at every code change and the
baseband stage's slow settling otherwise leaks into a one-period fit (0.9892 to
0.9906 at ff_cold for fits with no drift, a slope and a curve). Each code is
held for 70 ns and read over the last tone period but 2 ns. The baseband
stage's own response to the step in the tone's current takes about 30 ns to
die away, and windows from 10 to 58 ns after the edge in a 100 ns hold at
ss_hot read 0.9798 up to 22 ns and 0.9803 from 30 ns on.

## Commutator on-resistance from the body effect

With its body on vss, a switch at x near mid-supply has its threshold raised by
about 0.8 V of source-body bias against a gate drive of vdd - vcm, so its
on-resistance at ss_hot was nine times that at ff_cold. A DC run of one 80 um
switch at the replica's vcm read 169 ohm at ss_hot with its body on vss, 85 ohm
with its body on its source and 84 ohm at twice the width with its body on vss.
A native nfet_03v3_nvt read 49 ohm but would need thick oxide and 0.5 um gates
in the drawn core. Each switch now sits in a p-well of its own over one deep
n-well, with its body tapped to its source, and is 120 um wide in 24 fingers.
The sign last stage is 1.5 times as wide and the sign line's driver is
`strength=3`, so the sign flip-flop now puts three times a unit's load on the
local clock line. The extracted core gives 26 and 25 fF on sp and sn to the
rails, x and the switch's own source, which the driver bench carries. The deep
n-well's ring joins the sign stage's n-well, and the core is 90 by 52 um.

The attempts below were read by the weights bench and by mix25 cut to 0.9 us,
with x read over 0.5 to 0.9 us. The ff_cold x figures come from the operating
point of the next entry.

| Attempt | Switch, ss_hot and ff_cold | G(12)/12 over G(5)/5, ss_hot and ff_cold | x peak at tt, ss_cold, ss_hot, ff_cold | Kept |
|---|---|---|---|---|
| 80 um, body on vss (commit ee8c0c2) | 152, 16.7 ohm | 0.9802, 0.9905 | 39.7, 60.0, 55.7, 37.4 mV | |
| 120 um, one p-well for both, body on x | 50.8, 9.1 ohm | 0.9919, 0.9925 | 47.9, 65.8, 68.5, 42.0 mV | no |
| 120 um, a p-well each, body on the source | 50.8, 9.1 ohm | 0.9919, 0.9925 | 33.2, 36.3, 40.6, 33.4 mV | yes |

With the body on x, each switch's gate-to-body capacitance couples its gate's
edge into x, and the peaks at the sign edges rose. With each body on its own
source that charge goes to C_bb, and the peak fell below the old one at every
corner. x - vcm read -8.14, 11.68, -6.44 and -12.08 mV against -8.23, 12.00,
-6.31 and -12.53 mV before.

On commit e9e2333 the weights bench reads 0.9942, 0.9955, 0.9919 and 0.9925 at
tt, ss_cold, ss_hot and ff_cold, with 18.2, 28.5, 50.8 and 9.1 ohm for the
switch. The driver bench reads the both-off time at 1.5 to 10.3 ps for a rising
sign and 8.6 to 27.9 ps for a falling one, the spread at 7.8 to 18.5 ps (the
sign edges lead the units by up to 18 ps at ss_hot) and the slowest ramp at
56.3 ps (sn falling at ss_hot), against 0.6 to 12.9, 7.8 to 28.8, 6.6 to 13.8
and 53.2 ps before. The core row reads 51.0, 46.6 and 51.9 dB at tt, ss_hot and
ff_cold, against 47.5, 41.4 and 50.9 dB before. mix25 at ss_hot reads HR3 at
42.5 dB and HR5 at 43.5 dB, against HR3 at 39.4 dB in the CI run of 948e327.

## Flip-flops at mid-supply in the ff_cold operating point

At ff_cold Newton alone did not converge for the mixing benches, and gmin
stepping settled with the local clock line at 0.83 V and every flip-flop's
output and front stages near mid-supply, with 140 mA from the supply. That is
not the transient fallback that the post scripts refuse, so it passed unseen.
In mix25 cut to 0.9 us, x - vcm averaged 40 mV over 0.5 to 0.9 us on the design
of commit 277c516, against -12.5 mV once the operating point was right. A TSPC
flip-flop's output floats while the clock is low. The running-channel include
now holds the clock line, the clock buffer's inner node and every flip-flop's
output at their reset state for the operating point (.ic), which then converges
at every locked corner. Nodesets on the outputs or the lines held at one corner
and failed at another, and source stepping in place of gmin stepping fell back
to a transient operating point.

## Rejection at a 5 MHz LO against a 34 dB target

Three attempts on the baseband side were made on branch commits kept in the
history (merged without their changes), each from one mix5 run at ff_cold on
the 5.12 us plan (records `runs/mix5_ff_cold_*.txt`). Those runs still had the
false operating point at ff_cold (see "Flip-flops at mid-supply in the ff_cold
operating point"), which the baseline's x peak of 88 mV shows.

| Attempt | Commit | HR3, HR5 at 5 MHz | OTA, CMFB margin | Noise figure, tt | Start-up, ss_cold |
|---|---|---|---|---|---|
| C_bb of 100 pF, OTA as before | f58dcba | 30.2, 33.9 dB | 72.1, 90.0 deg | 9.75 dB | 0.88 us |
| 1: C_bb of 300 pF, tail at 400 uA, long fixed loads | 72976d0 | 39.4, 40.0 dB | 61.3, 60.1 deg | 8.68 dB | refused, still drifting at 12.6 mV/us |
| 2: attempt 1 with the fixed loads biased from a replica tail and pair, and followers on the inputs | a99c5bf | 30.9, 32.2 dB | 62.0, 60.5 deg | 8.78 dB | 0.78 us |
| 3: C_bb of 150 pF, tail at 800 uA, three quarters of each load fixed, output stage doubled | 568184f | 32.4, 34.5 dB | 79.7, 55.5 deg | 7.58 dB | 0.81 us |

C_bb charges through R_f at power-up, and with 300 pF the output common mode
was still drifting at the end of the start-up record. The followers of
attempt 2 rectified the ripple at the inputs (up to 90 mV at its peaks), so no
device on the OTA inputs may conduct over that swing. In AC runs of the
baseband stage loaded by two half cores at ff_cold, HR3 followed the
common-mode input impedance at 5 MHz (291, 112 and 209 ohm for the baseline
and attempts 1 and 3) within 1.6 dB of 20 log of its ratio, not the loop gain,
so 34 dB needs about 190 ohm. Half of the input capacitance returned to vdd
(150 pF more from each input) gave 112 ohm in an AC trial, but it has had no
mix5 run, and the feedback network has no supply port for it.

None of the three was taken. On the main line, with the operating point held
at the reset codes and the 8 us plan, mix5 at ff_cold reads 32.2 and 41.4 dB
with the baseband stage as it was (clean-clone run of ad83904), the same HR3
as attempt 3 without its power (7.9 against 4.7 mW at tt) and CMFB margin.
On the slice side, at 209 ohm, 34 dB needs the units' output conductance
1.2 times lower, which longer inverter devices (L of 0.75 um) or a cascode
within the 0.77 to 0.85 V that each side keeps at ss_cold would give. Neither
was built, and the band edge stays pending against the 34 dB target.

## The model's rejection at a 25 MHz LO

The model read HR5 at a 25 MHz LO 1.9 to 3.3 dB higher than mix25 at the four
corners of the clean-clone run of ad83904, while its block benches held g at
an ideal source and the baseband inputs at an ideal vcm, and clocked both core
copies from one buffer. `make model-hr25` now runs mix25's transistor deck and
the model at every corner on one plan with one reader (`runs/model_hr25.txt`).

Four terms that the channel has and the model lacked were measured and added
(commit 0840f6f):

- The gate couples to x by 32.6 fF at tt in every unit state (an AC run of the
  core with no unit on). That current reaches the inputs through the
  commutator alone, so each tone also converts through the sign wave's
  harmonics. Once it is taken out, one unit and thirteen units both lag the
  gate by 20 ps, where the raw phase read 62 and 23 ps.
- A sign edge hands charge between the inputs. With the gate at vcm and the
  inputs offset alike and then in opposite directions, a rising edge at tt
  puts -583 fF v_p + 531 fF v_n into inp and 790 fF v_p - 740 fF v_n into
  inn, and a falling one -333/422 and 121/-210 fF. x behind a conducting
  switch reads 435 fF in a trial AC run, so the rest is the switches' channel
  charge and their overlap at the rising edge.
- The source's 50 ohm, against the 0.16 pF step of the gate's series load
  between codes 5 and 12, turns the gate's phase at 125 MHz by 6 mrad, which
  the model's capacitive divider left out.
- The core bench now gives each copy the channel's clock buffer, bond wire and
  decoupling. Every edge came about 50 ps earlier than with one buffer for
  both copies, and the single-line delays now trend with the code (turn-on
  461 to 447 ps and turn-off 462 to 475 ps over lines 0 to 12 at tt).

Two parts of the channel's drive were left out of the core bench, each for a
measured reason. Through C_ac from 50 ohm, the gate offset leaks away through
R_bias with a charge about 40 times the gate charge that the bench reads, and
in a trial bench with the self-bias the per-code conductance and the group
edge instants agreed with the ideal drive within 0.02 % and 3.2 ps. Into the
baseband stage, the offset's own common-mode current moved x, and the
conductance reading fell 7 % over 100 ns.

| Corner | HR3, transistors | HR3, model | HR5, transistors | HR5, model |
|---|---|---|---|---|
| tt | 45.42 | 45.47 | 48.67 | 54.91 |
| ss_cold | 45.50 | 45.74 | 48.66 | 52.70 |
| ss_hot | 42.70 | 42.96 | 44.47 | 47.75 |
| ff_cold | 44.80 | 45.46 | 49.29 | 53.93 |

HR3 now agrees within 0.7 dB at every corner (before, -1.0 to +1.3 dB), and the
model's gain within 0.07 dB. HR5 is 3.3 to 6.2 dB optimistic, more than
before, whose closer figure came from terms missing on both sides. The
model's own step is fine enough: at 25 and 10 ps in place of 50 ps its figures
at tt moved by 0.01 dB or less. At 5 MHz, ff_cold the model's HR3 and HR5 lie
+0.56 and +0.15 dB from the transistors' in the clean-clone run of 4cd0dae
(before, +0.42 and -0.20 dB), and its worst rejection over the band at tt
reads 36.7 against 36.4 dB.

Trial runs on 0840f6f's circuits at tt, with decks that are not kept, place
the rest of the HR5 error. A copy of the channel with zero-volt sources
between the core and the baseband stage reads the commutated current's HR3 and
HR5 as 45.48 and 48.41 dB, integrated on the simulator's own points, against
45.42 and 48.75 dB at the output, so the baseband stage does not add it (read
on the 50 ps grid the current gave 44.8 dB for both, because the sign edges'
spikes are narrower than the grid). Folded over the LO period, the fifth
tone's conversion of order -5 is 18.4 uS per volt in the transistors and
8.7 uS in the model, with the difference spread over the sign and unit edges.
The gate's tone in the running channel equals an AC run at a held code within
0.1 %. Group and sign-dependent edge instants from a held bench that plays
the 25 MHz codes moved the model's HR5 by -0.2 dB and its HR3 by +1.1 dB. The
inputs also carry 180 uV of the fifth tone at 500 kHz as common mode, against
4 uV in the model, so the channel's two half periods convert the fifth
harmonic differently, which the model's single set of edges cannot show,
although a difference between the half periods alone leaves the differential
figure as it is. What sets the rest is not found, and the row stays pending as
`model-hr25`.

## The band edge at 38 dB

The baseband side was taken up again with a budget for noise and power. An AC
run of the baseband stage loaded by two half cores (`make band-edge`, on
095dae9 in `runs/band_edge_095dae9.txt`) gives the common-mode input
impedance at 5 MHz at ff_cold against added C_bb, the noise gain from the
OTA's input to the output at 750 kHz at tt, and the model's HR3 at a 5 MHz LO
at ff_cold against C_bb and against the units' output conductance.

| Added C_bb | Z_cm at 5 MHz, ff_cold | Noise gain at 750 kHz, tt | Model HR3, HR5 at 5 MHz, ff_cold |
|---|---|---|---|
| 0 | 291 ohm | 1.47 | 32.8, 41.5 dB |
| 50 pF | 201 ohm | 1.73 | 35.3, 43.0 dB |
| 100 pF | 153 ohm | 2.04 | 37.4, 44.0 dB |
| 150 pF | 124 ohm | 2.38 | 39.1, 44.6 dB |
| 200 pF | 104 ohm | 2.73 | |

HR3 follows about 0.85 of 20 log of the impedance's ratio. Halving the units'
output conductance instead reads 38.5 dB in the model, and three quarters of
it 35.2 dB. The slices were left as they are, and C_bb carries the change.

At 750 kHz the OTA's first-stage loads were 61 % of the stage's output noise
(almost all flicker), R_f 21 % and the pair 12 %, so a larger noise gain
called for quieter loads rather than more current. The loads are now long
(the fixed part at L of 4 um from a reference of its own length, the steered
part at 2 um), which took the noise figure at 25 MHz from 9.72 to 8.6 dB with
250 pF and to 9.2 dB with 300 pF.

Five failures came on the way, each from a simulation run:

- C_bb of 150 pF in lvt gate capacitance under 100 pF of MIM keeps 93 % of
  its capacitance at 0.78 V at ss_cold (an AC run of the device), but its
  voltage dependence distorts the LO-rate ripple at inp and inn. mix25 at
  ss_hot read HR3 and HR5 of 33.8 and 22.9 dB, and mix5 at ff_cold 35.0 and
  36.6 dB against the model's 39.3 and 44.7 dB; the same circuit with C_bb
  all MIM read 42.3 and 44.2 dB at ss_hot (records of the working tree
  before attempt 1, in `runs/band_edge_attempts.txt`). C_bb is MIM alone,
  at three times the area of 100 pF.
- The differential margin fell from 71 to 53 degrees at ff_cold, because
  C_bb puts a pole at R_f (C_f + C_bb), near 370 kHz, under the loop's
  crossover, against the zero at R_f C_f (5 MHz). Miller capacitors of 2.2
  in place of 4.5 pF move the crossover past the zero (57 to 61 degrees).
- The steered loads at L of 4 um put a slow pole at cmc, and the CMFB margin
  fell to 41.5 degrees with the smaller Miller capacitors. At L of 2 um it is
  57 degrees or more.
- A pair of one device each at w of 1120 um in 112 fingers found no model
  bin in the kit ("could not find a valid modelname"), so attempt 1's wider
  pair is two devices of 560 um (m = 2) a side.
- With three quarters of each load fixed, the OTA latched at ss_cold with
  its inputs at 1.58 V: the anti-latch clamps carry at most the tail's
  108 uA there, under the 150 uA that the fixed loads sink. The fixed part
  stays under half of each side's share.

Attempt 1 (84013cf) held the fixed loads at half of each side's share of the
tail. The running channel's x then sat 14 to 16 mV above vcm, because the
fixed half sinks a little more than that share (56 against 103 uA at ss_hot in
the stability bench) and the CMFB's finite gain leaves the difference as
a common-mode offset, and HR3 at 25 MHz at ss_hot read 42.4 dB against 42.7
before. Variants with the pair at its old width (42.4 dB), with the old
Miller capacitors (42.3 dB) and with 300 pF (42.4 dB) did not move it, while
the old OTA with 250 pF read 42.75 dB with x 5 mV below vcm. With the fixed
part at 45 % of each side's share of the tail, x lies within 1 mV of vcm at
ss_hot.

| Attempt | Commit | mix5, ff_cold: HR3, HR5 (model) | mix25, ss_hot: HR3, HR5 | mix25, tt: HR3, HR5, power | Noise figure at 25, 13.56, 6.78 MHz, tt | OTA, CMFB margin, worst | Start-up, worst |
|---|---|---|---|---|---|---|---|
| before | 095dae9 | 32.2, 41.4 dB (32.8, 41.5) | 42.7, 44.5 dB | 45.4, 48.7 dB, 4.70 mW | 9.72, 9.59, 9.77 dB | 71.4, 89.9 deg | 0.95 us |
| 1: 250 pF, long loads, wider pair, Miller 2.2 pF, precharge | 84013cf | 38.1, 44.4 dB (38.8, 44.4) | 42.4, 44.3 dB | 46.0, 48.0 dB, 4.71 mW | 8.59, 8.47, 8.71 dB | 59.6, 56.5 deg | 0.78 us |
| 2: 300 pF, pair as before, fixed loads at 45 % of their side | d0e6a23 | 39.1, 44.9 dB (39.8, 44.9) | 42.7, 44.5 dB | 46.0, 48.0 dB, 4.71 mW | 9.21, 9.08, 9.29 dB | 57.2, 57.6 deg | 0.78 us |

Attempt 2 is taken. It meets 38 dB at the band edge, holds HR3 at 25 MHz at
ss_hot at its earlier value, keeps the noise figure under 9.8 dB and the
analog power under 5.2 mW, and misses the 40 dB aim by 0.9 dB; the model
puts the rest on the slices' output conductance (three quarters of it gives
about 2 dB more). The records are in `runs/band_edge_attempts.txt`, and
`make band-edge` on the final circuits in `runs/band_edge.txt`.

The slip of the slices' NMOS at 0.15 um, which the model's band rejection
caught at 26.9 dB before, now leaves it at 34.1 dB (lo_sweep at tt on a
patched copy), above the 28 dB limit. The same slip takes the weight
compression to 0.987 at ff_cold and 0.989 at ss_hot, under 0.99, so the
planted fault now names that row.

## Reset precharge of the baseband inputs

C_bb charges through R_f at power-up. With 250 pF and no precharge the
start-up bench at ss_cold was refused, still drifting at 8.0 mV/us at the
end of its 2 us record. While rst_n is low, four replica units a side, with
their input on their output and their switches on, now hold inp and inn at
the units' trip point, which is where the running channel keeps them; bbp and
bbn are left to the CMFB. They open before the gate-bias bypass, whose
release runs through a slow inverter (1.4 to 3.6 ns later over the corners,
row precharge_order). With 300 pF the start-up settles within 0.54 to
0.78 us at every corner. If iref arrives 2 us after the supply, the outputs
sit off their common mode until it does, and the inputs follow them after
release: at ss_cold the record still drifts by 1.4 mV/us at its end, and at
ff_cold it settles at 2.8 us (`make iref-late`). iref must be present before
reset is released.
