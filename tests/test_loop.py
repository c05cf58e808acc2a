# ----------------------------------------------------------------------------
# test_loop.py: the large-signal loop and its corner tables
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from gimcap.adc import loop
from loop_case import C_FF, CM_V, LSB_V, VDD, ideal, table, write


# ---- table -----------------------------------------------------------------

def test_a_missing_table_fails_naming_it(tmp_path):
    with pytest.raises(loop.TableError, match="ss_cold.json"):
        loop.Table.read(loop.table_path(tmp_path, "ss_cold"))


def test_a_table_that_is_not_json_fails(tmp_path):
    path = tmp_path / "t.json"
    path.write_text('{"kind": "gimcap corner table", "plates": ')
    with pytest.raises(loop.TableError, match="unreadable"):
        loop.Table.read(path)


def test_a_file_of_another_kind_fails(tmp_path):
    data = ideal()
    data["kind"] = "something else"
    with pytest.raises(loop.TableError, match="not a gimcap corner table"):
        loop.Table.read(write(tmp_path / "t.json", data))


@pytest.mark.parametrize("part", loop.TABLE_PARTS)
def test_a_table_missing_a_part_fails_naming_it(tmp_path, part):
    data = ideal()
    del data[part]
    with pytest.raises(loop.TableError, match=f"no {part}"):
        loop.Table.read(write(tmp_path / "t.json", data))


@pytest.mark.parametrize("change, words", [
    (lambda d: d["weights_ff"]["P"].pop(), "weights_ff.P"),
    (lambda d: d["plates"]["c_p_ff"].pop(), "plates.c_p_ff"),
    (lambda d: d["plates"]["c_n_ff"].__setitem__(3, float("nan")), "plates.c_n_ff"),
    (lambda d: d["plates"]["c_p_ff"].__setitem__(0, -1.0), "not positive"),
    (lambda d: d["hold"]["vin_v"].reverse(), "hold.vin_v must rise"),
    (lambda d: d["moves"]["1"].__setitem__(0, ["Q", 1.8]), "moves.1"),
    (lambda d: d["kickback"]["a_mv"].append(0.0), "kickback.a_mv"),
    (lambda d: d["offsets_mv"].pop(), "offsets_mv"),
    (lambda d: d.__setitem__("full_scale_v", 5.0), "full_scale_v"),
    (lambda d: d["plates"].__setitem__("v_v", "0.1 0.2"), "plates.v_v"),
])
def test_a_garbled_table_fails(tmp_path, change, words):
    data = ideal()
    change(data)
    with pytest.raises(loop.TableError, match=words.replace(".", r"\.")):
        loop.Table.read(write(tmp_path / "t.json", data))


# ---- charge ----------------------------------------------------------------

def test_charge_and_voltage_invert_each_other(tmp_path):
    def curve(d):
        d["plates"]["c_p_ff"] = [1630.0 - 14.0 * v for v in d["plates"]["v_v"]]
    plates = loop.Plates(table(tmp_path, curve))
    v = np.array([-0.2, 0.03, 0.9, 1.77, 2.0])
    assert plates.v("P", plates.q("P", v)) == pytest.approx(v, abs=1e-9)
    # C = 1630 - 14 V integrates to 1630 V - 7 V^2 between 0.1 and 1.7 V
    expected = 1630 * 1.6 - 7 * (1.7 ** 2 - 0.1 ** 2)
    assert plates.q("P", 1.7) - plates.q("P", 0.1) == pytest.approx(expected, rel=1e-6)


def test_a_move_with_coupling_agrees_with_the_hand_solution(tmp_path):
    # C dVp - c dVn = qp and C dVn - c dVp = 0: dVp = C qp / (C^2 - c^2), dVn = c qp / (C^2 - c^2)
    def coupled(d):
        d["plates"]["c_pn_ff"] = [3.0] * 18
    plates = loop.Plates(table(tmp_path, coupled))
    vp, vn = plates.move(0.9, 0.9, 1000.0, 0.0)
    assert vp - 0.9 == pytest.approx(C_FF * 1000 / (C_FF ** 2 - 9), rel=1e-6)
    assert vn - 0.9 == pytest.approx(3 * 1000 / (C_FF ** 2 - 9), rel=1e-4)


def test_weights_recover_the_charge_of_a_move(tmp_path):
    def coupled(d):
        d["plates"]["c_pn_ff"] = [2.5] * 18
        d["plates"]["c_n_ff"] = [1620.0 - 10.0 * v for v in d["plates"]["v_v"]]
    plates = loop.Plates(table(tmp_path, coupled))
    after = plates.move(1.3, 0.5, 2.0 * VDD, 750.0 * VDD)
    assert plates.weights((1.3, 0.5), after, VDD) == pytest.approx((2.0, 750.0), rel=1e-5)


# ---- conversion --------------------------------------------------------------

def test_the_ideal_table_converts_as_a_binary_sar(tmp_path):
    sar = loop.Loop(table(tmp_path))
    x = np.array([-100.4, -64.5, -0.5, 0.5, 1.5, 63.5, 64.5, 126.5])
    assert list(sar.codes(x * LSB_V)) == [27, 63, 127, 128, 129, 191, 192, 254]


def test_the_ideal_table_has_binary_levels_and_no_dnl(tmp_path):
    levels = loop.Loop(table(tmp_path)).levels()
    assert levels == pytest.approx((np.arange(1, 256) - 128) * LSB_V, abs=1e-7)
    figures = loop.linearity(levels)
    assert figures["dnl_lsb"] < 1e-4 and figures["inl_lsb"] < 1e-4
    assert figures["lsb_mv"] == pytest.approx(LSB_V * 1e3, rel=1e-6)


@pytest.mark.parametrize("a_mv", [1.0, -0.6])
def test_a_residue_moves_the_next_decisions_levels_by_its_sense(tmp_path, a_mv):
    # decision 1's residue s * a (s = +1 when TOPP is higher) adds to vd at decision 2:
    # the level into 192 (vd1 > 0) falls by a, the level into 64 (vd1 < 0) rises by a
    def kick(d):
        d["kickback"]["a_mv"][0] = a_mv
    plain = loop.Loop(table(tmp_path)).levels()
    kicked = loop.Loop(table(tmp_path, kick, "kicked.json")).levels()
    assert (kicked[191] - plain[191]) * 1e3 == pytest.approx(-a_mv, abs=1e-4)
    assert (kicked[63] - plain[63]) * 1e3 == pytest.approx(a_mv, abs=1e-4)
    assert kicked[127] == pytest.approx(plain[127], abs=1e-9)


def test_the_residue_grows_with_the_decisions_input(tmp_path):
    # b in mV per V of |vd| at the decision: decision 1 sees 0.81 V at the level into 192
    def kick(d):
        d["kickback"]["b_mv_v"][0] = 1.0
    plain = loop.Loop(table(tmp_path)).levels()
    kicked = loop.Loop(table(tmp_path, kick, "kicked.json")).levels()
    assert (kicked[191] - plain[191]) * 1e3 == pytest.approx(-64 * LSB_V, rel=2e-3)


def test_decision_one_reads_the_first_plates_and_the_steps_the_final_ones(tmp_path):
    def first_apart(d):
        d["hold"]["first_p_v"] = [v + 0.5e-3 for v in d["hold"]["first_p_v"]]
        d["hold"]["first_n_v"] = [v - 0.5e-3 for v in d["hold"]["first_n_v"]]
    levels = loop.Loop(table(tmp_path, first_apart)).levels()
    assert levels[127] == pytest.approx(-1e-3, abs=1e-8)
    assert levels[191] == pytest.approx(64 * LSB_V, abs=1e-8)

    def final_apart(d):
        d["hold"]["final_p_v"] = [v + 0.5e-3 for v in d["hold"]["final_p_v"]]
        d["hold"]["final_n_v"] = [v - 0.5e-3 for v in d["hold"]["final_n_v"]]
    levels = loop.Loop(table(tmp_path, final_apart, "final.json")).levels()
    assert levels[127] == pytest.approx(0.0, abs=1e-8)
    assert levels[191] == pytest.approx(64 * LSB_V - 1e-3, abs=1e-8)
    # without the hold drift the loop reads the first plates throughout
    assert loop.Loop(table(tmp_path, final_apart, "final.json"), hold=False).levels()[191] == \
        pytest.approx(64 * LSB_V, abs=1e-8)


@pytest.mark.parametrize("offset_mv", [0.7, -0.4])
def test_an_offset_moves_only_its_own_decisions_levels(tmp_path, offset_mv):
    def offset(d):
        d["offsets_mv"][1] = offset_mv
    plain = loop.Loop(table(tmp_path)).levels()
    moved = loop.Loop(table(tmp_path, offset, "offset.json")).levels()
    assert (moved[191] - plain[191]) * 1e3 == pytest.approx(offset_mv, abs=1e-4)
    assert moved[127] == pytest.approx(plain[127], abs=1e-9)


def test_a_plate_that_shrinks_with_voltage_takes_a_larger_step_higher_up(tmp_path):
    # C = 1610 - 20 (V - 0.9) fF: a 0.84 V step from 0.9 V averages 1601.6 fF and one from
    # 0.14 V 1616.8 fF, so the same charge moves the higher plate 0.95 % further
    def curve(d):
        d["plates"]["c_n_ff"] = [1610.0 - 20.0 * (v - 0.9) for v in d["plates"]["v_v"]]
    plates = loop.Plates(table(tmp_path, curve))
    charge = 0.84 * 1609.2
    high = plates.move(0.9, 0.9, 0.0, charge)[1] - 0.9
    low = plates.move(0.9, 0.14, 0.0, charge)[1] - 0.14
    assert high / low - 1 == pytest.approx((1616.8 - 1601.6) / 1601.6, rel=0.02)
    flat = loop.Loop(table(tmp_path, curve, "flat.json"), plates=False).plates
    assert flat.move(0.9, 0.9, 0.0, charge)[1] - 0.9 == pytest.approx(flat.move(0.9, 0.14, 0.0, charge)[1] - 0.14)


def test_trace_gives_the_plates_each_decision_sees(tmp_path):
    sar = loop.Loop(table(tmp_path))
    vin = np.array([0.3])
    bits, states = sar.trace(*sar.held(vin))
    assert len(states) == 8 and bits[:, 0].tolist() == [1, 0, 0, 1, 0, 1, 1, 1]
    vd2 = states[1][0][0] - states[1][1][0]
    assert vd2 == pytest.approx(0.3 - 64 * LSB_V, abs=1e-9)
    assert (states[1][0][0] + states[1][1][0]) / 2 == pytest.approx(CM_V + 32 * LSB_V, abs=1e-9)


def test_the_command_prints_each_corners_linearity(tmp_path, capsys):
    path = write(tmp_path / "tt_cold.json", ideal())
    assert loop.main([str(path)]) == 0
    assert "dnl_lsb = 0.0000" in capsys.readouterr().out


def test_the_command_fails_on_a_missing_table(tmp_path, capsys):
    assert loop.main([str(tmp_path / "none.json")]) == 1
    assert "corner table missing" in capsys.readouterr().err


# ---- sine --------------------------------------------------------------------

def test_the_ideal_sine_converts_to_its_quantised_codes(tmp_path):
    sar = loop.Loop(table(tmp_path))
    ideal = np.array(sar.table.sine["ideal_v"])
    assert list(sar.sine_codes()) == list(np.clip(np.floor(ideal / LSB_V) + 128, 0, 255).astype(int))
    assert loop.sine_spectrum(sar.table, sar.sine_codes())["sndr_db"] > 46


def test_an_input_moving_through_an_open_switch_shifts_the_later_decisions(tmp_path):
    # 1 mV on TOPP from decision 2 on acts as a -1 mV offset of decision 2: the level into 192 falls
    sar = loop.Loop(table(tmp_path))
    v = np.array([64 * LSB_V - 0.5e-3])
    first, final = sar.held(v)
    still = [(np.zeros(1), np.zeros(1))] * 8
    moved = [(np.zeros(1), np.zeros(1))] + [(np.full(1, 1e-3), np.zeros(1))] * 7
    assert sar.codes_held(first, final, still)[0] == 191
    assert sar.codes_held(first, final, moved)[0] == 192


def test_feedthrough_in_the_table_changes_the_sines_codes_only_where_the_input_moves(tmp_path):
    def leaky(d):
        d["hold"]["feedthrough_p"] = d["hold"]["feedthrough_n"] = 0.02
    plain = loop.Loop(table(tmp_path)).sine_codes()
    leaked = loop.Loop(table(tmp_path, leaky, "leaky.json")).sine_codes()
    assert 0 < np.sum(plain != leaked) < len(plain)


def test_a_plate_pushed_past_the_tables_range_fails(tmp_path):
    plates = loop.Plates(table(tmp_path))
    with pytest.raises(loop.TableError, match="leaves the table's range"):
        plates.move(1.7, 0.9, 1600.0 * 0.9, 0.0)
