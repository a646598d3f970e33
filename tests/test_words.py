import glob
import os

import pytest

BENCHES = os.path.join(os.path.dirname(__file__), "..", "benches")


def rows(path):
    result = []
    with open(path) as handle:
        for line in handle:
            if line.startswith("*") or not line.strip():
                continue
            time, *bits = line.split()
            assert len(bits) == 16, f"{path}: {line!r}"
            assert all(bit in ("0s", "1s") for bit in bits), f"{path}: {line!r}"
            result.append((time, int("".join(bit[0] for bit in bits), 2)))
    return result


@pytest.mark.parametrize("word", [8192, 4443, 2222, 1638])
def test_single_word_tables(word):
    assert rows(os.path.join(BENCHES, f"word_{word}.table")) == [("0p", word)]


def test_retune_table():
    assert rows(os.path.join(BENCHES, "word_retune.table")) == [("0p", 8192), ("500000p", 4443)]


def test_every_table_is_checked():
    names = sorted(os.path.basename(path) for path in glob.glob(os.path.join(BENCHES, "word_*.table")))
    assert names == ["word_1638.table", "word_2222.table", "word_4443.table", "word_8192.table", "word_retune.table"]
