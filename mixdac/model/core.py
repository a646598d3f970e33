from dataclasses import dataclass

import numpy as np

from mixdac import sequence
from mixdac.post import RecordError, read_record

PERIOD = 5e-9
GATE_OFFSET = 10e-3
COLUMNS = ("time", "ia", "ib", "gate_a", "gate_b", "ramp", "p_difference", "n_difference", "common", "differential")
LINES = sequence.LINES

# (code, sign) of each sequencer cycle, taken by the retiming flip-flops one
# clock edge later: up the staircase with sign 0, both sign edges at code 13,
# and down again
PLAN = ([(0, 0)] + [(code, 0) for code in range(1, LINES + 1)] + [(LINES, 1), (LINES, 0)]
        + [(code, 0) for code in range(LINES - 1, -1, -1)])

# then sign edges at code 5, first with both inputs offset alike and then in
# opposite directions, each offset ramped in within a cycle of its own
EDGE_PLAN = [(5, 0), (5, 0)] + [(5, 1), (5, 0)] * 2 + [(5, 0), (5, 0)] + [(5, 1), (5, 0)] * 2
SCHEDULE = PLAN + EDGE_PLAN
EDGE_PHASES = {"common": range(len(PLAN) + 2, len(PLAN) + 6), "differential": range(len(PLAN) + 8, len(PLAN) + 12)}
STOP = (len(SCHEDULE) + 1) * PERIOD

# share of a clock period at its end over which a level is read
SETTLED = 0.3


@dataclass
class CoreFit:
    conductance: np.ndarray      # G(N), N = 0 .. 13 (S), as sign 0 and 1 see it on average
    gate_load: np.ndarray        # C_g(N) of the core (F)
    delay_on: np.ndarray         # d_on of each line against its clock edge (s)
    delay_off: np.ndarray        # d_off of each line (s)
    sign_rise: float             # sign edge delays (s)
    sign_fall: float
    path_ratio: float            # G at code 13 with sign 1 over G with sign 0
    edge_rise: np.ndarray        # charge into inp and inn at a sign edge per volt on them (F),
    edge_fall: np.ndarray        # in the order inp from inp, inp from inn, inn from inp, inn from inn


def table_lines(plan=SCHEDULE, period=PERIOD):
    """A d_source table that changes its lines half a period after each rising clock edge."""
    names = [f"therm{line}" for line in range(LINES)] + ["sign"]
    half = round(period * 1e12) // 2
    lines = ["* time " + " ".join(names), "0p " + " ".join(["0s"] * (LINES + 1))]
    for cycle, (code, sign) in enumerate(plan):
        bits = sequence.thermometer(code) + [sign]
        lines.append(f"{cycle * round(period * 1e12) + half}p " + " ".join(f"{bit}s" for bit in bits))
    return lines


def edge_of_cycle(cycle, period=PERIOD):
    """The clock edge at which a cycle's code reaches the units."""
    return (cycle + 1) * period


def _level(time, values, edge, period):
    """Mean of values over the last part of the clock period that starts at edge."""
    start, stop = edge + (1 - SETTLED) * period, edge + period
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise RecordError(f"the record has too few points between {start:.4g} and {stop:.4g} s")
    return _integral(time, values, start, stop) / (stop - start)


def _integral(time, values, start, stop):
    """Trapezoidal integral over [start, stop] on the simulator's own points."""
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    points = np.interp(grid, time, values)
    return float(np.sum(0.5 * (points[1:] + points[:-1]) * np.diff(grid)))


def step_instant(time, values, edge, before, after, period=PERIOD):
    """Instant of an ideal step from before to after that carries the same charge
    over the clock period that starts at edge."""
    stop = edge + period
    area = _integral(time, values, edge, stop)
    return stop - (area - before * period) / (after - before) - edge


def edge_charges(record, sign_rise, sign_fall, plan=SCHEDULE, phases=EDGE_PHASES, period=PERIOD):
    """Charge that a sign edge hands to inp and inn per volt on them, rising and falling.

    Each input's current steps where the sign edge moves the units' current; the
    charge beyond that step, over the clock period that starts at the edge, is the
    edge's own. The common offset puts the same voltage on both inputs and the
    differential one opposite voltages, which separates the two columns of each row.
    """
    time = record["time"]
    per_volt = {}
    for phase, cycles in phases.items():
        # the two copies' offsets are opposite, so their difference sees twice the offset
        excitation = {name: 2 * _level(time, record[name], edge_of_cycle(cycles[0], period), period)
                      for name in ("common", "differential")}
        other = "differential" if phase == "common" else "common"
        if not abs(excitation[phase]) > 0 or abs(excitation[other]) > 1e-6 * abs(excitation[phase]):
            raise RecordError(f"the inputs do not hold the {phase} offset alone in its sign edges")
        ramp = _level(time, record["ramp"], edge_of_cycle(cycles[0], period), period)
        if abs(ramp) > 1e-6:
            raise RecordError("the gate offset is not removed before the sign edges at code 5")
        for cycle in cycles:
            (last_code, last_sign), (code, sign) = plan[cycle - 1], plan[cycle]
            if code != last_code or sign == last_sign:
                raise RecordError(f"cycle {cycle} of the plan is not a sign edge")
            edge = edge_of_cycle(cycle, period)
            instant = sign_rise if sign else sign_fall
            for node in ("p", "n"):
                current = record[f"{node}_difference"]
                before = _level(time, current, edge - period, period)
                after = _level(time, current, edge, period)
                charge = _integral(time, current, edge, edge + period) - before * instant - after * (period - instant)
                per_volt.setdefault(("rise" if sign else "fall", node, phase), []).append(charge / excitation[phase])

    matrices = {}
    for direction in ("rise", "fall"):
        rows = []
        for node in ("p", "n"):
            common = np.mean(per_volt[(direction, node, "common")])
            differential = np.mean(per_volt[(direction, node, "differential")])
            # common: v_p = v_n = v; differential: v_p = v, v_n = -v
            rows += [(common + differential) / 2, (common - differential) / 2]
        matrices[direction] = np.array(rows)
    return matrices["rise"], matrices["fall"]


def fit(record, plan=PLAN, period=PERIOD, offset=GATE_OFFSET):
    """Per-code conductance, gate load, edge delays and sign-edge charges from the core bench's record."""
    time = record["time"]
    if time[-1] < edge_of_cycle(len(SCHEDULE) - 1, period) + period * (1 - 1e-6):
        raise RecordError(f"the core record ends at {time[-1]:.4g} s, before the plan does")
    conductance = (record["ia"] - record["ib"]) / (2 * offset)
    charge = np.concatenate([[0.0], np.cumsum(0.5 * (record["gate_a"][1:] + record["gate_a"][:-1]
                                                     - record["gate_b"][1:] - record["gate_b"][:-1])
                                              * np.diff(time))])
    if abs(record["ramp"][0]) > 1e-6 or abs(_level(time, record["ramp"], edge_of_cycle(0, period), period) - 1) > 1e-6:
        raise RecordError("the gate offset is not ramped from 0 to its full value in the first cycle")

    levels = np.array([_level(time, conductance, edge_of_cycle(cycle, period), period) for cycle in range(len(plan))])
    loads = np.array([_level(time, charge, edge_of_cycle(cycle, period), period) for cycle in range(len(plan))]) / (2 * offset)
    least = 0.2 * np.max(np.abs(levels)) / LINES

    rising, falling, sign_edges = {}, {}, {}
    sign_zero = {code: [] for code in range(LINES + 1)}
    sign_one = []
    loads_seen = {code: [] for code in range(LINES + 1)}
    for cycle, (code, sign) in enumerate(plan):
        if sign:
            sign_one.append(levels[cycle])
        else:
            sign_zero[code].append(levels[cycle])
        loads_seen[code].append(loads[cycle])
        if cycle == 0:
            continue

        last_code, last_sign = plan[cycle - 1]
        edge = edge_of_cycle(cycle, period)
        if not abs(levels[cycle] - levels[cycle - 1]) > least:
            raise RecordError(f"the conductance does not step at the clock edge at {edge:.4g} s")
        instant = step_instant(time, conductance, edge, levels[cycle - 1], levels[cycle], period)
        if sign != last_sign and code == last_code:
            sign_edges[sign] = instant
        elif code == last_code + 1 and sign == last_sign:
            rising[last_code] = instant
        elif code == last_code - 1 and sign == last_sign:
            falling[code] = instant

    for name, found in (("rising", rising), ("falling", falling)):
        if sorted(found) != list(range(LINES)):
            raise RecordError(f"the plan does not step every line once {name}")
    if sorted(sign_edges) != [0, 1] or not sign_one:
        raise RecordError("the plan does not hold both sign edges")
    if any(not values for values in sign_zero.values()):
        raise RecordError("the plan does not hold every code with sign 0")

    plain = np.array([np.mean(sign_zero[code]) for code in range(LINES + 1)])
    ratio = float(np.mean(sign_one) / plain[LINES])
    if not -1.5 < ratio < -0.5:
        raise RecordError(f"sign 1 gives {ratio:.3f} times the sign-0 conductance at code 13, not about -1")
    edge_rise, edge_fall = edge_charges(record, sign_edges[1], sign_edges[0], period=period)
    return CoreFit(
        conductance=plain * (1 - ratio) / 2,
        gate_load=np.array([np.mean(loads_seen[code]) for code in range(LINES + 1)]),
        delay_on=np.array([rising[line] for line in range(LINES)]),
        delay_off=np.array([falling[line] for line in range(LINES)]),
        sign_rise=sign_edges[1],
        sign_fall=sign_edges[0],
        path_ratio=ratio,
        edge_rise=edge_rise,
        edge_fall=edge_fall,
    )


def read(path):
    return read_record(path, COLUMNS)
