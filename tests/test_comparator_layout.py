# ----------------------------------------------------------------------------
# test_comparator_layout.py: the comparator's placement, wiring and views
# ----------------------------------------------------------------------------

import json

import klayout.db as db
import pytest

from gimcap import geometry as geo
from gimcap.comparator import layout, netlist
from gimcap.primitives.devrow import Strap
from gimcap.rules import layout as rules

STUDY = netlist.read_sizing(layout.SIZING_VIEW)


# ---- sizing ----------------------------------------------------------------

@pytest.mark.parametrize("w_um, fingers, multiple, expected", [
    (4.0, 6, 4, (3.0, 8)),     # 4 and 8 tie at two away: more fingers
    (1.0, 5, 2, (1.25, 4)),    # 6 fingers would be 0.8333 um, off the grid
    (1.75, 2, 2, (1.75, 2)),
    (2.0, 6, 4, (1.5, 8)),
])
def test_regroup_keeps_the_total_width(w_um, fingers, multiple, expected):
    assert layout.regroup(w_um, fingers, multiple, 0.42) == expected


def test_regroup_fails_when_no_count_fits():
    with pytest.raises(layout.LayoutError, match="no count"):
        layout.regroup(0.42, 1, 2, 0.42)


def test_layout_sizing_keeps_widths_and_lengths():
    s = layout.layout_sizing(STUDY)
    for w, l, nf in (("in_w", "in_l", "in_nf"), ("ln_w", "ln_l", "ln_nf"), ("lp_w", "lp_l", "lp_nf")):
        assert getattr(s, w) * getattr(s, nf) == pytest.approx(getattr(STUDY, w) * getattr(STUDY, nf))
        assert getattr(s, l) == getattr(STUDY, l)
    assert s.in_nf % 4 == 0 and s.ln_nf % 2 == 0 and s.lp_nf % 2 == 0
    assert (s.tail_w, s.tail_nf, s.rst_w) == (layout.TAIL_SCALE * STUDY.tail_w, STUDY.tail_nf, STUDY.rst_w)


# ---- plan ------------------------------------------------------------------

def test_east_group_is_the_mirror_image():
    n, p = layout.west_groups(layout.layout_sizing(STUDY))
    east = layout.east_group(n)
    assert [d.name for d in east.devices] == ["MBNN", "MLNB", "MTB"]
    latch = east.devices[1]
    assert (latch.d, latch.g, latch.s) == ("OUTP", "OUTN", "Q")
    assert [(d.d, d.g, d.s) for d in layout.east_group(p).devices][:2] == [("TAIL", "CLK", "VDD"),
                                                                           ("Q", "CLK", "VDD")]
    # the tail's halves add up to the layout's tail
    s = layout.layout_sizing(STUDY)
    assert east.devices[2].w_um + n.devices[2].w_um == pytest.approx(s.tail_w * s.tail_nf)


def test_tail_precharge_halves_are_mirror_images():
    s = layout.layout_sizing(STUDY)
    _, p = layout.west_groups(s)
    west = p.devices[0]
    east = layout.east_group(p).devices[0]
    for device, name in ((west, "MTPA"), (east, "MTPB")):
        assert device.name == name and device.device == "pfet_01v8"
        assert (device.d, device.g, device.s) == ("TAIL", "CLK", "VDD")
        assert (device.w_um, device.l_um, device.fingers, device.dummies) == (
            pytest.approx(s.tail_w * s.tail_nf / 2), netlist.MIN_L_UM, 1, False)
    assert (west.w_um, west.l_um) == (1.0, 0.15)


def test_a_tail_too_narrow_to_halve_fails():
    narrow = layout.layout_sizing(STUDY)
    with pytest.raises(layout.LayoutError, match="half the tail"):
        layout.west_groups(narrow.__class__(**dict(narrow.as_dict(), tail_w=0.8)))


def test_pair_netlist_moves_the_pair_onto_the_comparator_nets():
    spice = ".subckt p DA DB GA GB S VSS\nXA1 DA GA S VSS sky130_fd_pr__nfet_01v8 w=3 l=0.9\n" \
            "XD1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.9\n.ends p\n"
    assert layout.pair_netlist(spice) == ["XPAIR_A1 P INP TAIL VSS sky130_fd_pr__nfet_01v8 w=3 l=0.9",
                                          "XPAIR_D1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.9"]


def test_outputs_swap_levels_at_the_axis():
    a, b = layout.LEVELS.index(layout.TWIST), layout.LEVELS.index(layout.TWIST[::-1])
    assert layout._level_of("OUTN", -3.0) == a and layout._level_of("OUTN", 3.0) == b
    assert layout._level_of("OUTP", -3.0) == b and layout._level_of("OUTP", 3.0) == a
    assert layout._level_of("P", -3.0) == layout._level_of("Q", 3.0)
    with pytest.raises(layout.LayoutError, match="P at x 3.000"):
        layout._level_of("P", 3.0)
    with pytest.raises(layout.LayoutError, match="INP"):
        layout._level_of("INP", -3.0)


def test_tracks_on_one_level_keep_their_space():
    level = layout.LEVELS.index(("P", "Q"))
    # 0.9 um tracks around single vias: 1.3 um apart clear, 1.295 do not
    layout._check_levels({(level, "P"): [0.0], (level, "Q"): [1.3]})
    with pytest.raises(layout.LayoutError, match="P and Q"):
        layout._check_levels({(level, "P"): [0.0], (level, "Q"): [1.295]})
    with pytest.raises(layout.LayoutError, match="Q and P"):
        layout._check_levels({(level, "Q"): [0.0], (level, "P"): [1.295]})


def test_shifted_straps_mirror_net_and_place():
    [west] = layout._shifted([Strap("P", 1.0, 2.0, "x")], -5.0, 1.0)
    [east] = layout._shifted([Strap("P", 1.0, 2.0, "x")], 5.0, 1.0, mirror=True)
    assert (west.net, west.x_um, west.y_um) == ("P", -4.0, 3.0)
    assert (east.net, east.x_um, east.y_um) == ("Q", 4.0, 3.0)


# ---- the drawn cell --------------------------------------------------------

@pytest.fixture(scope="module")
def cell(tmp_path_factory):
    return layout.draw("comparator", tmp_path_factory.mktemp("comparator"))


def _gates(gds, name):
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(name)
    poly = db.Region(top.begin_shapes_rec(geo.layer(ly, "poly")))
    diff = db.Region(top.begin_shapes_rec(geo.layer(ly, "diff")))
    return ly, top, [(b.left, b.bottom, b.right, b.top) for b in ((poly & diff).each())
                     for b in [b.bbox()]]


def test_every_port_is_labelled_on_metal(cell):
    ly, top, _ = _gates(cell.gds, "comparator")
    labels = {}
    for metal in ("met1", "met2", "met3"):
        for shape in top.shapes(geo.layer(ly, f"{metal}_label")).each():
            labels[shape.text.string] = metal
    assert sorted(labels) == sorted(layout.PORTS)


def test_gates_are_mirror_images(cell):
    _, _, gates = _gates(cell.gds, "comparator")
    mirrored = {(-x2, y1, -x1, y2) for x1, y1, x2, y2 in gates}
    assert len(gates) > 40 and set(gates) == mirrored


def test_pfet_gates_are_mirror_images(cell):
    ly, top, _ = _gates(cell.gds, "comparator")
    poly = db.Region(top.begin_shapes_rec(geo.layer(ly, "poly")))
    diff = db.Region(top.begin_shapes_rec(geo.layer(ly, "diff")))
    well = db.Region(top.begin_shapes_rec(geo.layer(ly, "nwell")))
    gates = [(b.left, b.bottom, b.right, b.top) for b in ((poly & diff & well).each()) for b in [b.bbox()]]
    # a side: tail precharge, P reset, output reset, inverter pfet, four latch fingers and two dummies
    assert len(gates) == 2 * 10
    assert set(gates) == {(-x2, y1, -x1, y2) for x1, y1, x2, y2 in gates}


def test_netlist_holds_the_schematic_devices_and_dummies(cell):
    s = layout.layout_sizing(STUDY)
    lines = [l.split() for l in cell.spice.splitlines() if l.startswith("X")]
    pair = [l for l in lines if l[0].startswith("XPAIR_") and l[1:4] != ["VSS"] * 3]
    assert sorted(tuple(l[1:4]) for l in pair) == sorted([("P", "INP", "TAIL")] * s.in_nf
                                                         + [("Q", "INN", "TAIL")] * s.in_nf)
    latch = [l for l in lines if l[0].startswith(("XMLNA_", "XMLNB_")) and "DUMMY" not in l[0]]
    assert sorted(tuple(l[1:4]) for l in latch) == sorted([("OUTN", "OUTP", "P")] * s.ln_nf
                                                          + [("OUTP", "OUTN", "Q")] * s.ln_nf)
    assert sum(1 for l in lines if "DUMMY" in l[0]) == 8
    precharge = sorted(l for l in lines if l[0].startswith(("XMTPA_", "XMTPB_")))
    assert precharge == [["XMTPA_1", "TAIL", "CLK", "VDD", "VDD", "sky130_fd_pr__pfet_01v8", "w=1", "l=0.15"],
                         ["XMTPB_1", "TAIL", "CLK", "VDD", "VDD", "sky130_fd_pr__pfet_01v8", "w=1", "l=0.15"]]
    assert {name: cell.meta["devices"][name]["w_um"] for name in ("MTPA", "MTPB")} == {"MTPA": 1.0, "MTPB": 1.0}
    assert cell.spice.splitlines()[3] == ".subckt comparator " + " ".join(layout.PORTS)


def test_cell_passes_the_layout_rule(cell, tmp_path):
    meta = tmp_path / "comparator.json"
    meta.write_text(json.dumps(cell.meta))
    result = rules.check_cell("comparator", cell.gds, meta)
    assert result.passed, result.failures
    names = [row["name"] for row in cell.meta["layout_rule"]["mos_rows"]]
    assert names == ["pair row0", "pair row1", "MLNA", "MLNB", "MLPA", "MLPB"]


def test_close_straps_of_one_net_share_a_via():
    level = layout.LEVELS.index(("CLK",))
    track_y = [float(i) for i in range(len(layout.LEVELS))]
    straps = [Strap("CLK", 2.0, 9.0, "a"), Strap("CLK", 1.6, 9.0, "b"), Strap("CLK", 3.0, 9.0, "c"),
              Strap("VDD", 2.1, 9.0, "d")]
    got = layout.landings(straps, track_y)
    # 1.6 and 2.0 are 0.4 apart, under the 0.43 um pitch; 3.0 stands alone, in either order
    assert (float(level), [1.6, 2.0]) in got and (float(level), [3.0]) in got
    assert layout.landings(straps[::-1], track_y) == got
    assert (float(layout.LEVELS.index(("VDD",))), [2.1]) in got
