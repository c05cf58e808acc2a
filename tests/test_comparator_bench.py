# ----------------------------------------------------------------------------
# test_comparator_bench.py: the comparator testbench in ngspice, a short study
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from gimcap import spice
from gimcap.comparator import bench, evaluate, montecarlo, netlist, optimise, study

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "sar8.limits.toml"
COEFFICIENTS = ROOT / "doc" / "mismatch-coefficients.json"
SIZING = netlist.Sizing(in_w=2, in_l=0.5, in_nf=8, ln_w=1, ln_l=0.15, ln_nf=2, lp_w=1, lp_l=0.15, lp_nf=2,
                        tail_w=2, tail_nf=2, rst_w=2)
TT = spice.header("tt", 27.0)


def planted(gate_shift_v: float, device: str = "MINA", gate: str = "INP") -> str:
    """The comparator with a DC source in series with the gates of one device's fingers."""
    lines = []
    for line in netlist.subckt(SIZING).splitlines():
        words = line.split()
        if words[0].startswith(f"X{device}_"):
            words[2] = "GX"
            line = " ".join(words)
        lines.append(line)
    lines.insert(1, f"VPLANT GX {gate} {gate_shift_v}")
    return "\n".join(lines) + "\n"


def search_once(tmp_path, subckt_text, cm=0.9) -> float:
    p = bench.Program()
    p.add(bench.Cycle(cm, bench.PREVIOUS_V))
    p.search("s", cm)
    p.add(bench.Cycle(cm, bench.PREVIOUS_V))
    return bench.run(SIZING, p, TT, tmp_path, subckt_text=subckt_text).offsets_v["s"]


@pytest.mark.parametrize("shift_mv", [5.0, -180.0])
def test_search_finds_a_planted_gate_offset(tmp_path, shift_mv):
    # by hand: INP's device sees INP + shift, so the trip point is at vd = -shift
    os_v = search_once(tmp_path, planted(shift_mv * 1e-3))
    assert os_v * 1e3 == pytest.approx(-shift_mv, abs=2 * bench.SEARCH_LAST_V * 1e3)


def test_search_past_its_reach_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="reach"):
        search_once(tmp_path, planted(0.300))


def test_search_agrees_with_a_slow_ramp(tmp_path):
    r = montecarlo.ramp_check(SIZING, 0.9, bench.corner(CONFIG, "tt_cold", mismatch=True), tmp_path, seed=7)
    assert r.flips == 1
    assert abs(r.search_mv) > 0.2           # a mismatch sample, not a symmetric circuit
    assert abs(r.difference_mv) <= 0.1


def test_sensitivity_agrees_with_a_series_source(tmp_path):
    shift = evaluate.SHIFT_V
    p = bench.Program()
    p.add(bench.Cycle(1.2, bench.PREVIOUS_V))
    p.search("sens", 1.2, dln=shift)
    p.add(bench.Cycle(1.2, bench.PREVIOUS_V))
    by_sens = bench.run(SIZING, p, TT, tmp_path / "sens", sens=True).offsets_v["sens"]
    by_source = search_once(tmp_path / "source", planted(shift, "MLNA", "OUTP"), cm=1.2)
    assert abs(by_sens) > 1e-3
    assert by_sens == pytest.approx(by_source, abs=0.15e-3)


def test_decision_time_and_energy_against_ngspice_measure(tmp_path):
    p = bench.Program()
    p.add(bench.Cycle(0.9, bench.PREVIOUS_V))
    p.timed_cycle("t", 0.9, bench.HALF_LSB_V)
    p.add(bench.Cycle(0.9, bench.PREVIOUS_V))
    t = bench.period()
    start, stop = t + bench.T_RESET, 2 * t + bench.T_RESET
    text = bench.deck(SIZING, p, TT).replace(".control", "BDIFF DIFF 0 V = v(cmpp) - v(cmpn)\n.control")
    text = text.replace(".endc", "\n".join([
        f"meas tran tdec trig v(clk) val=0.9 rise=1 td={t:.6g} targ v(diff) val=0.9 rise=1 td={t:.6g}",
        f"meas tran qc integ i(vddc) from={start:.6g} to={stop:.6g}",
        f"meas tran qk integ i(vddk) from={start:.6g} to={stop:.6g}",
        "let edec = -1.8 * (qc + qk)", "print tdec", "print edec", ".endc"]))
    figures = spice.run(text, tmp_path, expect=["tdec", "edec"])
    time, waves = bench.read_waves(tmp_path / "waves.txt")
    r = bench.measure(time, waves, p)
    assert r.decision_s["t"] == pytest.approx(figures["tdec"], abs=2e-12)
    assert r.energy_j["t"] == pytest.approx(figures["edec"], rel=0.01)
    assert 20e-15 < r.energy_j["t"] < 2e-12 and 20e-12 < r.decision_s["t"] < 1.5e-9


def test_short_study_reaches_every_output(tmp_path, monkeypatch):
    # a test of the code only: two decisions, two trials, limits opened so that the
    # first scheme is accepted and the proof, ramp, front and views are all written
    for name in ("SIGMA_MAX_MV", "STEP_SIGMA_MAX_MV", "SHIFT_MAX_MV", "NOMINAL_MAX_MV", "T_SMALL_MAX_NS"):
        monkeypatch.setattr(evaluate, name, 1e3)
    for name in ("MC_SIGMA_MAX_MV", "MC_MEAN_MAX_MV", "MC_STEP_SIGMA_MAX_MV", "MC_STEP_MEAN_MAX_MV",
                 "MC_SHIFT_MAX_MV", "POWER_MAX_UW"):
        monkeypatch.setattr(study, name, 1e6)
    # the grid held at the stand-in sizing, which decides at these common modes
    monkeypatch.setattr(optimise, "SPACE", tuple((name, getattr(SIZING, name), getattr(SIZING, name), step)
                                                  for name, _, _, step in optimise.SPACE))
    monkeypatch.setattr(evaluate, "violations", lambda e: {k: -1.0 for k in
                                                           ("sigma", "step", "shift", "nominal", "time", "sign")})
    paths = {"up": [0.9, 0.95], "updown": [0.9, 0.95], "split": [0.9, 0.893], "down": [0.9, 0.45]}
    counts = study.Counts(trials=2, startup=1, samples=3, evidence=2, front_population=2, front_generations=1,
                          seed=3, jobs=2)
    out = study.run_study(paths, counts, tmp_path / "run", CONFIG, COEFFICIENTS, log=lambda m: None)
    assert out["chosen"].scheme == "up" and len(out["attempts"]) == 1
    rows, worst = out["proof"]
    assert len(rows) == 4 and worst in rows
    (tmp_path / "doc").mkdir()
    study.write_outputs(out, None, counts, "short study", 1.0, tmp_path)
    report = (tmp_path / study.REPORT).read_text()
    for heading in ("## 4. Attempts", "## 5. The choice", "## 7. Offset prediction proof", "## 9. Offset-power front"):
        assert heading in report
    assert (tmp_path / study.FRONT_PNG).stat().st_size > 1000
    assert netlist.read_sizing(tmp_path / study.SIZING_VIEW) == out["chosen"].best.sizing
    assert (tmp_path / study.SCHEMATIC).read_text().count(".subckt strongarm ") == 1
