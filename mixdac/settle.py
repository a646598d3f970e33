"""Start-up settling of the slice gate bias and the baseband common mode.

The gate bias g is judged against vcm, which it must track, and the common
mode against its own final value. A signal whose LO-period average still
drifts over the last part of the record is not settled, however close it
ends to its own final value, because a slow tail looks flat in a short record.
The reference current into iref is recorded too: its final value, and the
time at which it first reaches 90 % of that.
"""

import os
import sys

import numpy as np

from mixdac.post import RecordError, check_log, read_log, read_record, report, resample

BAND = 10e-3
LO_PERIOD = 40e-9
FINAL_SPAN = 0.5e-6
STEP = 1e-9
RESET_RELEASE = 1e-6


def smoothed(time, values, average=LO_PERIOD):
    start, stop = time[0], time[-1]
    grid, resampled = resample({"time": time, "values": values}, start, stop, STEP)
    width = int(round(average / STEP))
    if width < 1 or len(grid) < 2 * width:
        raise RecordError("the record is too short to average over an LO period")
    smooth = np.convolve(resampled["values"], np.ones(width) / width, mode="valid")
    return grid[:len(smooth)] + average / 2, smooth


def settle_time(time, values, band=BAND, final_span=FINAL_SPAN, target=None):
    """Time after which the LO-period average stays within band of its final value.

    With target given, the final value is target (an error signal against a
    reference) and must itself be reached.
    """
    centres, smooth = smoothed(time, values)
    stop = time[-1]
    last = centres >= stop - final_span
    if np.count_nonzero(last) < 2:
        raise RecordError("the record holds no final span")

    # a tail as slow as twice the record would still move this far
    slope = np.polyfit(centres[last], smooth[last], 1)[0]
    if abs(slope) * 2 * (stop - time[0]) > band:
        raise RecordError(f"still drifting by {slope * 1e-3:.3g} mV/us at the end of the record")

    final = float(np.mean(smooth[last]))
    goal = final if target is None else target
    outside = np.nonzero(np.abs(smooth - goal) > band)[0]
    if not len(outside):
        return 0.0, final
    settled = centres[outside[-1]] + STEP
    if settled > stop - final_span:
        raise RecordError(f"not settled within {band * 1e3:g} mV before the last {final_span * 1e6:g} us of the record")
    return settled, final


def sign_edges(time, sign, threshold):
    """Times at which the sign line crosses threshold upwards."""
    high = sign > threshold
    rising = np.nonzero(~high[:-1] & high[1:])[0]
    return time[rising + 1]


def check_sequencer(time, sign, supply, release=RESET_RELEASE, lo_period=LO_PERIOD, span=FINAL_SPAN):
    """The sign line stays low in reset and toggles at the lo rate by the final span.

    A sequencer that never left reset, or never ran, would leave the channel
    idle, and the bias would settle as well as ever.
    """
    edges = sign_edges(time, sign, supply / 2)
    if np.any(edges < release):
        raise RecordError(f"the sign line rose at {edges[0] * 1e6:.3g} us, while reset was held")
    stop = time[-1]
    late = np.count_nonzero(edges >= stop - span)
    expected = span / lo_period
    if abs(late - expected) > 1:
        raise RecordError(f"the sign line rose {late} times in the last {span * 1e6:g} us, not {expected:g}")


def reference(time, current, final_span=FINAL_SPAN):
    """Final value of the reference current, and the time it first reaches 90 % of that."""
    last = time >= time[-1] - final_span
    final = float(np.mean(current[last]))
    if final <= 0:
        raise RecordError(f"the reference current ends at {final * 1e6:.3g} uA: it never arrived")
    return final, float(time[np.argmax(current >= 0.9 * final)])


def crossing(time, values, threshold, rising, after):
    """Time of the first crossing of threshold, rising or falling, from the time after on."""
    later = np.nonzero(time >= after)[0]
    if not len(later):
        raise RecordError(f"the record ends before {after * 1e6:g} us")
    start = later[0]
    above = values[start:] > threshold
    if above[0] == rising:
        raise RecordError(f"a reset line is already {'high' if rising else 'low'} at {after * 1e6:g} us")
    index = np.nonzero(above == rising)[0]
    if not len(index):
        raise RecordError(f"a reset line never {'rises' if rising else 'falls'} after {after * 1e6:g} us")
    i = start + index[0]
    # linear between the samples either side
    return float(time[i - 1] + (threshold - values[i - 1]) * (time[i] - time[i - 1]) / (values[i] - values[i - 1]))


def release_order(time, precharge, bypass, supply, release=RESET_RELEASE):
    """Times at which the input precharge and the gate-bias bypass open after reset is released.

    precharge is the precharge's enable, high in reset; bypass is the gate of
    the bypass's pmos, low in reset. Both are judged at half the supply, from
    a little before the release.
    """
    before = release - LO_PERIOD
    return crossing(time, precharge, supply / 2, False, before), crossing(time, bypass, supply / 2, True, before)


def figures(record, supply=None):
    if supply is not None:
        check_sequencer(record["time"], record["sign"], supply)
    gate, gate_final = settle_time(record["time"], record["g"] - record["vcm"], target=0.0)
    common, common_final = settle_time(record["time"], record["cm"])
    result = {
        "g_vcm_mv": gate_final * 1e3,
        "cm_final_v": common_final,
        "settle_us": max(gate, common) * 1e6,
    }
    if "iref_i" in record:
        final, rise = reference(record["time"], record["iref_i"])
        result["iref_ua"] = final * 1e6
        result["iref_rise_us"] = rise * 1e6
    if "precharge" in record and supply is not None:
        opened, bypassed = release_order(record["time"], record["precharge"], record["bypass"], supply)
        result["precharge_lead_ns"] = (bypassed - opened) * 1e9
    return result


def run(directory):
    check_log(read_log(directory))
    record = read_record(os.path.join(directory, "record.txt"),
                         ("time", "g", "vcm", "cm", "sign", "supply_v", "iref_i", "precharge", "bypass"))
    return figures(record, supply=float(record["supply_v"][-1]))


def main():
    return report("mixdac.settle", run)


if __name__ == "__main__":
    sys.exit(main())
