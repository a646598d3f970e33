"""Double-sideband noise figure estimate from the noise bench's .noise runs.

ngspice has no periodic noise analysis. The front end is run at the LO with
every unit on, the baseband stage at the baseband with the core as its source,
and the two are combined with the weights of the LO. With w(t) the signed
number of units on (the code, with the LO's sign), <.> a mean over whole LO
periods and w_1 the amplitude of w at the LO, the output noise at the baseband
is made of

    N_s   the source's noise at the output, per unit squared
    N_g   other noise that every unit shares (R_bias and the replica of the
          self-bias, which reach the units through g and vcm), per unit squared
    N_u   each unit's own noise, per unit
    N_bb  the baseband stage's noise, referred to the current at x

and the estimate is

    wanted = N_s w_1^2 / 2                       the source at LO + f and LO - f
    added  = (N_s + N_g) <w^2> + N_u <|w|> + N_bb
    F_dsb  = added / wanted

Noise on g drives every unit that is on at once, so it adds up coherently
across the units and is weighted by <w^2>, as the source's is; each unit's own
noise is independent of the other units' and is weighted by the mean number
on, <|w|>. A noiseless mixer driven by a pure sine LO has <w^2> = w_1^2 / 2 and
F = 1 (0 dB); a hard-switched one, w = +-1, has w_1 = 4 / pi and F = pi^2 / 8
(0.91 dB). The front-end run holds all 13 units on, so it gives N_s and N_g
as its powers over 13^2 and N_u as its power over 13. The estimate is made for
the 25 MHz LO and for the 13.56 and 6.78 MHz channels.
"""

import math
import os
import re
import sys
from dataclasses import dataclass

import numpy as np

from mixdac import budget, sequence
from mixdac.post import RecordError, check_operating_point, read_log, read_text, report

UNITS = 13
# sources of the baseband run that belong to the front end, counted at the lo instead
FRONT_END_PARTS = (".xcoreb.", ".xcorec.", ".xbiasb.")
FRONT_END_SOURCE = "rrfb"
# the front-end run's source, its self-bias (shared by every unit), and R_bias within it
SOURCE = "rrf"
SELF_BIAS = "xbias"
GATE_BIAS = "r.xbias.xbias."
PARTS = re.compile(r"(_1overf|_thermal|\.(rs|rg|rd|rbsb|rbps|rbpd|rbpb|rbdb|igs|igd|igb|id|1overf|flicker|shot))$")
LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
# suffix of the front-end run and of its figures, and the channel's tuning word
CHANNELS = (("", budget.LO_WORD), ("_13m56", 4443), ("_6m78", 2222))


@dataclass(frozen=True)
class Lo:
    """Weights of an LO waveform w(t), the signed number of units on."""

    mean_units: float  # <|w|>
    mean_square: float  # <w^2>
    fundamental: float  # w_1, the amplitude of w at the LO

    @classmethod
    def sine(cls, amplitude):
        return cls(2 * amplitude / math.pi, amplitude ** 2 / 2, amplitude)

    @classmethod
    def square(cls, amplitude):
        return cls(amplitude, amplitude ** 2, 4 * amplitude / math.pi)


@dataclass(frozen=True)
class FrontEnd:
    """Output noise of the front end at the LO, per unit (see the module's equations)."""

    source: float  # N_s, per unit squared
    shared: float  # N_g, per unit squared
    units: float  # N_u, per unit


def lo_of_levels(levels, cycles_per_step, held=True):
    """Lo of a waveform given at equal steps over whole periods.

    Step n holds levels[n] from n to n + 1 when held (a clock's zero-order
    hold, whose fundamental the hold's sinc scales), or is the waveform's value
    at n + 1/2 otherwise.
    """
    levels = np.asarray(levels, dtype=float)
    periods = cycles_per_step * len(levels)
    if len(levels) < 3 or abs(periods - round(periods)) > 1e-9 or round(periods) < 1:
        raise ValueError("the levels must span whole periods of the LO")
    phase = 2 * math.pi * cycles_per_step * (np.arange(len(levels)) + 0.5)
    hold = math.sin(math.pi * cycles_per_step) / (math.pi * cycles_per_step) if held else 1.0
    fundamental = 2 * abs(np.mean(levels * np.exp(-1j * phase))) * hold
    return Lo(float(np.mean(np.abs(levels))), float(np.mean(levels ** 2)), float(fundamental))


def lo_of_word(ftw=budget.LO_WORD, cycles=1 << 16):
    """Lo of a tuning word's codes and signs, over every phase of the accumulator."""
    codes, signs = sequence.play(ftw, cycles)
    return lo_of_levels(np.where(signs, -1.0, 1.0) * codes, ftw / 2 ** sequence.PHASE_BITS)


def dsb_noise_figure(front, baseband, lo):
    """F_dsb and the shares of the added noise, from the module's equations."""
    wanted = front.source * lo.fundamental ** 2 / 2
    shared = (front.source + front.shared) * lo.mean_square
    own = front.units * lo.mean_units
    added = shared + own + baseband
    if wanted <= 0:
        raise RecordError("the source makes no noise at the output, so no noise figure can be formed")
    return {"factor": added / wanted, "units": own / added, "baseband": baseband / added}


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


def front_end(values, units=UNITS):
    """FrontEnd of the run with every unit on, and R_bias's share of its noise."""
    powers = device_powers(values)
    if SOURCE not in powers:
        raise RecordError(f"the front-end run has no noise of its source {SOURCE}")
    total = values["onoise_spectrum"] ** 2
    source = powers[SOURCE]
    shared = sum(power for name, power in powers.items() if name.split(".")[1:2] == [SELF_BIAS])
    gate_bias = sum(power for name, power in powers.items() if name.startswith(GATE_BIAS))
    own = total - source - shared
    return FrontEnd(source / units ** 2, shared / units ** 2, own / units), gate_bias / total


def baseband_noise(values, gain):
    """The baseband stage's own output noise, referred to the current at x."""
    powers = device_powers(values)
    output = sum(power for name, power in powers.items()
                 if name != FRONT_END_SOURCE and not any(part in "." + name for part in FRONT_END_PARTS))
    # the test current enters inp and leaves inn, twice the x current that gives the same output
    return output / (gain / 2) ** 2


def noise_figure(front, front_gain, base, base_gain, lo=None):
    """front and base: 'name = value' of each run; gains: |i_x / v_rf| and |v_od / i_in|; lo: Lo or a tuning word."""
    lo = lo_of_word(budget.LO_WORD if lo is None else lo) if not isinstance(lo, Lo) else lo
    parts, rbias_share = front_end(front)
    estimate = dsb_noise_figure(parts, baseband_noise(base, base_gain), lo)
    return {
        "nf_dsb_db": 10 * math.log10(estimate["factor"]),
        "front_units_share": estimate["units"],
        "baseband_share": estimate["baseband"],
        "unit_gm_ms": 1e3 * front_gain / UNITS,
        "rbias_share": rbias_share,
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
