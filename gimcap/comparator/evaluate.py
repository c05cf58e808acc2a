# ----------------------------------------------------------------------------
# evaluate.py: one sizing at every decision's common mode
# ----------------------------------------------------------------------------

from __future__ import annotations

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

from . import bench, model, netlist

# threshold shift of the sensitivities
SHIFT_V = 0.020
LARGE_V = 0.020
F_SAMPLE_HZ = 20e6

TIMED = {"small_p": bench.SMALL_V, "small_n": -bench.SMALL_V,
         "half_p": bench.HALF_LSB_V, "half_n": -bench.HALF_LSB_V,
         "large_p": LARGE_V, "large_n": -LARGE_V}


@dataclass
class Point:
    """Figures at one decision's common mode."""
    decision: int
    cm: float
    os_nom_mv: float
    os_pos_mv: float
    os_neg_mv: float
    s_ln: float
    s_lp: float
    t_small_ns: float     # slower of +-0.1 mV; inf when either does not decide
    t_half_ns: float      # slower of +-half an LSB
    energy_fj: float      # mean over the six timed decisions
    wrong_sign: int       # timed decisions not one-hot, or at +-half an LSB or +-20 mV the wrong way

    @property
    def shift_mv(self) -> float:
        return self.os_pos_mv - self.os_neg_mv


def program(cm: float, cm_previous: float) -> bench.Program:
    p = bench.Program()
    p.add(bench.Cycle(cm, bench.PREVIOUS_V))
    p.search("nom", cm)
    p.search("ln", cm, dln=SHIFT_V)
    p.search("lp", cm, dlp=SHIFT_V)
    p.search("pos", cm, previous=(cm_previous, bench.PREVIOUS_V))
    p.search("neg", cm, previous=(cm_previous, -bench.PREVIOUS_V))
    for name, vd in TIMED.items():
        p.timed_cycle(name, cm, vd)
    p.add(bench.Cycle(cm, bench.PREVIOUS_V))   # the last timed decision's reset
    return p


def point(sizing: netlist.Sizing, decision: int, cm: float, cm_previous: float, header: str,
          run_dir: Path, seed: int = 1) -> Point:
    prog = program(cm, cm_previous)
    run_dir = Path(run_dir)
    bench.spice.run(bench.deck(sizing, prog, header, sens=True), run_dir, seed=seed)
    time, waves = bench.read_waves(run_dir / "waves.txt")
    r = bench.measure(time, waves, prog)
    signs = bench.signs(time, waves, prog)
    clean = bench.clean(time, waves, prog)
    # every timed decision one-hot; the +-0.1 mV decisions may go either way within
    # the previous-outcome shift
    wrong = sum(1 for name, vd in TIMED.items()
                if not clean[name] or (not name.startswith("small") and signs[name] != (1 if vd > 0 else -1)))
    os = {k: 1e3 * v for k, v in r.offsets_v.items()}
    t_small = max(r.decision_s["small_p"], r.decision_s["small_n"])
    t_half = max(r.decision_s["half_p"], r.decision_s["half_n"])
    energy = sum(r.energy_j[k] for k in TIMED) / len(TIMED)
    return Point(decision, cm, os["nom"], os["pos"], os["neg"],
                 (os["ln"] - os["nom"]) / (1e3 * SHIFT_V), (os["lp"] - os["nom"]) / (1e3 * SHIFT_V),
                 1e9 * t_small, 1e9 * t_half, 1e15 * energy, wrong)


@dataclass
class Evaluation:
    points: list[Point]
    prediction: dict

    @property
    def power_uw(self) -> float:
        """Eight decisions, each at its own common mode, at 20 MS/s."""
        return sum(p.energy_fj for p in self.points) * 1e-15 * F_SAMPLE_HZ * 1e6

    def as_dict(self) -> dict:
        return {"points": [asdict(p) | {"shift_mv": p.shift_mv} for p in self.points],
                "prediction": self.prediction, "power_uw": self.power_uw}


def evaluate(sizing: netlist.Sizing, cms: list[float], header: str, run_dir: Path | str,
             coefficients, jobs: int = 8) -> Evaluation:
    """Every decision of a common-mode path, one deck each, `jobs` at a time."""
    run_dir = Path(run_dir)
    previous = [cms[-1]] + list(cms[:-1])   # decision 1 follows the last decision of the previous conversion
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = [pool.submit(point, sizing, k + 1, cm, previous[k], header, run_dir / f"d{k + 1}")
                   for k, cm in enumerate(cms)]
        points = [f.result() for f in futures]
    sens = [model.Sensitivity(p.cm, p.s_ln, p.s_lp) for p in points]
    return Evaluation(points, model.predict_mv(sizing, sens, coefficients))


# ---- constraints -----------------------------------------------------------

SIGMA_MAX_MV      = 2.2   # predicted, every decision (F3)
STEP_SIGMA_MAX_MV = 1.5   # predicted sigma(os_k - os_8), every k (H1)
SHIFT_MAX_MV      = 0.5   # previous-outcome shift (H4)
NOMINAL_MAX_MV    = 0.5   # offset without mismatch: the circuit is symmetric
T_SMALL_MAX_NS    = 1.0   # decision time at 0.1 mV, ss_cold


def violations(evaluations: dict[str, Evaluation]) -> dict[str, float]:
    """Each constraint as a value that is at most 0 when met, the worst over the corners;
    decision time at the first corner (the slow one)."""
    if not evaluations:
        raise ValueError("no evaluations")
    out: dict[str, float] = {}
    for n, (corner, e) in enumerate(evaluations.items()):
        pts = e.points
        t_small = max(p.t_small_ns for p in pts)
        this = {
            "sigma": max(e.prediction["offset_sigma_mv"]) - SIGMA_MAX_MV,
            "step": max(e.prediction["step_sigma_mv"]) - STEP_SIGMA_MAX_MV,
            "shift": max(abs(p.shift_mv) for p in pts) - SHIFT_MAX_MV,
            "nominal": max(abs(p.os_nom_mv) for p in pts) - NOMINAL_MAX_MV,
            # every corner must decide; the bound holds at the slow corner
            "time": ((t_small - T_SMALL_MAX_NS) if n == 0 else -T_SMALL_MAX_NS) if math.isfinite(t_small) else 1e3,
            "sign": float(sum(p.wrong_sign for p in pts)) - 0.5,
        }
        out = {k: max(v, out.get(k, -math.inf)) for k, v in this.items()}
    return out
