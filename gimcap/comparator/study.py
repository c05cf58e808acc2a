# ----------------------------------------------------------------------------
# study.py: the comparator study run by make size
# ----------------------------------------------------------------------------

from __future__ import annotations

import argparse
import csv
import hashlib
import json
import math
import pickle
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import bench, cmpath, evaluate, montecarlo, netlist, optimise

CONFIG       = Path("signoff/sar8.limits.toml")
COEFFICIENTS = Path("doc/mismatch-coefficients.json")
CORNERS      = ("ss_cold", "ff_hot")   # acceptance; the optimiser runs at the first
SCHEMES_BUILT = ("up", "updown", "split")   # "down" needs a complementary input stage

# acceptance (architecture section 5; review F3, H1, H4, H5)
MC_SIGMA_MAX_MV     = 2.6
MC_MEAN_MAX_MV      = 1.0
MC_STEP_SIGMA_MAX_MV = 1.5
MC_STEP_MEAN_MAX_MV = 1.0
MC_SHIFT_MAX_MV     = 0.5
POWER_MAX_UW        = 100.0   # the comparator's share at 20 MS/s, ff_hot, clock included
PROOF_TOLERANCE     = 0.20    # model sigma against Monte Carlo sigma
RAMP_TOLERANCE_MV   = 0.1     # binary search against the slow ramp: two ramp steps

SCHEME_TEXT = {
    "up": "every step up from VSS, NMOS input pair (plain monotonic switching)",
    "updown": "the 64-Cu step up, every later step down, NMOS input pair",
    "split": "every group of two or more units split in halves at opposite rails; each step moves one half "
             "down on the higher side and one half up on the lower side; NMOS input pair",
    "down": "every step down from VDD, complementary input stage",
}


class StudyError(RuntimeError):
    """The study could not reach a verdict."""


# ---- acceptance and proof --------------------------------------------------

def acceptance(stats: dict[str, montecarlo.Statistics], power_uw: dict[str, float]) -> list[str]:
    """Every criterion missed, as text; empty when the sizing is accepted."""
    if not stats:
        raise StudyError("acceptance needs the Monte Carlo of at least one corner")
    misses = []
    for corner, s in stats.items():
        for k, (mean, sigma) in enumerate(zip(s.mean_mv, s.sigma_mv)):
            if not sigma <= MC_SIGMA_MAX_MV:
                misses.append(f"{corner} decision {k + 1}: sigma {sigma:.3f} mV > {MC_SIGMA_MAX_MV} mV")
            if not abs(mean) <= MC_MEAN_MAX_MV:
                misses.append(f"{corner} decision {k + 1}: |mean| {abs(mean):.3f} mV > {MC_MEAN_MAX_MV} mV")
        for k, (mean, sigma) in enumerate(zip(s.step_mean_mv, s.step_sigma_mv)):
            if not sigma <= MC_STEP_SIGMA_MAX_MV:
                misses.append(f"{corner} os_{k + 1} - os_{len(s.mean_mv)}: sigma {sigma:.3f} mV > {MC_STEP_SIGMA_MAX_MV} mV")
            if not abs(mean) <= MC_STEP_MEAN_MAX_MV:
                misses.append(f"{corner} os_{k + 1} - os_{len(s.mean_mv)}: |mean| {abs(mean):.3f} mV > {MC_STEP_MEAN_MAX_MV} mV")
        for k, shift in enumerate(s.shift_max_mv):
            if not shift <= MC_SHIFT_MAX_MV:
                misses.append(f"{corner} decision {k + 1}: previous-outcome shift {shift:.3f} mV > {MC_SHIFT_MAX_MV} mV")
    if "ff_hot" not in power_uw:
        raise StudyError("acceptance needs the power at ff_hot")
    if not power_uw["ff_hot"] <= POWER_MAX_UW:
        misses.append(f"ff_hot power {power_uw['ff_hot']:.1f} uW > {POWER_MAX_UW} uW")
    return misses


@dataclass
class ProofRow:
    corner: str
    decision: int
    predicted_mv: float
    measured_mv: float

    @property
    def error(self) -> float:
        return self.predicted_mv / self.measured_mv - 1

    @property
    def ok(self) -> bool:
        return abs(self.error) <= PROOF_TOLERANCE


def proof(predicted: dict[str, list[float]], measured: dict[str, montecarlo.Statistics | None]) -> tuple[list[ProofRow], ProofRow]:
    """Rows of model sigma against Monte Carlo sigma, and the row of largest |error|.
    A corner without a Monte Carlo, or with a different count of decisions, fails."""
    if not predicted:
        raise StudyError("the proof has no predicted sigmas")
    rows = []
    for corner, sigmas in predicted.items():
        stats = measured.get(corner)
        if stats is None:
            raise StudyError(f"the proof has no Monte Carlo result at {corner}")
        if len(stats.sigma_mv) != len(sigmas):
            raise StudyError(f"{corner}: {len(sigmas)} predicted sigmas against {len(stats.sigma_mv)} measured")
        for k, (p, m) in enumerate(zip(sigmas, stats.sigma_mv)):
            if not (p > 0 and m > 0 and math.isfinite(p) and math.isfinite(m)):
                raise StudyError(f"{corner} decision {k + 1}: sigmas must be positive (predicted {p}, measured {m})")
            rows.append(ProofRow(corner, k + 1, p, m))
    worst = max(rows, key=lambda r: (abs(r.error), r.corner, r.decision))
    return rows, worst


# ---- results kept between runs ----------------------------------------------

# modules whose code decides a result; comment lines do not count
RESULT_MODULES = ("bench", "cmpath", "evaluate", "model", "montecarlo", "netlist", "optimise")


def _digest(*parts) -> str:
    h = hashlib.sha256()
    for name in RESULT_MODULES:
        text = (Path(__file__).parent / f"{name}.py").read_text()
        h.update("\n".join(l for l in text.splitlines() if not l.lstrip().startswith("#")).encode())
    h.update(repr(parts).encode())
    return h.hexdigest()


KEPT: list[str] = []   # results of this run read from an earlier run's files


def cached(path: Path, key: tuple, compute):
    """compute(), or its result kept in `path` by an earlier run with the same code and key."""
    digest = _digest(*key)
    if path.is_file():
        data = pickle.loads(path.read_bytes())
        if data.get("digest") == digest:
            KEPT.append(str(path))
            return data["value"]
    value = compute()
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_bytes(pickle.dumps({"digest": digest, "value": value}))
    return value


# ---- cost (H3) ---------------------------------------------------------------

def _timed_run(sizing, program: bench.Program, header: str, run_dir: Path, seed: int) -> float:
    start = time.perf_counter()
    bench.run(sizing, program, header, run_dir, seed=seed)
    return time.perf_counter() - start


def search_cost(sizing: netlist.Sizing, cms: list[float], header: tuple[str, str], run_dir: Path,
                repeats: int = 3) -> dict:
    """Median wall time, one run at a time, of a deck of one plain search (with its warm-up
    decision), of one with two, and of one Monte Carlo sample of this study."""
    decks = {}
    for n in (1, 2):
        p = bench.Program()
        p.add(bench.Cycle(cms[0], bench.PREVIOUS_V))
        for k in range(n):
            p.search(f"s{k}", cms[-1 - k])
        decks[f"searches_{n}"] = p
    decks["mc_sample"] = montecarlo.program(cms)
    out = {}
    for name, p in decks.items():
        times = sorted(_timed_run(sizing, p, header[1], run_dir / f"{name}_{i}", 1000 + i) for i in range(repeats))
        out[name] = {"seconds": times[len(times) // 2], "cycles": len(p.cycles)}
    return out


# ---- the study -------------------------------------------------------------

@dataclass
class Attempt:
    scheme: str
    cms: list[float]
    trials: list[optimise.Trial]
    best: optimise.Trial
    evidence: dict[str, montecarlo.Statistics] = field(default_factory=dict)
    nominal: dict[str, evaluate.Evaluation] = field(default_factory=dict)
    accepted: bool = False
    misses: list[str] = field(default_factory=list)

    @property
    def feasible(self) -> int:
        return sum(1 for t in self.trials if t.feasible)


@dataclass
class Counts:
    trials: int = 100
    startup: int = 20
    samples: int = 200
    evidence: int = 40
    front_population: int = 16
    front_generations: int = 8
    seed: int = 1
    jobs: int = 8


def mc(sizing, cms, header_mm, run_dir: Path, samples: int, seed: int, jobs: int) -> montecarlo.Statistics:
    return cached(run_dir.with_suffix(".pickle"), ("mc", sizing, cms, header_mm, samples, seed),
                  lambda: montecarlo.run(sizing, cms, header_mm, run_dir, samples, seed, jobs=jobs))


def headers(config: Path) -> dict[str, tuple[str, str]]:
    return {c: (bench.corner(config, c), bench.corner(config, c, mismatch=True)) for c in CORNERS}


def run_study(paths: dict[str, list[float]], counts: Counts, run_dir: Path, config: Path = CONFIG,
              coefficients: Path = COEFFICIENTS, log=print) -> dict:
    """Every scheme in turn until one is accepted; then the proof and the front."""
    hdr = headers(config)
    attempts: list[Attempt] = []
    chosen: Attempt | None = None
    for scheme in SCHEMES_BUILT:
        cms = paths[scheme]
        log(f"scheme {scheme}: {counts.trials} trials")
        nominal_headers = {c: hdr[c][0] for c in CORNERS}
        coeff_text = Path(coefficients).read_text()
        trials = cached(run_dir / scheme / "optuna.pickle",
                        ("optuna", cms, nominal_headers, coeff_text, counts.trials, counts.seed, counts.startup),
                        lambda: optimise.optuna_study(cms, nominal_headers, run_dir / scheme / "optuna", coefficients,
                                                      counts.trials, counts.seed, jobs=counts.jobs,
                                                      startup=counts.startup))
        best = optimise.best(trials)
        attempt = Attempt(scheme, cms, trials, best)
        attempts.append(attempt)
        if not best.evaluations:
            attempt.misses = [f"every trial failed: {best.error}"]
            continue
        if not best.feasible:
            attempt.misses = [f"no trial meets the predicted constraints; least excess in trial {best.number}: "
                              + ", ".join(f"{k} {v:+.3f}" for k, v in best.violations.items() if v > 0)]
            for corner in CORNERS:
                log(f"scheme {scheme}: evidence Monte Carlo at {corner}")
                attempt.evidence[corner] = mc(best.sizing, cms, hdr[corner][1], run_dir / scheme / f"evidence_{corner}",
                                              counts.evidence, counts.seed * 1000, counts.jobs)
            continue
        attempt.nominal = dict(best.evaluations)
        for corner in CORNERS:
            log(f"scheme {scheme}: {counts.samples} samples at {corner}")
            attempt.evidence[corner] = mc(best.sizing, cms, hdr[corner][1], run_dir / scheme / f"mc_{corner}",
                                          counts.samples, counts.seed * 1000, counts.jobs)
        power = {c: e.power_uw for c, e in attempt.nominal.items()}
        attempt.misses = acceptance(attempt.evidence, power)
        attempt.accepted = not attempt.misses
        if attempt.accepted:
            chosen = attempt
            break
    out = {"attempts": attempts, "chosen": chosen, "paths": paths}
    if chosen is None:
        return out
    predicted = {c: chosen.nominal[c].prediction["offset_sigma_mv"] for c in CORNERS}
    out["proof"] = proof(predicted, chosen.evidence)
    worst_decision = max(range(len(chosen.cms)), key=lambda k: chosen.evidence[CORNERS[0]].sigma_mv[k])
    log("ramp check")
    try:
        out["ramp"] = montecarlo.ramp_check(chosen.best.sizing, chosen.cms[worst_decision], hdr[CORNERS[0]][1],
                                            run_dir / "ramp", counts.seed * 1000)
    except (ValueError, bench.BenchError, bench.spice.SpiceError) as error:
        out["ramp"] = f"{type(error).__name__}: {error}"
    out["ramp_decision"] = worst_decision + 1
    log("cost of one search")
    out["cost"] = search_cost(chosen.best.sizing, chosen.cms, hdr[CORNERS[0]], run_dir / "cost")
    log(f"front: {counts.front_population} x {counts.front_generations}")
    front_headers = {c: hdr[c][0] for c in CORNERS}
    out["front_all"], out["front"] = cached(
        run_dir / "front.pickle", ("front", chosen.cms, front_headers, Path(coefficients).read_text(),
                                   counts.front_population, counts.front_generations, counts.seed, chosen.best.sizing),
        lambda: optimise.front(chosen.cms, front_headers, run_dir / "front", coefficients, counts.front_population,
                               counts.front_generations, counts.seed, start=[chosen.best.sizing], jobs=counts.jobs))
    return out


# ---- views and report ------------------------------------------------------

SIZING_VIEW = Path("gimcap/comparator/strongarm.json")
SCHEMATIC   = Path("gimcap/comparator/strongarm.spice")
REPORT      = Path("doc/comparator-study.md")
TRIALS_CSV  = Path("doc/comparator-trials.csv")
FRONT_CSV   = Path("doc/comparator-front.csv")
FRONT_PNG   = Path("doc/comparator-front.png")


def sizing_view(out: dict, command: str) -> dict:
    chosen = out["chosen"]
    return {"generated": f"by `{command}` (gimcap.comparator.study); not edited by hand",
            "scheme": chosen.scheme, "scheme_text": SCHEME_TEXT[chosen.scheme],
            "decision_cm_v": [round(v, 5) for v in chosen.cms],
            "sizing": chosen.best.sizing.as_dict()}


def schematic_text(sizing: netlist.Sizing, command: str) -> str:
    banner = ("* " + "-" * 76 + "\n* strongarm.spice: the comparator's schematic, generated by\n"
              f"* gimcap.comparator.netlist.subckt from {SIZING_VIEW} ({command})\n* " + "-" * 76 + "\n")
    return banner + netlist.subckt(sizing)


def _trial_row(scheme: str, t: optimise.Trial) -> dict:
    row = {"scheme": scheme, "trial": t.number, **t.sizing.as_dict(),
           "power_uw": round(t.power_uw, 3) if math.isfinite(t.power_uw) else "",
           "sigma_max_mv": round(t.worst_sigma_mv, 4) if t.evaluations else "",
           "step_sigma_max_mv": round(t.worst_step_sigma_mv, 4) if t.evaluations else "",
           "feasible": int(t.feasible), "error": t.error}
    row.update({f"violation_{k}": round(v, 4) for k, v in sorted(t.violations.items())})
    return row


def write_csv(path: Path, rows: list[dict], banner: str) -> None:
    if not rows:
        raise StudyError(f"no rows for {path}")
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as f:
        f.write(f"# {banner}\n")
        writer = csv.DictWriter(f, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def plot_front(out: dict, path: Path, command: str) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    every = [t for t in out["front_all"] if t.evaluations]
    ok = [t for t in every if all(t.violations[k] <= 0 for k in optimise.FRONT_CONSTRAINTS)]
    fig, ax = plt.subplots(figsize=(6.4, 4.4), dpi=100)
    ax.scatter([t.power_uw for t in ok], [t.worst_sigma_mv for t in ok], s=10, c="0.7",
               label="NSGA-II evaluations meeting the other constraints")
    front = out["front"]
    ax.plot([t.power_uw for t in front], [t.worst_sigma_mv for t in front], "o-", c="tab:blue", label="front")
    chosen = out["chosen"].best
    ax.plot([chosen.power_uw], [chosen.worst_sigma_mv], "*", ms=14, c="tab:red", label="chosen (Optuna)")
    ax.axhline(evaluate.SIGMA_MAX_MV, ls="--", c="k", lw=0.8)
    ax.set_xlabel("power at 20 MS/s, larger of ss_cold and ff_hot, clock included (uW)")
    ax.set_ylabel("largest predicted offset sigma (mV)")
    ax.set_title(f"StrongARM offset-power front, scheme {out['chosen'].scheme}")
    ax.legend(fontsize=8)
    ax.grid(alpha=0.3)
    fig.text(0.01, 0.005, "generated by " + command.replace(" --front", "\n--front", 1), fontsize=6, color="0.4")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


GATE_FF_UM2 = 8.4   # nfet_01v8 gate oxide capacitance, tox 4.1 nm (the allowance's figure in cmpath)


def _input_area_um2(sizing: netlist.Sizing) -> float:
    return sizing.in_w * sizing.in_l * sizing.in_nf


def _allowance_shift_mv(out: dict, top: dict) -> float:
    """How much lower decision 2's common mode is with the chosen pair's full gate capacitance."""
    cms = out["chosen"].cms
    gate = _input_area_um2(out["chosen"].best.sizing) * GATE_FF_UM2
    total = top["top_total_ff"] - top["comparator_ff"] + gate
    first = sum(top["groups_ff"][g] for g in cmpath.STEP_GROUPS[1])
    return 1e3 * abs((cms[1] - cms[0]) - cmpath.VDD_V * first / total / 2)


def _dominating(out: dict) -> str:
    """A sentence naming the front's sizings that beat the chosen one in both objectives."""
    chosen = out["chosen"].best
    better = [t for t in out["front"] if t.power_uw < chosen.power_uw and t.worst_sigma_mv < chosen.worst_sigma_mv]
    if not better:
        return " No sizing of the front beats the chosen one in both power and largest sigma."
    listed = "; ".join(f"{t.power_uw:.1f} uW and {t.worst_sigma_mv:.3f} mV" for t in better)
    return (f" {len(better)} sizing{'s' if len(better) > 1 else ''} of the front beat{'' if len(better) > 1 else 's'} "
            f"the chosen one ({chosen.power_uw:.1f} uW, {chosen.worst_sigma_mv:.3f} mV) in both: {listed}. "
            "NSGA-II found what the Optuna trials did not; such a sizing has not been through acceptance, and "
            "the committed sizing stays the accepted one.")


def _f(v: float, d: int = 3) -> str:
    return "inf" if not math.isfinite(v) else f"{v:.{d}f}"


def report(out: dict, top: dict | None, counts: Counts, command: str, wall_s: float) -> str:
    L = [f"# Comparator study: switching scheme, sizing, offset prediction and front", "",
         f"Generated by `{command}` (gimcap.comparator.study); do not edit.", "",
         "## 1. The run", "",
         f"- Command: `{command}`; wall time {wall_s / 60:.1f} min on {counts.jobs} parallel ngspice runs "
         "of one thread each.",
         f"- Optuna: TPE, seed {counts.seed}, {counts.trials} trials a scheme ({counts.startup} random first), one trial at a time.",
         f"- Monte Carlo: {counts.samples} samples a corner for acceptance, {counts.evidence} for a scheme without a feasible "
         f"trial; sample i takes seed {counts.seed * 1000} + i; the corner's _mm section of the PDK's combined library.",
         f"- pymoo: NSGA-II, seed {counts.seed}, population {counts.front_population}, {counts.front_generations} generations.",
         (f"- {len(KEPT)} results (the Optuna studies, Monte Carlo runs and the front) were read from files that an "
          "earlier run of the same result code and counts kept in the run folder; the wall time is this run's."
          if KEPT else "- Every result was computed in this run."),
         "",
         "## 2. Method", "",
         "The comparator is the schematic of gimcap.comparator.netlist: a StrongARM latch (tail nfet, nfet_01v8 input "
         "pair, cross-coupled nfet_01v8 and pfet_01v8 latch, four reset pfets) with an inverter on each output, so "
         "that CMPP and CMPN are both low while it resets. Every finger is its own instance and draws its own mismatch.",
         "",
         f"The testbench (gimcap.comparator.bench) runs a program of clock cycles in one transient: CLK low "
         f"{bench.T_RESET * 1e9:.1f} ns (reset), CLK high {bench.T_EVAL * 1e9:.1f} ns (decide), the clock through "
         "an inverter of the PDK's devices from the same supply, "
         f"{bench.C_LOAD_F * 1e15:.0f} fF on each output. An offset is a 12-step binary search of the trip point inside "
         f"the transient: steps from {bench.SEARCH_FIRST_V * 1e3:.0f} mV halving, reach "
         f"+-{bench.SEARCH_REACH_V * 1e3:.1f} mV, resolution +-{bench.SEARCH_LAST_V * 1e3:.4f} mV. The previous-outcome "
         f"shift is the difference of two searches whose every decision follows a decision at the previous decision's "
         f"common mode with +{bench.PREVIOUS_V * 1e3:.0f} mV or -{bench.PREVIOUS_V * 1e3:.0f} mV; the offset of a "
         "sample is their mean. Decision time runs from CLK at VDD/2 to the moment one output leads the other by "
         "VDD/2; a timed decision is one-hot when the other output stays below VDD/2 for the whole evaluation, "
         "so that CMPP xor CMPN never shows the wrong way. The energy of a decision "
         "is the charge from both supplies (comparator and clock inverter) over its evaluation and the next reset. "
         "Power is the sum of the eight decisions' energies, each at its own common mode, times 20 MS/s.",
         "",
         "The offset model (gimcap.comparator.model) takes the sensitivity of the offset to a threshold shift of "
         f"{evaluate.SHIFT_V * 1e3:.0f} mV on one side of each latch pair, measured at each common mode without "
         "mismatch, and the pair sigmas of the fitted coefficients (the Mismatch study, section 2.2: the PDK's "
         "geometry form for nfet_01v8, Pelgrom's law for pfet_01v8). The input pair's sensitivity is 1 by "
         "construction and cancels in the step difference os_k - os_8.",
         "",
         "A trial runs at ss_cold and at ff_hot: review F3 asks for the predicted sigma at the worst corner, "
         "which a sizing does not tell in advance. Constraints, each at both corners: "
         "predicted sigma at most "
         f"{evaluate.SIGMA_MAX_MV} mV at every decision, predicted sigma of os_k - os_8 at most "
         f"{evaluate.STEP_SIGMA_MAX_MV} mV for every k, previous-outcome shift at most {evaluate.SHIFT_MAX_MV} mV, "
         f"offset without mismatch at most {evaluate.NOMINAL_MAX_MV} mV, decision time at +-0.1 mV at most "
         f"{evaluate.T_SMALL_MAX_NS} ns at ss_cold, every timed decision one-hot, and those at +-half an LSB and "
         "+-20 mV the right way. "
         "Objective: the larger of the two corners' power.",
         "",
         f"Acceptance at ss_cold and ff_hot: Monte Carlo sigma at most {MC_SIGMA_MAX_MV} mV and |mean| at most "
         f"{MC_MEAN_MAX_MV} mV at every decision; sigma of os_k - os_8 at most {MC_STEP_SIGMA_MAX_MV} mV with |mean| "
         f"at most {MC_STEP_MEAN_MAX_MV} mV; no sample's previous-outcome shift above {MC_SHIFT_MAX_MV} mV; power at "
         f"ff_hot at most {POWER_MAX_UW:.0f} uW. The proof: model sigma within {PROOF_TOLERANCE * 100:.0f} % of Monte "
         "Carlo sigma at every decision at both corners.",
         ""]
    L += ["## 3. Common-mode paths", ""]
    if top:
        L += ["The P top plate's capacitances, by ngspice AC (tt, 27 C) on the extracted cdac and sampswitch: "
              f"groups {sum(top['groups_ff'].values()):.1f} fF, the rest of the CDAC {top['cdac_other_ff']:.2f} fF, "
              f"the switch's output {top['switch_ff']:.2f} fF, and an allowance of {top['comparator_ff']:.0f} fF "
              f"for the comparator's input: {top['top_total_ff']:.1f} fF in all. Split groups are taken as "
              "halves of the extracted groups." + (
                  f" The chosen input pair has {_input_area_um2(out['chosen'].best.sizing):.1f} um2 of gate on "
                  f"each side, about {_input_area_um2(out['chosen'].best.sizing) * GATE_FF_UM2:.0f} fF at "
                  f"{GATE_FF_UM2} fF/um2, against the allowance: the common modes after the first step are "
                  "therefore higher here than they would be with that gate, decision 2's by about "
                  f"{_allowance_shift_mv(out, top):.0f} mV. On the chosen path the offset sigma "
                  "and the step difference grow with the common mode (section 6)." if out["chosen"] else ""), ""]
    else:
        L += ["Ideal groups (no extraction): a test run of the code, not a figure of the project.", ""]
    L += ["Table 1. Common mode (V) at each decision.", "",
          "| scheme | " + " | ".join(f"d{k + 1}" for k in range(len(next(iter(out['paths'].values()))))) + " |",
          "|---|" + "---|" * len(next(iter(out['paths'].values())))]
    for scheme, cms in out["paths"].items():
        L.append(f"| {scheme} | " + " | ".join(f"{v:.4f}" for v in cms) + " |")
    L += ["", "## 4. Attempts", "",
          "Table 2. Each scheme tried, in the order of preference.", "",
          "| scheme | trials | feasible | best trial | power (uW) | largest predicted sigma (mV) | "
          "largest predicted step sigma (mV) | verdict |", "|---|---|---|---|---|---|---|---|"]
    for a in out["attempts"]:
        b = a.best
        step = b.worst_step_sigma_mv
        verdict = "accepted" if a.accepted else "not accepted"
        L.append(f"| {a.scheme} | {len(a.trials)} | {a.feasible} | {b.number} | {_f(b.power_uw, 1)} | "
                 f"{_f(b.worst_sigma_mv)} | {_f(step)} | {verdict} |")
    for a in out["attempts"]:
        L += ["", f"### Scheme {a.scheme}: {SCHEME_TEXT[a.scheme]}", ""]
        for m in a.misses:
            L.append(f"- {m}")
        if a.accepted:
            L.append(f"- accepted: trial {a.best.number}, the feasible trial of least power, meets every criterion "
                     f"of section 2 in its Monte Carlo (section 6)")
        if a.evidence and not a.accepted and not a.nominal:
            L += ["", f"Monte Carlo of trial {a.best.number} ({counts.evidence} samples):", "",
                  "| corner | largest sigma (mV) | at decision | largest step sigma (mV) | largest shift (mV) |",
                  "|---|---|---|---|---|"]
            for corner, s in a.evidence.items():
                k = max(range(len(s.sigma_mv)), key=lambda i: s.sigma_mv[i])
                L.append(f"| {corner} | {s.sigma_mv[k]:.3f} | {k + 1} | {max(s.step_sigma_mv):.3f} | "
                         f"{max(s.shift_max_mv):.3f} |")
    chosen = out["chosen"]
    L += ["", "## 5. The choice", ""]
    if chosen is None:
        L += ["No built scheme was accepted. The fourth scheme (every step down with a complementary input stage) "
              "is not built in this study."]
        return "\n".join(L) + "\n"
    earlier = [a.scheme for a in out["attempts"] if a is not chosen]
    L += [f"Chosen: scheme {chosen.scheme}, {SCHEME_TEXT[chosen.scheme]}.",
          "The specification names monotonic switching." + (
              f" Schemes {', '.join(earlier)} come before it in the order of preference and were not accepted "
              "(section 4), so the converter does not use plain monotonic switching." if earlier else ""),
          "", "Table 3. The sizing (each device a finger of W x L, repeated; both sides alike).", "",
          "| device | kind | finger W (um) | L (um) | fingers a side |", "|---|---|---|---|---|"]
    s = chosen.best.sizing
    for name, kind, w, l, nf in (("input pair", "nfet_01v8", s.in_w, s.in_l, s.in_nf),
                                 ("latch nfet", "nfet_01v8", s.ln_w, s.ln_l, s.ln_nf),
                                 ("latch pfet", "pfet_01v8", s.lp_w, s.lp_l, s.lp_nf),
                                 ("tail", "nfet_01v8", s.tail_w, netlist.MIN_L_UM, s.tail_nf),
                                 ("reset (4)", "pfet_01v8", s.rst_w, netlist.MIN_L_UM, 1),
                                 ("output inverter n", "nfet_01v8", *netlist.BUF_N, 1),
                                 ("output inverter p", "pfet_01v8", *netlist.BUF_P, 1)):
        L.append(f"| {name} | {kind} | {w} | {l} | {nf} |")
    sig = chosen.nominal[CORNERS[0]].prediction["pair_sigma_mv"]
    L += ["", f"Pair sigmas of the fitted coefficients: input {sig['in']:.3f} mV, latch nfet {sig['ln']:.3f} mV, "
          f"latch pfet {sig['lp']:.3f} mV. Gate area {netlist.gate_area_um2(s):.1f} um2.", ""]
    L += ["## 6. Figures at every decision", ""]
    for n, corner in enumerate(CORNERS):
        e = chosen.nominal[corner]
        st = chosen.evidence[corner]
        L += [f"Table {4 + n}. {corner}: nominal figures, model and {st.samples}-sample Monte Carlo.", "",
              "| decision | CM (V) | s_ln | s_lp | predicted sigma (mV) | MC sigma (mV) | MC mean (mV) | "
              "predicted step sigma (mV) | MC step sigma (mV) | MC step mean (mV) | largest shift (mV) | "
              "t at 0.1 mV (ns) | t at half LSB (ns) | energy (fJ) |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for k, p in enumerate(e.points):
            last = k == len(e.points) - 1
            ps = "-" if last else f"{e.prediction['step_sigma_mv'][k]:.3f}"
            ms = "-" if last else f"{st.step_sigma_mv[k]:.3f}"
            mm = "-" if last else f"{st.step_mean_mv[k]:+.3f}"
            L.append(f"| {k + 1} | {p.cm:.4f} | {p.s_ln:+.4f} | {p.s_lp:+.4f} | "
                     f"{e.prediction['offset_sigma_mv'][k]:.3f} | {st.sigma_mv[k]:.3f} | {st.mean_mv[k]:+.3f} | "
                     f"{ps} | {ms} | {mm} | {st.shift_max_mv[k]:.3f} | {_f(p.t_small_ns)} | {_f(p.t_half_ns)} | "
                     f"{p.energy_fj:.1f} |")
        L += ["", f"Power at 20 MS/s, clock inverter included: {e.power_uw:.1f} uW. Largest |offset| of any sample "
              f"at any decision: {st.worst_abs_mv:.2f} mV.", ""]
    L += ["## 7. Offset prediction proof", ""]
    rows, worst = out["proof"]
    passed = all(r.ok for r in rows)
    L += [f"Model sigma against Monte Carlo sigma, {len(rows)} points: largest error {worst.error * 100:+.1f} % "
          f"({worst.corner}, decision {worst.decision}); bound {PROOF_TOLERANCE * 100:.0f} %: "
          + ("PASS." if passed else "FAIL."), "",
          "| corner | decision | predicted (mV) | Monte Carlo (mV) | error % |", "|---|---|---|---|---|"]
    for r in rows:
        L.append(f"| {r.corner} | {r.decision} | {r.predicted_mv:.3f} | {r.measured_mv:.3f} | {r.error * 100:+.1f} |")
    rc = out["ramp"]
    L += ["", "## 8. The search against a slow ramp", ""]
    if isinstance(rc, str):
        L += [f"FAIL: the ramp check did not give a trip point ({rc}).", ""]
    else:
        L += [f"At decision {out['ramp_decision']} ({chosen.cms[out['ramp_decision'] - 1]:.4f} V, the largest Monte Carlo "
              f"sigma at {CORNERS[0]}), sample seed {counts.seed * 1000} at {CORNERS[0]}: the binary search gives "
              f"{rc.search_mv:.4f} mV; decisions at its result -1 to +1 mV in 0.05 mV steps, in the same transient, trip "
              f"at {rc.ramp_mv:.4f} mV ({rc.flips} sign change{'s' if rc.flips != 1 else ''}); difference "
              f"{rc.difference_mv:+.4f} mV.", ""]
    cost = out["cost"]
    L += ["Cost of one deck on one core, one run at a time, median of three, with the model load "
          f"(corner {CORNERS[0]}, mismatch on): one search {cost['searches_1']['seconds']:.2f} s "
          f"({cost['searches_1']['cycles']} decisions), two searches {cost['searches_2']['seconds']:.2f} s "
          f"({cost['searches_2']['cycles']}), one Monte Carlo sample of this study "
          f"{cost['mc_sample']['seconds']:.2f} s ({cost['mc_sample']['cycles']}).", ""]
    front = out["front"]
    L += ["## 9. Offset-power front", "",
          f"NSGA-II evaluated {len(out['front_all'])} sizings on the chosen path, each at ss_cold and ff_hot, "
          "minimising power "
          "and the largest predicted sigma under the other constraints; the first population holds the chosen "
          f"sizing. {len(front)} sizings are on the front (doc/comparator-front.csv, plotted in "
          "doc/comparator-front.png)." + _dominating(out), "",
          "| power (uW) | largest predicted sigma (mV) | largest predicted step sigma (mV) |", "|---|---|---|"]
    for t in front:
        L.append(f"| {t.power_uw:.1f} | {t.worst_sigma_mv:.3f} | {t.worst_step_sigma_mv:.3f} |")
    L += ["", "![offset-power front](comparator-front.png)", "",
          "## 10. Not run here", "",
          "- The other four corners of the specification: the offset rows at all six corners wait for the "
          "comparator's layout and its testbench in signoff.",
          "- Extraction of the comparator: this study is on the schematic, with ideal inputs.",
          "- The fourth scheme, which needs a complementary input stage, was not built.",
          "- The crossings (ss_cold with low capacitance, ff_hot at 1.62 V) wait for the comparator's testbench."]
    return "\n".join(L) + "\n"


def write_outputs(out: dict, top: dict | None, counts: Counts, command: str, wall_s: float, root: Path) -> None:
    rows = [_trial_row(a.scheme, t) for a in out["attempts"] for t in a.trials]
    write_csv(root / TRIALS_CSV, rows, f"generated by `{command}` (gimcap.comparator.study); every trial")
    (root / REPORT).write_text(report(out, top, counts, command, wall_s))
    if out["chosen"] is None:
        return
    front_rows = [{"power_uw": round(t.power_uw, 3), "sigma_max_mv": round(t.worst_sigma_mv, 4),
                   "step_sigma_max_mv": round(t.worst_step_sigma_mv, 4),
                   **t.sizing.as_dict()} for t in out["front"]]
    write_csv(root / FRONT_CSV, front_rows, f"generated by `{command}` (gimcap.comparator.study); the NSGA-II front")
    plot_front(out, root / FRONT_PNG, command)
    view = sizing_view(out, command)
    (root / SIZING_VIEW).parent.mkdir(parents=True, exist_ok=True)
    (root / SIZING_VIEW).write_text(json.dumps(view, indent=1) + "\n")
    (root / SCHEMATIC).write_text(schematic_text(out["chosen"].best.sizing, command))


# ---- command line ----------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="the comparator study: scheme, sizing, proof, front")
    parser.add_argument("--cdac", default="build/extracted/cdac.spice")
    parser.add_argument("--switch", default="build/extracted/sampswitch.spice")
    parser.add_argument("--trials", type=int, default=Counts.trials)
    parser.add_argument("--startup", type=int, default=Counts.startup)
    parser.add_argument("--samples", type=int, default=Counts.samples)
    parser.add_argument("--evidence", type=int, default=Counts.evidence)
    parser.add_argument("--front-population", type=int, default=Counts.front_population)
    parser.add_argument("--front-generations", type=int, default=Counts.front_generations)
    parser.add_argument("--seed", type=int, default=Counts.seed)
    parser.add_argument("--jobs", type=int, default=Counts.jobs)
    parser.add_argument("--run-dir", default="build/size")
    parser.add_argument("--out", default=".", help="root under which doc/ and spice/ are written")
    args = parser.parse_args(argv)
    command = (f"python -m gimcap.comparator.study --trials {args.trials} --startup {args.startup} "
               f"--samples {args.samples} --evidence {args.evidence} --front-population {args.front_population} "
               f"--front-generations {args.front_generations} --seed {args.seed} --jobs {args.jobs}")
    counts = Counts(args.trials, args.startup, args.samples, args.evidence, args.front_population,
                    args.front_generations, args.seed, args.jobs)
    start = time.time()
    run_dir = Path(args.run_dir)
    top = cmpath.measure_top(Path(args.cdac), Path(args.switch), run_dir / "top")
    paths = {s: cmpath.path(s, top["groups_ff"], top["top_total_ff"]) for s in cmpath.SCHEMES}
    out = run_study(paths, counts, run_dir, log=lambda m: print(m, flush=True))
    write_outputs(out, top, counts, command, time.time() - start, Path(args.out))
    if out["chosen"] is None:
        print("no scheme accepted", file=sys.stderr)
        return 1
    rows, worst = out["proof"]
    ramp_ok = not isinstance(out["ramp"], str) and abs(out["ramp"].difference_mv) <= RAMP_TOLERANCE_MV
    print(f"chosen scheme {out['chosen'].scheme}; proof worst error {worst.error * 100:+.1f} %; "
          f"ramp check {'PASS' if ramp_ok else 'FAIL'}")
    return 0 if all(r.ok for r in rows) and ramp_ok else 1


if __name__ == "__main__":
    sys.exit(main())
