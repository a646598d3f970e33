"""Convergence and tone-inversion tables of mix25, from a signoff sim of benches/accuracy.toml.

Each run folder holds the post's figures (post.log), the simulator's log with
its count of time points, and the deck, whose time of writing starts the run.
"""

import argparse
import math
import re
import sys
from pathlib import Path

from mixdac.post import RecordError

BASE = "mix25"
CORNERS = ("tt", "ss_hot")
# the tightest setting stands for the converged value
SETTINGS = [("mix25", "reltol 1e-3, xtrtol 7 (CI)"), ("mix25_reltol_5e-4", "reltol 5e-4"),
            ("mix25_reltol_2p5e-4", "reltol 2.5e-4"), ("mix25_xtrtol_3p5", "xtrtol 3.5"),
            ("mix25_reltol_1p25e-4", "reltol 1.25e-4")]
INVERTED = (3, 5)
FIGURES = ("gain_db", "hr3_db", "hr5_db", "hr3_floor_db", "hr5_floor_db")
TOLERANCE_DB = 1.0

_FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
_ROWS = re.compile(r"No\. of Data Rows\s*:\s*(\d+)")


def read_run(folder):
    """Figures, time points and wall minutes of one run folder."""
    folder = Path(folder)
    post, log, deck = folder / "post.log", folder / "run.log", folder / "run.sp"
    for path in (post, log, deck):
        if not path.is_file():
            raise RecordError(f"{path} is missing")
    figures = {}
    for line in post.read_text(errors="replace").splitlines():
        match = _FIGURE.match(line)
        if not match:
            continue
        try:
            figures[match[1]] = float(match[2])
        except ValueError:
            raise RecordError(f"{post}: {line.strip()!r} is not a number") from None
    missing = [name for name in FIGURES if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise RecordError(f"{post} has no figure {', '.join(missing)}")
    rows = _ROWS.findall(log.read_text(errors="replace"))
    if len(rows) != 1:
        raise RecordError(f"{log} does not hold one count of time points")
    minutes = (log.stat().st_mtime - deck.stat().st_mtime) / 60
    return figures | {"points": int(rows[0]), "minutes": minutes}


def collect(root, benches, corners=CORNERS):
    return {(bench, corner): read_run(Path(root) / "spec" / bench / corner) for bench in benches for corner in corners}


def cheapest(runs, settings=SETTINGS, corners=CORNERS, tolerance=TOLERANCE_DB):
    """The setting with the fewest time points whose HR3 and HR5 lie within tolerance of the tightest one at
    every corner. Time points measure the cost, because the wall minutes follow whatever else shared the cores."""
    reference = settings[-1][0]
    fitting = []
    for bench, _ in settings:
        errors = [abs(runs[bench, corner][name] - runs[reference, corner][name])
                  for corner in corners for name in ("hr3_db", "hr5_db")]
        if max(errors) <= tolerance:
            fitting.append((sum(runs[bench, corner]["points"] for corner in corners), bench))
    return min(fitting)[1]


def convergence_table(runs, settings=SETTINGS, corners=CORNERS):
    reference = settings[-1][0]
    lines = ["| Setting | Corner | Gain (dB) | HR3 (dB) | HR5 (dB) | HR3, HR5 less the tightest (dB) | Time points | Minutes |",
             "|---|---|---|---|---|---|---|---|"]
    for bench, label in settings:
        for corner in corners:
            run, tight = runs[bench, corner], runs[reference, corner]
            lines.append(f"| {label} | {corner} | {run['gain_db']:.2f} | {run['hr3_db']:.2f} | {run['hr5_db']:.2f} | "
                         f"{run['hr3_db'] - tight['hr3_db']:+.2f}, {run['hr5_db'] - tight['hr5_db']:+.2f} | "
                         f"{run['points']} | {run['minutes']:.1f} |")
    return lines


def inversion_table(runs, base=BASE, corners=CORNERS):
    """Each harmonic tone inverted in turn (bench BASE_invertN) against BASE; and the largest move of an own bin."""
    lines = ["| Tone inverted | Corner | HR3 (dB) | HR5 (dB) | HR3 change | HR5 change | Own bin's change |",
             "|---|---|---|---|---|---|---|"]
    worst = 0.0
    for harmonic in INVERTED:
        for corner in corners:
            run, reference = runs[f"{base}_invert{harmonic}", corner], runs[base, corner]
            changes = {name: run[name] - reference[name] for name in ("hr3_db", "hr5_db")}
            own = changes[f"hr{harmonic}_db"]
            worst = max(worst, abs(own))
            lines.append(f"| {harmonic} LO | {corner} | {run['hr3_db']:.2f} | {run['hr5_db']:.2f} | "
                         f"{changes['hr3_db']:+.2f} | {changes['hr5_db']:+.2f} | {own:+.2f} |")
    return lines, worst


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mixdac.accuracy",
                                     description="Tabulate the convergence or the tone inversions of mix25.")
    parser.add_argument("table", choices=["convergence", "inversion"])
    parser.add_argument("folder", help="the --out folder of the signoff sim of benches/accuracy.toml")
    parser.add_argument("--base", default=BASE, help="the inversions' reference bench (default mix25)")
    args = parser.parse_args(argv)
    labels = dict(SETTINGS)
    try:
        if args.table == "convergence":
            runs = collect(args.folder, [bench for bench, _ in SETTINGS])
            lines = convergence_table(runs)
            choice = cheapest(runs)
        else:
            runs = collect(args.folder, [args.base] + [f"{args.base}_invert{harmonic}" for harmonic in INVERTED])
            lines, worst = inversion_table(runs, args.base)
    except RecordError as error:
        parser.exit(1, f"mixdac.accuracy: error: {error}\n")
    if args.table == "convergence":
        print("Convergence of mix25 (minutes are the wall time of each run, several runs sharing the cores)")
        print()
        print("\n".join(lines))
        print()
        print(f"fewest time points within {TOLERANCE_DB:g} dB of the tightest at both corners: {labels[choice]}")
    else:
        print(f"Each harmonic tone inverted in turn, against {args.base} at the same corner")
        print()
        print("\n".join(lines))
        print()
        print(f"largest change of an inverted tone's own bin: {worst:.2f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
