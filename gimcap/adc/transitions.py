# ----------------------------------------------------------------------------
# transitions.py: transition levels, DNL and INL of sar8's loop
# ----------------------------------------------------------------------------

from __future__ import annotations

import math
from collections.abc import Mapping

import numpy as np

# ---- sar8 ------------------------------------------------------------------

N_DECISIONS   = 8
N_TRANSITIONS = 2**N_DECISIONS - 1  # 255

# unary 16 Cu, binary 8-4-2-1 Cu, termination never switched
SAR8_WEIGHTS_CU = {**{f"U{i}": 16.0 for i in range(1, 8)},
                   "B8": 8.0, "B4": 4.0, "B2": 2.0, "B1": 1.0, "T": 1.0}

# groups switched after decisions 1..7: 64, 32, 16, 8, 4, 2, 1 Cu
SAR8_DECISION_GROUPS = (("U1", "U2", "U3", "U4"), ("U5", "U6"), ("U7",),
                        ("B8",), ("B4",), ("B2",), ("B1",))


# ---- argument checks -------------------------------------------------------

def _steps_v_vdd(weights, c_top, decision_groups, name):
    """Top-plate step of one side after decisions 1..7, in units of VDD."""
    if not isinstance(weights, Mapping):
        raise ValueError(f"{name} must map group names to capacitances")
    for group, capacitance in weights.items():
        real = (isinstance(capacitance, (int, float, np.integer, np.floating))
                and not isinstance(capacitance, bool))
        if not (real and math.isfinite(capacitance) and capacitance >= 0):
            raise ValueError(f"{name}[{group!r}] must be a finite capacitance >= 0, got {capacitance!r}")
    if not (isinstance(c_top, (int, float)) and math.isfinite(c_top) and c_top >= 0):
        raise ValueError(f"c_top of {name} must be finite and >= 0, got {c_top!r}")
    c_total = float(sum(weights.values())) + c_top
    if c_total <= 0:
        raise ValueError(f"{name} has zero total capacitance")
    if isinstance(decision_groups, (str, bytes)) or len(decision_groups) != N_DECISIONS - 1:
        raise ValueError(f"decision_groups must hold {N_DECISIONS - 1} sets of group names")
    steps, seen = [], set()
    for k, names in enumerate(decision_groups, start=1):
        if isinstance(names, (str, bytes)):
            raise ValueError(f"decision_groups[{k - 1}] must be a list of group names")
        for group in names:
            if group not in weights:
                raise ValueError(f"decision_groups[{k - 1}] names {group!r}, missing from {name}")
            if group in seen:
                raise ValueError(f"decision_groups switches {group!r} more than once")
            seen.add(group)
        steps.append(sum(weights[g] for g in names) / c_total)
    return np.array(steps, dtype=float)


def _offsets_v_vdd(offsets):
    if offsets is None:
        return np.zeros(N_DECISIONS)
    offsets_v_vdd = np.asarray(offsets, dtype=float)
    if offsets_v_vdd.shape != (N_DECISIONS,) or not np.all(np.isfinite(offsets_v_vdd)):
        raise ValueError(f"offsets must be {N_DECISIONS} finite values in units of VDD")
    return offsets_v_vdd


# ---- conversion ------------------------------------------------------------

def _codes(vd_v_vdd, steps_p, steps_n, offsets_v_vdd):
    vp = vd_v_vdd / 2.0
    vn = -vd_v_vdd / 2.0
    code = np.zeros(vd_v_vdd.shape, dtype=np.int64)
    for k in range(N_DECISIONS):
        bit = (vp - vn + offsets_v_vdd[k]) > 0
        code = 2 * code + bit
        if k < N_DECISIONS - 1:
            vp = np.where(bit, vp - steps_p[k], vp)
            vn = np.where(bit, vn, vn - steps_n[k])
    return code


def codes(vd_v_vdd, weights_p, weights_n, decision_groups, offsets=None, *,
          c_top_p=0.0, c_top_n=0.0):
    """Output code (0..255) of each differential input, in units of VDD."""
    steps_p = _steps_v_vdd(weights_p, c_top_p, decision_groups, "weights_p")
    steps_n = _steps_v_vdd(weights_n, c_top_n, decision_groups, "weights_n")
    return _codes(np.asarray(vd_v_vdd, dtype=float), steps_p, steps_n, _offsets_v_vdd(offsets))


# ---- transition levels -----------------------------------------------------

def transitions(weights_p, weights_n, decision_groups, offsets=None, iterations=50, *,
                c_top_p=0.0, c_top_n=0.0):
    """The 255 transition levels T[c-1], c = 1..255, in units of VDD."""
    if isinstance(iterations, bool) or not isinstance(iterations, int) or iterations < 1:
        raise ValueError(f"iterations must be an int >= 1, got {iterations!r}")
    steps_p = _steps_v_vdd(weights_p, c_top_p, decision_groups, "weights_p")
    steps_n = _steps_v_vdd(weights_n, c_top_n, decision_groups, "weights_n")
    offsets_v_vdd = _offsets_v_vdd(offsets)
    c = np.arange(1, N_TRANSITIONS + 1)
    low_v_vdd = np.full(N_TRANSITIONS, -1.0)
    high_v_vdd = np.full(N_TRANSITIONS, 1.0)

    # levels outside full scale
    at_or_below_low = _codes(low_v_vdd, steps_p, steps_n, offsets_v_vdd) >= c
    above_high = _codes(high_v_vdd, steps_p, steps_n, offsets_v_vdd) < c

    # bisection, all codes at once
    for _ in range(iterations):
        mid_v_vdd = 0.5 * (low_v_vdd + high_v_vdd)
        reached = _codes(mid_v_vdd, steps_p, steps_n, offsets_v_vdd) >= c
        high_v_vdd = np.where(reached, mid_v_vdd, high_v_vdd)
        low_v_vdd = np.where(reached, low_v_vdd, mid_v_vdd)

    # A level outside [-1, +1] comes back as -inf or +inf, so that dnl_inl refuses it
    # rather than reading the bracket's edge as a level.
    t_v_vdd = high_v_vdd
    t_v_vdd[at_or_below_low] = -np.inf
    t_v_vdd[above_high] = np.inf
    return t_v_vdd


# ---- linearity -------------------------------------------------------------

def dnl_inl(t_v_vdd):
    """DNL (254 inner codes) and INL (255 transitions) in LSB, end-point fit."""
    t = np.asarray(t_v_vdd, dtype=float)
    if t.shape != (N_TRANSITIONS,) or not np.all(np.isfinite(t)):
        raise ValueError(f"T must be {N_TRANSITIONS} finite transition levels")
    lsb_v_vdd = (t[-1] - t[0]) / (N_TRANSITIONS - 1)
    if not lsb_v_vdd > 0:
        raise ValueError("T must rise from T[0] to T[254]")
    dnl_lsb = np.diff(t) / lsb_v_vdd - 1.0
    inl_lsb = (t - (t[0] + lsb_v_vdd * np.arange(N_TRANSITIONS))) / lsb_v_vdd
    return dnl_lsb, inl_lsb


def _largest_abs(values, n, name):
    array = np.asarray(values, dtype=float)
    if array.shape != (n,) or not np.all(np.isfinite(array)):
        raise ValueError(f"{name} must be {n} finite values")
    i = int(np.argmax(np.abs(array)))
    return float(abs(array[i])), i + 1


def largest_dnl(dnl_lsb):
    """(largest |DNL| in LSB, its code 1..254); the first code on a tie."""
    return _largest_abs(dnl_lsb, N_TRANSITIONS - 1, "dnl_lsb")


def largest_inl(inl_lsb):
    """(largest |INL| in LSB, code 1..255 whose lower edge it is); the first code on a tie."""
    return _largest_abs(inl_lsb, N_TRANSITIONS, "inl_lsb")
