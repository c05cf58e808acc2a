# ----------------------------------------------------------------------------
# test_dac.py: DAC block wiring and layout
# ----------------------------------------------------------------------------

import klayout.db as db
import pytest

from gimcap import pdk
from gimcap.primitives import switches
from gimcap.rules import layout as rules
from gimcap.sar import dac

CU = dict(switches.REFERENCE_GROUPS)


# ---- wiring ------------------------------------------------------------------

def differential_step(scheme: str, pin: str) -> float:
    """Change of VP - VN in Cu when `pin` rises, each group moving off its starting level."""
    level = dict(zip(dac.GROUPS, dac.starts(scheme)))
    change = 0.0
    for side, sign in (("P", 1), ("N", -1)):
        for g, net in dac.drives(scheme)[side].items():
            if net == pin:
                change += sign * CU[g] * (1 if level[g] == "VSS" else -1)
    return change


@pytest.mark.parametrize("scheme", sorted(dac.SCHEMES))
def test_each_decision_moves_its_step_against_its_finding(scheme):
    # FPk found TOPP higher: its step lowers VP - VN by the step's weight; FNk raises it
    for k, weight in zip(range(1, 8), (64, 32, 16, 8, 4, 2, 1)):
        assert differential_step(scheme, f"FP{k}") == -weight
        assert differential_step(scheme, f"FN{k}") == weight


def test_updown_steps_and_levels():
    nets = dac.drives("updown")
    assert [g for g in dac.GROUPS if nets["N"][g] == "FP1"] == ["U1", "U2", "U3", "U4"]
    assert [g for g in dac.GROUPS if nets["P"][g] == "FP2"] == ["U5", "U6"]
    assert nets["P"]["B1"] == "FP7" and nets["N"]["B1"] == "FN7"
    assert nets["P"]["T"] == nets["N"]["T"] == "VSS"
    assert dac.starts("updown") == switches.REFERENCE_STARTS
    assert dac.starts("up") == ["VSS"] * 12
    assert dac.bank_cell("updown") == "refswitch" and dac.bank_cell("up") == "refswitch_up"


def test_unknown_scheme_fails():
    with pytest.raises(ValueError, match="nokit"):
        dac.drives("nokit")
    with pytest.raises(ValueError, match="nokit"):
        dac.netlist(scheme="nokit")


def test_netlist_ports_and_instances():
    text = dac.netlist()
    lines = [line.split() for line in text.splitlines() if line and not line.startswith("*")]
    assert lines[0] == [".subckt", "dac"] + dac.PORTS
    banks = [line for line in lines if line[0] in ("XBP", "XBN")]
    assert [line[-1] for line in banks] == ["refswitch", "refswitch"]
    for line in banks:
        assert len(line) == 1 + len(switches.reference_ports(switches.REFERENCE_GROUPS)) + 1
    assert lines[-1] == [".ends", "dac"]


# ---- channel rows ------------------------------------------------------------

@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_rows_share_when_apart(order):
    spans = {"a": (0.0, 1.0), "b": (1.4, 2.0)}
    spans = {k: spans[k] for k in order}
    assert dac.pack_rows(spans, 0.4) == {"a": 0, "b": 0}
    # just under the gap they take two rows, whichever comes first
    assert dac.pack_rows({"a": (0.0, 1.0), "b": (1.395, 2.0)}, 0.4) == {"a": 0, "b": 1}
    assert dac.pack_rows({"b": (1.395, 2.0), "a": (0.0, 1.0)}, 0.4) == {"a": 0, "b": 1}


# ---- layout ------------------------------------------------------------------

@pytest.fixture(scope="module")
def block(tmp_path_factory):
    out = tmp_path_factory.mktemp("dac")
    return out, dac.draw("dac", out)


def test_every_port_is_labelled_once_in_the_top_cell(block):
    _, cell = block
    layout, top = rules.read_top(cell.gds, "dac")
    found = {}
    for metal in ("met3", "met4"):
        for shape in top.shapes(layout.layer(*pdk.LAYERS[f"{metal}_label"])).each():
            found.setdefault(shape.text.string, []).append((shape.text.x / 1000, shape.text.y / 1000))
    assert sorted(found) == sorted(dac.PORTS)
    assert all(len(points) == 1 for points in found.values())
    # no label below the top cell
    for child in layout.each_cell():
        if child.name != "dac":
            for metal in ("met2", "met3", "met4"):
                assert child.shapes(layout.layer(*pdk.LAYERS[f"{metal}_label"])).is_empty()


def test_top_plates_leave_on_the_inner_edge_side_by_side(block):
    _, cell = block
    layout, top = rules.read_top(cell.gds, "dac")
    labels = {s.text.string: (s.text.x / 1000, s.text.y / 1000)
              for s in top.shapes(layout.layer(*pdk.LAYERS["met4_label"])).each()}
    north = top.dbbox().top
    (xp, yp), (xn, yn) = labels["TOPP"], labels["TOPN"]
    assert abs(xp - xn) < 3.0 and yp == yn and north - yp < 0.5
    # the halves mirror each other about the axis between the spines
    axis = (xp + xn) / 2
    assert labels["VINP"][0] + labels["VINN"][0] == pytest.approx(2 * axis)
    for k in range(1, 8):
        assert labels[f"FP{k}"][0] + labels[f"FN{k}"][0] == pytest.approx(2 * axis)


def test_layout_rule_passes_on_the_placed_cells(block):
    out, cell = block
    result = rules.check_cell("dac", cell.gds, out / "dac.json")
    assert result.passed, result.lines()
    rows = cell.meta["layout_rule"]["mos_rows"]
    assert len([r for r in rows if r["name"].startswith("XBP:")]) == len([r for r in rows if r["name"].startswith("XBN:")])
    assert [a["name"] for a in cell.meta["layout_rule"]["mim_arrays"]] == ["XCDAC:array"]


def test_floorplan_picture(block, tmp_path):
    from gimcap.sar import floorplan
    _, cell = block
    png = tmp_path / "dac.png"
    assert floorplan.main([str(cell.gds), str(png)]) == 0
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert floorplan.main([str(tmp_path / "none.gds"), str(tmp_path / "none.png")]) == 1
    assert not (tmp_path / "none.png").exists()
