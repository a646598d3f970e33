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

While reset is asserted (rst_n low) the sequencer holds every code line at 0, and
a switch across R_bias holds g at vcm, so the gate bias is ready when reset is
released. rst_n must stay low until the supply has settled, at least 0.5 us past
the end of its ramp.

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

@@RESULTS@@

The sequencer (`rtl/sequencer.sv`) accumulates the tuning word into a 16-bit
phase, f_LO = ftw x 200 MHz / 65536, split into two 8-bit halves with a
registered carry. The phase starts at a sixteenth of a turn after reset and on
every change of the word, and a quarter-wave table of round(13 sin) and a
thermometer decoder turn it into the 13 code lines and the sign, launched on
the falling clock edge. Every channel bench runs it in Icarus through ngspice's
d_cosim. A real-number model of the channel (`model/`), whose unit weights,
delays, gate load, slice conductance and baseband stage come from short block
runs at the same corner, carries the rejection across the band.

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
| `make crossed` | stability, driver timing and core benches at sf, fs, ff at 125 C and 1.62 V, ss at -40 C with res and cap low, ff at -40 C with res and cap high, and mix13 at the second of those |
| `make stagger` | mix25 at tt with the code lines spread over 1 ns and rising changes 150 ps late |
| `make tone-level` | mix25 at tt and ss_hot with tones of 20 mV |
| `make mix5` | mix5 (transistors and model) at ff_cold |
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
| circuits/baseband.spice | OTA with its feedback network (R_f, C_f, C_bb, common-mode sense) |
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
| rst_n | in | reset, active low, shared with the sequencer |
| iref | in | 10 uA bias reference current |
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
