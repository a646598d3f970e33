import os

import numpy as np
import pytest

from mixdac import settle
from mixdac.post import RecordError


def exponential(tau, start=1e-6, stop=6e-6, final=0.9, ripple=0.0):
    time = np.linspace(0, stop, 6001)
    value = np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))
    value = value + ripple * np.sin(2 * np.pi * 25e6 * time)
    return time, value


def test_exponential_known_answer():
    time, value = exponential(0.4e-6)
    settled, final = settle.settle_time(time, value)
    expected = 1e-6 + 0.4e-6 * np.log(0.9 / 10e-3)
    assert final == pytest.approx(0.9, abs=1e-3)
    assert settled == pytest.approx(expected, abs=40e-9)


def test_twice_the_time_constant_is_seen():
    one, _ = settle.settle_time(*exponential(0.3e-6))
    two, _ = settle.settle_time(*exponential(0.6e-6))
    assert two - 1e-6 == pytest.approx(2 * (one - 1e-6), rel=0.05)


def test_lo_rate_ripple_is_averaged_out():
    clean, _ = settle.settle_time(*exponential(0.4e-6))
    rippled, _ = settle.settle_time(*exponential(0.4e-6, ripple=30e-3))
    assert rippled == pytest.approx(clean, abs=50e-9)


def test_falling_signal_and_worst_of_two():
    time, rise = exponential(0.3e-6)
    _, slow = exponential(0.5e-6)
    fall = 1.8 - slow
    vcm = 0.8 + 0.01 * time / time[-1]
    for gate_error, common in ((rise - 0.9, fall), (0.9 - slow, rise)):
        result = settle.figures({"time": time, "g": vcm + gate_error, "vcm": vcm, "cm": common})
        assert result["settle_us"] == pytest.approx(1 + 0.5 * np.log(0.9 / 10e-3), abs=0.05)


def test_gate_judged_against_vcm():
    time, value = exponential(0.3e-6)
    vcm = np.full(len(time), 0.8)
    near = settle.figures({"time": time, "g": vcm + 5e-3, "vcm": vcm, "cm": value})
    assert near["g_vcm_mv"] == pytest.approx(5, abs=0.01)
    with pytest.raises(RecordError):
        settle.figures({"time": time, "g": vcm + 30e-3, "vcm": vcm, "cm": value})


def test_slow_tail_in_short_record_fails():
    # a 6 us tail looks flat over the last 0.5 us of a 3 us record
    time = np.linspace(0, 3e-6, 3001)
    tail = -0.28 * np.exp(-np.clip(time - 1e-6, 0, None) / 6e-6)
    with pytest.raises(RecordError):
        settle.settle_time(time, tail)
    with pytest.raises(RecordError):
        settle.settle_time(time, 0.03 * np.exp(-time / 6e-6))


def test_never_settled_fails():
    with pytest.raises(RecordError):
        settle.settle_time(*exponential(2e-6))


def write_run(directory, text, log="Initial Transient Solution\n"):
    (directory / "record.txt").write_text(text)
    (directory / "run.log").write_text(log)


def run_main(directory, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(directory))
    code = settle.main()
    return code, capsys.readouterr().out


def sign_wave(time, release=1e-6, period=40e-9, supply=1.8):
    """A sign line low in reset, then a square wave at the lo rate."""
    phase = np.mod(time - release, period)
    return np.where((time > release) & (phase >= period / 2), supply, 0.0)


def reference_ramp(time, start=0.0, stop=0.5e-6, final=10e-6):
    """The reference current rising in a straight line from start to stop."""
    return final * np.clip((time - start) / (stop - start), 0.0, 1.0)


def reset_edge(time, when, falling, supply=1.8, ramp=1e-9):
    """A reset line that leaves its reset level in a ramp starting at when."""
    rise = supply * np.clip((time - when) / ramp, 0.0, 1.0)
    return supply - rise if falling else rise


def record_text(time, g, cm, vcm=0.8, sign=None, supply=1.8, iref=None, precharge=None, bypass=None):
    sign = sign_wave(time) if sign is None else sign
    iref = reference_ramp(time) if iref is None else iref
    precharge = reset_edge(time, 1.0e-6, True) if precharge is None else precharge
    bypass = reset_edge(time, 1.01e-6, False) if bypass is None else bypass
    rows = "\n".join(f" {t:.8e} {a + vcm:.8e} {vcm:.8e} {b:.8e} {c:.8e} {supply:.8e} {i:.8e} {p:.8e} {q:.8e}"
                      for t, a, b, c, i, p, q in zip(time, g, cm, sign, iref, precharge, bypass))
    return " time g vcm cm sign supply_v iref_i precharge bypass\n" + rows + "\n"


def dense(stop=6e-6, points=120001):
    return np.linspace(0, stop, points)


def test_sign_line_known_answer():
    time = dense()
    settle.check_sequencer(time, sign_wave(time), 1.8)
    edges = settle.sign_edges(time, sign_wave(time), 0.9)
    assert edges[0] == pytest.approx(1e-6 + 20e-9, abs=0.2e-9)
    assert np.diff(edges) == pytest.approx(np.full(len(edges) - 1, 40e-9), abs=0.2e-9)


@pytest.mark.parametrize("fault", ["idle", "half_rate", "double_rate", "early", "never_reset"])
def test_sign_line_faults(fault):
    time = dense()
    sign = {
        "idle": np.zeros(len(time)),
        "half_rate": sign_wave(time, period=80e-9),
        "double_rate": sign_wave(time, period=20e-9),
        "early": sign_wave(time, release=0.6e-6),
        "never_reset": sign_wave(time, release=-1e-6),
    }[fault]
    with pytest.raises(RecordError):
        settle.check_sequencer(time, sign, 1.8)


def test_command_prints_figures(tmp_path, monkeypatch, capsys):
    time, value = exponential(0.4e-6)
    write_run(tmp_path, record_text(time, 0.9 - value, value))
    code, out = run_main(tmp_path, monkeypatch, capsys)
    assert code == 0
    figures = dict(line.split(" = ") for line in out.strip().splitlines())
    assert float(figures["settle_us"]) == pytest.approx(1 + 0.4 * np.log(0.9 / 10e-3), abs=0.05)
    # the reference ramps from 0 to 10 uA over the first 0.5 us: 90 % at 0.45 us
    assert float(figures["iref_ua"]) == pytest.approx(10.0, abs=1e-3)
    assert float(figures["iref_rise_us"]) == pytest.approx(0.45, abs=0.002)
    # the precharge's enable falls through half the supply 0.5 ns after 1 us, the bypass 10 ns later
    assert float(figures["precharge_lead_ns"]) == pytest.approx(10.0, abs=0.01)


@pytest.mark.parametrize("precharge_at, bypass_at", [(1.0e-6, 1.02e-6), (1.03e-6, 1.0e-6)])
def test_release_order_known_answer(precharge_at, bypass_at):
    time = np.linspace(0, 2e-6, 200001)
    opened, bypassed = settle.release_order(time, reset_edge(time, precharge_at, True),
                                            reset_edge(time, bypass_at, False), 1.8)
    assert opened == pytest.approx(precharge_at + 0.5e-9, abs=1e-12)
    assert bypassed == pytest.approx(bypass_at + 0.5e-9, abs=1e-12)


@pytest.mark.parametrize("fault", ["precharge_never_opens", "bypass_never_opens", "precharge_open_in_reset",
                                   "bypass_swapped"])
def test_release_order_faults(fault):
    time = np.linspace(0, 2e-6, 20001)
    precharge, bypass = reset_edge(time, 1e-6, True), reset_edge(time, 1.01e-6, False)
    if fault == "precharge_never_opens":
        precharge = np.full(len(time), 1.8)
    elif fault == "bypass_never_opens":
        bypass = np.zeros(len(time))
    elif fault == "precharge_open_in_reset":
        precharge = reset_edge(time, 0.5e-6, True)
    elif fault == "bypass_swapped":
        bypass = reset_edge(time, 1.01e-6, True)
    with pytest.raises(RecordError):
        settle.release_order(time, precharge, bypass, 1.8)


@pytest.mark.parametrize("start, stop, final, rise", [(0.0, 0.5e-6, 10e-6, 0.45e-6),
                                                      (2.5e-6, 2.6e-6, 9.8e-6, 2.59e-6),
                                                      (1.0e-6, 2.0e-6, 20e-6, 1.9e-6)])
def test_reference_known_answer(start, stop, final, rise):
    time = np.linspace(0, 6e-6, 60001)
    got_final, got_rise = settle.reference(time, reference_ramp(time, start, stop, final))
    assert got_final == pytest.approx(final, rel=1e-6)
    assert got_rise == pytest.approx(rise, abs=0.2e-9)


def test_reference_that_never_arrives_fails():
    time = np.linspace(0, 6e-6, 6001)
    with pytest.raises(RecordError):
        settle.reference(time, np.zeros(len(time)))
    with pytest.raises(RecordError):
        settle.reference(time, -reference_ramp(time))


@pytest.mark.parametrize("damage", ["missing", "garbled", "column", "transient", "cosim", "idle", "no_reference",
                                    "reference_column", "reset_column"])
def test_command_fails_on_bad_input(tmp_path, monkeypatch, capsys, damage):
    time, value = exponential(0.4e-6)
    text = record_text(time, 0.9 - value, value)
    log = "Initial Transient Solution\n"
    if damage == "garbled":
        text = text.replace("e-", "x-", 1)
    elif damage == "column":
        text = text.replace(" time g vcm cm", " time g vcm other", 1)
    elif damage == "transient":
        log += "Note: Transient op started\n"
    elif damage == "cosim":
        log += "./cosim1234: Unable to open input file.\n"
    elif damage == "idle":
        text = record_text(time, 0.9 - value, value, sign=np.zeros(len(time)))
    elif damage == "no_reference":
        text = record_text(time, 0.9 - value, value, iref=np.zeros(len(time)))
    elif damage == "reference_column":
        text = text.replace("supply_v iref_i", "supply_v other", 1)
    elif damage == "reset_column":
        text = text.replace("precharge bypass", "precharge other", 1)
    write_run(tmp_path, text, log)
    if damage == "missing":
        os.remove(tmp_path / "record.txt")
    code, out = run_main(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert out == ""
