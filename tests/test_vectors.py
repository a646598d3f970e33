import re

import pytest

from mixdac import vectors
from mixdac.vectors import Segment

FIVE = "0000000011111"
TWELVE = "0111111111111"


def segment(name):
    for candidate in vectors.SEGMENTS:
        if candidate.name == name:
            return candidate
    raise KeyError(name)


def released(name):
    found = segment(name)
    return vectors.segment_rows(found)[found.reset:]


def test_format_row():
    assert vectors.format_row((1, 8192, 5, 0)) == f"1 8192 {FIVE} 0"
    assert vectors.format_row((1, 8192, 12, 1)) == f"1 8192 {TWELVE} 1"
    assert vectors.format_row((1, 4443, 1, 0)) == "1 4443 0000000000001 0"
    assert vectors.format_row((1, 65535, 13, 1)) == "1 65535 1111111111111 1"
    assert vectors.format_row((0, 1638, 0, 0)) == "0 1638 0000000000000 0"


def test_25mhz_from_reset():
    rows = released("25 MHz")
    assert [row[2] for row in rows[:8]] == [5, 12, 12, 5, 5, 12, 12, 5]
    assert [row[3] for row in rows[:8]] == [0, 0, 0, 0, 1, 1, 1, 1]
    assert all(row[:2] == (1, 8192) for row in rows)


def test_retune_reloads_start_phase():
    rows = released("retune 13.56 to 25 MHz")
    before, after = rows[:vectors.RETUNE_CYCLE], rows[vectors.RETUNE_CYCLE:]
    assert all(row[:2] == (1, 4443) for row in before)
    assert all(row[:2] == (1, 8192) for row in after)
    assert [row[2] for row in after[:8]] == [5, 12, 12, 5, 5, 12, 12, 5]
    assert [row[3] for row in after[:8]] == [0, 0, 0, 0, 1, 1, 1, 1]

    # without the reload the samples would sit at 29.4 + k 45 degrees
    assert [row[2] for row in after[:4]] != [6, 13, 11, 3]


def test_4443_known_codes():
    rows = released("13.56 MHz")
    assert rows[1][2:] == (9, 0)
    assert rows[3][2:] == (13, 0)
    assert rows[7][2:] == (3, 1)


def test_reset_rows():
    found = segment("5 MHz")
    rows = vectors.segment_rows(found)
    assert all(row[0] == 0 and row[2:] == (0, 0) for row in rows[:found.reset])
    assert rows[found.reset] == (1, 1638, 5, 0)


def test_reference_changes():
    assert vectors.reference_changes(Segment("two words", 3, 10, [(0, 5), (4, 7)])) == [(0, 5), (7, 7)]


def test_stimulus_coverage():
    rows = vectors.rows()
    assert len(rows) > 1000
    assert rows[0][0] == 0

    words = {row[1] for row in rows if row[0] == 1}
    assert {1638, 2222, 4443, 8192, 0, 65535} <= words

    # reset asserted after the clock has run
    mid_run = [cycle for cycle in range(1, len(rows)) if rows[cycle - 1][0] == 1 and rows[cycle][0] == 0]
    assert len(mid_run) >= 1

    # a retune on two cycles in a row
    changes = [cycle for cycle in range(1, len(rows)) if rows[cycle][0] and rows[cycle - 1][0]
               and rows[cycle][1] != rows[cycle - 1][1]]
    assert any(later - earlier == 1 for earlier, later in zip(changes, changes[1:]))


def test_random_retunes_repeat():
    words = vectors.random_retunes(1, 500)
    assert words == vectors.random_retunes(1, 500)
    assert words[0][0] == 0
    assert all(earlier[0] < later[0] for earlier, later in zip(words, words[1:]))
    assert all(0 <= word <= 65535 for _, word in words)


def test_must_start_in_reset():
    with pytest.raises(ValueError):
        vectors.rows((Segment("no reset", 0, 10, [(0, 8192)]),))


def test_command_line(tmp_path):
    path = tmp_path / "sequencer.vectors"
    assert vectors.main(["--out", str(path)]) == 0

    lines = path.read_text().splitlines()
    comments = [line for line in lines if line.startswith("#")]
    data = [line for line in lines if not line.startswith("#")]
    assert any("python3 -m mixdac.vectors --out" in line for line in comments)
    assert len(data) == len(vectors.rows())
    assert all(re.fullmatch(r"[01] \d+ [01]{13} [01]", line) for line in data)
    assert data[0] == "0 1638 0000000000000 0"


def test_command_line_errors(tmp_path):
    with pytest.raises(SystemExit) as missing:
        vectors.main([])
    assert missing.value.code != 0

    with pytest.raises(SystemExit) as unwritable:
        vectors.main(["--out", str(tmp_path / "absent" / "sequencer.vectors")])
    assert unwritable.value.code != 0
