# Mixer-DAC receive channel on SKY130

This IP converts one narrowband channel between 5 and 25 MHz to differential
baseband, on SKY130 1.8 V devices, for a telemetry hub that listens to the 6.78
and 13.56 MHz ISM bands from one fixed 200 MHz clock. Its local oscillator is
synthesized digitally: a sequencer plays a sampled sine as the number of unit
transconductors that are turned on, and a 2-path commutator applies the sign.

Thirteen unit slices, each a CMOS inverter (nfet_01v8_lvt and pfet_01v8_lvt)
between a PMOS supply switch and an NMOS ground switch, share the gate node g,
which is AC-coupled to the RF pin and biased at the inverter trip point vcm by a
replica. Each enabled slice adds g_u times the RF voltage to the current at the
summing node x. The commutator steers x to the positive or negative input of a
two-stage Miller OTA with CMFB, whose R_f and C_f turn the current into the
baseband voltage. The same vcm is the OTA's common-mode reference, so x sits at
the trip point and an enabled slice passes no DC current into the baseband
stage. At a 25 MHz LO the codes run 5, 12, 12, 5 in each half period, and
quantization alone leaves the third and fifth harmonics 55 dB down.

While reset is asserted (rst_n low) the sequencer holds every code line at 0, a
switch across R_bias holds g at vcm, and four replica units on each baseband
input hold inp and inn at the units' trip point, so the gate bias and the 300 pF
of C_bb on each input are ready when reset is released. The input precharge
opens a few nanoseconds before the bypass. rst_n must stay low until the supply
has settled, at least 0.5 us past the end of its ramp, and iref must be present
before rst_n is released.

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
                              └─────────────────────────────────────────────────┘
```

## Results

All figures come from one clean-clone run of `.ci/run` on commit 575ba73,
which ran `signoff run` on `signoff/channel.toml` and on `signoff/core.toml`;
both ended SIGNOFF PASS. The source column says what was simulated: the
extracted core (every channel bench holds the drawn core from its extracted
layout, C-only with its fingers merged, the other blocks from their schematics
with junction areas, and the sequencer's RTL in Icarus through d_cosim), the
schematic, or the model. The worst value over the row's corners is given, with
the range. The datasheet (`doc/datasheet.md`) has every row with its
conditions, the noise estimate, the sequencer's timing, area, power and curves.

Each rejection figure is printed with the floor of its tone plan, an ideal
staircase of the same word through the same plan, filtered by the baseband
stage that the model fits at the same corner and read on the same window by
the same reader, which fits the tones jointly with every product of the plan up
to third order. The last column gives the range of rejection that the floor
allows, since the two errors add with unknown phase, and the solver's own error
of about 0.6 dB (`runs/accuracy.txt`) comes on top. A figure whose floor lies
20 dB past it is exact.

| Row | Limit | Worst | At | Range | Source | Floor allows |
|---|---|---|---|---|---|---|
| HR3, 25 MHz LO | at least 34 dB | 42.7 dB | ss_hot | 42.7 to 47.2 | extracted core | 40.9 to 45.0 dB (floor 55.5) |
| HR5, 25 MHz LO | at least 34 dB | 44.5 dB | ss_hot | 44.5 to 49.0 | extracted core | 43.2 to 46.1 dB (floor 60.1) |
| HR3, mismatch, 8 samples at tt | at least 30 dB | 45.4 dB | sample 8 | 45.4 to 46.7 | extracted core | 43.1 to 48.7 dB |
| HR5, mismatch, 8 samples at tt | at least 30 dB | 47.9 dB | sample 8 | 47.9 to 50.0 | extracted core | 45.9 to 50.4 dB |
| Conversion gain, 25 MHz LO | 12 to 24 dB | 15.5 dB | ss_cold | 15.5 to 19.7 | extracted core | |
| Analog power, 25 MHz LO | at most 12 mW | 4.71 mW | tt | | extracted core | |
| Conversion gain, 13.56 MHz channel, tt | 12 to 24 dB | 17.9 dB | tt | | extracted core | |
| Conversion gain, 13.56 MHz channel | 12 to 24 dB | 15.7 dB | ss_cold | 15.7 to 19.9 | extracted core | |
| OTA differential phase margin | at least 55 deg | 57.2 deg | ff_cold | 57.2 to 61.1 | extracted core | |
| CMFB phase margin | at least 45 deg | 57.6 deg | ff_cold | 57.6 to 64.5 | extracted core | |
| Start-up to within 10 mV | at most 100 us | 0.78 us | ss_cold | 0.54 to 0.78 | extracted core | |
| HR3 or HR5 over 64 words, 5 to 25 MHz | at least 28 dB | 44.4 dB | 5.00 MHz | | model, tt | 42.0 to 47.9 dB (floor 54.1) |
| Model gain less transistor gain, 13.56 MHz channel | within 1 dB | +0.06 dB | tt | +0.05 to +0.06 | model against extracted core | |
| Sequencer testbench failures | 0 | 0 | | 8369 cycles compared | RTL | |
| Outputs unknown after reset (Icarus) | 0 | 0 | | | RTL | |
| Sequencer clock period | at most 5 ns | 5 ns | | | routed block | |
| Sequencer setup slack, 3 corners, 5 % derate | at least 0 | 0.154 ns | ss_n40C_1v60 | | routed block | |
| Sequencer hold slack, 3 corners, 5 % derate | at least 0 | 0.208 ns | ff_n40C_1v95 | | routed block | |
| Sequencer routing violations | 0 | 0 | | | routed block | |
| Sequencer power, default activity (stretch) | | 1.64 mW | tt_025C_1v80 | | routed block | |
| DSB noise figure, 25 MHz, estimate from .noise (stretch) | at most 10 dB | 9.21 dB | tt | | extracted core | |
| HR3, 5 MHz LO (project row) | at least 28 dB | 39.3 dB | ff_cold | | extracted core | 35.8 to 45.3 dB (floor 45.4) |
| HR5, 5 MHz LO (project row) | at least 28 dB | 44.8 dB | ff_cold | | extracted core | 40.1 to 55.4 dB (floor 47.8) |
| Model less transistors, HR3 and HR5 at 5 MHz (project rows) | within 1.5 dB | +0.75, +0.02 dB | ff_cold | | model against extracted core | |
| Words of 64 whose floor is 48 dB or more (project row) | at least 60 | 64 | tt | lowest floor 48.2 dB | model | |
| Switch on-resistance in place (project row) | at most 60 ohm | 53.0 ohm | ss_hot | 9.4 to 53.0 | extracted core | |
| Weight compression G(12)/12 over G(5)/5 (project row) | at least 0.99 | 0.993 | ss_hot | 0.993 to 0.996 | extracted core | |
| Gate attenuation step, code 12 over 5 (project row) | within 0.4 % | 0.30 % | ff_cold | 0.19 to 0.30 % | extracted core | |
| Unit pulse error (project row) | within 20 ps | 7.0 ps | ss_cold | 1.4 to 7.0 | schematic | |
| Unit and sign edge spread (project row) | at most 40 ps | 18.5 ps | ss_hot | 7.8 to 18.5 | schematic | |
| Commutator gap, rising and falling sign (project rows) | within 40 ps | 27.9 ps | ss_cold | 1.5 to 27.9 | schematic | |
| Last-stage ramp (project row) | at most 60 ps | 56.3 ps | ss_hot | 28.7 to 56.3 | schematic | |
| OTA tail Vds - Vdsat (project row) | at least 100 mV | 155 mV | ss_cold | 155 to 488 | extracted core | |
| x - vcm, corners (project row) | within 100 mV | 14.8 mV | ss_cold | 0.2 to 14.8 | extracted core | |
| x - vcm, mismatch (project row) | within 100 mV | -12.4 mV | tt sample 1 | -12.4 to 7.2 | extracted core | |
| R_bias share of front-end noise at 25 MHz (project row) | at most 0.01 | 0.0055 | tt | | extracted core | |
| Input precharge ahead of the gate-bias bypass at reset release (project row) | at least 0.5 ns | 1.40 ns | ff_cold | 1.40 to 3.65 | extracted core | |

The core's own row, in `signoff/core.toml` at tt, ss_hot and ff_cold, is the
worse of HR3 and HR5 of the core's conversion waveform at a 25 MHz LO, on the
extracted layout: 46.6 dB at ss_hot (46.6 to 51.9, at least 34). DRC is
clean in KLayout and Magic, LVS matches, and all four planted faults were
caught: an x via left out of one unit (LVS), the CMFB inputs swapped
(cmfb_pm), the slices' NMOS drawn and netlisted at 0.15 um (weight_compression,
0.987 at ff_cold against 0.99; with C_bb of 300 pF the band's model rejection
stays at 34.1 dB with this slip), and the carry reaching the accumulator's high
half a cycle late (sequencer_failures).

| Bench | Runs | Time of one run | In all |
|---|---|---|---|
| mix25 | 4 corners and 8 mismatch samples | 9.9 to 14.6 min | 135 min |
| mix5 (transistors and model) | 1 | 15.3 min | 15 min |
| mix13 (transistors and model) | 4 | 2.9 to 4.5 min | 14 min |
| startup | 4 | 2.2 to 2.9 min | 10 min |
| lo_sweep (320 us a word) | 1 | 6.0 min | 6 min |
| weights | 4 | 1.0 to 1.3 min | 5 min |
| flow | 1 | 2.6 min | 3 min |
| noise, driver timing, stability, sequencer | 10 | under 0.2 min | 1 min |

The run printed 193.5 CPU minutes (channel 192.1, core 1.4) in 40 minutes,
with 8 runs at once on a machine of 8 cores that also carried one mix25
variant for its first 5 minutes; the times above are its wall times, from each
run's command file to its last output. The budget is 200. Against the run of
4cd0dae (156.7 CPU minutes), lo_sweep's 320 us records take 5 minutes more, the
stage fit of each mix25 post about 8 s, and the slip of the slices' NMOS now
runs the weights bench in place of lo_sweep. One mix25 run at
tt, run beside one of 095dae9 on an otherwise idle machine, took 567 CPU
seconds against 525 (8 % more, with the post's stage fit and the eight
precharge units on the inputs), so the twelve mix25 runs account for about 8
minutes of the rise, and the rest comes from the other channel benches and the
shared machine. A second clean-clone run, of 037f4a5 (a comment and documents
on top of 575ba73) on an otherwise idle machine, gave the same value in every
row, both verdicts SIGNOFF PASS, and printed 169.7 CPU minutes in 36 minutes.

Rows not met, and parts of the specification not built yet, are listed in
`signoff/pending`, which CI prints.

The sequencer (`rtl/sequencer.sv`) accumulates the tuning word into a 16-bit
phase, f_LO = ftw x 200 MHz / 65536, split into two 8-bit halves with a
registered carry. The phase starts at a sixteenth of a turn after reset and on
every change of the word, and a quarter-wave table of round(13 sin) and a
thermometer decoder turn it into the 13 code lines and the sign, launched on
the falling clock edge. Every channel bench runs it in Icarus through ngspice's
d_cosim. A real-number model of the channel (`model/`), whose unit weights,
delays, gate load, sign-edge charges, slice conductance, gate coupling and
baseband stage come from short block runs at the same corner, carries the
rejection across the band.

## Layout

The core (slices, row-end dummies, every line's last stage and the commutator)
is drawn by `layout/core.py` with klayout.db and is 90 by 52 um. The 15 slice
columns stand in one row, each unit's last stage directly above its slice, so
every unit's en and en_b wires are the same drawing. Code line k sits in column
7 + (k + 1)/2 for odd k and 7 - k/2 for even k, so the centroid of units 1 to N
stays within half a pitch of the centre for every code N. The commutator and the
sign last stage sit below the centre of the row, the switch to inp on one side
of the centre line and the switch to inn mirrored on the other. Each switch
sits in a p-well of its own over one deep n-well, with its body tapped to its
source, and the deep n-well's ring joins the sign stage's n-well. g (4.7 um)
and x (2 um) run along the row on metal 3, and every port is labelled on metal
in the top cell.

![core layout](doc/core_layout.png)

The other blocks are not drawn yet. C_bb, 300 pF of MIM on each baseband
input, takes 387 by 387 um a side (0.30 mm2 for the pair).

`signoff/core.toml` (kind analog) holds the drawn checks: DRC in KLayout and
Magic, LVS by netgen and a C-only extraction. Magic extracts every finger as a
device of its own, which more than doubles the core's devices in a simulation,
so `layout/fingers.py` puts each device's fingers back together (`make
extracted`), and the configurations simulate that netlist. signoff checks that
it matches the schematic and holds Magic's capacitance.

## Setting up and running

The project needs the SKY130 PDK under `$PDK_ROOT`, ngspice 45 with XSPICE and
d_cosim, Icarus Verilog, Magic, netgen, KLayout, Yosys with its SystemVerilog
front end, OpenROAD with OpenSTA and OpenROAD-flow-scripts under `$FLOW_HOME`,
and the sign-off command `signoff`, which judges
every row of the specification against the locked limits and checks the drawn
core. Its last line is the verdict, and only `SIGNOFF PASS` is signed off
(`SIGNOFF OPEN` means that everything that failed is on the pending list).
Python 3 with numpy, scipy, matplotlib, pytest and klayout runs the scripts and
tests.

Simulate the channel at typical with a 25 MHz LO and print gain and rejection:

    make mix25

Run the tests (pytest, then `signoff run` on each configuration in `signoff/`,
with the CPU minutes of each):

    make test

`.ci/run` installs the Python packages and the `time` program, and runs
`make test`.

Runs made outside CI, each recorded in `runs/`:

| Target | Runs |
|---|---|
| `make accuracy` | mix25 at tt and ss_hot at tighter solver tolerances, and with each harmonic tone inverted in turn, at CI's tolerance and at reltol 2.5e-4 |
| `make spurs` | the sequence's largest close-in lines near LO, 3 LO and 5 LO over the 64 words of the band-wide row |
| `make leakage` | the LO leakage at the rf pin into a quiet 50 ohm source, 1st to 5th harmonic, at the 6.78 and 13.56 MHz channels and at 25 MHz, at tt |
| `make iref-late` | the start-up bench with iref arriving 2 us after the supply ramp, at ss_cold and ff_cold |
| `make model-hr25` | mix25's transistor deck and the model at tt, ss_cold, ss_hot and ff_cold, on one plan with one reader |
| `make crossed` | stability, driver timing and core benches at sf, fs, ff at 125 C and 1.62 V, ss at -40 C with res and cap low, ff at -40 C with res and cap high, and mix13 at the second of those |
| `make stagger` | mix25 at tt with the code lines spread over 1 ns and rising changes 150 ps late, at CI's tolerance and at reltol 2.5e-4, and mix25 itself at reltol 2.5e-4 |
| `make tone-level` | mix25 at tt and ss_hot with tones of 20 mV |
| `make mix5` | mix5 (transistors and model) at ff_cold |
| `make band-edge` | the baseband stage's common-mode input impedance at 5 MHz and noise gain at 750 kHz against added C_bb, at ff_cold and tt, and the model's rejection at a 5 MHz LO at ff_cold against C_bb and the slices' output conductance |
| `make retune` | the 13.56 MHz channel at tt after a retune from 25 MHz without reset, beside mix13 |
| `signoff sim signoff/channel.toml mix25 --corner ss_hot --samples 8` | mix25 at ss_hot with the mismatch samples, a run that no row holds |
| `make lo-sweep` | lo_sweep at tt, its curve copied to `runs/lo_sweep_tt.csv` |
| `make plots` | the datasheet's curves in `doc/`, from the last `signoff run` of the channel and `runs/lo_sweep_tt.csv` |
| `make sequencer`, `make flow` | the sequencer's testbenches, and its OpenROAD flow with OpenSTA |
| `make picture` | the layout picture in `doc/` |

## Files

| Path | Contents |
|---|---|
| circuits/slice.spice | unit switched-Gm slice |
| circuits/driver.spice | retiming flip-flop and front stages, last stages, local clock buffer |
| circuits/commutator.spice | 2-path NMOS commutator |
| circuits/core.spice | 13 slices, dummies, every line's last stage, commutator |
| circuits/selfbias.spice | replica of four slices, C_ac, R_bias and its reset bypass, vcm decoupling |
| circuits/ota.spice | two-stage Miller OTA with CMFB and its bias |
| circuits/baseband.spice | OTA with its feedback network (R_f, C_f, C_bb, common-mode sense), and the reset precharge of its inputs |
| circuits/channel.spice | the whole analog channel |
| layout/core.py | the drawn core |
| layout/fingers.py | extracted core with its fingers merged |
| layout/picture.py | writes doc/core_layout.png |
| rtl/sequencer.sv | the sequencer: phase accumulator, quarter-wave table, thermometer decoder |
| flow/ | the sequencer through the stock OpenROAD flow (config, SDC, OpenSTA script, `run.sh`) |
| model/ | the real-number model of the channel and its testbench |
| benches/ | ngspice decks run by signoff, their shared fixture, the sequencer's testbenches, and `extra.toml` and `accuracy.toml` for the runs made outside CI |
| mixdac/ | sequencer reference, code tables and vectors, error budget, post scripts and their readers (tone levels, floors and spurs, weights, leakage, accuracy tables), the model's and the flow's commands, datasheet curves |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes, pictures |
| runs/ | recorded output of the runs made outside CI |
| tests/ | pytest tests; tests/cases holds inputs written here, tests/faults the planted faults |

## Ports of the channel

| Port | Direction | Description |
|---|---|---|
| rf | in | single-ended RF input, driven from 50 ohm |
| bbp, bbn | out | differential baseband output, 2 pF load each |
| therm0 .. therm12 | in | thermometer code from the sequencer |
| sign | in | LO sign from the sequencer |
| clk | in | 200 MHz clock |
| rst_n | in | reset, active low, shared with the sequencer; holds g and the baseband inputs at their bias |
| iref | in | 10 uA bias reference current, present before rst_n is released |
| vdd, vss | supply | 1.62 to 1.98 V |

## Ports of the sequencer

| Port | Direction | Width | Description |
|---|---|---|---|
| clk | in | 1 | 200 MHz clock, the channel's clk |
| rst_n | in | 1 | asynchronous reset, active low; every output 0 while asserted |
| ftw | in | 16 | tuning word, f_LO = ftw x 200 MHz / 65536 |
| therm | out | 13 | thermometer code, line k high when the code exceeds k |
| sign | out | 1 | LO sign, the top phase bit |

Every output is registered and launched on the falling clock edge, half a
period ahead of the channel's retiming flip-flops. The phase starts at 16'h1000
after reset and again whenever the registered tuning word changes.
