import numpy as np
import pytest

from mixdac import plots, post
from mixdac.post import COLUMNS, RecordError

WANTED, THIRD, FIFTH = (post.THREE_TONES[name] for name in ("wanted", "third", "fifth"))


def record(stop=post.SETTLE + post.RECORD + 0.1e-6, points=60001):
    time = np.linspace(0, stop, points)
    differential = 0.07 * np.sin(2 * np.pi * WANTED * time) + 0.0007 * np.cos(2 * np.pi * THIRD * time)
    zeros = np.zeros(points)
    return {"time": time, "bbp": 0.9 + differential / 2, "bbn": 0.9 - differential / 2,
            "x": zeros, "vcm": zeros, "supply_v": zeros, "supply_i": zeros}


def test_spectrum_known_answer():
    frequencies, amplitudes = plots.spectrum(record())
    assert amplitudes[np.argmin(np.abs(frequencies - WANTED))] == pytest.approx(0.07, rel=0.01)
    assert amplitudes[np.argmin(np.abs(frequencies - THIRD))] == pytest.approx(0.0007, rel=0.02)
    assert amplitudes[np.argmin(np.abs(frequencies - FIFTH))] < 1e-5


def test_spectrum_needs_the_whole_window():
    with pytest.raises(RecordError):
        plots.spectrum(record(stop=post.SETTLE + post.RECORD - 0.5e-6))


def write_values(path, rows):
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},dB,extracted" for row, where, value in rows]
    path.write_text("\n".join(lines) + "\n")


def all_gains(offset=0.0):
    rows = []
    for index, corner in enumerate(plots.CORNERS):
        rows.append(("gain_25m", corner, 15 + index + offset))
        rows.append(("mix", corner, 16 + index + offset))
    return rows


def test_corner_gains_read_each_row_and_corner(tmp_path):
    path = tmp_path / "values.csv"
    write_values(path, all_gains() + [("hr3_25m", "tt", 44.0), ("gain_25m", "tt sample 1", 3.0)])
    gains = plots.corner_gains(path)
    assert gains["gain_25m"] == {"ss_cold": 15, "ss_hot": 16, "tt": 17, "ff_cold": 18}
    assert gains["mix"]["ff_cold"] == 19


@pytest.mark.parametrize("damage", ["missing_corner", "garbled", "no_file", "column"])
def test_corner_gains_bad_input(tmp_path, damage):
    path = tmp_path / "values.csv"
    rows = all_gains()
    if damage == "missing_corner":
        rows = [row for row in rows if row[1] != "ss_hot"]
    if damage == "garbled":
        rows[0] = ("gain_25m", "ss_cold", "nan")
    write_values(path, rows)
    if damage == "column":
        path.write_text(path.read_text().replace("value", "figure", 1))
    if damage == "no_file":
        path.unlink()
    with pytest.raises(RecordError):
        plots.corner_gains(path)


def write_sweep(path, frequencies):
    lines = ["ftw,f_lo_mhz,hr3_db,hr5_db,gain_db,hr3_floor_db,hr5_floor_db"]
    lines += [f"{round(f * 65536 / 200)},{f},40,45,17,50,52" for f in frequencies]
    path.write_text("\n".join(lines) + "\n")


def test_sweep_reads_and_checks_order(tmp_path):
    path = tmp_path / "sweep.csv"
    write_sweep(path, [5.0, 10.0, 25.0])
    assert list(plots.sweep(path)["f_lo_mhz"]) == [5.0, 10.0, 25.0]
    write_sweep(path, [5.0, 25.0, 10.0])
    with pytest.raises(RecordError):
        plots.sweep(path)


def test_command_writes_three_pictures(tmp_path):
    values, sweep, record_path = tmp_path / "values.csv", tmp_path / "sweep.csv", tmp_path / "record.txt"
    write_values(values, all_gains())
    write_sweep(sweep, [5.0, 10.0, 25.0])
    data = record(points=8001)
    rows = "\n".join(" ".join(f"{data[name][index]:.8e}" for name in COLUMNS) for index in range(len(data["time"])))
    record_path.write_text(" ".join(COLUMNS) + "\n" + rows + "\n")
    out = tmp_path / "pictures"
    assert plots.main(["--values", str(values), "--sweep", str(sweep), "--record", str(record_path), "--out", str(out)]) == 0
    assert sorted(path.name for path in out.iterdir()) == ["gain_corners.png", "rejection_band.png", "spectrum_25m.png"]
    with pytest.raises(SystemExit) as exit_info:
        plots.main(["--values", str(tmp_path / "none.csv"), "--sweep", str(sweep), "--record", str(record_path), "--out", str(out)])
    assert exit_info.value.code == 1
