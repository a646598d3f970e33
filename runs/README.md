# Recorded runs

Each text file is the output of a make target, run by hand outside CI, as it
printed it, and each CSV a copy of what a run wrote. Failures are kept as they
came. The datasheet's curves (`doc/gain_corners.png`, `doc/rejection_band.png`,
`doc/spectrum_25m.png`) are drawn by `python3 -m mixdac.plots` from the two
CSVs of 948e327 and that run's mix25 record at tt.

| File | Made by | Circuits and benches of |
|---|---|---|
| crossed.txt | `make crossed` | fcc9581, less the fixture's last operating-point starting values, which only mix13 uses |
| mix5_ff_cold.txt | `make mix5` | fcc9581 |
| mix25_stagger_tt.txt | `make stagger` | fcc9581 |
| mix25_tone20_tt.txt, mix25_tone20_ss_hot.txt | `make tone-level` | fcc9581 |
| mix25_ss_hot_mismatch.txt | `signoff sim signoff/channel.toml mix25 --corner ss_hot --samples 8` | fcc9581 |
| mix13_retune_tt.txt | `make retune` | 542b43a |
| mix5_ff_cold_baseline.txt | `signoff sim signoff/channel.toml mix5 --corner ff_cold` | f58dcba |
| mix5_ff_cold_attempt1.txt | the same | 72976d0 |
| mix5_ff_cold_attempt2.txt | the same | a99c5bf |
| mix5_ff_cold_attempt3_fit.txt | the same, stopped at the model's fit of the OTA | b84cb8e |
| mix5_ff_cold_attempt3.txt | the same | 568184f |
| mix25_tt_attempt3.txt | `signoff sim signoff/channel.toml mix25 --corner tt --samples 0` | 568184f |
| lo_sweep_tt.csv | the lo_sweep bench's curve, copied from the clean-clone CI run of 948e327 (`build/signoff/channel/spec/lo_sweep/tt/lo_sweep.csv`); `make lo-sweep` writes the same file from a run of its own | 948e327 |
| signoff_values_948e327.csv | signoff's `spec/values.csv` of the channel, copied from the same CI run | 948e327 |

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
