# ----------------------------------------------------------------------------
# optimise.py: Optuna sizing and the pymoo offset-power front
# ----------------------------------------------------------------------------

from __future__ import annotations

import logging
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import evaluate, netlist

# name, low, high, step (a finger count when the step is 1 and the name ends in _nf)
SPACE = (
    ("in_w", 0.5, 4.0, 0.25), ("in_l", 0.15, 1.0, 0.05), ("in_nf", 2, 16, 2),
    ("ln_w", 0.5, 4.0, 0.25), ("ln_l", 0.15, 1.0, 0.05), ("ln_nf", 1, 8, 1),
    ("lp_w", 0.5, 4.0, 0.25), ("lp_l", 0.15, 1.0, 0.05), ("lp_nf", 1, 8, 1),
    ("tail_w", 0.5, 4.0, 0.25), ("tail_nf", 1, 8, 1),
    ("rst_w", 0.5, 4.0, 0.25),
)
FAILED = 1e3   # every violation of a trial whose evaluation failed


@dataclass
class Trial:
    number: int
    sizing: netlist.Sizing
    power_uw: float                      # the largest over the corners
    violations: dict[str, float]
    evaluations: dict[str, evaluate.Evaluation]   # by corner, the slow corner first; empty when failed
    error: str = ""

    @property
    def evaluation(self) -> evaluate.Evaluation | None:
        """The evaluation at the slow corner."""
        return next(iter(self.evaluations.values()), None)

    @property
    def feasible(self) -> bool:
        return bool(self.evaluations) and all(v <= 0 for v in self.violations.values())

    @property
    def worst_sigma_mv(self) -> float:
        if not self.evaluations:
            return math.inf
        return max(max(e.prediction["offset_sigma_mv"]) for e in self.evaluations.values())

    @property
    def worst_step_sigma_mv(self) -> float:
        if not self.evaluations:
            return math.inf
        return max(max(e.prediction["step_sigma_mv"]) for e in self.evaluations.values())

    @property
    def excess(self) -> float:
        """Sum of positive violations: 0 for a feasible trial."""
        return sum(max(0.0, v) for v in self.violations.values())


def decode(x: np.ndarray | list[float]) -> netlist.Sizing:
    """A point of [0, 1]^len(SPACE) on the grid."""
    if len(x) != len(SPACE):
        raise ValueError(f"a point has {len(SPACE)} coordinates (got {len(x)})")
    values = {}
    for u, (name, low, high, step) in zip(x, SPACE):
        if not 0.0 <= u <= 1.0:
            raise ValueError(f"{name}: coordinate {u} is outside [0, 1]")
        count = int(round((high - low) / step))
        k = min(count, int(math.floor(u * (count + 1))))
        v = low + k * step
        values[name] = int(round(v)) if name.endswith("_nf") else round(v, 4)
    return netlist.Sizing(**values)


def encode(sizing: netlist.Sizing) -> list[float]:
    """The centre of the grid cell of `sizing` (inverse of decode on the grid)."""
    out = []
    for name, low, high, step in SPACE:
        count = int(round((high - low) / step))
        k = int(round((getattr(sizing, name) - low) / step))
        if not 0 <= k <= count:
            raise ValueError(f"{name} = {getattr(sizing, name)} is off the grid {low} to {high}")
        out.append((k + 0.5) / (count + 1))
    return out


def run_trial(number: int, sizing: netlist.Sizing, cms: list[float], headers: dict[str, str], run_dir: Path,
              coefficients, jobs: int) -> Trial:
    """The sizing at every corner of `headers` (the slow corner first)."""
    evaluations = {}
    try:
        for corner, header in headers.items():
            evaluations[corner] = evaluate.evaluate(sizing, cms, header, run_dir / f"t{number}" / corner,
                                                    coefficients, jobs=jobs)
    except Exception as error:   # a void run or an unreadable wave: the trial fails, the study goes on
        names = ("sigma", "step", "shift", "nominal", "time", "sign")
        return Trial(number, sizing, math.inf, {n: FAILED for n in names}, {}, f"{type(error).__name__}: {error}")
    power = max(e.power_uw for e in evaluations.values())
    return Trial(number, sizing, power, evaluate.violations(evaluations), evaluations)


# ---- Optuna ----------------------------------------------------------------

def optuna_study(cms: list[float], headers: dict[str, str], run_dir: Path | str, coefficients, trials: int, seed: int,
                 jobs: int = 8, startup: int = 20) -> list[Trial]:
    """`trials` TPE trials, one at a time; each trial's decks run `jobs` at a time."""
    import optuna
    optuna.logging.set_verbosity(logging.WARNING)
    run_dir = Path(run_dir)
    records: list[Trial] = []

    def objective(trial):
        values = {}
        for name, low, high, step in SPACE:
            if name.endswith("_nf"):
                values[name] = trial.suggest_int(name, int(low), int(high), step=int(step))
            else:
                values[name] = round(trial.suggest_float(name, low, high, step=step), 4)
        t = run_trial(trial.number, netlist.Sizing(**values), cms, headers, run_dir, coefficients, jobs)
        records.append(t)
        for key in sorted(t.violations):
            trial.set_constraint(key, t.violations[key])
        return t.power_uw if math.isfinite(t.power_uw) else 1e6

    sampler = optuna.samplers.TPESampler(seed=seed, n_startup_trials=min(startup, trials))
    study = optuna.create_study(direction="minimize", sampler=sampler)
    study.optimize(objective, n_trials=trials, n_jobs=1)
    return records


def best(records: list[Trial]) -> Trial:
    """The feasible trial of least power; with none feasible, the trial of least excess."""
    if not records:
        raise ValueError("no trials")
    feasible = [t for t in records if t.feasible]
    if feasible:
        return min(feasible, key=lambda t: (t.power_uw, t.number))
    return min(records, key=lambda t: (t.excess, t.number))


# ---- pymoo front -----------------------------------------------------------

FRONT_CONSTRAINTS = ("step", "shift", "nominal", "time", "sign")


def front(cms: list[float], headers: dict[str, str], run_dir: Path | str, coefficients, population: int, generations: int,
          seed: int, start: list[netlist.Sizing] = (), jobs: int = 8) -> tuple[list[Trial], list[Trial]]:
    """(every evaluated trial, the final non-dominated feasible set) of NSGA-II on
    power and the largest predicted sigma."""
    from pymoo.algorithms.moo.nsga2 import NSGA2
    from pymoo.core.problem import Problem
    from pymoo.optimize import minimize

    run_dir = Path(run_dir)
    evaluated: list[Trial] = []

    class Sizing(Problem):
        def __init__(self):
            super().__init__(n_var=len(SPACE), n_obj=2, n_ieq_constr=len(FRONT_CONSTRAINTS), xl=0.0, xu=1.0)

        def _evaluate(self, x, out, *args, **kwargs):
            f, g = [], []
            for row in x:
                t = run_trial(len(evaluated), decode(np.clip(row, 0.0, 1.0)), cms, headers, run_dir, coefficients, jobs)
                evaluated.append(t)
                f.append([min(t.power_uw, 1e6), min(t.worst_sigma_mv, 1e6)])
                g.append([t.violations[k] for k in FRONT_CONSTRAINTS])
            out["F"] = np.array(f)
            out["G"] = np.array(g)

    rng = np.random.default_rng(seed)
    initial = rng.random((population, len(SPACE)))
    for i, sizing in enumerate(list(start)[:population]):
        initial[i] = encode(sizing)
    result = minimize(Sizing(), NSGA2(pop_size=population, sampling=initial), ("n_gen", generations),
                      seed=seed, verbose=False)
    feasible = [t for t in evaluated if t.evaluations
                and all(t.violations[k] <= 0 for k in FRONT_CONSTRAINTS)]
    return evaluated, pareto(feasible)


def pareto(trials: list[Trial]) -> list[Trial]:
    """Trials that no other trial beats in both power and largest sigma, by power."""
    out = []
    for t in trials:
        dominated = any((o.power_uw <= t.power_uw and o.worst_sigma_mv <= t.worst_sigma_mv)
                        and (o.power_uw < t.power_uw or o.worst_sigma_mv < t.worst_sigma_mv) for o in trials)
        if not dominated:
            out.append(t)
    unique = {}
    for t in sorted(out, key=lambda t: (t.power_uw, t.worst_sigma_mv, t.number)):
        unique.setdefault((round(t.power_uw, 6), round(t.worst_sigma_mv, 6)), t)
    return list(unique.values())
