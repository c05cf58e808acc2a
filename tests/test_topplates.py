# ----------------------------------------------------------------------------
# test_topplates.py: top-plate capacitances of the DAC block
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from gimcap.sar import dac, topplates


def block(tmp_path: Path, topp_ff: float, topn_ff: float, coupling_ff: float, ports=None) -> Path:
    """A stand-in block of capacitors with the block's ports."""
    ports = ports or dac.PORTS
    lines = [f".subckt dac {' '.join(ports)}",
             f"c1 TOPP VSS {topp_ff}f", f"c2 TOPN VDD {topn_ff}f", f"c3 TOPP FP1 1f",
             f"c4 TOPP TOPN {coupling_ff}f", "c5 VINP CLK 5f", ".ends"]
    path = tmp_path / "dac.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("topp_ff, topn_ff", [(1000.0, 1100.0), (1100.0, 1000.0)])
def test_hand_values(tmp_path, topp_ff, topn_ff):
    # every other node is an AC ground, so each total is its capacitors' sum
    figures = topplates.measure(block(tmp_path, topp_ff, topn_ff, 0.5), tmp_path / "run")
    assert figures["c_topp"] == pytest.approx(topp_ff + 1 + 0.5, rel=1e-4)
    assert figures["c_topn"] == pytest.approx(topn_ff + 0.5, rel=1e-4)
    assert figures["k_topp"] == pytest.approx(0.5, rel=1e-3)
    assert figures["k_topn"] == pytest.approx(0.5, rel=1e-3)


def test_report_names_the_larger_plate(tmp_path):
    text = topplates.report({"c_topp": 1010.0, "c_topn": 1000.0, "k_topp": 0.2, "k_topn": 0.2},
                            {frozenset(("TOPP", "TOPN")): 0.1})
    assert "TOPP differs from TOPN by +1.000 %" in text
    assert "| total capacitance | 1010.00 | 1000.00 |" in text
    text = topplates.report({"c_topp": 1000.0, "c_topn": 1010.0, "k_topp": 0.2, "k_topn": 0.2}, {})
    assert "TOPP differs from TOPN by -0.990 %" in text
    assert "holds 0.0000 fF" in text


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(topplates.TopPlateError, match="netlist missing"):
        topplates.measure(tmp_path / "none.spice", tmp_path / "run")


def test_other_ports_fail(tmp_path):
    ports = [p for p in dac.PORTS if p != "FN7"]
    with pytest.raises(topplates.TopPlateError, match="not the block's"):
        topplates.measure(block(tmp_path, 1000, 1000, 0, ports=ports), tmp_path / "run")


def test_command_line_fails_on_a_garbled_netlist(tmp_path, capsys):
    path = tmp_path / "dac.spice"
    path.write_text("garbled\n")
    assert topplates.main([str(path), "--report", str(tmp_path / "r.md"), "--run-dir", str(tmp_path / "run")]) == 1
    assert "gimcap.sar.topplates" in capsys.readouterr().err
    assert not (tmp_path / "r.md").exists()
