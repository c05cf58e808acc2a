# ----------------------------------------------------------------------------
# test_mismatch.py: the flash-SAR paper's equations, sar8's DNL and unit
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from gimcap.mismatch import (
    dnl_max_variance_lsb2,
    gain_mismatch_max,
    offset_sigma_v,
    printed,
    sar8_dnl_sigma_lsb,
    sar8_linearised_dnl_variance,
    sar8_unit_cap_min_ff,
    sigma0_over_c0,
    sndr_gain_mismatch_db,
    sndr_timing_skew_db,
    timing_skew_max_s,
    unit_cap_margin,
    unit_cap_min_ff,
)

SAMPLES = 400
SEED = 1


@pytest.fixture(scope="module")
def mc_1pct():
    return sar8_dnl_sigma_lsb(0.01, SAMPLES, SEED)


# ---- the paper's printed figures -------------------------------------------

def test_offset_sigma_eq2_section_3a():
    # A_VT = 5 mV.um, W = 0.5 um, L = 0.13 um -> 19.61 mV, printed 19.6 mV.
    assert printed(offset_sigma_v(5e-3, 0.5, 0.13) * 1e3, 1) == 19.6


def test_gain_mismatch_eq3_section_3b1():
    sigma_g_pct = gain_mismatch_max(50.0, 2) * 100
    assert printed(sigma_g_pct, 2) == 0.44
    assert round(sigma_g_pct, 2) == 0.45  # rounding would not give the printed 0.44


def test_timing_skew_eq7_section_3b2():
    sigma_t_ps = timing_skew_max_s(50.0, 100e6, 2) * 1e12
    assert printed(sigma_t_ps, 2) == 7.11
    assert round(sigma_t_ps, 2) == 7.12  # rounding would not give the printed 7.11


@pytest.mark.parametrize("k_pct, printed_ff, digits, rounded_ff", [
    (1.0, 0.086, 3, 0.086),
    (3.0, 0.77, 2, 0.78),  # rounding would not give the printed 0.77
])
def test_unit_cap_eq6_section_3b1(k_pct, printed_ff, digits, rounded_ff):
    c0_ff = unit_cap_min_ff(k_pct, 8, 4)
    assert printed(c0_ff, digits) == printed_ff
    assert round(c0_ff, digits) == rounded_ff


def test_numerator_two_does_not_give_the_printed_figures():
    # With 2 in the numerator of eqs. (3) and (7) both limits double.
    assert printed(2 * gain_mismatch_max(50.0, 2) * 100, 2) == 0.89
    assert printed(2 * timing_skew_max_s(50.0, 100e6, 2) * 1e12, 1) == 14.2


def test_printed_truncates():
    assert printed(0.29, 2) == 0.29
    assert printed(19.6116, 1) == 19.6
    assert printed(-0.4472, 2) == -0.44
    assert printed(7.0, 0) == 7.0


# ---- inverses and limits ---------------------------------------------------

@pytest.mark.parametrize("m", [2, 3, 8])
def test_gain_inverse(m):
    assert math.isclose(sndr_gain_mismatch_db(gain_mismatch_max(50.0, m), m), 50.0, rel_tol=1e-12)
    assert math.isclose(gain_mismatch_max(sndr_gain_mismatch_db(0.003, m), m), 0.003, rel_tol=1e-12)


@pytest.mark.parametrize("m", [2, 3, 8])
def test_timing_inverse(m):
    t_s = timing_skew_max_s(50.0, 100e6, m)
    assert math.isclose(sndr_timing_skew_db(t_s, 100e6, m), 50.0, rel_tol=1e-12)


def test_gain_and_skew_just_past_the_bar():
    g = gain_mismatch_max(50.0, 2)
    assert sndr_gain_mismatch_db(g * 1.001, 2) < 50.0 < sndr_gain_mismatch_db(g * 0.999, 2)
    t_s = timing_skew_max_s(50.0, 100e6, 2)
    assert (sndr_timing_skew_db(t_s * 1.001, 100e6, 2) < 50.0
            < sndr_timing_skew_db(t_s * 0.999, 100e6, 2))


@pytest.mark.parametrize("k_pct", [1.0, 3.0])
@pytest.mark.parametrize("tc_bits", [1, 4])
def test_unit_cap_just_past_the_bar(k_pct, tc_bits):
    # Eq. (6) is eqs. (4) and (5) at 3 sigma_DNL,max = 1/2 LSB.
    c0_ff = unit_cap_min_ff(k_pct, 8, tc_bits)

    def three_sigma_lsb(c_ff):
        return 3 * math.sqrt(dnl_max_variance_lsb2(8, tc_bits, sigma0_over_c0(k_pct, c_ff)))

    assert math.isclose(three_sigma_lsb(c0_ff), 0.5, rel_tol=1e-12)
    assert three_sigma_lsb(c0_ff * 0.999) > 0.5
    assert three_sigma_lsb(c0_ff * 1.001) <= 0.5


def test_eq5_and_eq4_values():
    assert sigma0_over_c0(1.0, 1.0) == 0.01
    assert math.isclose(sigma0_over_c0(3.0, 9.0), 0.01)
    assert math.isclose(dnl_max_variance_lsb2(8, 1, 0.01), 192e-4)
    assert math.isclose(dnl_max_variance_lsb2(8, 4, 0.01), 24e-4)


# ---- bad inputs ------------------------------------------------------------

@pytest.mark.parametrize("call, name", [
    (lambda: offset_sigma_v(0.0, 0.5, 0.13), "a_vt_v_um"),
    (lambda: offset_sigma_v(5e-3, -0.5, 0.13), "w_um"),
    (lambda: offset_sigma_v(5e-3, 0.5, math.nan), "l_um"),
    (lambda: sndr_gain_mismatch_db(0.0, 2), "sigma_g"),
    (lambda: sndr_gain_mismatch_db(0.01, 1), "m"),
    (lambda: gain_mismatch_max(math.inf, 2), "sndr_db"),
    (lambda: gain_mismatch_max(50.0, 2.0), "m"),
    (lambda: sndr_timing_skew_db(-1e-12, 100e6, 2), "sigma_t_s"),
    (lambda: sndr_timing_skew_db(1e-12, 0.0, 2), "f_in_hz"),
    (lambda: timing_skew_max_s(50.0, math.inf, 2), "f_in_hz"),
    (lambda: timing_skew_max_s(50.0, 100e6, True), "m"),
    (lambda: sigma0_over_c0(1.0, 0.0), "c0_ff"),
    (lambda: sigma0_over_c0(-1.0, 1.0), "k_sigma_pct_sqrt_ff"),
    (lambda: dnl_max_variance_lsb2(0, 1, 0.01), "n_bits"),
    (lambda: dnl_max_variance_lsb2(8, 0, 0.01), "tc_bits"),
    (lambda: dnl_max_variance_lsb2(8, 9, 0.01), "tc_bits"),
    (lambda: dnl_max_variance_lsb2(8, 4, math.nan), "sigma0_over_c0"),
    (lambda: unit_cap_min_ff(1.0, 8, 9), "tc_bits"),
    (lambda: unit_cap_min_ff(0.0, 8, 4), "k_sigma_pct_sqrt_ff"),
    (lambda: printed(math.nan, 2), "x"),
    (lambda: printed(0.5, -1), "digits"),
    (lambda: sar8_dnl_sigma_lsb(0.0, 10, 1), "sigma_unit"),
    (lambda: sar8_dnl_sigma_lsb(0.2, 10, 1), "sigma_unit"),
    (lambda: sar8_dnl_sigma_lsb(0.01, 1, 1), "samples"),
    (lambda: sar8_dnl_sigma_lsb(0.01, 10, -1), "seed"),
    (lambda: sar8_unit_cap_min_ff(math.inf, 10, 1), "k_sigma_pct_sqrt_ff"),
    (lambda: sar8_linearised_dnl_variance(0.0), "step"),
    (lambda: unit_cap_margin(0.0, 1.0, 9.0), "worst_sigma_per_sigma_unit"),
    (lambda: unit_cap_margin(8.0, math.nan, 9.0), "k_sigma_pct_sqrt_ff"),
    (lambda: unit_cap_margin(8.0, 1.0, -9.0), "cu_ff"),
])
def test_bad_input_names_the_argument(call, name):
    with pytest.raises(ValueError, match=rf"^{name} "):
        call()


# ---- sar8 Monte Carlo ------------------------------------------------------

def test_sar8_mc_repeatable():
    a = sar8_dnl_sigma_lsb(0.01, 40, 5)
    b = sar8_dnl_sigma_lsb(0.01, 40, 5)
    c = sar8_dnl_sigma_lsb(0.01, 40, 6)
    assert a == b
    assert a.per_code_sigma_lsb != c.per_code_sigma_lsb


def test_sar8_mc_scales_linearly_with_unit_sigma():
    # Same seed, same standard normals: the per-code sigma at 0.5 % doubled is the 1 % one
    # to within 0.1 % of the largest (a run gave 1.1e-5 LSB against 0.086 LSB).
    half = np.array(sar8_dnl_sigma_lsb(0.005, 40, 5).per_code_sigma_lsb)
    full = np.array(sar8_dnl_sigma_lsb(0.01, 40, 5).per_code_sigma_lsb)
    assert np.max(np.abs(2 * half - full)) < 1e-3 * np.max(full)


def test_sar8_mc_against_hand_estimate(mc_1pct):
    # Linearised, code 128's width error in LSB is e_P,64 - E_P/2 - e_N,63 + (63/128) E_N:
    # variance (16 + 16 + 63 * 65 / 128) sigma_unit**2 = 63.99 sigma_unit**2, sigma 8.0 sigma_unit.
    # Code 127 mirrors it; code 64 (32 units against 31) gives (18 + 6 + 31 * 97 / 128) = 47.49.
    # The standard error of a standard deviation from 400 samples is about 3.5 %.
    hand_mid_lsb = math.sqrt(16 + 16 + 63 * 65 / 128) * 0.01
    hand_64_lsb = math.sqrt(18 + 6 + 31 * 97 / 128) * 0.01
    sigma = mc_1pct.per_code_sigma_lsb
    assert len(sigma) == 254
    assert abs(sigma[128 - 1] / hand_mid_lsb - 1) < 0.10
    assert abs(sigma[127 - 1] / hand_mid_lsb - 1) < 0.10
    assert abs(sigma[64 - 1] / hand_64_lsb - 1) < 0.10
    assert mc_1pct.worst_code in (127, 128)
    assert abs(mc_1pct.worst_code_sigma_lsb / hand_mid_lsb - 1) < 0.10
    # The largest |DNL| of a sample is over 254 codes, so its mean exceeds the worst per-code sigma.
    assert mc_1pct.mean_largest_abs_dnl_lsb > mc_1pct.worst_code_sigma_lsb


def test_sar8_unit_cap_min(mc_1pct):
    c0_ff = sar8_unit_cap_min_ff(1.0, SAMPLES, SEED)
    r = mc_1pct.worst_code_sigma_lsb / 0.01
    assert math.isclose(c0_ff, 36 * r * r * 1e-4, rel_tol=1e-12)
    # At that C_0 the worst per-code 3 sigma is 1/2 LSB.
    assert math.isclose(3 * r * sigma0_over_c0(1.0, c0_ff), 0.5, rel_tol=1e-12)
    # Between eq. (6) at TC = 3 (0.1728 fF) and at TC = 1, fully binary (0.6912 fF).
    assert unit_cap_min_ff(1.0, 8, 3) < c0_ff < unit_cap_min_ff(1.0, 8, 1)


def test_sar8_linearised_variance_against_hand():
    # the hand variances, 63.99 and 47.49 sigma_unit**2, without sampling
    variance = sar8_linearised_dnl_variance()
    assert variance.shape == (254,)
    hand_mid = 16 + 16 + 63 * 65 / 128
    hand_64 = 18 + 6 + 31 * 97 / 128
    for code, hand in ((127, hand_mid), (128, hand_mid), (64, hand_64), (192, hand_64)):
        assert abs(variance[code - 1] - hand) < 1e-3
    assert np.argmax(variance) + 1 in (127, 128)


# ---- margin of the unit capacitor ------------------------------------------

def test_unit_cap_margin_by_hand():
    # r = 8, K_sigma = 1 % sqrt(fF), Cu = 9 fF: sigma_0/C_0 = 1 % / 3,
    # 3 sigma DNL = 3 x 8 x 0.01 / 3 = 0.08 LSB, C_0 >= (3 x 8 / 0.5)**2 x 1e-4 = 0.2304 fF
    margin = unit_cap_margin(8.0, 1.0, 9.0)
    assert margin.sigma_unit == pytest.approx(0.01 / 3, rel=1e-12)
    assert margin.dnl_3sigma_lsb == pytest.approx(0.08, rel=1e-12)
    assert margin.c0_min_ff == pytest.approx(0.2304, rel=1e-12)
    assert margin.margin == pytest.approx(9.0 / 0.2304, rel=1e-12)


@pytest.mark.parametrize("k_pct", [0.652, 3.883])
def test_unit_cap_margin_just_past_the_limit(k_pct):
    c0_ff = unit_cap_margin(7.72, k_pct, 9.245).c0_min_ff
    assert unit_cap_margin(7.72, k_pct, c0_ff).dnl_3sigma_lsb == pytest.approx(0.5, rel=1e-12)
    assert unit_cap_margin(7.72, k_pct, c0_ff * 0.999).dnl_3sigma_lsb > 0.5
    assert unit_cap_margin(7.72, k_pct, c0_ff * 1.001).dnl_3sigma_lsb < 0.5


def test_unit_cap_margin_scales_with_the_coefficient():
    # a coefficient 2.8 / 0.47 times larger: the smallest unit by its square, the DNL by itself
    ratio = 2.8 / 0.47
    low, high = unit_cap_margin(7.72, 0.652, 9.245), unit_cap_margin(7.72, 0.652 * ratio, 9.245)
    assert high.c0_min_ff / low.c0_min_ff == pytest.approx(ratio ** 2, rel=1e-12)
    assert high.dnl_3sigma_lsb / low.dnl_3sigma_lsb == pytest.approx(ratio, rel=1e-12)
    assert low.margin / high.margin == pytest.approx(ratio ** 2, rel=1e-12)


def test_sar8_unit_cap_min_is_the_margin_smallest_unit(mc_1pct):
    r = mc_1pct.worst_code_sigma_lsb / 0.01
    assert sar8_unit_cap_min_ff(0.652, SAMPLES, SEED) == unit_cap_margin(r, 0.652, 9.245).c0_min_ff
