"""Floor of a rejection figure, and the sequence's close-in spurs.

The floor is what an ideal staircase reads through a bench's own tone plan: the
sequencer's codes with equal unit weights and no delays, multiplied by the three
tones, taken through the baseband stage of the run's corner and read by the
channel's own reader on the same window. It holds the sequence's quantization,
its sampled images and its close-in spurs, which leak into the bins of a short
rectangular window, and the leakage of any product that lies within a bin of
another fitted line.
"""

import argparse
import math
import sys

import numpy as np
from scipy import signal

from mixdac import post, sequence

CLOCK = 200e6
OVERSAMPLING = 40
BAND = 1e6


def lo_frequency(word):
    return sequence.check_word(word) * CLOCK / 2 ** sequence.PHASE_BITS


def check_plan(tones, start, stop):
    """Tones as (harmonic, offset in Hz); every offset on its own bin of the window."""
    if not stop > start >= 0:
        raise ValueError(f"the window {start:g} s to {stop:g} s is empty")
    if len(tones) < 2:
        raise ValueError("a plan needs the wanted tone and at least one harmonic tone")
    bins = []
    for harmonic, offset in tones:
        if harmonic < 1 or int(harmonic) != harmonic:
            raise ValueError(f"harmonic {harmonic!r} is not a positive whole number")
        cycles = abs(offset) * (stop - start)
        if round(cycles) < 1 or abs(cycles - round(cycles)) > 1e-6:
            raise ValueError(f"the tone at {harmonic} LO {offset:+g} Hz is not on a bin of the window")
        bins.append(round(cycles))
    if len(set(bins)) != len(bins):
        raise ValueError("two tones share a baseband bin")


def staircase(word, start, stop, first_code=0.0, oversampling=OVERSAMPLING):
    """Times and signed codes over 13 of an ideal staircase whose first code starts at first_code."""
    if not 0 <= first_code:
        raise ValueError(f"the first code at {first_code:g} s must not come before the tones start")
    step = 1 / CLOCK / oversampling
    count = int(round((stop - start) / step))
    time = start + np.arange(count) * step
    cycles = np.floor((time - first_code) * CLOCK + 1e-9).astype(int)
    codes, signs = sequence.play(word, max(int(cycles[-1]) + 1, 1))
    levels = np.where(signs == 1, -1.0, 1.0) * codes / sequence.LINES
    return time, np.where(cycles >= 0, levels[np.clip(cycles, 0, None)], 0.0)


def filtered(stage, step, values):
    """Output of the stage (numerator and denominator in s) at the end of each step, for values
    held over each step from t = 0 with the stage at rest."""
    numerator, denominator = (np.atleast_1d(np.asarray(part, dtype=float)) for part in stage)
    if len(numerator) >= len(denominator) or not denominator[0] or not np.all(np.isfinite(denominator)):
        raise ValueError("the stage must be a strictly proper transfer function")
    # time in units of the poles' geometric mean, so the polynomials stay well scaled
    unit = abs(denominator[0] / denominator[-1]) ** (1 / (len(denominator) - 1))
    numerator = numerator * unit ** -np.arange(len(numerator) - 1, -1, -1)
    denominator = denominator * unit ** -np.arange(len(denominator) - 1, -1, -1)
    held = signal.cont2discrete((numerator, denominator), step / unit, method="zoh")
    # the held stage's leading coefficient is zero but for rounding, and dropping it reads each
    # step's end
    return signal.sosfilt(signal.tf2sos(np.ravel(held[0])[1:], held[1]), values)


def rejection(word, tones, start, stop, first_code=0.0, stage=None, sample=None, oversampling=OVERSAMPLING):
    """{harmonic: rejection in dB} of the ideal staircase through a plan; the wanted tone is first.

    The tones are sines from t = 0, as the benches' SIN sources are, and first_code places the
    staircase against them. Their product is taken through the baseband stage (numerator and
    denominator in s, as mixdac.model.baseband.stage gives it) from t = 0, or read unfiltered
    with no stage. With a sample, the output is averaged over each sample from start, as the
    model records it. The window is read by the channel's own reader, which fits the plan's
    products jointly with the tones.
    """
    check_plan(tones, start, stop)
    step = 1 / CLOCK / oversampling
    time, lo = staircase(word, 0.0, stop, first_code, oversampling)
    frequency = lo_frequency(word)
    # each step holds the tones' mean over it
    middle = time + step / 2
    rf = sum(np.sin(2 * math.pi * (harmonic * frequency + offset) * middle)
             * np.sinc((harmonic * frequency + offset) * step) for harmonic, offset in tones)
    output = lo * rf
    if stage is not None:
        output = filtered(stage, step, output)
    inside = time >= start - step / 2
    time, output = time[inside], output[inside]
    if sample is not None:
        points = round(sample / step)
        if points < 1 or abs(points * step - sample) > 1e-6 * step:
            raise ValueError(f"a sample of {sample:g} s is not a whole number of {step:g} s steps")
        if len(output) % points:
            raise ValueError(f"the window is not a whole number of {sample:g} s samples")
        time, output = time[::points], output.reshape(-1, points).mean(axis=1)
    offsets = [offset for _, offset in tones]
    levels = post.tone_levels(time, output, start, stop, {harmonic: abs(offset) for harmonic, offset in tones},
                              post.plan_products(frequency, offsets))
    wanted = levels[tones[0][0]]
    if not wanted > 0:
        raise ValueError(f"word {word} converts no wanted tone")
    return {harmonic: (20 * math.log10(wanted / levels[harmonic]) if levels[harmonic] > 0 else math.inf)
            for harmonic, _ in tones[1:]}


def allowed_range(figure, floor_db, margin=20.0):
    """(low, high) in dB that a rejection figure can stand for, given its plan's floor.

    The floor's error and the design's own add as vectors of unknown phase, so
    the design's error lies within the floor's of the measured one. A figure
    whose floor lies margin dB past it is read as exact, and (figure, figure)
    comes back.
    """
    if not (math.isfinite(figure) and floor_db > 0 and figure > 0):
        raise ValueError(f"a rejection of {figure!r} dB against a floor of {floor_db!r} dB has no range")
    if floor_db - figure >= margin:
        return figure, figure
    measured, spur = 10 ** (-figure / 20), 10 ** (-floor_db / 20)
    low = -20 * math.log10(measured + spur)
    high = -20 * math.log10(measured - spur) if measured > spur else math.inf
    return low, high


def spectrum(word, low, high):
    """Frequencies and line amplitudes of the staircase from low to high, over one whole period of the accumulator."""
    count = 2 ** sequence.PHASE_BITS
    codes, signs = sequence.play(word, count)
    levels = np.where(signs == 1, -1.0, 1.0) * codes / sequence.LINES
    lines = np.abs(np.fft.fft(levels)) * 2 / count
    resolution = CLOCK / count
    indices = np.arange(max(0, int(math.floor(low / resolution))), int(math.ceil(high / resolution)) + 1)
    frequencies = indices * resolution
    # images of the sampled sequence, under the zero-order hold
    return frequencies, lines[indices % count] * np.abs(np.sinc(frequencies / CLOCK))


def spurs(word, harmonics=(1, 3, 5), band=BAND):
    """{harmonic: (dBc, offset in Hz)} of the largest line within band of each harmonic, the harmonic left out.

    A harmonic with no line near it gets -inf.
    """
    frequency = lo_frequency(word)
    if not frequency > 0:
        raise ValueError(f"word {word} has no fundamental")
    _, fundamental = spectrum(word, frequency, frequency)
    result = {}
    for harmonic in harmonics:
        centre = harmonic * frequency
        frequencies, lines = spectrum(word, centre - band, centre + band)
        distance = np.abs(frequencies - centre)
        near = (distance <= band) & (distance > CLOCK / 2 ** sequence.PHASE_BITS / 2)
        index = np.flatnonzero(near)[np.argmax(lines[near])]
        # lines below the fft's rounding are no lines
        level = lines[index] / fundamental[0]
        result[harmonic] = (20 * math.log10(level), frequencies[index] - centre) if level > 1e-9 else (-math.inf, 0.0)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mixdac.floor",
                                     description="Print the largest close-in spur of the sequence near LO, 3 LO and 5 LO.")
    parser.add_argument("words", type=int, nargs="+", help="tuning words")
    args = parser.parse_args(argv)
    print("Largest line of the sequence within 1 MHz of LO, 3 LO and 5 LO, over one whole period of the")
    print("accumulator with the zero-order hold, written by python3 -m mixdac.floor.")
    print()
    print("| Tuning word | f_LO (MHz) | near LO (dBc, kHz) | near 3 LO (dBc, kHz) | near 5 LO (dBc, kHz) |")
    print("|---|---|---|---|---|")
    try:
        for word in args.words:
            cells = [f"{level:.1f} at {offset / 1e3:+.1f}" if math.isfinite(level) else "none"
                     for level, offset in spurs(word).values()]
            print(f"| {word} | {lo_frequency(word) / 1e6:.3f} | " + " | ".join(cells) + " |")
    except ValueError as error:
        parser.exit(1, f"mixdac.floor: error: {error}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
