# ----------------------------------------------------------------------------
# test_tables.py: the corner tables' decks and readings
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from gimcap.adc import loop, tables
from loop_case import LSB_V, VDD, table


# ---- decks -------------------------------------------------------------------

def test_the_plates_deck_prints_three_capacitances_a_voltage():
    text = tables.plates_deck((0.1, 0.9))
    printed = [w for line in text.splitlines() if line.startswith("print ") for w in line.split()[1:]]
    assert printed == ["c_p_00", "c_pn_00", "c_n_00", "c_p_01", "c_pn_01", "c_n_01"]
    assert "xcmp 0 topp topn" in text       # comparator held in reset
    assert "alter vtn dc = 0.9" in text


def test_the_steps_deck_fires_each_pin_after_the_last_has_settled():
    text = tables.steps_deck()
    assert "vfp1 fp1 0 pwl(0n 0 17.975n 0 18.025n {vdd}" in text
    assert "vfn7 fn7 0 pwl(0n 0 85.975n 0 86.025n {vdd}" in text


def test_the_sine_deck_puts_half_the_amplitude_on_each_side():
    text = tables.sine_deck(1.5)
    assert ".param amplitude_v = 1.5" in text
    assert "vinp vinp 0 sin({vdd/2} {amplitude_v/2} " in text and "vinn vinn 0 sin({vdd/2} {-amplitude_v/2} " in text


def test_the_hold_deck_steps_through_its_levels():
    text = tables.hold_deck((-1.0, 0.0, 1.0))
    assert "{vdd/2 + (-1)/2}" in text and "{vdd/2 - (1)/2}" in text
    assert f"{{vdd/2 + ({tables.FEED_V:g})/2}})" in text and " 4)" in text   # four CLK pulses


# ---- readings ------------------------------------------------------------------

def test_plates_are_read_at_each_voltage():
    figures = {"c_p_00": 1630.0, "c_n_00": 1631.0, "c_pn_00": 2.7, "c_p_01": 1610.0, "c_n_01": 1611.0,
               "c_pn_01": 2.7}
    out = tables.read_plates(figures, (0.1, 1.7))
    assert out["c_n_ff"] == [1631.0, 1611.0] and out["v_v"] == [0.1, 1.7]


def test_a_plates_run_missing_a_figure_or_with_a_negative_one_fails():
    with pytest.raises(tables.TablesError, match="no c_pn_01"):
        tables.read_plates({"c_p_00": 1.0, "c_n_00": 1.0, "c_pn_00": 0.0, "c_p_01": 1.0, "c_n_01": 1.0}, (0.1, 1.7))
    with pytest.raises(tables.TablesError, match="not positive"):
        tables.read_plates({"c_p_00": -1.0, "c_n_00": 1.0, "c_pn_00": 0.0}, (0.1,))


def test_the_scheme_moves_the_other_side_up_first_and_its_own_side_down_after():
    moves = tables.moves(VDD)
    assert moves["1"][0] == ["N", VDD] and moves["0"][0] == ["P", VDD]
    assert moves["1"][1:] == [["P", -VDD]] * 6 and moves["0"][1:] == [["N", -VDD]] * 6


def hold_waves(tmp_path, levels, first_ns=0.45, timing=tables.HOLD_TIMING, drift_v=2e-3, feed=(0.005, 0.004),
               periods=None):
    """Held plates at each level, drifting up by drift_v from the first reading to the final one;
    a last period at 0 V whose input then moves by FEED_V, each plate taking feed of its side."""
    periods = len(levels) + 1 if periods is None else periods
    t = np.arange(0, (timing.fall_ns(periods - 1) + 7) * 1e-9, 10e-12)
    ck = np.zeros_like(t)
    topp, topn = np.full_like(t, 0.9), np.full_like(t, 0.9)
    for n, v in enumerate((list(levels) + [0.0])[:periods]):
        rise, fall = (timing.fall_ns(n) - timing.thigh_ns) * 1e-9, timing.fall_ns(n) * 1e-9
        ck += VDD * (np.clip((t - rise) / 5e-11 + 0.5, 0, 1) - np.clip((t - fall) / 5e-11 + 0.5, 0, 1))
        after = t >= fall
        ramp = np.clip((t - fall - first_ns * 1e-9) / 1e-9, 0, 1) * drift_v
        moved = np.clip((t - fall - tables.HOLD_MOVE_NS * 1e-9) / 0.5e-9, 0, 1) * tables.FEED_V / 2 \
            if n == len(levels) else 0.0
        topp = np.where(after, 0.9 + v / 2 + ramp + feed[0] * moved, topp)
        topn = np.where(after, 0.9 - v / 2 - feed[1] * moved, topn)
    path = tmp_path / "hold"
    path.mkdir()
    np.savetxt(path / "hold.txt", np.column_stack([t, ck, t, topp, t, topn]))
    return path


def test_the_hold_table_reads_the_first_and_final_plates(tmp_path):
    levels = (-1.0, 0.0, 1.0)
    out = tables.read_hold(hold_waves(tmp_path, levels), levels, tables.HOLD_TIMING, 0.45)
    assert out["first_p_v"] == pytest.approx([0.4, 0.9, 1.4], abs=1e-4)
    assert np.array(out["final_p_v"]) - np.array(out["first_p_v"]) == pytest.approx([2e-3] * 3, abs=1e-5)
    assert out["final_n_v"] == pytest.approx([1.4, 0.9, 0.4], abs=1e-4)
    assert (out["feedthrough_p"], out["feedthrough_n"]) == pytest.approx((0.005, 0.004), abs=1e-5)


def test_a_hold_run_with_a_missing_level_fails(tmp_path):
    levels = (-1.0, 0.0, 1.0)
    with pytest.raises(tables.TablesError, match="3 falling CLK edges, 4 expected"):
        tables.read_hold(hold_waves(tmp_path, levels, periods=3), levels, tables.HOLD_TIMING, 0.45)


def test_the_full_scale_of_the_binary_table_is_128_lsb(tmp_path):
    assert tables.full_scale_v(table(tmp_path)) == pytest.approx(128 * LSB_V, rel=1e-6)


# ---- residues ------------------------------------------------------------------

def records(sar, inputs):
    """Conversions as the stand-in's run reports them, made by a loop."""
    out = []
    for v in inputs:
        bits, states = sar.trace(*sar.held(np.array([v])))
        out.append({"vin_v": v, "bits": [int(b) for b in bits[:, 0]],
                    "vp_v": [float(s[0][0]) for s in states], "vn_v": [float(s[1][0]) for s in states]})
    return out


def test_the_residue_fit_recovers_the_residues_a_loop_was_given(tmp_path):
    a_mv = [-0.5, -0.3, -0.1, 0.05, 0.0, 0.02, -0.04]
    b_mv_v = [-0.4, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0]

    def kicked(d):
        d["kickback"].update(a_mv=a_mv, b_mv_v=b_mv_v, cm_mv=[-0.9, -0.4, 0.0, 0.0, 0.0, 0.0, 0.1])
    made = records(loop.Loop(table(tmp_path, kicked, "kicked.json")), [0.35 + 0.4 * LSB_V, -1.25 - 0.3 * LSB_V])
    fit = tables.fit_kickback(made, table(tmp_path))
    assert fit["a_mv"] == pytest.approx(a_mv, abs=2e-3)
    assert fit["b_mv_v"][0] == pytest.approx(-0.4, abs=2e-3)
    assert fit["cm_mv"][0] == pytest.approx(-0.9, abs=2e-3)
    assert len(fit["points"]) == 2 * 7


def test_the_command_fails_on_a_missing_netlist(tmp_path, capsys):
    assert tables.main(["--out", str(tmp_path), "--corner", "tt_cold", "--jobs", "1",
                        "--netlist", str(tmp_path / "dac.spice")]) == 1
    assert "extracted netlist missing" in capsys.readouterr().err
