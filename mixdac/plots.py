"""Curves of the datasheet, from signoff's values and the recorded runs."""

import argparse
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from mixdac.post import BENCHES, RecordError, read_record, resample  # noqa: E402

CORNERS = ("ss_cold", "ss_hot", "tt", "ff_cold")
GAIN_ROWS = (("gain_25m", "25 MHz LO"), ("mix", "13.56 MHz channel"))
SWEEP_COLUMNS = ("ftw", "f_lo_mhz", "hr3_db", "hr5_db", "gain_db", "hr3_floor_db", "hr5_floor_db")
SIZE = (5.0, 3.2)


def read_csv(path, columns):
    if not os.path.isfile(path):
        raise RecordError(f"{path} is missing")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in columns if name not in (reader.fieldnames or ())]
        if missing:
            raise RecordError(f"{path} has no column {', '.join(missing)}")
        rows = list(reader)
    if not rows:
        raise RecordError(f"{path} holds no rows")
    return rows


def number(text, path):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise RecordError(f"{path}: {text!r} is not a number")
    if not np.isfinite(value):
        raise RecordError(f"{path}: {text!r} is not finite")
    return value


def corner_gains(path):
    """Gain of each row in GAIN_ROWS at each corner, from signoff's values.csv."""
    gains = {row: {} for row, _ in GAIN_ROWS}
    for entry in read_csv(path, ("row", "where", "value")):
        if entry["row"] in gains and entry["where"] in CORNERS:
            gains[entry["row"]][entry["where"]] = number(entry["value"], path)
    for row, corners in gains.items():
        absent = [corner for corner in CORNERS if corner not in corners]
        if absent:
            raise RecordError(f"{path} has no {row} at {', '.join(absent)}")
    return gains


def sweep(path):
    rows = read_csv(path, SWEEP_COLUMNS)
    data = {name: np.array([number(row[name], path) for row in rows]) for name in SWEEP_COLUMNS}
    if np.any(np.diff(data["f_lo_mhz"]) <= 0):
        raise RecordError(f"{path}: the LO frequencies do not increase")
    return data


def spectrum(record, bench="mix25"):
    """Peak amplitude of the differential output in each bin of the bench's coherent window."""
    window = BENCHES[bench]
    grid, values = resample(record, window.start, window.stop)
    output = values["bbp"] - values["bbn"]
    amplitudes = 2 * np.abs(np.fft.rfft(output)) / len(grid)
    amplitudes[0] /= 2
    frequencies = np.fft.rfftfreq(len(grid), grid[1] - grid[0])
    return frequencies, amplitudes


def plot_sweep(data, path, limit=28):
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(data["f_lo_mhz"], data["hr3_db"], marker=".", label="HR3")
    axes.plot(data["f_lo_mhz"], data["hr5_db"], marker=".", label="HR5")
    axes.plot(data["f_lo_mhz"], np.minimum(data["hr3_floor_db"], data["hr5_floor_db"]), color="0.6",
              linestyle=":", label="floor of the plan")
    axes.axhline(limit, color="k", linestyle="--", linewidth=1, label=f"limit {limit} dB")
    axes.set_xlabel("LO frequency (MHz)")
    axes.set_ylabel("rejection (dB)")
    axes.set_title("Harmonic rejection over the band, tt (model)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def plot_gains(gains, path, low=12, high=24):
    figure, axes = plt.subplots(figsize=SIZE)
    positions = np.arange(len(CORNERS))
    width = 0.38
    for offset, (row, label) in zip((-width / 2, width / 2), GAIN_ROWS):
        axes.bar(positions + offset, [gains[row][corner] for corner in CORNERS], width, label=label)
    for bound in (low, high):
        axes.axhline(bound, color="k", linestyle="--", linewidth=1)
    axes.set_xticks(positions, CORNERS)
    axes.set_ylabel("conversion gain (dB)")
    axes.set_ylim(0, high + 4)
    axes.set_title("Conversion gain over corners (extracted core)")
    axes.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def plot_spectrum(frequencies, amplitudes, path, top=3e6):
    keep = (frequencies > 0) & (frequencies <= top)
    figure, axes = plt.subplots(figsize=SIZE)
    level = 20 * np.log10(np.maximum(amplitudes[keep], 1e-9))
    floor = np.floor(level.min() / 10) * 10 - 10
    axes.vlines(frequencies[keep] / 1e6, floor, level, linewidth=1.5)
    axes.plot(frequencies[keep] / 1e6, level, "o", markersize=3)
    axes.set_ylim(floor, level.max() + 12)
    tones = BENCHES["mix25"].tones
    for name, label in (("wanted", "LO"), ("third", "3 LO"), ("fifth", "5 LO")):
        bin_level = 20 * np.log10(amplitudes[np.argmin(np.abs(frequencies - tones[name]))])
        axes.annotate(label, (tones[name] / 1e6, bin_level), textcoords="offset points",
                      xytext=(4, 6), fontsize=8)
    axes.set_xlabel("baseband frequency (MHz)")
    axes.set_ylabel("differential output (dBV peak)")
    axes.set_title("Output spectrum, 25 MHz LO, tt (extracted core)")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mixdac.plots", description=__doc__.splitlines()[0])
    parser.add_argument("--values", required=True, help="signoff's spec/values.csv of the channel")
    parser.add_argument("--sweep", required=True, help="lo_sweep's curve at tt")
    parser.add_argument("--record", required=True, help="record.txt of mix25 at tt")
    parser.add_argument("--out", required=True, help="folder for the pictures")
    args = parser.parse_args(argv)
    try:
        gains = corner_gains(args.values)
        data = sweep(args.sweep)
        frequencies, amplitudes = spectrum(read_record(args.record))
        os.makedirs(args.out, exist_ok=True)
        plot_sweep(data, os.path.join(args.out, "rejection_band.png"))
        plot_gains(gains, os.path.join(args.out, "gain_corners.png"))
        plot_spectrum(frequencies, amplitudes, os.path.join(args.out, "spectrum_25m.png"))
    except (RecordError, OSError) as error:
        parser.exit(1, f"mixdac.plots: error: {error}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
