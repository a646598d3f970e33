import math

import numpy as np
import pytest

from mixdac import leakage
from mixdac.post import RecordError

TRAPEZOID = getattr(np, "trapezoid", None) or np.trapz
CLEAN_LOG = "Initial Transient Solution\n"


def uneven_times(stop=2.0e-6, seed=5, shortest=0.08e-9, longest=0.24e-9):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(shortest, longest, int(stop / shortest) + 10)
    times = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(times[times < stop - shortest], stop)


def sign_line(time, frequency, supply=1.8):
    return np.where(np.mod(time * frequency, 1.0) >= 0.5, supply, 0.0)


def fold_offset(ftw):
    """Distance from each harmonic to the nearest folded line: 200 MHz - 29 f_LO at 2222, 15 f_LO - 200 MHz at 4443."""
    f_lo = leakage.lo_frequency(ftw)
    return {2222: 200e6 - 29 * f_lo, 4443: 15 * f_lo - 200e6}[ftw]


def synthetic(ftw, amplitudes, neighbours=(), sign_frequency=None, supply=1.8):
    """rf: a line at each harmonic, of the peak amplitude given, and lines (offset, amplitude) beside each."""
    time = uneven_times()
    f_lo = leakage.lo_frequency(ftw)
    rf = np.zeros(len(time))
    for order, amplitude in zip(leakage.HARMONICS, amplitudes):
        rf += amplitude * np.sin(2 * math.pi * order * f_lo * time + 0.7 * order)
        for offset, other in neighbours:
            rf += other * np.cos(2 * math.pi * (order * f_lo + offset) * time + 0.3 * order)
    return {"time": time, "rf": rf, "sign": sign_line(time, sign_frequency or f_lo, supply),
            "supply_v": np.full(len(time), supply)}


def write(directory, record, log=CLEAN_LOG, names=("time", "rf", "sign", "supply_v")):
    lines = ["".join(f" {name:<15}" for name in names)]
    table = np.column_stack([record[name] for name in names])
    lines += ["".join(f"{value: .8e} " for value in row) for row in table]
    (directory / "record.txt").write_text("\n".join(lines) + "\n")
    (directory / "run.log").write_text(log)


def run_main(directory, bench, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(directory))
    code = leakage.main([bench])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def parse(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.strip().splitlines())}


def test_dbm_known_answers():
    # 1 V peak into 50 ohm is 10 mW; -80 dBm is 31.6 uV peak
    assert leakage.dbm(1.0) == pytest.approx(10.0)
    assert leakage.dbm(math.sqrt(1e-9)) == pytest.approx(-80.0)
    assert leakage.dbm(2 * math.sqrt(1e-9)) == pytest.approx(-80.0 + 20 * math.log10(2))
    assert leakage.dbm(0.0) == -math.inf


def test_lo_frequencies_of_the_words():
    assert leakage.lo_frequency(8192) == 25e6
    assert leakage.lo_frequency(4443) == pytest.approx(13.559e6, abs=1e3)
    assert leakage.lo_frequency(2222) == pytest.approx(6.781e6, abs=1e3)


@pytest.mark.parametrize("theta", [0.0, 1e-3, 0.049, 0.051, 0.3, 2.0, 40.0, -0.7])
def test_segment_weights_against_quadrature(theta):
    s = np.linspace(0, 1, 200001)
    kernel = np.exp(-1j * theta * s)
    left, right = leakage._segment_weights(np.array([theta]))
    assert left[0] == pytest.approx(TRAPEZOID((1 - s) * kernel, s), abs=1e-9)
    assert right[0] == pytest.approx(TRAPEZOID(s * kernel, s), abs=1e-9)


def test_straight_pieces_are_integrated_exactly():
    # a triangle wave is straight between its corners: four points a period read it exactly
    frequency = 25e6
    time = np.arange(0, 2.0e-6 + 1e-15, 10e-9)
    triangle = np.array([0.0, 1.0, 0.0, -1.0] * (len(time) // 4 + 1))[:len(time)]
    fine = np.arange(0, 2.0e-6 + 1e-15, 0.1e-9)
    dense = np.interp(fine, time, triangle)
    coarse_reading = leakage.lines(time, triangle, [frequency, 3 * frequency])
    fine_reading = leakage.lines(fine, dense, [frequency, 3 * frequency])
    assert np.abs(coarse_reading) == pytest.approx(np.abs(fine_reading), rel=1e-6)
    # the triangle's fundamental is 8 / pi^2 and its third 8 / (9 pi^2)
    assert np.abs(coarse_reading) == pytest.approx([8 / math.pi ** 2, 8 / (9 * math.pi ** 2)], rel=2e-3)


def test_window_response_matches_the_integral():
    length = leakage.STOP - leakage.START
    time = np.linspace(leakage.START, leakage.STOP, 300001)
    for offset in (0.0, 0.3e6, 2.0e6, 3.385e6, 11e6):
        line = np.exp(2j * math.pi * (5e6 + offset) * time)
        read = abs(leakage.lines(time, line, [5e6])[0]) / 2
        assert read == pytest.approx(leakage.response([offset], length)[0], abs=1e-8)
    # the main lobe ends at 4 bins, beyond it the side lobes stay 92 dB down
    offsets = np.linspace(4.0 / length, 200 / length, 4000)
    assert np.max(leakage.response(offsets, length)) < 10 ** (-91.5 / 20)


@pytest.mark.parametrize("ftw", [8192, 4443, 2222])
def test_known_answer_of_each_harmonic(ftw):
    amplitudes = [100e-6, 31.62e-6, 10e-6, 3e-6, 1e-6]
    record = synthetic(ftw, amplitudes)
    result = leakage.figures(record, ftw)
    for order, amplitude in zip(leakage.HARMONICS, amplitudes):
        assert result[f"leak_h{order}_uv"] == pytest.approx(amplitude * 1e6, rel=0.01)
        assert result[f"leak_h{order}_dbm"] == pytest.approx(leakage.dbm(amplitude), abs=0.1)
    assert result["leak_h2_dbm"] == pytest.approx(-80.0, abs=0.1)
    assert result["leak_max_harmonic"] == 1


@pytest.mark.parametrize("ftw", [4443, 2222])
def test_neighbours_far_stronger_leave_the_line(ftw):
    # lines 3.4 MHz away and 50 to 70 dB stronger, as the folded sequence puts beside every harmonic
    offset = fold_offset(ftw)
    amplitudes = [3e-6, 10e-6, 3e-6, 1e-6, 2e-6]
    record = synthetic(ftw, amplitudes, neighbours=[(offset, 1e-3), (-offset, 3e-3)])
    result = leakage.figures(record, ftw)
    for order, amplitude in zip(leakage.HARMONICS, amplitudes):
        assert result[f"leak_h{order}_uv"] == pytest.approx(amplitude * 1e6, rel=0.01)
        # the floor counts the neighbours through the side lobes, far below the lines
        assert result[f"floor_h{order}_dbm"] < leakage.dbm(amplitude) - 20
        assert result[f"floor_h{order}_dbm"] > leakage.dbm(3e-3) - 140


def test_a_hann_window_would_not_do():
    # the same neighbours through a Hann window's side lobes swamp the microvolt lines
    ftw = 4443
    offset = fold_offset(ftw)
    record = synthetic(ftw, [0.0] * 5, neighbours=[(offset, 1e-3), (-offset, 3e-3)])
    length = leakage.STOP - leakage.START
    hann = leakage.response([offset], length, coefficients=(0.5, 0.5))[0]
    blackman_harris = leakage.response([offset], length)[0]
    assert 3e-3 * hann > 1e-6 > 100 * 3e-3 * blackman_harris


def test_floor_bounds_a_signal_free_reading():
    # neighbours alone: what the reader finds at the harmonics stays under its own floor
    offset = fold_offset(4443)
    record = synthetic(4443, [0.0] * 5, neighbours=[(offset, 3e-3), (-offset, 3e-3)])
    result = leakage.figures(record, 4443)
    for order in leakage.HARMONICS:
        assert result[f"leak_h{order}_dbm"] <= result[f"floor_h{order}_dbm"] + 0.01
    assert result["floor_max_dbm"] < leakage.dbm(3e-3) - 85


@pytest.mark.parametrize("amplitudes, worst", [([1e-6, 5e-6, 2e-6, 8e-6, 1e-6], 4),
                                               ([1e-6, 8e-6, 2e-6, 5e-6, 1e-6], 2)])
def test_worst_harmonic_in_both_orders(amplitudes, worst):
    result = leakage.figures(synthetic(8192, amplitudes), 8192)
    assert result["leak_max_harmonic"] == worst
    assert result["leak_max_dbm"] == pytest.approx(leakage.dbm(8e-6), abs=0.1)


def test_folded_grid_of_word_4443():
    grid = leakage.folded_lines(4443)
    f_lo = leakage.lo_frequency(4443)
    # 15 f_LO folds 3.385 MHz above the clock, and the 13th 3.385 MHz below 2 f_LO
    assert np.min(np.abs(grid - (15 * f_lo - 200e6))) < 1
    assert np.min(np.abs(grid - (200e6 - 13 * f_lo))) < 1
    # within the main lobe of 2 f_LO: the line itself and the close-in spurs 21 kHz either side
    close = np.sort(grid[np.abs(grid - 2 * f_lo) < 3e6] - 2 * f_lo)
    assert close == pytest.approx([-21362.3, 0.0, 21362.3], abs=1.0)


def test_command_prints_figures(tmp_path, monkeypatch, capsys):
    write(tmp_path, synthetic(8192, [100e-6, 31.62e-6, 10e-6, 3e-6, 1e-6]))
    code, out, err = run_main(tmp_path, "leakage_25m", monkeypatch, capsys)
    assert code == 0 and err == ""
    figures = parse(out)
    assert figures["leak_h2_dbm"] == pytest.approx(-80.0, abs=0.1)
    assert figures["leak_h1_uv"] == pytest.approx(100.0, rel=0.01)
    assert set(figures) >= {f"leak_h{n}_{unit}" for n in range(1, 6) for unit in ("uv", "dbm")} | {"floor_max_dbm"}


@pytest.mark.parametrize("damage", ["missing", "garbled", "column", "short", "transient", "cosim", "idle",
                                    "double_rate", "other_word", "empty"])
def test_bad_input_fails_without_figures(tmp_path, monkeypatch, capsys, damage):
    record = synthetic(4443, [100e-6, 31.62e-6, 10e-6, 3e-6, 1e-6])
    log = CLEAN_LOG
    names = ("time", "rf", "sign", "supply_v")
    if damage == "idle":
        record["sign"] = np.zeros(len(record["time"]))
    elif damage == "double_rate":
        record["sign"] = sign_line(record["time"], 2 * leakage.lo_frequency(4443))
    elif damage == "other_word":
        record["sign"] = sign_line(record["time"], leakage.lo_frequency(8192))
    elif damage == "short":
        keep = record["time"] < 1.9e-6
        record = {name: values[keep] for name, values in record.items()}
    elif damage == "transient":
        log += "Note: Transient op started\n"
    elif damage == "cosim":
        log += "./cosim1234: Unable to open input file.\n"
    elif damage == "column":
        names = ("time", "rf", "sign")
    write(tmp_path, record, log, names)
    if damage == "missing":
        (tmp_path / "record.txt").unlink()
    elif damage == "garbled":
        text = (tmp_path / "record.txt").read_text()
        (tmp_path / "record.txt").write_text(text.replace("e-", "x-", 1))
    elif damage == "empty":
        (tmp_path / "record.txt").write_text("")
    code, out, err = run_main(tmp_path, "leakage_13m56", monkeypatch, capsys)
    assert code != 0
    assert out == ""
    assert "error" in err


def test_unknown_bench(tmp_path, monkeypatch, capsys):
    code, out, _ = run_main(tmp_path, "leakage_99m", monkeypatch, capsys)
    assert code == 2 and out == ""


def test_check_running_counts_the_lo():
    time = uneven_times()
    leakage.check_running(time, sign_line(time, leakage.lo_frequency(2222)), 1.8, 2222)
    with pytest.raises(RecordError):
        leakage.check_running(time, sign_line(time, leakage.lo_frequency(4443)), 1.8, 2222)
