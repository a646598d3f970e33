import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from mixdac import sequence

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def phases_without_reload(changes, cycles):
    # the accumulator as it would run if a new word did not reload it
    schedule = dict(changes)
    word = schedule[0]
    phase = sequence.START_PHASE
    out = []
    for cycle in range(cycles):
        if cycle > 0:
            phase = (phase + word) & sequence.PHASE_MASK
        word = schedule.get(cycle, word)
        out.append(phase)
    return out


def read_table(path):
    times, rows = [], []
    with open(path) as handle:
        for line in handle:
            assert len(line) < 200
            if line.startswith("*") or not line.strip():
                continue
            tokens = line.split()
            match = re.fullmatch(r"(\d+)p", tokens[0])
            assert match, tokens[0]
            assert all(token in ("0s", "1s") for token in tokens[1:])
            times.append(int(match.group(1)))
            rows.append([int(token[0]) for token in tokens[1:]])
    return np.array(times), np.array(rows)


def test_quarter_wave_table():
    assert len(sequence.TABLE) == 256
    assert sequence.TABLE[0] == 0 and sequence.TABLE[255] == 13
    assert all(a <= b for a, b in zip(sequence.TABLE, sequence.TABLE[1:]))
    assert sequence.TABLE[64] == 5 and sequence.TABLE[192] == 12


def test_lookup_every_phase():
    # each table bin is centred on (bin + 0.5) 64 counts of phase
    phase = np.arange(65536)
    centre = ((phase >> 6) + 0.5) * 64
    expected = np.floor(13 * np.abs(np.sin(2 * np.pi * centre / 65536)) + 0.5)
    looked_up = np.array([sequence.lookup(int(value)) for value in phase])
    assert np.array_equal(looked_up[:, 0], expected)
    assert np.array_equal(looked_up[:, 1], phase >= 0x8000)


def test_25mhz_from_reset():
    codes, signs = sequence.play(8192, 16)
    assert list(codes) == [5, 12, 12, 5] * 4
    assert list(signs) == [0, 0, 0, 0, 1, 1, 1, 1] * 2


def test_4443_known_values():
    phase_list = sequence.phases(4443, 8)
    codes, signs = sequence.play(4443, 8)
    # 0x215b: index 133, 13 sin(46.9 deg) = 9.50
    assert phase_list[1] == 0x215B and codes[1] == 9 and signs[1] == 0
    # 0x4411: folded to index 239, 13 sin(84.2 deg) = 12.93
    assert phase_list[3] == 0x4411 and codes[3] == 13 and signs[3] == 0
    # 0x897d: index 37, 13 sin(13.2 deg) = 2.96, second half-turn
    assert phase_list[7] == 0x897D and codes[7] == 3 and signs[7] == 1


def test_retune_reloads_start_phase():
    changes = [(0, 4443), (4560, 8192)]
    codes, signs = sequence.play(changes, 4568)
    assert list(codes[4560:]) == [5, 12, 12, 5, 5, 12, 12, 5]
    assert list(signs[4560:]) == [0, 0, 0, 0, 1, 1, 1, 1]
    assert list(codes[:4]) == [5, 9, 12, 13]


def test_retune_without_reload_lands_off_grid():
    changes = [(0, 4443), (4560, 8192)]
    phase_list = phases_without_reload(changes, 4568)
    codes = [sequence.lookup(phase)[0] for phase in phase_list[4560:]]
    assert codes != [5, 12, 12, 5, 5, 12, 12, 5]
    assert 13 in codes
    offset_degrees = (phase_list[4560] % 0x2000) / 65536 * 360
    assert offset_degrees == pytest.approx(29.44, abs=0.01)


def test_same_word_does_not_reload():
    again = sequence.play([(0, 8192), (3, 8192)], 12)
    plain = sequence.play(8192, 12)
    assert np.array_equal(again[0], plain[0]) and np.array_equal(again[1], plain[1])
    shifted = sequence.play([(0, 8192), (3, 4443)], 12)
    assert shifted[0][3] == 5 and shifted[0][4] == 9


def test_reset_holds_every_line_low():
    codes, signs = sequence.play(8192, 11, reset_cycles=3)
    assert list(codes[:3]) == [0, 0, 0] and list(signs[:3]) == [0, 0, 0]
    assert list(codes[3:]) == [5, 12, 12, 5, 5, 12, 12, 5]
    assert list(signs[3:]) == [0, 0, 0, 0, 1, 1, 1, 1]
    assert sequence.thermometer(0) == [0] * 13
    assert sequence.thermometer(5) == [1] * 5 + [0] * 8


@pytest.mark.parametrize("word", [-1, 65536, 8192.0, True, "8192", None, 1.5])
def test_bad_tuning_word(word):
    with pytest.raises(ValueError):
        sequence.play(word, 8)
    with pytest.raises(ValueError):
        sequence.play([(0, 8192), (4, word)], 8)


@pytest.mark.parametrize("changes", [[], [(1, 8192)], [(0, 8192), (0, 4443)], [(0, 8192, 1)], (0, 8192)])
def test_bad_change_list(changes):
    with pytest.raises(ValueError):
        sequence.play(changes, 8)


def test_written_table_matches_codes(tmp_path):
    path = tmp_path / "codes.txt"
    sequence.write_table(path, [(0, 4443), (20, 8192)], 40, 2.5e-9, reset_cycles=4)
    times, rows = read_table(path)
    assert times[0] == 0 and not rows[0].any()

    expected_codes, expected_signs = sequence.play([(0, 4443), (20, 8192)], 40, reset_cycles=4)
    assert np.array_equal(times[1:], 2500 + 5000 * np.arange(40) + 2500)
    lines = rows[1:, :13]
    assert np.array_equal(lines.sum(axis=1), expected_codes)
    assert np.array_equal(rows[1:, 13], expected_signs)
    assert np.all(np.diff(lines, axis=1) <= 0)


def change_times(path, line):
    times, rows = read_table(path)
    return [(time, row[line]) for time, row, before in zip(times[1:], rows[1:], rows) if row[line] != before[line]]


def test_staggered_table(tmp_path):
    plain, staggered = tmp_path / "plain.txt", tmp_path / "staggered.txt"
    sequence.write_table(plain, 8192, 40, 0)
    sequence.write_table(staggered, 8192, 40, 0, stagger_ps=1300, skew_ps=150)
    # line 0 rises once and moves by the skew alone; line 5 and the sign line toggle
    for line, delay, bits in ((0, 0, {1}), (5, 500, {0, 1}), (13, 1300, {0, 1})):
        expected = [(time + delay + 150 * bit, bit) for time, bit in change_times(plain, line)]
        assert change_times(staggered, line) == expected
        assert {bit for _, bit in expected} == bits
    assert list(read_table(staggered)[1][-1]) == list(read_table(plain)[1][-1])


@pytest.mark.parametrize("stagger, skew", [(-100, 0), (0, -5), (2000, 500), (1.5, 0)])
def test_bad_stagger(tmp_path, stagger, skew):
    with pytest.raises(ValueError):
        sequence.write_table(tmp_path / "codes.txt", 8192, 8, 0, stagger_ps=stagger, skew_ps=skew)


def test_first_edge_must_be_whole_picoseconds(tmp_path):
    with pytest.raises(ValueError):
        sequence.write_table(tmp_path / "codes.txt", 8192, 8, 2.5e-9 + 0.3e-12)
    with pytest.raises(ValueError):
        sequence.write_table(tmp_path / "codes.txt", 8192, 8, -5e-9)


def test_command_line(tmp_path):
    path = tmp_path / "codes.txt"
    command = [sys.executable, "-m", "mixdac.sequence", "--ftw", "8192", "--cycles", "1000",
               "--reset-cycles", "0", "--first-edge", "2.5e-9", "--out", str(path)]
    subprocess.run(command, cwd=ROOT, check=True)
    text = path.read_text()
    assert text.startswith("* made by: python3 -m mixdac.sequence --ftw 8192")
    times, rows = read_table(path)
    assert len(times) == 1001
    assert list(rows[1:9, :13].sum(axis=1)) == [5, 12, 12, 5, 5, 12, 12, 5]

    bad = subprocess.run(command[:4] + ["70000"] + command[5:], cwd=ROOT,
                         capture_output=True, text=True)
    assert bad.returncode != 0 and "outside" in bad.stderr


def test_ngspice_reads_table(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed to check the table format"
    sequence.write_table(tmp_path / "codes.txt", 8192, 12, 2.5e-9, reset_cycles=2)
    nodes = " ".join(f"t{line}" for line in range(13))
    (tmp_path / "table.sp").write_text(
        "d_source table check\n"
        f"asource [{nodes} s] table\n"
        '.model table d_source(input_file="codes.txt")\n'
        ".control\nset num_threads=1\ntran 100p 70n\neprint t4 t5 s\n.endc\n.end\n")
    result = subprocess.run([ngspice, "-b", "table.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0
    assert "not read successfully" not in result.stdout + result.stderr

    events = re.findall(r"^(\d\.\d+e[-+]\d+)\s+([01])s\s+([01])s\s+([01])s\s*$",
                        result.stdout, re.MULTILINE)
    times = [round(float(time) * 1e12) for time, *_ in events]
    assert times[:4] == [0, 15000, 20000, 30000]
    assert [int(event[3]) for event in events if round(float(event[0]) * 1e12) == 35000] == [1]
