import math

import numpy as np
import pytest

from mixdac import noise
from mixdac.post import RecordError

SOURCE = 1e-12
UNIT = 2e-12
BASEBAND = 4e-9
CORE = 8e-9
GATE_BIAS = 0.5e-12
UNIT_NAME = "onoise.m.xcore.xunit{}.xmn.msky130_fd_pr__nfet_01v8_lvt"
GATE_BIAS_NAME = "onoise_r.xbias.xbias.rbody"
REPLICA_NAME = "onoise.m.xbias.xreplica0.xmn.msky130_fd_pr__nfet_01v8_lvt"
NF_SWITCHED_DB = 10 * math.log10(math.pi ** 2 / 8)


def run_values(amplitudes, parts=()):
    """'name = value' of a .noise run: each device's output noise, a part of each, and the total."""
    values = dict(amplitudes)
    for name in parts:
        values[name + "_thermal"] = amplitudes[name]
    values["onoise_spectrum"] = math.sqrt(sum(value ** 2 for value in amplitudes.values()))
    return values


def front(source=SOURCE, unit=UNIT, gate_bias=GATE_BIAS, replica=0.0):
    amplitudes = {"onoise_rrf": source, GATE_BIAS_NAME: gate_bias}
    amplitudes.update({UNIT_NAME.format(k): unit for k in range(13)})
    if replica:
        amplitudes[REPLICA_NAME] = replica
    values = run_values(amplitudes, parts=("onoise_rrf", GATE_BIAS_NAME))
    values[UNIT_NAME.format(0) + ".id"] = unit
    return values


def base(core_name="onoise.m.xcoreb.xunit0.xmp.msky130_fd_pr__pfet_01v8_lvt", baseband=BASEBAND):
    return run_values({"onoise.m.xbaseband.xota.xm1.msky130_fd_pr__pfet_01v8_lvt": baseband, core_name: CORE,
                       "onoise_r.xbiasb.xrb.rbody": CORE}, parts=("onoise_r.xbiasb.xrb.rbody",))


def quiet_base():
    return base(baseband=0.0)


SINE = noise.Lo.sine(13)
SQUARE = noise.Lo.square(13)


def nf(front_values, lo, base_values=None, base_gain=2000.0):
    return noise.noise_figure(front_values, 0.01, base_values or quiet_base(), base_gain, lo)["nf_dsb_db"]


def test_code_weights_of_the_25_mhz_pattern():
    lo = noise.lo_of_word(8192)
    assert (lo.mean_units, lo.mean_square) == (8.5, 84.5)
    # codes 5, 12, 12, 5 held for a clock each: fundamental 2 (5 sin 22.5 + 12 sin 67.5) / 4 x 4 / pi x hold
    assert lo.fundamental == pytest.approx(12.67, abs=0.01)


@pytest.mark.parametrize("ftw", [4443, 2222])
def test_code_weights_of_a_fine_sine(ftw):
    # many samples a period: round(13 sin) is close to 13 sin itself
    lo = noise.lo_of_word(ftw)
    ratio = ftw / 65536
    hold = math.sin(math.pi * ratio) / (math.pi * ratio)
    assert lo.mean_units == pytest.approx(13 * 2 / math.pi, rel=0.01)
    assert lo.mean_square == pytest.approx(169 / 2, rel=0.01)
    assert lo.fundamental == pytest.approx(13 * hold, rel=0.01)


def test_sampled_sine_and_square_match_their_closed_forms():
    steps = np.arange(4000) + 0.5
    sine = noise.lo_of_levels(13 * np.sin(2 * math.pi * steps / 1000), 1 / 1000, held=False)
    assert sine.fundamental == pytest.approx(13, rel=1e-9)
    assert sine.mean_square == pytest.approx(84.5, rel=1e-9)
    assert sine.mean_units == pytest.approx(26 / math.pi, rel=1e-5)
    # a held square wave is exactly the square wave: its fundamental is 4 / pi of its level
    square = noise.lo_of_levels(np.tile([13.0] * 4 + [-13.0] * 4, 5), 1 / 8)
    assert (square.mean_units, square.mean_square, square.fundamental) == pytest.approx((13, 169, 52 / math.pi))


def test_levels_must_span_whole_periods():
    with pytest.raises(ValueError):
        noise.lo_of_levels(np.ones(10), 1 / 8)


def test_noiseless_mixer_with_a_pure_sine_lo_is_0_db():
    assert noise.dsb_noise_figure(noise.FrontEnd(1.0, 0.0, 0.0), 0.0, SINE)["factor"] == pytest.approx(1.0)
    assert nf(front(unit=0.0, gate_bias=0.0), SINE) == pytest.approx(0.0, abs=1e-9)
    steps = np.arange(2000) + 0.5
    sampled = noise.lo_of_levels(7 * np.sin(2 * math.pi * steps / 500), 1 / 500, held=False)
    assert nf(front(unit=0.0, gate_bias=0.0), sampled) == pytest.approx(0.0, abs=1e-9)


def test_noiseless_hard_switched_mixer_is_0_91_db():
    assert NF_SWITCHED_DB == pytest.approx(0.912, abs=1e-3)
    assert nf(front(unit=0.0, gate_bias=0.0), SQUARE) == pytest.approx(NF_SWITCHED_DB, abs=1e-9)
    # the synthesized sine of word 8192 lies between the two
    assert 0.0 < nf(front(unit=0.0, gate_bias=0.0), 8192) < NF_SWITCHED_DB


@pytest.mark.parametrize("lo, expected_db", [(SINE, 10 * math.log10(2)),
                                             (SQUARE, 10 * math.log10(2) + NF_SWITCHED_DB)])
def test_gate_bias_noise_is_shared_by_the_units(lo, expected_db):
    # R_bias as loud as the source at the output with all 13 units on: on g it
    # follows the source unit for unit, so the noise doubles at any LO
    assert nf(front(unit=0.0, gate_bias=SOURCE), lo) == pytest.approx(expected_db, abs=1e-9)


def test_gate_bias_noise_weighted_as_units_own_would_differ():
    # weighted as each unit's own noise, by <|w|> / 13 in place of <w^2> / 169, R_bias
    # would read 0.56 dB higher with a sine LO; with all 13 units on at every instant
    # (a square LO) the two weightings agree
    for lo, difference in ((SINE, 10 * math.log10((0.5 + 2 / math.pi) / 1.0)), (SQUARE, 0.0)):
        shared = nf(front(unit=0.0, gate_bias=SOURCE), lo)
        independent = 10 * math.log10((SOURCE ** 2 / 169 * lo.mean_square + SOURCE ** 2 / 13 * lo.mean_units)
                                      / (SOURCE ** 2 / 169 * lo.fundamental ** 2 / 2))
        assert independent - shared == pytest.approx(difference, abs=1e-9)
    assert 10 * math.log10(0.5 + 2 / math.pi) == pytest.approx(0.557, abs=1e-3)


def test_replica_noise_is_shared_and_is_not_r_bias():
    result = noise.noise_figure(front(unit=0.0, gate_bias=0.0, replica=SOURCE), 0.01, quiet_base(), 2000.0, SINE)
    assert result["nf_dsb_db"] == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert result["rbias_share"] == 0.0


def test_unit_noise_is_independent_across_units():
    # 13 units of own noise power U at the output each add U <|w|> = U 26 / pi with a
    # sine LO, against the source's S / 169 <w^2> = S / 2: U = S pi / 52 doubles the noise
    unit = SOURCE * math.sqrt(math.pi / 52)
    result = noise.noise_figure(front(unit=unit, gate_bias=0.0), 0.01, quiet_base(), 2000.0, SINE)
    assert result["nf_dsb_db"] == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert result["front_units_share"] == pytest.approx(0.5)


def test_parts_add_up():
    # with every part on, the added noise is the sum of what each part adds alone
    alone = [nf(front(unit=0.0, gate_bias=0.0), 8192),
             nf(front(unit=UNIT, gate_bias=0.0), 8192),
             nf(front(unit=0.0, gate_bias=GATE_BIAS), 8192),
             nf(front(unit=0.0, gate_bias=0.0), 8192, base())]
    together = nf(front(), 8192, base())
    factor = [10 ** (value / 10) for value in alone]
    assert 10 ** (together / 10) == pytest.approx(factor[0] + sum(f - factor[0] for f in factor[1:]))


def test_gate_bias_share():
    result = noise.noise_figure(front(), 0.01, base(), 2000.0)
    assert result["rbias_share"] == pytest.approx(GATE_BIAS ** 2 / (SOURCE ** 2 + 13 * UNIT ** 2 + GATE_BIAS ** 2))


def test_baseband_gain_is_halved_for_the_x_current():
    # the test current enters inp and leaves inn, so the x current that gives the same
    # output is twice it: noise over (gain / 2)^2 equal to wanted doubles the noise, and
    # the same noise at twice the gain adds a quarter
    gain = 2000.0
    wanted = SOURCE ** 2 / 169 * SINE.fundamental ** 2 / 2
    baseband = base(baseband=math.sqrt(wanted) * gain / 2)
    assert nf(front(unit=0.0, gate_bias=0.0), SINE, baseband, gain) == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert nf(front(unit=0.0, gate_bias=0.0), SINE, baseband, 2 * gain) == pytest.approx(10 * math.log10(1.25), abs=1e-9)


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
    assert result["nf_dsb_db"] == pytest.approx(nf(front(), 8192, base()), abs=1e-4)
    assert result["nf_dsb_13m56_db"] == pytest.approx(nf(front(), 4443, base()), abs=1e-4)
    # the same front end weighs more against a finer sine's larger fundamental
    assert result["nf_dsb_6m78_db"] < result["nf_dsb_db"]
    assert result["rbias_share_6m78"] == pytest.approx(result["rbias_share"])


def test_front_run_without_its_source_fails():
    values = front()
    del values["onoise_rrf"], values["onoise_rrf_thermal"]
    values["onoise_spectrum"] = math.sqrt(13 * UNIT ** 2 + GATE_BIAS ** 2)
    with pytest.raises(RecordError):
        noise.noise_figure(values, 0.01, base(), 2000.0)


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
