# ----------------------------------------------------------------------------
# test_weights.py: group weights, extracted wiring and the report
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from gimcap import spice
from gimcap.adc import weights

CASES = Path(__file__).parent / "cases"
UNIT_FF = 2.0 * (2 + 0.15) * (2 + 0.15)  # model card: ca 2 fF/um2, dw 0.15 um, 9.245 fF


def test_subckt_ports_joins_continuations():
    text = ("* x\n.subckt cdac4 A B\n.ends\n"
            ".SUBCKT cdac TOPP TOPN\n+ BP_U1 BN_U1\n+ VSS m=1\nXC0 TOPP BP_U1 cap\n.ends cdac\n")
    assert weights.subckt_ports(text, "cdac") == ["TOPP", "TOPN", "BP_U1", "BN_U1", "VSS"]
    assert weights.subckt_ports(text, "cdac4") == ["A", "B"]


def test_subckt_ports_missing_cell_fails():
    with pytest.raises(ValueError, match="nocell"):
        weights.subckt_ports(".subckt nocell4 A B\n.ends\n", "nocell")


def test_compare_group_in_one_table_fails():
    with pytest.raises(ValueError, match="B_T"):
        weights.compare({"B_U1": 10.0, "B_T": 1.0}, {"B_U1": 10.0})
    with pytest.raises(ValueError, match="B_T"):
        weights.compare({"B_U1": 10.0}, {"B_U1": 10.0, "B_T": 1.0})


@pytest.mark.parametrize("predicted_ff, err_pct, ok", [
    (102.01, 2.01, False),
    (101.99, 1.99, True),
    (97.99, -2.01, False),
    (98.01, -1.99, True),
])
def test_compare_limit_both_senses(predicted_ff, err_pct, ok):
    (row,) = weights.compare({"g": predicted_ff}, {"g": 100.0})
    assert row["error_pct"] == pytest.approx(err_pct, abs=1e-9)
    assert row["ok"] is ok


@pytest.mark.parametrize("measured_ff", [0.0, -1.0, float("nan")])
def test_compare_bad_measurement_fails(measured_ff):
    with pytest.raises(ValueError):
        weights.compare({"g": 1.0}, {"g": measured_ff})


def test_compare_bad_prediction_fails():
    with pytest.raises(ValueError):
        weights.compare({"g": float("nan")}, {"g": 1.0})


def rows(errors):
    return [{"group": g, "error_pct": e} for g, e in errors]


def test_worst_unequal_both_orders():
    pair = [("a", 1.0), ("b", 1.5)]
    assert weights.worst(rows(pair))["group"] == "b"
    assert weights.worst(rows(pair[::-1]))["group"] == "b"


def test_worst_negative_largest_magnitude():
    three = [("a", 1.0), ("b", -3.0), ("c", 2.0)]
    assert weights.worst(rows(three))["group"] == "b"
    assert weights.worst(rows(three[::-1]))["group"] == "b"


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        weights.worst([])


def test_one_mim_measures_model_card(tmp_path):
    c_ff = weights.measure_group_cap_ff(CASES / "one_mim.spice", "one_mim", [("G", "TOP")], tmp_path / "run")
    assert UNIT_FF == pytest.approx(9.245, abs=1e-12)
    assert c_ff["G"] == pytest.approx(UNIT_FF, rel=1e-3)


def test_other_nets_are_ac_ground(tmp_path):
    # One run, three groups in turn: G alone, H with 1 fF to VSS, K with 1 fF to TOP.
    c_ff = weights.measure_group_cap_ff(CASES / "three_mim.spice", "three_mim",
                                        [("G", "TOP"), ("H", "TOP"), ("K", "TOP")], tmp_path / "run")
    assert c_ff["G"] == pytest.approx(UNIT_FF, rel=1e-3)
    assert c_ff["H"] == pytest.approx(UNIT_FF, rel=1e-3)
    assert c_ff["K"] == pytest.approx(UNIT_FF + 1.0, rel=1e-3)


def test_pair_not_a_port_fails(tmp_path):
    with pytest.raises(ValueError, match="NOPORT"):
        weights.measure_group_cap_ff(CASES / "one_mim.spice", "one_mim", [("NOPORT", "TOP")], tmp_path / "run")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        weights.measure_group_cap_ff(tmp_path / "absent.spice", "one_mim", [("G", "TOP")], tmp_path / "run")


def test_garbled_model_name_fails(tmp_path):
    text = (CASES / "one_mim.spice").read_text()
    garbled = text.replace("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_x")
    assert garbled != text
    path = tmp_path / "garbled.spice"
    path.write_text(garbled)
    with pytest.raises(spice.SpiceError):
        weights.measure_group_cap_ff(path, "one_mim", [("G", "TOP")], tmp_path / "run")


# ---- extracted wiring -------------------------------------------------------

EXTRACTED = """* cells, extracted by Magic
.subckt cells TOP B_A B_B VSS
X0 TOP B_A sky130_fd_pr__cap_mim_m3_1 l=2 w=2
Cw0 B_A TOP 1.5e-15
Cw1 B_A B_B 2e-15
Cw2 B_B VSS 0.5e-15
Cw3 B_A untied_substrate 0.25e-15
Cw4 TOP
+ B_B 1e-15
Rsubstrate untied_substrate 0 1m
.ends cells
"""


def test_wiring_sums_each_net_and_pair():
    per_net, per_pair = weights.wiring_ff(EXTRACTED, "cells")
    assert per_net["B_A"] == pytest.approx(3.75, rel=1e-12)
    assert per_net["TOP"] == pytest.approx(2.5, rel=1e-12)
    assert per_net["B_B"] == pytest.approx(3.5, rel=1e-12)
    assert per_pair[frozenset(("TOP", "B_A"))] == pytest.approx(1.5, rel=1e-12)
    assert frozenset(("TOP", "VSS")) not in per_pair


@pytest.mark.parametrize("line", ["Cw9 B_A TOP abc", "Cw9 B_A TOP", "L1 B_A TOP 1n", "Cw9 B_A TOP -1e-15"])
def test_wiring_garbled_line_fails(line):
    with pytest.raises(ValueError):
        weights.wiring_ff(EXTRACTED.replace(".ends cells", f"{line}\n.ends cells"), "cells")


def test_wiring_missing_cell_fails():
    with pytest.raises(ValueError, match="nocell"):
        weights.wiring_ff(EXTRACTED, "nocell")


def test_mirror_pairs_keep_order_and_skip_lone_groups():
    groups = ["BP_U1", "BN_U1", "BP_T", "BN_T", "BP_X"]
    assert weights.mirror_pairs(groups) == [("BP_U1", "BN_U1"), ("BP_T", "BN_T")]
    assert weights.mirror_pairs(["B_U1", "B_T"]) == []


def test_coupling_may_be_zero_a_group_may_not(tmp_path):
    # G and K have no capacitor between them: a coupling of zero, no group weight
    c_ff = weights.measure_group_cap_ff(CASES / "three_mim.spice", "three_mim", [("G", "H")],
                                        tmp_path / "coupling", positive=False)
    assert abs(c_ff["G"]) < 1e-6
    with pytest.raises(spice.SpiceError, match="positive"):
        weights.measure_group_cap_ff(CASES / "three_mim.spice", "three_mim", [("G", "H")], tmp_path / "group")


# ---- crossings --------------------------------------------------------------

def test_weight_shift_hand_value():
    # reference 96 + 32 fF; the 32 fF group grows to 36: 36/132 - 32/128 of 128 LSB
    shift = weights.weight_shift_lsb({"A": 96.0, "B": 36.0}, {"A": 96.0, "B": 32.0}, 128)
    assert shift["B"] == pytest.approx(128 * (36 / 132 - 0.25), rel=1e-12)
    assert shift["A"] == pytest.approx(-shift["B"], rel=1e-12)


def test_weight_shift_scaled_array_is_zero():
    shift = weights.weight_shift_lsb({"A": 120.0, "B": 40.0}, {"A": 96.0, "B": 32.0}, 128)
    assert all(abs(v) < 1e-12 for v in shift.values())


def test_weight_shift_groups_must_match():
    with pytest.raises(ValueError, match="C"):
        weights.weight_shift_lsb({"A": 1.0, "C": 1.0}, {"A": 1.0, "B": 1.0}, 2)
    with pytest.raises(ValueError):
        weights.weight_shift_lsb({}, {}, 2)
