# ----------------------------------------------------------------------------
# pelgrom.py: mismatch coefficients from the PDK's Monte Carlo
# ----------------------------------------------------------------------------

from __future__ import annotations

import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from . import mismatch, pdk, spice

# ---- sizes and bias --------------------------------------------------------

# the PDK's minimum W, the paper's W = 0.5 um at the minimum L, then up to 4 x 4 um
MOS_SIZES_UM = ((0.42, 0.15), (0.5, 0.15), (1.0, 0.15), (4.0, 0.15), (1.0, 0.5), (2.0, 1.0), (4.0, 4.0))
MIM_SIZES_UM = ((2.0, 2.0), (4.0, 4.0), (8.0, 8.0), (16.0, 16.0))

BIAS_V         = 0.9
VDD_V          = 1.8
MIN_FIT_POINTS = 3

# sar8's unit capacitor, the PDK's smallest MIM
CU_W_UM = 2.0
CU_L_UM = 2.0

# loop Monte Carlo of the study
SAR8_SAMPLES = 400
SAR8_SEED    = 1


# ---- Monte Carlo deck ------------------------------------------------------

def mc_deck(mos_sizes_um, mim_sizes_um, pairs: int) -> str:
    """Deck of `pairs` pairs of each device at each size; prints vth_<kind>_<size>_<k> and c_mim_<size>_<k>."""
    if pairs < 2:
        raise ValueError(f"pairs must be at least 2 (got {pairs})")
    lines = ["* Monte Carlo pairs for Pelgrom fits (gimcap.pelgrom)",
             spice.header("tt_mm").rstrip(),
             f"vdd vdd 0 {VDD_V}", f"vb b 0 {BIAS_V}", "vt t 0 0"]
    prints = []

    # MOS pairs, gate and drain at the bias
    for s, (w, l) in enumerate(mos_sizes_um):
        for k in range(2 * pairs):
            lines.append(f"xn{s}_{k} b b 0 0 sky130_fd_pr__nfet_01v8 w={w} l={l}")
            lines.append(f"xp{s}_{k} b b vdd vdd sky130_fd_pr__pfet_01v8 w={w} l={l}")
            prints.append(f"let vth_n_{s}_{k} = @m.xn{s}_{k}.msky130_fd_pr__nfet_01v8[vth]")
            prints.append(f"let vth_p_{s}_{k} = @m.xp{s}_{k}.msky130_fd_pr__pfet_01v8[vth]")

    # MIM pairs
    for s, (w, l) in enumerate(mim_sizes_um):
        for k in range(2 * pairs):
            lines.append(f"xc{s}_{k} t 0 sky130_fd_pr__cap_mim_m3_1 w={w} l={l}")
            prints.append(f"let c_mim_{s}_{k} = @c.xc{s}_{k}.c1[capacitance]")

    lines += [".control", "op"]
    for vector in prints:
        lines.append(vector)
        lines.append("print " + vector.split()[1])
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---- statistics and fits ---------------------------------------------------

def pair_sigmas(figures: dict[str, float], kind: str, n_sizes: int, pairs: int, relative: bool = False) -> list[float]:
    """Standard deviation (ddof 1) of the pair differences of `kind` at each size; a missing figure fails."""
    sigmas = []
    for s in range(n_sizes):
        differences = []
        for k in range(pairs):
            try:
                a = figures[f"{kind}_{s}_{2 * k}"]
                b = figures[f"{kind}_{s}_{2 * k + 1}"]
            except KeyError as error:
                raise spice.SpiceError(f"Monte Carlo run printed no {error}") from None
            difference = a - b
            differences.append(difference / ((a + b) / 2) if relative else difference)
        sigmas.append(float(np.std(differences, ddof=1)))
    return sigmas


def mean_value(figures: dict[str, float], kind: str, s: int, pairs: int) -> float:
    return float(np.mean([figures[f"{kind}_{s}_{k}"] for k in range(2 * pairs)]))


def fit_inverse_sqrt(x: list[float], sigma: list[float], shape: list[float] | None = None) -> dict:
    """Fit sigma = A * shape / sqrt(x) with relative residuals (shape 1 unless given)."""
    x = np.asarray(x, dtype=float)
    sigma = np.asarray(sigma, dtype=float)
    shape_values = np.ones_like(x) if shape is None else np.asarray(shape, dtype=float)
    if x.shape != sigma.shape or x.shape != shape_values.shape or x.ndim != 1:
        raise ValueError("x, sigma and shape must be equal-length lists")
    if len(x) < MIN_FIT_POINTS:
        raise ValueError(f"a fit needs at least {MIN_FIT_POINTS} points (got {len(x)})")
    arrays = (x, sigma, shape_values)
    if not all(np.all(np.isfinite(v)) for v in arrays) or any(np.any(v <= 0) for v in arrays):
        raise ValueError("x, sigma and shape must be finite and positive")
    basis = shape_values / np.sqrt(x)
    result = least_squares(lambda a: (a[0] * basis - sigma) / sigma, x0=[float(np.median(sigma / basis))])
    if not result.success:
        raise RuntimeError(f"fit failed: {result.message}")
    a = float(result.x[0])
    relative = (a * basis - sigma) / sigma
    return {"a": a, "residual_rms_pct": float(100 * np.sqrt(np.mean(relative ** 2))),
            "residual_max_pct": float(100 * np.max(np.abs(relative))), "points": len(x)}


# ---- hand figures from the model files -------------------------------------

def _combined(name: str) -> str:
    return pdk.kit_file("libs.tech", "combined", "continuous", name).read_text()


def mm_vth0_v_um(device: str) -> float:
    """One device's sw_mm_vth0 of `device` (V um), from models_global.spice."""
    if device not in ("nfet_01v8", "pfet_01v8"):
        raise ValueError(f"device must be nfet_01v8 or pfet_01v8 (got {device!r})")
    match = re.search(r"sw_mm_vth0_sky130_fd_pr__" + device + r"\s*=\s*([0-9.eE+-]+)",
                      _combined("models_global.spice"))
    if not match:
        raise pdk.PdkError(f"no sw_mm_vth0_sky130_fd_pr__{device} in models_global.spice")
    return float(match.group(1))


_NUMBER = r"([0-9.]+)"
_GEOMETRY_RE = re.compile(r"\(" + _NUMBER + r"\*8/l\+" + _NUMBER + r"\)\*\(" + _NUMBER + r"\*7/w\+" + _NUMBER
                          + r"\)\*\(" + _NUMBER + r"\*56/\(w\*l\)\+" + _NUMBER + r"\)")


def vth_geometry_factor(device: str, w_um: float, l_um: float) -> float:
    """Factor by which models_fet.spice multiplies a device's vth0 mismatch term (1 for pfet_01v8)."""
    text = _combined("models_fet.spice")
    start = text.find(f".subckt  sky130_fd_pr__{device} ")
    if start < 0:
        raise pdk.PdkError(f"no subcircuit sky130_fd_pr__{device} in models_fet.spice")
    body = text[start:text.find(".model", start)]
    delvto = re.search(r"delvto\s*=\s*\{([^}]*)\}", body)
    geometry = _GEOMETRY_RE.search(delvto.group(1)) if delvto else None
    if not geometry:
        raise pdk.PdkError(f"sky130_fd_pr__{device}: delvto has no geometry factors of the known form")
    a1, b1, a2, b2, a3, b3 = (float(v) for v in geometry.groups())
    factor = (a1 * 8 / l_um + b1) * (a2 * 7 / w_um + b2) * (a3 * 56 / (w_um * l_um) + b3)

    # nfet_01v8 carries the term inside the factors (swx_vth), pfet_01v8 adds it after them
    mm_in_swx = re.search(r"swx_vth\s*=\s*\{[^}]*sw_mm_vth0", body) and delvto.group(1).startswith("swx_vth*")
    mm_added = re.search(r"\)\s*\+\s*sw_mm_vth0_sky130_fd_pr__" + device, delvto.group(1))
    if mm_in_swx and not mm_added:
        return factor
    if mm_added and not mm_in_swx:
        return 1.0
    raise pdk.PdkError(f"sky130_fd_pr__{device}: cannot tell how delvto applies the mismatch term")


def hand_sigma_dvt_mv(device: str, w_um: float, l_um: float) -> float:
    """Pair sigma(dVT) in mV from the model files: sqrt(2) sw_mm_vth0 factor / sqrt(W L)."""
    return 1e3 * math.sqrt(2) * mm_vth0_v_um(device) * vth_geometry_factor(device, w_um, l_um) / math.sqrt(w_um * l_um)


def hand_avt_mv_um(device: str) -> float:
    """Pair A_VT of the plain Pelgrom term, sqrt(2) sw_mm_vth0, in mV um."""
    return 1e3 * math.sqrt(2) * mm_vth0_v_um(device)


def hand_mim_pair_pct(w_um: float, l_um: float) -> float:
    """Pair sigma(dC/C) in % of a w x l MIM pair, from sw_mm_cmim and sw_cap_mim_dw."""
    model = pdk.mim_model()
    return math.sqrt(2) * model["mm_pct_um"] / math.sqrt((w_um + model["dw_um"]) * (l_um + model["dw_um"]))


# ---- MIM mismatch of the two model libraries -------------------------------

MIM_LIBRARIES = ("combined", "ngspice")

# libs.tech/ngspice loads cap_mim_m3_1 through this file's include of libs.ref
NGSPICE_MIM_WRAPPER = ("libs.tech", "ngspice", "capacitors", "sky130_fd_pr__model__cap_mim.model.spice")

_COMBINED_MIM_RE = re.compile(
    r"carea\s*=\s*\{sw_cap_mim_ca\*wc\*lc\*\(1\+mismatch_factor\*MC_MM_SWITCH\*AGAUSS\(0,1\.0,1\)"
    r"\*sw_mm_cmim/sqrt\(wc\*lc\*mult\)\)\}")
_NGSPICE_MIM_RE = re.compile(
    r"czero\s*=\s*'carea\s*\+\s*cperim\s*\+\s*MC_MM_SWITCH\*AGAUSS\(0,1\.0,1\)\*0\.01\*([0-9]+(?:\.[0-9]*)?)"
    r"\*\(carea\s*\+\s*cperim\)/sqrt\(wc\*lc\*mf\)'")


def _subcircuit(text: str, name: str, where: str) -> str:
    start = re.search(r"^\.subckt\s+" + name + r"\s", text, re.MULTILINE)
    if not start:
        raise pdk.PdkError(f"no subcircuit {name} in {where}")
    end = text.find(".ends", start.end())
    if end < 0:
        raise pdk.PdkError(f"subcircuit {name} in {where} has no .ends")
    return text[start.end():end]


def _ngspice_mim_model() -> tuple[Path, str]:
    """Path and text of the cap_mim_m3_1 model that libs.tech/ngspice includes."""
    wrapper = pdk.kit_file(*NGSPICE_MIM_WRAPPER)
    include = re.search(r'^\.include\s+"?([^"\s]*sky130_fd_pr__cap_mim_m3_1\.model\.spice)"?\s*$',
                        wrapper.read_text(), re.MULTILINE)
    if not include:
        raise pdk.PdkError(f"{wrapper} includes no sky130_fd_pr__cap_mim_m3_1 model")
    model = (wrapper.parent / include.group(1)).resolve()
    if not model.is_file():
        raise pdk.PdkError(f"PDK file missing: {model} (included by {wrapper})")
    return model, model.read_text()


def mim_mismatch_pct_um(library: str) -> float:
    """sigma(C)/C x sqrt(wc lc) of one cap_mim_m3_1 in % um, as `library` writes it."""
    if library == "combined":
        # sw_mm_cmim in models_global.spice, applied by carea in models_capacitors.spice
        body = _subcircuit(_combined("models_capacitors.spice"), "sky130_fd_pr__cap_mim_m3_1",
                           "models_capacitors.spice")
        if not _COMBINED_MIM_RE.search(body):
            raise pdk.PdkError("sky130_fd_pr__cap_mim_m3_1 of models_capacitors.spice: carea is not of the known form")
        match = re.search(r"^\+?\s*sw_mm_cmim\s*=\s*([0-9.]+(?:[eE][+-]?[0-9]+)?)",
                          _combined("models_global.spice"), re.MULTILINE)
        if not match:
            raise pdk.PdkError("no sw_mm_cmim in models_global.spice")
        return 100.0 * float(match.group(1))
    if library == "ngspice":
        # the factor of AGAUSS in czero, sky130_fd_pr__cap_mim_m3_1.model.spice of libs.ref
        path, text = _ngspice_mim_model()
        match = _NGSPICE_MIM_RE.search(_subcircuit(text, "sky130_fd_pr__cap_mim_m3_1", str(path)))
        if not match:
            raise pdk.PdkError(f"sky130_fd_pr__cap_mim_m3_1 of {path}: czero is not of the known form")
        return float(match.group(1))
    raise ValueError(f"library must be one of {', '.join(MIM_LIBRARIES)} (got {library!r})")


# ---- the run ---------------------------------------------------------------

def run_fits(pairs: int, seed: int, run_dir: Path | str, mos_sizes_um=MOS_SIZES_UM,
             mim_sizes_um=MIM_SIZES_UM) -> dict:
    """Run the Monte Carlo and fit every coefficient; returns the study's figures."""
    run_dir = Path(run_dir)
    if len(mos_sizes_um) < MIN_FIT_POINTS or len(mim_sizes_um) < MIN_FIT_POINTS:
        raise ValueError(f"a fit needs at least {MIN_FIT_POINTS} sizes of each kind")

    # Each MOS size runs in a deck of its own (seed + index, the MIM pairs in the first),
    # since ngspice reads thousands of binned instances in one deck far more slowly.
    sigma_n_v, sigma_p_v, mim_figures = [], [], {}
    for s, size in enumerate(mos_sizes_um):
        figures = spice.run(mc_deck([size], mim_sizes_um if s == 0 else (), pairs), run_dir / f"size{s}", seed=seed + s)
        sigma_n_v.append(pair_sigmas(figures, "vth_n", 1, pairs)[0])
        sigma_p_v.append(pair_sigmas(figures, "vth_p", 1, pairs)[0])
        if s == 0:
            mim_figures = figures
    fits = {"pairs": pairs, "seed": seed, "mos_sizes_um": [list(x) for x in mos_sizes_um],
            "mim_sizes_um": [list(x) for x in mim_sizes_um]}

    # threshold voltage
    areas = [w * l for w, l in mos_sizes_um]
    for device, sigma_v in (("nfet_01v8", sigma_n_v), ("pfet_01v8", sigma_p_v)):
        fit = fit_inverse_sqrt(areas, sigma_v)
        shape = [vth_geometry_factor(device, w, l) for w, l in mos_sizes_um]
        fit_kit = fit_inverse_sqrt(areas, sigma_v, shape)
        fits[device] = {
            "sigma_dvt_mv": [1e3 * x for x in sigma_v], "avt_mv_um": 1e3 * fit["a"],
            "effective_avt_mv_um": [1e3 * x * math.sqrt(a) for x, a in zip(sigma_v, areas)],
            "residual_rms_pct": fit["residual_rms_pct"], "residual_max_pct": fit["residual_max_pct"],
            "kit_form_avt_mv_um": 1e3 * fit_kit["a"], "kit_form_residual_rms_pct": fit_kit["residual_rms_pct"],
            "hand_avt_mv_um": hand_avt_mv_um(device),
            "hand_sigma_dvt_mv": [hand_sigma_dvt_mv(device, w, l) for w, l in mos_sizes_um],
        }

    # MIM capacitance
    sigma_dc = pair_sigmas(mim_figures, "c_mim", len(mim_sizes_um), pairs, relative=True)
    c_ff = [1e15 * mean_value(mim_figures, "c_mim", i, pairs) for i in range(len(mim_sizes_um))]
    fit_area = fit_inverse_sqrt([w * l for w, l in mim_sizes_um], sigma_dc)
    fit_c = fit_inverse_sqrt(c_ff, sigma_dc)
    fits["cap_mim_m3_1"] = {
        "sigma_dc_pct": [100 * x for x in sigma_dc], "c_ff": c_ff,
        "a_c_pct_um": 100 * fit_area["a"], "a_c_residual_rms_pct": fit_area["residual_rms_pct"],
        "a_cf_pct_sqrt_ff": 100 * fit_c["a"], "a_cf_residual_rms_pct": fit_c["residual_rms_pct"],
        "k_sigma_pct_sqrt_ff": 100 * fit_c["a"] / math.sqrt(2),
        "hand_pair_pct": [hand_mim_pair_pct(w, l) for w, l in mim_sizes_um],
    }
    return fits


# ---- the study -------------------------------------------------------------

PAPER = ("\"A 1-V 690 uW 8-bit 200 MS/s Flash-SAR ADC with Pipelined Operation of Flash and SAR ADCs "
         "in 0.13 um CMOS\"")


def _table(header: list[str], rows: list[list[str]]) -> list[str]:
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines + [""]


def _percent_off(value: float, reference: float) -> str:
    return f"{100 * (value / reference - 1):+.1f} %"


def study_markdown(fits: dict, command: str, sar8_samples: int = SAR8_SAMPLES, sar8_seed: int = SAR8_SEED) -> str:
    """The mismatch study as a Markdown datasheet, from run_fits' figures."""
    nfet, pfet, mim = fits["nfet_01v8"], fits["pfet_01v8"], fits["cap_mim_m3_1"]
    pairs, seed = fits["pairs"], fits["seed"]
    k_sigma = mim["k_sigma_pct_sqrt_ff"]
    sizes = fits["mos_sizes_um"]

    # paper's figures
    offset_paper_mv = mismatch.offset_sigma_v(5e-3, 0.5, 0.13) * 1e3
    gain_pct = mismatch.gain_mismatch_max(50, 2) * 100
    skew_ps = mismatch.timing_skew_max_s(50, 100e6, 2) * 1e12
    c0_1pct_ff, c0_3pct_ff = mismatch.unit_cap_min_ff(1.0, 8, 4), mismatch.unit_cap_min_ff(3.0, 8, 4)

    # sar8's loop
    loop = mismatch.sar8_dnl_sigma_lsb(mismatch.REFERENCE_SIGMA_UNIT, sar8_samples, sar8_seed)
    ratio = loop.worst_code_sigma_lsb / mismatch.REFERENCE_SIGMA_UNIT
    linearised = mismatch.sar8_linearised_dnl_variance()
    hand_variance = {128: 16 + 16 + 63 * 65 / 128, 127: 16 + 16 + 63 * 65 / 128, 64: 18 + 6 + 31 * 97 / 128}
    worst_linearised = float(max(linearised))
    worst_linearised_codes = [i + 1 for i, v in enumerate(linearised) if v >= worst_linearised * (1 - 1e-6)]
    table_codes = (128, 127, 64)

    # MIM models
    coefficient = {library: mim_mismatch_pct_um(library) for library in MIM_LIBRARIES}
    cu_ff = pdk.mim_cap_ff(CU_W_UM, CU_L_UM)
    k_of = {library: k_sigma * coefficient[library] / coefficient["combined"] for library in MIM_LIBRARIES}
    margin = {library: mismatch.unit_cap_margin(ratio, k_of[library], cu_ff) for library in MIM_LIBRARIES}
    geometry_05 = vth_geometry_factor("nfet_01v8", 0.5, 0.15)

    out = [
        "# Mismatch study",
        "",
        f"This document is generated by `{command}` and is not edited by hand.",
        "",
        "## 1. Scope",
        "",
        f"The study recomputes the mismatch budgets of {PAPER}, section III.",
        "Eq. (2) is in section III.A, eqs. (3) to (6) in section III.B.1 and eq. (7) in section III.B.2.",
        "It then fits the mismatch coefficients of nfet_01v8, pfet_01v8 and cap_mim_m3_1 from the",
        "Monte Carlo models of the PDK, and redoes the paper's equations with them for sar8.",
        "",
        "## 2. Method",
        "",
        "### 2.1 The paper's equations",
        "",
        "The text copy of the paper garbles its equations. The forms used here are those that",
        "reproduce the figures the paper prints:",
        "",
        "- sigma_os = A_VT / sqrt(W L) (eq. 2)",
        "- SNDR = 20 log10(1 / sigma_g) - 10 log10(1 - 1/M) (eq. 3)",
        "- sigma^2_DNL,max = 1.5 2^(N - TC) (sigma_0 / C_0)^2 (eq. 4)",
        "- sigma_0 / C_0 = K_sigma / sqrt(C_0) (eq. 5)",
        "- C_0 >= 54 2^(N - TC) K_sigma^2 (eq. 6)",
        "- SNDR = 20 log10(1 / (2 pi f_in sigma_t)) - 10 log10(1 - 1/M) (eq. 7)",
        "",
        "M is the number of channels, N the resolution and TC the number of coarse (unary) bits.",
        "Eq. (4) is unreadable in the text copy. Its constant 1.5 is worked back from the 54 of",
        "eq. (6), which is 36 x 1.5 under the yield condition 3 sigma_DNL,max <= 1/2 LSB.",
        "Relative quantities are fractions in the code and percent in this document.",
        "K_sigma is given in % sqrt(fF), as the paper quotes it.",
        "The paper truncates its figures rather than rounding them. Each computed figure is",
        "therefore truncated to the printed digits before it is compared.",
        "",
        "### 2.2 The PDK's coefficients",
        "",
        "Each simulation of the study loads the tt_mm section of the combined model library of the",
        "PDK (libs.tech/combined), which switches device mismatch on and process variation off.",
        f"One ngspice run is made for each MOS size, with seed {seed} plus the size's index and one thread.",
        f"Each run holds {pairs} pairs of nfet_01v8 and {pairs} pairs of pfet_01v8 at Vgs = Vds = {BIAS_V} V,",
        "and each device's threshold voltage is read from its operating point (BSIM4's vth).",
        f"The first run also holds {pairs} pairs of cap_mim_m3_1 at each size, and each capacitor's value",
        "is read from its element. Each instance draws its mismatch independently.",
        "The standard deviation of the pair difference is taken at each size, relative to the pair's",
        "mean for capacitors. SciPy fits the following laws with relative residuals:",
        "",
        "- sigma(dVT) = A_VT / sqrt(W L) for a MOS pair (Pelgrom's law)",
        "- sigma(dC/C) = A_C / sqrt(W L) for a MIM pair, W L its drawn area",
        "- sigma(dC/C) = A_Cf / sqrt(C) for a MIM pair, C its mean capacitance in fF",
        "",
        "K_sigma of eq. (5), for one device, is A_Cf / sqrt(2).",
        f"A standard deviation from {pairs} pairs carries about "
        f"{100 / math.sqrt(2 * (pairs - 1)):.0f} % of relative error.",
        "",
        "The hand figures are computed from the mismatch parameters of the model files that the",
        "combined library loads. A pair difference is sqrt(2) times one device's.",
        "continuous/models_fet.spice writes the delvto of each pfet_01v8 with the term",
        "sw_mm_vth0 AGAUSS / sqrt(l w mult). It writes the delvto of each nfet_01v8 with the same",
        "term multiplied by three geometry factors, (a1 8/l + b1)(a2 7/w + b2)(a3 56/(w l) + b3),",
        f"which reach {geometry_05:.2f} at W = 0.5 um and L = 0.15 um. A second fit of each MOS device",
        "therefore uses the form of the PDK, A_VT times those factors over sqrt(W L).",
        "continuous/models_capacitors.spice writes the value of each MIM as",
        "C (1 + AGAUSS sw_mm_cmim / sqrt(wc lc mult)), where wc and lc are the drawn sides widened",
        "by sw_cap_mim_dw.",
        "",
        "CI runs a reduced count as a test of the code: 100 pairs at three MOS and three MIM sizes,",
        "with each sigma within 25 % of its hand figure.",
        "",
        "### 2.3 Transition levels of sar8",
        "",
        "Each side (P and N) of sar8 is a set of group capacitances in units of Cu: seven unary",
        "elements U1 to U7 of 16 Cu, the binary groups B8, B4, B2 and B1, and the termination T of",
        "1 Cu. The total of a side is the sum of its groups plus an optional top-plate parasitic.",
        "Inputs are in units of VDD, and the top plates start at vp = +vd/2 and vn = -vd/2.",
        "Decision k (1 to 8) gives bit 1 when vp - vn plus the comparator offset of that decision",
        "is above zero. After each of decisions 1 to 7 the higher side moves that decision's groups",
        "(64, 32, 16, 8, 4, 2 and 1 Cu) down by VDD. When the bit is 1, vp falls by the groups'",
        "share of the P total. Otherwise vn falls by their share of the N total.",
        "Ideal weights give transitions at (c - 128)/128 VDD for the codes c = 1 to 255.",
        "",
        "The 255 transition levels are found together by bisection over -1 to +1 VDD in 50 steps.",
        "Each level returned is the upper bracket, at most 2^-49 VDD above the level.",
        "In this model the code does not fall as vd rises, and each level is a single step.",
        "A code reached already at -1 VDD, or not reached at +1 VDD, has no level in full scale,",
        "and the DNL of such a set of levels is refused. DNL and INL are taken with an end-point",
        "fit, the LSB being (T[254] - T[0]) / 254. The DNL of code c is the error of its width, and",
        "the INL of code c the error of its lower edge T[c-1].",
        "",
        "### 2.4 Monte Carlo of sar8's DNL",
        "",
        "Each of the 128 unit capacitors of each side gets the value 1 + e, with e drawn as",
        "sigma_unit times a standard normal from numpy's default_rng(seed). A group's weight is the",
        "sum of its units. The DNL of each sample comes from its transition levels, and the",
        "standard deviation over the samples is taken at each code. The same seed gives the same",
        "standard normals at any sigma_unit. Runs at two values of sigma_unit then differ only",
        "through the nonlinearity of the loop. sigma_unit is limited to 10 %, which keeps the units",
        "positive in practice and the DNL close to linear in the errors.",
        "",
        "Linearised in the errors, the width error of code 128 in LSB is",
        "e_P,64 - E_P/2 - e_N,63 + (63/128) E_N. Here e_P,64 is the summed error of the 64 units of",
        "P that switch at that code, e_N,63 that of the 63 units of N, and E_P and E_N the summed",
        "errors of the whole sides. Its variance is (64/4 + 64/4 + 63 x 65/128) sigma_unit^2.",
        "Code 127 mirrors it. Code 64 (32 units against 31) gives (18 + 6 + 31 x 97/128) sigma_unit^2.",
        "Dividing by the total of each side halves the weight of the units that switch. The",
        "variance is therefore not the 127 sigma_unit^2 of summing those units. A numerical Jacobian",
        "of the DNL in the 256 unit values (step 1e-6) gives the linearised variance of each code.",
        "",
        "The smallest unit of sar8 comes from one Monte Carlo at sigma_unit = 1 %. Its worst",
        "per-code sigma, r times sigma_unit, and eq. (5) give C_0 >= (3 r / 0.5)^2 K_sigma^2,",
        "the DNL being taken as linear in sigma_unit.",
        "",
        "## 3. The paper's figures recomputed",
        "",
        "Table 1 gives each figure that the paper prints next to its recomputed value.",
        "",
    ]
    out += _table(
        ["Eq.", "Inputs", "Computed", "Printed", "Note"],
        [["(2) offset sigma", "A_VT 5 mV um, W 0.5 um, L 0.13 um", f"{offset_paper_mv:.4f} mV", "19.6 mV", ""],
         ["(3) gain mismatch", "M = 2, SNDR 50 dB", f"{gain_pct:.4f} %", "0.44 %",
          f"a numerator of 2 gives {mismatch.printed(2 * gain_pct, 2)} %"],
         ["(7) timing skew", "M = 2, SNDR 50 dB, f_in 100 MHz", f"{skew_ps:.4f} ps", "7.11 ps",
          f"a numerator of 2 gives {mismatch.printed(2 * skew_ps, 1)} ps"],
         ["(6) unit capacitor", "N = 8, TC = 4, K_sigma 1 %", f"{c0_1pct_ff:.4f} fF", "0.086 fF", ""],
         ["(6) unit capacitor", "N = 8, TC = 4, K_sigma 3 %", f"{c0_3pct_ff:.4f} fF", "0.77 fF", ""]])
    out += [
        "Eqs. (3) and (7) do not depend on the process. Their figures hold for SKY130 as well.",
        "",
        "## 4. The PDK's coefficients",
        "",
        "Table 2 gives the pair sigma of the threshold voltage at each size against its hand figure.",
        "",
    ]
    out += _table(
        ["W x L (um)", "nfet_01v8 sigma(dVT) (mV)", "hand (mV)", "pfet_01v8 sigma(dVT) (mV)", "hand (mV)"],
        [[f"{w} x {l}", f"{nfet['sigma_dvt_mv'][i]:.3f}", f"{nfet['hand_sigma_dvt_mv'][i]:.3f}",
          f"{pfet['sigma_dvt_mv'][i]:.3f}", f"{pfet['hand_sigma_dvt_mv'][i]:.3f}"] for i, (w, l) in enumerate(sizes)])
    out += [
        "Table 3 gives the fitted A_VT of each device in both forms against the hand figure.",
        "",
    ]
    out += _table(
        ["Device", "A_VT, Pelgrom fit (mV um)", "residual rms", "A_VT, PDK's form (mV um)", "residual rms",
         "hand, sqrt(2) sw_mm_vth0 (mV um)"],
        [[name, f"{device['avt_mv_um']:.3f}", f"{device['residual_rms_pct']:.1f} %",
          f"{device['kit_form_avt_mv_um']:.3f}", f"{device['kit_form_residual_rms_pct']:.1f} %",
          f"{device['hand_avt_mv_um']:.3f}"]
         for name, device in (("nfet_01v8", nfet), ("pfet_01v8", pfet))])
    out += [
        "The geometry factors of the nfet_01v8 model leave a large residual in a Pelgrom fit of it,",
        "and the PDK's form fits. The pfet_01v8 term follows Pelgrom's law.",
        "",
        "Table 4 gives the mean capacitance and the pair sigma of each MIM size against its hand figure.",
        "",
    ]
    out += _table(
        ["MIM w x l (um)", "C (fF)", "sigma(dC/C) (%)", "hand (%)"],
        [[f"{w} x {l}", f"{mim['c_ff'][i]:.3f}", f"{mim['sigma_dc_pct'][i]:.4f}", f"{mim['hand_pair_pct'][i]:.4f}"]
         for i, (w, l) in enumerate(fits["mim_sizes_um"])])
    out += [
        "Table 5 gives the MIM coefficients fitted from table 4.",
        "",
    ]
    out += _table(
        ["MIM coefficient", "Value", "Fit residual rms"],
        [["A_C, pair, drawn area", f"{mim['a_c_pct_um']:.3f} % um", f"{mim['a_c_residual_rms_pct']:.1f} %"],
         ["A_Cf, pair, capacitance", f"{mim['a_cf_pct_sqrt_ff']:.3f} % sqrt(fF)", f"{mim['a_cf_residual_rms_pct']:.1f} %"],
         ["K_sigma of eq. (5), one unit (A_Cf / sqrt 2)", f"{k_sigma:.3f} % sqrt(fF)", ""]])
    out += [
        "## 5. The equations redone for SKY130",
        "",
        "Table 6 gives eqs. (2) and (6) with the coefficients of section 4. The offset sigma is the",
        "threshold mismatch of the input pair alone, at L = 0.15 um, the PDK's minimum.",
        "The Monte Carlo figures at that size are in table 2.",
        "",
    ]
    out += _table(
        ["Eq.", "Paper", "SKY130"],
        [["(2) offset sigma, W = 0.5 um", "19.6 mV (L 0.13 um)",
          f"nfet_01v8 {mismatch.offset_sigma_v(nfet['avt_mv_um'] * 1e-3, 0.5, 0.15) * 1e3:.1f} mV, "
          f"pfet_01v8 {mismatch.offset_sigma_v(pfet['avt_mv_um'] * 1e-3, 0.5, 0.15) * 1e3:.1f} mV, from the Pelgrom fits"],
         ["(6) unit capacitor, N = 8, TC = 4", "0.086 to 0.77 fF",
          f"{mismatch.unit_cap_min_ff(k_sigma, 8, 4):.4f} fF at K_sigma {k_sigma:.3f} % sqrt(fF)"]])
    out += [
        "## 6. DNL of the sar8 grouping",
        "",
        f"The Monte Carlo of the loop was run with {sar8_samples} samples, seed {sar8_seed} and "
        f"sigma_unit = {100 * mismatch.REFERENCE_SIGMA_UNIT:.0f} %.",
        "Table 7 gives its sigma at the codes of the hand estimate against the linearised figures,",
        "per unit of sigma_unit.",
        "",
    ]
    out += _table(
        ["Code", "Monte Carlo sigma / sigma_unit", "hand sigma / sigma_unit", "Jacobian sigma / sigma_unit",
         "Monte Carlo against hand"],
        [[str(code), f"{loop.per_code_sigma_lsb[code - 1] / mismatch.REFERENCE_SIGMA_UNIT:.2f}",
          f"{math.sqrt(hand_variance[code]):.3f}", f"{math.sqrt(linearised[code - 1]):.3f}",
          _percent_off(loop.per_code_sigma_lsb[code - 1] / mismatch.REFERENCE_SIGMA_UNIT, math.sqrt(hand_variance[code]))]
         for code in table_codes])
    if loop.worst_code in table_codes:
        worst = f"The worst code of the Monte Carlo is code {loop.worst_code}, and its sigma in table 7 is r."
    else:
        worst = f"The worst code of the Monte Carlo is code {loop.worst_code}, with r = {ratio:.2f}."
    out += [
        worst,
        "The linearised sigma is largest at codes " + " and ".join(str(c) for c in worst_linearised_codes) + ".",
        f"The standard error of a standard deviation from {sar8_samples} samples is about "
        f"{100 / math.sqrt(2 * (sar8_samples - 1)):.1f} %.",
        "The largest |DNL| of a sample, averaged over the samples, is "
        f"{loop.mean_largest_abs_dnl_lsb / mismatch.REFERENCE_SIGMA_UNIT:.2f} sigma_unit.",
        "",
        "Table 8 compares the worst-code variance of sar8 with eq. (4) at each count of coarse bits.",
        "",
    ]
    out += _table(
        ["Reading", "Worst-code variance / sigma_unit^2", "Smallest unit at K_sigma = 1 % sqrt(fF) (fF)"],
        [["sar8, Monte Carlo", f"{ratio ** 2:.1f}", f"{mismatch.unit_cap_margin(ratio, 1.0, cu_ff).c0_min_ff:.4f}"],
         ["sar8, linearised", f"{worst_linearised:.2f}",
          f"{mismatch.unit_cap_margin(math.sqrt(worst_linearised), 1.0, cu_ff).c0_min_ff:.4f}"]]
        + [[f"eq. (4), TC = {tc}", f"{mismatch.dnl_max_variance_lsb2(8, tc, 1.0):.0f}",
            f"{mismatch.unit_cap_min_ff(1.0, 8, tc):.4f}"] for tc in (1, 2, 3, 4)])
    out += [
        "The variance of sar8 matches no whole TC of eq. (4). TC = 1 is the fully binary reading.",
        "sar8 switches its unary elements in binary sets of 64, 32 and 16 units, so 127 units switch",
        "at its mid-scale code as in a binary array. But 64 of them are on one side and 63 on the",
        "other, and the step of each side is divided by the total of that side. In the linearised",
        "width of code 128 each of the 256 units then carries a coefficient close to +1/2 or -1/2,",
        "so the variance is close to 256/4 sigma_unit^2. The paper's case is TC = 4.",
        "",
        "## 7. MIM mismatch models",
        "",
        "The PDK holds two model libraries, which write different MIM mismatch coefficients.",
        "Table 9 gives sigma(C)/C times sqrt(wc lc) of one cap_mim_m3_1 in each, read from the files named.",
        "",
    ]
    out += _table(
        ["Library", "File", "Parameter", "Coefficient (% um)"],
        [["libs.tech/combined", "continuous/models_global.spice, applied in continuous/models_capacitors.spice",
          "sw_mm_cmim", f"{coefficient['combined']:.2f}"],
         ["libs.tech/ngspice", "libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_mim_m3_1.model.spice, included by "
          "capacitors/sky130_fd_pr__model__cap_mim.model.spice", "factor of AGAUSS in czero",
          f"{coefficient['ngspice']:.2f}"]])
    out += [
        f"The coefficients differ by a factor of {coefficient['ngspice'] / coefficient['combined']:.2f}.",
        "The study uses the combined library. The model header of signoff and each gimcap testbench",
        "load it, and it is the library that the sign-off of the specification simulates.",
        "",
        f"The unit capacitor of sar8 (Cu) is the smallest MIM of the PDK, {CU_W_UM:g} x {CU_L_UM:g} um, "
        f"{cu_ff:.3f} fF by the model.",
        "For libs.tech/ngspice, K_sigma is the fitted K_sigma of table 5 scaled by the ratio of the",
        "two coefficients, and the smallest unit by the square of that ratio. The scaling keeps",
        "the plate edge and the capacitance per area of the combined library, and the MIM model of",
        "libs.tech/ngspice was not simulated.",
        "Table 10 gives the smallest unit that the sar8 grouping needs, with r of section 6,",
        "and the margin of Cu under each coefficient.",
        "",
    ]
    out += _table(
        ["Library", "K_sigma (% sqrt(fF))", "Smallest unit (fF)", "Cu / smallest unit", "sigma_0/C_0 at Cu (%)",
         "3 sigma DNL of the worst code at Cu (LSB)"],
        [[f"libs.tech/{library}", f"{unit.k_sigma_pct_sqrt_ff:.3f}", f"{unit.c0_min_ff:.4f}", f"{unit.margin:.3g}",
          f"{100 * unit.sigma_unit:.3f}", f"{unit.dnl_3sigma_lsb:.3f}"]
         for library, unit in margin.items()])
    if all(unit.dnl_3sigma_lsb <= mismatch.DNL_LIMIT_LSB for unit in margin.values()):
        out += ["Under either coefficient the worst code meets 3 sigma DNL <= 1/2 LSB at Cu.",
                "Matching does not set Cu. The minimum MIM of the PDK does.", ""]
    else:
        failing = [f"libs.tech/{library}" for library, unit in margin.items()
                   if unit.dnl_3sigma_lsb > mismatch.DNL_LIMIT_LSB]
        out += [f"Under the coefficient of {' and '.join(failing)} the worst code misses 3 sigma DNL <= 1/2 LSB at Cu.",
                ""]
    return "\n".join(out)


# ---- command line ----------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Pelgrom fits from the PDK's Monte Carlo models")
    parser.add_argument("--pairs", type=int, default=200)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--runs", default="build/runs/pelgrom")
    parser.add_argument("--json", default="build/reports/pelgrom.json")
    parser.add_argument("--report", default="", help="write the study (doc/mismatch.md)")
    parser.add_argument("--coefficients", default="",
                        help="write the fitted A_VT of each device as JSON (doc/mismatch-coefficients.json)")
    args = parser.parse_args(argv)
    fits = run_fits(args.pairs, args.seed, args.runs)
    command = f"python -m gimcap.pelgrom --pairs {args.pairs} --seed {args.seed}"
    if args.report:
        Path(args.report).write_text(study_markdown(fits, f"{command} --report {args.report}"))

    # A_VT of each MOS device in the PDK's form, the view that gimcap.primitives.predict reads
    if args.coefficients:
        generator = command + (f" --report {args.report}" if args.report else "") + f" --coefficients {args.coefficients}"
        view = {"generated": f"by `{generator}`; not edited by hand", "pairs": fits["pairs"], "seed": fits["seed"],
                "form": "pair sigma(dVT) = avt_mv_um x vth_geometry_factor(device, W, L) / sqrt(W L)"}
        for name in ("nfet_01v8", "pfet_01v8"):
            view[name] = {"avt_mv_um": fits[name]["kit_form_avt_mv_um"],
                          "residual_rms_pct": fits[name]["kit_form_residual_rms_pct"]}
        Path(args.coefficients).write_text(json.dumps(view, indent=1) + "\n")

    Path(args.json).parent.mkdir(parents=True, exist_ok=True)
    Path(args.json).write_text(json.dumps(fits, indent=1) + "\n")
    for name in ("nfet_01v8", "pfet_01v8"):
        device = fits[name]
        print(f"{name}: A_VT = {device['avt_mv_um']:.3f} mV um, residual rms {device['residual_rms_pct']:.1f}%; "
              f"PDK's form {device['kit_form_avt_mv_um']:.3f} mV um, "
              f"residual rms {device['kit_form_residual_rms_pct']:.1f}% (hand {device['hand_avt_mv_um']:.3f})")
    mim = fits["cap_mim_m3_1"]
    print(f"cap_mim_m3_1: A_C = {mim['a_c_pct_um']:.3f} %um, A_Cf = {mim['a_cf_pct_sqrt_ff']:.3f} %sqrt(fF), "
          f"K_sigma = {mim['k_sigma_pct_sqrt_ff']:.3f} %sqrt(fF)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
