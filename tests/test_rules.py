# ----------------------------------------------------------------------------
# test_rules.py: dummy and guard-ring layout rule
# ----------------------------------------------------------------------------

import json
import math
import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from gimcap.rules import layout as rules
from gimcap.primitives import library
from gimcap.sar import cdac

ROOT = Path(__file__).resolve().parents[1]
DBU_UM = 0.001

GATE_L_UM     = 0.15
GATE_W_UM     = 1.0
GATE_PITCH_UM = 0.5
POLY_END_UM   = 0.13
DIFF_SIDE_UM  = 0.175
CUT_UM        = 0.17
CUT_PITCH_UM  = 0.5
RING_W_UM     = 0.3
HOLE_MARGIN_UM = 1.0

MATCHED_UM = [0.4, 1.9, 2.2, 3.1]   # gates 1 to 4 of the row at y 2
ROW_Y_UM   = {"below": 0.0, "matched": 2.0, "above": 4.0}


def dbu(x_um: float) -> int:
    return int(round(x_um / DBU_UM))


def box(x1, y1, x2, y2) -> db.Box:
    return db.Box(dbu(x1), dbu(y1), dbu(x2), dbu(y2))


def snap(x_um: float, up: bool) -> float:
    steps = x_um / 0.05
    return round((math.ceil(steps - 1e-9) if up else math.floor(steps + 1e-9)) * 0.05, 3)


# ---- synthetic cells -------------------------------------------------------

class Drawing:
    """A one-cell layout drawn on SKY130's GDS layers."""

    def __init__(self, name: str = "cell"):
        self.layout = db.Layout()
        self.layout.dbu = DBU_UM
        self.name = name
        self.top = self.layout.create_cell(name)

    def shapes(self, layer: str):
        return self.top.shapes(self.layout.layer(*rules.LAYERS[layer]))

    def box(self, layer: str, x1, y1, x2, y2):
        self.shapes(layer).insert(box(x1, y1, x2, y2))

    def region(self, layer: str, region: db.Region):
        self.shapes(layer).insert(region)

    def gate(self, x_um: float, y_um: float, l_um: float = GATE_L_UM, w_um: float = GATE_W_UM):
        """One gate: a poly stripe x_um..x_um+l_um across diffusion y_um..y_um+w_um."""
        self.box("poly", x_um, y_um - POLY_END_UM, x_um + l_um, y_um + w_um + POLY_END_UM)
        self.box("diff", x_um - DIFF_SIDE_UM, y_um, x_um + l_um + DIFF_SIDE_UM, y_um + w_um)

    def row(self, y_um: float, count: int = 6, skip=(), sizes=None):
        """Gates at x = 0, 0.5, 1.0 ...; sizes maps an index to (l_um, w_um)."""
        for i in range(count):
            if i not in skip:
                self.gate(i * GATE_PITCH_UM, y_um, *(sizes or {}).get(i, (GATE_L_UM, GATE_W_UM)))

    def content_um(self) -> tuple[float, float, float, float]:
        bbox = self.top.dbbox()
        return bbox.left, bbox.bottom, bbox.right, bbox.top

    def write(self, folder: Path, rule: dict | None) -> tuple[Path, Path]:
        """folder/gds/NAME.gds and folder/meta/NAME.json (no layout_rule when rule is None)."""
        (folder / "gds").mkdir(parents=True, exist_ok=True)
        (folder / "meta").mkdir(parents=True, exist_ok=True)
        gds, meta = folder / "gds" / f"{self.name}.gds", folder / "meta" / f"{self.name}.json"
        self.layout.write(str(gds))
        meta.write_text(json.dumps({"cell": self.name} if rule is None else {"cell": self.name, "layout_rule": rule}))
        return gds, meta


def side_cuts(start_um: float, end_um: float) -> list[float]:
    """Cut starts every CUT_PITCH_UM from start_um, the last flush with end_um."""
    starts, x = [], start_um
    while x + CUT_UM <= end_um + 1e-9:
        starts.append(round(x, 3))
        x += CUT_PITCH_UM
    if starts[-1] + CUT_UM < end_um - 1e-9:
        starts.append(round(end_um - CUT_UM, 3))
    return starts


def ring(drawing: Drawing, implant: str, hole_um, gap_um=None, gap_depth_um=RING_W_UM, south_gap=None,
         north_gap=None):
    """A tap ring around hole_um with its implant band and licon cuts flush with the hole.

    gap_um (y1, y2) cuts gap_depth_um into the east side from outside (the whole
    ring's width opens it); south_gap or north_gap (a, b) leaves the hole's edge
    bare of cuts from x a to x b on that side.
    """
    hx1, hy1, hx2, hy2 = hole_um
    tap = db.Region(box(hx1 - RING_W_UM, hy1 - RING_W_UM, hx2 + RING_W_UM, hy2 + RING_W_UM)) \
        - db.Region(box(hx1, hy1, hx2, hy2))
    if gap_um is not None:
        tap -= db.Region(box(hx2 + RING_W_UM - gap_depth_um, gap_um[0], hx2 + RING_W_UM + 0.01, gap_um[1]))
    drawing.region("tap", tap)
    drawing.region(implant, db.Region(box(hx1 - RING_W_UM - 0.125, hy1 - RING_W_UM - 0.125,
                                          hx2 + RING_W_UM + 0.125, hy2 + RING_W_UM + 0.125))
                   - db.Region(box(hx1 + 0.125, hy1 + 0.125, hx2 - 0.125, hy2 - 0.125)))

    # cuts flush with the hole's edge, so that a point's distance to a cut is along the edge
    def horizontal(y1, y2, bare):
        starts = side_cuts(hx1, hx2)
        if bare is not None:
            a, b = bare
            starts = [x for x in starts if x + CUT_UM < a - CUT_UM - 1e-9 or x > b + CUT_UM + 1e-9]
            starts += [a - CUT_UM, b]
        for x in starts:
            drawing.box("licon", x, y1, x + CUT_UM, y2)

    horizontal(hy1 - CUT_UM, hy1, south_gap)
    horizontal(hy2, hy2 + CUT_UM, north_gap)
    for y in side_cuts(hy1, hy2):
        drawing.box("licon", hx1 - CUT_UM, y, hx1, y + CUT_UM)
        drawing.box("licon", hx2, y, hx2 + CUT_UM, y + CUT_UM)


def hole_around(drawing: Drawing) -> tuple[float, float, float, float]:
    x1, y1, x2, y2 = drawing.content_um()
    return (snap(x1 - HOLE_MARGIN_UM, False), snap(y1 - HOLE_MARGIN_UM, False),
            snap(x2 + HOLE_MARGIN_UM, True), snap(y2 + HOLE_MARGIN_UM, True))


def rows_hole() -> tuple[float, float, float, float]:
    """The ring's hole around the three standard rows."""
    drawing = Drawing()
    for y in ROW_Y_UM.values():
        drawing.row(y)
    return hole_around(drawing)


def row_rule(below=True, above=True, matched=MATCHED_UM) -> dict:
    return {"mos_rows": [{"name": "row1", "matched_um": matched,
                          "dummy_row_below": below, "dummy_row_above": above}]}


def mos_cell(kind: str = "nfet", name: str = "cell", rows=("below", "matched", "above"), matched_skip=(),
             matched_sizes=None, ring_implant=None, extra=None, **ring_args) -> Drawing:
    """Four matched gates with end dummies and dummy rows, in a ring of the kind's tap."""
    drawing = Drawing(name)
    for row in rows:
        if row == "matched":
            drawing.row(ROW_Y_UM[row], skip=matched_skip, sizes=matched_sizes)
        else:
            drawing.row(ROW_Y_UM[row])
    if extra:
        extra(drawing)
    hole = hole_around(drawing)
    implant = ring_implant or ("psdm" if kind == "nfet" else "nsdm")
    ring(drawing, implant, hole, **ring_args)
    if kind == "pfet":
        x1, y1, x2, y2 = hole
        drawing.box("nwell", x1 - 0.7, y1 - 0.7, x2 + 0.7, y2 + 0.7)
    return drawing


def run(tmp_path: Path, drawing: Drawing, rule: dict | None) -> rules.CellResult:
    gds, meta = drawing.write(tmp_path, rule)
    return rules.check_cell(drawing.name, gds, meta)


def failing(result: rules.CellResult, *words: str) -> list[str]:
    """The failure lines holding every word; the result must have failed."""
    assert not result.passed, result.lines()
    return [line for line in result.lines() if all(word in line for word in words)]


# ---- passing cells ---------------------------------------------------------

@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_row_in_ring_passes(tmp_path, kind):
    result = run(tmp_path, mos_cell(kind), row_rule())
    assert result.lines() == ["cell: pass (4 gates in 1 rows, 18 in rings; 0 arrays)"]


def test_gate_size_is_read_from_the_drawing(tmp_path):
    drawing = mos_cell()
    layout, top = rules.read_top(drawing.write(tmp_path, row_rule())[0], "cell")
    gates = rules.find_gates(layout, top, [])
    assert len(gates) == 18
    assert {(g.l, g.w, g.kind) for g in gates} == {(150, 1000, "nfet")}


# ---- guard rings -----------------------------------------------------------

def test_ring_with_a_gap_fails(tmp_path):
    result = run(tmp_path, mos_cell(gap_um=(2.45, 2.55)), row_rule())
    assert len(failing(result, "nfet gate at", "no closed guard ring")) == 18


def test_ring_with_a_notch_passes(tmp_path):
    # the same 0.1 um cut, 0.29 um deep, leaves 0.01 um of tap: the ring is still closed
    result = run(tmp_path, mos_cell(gap_um=(2.45, 2.55), gap_depth_um=0.29), row_rule())
    assert result.passed, result.lines()


@pytest.mark.parametrize("kind, implant", [("nfet", "nsdm"), ("pfet", "psdm")])
def test_ring_of_the_wrong_kind_fails(tmp_path, kind, implant):
    drawing = mos_cell(kind, ring_implant=implant)
    if kind == "pfet":
        # the p+ ring lies outside the n-well, as a substrate ring would
        drawing.shapes("nwell").clear()
        hole = rows_hole()
        drawing.box("nwell", hole[0] + 0.3, hole[1] + 0.3, hole[2] - 0.3, hole[3] - 0.3)
    result = run(tmp_path, drawing, row_rule())
    assert len(failing(result, f"{kind} gate at", "no closed guard ring")) == 18


def test_pfet_ring_in_another_well_fails(tmp_path):
    drawing = mos_cell("pfet")
    drawing.shapes("nwell").clear()
    hx1, hy1, hx2, hy2 = rows_hole()
    drawing.box("nwell", hx1 + 0.4, hy1 + 0.4, hx2 - 0.4, hy2 - 0.4)   # the gates' well
    drawing.region("nwell", db.Region(box(hx1 - 0.7, hy1 - 0.7, hx2 + 0.7, hy2 + 0.7))
                   - db.Region(box(hx1 + 0.1, hy1 + 0.1, hx2 - 0.1, hy2 - 0.1)))  # the ring's well
    result = run(tmp_path, drawing, row_rule())
    assert len(failing(result, "pfet gate at", "no closed guard ring", "in the gate's n-well")) == 18


def test_gate_without_ring_is_named_with_its_place(tmp_path):
    drawing = mos_cell()
    drawing.gate(10.0, 2.0)
    result = run(tmp_path, drawing, row_rule())
    assert failing(result) == ["cell: nfet gate at (10.075, 2.500) um (L 0.150 um, W 1.000 um): "
                               "no closed guard ring of tap and psdm outside n-well around it"]


def test_gate_partly_in_n_well_fails(tmp_path):
    drawing = mos_cell()
    drawing.box("nwell", 1.0, 1.5, 3.0, 2.5)
    assert failing(run(tmp_path, drawing, row_rule()), "gate at (1.075, 2.500) um: partly in n-well")


# ---- ring contacts ---------------------------------------------------------

@pytest.mark.parametrize("half_gap_um, passes", [(1.05, False), (0.95, True)])
def test_contact_reach(tmp_path, half_gap_um, passes):
    result = run(tmp_path, mos_cell(south_gap=(0.0, round(2 * half_gap_um, 3))), row_rule())
    if passes:
        assert result.passed, result.lines()
    else:
        y = rows_hole()[1]
        assert failing(result) == [f"cell: nfet guard ring [-1.500, {y - 0.3:.3f}, 4.150, 6.450] um: its hole's edge "
                                   f"at (1.050, {y:.3f}) um lies 1.050 um from the nearest licon on the ring "
                                   "(limit 1.0 um)"]


@pytest.mark.parametrize("south_um, north_um", [(1.05, 1.25), (1.25, 1.05)])
def test_contact_reports_the_worst_point(tmp_path, south_um, north_um):
    drawing = mos_cell(south_gap=(0.0, round(2 * south_um, 3)), north_gap=(0.0, round(2 * north_um, 3)))
    _, y1, _, y2 = rows_hole()
    result = run(tmp_path, drawing, row_rule())
    worst_y = y1 if south_um > north_um else y2
    [line] = failing(result, "licon")
    assert f"at (1.250, {worst_y:.3f}) um lies 1.250 um" in line


def test_ring_without_cuts_fails(tmp_path):
    drawing = mos_cell()
    drawing.shapes("licon").clear()
    assert failing(run(tmp_path, drawing, row_rule()), "no licon cut on the ring")


# ---- row-end dummies -------------------------------------------------------

@pytest.mark.parametrize("index, side", [(0, "west"), (5, "east")])
def test_missing_row_end_dummy_fails(tmp_path, index, side):
    result = run(tmp_path, mos_cell(matched_skip=(index,)), row_rule())
    assert len(failing(result, "row1: no row-end dummy", side)) == 1
    assert len(result.failures) == 1


@pytest.mark.parametrize("size, named", [((0.145, 1.0), "L 0.145 um"), ((0.15, 0.995), "W 0.995 um"),
                                         ((0.155, 1.0), "L 0.155 um"), ((0.15, 1.005), "W 1.005 um")])
@pytest.mark.parametrize("index, side", [(0, "west"), (5, "east")])
def test_row_end_dummy_one_step_off_fails(tmp_path, size, named, index, side):
    result = run(tmp_path, mos_cell(matched_sizes={index: size}), row_rule())
    where = rules.Context(DBU_UM).centre(box(index * GATE_PITCH_UM, 2.0, index * GATE_PITCH_UM + size[0], 2.0 + size[1]))
    wanted = "L 0.150 um" if named[0] == "L" else "W 1.000 um"
    assert failing(result) == [f"cell: row1: {side} row-end dummy at {where} has {named}, the row's matched gates {wanted}"]


@pytest.mark.parametrize("near_length_um, far_length_um, passes", [(0.15, 0.145, True), (0.145, 0.15, False)])
@pytest.mark.parametrize("far_first", [False, True])
def test_row_end_dummy_is_the_nearest_gate(tmp_path, near_length_um, far_length_um, passes, far_first):
    def extra(drawing):
        west = [(-0.5, far_length_um), (0.0, near_length_um)]
        for x, length in (west if far_first else west[::-1]):
            drawing.gate(x, 2.0, length)
    result = run(tmp_path, mos_cell(matched_skip=(0,), extra=extra), row_rule())
    if passes:
        assert result.passed, result.lines()
    else:
        assert failing(result) == ["cell: row1: west row-end dummy at (0.0725, 2.500) um has L 0.145 um, "
                                   "the row's matched gates L 0.150 um"]


@pytest.mark.parametrize("shift_um, passes", [(0.0, True), (0.005, False), (0.5, False)])
def test_row_end_dummy_stands_at_the_row_spacing(tmp_path, shift_um, passes):
    # the west dummy moved west: at the row's own 0.5 um pitch it passes, one grid step farther fails
    def extra(drawing):
        drawing.gate(-shift_um, 2.0)
    result = run(tmp_path, mos_cell(matched_skip=(0,), extra=extra), row_rule())
    if passes:
        assert result.passed, result.lines()
    else:
        assert len(failing(result, "west row-end dummy", "farther than the row's own 0.500 um")) == 1


def test_single_matched_gate_fails(tmp_path):
    result = run(tmp_path, mos_cell(), row_rule(matched=[0.4, 1.9, 0.7, 3.1]))
    assert len(failing(result, "one matched gate")) == 1


def test_matched_gates_of_unequal_size_fail(tmp_path):
    result = run(tmp_path, mos_cell(matched_sizes={2: (0.2, 1.0)}), row_rule())
    assert failing(result, "row1: the matched gates", "differ in L/W")


def test_row_without_matched_gates_fails(tmp_path):
    result = run(tmp_path, mos_cell(), row_rule(matched=[10.0, 10.0, 11.0, 11.0]))
    assert failing(result, "row1: no gate has its centre in matched_um [10.000, 10.000, 11.000, 11.000] um")


def test_gates_without_any_row_fail(tmp_path):
    gds, meta = mos_cell().write(tmp_path, {"mim_arrays": []})
    result = rules.check_cell("cell", gds, meta)
    assert failing(result, str(meta), "18 MOS gates", "no mos_rows")


# ---- standard-cell blocks --------------------------------------------------

def with_loose_gate(drawing: Drawing) -> Drawing:
    """The ringed rows and, east of the ring, one gate with no ring centred at (20.075, 0.5)."""
    drawing.gate(20.0, 0.0)
    return drawing


@pytest.mark.parametrize("right_um, passes", [(20.075, True), (20.07, False)])
def test_gate_of_a_standard_cell_block_is_left_out(tmp_path, right_um, passes):
    rule = dict(row_rule(), standard_cell_blocks=[{"name": "XLOGIC", "box_um": [19.0, -1.0, right_um, 2.0]}])
    drawing = with_loose_gate(mos_cell())
    result = run(tmp_path, drawing, rule)
    assert result.passed == passes, result.lines()
    if passes:
        assert "1 gates of 1 standard-cell blocks not judged" in result.summary
    else:
        assert failing(result, "gate at (20.075, 0.500) um", "no closed guard ring")


@pytest.mark.parametrize("entry, named", [
    ({"name": "b", "box_um": [0, 0, 1]}, "standard_cell_blocks[0] (b) box_um is not a box"),
    ({"name": "b", "box": [0, 0, 1, 1]}, "standard_cell_blocks[0] has unknown key box"),
    ({"box_um": [0, 0, 1, 1]}, "standard_cell_blocks[0] has no name"),
])
def test_garbled_standard_cell_block_fails(tmp_path, entry, named):
    gds, meta = mos_cell().write(tmp_path, dict(row_rule(), standard_cell_blocks=[entry]))
    result = rules.check_cell("cell", gds, meta)
    assert failing(result, str(meta), named)
    assert len(result.failures) == 1


# ---- dummy rows ------------------------------------------------------------

@pytest.mark.parametrize("side", ["below", "above"])
def test_missing_dummy_row_fails_on_its_side_only(tmp_path, side):
    rows = tuple(r for r in ("below", "matched", "above") if r != side)
    result = run(tmp_path, mos_cell(rows=rows), row_rule())
    assert failing(result) == [f"cell: row1: no dummy row {side}: no gate lies {side} y "
                               f"{'2.000' if side == 'below' else '3.000'} um"]


@pytest.mark.parametrize("side", ["below", "above"])
def test_undeclared_dummy_row_is_not_asked(tmp_path, side):
    rows = tuple(r for r in ("below", "matched", "above") if r != side)
    rule = row_rule(below=side != "below", above=side != "above")
    assert run(tmp_path, mos_cell(rows=rows), rule).passed


@pytest.mark.parametrize("index, x_um", [(0, "0.075"), (2, "1.075"), (5, "2.575")])
def test_dummy_row_with_a_gate_missing_fails(tmp_path, index, x_um):
    drawing = Drawing()
    drawing.row(0.0, skip=(index,))
    drawing.row(2.0)
    drawing.row(4.0)
    ring(drawing, "psdm", hole_around(drawing))
    result = run(tmp_path, drawing, row_rule())
    assert failing(result) == [f"cell: row1: no dummy row below the gate at ({x_um}, 2.500) um: the nearest row below "
                               f"(y 0.000..1.000 um) has no gate of L 0.150 um over x "
                               f"{float(x_um) - 0.075:.3f}..{float(x_um) + 0.075:.3f} um"]


def test_dummy_row_gate_of_another_length_fails(tmp_path):
    drawing = Drawing()
    drawing.row(0.0)
    drawing.row(2.0)
    drawing.row(4.0, sizes={3: (0.145, 1.0)})
    ring(drawing, "psdm", hole_around(drawing))
    assert len(failing(run(tmp_path, drawing, row_rule()), "no dummy row above the gate at (1.575, 2.500) um")) == 1


@pytest.mark.parametrize("near_complete, passes", [(True, True), (False, False)])
@pytest.mark.parametrize("far_first", [False, True])
def test_dummy_row_is_the_nearest_row(tmp_path, near_complete, passes, far_first):
    drawing = Drawing()
    below = [(-2.5, () if not near_complete else (2,)), (0.0, (2,) if not near_complete else ())]
    for y, skip in (below if far_first else below[::-1]):
        drawing.row(y, skip=skip)
    drawing.row(2.0)
    drawing.row(4.0)
    ring(drawing, "psdm", hole_around(drawing))
    result = run(tmp_path, drawing, row_rule())
    if passes:
        assert result.passed, result.lines()
    else:
        assert [line.split(":")[2] for line in failing(result)] == [" no dummy row below the gate at (1.075, 2.500) um"]


# ---- MIM arrays ------------------------------------------------------------

MIM_UM        = 2.0
MIM_COLUMNS   = [0.0, 3.2, 6.4, 10.6, 13.8, 17.0]   # a wider gap between the halves, as in cdac
MIM_ROWS      = [0.0, 3.5, 7.0, 10.5]
MIM_MATCHED   = [3.0, 3.4, 16.0, 9.2]


def mim_cell(skip=(), sizes=None) -> Drawing:
    """6 x 4 capm units: 4 x 2 matched inside a ring of dummies."""
    drawing = Drawing()
    for j, y in enumerate(MIM_ROWS):
        for i, x in enumerate(MIM_COLUMNS):
            if (i, j) in skip:
                continue
            w, h = (sizes or {}).get((i, j), (MIM_UM, MIM_UM))
            drawing.box("capm", x, y, x + w, y + h)
    return drawing


def mim_rule() -> dict:
    return {"mim_arrays": [{"name": "array", "matched_um": MIM_MATCHED}]}


def test_mim_ring_passes(tmp_path):
    assert run(tmp_path, mim_cell(), mim_rule()).lines() == ["cell: pass (0 gates in 0 rows, 0 in rings; 1 arrays)"]


@pytest.mark.parametrize("position, where", [
    ((0, 0), "(1.000, 1.000)"), ((5, 3), "(18.000, 11.500)"),    # corners
    ((3, 0), "(11.600, 1.000)"), ((0, 2), "(1.000, 8.000)"),     # sides
])
def test_mim_ring_unit_missing_fails(tmp_path, position, where):
    result = run(tmp_path, mim_cell(skip=(position,)), mim_rule())
    assert failing(result) == [f"cell: array: no dummy unit at {where} um of the dummy ring"]


@pytest.mark.parametrize("size", [(1.995, 2.0), (2.0, 1.995), (2.005, 2.0)])
def test_mim_ring_unit_one_step_off_fails(tmp_path, size):
    result = run(tmp_path, mim_cell(sizes={(5, 1): size}), mim_rule())
    assert len(failing(result, "array: dummy unit at (18.000, 4.500) um", f"is {size[0]:.3f} x {size[1]:.3f} um")) == 1


def test_mim_matched_units_of_unequal_size_fail(tmp_path):
    result = run(tmp_path, mim_cell(sizes={(2, 1): (1.995, 2.0)}), mim_rule())
    assert failing(result, "array: the matched units", "differ in size")


def test_mim_single_column_fails(tmp_path):
    rule = {"mim_arrays": [{"name": "array", "matched_um": [3.0, 3.4, 5.4, 9.2]}]}
    assert failing(run(tmp_path, mim_cell(), rule), "two of each are needed")


# ---- inputs ----------------------------------------------------------------

def test_missing_gds_fails(tmp_path):
    gds, meta = mos_cell().write(tmp_path, row_rule())
    gds.unlink()
    assert failing(rules.check_cell("cell", gds, meta), str(gds), "no such GDS file")


def test_missing_json_fails(tmp_path):
    gds, meta = mos_cell().write(tmp_path, row_rule())
    meta.unlink()
    assert failing(rules.check_cell("cell", gds, meta), str(meta), "no such metadata file")


@pytest.mark.parametrize("data", [bytes(random.Random(7).getrandbits(8) for _ in range(4096)), b"",
                                  b"\x00\x06\x00\x02\x02\x58" + bytes(random.Random(8).getrandbits(8) for _ in range(500))])
def test_garbled_gds_fails(tmp_path, data):
    gds, meta = mos_cell().write(tmp_path, row_rule())
    gds.write_bytes(data)
    result = rules.check_cell("cell", gds, meta)
    assert failing(result, str(gds))
    assert len(result.failures) == 1


@pytest.mark.parametrize("cells, named", [([], "no top cell"), (["cell", "other"], "2 top cells"),
                                          (["other"], "the top cell is other, not cell")])
def test_gds_top_cell_fails(tmp_path, cells, named):
    layout = db.Layout()
    for name in cells:
        layout.create_cell(name)
    gds, meta = mos_cell().write(tmp_path, row_rule())
    layout.write(str(gds))
    assert failing(rules.check_cell("cell", gds, meta), str(gds), named)


@pytest.mark.parametrize("text, named", [
    ('{"cell": "cell"}', "has no layout_rule block"),
    ('{"cell": "cell", ', "can't be read as JSON"),
    ('[]', "has no layout_rule block"),
    ('{"layout_rule": []}', "layout_rule is not an object"),
    ('{"layout_rule": {"mos_row": []}}', "unknown key mos_row"),
    ('{"layout_rule": {"mos_rows": {}}}', "mos_rows is not a list"),
    ('{"layout_rule": {"mos_rows": [{"matched_um": [0, 0, 1, 1]}]}}', "mos_rows[0] has no name"),
    ('{"layout_rule": {"mos_rows": [{"name": "a", "matched_um": [0, 0, 1, 1], "dummy_row_below": 1}]}}',
     "dummy_row_below is not true or false"),
    ('{"layout_rule": {"mim_arrays": [{"name": "a", "matched_um": [0, 0, 1, 1]}, '
     '{"name": "a", "matched_um": [0, 0, 1, 1]}]}}', "names a more than once"),
])
def test_bad_metadata_fails(tmp_path, text, named):
    gds, meta = mos_cell().write(tmp_path, row_rule())
    meta.write_text(text)
    result = rules.check_cell("cell", gds, meta)
    assert failing(result, str(meta), named)
    assert len(result.failures) == 1


@pytest.mark.parametrize("key", ["mos_rows", "mim_arrays"])
@pytest.mark.parametrize("value", [[0, 0, 1], [1, 0, 0, 1], [0, 1, 1, 1], "0 0 1 1", [0, 0, 1, "1"],
                                   [0, 0, 1, True], [0, 0, 1, float("nan")], None])
def test_malformed_box_fails(tmp_path, key, value):
    gds, meta = mos_cell().write(tmp_path, {key: [{"name": "a", "matched_um": value}]})
    result = rules.check_cell("cell", gds, meta)
    assert failing(result, str(meta), f"{key}[0] (a) matched_um is not a box")
    assert len(result.failures) == 1


def test_missing_gds_and_json_both_named(tmp_path):
    result = rules.check_cell("cell", tmp_path / "cell.gds", tmp_path / "cell.json")
    assert len(result.failures) == 2
    assert str(tmp_path / "cell.gds") in result.failures[0] and str(tmp_path / "cell.json") in result.failures[1]


# ---- command line ----------------------------------------------------------

def project(tmp_path: Path, cells: list[str], broken: str | None = None) -> tuple[Path, Path]:
    """A configuration listing `cells` and a build folder; `broken` is drawn without its west dummy."""
    config = tmp_path / "cells.toml"
    config.write_text(f"[library]\ncells = {json.dumps(cells)}\n")
    for name in cells:
        mos_cell(name=name, matched_skip=(0,) if name == broken else ()).write(tmp_path / "build", row_rule())
    return config, tmp_path / "build"


def test_cli_passes_every_listed_cell(tmp_path, capsys):
    config, build_dir = project(tmp_path, ["one", "two"])
    assert rules.main(["--config", str(config), "--build", str(build_dir)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["one: pass (4 gates in 1 rows, 18 in rings; 0 arrays)",
                     "two: pass (4 gates in 1 rows, 18 in rings; 0 arrays)", "RULES PASS (2 cells)"]


def test_cli_fails_with_one_bad_cell(tmp_path, capsys):
    config, build_dir = project(tmp_path, ["one", "two"], broken="two")
    assert rules.main(["--config", str(config), "--build", str(build_dir)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("one: pass")
    assert lines[1].startswith("two: row1: no row-end dummy west")
    assert lines[-1] == "RULES FAIL (1 of 2 cells)"


def test_cli_named_cells(tmp_path, capsys):
    config, build_dir = project(tmp_path, ["one", "two"], broken="two")
    assert rules.main(["--config", str(config), "--build", str(build_dir), "one"]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "RULES PASS (1 cells)"
    assert rules.main(["--config", str(config), "--build", str(build_dir), "one", "three"]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert "three: not in the [library] cells of the sign-off configuration" in lines
    assert lines[-1] == "RULES FAIL (1 of 2 cells)"


def test_cli_listed_cell_not_built(tmp_path, capsys):
    config, build_dir = project(tmp_path, ["one"])
    config.write_text('[library]\ncells = ["one", "two"]\n')
    assert rules.main(["--config", str(config), "--build", str(build_dir)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert any(line.startswith("two: ") and "two.gds: no such GDS file" in line for line in lines)
    assert lines[-1] == "RULES FAIL (1 of 2 cells)"


def test_cli_without_configuration_fails(tmp_path, capsys):
    assert rules.main(["--config", str(tmp_path / "none.toml"), "--build", str(tmp_path)]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "RULES FAIL (no cell list)"


def test_cli_as_a_module(tmp_path):
    config, build_dir = project(tmp_path, ["one", "two"], broken="one")
    process = subprocess.run([sys.executable, "-m", "gimcap.rules", "--config", str(config), "--build", str(build_dir)],
                             capture_output=True, text=True, cwd=ROOT, env={"PYTHONPATH": str(ROOT)})
    assert process.returncode == 1, process.stderr
    assert process.stdout.splitlines()[-1] == "RULES FAIL (1 of 2 cells)"


# ---- the capacitor DACs ----------------------------------------------------

@pytest.fixture(scope="module")
def dacs(tmp_path_factory):
    """cdac and cdac4 drawn by Magic and the capacitor-array primitive."""
    out = tmp_path_factory.mktemp("dacs")
    return {name: (out / name, cdac.draw(name, out / name)) for name in ("cdac", "cdac4")}


@pytest.mark.parametrize("name, matched", [("cdac", 256), ("cdac4", 16)])
def test_dac_passes(dacs, name, matched):
    folder, array = dacs[name]
    result = rules.check_cell(name, array.gds, folder / f"{name}.json")
    assert result.lines() == [f"{name}: pass (0 gates in 0 rows, 0 in rings; 1 arrays)"]
    layout, top = rules.read_top(array.gds, name)
    area = rules.Context(layout.dbu).dbu_box(array.meta["layout_rule"]["mim_arrays"][0]["matched_um"])
    capm = rules.layer_region(layout, top, "capm")
    assert sum(1 for p in capm.each() if rules.centred_in(p.bbox(), area)) == matched
    assert capm.count() == matched + array.meta["dummies"]


def test_dac_without_a_corner_dummy_fails(dacs, tmp_path):
    folder, array = dacs["cdac4"]
    layout, top = rules.read_top(array.gds, "cdac4")
    corner = min(top.each_inst(), key=lambda inst: (inst.bbox().bottom, inst.bbox().left))
    corner.delete()
    gds = tmp_path / "cdac4.gds"
    layout.write(str(gds))
    result = rules.check_cell("cdac4", gds, folder / "cdac4.json")
    assert len(failing(result, "array: no dummy unit at", "of the dummy ring")) == 1


# ---- an end dummy moved along its row ----------------------------------------

def test_end_dummy_moved_along_its_row_is_named_on_its_row(tmp_path):
    # the west dummy moved 2 um west: a gate of the dummy row below, diagonally
    # off, is nearer by box distance, but the row's own end is what is judged
    def extra(drawing):
        drawing.gate(-2.0, 2.0)
    result = run(tmp_path, mos_cell(matched_skip=(0,), extra=extra), row_rule())
    where = rules.Context(DBU_UM).centre(box(-2.0, 2.0, -2.0 + GATE_L_UM, 3.0))
    assert failing(result, "west row-end dummy") == [
        f"cell: row1: west row-end dummy at {where} stands at a 2.500 um pitch from the row, "
        "farther than the row's own 0.500 um"]
    assert not failing(result, "outside the row's band")


def test_missing_end_dummy_with_only_a_diagonal_gate_names_the_band(tmp_path):
    # nothing in the row's band west of it: the nearest gate, in the dummy row, is named
    result = run(tmp_path, mos_cell(matched_skip=(0,)), row_rule())
    assert len(failing(result, "west of the matched gate", "lies outside the row's band")) == 1


@pytest.fixture(scope="module")
def pair_n16(tmp_path_factory):
    """diffpair_n16 drawn by Magic and the differential-pair primitive."""
    out = tmp_path_factory.mktemp("pair_n16")
    return out, library.draw("diffpair_n16", out)


def test_diffpair_end_dummy_moved_2um_is_named_on_its_row(pair_n16, tmp_path):
    folder, cell = pair_n16
    assert rules.check_cell("diffpair_n16", cell.gds, folder / "diffpair_n16.json").passed
    layout, top = rules.read_top(cell.gds, "diffpair_n16")
    # row0's west end dummy: the westmost unit in the row's band
    row = cell.meta["layout_rule"]["mos_rows"][0]
    band = (row["matched_um"][1] + row["matched_um"][3]) / 2
    units = [inst for inst in top.each_inst() if inst.dbbox().bottom < band < inst.dbbox().top]
    dummy = min(units, key=lambda inst: inst.dbbox().left)
    dummy.transform(db.DTrans(db.DVector(-2.0, 0.0)))
    gds = tmp_path / "diffpair_n16.gds"
    layout.write(str(gds))
    result = rules.check_cell("diffpair_n16", gds, folder / "diffpair_n16.json")
    named = failing(result, "row0: west row-end dummy at")
    assert len(named) == 1 and "farther than the row's own" in named[0], result.lines()
    assert not failing(result, "outside the row's band")
