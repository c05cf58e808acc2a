# ----------------------------------------------------------------------------
# test_logicbench.py: SAR logic testbench decks and their figures
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from gimcap import spice
from gimcap.sar import logicbench as lb
from gimcap.sar.logicbench import COLUMNS, Conversion, LogicBenchError

ROOT  = Path(__file__).resolve().parents[1]
STUB  = ROOT / "tests" / "cases" / "sarlogic_stub.spice"
VDD   = 1.8
EDGE  = 0.05          # ns, 0 to 100 %


# ---- hand-written waves -------------------------------------------------------
# Conversion n: CLK rises at 50 n ns (n > 0) and falls 10 ns later. Decision k
# (0 first) has CKC high from fall + 1 + 3 k ns for 1 ns unless forced; its
# valid comes 0.5 ns after CKC rises and falls 0.3 ns after CKC falls; its pin
# rises 0.2 ns before CKC falls; DONE rises 0.5 ns after the last CKC fall.

class Waves:
    def __init__(self, stop_ns):
        self.stop = stop_ns
        self.edges = {c: [] for c in COLUMNS if c != "idd"}
        self.idd = None
        self.times = set()

    def pulse(self, column, on_ns, off_ns=None):
        self.edges[column].append((on_ns, off_ns))

    def write(self, path, drop=(), garble=None):
        times = {0.0, self.stop} | self.times
        for pulses in self.edges.values():
            for on, off in pulses:
                for at in (on, off):
                    if at is not None:
                        times.update((at - EDGE / 2, at + EDGE / 2))
        t = np.array(sorted(x for x in times if 0 <= x <= self.stop))
        columns = []
        for name in COLUMNS:
            if name in drop:
                continue
            if name == "idd":
                columns.append(np.full_like(t, -1e-4) if self.idd is None else self.idd(t))
                continue
            v = np.zeros_like(t)
            for on, off in self.edges[name]:
                v += np.clip((t - on) / EDGE + 0.5, 0, 1)
                if off is not None:
                    v -= np.clip((t - off) / EDGE + 0.5, 0, 1)
            columns.append(VDD * v)
        lines = [" ".join(f"{x * 1e-9:.9e} {c[i]:.6e}" if name != "idd" else f"{x * 1e-9:.9e} {c[i]:.6e}"
                          for name, c in zip([n for n in COLUMNS if n not in drop], columns))
                 for i, x in enumerate(t)]
        if garble is not None:
            lines[garble] = lines[garble].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
        return path


def code_bits(code):
    return [int(b) for b in f"{code:08b}"]


def conversion(w, n, code, forced=(), late=(), limit_ns=4.0, gaps_ns=None, done_ns=None, skip_pin=None,
               extra_ckc=False, dout=None, high_ns=10.0):
    """Decisions of conversion n that store `code`; forced and late decisions (1 first) end on
    the time limit, a late one with a valid 0.1 ns after it."""
    rise = 50.0 * n
    if n:
        w.pulse("ck", rise, rise + high_ns)
    else:
        w.pulse("ck", -1.0, high_ns)
    fall = rise + high_ns
    bits = code_bits(code)
    gaps = gaps_ns or [3.0] * 8
    at = fall + 1.0
    end = None
    for k in range(1, 9):
        tick = at
        if k in forced or k in late:
            limit = tick + limit_ns
            w.pulse("reqlim", limit, limit + 0.8)
            end = limit + 0.8
            if k in late:
                w.pulse("cmpn", limit + 0.1, end + 0.3)
        else:
            end = tick + 1.0
            w.pulse("cmpp" if bits[k - 1] else "cmpn", tick + 0.5, end + 0.3)
        w.pulse("ckc", tick, end)
        if k <= 7 and k != skip_pin:
            w.pulse(f"fp{k}" if bits[k - 1] else f"fn{k}", end - 0.2, rise + 50.0)
        at = tick + gaps[k - 1] + (end - tick - 1.0)
    if extra_ckc:
        w.pulse("ckc", end + 1.0, end + 1.5)
    done_at = fall + done_ns if done_ns is not None else end + 0.5
    w.pulse("done", done_at, rise + 50.0)
    for b, bit in enumerate(reversed(code_bits(code if dout is None else dout))):
        if bit:
            w.pulse(f"dout{b}", done_at - 0.2, rise + 50.0 + 30.0)
    return fall


def run_of(record, codes=None, options=None):
    w = Waves(50.0 * len(record) + 1.0)
    for n, c in enumerate(record):
        conversion(w, n, lb.ideal_code(c.vin_v) if codes is None else codes[n], **(options or {}).get(n, {}))
    w.pulse("ck", 50.0 * len(record), None)
    return w


NORMAL = lb.normal_record()


# ---- conversions and decks ----------------------------------------------------

def test_ideal_code_of_the_stand_in():
    assert lb.ideal_code(0.0) == 128
    assert lb.ideal_code(-1e-6) == 127
    assert lb.ideal_code(lb.centre_v(85)) == 85
    assert lb.ideal_code(-2.0) == 0 and lb.ideal_code(2.0) == 255


def test_each_transition_is_resolved_by_its_decision():
    for k in range(1, 9):
        above, below = lb.ideal_code(lb.transition_v(k) + 1e-4), lb.ideal_code(lb.transition_v(k) - 1e-4)
        assert above - below == 1
        assert code_bits(above)[k - 1] == 1 and code_bits(below)[k - 1] == 0
        assert code_bits(above)[k:] == [0] * (8 - k) and code_bits(below)[k:] == [1] * (8 - k)
    with pytest.raises(LogicBenchError, match="decision 9"):
        lb.transition_v(9)


def test_a_forced_decision_at_a_withheld_input_costs_one_lsb_and_a_late_one_none():
    for c in lb.withheld_record():
        k = c.withheld or c.late
        bits = code_bits(lb.ideal_code(c.vin_v))
        forced = int("".join(map(str, bits[:k - 1] + [0] + [1] * (8 - k))), 2)
        assert abs(forced - lb.ideal_code(c.vin_v)) == (1 if c.withheld else 0)


def test_decks_carry_the_block_the_loads_and_no_models():
    for name in lb.DECKS:
        text = lb.deck(name)
        assert text.startswith(lb.DECKS[name][0] + "\n")
        assert "sarlogic" in text and ".lib" not in text and ".include" not in text
        assert "v(xdut.limit[5])" in text and "wrdata logic.txt" in text
        assert ".param thigh_ns = 10" in text
        for k in range(1, 8):
            assert f"cfp{k} fp{k} 0 {lb.FP_LOAD_FF[k - 1]:.2f}f" in text
        assert f"cckc ckc 0 {lb.CKC_LOAD_FF:.2f}f" in text


def test_committed_decks_equal_the_generator():
    for name in ("logic_limit", "logic_power"):
        assert (ROOT / "benches" / "sarlogic" / f"{name}.sp").read_text() == lb.deck(name, lb.CI_RECORDS[name]())


def test_unknown_deck_fails():
    with pytest.raises(LogicBenchError, match="no deck"):
        lb.deck("logic_fast")


# ---- figures of the conversion deck -------------------------------------------

def test_clean_run_gives_the_hand_figures(tmp_path):
    path = run_of(NORMAL).write(tmp_path / lb.WAVES)
    figures = lb.figures("logic", tmp_path, VDD, NORMAL)
    # eighth CKC rise at fall + 1 + 21 ns, its valid 0.5 ns later
    assert figures["valid8_fall_ns"] == pytest.approx(22.5, abs=1e-3)
    assert figures["valid8_ns"] == pytest.approx(32.5, abs=1e-3)
    # pin 0.2 ns before CKC falls, CKC high 1 ns, next CKC 3 ns after the last
    assert figures["settle_ns"] == pytest.approx(3.0 - 0.8, abs=1e-3)
    assert figures["code_error_lsb"] == 0 and figures["limits_fired"] == 0
    assert figures["t_dec_ns"] == pytest.approx(0.5, abs=1e-3)
    assert figures["done_ns"] == pytest.approx(23.0 + 0.5, abs=1e-3)
    assert "limit_ns" not in figures
    assert path.is_file()


def test_a_code_one_off_is_past_the_normal_bound(tmp_path):
    codes = [lb.ideal_code(c.vin_v) for c in NORMAL]
    codes[1] += 1
    run_of(NORMAL, codes).write(tmp_path / lb.WAVES)
    assert lb.figures("logic", tmp_path, VDD, NORMAL)["code_error_lsb"] == 1


def test_a_limit_that_fires_on_a_normal_input_is_counted_and_voids_the_valid_figures(tmp_path):
    codes = [lb.ideal_code(c.vin_v) for c in NORMAL]
    bits = code_bits(codes[2])
    bits[5] = 0
    codes[2] = int("".join(map(str, bits)), 2)
    run_of(NORMAL, codes, options={2: {"forced": (6,)}}).write(tmp_path / lb.WAVES)
    figures = lb.figures("logic", tmp_path, VDD, NORMAL)
    assert figures["limits_fired"] == 1 and figures["limits_forced"] == 1
    assert figures["limit_ns"] == pytest.approx(4.0, abs=1e-3)
    assert "valid8_ns" not in figures and "valid8_fall_ns" not in figures


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_settling_and_latest_valid_whichever_conversion(tmp_path, order):
    slow = {"gaps_ns": [3.0] * 3 + [2.7] + [3.0] * 4}
    late = {"gaps_ns": [3.4] + [3.0] * 7}
    record = NORMAL[:2]
    options = dict(zip(order, (slow, late)))
    run_of(record, options=options).write(tmp_path / lb.WAVES)
    figures = lb.figures("logic", tmp_path, VDD, record)
    assert figures["settle_ns"] == pytest.approx(2.7 - 0.8, abs=1e-3)
    assert figures["valid8_fall_ns"] == pytest.approx(1.0 + 21.4 + 0.5, abs=1e-3)


def test_settling_just_under_the_dac_step_is_read(tmp_path):
    record = NORMAL[:1]
    run_of(record, options={0: {"gaps_ns": [3.0, 3.0, 1.41] + [3.0] * 5}}).write(tmp_path / lb.WAVES)
    assert lb.figures("logic", tmp_path, VDD, record)["settle_ns"] == pytest.approx(0.61, abs=1e-3)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_largest_code_error_whichever_conversion(tmp_path, order):
    record = NORMAL[:2]
    ideal = [lb.ideal_code(c.vin_v) for c in record]
    codes = list(ideal)
    codes[order[0]] += 2
    codes[order[1]] -= 1
    run_of(record, codes).write(tmp_path / lb.WAVES)
    assert lb.figures("logic", tmp_path, VDD, record)["code_error_lsb"] == 2


# ---- figures of the withheld and late deck -------------------------------------

LIMIT = lb.withheld_record((2, 5), (3,))


def forced_code(c):
    k = c.withheld or c.late
    bits = code_bits(lb.ideal_code(c.vin_v))
    return int("".join(map(str, bits[:k - 1] + [0] + [1] * (8 - k))), 2)


def limit_run(tmp_path, codes=None, options=None):
    codes = codes or [forced_code(c) for c in LIMIT]
    opts = {n: {"forced": (c.withheld,)} if c.withheld else {"late": (c.late,)} for n, c in enumerate(LIMIT)}
    for n, extra in (options or {}).items():
        opts[n].update(extra)
    return run_of(LIMIT, codes, opts).write(tmp_path / lb.WAVES)


def test_withheld_and_late_decisions_give_the_hand_figures(tmp_path):
    limit_run(tmp_path)
    figures = lb.figures("logic_limit", tmp_path, VDD, LIMIT)
    assert figures["withheld_error_lsb"] == 1
    assert figures["late_error_lsb"] == 0
    assert figures["late_ckc_rises_min"] == 8 and figures["late_ckc_rises_max"] == 8
    assert figures["limits_max"] == 1 and figures["forced_max"] == 1
    # the late answer is left out of the stand-in's decision time
    assert figures["t_dec_ns"] == pytest.approx(0.5, abs=1e-3)
    assert figures["limit_ns"] == pytest.approx(4.0, abs=1e-3)
    # seven decisions of 3 ns, one of 4.8 ns, DONE 0.5 ns after the last CKC fall
    assert figures["done_ns"] == pytest.approx(1.0 + 21.0 + 3.8 + 1.0 + 0.5, abs=1e-3)


def test_done_just_past_the_shortest_clock_low_is_read(tmp_path):
    limit_run(tmp_path, options={1: {"done_ns": 39.01}})
    assert lb.figures("logic_limit", tmp_path, VDD, LIMIT)["done_ns"] == pytest.approx(39.01, abs=1e-3)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_largest_withheld_error_and_latest_done_whichever_conversion(tmp_path, order):
    codes = [forced_code(c) for c in LIMIT]
    codes[order[0]] -= 1              # 2 LSB off
    limit_run(tmp_path, codes, options={order[0]: {"done_ns": 33.0}, order[1]: {"done_ns": 35.5}})
    figures = lb.figures("logic_limit", tmp_path, VDD, LIMIT)
    assert figures["withheld_error_lsb"] == 2
    assert figures["done_ns"] == pytest.approx(35.5, abs=1e-3)


def test_a_late_answer_taken_as_the_next_decision_shows(tmp_path):
    codes = [forced_code(c) for c in LIMIT]
    codes[2] = lb.ideal_code(LIMIT[2].vin_v) - 16
    limit_run(tmp_path, codes, options={2: {"extra_ckc": True}})
    figures = lb.figures("logic_limit", tmp_path, VDD, LIMIT)
    assert figures["late_error_lsb"] == 16
    assert figures["late_ckc_rises_max"] == 9


def test_a_withheld_decision_without_a_limit_fails(tmp_path):
    limit_run(tmp_path, options={0: {"forced": ()}})
    with pytest.raises(LogicBenchError, match="withheld2: no time limit"):
        lb.figures("logic_limit", tmp_path, VDD, LIMIT)


# ---- power ----------------------------------------------------------------------

def test_power_of_a_constant_current_is_its_product_with_vdd(tmp_path):
    record = lb.sine_record()
    run_of(record).write(tmp_path / lb.WAVES)
    figures = lb.figures("logic_power", tmp_path, VDD, record)
    assert figures["power_uw"] == pytest.approx(1e-4 * VDD * 1e6, rel=1e-6)


def test_power_just_past_the_share_is_read(tmp_path):
    record = lb.sine_record()
    w = run_of(record)
    w.idd = lambda t: np.full_like(t, -150.1e-6 / VDD)
    w.write(tmp_path / lb.WAVES)
    assert lb.figures("logic_power", tmp_path, VDD, record)["power_uw"] == pytest.approx(150.1, rel=1e-6)


def test_power_counts_a_pulse_once(tmp_path):
    record = lb.sine_record()
    w = run_of(record)
    # 1 pC drawn in one 1 ns pulse over four 50 ns periods: 1.8 pJ / 200 ns
    w.idd = lambda t: np.where((t >= 30.0) & (t <= 31.0), -1e-3, 0.0)
    w.times.update((29.99999, 30.0, 31.0, 31.00001))
    w.write(tmp_path / lb.WAVES)
    assert lb.figures("logic_power", tmp_path, VDD, record)["power_uw"] == pytest.approx(9.0, rel=1e-3)


# ---- missing and garbled input ---------------------------------------------------

def test_missing_waves_fail(tmp_path):
    with pytest.raises(LogicBenchError, match="missing"):
        lb.figures("logic", tmp_path, VDD, NORMAL)


def test_a_missing_column_fails(tmp_path):
    run_of(NORMAL).write(tmp_path / lb.WAVES, drop=("reqlim",))
    with pytest.raises(LogicBenchError, match="expected"):
        lb.figures("logic", tmp_path, VDD, NORMAL)


def test_an_unparsed_line_fails(tmp_path):
    run_of(NORMAL).write(tmp_path / lb.WAVES, garble=5)
    with pytest.raises(LogicBenchError, match="unparsed line"):
        lb.figures("logic", tmp_path, VDD, NORMAL)


def test_fewer_conversions_than_expected_fail(tmp_path):
    run_of(NORMAL[:2]).write(tmp_path / lb.WAVES)
    with pytest.raises(LogicBenchError, match="CLK edges"):
        lb.figures("logic", tmp_path, VDD, NORMAL)


def test_a_missing_pin_edge_fails(tmp_path):
    run_of(NORMAL, options={1: {"skip_pin": 4}}).write(tmp_path / lb.WAVES)
    with pytest.raises(LogicBenchError, match="code128: 0 rising pins of decision 4"):
        lb.figures("logic", tmp_path, VDD, NORMAL)


def test_a_missing_done_fails(tmp_path):
    w = run_of(NORMAL)
    w.edges["done"].pop()
    w.write(tmp_path / lb.WAVES)
    with pytest.raises(LogicBenchError, match="code85: 0 DONE rises"):
        lb.figures("logic", tmp_path, VDD, NORMAL)


def test_an_undecided_output_bit_fails(tmp_path):
    run_of(NORMAL).write(tmp_path / lb.WAVES)
    rows = [line.split() for line in (tmp_path / lb.WAVES).read_text().splitlines()]
    index = 2 * COLUMNS.index("dout3") + 1
    for row in rows:
        if 140e-9 < float(row[0]) < 151e-9:
            row[index] = f"{VDD / 2:.6e}"
    (tmp_path / lb.WAVES).write_text("\n".join(" ".join(row) for row in rows) + "\n")
    with pytest.raises(LogicBenchError, match="DOUT\\[3\\]"):
        lb.figures("logic", tmp_path, VDD, NORMAL)


def test_post_exits_non_zero_naming_the_fault(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert lb.main(["logic", str(tmp_path)]) == 1
    assert "waveform data missing" in capsys.readouterr().err


def test_post_without_supply_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert lb.main(["logic", str(tmp_path)]) == 1
    assert "SIGNOFF_VDD" in capsys.readouterr().err


def test_post_prints_every_figure(tmp_path, monkeypatch, capsys):
    run_of(NORMAL).write(tmp_path / lb.WAVES)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert lb.main(["logic", str(tmp_path)]) == 0
    figures = spice.parse_figures(capsys.readouterr().out)
    assert {"valid8_ns", "valid8_fall_ns", "code_error_lsb", "settle_ns", "limits_fired"} <= set(figures)


# ---- the stand-in comparator in ngspice -------------------------------------------

def stub_run(tmp_path, record):
    text = lb.deck("logic", record)
    title, _, body = text.partition("\n")
    deck = f"{title}\n.param vdd = {VDD}\n{STUB.read_text()}\n{body}"
    spice.run(deck, tmp_path)
    return lb.read(tmp_path / lb.WAVES)


def test_stand_in_answers_after_its_decision_time(tmp_path):
    # the stub's CKC is high from 12 to 13 ns and from 15 to 19 ns, FP[1] rises at 13.8
    # ns and req_limit at 18 ns, each period
    record = [Conversion("p", 1e-3), Conversion("withheld", 1e-3, withheld=2), Conversion("late", -1e-3, late=2)]
    time, waves = stub_run(tmp_path, record)
    half = VDD / 2
    ckc = lb.rising_edges(time, waves["ckc"], half) * 1e9
    cmpp = lb.rising_edges(time, waves["cmpp"], half) * 1e9
    cmpn = lb.rising_edges(time, waves["cmpn"], half) * 1e9
    fall = lambda wave: (lb.falling_edges(time, wave) * 1e9)
    assert ckc[:2] == pytest.approx([12.0, 15.0], abs=1e-3)
    # decisions 1 and 2 of the first conversion answer after t_dec, CMPP and then CMPN
    # The bridges see CKC at the time step after it crosses VDD/2, so the answer
    # comes up to one step late.
    assert cmpp[0] - 12.0 == pytest.approx(lb.T_DEC_NS + 0.01, abs=0.015)
    assert cmpn[0] - 15.0 == pytest.approx(lb.T_DEC_NS + 0.01, abs=0.015)
    assert fall(waves["cmpp"])[0] - 13.0 == pytest.approx(lb.T_RESET_NS + 0.01, abs=0.015)
    # the withheld decision gets no answer; the late one 0.1 ns after req_limit
    assert not np.any((cmpp > 65.0) & (cmpp < 70.0)) and not np.any((cmpn > 65.0) & (cmpn < 70.0))
    assert cmpp[1] - 62.0 == pytest.approx(lb.T_DEC_NS + 0.01, abs=0.015)
    late = cmpn[(cmpn > 115.0) & (cmpn < 120.0)]
    assert len(late) == 1 and late[0] - 118.0 == pytest.approx(lb.LATE_NS + 0.01, abs=0.015)
    # an edge takes about the stated slew: 10 to 90 % in 0.8 of it, as sampled at
    # the deck's time step
    rise10 = lb.rising_edges(time, waves["cmpp"], 0.1 * VDD)[0] * 1e9
    rise90 = lb.rising_edges(time, waves["cmpp"], 0.9 * VDD)[0] * 1e9
    assert rise90 - rise10 == pytest.approx(0.8 * lb.SLEW_NS, abs=0.02)


def test_a_conversion_that_does_not_end_before_clk_rises_fails(tmp_path):
    w = run_of(NORMAL)
    del w.edges["ckc"][7]
    w.write(tmp_path / lb.WAVES)
    with pytest.raises(LogicBenchError, match="code127: 7 CKC rises, 8 expected, before CLK rose"):
        lb.figures("logic", tmp_path, VDD, NORMAL)


def test_a_limit_after_the_valid_is_counted_as_fired_not_forced(tmp_path):
    record = NORMAL[:1]
    w = run_of(record)
    # decision 3's CKC rises at 17 ns and its valid comes at 17.5 ns
    w.pulse("reqlim", 17.9, 18.0)
    w.write(tmp_path / lb.WAVES)
    figures = lb.figures("logic", tmp_path, VDD, record)
    assert figures["limits_fired"] == 1 and figures["limits_forced"] == 0
    assert figures["t_dec_ns"] == pytest.approx(0.5, abs=1e-3)


# ---- pin loads ------------------------------------------------------------------

LOAD_STUB = """
.subckt dac VINP VINN CLK FP1 FP2 FP3 FP4 FP5 FP6 FP7 FN1 FN2 FN3 FN4 FN5 FN6 FN7 TOPP TOPN VDD VSS
c1 FP1 VSS 50f
c2 FN3 VSS 20f
r1 TOPP VSS 1g
r2 TOPN VSS 1g
.ends
.subckt comparator CLK INP INN CMPP CMPN VDD VSS
c1 CLK VSS 30f
r1 CMPP VSS 1g
r2 CMPN VSS 1g
.ends
"""


def test_pin_loads_read_known_capacitors(tmp_path):
    title, _, body = lb.loads_deck().partition("\n")
    loads = lb.load_ff(spice.run(f"{title}\n.param vdd = {VDD}\n{LOAD_STUB}\n{body}", tmp_path), VDD)
    assert loads["fp1"] == pytest.approx(50.0, rel=1e-3)
    assert loads["fn3"] == pytest.approx(20.0, rel=1e-3)
    assert loads["ckc"] == pytest.approx(30.0, rel=1e-3)
    assert abs(loads["fp2"]) < 0.01


def test_a_missing_charge_fails():
    with pytest.raises(LogicBenchError, match="no charge of fp2"):
        lb.load_ff({f"q_{p}": -1e-14 for p in ("fp1", "ckc")}, VDD)


# ---- bounds of make logic by corner --------------------------------------------

@pytest.mark.parametrize("corner, settle, misses", [("ss_hot", 0.617, 1), ("ss_hot", 0.619, 0),
                                                    ("ff_cold", 0.276, 1), ("ff_cold", 0.278, 0)])
def test_settling_is_judged_against_the_dac_step_of_its_corner(corner, settle, misses):
    assert len(lb.judge({"settle_ns": settle}, corner)) == misses


def test_a_corner_without_a_dac_step_fails():
    with pytest.raises(lb.LogicBenchError, match="no DAC step time for corner nokit_cold"):
        lb.judge({"settle_ns": 1.0}, "nokit_cold")


def test_the_post_reads_back_as_many_conversions_as_the_committed_decks_hold():
    root = Path(__file__).resolve().parents[1]
    for name in ("logic_limit", "logic_power"):
        text = (root / "benches/sarlogic" / f"{name}.sp").read_text()
        assert text == lb.deck(name), name
        assert len(lb.DECKS[name][1]()) == len(lb.CI_RECORDS[name]())
    assert len(lb.DECKS["logic_power"][1]()) == 2


# ---- the campaigns of make logic and make logic-crossings ----------------------
# The worker's deck run is replaced by one that returns fixed figures; the
# workers are forked, so they see the replacement. Two workers make the pool
# send each job to another process, as `make logic` does.

def _fixed_run(name, corner_name, run_dir, netlists, record, print_ps, thigh_ns):
    settle = 1.0 if corner_name != "ss_hot" else 0.5
    return {"records": float(len(record)), "settle_ns": settle, "code_error_lsb": 0.0}


def _campaign(tmp_path, monkeypatch, capsys, jobs, records):
    netlist = tmp_path / "sarlogic.spice"
    netlist.write_text("* stand-in netlist\n")
    monkeypatch.setattr(lb, "run_deck", _fixed_run)
    ok = lb.campaign(jobs, records, tmp_path / "runs", (netlist,), workers=2)
    return ok, capsys.readouterr().out


def test_the_full_set_sends_its_records_to_the_workers(tmp_path, monkeypatch, capsys):
    jobs = [("logic_power", "ff_cold", 11.0), ("logic_limit", "ss_cold", 9.0), ("logic", "tt_cold", 11.0)]
    ok, out = _campaign(tmp_path, monkeypatch, capsys, jobs, lb.FULL_RECORDS)
    assert ok, out
    assert "ff_cold thigh_ns=11 logic_power: records = 64.0000" in out
    assert "ss_cold thigh_ns=9 logic_limit: records = 16.0000" in out
    assert "tt_cold thigh_ns=11 logic: records = 3.0000" in out
    assert out.rstrip().endswith("LOGIC PASS")


def test_the_crossings_send_the_ci_records_to_the_workers(tmp_path, monkeypatch, capsys):
    jobs = [("logic_limit", c, 11.0) for c in lb.CROSSINGS]
    ok, out = _campaign(tmp_path, monkeypatch, capsys, jobs, lb.CI_RECORDS)
    assert ok, out
    assert out.count("logic_limit: records = 1.0000") == 3


def test_a_figure_past_its_bound_fails_the_campaign(tmp_path, monkeypatch, capsys):
    ok, out = _campaign(tmp_path, monkeypatch, capsys, [("logic", "ss_hot", 11.0)], lb.FULL_RECORDS)
    assert not ok
    assert "ss_hot thigh_ns=11 logic: FAIL settle_ns = 0.5000 under 0.618" in out
    assert out.rstrip().endswith("LOGIC FAIL")


def test_a_missing_netlist_fails_the_campaign(tmp_path):
    with pytest.raises(LogicBenchError, match="netlist missing"):
        lb.campaign([("logic", "tt_cold", 11.0)], lb.FULL_RECORDS, tmp_path, (tmp_path / "none.spice",), 2)


def test_the_full_set_starts_with_its_longest_decks():
    jobs = lb.full_jobs()
    assert jobs[:2] == [("logic_power", "ff_cold", 9.0), ("logic_power", "ff_cold", 11.0)]
    assert len(jobs) == 2 + 2 * 2 * len(lb.CORNERS)
    periods = sum(len(lb.FULL_RECORDS[name]()) for name, _, _ in jobs)
    assert periods == 356


# ---- sine samples kept off the transitions ---------------------------------------

@pytest.mark.parametrize("offset_v, moved_v", [(0.0999e-3, 0.1e-3), (-0.0999e-3, -0.1e-3), (0.1001e-3, 0.1001e-3),
                                                (-0.1001e-3, -0.1001e-3), (0.0, 0.1e-3)])
def test_a_sample_near_a_transition_is_moved_to_its_own_side(offset_v, moved_v):
    transition = lb.transition_v(3)
    assert lb.off_transitions(transition + offset_v) == pytest.approx(transition + moved_v, abs=1e-12)
    assert lb.ideal_code(lb.off_transitions(transition + offset_v)) == lb.ideal_code(transition + moved_v)


def test_the_sine_keeps_every_sample_off_the_transitions():
    transitions = [(c / 128 - 1) * lb.FS_V for c in range(1, 256)]
    for c in lb.sine_record(64):
        assert min(abs(c.vin_v - t) for t in transitions) >= lb.SINE_GUARD_V - 1e-12, c.name
    # the run of `make logic` that found it: sine26, 2 uV under code 29's transition
    assert lb.ideal_code(lb.sine_record(64)[26].vin_v) == 28
