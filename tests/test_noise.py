# ------------------------------------------------------------------
# test_noise.py  DSB noise figure and noise contributions
# ------------------------------------------------------------------

import math

import pytest

from measure.noise import BOLTZMANN, group_shares, nf_dsb_db, read_contributions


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


# ---- contributions by group ----

# two MOS devices and two top-level resistors, 3-4-5 densities: powers 9, 16, 0, 0 of 25
PHASE_A = """frequency = 1.000000e+07
inoise_spectrum = 1.000000e-08
onoise.m.xa.xcore.xm1.msky130_fd_pr__nfet_01v8 = 3.000000e-09
onoise.m.xa.xcore.xm1.msky130_fd_pr__nfet_01v8.1overf = 2.400000e-09
onoise.m.xa.xcore.xm1.msky130_fd_pr__nfet_01v8.id = 1.800000e-09
onoise.m.xa.xifamp.xm5.msky130_fd_pr__nfet_01v8 = 4.000000e-09
onoise.m.xa.xifamp.xm5.msky130_fd_pr__nfet_01v8.id = 4.000000e-09
onoise_rx = 0.000000e+00
onoise_rx_thermal = 0.000000e+00
onoise_rx2 = 0.000000e+00
onoise_rx2_1overf = 0.000000e+00
onoise_spectrum = 5.000000e-09
"""

RULES = [("pairs", r"\.xcore\.xm[1-4]\."), ("ifamp", r"\.xifamp\.")]


def test_contributions_read_totals_not_components():
    devices, flicker, total = read_contributions(PHASE_A)
    assert total == pytest.approx(5e-9)
    assert sorted(devices) == ["onoise.m.xa.xcore.xm1.msky130_fd_pr__nfet_01v8",
                               "onoise.m.xa.xifamp.xm5.msky130_fd_pr__nfet_01v8",
                               "onoise_rx", "onoise_rx2"]
    assert flicker["onoise.m.xa.xcore.xm1.msky130_fd_pr__nfet_01v8"] == pytest.approx(2.4e-9)


def test_group_shares_known_answer():
    shares = group_shares([read_contributions(PHASE_A)], RULES, "rest")
    assert list(shares) == ["pairs", "ifamp", "rest"]
    assert shares["pairs"][0] == pytest.approx(36.0)
    assert shares["ifamp"][0] == pytest.approx(64.0)
    assert shares["rest"][0] == pytest.approx(0.0)
    # flicker 2.4 of 3.0 nV: 64 % of the pair's power
    assert shares["pairs"][1] == pytest.approx(64.0)
    assert sum(s for s, _ in shares.values()) == pytest.approx(100.0)


def test_group_shares_average_phases_in_power():
    # phase b: only the IF amplifier, 5 nV; powers 9 + 0 and 16 + 25 of 50
    phase_b = PHASE_A.replace("= 3.000000e-09", "= 0.000000e+00").replace(
        "= 2.400000e-09", "= 0.000000e+00").replace("= 1.800000e-09", "= 0.000000e+00").replace(
        "= 4.000000e-09", "= 5.000000e-09")
    shares = group_shares([read_contributions(PHASE_A), read_contributions(phase_b)], RULES, "rest")
    assert shares["pairs"][0] == pytest.approx(18.0)
    assert shares["ifamp"][0] == pytest.approx(82.0)


def test_group_shares_refuse_a_sum_off_the_total():
    text = PHASE_A.replace("onoise_spectrum = 5.000000e-09", "onoise_spectrum = 5.100000e-09")
    with pytest.raises(ValueError):
        group_shares([read_contributions(text)], RULES, "rest")


@pytest.mark.parametrize("text", [
    PHASE_A.replace("onoise_spectrum = 5.000000e-09\n", ""),
    PHASE_A + "onoise.m.xa.xcore.xm1.msky130_fd_pr__nfet_01v8 = 3.000000e-09\n",
    PHASE_A + "onoise.m.xa.xcore.xm2.msky130_fd_pr__nfet_01v8 = nan\n",
    PHASE_A + "    frequency          onoise_spectrum\n",
])
def test_contributions_refuse_bad_text(text):
    with pytest.raises(ValueError):
        read_contributions(text)
