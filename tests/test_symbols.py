# ----------------------------------------------------------------------------
# test_symbols.py: every committed symbol through xschem
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest
from xschem_netlist import instance_line, symbol_pins

ROOT = Path(__file__).resolve().parents[1]
SYMBOLS = sorted((ROOT / "xschem").glob("*.sym"))


def subckt_ports(netlist: Path, name: str) -> list[str]:
    """The ports of `.subckt name` in a netlist, continuation lines joined."""
    lines = netlist.read_text().splitlines()
    for k, line in enumerate(lines):
        words = line.split()
        if words[:2] == [".subckt", name]:
            for more in lines[k + 1:]:
                if not more.startswith("+"):
                    break
                words += more[1:].split()
            return [w for w in words[2:] if "=" not in w]
    raise AssertionError(f"{netlist} has no .subckt {name}")


def test_every_netlist_has_a_symbol():
    assert SYMBOLS
    assert [s.stem for s in SYMBOLS] == sorted(p.stem for p in (ROOT / "spice").glob("*.spice"))


@pytest.mark.parametrize("symbol", SYMBOLS, ids=[s.stem for s in SYMBOLS])
def test_symbol_netlists_in_xschem(tmp_path, symbol):
    # xschem must write the instance's nets in the subcircuit's port order
    ports = subckt_ports(ROOT / "spice" / f"{symbol.stem}.spice", symbol.stem)
    assert symbol_pins(symbol) == ports
    assert instance_line(tmp_path, symbol, ports) == [["x1"] + [f"net_{p}" for p in ports] + [symbol.stem]]


def test_subckt_ports_join_continuation_lines(tmp_path):
    netlist = tmp_path / "a.spice"
    netlist.write_text("* a\n.subckt a P Q\n+ R\nR1 P Q 1\n.ends\n")
    assert subckt_ports(netlist, "a") == ["P", "Q", "R"]
    with pytest.raises(AssertionError, match="no .subckt b"):
        subckt_ports(netlist, "b")
