# ----------------------------------------------------------------------------
# test_equivalence.py: the SAR logic's equivalence proof
# ----------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import pytest

from gimcap.sar import equivalence

ROOT    = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "tests/cases/sarlogic_dev.v"
FINAL   = ROOT / "layout/sarlogic.final.v"
PATCH   = ROOT / "tests/faults/logic_gate_swap.patch"



# one register a side, as registers.json holds them
def module(clock: str = "clock_dec[1]") -> dict:
    return {"netnames": {"dec[1]": {"bits": [2]}, clock: {"bits": [3]}, "run": {"bits": [4]}, "one": {"bits": [5]}},
            "cells": {"$auto$1": {"type": "$_DFF_PP0_", "connections": {"Q": [2], "C": [3], "D": [5], "R": [6]}},
                      "$auto$2": {"type": "$_NOT_", "connections": {"A": [4], "Y": [6]}}}}


DUMP = {"modules": {"gold": module(), "gate": module()}}
KEPT = {"modules": {"gold": {"netnames": {}, "cells": {}}, "gate": {"netnames": {}, "cells": {}}}}


def copy(tmp_path: Path, old: str = "", new: str = "") -> Path:
    """The stand-in final netlist, with one text edit."""
    text = NETLIST.read_text()
    if old:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / "sarlogic.final.v"
    path.write_text(text)
    return path


# ---- proofs on the stand-in final netlist ----------------------------------

def test_a_buffer_on_a_kept_cells_net_is_refused(tmp_path):
    # the stand-in buffers CMPP before the kept cmpp_buf; the flow leaves kept
    # cells' nets alone, so the proof refuses such a netlist rather than pass it
    result = equivalence.prove(equivalence.RTL, NETLIST, work=tmp_path)
    assert result.lines()[-1] == ("EQUIVALENCE FAIL: kept cell cmpp_buf: pin A on ('CMPP',) in the RTL, "
                                  "('net_cmpp',) in the netlist")


def test_the_committed_final_netlist_is_proved(tmp_path):
    result = equivalence.prove(equivalence.RTL, FINAL, work=tmp_path)
    assert result.passed, result.reason
    assert result.lines()[-1] == "EQUIVALENCE PASS"
    assert result.counts == {"kit_gold": 70, "kit_gate": 105, "registers_gold": 32, "registers_gate": 32}
    assert (result.proven, result.unproven) == (125, 0)


def test_the_planted_gate_swap_fails(tmp_path):
    path = tmp_path / "sarlogic.final.v"
    shutil.copy(FINAL, path)
    subprocess.run(["patch", "-s", str(path), str(PATCH)], check=True)
    result = equivalence.prove(equivalence.RTL, path, work=tmp_path)
    assert not result.passed
    assert result.lines()[-1] == "EQUIVALENCE FAIL: 1 of 125 points unproven (ckc_drive.B)"


def final_copy(tmp_path: Path, old: str, new: str) -> Path:
    """The committed final netlist with one text edit."""
    text = FINAL.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "sarlogic.final.v"
    path.write_text(text.replace(old, new))
    return path


# One edit each and the reason it fails. The register and kept-cell checks
# catch what the combinational proof alone passed on this design: a register
# moved to the next decision's clock gate, and one half of the
# mutual-exclusion element fed back onto itself.
BROKEN = {
    "open_output":   (" .X(FP[3]));", " .X());", "kept cell step[3].fire_p: pin X"),
    "moved_clock":   (".CLK(\\clock_bit[5] ));", ".CLK(\\clock_bit[4] ));",
                      "register bit_q[5]: clock clock_bit[5] in the RTL, clock_bit[4] in the netlist"),
    "swapped_pins":  ("stage_open[1].gate  (.A_N(\\dec[1] ),\n    .B(\\arm[1] ),",
                      "stage_open[1].gate  (.A_N(\\arm[1] ),\n    .B(\\dec[1] ),",
                      "kept cell stage_open[1].gate: pin A_N"),
    "broken_mutex":  (" sky130_fd_sc_hd__nand2_1 mutex_nand_b (.A(\\limit[5] ),\n    .B(mutex_a),",
                      " sky130_fd_sc_hd__nand2_1 mutex_nand_b (.A(\\limit[5] ),\n    .B(mutex_b),",
                      "kept cell mutex_nand_b: pin B"),
    "changed_master": (" sky130_fd_sc_hd__and2_2 \\step[3].fire_p ", " sky130_fd_sc_hd__or2_2 \\step[3].fire_p ",
                       "kept cell step[3].fire_p: sky130_fd_sc_hd__and2_2 in the RTL, sky130_fd_sc_hd__or2_2"),
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_a_changed_netlist_fails(tmp_path, case):
    old, new, reason = BROKEN[case]
    result = equivalence.prove(equivalence.RTL, final_copy(tmp_path, old, new), work=tmp_path)
    assert not result.passed
    assert reason in result.reason


def test_swapped_inputs_of_a_symmetric_synthesised_gate_are_still_proved(tmp_path):
    edit = ("_04_ (.A(_00_),\n    .B(_01_),", "_04_ (.A(_01_),\n    .B(_00_),")
    result = equivalence.prove(equivalence.RTL, final_copy(tmp_path, *edit), work=tmp_path)
    assert result.passed, result.reason


# ---- register and kept-cell comparison ----------------------------------------

def test_registers_named_by_their_outputs_with_an_inverted_reset():
    assert equivalence.registers(module()) == {"dec[1]": ("clock_dec[1]", "one", "not run")}


@pytest.mark.parametrize("sides", [("clock_dec[1]", "clock_dec[2]"), ("clock_dec[2]", "clock_dec[1]")])
def test_a_register_on_another_clock_fails_in_both_orders(sides):
    dump = {"modules": {"gold": module(sides[0]), "gate": module(sides[1])}}
    assert equivalence.compare_registers(dump) == (f"register dec[1]: clock {sides[0]} in the RTL, "
                                                   f"{sides[1]} in the netlist")


def test_a_missing_register_fails():
    gate = module()
    gate["cells"].pop("$auto$1")
    assert equivalence.compare_registers({"modules": {"gold": module(), "gate": gate}}) == \
        "register dec[1] of the RTL is not in the netlist"


def test_a_register_dump_without_a_side_fails():
    with pytest.raises(equivalence.EquivalenceError, match="no 'gate'"):
        equivalence.compare_registers({"modules": {"gold": module()}})


def test_a_register_net_without_a_name_fails():
    bare = module()
    bare["netnames"].pop("one")
    with pytest.raises(equivalence.EquivalenceError, match="D net has no top-level name"):
        equivalence.registers(bare)


# ---- inputs that cannot be proved --------------------------------------------

def test_a_missing_netlist_fails_naming_it(tmp_path):
    result = equivalence.prove(equivalence.RTL, tmp_path / "sarlogic.final.v")
    assert result.lines()[-1] == f"EQUIVALENCE FAIL: no netlist file {tmp_path / 'sarlogic.final.v'}"


@pytest.mark.parametrize("text", ["", "module counter (input CLK, output Q);\nendmodule\n"])
def test_an_empty_netlist_or_another_module_fails(tmp_path, text):
    path = tmp_path / "sarlogic.final.v"
    path.write_text(text)
    result = equivalence.prove(equivalence.RTL, path)
    assert result.lines()[-1] == f"EQUIVALENCE FAIL: netlist {path} has no module sarlogic"


def test_a_garbled_netlist_fails(tmp_path):
    result = equivalence.prove(equivalence.RTL, final_copy(tmp_path, "));\nendmodule", ";\nendmodule"),
                               work=tmp_path)
    assert result.reason.startswith("yosys failed: ")


def test_no_yosys_fails(monkeypatch):
    monkeypatch.setattr(equivalence.shutil, "which", lambda name: None)
    result = equivalence.prove(equivalence.RTL, NETLIST)
    assert result.reason == "yosys is not on the PATH"


def test_no_pdk_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert equivalence.prove(equivalence.RTL, NETLIST).reason == "PDK_ROOT is not set"


def test_power_pins_are_left_out_and_logic_pins_kept():
    text = "  x a (\n    .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD),\n    .A(VPWR_x),\n    .X(y)\n  );\n"
    assert equivalence.strip_power(text).split() == ["x", "a", "(", ".A(VPWR_x),", ".X(y)", ");"]
    assert equivalence.strip_power("  f b (.VPWR(VDD), .VGND(VSS));").split() == ["f", "b", "(", ");"]


# ---- the verdict on yosys output ---------------------------------------------

def log(kit_gold=75, kit_gate=113, registers_gold=32, registers_gate=32, proven=121, unproven=0,
        total=None, listed=None, loops="Found and expected 0 SCCs.", end=True):
    """Yosys output in the form of a run of equiv.ys."""
    total = proven + unproven if total is None else total
    listed = unproven if listed is None else listed
    lines = [f"@@ count kit_gold\n{kit_gold} objects.", f"@@ count kit_gate\n{kit_gate} objects.",
             f"@@ count registers_gold\n{registers_gold} objects.",
             f"@@ count registers_gate\n{registers_gate} objects.",
             "@@ loops\n\n17. Executing SCC pass (detecting logic loops).\nFound 0 SCCs in module equiv.",
             loops, "@@ status\n\n18. Executing EQUIVALENCE_STATUS pass.",
             f"Found {total} $equiv cells in equiv:",
             f"  Of those cells {proven} are proven and {unproven} are unproven."]
    lines += [f"  Unproven $equiv $auto$equiv_make.cc:258:find_same_wires${k}: \\n{k}_gold \\n{k}_gate"
              for k in range(listed)]
    lines.append(f"Found a total of {unproven} unproven $equiv cells." if unproven
                 else "  Equivalence successfully proven!")
    if end:
        lines.append("\nEnd of script. Logfile hash: 0, time: 1.00s")
    return "\n".join(lines) + "\n"


def test_a_full_proof_passes():
    result = equivalence.judge(log(), 0, DUMP, KEPT)
    assert result.passed and result.lines()[-1] == "EQUIVALENCE PASS"


@pytest.mark.parametrize("unproven", [1, 2])
def test_an_unproven_point_fails(unproven):
    result = equivalence.judge(log(proven=121 - unproven, unproven=unproven), 0, DUMP, KEPT)
    assert result.reason.startswith(f"{unproven} of 121 points unproven (n0")


def test_nothing_matched_fails():
    assert equivalence.judge(log(proven=0), 0, DUMP, KEPT).reason == "no point proven"


@pytest.mark.parametrize("kit_gate, passes", [(106, False), (107, True), (214, True), (215, False)])
def test_logic_cell_count_just_past_each_bound_fails(kit_gate, passes):
    # the RTL's 75 kit cells and 32 registers make 107
    assert equivalence.judge(log(kit_gate=kit_gate), 0, DUMP, KEPT).passed == passes


@pytest.mark.parametrize("gold, gate", [(32, 31), (31, 32)])
def test_unequal_register_counts_fail_in_both_orders(gold, gate):
    result = equivalence.judge(log(registers_gold=gold, registers_gate=gate, kit_gate=120), 0, DUMP, KEPT)
    assert result.reason == f"{gate} registers in the netlist, {gold} in the RTL"


@pytest.mark.parametrize("text, reason", [
    (log(total=120), "equiv_status counts disagree: 121 + 0 != 120"),
    (log(proven=120, unproven=1, listed=0), "equiv_status lists 0 unproven points, counts 1"),
    (log().replace("Of those cells 121", "Of those cells x"), "equiv_status printed no proven and unproven counts"),
    (log().replace("  Equivalence successfully proven!\n", ""),
     "equiv_status counts no unproven point but does not say it proved them"),
    (log().split("@@ status")[0] + "\nEnd of script.\n", "no loop check in the yosys log"),
    (log(loops="Found 1 SCCs."), "the loop check did not find the design free of loops"),
    (log(end=False), "yosys log ends before the end of the script"),
    (log().replace("113 objects.", "objects."), "count kit_gate has no number of objects"),
    (log().replace("@@ count registers_gate\n32 objects.\n", ""), "no count of registers_gate in the yosys log"),
    (log() + "@@ count kit_gold\n75 objects.\n", "count kit_gold printed twice"),
    ("", "yosys log ends before the end of the script"),
])
def test_garbled_or_short_output_fails(text, reason):
    assert equivalence.judge(text, 0).reason == reason


def test_a_yosys_error_fails_naming_it():
    text = log().replace("End of script. Logfile hash: 0, time: 1.00s", "ERROR: Found 1 SCCs but expected 0.")
    assert equivalence.judge(text, 1).reason == "yosys failed: Found 1 SCCs but expected 0."
    assert equivalence.judge(log(), -9).reason == "yosys failed: exit status -9"


def test_the_command_exits_1_on_a_failure(tmp_path, capsys):
    assert equivalence.main([str(tmp_path / "none.v")]) == 1
    assert capsys.readouterr().out.splitlines()[-1].startswith("EQUIVALENCE FAIL: no netlist file")
