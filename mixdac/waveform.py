"""Harmonic rejection of the core's effective conversion waveform.

The core bench holds the gate of one core copy 10 mV above vcm and of the other
10 mV below, and senses the commutated current of each. Their difference over
twice the offset is the conversion transconductance L(t) = g_u N(t) s(t).
"""

import math
import os
import sys

from mixdac.post import RecordError, amplitude, check_operating_point, read_log, read_record, report, resample

GATE_OFFSET = 10e-3
LO = 25e6
START = 40e-9
PERIODS = 2
STEP = 5e-12


def figures(record, lo=LO, start=START, periods=PERIODS, offset=GATE_OFFSET):
    stop = start + periods / lo
    grid, values = resample(record, start, stop, STEP)
    conversion = (values["ia"] - values["ib"]) / (2 * offset)
    first, third, fifth = (amplitude(grid, conversion, harmonic * lo) for harmonic in (1, 3, 5))
    if first <= 0:
        raise RecordError("the conversion waveform has no fundamental")
    result = {
        "gm_ms": 1e3 * first,
        "hr3_db": 20 * math.log10(first / third) if third > 0 else math.inf,
        "hr5_db": 20 * math.log10(first / fifth) if fifth > 0 else math.inf,
    }
    result["hr_db"] = min(result["hr3_db"], result["hr5_db"])
    return result


def run(directory):
    check_operating_point(read_log(directory))
    return figures(read_record(os.path.join(directory, "record.txt"), ("time", "ia", "ib", "vcm")))


def main():
    return report("mixdac.waveform", run, ".4f")


if __name__ == "__main__":
    sys.exit(main())
