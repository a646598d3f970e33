import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from mixdac.model import spice
from mixdac.model.spice import read_table
from mixdac.post import RecordError

UNITS_ON = 13
RESPONSES = ("ota", "feedback", "input", "coupling", "gate", "on", "off", "none", "one", "all")
COLUMNS = ("frequency_hz",) + tuple(f"{name}_{part}" for name in RESPONSES for part in ("re", "im"))

# the ota is fitted up to here, past the band of the lo harmonics that matter
OTA_BAND = (1e3, 100e6)
# a second pole is kept within what the model's 50 ps step integrates
HIGHEST_POLE = 2 * math.pi * 1e9
PASSIVE_BAND = (100e3, 10e6)
# the gate-to-current delay is read over the lo harmonics that the model carries
DELAY_BAND = (10e6, 200e6)
# one pole is kept when it is this close to the data in magnitude (dB) and
# phase (degrees), and two poles must come this close
ONE_POLE = (0.3, 3.0)
TWO_POLES = (3.0, 20.0)


@dataclass
class BasebandFit:
    ota_gain: float
    ota_pole1: float      # rad/s
    ota_pole2: float      # rad/s, 0 for a single pole
    ota_error_db: float   # worst misfit over the band
    ota_error_deg: float
    feedback_r: float
    feedback_c: float
    input_c: float
    coupling: float
    gate_stray: float
    slice_gds: float
    switch_on: float
    gate_delay: float     # gate to the units' current (s)
    x_coupling: float     # gate to x with no unit on (F)


def read(path):
    return read_table(path, COLUMNS)


def responses(record):
    frequency = record["frequency_hz"]
    if np.any(frequency <= 0):
        raise RecordError("the ac record has a frequency that is not positive")
    return frequency, {name: record[f"{name}_re"] + 1j * record[f"{name}_im"] for name in RESPONSES}


def ota_response(frequency, gain, pole1, pole2=0.0):
    s = 2j * math.pi * np.asarray(frequency)
    response = gain / (1 + s / pole1)
    return response / (1 + s / pole2) if pole2 else response


def stage(fit):
    """Numerator and denominator in s of v_out over the commutated current i_inp - i_inn.

    From the model's node equations, (C_bb + C_f) s v_inp = i_inp + (v_bbn - v_inp) / R_f + C_f s v_bbn
    and the same for inn against bbp, with v_out = A(s) (v_inp - v_inn) and bbp = -bbn = v_out / 2:
    v_out / i = A0 / (((C_bb + C_f) s + 1 / R_f)(1 + s/p1)(1 + s/p2) + A0 (1 / R_f + s C_f)).
    """
    conductance = 1 / fit.feedback_r
    ota = np.polymul([1 / fit.ota_pole1, 1.0], [1 / fit.ota_pole2, 1.0] if fit.ota_pole2 else [1.0])
    node = np.polymul([fit.input_c + fit.feedback_c, conductance], ota)
    return np.array([fit.ota_gain]), np.polyadd(node, fit.ota_gain * np.array([fit.feedback_c, conductance]))


def transimpedance(fit, frequency):
    """The stage's v_out over i_inp - i_inn at each frequency (ohm, complex)."""
    numerator, denominator = stage(fit)
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    return np.polyval(numerator, s) / np.polyval(denominator, s)


def _misfit(frequency, data, model):
    ratio = model / data
    return float(np.max(np.abs(20 * np.log10(np.abs(ratio))))), float(np.max(np.abs(np.angle(ratio, deg=True))))


def fit_ota(frequency, data, band=OTA_BAND):
    """A0 / ((1 + s/p1)(1 + s/p2)) fitted to the loaded open-loop gain; one pole where it serves."""
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 10:
        raise RecordError("the ac record holds too few points in the ota's band")
    frequency, data = frequency[inside], data[inside]
    if np.real(data[0]) <= 0 or abs(np.angle(data[0], deg=True)) > 10:
        raise RecordError(f"the ota's gain at {frequency[0]:g} Hz is {data[0]:.4g}, not a positive real number")
    gain = abs(data[0])
    crossing = frequency[np.argmin(np.abs(np.angle(data, deg=True) + 45))]

    def residual(values, poles):
        model = ota_response(frequency, *np.exp(values[:1 + poles]))
        error = np.log(model / data)
        return np.concatenate([error.real, error.imag])

    start = np.log([gain, 2 * math.pi * crossing, min(2 * math.pi * 100 * gain * crossing, 0.5 * HIGHEST_POLE)])
    single = least_squares(residual, start[:2], args=(1,))
    double = least_squares(residual, start, args=(2,),
                           bounds=([-np.inf, -np.inf, -np.inf], [np.inf, math.log(HIGHEST_POLE), math.log(HIGHEST_POLE)]))
    one = _misfit(frequency, data, ota_response(frequency, *np.exp(single.x)))
    if one[0] <= ONE_POLE[0] and one[1] <= ONE_POLE[1]:
        return (*np.exp(single.x), 0.0, *one)
    values = np.exp(double.x)
    values[1:] = np.sort(values[1:])
    two = _misfit(frequency, data, ota_response(frequency, *values))
    if two[0] > TWO_POLES[0] or two[1] > TWO_POLES[1]:
        raise RecordError(f"two poles miss the ota's gain by up to {two[0]:.2f} dB and {two[1]:.1f} degrees")
    return (*values, *two)


def _conductance_and_capacitance(frequency, admittance, band=PASSIVE_BAND):
    """G + j w C fitted over a band (least squares on the imaginary part)."""
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 3:
        raise RecordError("the ac record holds too few points in the passives' band")
    omega, values = 2 * math.pi * frequency[inside], admittance[inside]
    capacitance = float(np.sum(omega * values.imag) / np.sum(omega ** 2))
    return float(np.mean(values.real)), capacitance


def delay(frequency, transconductance, band=DELAY_BAND):
    """Delay of a transconductance, from its phase against its lowest-frequency value."""
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 3:
        raise RecordError("the ac record holds too few points in the delay's band")
    if not abs(transconductance[0]) > 0:
        raise RecordError("a gate transconductance run reads no current")
    omega = 2 * math.pi * frequency[inside]
    phase = np.unwrap(np.angle(transconductance[inside] / transconductance[0]))
    return float(-np.sum(omega * phase) / np.sum(omega ** 2))


def fit(record, units=UNITS_ON):
    frequency, data = responses(record)
    gain, pole1, pole2, error_db, error_deg = fit_ota(frequency, data["ota"])

    conductance, feedback_c = _conductance_and_capacitance(frequency, data["feedback"])
    if conductance <= 0 or feedback_c <= 0:
        raise RecordError("the feedback network's admittance is not that of R_f in parallel with C_f")
    _, both = _conductance_and_capacitance(frequency, -data["input"])
    _, coupling = _conductance_and_capacitance(frequency, data["coupling"])
    _, gate = _conductance_and_capacitance(frequency, -data["gate"])

    # lowest frequency, where the slices' drain capacitance is negligible
    off = -data["off"][0]
    on = -data["on"][0]
    if off.real <= 0 or on.real <= 0:
        raise RecordError("the slice conductance runs read no conductance")
    switch_on = 0.5 / off.real
    slices = 1 / (1 / on - switch_on)

    # gate to x: a coupling that every unit has, and the on units' delayed current
    _, x_coupling = _conductance_and_capacitance(frequency, data["none"], DELAY_BAND)
    first, last = (delay(frequency, data[name] - data["none"]) for name in ("one", "all"))
    result = BasebandFit(
        ota_gain=gain, ota_pole1=pole1, ota_pole2=pole2, ota_error_db=error_db, ota_error_deg=error_deg,
        feedback_r=1 / conductance, feedback_c=feedback_c, input_c=both - feedback_c,
        coupling=coupling, gate_stray=gate - coupling,
        slice_gds=slices.real / units, switch_on=switch_on, gate_delay=(first + last) / 2, x_coupling=x_coupling,
    )
    for name in ("feedback_r", "feedback_c", "input_c", "coupling", "slice_gds", "switch_on"):
        if not getattr(result, name) > 0:
            raise RecordError(f"the fitted {name} is {getattr(result, name):.4g}, not positive")
    if not 0 < first < 0.5e-9 or not 0 < last < 0.5e-9 or abs(first - last) > 0.5 * max(first, last):
        raise RecordError(f"the gate-to-current delay reads {first:.4g} s with one unit and {last:.4g} s with all on")
    if not x_coupling > 0:
        raise RecordError(f"the gate's coupling to x fits as {x_coupling:.4g} F")
    if result.gate_stray < 0:
        raise RecordError(f"the gate's load outside the core fits as {result.gate_stray:.4g} F, below zero")
    return result


def fit_in_run(directory):
    """The fit at a deck run's own corner: the baseband bench with the run's header and cells.

    The header is every line of the run's run.sp before it includes cells.spice,
    and the bench runs in the folder baseband/ of the run.
    """
    directory = Path(directory)
    deck, cells = directory / "run.sp", directory / "cells.spice"
    for path in (deck, cells):
        if not path.is_file():
            raise RecordError(f"{path} is missing")
    lines = deck.read_text(errors="replace").splitlines()
    ends = [number for number, line in enumerate(lines) if line.strip().lower() == ".include cells.spice"]
    if not ends:
        raise RecordError(f"{deck} does not include cells.spice")
    folder = directory / "baseband"
    folder.mkdir(exist_ok=True)
    header = folder / "header.spice"
    # the first line of run.sp is its title
    header.write_text("\n".join(lines[1:ends[0]]) + "\n")
    bench = spice.write_deck(spice.BENCHES / "model_baseband.sp", folder, header, cells)
    spice.run(bench, folder)
    return fit(read(folder / "response.txt"))
