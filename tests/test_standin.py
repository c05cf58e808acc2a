# ----------------------------------------------------------------------------
# test_standin.py: the stand-in SAR controller and its conversions
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from gimcap.adc import standin, transfer
from gimcap.adc.standin import DECISIONS, PINS, STEPS, Timing

ROOT  = Path(__file__).resolve().parents[1]
STUB  = ROOT / "tests" / "cases" / "standin_stub.spice"
VDD   = 1.8
LSB_V = VDD * 10 / 1400      # the stub dac's unit over its plate


# ---- synthetic waves ---------------------------------------------------------

def waves(bits=(1, 0, 0, 1, 0, 1, 1, 0), ckc_ns=None, pins=None, limit_ns=(), b8=None, dt=10e-12):
    """One conversion's waves: CLK falls at 15 ns, CKC rises every 2 ns from 15.45 ns, decision
    k's pin 1 ns after its CKC rise, the plates stepping by 0.1 V times k at each CKC rise."""
    t = np.arange(0, 40e-9, dt)
    edge = lambda at: np.clip((t - at) / 50e-12 + 0.5, 0, 1)
    ck = VDD * (edge(5e-9) - edge(15e-9))
    ckc_ns = ckc_ns if ckc_ns is not None else [15.45 + 2 * k for k in range(DECISIONS)]
    ckc = np.zeros_like(t)
    for at in ckc_ns:
        ckc += VDD * (edge(at * 1e-9) - edge((at + 0.8) * 1e-9))
    out = {"ck": ck, "ckc": ckc, "cmpp": np.zeros_like(t), "cmpn": np.zeros_like(t), "lim": np.zeros_like(t)}
    for at in limit_ns:
        out["lim"] += VDD * (edge(at * 1e-9) - edge((at + 0.3) * 1e-9))
    for pin in PINS:
        out[pin] = np.zeros_like(t)
    fired = pins if pins is not None else [f"{'fp' if b else 'fn'}{k}" for k, b in enumerate(bits[:STEPS], 1)]
    for k, pin in enumerate(fired, 1):
        out[pin] += VDD * edge((ckc_ns[k - 1] + 1.0) * 1e-9)
    bit8 = bits[7] if b8 is None else b8
    out["b8p"] = VDD * edge((ckc_ns[7] + 0.6) * 1e-9) * (bit8 in (1, "both"))
    out["b8n"] = VDD * edge((ckc_ns[7] + 0.6) * 1e-9) * (bit8 in (0, "both"))
    steps_v = sum(0.1 * k * edge(at * 1e-9 - 0.2e-9) for k, at in enumerate(ckc_ns, 1))
    out["topp"] = 0.9 + steps_v
    out["topn"] = 0.9 - steps_v / 2
    return t, out


def test_a_conversion_is_read_with_its_code_and_plates():
    t, w = waves()
    found = standin.conversions(t, w, VDD, 1)[0]
    assert found.bits == [1, 0, 0, 1, 0, 1, 1, 0] and found.code == 0b10010110
    assert found.ckc_ns == pytest.approx([15.45 + 2 * k for k in range(8)], abs=1e-3)
    assert found.vp_v[2] == pytest.approx(0.9 + 0.1 * (1 + 2 + 3), abs=1e-6)
    assert found.vd_v[0] == pytest.approx(1.5 * 0.1, abs=1e-6)
    assert found.fire_ns[3] == pytest.approx(15.45 + 6 + 1.0, abs=1e-3)
    assert found.limits == 0


def test_limits_that_fired_are_counted():
    t, w = waves(limit_ns=(19.0, 27.0))
    assert standin.conversions(t, w, VDD, 1)[0].limits == 2


@pytest.mark.parametrize("kwargs, words", [
    ({"ckc_ns": [15.45 + 2 * k for k in range(7)] + [40.5]}, "7 CKC rises"),
    ({"pins": ["fp1", "fn2", "fp3", "fn4", "fp5", "fn6", "fp6"]}, "2 rising pins of decision 6"),
    ({"b8": "both"}, "decision 8 holds no bit"),
])
def test_a_garbled_conversion_fails(kwargs, words):
    t, w = waves(**kwargs)
    with pytest.raises(standin.StandinError, match=words):
        standin.conversions(t, w, VDD, 1)


def test_a_run_with_another_count_of_conversions_fails():
    t, w = waves()
    with pytest.raises(standin.StandinError, match="1 falling CLK edges, 2 expected"):
        standin.conversions(t, w, VDD, 2)


def test_waves_missing_or_garbled_fail(tmp_path):
    with pytest.raises(standin.StandinError, match="missing"):
        standin.read(tmp_path / "none.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1 2\n")
    with pytest.raises(standin.StandinError, match="expected"):
        standin.read(bad)


def test_corners_come_from_the_limits_and_the_crossings():
    assert standin.corner("ss_cold", ROOT)["temp"] == -40
    assert standin.corner("ff_cold_high_rc", ROOT)["cap"] == "high"
    with pytest.raises(standin.StandinError, match="no corner nokit_cold"):
        standin.corner("nokit_cold", ROOT)


def test_the_controller_takes_only_its_two_kinds_of_decision():
    with pytest.raises(standin.StandinError, match="decide"):
        standin.controller(Timing(), decide="oracle")
    ideal = "\n".join(standin.controller(Timing(), decide="ideal"))
    assert "bdiff vdiff 0 v = v(topp) - v(topn)" in ideal


def test_the_controller_cards_carry_the_sequences_delays():
    text = "\n".join(standin.controller(Timing()))
    assert "g_ckc  d_buffer(rise_delay=0.3n" in text
    assert "g_set  d_buffer(rise_delay=1.2n" in text
    assert "rise_delay=0.299n" in text       # 1 ps in clk_delay
    assert "in_low=2.99 in_high=3.01" in text  # 3 ns limit at 1 V/ns


# ---- the controller at transistor level, on the ideal stub ------------------------

@pytest.fixture(scope="module")
def stub_runs(tmp_path_factory):
    """Three conversions of the stub: two codes, and an input the stub cannot decide."""
    entry = standin.corner("tt_cold", ROOT)
    out = tmp_path_factory.mktemp("standin")
    return {v: transfer.convert(v * LSB_V, entry, out / f"v{i}", (STUB,))
            for i, v in enumerate((37.5, -100.5, 0.0))}


def test_the_stub_converts_as_a_binary_sar(stub_runs):
    assert stub_runs[37.5].code == 128 + 37
    assert stub_runs[-100.5].code == 128 - 101
    assert stub_runs[37.5].limits == 0 and stub_runs[-100.5].limits == 0


def test_the_sequence_keeps_its_delays(stub_runs):
    found = stub_runs[37.5]
    # CKC reaches the comparator 0.3 ns after CLK falls, plus the driver's two inverters
    assert 0.3 < found.ckc_ns[0] - 15.0 < 0.45
    # the stub decides 0.5 ns after CKC; the pin fires 0.3 ns after valid
    assert found.fire_ns[0] - found.ckc_ns[0] == pytest.approx(0.8 + 0.025, abs=0.06)
    # the next CKC follows the pin by the 1.2 ns settling delay and the driver
    gaps = [found.ckc_ns[k] - found.fire_ns[k - 1] for k in range(1, 8)]
    assert all(1.2 < g < 1.35 for g in gaps)


def test_an_undecided_input_is_forced_by_its_limit_and_counted(stub_runs):
    found = stub_runs[0.0]
    assert found.limits == 1
    # forced TOPN higher, then every later decision finds TOPP higher
    assert found.bits == [0, 1, 1, 1, 1, 1, 1, 1]
    assert found.ckc_ns[1] - found.ckc_ns[0] == pytest.approx(3.0 + 0.3 + 1.2 + 0.1, abs=0.1)
