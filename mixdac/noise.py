"""Double-sideband noise figure estimate from the noise bench's .noise runs.

ngspice has no periodic noise analysis. The front end is run at the LO with
every unit on, the baseband stage at the baseband with the core as its source,
and the two are combined with the code weights of that LO: the source's share
grows with N squared, the units' own noise with N. The estimate is made for the
25 MHz LO and for the 13.56 and 6.78 MHz channels.
"""

import math
import os
import re
import sys

import numpy as np

from mixdac import budget, sequence
from mixdac.post import RecordError, check_operating_point, read_log, read_text, report

UNITS = 13
# sources of the baseband run that belong to the front end, counted at the lo instead
FRONT_END_PARTS = (".xcoreb.", ".xcorec.", ".xbiasb.")
FRONT_END_SOURCE = "rrfb"
GATE_BIAS = "r.xbias.xbias."
PARTS = re.compile(r"(_1overf|_thermal|\.(rs|rg|rd|rbsb|rbps|rbpd|rbpb|rbdb|igs|igd|igb|id|1overf|flicker|shot))$")
LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
# suffix of the front-end run and of its figures, and the channel's tuning word
CHANNELS = (("", budget.LO_WORD), ("_13m56", 4443), ("_6m78", 2222))


def read_values(path):
    values = {}
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise RecordError(f"{path} line {number} is not 'name = value'")
        try:
            value = float(match[2])
        except ValueError:
            raise RecordError(f"{path} line {number}: {match[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise RecordError(f"{path} line {number}: {match[2]!r} is not finite")
        values[match[1]] = value
    return values


def need(values, name, path):
    if name not in values:
        raise RecordError(f"{path} has no {name}")
    return values[name]


def device_powers(values):
    """Output noise power of each device, its parts left out."""
    powers = {}
    for name, value in values.items():
        if name.startswith(("onoise.", "onoise_")) and name != "onoise_spectrum" and not PARTS.search(name):
            powers[name[len("onoise."):]] = value ** 2
    total = values.get("onoise_spectrum", 0.0) ** 2
    if not powers or abs(sum(powers.values()) - total) > 0.01 * total:
        raise RecordError("the devices' noise does not add up to onoise_spectrum")
    return powers


def code_weights(ftw=budget.LO_WORD, cycles=1 << 15):
    """Mean units on, mean square and fundamental amplitude (units) of a tuning word's codes.

    The fundamental is taken at the LO over whole periods of the accumulator,
    with the clock's zero-order hold.
    """
    codes, signs = sequence.play(ftw, cycles)
    levels = np.where(signs, -1.0, 1.0) * codes
    ratio = ftw / 2 ** sequence.PHASE_BITS
    phase = 2 * math.pi * ratio * (np.arange(cycles) + 0.5)
    hold = math.sin(math.pi * ratio) / (math.pi * ratio)
    fundamental = 2 * abs(np.mean(levels * np.exp(-1j * phase))) * hold
    return float(np.mean(codes)), float(np.mean(codes ** 2)), float(fundamental)


def noise_figure(front, front_gain, base, base_gain, ftw=budget.LO_WORD):
    """front and base: 'name = value' of each run; gains: |i_x / v_rf| and |v_od / i_in|."""
    front_powers = device_powers(front)
    source = front_powers["rrf"]
    total = front["onoise_spectrum"] ** 2
    gate_bias = sum(power for name, power in front_powers.items() if name.startswith(GATE_BIAS))
    source_unit = source / UNITS ** 2
    own_unit = (total - source) / UNITS

    powers = device_powers(base)
    baseband = sum(power for name, power in powers.items()
                   if name != FRONT_END_SOURCE and not any(part in "." + name for part in FRONT_END_PARTS))
    # the test current enters inp and leaves inn, twice the x current that gives the same output
    baseband /= (base_gain / 2) ** 2

    mean_units, mean_square, fundamental = code_weights(ftw)
    wanted = source_unit * fundamental ** 2 / 2
    added = source_unit * mean_square + own_unit * mean_units + baseband
    return {
        "nf_dsb_db": 10 * math.log10(added / wanted),
        "front_units_share": own_unit * mean_units / added,
        "baseband_share": baseband / added,
        "unit_gm_ms": 1e3 * front_gain / UNITS,
        "rbias_share": gate_bias / total,
    }


def run(directory):
    check_operating_point(read_log(directory))
    base_files = {name: os.path.join(directory, f"{name}.txt") for name in ("base", "base_gain")}
    base = {name: read_values(path) for name, path in base_files.items()}
    base_gain = need(base["base_gain"], "base_gain", base_files["base_gain"])
    need(base["base"], "onoise_spectrum", base_files["base"])

    result = {}
    for suffix, ftw in CHANNELS:
        front_file = os.path.join(directory, f"front{suffix}.txt")
        gain_file = os.path.join(directory, f"front_gain{suffix}.txt")
        front = read_values(front_file)
        front_gain = need(read_values(gain_file), "front_gain", gain_file)
        need(front, "onoise_spectrum", front_file)
        if front_gain <= 0 or base_gain <= 0:
            raise RecordError("a gain of the noise runs is not positive")
        channel = noise_figure(front, front_gain, base["base"], base_gain, ftw)
        if not suffix:
            result.update(channel)
        else:
            result[f"nf_dsb{suffix}_db"] = channel["nf_dsb_db"]
            result[f"rbias_share{suffix}"] = channel["rbias_share"]
    return result


def main():
    return report("mixdac.noise", run)


if __name__ == "__main__":
    sys.exit(main())
