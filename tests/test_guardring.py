# ----------------------------------------------------------------------------
# test_guardring.py: substrate and n-well guard rings
# ----------------------------------------------------------------------------

import math

import klayout.db as db
import numpy as np
import pytest

from gimcap import magic, pdk
from gimcap.primitives import guardring

ENCLOSED_UM = (0.0, 0.0, 6.0, 4.0)
WIDTHS_UM   = (guardring.min_width_um(), 0.34)
CASES       = [(kind, w) for kind in guardring.KINDS for w in WIDTHS_UM]
IDS         = [f"{kind}{w:.2f}" for kind, w in CASES]
LICON_REACH_UM = 1.0


# ---- helpers ---------------------------------------------------------------

def region(gds_layout, cell, name):
    index = gds_layout.find_layer(*guardring.LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def um_box(box, dbu):
    return tuple(round(v * dbu, 4) for v in (box.left, box.bottom, box.right, box.top))


def dbu_box(box_um, dbu):
    return db.Box(*(int(round(v / dbu)) for v in box_um))


def grown(box_um, d_um):
    return (box_um[0] - d_um, box_um[1] - d_um, box_um[2] + d_um, box_um[3] + d_um)


def closed_ring(merged):
    """The single polygon of a merged ring region, which has one hole."""
    polygons = list(merged.each())
    assert len(polygons) == 1, f"{len(polygons)} polygons"
    assert polygons[0].holes() == 1, f"{polygons[0].holes()} holes"
    return polygons[0]


def hole(polygon):
    return db.Polygon(list(polygon.each_point_hole(0)))


def centre_line_reach_um(ring, licon_boxes_um):
    """Largest distance from a point of the tap's centre line to the nearest licon cut."""
    half = ring.width_um / 2
    x1, y1, x2, y2 = grown(ring.tap_inner_um, half)
    step = pdk.GRID_UM
    points = []
    for (xa, ya), (xb, yb) in (((x1, y1), (x2, y1)), ((x2, y1), (x2, y2)), ((x2, y2), (x1, y2)), ((x1, y2), (x1, y1))):
        n = int(round(max(abs(xb - xa), abs(yb - ya)) / step))
        t = np.linspace(0.0, 1.0, n + 1)
        points.append(np.column_stack((xa + t * (xb - xa), ya + t * (yb - ya))))
    points = np.vstack(points)
    cuts = np.array(licon_boxes_um)
    dx = np.maximum(np.maximum(cuts[None, :, 0] - points[:, None, 0], points[:, None, 0] - cuts[None, :, 2]), 0.0)
    dy = np.maximum(np.maximum(cuts[None, :, 1] - points[:, None, 1], points[:, None, 1] - cuts[None, :, 3]), 0.0)
    return float(np.hypot(dx, dy).min(axis=1).max())


# ---- rings drawn by Magic --------------------------------------------------

@pytest.fixture(scope="module")
def rings(tmp_path_factory):
    """One ring of each kind and width around ENCLOSED_UM, drawn one at a time."""
    base = tmp_path_factory.mktemp("guardring")
    drawn = {}
    for kind, w in CASES:
        run_dir = base / f"{kind}_{int(round(w * 1000))}"
        ring = guardring.draw(f"ring_{kind}", kind, ENCLOSED_UM, w, run_dir)
        layout = db.Layout()
        layout.read(str(ring.gds))
        drawn[(kind, w)] = (ring, layout, run_dir)
    return drawn


@pytest.mark.parametrize("case", CASES, ids=IDS)
def test_magic_drc_is_zero(rings, case):
    ring, _, run_dir = rings[case]
    assert magic.drc_count((run_dir / "magic.log").read_text()) == 0


@pytest.mark.parametrize("case", CASES, ids=IDS)
def test_one_top_cell_without_boundary(rings, case):
    ring, layout, _ = rings[case]
    assert [cell.name for cell in layout.top_cells()] == [ring.cell]
    boundary = layout.find_layer(*pdk.LAYERS["boundary"])
    assert boundary is None or layout.top_cell().bbox_per_layer(boundary).empty()


@pytest.mark.parametrize("case", CASES, ids=IDS)
def test_tap_is_closed_and_clears_the_box(rings, case):
    ring, layout, _ = rings[case]
    top = layout.top_cell()
    polygon = closed_ring(region(layout, top, "tap"))
    inside = hole(polygon)
    clearance = guardring.clearance_um(ring.kind)
    assert db.Region(dbu_box(grown(ENCLOSED_UM, clearance), layout.dbu)).not_(db.Region(inside)).is_empty()
    assert um_box(inside.bbox(), layout.dbu) == ring.tap_inner_um
    assert um_box(polygon.bbox(), layout.dbu) == ring.tap_outer_um
    assert ring.tap_outer_um == pytest.approx(grown(ring.tap_inner_um, ring.width_um))


@pytest.mark.parametrize("case", CASES, ids=IDS)
def test_licon_along_every_side(rings, case):
    ring, layout, _ = rings[case]
    top = layout.top_cell()
    cuts = [um_box(p.bbox(), layout.dbu) for p in region(layout, top, "licon").each()]
    x1, y1, x2, y2 = ring.tap_inner_um
    sides = {
        "south": [c for c in cuts if c[3] <= y1],
        "north": [c for c in cuts if c[1] >= y2],
        "west":  [c for c in cuts if c[2] <= x1],
        "east":  [c for c in cuts if c[0] >= x2],
    }
    assert all(sides.values()), {k: len(v) for k, v in sides.items()}
    reach = centre_line_reach_um(ring, cuts)
    print(f"{case}: {len(cuts)} licon cuts, centre line at most {reach:.3f} um from a cut")
    assert reach <= LICON_REACH_UM


@pytest.mark.parametrize("case", CASES, ids=IDS)
def test_li1_and_met1_are_closed(rings, case):
    ring, layout, _ = rings[case]
    top = layout.top_cell()
    closed_ring(region(layout, top, "li1"))
    met1 = closed_ring(region(layout, top, "met1"))
    assert um_box(hole(met1).bbox(), layout.dbu) == ring.metal1_inner_um
    assert region(layout, top, "mcon").count() > 4


@pytest.mark.parametrize("case", CASES, ids=IDS)
def test_well(rings, case):
    ring, layout, _ = rings[case]
    top = layout.top_cell()
    nwell = region(layout, top, "nwell")
    if ring.kind == "p":
        assert nwell.is_empty()
        return
    assert nwell.count() == 1 and list(nwell.each())[0].holes() == 0
    need = db.Region(dbu_box(grown(ring.tap_outer_um, guardring.NWELL_TAP_ENCLOSURE_UM), layout.dbu))
    assert need.not_(nwell).is_empty()


@pytest.mark.parametrize("case", CASES, ids=IDS)
def test_implant_and_outer_box(rings, case):
    ring, layout, _ = rings[case]
    top = layout.top_cell()
    implant = region(layout, top, "psdm" if ring.kind == "p" else "nsdm")
    other = region(layout, top, "nsdm" if ring.kind == "p" else "psdm")
    assert other.is_empty()
    closed_ring(implant)
    assert um_box(top.bbox(), layout.dbu) == ring.outer_um


def test_magic_drc_error_fails_the_draw(tmp_path, monkeypatch):
    # A 0.1 um tap square under the 0.15 um tap width (diff/tap.1).
    ring_tcl = guardring.ring_tcl
    def planted(*args):
        return ring_tcl(*args).replace("# DRC and output", "box 0um 0um 0.1um 0.1um\npaint psd\n\n# DRC and output")
    monkeypatch.setattr(guardring, "ring_tcl", planted)
    with pytest.raises(magic.MagicError, match="DRC errors"):
        guardring.draw("ring_p", "p", ENCLOSED_UM, 0.34, tmp_path / "ring")


@pytest.mark.parametrize("inner_w, inner_h, name", [(0, 4, "inner_w_um"), (6, math.nan, "inner_h_um"), (6, "4", "inner_h_um")])
def test_ring_tcl_bad_inner_size_fails(inner_w, inner_h, name):
    with pytest.raises(ValueError, match=name):
        guardring.ring_tcl("x", "p", inner_w, inner_h, 0.34)


# ---- surround --------------------------------------------------------------

@pytest.mark.parametrize("kind, implant", [("p", (93, 44)), ("n", (94, 20))])
def test_surround_copies_flat_and_labels(tmp_path, kind, implant):
    layout = db.Layout()
    layout.dbu = pdk.DBU_UM
    top = layout.create_cell("pair")
    top.shapes(layout.layer(65, 20)).insert(db.Box(0, 0, 1000, 420))
    top.shapes(layout.layer(*implant)).insert(db.Box(-125, -125, 1125, 545))
    ring = guardring.surround(layout, top, kind, guardring.min_width_um(), tmp_path / "ring")

    assert top.child_cells() == 0
    clearance = guardring.clearance_um(kind)
    inner = ring.tap_inner_um
    assert inner[0] <= -0.125 - clearance and inner[1] <= -0.125 - clearance
    assert inner[2] >= 1.125 + clearance and inner[3] >= 0.545 + clearance
    tap = db.Region(top.begin_shapes_rec(layout.layer(65, 44))).merged()
    assert um_box(tap.bbox(), layout.dbu) == ring.tap_outer_um
    assert um_box(top.bbox(), layout.dbu) == ring.outer_um

    texts = [s for s in top.shapes(layout.layer(68, 5)).each() if s.is_text()]
    assert [t.text.string for t in texts] == [guardring.NET[kind]]
    met1 = db.Region(top.begin_shapes_rec(layout.layer(68, 20)))
    point = texts[0].text.trans.disp
    assert met1.interacting(db.Region(db.Box(point.x, point.y, point.x + 1, point.y + 1))).count() == 1


def test_surround_of_empty_cell_fails(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("blank")
    with pytest.raises(ValueError, match="blank is empty"):
        guardring.surround(layout, top, "p", guardring.min_width_um(), tmp_path / "ring")


# ---- arguments -------------------------------------------------------------

@pytest.mark.parametrize("kind, width, name", [
    ("nokit", 0.34,                                         "kind"),
    (None,    0.34,                                         "kind"),
    ("p",     guardring.min_width_um() - pdk.GRID_UM,       "width_um"),
    ("n",     float("nan"),                                 "width_um"),
    ("p",     float("inf"),                                 "width_um"),
    ("n",     "0.34",                                       "width_um"),
])
def test_impossible_arguments(kind, width, name):
    with pytest.raises(ValueError, match=name):
        guardring.check_arguments(kind, width)
    with pytest.raises(ValueError, match=name):
        guardring.draw("x", kind, ENCLOSED_UM, width, "/nonexistent/never")


def test_minimum_width_passes():
    guardring.check_arguments("p", guardring.min_width_um())


@pytest.mark.parametrize("box", [(0, 0, 0, 4), (6, 0, 0, 4), (0, 0, 6), (0, 0, 6, math.nan)])
def test_bad_enclosed_box_fails(box):
    with pytest.raises(ValueError, match="enclosed_um"):
        guardring.draw("x", "p", box, 0.34, "/nonexistent/never")


# ---- rules -----------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(guardring.DECK_RULES_UM))
def test_rules_equal_deck(name):
    assert pdk.rule_um(name) == guardring.DECK_RULES_UM[name]


def test_min_width_is_one_licon():
    assert guardring.min_width_um() == pdk.rule_um("licon.3")


@pytest.mark.parametrize("kind", guardring.KINDS)
def test_clearance_covers_each_rule(kind):
    rules = guardring.DECK_RULES_UM
    clearance = guardring.clearance_um(kind)
    assert clearance >= rules["difftap.3"]
    assert clearance >= rules["li.3"]
    assert clearance - guardring.MET1_PAST_TAP_UM >= rules["m1.3ab"]
    assert clearance - guardring.IMPLANT_PAST_TAP_UM >= rules["psdm.1"]
    assert clearance - guardring.IMPLANT_PAST_TAP_UM >= rules["nsdm.1"]
    assert clearance == pdk.snap_um(clearance)
