# ----------------------------------------------------------------------------
# test_comparator_testbench.py: offset and kickback decks and their figures
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from gimcap import spice
from gimcap.comparator import bench, montecarlo, testbench

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "sar8.limits.toml"
CDAC   = ROOT / "spice" / "cdac.spice"
T      = testbench.TIMING.period_s
EDGE   = 50e-12
TIMED  = testbench.TIMED


# ---- synthetic waves -----------------------------------------------------------

def _wave(points):
    points = sorted(points)
    return [p[0] for p in points], [p[1] for p in points]


def _write(path, time, columns):
    rows = [" ".join(f"{time[i]:.6e} {c[i]:.9e}" for c in columns) for i in range(len(time))]
    path.write_text("\n".join(rows) + "\n")
    return path


def _clock(n, vdd):
    """CLK through VDD/2 at each cycle's T_RESET (rising) and at its end (falling)."""
    points = [(0.0, 0.0)]
    for c in range(n):
        rise, fall = c * T + testbench.TIMING.reset_s, (c + 1) * T
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd), (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)]
    return _wave(points)


def _decision(c, decide_s, peak, vdd):
    """A winner rising through VDD/2 decide_s after the CLK rise of cycle c, back to 0 at its end."""
    rise, fall = c * T + testbench.TIMING.reset_s, (c + 1) * T
    return [(rise + decide_s - EDGE / 2, 0.0), (rise + decide_s + EDGE / 2, peak * vdd),
            (fall - EDGE / 2, peak * vdd), (fall + EDGE / 2, 0.0)]


def offset_waves(path, vdd=1.8, first_v=1.5e-3, last_v=-0.5e-3, decide_ns=None, energy_fj=None,
                 loser=None, winner=None, stop_cycles=None, step=10e-12, program=None):
    """Waves of the timing programme (or `program`): trip points in the accumulator, each timed
    decision at decide_ns after CLK with energy_fj over its evaluation and the next reset; loser =
    (name, peak of the other output in VDD), winner = (name, peak of the winning output in VDD)."""
    program = program or testbench.timing_program([0.9] * 8)
    n = len(program.cycles)
    decide_ns = {"first_p0": 0.8, "first_n0": 0.75, "last_p0": 0.7, "last_n0": 0.72} | (decide_ns or {})
    energy_fj = {"first_p0": 600.0, "first_n0": 610.0, "last_p0": 400.0, "last_n0": 390.0} | (energy_fj or {})
    index = {i: name for name, i in program.timed.items()}
    cmpp, cmpn, iddc, iddk = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)]
    for c in range(n):
        name = index.get(c)
        start = c * T + testbench.TIMING.reset_s
        decide = decide_ns[name] * 1e-9 if name else 0.5e-9
        peak = winner[1] if winner and winner[0] == name else 1.0
        side = cmpn if (name and name.endswith("n0")) or (not name and c % 2) else cmpp
        side += _decision(c, decide, peak, vdd)
        if loser and loser[0] == name:
            other = cmpp if side is cmpn else cmpn
            other += [(start + 0.10e-9, 0.0), (start + 0.15e-9, loser[1] * vdd), (start + 0.25e-9, loser[1] * vdd),
                      (start + 0.30e-9, 0.0)]
        # supply charge inside this evaluation; other cycles draw twice as much, so a
        # shifted window would show
        charge = energy_fj[name] * 1e-15 / vdd if name else 2 * 500e-15 / vdd
        a, b = start + 0.2e-9, start + 0.7e-9
        for wave, share in ((iddc, 0.9), (iddk, 0.1)):
            current = -share * charge / (b - a + 1e-12)   # with its 1 ps edges
            wave += [(a - 1e-12, 0.0), (a, current), (b, current), (b + 1e-12, 0.0)]
    boundary = (program.searches["first"] + 5) * T
    acc = [(0.0, first_v), (boundary, first_v), (boundary + 1e-12, last_v)]
    stop = (stop_cycles or n) * T
    waves = [_clock(n, vdd), _wave(cmpp), _wave(cmpn), _wave(acc), _wave(iddc), _wave(iddk)]
    corners = [t for times, _ in waves for t in times if 0 <= t <= stop]
    time = np.unique(np.concatenate([np.round(np.arange(0.0, stop + step / 2, step), 15), corners]))
    return _write(path, time, [np.interp(time, *points) for points in waves])


def offset_run(tmp_path, **kw):
    tmp_path.mkdir(parents=True, exist_ok=True)
    offset_waves(tmp_path / testbench.OFFSET_WAVES, vdd=kw.get("vdd", 1.8), **{k: v for k, v in kw.items() if k != "vdd"})
    return testbench.timing_figures(tmp_path, kw.get("vdd", 1.8))


def search_run(tmp_path, **kw):
    tmp_path.mkdir(parents=True, exist_ok=True)
    offset_waves(tmp_path / testbench.OFFSET_WAVES, program=testbench.offset_program([0.9] * 8), **kw)
    return testbench.offset_figures(tmp_path, 1.8)


def kick_waves(path, vdd=1.8, changes=None, undecided=None, late=None, leak=None, step=10e-12):
    """Waves of the kickback programme. changes[j] = (at decision, peak, residual) of window j in
    volts, added to the precharged difference; undecided: a window whose outputs stay low;
    late = (window, decision time in s); leak = (window, switch level) inside that window."""
    windows = testbench.kick_windows()
    n = testbench.kick_cycles()
    lsb = vdd / 128
    changes = changes or {}
    cmpp, cmpn, sw, diff = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 1.0)], []
    for c in range(n):
        j, first = (c - 1) // 2, (c - 1) % 2 == 0
        sign = windows[j].sign if 0 <= j < len(windows) else 1
        peak = 0.4 if undecided is not None and first and j == undecided else 1.0
        decide = late[1] if late and first and j == late[0] else 0.5e-9
        (cmpp if sign > 0 else cmpn).extend(_decision(c, decide, peak, vdd))
    for j, w in enumerate(windows):
        opens, closes, _ = testbench._kick_times(j)
        level = leak[1] if leak and leak[0] == j else 0.0
        sw += [(opens, 1.0), (opens + EDGE, 0.0), (opens + 0.5e-9, 0.0), (opens + 0.6e-9, level),
               (opens + 0.7e-9, 0.0), (closes, 0.0), (closes + EDGE, 1.0)]
        rise, next_rise = (2 * j + 1) * T + testbench.TIMING.reset_s, (2 * j + 2) * T + testbench.TIMING.reset_s
        d0 = w.sign * lsb / 2
        at_decision, top, residual = changes.get(j, (0.3 * lsb * w.sign, 0.4 * lsb * w.sign, 0.001 * lsb))
        diff += [(opens + EDGE, d0), (rise, d0), (rise + 0.5e-9, d0 + at_decision), (rise + 1.2e-9, d0 + top),
                 (next_rise - 0.3e-9, d0 + residual), (closes, d0 + residual)]
    stop = n * T
    diff = [(0.0, diff[0][1])] + diff + [(stop, diff[-1][1])]
    sw.append((stop, 1.0))
    time = np.unique(np.concatenate([np.round(np.arange(0.0, stop + step / 2, step), 15),
                                     [t for t, _ in diff + sw if 0 <= t <= stop]]))
    d = np.interp(time, *_wave(diff))
    cm = 0.5 * vdd
    columns = [np.interp(time, *_clock(n, vdd)), np.interp(time, *_wave(cmpp)), np.interp(time, *_wave(cmpn)),
               cm + d / 2, cm - d / 2, np.interp(time, *_wave(sw))]
    return _write(path, time, columns)


def kick_run(tmp_path, vdd=1.8, **kw):
    tmp_path.mkdir(parents=True, exist_ok=True)
    kick_waves(tmp_path / testbench.KICK_WAVES, vdd=vdd, **kw)
    return testbench.kickback_figures(tmp_path, vdd)


# ---- offset figures --------------------------------------------------------------

def test_offset_figures_of_synthetic_waves(tmp_path):
    f = offset_run(tmp_path)
    assert f["offset_mv"] == pytest.approx(1.5, abs=1e-9)
    assert f["offset_last_mv"] == pytest.approx(-0.5, abs=1e-9)
    assert f["step_mv"] == pytest.approx(2.0, abs=1e-9)
    assert f["decision_ns"] == pytest.approx(0.8, abs=1e-6)
    assert f["energy_fj"] == pytest.approx(610.0, rel=1e-6)


@pytest.mark.parametrize("search", ["first", "last"])
@pytest.mark.parametrize("sign", [1, -1])
def test_search_just_inside_its_reach_passes_and_at_it_fails(tmp_path, search, sign):
    # a search ends on odd multiples of its last step: the largest result short of
    # the reach lies two last steps (0.125 mV) below it
    inside = sign * (bench.SEARCH_REACH_V - 2 * bench.SEARCH_LAST_V)
    key = "first_v" if search == "first" else "last_v"
    f = offset_run(tmp_path / "inside", **{key: inside})
    assert f[f"offset{'' if search == 'first' else '_last'}_mv"] == pytest.approx(inside * 1e3, abs=1e-9)
    with pytest.raises(testbench.TestbenchError, match="reach"):
        offset_run(tmp_path / "at", **{key: sign * bench.SEARCH_REACH_V})


@pytest.mark.parametrize("slow", [("first_p0", "last_n0"), ("last_n0", "first_p0")])
def test_slowest_decision_and_largest_energy_are_picked_in_either_order(tmp_path, slow):
    big, small = slow
    f = offset_run(tmp_path, decide_ns={big: 1.3, small: 1.2}, energy_fj={big: 900.0, small: 800.0})
    assert f["decision_ns"] == pytest.approx(1.3, abs=1e-6)
    assert f["energy_fj"] == pytest.approx(900.0, rel=1e-6)


def test_energy_is_at_the_run_supply(tmp_path):
    # the same charge at 1.62 V: levels at 0.81 V and 1.62 V times the charge
    f = offset_run(tmp_path / "a", vdd=1.62, energy_fj={"first_n0": 700.0}, loser=("first_p0", 0.49))
    assert f["energy_fj"] == pytest.approx(700.0, rel=1e-6)
    assert f["decision_ns"] == pytest.approx(0.8, abs=1e-6)
    # 0.84 V is below 1.8 V's half but above this run's
    with pytest.raises(testbench.TestbenchError, match="first_p0 is not one-hot"):
        offset_run(tmp_path / "b", vdd=1.62, loser=("first_p0", 0.52))


def test_a_timed_decision_just_one_hot_passes_and_past_it_fails(tmp_path):
    assert offset_run(tmp_path / "below", loser=("last_p0", 0.49))["decision_ns"] == pytest.approx(0.8, abs=1e-6)
    with pytest.raises(testbench.TestbenchError, match="last_p0 is not one-hot"):
        offset_run(tmp_path / "above", loser=("last_p0", 0.51))


def test_a_timed_decision_that_does_not_decide_fails(tmp_path):
    assert offset_run(tmp_path / "late", decide_ns={"first_n0": 1.40})["decision_ns"] == pytest.approx(1.4, abs=1e-6)
    with pytest.raises(testbench.TestbenchError, match="first_n0 does not decide"):
        offset_run(tmp_path / "never", winner=("first_n0", 0.49))


def test_missing_garbled_or_short_offset_waves_fail(tmp_path):
    with pytest.raises(testbench.TestbenchError, match="missing"):
        testbench.timing_figures(tmp_path, 1.8)
    for case, says in (("comparator_testbench_garbled_waves.txt", "unparsed"),
                       ("comparator_testbench_short_waves.txt", "spans")):
        run = tmp_path / case
        run.mkdir()
        (run / testbench.OFFSET_WAVES).write_text((CASES / case).read_text())
        with pytest.raises(testbench.TestbenchError, match=says):
            testbench.timing_figures(run, 1.8)
    offset_waves(tmp_path / testbench.OFFSET_WAVES, stop_cycles=40)
    with pytest.raises(testbench.TestbenchError, match="spans"):
        testbench.timing_figures(tmp_path, 1.8)
    (tmp_path / testbench.OFFSET_WAVES).write_text("0 0 0 0 0 0 0 0\n" * 20)
    with pytest.raises(testbench.TestbenchError, match="expected"):
        testbench.timing_figures(tmp_path, 1.8)


def test_post_needs_its_supply_and_prints_only_on_success(tmp_path, monkeypatch, capsys):
    offset_waves(tmp_path / testbench.OFFSET_WAVES)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert testbench.main(["--timing"]) == 1
    assert capsys.readouterr().out == ""
    for garbled in ("1.8 V", "0", "-1.8", "nan"):
        monkeypatch.setenv("SIGNOFF_VDD", garbled)
        assert testbench.main(["--timing"]) == 1
        assert capsys.readouterr().out == ""
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert testbench.main(["--timing"]) == 0
    figures = spice.parse_figures(capsys.readouterr().out)
    assert set(figures) == {"offset_mv", "offset_last_mv", "step_mv", "decision_ns", "energy_fj"}
    assert figures["energy_fj"] == pytest.approx(610.0, rel=1e-5)
    (tmp_path / testbench.OFFSET_WAVES).unlink()
    assert testbench.main(["--timing"]) == 1
    assert capsys.readouterr().out == ""


def test_offset_post_prints_the_three_offsets(tmp_path, monkeypatch, capsys):
    search_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert testbench.main([]) == 0
    assert set(spice.parse_figures(capsys.readouterr().out)) == {"offset_mv", "offset_last_mv", "step_mv"}


def test_offset_figures_of_the_sampled_programme(tmp_path):
    f = search_run(tmp_path / "a", first_v=-2.375e-3, last_v=0.625e-3)
    assert f == pytest.approx({"offset_mv": -2.375, "offset_last_mv": 0.625, "step_mv": -3.0}, abs=1e-9)
    # 10 decisions: the largest result short of the reach is 0.5 mV below it
    reach, last = bench.search_reach(testbench.OFFSET_STEPS)
    assert reach == pytest.approx(0.25575) and last == pytest.approx(0.25e-3)
    for sign in (1, -1):
        inside = sign * (reach - 2 * last)
        assert search_run(tmp_path / f"in{sign}", last_v=inside)["offset_last_mv"] == pytest.approx(inside * 1e3)
        with pytest.raises(testbench.TestbenchError, match="reach"):
            search_run(tmp_path / f"at{sign}", first_v=sign * reach)


def test_offset_programme_has_no_timed_decision_and_fewer_cycles():
    cms = testbench.decision_cms()
    lean, full = testbench.offset_program(cms), testbench.timing_program(cms)
    assert not lean.timed and lean.steps == {"first": 10, "last": 10}
    assert len(lean.cycles) == 1 + 2 * 2 * 10 + 1 and len(full.cycles) == 58


# ---- kickback figures --------------------------------------------------------------

LSB = 1.8 / 128


def test_kickback_figures_of_synthetic_waves(tmp_path):
    f, kicks = kick_run(tmp_path, changes={5: (0.2 * LSB, -0.6 * LSB, 0.05 * LSB)})
    assert len(kicks) == 16 and [k.decision for k in kicks[:4]] == [1, 1, 2, 2]
    assert f["kickback_lsb"] == pytest.approx(0.6, abs=1e-6)
    assert f["kick_decision_lsb"] == pytest.approx(0.3, abs=1e-6)
    assert f["kick_residual_lsb"] == pytest.approx(0.05, abs=1e-6)
    assert kicks[5].kick_v == pytest.approx(-0.6 * LSB, abs=1e-9)
    assert kicks[5].residual_v == pytest.approx(0.05 * LSB, abs=1e-9)


@pytest.mark.parametrize("order", [(2, 13), (13, 2)])
def test_largest_kick_decision_and_residual_in_either_order(tmp_path, order):
    big, small = order
    f, _ = kick_run(tmp_path, changes={big: (-0.5 * LSB, 0.7 * LSB, -0.08 * LSB),
                                       small: (0.45 * LSB, -0.65 * LSB, 0.07 * LSB)})
    assert f["kickback_lsb"] == pytest.approx(0.7, abs=1e-6)
    assert f["kick_decision_lsb"] == pytest.approx(0.5, abs=1e-6)
    assert f["kick_residual_lsb"] == pytest.approx(0.08, abs=1e-6)


def test_kickback_is_in_lsb_of_the_run_supply(tmp_path):
    lsb = 1.62 / 128
    f, _ = kick_run(tmp_path, vdd=1.62, changes={3: (0.1 * lsb, 0.9 * lsb, 0.0)})
    assert f["kickback_lsb"] == pytest.approx(0.9, abs=1e-6)


def test_a_window_without_a_decision_fails(tmp_path):
    _, kicks = kick_run(tmp_path / "late", late=(7, 1.4e-9))
    assert kicks[7].t_decision_s - kicks[7].t_rise_s == pytest.approx(1.4e-9, abs=1e-15)
    with pytest.raises(testbench.TestbenchError, match="window 8 .* does not decide"):
        kick_run(tmp_path / "never", undecided=7)


def test_a_switch_not_quite_open_fails(tmp_path):
    assert kick_run(tmp_path / "open", leak=(4, 1e-7))[0]["kickback_lsb"] == pytest.approx(0.4, abs=1e-6)
    with pytest.raises(testbench.TestbenchError, match="not floating"):
        kick_run(tmp_path / "leak", leak=(4, 1e-5))


def test_missing_garbled_or_short_kick_waves_fail(tmp_path, monkeypatch, capsys):
    with pytest.raises(testbench.TestbenchError, match="missing"):
        testbench.kickback_figures(tmp_path, 1.8)
    for case, says in (("kickback_testbench_garbled_waves.txt", "unparsed"),
                       ("kickback_testbench_short_waves.txt", "spans")):
        run = tmp_path / case
        run.mkdir()
        (run / testbench.KICK_WAVES).write_text((CASES / case).read_text())
        with pytest.raises(testbench.TestbenchError, match=says):
            testbench.kickback_figures(run, 1.8)
    kick_waves(tmp_path / testbench.KICK_WAVES)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert testbench.main(["--kickback"]) == 1
    assert capsys.readouterr().out == ""
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert testbench.main(["--kickback"]) == 0
    assert set(spice.parse_figures(capsys.readouterr().out)) == {"kickback_lsb", "kick_decision_lsb",
                                                                 "kick_residual_lsb"}
    assert (tmp_path / "kickback.txt").read_text().count("\n") == 17


def test_bottom_plate_levels_follow_the_scheme():
    start = testbench.plate_levels(1)
    assert [start[f"bp_{g}"] for g in testbench.GROUPS] == [0, 0, 0, 0, 1, 1, 1, 1, 1, 1, 1, 0]
    assert start == {k.replace("bp_", "bn_") if k.startswith("bp_") else k.replace("bn_", "bp_"): v
                     for k, v in start.items()}
    second = testbench.plate_levels(2)
    assert [second[f"bn_{g}"] for g in ("u1", "u2", "u3", "u4")] == [1, 1, 1, 1]
    assert [second[f"bp_{g}"] for g in ("u1", "u2", "u3", "u4")] == [0, 0, 0, 0]
    last = testbench.plate_levels(8)
    assert [last[f"bp_{g}"] for g in testbench.GROUPS] == [0] * 12
    assert [last[f"bn_{g}"] for g in testbench.GROUPS] == [1] * 11 + [0]
    with pytest.raises(testbench.TestbenchError, match="updown"):
        testbench.plate_levels(2, "split")


# ---- decks -------------------------------------------------------------------------

@pytest.mark.parametrize("write, committed", [(testbench.offset_deck, "benches/comparator/offset.sp"),
                                              (testbench.timing_deck, "benches/comparator/timing.sp"),
                                              (testbench.kickback_deck, "benches/kickback/kickback.sp")])
def test_decks_are_plain_and_current(write, committed):
    text = write()
    assert text == write()
    assert (ROOT / committed).read_text() == text
    lines = text.splitlines()
    assert not lines[0].startswith("*")
    assert lines[1] == lines[3] == "* " + "-" * 76
    assert lines[2] == f"* {Path(committed).name}: generated by {testbench.GENERATOR}"
    cards = [line.split()[0].lower() for line in lines if line.strip() and not line.startswith(("*", "+"))]
    assert not {".include", ".lib", ".subckt", ".model", ".param", ".temp"} & set(cards)
    assert sum(line.startswith("xdut ") and line.endswith(f" {testbench.CELL}") for line in lines) == 1
    for card in ("vddc vddc 0 {vdd}", "vddk vddk 0 {vdd}", "vcki cki 0 pulse(0 {vdd} "):
        assert any(line.startswith(card) for line in lines)
    words = " ".join(line for line in lines if not line.startswith("*")).replace("(", " ").split()
    assert "1.8" not in words and "{1.8}" not in words


def test_write_command(tmp_path):
    assert testbench.main(["--write-offset", str(tmp_path / "a" / "o.sp"), "--write-timing", str(tmp_path / "t.sp"),
                           "--write-kickback", str(tmp_path / "k.sp")]) == 0
    assert (tmp_path / "a" / "o.sp").read_text() == testbench.offset_deck()
    assert (tmp_path / "t.sp").read_text() == testbench.timing_deck()
    assert (tmp_path / "k.sp").read_text() == testbench.kickback_deck()
    assert testbench.main(["--write-offset", str(tmp_path / "o.sp"), "--kickback"]) == 1
    assert testbench.main(["--write-timing", str(tmp_path / "o.sp"), "--timing"]) == 1


# ---- against ngspice, on the stand-in schematic --------------------------------------

def ramp_program(cm, previous_cm, center_v, values):
    """Fixed decisions at center_v + each value, each after one at the previous common mode with +10 mV."""
    p = bench.Program()
    p.add(bench.Cycle(previous_cm, bench.PREVIOUS_V))
    for i, v in enumerate(values):
        p.add(bench.Cycle(previous_cm, bench.PREVIOUS_V))
        p.timed_cycle(f"r{i}", cm, center_v + v)
    p.add(bench.Cycle(cm, bench.PREVIOUS_V))
    return p


def test_offset_agrees_with_a_slow_ramp_in_a_second_transient(tmp_path):
    # The ramp deck has the offset deck's devices in the same order, so the same seed
    # draws the same mismatch; a ramp of +-1.5 mV about a 5 mV result finds no trip if
    # the search is off by a factor of 2 or has the wrong sign.
    header = bench.corner(LIMITS, "tt_cold", mismatch=True)
    f = testbench.run_timing(header, tmp_path / "search", seed=1)
    assert abs(f["offset_mv"]) > 3.0
    cms = testbench.decision_cms()
    values = [i * 0.05e-3 for i in range(-30, 31)]
    program = ramp_program(cms[1], cms[0], f["offset_mv"] * 1e-3, values)
    deck = testbench.program_deck(program, "ramp", "ramp.sp", [])
    spice.run(testbench.compose(deck, header, [testbench.stand_in()]), tmp_path / "ramp", seed=1)
    time, waves = bench.read_waves(tmp_path / "ramp" / testbench.OFFSET_WAVES)
    signs = bench.signs(time, waves, program, testbench.TIMING)
    trip, flips = montecarlo.trip_of(f["offset_mv"] * 1e-3, values, [signs[f"r{i}"] for i in range(len(values))])
    assert flips == 1
    assert trip * 1e3 == pytest.approx(f["offset_mv"], abs=0.1)


def hand_energy_fj(cm_v, vdd=1.8, vt_v=0.632):
    """One decision of the stand-in at tt, -40 C, by hand from the kit's model cards: the
    charge that the supplies put back each cycle (the schematic has no junction areas)."""
    s = testbench.STAND_IN
    cox_n, cox_p = 3.9 * 8.854e-3 / 4.148e-3, 3.9 * 8.854e-3 / 4.23e-3   # fF/um2, from toxe
    cov_n, cov_p = 0.2449, 0.0525                                   # fF/um, cgdo = cgso
    w_in, w_ln, w_lp = s.in_w * s.in_nf, s.ln_w * s.ln_nf, s.lp_w * s.lp_nf
    gate_ln, gate_lp = cox_n * w_ln * s.ln_l, cox_p * w_lp * s.lp_l
    gate_buffer = cox_n * 0.42 * 0.15 + cox_p * 0.84 * 0.15
    # vt_v: vth0 of the 3 x 0.9 um bin with its length and width terms, 0.573 V at 30 C,
    # and kt1 of -0.2575 V to -40 C
    channel = 2 * cox_n * w_in * s.in_l * (cm_v - vt_v)               # both input channels
    p_and_q = 2 * vdd * (cov_n * w_in + cov_n * w_ln + cov_p * s.rst_w)
    out = vdd * (gate_ln + gate_lp + gate_buffer + cov_n * w_ln + cov_p * (w_lp + s.rst_w))
    latch = gate_ln * (vdd - 0.6)                                   # the latch nfet left on
    cmp = vdd * (bench.C_LOAD_F * 1e15 + cov_n * 0.42 + cov_p * 0.84)
    tail = 2 * cov_n * w_in * (cm_v - vt_v)
    clock = vdd * (cox_n * s.tail_w * 0.15 + 4 * cox_p * s.rst_w * 0.15 + cov_n * 2 + cov_p * 4)
    return vdd * (channel + p_and_q + out + latch + cmp + tail + clock)


def test_energy_agrees_with_a_hand_figure(tmp_path):
    f = testbench.run_timing(bench.corner(LIMITS, "tt_cold"), tmp_path)
    # the largest is at decision 2's common mode, the higher one
    hand = hand_energy_fj(testbench.decision_cms()[1])
    assert 500 < hand < 750
    assert 0.8 < f["energy_fj"] / hand < 1.25
    assert abs(f["offset_mv"]) < 0.2 and abs(f["step_mv"]) < 0.2


KICK_MEAS = """bdiff diff 0 v = v(topp) - v(topn)
bapart apart 0 v = abs(v(cmpp) - v(cmpn))
.control
tran {step} {stop}
meas tran t1 when v(clk)=0.9 rise={r1}
meas tran t2 when v(clk)=0.9 rise={r2}
let tref = t1 - 0.1n
let tres = t2 - 0.1n
meas tran dref find v(diff) at=$&tref
meas tran dmax max v(diff) from=$&tref to=$&t2
meas tran dmin min v(diff) from=$&tref to=$&t2
meas tran tdec when v(apart)=0.9 rise=1 td=$&t1
meas tran ddec find v(diff) at=$&tdec
meas tran dres find v(diff) at=$&tres
print dref dmax dmin ddec dres
"""


def kick_deck(extra="", window=2):
    a = 2 * window + 1
    text = testbench.kickback_deck()
    tran = f"tran {testbench.KICK_T_STEP:.4g} {testbench.kick_cycles() * T:.6g}"
    # CLK starts high, so cycle c's rise is the (c + 1)th
    meas = KICK_MEAS.format(step=f"{testbench.KICK_T_STEP:.4g}", stop=f"{testbench.kick_cycles() * T:.6g}",
                            r1=a + 1, r2=a + 2)
    return text.replace(f".control\n{tran}\n", extra + meas)


def test_kickback_agrees_with_ngspice_measure(tmp_path):
    header = bench.corner(LIMITS, "tt_cold")
    figures = spice.run(testbench.compose(kick_deck(), header, [testbench.stand_in(), CDAC.read_text()]), tmp_path,
                        expect=["dref", "dmax", "dmin", "ddec", "dres"])
    f, kicks = testbench.kickback_figures(tmp_path, 1.8)
    k = kicks[2]
    assert (k.decision, k.sign) == (2, 1)
    largest = max(figures["dmax"] - figures["dref"], figures["dmin"] - figures["dref"], key=abs)
    assert k.kick_v == pytest.approx(largest, rel=0.01)
    assert k.decision_v == pytest.approx(figures["ddec"] - figures["dref"], abs=5e-6)
    assert k.residual_v == pytest.approx(figures["dres"] - figures["dref"], abs=2e-6)
    assert 0.05 < f["kickback_lsb"] < 2 and f["kick_residual_lsb"] < 0.01


def test_kickback_halves_on_twice_the_top_plate(tmp_path):
    # a second cdac's worth of capacitance on each top plate; the comparator's own
    # input (about 90 fF in reset) keeps the ratio a little above a half
    header = bench.corner(LIMITS, "tt_cold")
    cells = [testbench.stand_in(), CDAC.read_text()]
    once, _ = testbench.run_kickback(header, tmp_path / "once", cells)
    text = testbench.kickback_deck().replace(".nodeset", "cxp topp 0 1183.4f\ncxn topn 0 1183.4f\n.nodeset")
    spice.run(testbench.compose(text, header, cells), tmp_path / "twice")
    twice, _ = testbench.kickback_figures(tmp_path / "twice", 1.8)
    ratio = twice["kickback_lsb"] / once["kickback_lsb"]
    assert 0.5 < ratio < 0.6


def test_planted_residual_agrees_with_a_hand_charge(tmp_path):
    # The input pair's gate-drain overlap (cgdo 0.2449 fF/um on 24 um: 5.878 fF) swung
    # by VDD during the reset of window 3 (decision 2, TOPP higher) and left there.
    # By hand, on the schematic cdac's 128 units of 9.245 fF (the kit's 2 fF/um2 on
    # 2.15 um squares: 1183.4 fF) plus the comparator's input in reset (taken as
    # 90 fF, half its gate; 12 fF to 180 fF moves the figure by 7 %) and the plant:
    c_plant_ff = 0.2449 * 24
    hand_lsb = c_plant_ff * 1.8 / (1183.4 + 90 + c_plant_ff) / LSB
    step_s = 6 * T + 0.4e-9
    plant = (f"cplant topp plant {c_plant_ff:.4g}f\n"
             f"vplant plant 0 pwl(0 0 {step_s:.6g} 0 {step_s + 50e-12:.6g} {{vdd}})\n.nodeset")
    text = testbench.kickback_deck().replace(".nodeset", plant)
    header = bench.corner(LIMITS, "tt_cold")
    spice.run(testbench.compose(text, header, [testbench.stand_in(), CDAC.read_text()]), tmp_path)
    f, kicks = testbench.kickback_figures(tmp_path, 1.8)
    assert kicks[2].residual_v / LSB == pytest.approx(hand_lsb, rel=0.08)
    assert f["kick_residual_lsb"] == pytest.approx(hand_lsb, rel=0.08)
    # the other windows keep the comparator's own residual: it returns to its reset state
    assert max(abs(k.residual_v) for i, k in enumerate(kicks) if i != 2) / LSB < 0.01
