import math
import os
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from mixdac import budget, floor, post, sequence
from mixdac.model import baseband, core, rnm, spice
from mixdac.model import __main__ as command
from mixdac.post import RecordError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DECK = CASES / "model_deck"
CLEAN_LOG = (CASES / "wrdata_record.log").read_text()
LINES = sequence.LINES


# deck writer

def write_demo(tmp_path):
    return spice.write_deck(DECK / "benches" / "model_demo.sp", tmp_path, DECK / "header.spice",
                            DECK / "netlist.spice", root=DECK, circuits=DECK / "circuits",
                            replace={"$STOP": "10n"})


def test_deck_takes_cells_from_the_netlist(tmp_path):
    text = write_demo(tmp_path).read_text()
    lines = text.splitlines()
    assert lines[0].startswith("model_demo:")
    includes = [line for line in lines if line.startswith(".include")]
    assert includes == [f'.include "{DECK / "header.spice"}"', f'.include "{DECK / "netlist.spice"}"',
                        f'.include "{DECK / "circuits" / "top.spice"}"']
    # the fixture's own lines stay, its circuit includes go
    assert "rload b 0 1k" in lines
    assert "fixture.spice" not in text and "cell.spice" not in text
    # what the netlist lacks comes from circuits/, and nothing else
    assert ".subckt helper a b vdd vss" in lines and ".subckt inner a b vdd vss" in lines
    assert ".subckt cell" not in text and ".subckt unused" not in text
    assert f'input_file="{DECK}/benches/word.table"' in text
    assert "tran 1n 10n" in text


def test_plain_deck_gets_the_header_and_loses_its_own_corner(tmp_path):
    deck = spice.write_deck(DECK / "benches" / "plain_demo.sp", tmp_path, DECK / "header.spice",
                            DECK / "netlist.spice", root=DECK, circuits=DECK / "circuits")
    lines = deck.read_text().splitlines()
    assert lines[0].startswith("plain_demo:")
    includes = [line for line in lines if line.startswith(".include")]
    assert includes == [f'.include "{DECK / "header.spice"}"', f'.include "{DECK / "netlist.spice"}"']
    assert not any(line.startswith(".lib") or line.startswith(".param vdd") for line in lines)
    # top is no cell of the netlist, so it comes from circuits/ with what it calls
    assert ".subckt top a b vdd vss" in lines and ".subckt helper a b vdd vss" in lines
    assert "rload b 0 1k" in lines


def test_deck_without_its_netlist_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="SIGNOFF_NETLIST"):
        spice.write_deck(DECK / "benches" / "model_demo.sp", tmp_path, DECK / "header.spice",
                         tmp_path / "missing.spice", root=DECK, circuits=DECK / "circuits")


def test_deck_with_a_cell_defined_twice_fails(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text((DECK / "netlist.spice").read_text() + ".subckt top a b vdd vss\n.ends\n")
    with pytest.raises(spice.SpiceError, match="top is defined both"):
        spice.write_deck(DECK / "benches" / "model_demo.sp", tmp_path, DECK / "header.spice", netlist,
                         root=DECK, circuits=DECK / "circuits", replace={"$STOP": "10n"})


def test_deck_with_an_unknown_subcircuit_fails(tmp_path):
    circuits = tmp_path / "circuits"
    circuits.mkdir()
    shutil.copy(DECK / "circuits" / "top.spice", circuits)
    with pytest.raises(spice.SpiceError, match="helper"):
        spice.write_deck(DECK / "benches" / "model_demo.sp", tmp_path, DECK / "header.spice",
                         DECK / "netlist.spice", root=DECK, circuits=circuits, replace={"$STOP": "10n"})


def test_deck_placeholder_that_is_not_there_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no \\$START"):
        spice.write_deck(DECK / "benches" / "model_demo.sp", tmp_path, DECK / "header.spice",
                         DECK / "netlist.spice", root=DECK, circuits=DECK / "circuits",
                         replace={"$START": "1n"})


def test_inline_comment_is_no_subcircuit():
    assert spice.used_subcircuits("xa a b vdd 0 driver strength=2 ; drives the last stage\n") == {"driver"}
    assert spice.used_subcircuits("xm1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15\n") == set()


# ngspice logs

def test_clean_logs_pass():
    spice.check_log(CLEAN_LOG, "clean")
    spice.check_log((CASES / "model_ac.log").read_text(), "ac")


@pytest.mark.parametrize("line", [
    "Error: no such vector ia",
    "Note: Transient op started",
    "meas tran t_on when un=0.5 cross=1 failed!",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-10",
])
def test_bad_log_fails(line):
    with pytest.raises(spice.SpiceError):
        spice.check_log(CLEAN_LOG + line + "\n", "bad")


def test_empty_log_and_log_without_analysis_fail():
    with pytest.raises(spice.SpiceError):
        spice.check_log("", "empty")
    with pytest.raises(spice.SpiceError, match="no analysis"):
        spice.check_log("Circuit: something\n", "short")


# core bench

DELAY_ON = 300e-12 + 10e-12 * np.arange(LINES)
DELAY_OFF = 350e-12 - 5e-12 * np.arange(LINES)
SIGN_RISE, SIGN_FALL = 420e-12, 380e-12
PATH_RATIO = -0.98
RAMP = 80e-12


def conductance_of(code):
    return -0.8e-3 * code * (1 - 0.002 * code)


def gate_load_of(code):
    return 200e-15 + 25e-15 * code


# charge that a sign edge hands to inp and inn per volt on them (F)
EDGE_RISE = np.array([-500e-15, 520e-15, 700e-15, -650e-15])
EDGE_FALL = np.array([-300e-15, 400e-15, 110e-15, -200e-15])
SLICES = 125e-6


def ramp_between(time, start, level):
    return level * np.clip((time - start) / 2e-9, 0, 1)


def edge_phase(time, record):
    """The sign edges at code 5 with the inputs offset: each copy's units draw
    SLICES times the offset from the input that x is on, and every edge hands
    its charge over within 40 ps of the instant."""
    common = ramp_between(time, 151e-9, core.GATE_OFFSET) - ramp_between(time, 181e-9, core.GATE_OFFSET)
    differential = ramp_between(time, 181e-9, core.GATE_OFFSET)
    inp, inn = 2 * (common + differential), 2 * (common - differential)
    sign = np.zeros(len(time))
    charge = {"p": np.zeros(len(time)), "n": np.zeros(len(time))}
    for cycle in range(len(core.PLAN), len(core.SCHEDULE)):
        (_, last_sign), (_, now) = core.SCHEDULE[cycle - 1], core.SCHEDULE[cycle]
        if now == last_sign:
            continue
        instant = core.edge_of_cycle(cycle) + (SIGN_RISE if now else SIGN_FALL)
        sign = np.where(time > instant, now, sign)
        at = np.argmin(np.abs(time - instant))
        matrix = EDGE_RISE if now else EDGE_FALL
        pulse = np.clip((time - instant) / 40e-12, 0, 1)
        charge["p"] += pulse * (matrix[0] * inp[at] + matrix[1] * inn[at])
        charge["n"] += pulse * (matrix[2] * inp[at] + matrix[3] * inn[at])
    record["common"], record["differential"] = common, differential
    record["p_difference"] = -SLICES * inp * (sign == 0) + np.gradient(charge["p"], time)
    record["n_difference"] = -SLICES * inn * (sign == 1) + np.gradient(charge["n"], time)
    return record


def core_record(stop=core.STOP, step=2e-12):
    """A record of the core bench: linear edges centred on their delays, a common
    current in both copies, and the gate charge stepping with the code."""
    time = np.arange(0, stop + step / 2, step)
    level = np.zeros(len(time))
    load = np.full(len(time), gate_load_of(0))
    plan = core.PLAN
    for cycle in range(1, len(plan)):
        (last_code, last_sign), (code, sign) = plan[cycle - 1], plan[cycle]
        edge = core.edge_of_cycle(cycle)
        if code > last_code:
            delay = DELAY_ON[last_code]
        elif code < last_code:
            delay = DELAY_OFF[code]
        else:
            delay = SIGN_RISE if sign else SIGN_FALL
        before = conductance_of(last_code) * (PATH_RATIO if last_sign else 1)
        after = conductance_of(code) * (PATH_RATIO if sign else 1)
        share = np.clip((time - edge - delay) / RAMP + 0.5, 0, 1)
        level += np.where(time > edge, (after - before) * share, 0)
        load += np.where(time > edge, (gate_load_of(code) - gate_load_of(last_code)) * share, 0)
    ramp = ramp_between(time, 1e-9, 1.0) - ramp_between(time, 151e-9, 1.0)
    charge = 2 * core.GATE_OFFSET * ramp * load
    gate = np.gradient(charge, time)
    common = 30e-6 * np.sin(2 * math.pi * 75e6 * time)
    return edge_phase(time, {"time": time, "ia": common + level * core.GATE_OFFSET, "ib": common - level * core.GATE_OFFSET,
                             "gate_a": common + gate / 2, "gate_b": common - gate / 2, "ramp": ramp})


def test_core_fit_known_answer():
    fit = core.fit(core_record())
    codes = np.arange(LINES + 1)
    assert fit.path_ratio == pytest.approx(PATH_RATIO, abs=1e-4)
    assert fit.conductance == pytest.approx(conductance_of(codes) * (1 - PATH_RATIO) / 2, rel=1e-4, abs=1e-9)
    assert fit.gate_load == pytest.approx(gate_load_of(codes), rel=2e-3)
    assert fit.delay_on == pytest.approx(DELAY_ON, abs=0.5e-12)
    assert fit.delay_off == pytest.approx(DELAY_OFF, abs=0.5e-12)
    assert fit.sign_rise == pytest.approx(SIGN_RISE, abs=0.5e-12)
    assert fit.sign_fall == pytest.approx(SIGN_FALL, abs=0.5e-12)
    assert fit.edge_rise == pytest.approx(EDGE_RISE, abs=2e-15)
    assert fit.edge_fall == pytest.approx(EDGE_FALL, abs=2e-15)


def test_edge_charges_need_one_offset_at_a_time():
    record = core_record()
    record["differential"] = record["differential"] + 0.5 * record["common"]
    with pytest.raises(RecordError, match="common offset alone"):
        core.fit(record)


def test_edge_charges_need_the_gate_offset_removed():
    record = core_record()
    record["ramp"] = np.clip((record["time"] - 1e-9) / 2e-9, 0, 1)
    with pytest.raises(RecordError, match="not removed"):
        core.fit(record)


def test_core_record_that_ends_early_fails():
    record = core_record()
    short = {name: values[record["time"] < 100e-9] for name, values in record.items()}
    with pytest.raises(RecordError, match="before the plan"):
        core.fit(short)


def test_core_record_without_the_gate_ramp_fails():
    record = core_record()
    record["ramp"] = np.zeros(len(record["time"]))
    with pytest.raises(RecordError, match="ramped"):
        core.fit(record)


def test_core_record_with_no_step_fails():
    record = core_record()
    record["ia"] = record["ib"].copy()
    with pytest.raises(RecordError):
        core.fit(record)


def test_staircase_table():
    lines = core.table_lines()
    assert lines[1] == "0p " + " ".join(["0s"] * (LINES + 1))
    # cycle k changes the lines half a period after edge k
    assert lines[2].startswith("2500p 0s")
    assert lines[3] == "7500p 1s " + " ".join(["0s"] * LINES)
    assert lines[2 + LINES + 1].split()[1:] == ["1s"] * LINES + ["1s"]
    assert len(lines) == 2 + len(core.SCHEDULE)


def test_garbled_core_record_fails(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text(" time ia ib gate_a gate_b ramp p_difference n_difference common differential\n"
                    " 0 1 2 3 4 5 6 7 8 9\n 1e-9 1 2 x 4 5 6 7 8 9\n")
    with pytest.raises(RecordError):
        core.read(path)


# baseband runs

def test_baseband_fit_of_a_known_ac_run():
    fit = baseband.fit(baseband.read(CASES / "model_ac.txt"))
    assert fit.ota_gain == pytest.approx(80, rel=1e-4)
    assert fit.ota_pole1 == pytest.approx(2 * math.pi * 1e6, rel=1e-3)
    assert fit.ota_pole2 == pytest.approx(2 * math.pi * 200e6, rel=1e-3)
    assert fit.feedback_r == pytest.approx(1500, rel=1e-4)
    assert fit.feedback_c == pytest.approx(22e-12, rel=1e-4)
    assert fit.input_c == pytest.approx(90e-12, rel=1e-4)
    assert fit.coupling == pytest.approx(55e-12, rel=1e-4)
    assert fit.gate_stray == pytest.approx(50e-15, rel=1e-2)
    assert fit.switch_on == pytest.approx(30, rel=1e-4)
    assert fit.slice_gds == pytest.approx(40e-6, rel=1e-4)
    assert fit.x_coupling == pytest.approx(30e-15, rel=1e-3)
    assert fit.gate_delay == pytest.approx(25e-12, rel=1e-3)


def ac_record(gain=500.0, pole1=2 * math.pi * 50e3, pole2=0.0):
    frequency = np.logspace(3, 9, 121)
    omega = 2 * math.pi * frequency
    ota = baseband.ota_response(frequency, gain, pole1, pole2)
    record = {"frequency_hz": frequency}
    parts = {
        "ota": ota,
        "feedback": 1 / 1600 + 1j * omega * 20e-12,
        "input": -(1 / 1600 + 1j * omega * 120e-12),
        "coupling": 1j * omega * 60e-12,
        "gate": -(1 / 12e3 + 1j * omega * 60.03e-12),
        "on": -1 / (40 + 1 / (13 * 25e-6)) + 0 * omega,
        "off": -1 / 80 + 0 * omega,
        "none": 1j * omega * 30e-15,
        "one": -0.8e-3 * np.exp(-1j * omega * 25e-12) + 1j * omega * 30e-15,
        "all": -10.4e-3 * np.exp(-1j * omega * 25e-12) + 1j * omega * 30e-15,
    }
    for name, values in parts.items():
        record[f"{name}_re"], record[f"{name}_im"] = np.real(values), np.imag(values)
    return record


def test_one_pole_is_kept_where_it_serves():
    fit = baseband.fit(ac_record())
    assert fit.ota_pole2 == 0
    assert fit.ota_gain == pytest.approx(500, rel=1e-6)
    assert fit.ota_pole1 == pytest.approx(2 * math.pi * 50e3, rel=1e-6)


def test_second_pole_is_taken_where_needed():
    fit = baseband.fit(ac_record(pole2=2 * math.pi * 80e6))
    assert fit.ota_pole2 == pytest.approx(2 * math.pi * 80e6, rel=1e-4)


def test_ota_that_two_poles_cannot_follow_fails():
    record = ac_record()
    frequency = record["frequency_hz"]
    s = 2j * math.pi * frequency / (2 * math.pi * 30e6)
    ota = (record["ota_re"] + 1j * record["ota_im"]) / (1 + s / 5 + s ** 2)
    record["ota_re"], record["ota_im"] = ota.real, ota.imag
    with pytest.raises(RecordError, match="two poles miss"):
        baseband.fit(record)


def test_delays_that_disagree_fail():
    record = ac_record()
    frequency = record["frequency_hz"]
    one = -0.8e-3 * np.exp(-2j * math.pi * frequency * 80e-12) + 2j * math.pi * frequency * 30e-15
    record["one_re"], record["one_im"] = one.real, one.imag
    with pytest.raises(RecordError, match="delay"):
        baseband.fit(record)


def test_coupling_of_the_wrong_sign_fails():
    record = ac_record()
    record["none_im"] = -record["none_im"]
    with pytest.raises(RecordError):
        baseband.fit(record)


def test_inverted_ota_fails():
    record = ac_record()
    record["ota_re"] = -record["ota_re"]
    record["ota_im"] = -record["ota_im"]
    with pytest.raises(RecordError, match="positive real"):
        baseband.fit(record)


def test_ac_record_missing_a_column_fails(tmp_path):
    path = tmp_path / "response.txt"
    text = (CASES / "model_ac.txt").read_text().replace("off_im", "off_xx")
    path.write_text(text)
    with pytest.raises(RecordError, match="off_im"):
        baseband.read(path)


# the stage as a transfer function

def stage_fit(**changes):
    values = dict(ota_gain=100.0, ota_pole1=1e6, ota_pole2=0.0, feedback_r=1000.0, feedback_c=10e-12, input_c=90e-12)
    values.update(changes)
    return SimpleNamespace(**values)


def test_stage_known_answer():
    # at w = 1e6 rad/s: (C s + G)(1 + s/p1) = (1e-3 + 1e-4 j)(1 + j) and A0 (G + s C_f) = 0.1 + 1e-3 j
    omega = 1e6
    assert baseband.transimpedance(stage_fit(), 0.0) == pytest.approx(1000 * 100 / 101, rel=1e-12)
    assert baseband.transimpedance(stage_fit(), omega / (2 * math.pi)) == pytest.approx(100 / (0.1009 + 0.0021j), rel=1e-9)
    # a second pole at 1e7 rad/s multiplies the first term by 1 + 0.1 j
    assert baseband.transimpedance(stage_fit(ota_pole2=1e7), omega / (2 * math.pi)) == pytest.approx(
        100 / (0.10079 + 0.00219j), rel=1e-9)


def test_stage_matches_the_model_tests_own_stage():
    parameters = ideal_parameters()
    for frequency in (500e3, 5e6, 50e6):
        assert abs(baseband.transimpedance(parameters, frequency)) == pytest.approx(stage(frequency, parameters), rel=1e-9)


def run_folder(tmp_path, include=".include cells.spice"):
    header = ["* run at tt, 1.8 V, 27 C", ".param MC_MM_SWITCH=0", ".temp 27", ".param vdd=1.8"]
    (tmp_path / "run.sp").write_text("\n".join(header + [include, "vsup supply 0 {vdd}", ".end"]) + "\n")
    (tmp_path / "cells.spice").write_text((DECK / "netlist.spice").read_text())
    return header


def test_fit_in_run_takes_the_runs_own_corner(tmp_path, monkeypatch):
    header = run_folder(tmp_path)
    decks = []

    def ran(deck, folder):
        decks.append(deck.read_text())
        shutil.copy(CASES / "model_ac.txt", folder / "response.txt")

    monkeypatch.setattr(spice, "run", ran)
    fit = baseband.fit_in_run(tmp_path)
    assert fit.ota_gain == pytest.approx(80, rel=1e-4) and fit.feedback_r == pytest.approx(1500, rel=1e-4)
    assert (tmp_path / "baseband" / "header.spice").read_text().splitlines() == header[1:]
    assert f'.include "{tmp_path / "baseband" / "header.spice"}"' in decks[0]
    assert f'.include "{tmp_path / "cells.spice"}"' in decks[0]


@pytest.mark.parametrize("fault", ["no include", "no deck", "no cells"])
def test_fit_in_run_without_its_deck_fails(tmp_path, fault):
    run_folder(tmp_path, "* no cells" if fault == "no include" else ".include cells.spice")
    if fault == "no deck":
        (tmp_path / "run.sp").unlink()
    if fault == "no cells":
        (tmp_path / "cells.spice").unlink()
    with pytest.raises(RecordError):
        baseband.fit_in_run(tmp_path)


# one reader for the model and the transistors

def uneven(start, stop, seed=5):
    steps = np.random.default_rng(seed).uniform(0.05e-9, 0.6e-9, int(stop / 0.05e-9))
    time = np.concatenate([[start], start + np.cumsum(steps)])
    return np.append(time[time < stop], stop)


def test_model_plan_covers_the_window_on_the_same_bins():
    for bench in ("mix13", "mix5"):
        window = post.BENCHES[bench]
        plan = command.model_plan(bench)
        assert plan.words == [command.WORDS[bench]]
        assert plan.settle == window.start and plan.settle + plan.record == pytest.approx(window.stop)
        assert [abs(offset) for _, offset, _ in plan.tones] == list(window.tones.values())
    assert [harmonic for harmonic, _, _ in command.model_plan("mix5").tones] == [1, 3, 5]


@pytest.mark.parametrize("bench", ["mix13", "mix5"])
def test_model_and_transistor_records_read_alike(bench):
    window = post.BENCHES[bench]
    plan = command.model_plan(bench)
    levels = {name: 0.05 / (index + 1) for index, name in enumerate(window.tones)}

    def signal(time):
        return sum(level * np.sin(2 * math.pi * window.tones[name] * time + 0.4)
                   for name, level in levels.items()) + 2e-3 * np.sin(2 * math.pi * 25e6 * time)

    # the model stamps each sample at its first step, 25 ps past the sample's start
    model_time = plan.settle + 25e-12 + np.arange(int(round(plan.record / plan.sample))) * plan.sample
    model = command.model_levels({command.WORDS[bench]: (model_time, signal(model_time))}, bench)
    transistor_time = uneven(0.0, window.stop + 0.05e-6)
    transistors = post.tone_levels(transistor_time, signal(transistor_time), window.start, window.stop,
                                   window.tones)
    for name, level in levels.items():
        assert model[name] == pytest.approx(level, rel=2e-3)
        assert transistors[name] == pytest.approx(level, rel=2e-3)


def test_record_short_of_the_window_fails():
    window = post.BENCHES["mix13"]
    time = uneven(0.0, window.stop - 0.1e-6)
    with pytest.raises(RecordError, match="does not cover"):
        post.tone_levels(time, np.sin(time), window.start, window.stop, window.tones)


# model files

def ideal_parameters(**changes):
    values = dict(
        conductance=[-1e-3 * code for code in range(LINES + 1)],
        gate_load=[0.0] * (LINES + 1),
        delay_on=[0.0] * LINES,
        delay_off=[0.0] * LINES,
        sign_rise=0.0,
        sign_fall=0.0,
        coupling=60e-12,
        gate_stray=0.0,
        slice_gds=0.0,
        switch_on=0.0,
        feedback_r=1600.0,
        feedback_c=20e-12,
        input_c=100e-12,
        ota_gain=1e5,
        ota_pole1=2 * math.pi * 10e3,
    )
    values.update(changes)
    return rnm.Parameters(**values)


@pytest.mark.parametrize("changes, message", [
    ({"conductance": [0.0] * LINES}, "needs 14 values"),
    ({"delay_on": [-1e-12] + [0.0] * (LINES - 1)}, "half a clock period"),
    ({"sign_rise": 3e-9}, "half a clock period"),
    ({"feedback_r": 0.0}, "must be positive"),
    ({"switch_on": float("nan")}, "not finite"),
    ({"ota_pole2": 2e10}, "beyond what the model's time step"),
])
def test_bad_parameters_fail(tmp_path, changes, message):
    with pytest.raises(RecordError, match=message):
        ideal_parameters(**changes).write(tmp_path / "parameters.txt")


def test_tone_off_its_bin_fails(tmp_path):
    with pytest.raises(RecordError, match="not on a bin"):
        rnm.Plan([8192], tones=[(1, 900e3, 10e-3)]).write(tmp_path / "plan.txt")


def write_model_record(path, rows):
    path.write_text("ftw time baseband\n" + "".join(f"{row}\n" for row in rows))


def test_model_record_checks(tmp_path):
    plan = rnm.Plan([8192], record=4e-9, settle=1e-9)
    path = tmp_path / "record.txt"
    write_model_record(path, [f"8192 {1e-9 + k * 1e-9:.6e} {k * 0.1}" for k in range(4)])
    time, values = rnm.read_record(path, plan)[8192]
    assert list(values) == pytest.approx([0, 0.1, 0.2, 0.3])
    write_model_record(path, [f"8192 {1e-9 + k * 1e-9:.6e} {k * 0.1}" for k in range(3)])
    with pytest.raises(RecordError, match="3 samples"):
        rnm.read_record(path, plan)
    write_model_record(path, ["8192 1e-9 0", "8192 2e-9 zero", "8192 3e-9 0", "8192 4e-9 0"])
    with pytest.raises(RecordError, match="not three numbers"):
        rnm.read_record(path, plan)
    with pytest.raises(RecordError, match="missing"):
        rnm.read_record(tmp_path / "none.txt", plan)


# the model itself

@pytest.fixture(scope="module")
def model(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    return folder, rnm.build(folder, "verilator")


def run_model(model, parameters, plan, name="model"):
    folder, built = model
    return rnm.tone_figures(rnm.simulate(built, parameters, plan, folder, name), plan)


def stage(frequency, parameters):
    """Transimpedance of the baseband stage with its ota, as the model's equations give it."""
    s = 2j * math.pi * frequency
    gain = parameters.ota_gain / (1 + s / parameters.ota_pole1)
    feedback = 1 / parameters.feedback_r + s * parameters.feedback_c
    node = 1 / parameters.feedback_r + s * (parameters.input_c + parameters.feedback_c)
    return abs(1 / (feedback + node / gain))


def expected(parameters, wave, plan):
    """Gain and rejection of an ideal channel from the Fourier series of its LO waveform."""
    fundamental = 2 * abs(budget.harmonic(*wave, 1)) * 1e-3
    ratios = np.abs(budget.ratios(*wave))
    levels = [stage(offset, parameters) for _, offset, _ in plan.tones]
    return {"gain_db": 20 * math.log10(levels[0] * fundamental / 2),
            "hr3_db": -20 * math.log10(ratios[0] * levels[1] / levels[0]),
            "hr5_db": -20 * math.log10(ratios[1] * levels[2] / levels[0])}


@pytest.mark.parametrize("word", [8192, 4096])
def test_ideal_model_gives_quantization_alone(model, word):
    parameters = ideal_parameters()
    plan = rnm.Plan([word])
    result = run_model(model, parameters, plan)[word]
    cycles = 2 ** sequence.PHASE_BITS // math.gcd(word, 2 ** sequence.PHASE_BITS)
    wave = budget.lo_wave(*sequence.play(word, cycles), frequency=rnm.lo_frequency(word))
    want = expected(parameters, wave, plan)
    assert result["gain_db"] == pytest.approx(want["gain_db"], abs=0.02)
    assert result["hr3_db"] == pytest.approx(want["hr3_db"], abs=0.15)
    assert result["hr5_db"] == pytest.approx(want["hr5_db"], abs=0.15)
    if word == 8192:
        assert min(result["hr3_db"], result["hr5_db"]) > 50


def test_sign_delay_lowers_the_third_harmonic_rejection(model):
    delay = 150e-12
    parameters = ideal_parameters(sign_rise=delay, sign_fall=delay)
    plan = rnm.Plan([8192])
    result = run_model(model, parameters, plan)[8192]
    codes, signs = sequence.play(8192, 8)
    want = expected(parameters, budget.lo_wave(codes, signs, sign_rise=delay, sign_fall=delay), plan)
    ideal = expected(parameters, budget.lo_wave(codes, signs), plan)
    assert want["hr3_db"] < ideal["hr3_db"] - 10
    assert result["hr3_db"] == pytest.approx(want["hr3_db"], abs=0.2)


@pytest.mark.parametrize("edge", ["delay_on", "delay_off"])
def test_unit_edges_move_the_gain_their_own_way(model, edge):
    # a late turn-on shortens every pulse and a late turn-off lengthens it
    delay = 400e-12
    parameters = ideal_parameters(**{edge: [delay] * LINES})
    plan = rnm.Plan([8192])
    result = run_model(model, parameters, plan)[8192]
    codes, signs = sequence.play(8192, 8)
    delays = {"rise" if edge == "delay_on" else "fall": np.full(LINES, delay)}
    want = expected(parameters, budget.lo_wave(codes, signs, **delays), plan)
    ideal = expected(parameters, budget.lo_wave(codes, signs), plan)
    assert abs(want["gain_db"] - ideal["gain_db"]) > 0.1
    assert result["gain_db"] == pytest.approx(want["gain_db"], abs=0.01)


def test_gate_coupling_to_x_converts_through_the_sign(model):
    # C dv_g/dt reaches the inputs through the commutator alone, so each tone
    # converts through the sign wave's harmonics beside the staircase's. the
    # units lag the sign by 1 ns, which turns the two terms against each other.
    coupling, lag = 2e-12, 1e-9
    parameters = ideal_parameters(x_coupling=coupling, delay_on=[lag] * LINES, delay_off=[lag] * LINES)
    plan = rnm.Plan([8192])
    result = run_model(model, parameters, plan)[8192]
    codes, signs = sequence.play(8192, 8)
    staircase = budget.lo_wave(codes, signs, rise=np.full(LINES, lag), fall=np.full(LINES, lag),
                               frequency=rnm.lo_frequency(8192))
    sign = budget.lo_wave(np.full(len(codes), LINES), signs, frequency=rnm.lo_frequency(8192))
    levels = {}
    for harmonic, offset, _ in plan.tones:
        # a tone at h LO + offset reaches the offset through the coefficient of order -h
        omega = 2 * math.pi * (harmonic * rnm.lo_frequency(8192) + offset)
        conversion = (-1e-3 * budget.harmonic(*staircase, -harmonic)
                      + 1j * omega * coupling * budget.harmonic(*sign, -harmonic) / LINES)
        levels[harmonic] = abs(conversion) * stage(offset, parameters)
    assert 20 * math.log10(levels[1] / levels[5]) < 35
    assert result["hr3_db"] == pytest.approx(20 * math.log10(levels[1] / levels[3]), abs=0.3)
    assert result["hr5_db"] == pytest.approx(20 * math.log10(levels[1] / levels[5]), abs=0.3)


def test_gate_delay_turns_every_tone_alike(model):
    plan = rnm.Plan([8192])
    plain = run_model(model, ideal_parameters(), plan, "plain")[8192]
    late = run_model(model, ideal_parameters(gate_delay=30e-12), plan, "late")[8192]
    for figure in ("gain_db", "hr3_db", "hr5_db"):
        assert late[figure] == pytest.approx(plain[figure], abs=0.02)


def test_slice_conductance_costs_most_at_the_low_end(model):
    # the commutated C_bb is five times the impedance at a 5 MHz LO, so the
    # third-harmonic error that the slices' conductance adds is several times larger
    plan = rnm.Plan([1638, 8192])
    plain = run_model(model, ideal_parameters(), plan, "plain")
    loaded = run_model(model, ideal_parameters(slice_gds=60e-6, switch_on=40.0), plan, "loaded")
    added = {word: 10 ** (-loaded[word]["hr3_db"] / 20) - 10 ** (-plain[word]["hr3_db"] / 20) for word in plan.words}
    assert added[8192] > 0.003
    assert added[1638] > 3 * added[8192]


def test_ideal_model_reads_its_own_floor(tmp_path):
    # equal unit weights, a constant gate load, no delay and no second-order term: the model
    # is the ideal staircase through the stage, so the floor must read its figures
    fit = stage_fit(ota_gain=74.27, ota_pole1=3.99e6, ota_pole2=2.28e9, feedback_r=1598.3, feedback_c=20e-12,
                    input_c=250.8e-12)
    parameters = ideal_parameters(gate_load=[200e-15] * (LINES + 1), gate_stray=30e-15, **vars(fit))
    plan = rnm.Plan([1638], tones=[(1, 750e3, 10e-3), (3, -1e6, 10e-3), (5, -500e3, 10e-3)], record=4e-6)
    result = rnm.tone_figures(rnm.simulate(rnm.build(tmp_path, "icarus"), parameters, plan, tmp_path), plan)[1638]
    tones = [(harmonic, offset) for harmonic, offset, _ in plan.tones]
    floors = floor.rejection(1638, tones, plan.settle, plan.settle + plan.record, plan.first_code(),
                             stage=baseband.stage(fit), sample=plan.sample)
    assert result["hr3_db"] == pytest.approx(floors[3], abs=0.1)
    assert result["hr5_db"] == pytest.approx(floors[5], abs=0.1)
    assert abs(floors[3] - floors[5]) > 0.5


def test_clock_period_samples_read_as_nanosecond_ones(model):
    # each sample averages one clock period, so every image of a product aliases onto a
    # product that the reader fits
    parameters = ideal_parameters(delay_on=list(300e-12 + 10e-12 * np.arange(LINES)), sign_rise=150e-12,
                                  slice_gds=25e-6, switch_on=20.0, gate_load=[200e-15 + 25e-15 * code for code in range(LINES + 1)])
    fine, coarse = (run_model(model, parameters, rnm.Plan([2158, 8192], record=40e-6, sample=sample), name)
                    for sample, name in ((1e-9, "fine"), (command.SWEEP_SAMPLE, "coarse")))
    for word in (2158, 8192):
        for figure in ("hr3_db", "hr5_db"):
            assert coarse[word][figure] == pytest.approx(fine[word][figure], abs=0.01)
        assert coarse[word]["gain_db"] == pytest.approx(fine[word]["gain_db"], abs=0.01)


def test_icarus_runs_the_same_model(model, tmp_path):
    plan = rnm.Plan([8192], tones=[(1, 1.25e6, 10e-3)], settle=0.2e-6, record=0.8e-6)
    parameters = ideal_parameters(slice_gds=30e-6, switch_on=40.0, sign_rise=100e-12)
    verilator = run_model(model, parameters, plan, "short")[8192]["gain_db"]
    icarus = rnm.tone_figures(rnm.simulate(rnm.build(tmp_path, "icarus"), parameters, plan, tmp_path), plan)
    assert icarus[8192]["gain_db"] == pytest.approx(verilator, abs=1e-6)


def test_garbled_parameter_file_stops_the_model(model, tmp_path):
    folder, built = model
    plan = rnm.Plan([8192], tones=[(1, 1.25e6, 10e-3)], settle=0.2e-6, record=0.8e-6)
    plan.write(tmp_path / "plan.txt")
    garbled = CASES / "model_garbled_parameters.txt"
    with pytest.raises(RecordError):
        rnm._run(built + [f"+parameters={garbled}", f"+plan={tmp_path / 'plan.txt'}",
                          f"+record={tmp_path / 'record.txt'}"], tmp_path, tmp_path / "log.txt", 60)


# commands

def test_sweep_words():
    words = command.SWEEP_WORDS
    assert len(words) == 64 and words[0] == 1638 and words[-1] == 8192
    assert rnm.lo_frequency(1638) == pytest.approx(5e6, rel=1e-3)
    assert np.all(np.diff(words) > 0)


def test_worst_rejection_in_both_orders():
    figures = {1638: {"hr3_db": 31.0, "hr5_db": 40.0}, 8192: {"hr3_db": 45.0, "hr5_db": 29.5}}
    assert command.worst_rejection(figures) == (29.5, 8192)
    figures = {1638: {"hr3_db": 29.5, "hr5_db": 40.0}, 8192: {"hr3_db": 45.0, "hr5_db": 31.0}}
    assert command.worst_rejection(figures) == (29.5, 1638)


def test_sweep_curve(tmp_path):
    path = tmp_path / "curve.csv"
    command.write_curve(path, {8192: {"hr3_db": 45.0, "hr5_db": 50.0, "gain_db": 17.6},
                               1638: {"hr3_db": 33.0, "hr5_db": 38.0, "gain_db": 17.9}},
                        {8192: {3: 55.5, 5: 59.9}, 1638: {3: 51.3, 5: 51.1}})
    lines = path.read_text().splitlines()
    assert lines[0] == "ftw,f_lo_mhz,hr3_db,hr5_db,gain_db,hr3_floor_db,hr5_floor_db"
    assert lines[1] == "1638,4.998779,33.000,38.000,17.900,51.300,51.100"
    assert lines[2] == "8192,25.000000,45.000,50.000,17.600,55.500,59.900"


def test_sweep_floors_follow_the_plan():
    # the 25 mhz floor is the quantization, turned by the stage's own response at each bin once
    # its transient has gone
    fit = stage_fit(feedback_c=160e-12)
    floors = command.plan_floors(rnm.Plan([1638, 8192], settle=3e-6), baseband.stage(fit))
    response = {offset: abs(baseband.transimpedance(fit, offset)) for offset in (750e3, 875e3, 500e3)}
    third, fifth = (20 * math.log10(response[750e3] / response[offset]) for offset in (875e3, 500e3))
    assert third > 0.3 and fifth < -0.9
    assert floors[8192][3] == pytest.approx(55.475 + third, abs=0.02)
    assert floors[8192][5] == pytest.approx(59.912 + fifth, abs=0.02)
    assert 40 < floors[1638][3] < floors[8192][3]


@pytest.mark.parametrize("first, second, count", [(47.9, 60.0, 1), (60.0, 47.9, 1), (48.0, 60.0, 2)])
def test_floor_words_take_the_lower_floor(first, second, count):
    floors = {1638: {3: first, 5: second}, 8192: {3: 55.5, 5: 59.9}}
    assert command.floor_words(floors) == count


def sweep_record(plan_file, record_file, short=None, garbled=False):
    """What the model writes for a plan: the three tones at 0.1, 1e-3 and 3e-3 and a
    line as large as the wanted tone at 2 LO + 750 kHz, for every word."""
    entries = [line.split() for line in Path(plan_file).read_text().splitlines()]
    settle, span, sample = (float(value) for name, value in entries[:3])
    words = [int(entry[1]) for entry in entries if entry[0] == "word"]
    lines = ["ftw time baseband"]
    for word in words:
        count = int(round(span / sample)) - (word == short)
        time = settle + 25e-12 + np.arange(count) * sample
        lo = rnm.lo_frequency(word)
        values = (0.1 * np.sin(2 * math.pi * 750e3 * time) + 1e-3 * np.sin(2 * math.pi * 875e3 * time + 1)
                  + 3e-3 * np.sin(2 * math.pi * 500e3 * time + 2) + 0.1 * np.sin(2 * math.pi * (2 * lo + 750e3) * time))
        lines += [f"{word} {when:.12e} {value:.9e}" for when, value in zip(time, values)]
    if garbled:
        lines[5] = lines[5].replace("e", "x", 1)
    Path(record_file).write_text("\n".join(lines) + "\n")


def fake_model(monkeypatch, **faults):
    monkeypatch.setattr(rnm, "build", lambda folder, simulator: ["model_bench"])

    def run(command, directory, log, time_limit):
        plan = next(argument for argument in command if argument.startswith("+plan="))[6:]
        record = next(argument for argument in command if argument.startswith("+record="))[8:]
        sweep_record(plan, record, **faults)

    monkeypatch.setattr(rnm, "_run", run)


def test_sweep_reads_its_words_a_chunk_at_a_time(tmp_path, monkeypatch):
    fake_model(monkeypatch)
    plan = rnm.Plan([1638, 2158, 8192], record=16e-6, sample=command.SWEEP_SAMPLE)
    figures = command.model_run(tmp_path, ideal_parameters(), plan, "verilator", chunk=2)
    assert sorted(figures) == [1638, 2158, 8192]
    for entry in figures.values():
        assert entry["gain_db"] == pytest.approx(20 * math.log10(10), abs=0.01)
        assert entry["hr3_db"] == pytest.approx(40, abs=0.02)
        assert entry["hr5_db"] == pytest.approx(20 * math.log10(100 / 3), abs=0.02)
    assert not (tmp_path / "model_record.txt").exists()
    steps = [line.split()[0] for line in (tmp_path / "model_cpu.txt").read_text().splitlines()]
    assert steps == ["model_build_verilator", "model_run"]


@pytest.mark.parametrize("fault", [{"short": 2158}, {"garbled": True}])
def test_sweep_with_a_short_or_garbled_record_fails(tmp_path, monkeypatch, fault):
    fake_model(monkeypatch, **fault)
    plan = rnm.Plan([1638, 2158, 8192], record=16e-6, sample=command.SWEEP_SAMPLE)
    with pytest.raises(RecordError):
        command.model_run(tmp_path, ideal_parameters(), plan, "verilator", chunk=2)


def test_sweep_plan_keeps_the_tones_on_bins(tmp_path):
    plan = rnm.Plan(command.SWEEP_WORDS, record=command.SWEEP_RECORD, sample=command.SWEEP_SAMPLE)
    plan.write(tmp_path / "plan.txt")
    assert plan.record / plan.sample == pytest.approx(round(plan.record / plan.sample), abs=1e-6)


def test_command_without_signoff_fails(monkeypatch, tmp_path):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert command.main(["lo_sweep"]) == 1
    assert command.main(["sweep"]) == 2
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert command.main(["mix13"]) == 1
    assert command.main(["mix5"]) == 1


def test_command_exits_non_zero_from_the_shell(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "mixdac.model", "lo_sweep"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr and " = " not in done.stdout
