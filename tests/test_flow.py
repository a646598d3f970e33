import shutil
from pathlib import Path

import pytest

from mixdac import flow
from mixdac.flow import FlowError

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def work_tree(root, reports=None, route="flow_route_clean.log", drc="", sdc=None):
    """A flow folder as run.sh leaves it, from the saved cases."""
    stage = Path("sky130hd", "sequencer", "base")
    (root / "sta").mkdir(parents=True)
    for corner in (*flow.TIMING_CORNERS, flow.POWER_CORNER):
        text = (reports or {}).get(corner, case(f"flow_sta_{corner}.rpt"))
        if text is not None:
            (root / "sta" / f"{corner}.rpt").write_text(text)
    for folder in ("results", "logs", "reports"):
        (root / folder / stage).mkdir(parents=True)
    (root / "results" / stage / "6_1_fill.sdc").write_text(sdc if sdc is not None else case("flow_final.sdc"))
    shutil.copy(CASES / route, root / "logs" / stage / "5_2_route.log")
    (root / "reports" / stage / "5_route_drc.rpt").write_text(drc)
    return root


def with_line(text, key, value):
    lines = [f"{key} {value}" if line.startswith(f"{key} ") else line for line in text.splitlines()]
    return "\n".join(lines) + "\n"


def test_sta_report_known_answer():
    report = flow.parse_sta_report(case("flow_sta_ss_n40C_1v60.rpt"))
    assert report["corner"] == "ss_n40C_1v60"
    assert report["period_ns"] == 5.0
    assert report["setup_slack_ns"] == pytest.approx(0.1535)
    assert report["hold_slack_ns"] == pytest.approx(0.6618)
    assert report["area_um2"] == pytest.approx(4480.55)
    assert report["cells"] == 336
    assert report["power_mw"] == pytest.approx(1.247167, rel=1e-5)


def test_power_in_milliwatts_at_typical():
    report = flow.parse_sta_report(case("flow_sta_tt_025C_1v80.rpt"))
    assert report["power_mw"] == pytest.approx(1.639964, rel=1e-5)


def test_negative_slack_keeps_its_sign():
    text = with_line(case("flow_sta_ss_100C_1v60.rpt"), "setup_slack_ns", "-0.2500")
    assert flow.parse_sta_report(text)["setup_slack_ns"] == -0.25


@pytest.mark.parametrize("key, value", [
    ("setup_slack_ns", "nan"),
    ("setup_slack_ns", "1000000043329398871556523614962693701632.0000"),
    ("hold_slack_ns", "0.2O79"),
    ("period_ns", "0.0000"),
    ("cells", "0"),
    ("cells", "33.6"),
])
def test_bad_summary_value_fails(key, value):
    with pytest.raises(FlowError):
        flow.parse_sta_report(with_line(case("flow_sta_ff_n40C_1v95.rpt"), key, value))


def test_missing_summary_line_fails():
    text = case("flow_sta_ff_n40C_1v95.rpt")
    cut = "\n".join(line for line in text.splitlines() if not line.startswith("hold_slack_ns"))
    with pytest.raises(FlowError, match="hold_slack_ns"):
        flow.parse_sta_report(cut)


def test_repeated_or_foreign_summary_line_fails():
    text = case("flow_sta_ff_n40C_1v95.rpt")
    with pytest.raises(FlowError):
        flow.parse_sta_report("setup_slack_ns 9.0000\n" + text)
    with pytest.raises(FlowError):
        flow.parse_sta_report("Warning: 3 unannotated nets\n" + text)


def test_truncated_report_fails():
    text = case("flow_sta_tt_025C_1v80.rpt")
    with pytest.raises(FlowError, match="power"):
        flow.parse_sta_report(text.split("\n\n")[0])
    with pytest.raises(FlowError, match="Total"):
        flow.parse_sta_report(text[:text.index("Total")])
    with pytest.raises(FlowError):
        flow.parse_sta_report("")


def test_garbled_power_total_fails():
    text = case("flow_sta_tt_025C_1v80.rpt")
    total = next(line for line in text.splitlines() if line.startswith("Total"))
    with pytest.raises(FlowError):
        flow.parse_sta_report(text.replace(total, total.replace("1.639964e-03", "3.279928e-03")))
    with pytest.raises(FlowError):
        flow.parse_sta_report(text.replace(total, "Total  nan nan nan nan 100.0%"))


def test_route_log_counts_the_last_pass():
    assert flow.parse_route_log(case("flow_route_clean.log")) == 0
    assert flow.parse_route_log(case("flow_route_stopped.log")) == 40


def test_route_log_without_completion_or_count_fails():
    text = case("flow_route_clean.log")
    with pytest.raises(FlowError, match="complete"):
        flow.parse_route_log(text[:text.index("[INFO DRT-0198]")])
    with pytest.raises(FlowError, match="count"):
        flow.parse_route_log(text.replace("DRT-0199", "DRT-0000"))
    with pytest.raises(FlowError, match="error"):
        flow.parse_route_log(text + "[ERROR DRT-0305] Net clk of signal type CLOCK is not routable.\n")


def test_drc_report_count():
    assert flow.parse_drc_report("") == 0
    assert flow.parse_drc_report(case("flow_route_stopped_drc.rpt")) == 40


def test_sdc_period():
    assert flow.parse_sdc_period(case("flow_final.sdc")) == 5.0
    with pytest.raises(FlowError):
        flow.parse_sdc_period("current_design sequencer\n")
    doubled = case("flow_final.sdc") + "create_clock -name clk -period 2.5000 [get_ports {clk}]\n"
    with pytest.raises(FlowError):
        flow.parse_sdc_period(doubled)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_worst_of_three(order):
    values = [0.31, -0.12, 0.05]
    corners = list(flow.TIMING_CORNERS)
    reports = {corners[index]: {"setup_slack_ns": values[index]} for index in order}
    assert flow.worst(reports, "setup_slack_ns") == (-0.12, "ss_n40C_1v60")


def test_worst_of_none_fails():
    with pytest.raises(FlowError):
        flow.worst({}, "hold_slack_ns")


def test_collect_known_answer(tmp_path):
    figures, corners = flow.collect(work_tree(tmp_path))
    assert figures == {
        "period_ns": 5.0,
        "setup_slack_ns": pytest.approx(0.1535),
        "hold_slack_ns": pytest.approx(0.2079),
        "violations": 0,
        "power_mw": pytest.approx(1.639964, rel=1e-5),
        "area_um2": pytest.approx(4480.55),
        "cells": 336,
    }
    assert corners == {"setup": "ss_n40C_1v60", "hold": "ff_n40C_1v95"}


def test_collect_takes_worst_timing_corner_not_typical(tmp_path):
    reports = {
        "ss_100C_1v60": with_line(case("flow_sta_ss_100C_1v60.rpt"), "hold_slack_ns", "0.0500"),
        "ff_n40C_1v95": with_line(case("flow_sta_ff_n40C_1v95.rpt"), "setup_slack_ns", "-0.0400"),
        "tt_025C_1v80": with_line(case("flow_sta_tt_025C_1v80.rpt"), "setup_slack_ns", "-1.0000"),
    }
    figures, corners = flow.collect(work_tree(tmp_path, reports))
    assert figures["setup_slack_ns"] == pytest.approx(-0.04)
    assert figures["hold_slack_ns"] == pytest.approx(0.05)
    assert corners == {"setup": "ff_n40C_1v95", "hold": "ss_100C_1v60"}


def test_collect_with_violations(tmp_path):
    tree = work_tree(tmp_path, route="flow_route_stopped.log", drc=case("flow_route_stopped_drc.rpt"))
    assert flow.collect(tree)[0]["violations"] == 40


def test_collect_missing_corner_fails(tmp_path):
    with pytest.raises(FlowError, match="ss_n40C_1v60"):
        flow.collect(work_tree(tmp_path, {"ss_n40C_1v60": None}))


def test_collect_wrong_corner_fails(tmp_path):
    swapped = {"ss_n40C_1v60": case("flow_sta_ss_100C_1v60.rpt")}
    with pytest.raises(FlowError, match="ss_100C_1v60"):
        flow.collect(work_tree(tmp_path, swapped))


def test_collect_period_mismatch_fails(tmp_path):
    sdc = case("flow_final.sdc").replace("-period 5.0000", "-period 4.0000")
    with pytest.raises(FlowError, match="timed at"):
        flow.collect(work_tree(tmp_path, sdc=sdc))


def test_collect_router_disagreement_fails(tmp_path):
    with pytest.raises(FlowError, match="listed"):
        flow.collect(work_tree(tmp_path, drc=case("flow_route_stopped_drc.rpt")))


def test_main_prints_figures(tmp_path, capsys):
    assert flow.main([str(work_tree(tmp_path))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == [
        "period_ns = 5",
        "setup_slack_ns = 0.1535",
        "hold_slack_ns = 0.2079",
        "violations = 0",
        "power_mw = 1.6400",
        "area_um2 = 4480.6",
        "cells = 336",
    ]


def test_main_fails_without_reports(tmp_path, capsys):
    assert flow.main([str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "error" in captured.err
    assert flow.main([]) == 2
