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
PATCH   = ROOT / "tests/faults/logic_gate_swap.patch"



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

def test_the_stand_in_final_netlist_is_proved(tmp_path):
    result = equivalence.prove(equivalence.RTL, NETLIST, work=tmp_path)
    assert result.passed, result.reason
    assert result.lines()[-1] == "EQUIVALENCE PASS"
    assert result.counts == {"kit_gold": 75, "kit_gate": 113, "registers_gold": 32, "registers_gate": 32}
    assert (result.proven, result.unproven) == (121, 0)


def test_the_planted_gate_swap_fails(tmp_path):
    path = copy(tmp_path)
    subprocess.run(["patch", "-s", str(path), str(PATCH)], check=True)
    result = equivalence.prove(equivalence.RTL, path, work=tmp_path)
    assert not result.passed
    assert result.lines()[-1] == "EQUIVALENCE FAIL: 1 of 121 points unproven (step[3].fire_p.X)"


# one edit each: an output left open, a flip-flop clocked from the next
# decision's gate, the pins of a gate that is not symmetric swapped, and one
# half of the mutual-exclusion element fed back onto itself
BROKEN = {
    "open_output":   ("    .X(FP[3])\n", "    .X()\n"),
    "moved_clock":   (".CLK(\\clock_bit[5] )", ".CLK(\\clock_bit[4] )"),
    "swapped_pins":  ("    .A_N(\\dec[1] ),\n    .B(\\arm[1] ),\n    .X(\\open_k[1] )",
                      "    .A_N(\\arm[1] ),\n    .B(\\dec[1] ),\n    .X(\\open_k[1] )"),
    "broken_mutex":  ("    .A(\\limit[5] ),\n    .B(mutex_a),", "    .A(\\limit[5] ),\n    .B(mutex_b),"),
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_a_changed_netlist_fails(tmp_path, case):
    result = equivalence.prove(equivalence.RTL, copy(tmp_path, *BROKEN[case]), work=tmp_path)
    assert not result.passed
    assert result.lines()[-1].startswith("EQUIVALENCE FAIL: ")


def test_swapped_inputs_of_a_symmetric_gate_are_still_proved(tmp_path):
    edit = ("    .A(net_dec3),\n    .B(\\bit_q[3] ),", "    .A(\\bit_q[3] ),\n    .B(net_dec3),")
    result = equivalence.prove(equivalence.RTL, copy(tmp_path, *edit), work=tmp_path)
    assert result.passed, result.reason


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
    result = equivalence.prove(equivalence.RTL, copy(tmp_path, "  );\nendmodule", "  ;\nendmodule"),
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
    result = equivalence.judge(log(), 0)
    assert result.passed and result.lines()[-1] == "EQUIVALENCE PASS"


@pytest.mark.parametrize("unproven", [1, 2])
def test_an_unproven_point_fails(unproven):
    result = equivalence.judge(log(proven=121 - unproven, unproven=unproven), 0)
    assert result.reason.startswith(f"{unproven} of 121 points unproven (n0")


def test_nothing_matched_fails():
    assert equivalence.judge(log(proven=0), 0).reason == "no point proven"


@pytest.mark.parametrize("kit_gate, passes", [(106, False), (107, True), (214, True), (215, False)])
def test_logic_cell_count_just_past_each_bound_fails(kit_gate, passes):
    # the RTL's 75 kit cells and 32 registers make 107
    assert equivalence.judge(log(kit_gate=kit_gate), 0).passed == passes


@pytest.mark.parametrize("gold, gate", [(32, 31), (31, 32)])
def test_unequal_register_counts_fail_in_both_orders(gold, gate):
    result = equivalence.judge(log(registers_gold=gold, registers_gate=gate, kit_gate=120), 0)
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
