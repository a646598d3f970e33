import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("fingers", os.path.join(ROOT, "layout", "fingers.py"))
fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fingers)

HEADER = ["* core, extracted by Magic", ".subckt core a b vdd vss"]
FOOTER = ["Cw0 x vss 1e-15", ".ends core"]


def device(line):
    words = line.split()
    values = dict(word.split("=") for word in words[6:])
    return words[:6], {key: float(value) for key, value in values.items()}


def test_mirrored_fingers_merge_onto_their_own_nets():
    # the second finger shares x and is drawn the other way round
    lines = HEADER + [
        "X0 x g a vss sky130_fd_pr__nfet_01v8_lvt ad=0.9 pd=5.4 as=1.8 ps=10.7 w=5 l=0.15",
        "X1 a g x vss sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=3.0 as=0.7 ps=4.0 w=5 l=0.15",
    ] + FOOTER
    merged = fingers.merge(lines)
    assert merged[:2] == HEADER and merged[-2:] == FOOTER and len(merged) == 5
    nets, values = device(merged[2])
    assert nets == ["X0", "x", "g", "a", "vss", "sky130_fd_pr__nfet_01v8_lvt"]
    assert values == pytest.approx({"ad": 1.6, "as": 2.3, "pd": 9.4, "ps": 13.7, "w": 10, "l": 0.15, "nf": 2})


@pytest.mark.parametrize("first, second", [("g", "h"), ("h", "g")])
def test_other_gate_or_length_stays_apart(first, second):
    lines = HEADER + [
        f"X0 x {first} a vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.15",
        f"X1 x {second} a vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=3 l=0.15",
        "X2 x g a vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=4 l=0.5",
    ] + FOOTER
    merged = fingers.merge(lines)
    widths = sorted(device(line)[1]["w"] for line in merged if line.startswith("X"))
    assert widths == [2, 3, 4]


def test_three_fingers_of_a_pmos():
    lines = HEADER + [f"X{k} vdd q en vdd sky130_fd_pr__pfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=4.25 l=0.15"
                      for k in range(3)] + FOOTER
    nets, values = device(fingers.merge(lines)[2])
    assert values["w"] == pytest.approx(12.75) and values["nf"] == 3


@pytest.mark.parametrize("bad", ["X0 x g a vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2x l=0.15",
                                 "X0 x g a vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 l=0.15",
                                 "X0 x g a vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w 2 l=0.15"])
def test_garbled_device_fails(bad):
    with pytest.raises(fingers.NetlistError):
        fingers.merge(HEADER + [bad] + FOOTER)


def test_command(tmp_path):
    source = tmp_path / "core.spice"
    source.write_text("\n".join(HEADER + ["X0 x g a vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1",
                                          "+ ps=4 w=2 l=0.15", "X1 a g x vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1",
                                          "+ ps=4 w=2 l=0.15"] + FOOTER) + "\n")
    assert fingers.main([str(source), str(tmp_path / "out.spice")]) == 0
    assert (tmp_path / "out.spice").read_text().count("nf=2") == 1
    assert fingers.main([str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")]) == 1
    (tmp_path / "empty.spice").write_text("\n".join(HEADER + FOOTER) + "\n")
    assert fingers.main([str(tmp_path / "empty.spice"), str(tmp_path / "out.spice")]) == 1
