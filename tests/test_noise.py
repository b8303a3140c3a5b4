# ------------------------------------------------------------------
# test_noise.py  DSB noise figure formula
# ------------------------------------------------------------------

import math

import pytest

from measure.noise import BOLTZMANN, nf_dsb_db


def source_density(gain, t_kelvin=290.0, r_source=100.0):
    # output density of the source's own converted noise, both sidebands
    return math.sqrt(2.0 * gain ** 2 * BOLTZMANN * t_kelvin * r_source)


def test_added_noise_equal_to_source_is_3_db():
    g = 30.0
    assert nf_dsb_db([source_density(g)], g, 290.0) == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_added_noise_three_times_source_is_6_db():
    g = 12.0
    n = math.sqrt(3.0) * source_density(g)
    assert nf_dsb_db([n], g, 290.0) == pytest.approx(10 * math.log10(4), abs=1e-9)


def test_phases_average_in_power():
    g = 20.0
    s = source_density(g)
    # phase powers of 0.5 and 1.5 x the source's average to 1 x: F = 2
    a, b = math.sqrt(0.5) * s, math.sqrt(1.5) * s
    assert nf_dsb_db([a, b], g, 290.0) == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert nf_dsb_db([b, a], g, 290.0) == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_gain_twice_as_high_lowers_the_figure():
    s = source_density(10.0)
    assert nf_dsb_db([s], 20.0, 290.0) == pytest.approx(10 * math.log10(1.25), abs=1e-9)


def test_not_f_minus_one():
    # the old estimate printed 10 log(N_out / N_src), which reads 0 dB here, not 3 dB
    g = 5.0
    assert nf_dsb_db([source_density(g)], g, 290.0) > 3.0


@pytest.mark.parametrize("args", [
    ([], 10.0, 290.0),
    ([1e-8], 0.0, 290.0),
    ([1e-8], 10.0, -1.0),
    ([float("nan")], 10.0, 290.0),
    ([1e-8, -1e-8], 10.0, 290.0),
])
def test_bad_inputs_fail(args):
    with pytest.raises(ValueError):
        nf_dsb_db(*args)
