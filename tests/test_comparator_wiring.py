# ----------------------------------------------------------------------------
# test_comparator_wiring.py: node-pair balance of the extracted comparator
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from gimcap.comparator import wiring

CASE = Path(__file__).parent / "cases" / "comparator_wiring.spice"


def test_totals_by_hand():
    caps = wiring.read_wiring(CASE)
    # INP: 2.0 to INN and 6.0 to VSS; outn: two capacitors to VDD, 10 aF each
    assert wiring.node_total_ff(caps, "INP") == pytest.approx(8.0)
    assert wiring.node_total_ff(caps, "INN") == pytest.approx(7.0)
    assert wiring.node_total_ff(caps, "outn") == pytest.approx(0.02)
    assert caps[("INN", "INP")] == pytest.approx(2.0)


def test_difference_has_the_first_minus_the_second_in_both_orders():
    caps = wiring.read_wiring(CASE)
    [row] = wiring.balance(caps, [("p", "q")])
    assert row["difference_ff"] == pytest.approx(-0.5) and row["difference_pct"] == pytest.approx(-100 * 0.5 / 4.5)
    [row] = wiring.balance(caps, [("q", "p")])
    assert row["difference_ff"] == pytest.approx(0.5)
    [row] = wiring.balance(caps, [("outn", "outp")])
    assert row["difference_ff"] == pytest.approx(0.0) and row["coupling_ff"] == 0.0


def test_a_missing_node_fails():
    with pytest.raises(wiring.WiringError, match="tail"):
        wiring.balance(wiring.read_wiring(CASE), [("tail", "p")])


@pytest.mark.parametrize("line", ["Cw0 INP INN", "Cw0 INP INN 2.0x", "Cw0 INP INN two"])
def test_a_garbled_capacitor_fails(tmp_path, line):
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt comparator INP INN\n" + line + "\n.ends\n")
    with pytest.raises(wiring.WiringError, match="can't be read"):
        wiring.read_wiring(bad)


def test_missing_or_empty_netlist_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="no such"):
        wiring.read_wiring(tmp_path / "none.spice")
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt comparator INP INN\n.ends\n")
    with pytest.raises(wiring.WiringError, match="no capacitor"):
        wiring.read_wiring(empty)


def test_command_writes_the_report_and_fails_on_a_bad_netlist(tmp_path):
    out = tmp_path / "r.md"
    assert wiring.main([str(CASE), "--report", str(out)]) == 0
    text = out.read_text()
    assert "| INP, INN | 8.000 | 7.000 | +1.000 (+12.50 %) | 2.000 |" in text
    assert wiring.main([str(tmp_path / "none.spice"), "--report", str(out)]) == 1
