import os

import pytest

from mixdac import accuracy
from mixdac.post import RecordError


def write_run(root, bench, corner, hr3, hr5, points=50000, minutes=10.0, gain=17.6):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("mix25\n")
    (folder / "run.log").write_text(f"Doing analysis at TEMP = 27\nNo. of Data Rows : {points}\n")
    (folder / "post.log").write_text(f"gain_db = {gain}\nhr3_db = {hr3}\nhr5_db = {hr5}\n"
                                     "hr3_floor_db = 55.47\nhr5_floor_db = 59.91\npower_mw = 4.6\n")
    start = 1.7e9
    os.utime(folder / "run.sp", (start, start))
    os.utime(folder / "run.log", (start + 60 * minutes, start + 60 * minutes))


def fill(root, figures):
    for (bench, corner), (hr3, hr5, points) in figures.items():
        write_run(root, bench, corner, hr3, hr5, points=points, minutes=100000.0 / points)


def settings_figures(loose, middle):
    """The CI setting off the tightest by loose dB, the next one by middle dB; time points fall with looseness."""
    tight = {"tt": (44.0, 47.0), "ss_hot": (40.0, 42.0)}
    offsets = {"mix25": loose, "mix25_reltol_5e-4": middle, "mix25_reltol_2p5e-4": 0.2,
               "mix25_xtrtol_3p5": 0.1, "mix25_reltol_1p25e-4": 0.0}
    # wall minutes run the other way, as they can when the cores are shared
    points = {"mix25": 100000, "mix25_reltol_5e-4": 130000, "mix25_reltol_2p5e-4": 160000,
              "mix25_xtrtol_3p5": 140000, "mix25_reltol_1p25e-4": 200000}
    return {(bench, corner): (tight[corner][0] + offset, tight[corner][1] - offset, points[bench])
            for bench, offset in offsets.items() for corner in accuracy.CORNERS}


def test_run_known_answer(tmp_path):
    write_run(tmp_path, "mix25", "tt", 44.6, 46.0, points=46521, minutes=12.5)
    run = accuracy.read_run(tmp_path / "spec" / "mix25" / "tt")
    assert run["hr3_db"] == 44.6 and run["hr5_db"] == 46.0 and run["points"] == 46521
    assert run["minutes"] == pytest.approx(12.5, abs=1e-6)


@pytest.mark.parametrize("loose, middle, expected", [(0.5, 1.5, "mix25"), (1.5, 0.5, "mix25_reltol_5e-4"),
                                                     (1.5, 1.2, "mix25_xtrtol_3p5")])
def test_cheapest_setting_within_a_decibel(tmp_path, loose, middle, expected):
    fill(tmp_path, settings_figures(loose, middle))
    runs = accuracy.collect(tmp_path, [bench for bench, _ in accuracy.SETTINGS])
    assert accuracy.cheapest(runs) == expected


def test_inversion_reads_the_own_bin(tmp_path):
    figures = {("mix25", "tt"): (44.0, 47.0, 1000), ("mix25", "ss_hot"): (40.0, 42.0, 1000),
               ("mix25_invert3", "tt"): (44.2, 49.0, 1000), ("mix25_invert3", "ss_hot"): (39.9, 42.0, 1000),
               ("mix25_invert5", "tt"): (45.0, 46.6, 1000), ("mix25_invert5", "ss_hot"): (40.0, 42.1, 1000)}
    fill(tmp_path, figures)
    runs = accuracy.collect(tmp_path, ["mix25", "mix25_invert3", "mix25_invert5"])
    lines, worst = accuracy.inversion_table(runs, "mix25")
    assert worst == pytest.approx(0.4, abs=1e-9)
    assert "| 3 LO | tt | 44.20 | 49.00 | +0.20 | +2.00 | +0.20 |" in lines
    assert "| 5 LO | tt | 45.00 | 46.60 | +1.00 | -0.40 | -0.40 |" in lines


@pytest.mark.parametrize("fault", ["no post", "garbled", "no figure", "no rows", "two rows"])
def test_bad_run_fails(tmp_path, fault):
    write_run(tmp_path, "mix25", "tt", 44.0, 47.0)
    folder = tmp_path / "spec" / "mix25" / "tt"
    if fault == "no post":
        (folder / "post.log").unlink()
    elif fault == "garbled":
        (folder / "post.log").write_text("gain_db = 17.6\nhr3_db = 4x4\n")
    elif fault == "no figure":
        (folder / "post.log").write_text("gain_db = 17.6\nhr3_db = 44\n")
    elif fault == "no rows":
        (folder / "run.log").write_text("Doing analysis\n")
    else:
        (folder / "run.log").write_text("No. of Data Rows : 5\nNo. of Data Rows : 6\n")
    with pytest.raises(RecordError):
        accuracy.read_run(folder)


@pytest.mark.parametrize("table", ["convergence", "inversion"])
def test_command_fails_on_a_missing_run(tmp_path, capsys, table):
    write_run(tmp_path, "mix25", "tt", 44.0, 47.0)
    with pytest.raises(SystemExit) as stop:
        accuracy.main([table, str(tmp_path)])
    assert stop.value.code == 1 and "missing" in capsys.readouterr().err


def test_inversion_against_another_base(tmp_path, capsys):
    base = "mix25_reltol_2p5e-4"
    for bench, hr3, hr5 in ((base, 44.1, 47.2), (f"{base}_invert3", 44.2, 47.0), (f"{base}_invert5", 44.0, 47.4)):
        for corner in accuracy.CORNERS:
            write_run(tmp_path, bench, corner, hr3, hr5)
    assert accuracy.main(["inversion", str(tmp_path), "--base", base]) == 0
    out = capsys.readouterr().out
    assert f"against {base}" in out and "largest change of an inverted tone's own bin: 0.20 dB" in out
