"""LO leakage at the rf pin: the lines at the LO's harmonics across a quiet 50 ohm source.

The channel runs with no signal, its rf pin into a 50 ohm source of 0 V, and
the voltage at the pin is read at the 1st to 5th harmonic of the LO, as a peak
amplitude and as the power that it delivers into the source's 50 ohm.

Each line is read at its own frequency through a 4-term Blackman-Harris window
over 1.5 us from 0.5 us, divided by the window's mean, so that a line reads its
own peak amplitude wherever it falls. The integral is taken over the
simulator's own points, each piece of the record a straight line, so nothing
is resampled. The window's main lobe reaches 4 / 1.5 us = 2.67 MHz either side
of a line, and its side lobes stay 92 dB down.

The lines of the sequence fall on k f_LO folded about the clock's harmonics.
At word 8192 they are all harmonics of 25 MHz. At words 2222 and 4443 the
sequence does not repeat within the record, and the lines nearest to each
harmonic lie 3.35 MHz (2222) and 3.38 MHz (4443) away, outside the main lobe.
Lines closer than the main lobe, the sequence's close-in spurs, are read
together with the harmonic, as a receiver whose channel is wider than
2.67 MHz sees them: in the ideal codes the strongest lie 159 kHz (2222) and
43 kHz (4443) from the 2nd and 4th harmonics, 40 and 33 dB below them, which
moves a reading by 0.2 dB at most.

The floor printed beside each harmonic is what the window lets in from the
other lines: the sum of the magnitudes of every line of that grid outside the
main lobe (orders up to 64, folded about the clock's first 10 harmonics), each
read from the record, times the window's response at its distance.
"""

import math
import os
import sys

import numpy as np

from mixdac.post import RecordError, bench_main, check_log, read_log, read_record
from mixdac.sequence import PHASE_BITS

CLOCK = 200e6
START = 0.5e-6
STOP = 2.0e-6
SOURCE_OHMS = 50.0
HARMONICS = (1, 2, 3, 4, 5)
# the grid of lines taken for the floor: orders of the lo, and the clock harmonics they fold about
ORDERS = 64
CLOCK_HARMONICS = 10
# 4-term Blackman-Harris, side lobes 92 dB down, main lobe 4 bins either side
BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)
MAIN_LOBE_BINS = 4

WORDS = {"leakage_6m78": 2222, "leakage_13m56": 4443, "leakage_25m": 8192}


def lo_frequency(ftw):
    return CLOCK * ftw / 2 ** PHASE_BITS


def window(time, start, stop, coefficients=BLACKMAN_HARRIS):
    """The window at each time of [start, stop], its mean being coefficients[0]."""
    phase = 2 * math.pi * (time - start) / (stop - start)
    return sum((-1) ** order * weight * np.cos(order * phase) for order, weight in enumerate(coefficients))


def response(offsets, length, coefficients=BLACKMAN_HARRIS):
    """Magnitude of the window's spectrum offsets away from a line, relative to the line's own."""
    x = np.asarray(offsets, dtype=float) * length
    total = coefficients[0] * np.sinc(x)
    for order, weight in enumerate(coefficients[1:], start=1):
        total = total + weight / 2 * (np.sinc(x - order) + np.sinc(x + order))
    return np.abs(total) / coefficients[0]


def _segment_weights(theta):
    """Integrals over s in [0, 1] of (1 - s) e^(-j theta s) and s e^(-j theta s)."""
    theta = np.asarray(theta, dtype=float)
    c = 1j * theta
    small = np.abs(theta) < 0.05
    first = np.empty(theta.shape, dtype=complex)
    second = np.empty(theta.shape, dtype=complex)
    # series where the closed forms cancel
    cs = c[small]
    first[small] = 1 / 2 - cs / 6 + cs ** 2 / 24 - cs ** 3 / 120 + cs ** 4 / 720
    second[small] = 1 / 2 - cs / 3 + cs ** 2 / 8 - cs ** 3 / 30 + cs ** 4 / 144
    cl = c[~small]
    exp = np.exp(-cl)
    second[~small] = (1 - exp - cl * exp) / cl ** 2
    first[~small] = (1 - exp) / cl - second[~small]
    return first, second


def clip(time, values, start, stop):
    """The record's points within [start, stop], with the ends interpolated."""
    tolerance = 1e-12
    if time[0] > start + tolerance or time[-1] < stop - tolerance:
        raise RecordError(f"record spans {time[0]:.4g} s to {time[-1]:.4g} s and does not "
                          f"cover the window {start:.4g} s to {stop:.4g} s")
    inside = (time > start) & (time < stop)
    times = np.concatenate([[start], time[inside], [stop]])
    return times, np.interp(times, time, values)


def lines(time, values, frequencies, start=START, stop=STOP, chunk=32):
    """Complex peak amplitude of each frequency in the windowed record.

    The record is taken as straight between its points, and each piece is
    integrated exactly against the complex exponential: with E the exponential
    at the piece's ends and c = j omega h, the piece from f0 to f1 adds
    h (f0 (E0 - E1) / c + (f1 - f0) (E0 - E1 - c E1) / c^2).
    """
    times, samples = clip(time, values, start, stop)
    weighted = samples * window(times, start, stop)
    steps = np.diff(times)
    offsets = times - start
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    out = np.empty(len(frequencies), dtype=complex)
    for first in range(0, len(frequencies), chunk):
        omega = 2 * math.pi * frequencies[first:first + chunk, None]
        ends = np.exp(-1j * omega * offsets)
        c = 1j * omega * steps
        small = np.abs(c) < 0.05
        safe = np.where(small, 1.0, c)
        left_end, right_end = ends[:, :-1], ends[:, 1:]
        right = (left_end - right_end - safe * right_end) / safe ** 2
        left = (left_end - right_end) / safe - right
        if np.any(small):
            series_left, series_right = _segment_weights((omega * steps)[small])
            left[small] = left_end[small] * series_left
            right[small] = left_end[small] * series_right
        pieces = steps * (weighted[:-1] * left + weighted[1:] * right)
        out[first:first + chunk] = pieces.sum(axis=1)
    return 2 * out / (BLACKMAN_HARRIS[0] * (stop - start))


def folded_lines(ftw, orders=ORDERS, clock_harmonics=CLOCK_HARMONICS):
    """Frequencies |m f_clk +- k f_LO| of the sequence's lines, each once."""
    f_lo = lo_frequency(ftw)
    found = {round(abs(m * CLOCK + sign * k * f_lo), 3)
             for m in range(clock_harmonics + 1) for k in range(orders + 1) for sign in (1, -1)}
    return np.array(sorted(found))


def dbm(volts_peak, ohms=SOURCE_OHMS):
    """Power delivered into the source's resistance by a line of this peak amplitude, in dBm."""
    if volts_peak <= 0:
        return -math.inf
    return 10 * math.log10(volts_peak ** 2 / (2 * ohms) / 1e-3)


def check_running(time, sign, supply, ftw, start=START, stop=STOP):
    """The sign line toggles at the lo rate in the window: an idle channel would leak nothing."""
    inside = (time >= start) & (time <= stop)
    high = sign[inside] > supply / 2
    rising = np.count_nonzero(~high[:-1] & high[1:])
    expected = lo_frequency(ftw) * (stop - start)
    if abs(rising - expected) > 1.5:
        raise RecordError(f"the sign line rose {rising} times in the window, not {expected:.4g}: "
                          "the sequencer did not play the word")


def figures(record, ftw, start=START, stop=STOP):
    time = record["time"]
    check_running(time, record["sign"], float(np.median(record["supply_v"])), ftw, start, stop)
    voltage = record["rf"]
    f_lo = lo_frequency(ftw)
    half_lobe = MAIN_LOBE_BINS / (stop - start)

    harmonics = np.array([order * f_lo for order in HARMONICS])
    readings = np.abs(lines(time, voltage, harmonics, start, stop))
    grid = folded_lines(ftw)
    amplitudes = np.abs(lines(time, voltage, grid, start, stop))
    # a line read at 0 Hz counts its own image: as a bound, that is kept

    result = {}
    floors = []
    for order, frequency, reading in zip(HARMONICS, harmonics, readings):
        others = np.abs(grid - frequency) > half_lobe
        floor = float(np.sum(amplitudes[others] * response(grid[others] - frequency, stop - start)))
        floors.append(floor)
        result[f"leak_h{order}_uv"] = reading * 1e6
        result[f"leak_h{order}_dbm"] = dbm(reading)
        result[f"floor_h{order}_dbm"] = dbm(floor)
    worst = int(np.argmax(readings))
    result["leak_max_dbm"] = dbm(readings[worst])
    result["leak_max_harmonic"] = float(HARMONICS[worst])
    result["floor_max_dbm"] = dbm(max(floors))
    return result


def run(bench_name, directory):
    check_log(read_log(directory))
    record = read_record(os.path.join(directory, "record.txt"), ("time", "rf", "sign", "supply_v"))
    return figures(record, WORDS[bench_name])


def main(argv=None):
    return bench_main("mixdac.leakage", sorted(WORDS), run, argv)


if __name__ == "__main__":
    sys.exit(main())
