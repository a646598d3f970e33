"""Sign-off figures of the sequencer's OpenROAD flow, read from its reports."""

import math
import re
import sys
from pathlib import Path

TIMING_CORNERS = ("ss_100C_1v60", "ss_n40C_1v60", "ff_n40C_1v95")
POWER_CORNER = "tt_025C_1v80"
STAGE_PATH = Path("sky130hd", "sequencer", "base")

SUMMARY_KEYS = ("corner", "period_ns", "setup_slack_ns", "hold_slack_ns", "area_um2", "cells")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# OpenSTA reports a slack of 1e30 s where no constrained path ends
NO_PATH_NS = 1e6


class FlowError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def number(text, what):
    if not re.fullmatch(NUMBER, text):
        raise FlowError(f"{what} is not a number: {text!r}")
    value = float(text)
    if not math.isfinite(value):
        raise FlowError(f"{what} is not finite: {text!r}")
    return value


def parse_sta_report(text):
    """Summary and total power of one corner's report from flow/sta.tcl."""
    lines = text.splitlines()
    if "" not in lines:
        raise FlowError("the timing report has no power section")
    summary = lines[:lines.index("")]

    found = {}
    for line in summary:
        match = re.fullmatch(r"(\w+) (\S+)", line)
        if not match or match[1] not in SUMMARY_KEYS:
            raise FlowError(f"unexpected line in the timing summary: {line!r}")
        if match[1] in found:
            raise FlowError(f"{match[1]} appears twice in the timing summary")
        found[match[1]] = match[2]
    missing = [key for key in SUMMARY_KEYS if key not in found]
    if missing:
        raise FlowError(f"the timing summary lacks {', '.join(missing)}")

    report = {"corner": found["corner"]}
    for key in ("period_ns", "setup_slack_ns", "hold_slack_ns", "area_um2"):
        report[key] = number(found[key], key)
    if not re.fullmatch(r"\d+", found["cells"]):
        raise FlowError(f"cells is not a count: {found['cells']!r}")
    report["cells"] = int(found["cells"])

    if report["period_ns"] <= 0:
        raise FlowError(f"clock period {report['period_ns']} ns")
    for key in ("setup_slack_ns", "hold_slack_ns"):
        if abs(report[key]) >= NO_PATH_NS:
            raise FlowError(f"{key} of {report[key]:g} ns: no constrained path")
    if report["area_um2"] <= 0 or report["cells"] == 0:
        raise FlowError("the routed netlist holds no cells")

    report["power_mw"] = parse_power(lines[len(summary):])
    return report


def parse_power(lines):
    """Total power in mW from the Total row of OpenSTA's report_power."""
    totals = [line for line in lines if line.startswith("Total")]
    if len(totals) != 1:
        raise FlowError(f"expected one Total row in the power report, found {len(totals)}")
    match = re.fullmatch(rf"Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%", totals[0].strip())
    if not match:
        raise FlowError(f"unreadable power total: {totals[0]!r}")
    internal, switching, leakage, total = (number(part, "power") for part in match.groups())
    if total <= 0 or not math.isclose(internal + switching + leakage, total, rel_tol=1e-3):
        raise FlowError(f"power total {total:g} W does not add up")
    return total * 1e3


def parse_route_log(text):
    """Violations left by the last detailed routing pass of the route log."""
    counts = list(re.finditer(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text))
    if not counts:
        raise FlowError("the route log holds no violation count")
    if "[INFO DRT-0198] Complete detail routing." not in text[counts[-1].end():]:
        raise FlowError("the last detailed routing pass did not complete")
    if re.search(r"^\[ERROR", text, re.M):
        raise FlowError("the route log holds an error")
    return int(counts[-1][1])


def parse_drc_report(text):
    return len(re.findall(r"^\s*violation type:", text, re.M))


def parse_sdc_period(text, clock="clk"):
    periods = re.findall(rf"^create_clock\b.*-name {clock}\b.*-period ({NUMBER})", text, re.M)
    if len(periods) != 1:
        raise FlowError(f"expected one create_clock for {clock} in the flow's SDC, found {len(periods)}")
    return number(periods[0], "clock period")


def worst(reports, key):
    """Smallest value of key over the corners, and its corner."""
    if not reports:
        raise FlowError("no corner to take the worst of")
    corner = min(reports, key=lambda name: reports[name][key])
    return reports[corner][key], corner


def collect(work):
    work = Path(work)
    results = work / "results" / STAGE_PATH

    reports = {}
    for corner in (*TIMING_CORNERS, POWER_CORNER):
        report = parse_sta_report(read_text(work / "sta" / f"{corner}.rpt"))
        if report["corner"] != corner:
            raise FlowError(f"the report for {corner} is of {report['corner']}")
        reports[corner] = report

    # the timer must have used the flow's clock
    period = parse_sdc_period(read_text(results / "6_1_fill.sdc"))
    for corner, report in reports.items():
        if not math.isclose(report["period_ns"], period, abs_tol=1e-4):
            raise FlowError(f"{corner} was timed at {report['period_ns']} ns, the flow at {period} ns")

    violations = parse_route_log(read_text(work / "logs" / STAGE_PATH / "5_2_route.log"))
    listed = parse_drc_report(read_text(work / "reports" / STAGE_PATH / "5_route_drc.rpt"))
    if listed != violations:
        raise FlowError(f"the router logged {violations} violations and listed {listed}")

    timing = {corner: reports[corner] for corner in TIMING_CORNERS}
    setup, setup_corner = worst(timing, "setup_slack_ns")
    hold, hold_corner = worst(timing, "hold_slack_ns")
    typical = reports[POWER_CORNER]
    figures = {
        "period_ns": period,
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "violations": violations,
        # OpenSTA's default activity, as the flow leaves it, at tt_025C_1v80
        "power_mw": typical["power_mw"],
        "area_um2": typical["area_um2"],
        "cells": typical["cells"],
    }
    return figures, {"setup": setup_corner, "hold": hold_corner}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m mixdac.flow WORK_HOME", file=sys.stderr)
        return 2
    try:
        figures, corners = collect(argv[0])
    except FlowError as error:
        print(f"mixdac.flow: error: {error}", file=sys.stderr)
        return 1
    print(f"mixdac.flow: worst setup at {corners['setup']}, worst hold at {corners['hold']}", file=sys.stderr)
    styles = {"period_ns": ".4g", "violations": "d", "cells": "d", "area_um2": ".1f"}
    for name, value in figures.items():
        print(f"{name} = {value:{styles.get(name, '.4f')}}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
