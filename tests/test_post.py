import math
import os
import subprocess
import sys

import numpy as np
import pytest

from mixdac import floor, post
from mixdac.model import baseband

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
CLEAN_LOG = open(os.path.join(CASES, "wrdata_record.log")).read()
FALLBACK_LOG = CLEAN_LOG + "Warning: source stepping failed\nNote: Transient op started\n"
# the baseband stage of a fit at tt
STAGE = baseband.stage(baseband.BasebandFit(
    ota_gain=74.27, ota_pole1=3.99e6, ota_pole2=2.28e9, ota_error_db=0.0, ota_error_deg=0.0,
    feedback_r=1598.3, feedback_c=20e-12, input_c=250.8e-12, coupling=60e-12, gate_stray=30e-15,
    slice_gds=25e-6, switch_on=19.0, gate_delay=20e-12, x_coupling=33e-15))


def uneven_times(stop, seed=3, shortest=0.3e-9, longest=1.7e-9):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(shortest, longest, int(stop / shortest) + 10)
    times = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(times[times < stop - shortest], stop)


def tones(times, pairs):
    return sum(amplitude * np.sin(2 * math.pi * frequency * times + 0.3 * index + 0.1)
               for index, (frequency, amplitude) in enumerate(pairs))


def columns(times, differential, common=(), x_offset=5e-3):
    common_mode = 0.9 + tones(times, common) if common else np.full(len(times), 0.9)
    output = tones(times, differential)
    vcm = 0.75 + 1e-3 * np.sin(2 * math.pi * 2e6 * times)
    ripple = np.sin(2 * math.pi * 6 * post.BIN * times)
    return {
        "time": times,
        "bbp": common_mode + output / 2,
        "bbn": common_mode - output / 2,
        "x": vcm + x_offset,
        "vcm": vcm,
        "supply_v": 1.8 + 0.1 * ripple,
        "supply_i": 3e-3 + 1e-3 * ripple,
    }


def write_record(directory, data, names=post.COLUMNS, log=CLEAN_LOG):
    # the layout that ngspice's wrdata writes with wr_singlescale and wr_vecnames
    lines = ["".join(f" {name:<15}" for name in names)]
    table = np.column_stack([data[name] for name in names])
    lines += ["".join(f"{value: .8e} " for value in row) for row in table]
    (directory / "record.txt").write_text("\n".join(lines) + "\n")
    (directory / "run.log").write_text(log)


def run_main(directory, bench, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(directory))
    monkeypatch.setattr(post, "run_stage", lambda folder: STAGE)
    code = post.main([bench])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


STOP = post.SETTLE + post.RECORD
WANTED, THIRD, FIFTH = (post.THREE_TONES[name] for name in ("wanted", "third", "fifth"))


def parse(text):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in text.strip().splitlines())}


def mix25_record(directory, **changes):
    times = uneven_times(STOP)
    differential = changes.pop("differential", [(WANTED, 0.1), (THIRD, 1e-3), (FIFTH, 1e-4)])
    common = [(THIRD, 0.05), (FIFTH, 0.05), (WANTED, 0.02)]
    write_record(directory, columns(times, differential, common), **changes)


def test_mix25_known_answer(tmp_path, monkeypatch, capsys):
    mix25_record(tmp_path)
    code, out, err = run_main(tmp_path, "mix25", monkeypatch, capsys)
    assert code == 0 and err == ""
    figures = parse(out)
    assert list(figures) == ["gain_db", "hr3_db", "hr5_db", "hr3_floor_db", "hr5_floor_db", "power_mw",
                             "x_vcm_mv", "x_peak_mv"]
    assert figures["gain_db"] == pytest.approx(20.0, abs=0.01)
    assert figures["hr3_db"] == pytest.approx(40.0, abs=0.01)
    assert figures["hr5_db"] == pytest.approx(60.0, abs=0.01)
    # the ripple terms make the mean of v i differ from the product of the means
    assert figures["power_mw"] == pytest.approx(5.45, abs=0.001)
    assert figures["x_vcm_mv"] == pytest.approx(5.0, abs=0.001)


def test_mix13_known_answer(tmp_path, monkeypatch, capsys):
    times = uneven_times(1.75e-6)
    data = columns(times, [(800e3, 0.05)], [(800e3, 0.05)], x_offset=-12e-3)
    write_record(tmp_path, data)
    code, out, _ = run_main(tmp_path, "mix13", monkeypatch, capsys)
    figures = parse(out)
    assert code == 0 and list(figures) == ["gain_db", "power_mw", "x_vcm_mv", "x_peak_mv"]
    assert figures["gain_db"] == pytest.approx(20 * math.log10(5), abs=0.01)
    assert figures["x_vcm_mv"] == pytest.approx(-12.0, abs=0.001)


@pytest.mark.parametrize("sign", [1, -1])
def test_x_peak_reads_a_narrow_spike(sign):
    times = np.sort(np.append(uneven_times(STOP), [2.0e-6 - 20e-12, 2.0e-6, 2.0e-6 + 20e-12]))
    data = columns(times, [(WANTED, 0.1)], x_offset=5e-3)
    data["x"] = data["x"] + sign * 80e-3 * (np.abs(times - 2.0e-6) < 1e-12)
    result = post.figures("mix25", data, STAGE)
    assert result["x_peak_mv"] == pytest.approx(80 + sign * 5, abs=0.001)
    assert result["x_vcm_mv"] == pytest.approx(5, abs=0.01)


def test_twenty_millivolt_tones_halve_the_gain():
    data = columns(uneven_times(STOP), [(WANTED, 0.1), (THIRD, 1e-3), (FIFTH, 1e-4)])
    ten, twenty = post.figures("mix25", data, STAGE), post.figures("mix25_tone20", data, STAGE)
    assert ten["gain_db"] - twenty["gain_db"] == pytest.approx(20 * math.log10(2), abs=1e-6)
    assert twenty["hr3_db"] == pytest.approx(ten["hr3_db"], abs=1e-9)


def test_wanted_harmonics_miss_rejection_bins(tmp_path):
    times = uneven_times(STOP)
    data = columns(times, [(WANTED, 0.1), (2 * WANTED, 1e-3), (3 * WANTED, 1e-3)])
    result = post.figures("mix25", data, STAGE)
    assert result["hr3_db"] > 80 and result["hr5_db"] > 80
    assert result["gain_db"] == pytest.approx(20.0, abs=0.01)


@pytest.mark.parametrize("third, fifth, hr3, hr5", [(0.01, 0.001, 20.0, 40.0),
                                                   (0.001, 0.01, 40.0, 20.0)])
def test_rejection_in_both_orders(tmp_path, third, fifth, hr3, hr5):
    times = uneven_times(STOP)
    data = columns(times, [(WANTED, 0.1), (THIRD, third), (FIFTH, fifth)])
    result = post.figures("mix25", data, STAGE)
    assert result["hr3_db"] == pytest.approx(hr3, abs=0.01)
    assert result["hr5_db"] == pytest.approx(hr5, abs=0.01)


def test_uneven_steps_agree_with_uniform():
    differential = [(WANTED, 0.1), (THIRD, 2e-3), (FIFTH, 5e-4)]
    uniform = post.figures("mix25", columns(np.linspace(0, STOP, 11241), differential), STAGE)
    times = np.concatenate([uneven_times(2e-6, shortest=0.05e-9, longest=0.2e-9),
                            np.arange(2.005e-6, STOP, 1e-9), [STOP]])
    uneven = post.figures("mix25", columns(times, differential), STAGE)
    for name in uniform:
        assert uneven[name] == pytest.approx(uniform[name], abs=0.01)


def test_bench_tones_sit_on_bins():
    for name, bench in post.BENCHES.items():
        length = bench.stop - bench.start
        bins = [frequency * length for frequency in bench.tones.values()]
        assert all(abs(value - round(value)) < 1e-9 and round(value) >= 1 for value in bins), name
        assert len(set(round(value) for value in bins)) == len(bins)
        assert all(frequency < 1e6 for frequency in bench.tones.values())


def test_real_wrdata_record():
    record = post.read_record(os.path.join(CASES, "wrdata_record.txt"))
    assert list(record) == list(post.COLUMNS)
    assert len(record["time"]) == 59
    assert record["time"][-1] == pytest.approx(20e-9, rel=1e-12)
    assert record["bbp"][0] == pytest.approx(1.7704918, rel=1e-8)
    assert record["supply_i"][0] == pytest.approx(2.95081967e-3, rel=1e-8)
    with pytest.raises(post.RecordError, match="does not cover"):
        post.figures("mix25", record, STAGE)


def cut_last_line(directory):
    text = (directory / "record.txt").read_text()
    (directory / "record.txt").write_text(text[:-9])


def replace_token(directory, replacement, row=500, column=3):
    lines = (directory / "record.txt").read_text().splitlines(keepends=True)
    tokens = lines[row].split()
    tokens[column] = replacement
    lines[row] = " " + " ".join(tokens) + " \n"
    (directory / "record.txt").write_text("".join(lines))


def drop_rows_after(directory, time):
    lines = (directory / "record.txt").read_text().splitlines(keepends=True)
    kept = [lines[0]] + [line for line in lines[1:] if float(line.split()[0]) <= time]
    (directory / "record.txt").write_text("".join(kept))


FAULTS = {
    "missing record": lambda d: (d / "record.txt").unlink(),
    "empty record": lambda d: (d / "record.txt").write_text(""),
    "cut last line": cut_last_line,
    "short row": lambda d: replace_token(d, "", column=6),
    "window not covered": lambda d: drop_rows_after(d, STOP - 0.5e-6),
    "garbled number": lambda d: replace_token(d, "1.2x5e-03"),
    "non-finite value": lambda d: replace_token(d, "nan"),
    "no header": lambda d: (d / "record.txt").write_text(
        "".join((d / "record.txt").read_text().splitlines(keepends=True)[1:])),
    "missing column": lambda d: mix25_record(d, names=post.COLUMNS[:-1]),
    "transient op": lambda d: (d / "run.log").write_text(FALLBACK_LOG),
    "missing log": lambda d: (d / "run.log").unlink(),
    "empty log": lambda d: (d / "run.log").write_text(""),
}


@pytest.mark.parametrize("fault", sorted(FAULTS))
def test_bad_input_fails_without_figures(tmp_path, monkeypatch, capsys, fault):
    mix25_record(tmp_path)
    FAULTS[fault](tmp_path)
    code, out, err = run_main(tmp_path, "mix25", monkeypatch, capsys)
    assert code != 0
    assert out == ""
    assert "error" in err


def test_command_line_exit_codes(tmp_path):
    write_record(tmp_path, columns(uneven_times(1.75e-6), [(800e3, 0.1)]))
    command = [sys.executable, "-m", "mixdac.post", "mix13"]
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    good = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert good.returncode == 0 and "gain_db = 20.00" in good.stdout

    cut_last_line(tmp_path)
    bad = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert bad.returncode != 0 and bad.stdout == "" and "truncated" in bad.stderr

    environment.pop("SIGNOFF_DIR")
    unset = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert unset.returncode != 0 and unset.stdout == "" and "SIGNOFF_DIR" in unset.stderr


def test_floors_without_the_run_deck_fail(tmp_path):
    # the floors need the stage at the run's corner, which is fitted from run.sp and cells.spice
    mix25_record(tmp_path)
    command = [sys.executable, "-m", "mixdac.post", "mix25"]
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode != 0 and done.stdout == "" and "run.sp is missing" in done.stderr
    with pytest.raises(post.RecordError, match="stage"):
        post.figures("mix25", post.read_record(tmp_path / "record.txt"))


def test_unknown_bench(tmp_path, monkeypatch, capsys):
    code, out, err = run_main(tmp_path, "mix99", monkeypatch, capsys)
    assert code == 2 and out == "" and "usage" in err


def test_check_operating_point():
    post.check_operating_point(CLEAN_LOG)
    assert "Initial Transient Solution" in CLEAN_LOG
    with pytest.raises(post.RecordError, match="transient"):
        post.check_operating_point(FALLBACK_LOG)


def test_check_log_finds_an_unloaded_sequencer():
    post.check_log(CLEAN_LOG)
    with pytest.raises(post.RecordError, match="d_cosim"):
        post.check_log(CLEAN_LOG + "./cosim5874: Unable to open input file.\n")
    with pytest.raises(post.RecordError, match="transient"):
        post.check_log(FALLBACK_LOG)


@pytest.mark.parametrize("log, expected", [(CLEAN_LOG, 0), (FALLBACK_LOG, 1), (None, 1), ("", 1)])
def test_oplog_command(tmp_path, monkeypatch, capsys, log, expected):
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    code, out, err = run_main(tmp_path, "oplog", monkeypatch, capsys)
    assert code == expected
    assert out == ""
    assert (err == "") == (expected == 0)


# one reader, fitting the plan's products with the tones

PLAN_OFFSETS = [WANTED, -THIRD, -FIFTH]


def test_plan_products_known_answer():
    lo = floor.lo_frequency(2158)
    products = post.plan_products(lo, PLAN_OFFSETS)
    top = 4 * lo + 3 * THIRD
    assert np.all(products >= 0) and np.all(products <= top + 1)
    expected = [0.0, WANTED, 2 * lo + WANTED, lo - THIRD, 4 * lo + 3 * FIFTH, 200e6 - 28 * lo - WANTED,
                abs(2 * WANTED - THIRD), abs(30 * lo - 200e6 + FIFTH - 2 * THIRD)]
    for frequency in expected:
        assert np.min(np.abs(products - frequency)) < 1e-3, frequency
    # fourth order, second images and lines past 4 LO lie outside
    for frequency in (4 * WANTED, 400e6 - 59 * lo - WANTED, 5 * lo):
        assert np.min(np.abs(products - frequency)) > 1e3, frequency
    # the lowest orders come first
    assert products[0] == 0.0
    with pytest.raises(ValueError):
        post.plan_products(0.0, PLAN_OFFSETS)


def near_2lo_record(word, strong):
    """Three tones with HR bins 40 and 34 dB down, a line near 2 LO, a mean, and uneven
    steps as the simulator writes them."""
    lo = floor.lo_frequency(word)
    line = 2 * lo + WANTED
    times = uneven_times(STOP)
    values = tones(times, [(WANTED, 0.1), (THIRD, 1e-3), (FIFTH, 2e-3), (line, strong)]) + 0.02
    return times, values, post.plan_products(lo, PLAN_OFFSETS)


def test_joint_fit_removes_the_leakage_of_a_product_near_2lo():
    times, values, products = near_2lo_record(2158, 0.15)
    start, stop = post.SETTLE, STOP
    grid, resampled = post.resample({"time": times, "values": values}, start, stop)
    single = {name: post.amplitude(grid, resampled["values"], frequency) for name, frequency in post.THREE_TONES.items()}
    joint = post.tone_levels(times, values, start, stop, post.THREE_TONES, products)
    assert abs(20 * math.log10(single["third"] / 1e-3)) > 1.5
    assert abs(20 * math.log10(single["fifth"] / 2e-3)) > 1.5
    for name, level in (("wanted", 0.1), ("third", 1e-3), ("fifth", 2e-3)):
        assert 20 * math.log10(joint[name] / level) == pytest.approx(0, abs=0.05)


def test_joint_fit_reads_bins_as_the_dft_where_no_product_leaks():
    times, values, products = near_2lo_record(2158, 0.0)
    levels = post.tone_levels(times, values, post.SETTLE, STOP, post.THREE_TONES, products)
    plain = post.tone_levels(times, values, post.SETTLE, STOP, post.THREE_TONES)
    for name, level in (("wanted", 0.1), ("third", 1e-3), ("fifth", 2e-3)):
        assert levels[name] == pytest.approx(level, rel=1e-4)
        assert plain[name] == pytest.approx(level, rel=1e-4)


def test_product_within_a_bin_of_a_tone_is_left_out():
    times = uneven_times(STOP)
    near = THIRD + 0.6 * post.BIN
    values = tones(times, [(WANTED, 0.1), (THIRD, 1e-3), (FIFTH, 1e-4), (near, 1e-3)])
    fitted = post.tone_levels(times, values, post.SETTLE, STOP, post.THREE_TONES, [near, 3 * post.BIN])
    plain = post.tone_levels(times, values, post.SETTLE, STOP, post.THREE_TONES, [3 * post.BIN])
    assert fitted == pytest.approx(plain, rel=1e-9)
    # its leakage stays in the bin, which is the plan's own error
    assert abs(20 * math.log10(fitted["third"] / 1e-3)) > 1


def test_reader_fails_on_a_non_finite_value():
    times = uneven_times(STOP)
    values = tones(times, [(WANTED, 0.1)])
    values[100] = math.nan
    with pytest.raises(post.RecordError, match="non-finite"):
        post.tone_levels(times, values, post.SETTLE, STOP, post.THREE_TONES)
