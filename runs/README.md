# Recorded runs

Each text file is the output of a make target, run outside CI, as it
printed it, and each CSV a copy of what a run wrote. Failures are kept as they
came. The datasheet's curves (`doc/gain_corners.png`, `doc/rejection_band.png`,
`doc/spectrum_25m.png`) are drawn by `python3 -m mixdac.plots` from the two
CSVs of 4cd0dae and that run's mix25 record at tt.

| File | Made by | Circuits and benches of |
|---|---|---|
| crossed.txt | `make crossed` | fcc9581, less the fixture's last operating-point starting values, which only mix13 uses |
| mix5_ff_cold.txt | `make mix5` | fcc9581 |
| mix25_stagger_tt.txt | `make stagger` | 09ab0f2 |
| mix25_tone20_tt.txt, mix25_tone20_ss_hot.txt | `make tone-level` | 09ab0f2 |
| mix25_ss_hot_mismatch.txt | `signoff sim signoff/channel.toml mix25 --corner ss_hot --samples 8` | fcc9581 |
| mix13_retune_tt.txt | `make retune` | 542b43a |
| lo_sweep_tt.csv | the lo_sweep bench's curve with the plan's floors, copied from the clean-clone CI run of 4cd0dae (`build/signoff/channel/spec/lo_sweep/tt/lo_sweep.csv`); `make lo-sweep` writes the same file from a run of its own | 4cd0dae |
| accuracy.txt | `make accuracy`: the convergence runs, and the inversions at reltol 2.5e-4 | d300fc5 (convergence), 4066e4c (inversions) |
| spurs.md | `make spurs` | d300fc5 |
| mix5_ff_cold_baseline.txt | `signoff sim signoff/channel.toml mix5 --corner ff_cold`, the 5.12 us plan | f58dcba |
| mix5_ff_cold_attempt1.txt | the same | 72976d0 |
| mix5_ff_cold_attempt2.txt | the same | a99c5bf |
| mix5_ff_cold_attempt3_fit.txt | the same, stopped at the model's fit of the OTA | b84cb8e |
| mix5_ff_cold_attempt3.txt | the same | 568184f |
| mix25_tt_attempt3.txt | `signoff sim signoff/channel.toml mix25 --corner tt --samples 0` | 568184f |
| signoff_values_4cd0dae.csv | signoff's `spec/values.csv` of the channel, copied from the clean-clone CI run of 4cd0dae | 4cd0dae |
| leakage_tt.txt | `make leakage` | 1e13c38 |
| leakage_6m78_tight_tt.txt | `signoff sim benches/extra.toml leakage_6m78_tight --corner tt` | 70731ae |
| startup_iref_late.txt | `make iref-late` | 1e13c38 |
| startup_tt_ss_cold.txt | `signoff sim signoff/channel.toml startup --corner C`, C = tt, ss_cold | cac73d5 |
| stability_corners.txt | `signoff sim signoff/channel.toml stability --corner C`, C = tt, ss_cold, ss_hot, ff_cold | 3d08cf0 |
| noise_tt.txt | `signoff sim signoff/channel.toml noise --corner tt` | 7be0632 |
| model_hr25.txt | `make model-hr25` | 0840f6f |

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
supply. It settled in 0.716 us at tt and 0.95 us at ss_cold, with iref at
10.23 and 9.98 uA. With iref arriving at 2.5 us, 1.5 us after the reset
release, it settled in 2.91 us at ss_cold and 2.81 us at ff_cold.

The model-hr25 run plays mix25's transistor deck and the model at tt,
ss_cold, ss_hot and ff_cold on one plan and reads both with one reader. The
model's gain lies within 0.07 dB and its HR3 within 0.7 dB of the transistors'
at every corner; its HR5 lies 3.3 to 6.2 dB above them, and the target's
rows are printed as missed.
