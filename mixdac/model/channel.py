import math

import numpy as np

from mixdac.post import RecordError, read_record, resample

COLUMNS = ("time", "bbp", "bbn")
TONE = 937.5e3
LEVEL = 10e-3
LO_PERIOD = 40e-9
# the fit window is under half a period of the tone, which a fit with a drift
# term could not resolve, so the fit has an offset alone. the output is first
# averaged over each lo period, which takes out the lo harmonics whose phase at
# the window's ends would otherwise leak into so short a fit.
START = 0.3e-6
STOP = START + 12 * LO_PERIOD
# the transistor run, with room for the average at the window's end
RUN = STOP + LO_PERIOD
GRID = 50e-12


def sine_fit(time, values, frequency, start, stop, average=LO_PERIOD, step=GRID):
    """Amplitude of a sine at a known frequency over [start, stop), fitted with an offset
    to the record's running average over one period of average."""
    width = int(round(average / step))
    grid, resampled = resample({"time": time, "values": values}, start - 0.5 * width * step,
                               stop + 0.5 * width * step, step)
    smooth = np.convolve(resampled["values"], np.ones(width) / width, mode="valid")
    centres = grid[:len(smooth)] + 0.5 * (width - 1) * step
    phase = 2 * math.pi * frequency * centres
    basis = np.column_stack([np.ones(len(centres)), np.cos(phase), np.sin(phase)])
    coefficients, *_ = np.linalg.lstsq(basis, smooth, rcond=None)
    # the running average's own response at the tone
    response = np.sinc(frequency * width * step)
    return float(math.hypot(coefficients[1], coefficients[2]) / response)


def gain_db(record, start=START, stop=STOP, tone=TONE, level=LEVEL):
    output = sine_fit(record["time"], record["bbp"] - record["bbn"], tone, start, stop)
    if not output > 0:
        raise RecordError("the channel's output holds no baseband tone")
    return 20 * math.log10(output / level)


def read(path):
    return read_record(path, COLUMNS)
