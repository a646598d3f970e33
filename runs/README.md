# Recorded runs

Each text file is the output of a make target, run outside CI, as it
printed it, and each CSV a copy of what a run wrote. Failures are kept as they
came. The datasheet's curves (`doc/gain_corners.png`, `doc/rejection_band.png`,
`doc/spectrum_25m.png`) are drawn by `python3 -m mixdac.plots` from the
clean-clone CI run of 575ba73 (its values and its mix25 record at tt) and
`lo_sweep_tt.csv`, which equals that run's own curve.

| File | Made by | Circuits and benches of |
|---|---|---|
| crossed.txt | `make crossed` | fcc9581, less the fixture's last operating-point starting values, which only mix13 uses |
| mix5_ff_cold.txt | `make mix5` | fcc9581 |
| mix25_stagger_tt.txt | `make stagger` | 17e7cb5 |
| mix25_tone20_tt.txt, mix25_tone20_ss_hot.txt | `make tone-level` | 17e7cb5 |
| mix25_ss_hot_mismatch.txt | `signoff sim signoff/channel.toml mix25 --corner ss_hot --samples 8` | fcc9581 |
| mix13_retune_tt.txt | `make retune` | 542b43a |
| lo_sweep_tt.txt, lo_sweep_tt.csv | `make lo-sweep`: the bench's figures, and its curve with the plan's floors through the fitted stage | 17e7cb5 |
| accuracy.txt | `make accuracy`: the convergence runs, and the inversions at reltol 2.5e-4 | d300fc5 (convergence), 4066e4c (inversions) |
| spurs.md | `make spurs` | d300fc5 |
| mix5_ff_cold_baseline.txt | `signoff sim signoff/channel.toml mix5 --corner ff_cold`, the 5.12 us plan | f58dcba |
| mix5_ff_cold_attempt1.txt | the same | 72976d0 |
| mix5_ff_cold_attempt2.txt | the same | a99c5bf |
| mix5_ff_cold_attempt3_fit.txt | the same, stopped at the model's fit of the OTA | b84cb8e |
| mix5_ff_cold_attempt3.txt | the same | 568184f |
| mix25_tt_attempt3.txt | `signoff sim signoff/channel.toml mix25 --corner tt --samples 0` | 568184f |
| signoff_values_575ba73.csv | signoff's `spec/values.csv` of the channel, copied from the clean-clone CI run of 575ba73 | 575ba73 |
| leakage_tt.txt | `make leakage` | 1e13c38 |
| leakage_6m78_tight_tt.txt | `signoff sim benches/extra.toml leakage_6m78_tight --corner tt` | 70731ae |
| startup_iref_late.txt | `make iref-late` | 17e7cb5 |
| startup_tt_ss_cold.txt | `signoff sim signoff/channel.toml startup --corner C`, C = tt, ss_cold | cac73d5 |
| stability_corners.txt | `signoff sim signoff/channel.toml stability --corner C`, C = tt, ss_cold, ss_hot, ff_cold | 3d08cf0 |
| noise_tt.txt | `signoff sim signoff/channel.toml noise --corner tt` | 7be0632 |
| model_hr25.txt | `make model-hr25` | 0840f6f |
| band_edge_095dae9.txt | `make band-edge` on the circuits before the band-edge attempts, with the bench and command added | 095dae9 |
| band_edge.txt | `make band-edge` | 17e7cb5 |
| band_edge_attempts.txt | `signoff sim` of mix5 at ff_cold, mix25 at ss_hot and tt, noise at tt, stability and start-up at the four corners for each band-edge attempt, and mix25 at ss_hot and mix5 at ff_cold for the variants between them | 84013cf, d0e6a23 and working trees described in the file |

Every row of the crossed-corner run was met: the stability, driver-timing and
core benches at sf, fs, ff at 125 C and 1.62 V, ss at -40 C and 1.62 V with res
and cap low, and ff at -40 C and 1.98 V with res and cap high, and mix13 at the
ss crossing, where the gain is lowest (12.98 dB against 12). The lowest core
rejection came at fs (39.4 dB), where the slow NMOS commutator has the most
on-resistance.

The retune run plays tuning word 8192 (25 MHz) for 0.5 us and then 4443
(13.56 MHz) without reset, through the sequencer's RTL, and reads the gain from
1.0 to 2.25 us: 17.783 dB, against 17.778 dB for mix13 in the same run, which
starts from reset with 4443.

The leakage runs hold the channel running from the sequencer's RTL with its rf
pin into a quiet 50 ohm source, and read the voltage at the pin at each LO
harmonic and the power that it delivers into the source. The second harmonic
is the largest at every word: -70.1 dBm at the 6.78 MHz channel, -64.2 dBm at
the 13.56 MHz channel and -60.6 dBm at 25 MHz (99, 195 and 294 uV peak), and
the fourth is -78.4, -73.2 and -92.5 dBm. The second stands above the -80 dBm
that a later receiver on the same pin will hold at every word, and the fourth
at the two ISM channels; the odd harmonics lie between -92 and -117 dBm. The even harmonics lead, as the number of units on, which repeats
twice in each LO period, would make them through the units' gate charge on g,
which C_ac carries to the pin. The reader's floor, what its window lets in from
the neighbouring lines, is -160 dBm or lower at every harmonic. The 6.78 MHz
bench at a quarter of the default reltol, vntol of 10 nV and no device bypass
moved the 2nd, 4th and 5th harmonics by 0.15 dB or less and the 1st and 3rd
(-112 and -117 dBm) by 0.8 and 3.0 dB, so the simulation itself resolves lines
down to about -105 dBm.

The start-up bench feeds iref from a reference of its own that ramps with the
supply. On cac73d5 it settled in 0.716 us at tt and 0.95 us at ss_cold, with
iref at 10.23 and 9.98 uA. With iref arriving at 2.5 us, 1.5 us after the
reset release, and C_bb of 300 pF held by the reset precharge until the
release, the channel settled in 2.83 us at ff_cold, and at ss_cold the record
still drifted by 1.36 mV/us at its end, so the post refused it; iref must be
present before the release.

With the staggered code lines, at reltol 2.5e-4, HR3 and HR5 read 46.74 and
47.98 dB against 46.53 and 48.50 dB for mix25 in the same run, and at CI's
tolerance 46.81 and 47.66 dB. With 20 mV tones, HR3 and HR5 read 46.22 and
47.99 dB at tt and 43.08 and 44.33 dB at ss_hot, against 46.01 and 47.96 dB and
42.74 and 44.54 dB for mix25 on the same circuits at 10 mV
(`runs/band_edge_attempts.txt`, attempt 2).

The band-edge runs give the common-mode input impedance at 5 MHz of the
baseband stage loaded by two half cores, its noise gain, and the model's
rejection at a 5 MHz LO, against added C_bb and the slices' output
conductance. Before the attempts (095dae9) the impedance was 291 ohm at
ff_cold and the model's HR3 32.8 dB; on the final circuits, with 300 pF a side,
112 ohm and 40.1 dB, against 39.1 dB from the transistors.

The model-hr25 run plays mix25's transistor deck and the model at tt,
ss_cold, ss_hot and ff_cold on one plan and reads both with one reader. The
model's gain lies within 0.07 dB and its HR3 within 0.7 dB of the transistors'
at every corner; its HR5 lies 3.3 to 6.2 dB above them, and the target's
rows are printed as missed.
