import math

import pytest

from mixdac.model import band_edge, rnm
from mixdac.post import RecordError


def parameters():
    lines = rnm.LINES
    return rnm.Parameters(conductance=[1e-3 * code for code in range(lines + 1)], gate_load=[1e-13] * (lines + 1),
                          delay_on=[0.0] * lines, delay_off=[0.0] * lines, sign_rise=0.0, sign_fall=0.0,
                          coupling=60e-12, gate_stray=0.0, slice_gds=40e-6, switch_on=10.0, feedback_r=1600.0,
                          feedback_c=20e-12, input_c=100e-12, ota_gain=300.0, ota_pole1=1e6)


def test_scaling_known_answer():
    result = band_edge.scaled(parameters(), added_c=150e-12, gds_scale=0.5)
    assert result.input_c == pytest.approx(250e-12)
    assert result.slice_gds == pytest.approx(20e-6)
    assert result.feedback_c == pytest.approx(20e-12)


@pytest.mark.parametrize("added, scale", [(-1e-12, 1.0), (0.0, 0.0), (0.0, -0.5)])
def test_scaling_out_of_range_fails(added, scale):
    with pytest.raises(RecordError):
        band_edge.scaled(parameters(), added, scale)


def test_cases_vary_one_term_at_a_time():
    cases = band_edge.cases((0.0, 50e-12), (1.0, 0.5))
    assert cases == [(0.0, 1.0), (50e-12, 1.0), (0.0, 0.5)]


def test_rejection_known_answer():
    figures = band_edge.rejection({"wanted": 1.0, "third": 0.01, "fifth": 0.1})
    assert figures["hr3_db"] == pytest.approx(40.0)
    assert figures["hr5_db"] == pytest.approx(20.0)
    assert not math.isclose(figures["hr3_db"], figures["hr5_db"])
