import argparse
import sys
from collections import namedtuple

import numpy as np

from mixdac import sequence

# one reference run each: reset cycles, cycles after release, and the word
# changes as (cycle after release, word)
Segment = namedtuple("Segment", "name reset cycles words")

RETUNE_CYCLE = 4560


def random_retunes(seed, cycles, longest=64):
    rng = np.random.default_rng(seed)
    words, cycle = [], 0
    while cycle < cycles:
        words.append((cycle, int(rng.integers(0, 65536))))
        cycle += int(rng.integers(1, longest + 1))
    return words


# stimulus, in order; each segment after the first asserts reset in mid-run
SEGMENTS = (
    Segment("5 MHz", 8, 400, [(0, 1638)]),
    Segment("6.78 MHz", 8, 400, [(0, 2222)]),
    Segment("13.56 MHz", 8, 300, [(0, 4443)]),
    Segment("25 MHz", 8, 64, [(0, 8192)]),
    Segment("retune 13.56 to 25 MHz", 8, RETUNE_CYCLE + 200, [(0, 4443), (RETUNE_CYCLE, 8192)]),
    Segment("25 MHz after a one-cycle reset", 1, 40, [(0, 8192)]),
    Segment("zero word", 6, 40, [(0, 0)]),
    Segment("full-scale word", 2, 200, [(0, 65535)]),
    Segment("carries between the halves", 4, 480, [
        (0, 0x00FF), (60, 0x0100), (120, 0x0101), (180, 0x7FFF),
        (240, 0x8000), (300, 0x80FF), (360, 0xFF01), (361, 0x00FF), (420, 0x00FF)]),
    Segment("word 0 then 65535", 3, 120, [(0, 0), (40, 65535), (80, 0)]),
    Segment("random retunes", 5, 1500, random_retunes(1, 1500)),
)


def reference_changes(segment):
    """The segment's words as the reference's change list, counted from its first reset cycle."""
    changes = [(0, segment.words[0][1])]
    for cycle, word in segment.words:
        if cycle > 0:
            changes.append((segment.reset + cycle, word))
    return changes


def segment_rows(segment):
    """(rst_n, ftw, code, sign) of every cycle of one segment."""
    changes = reference_changes(segment)
    total = segment.reset + segment.cycles
    codes, signs = sequence.play(changes, total, segment.reset)

    schedule = dict(changes)
    rows, word = [], None
    for cycle in range(total):
        word = schedule.get(cycle, word)
        rst_n = 0 if cycle < segment.reset else 1
        rows.append((rst_n, word, int(codes[cycle]), int(signs[cycle])))
    return rows


def rows(segments=SEGMENTS):
    if not segments or segments[0].reset < 1:
        raise ValueError("the vectors must start in reset")
    out = []
    for segment in segments:
        out.extend(segment_rows(segment))
    return out


def format_row(row):
    rst_n, word, code, sign = row
    lines = "".join(str(bit) for bit in reversed(sequence.thermometer(code)))
    return f"{rst_n} {word} {lines} {sign}"


def write_vectors(path, segments=SEGMENTS, command=None):
    text = ["# rst_n ftw therm[12:0] sign, one line for each clock cycle"]
    if command:
        text.append("# made by: " + command)
    start = 0
    for segment in segments:
        stop = start + segment.reset + segment.cycles - 1
        text.append(f"# cycles {start} to {stop}: {segment.name}, reset for {segment.reset}")
        start = stop + 1
    text.extend(format_row(row) for row in rows(segments))
    with open(path, "w") as handle:
        handle.write("\n".join(text) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m mixdac.vectors",
        description="Write the sequencer bench's vectors from the reference sequence.",
    )
    parser.add_argument("--out", required=True, help="vector file to write")
    args = parser.parse_args(argv)

    command = "python3 -m mixdac.vectors " + " ".join(sys.argv[1:] if argv is None else argv)
    try:
        write_vectors(args.out, command=command)
    except (OSError, ValueError) as error:
        parser.exit(1, f"mixdac.vectors: error: {error}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
