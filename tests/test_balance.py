# ----------------------------------------------------------------------------
# test_balance.py: top-plate balance report of sar8
# ----------------------------------------------------------------------------

import pytest

from gimcap import pdk
from gimcap.sar import balance


def netlist(drop: str = "", extra: str = "") -> str:
    """A small extracted sar8: two MIM units a plate, wiring to VSS, CKC and FP3."""
    lines = [".subckt sar8 VINP VINN CLK VDD VSS",
             "X1 topp xdac_bp_u1 sky130_fd_pr__cap_mim_m3_1 l=2 w=2",
             "X2 topp xdac_bp_u2 sky130_fd_pr__cap_mim_m3_1 l=2 w=2",
             "X3 topn xdac_bn_u1 sky130_fd_pr__cap_mim_m3_1 l=2 w=2",
             "X4 topn xdac_bn_u2 sky130_fd_pr__cap_mim_m3_1 l=2 w=2",
             "C1 topp VSS 1.0e-14", "C2 topn VSS 9.5e-15", "C3 topp ckc 2.5e-16", "C4 topn topp 1e-17",
             "C5 topn fp3 1.25e-16"]
    lines += [f"C{10 + k} {net} VSS 1e-15" for k, net in enumerate(balance.NEIGHBOURS)]
    lines = [line for line in lines if not drop or drop not in line.split()[1:3]]
    return "\n".join(lines + [extra, ".ends"]) + "\n"


def test_figures_of_a_small_netlist():
    data = balance.figures(netlist())
    unit = pdk.mim_cap_ff(2, 2)
    assert data["plates"]["topp"]["units"] == 2
    assert data["plates"]["topp"]["mim_ff"] == pytest.approx(2 * unit)
    assert data["plates"]["topp"]["wiring_ff"] == pytest.approx(10.26)
    assert data["plates"]["topn"]["wiring_ff"] == pytest.approx(9.635)
    assert data["coupling"]["topp"]["ckc"] == pytest.approx(0.25)
    assert data["coupling"]["topn"]["fp3"] == pytest.approx(0.125)
    assert data["between_ff"] == pytest.approx(0.01)
    text = balance.report(data, "x.spice")
    assert "| total | " in text and "| CKC | 0.2500 | 0.0000 |" in text


@pytest.mark.parametrize("net", ["cmpn", "fn7", "CLK"])
def test_missing_net_is_named(net):
    with pytest.raises(balance.BalanceError, match=f"has no net {net} "):
        balance.figures(netlist(drop=net))


def test_plate_without_mim_units_fails():
    text = netlist().replace("X3 topn", "X3 vss").replace("X4 topn", "X4 vss")
    with pytest.raises(balance.BalanceError, match="no MIM unit with topn as its top plate"):
        balance.figures(text)


def test_garbled_line_fails(tmp_path, capsys):
    path = tmp_path / "sar8.spice"
    path.write_text(netlist(extra="L1 topp topn 1n"))
    assert balance.main([str(path), "--report", str(tmp_path / "r.md")]) == 1
    assert "unparsed line" in capsys.readouterr().err
    assert not (tmp_path / "r.md").exists()


def test_missing_netlist_fails(tmp_path, capsys):
    assert balance.main([str(tmp_path / "none.spice"), "--report", str(tmp_path / "r.md")]) == 1
    assert "netlist missing" in capsys.readouterr().err
