import math
import os

import numpy as np
import pytest

from mixdac import waveform
from mixdac.post import RecordError

LO = 25e6
OFFSET = waveform.GATE_OFFSET


def record(conversion, stop=130e-9, step=7e-12):
    time = np.arange(0, stop, step)
    values = conversion(time)
    # a common current that cancels in the difference of the two copies
    common = 40e-6 * np.sin(2 * math.pi * 75e6 * time)
    return {"time": time, "ia": common + values * OFFSET, "ib": common - values * OFFSET,
            "vcm": np.full(len(time), 0.8)}


def harmonics(pairs):
    return lambda time: sum(amplitude * np.cos(2 * math.pi * order * LO * time + 0.4 * order)
                            for order, amplitude in pairs)


def test_known_harmonics():
    result = waveform.figures(record(harmonics([(1, 8e-3), (3, 8e-5), (5, 8e-6)])))
    assert result["gm_ms"] == pytest.approx(8.0, rel=1e-3)
    assert result["hr3_db"] == pytest.approx(40.0, abs=0.05)
    assert result["hr5_db"] == pytest.approx(60.0, abs=0.05)
    assert result["hr_db"] == result["hr3_db"]


def test_square_wave():
    square = lambda time: 1e-3 * np.sign(np.sin(2 * math.pi * LO * time + 0.1))
    result = waveform.figures(record(square, step=1e-12))
    assert result["gm_ms"] == pytest.approx(4 / math.pi, rel=2e-3)
    assert result["hr3_db"] == pytest.approx(20 * math.log10(3), abs=0.05)
    assert result["hr5_db"] == pytest.approx(20 * math.log10(5), abs=0.05)


def test_code_pattern_of_a_25_mhz_lo():
    # units 1 to 5 as a square wave and units 6 to 12 as a 90 degree window
    codes = np.array([5, 12, 12, 5, -5, -12, -12, -5])
    staircase = lambda time: 1e-3 * codes[(time // 5e-9).astype(int) % 8]
    result = waveform.figures(record(staircase, step=1e-12))
    # the fundamental of the code pattern, zero-order hold included
    assert result["gm_ms"] == pytest.approx(12.67, rel=1e-3)
    assert result["hr3_db"] > 50 and result["hr5_db"] > 50


@pytest.mark.parametrize("third, fifth", [(8e-5, 8e-6), (8e-6, 8e-5)])
def test_worse_of_two_in_both_orders(third, fifth):
    result = waveform.figures(record(harmonics([(1, 8e-3), (3, third), (5, fifth)])))
    assert result["hr_db"] == pytest.approx(40.0, abs=0.05)
    assert {round(result["hr3_db"]), round(result["hr5_db"])} == {40, 60}


def test_window_not_covered_fails():
    with pytest.raises(RecordError, match="does not cover"):
        waveform.figures(record(harmonics([(1, 8e-3)]), stop=100e-9))


def test_no_fundamental_fails():
    with pytest.raises(RecordError):
        waveform.figures(record(lambda time: 0 * time))


def write(directory, data, log="Initial Transient Solution\n"):
    names = ("time", "ia", "ib", "vcm")
    lines = ["".join(f" {name:<15}" for name in names)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in np.column_stack([data[n] for n in names])]
    (directory / "record.txt").write_text("\n".join(lines) + "\n")
    (directory / "run.log").write_text(log)


def run_main(directory, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(directory))
    code = waveform.main()
    return code, capsys.readouterr().out


def test_command_prints_figures(tmp_path, monkeypatch, capsys):
    write(tmp_path, record(harmonics([(1, 8e-3), (3, 8e-5), (5, 8e-6)]), step=20e-12))
    code, out = run_main(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert "hr_db = 40.0" in out


@pytest.mark.parametrize("damage", ["missing", "garbled", "column", "transient"])
def test_command_fails_on_bad_input(tmp_path, monkeypatch, capsys, damage):
    write(tmp_path, record(harmonics([(1, 8e-3), (3, 8e-5)]), step=20e-12),
          "Initial Transient Solution\n" + ("Note: Transient op started\n" if damage == "transient" else ""))
    text = (tmp_path / "record.txt").read_text()
    if damage == "garbled":
        (tmp_path / "record.txt").write_text(text.replace("e-", "x-", 3))
    elif damage == "column":
        (tmp_path / "record.txt").write_text(text.replace("ib", "ic", 1))
    elif damage == "missing":
        os.remove(tmp_path / "record.txt")
    code, out = run_main(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert out == ""
