# ----------------------------------------------------------------------------
# montecarlo.py: offsets of mismatch samples at every decision
# ----------------------------------------------------------------------------

from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import bench, netlist


# One deck a sample: a second deck of the same seed need not draw the same
# mismatch, so every decision of a sample is searched in one transient.
def program(cms: list[float]) -> bench.Program:
    p = bench.Program()
    p.add(bench.Cycle(cms[0], bench.PREVIOUS_V))
    previous = [cms[-1]] + list(cms[:-1])
    for k, cm in enumerate(cms):
        p.search(f"pos{k + 1}", cm, previous=(previous[k], bench.PREVIOUS_V))
        p.search(f"neg{k + 1}", cm, previous=(previous[k], -bench.PREVIOUS_V))
    p.add(bench.Cycle(cms[0], bench.PREVIOUS_V))
    return p


def sample(sizing: netlist.Sizing, cms: list[float], header_mm: str, run_dir: Path, seed: int) -> tuple[list, list]:
    """(offset_mv at each decision, shift_mv at each decision) of one sample."""
    r = bench.run(sizing, program(cms), header_mm, run_dir, seed=seed)
    pos = [1e3 * r.offsets_v[f"pos{k + 1}"] for k in range(len(cms))]
    neg = [1e3 * r.offsets_v[f"neg{k + 1}"] for k in range(len(cms))]
    return [(a + b) / 2 for a, b in zip(pos, neg)], [a - b for a, b in zip(pos, neg)]


@dataclass
class Statistics:
    samples: int
    mean_mv: list[float]
    sigma_mv: list[float]
    step_mean_mv: list[float]     # os_k - os_last, k = 1 .. last - 1
    step_sigma_mv: list[float]
    shift_max_mv: list[float]     # largest |previous-outcome shift| over the samples
    worst_abs_mv: float           # largest |offset| of any sample at any decision
    offsets_mv: list[list[float]]  # [sample][decision]

    def as_dict(self) -> dict:
        d = dict(self.__dict__)
        d.pop("offsets_mv")
        return d


def statistics(offsets_mv: list[list[float]], shifts_mv: list[list[float]]) -> Statistics:
    """Mean and sigma (ddof 1) at each decision, and of each decision's difference to the last."""
    os_ = np.asarray(offsets_mv, dtype=float)
    sh = np.asarray(shifts_mv, dtype=float)
    if os_.ndim != 2 or os_.shape[0] < 2 or os_.shape[1] < 2 or sh.shape != os_.shape:
        raise ValueError(f"need at least 2 samples of at least 2 decisions, offsets and shifts alike (got {os_.shape}, {sh.shape})")
    if not np.all(np.isfinite(os_)) or not np.all(np.isfinite(sh)):
        raise ValueError("an offset or shift is not finite")
    diff = os_[:, :-1] - os_[:, -1:]
    return Statistics(int(os_.shape[0]), os_.mean(axis=0).tolist(), os_.std(axis=0, ddof=1).tolist(),
                      diff.mean(axis=0).tolist(), diff.std(axis=0, ddof=1).tolist(),
                      np.abs(sh).max(axis=0).tolist(), float(np.abs(os_).max()), os_.tolist())


def run(sizing: netlist.Sizing, cms: list[float], header_mm: str, run_dir: Path | str, samples: int,
        seed: int, jobs: int = 8) -> Statistics:
    """`samples` samples with seeds seed, seed + 1, ..., `jobs` at a time."""
    if samples < 2:
        raise ValueError("a Monte Carlo needs at least 2 samples")
    run_dir = Path(run_dir)
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = [pool.submit(sample, sizing, cms, header_mm, run_dir / f"s{i}", seed + i) for i in range(samples)]
        results = [f.result() for f in futures]
    return statistics([r[0] for r in results], [r[1] for r in results])


# ---- the search against a slow ramp (F11) ------------------------------------

RAMP_HALF_V = 1.0e-3
RAMP_STEP_V = 0.05e-3


@dataclass
class RampCheck:
    search_mv: float
    ramp_mv: float      # midpoint of the ramp's first step from CMPN to CMPP
    flips: int          # sign changes along the ramp; 1 for a clean trip

    @property
    def difference_mv(self) -> float:
        return self.search_mv - self.ramp_mv


def ramp_values() -> list[float]:
    n = int(round(2 * RAMP_HALF_V / RAMP_STEP_V))
    return [-RAMP_HALF_V + i * RAMP_STEP_V for i in range(n + 1)]


def trip_of(search_v: float, values: list[float], signs: list[int]) -> tuple[float, int]:
    """(trip point in V, sign changes) of a ramp of decisions; no change from -1 to +1 fails."""
    if len(values) != len(signs) or len(values) < 2:
        raise ValueError("a ramp needs as many decisions as values, at least two")
    if any(s not in (-1, 1) for s in signs):
        raise ValueError(f"a ramp decision did not decide: {signs}")
    flips = sum(1 for a, b in zip(signs, signs[1:]) if a != b)
    for i in range(1, len(signs)):
        if signs[i - 1] == -1 and signs[i] == 1:
            return search_v + (values[i - 1] + values[i]) / 2, flips
    raise ValueError("the ramp never goes from CMPN to CMPP")


def ramp_check(sizing: netlist.Sizing, cm: float, header: str, run_dir: Path | str, seed: int) -> RampCheck:
    """A search at `cm`, then decisions at its result -1 mV to +1 mV in 0.05 mV steps, in one deck."""
    p = bench.Program()
    p.add(bench.Cycle(cm, bench.PREVIOUS_V))
    p.search("s", cm)
    values = ramp_values()
    p.ramp("r", cm, values)
    p.add(bench.Cycle(cm, bench.PREVIOUS_V))
    run_dir = Path(run_dir)
    bench.spice.run(bench.deck(sizing, p, header), run_dir, seed=seed)
    time, waves = bench.read_waves(run_dir / "waves.txt")
    r = bench.measure(time, waves, p)
    signs = bench.signs(time, waves, p)
    trip, flips = trip_of(r.offsets_v["s"], values, [signs[f"r{i}"] for i in range(len(values))])
    return RampCheck(1e3 * r.offsets_v["s"], 1e3 * trip, flips)
