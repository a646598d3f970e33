import itertools
import math
import os
import re
import sys
from dataclasses import dataclass, field

import numpy as np
from scipy.linalg import cho_factor, cho_solve

from mixdac import floor

COLUMNS = ("time", "bbp", "bbn", "x", "vcm", "supply_v", "supply_i")
GRID_STEP = 50e-12
CLOCK = 200e6
# the reader fits the plan's products up to third order
PRODUCT_ORDER = 3


@dataclass(frozen=True)
class Bench:
    start: float
    stop: float
    tones: dict = field(default_factory=dict)
    amplitude: float = 10e-3
    word: int = 0


# Three tones at LO + 750, 3 LO - 875 and 5 LO - 500 kHz, bins 6, 7 and 4 of
# an 8 us window. No product of two or three of them, through any lo harmonic
# or sampled image up to the 15th, lands on one of the three bins.
SETTLE = 0.5e-6
RECORD = 8e-6
BIN = 1 / RECORD
THREE_TONES = {"wanted": 6 * BIN, "third": 7 * BIN, "fifth": 4 * BIN}
HARMONICS = {"wanted": 1, "third": 3, "fifth": 5}
# the harmonic tones sit below their harmonics
SIDES = {"wanted": 1, "third": -1, "fifth": -1}
# every bench drives rf from this source resistance
SOURCE_R = 50.0
# the channel's retiming edge that takes the sequencer's first code: reset is
# released at 10.1 ns, and the pipeline's five edges and its falling-edge
# launch put code 0 on the edge at 37.5 ns
FIRST_CODE = 37.5e-9

# tones are baseband offsets, each on its own bin of the coherent window
BENCHES = {
    "mix25": Bench(SETTLE, SETTLE + RECORD, THREE_TONES, word=8192),
    "mix13": Bench(0.5e-6, 1.75e-6, {"wanted": 800e3}, word=4443),
    "mix13_retune": Bench(1.0e-6, 2.25e-6, {"wanted": 800e3}, word=4443),
    "mix5": Bench(SETTLE, SETTLE + RECORD, THREE_TONES, word=1638),
    "mix25_tone20": Bench(SETTLE, SETTLE + RECORD, THREE_TONES, 20e-3, word=8192),
}

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_NON_FINITE = re.compile(r"[-+]?(?:nan|inf|infinity)", re.IGNORECASE)


class RecordError(Exception):
    pass


def check_operating_point(log_text):
    """Fail when ngspice fell back to a transient operating point."""
    if re.search(r"transient op", log_text, re.IGNORECASE):
        raise RecordError("run.log shows that the operating point fell back to a transient one")


def check_log(log_text):
    """Fail on a transient operating point, or on a sequencer that d_cosim could not load.

    ngspice carries on when d_cosim can't open the compiled rtl, with every
    code line undefined, so the log is the only place the failure shows.
    """
    check_operating_point(log_text)
    if re.search(r"unable to open input file", log_text, re.IGNORECASE):
        raise RecordError("run.log shows that d_cosim could not open the compiled sequencer")


def read_text(path):
    if not os.path.isfile(path):
        raise RecordError(f"{path} is missing")
    with open(path, errors="replace") as handle:
        text = handle.read()
    if not text.strip():
        raise RecordError(f"{path} is empty")
    return text


def read_log(directory):
    return read_text(os.path.join(directory, "run.log"))


def _bad_token(tokens):
    for token in tokens:
        if _NON_FINITE.fullmatch(token):
            return f"non-finite value {token!r}"
        if not re.fullmatch(_NUMBER, token):
            return f"{token!r} is not a number"
    return None


def read_record(path, columns=COLUMNS):
    """Columns of a wrdata record written with wr_singlescale and wr_vecnames."""
    text = read_text(path)
    if not text.endswith("\n"):
        raise RecordError(f"{path} is truncated (its last line is not complete)")

    lines = text.splitlines()
    names = lines[0].split()
    if len(set(names)) != len(names):
        raise RecordError(f"{path} repeats a column name ({' '.join(names)}); "
                          "write it with wr_singlescale")
    if re.fullmatch(_NUMBER, names[0]):
        raise RecordError(f"{path} has no header line of column names")
    missing = [name for name in columns if name not in names]
    if missing:
        raise RecordError(f"{path} has no column {', '.join(missing)}")

    row_pattern = re.compile(r"\s*" + rf"{_NUMBER}\s+" * (len(names) - 1) + rf"{_NUMBER}\s*")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        tokens = line.split()
        if len(tokens) != len(names):
            raise RecordError(f"{path} line {number} has {len(tokens)} values, "
                              f"expected {len(names)}")
        if not row_pattern.fullmatch(line):
            raise RecordError(f"{path} line {number}: {_bad_token(tokens) or 'unreadable'}")
        rows.append(line)
    if len(rows) < 2:
        raise RecordError(f"{path} holds fewer than two rows")

    data = np.array(" ".join(rows).split(), dtype=float).reshape(len(rows), len(names))
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path} holds a non-finite value")
    record = {name: data[:, index] for index, name in enumerate(names)}
    if np.any(np.diff(record["time"]) <= 0):
        raise RecordError(f"{path} has time points that do not increase")
    return record


def resample(record, start, stop, step=GRID_STEP):
    """Uniform grid over [start, stop), the stop point left out for the DFT."""
    time = record["time"]
    tolerance = 1e-12
    if time[0] > start + tolerance or time[-1] < stop - tolerance:
        raise RecordError(f"record spans {time[0]:.4g} s to {time[-1]:.4g} s and does not "
                          f"cover the window {start:.4g} s to {stop:.4g} s")
    count = int(round((stop - start) / step))
    grid = start + (stop - start) * np.arange(count) / count
    return grid, {name: np.interp(grid, time, values) for name, values in record.items()}


def amplitude(grid, values, frequency):
    """Peak amplitude of one DFT bin, rectangular window."""
    phase = 2 * math.pi * frequency * (grid - grid[0])
    return 2 * abs(np.sum(values * np.exp(-1j * phase))) / len(grid)


def plan_products(lo, offsets, order=PRODUCT_ORDER, clock=CLOCK):
    """Frequencies of the known products of a tone plan, lowest order first.

    The rf tones sit at h LO + offset. Every n LO + sum of a_i f_i with sum |a_i| up
    to order is some m LO + sum of a_i offset_i, and so is each first image about
    the clock, folded to positive frequency. Those up to 4 LO past the largest
    offset combination are kept.
    """
    offsets = np.asarray(offsets, dtype=float)
    if not lo > 0 or offsets.ndim != 1 or len(offsets) == 0:
        raise ValueError("a product plan needs a positive lo and at least one tone offset")
    top = 4 * lo + order * np.max(np.abs(offsets))
    combinations = sorted((combination for combination in
                           itertools.product(range(-order, order + 1), repeat=len(offsets))
                           if sum(map(abs, combination)) <= order), key=lambda combination: sum(map(abs, combination)))
    found = []
    for combination in combinations:
        offset = float(np.dot(combination, offsets))
        for image in (0, 1, -1):
            centre = image * clock + offset
            harmonics = np.arange(math.ceil((-top - centre) / lo), math.floor((top - centre) / lo) + 1)
            found.extend(np.sort(np.abs(centre + harmonics * lo)).tolist())
    return np.array(found)


def _fitted(tones, products, length, rate):
    """Tone frequencies, then every product one bin or more from all that are kept, folded to [0, rate/2]."""
    resolution = (1 - 1e-6) / length
    kept = list(tones)
    for frequency in np.asarray(products, dtype=float):
        frequency = abs(frequency - rate * round(frequency / rate))
        if frequency > 0 and min(2 * frequency, rate - 2 * frequency) < resolution:
            continue
        others = np.array(kept)
        distance = np.minimum(np.abs(frequency - others), np.minimum(frequency + others, rate - frequency - others))
        if np.all(distance >= resolution):
            kept.append(frequency)
    return np.array(kept)


def _dirichlet(cycles, count):
    """Sum over n < count of exp(2 pi j cycles n)."""
    cycles = np.asarray(cycles, dtype=float)
    fraction = cycles - np.round(cycles)
    whole = np.abs(fraction) < 1e-12
    safe = np.where(whole, 0.5, cycles)
    ratio = np.sin(math.pi * safe * count) / np.sin(math.pi * safe)
    return np.where(whole, count, np.exp(1j * math.pi * cycles * (count - 1)) * ratio)


def _projections(values, cycles):
    """Sum over n of values[n] exp(-2 pi j cycles n / N), each line's cycles over the window.

    Lines whose cycles share a fractional part are read off one FFT of the
    record turned by that fraction.
    """
    count = len(values)
    whole = np.round(cycles)
    fraction = np.round(cycles - whole, 9)
    result = np.empty(len(cycles), dtype=complex)
    index = np.arange(count)
    for part in np.unique(fraction):
        members = np.flatnonzero(fraction == part)
        turned = values * np.exp(-2j * math.pi * part * index / count) if part else values
        result[members] = np.fft.fft(turned)[whole[members].astype(int) % count]
    return result


def fit_lines(values, step, frequencies):
    """Peak amplitudes of lines at frequencies (0 for the mean), fitted jointly by least squares.

    The record is taken as uniform in step. The normal equations of the cosines
    and sines come from the closed-form Dirichlet kernel, so no matrix of the
    record's length is formed.
    """
    values = np.asarray(values, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    count = len(values)
    cycles = frequencies * step * count
    rate = cycles / count
    difference = _dirichlet(rate[:, None] - rate[None, :], count)
    total = _dirichlet(rate[:, None] + rate[None, :], count)
    gram = 0.5 * np.block([[np.real(difference + total), np.imag(total - difference)],
                           [np.imag(total - difference).T, np.real(difference - total)]])
    projections = _projections(values, cycles)
    right = np.concatenate([projections.real, -projections.imag])
    # the mean has no sine
    used = np.concatenate([np.ones(len(frequencies), dtype=bool), frequencies > 0])
    try:
        solution = np.zeros(len(used))
        solution[used] = cho_solve(cho_factor(gram[np.ix_(used, used)]), right[used])
    except np.linalg.LinAlgError:
        raise RecordError("the lines fitted to the record are not independent") from None
    return np.hypot(solution[:len(frequencies)], solution[len(frequencies):])


def tone_levels(time, values, start, stop, tones, products=()):
    """{name: amplitude} of tones on bins of the window [start, stop).

    The tones are fitted jointly with the products of their plan (plan_products),
    so that no product's leakage moves a tone's bin; a product closer than one
    bin to a tone or to another fitted line is left out.

    A record on a uniform grid that fills the window (the model's, whose samples
    stand for their step and may sit up to half a step off its start) is read
    as it is; any other is first resampled onto the common grid.
    """
    length = stop - start
    for name, frequency in tones.items():
        cycles = frequency * length
        if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
            raise ValueError(f"tone {name} is not on a bin of the window")
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1:
        raise RecordError("a record's times and values differ in length")
    if not np.all(np.isfinite(values)) or not np.all(np.isfinite(time)):
        raise RecordError("a record holds a non-finite value")
    window = None
    if len(time) > 2 and np.allclose(np.diff(time), time[1] - time[0], rtol=1e-6, atol=0):
        step = time[1] - time[0]
        inside = np.flatnonzero((time >= start - 0.5 * step) & (time < stop - 0.5 * step))
        count = int(round(length / step))
        if len(inside) == count and abs(count * step - length) < 1e-3 * step:
            window = inside
    if window is None:
        time, resampled = resample({"time": time, "values": values}, start, stop)
        values = resampled["values"]
    else:
        time, values = time[window], values[window]
    step = length / len(time)
    frequencies = _fitted(list(tones.values()), products, length, 1 / step)
    levels = fit_lines(values, step, frequencies)
    return dict(zip(tones, levels))


def offsets(bench):
    """Signed offsets of a bench's rf tones from their lo harmonics."""
    return [SIDES.get(name, 1) * frequency for name, frequency in bench.tones.items()]


def has_floor(bench):
    return bool(bench.word) and "third" in bench.tones


def figures(bench_name, record, stage=None):
    """Figures of a mixing record; the floors go through the baseband stage (numerator, denominator in s)."""
    bench = BENCHES[bench_name]
    grid, values = resample(record, bench.start, bench.stop)
    products = plan_products(floor.lo_frequency(bench.word), offsets(bench)) if bench.word else ()
    tone = tone_levels(grid, values["bbp"] - values["bbn"], bench.start, bench.stop, bench.tones, products)

    result = {"gain_db": 20 * math.log10(tone["wanted"] / bench.amplitude)
              if tone["wanted"] > 0 else -math.inf}
    for name, figure in (("third", "hr3_db"), ("fifth", "hr5_db")):
        if name in tone:
            result[figure] = (20 * math.log10(tone["wanted"] / tone[name])
                              if tone[name] > 0 and tone["wanted"] > 0 else math.inf)
    if has_floor(bench):
        if stage is None:
            raise RecordError(f"the floors of {bench_name} need the baseband stage")
        plan = [(HARMONICS[name], offset) for name, offset in zip(bench.tones, offsets(bench))]
        floors = floor.rejection(bench.word, plan, bench.start, bench.stop, FIRST_CODE, stage=stage,
                                 oversampling=round(1 / CLOCK / GRID_STEP))
        result["hr3_floor_db"], result["hr5_floor_db"] = floors[3], floors[5]
    result["power_mw"] = 1e3 * float(np.mean(values["supply_v"] * values["supply_i"]))
    result["x_vcm_mv"] = 1e3 * float(np.mean(values["x"] - values["vcm"]))
    # spikes are narrower than the grid, so the peak is read from the simulator's own points
    inside = (record["time"] >= bench.start) & (record["time"] <= bench.stop)
    result["x_peak_mv"] = 1e3 * float(np.max(np.abs(record["x"][inside] - record["vcm"][inside])))

    bad = [name for name, value in result.items() if not math.isfinite(value)]
    if bad:
        raise RecordError(f"figure {', '.join(bad)} is not finite")
    return result


def run_stage(directory):
    """The baseband stage at the deck run's own corner, from the model's baseband bench."""
    # imported here, since the model's modules import this one
    from mixdac.model import baseband

    return baseband.stage(baseband.fit_in_run(directory))


def run(bench_name, directory):
    check_log(read_log(directory))
    if bench_name == "oplog":
        return {}
    record = read_record(os.path.join(directory, "record.txt"))
    stage = run_stage(directory) if has_floor(BENCHES[bench_name]) else None
    return figures(bench_name, record, stage)


def report(program, compute, style=".6g"):
    """Print the figures of compute(SIGNOFF_DIR) as 'name = value', or none and an error."""
    directory = os.environ.get("SIGNOFF_DIR")
    try:
        if not directory:
            raise RecordError("SIGNOFF_DIR is not set")
        result = compute(directory)
        bad = [name for name, value in result.items() if not math.isfinite(value)]
        if bad:
            raise RecordError(f"figure {', '.join(bad)} is not finite")
    except RecordError as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:{style}}")
    return 0


def bench_main(program, choices, compute, argv=None):
    """Command line of a post script that takes one bench name: print its figures, or a usage line."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in choices:
        print(f"usage: python3 -m {program} {{{'|'.join(choices)}}}", file=sys.stderr)
        return 2
    bench_name = argv[0]
    return report(f"{program} {bench_name}", lambda directory: compute(bench_name, directory), ".4f")


def main(argv=None):
    return bench_main("mixdac.post", sorted(BENCHES) + ["oplog"], run, argv)


if __name__ == "__main__":
    sys.exit(main())
