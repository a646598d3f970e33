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
turn it into the baseband voltage, with C_bb (150 pF a side) taking the LO-rate
current. The same vcm is the OTA's common-mode reference, so an enabled slice
passes no DC current into the baseband stage.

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
| rst_n | in | reset, active low, shared with the sequencer |
| iref | in | 10 uA bias reference current, sourced into the pin |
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
supply of their own, as in every bench.

## Electrical characteristics

Every figure is the worst over the specification's corners (tt at 1.8 V and 27 C,
ss_cold at 1.62 V and -40 C, ss_hot at 1.62 V and 125 C, ff_cold at 1.98 V and
-40 C, with resistors and capacitors at their matching extremes) or over the 8
fixed-seed mismatch samples at tt, from the clean-clone CI run of commit
948e327. The source column says what was simulated: the extracted core (the
channel with the drawn core extracted from its layout and every other block
from its schematic), the schematic, or the model.

| Parameter | Conditions | Limit | Worst | At | Range | Source |
|---|---|---|---|---|---|---|
| Third-harmonic rejection | 25 MHz LO | at least 34 dB | 39.4 dB | ss_hot | 39.4 to 44.7 | extracted core |
| Fifth-harmonic rejection | 25 MHz LO | at least 34 dB | 40.7 dB | ss_cold | 40.7 to 50.4 | extracted core |
| Third-harmonic rejection, mismatch | 25 MHz LO, 8 samples at tt | at least 30 dB | 43.1 dB | sample 6 | 43.1 to 44.7 | extracted core |
| Fifth-harmonic rejection, mismatch | 25 MHz LO, 8 samples at tt | at least 30 dB | 45.8 dB | sample 6 | 45.8 to 47.1 | extracted core |
| Harmonic rejection over the band | worse of HR3 and HR5, 64 words from 5 to 25 MHz, tt | at least 28 dB | 33.5 dB | 5.0 MHz | | model |
| Conversion gain | 25 MHz LO, 50 ohm source open-circuit voltage to bbp - bbn | 12 to 24 dB | 15.3 dB | ss_cold | 15.3 to 19.6 | extracted core |
| Conversion gain | 13.56 MHz channel (ftw 4443) | 12 to 24 dB | 15.5 dB | ss_cold | 15.5 to 19.8 | extracted core |
| Conversion gain | 13.56 MHz channel, tt | 12 to 24 dB | 17.8 dB | tt | | extracted core |
| Model against transistors | conversion gain, 25 MHz LO | within 1 dB | +0.09 dB | ff_cold | +0.02 to +0.09 | model, extracted core |
| Analog power | 25 MHz LO, tt, sequencer excluded | at most 12 mW | 4.66 mW | tt | | extracted core |
| OTA differential phase margin | with feedback network and commutator load | at least 55 deg | 72.1 deg | ff_cold | 72.1 to 77.2 | extracted core |
| CMFB phase margin | | at least 45 deg | 90.0 deg | ff_cold | 90.0 to 95.0 | extracted core |
| Start-up | supply ramp to g and the output common mode within 10 mV, reset released at 1 us | at most 100 us | 0.88 us | ss_cold | 0.57 to 0.88 | extracted core |
| DSB noise figure, estimate from .noise | 25 MHz LO, tt | at most 10 dB (stretch) | 9.75 dB | tt | | extracted core |
| Third-harmonic rejection | 5 MHz LO (project row) | at least 28 dB | 29.8 dB | ff_cold | | extracted core |
| Fifth-harmonic rejection | 5 MHz LO (project row) | at least 28 dB | 34.3 dB | ff_cold | | extracted core |
| x - vcm | 25 MHz LO (project row) | within 100 mV | 12.2 mV | ss_cold | -6.8 to 12.2 | extracted core |
| x - vcm, mismatch | 8 samples at tt (project row) | within 100 mV | -24.4 mV | sample 2 | -24.4 to -0.7 | extracted core |
| Gate attenuation step | k_in at code 12 over code 5 (project row) | within 0.4 % | 0.31 % | ff_cold | 0.20 to 0.31 % | extracted core |
| Weight compression | G(12)/12 over G(5)/5, ff_cold (project row) | at least 0.979 | 0.995 | ff_cold | | extracted core |
| Unit pulse error | charge-equivalent, against the code period (project row) | within 20 ps | 9.2 ps | ss_cold | -1.2 to 9.2 | schematic |
| Unit and sign edge spread | from the clock (project row) | at most 40 ps | 13.8 ps | ss_hot | 6.6 to 13.8 | schematic |
| Commutator both-off time | sign rising and falling (project rows) | within 40 ps | 28.8 ps | ss_cold | 0.6 to 28.8 | schematic |
| Last-stage ramp | 20 to 80 % (project row) | at most 60 ps | 53.2 ps | ss_hot | 27.9 to 53.2 | schematic |
| OTA tail Vds - Vdsat | at vcm (project row) | at least 100 mV | 158 mV | ss_cold | 158 to 502 | extracted core |

The driver-timing rows come from a bench whose slices and commutator are
schematics loaded with the wiring capacitance of the extracted core. The
core's own row, in `signoff/core.toml` at tt, ss_hot and ff_cold, is the worse
of HR3 and HR5 of the core's conversion waveform at a 25 MHz LO: 41.4 dB at
ss_hot (41.4 to 50.9, at least 34), on the extracted layout.

![conversion gain over corners](gain_corners.png)

![harmonic rejection over the band](rejection_band.png)

![output spectrum at a 25 MHz LO](spectrum_25m.png)

The spectrum is the differential output of mix25 at tt over its 3.2 us record,
one point for each 312.5 kHz bin. The wanted tone (LO + 937.5 kHz) lands at
937.5 kHz, the third-harmonic tone (3 LO + 625 kHz) at 625 kHz and the
fifth-harmonic tone (5 LO + 312.5 kHz) at 312.5 kHz, each 10 mV at the source.
The rejection over the band comes from the model at tt, with its unit weights,
delays and gate load from the extracted core's code steps and its slice
conductance, commutator and baseband stage from short block runs at the same
corner. It is lowest at the low end of the band, where the slices' output
conductance acts against the commutated C_bb.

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
slice is off, and a switch across R_bias holds g at vcm. rst_n must stay low
until the supply has settled, at least 0.5 us past the end of its ramp. After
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
| 25 MHz | 9.75 dB | 0.5 % |
| 13.56 MHz | 9.63 dB | 1.6 % |
| 6.78 MHz | 9.83 dB | 5.8 % |

## Layout

The core (the 13 slices, a dummy at each end of the row, every line's last
stage and the commutator) is drawn by `layout/core.py` with klayout.db and
measures 90 by 45 um. It is clean in KLayout's and Magic's DRC and matches its
schematic in netgen.

![core layout](core_layout.png)

## Known limits

Every figure is untrimmed. The following are known and listed in
`signoff/pending`, which CI prints.

- The third-harmonic rejection at a 5 MHz LO at ff_cold is 29.8 dB, above the
  28 dB of the band but under the 31 dB margin that the design aims for.
- The real-number model reads HR5 at a 25 MHz LO higher than the transistors
  (50.4 against 46.0 dB at tt). It leaves out the capacitance at x, the OTA's
  output impedance at the LO harmonics and the commutator gap beyond its
  charge-equivalent sign edge, the likely causes. Its gain agrees with the
  transistors within 0.1 dB at every corner.
- The commutator switches measure 17 ohm at ff_cold, 88 ohm at ss_cold and
  169 ohm at ss_hot, above the plan's 12 and 50 ohm. The weight compression is
  largest at ss_hot (G(12)/12 over G(5)/5 of 0.980).
- R_bias is 5.8 % of the front end's noise at the 6.78 MHz channel, against
  0.5 % at 25 MHz.
- With the code lines staggered by up to 1 ns and their rising changes 150 ps
  late, HR5 at tt fell by 2.5 dB, and with tones of 20 mV HR5 at ss_hot rose by
  1.2 dB (runs of the code table, before the RTL joined the benches).
- rst_n and ftw are timed as outputs of a register on the sequencer's clock. A
  reset released asynchronously needs a synchroniser ahead of the sequencer.
- The whole sign-off run cost 260.4 CPU minutes in the run named above, over
  the 200 that fit CI's 120 minutes on two cores.
- The layout's centroid rule for units 1 to 5, 6 to 12 and 13 cannot hold in
  one row of 13 units; the drawn centre-out order keeps units 1 to N within
  half a pitch of the middle for every N.

## Verification

The figures come from `signoff run` on `signoff/channel.toml` (kind models, the
locked limits) and `signoff/core.toml` (kind analog, the drawn core) in the
clean-clone CI run named above. Every channel bench simulates the core from its
extracted layout (C-only, fingers merged) and the other blocks from their
schematics with junction areas and estimated wire loads, with the sequencer's
RTL in Icarus through ngspice's d_cosim. Gain and rejection use tones of 10 mV
open circuit at LO + 937.5 kHz, 3 LO + 625 kHz and 5 LO + 312.5 kHz, read from
a coherent record of 3.2 us after 0.5 us of settling.

The curves are drawn by `python3 -m mixdac.plots` from that run's signoff
values, its mix25 record at tt and the lo_sweep curve recorded in
`runs/lo_sweep_tt.csv`.
