import math
import subprocess
import sys
from types import SimpleNamespace

import numpy as np
import pytest

from mixdac import floor, post
from mixdac.model import baseband

PLAN = [(post.HARMONICS[name], post.SIDES[name] * offset) for name, offset in post.THREE_TONES.items()]
START, STOP = post.SETTLE, post.SETTLE + post.RECORD
PATTERN = np.array([5, 12, 12, 5, -5, -12, -12, -5]) / 13


def held_harmonic(harmonic):
    """Fourier coefficient of the 25 MHz pattern under a zero-order hold."""
    samples = np.arange(8)
    line = np.sum(PATTERN * np.exp(-2j * math.pi * harmonic * samples / 8)) / 8
    return abs(line * np.sinc(harmonic / 8))


def test_ideal_25mhz_floor_is_the_quantization():
    result = floor.rejection(8192, PLAN, START, STOP)
    for harmonic in (3, 5):
        expected = 20 * math.log10(held_harmonic(1) / held_harmonic(harmonic))
        assert result[harmonic] == pytest.approx(expected, abs=0.01)
    assert result[3] == pytest.approx(55.47, abs=0.05)


def test_harmonic_tones_read_their_own_bins():
    # swapping the offsets of the two harmonic tones swaps nothing at 25 MHz
    swapped = [PLAN[0], (3, PLAN[2][1]), (5, PLAN[1][1])]
    assert floor.rejection(8192, swapped, START, STOP) == pytest.approx(floor.rejection(8192, PLAN, START, STOP), abs=0.01)


def test_spurs_lower_the_floor_at_5mhz():
    result = floor.rejection(1638, PLAN, START, STOP, post.FIRST_CODE)
    assert 45 < result[3] < 55 and 45 < result[5] < 55


def test_staircase_starts_at_its_first_code():
    time, levels = floor.staircase(8192, 30e-9, 60e-9, first_code=37.5e-9)
    assert np.all(levels[time < 37.5e-9 - 1e-12] == 0)
    # codes 5 and 12 of the 25 MHz pattern, one clock period each
    assert levels[np.argmin(np.abs(time - 40e-9))] == pytest.approx(5 / 13)
    assert levels[np.argmin(np.abs(time - 45e-9))] == pytest.approx(12 / 13)
    with pytest.raises(ValueError, match="before the tones"):
        floor.staircase(8192, 30e-9, 60e-9, first_code=-1e-9)


def test_periodic_word_ignores_the_alignment():
    early = floor.rejection(8192, PLAN, START, STOP, post.FIRST_CODE)
    late = floor.rejection(8192, PLAN, START, STOP, post.FIRST_CODE + 17.5e-9)
    assert early == pytest.approx(late, abs=0.01)


def test_aperiodic_word_follows_the_alignment():
    # the spurs' conversions add as vectors, so the floor of word 1638 moves
    # with where the staircase starts against the tones
    floors = [min(floor.rejection(1638, PLAN, START, STOP, first).values()) for first in (5e-9, 20e-9, 37.5e-9)]
    assert max(floors) - min(floors) > 3


def test_old_evenly_spaced_plan_reads_lower_at_5mhz():
    old = [(1, 937.5e3), (3, 625e3), (5, 312.5e3)]
    assert min(floor.rejection(1638, old, 0.5e-6, 3.7e-6).values()) < 43


@pytest.mark.parametrize("tones, message", [
    ([(1, 375e3), (3, 400e3)], "not on a bin"),
    ([(1, 375e3), (3, -375e3)], "share a baseband bin"),
    ([(1, 375e3)], "at least one"),
    ([(0, 375e3), (3, 875e3)], "positive whole"),
])
def test_bad_plans_fail(tones, message):
    with pytest.raises(ValueError, match=message):
        floor.rejection(8192, tones, START, STOP)


def test_bad_word_and_window_fail():
    with pytest.raises(ValueError):
        floor.rejection(70000, PLAN, START, STOP)
    with pytest.raises(ValueError, match="empty"):
        floor.rejection(8192, PLAN, STOP, START)


def test_fundamental_line_known_answer():
    frequencies, lines = floor.spectrum(8192, 20e6, 130e6)
    for harmonic in (1, 3, 5):
        index = np.argmin(np.abs(frequencies - harmonic * 25e6))
        assert lines[index] == pytest.approx(2 * held_harmonic(harmonic), rel=1e-6)


def test_periodic_word_has_no_close_in_spur():
    assert all(level == -math.inf for level, _ in floor.spurs(8192).values())


def test_spur_at_5mhz():
    level, offset = floor.spurs(1638)[1]
    assert level == pytest.approx(-41.5, abs=0.1)
    assert abs(offset) == pytest.approx(200e6 / 2048, rel=1e-9)


@pytest.mark.parametrize("first, second", [(1e-3, 3e-3), (3e-3, 1e-3)])
def test_largest_spur_in_both_orders(monkeypatch, first, second):
    def lines(word, low, high):
        if low == high:
            return np.array([low]), np.array([1.0])
        frequencies = np.linspace(low, high, 2001)
        amplitudes = np.zeros(len(frequencies))
        amplitudes[np.argmin(np.abs(frequencies - (low + high) / 2 - 100e3))] = first
        amplitudes[np.argmin(np.abs(frequencies - (low + high) / 2 + 300e3))] = second
        return frequencies, amplitudes
    monkeypatch.setattr(floor, "spectrum", lines)
    level, offset = floor.spurs(8192, harmonics=(3,))[3]
    assert level == pytest.approx(20 * math.log10(max(first, second)), abs=1e-6)
    assert offset == pytest.approx(100e3 if first > second else -300e3, abs=1e3)


def test_command_prints_a_row_a_word_and_fails_on_a_bad_word():
    command = [sys.executable, "-m", "mixdac.floor"]
    good = subprocess.run(command + ["1638", "8192"], capture_output=True, text=True)
    assert good.returncode == 0
    rows = [line for line in good.stdout.splitlines() if line.startswith("| 1638") or line.startswith("| 8192")]
    assert len(rows) == 2 and "-41.5" in rows[0] and "none" in rows[1]
    bad = subprocess.run(command + ["70000"], capture_output=True, text=True)
    assert bad.returncode != 0 and "error" in bad.stderr


def test_allowed_range_known_answers():
    # a floor 20 dB past the figure reads as exact
    assert floor.allowed_range(30.0, 50.0) == (30.0, 30.0)
    # error 0.1 against a floor error of 0.05: 0.05 to 0.15
    low, high = floor.allowed_range(20.0, 20 * math.log10(20))
    assert low == pytest.approx(-20 * math.log10(0.15), abs=1e-9)
    assert high == pytest.approx(-20 * math.log10(0.05), abs=1e-9)
    # a floor at or above the figure allows any rejection above it
    assert floor.allowed_range(40.0, 38.0)[1] == math.inf


@pytest.mark.parametrize("figure, floor_db", [(math.nan, 40.0), (30.0, -1.0), (math.inf, 40.0)])
def test_allowed_range_of_a_bad_figure_fails(figure, floor_db):
    with pytest.raises(ValueError):
        floor.allowed_range(figure, floor_db)


# the floor through the baseband stage

# the stage of a fit at tt, numerator and denominator in s
STAGE = baseband.stage(SimpleNamespace(ota_gain=74.27, ota_pole1=3.99e6, ota_pole2=2.28e9, feedback_r=1598.3,
                                       feedback_c=20e-12, input_c=250.8e-12))


def test_held_stage_keeps_the_stages_response():
    step = 1 / floor.CLOCK / floor.OVERSAMPLING
    time = np.arange(int(20e-6 / step)) * step
    frequency = 800e3
    response = STAGE[0][0] / np.polyval(STAGE[1], 2j * math.pi * frequency)
    output = floor.filtered(STAGE, step, np.sin(2 * math.pi * frequency * (time + step / 2)))
    settled = time >= 10e-6
    # the output stands for each step's end
    expected = abs(response) * np.sin(2 * math.pi * frequency * (time[settled] + step) + np.angle(response))
    assert np.max(np.abs(output[settled] - expected)) < 1e-5 * abs(response)
    step_response = floor.filtered(STAGE, step, np.ones(len(time)))
    assert step_response[-1] == pytest.approx(STAGE[0][0] / STAGE[1][-1], rel=1e-9)
    assert step_response[0] == pytest.approx(0, abs=1e-3 * step_response[-1])


def test_floor_error_against_oversampling():
    # the held product converges to well inside 0.01 dB at the default 40 steps a clock period
    coarse, fine = (floor.rejection(2158, PLAN, START, STOP, post.FIRST_CODE, stage=STAGE, oversampling=count)
                    for count in (20, 80))
    default = floor.rejection(2158, PLAN, START, STOP, post.FIRST_CODE, stage=STAGE)
    for harmonic in (3, 5):
        assert default[harmonic] == pytest.approx(fine[harmonic], abs=0.002)
        assert coarse[harmonic] == pytest.approx(fine[harmonic], abs=0.005)


def test_floor_sampled_as_the_model_records():
    plain = floor.rejection(2158, PLAN, START, STOP, post.FIRST_CODE, stage=STAGE)
    sampled = floor.rejection(2158, PLAN, START, STOP, post.FIRST_CODE, stage=STAGE, sample=5e-9)
    assert sampled == pytest.approx(plain, abs=0.01)
    with pytest.raises(ValueError, match="whole number"):
        floor.rejection(2158, PLAN, START, STOP, post.FIRST_CODE, stage=STAGE, sample=3.3e-9)


def test_stage_that_is_not_strictly_proper_fails():
    with pytest.raises(ValueError, match="strictly proper"):
        floor.rejection(8192, PLAN, START, STOP, stage=([1.0, 0.0], [1.0, 1e6]))


def test_joint_reader_lifts_the_unfiltered_floor_near_2lo():
    # at word 2158 the window's leakage of the products near 2 LO held the single-bin floor
    # near 37 dB; fitted, they leave the sequence's own error
    time, levels = floor.staircase(2158, 0.0, STOP, post.FIRST_CODE)
    lo = floor.lo_frequency(2158)
    product = levels * sum(np.sin(2 * math.pi * (harmonic * lo + offset) * time) for harmonic, offset in PLAN)
    inside = time >= START
    single = [post.amplitude(time[inside], product[inside], abs(offset)) for _, offset in PLAN]
    assert 20 * math.log10(single[0] / max(single[1:])) < 40
    assert min(floor.rejection(2158, PLAN, START, STOP, post.FIRST_CODE).values()) > 50
