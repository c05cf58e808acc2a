# ----------------------------------------------------------------------------
# mismatch.py: the flash-SAR paper's mismatch equations, sar8's DNL
# ----------------------------------------------------------------------------

from __future__ import annotations

import math
from dataclasses import dataclass
from decimal import ROUND_DOWN, Decimal

import numpy as np

from gimcap.adc.transitions import (
    N_TRANSITIONS,
    SAR8_DECISION_GROUPS,
    SAR8_WEIGHTS_CU,
    dnl_inl,
    transitions,
)

# ---- yield condition -------------------------------------------------------

DNL_LIMIT_LSB = 0.5
DNL_SIGMAS    = 3.0

# The text copy of eq. (4) is unreadable; 1.5 is worked back from the 54 of eq. (6),
# 54 = (DNL_SIGMAS / DNL_LIMIT_LSB)**2 * 1.5.
EQ4_FACTOR = 1.5


# ---- argument checks -------------------------------------------------------

def _real(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ValueError(f"{name} must be a real number, got {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return float(value)


def _positive(name, value):
    number = _real(name, value)
    if number <= 0:
        raise ValueError(f"{name} must be > 0, got {value!r}")
    return number


def _int_at_least(name, value, lowest):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{name} must be an int, got {value!r}")
    if value < lowest:
        raise ValueError(f"{name} must be >= {lowest}, got {value!r}")
    return int(value)


def printed(x, digits):
    """x truncated toward zero to `digits` decimal places, as the paper prints it."""
    number = _real("x", x)
    places = _int_at_least("digits", digits, 0)
    # cut the shortest decimal string, so 0.29 stays 0.29 and does not fall to 0.28
    return float(Decimal(repr(number)).quantize(Decimal(1).scaleb(-places), rounding=ROUND_DOWN))


# ---- eq. (2): comparator offset --------------------------------------------

def offset_sigma_v(a_vt_v_um, w_um, l_um):
    """Eq. (2): sigma of the input pair's offset, A_VT / sqrt(W L), in volts."""
    a_vt = _positive("a_vt_v_um", a_vt_v_um)
    w = _positive("w_um", w_um)
    l = _positive("l_um", l_um)
    return a_vt / math.sqrt(w * l)


# ---- eqs. (3) and (7): M-channel mismatch ----------------------------------

def _channel_term_db(m):
    """-10 log10(1 - 1/M), the part of eqs. (3) and (7) set by the channel count."""
    channels = _int_at_least("m", m, 2)
    return -10.0 * math.log10(1.0 - 1.0 / channels)


def sndr_gain_mismatch_db(sigma_g, m):
    """Eq. (3): SNDR in dB for a relative gain mismatch sigma_g between M channels."""
    g = _positive("sigma_g", sigma_g)
    return 20.0 * math.log10(1.0 / g) + _channel_term_db(m)


def gain_mismatch_max(sndr_db, m):
    """Inverse of eq. (3): the largest sigma_g (a fraction) that keeps SNDR >= sndr_db."""
    sndr = _real("sndr_db", sndr_db)
    return 10.0 ** (-(sndr - _channel_term_db(m)) / 20.0)


def sndr_timing_skew_db(sigma_t_s, f_in_hz, m):
    """Eq. (7): SNDR in dB for a timing skew sigma_t between M channels."""
    t = _positive("sigma_t_s", sigma_t_s)
    f = _positive("f_in_hz", f_in_hz)
    return 20.0 * math.log10(1.0 / (2.0 * math.pi * f * t)) + _channel_term_db(m)


def timing_skew_max_s(sndr_db, f_in_hz, m):
    """Inverse of eq. (7): the largest sigma_t, in seconds, that keeps SNDR >= sndr_db."""
    sndr = _real("sndr_db", sndr_db)
    f = _positive("f_in_hz", f_in_hz)
    return 10.0 ** (-(sndr - _channel_term_db(m)) / 20.0) / (2.0 * math.pi * f)


# ---- eqs. (4) to (6): the unit capacitor -----------------------------------

def sigma0_over_c0(k_sigma_pct_sqrt_ff, c0_ff):
    """Eq. (5): relative sigma of one unit capacitor, K_sigma / sqrt(C_0), a fraction."""
    k = _positive("k_sigma_pct_sqrt_ff", k_sigma_pct_sqrt_ff)
    c0 = _positive("c0_ff", c0_ff)
    return k / 100.0 / math.sqrt(c0)


def _bits(n_bits, tc_bits):
    n = _int_at_least("n_bits", n_bits, 1)
    tc = _int_at_least("tc_bits", tc_bits, 1)
    if tc > n:
        raise ValueError(f"tc_bits must be in 1..n_bits = {n}, got {tc_bits!r}")
    return n, tc


def dnl_max_variance_lsb2(n_bits, tc_bits, sigma0_over_c0):
    """Eq. (4): variance of the worst code's DNL, 1.5 * 2**(N - TC) * (sigma_0/C_0)**2, in LSB**2."""
    n, tc = _bits(n_bits, tc_bits)
    sigma = _positive("sigma0_over_c0", sigma0_over_c0)
    return EQ4_FACTOR * 2.0 ** (n - tc) * sigma * sigma


def unit_cap_min_ff(k_sigma_pct_sqrt_ff, n_bits, tc_bits):
    """Eq. (6): the smallest unit capacitor, 54 * 2**(N - TC) * K_sigma**2, in fF."""
    k = _positive("k_sigma_pct_sqrt_ff", k_sigma_pct_sqrt_ff) / 100.0
    n, tc = _bits(n_bits, tc_bits)
    return (DNL_SIGMAS / DNL_LIMIT_LSB) ** 2 * EQ4_FACTOR * 2.0 ** (n - tc) * k * k


# ---- sar8's units ----------------------------------------------------------

# group of each of the 128 units of one side, in SAR8_WEIGHTS_CU order
_UNIT_GROUPS = tuple(g for g, c_cu in SAR8_WEIGHTS_CU.items() for _ in range(int(c_cu)))
_GROUP_NAMES = tuple(SAR8_WEIGHTS_CU)

# incidence (groups, units), a group's weight being the sum of its units
_INCIDENCE = np.array([[u == g for u in _UNIT_GROUPS] for g in _GROUP_NAMES], dtype=float)
SAR8_UNITS_PER_SIDE = len(_UNIT_GROUPS)  # 128

# unit sigma of the Monte Carlo that sar8_unit_cap_min_ff scales
REFERENCE_SIGMA_UNIT = 0.01


def _sar8_dnl_lsb(groups):
    """The 254 DNL values of sar8 with group weights `groups`, shape (2 sides, groups)."""
    weights_p = dict(zip(_GROUP_NAMES, groups[0].tolist()))
    weights_n = dict(zip(_GROUP_NAMES, groups[1].tolist()))
    return dnl_inl(transitions(weights_p, weights_n, SAR8_DECISION_GROUPS))[0]


# ---- Monte Carlo of sar8's DNL ---------------------------------------------

@dataclass(frozen=True)
class Sar8DnlMonteCarlo:
    """Result of sar8_dnl_sigma_lsb; per-code figures are indexed by code - 1."""

    sigma_unit: float
    samples: int
    seed: int
    per_code_sigma_lsb: tuple[float, ...]
    worst_code_sigma_lsb: float
    worst_code: int
    mean_largest_abs_dnl_lsb: float


def sar8_dnl_sigma_lsb(sigma_unit, samples, seed):
    """Monte Carlo of sar8's DNL with independent unit-capacitor errors of sigma_unit."""
    sigma = _positive("sigma_unit", sigma_unit)
    # above 10 % a unit may turn negative and the DNL leaves its linear range
    if sigma > 0.1:
        raise ValueError(f"sigma_unit must be <= 0.1, got {sigma_unit!r}")
    n = _int_at_least("samples", samples, 2)
    seed_value = _int_at_least("seed", seed, 0)
    rng = np.random.default_rng(seed_value)
    units = 1.0 + sigma * rng.standard_normal((n, 2, SAR8_UNITS_PER_SIDE))
    groups = units @ _INCIDENCE.T  # (samples, 2, groups)
    dnl_lsb = np.empty((n, N_TRANSITIONS - 1))
    for i in range(n):
        dnl_lsb[i] = _sar8_dnl_lsb(groups[i])
    per_code = dnl_lsb.std(axis=0, ddof=1)
    worst = int(np.argmax(per_code))
    return Sar8DnlMonteCarlo(
        sigma_unit=sigma, samples=n, seed=seed_value,
        per_code_sigma_lsb=tuple(per_code.tolist()),
        worst_code_sigma_lsb=float(per_code[worst]),
        worst_code=worst + 1,
        mean_largest_abs_dnl_lsb=float(np.abs(dnl_lsb).max(axis=1).mean()),
    )


def sar8_linearised_dnl_variance(step=1e-6):
    """Each code's DNL variance per sigma_unit**2, from a numerical Jacobian in the 256 unit values."""
    h = _positive("step", step)
    nominal = np.ones((2, SAR8_UNITS_PER_SIDE))
    dnl0_lsb = _sar8_dnl_lsb(nominal @ _INCIDENCE.T)
    variance = np.zeros(N_TRANSITIONS - 1)
    for side in range(2):
        for unit in range(SAR8_UNITS_PER_SIDE):
            moved = nominal.copy()
            moved[side, unit] += h
            variance += ((_sar8_dnl_lsb(moved @ _INCIDENCE.T) - dnl0_lsb) / h) ** 2
    return variance


# ---- the unit capacitor of sar8 --------------------------------------------

def _c0_min_ff(worst_sigma_per_sigma_unit, k):
    return (DNL_SIGMAS * worst_sigma_per_sigma_unit / DNL_LIMIT_LSB) ** 2 * k * k


def sar8_unit_cap_min_ff(k_sigma_pct_sqrt_ff, samples, seed):
    """The smallest sar8 unit capacitor with 3 sigma_DNL <= 1/2 LSB at every code, in fF."""
    k = _positive("k_sigma_pct_sqrt_ff", k_sigma_pct_sqrt_ff) / 100.0
    monte_carlo = sar8_dnl_sigma_lsb(REFERENCE_SIGMA_UNIT, samples, seed)
    return _c0_min_ff(monte_carlo.worst_code_sigma_lsb / REFERENCE_SIGMA_UNIT, k)


@dataclass(frozen=True)
class UnitCapMargin:
    """Result of unit_cap_margin."""

    k_sigma_pct_sqrt_ff: float
    c0_min_ff: float
    cu_ff: float
    margin: float
    sigma_unit: float
    dnl_3sigma_lsb: float


def unit_cap_margin(worst_sigma_per_sigma_unit, k_sigma_pct_sqrt_ff, cu_ff):
    """Smallest unit, Cu over it, and the worst code's 3 sigma DNL at Cu, for one K_sigma."""
    ratio = _positive("worst_sigma_per_sigma_unit", worst_sigma_per_sigma_unit)
    k_pct = _positive("k_sigma_pct_sqrt_ff", k_sigma_pct_sqrt_ff)
    cu = _positive("cu_ff", cu_ff)
    c0_min = _c0_min_ff(ratio, k_pct / 100.0)
    sigma_unit = sigma0_over_c0(k_pct, cu)
    return UnitCapMargin(
        k_sigma_pct_sqrt_ff=k_pct, c0_min_ff=c0_min, cu_ff=cu, margin=cu / c0_min,
        sigma_unit=sigma_unit, dnl_3sigma_lsb=DNL_SIGMAS * ratio * sigma_unit,
    )
