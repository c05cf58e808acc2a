# ----------------------------------------------------------------------------
# test_comparator.py: netlist, paths, model and verdicts of the study
# ----------------------------------------------------------------------------

import json
import math
from pathlib import Path

import numpy as np
import pytest

from gimcap.comparator import bench, cmpath, evaluate, model, montecarlo, netlist, optimise, study

ROOT = Path(__file__).resolve().parents[1]
COEFFICIENTS = ROOT / "doc" / "mismatch-coefficients.json"
SIZING = netlist.Sizing(in_w=2, in_l=0.5, in_nf=8, ln_w=1, ln_l=0.15, ln_nf=2, lp_w=1, lp_l=0.15, lp_nf=2,
                        tail_w=2, tail_nf=2, rst_w=2)


# ---- netlist ---------------------------------------------------------------

def test_one_instance_a_finger_and_no_multiplier():
    text = netlist.subckt(SIZING)
    assert " m=" not in text.lower() and "mult" not in text.lower()
    assert sum(1 for line in text.splitlines() if line.startswith("XMINA_")) == 8
    assert sum(1 for line in text.splitlines() if line.startswith("XMLNB_")) == 2
    assert text.splitlines()[0] == ".subckt strongarm CLK INP INN CMPP CMPN VDD VSS"


def test_sens_variant_shifts_only_the_p_side_latch_gates():
    text = netlist.subckt(SIZING, name="s", sens=True)
    assert "ESLN GLN OUTP DLN VSS 1" in text
    assert all(" GLN " in line for line in text.splitlines() if line.startswith("XMLNA_"))
    assert not any(" GLN " in line for line in text.splitlines() if line.startswith("XMLNB_"))


@pytest.mark.parametrize("change", [{"in_w": 0.41}, {"ln_l": 0.14}, {"lp_nf": 0}, {"in_nf": 2.5},
                                   {"rst_w": float("nan")}])
def test_sizes_below_the_pdk_or_garbled_fail(change):
    data = SIZING.as_dict() | change
    with pytest.raises(ValueError):
        netlist.Sizing(**data)


def test_sizing_from_a_dict_needs_every_field():
    data = SIZING.as_dict()
    assert netlist.Sizing.from_dict(data) == SIZING
    data.pop("tail_w")
    with pytest.raises(ValueError, match="tail_w"):
        netlist.Sizing.from_dict(data)


def test_committed_schematic_is_the_committed_sizing():
    view = json.loads((ROOT / study.SIZING_VIEW).read_text())
    assert view["generated"].startswith("by `python -m gimcap.comparator.study")
    sizing = netlist.read_sizing(ROOT / study.SIZING_VIEW)
    command = view["generated"].split("`")[1]
    assert (ROOT / study.SCHEMATIC).read_text() == study.schematic_text(sizing, command)


# ---- common-mode paths -----------------------------------------------------

def test_paths_of_ideal_groups_by_hand():
    groups = cmpath.ideal_groups_ff(10.0)
    total = 1280.0
    up = cmpath.path("up", groups, total)
    # each step moves one side by VDD w/128, the common mode by half of it
    assert up[1] == pytest.approx(0.9 + 1.8 * 64 / 128 / 2)
    assert up[7] == pytest.approx(0.9 + 0.9 * (127 / 128))
    down = cmpath.path("down", groups, total)
    assert down[7] == pytest.approx(0.9 - 0.9 * (127 / 128))
    updown = cmpath.path("updown", groups, total)
    assert updown[1] == pytest.approx(1.35) and updown[7] == pytest.approx(1.35 - 0.9 * (63 / 128))
    split = cmpath.path("split", groups, total)
    assert split[:7] == pytest.approx([0.9] * 7)
    assert split[7] == pytest.approx(0.9 - 1.8 / 128 / 2)


def test_parasitic_attenuates_the_path():
    groups = cmpath.ideal_groups_ff(10.0)
    assert cmpath.path("up", groups, 1400.0)[7] < cmpath.path("up", groups, 1280.0)[7]


def test_path_inputs_that_fail():
    groups = cmpath.ideal_groups_ff(10.0)
    with pytest.raises(cmpath.PathError, match="unknown scheme"):
        cmpath.path("sideways", groups, 1280.0)
    with pytest.raises(cmpath.PathError, match="less than"):
        cmpath.path("up", groups, 1000.0)
    del groups["B8"]
    with pytest.raises(cmpath.PathError, match="B8"):
        cmpath.path("up", groups, 1280.0)


# ---- model -----------------------------------------------------------------

def test_model_by_hand():
    sigma = model.pair_sigmas_mv(SIZING, COEFFICIENTS)
    sens = [model.Sensitivity(0.9, -0.1, 0.02), model.Sensitivity(1.3, -0.3, 0.05)]
    p = model.predict_mv(SIZING, sens, COEFFICIENTS)
    assert p["offset_sigma_mv"][0] == pytest.approx(math.sqrt(sigma["in"] ** 2 + (0.1 * sigma["ln"]) ** 2
                                                              + (0.02 * sigma["lp"]) ** 2))
    assert p["step_sigma_mv"][0] == pytest.approx(math.hypot(0.2 * sigma["ln"], 0.03 * sigma["lp"]))
    # a pfet pair follows Pelgrom's law: four times the area, half the sigma
    big = netlist.Sizing(**(SIZING.as_dict() | {"lp_nf": 8}))
    assert model.pair_sigmas_mv(big, COEFFICIENTS)["lp"] == pytest.approx(sigma["lp"] / 2)


def test_model_inputs_that_fail():
    with pytest.raises(ValueError, match="two decisions"):
        model.predict_mv(SIZING, [model.Sensitivity(0.9, 0, 0)], COEFFICIENTS)
    with pytest.raises(ValueError, match="not finite"):
        model.predict_mv(SIZING, [model.Sensitivity(0.9, 0, 0), model.Sensitivity(1.0, math.nan, 0)], COEFFICIENTS)


# ---- bench reading ---------------------------------------------------------

def test_pwl_changes_only_at_cycle_starts():
    text = bench._pwl([1.0, 1.0, 2.0], 1e-9)
    assert text.split() == ["0", "1", "2e-09", "1", "2.1e-09", "2", "3e-09", "2"]


def test_rise_and_integral_by_hand():
    t = np.linspace(0, 1e-9, 11)
    v = np.linspace(0, 1.8, 11)
    assert bench.first_rise(t, v, 0.9, 0, 1e-9) == pytest.approx(0.5e-9)
    assert bench.first_rise(t, v[::-1], 0.9, 0, 1e-9) is None
    assert bench.integral(t, np.full_like(t, 2e-3), 0.25e-9, 0.75e-9) == pytest.approx(1e-12)


@pytest.mark.parametrize("content", [None, "", "garbled text\n", "0 1 2\n" * 20])
def test_missing_or_garbled_waves_fail(tmp_path, content):
    path = tmp_path / "waves.txt"
    if content is not None:
        path.write_text(content)
    with pytest.raises(bench.BenchError):
        bench.read_waves(path)


def one_cycle(cmpp, cmpn):
    """Waves of a program of one timed decision: CLK, CMPP and CMPN at 10 ps."""
    t = np.arange(0, bench.period() + 1e-12, 10e-12)
    clk = np.clip((t - bench.T_RESET + 5e-12) * 1.8e11, 0, 1.8)   # through 0.9 V at T_RESET
    waves = {"clk": clk, "cmpp": cmpp(t), "cmpn": cmpn(t), "acc": 0 * t, "iddc": 0 * t, "iddk": 0 * t}
    p = bench.Program()
    p.timed_cycle("x", 0.9, 1e-3)
    return t, waves, p


def ramp_from(t0, slope=1.8e9):
    return lambda t: np.clip((t - t0) * slope, 0, 1.8)


def test_one_hot_decision_by_hand():
    t, w, p = one_cycle(ramp_from(1.2e-9), lambda t: 0 * t)
    assert bench.clean(t, w, p) == {"x": True}
    # CMPP reaches 0.9 V 0.5 ns after its start, 0.7 ns after CLK
    assert bench.measure(t, w, p).decision_s["x"] == pytest.approx(0.7e-9, abs=2e-12)


def test_both_outputs_rising_is_no_clean_decision():
    # both rise, CMPP at 2 V/ns, CMPN at 0.9 V/ns to 0.95 V: not one-hot
    slow = lambda t: np.minimum(ramp_from(1.2e-9, 0.9e9)(t), 0.95)
    t, w, p = one_cycle(ramp_from(1.2e-9, 2.0e9), slow)
    assert bench.clean(t, w, p) == {"x": False}
    # decided once 0.9 V apart: 1.1 V/ns (t - 1.2 ns) = 0.9 V at 2.018 ns, 1.018 ns after CLK
    assert bench.measure(t, w, p).decision_s["x"] == pytest.approx(1.01818e-9, abs=3e-12)
    t, w, p = one_cycle(slow, ramp_from(1.2e-9, 2.0e9))
    assert bench.clean(t, w, p) == {"x": False}


def test_search_reach_and_resolution():
    assert bench.SEARCH_REACH_V >= 0.200
    assert bench.SEARCH_LAST_V <= 0.1e-3


def point(decision, os_nom=0.0, shift=0.0, t_small=0.5, wrong=0):
    return evaluate.Point(decision, 0.9, os_nom, shift / 2, -shift / 2, 0, 0, t_small, 0.3, 250.0, wrong)


def evaluation(sigmas, steps, points):
    return evaluate.Evaluation(points, {"offset_sigma_mv": sigmas, "step_sigma_mv": steps})


def test_violations_take_the_worst_corner_in_either_order():
    slow = evaluation([2.0, 2.1], [1.0], [point(1, t_small=0.9), point(2, shift=0.2)])
    fast = evaluation([2.3, 1.0], [1.6], [point(1, os_nom=0.6, t_small=1.2), point(2, wrong=1)])
    v = evaluate.violations({"ss_cold": slow, "ff_hot": fast})
    assert v["sigma"] == pytest.approx(0.1) and v["step"] == pytest.approx(0.1)
    assert v["nominal"] == pytest.approx(0.1) and v["sign"] == pytest.approx(0.5)
    assert v["shift"] == pytest.approx(-0.3)
    # decision time is bound at the slow corner only, the first given
    assert v["time"] == pytest.approx(-0.1)
    w = evaluate.violations({"ff_hot": fast, "ss_cold": slow})
    assert w["time"] == pytest.approx(0.2) and w["sigma"] == pytest.approx(0.1)


def test_a_corner_that_does_not_decide_is_infeasible():
    slow = evaluation([2.0, 2.0], [1.0], [point(1), point(2)])
    stuck = evaluation([2.0, 2.0], [1.0], [point(1, t_small=math.inf), point(2)])
    assert evaluate.violations({"ss_cold": slow, "ff_hot": stuck})["time"] > 0
    with pytest.raises(ValueError):
        evaluate.violations({})


def test_power_is_eight_energies_at_twenty_megasamples():
    points = [evaluate.Point(k + 1, 0.9, 0, 0, 0, 0, 0, 0.3, 0.2, 250.0, 0) for k in range(8)]
    e = evaluate.Evaluation(points, {})
    assert e.power_uw == pytest.approx(8 * 250e-15 * 20e6 * 1e6)   # 40 uW by hand


# ---- statistics, acceptance, proof -----------------------------------------

def stats(sigma=1.0, mean=0.0, step_sigma=0.5, step_mean=0.0, shift=0.1, n=2):
    return montecarlo.Statistics(200, [mean] * n, [sigma] * n, [step_mean] * (n - 1), [step_sigma] * (n - 1),
                                 [shift] * n, 3.0, [])


def test_statistics_by_hand():
    offsets = [[1.0, 2.0], [3.0, 2.0], [2.0, 5.0]]
    s = montecarlo.statistics(offsets, [[0.1, -0.3], [0.0, 0.2], [0.0, 0.0]])
    assert s.mean_mv == pytest.approx([2.0, 3.0])
    assert s.sigma_mv == pytest.approx([1.0, math.sqrt(3.0)])
    # os_1 - os_2: -1, 1, -3
    assert s.step_mean_mv == pytest.approx([-1.0])
    assert s.step_sigma_mv == pytest.approx([2.0])
    assert s.shift_max_mv == pytest.approx([0.1, 0.3])
    assert s.worst_abs_mv == 5.0


@pytest.mark.parametrize("offsets", [[[1.0, 2.0]], [[1.0, math.nan], [2.0, 3.0]]])
def test_statistics_of_too_few_or_void_samples_fail(offsets):
    with pytest.raises(ValueError):
        montecarlo.statistics(offsets, [[0.0] * len(o) for o in offsets])


@pytest.mark.parametrize("change,word", [({"sigma": 2.601}, "sigma 2.601"), ({"mean": -1.001}, "|mean|"),
                                         ({"step_sigma": 1.501}, "os_1 - os_2: sigma"),
                                         ({"step_mean": 1.001}, "os_1 - os_2: |mean|"),
                                         ({"shift": 0.501}, "previous-outcome")])
def test_acceptance_just_past_each_limit(change, word):
    good = {"ss_cold": stats(), "ff_hot": stats()}
    assert study.acceptance(good, {"ff_hot": 99.9}) == []
    edge = {"ss_cold": stats(**{k: {"sigma": 2.6, "mean": -1.0, "step_sigma": 1.5, "step_mean": 1.0,
                                    "shift": 0.5}[k] for k in change}), "ff_hot": stats()}
    assert study.acceptance(edge, {"ff_hot": 100.0}) == []
    past = {"ss_cold": stats(), "ff_hot": stats(**change)}
    misses = study.acceptance(past, {"ff_hot": 99.9})
    assert len(misses) >= 1 and all(m.startswith("ff_hot") for m in misses) and word in misses[0]


def test_acceptance_power_and_missing_input():
    good = {"ss_cold": stats(), "ff_hot": stats()}
    assert study.acceptance(good, {"ff_hot": 100.01}) == ["ff_hot power 100.0 uW > 100.0 uW"]
    with pytest.raises(study.StudyError):
        study.acceptance(good, {"ss_cold": 50.0})
    with pytest.raises(study.StudyError):
        study.acceptance({}, {"ff_hot": 50.0})


@pytest.mark.parametrize("ratio,ok", [(1.2001, False), (1.199, True), (0.7999, False), (0.801, True)])
def test_proof_just_past_twenty_percent_both_ways(ratio, ok):
    measured = {"ss_cold": stats(sigma=2.0)}
    rows, worst = study.proof({"ss_cold": [2.0 * ratio, 2.0]}, measured)
    assert worst.decision == 1 and worst.ok is ok and rows[1].ok


def test_proof_picks_the_worst_in_either_order():
    measured = {"ss_cold": stats(sigma=2.0), "ff_hot": stats(sigma=2.0)}
    _, worst = study.proof({"ss_cold": [2.1, 2.0], "ff_hot": [2.0, 1.7]}, measured)
    assert (worst.corner, worst.decision) == ("ff_hot", 2)
    _, worst = study.proof({"ss_cold": [1.7, 2.0], "ff_hot": [2.0, 2.1]}, measured)
    assert (worst.corner, worst.decision) == ("ss_cold", 1)


def test_proof_without_a_monte_carlo_fails():
    with pytest.raises(study.StudyError, match="no Monte Carlo"):
        study.proof({"ss_cold": [2.0, 2.0], "ff_hot": [2.0, 2.0]}, {"ss_cold": stats()})
    with pytest.raises(study.StudyError, match="predicted sigmas against"):
        study.proof({"ss_cold": [2.0, 2.0, 2.0]}, {"ss_cold": stats()})


# ---- optimiser bookkeeping -------------------------------------------------

def trial(number, power, sigma, violations):
    e = evaluate.Evaluation([], {"offset_sigma_mv": [sigma], "step_sigma_mv": [0.1]})
    return optimise.Trial(number, SIZING, power, violations, {"ss_cold": e})


OK = {"sigma": -1.0, "step": -1.0}


def test_best_is_the_feasible_trial_of_least_power_in_either_order():
    a, b = trial(0, 50.0, 2.0, OK), trial(1, 40.0, 2.1, OK)
    c = trial(2, 10.0, 5.0, {"sigma": 2.8, "step": -1.0})
    assert optimise.best([a, b, c]).number == 1
    assert optimise.best([c, b, a]).number == 1


def test_best_without_a_feasible_trial_is_the_least_excess():
    a = trial(0, 50.0, 3.0, {"sigma": 0.8, "step": -1.0})
    b = trial(1, 40.0, 2.5, {"sigma": 0.3, "step": 0.2})
    assert optimise.best([a, b]).number == 1 and optimise.best([b, a]).number == 1
    with pytest.raises(ValueError):
        optimise.best([])


def test_pareto_in_either_order():
    a, b, c = trial(0, 40.0, 2.0, OK), trial(1, 60.0, 1.5, OK), trial(2, 70.0, 2.1, OK)
    assert [t.number for t in optimise.pareto([a, b, c])] == [0, 1]
    assert [t.number for t in optimise.pareto([c, b, a])] == [0, 1]


def test_grid_round_trip_and_range():
    assert optimise.decode(optimise.encode(SIZING)) == SIZING
    assert optimise.decode([0.0] * len(optimise.SPACE)).in_w == 0.5
    assert optimise.decode([1.0] * len(optimise.SPACE)).in_nf == 16
    with pytest.raises(ValueError):
        optimise.decode([1.5] * len(optimise.SPACE))
    with pytest.raises(ValueError):
        optimise.decode([0.5])


# ---- ramp ------------------------------------------------------------------

def test_ramp_trip_by_hand():
    values = [-1e-3, 0.0, 1e-3]
    assert montecarlo.trip_of(2e-3, values, [-1, -1, 1]) == (pytest.approx(2.5e-3), 1)
    with pytest.raises(ValueError, match="never"):
        montecarlo.trip_of(0.0, values, [1, 1, 1])
    with pytest.raises(ValueError, match="did not decide"):
        montecarlo.trip_of(0.0, values, [-1, 0, 1])


# ---- results kept between runs ---------------------------------------------

def test_a_kept_result_is_used_only_for_its_own_key(tmp_path):
    calls = []
    path = tmp_path / "r.pickle"
    assert study.cached(path, ("a", 1), lambda: calls.append(1) or "first") == "first"
    assert study.cached(path, ("a", 1), lambda: calls.append(2) or "second") == "first"
    assert study.cached(path, ("a", 2), lambda: calls.append(3) or "third") == "third"
    assert calls == [1, 3]


def test_a_garbled_kept_result_fails(tmp_path):
    path = tmp_path / "r.pickle"
    path.write_bytes(b"not a pickle")
    with pytest.raises(Exception):
        study.cached(path, ("a",), lambda: "value")
