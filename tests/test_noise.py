import math

import pytest

from mixdac import noise
from mixdac.post import RecordError

SOURCE = 1e-12
UNIT = 2e-12
BASEBAND = 4e-9
CORE = 8e-9
GATE_BIAS = 0.5e-12


def front():
    units = {f"onoise.m.xcore.xunit{k}.xmn.msky130_fd_pr__nfet_01v8_lvt": UNIT for k in range(13)}
    values = {"onoise_rrf": SOURCE, "onoise_rrf_thermal": SOURCE, **units}
    values["onoise.m.xcore.xunit0.xmn.msky130_fd_pr__nfet_01v8_lvt.id"] = UNIT
    values["onoise_r.xbias.xbias.rbody"] = GATE_BIAS
    values["onoise_r.xbias.xbias.rbody_thermal"] = GATE_BIAS
    values["onoise_spectrum"] = math.sqrt(SOURCE ** 2 + 13 * UNIT ** 2 + GATE_BIAS ** 2)
    return values


def base(core_name="onoise.m.xcoreb.xunit0.xmp.msky130_fd_pr__pfet_01v8_lvt"):
    values = {"onoise.m.xbaseband.xota.xm1.msky130_fd_pr__pfet_01v8_lvt": BASEBAND, core_name: CORE,
              "onoise_r.xbiasb.xrb.rbody": CORE, "onoise_r.xbiasb.xrb.rbody_thermal": CORE}
    values["onoise_spectrum"] = math.sqrt(BASEBAND ** 2 + 2 * CORE ** 2)
    return values


def expected(base_gain=2000.0):
    mean_units, mean_square, fundamental = noise.code_weights()
    source_unit = SOURCE ** 2 / 169
    own_unit = (13 * UNIT ** 2 + GATE_BIAS ** 2) / 13
    added = source_unit * mean_square + own_unit * mean_units + BASEBAND ** 2 / (base_gain / 2) ** 2
    return 10 * math.log10(added / (source_unit * fundamental ** 2 / 2))


def test_code_weights_of_the_25_mhz_pattern():
    mean_units, mean_square, fundamental = noise.code_weights()
    assert (mean_units, mean_square) == (8.5, 84.5)
    assert fundamental == pytest.approx(12.67, abs=0.01)


@pytest.mark.parametrize("ftw", [4443, 2222])
def test_code_weights_of_a_fine_sine(ftw):
    # many samples a period: round(13 sin) is close to 13 sin itself
    mean_units, mean_square, fundamental = noise.code_weights(ftw)
    ratio = ftw / 65536
    hold = math.sin(math.pi * ratio) / (math.pi * ratio)
    assert mean_units == pytest.approx(13 * 2 / math.pi, rel=0.01)
    assert mean_square == pytest.approx(169 / 2, rel=0.01)
    assert fundamental == pytest.approx(13 * hold, rel=0.01)


def test_known_answer():
    result = noise.noise_figure(front(), 0.01, base(), 2000.0)
    assert result["nf_dsb_db"] == pytest.approx(expected(), abs=1e-9)


def test_gate_bias_share():
    result = noise.noise_figure(front(), 0.01, base(), 2000.0)
    assert result["rbias_share"] == pytest.approx(GATE_BIAS ** 2 / (SOURCE ** 2 + 13 * UNIT ** 2 + GATE_BIAS ** 2))


def test_baseband_gain_is_halved_for_the_x_current():
    plain = noise.noise_figure(front(), 0.01, base(), 2000.0)["nf_dsb_db"]
    double = noise.noise_figure(front(), 0.01, base(), 4000.0)["nf_dsb_db"]
    assert plain == pytest.approx(expected(2000.0))
    assert double == pytest.approx(expected(4000.0))
    assert plain > double


def test_front_end_parts_of_the_baseband_run_are_left_out():
    kept = noise.noise_figure(front(), 0.01, base("onoise.m.xbaseband.xota.xm2.msky130_fd_pr__pfet_01v8_lvt"), 2000.0)
    assert kept["nf_dsb_db"] > noise.noise_figure(front(), 0.01, base(), 2000.0)["nf_dsb_db"] + 1


def test_parts_that_do_not_add_up_fail():
    values = front()
    values["onoise_spectrum"] *= 2
    with pytest.raises(RecordError):
        noise.noise_figure(values, 0.01, base(), 2000.0)


def write(directory, name, values):
    (directory / f"{name}.txt").write_text("".join(f"{key} = {value:.6e}\n" for key, value in values.items()))


def ready(directory):
    for suffix in ("", "_13m56", "_6m78"):
        write(directory, f"front{suffix}", front())
        write(directory, f"front_gain{suffix}", {"front_gain": 0.01})
    write(directory, "base", base())
    write(directory, "base_gain", {"base_gain": 2000.0})
    (directory / "run.log").write_text("Initial Transient Solution\n")


def test_run_reads_the_files(tmp_path):
    ready(tmp_path)
    result = noise.run(str(tmp_path))
    assert result["nf_dsb_db"] == pytest.approx(expected(), abs=1e-4)
    # the same front end weighs more against a finer sine's larger fundamental
    assert result["nf_dsb_6m78_db"] < result["nf_dsb_db"]
    assert result["rbias_share_6m78"] == pytest.approx(result["rbias_share"])


@pytest.mark.parametrize("damage", ["missing", "missing channel", "garbled", "no gain", "transient"])
def test_bad_input_fails(tmp_path, damage):
    ready(tmp_path)
    if damage == "missing":
        (tmp_path / "base.txt").unlink()
    elif damage == "missing channel":
        (tmp_path / "front_6m78.txt").unlink()
    elif damage == "garbled":
        (tmp_path / "front.txt").write_text("onoise_spectrum = 1.0e-1x\n")
    elif damage == "no gain":
        (tmp_path / "front_gain.txt").write_text("other = 1\n")
    else:
        (tmp_path / "run.log").write_text("Note: Transient op started\n")
    with pytest.raises(RecordError):
        noise.run(str(tmp_path))
