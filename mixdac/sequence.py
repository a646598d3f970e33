import argparse
import math
import sys
import textwrap

import numpy as np

PHASE_BITS = 16
PHASE_MASK = (1 << PHASE_BITS) - 1
START_PHASE = 0x1000
LINES = 13
CLOCK_PERIOD_PS = 5000

TABLE = tuple(
    math.floor(LINES * math.sin((i + 0.5) / 256 * math.pi / 2) + 0.5) for i in range(256)
)


def check_word(ftw):
    if isinstance(ftw, (bool, np.bool_)) or not isinstance(ftw, (int, np.integer)):
        raise ValueError(f"tuning word must be an integer, got {ftw!r} ({type(ftw).__name__})")
    if not 0 <= ftw <= PHASE_MASK:
        raise ValueError(f"tuning word {ftw} is outside 0..{PHASE_MASK}")
    return int(ftw)


def _check_count(name, value, minimum):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{name} must be an integer, got {value!r}")
    if value < minimum:
        raise ValueError(f"{name} must be at least {minimum}, got {value}")
    return int(value)


def word_changes(ftw):
    """Normalise a tuning word, or a list of (cycle, ftw) changes, to a checked list."""
    changes = list(ftw) if isinstance(ftw, (list, tuple)) else [(0, ftw)]
    if not changes:
        raise ValueError("the list of tuning-word changes is empty")

    checked = []
    for change in changes:
        if not isinstance(change, (list, tuple)) or len(change) != 2:
            raise ValueError(f"a tuning-word change is (cycle, ftw), got {change!r}")
        cycle = _check_count("change cycle", change[0], 0)
        if checked and cycle <= checked[-1][0]:
            raise ValueError(f"change cycles must increase, got {cycle} after {checked[-1][0]}")
        checked.append((cycle, check_word(change[1])))
    if checked[0][0] != 0:
        raise ValueError("the first tuning word must apply from cycle 0")
    return checked


def lookup(phase):
    """Code and sign played for one accumulator phase."""
    index = (phase >> 6) & 0xFF
    if phase & 0x4000:
        index = 255 - index
    return TABLE[index], (phase >> 15) & 1


def thermometer(code):
    return [1 if code > line else 0 for line in range(LINES)]


def phases(ftw, cycles, reset_cycles=0):
    """Accumulator phase of every cycle, or -1 while reset is held.

    Cycles are counted from the first clock edge of the table, and a change at
    cycle c sets the word used from cycle c on.
    """
    changes = word_changes(ftw)
    cycles = _check_count("cycles", cycles, 1)
    reset_cycles = _check_count("reset_cycles", reset_cycles, 0)
    if reset_cycles > cycles:
        raise ValueError(f"reset_cycles ({reset_cycles}) exceeds cycles ({cycles})")

    schedule = dict(changes)
    out = np.full(cycles, -1, dtype=np.int64)
    word = None
    phase = START_PHASE
    for cycle in range(cycles):
        new_word = schedule.get(cycle, word)
        if cycle < reset_cycles:
            phase = START_PHASE
        elif cycle == reset_cycles or new_word != word:
            # a changed registered word reloads the start phase
            phase = START_PHASE
        else:
            phase = (phase + word) & PHASE_MASK
        word = new_word
        if cycle >= reset_cycles:
            out[cycle] = phase
    return out


def play(ftw, cycles, reset_cycles=0):
    """Per-cycle codes and signs, zero while reset is held."""
    phase_list = phases(ftw, cycles, reset_cycles)
    codes = np.zeros(len(phase_list), dtype=np.int64)
    signs = np.zeros(len(phase_list), dtype=np.int64)
    for cycle, phase in enumerate(phase_list):
        if phase >= 0:
            codes[cycle], signs[cycle] = lookup(int(phase))
    return codes, signs


def _picoseconds(seconds, name):
    if isinstance(seconds, bool) or not isinstance(seconds, (int, float, np.integer, np.floating)):
        raise ValueError(f"{name} must be a number of seconds, got {seconds!r}")
    if not math.isfinite(seconds):
        raise ValueError(f"{name} must be finite, got {seconds!r}")
    picoseconds = round(seconds * 1e12)
    if abs(seconds * 1e12 - picoseconds) > 1e-3:
        raise ValueError(f"{name} must be a whole number of picoseconds, got {seconds!r}")
    return picoseconds


def table_lines(ftw, cycles, first_edge, reset_cycles=0, stagger_ps=0, skew_ps=0):
    """Lines of a d_source table: therm[0] .. therm[12], then sign.

    The outputs of cycle k change half a clock period after rising edge k, and
    the channel's retiming flip-flops take them at edge k + 1. With a stagger,
    line i changes i / 13 of stagger_ps later (the sign line last), and every
    rising change a further skew_ps later.
    """
    first_ps = _picoseconds(first_edge, "first_edge")
    if first_ps < 0:
        raise ValueError(f"first_edge must not be negative, got {first_edge!r}")
    stagger_ps = _check_count("stagger_ps", stagger_ps, 0)
    skew_ps = _check_count("skew_ps", skew_ps, 0)
    if stagger_ps + skew_ps >= CLOCK_PERIOD_PS // 2:
        raise ValueError("stagger and skew must stay within half a clock period")
    codes, signs = play(ftw, cycles, reset_cycles)

    names = [f"therm{line}" for line in range(LINES)] + ["sign"]
    delays = [round(line * stagger_ps / LINES) for line in range(LINES + 1)]
    events = {}
    state = [0] * (LINES + 1)
    for cycle, (code, sign) in enumerate(zip(codes, signs)):
        launch = first_ps + cycle * CLOCK_PERIOD_PS + CLOCK_PERIOD_PS // 2
        if not stagger_ps and not skew_ps:
            events.setdefault(launch, {})
        for line, bit in enumerate(thermometer(int(code)) + [int(sign)]):
            if bit != state[line]:
                events.setdefault(launch + delays[line] + skew_ps * bit, {})[line] = bit
                state[line] = bit

    lines = ["* time " + " ".join(names)]
    lines.append("0p " + " ".join(["0s"] * (LINES + 1)))
    state = [0] * (LINES + 1)
    for time_ps in sorted(events):
        for line, bit in events[time_ps].items():
            state[line] = bit
        lines.append(f"{time_ps}p " + " ".join(f"{bit}s" for bit in state))
    return lines


def write_table(path, ftw, cycles, first_edge, reset_cycles=0, command=None, stagger_ps=0, skew_ps=0):
    lines = table_lines(ftw, cycles, first_edge, reset_cycles, stagger_ps, skew_ps)
    if command:
        # wrap long commands, because d_source reads at most 200 characters a line
        made_by = textwrap.wrap("made by: " + command, 150, break_on_hyphens=False)
        lines[:0] = ["* " + part for part in made_by]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def _word(text):
    try:
        return int(text, 0)
    except ValueError:
        raise argparse.ArgumentTypeError(f"tuning word must be an integer, got {text!r}")


def _change(text):
    try:
        cycle, word = text.split(":")
        return int(cycle, 0), int(word, 0)
    except ValueError:
        raise argparse.ArgumentTypeError(f"expected CYCLE:FTW, got {text!r}")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m mixdac.sequence",
        description="Write the d_source table that plays the sequencer's code lines.",
    )
    parser.add_argument("--ftw", type=_word, required=True,
                        help="tuning word from cycle 0")
    parser.add_argument("--change", type=_change, action="append", default=[],
                        metavar="CYCLE:FTW", help="a later tuning word (repeatable)")
    parser.add_argument("--cycles", type=int, required=True, help="clock cycles in the table")
    parser.add_argument("--reset-cycles", type=int, default=0, help="cycles held in reset")
    parser.add_argument("--first-edge", type=float, required=True,
                        help="time of the first rising clock edge (s)")
    parser.add_argument("--stagger-ps", type=int, default=0,
                        help="spread of the lines' change times, sign line last (ps)")
    parser.add_argument("--skew-ps", type=int, default=0, help="extra delay of every rising change (ps)")
    parser.add_argument("--out", required=True, help="table to write")
    args = parser.parse_args(argv)

    ftw = [(0, args.ftw)] + args.change if args.change else args.ftw
    command = "python3 -m mixdac.sequence " + " ".join(sys.argv[1:] if argv is None else argv)
    try:
        write_table(args.out, ftw, args.cycles, args.first_edge, args.reset_cycles, command,
                    args.stagger_ps, args.skew_ps)
    except ValueError as error:
        parser.exit(1, f"mixdac.sequence: error: {error}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
