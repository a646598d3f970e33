"""Unit weights at codes 5 and 12 and the commutator's on-resistance.

The weights bench drives the gates of two core copies through C_ac from 25 MHz
sources in opposite phase, with each core's outputs going into a baseband stage
of its own through current sensors, so only the tone's response is left in the
difference. The conversion transconductance at a code is the sensed current
over the gate voltage at the tone, and the on-resistance is the voltage across
the conducting switch over its current.
"""

import math
import os
import sys

import numpy as np

from mixdac.post import RecordError, check_log, read_log, read_record, report

COLUMNS = ("time", "ip", "in", "g", "x", "inp", "inn")
TONE = 25e6
WINDOW = 1 / TONE
POINTS = 4000

# (code, sign, start of the window): each code holds for 70 ns from its retiming
# edge, and the window is its last tone period but 2 ns. the baseband stage's own
# response to the step in the tone's current takes about 30 ns to die away.
SEGMENTS = ((5, 0, 43e-9), (12, 0, 113e-9), (12, 1, 183e-9), (5, 1, 253e-9))

# share of a window's tone that the fit may leave behind
RESIDUAL = 0.05


def phasor(time, values, start, stop, frequency=TONE):
    """Complex amplitude at frequency over [start, stop), fitted beside an offset and a slope."""
    if time[0] > start or time[-1] < stop:
        raise RecordError(f"the record spans {time[0]:.4g} to {time[-1]:.4g} s and misses "
                          f"the window {start:.4g} to {stop:.4g} s")
    grid = np.linspace(start, stop, POINTS, endpoint=False)
    points = np.interp(grid, time, values)
    angle = 2 * math.pi * frequency * grid
    basis = np.column_stack([np.ones_like(grid), (grid - start) / (stop - start), np.cos(angle), np.sin(angle)])
    fit, *_ = np.linalg.lstsq(basis, points, rcond=None)
    left = float(np.std(points - basis @ fit)) * math.sqrt(2)
    return complex(fit[2], -fit[3]), left


def segment(record, code, sign, start):
    time = record["time"]
    stop = start + WINDOW
    gate, _ = phasor(time, record["g"], start, stop)
    current, left = phasor(time, record["ip"] - record["in"], start, stop)
    if abs(gate) == 0 or abs(current) == 0:
        raise RecordError(f"no tone at code {code}, sign {sign}")
    if left > RESIDUAL * abs(current):
        raise RecordError(f"the current at code {code}, sign {sign} is not a settled tone "
                          f"({left / abs(current):.1%} of it is left after the fit)")

    on, off = ("ip", "in") if sign == 0 else ("in", "ip")
    switch, _ = phasor(time, record[on], start, stop)
    other, _ = phasor(time, record[off], start, stop)
    if abs(other) > 0.1 * abs(switch):
        raise RecordError(f"at code {code}, sign {sign} the current does not take the {on} path alone")
    drop, _ = phasor(time, record["x"] - record["inp" if sign == 0 else "inn"], start, stop)
    return current / gate, (drop / switch).real


def figures(record, segments=SEGMENTS):
    for name in COLUMNS:
        if name not in record:
            raise RecordError(f"the record has no column {name}")
    measured = {(code, sign): segment(record, code, sign, start) for code, sign, start in segments}
    if sorted(measured) != [(5, 0), (5, 1), (12, 0), (12, 1)]:
        raise RecordError("the plan does not hold codes 5 and 12 with both signs")

    for code in (5, 12):
        flip = measured[(code, 1)][0] / measured[(code, 0)][0]
        if not (flip.real < 0 and abs(abs(flip) - 1) < 0.2):
            raise RecordError(f"sign 1 gives {flip:.3f} times the sign-0 transconductance at code {code}, not about -1")
    conductance = {code: (abs(measured[(code, 0)][0]) + abs(measured[(code, 1)][0])) / 2 for code in (5, 12)}
    weight = (conductance[12] / 12) / (conductance[5] / 5)
    if not 0.8 < weight < 1.1:
        raise RecordError(f"the weight ratio reads {weight:.3f}, so the codes did not step as planned")

    switch_on = (measured[(12, 0)][1] + measured[(12, 1)][1]) / 2
    if not switch_on > 0:
        raise RecordError(f"the switch on-resistance reads {switch_on:.4g} ohm")
    return {
        "weight_12_over_5": weight,
        "switch_on_ohm": switch_on,
        "unit_gm_ms": 1e3 * conductance[5] / 5,
    }


def run(directory):
    check_log(read_log(directory))
    return figures(read_record(os.path.join(directory, "record.txt"), COLUMNS))


def main():
    return report("mixdac.weights", run, ".5g")


if __name__ == "__main__":
    sys.exit(main())
