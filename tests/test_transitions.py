# ----------------------------------------------------------------------------
# test_transitions.py: transition levels, DNL and INL of sar8's loop
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from gimcap.adc.transitions import (
    SAR8_DECISION_GROUPS as GROUPS,
    SAR8_WEIGHTS_CU as WEIGHTS,
    codes,
    dnl_inl,
    largest_dnl,
    largest_inl,
    transitions,
)

IDEAL_V_VDD = (np.arange(1, 256) - 128) / 128


def dnl_of(weights_p, weights_n, **options):
    return dnl_inl(transitions(weights_p, weights_n, GROUPS, **options))[0]


# ---- ideal weights ---------------------------------------------------------

def test_ideal_weights():
    t_v_vdd = transitions(WEIGHTS, WEIGHTS, GROUPS)
    assert np.max(np.abs(t_v_vdd - IDEAL_V_VDD)) < 1e-9
    dnl_lsb, inl_lsb = dnl_inl(t_v_vdd)
    assert dnl_lsb.shape == (254,) and inl_lsb.shape == (255,)
    assert largest_dnl(dnl_lsb)[0] < 1e-9
    assert largest_inl(inl_lsb)[0] < 1e-9


def test_equal_top_plate_parasitic_is_gain_only():
    t_v_vdd = transitions(WEIGHTS, WEIGHTS, GROUPS, c_top_p=10.0, c_top_n=10.0)
    assert np.max(np.abs(t_v_vdd - IDEAL_V_VDD * 128 / 138)) < 1e-9
    dnl_lsb, inl_lsb = dnl_inl(t_v_vdd)
    assert largest_dnl(dnl_lsb)[0] < 1e-9 and largest_inl(inl_lsb)[0] < 1e-9


# ---- faults ----------------------------------------------------------------

@pytest.mark.parametrize("group, c_cu, dnl_table_lsb, tolerance", [
    ("U1", 15.5, 0.251, 0.0005),  # 1 Cu at half area, 64-Cu set
    ("U5", 15.5, 0.376, 0.0005),  # 32-Cu set
    ("U7", 15.5, 0.439, 0.0005),  # 16-Cu set
    ("U7", 8.0, 6.47, 0.005),     # 16-Cu element at half area
])
@pytest.mark.parametrize("side", ["p", "n"])
def test_table_f1(side, group, c_cu, dnl_table_lsb, tolerance):
    faulty = dict(WEIGHTS, **{group: c_cu})
    weights_p, weights_n = (faulty, WEIGHTS) if side == "p" else (WEIGHTS, faulty)
    assert abs(largest_dnl(dnl_of(weights_p, weights_n))[0] - dnl_table_lsb) < tolerance


def test_p_and_n_faults_mirror():
    # Swapping the sides maps vd to -vd: code c's width goes to code 255 - c.
    faulty = dict(WEIGHTS, U7=15.5)
    t_p = transitions(faulty, WEIGHTS, GROUPS)
    t_n = transitions(WEIGHTS, faulty, GROUPS)
    assert np.max(np.abs(t_n + t_p[::-1])) < 1e-12
    dnl_p, inl_p = dnl_inl(t_p)
    dnl_n, inl_n = dnl_inl(t_n)
    assert np.max(np.abs(dnl_n - dnl_p[::-1])) < 1e-9
    assert np.max(np.abs(inl_n + inl_p[::-1])) < 1e-9
    assert largest_dnl(dnl_p) == pytest.approx((0.4392, 32), abs=1e-4)
    assert largest_dnl(dnl_n) == pytest.approx((0.4392, 31), abs=1e-4)


def test_dnl_limit_half_lsb():
    # P side U7 = 16 - e, so Ctot_p = x = 128 - e. Code 32 (00100000) spans
    # (16 - e)/x - 15/128 VDD; lsb = ((127 - e)/x + 127/128)/254. Its DNL is
    # -0.5 when 508*(113/128*x - 112) = 255/128*x - 1.
    x_cu = (508 * 112 - 1) * 128 / (508 * 113 - 255)
    e_cu = 128 - x_cu
    at = dnl_of(dict(WEIGHTS, U7=16 - e_cu), WEIGHTS)
    assert abs(at[31] + 0.5) < 1e-9 and largest_dnl(at) == pytest.approx((0.5, 32), abs=1e-9)
    under = largest_dnl(dnl_of(dict(WEIGHTS, U7=16 - e_cu + 0.001), WEIGHTS))[0]
    over = largest_dnl(dnl_of(dict(WEIGHTS, U7=16 - e_cu - 0.001), WEIGHTS))[0]
    assert 0.498 < under < 0.5 < over < 0.502


# ---- largest values --------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_largest_picks_largest_magnitude_in_either_order(order):
    dnl_lsb = np.zeros(254)
    dnl_lsb[[10, 200][::order]] = [0.3, -0.7]
    value, code = largest_dnl(dnl_lsb)
    assert value == pytest.approx(0.7) and code == (201 if order == 1 else 11)
    inl_lsb = np.zeros(255)
    inl_lsb[[5, 250][::order]] = [-0.2, 0.9]
    value, code = largest_inl(inl_lsb)
    assert value == pytest.approx(0.9) and code == (251 if order == 1 else 6)


def test_two_faults_different_size_either_order():
    # 0.25-Cu deficit on B1 (small) and 0.5-Cu deficit on U7 (larger), on P and N in both orders.
    small, large = dict(WEIGHTS, B1=0.75), dict(WEIGHTS, U7=15.5)
    for weights_p, weights_n in [(small, large), (large, small)]:
        dnl_lsb = dnl_of(weights_p, weights_n)
        value, code = largest_dnl(dnl_lsb)
        assert abs(value - 0.4430) < 1e-4 and abs(dnl_lsb[code - 1]) == value
        assert max(abs(dnl_lsb[0]), abs(dnl_lsb[-1])) < 0.25


# ---- offsets and full scale ------------------------------------------------

@pytest.mark.parametrize("x_v_vdd", [0.3 / 128, -0.3 / 128])
def test_offsets_sense_and_decision(x_v_vdd):
    # bit = vd - shifts + offset > 0: an offset of +x flips bits as vd + x would.
    t_all = transitions(WEIGHTS, WEIGHTS, GROUPS, offsets=[x_v_vdd] * 8)
    assert np.max(np.abs(t_all - (IDEAL_V_VDD - x_v_vdd))) < 1e-12
    t_first = transitions(WEIGHTS, WEIGHTS, GROUPS, offsets=[x_v_vdd] + [0.0] * 7)
    assert abs(t_first[127] - (0.0 - x_v_vdd)) < 1e-12
    others = np.delete(np.arange(255), 127)
    assert np.max(np.abs(t_first[others] - IDEAL_V_VDD[others])) < 1e-12


def test_level_outside_full_scale_is_inf_and_refused():
    t_v_vdd = transitions(WEIGHTS, WEIGHTS, GROUPS, offsets=[-1.5 / 128] * 8)  # moves T up by 1.5/128
    assert t_v_vdd[254] == math.inf and np.all(np.isfinite(t_v_vdd[:254]))
    with pytest.raises(ValueError, match="T must"):
        dnl_inl(t_v_vdd)


def test_transitions_agree_with_codes():
    rng = np.random.default_rng(7)
    weights_p = {g: c * (1 + 0.05 * rng.standard_normal()) for g, c in WEIGHTS.items()}
    weights_n = {g: c * (1 + 0.05 * rng.standard_normal()) for g, c in WEIGHTS.items()}
    t_v_vdd = transitions(weights_p, weights_n, GROUPS)
    assert np.all(np.diff(t_v_vdd) >= 0)
    vd_v_vdd = rng.uniform(-1, 1, 2000)
    expected = np.searchsorted(t_v_vdd, vd_v_vdd, side="right")
    assert np.array_equal(codes(vd_v_vdd, weights_p, weights_n, GROUPS), expected)


# ---- bad inputs ------------------------------------------------------------

@pytest.mark.parametrize("call, name", [
    (lambda: transitions({k: v for k, v in WEIGHTS.items() if k != "U3"}, WEIGHTS, GROUPS), "weights_p"),
    (lambda: transitions(WEIGHTS, dict(WEIGHTS, B2=math.nan), GROUPS), "weights_n"),
    (lambda: transitions(dict(WEIGHTS, B4=-1.0), WEIGHTS, GROUPS), "weights_p"),
    (lambda: transitions(WEIGHTS, WEIGHTS, GROUPS[:6]), "decision_groups"),
    (lambda: transitions(WEIGHTS, WEIGHTS, GROUPS, offsets=[0.0] * 7 + [math.nan]), "offsets"),
    (lambda: transitions({g: 0.0 for g in WEIGHTS}, WEIGHTS, GROUPS), "weights_p"),
    (lambda: dnl_inl(IDEAL_V_VDD[:254]), "T"),
    (lambda: dnl_inl(np.where(np.arange(255) == 40, math.nan, IDEAL_V_VDD)), "T"),
], ids=["missing_group", "nan_weight", "negative_weight", "six_sets", "nan_offset",
        "zero_total", "t_254_values", "t_with_nan"])
def test_garbled_inputs_raise(call, name):
    with pytest.raises(ValueError, match=name):
        call()
