# Mixer-DAC receive channel, SKY130: datasheet

## Description

The channel converts one narrowband channel between 5 and 25 MHz to differential
baseband. Its local oscillator is synthesized from a fixed 200 MHz clock: a
sequencer plays a sampled sine as the number of unit transconductors that are
turned on, and a 2-path commutator applies the sign, so every channel of a hub
runs from the same clock with no PLL of its own. It is built on SKY130 1.8 V
devices and works from 1.62 to 1.98 V and from -40 to 125 C.

Thirteen unit slices, each a CMOS inverter (nfet_01v8_lvt and pfet_01v8_lvt)
between a PMOS supply switch and an NMOS ground switch, share the gate node g,
which is AC-coupled to the RF pin through C_ac (60 pF) and biased at the
inverter trip point vcm by a replica of four slices through R_bias (12 kOhm).
The sequencer's 13-line thermometer code and sign are retimed inside the
channel by 14 identical flip-flops on one local clock line, and each line's
driver switches its slice. The slices' summed current at x is commutated to the
inputs of a two-stage Miller OTA with CMFB, whose R_f (1.6 kOhm) and C_f (20 pF)
turn it into the baseband voltage, with C_bb (300 pF a side) taking the LO-rate
current and holding x's common-mode ripple down at the low end of the band. The
same vcm is the OTA's common-mode reference, so an enabled slice passes no DC
current into the baseband stage.

```
          rf ──C_ac──┬── g ───────────────┐
                     │                    ▼
             R_bias ∥ switch      ┌───────────────┐ x ┌────────────┐ inp ┌──────────────┐ bbp
                     │   (rst_n)  │ 13 slices,    ├──►│ commutator ├────►│ OTA, CMFB,   ├────►
 selfbias (replica) ─┴─ vcm ──┐   │ dummies, last │   │ 2 NMOS     ├────►│ R_f ∥ C_f,   ├────►
                              │   │ stages (core) │   └─────▲──────┘ inn │ C_bb         │ bbn
                              │   └───▲───────────┘         │ sp/sn      └──────▲───────┘
                              │       │ en/en_b             │                   │ vcm, iref
                              │   ┌───┴─────────────────────┴───┐               │
                              │   │ 14 retiming flip-flops on   │◄── clk        │
                              │   │ one local clock line        │               │
                              │   └───▲─────────────────────▲───┘               │
                              │       │ therm[12:0]         │ sign              │
                              │   ┌───┴─────────────────────┴───┐               │
                              │   │ sequencer (rtl/sequencer.sv)│◄── clk, ftw   │
                              │   └─────────────────────────────┘               │
                              └─────────────────────────────────────────────────┘
```

## Ports

Channel (circuits/channel.spice):

| Port | Direction | Description |
|---|---|---|
| rf | in | single-ended RF input, driven from 50 ohm |
| bbp, bbn | out | differential baseband output, for a load of 2 pF each |
| therm0 .. therm12 | in | thermometer code from the sequencer |
| sign | in | LO sign from the sequencer |
| clk | in | 200 MHz clock |
| rst_n | in | reset, active low, shared with the sequencer; holds g at vcm and the baseband inputs at the units' trip point |
| iref | in | 10 uA bias reference current, sourced into the pin, present before rst_n is released |
| vdd, vss | supply | 1.62 to 1.98 V |

Sequencer (rtl/sequencer.sv):

| Port | Direction | Width | Description |
|---|---|---|---|
| clk | in | 1 | 200 MHz clock, the channel's clk |
| rst_n | in | 1 | asynchronous reset, active low |
| ftw | in | 16 | tuning word |
| therm | out | 13 | thermometer code, line k high when the code exceeds k |
| sign | out | 1 | LO sign |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.62 | 1.8 | 1.98 | V |
| Junction temperature | -40 | 27 | 125 | C |
| Clock frequency | | 200 | | MHz |
| Clock edges, 0 to 100 % | | 100 | | ps |
| Bias reference current | | 10 | | uA |
| RF source impedance | | 50 | | ohm |
| Baseband load, each output | | 2 | | pF |
| LO frequency | 5 | | 25 | MHz |

The code lines reach the channel through sky130_fd_sc_hd__buf_2 cells on a
supply of their own, as in every bench. iref must reach its value before rst_n
is released, since the baseband stage's output common mode waits for it.

## Electrical characteristics

Every figure is the worst over the specification's corners (tt at 1.8 V and 27 C,
ss_cold at 1.62 V and -40 C, ss_hot at 1.62 V and 125 C, ff_cold at 1.98 V and
-40 C, with resistors and capacitors at their matching extremes) or over the 8
fixed-seed mismatch samples at tt, from the clean-clone CI run of commit
575ba73. The source column says what was simulated: the extracted core (the
channel with the drawn core extracted from its layout and every other block
from its schematic), the schematic, or the model. Each rejection figure comes
with the range that its plan's floor allows (see Measurement of rejection),
and the solver's own error of about 0.6 dB comes on top.

| Parameter | Conditions | Limit | Worst | At | Range | Source |
|---|---|---|---|---|---|---|
| Third-harmonic rejection | 25 MHz LO | at least 34 dB | 42.7 dB (floor allows 40.9 to 45.0) | ss_hot | 42.7 to 47.2 | extracted core |
| Fifth-harmonic rejection | 25 MHz LO | at least 34 dB | 44.5 dB (floor allows 43.2 to 46.1) | ss_hot | 44.5 to 49.0 | extracted core |
| Third-harmonic rejection, mismatch | 25 MHz LO, 8 samples at tt | at least 30 dB | 45.4 dB (43.1 to 48.7) | sample 8 | 45.4 to 46.7 | extracted core |
| Fifth-harmonic rejection, mismatch | 25 MHz LO, 8 samples at tt | at least 30 dB | 47.9 dB (45.9 to 50.4) | sample 8 | 47.9 to 50.0 | extracted core |
| Harmonic rejection over the band | worse of HR3 and HR5, 64 words from 5 to 25 MHz, 320 us a word, tt | at least 28 dB | 44.4 dB (floor 54.1 allows 42.0 to 47.9) | 5.00 MHz | | model |
| Conversion gain | 25 MHz LO, 50 ohm source open-circuit voltage to bbp - bbn | 12 to 24 dB | 15.5 dB | ss_cold | 15.5 to 19.7 | extracted core |
| Conversion gain | 13.56 MHz channel (ftw 4443) | 12 to 24 dB | 15.7 dB | ss_cold | 15.7 to 19.9 | extracted core |
| Conversion gain | 13.56 MHz channel, tt | 12 to 24 dB | 17.9 dB | tt | | extracted core |
| Model against transistors | conversion gain, 13.56 MHz channel, one plan and one reader | within 1 dB | +0.06 dB | tt | +0.05 to +0.06 | model, extracted core |
| Model against transistors | HR3 and HR5, 5 MHz LO (project rows) | within 1.5 dB | +0.75, +0.02 dB | ff_cold | | model, extracted core |
| Analog power | 25 MHz LO, tt, sequencer excluded | at most 12 mW | 4.71 mW | tt | | extracted core |
| OTA differential phase margin | with feedback network and commutator load | at least 55 deg | 57.2 deg | ff_cold | 57.2 to 61.1 | extracted core |
| CMFB phase margin | | at least 45 deg | 57.6 deg | ff_cold | 57.6 to 64.5 | extracted core |
| Start-up | supply and iref ramp to g and the output common mode within 10 mV, reset released at 1 us | at most 100 us | 0.78 us | ss_cold | 0.54 to 0.78 | extracted core |
| Input precharge ahead of the gate-bias bypass | at reset release (project row) | at least 0.5 ns | 1.40 ns | ff_cold | 1.40 to 3.65 | extracted core |
| DSB noise figure, estimate from .noise | 25 MHz LO, tt | at most 10 dB (stretch) | 9.21 dB | tt | | extracted core |
| Third-harmonic rejection | 5 MHz LO (project row) | at least 28 dB | 39.3 dB (floor allows 35.8 to 45.3) | ff_cold | | extracted core |
| Fifth-harmonic rejection | 5 MHz LO (project row) | at least 28 dB | 44.8 dB (40.1 to 55.4) | ff_cold | | extracted core |
| Band-wide floor | words of 64 whose floor is 48 dB or more (project row) | at least 60 | 64 (lowest 48.2 dB) | tt | | model |
| x - vcm | 25 MHz LO (project row) | within 100 mV | 14.8 mV | ss_cold | 0.2 to 14.8 | extracted core |
| x - vcm, mismatch | 8 samples at tt (project row) | within 100 mV | -12.4 mV | sample 1 | -12.4 to 7.2 | extracted core |
| Commutator switch on-resistance | in place, into the baseband stage (project row) | at most 60 ohm | 53.0 ohm | ss_hot | 9.4 to 53.0 | extracted core |
| Weight compression | G(12)/12 over G(5)/5 into the baseband stage (project row) | at least 0.99 | 0.993 | ss_hot | 0.993 to 0.996 | extracted core |
| Gate attenuation step | k_in at code 12 over code 5 (project row) | within 0.4 % | 0.30 % | ff_cold | 0.19 to 0.30 % | extracted core |
| Unit pulse error | charge-equivalent, against the code period (project row) | within 20 ps | 7.0 ps | ss_cold | 1.4 to 7.0 | schematic |
| Unit and sign edge spread | from the clock (project row) | at most 40 ps | 18.5 ps | ss_hot | 7.8 to 18.5 | schematic |
| Commutator both-off time | sign rising and falling (project rows) | within 40 ps | 27.9 ps | ss_cold | 1.5 to 27.9 | schematic |
| Last-stage ramp | 20 to 80 % (project row) | at most 60 ps | 56.3 ps | ss_hot | 28.7 to 56.3 | schematic |
| OTA tail Vds - Vdsat | at vcm (project row) | at least 100 mV | 155 mV | ss_cold | 155 to 488 | extracted core |

The driver-timing rows come from a bench whose slices and commutator are
schematics loaded with the wiring capacitance of the extracted core. The
core's own row, in `signoff/core.toml` at tt, ss_hot and ff_cold, is the worse
of HR3 and HR5 of the core's conversion waveform at a 25 MHz LO: 46.6 dB at
ss_hot (46.6 to 51.9, at least 34), on the extracted layout.

![conversion gain over corners](gain_corners.png)

![harmonic rejection over the band](rejection_band.png)

![output spectrum at a 25 MHz LO](spectrum_25m.png)

The spectrum is the differential output of mix25 at tt over its 8 us record,
one point for each 125 kHz bin. The wanted tone (LO + 750 kHz) lands at
750 kHz, the third-harmonic tone (3 LO - 875 kHz) at 875 kHz and the
fifth-harmonic tone (5 LO - 500 kHz) at 500 kHz, each 10 mV at the source.
The rejection over the band comes from the model at tt, with its unit weights,
delays, gate load and the charge that each sign edge hands between the inputs
from the extracted core's code steps, and its slice conductance, commutator,
the gate's coupling to x and delay, and the baseband stage from short block
runs at the same corner. Each word is recorded for 320 us. The dotted line is the floor of the plan at each word
through the fitted baseband stage, which the sequence's own close-in spurs set;
HR3 falls toward the low end of the band, where C_bb's impedance at the LO
harmonics is largest, and at 19.9 MHz (ftw 6527) it lies on its floor of
48.2 dB.

## Tuning, clocking and reset

The LO frequency is f_LO = ftw x 200 MHz / 65536, a step of 3.052 kHz. The
sequencer accumulates ftw into a 16-bit phase each clock cycle. The phase
starts at 16'h1000, a sixteenth of a turn, after reset and again whenever the
registered tuning word changes, so every word samples the sine at the same odd
multiples of 22.5 degrees, where the 5 and 12 units of the 25 MHz pattern leave
the third and fifth harmonics 55 dB down from quantization alone. The top two
phase bits fold the quarter-wave table of round(13 sin), and the top bit is the
sign.

| Channel | ftw | f_LO |
|---|---|---|
| low end of the band | 1638 | 4.99878 MHz |
| 6.78 MHz ISM | 2222 | 6.78101 MHz |
| 13.56 MHz ISM | 4443 | 13.55896 MHz |
| 25 MHz | 8192 | 25.00000 MHz |

The accumulator is split into two 8-bit halves with a registered carry, and
the table and thermometer decoder follow in later stages. Every output is
registered and launched on the falling clock edge, and the channel's retiming
flip-flops take it at the next rising edge, half a period later. A new tuning word
first present at rising edge c restarts the phase at 16'h1000 in cycle c, and
the code of cycle k is launched at the falling edge after rising edge k + 4.

While rst_n is low the sequencer holds every line and the sign at 0, so every
slice is off, and a switch across R_bias holds g at vcm. Four replica units on
each baseband input, enabled only in reset, hold inp and inn at the units' trip
point, which charges both C_bb whatever their size; bbp and bbn are left to the
CMFB. At release the input precharge opens first, 1.4 to 3.6 ns ahead of the
gate-bias bypass, whose gate runs through a slow inverter. rst_n must stay low
until the supply has settled, at least 0.5 us past the end of its ramp, and
iref must be present before it is released. With iref arriving 2 us after the
supply, the output common mode waits for it and the inputs follow after
release (`make iref-late`): at ff_cold the channel settles at 2.8 us, and at
ss_cold the record still drifts by 1.4 mV/us at its end. After
the release the first code reaches the lines within five clock cycles, and g
and the baseband common mode are within 10 mV of their final values at the
times given under Electrical characteristics.

## Sequencer

The sequencer is synthesised by Yosys and placed and routed by the kit's stock
OpenROAD flow on sky130_fd_sc_hd at a 5 ns clock (`make flow`, or the bench
flow of `signoff/channel.toml`), and the routed block is timed by OpenSTA with
the flow's parasitics at three corners with a 5 % derate.

| Figure | Value | Corner |
|---|---|---|
| Clock period | 5 ns | |
| Worst setup slack | 0.154 ns | ss_n40C_1v60 |
| Worst hold slack | 0.208 ns | ff_n40C_1v95 |
| Routing violations | 0 | |
| Cells (taps and fill excluded) | 336, of which 101 flip-flops | |
| Cell area | 4481 um2 | |
| Power, default activity | 1.64 mW | tt_025C_1v80 |

The worst setup path ends at a thermometer output, whose maximum output delay
(0.45 ns) covers the code buffer's delay at the slow corner and 0.1 ns of clock
offset to the channel. The minimum output delay (-0.27 ns) covers the retiming
flip-flop's sampling window, which closes 220 ps after the edge at the
channel's clk pin. ftw and rst_n are timed as coming from a register on the same
clock with up to 1 ns of delay. The power figure uses OpenSTA's default
activity, not the LO pattern, and 43 % of it is the clock tree.

The sequencer's testbench (`benches/sequencer_tb.sv`) compares 8369 cycles of
the RTL's outputs with vectors written by the Python reference
(`mixdac.sequence`), covering the words 1638, 2222, 4443, 8192, 0 and 65535, a
retune without reset, carries between the two halves, seeded random retunes and
ten resets in mid-run, with no failure. The reset test in Icarus found no
unknown output after reset.

## Noise

ngspice has no periodic noise analysis, so the noise figure is an estimate:
.noise of the front end at the LO and of the baseband stage at the baseband,
combined with the code weights of each tuning word (tt, same run).

| LO | DSB noise figure | R_bias share of the front end's noise |
|---|---|---|
| 25 MHz | 9.21 dB | 0.5 % |
| 13.56 MHz | 9.08 dB | 1.6 % |
| 6.78 MHz | 9.29 dB | 5.8 % |

## Layout

The core (the 13 slices, a dummy at each end of the row, every line's last
stage and the commutator) is drawn by `layout/core.py` with klayout.db and
measures 90 by 52 um. Each commutator switch (nfet_01v8_lvt, 120 um) sits in a
p-well of its own over one deep n-well with its body tied to its source, which
takes away the body effect that raised its on-resistance to 152 ohm at ss_hot.
It is clean in KLayout's and Magic's DRC and matches its schematic in netgen.

![core layout](core_layout.png)

The other blocks are not drawn yet. The largest of them is C_bb, 300 pF of
MIM on each baseband input, 387 by 387 um each (0.30 mm2 for the pair), three
times the area of the 100 pF that it replaced. lvt gate capacitance under the
MIM would have kept the area, but its voltage dependence distorted the LO-rate
ripple on the inputs (HR5 at 25 MHz fell to 22.9 dB at ss_hot).

## Known limits

Every figure is untrimmed. The following are known and listed in
`signoff/pending`, which CI prints.

- The real-number model agrees with the transistors on gain at every corner, on
  HR3 and HR5 at a 5 MHz LO at ff_cold, and on HR3 at a 25 MHz LO within 0.7 dB
  at every corner, but reads HR5 at a 25 MHz LO 3.3 to 6.2 dB higher
  (`runs/model_hr25.txt`).
- R_bias is 5.8 % of the front end's noise at the 6.78 MHz channel, against
  0.5 % at 25 MHz.
- With the channel running and no signal, the LO's second harmonic reaches the
  rf pin at -70.1, -64.2 and -60.6 dBm at the 6.78 MHz, 13.56 MHz and 25 MHz
  words, and the fourth at -78.4 and -73.2 dBm at the two ISM words
  (`runs/leakage_tt.txt`). A second channel on the same pin will need -80 dBm.
- With the code lines staggered over 1 ns, HR5 at tt reads 0.52 dB under the
  channel as it runs, at a solver tolerance whose own error is under 0.1 dB
  (`runs/mix25_stagger_tt.txt`), beyond the 0.3 dB that the design allows for
  the sequencer's line skew.
- rst_n and ftw are timed as outputs of a register on the sequencer's clock. A
  reset released asynchronously needs a synchroniser ahead of the sequencer.

## Measurement of rejection

Gain and rejection come from one run with three tones of 10 mV open circuit at
LO + 750 kHz, 3 LO - 875 kHz and 5 LO - 500 kHz, read on bins 6, 7 and 4 of a
coherent 8 us window after 0.5 us of settling. No product of two or three of
the tones, through any LO component or sampled image up to the 15th harmonic,
lands on one of the three bins. A shorter window cannot hold such a plan below
1 MHz: on a 5.12 us window the second-order products reached the bins through
the small even LO components, and inverting the third-harmonic tone moved HR5
at tt by 1.4 dB.

Each rejection figure is printed with its floor, the same plan through an
ideal staircase (equal weights, no delays) of the same word, placed where the
benches' sequencer puts its first code, filtered by the baseband stage that the
model fits at the same corner and read on the same window. One reader serves
the channel, the model and the floor: it fits the three tones jointly with
every product of the plan up to third order through every LO harmonic and the
first clock images, up to 4 LO, and leaves out any product within one bin of a
kept line. A product near 2 LO therefore no longer leaks into the bins, and
the floor measures what the staircase puts on the bins through the stage. At
25 MHz the floor is the staircase's own quantization (55.5 and 59.9 dB). At
words whose sequence does not repeat within the window, the close-in spurs
convert each tone onto the neighbouring bins, and on the 8 us window the floor
is 45.4 and 47.8 dB at 5 MHz. The band-wide row runs on the model, whose records are
cheap, for 320 us a word, which puts the floor at 48 dB or more at every one of
the 64 words. A figure is read as exact where its floor lies 20 dB past it, and
elsewhere it stands for the range that the floor allows, since the two errors
add with unknown phase. These
spurs are the sequence's own, so a blocker next to one converts as a harmonic
does. The table gives the largest line of the sequence within 1 MHz of LO,
3 LO and 5 LO for the 64 words of the band-wide row, over a whole period of the
accumulator with the zero-order hold (`make spurs`, written by
`python3 -m mixdac.floor`).

| Tuning word | f_LO (MHz) | near LO (dBc, kHz) | near 3 LO (dBc, kHz) | near 5 LO (dBc, kHz) |
|---|---|---|---|---|
| 1638 | 4.999 | -41.5 at +97.7 | -42.5 at +97.7 | -49.9 at -97.7 |
| 1742 | 5.316 | -62.1 at +329.6 | -55.6 at +561.5 | -57.0 at -561.5 |
| 1846 | 5.634 | -57.1 at +36.6 | -53.2 at -36.6 | -51.6 at +36.6 |
| 1950 | 5.951 | -54.7 at +244.1 | -56.6 at -244.1 | -61.1 at +732.4 |
| 2054 | 6.268 | -47.1 at -585.9 | -43.8 at -585.9 | -45.9 at +585.9 |
| 2158 | 6.586 | -56.9 at -378.4 | -67.0 at +647.0 | -57.9 at +378.4 |
| 2262 | 6.903 | -47.0 at -378.4 | -50.3 at +378.4 | -42.4 at -378.4 |
| 2366 | 7.220 | -56.7 at -769.0 | -60.4 at +769.0 | -59.6 at +769.0 |
| 2470 | 7.538 | -57.6 at -988.8 | -53.7 at -988.8 | -55.7 at -988.8 |
| 2574 | 7.855 | -62.6 at +537.1 | -62.1 at +695.8 | -60.7 at +695.8 |
| 2678 | 8.173 | -57.0 at +915.5 | -52.8 at -915.5 | -53.9 at -915.5 |
| 2782 | 8.490 | -52.9 at -122.1 | -53.8 at -122.1 | -66.6 at -122.1 |
| 2886 | 8.807 | -58.0 at +744.6 | -56.4 at -354.0 | -68.1 at +781.2 |
| 2990 | 9.125 | -49.6 at -744.6 | -49.1 at -744.6 | -49.1 at -744.6 |
| 3094 | 9.442 | -57.6 at +866.7 | -53.8 at +866.7 | -56.0 at +866.7 |
| 3198 | 9.760 | -46.8 at -280.8 | -41.7 at -280.8 | -43.2 at -280.8 |
| 3303 | 10.080 | -54.5 at -970.5 | -53.1 at -970.5 | -63.2 at +341.8 |
| 3407 | 10.397 | -55.8 at -665.3 | -60.4 at -524.9 | -60.2 at +665.3 |
| 3511 | 10.715 | -47.0 at +24.4 | -42.4 at -24.4 | -51.2 at +24.4 |
| 3615 | 11.032 | -54.9 at -732.4 | -55.2 at -732.4 | -60.4 at -732.4 |
| 3719 | 11.349 | -60.2 at -824.0 | -60.6 at -824.0 | -60.6 at -689.7 |
| 3823 | 11.667 | -49.0 at +24.4 | -58.4 at +24.4 | -55.8 at -24.4 |
| 3927 | 11.984 | -50.6 at +787.4 | -42.4 at -787.4 | -52.1 at -787.4 |
| 4031 | 12.302 | -54.2 at +787.4 | -58.7 at -787.4 | -58.7 at +787.4 |
| 4135 | 12.619 | -60.5 at +457.8 | -59.6 at -939.9 | -57.5 at -482.2 |
| 4239 | 12.936 | -56.5 at -811.8 | -55.2 at +811.8 | -56.4 at -811.8 |
| 4343 | 13.254 | -54.7 at +128.2 | -57.4 at +256.3 | -48.9 at -128.2 |
| 4447 | 13.571 | -62.6 at +73.2 | -62.8 at +73.2 | -66.3 at +73.2 |
| 4551 | 13.889 | -49.1 at +24.4 | -46.7 at +24.4 | -44.1 at -24.4 |
| 4655 | 14.206 | -63.3 at +628.7 | -60.4 at -488.3 | -65.0 at +488.3 |
| 4759 | 14.523 | -57.4 at +891.1 | -49.6 at -891.1 | -53.5 at -891.1 |
| 4863 | 14.841 | -59.8 at -616.5 | -61.4 at -164.8 | -57.9 at +781.2 |
| 4967 | 15.158 | -43.2 at -433.3 | -46.8 at +433.3 | -51.2 at +433.3 |
| 5071 | 15.475 | -54.7 at +122.1 | -57.2 at -122.1 | -63.0 at +366.2 |
| 5175 | 15.793 | -42.4 at +256.3 | -42.2 at +256.3 | -49.0 at +256.3 |
| 5279 | 16.110 | -62.1 at +317.4 | -58.2 at +848.4 | -57.6 at -848.4 |
| 5383 | 16.428 | -62.6 at +268.6 | -63.1 at +268.6 | -65.6 at -762.9 |
| 5487 | 16.745 | -62.2 at +939.9 | -52.3 at +939.9 | -51.1 at +939.9 |
| 5591 | 17.062 | -46.8 at +885.0 | -42.3 at +885.0 | -45.1 at +885.0 |
| 5695 | 17.380 | -50.9 at -531.0 | -50.9 at +531.0 | -62.1 at -531.0 |
| 5799 | 17.697 | -58.1 at -891.1 | -55.7 at -445.6 | -62.5 at -811.8 |
| 5903 | 18.015 | -60.5 at -775.1 | -58.9 at -677.5 | -61.3 at -775.1 |
| 6007 | 18.332 | -49.0 at -170.9 | -59.0 at -170.9 | -57.7 at +170.9 |
| 6111 | 18.649 | -51.7 at +616.5 | -50.1 at +616.5 | -61.3 at +616.5 |
| 6215 | 18.967 | -54.6 at -134.3 | -52.7 at +134.3 | -52.4 at +134.3 |
| 6319 | 19.284 | -62.6 at +463.9 | -63.4 at +463.9 | -66.3 at -689.7 |
| 6423 | 19.601 | -58.2 at -653.1 | -58.2 at +653.1 | -61.2 at -653.1 |
| 6527 | 19.919 | -59.6 at -872.8 | -55.8 at +811.8 | -55.2 at -811.8 |
| 6632 | 20.239 | -54.7 at -195.3 | -57.7 at +195.3 | -64.6 at -585.9 |
| 6736 | 20.557 | -52.9 at +878.9 | -57.3 at +878.9 | -64.6 at +488.3 |
| 6840 | 20.874 | -62.1 at +927.7 | -56.8 at -927.7 | -63.3 at +927.7 |
| 6944 | 21.191 | -57.1 at +195.3 | -64.9 at +585.9 | -64.1 at +976.6 |
| 7048 | 21.509 | -55.5 at -634.8 | -64.3 at -341.8 | -64.2 at -976.6 |
| 7152 | 21.826 | -53.5 at -878.9 | -59.0 at -878.9 | -59.2 at +878.9 |
| 7256 | 22.144 | -62.6 at -195.3 | -63.7 at -195.3 | -66.5 at -830.1 |
| 7360 | 22.461 | -57.5 at +390.6 | -63.0 at -781.2 | -58.9 at +781.2 |
| 7464 | 22.778 | -62.1 at -195.3 | -64.7 at -195.3 | -68.4 at +195.3 |
| 7568 | 23.096 | -42.1 at +976.6 | -45.3 at +488.3 | -52.3 at +976.6 |
| 7672 | 23.413 | -52.6 at +830.1 | -67.3 at -195.3 | -58.9 at -830.1 |
| 7776 | 23.730 | -51.6 at +195.3 | -50.7 at +195.3 | -58.3 at +390.6 |
| 7880 | 24.048 | -50.0 at -439.5 | -49.1 at -439.5 | -66.2 at -878.9 |
| 7984 | 24.365 | -52.7 at -976.6 | -51.8 at +976.6 | -53.4 at +976.6 |
| 8088 | 24.683 | -60.5 at +293.0 | -59.8 at -293.0 | -66.7 at -293.0 |
| 8192 | 25.000 | none | none | none |

The solver's own error was measured with mix25 at tt and ss_hot at reltol
1e-3 (CI's setting), 5e-4, 2.5e-4 and 1.25e-4 and with xtrtol halved
(`make accuracy`, `runs/accuracy.txt`, on the design before the commutator's
deep n-well). CI's setting reads within 0.53 dB of the tightest for every HR
figure, with the fewest time points, and the figures scatter by up to 1.0 dB
between settings at tt and 0.3 dB at ss_hot. In the inversion runs of 4066e4c, CI's
setting read HR3 0.42 dB (tt) and 0.56 dB (ss_hot) below reltol 2.5e-4, and
HR5 within 0.17 dB; on the circuits of the run named above, mix25 at tt at
reltol 2.5e-4 (`make stagger`) reads HR3 and HR5 0.53 and 0.54 dB above CI's
setting. The rejection figures are therefore good to about 0.6 dB, besides the
range that each floor allows. At reltol 2.5e-4,
inverting the third- or the fifth-harmonic tone moved its own bin by at most
0.12 dB at tt and ss_hot, so no product of the tones reaches the bins. In the release review's runs
on 277c516, resampling the record with a cubic spline in place of linear
interpolation changed no figure, so the scatter is the integration's.

## Verification

The figures come from `signoff run` on `signoff/channel.toml` (kind models, the
locked limits) and `signoff/core.toml` (kind analog, the drawn core) in the
clean-clone CI run named above. Every channel bench simulates the core from its
extracted layout (C-only, fingers merged) and the other blocks from their
schematics with junction areas and estimated wire loads, with the sequencer's
RTL in Icarus through ngspice's d_cosim. Gain and rejection use the three-tone
plan of the section above.

The curves are drawn by `python3 -m mixdac.plots` from that run's signoff
values, its mix25 record at tt and the lo_sweep curve recorded in
`runs/lo_sweep_tt.csv`.
