import math
import os
import subprocess
import sys

import numpy as np
import pytest

from mixdac import weights
from mixdac.post import RecordError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CLEAN_LOG = open(os.path.join(ROOT, "tests", "cases", "wrdata_record.log")).read()

UNIT_GM = 0.8e-3
SWITCH_ON = 50.0
INPUT = complex(18, -57)
VCM = 0.9


def record(weight_12=0.985, switch_on=SWITCH_ON, stop=295e-9, swapped=False, noise=0.0):
    rng = np.random.default_rng(5)
    time = np.unique(np.concatenate([np.arange(0, stop, 37e-12), rng.uniform(0, stop, 2000), [stop]]))
    gate = 10e-3 * np.sin(2 * math.pi * weights.TONE * time + 0.7)
    current = np.zeros_like(time)
    sign = np.zeros_like(time)
    for code, path, start in weights.SEGMENTS:
        inside = (time >= start - 28e-9) & (time < start + 42e-9)
        current[inside] = code * UNIT_GM * (weight_12 if code == 12 else 1.0) * gate[inside]
        sign[inside] = path
    # a slow drift of the baseband stage and a little of the off path's coupling
    drift = 2e-6 * time / stop
    on = current + drift + noise * rng.standard_normal(len(time))
    off = 1e-3 * current
    taken_by_inp = (sign == 0) != swapped
    ip = np.where(taken_by_inp, on, off)
    inn = np.where(taken_by_inp, off, on)

    # the input node's voltage, a resistive and a capacitive part, from a quarter period earlier
    lagged = np.interp(time - 0.25 / weights.TONE, time, current, left=0.0)
    node = VCM + INPUT.real * current - INPUT.imag * lagged
    x = node + switch_on * current
    return {"time": time, "ip": ip, "in": inn, "g": VCM + gate, "x": x,
            "inp": np.where(sign == 0, node, VCM), "inn": np.where(sign == 1, node, VCM)}


def test_known_weights_and_resistance():
    result = weights.figures(record())
    assert result["weight_12_over_5"] == pytest.approx(0.985, abs=2e-4)
    assert result["switch_on_ohm"] == pytest.approx(SWITCH_ON, abs=0.2)
    assert result["unit_gm_ms"] == pytest.approx(0.8, rel=1e-3)


def test_compression_read_in_the_right_direction():
    assert weights.figures(record(weight_12=1.01))["weight_12_over_5"] == pytest.approx(1.01, abs=2e-4)
    assert weights.figures(record(switch_on=100.0))["switch_on_ohm"] == pytest.approx(100.0, abs=0.4)


def test_phasor_of_a_tone_beside_a_drift():
    time = np.linspace(0, 100e-9, 20001)
    values = 3 * np.cos(2 * math.pi * weights.TONE * time - 0.5) + 0.2 + 4e5 * time
    value, left = weights.phasor(time, values, 30e-9, 70e-9)
    assert abs(value) == pytest.approx(3, rel=1e-6)
    assert value / abs(value) == pytest.approx(complex(math.cos(-0.5), math.sin(-0.5)), abs=1e-6)
    assert left < 1e-6


def test_sign_on_the_wrong_path_fails():
    with pytest.raises(RecordError, match="path"):
        weights.figures(record(swapped=True))


def test_missing_column_fails():
    data = record()
    del data["x"]
    with pytest.raises(RecordError, match="no column x"):
        weights.figures(data)


def test_short_record_fails():
    with pytest.raises(RecordError, match="misses the window"):
        weights.figures(record(stop=250e-9))


def test_unsettled_current_fails():
    with pytest.raises(RecordError, match="not a settled tone"):
        weights.figures(record(noise=20e-6))


def write_run(folder, data, log=CLEAN_LOG):
    names = list(weights.COLUMNS)
    rows = np.column_stack([data[name] for name in names])
    with open(folder / "record.txt", "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")
    (folder / "run.log").write_text(log)


def run_main(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=ROOT)
    return subprocess.run([sys.executable, "-m", "mixdac.weights"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_command_prints_figures(tmp_path):
    write_run(tmp_path, record())
    done = run_main(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["weight_12_over_5"]) == pytest.approx(0.985, abs=2e-4)
    assert float(printed["switch_on_ohm"]) == pytest.approx(SWITCH_ON, abs=0.2)


def test_command_refuses_a_transient_operating_point(tmp_path):
    write_run(tmp_path, record(), CLEAN_LOG + "Note: Transient op started\n")
    done = run_main(tmp_path)
    assert done.returncode == 1
    assert done.stdout == ""


def test_command_refuses_a_garbled_record(tmp_path):
    write_run(tmp_path, record())
    text = (tmp_path / "record.txt").read_text().splitlines()
    text[40] = text[40].replace("e", "x", 1)
    (tmp_path / "record.txt").write_text("\n".join(text) + "\n")
    done = run_main(tmp_path)
    assert done.returncode == 1
    assert "not a number" in done.stderr
