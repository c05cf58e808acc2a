# ----------------------------------------------------------------------------
# test_steps.py: dac steps deck, settling times and reference energy
# ----------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np
import pytest

from gimcap.adc import steps, tracking
from gimcap.sar import dac

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
VDD   = 1.8
DT    = 10e-12
RATIO = 0.94       # moved step over the ideal one, as the extracted block gives
TAU   = 0.2e-9
Q_STEP, Q_RESET = 0.1e-12, 1.0e-12   # charge a step and a reset draw from VDD
I_STATIC = -1e-6


def ramp(t, at, low, high):
    """A 50 ps edge through its 50 % point at `at`."""
    return low + (high - low) * np.clip((t - at) / steps.EDGE_S + 0.5, 0, 1)


def pulse(t, at, charge, width=0.2e-9):
    """A triangular current drawn from VDD (negative in ngspice's sense) holding `charge`."""
    return -charge * 2 / width * np.clip(1 - np.abs(t - at - width / 2) / (width / 2), 0, None)


def waves(taus=None, ratios=None, pins=None, glitch=None, charges=None, shift_s=0.0, dt=DT, stop=None, quiet=False):
    """Synthetic data of the steps deck: ideal SAR pins, exponential top-plate steps, supply current.

    taus[n][k-1] and ratios[n][k-1] set step k of conversion n; pins[n] replaces its fired pins;
    glitch = (n, k, delay_s, volts) adds a last excursion to that step; charges[n] scales its charge."""
    record = steps.conversions()
    stop = stop or (steps.quiet_stop_s(record) if quiet else steps.stop_s(record))
    t = np.arange(0, stop + dt / 2, dt)
    ck = sum(np.minimum(ramp(t, steps.rise_s(n), 0, VDD), ramp(t, steps.fall_s(n), VDD, 0))
             for n in range(len(record) + 1))
    current = np.full_like(t, I_STATIC)
    if quiet:
        return t + shift_s, {"ck": ck, "vdd": np.full_like(t, VDD), "ivdd": current}
    out = {f"{s}{k}": np.zeros_like(t) for s in ("fp", "fn") for k in range(1, steps.STEPS + 1)}
    top = {"topp": np.full_like(t, VDD / 2), "topn": np.full_like(t, VDD / 2)}
    for n, conversion in enumerate(record):
        fired = pins[n] if pins and n in pins else [steps.fired_pin(k, p)
                                                    for k, p in enumerate(steps.decisions(conversion.x), 1)]
        reset = steps.rise_s(n + 1) + steps.RESET_S
        scale = charges.get(n, 1.0) if charges else 1.0
        for k, pin in enumerate(fired, 1):
            at = steps.fire_s(n, k)
            on = (t > at - steps.EDGE_S) & (t < reset + steps.EDGE_S)
            out[pin] = np.where(on, np.minimum(ramp(t, at, 0, VDD), ramp(t, reset, VDD, 0)), out[pin])
            plate, sense = steps.moved(pin)
            tau = taus[n][k - 1] if taus else TAU
            ratio = ratios[n][k - 1] if ratios else RATIO
            size = sense * ratio * VDD * steps.step_cu(k) / 128
            inside = (t > at) & (t < reset)
            top[plate][inside] += size * (1 - np.exp(-(t[inside] - at) / tau))
            if glitch and glitch[:2] == (n, k):
                top[plate][inside & (t > at + glitch[2])] += glitch[3] * (
                    t[inside & (t > at + glitch[2])] < at + glitch[2] + 0.05e-9)
            current += pulse(t, at, Q_STEP * scale)
        current += pulse(t, reset, Q_RESET * scale)
        after = t >= steps.rise_s(n + 1)
        for plate in top:
            top[plate][after] = VDD / 2
    return t + shift_s, {"ck": ck, **out, **top, "vdd": np.full_like(t, VDD), "ivdd": current}


def write(path, data, columns):
    t, w = data
    table = np.column_stack([c for name in columns for c in (t, w[name])])
    np.savetxt(path, table, fmt="%.9e")
    return path


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    """A run folder of the plain synthetic data, and its figures."""
    folder = tmp_path_factory.mktemp("plain")
    write(folder / steps.STEP_WAVES, waves(), steps.STEP_COLUMNS)
    write(folder / steps.QUIET_WAVES, waves(quiet=True, dt=7e-12), steps.QUIET_COLUMNS)
    return folder, steps.figures(folder)


def run_dir(tmp_path, quiet=None, **options):
    write(tmp_path / steps.STEP_WAVES, waves(**options), steps.STEP_COLUMNS)
    write(tmp_path / steps.QUIET_WAVES, quiet or waves(quiet=True, dt=7e-12), steps.QUIET_COLUMNS)
    return tmp_path


def table(value, **at):
    """taus or ratios for every step of every conversion, with (n, k) entries replaced."""
    rows = [[value] * steps.STEPS for _ in steps.conversions()]
    for (n, k), v in at.get("at", {}).items():
        rows[n][k - 1] = v
    return rows


# ---- the ideal SAR and the wiring ------------------------------------------------

def test_the_two_paths_and_their_codes():
    assert steps.decisions(253 / 256) == [True] * 7
    assert steps.code(253 / 256) == 254
    assert steps.decisions(85 / 256) == [True, False] * 3 + [True]
    assert steps.code(85 / 256) == 170
    # by hand: -0.6389 VDD lies between -82/128 and -81/128, code 128 - 82 = 46
    assert steps.code(-0.6389) == 46
    with pytest.raises(steps.StepsError, match="ties"):
        steps.decisions(0.5)
    with pytest.raises(steps.StepsError, match="full scale"):
        steps.decisions(1.0)


def test_codes_are_every_sixteenth_of_the_tracking_record():
    record = steps.conversions()
    assert [c.name for c in record] == ["code0", "code1", "code2", "code3", "same", "alternate"]
    assert [steps.code(c.x) for c in record[:4]] == [46, 226, 209, 29]
    assert [c.energy for c in record] == [True] * 4 + [False] * 2
    with pytest.raises(steps.StepsError, match="divide"):
        steps.conversions(5)


def test_each_pin_moves_the_plate_of_the_wiring():
    assert steps.moved("fp1") == ("topn", 1)
    assert steps.moved("fn1") == ("topp", 1)
    assert steps.moved("fp2") == ("topp", -1)
    assert steps.moved("fn7") == ("topn", -1)
    assert steps.moved("fp3", "up") == ("topn", 1)
    assert [steps.step_cu(k) for k in range(1, 8)] == [64, 32, 16, 8, 4, 2, 1]


# ---- settling ----------------------------------------------------------------------

def test_exponential_settles_at_its_hand_calculated_time(plain):
    _, figures = plain
    # by hand: the 64-Cu step of 0.94 x 0.9 V settles to 1 mV of the value 0.1 ns
    # before the next step, 4.4 ns after its own: tau ln(step / (band + step e^(-4.4/tau)))
    size = RATIO * VDD * 64 / 128
    expected = 0.2 * math.log(size / (1e-3 + size * math.exp(-4.4 / 0.2)))
    assert figures["step1_ns"] == pytest.approx(expected, rel=0.005)
    assert expected == pytest.approx(0.2 * 6.7405, abs=1e-3)   # ln(846 mV / 1 mV)
    assert figures["settle_max_ns"] == figures["step1_ns"]


@pytest.mark.parametrize("slow, tau", [((0, 1), 0.4e-9), ((5, 7), 1.0e-9)])
def test_slowest_step_is_found_in_either_place(tmp_path, slow, tau):
    figures = steps.figures(run_dir(tmp_path, taus=table(TAU, at={slow: tau})))
    k = slow[1]
    assert figures["settle_max_ns"] == figures[f"step{k}_ns"]
    assert figures[f"step{k}_ns"] > 2.0
    other = 7 if k == 1 else 1
    assert figures[f"step{other}_ns"] < figures[f"step{k}_ns"] - 0.5


@pytest.mark.parametrize("first, second", [(0.3e-9, 0.25e-9), (0.25e-9, 0.3e-9)])
def test_a_step_takes_the_worst_of_the_conversions_in_either_order(tmp_path, first, second):
    figures = steps.figures(run_dir(tmp_path, taus=table(TAU, at={(1, 2): first, (4, 2): second})))
    size = RATIO * VDD * 32 / 128
    expected = 0.3 * math.log(size / (1e-3 + size * math.exp(-4.4 / 0.3)))
    assert figures["step2_ns"] == pytest.approx(expected, rel=0.005)


@pytest.mark.parametrize("volts, late", [(1.05e-3, True), (0.95e-3, False)])
def test_an_excursion_just_past_the_band_sets_the_time(tmp_path, volts, late):
    # 3 ns after step 3 of conversion 2, a 50 ps excursion just past or just inside 1 mV
    figures = steps.figures(run_dir(tmp_path, glitch=(2, 3, 3e-9, volts)))
    if late:
        assert figures["step3_ns"] == pytest.approx(3.05, abs=0.02)
    else:
        assert figures["step3_ns"] < 1.3


def test_a_plate_still_moving_at_the_window_end_fails(tmp_path):
    with pytest.raises(steps.StepsError, match="still moving"):
        steps.figures(run_dir(tmp_path, taus=table(TAU, at={(3, 4): 2e-9})))


@pytest.mark.parametrize("ratio, good", [(0.49, False), (0.51, True), (1.49, True), (1.51, False), (-0.94, False)])
def test_a_step_far_from_its_capacitance_voids_the_run(tmp_path, ratio, good):
    folder = run_dir(tmp_path, ratios=table(RATIO, at={(1, 5): ratio}))
    if good:
        steps.figures(folder)
    else:
        with pytest.raises(steps.StepsError, match="not near"):
            steps.figures(folder)


def test_pins_other_than_the_ideal_sar_fail(tmp_path):
    fired = [steps.fired_pin(k, p) for k, p in enumerate(steps.decisions(steps.conversions()[4].x), 1)]
    fired[2] = "fn3"
    with pytest.raises(steps.StepsError, match="the ideal SAR"):
        steps.figures(run_dir(tmp_path, pins={4: fired}))


# ---- energy ------------------------------------------------------------------------

def test_energy_is_the_drawn_charge_less_the_quiet_run(plain):
    _, figures = plain
    # by hand: 1.8 V x (7 x 0.1 pC + 1 pC) = 3.06 pJ a conversion, 61.2 uW at 20 MS/s
    for n in range(4):
        assert figures[f"energy_code{n}_pj"] == pytest.approx(3.06, rel=1e-3)
    assert figures["energy_pj"] == pytest.approx(3.06, rel=1e-3)
    assert figures["power_uw"] == pytest.approx(61.2, rel=1e-3)


def test_energy_is_the_mean_of_the_codes(tmp_path):
    figures = steps.figures(run_dir(tmp_path, charges={1: 2.0, 5: 3.0}))
    assert figures["energy_code1_pj"] == pytest.approx(6.12, rel=1e-3)
    # the alternate path (5) is outside the mean
    assert figures["energy_pj"] == pytest.approx((3 * 3.06 + 6.12) / 4, rel=1e-3)


def test_runs_whose_clocks_differ_or_that_end_early_fail(tmp_path):
    with pytest.raises(steps.StepsError, match="clock edges differ"):
        steps.figures(run_dir(tmp_path, quiet=waves(quiet=True, shift_s=20e-12)))
    short = waves(quiet=True, stop=steps.fall_s(3) + 1e-9)
    with pytest.raises(steps.StepsError, match="falling clock edges"):
        steps.figures(run_dir(tmp_path, quiet=short))


def test_a_conversion_that_returns_energy_fails(tmp_path):
    with pytest.raises(steps.StepsError, match="no energy"):
        steps.figures(run_dir(tmp_path, charges={2: -1.0}))


# ---- files and command ----------------------------------------------------------

def test_missing_garbled_and_short_data_fail(tmp_path, plain, capsys):
    folder, _ = plain
    (tmp_path / steps.QUIET_WAVES).write_text((folder / steps.QUIET_WAVES).read_text())
    with pytest.raises(steps.StepsError, match="missing"):
        steps.figures(tmp_path)
    for case, message in (("steps_garbled_waves.txt", "unparsed"), ("steps_short_waves.txt", "expected")):
        (tmp_path / steps.STEP_WAVES).write_text((CASES / case).read_text())
        with pytest.raises(steps.StepsError, match=message):
            steps.figures(tmp_path)
        assert steps.main([str(tmp_path)]) == 1
    assert "Error:" in capsys.readouterr().err
    # a whole file of the right columns that ends before the record does
    whole = (folder / steps.STEP_WAVES).read_text().splitlines()
    (tmp_path / steps.STEP_WAVES).write_text("\n".join(whole[:len(whole) // 2]) + "\n")
    with pytest.raises(steps.StepsError, match="clock edges"):
        steps.figures(tmp_path)


def test_main_prints_every_figure(plain, capsys, monkeypatch):
    folder, figures = plain
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert steps.main([]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(out) == set(figures)
    assert float(out["settle_max_ns"]) == pytest.approx(figures["settle_max_ns"], abs=1e-4)
    monkeypatch.delenv("SIGNOFF_DIR")
    assert steps.main([]) == 1


# ---- decks -------------------------------------------------------------------------

def test_steps_deck_is_plain_and_current(tmp_path):
    text = steps.deck()
    assert (ROOT / "benches" / "dac" / "steps.sp").read_text() == text
    assert steps.main(["--write", str(tmp_path / "a" / "s.sp")]) == 0
    assert (tmp_path / "a" / "s.sp").read_text() == text
    assert steps.main(["--write", str(tmp_path / "s.sp"), str(tmp_path)]) == 1
    lines = text.splitlines()
    assert not lines[0].startswith("*")
    assert lines[2] == f"* steps.sp: generated by {steps.GENERATOR}"
    joined = re.sub(r"\n\+", " ", text)
    block = [line.split() for line in joined.splitlines() if line.startswith("xdac ")]
    assert len(block) == 1 and len(block[0]) == len(dac.PORTS) + 2 and block[0][-1] == "dac"
    assert block[0][1:-1] == [{"CLK": "ck", "VSS": "0"}.get(p, p.lower())
                              for p in dac.PORTS]
    assert "xcmp 0 topp topn cmpp cmpn vddc 0 comparator" in lines
    assert sum(line.startswith("tran ") for line in lines) == 2
    words = " ".join(line for line in lines if not line.startswith("*")).replace("(", " ").split()
    assert "1.8" not in words


def test_each_pin_of_the_deck_fires_as_the_ideal_sar():
    joined = re.sub(r"\n\+", " ", steps.deck())
    record = steps.conversions()
    for k in range(1, steps.STEPS + 1):
        for side in ("fp", "fn"):
            card = re.search(rf"^v{side}{k} {side}{k} 0 pwl\((.*)\)$", joined, re.M)
            values = card.group(1).split()
            rises = [float(values[i + 2]) for i in range(0, len(values) - 2, 2)
                     if values[i + 1] == "0" and values[i + 3] != "0"]
            expected = [steps.fire_s(n, k) + steps.EDGE_S / 2 for n, c in enumerate(record)
                        if steps.fired_pin(k, steps.decisions(c.x)[k - 1]) == f"{side}{k}"]
            assert rises == pytest.approx(expected, abs=1e-15)


def test_tracking_deck_holds_the_pins_low_and_feeds_its_post():
    lines = (ROOT / "benches" / "dac" / "tracking.sp").read_text().splitlines()
    block = [line.split() for line in lines if line.startswith("xdac ")]
    assert len(block) == 1 and len(block[0]) == len(dac.PORTS) + 2 and block[0][-1] == "dac"
    assert block[0][4:18] == ["0"] * 14
    written = [line.split() for line in lines if line.startswith("wrdata ")]
    assert written == [["wrdata", "tracking.txt"] + [f"v({c})" for c in tracking.COLUMNS]]
