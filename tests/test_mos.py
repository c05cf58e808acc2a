# ----------------------------------------------------------------------------
# test_mos.py: differential pair and cascoded mirror primitives
# ----------------------------------------------------------------------------

import klayout.db as db
import pytest
from xschem_netlist import instance_line

from gimcap.primitives import diffpair, guardring, library, mirror, mos

PAIR   = dict(device="nfet_01v8", w_um=16.0, l_um=0.5, fingers=8, rows=2)
MIRROR = dict(device="nfet_01v8", w_um=4.0, l_um=1.0, ratio=4, fingers=2, cascode_w_um=4.0, cascode_l_um=0.5)


# ---- arguments -------------------------------------------------------------

@pytest.mark.parametrize("change, name", [
    (dict(device="nokit"), "device"),
    (dict(device="nfet_01v8_lvt"), "device"),
    (dict(fingers=7), "fingers"),          # odd: a unit holds two
    (dict(fingers=0), "fingers"),
    (dict(fingers=8.0), "fingers"),
    (dict(rows=3), "rows"),                # 4 units a device do not fill 3 rows
    (dict(rows=0), "rows"),
    (dict(fingers=6, rows=1), "rows"),     # three units of each in a row need an even row count
    (dict(w_um=0.415 * 8), "w_um"),        # just under the kit's 0.42 um a finger
    (dict(w_um=1.285 * 8), "w_um"),        # just under the 1.29 um that holds three tracks
    (dict(w_um=float("nan")), "w_um"),
    (dict(w_um="16"), "w_um"),
    (dict(w_um=16.001), "w_um"),           # off the 5 nm grid
    (dict(l_um=0.255), "l_um"),            # gate contacts alternate ends under 0.26 um
    (dict(l_um=0.15), "l_um"),
    (dict(ring_width_um=0.0), "width_um"),
])
def test_pair_impossible_argument_is_named(tmp_path, change, name):
    args = dict(PAIR, **change)
    with pytest.raises(ValueError, match=name):
        diffpair.draw("bad", tmp_path / "bad", **args)
    assert not (tmp_path / "bad").exists()


@pytest.mark.parametrize("change, name", [
    (dict(device="nokit"), "device"),
    (dict(ratio=0), "ratio"),
    (dict(ratio=1.5), "ratio"),
    (dict(ratio=3), "ratio"),              # one reference unit and three output units: both odd
    (dict(fingers=3), "fingers"),
    (dict(w_um=2.0), "w_um"),              # 1 um fingers hold two of the three tracks
    (dict(cascode_w_um=3.49), "cascode_w_um"),  # off the grid in two fingers
    (dict(cascode_w_um=3.48), "cascode_w_um"),  # 1.74 um fingers, just under the four tracks' 1.75 um
    (dict(cascode_l_um=0.255), "cascode_l_um"),
    (dict(l_um=-1.0), "l_um"),
])
def test_mirror_impossible_argument_is_named(tmp_path, change, name):
    with pytest.raises(ValueError, match=name):
        mirror.draw("bad", tmp_path / "bad", **dict(MIRROR, **change))
    assert not (tmp_path / "bad").exists()


def test_finger_width_for_tracks_hand_values():
    # three tracks: 2 x 0.46 + 2 x (0.46 - 0.275) = 1.29 um beats 0.92 + 0.32 = 1.24 um
    # four tracks:  1.38 + 0.37 = 1.75 um beats 1.38 + 0.32 = 1.70 um
    assert mos.finger_w_min_um(3) == 1.29
    assert mos.finger_w_min_um(4) == 1.75


# ---- placement -------------------------------------------------------------

def centroid(rows: list[str], role: str) -> tuple[float, float]:
    points = [(c, r) for r, text in enumerate(rows) for c, x in enumerate(text) if x == role]
    width, height = len(rows[0]) - 1, len(rows) - 1
    return (sum(c for c, _ in points) / len(points) - width / 2, sum(r for _, r in points) / len(points) - height / 2)


@pytest.mark.parametrize("fingers, rows", [(4, 1), (8, 1), (8, 2), (4, 2), (12, 2), (16, 4), (24, 2)])
def test_pair_arrangement_is_common_centroid(fingers, rows):
    text = diffpair.arrangement(fingers, rows)
    assert len(text) == rows
    assert all(t.count("A") == t.count("B") for t in text)
    assert sum(t.count("A") for t in text) == sum(t.count("B") for t in text) == fingers // 2
    assert centroid(text, "A") == (0.0, 0.0)
    assert centroid(text, "B") == (0.0, 0.0)


def test_pair_arrangement_hand_value():
    assert diffpair.arrangement(8, 2) == ["ABBA", "BAAB"]
    assert diffpair.arrangement(4, 2) == ["AB", "BA"]
    assert diffpair.arrangement(8, 1) == ["ABBAABBA"]


@pytest.mark.parametrize("reference, output, text", [
    (1, 4, "OOROO"), (2, 2, "ROOR"), (4, 4, "ROROOROR"), (2, 8, "OOROOOOROO"), (1, 2, "ORO"), (2, 1, "ROR")])
def test_mirror_arrangement(reference, output, text):
    row = mirror.arrangement(reference, output)
    assert row == text
    assert row == row[::-1]
    assert row.count("R") == reference and row.count("O") == output


# ---- drawn cells -----------------------------------------------------------

@pytest.fixture(scope="module")
def pair(tmp_path_factory):
    return diffpair.draw("pair", tmp_path_factory.mktemp("pair"), **PAIR)


@pytest.fixture(scope="module")
def current_mirror(tmp_path_factory):
    return mirror.draw("mirror", tmp_path_factory.mktemp("mirror"), **MIRROR)


def devices(spice: str) -> list[list[str]]:
    return [line.split() for line in spice.splitlines() if line.startswith("X")]


def test_pair_netlist_lists_every_finger_and_dummy(pair):
    lines = devices(pair.spice)
    assert pair.spice.splitlines()[3] == ".subckt pair DA DB GA GB S VSS"
    active = [x for x in lines if x[1] != "VSS"]
    dummies = [x for x in lines if x[1:5] == ["VSS"] * 4]
    assert len(active) == 16 and len(dummies) == 2 * pair.meta["dummies"]
    assert sorted({tuple(x[1:5]) for x in active}) == [("DA", "GA", "S", "VSS"), ("DB", "GB", "S", "VSS")]
    assert all(x[5:] == ["sky130_fd_pr__nfet_01v8", "w=2", "l=0.5"] for x in lines)
    assert not any("m=" in line for line in pair.spice.splitlines())


def test_pair_meta(pair):
    meta = pair.meta
    assert meta["rows"][1]["units"] == "D A B B A D" and meta["rows"][2]["units"] == "D B A A B D"
    assert meta["rows"][0]["units"] == meta["rows"][3]["units"] == "D D D D D D"
    assert meta["centroid_offset_um"] == {"A": 0.0, "B": 0.0}
    assert meta["dummies"] == 16 and meta["units"] == 8
    rule = meta["layout_rule"]
    assert [r["dummy_row_below"] for r in rule["mos_rows"]] == [True, False]
    assert [r["dummy_row_above"] for r in rule["mos_rows"]] == [False, True]


def read(gds):
    layout = db.Layout()
    layout.read(str(gds))
    return layout, layout.top_cell()


def test_pair_gates_and_labels(pair):
    layout, top = read(pair.gds)
    gates = (db.Region(top.begin_shapes_rec(layout.layer(66, 20)))
             & db.Region(top.begin_shapes_rec(layout.layer(65, 20)))).merged()
    assert gates.count() == 2 * (8 + 16)
    widths = {(p.bbox().width(), p.bbox().height()) for p in gates.each()}
    assert widths == {(500, 2000)}
    labels = {}
    for metal, number in (("met1", 68), ("met3", 70)):
        for shape in top.shapes(layout.layer(number, 5)).each():
            labels[shape.text.string] = metal
    assert labels == {"DA": "met3", "DB": "met3", "GA": "met3", "GB": "met3", "S": "met3", "VSS": "met1"}


def test_pair_is_point_symmetric(pair):
    # turned 180 degrees about its centre, every drawn layer lands on itself:
    # A takes B's place, so both sides see the same wiring
    layout, top = read(pair.gds)
    box = top.bbox()
    turn = db.Trans(db.Trans.R180, db.Vector(box.left + box.right, box.bottom + box.top))
    checked = 0
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype == 5:
            continue
        region = db.Region(top.begin_shapes_rec(index)).merged()
        assert (region ^ region.transformed(turn)).is_empty(), layout.get_info(index)
        checked += 1
    assert checked >= 12


def test_mirror_netlist(current_mirror):
    lines = devices(current_mirror.spice)
    assert current_mirror.spice.splitlines()[3] == ".subckt mirror IREF IOUT VCAS VSS"
    kinds = {}
    for x in lines:
        kinds.setdefault(tuple(x[1:5]), []).append(x[6:])
    assert len(kinds[("X1", "IREF", "VSS", "VSS")]) == 2       # reference: one unit
    assert len(kinds[("X2", "IREF", "VSS", "VSS")]) == 8       # output: four units
    assert len(kinds[("IREF", "VCAS", "X1", "VSS")]) == 2
    assert len(kinds[("IOUT", "VCAS", "X2", "VSS")]) == 8
    assert kinds[("X1", "IREF", "VSS", "VSS")][0] == ["w=2", "l=1"]
    assert kinds[("IOUT", "VCAS", "X2", "VSS")][0] == ["w=2", "l=0.5"]
    assert current_mirror.meta["rows"][1]["units"] == "D O O R O O D"
    assert current_mirror.meta["rows"][2]["units"] == "D CO CO CR CO CO D"
    assert current_mirror.meta["centroid_offset_um"]["R"] == 0.0
    assert current_mirror.meta["centroid_offset_um"]["O"] == 0.0


def test_rail_and_ring_kind_follow_device():
    assert mos.DEVICES["nfet_01v8"] == {"ring": "p", "rail": "VSS"}
    assert mos.DEVICES["pfet_01v8"] == {"ring": "n", "rail": "VDD"}
    assert guardring.NET == {"p": "VSS", "n": "VDD"}


def test_library_cells_are_valid():
    for name, (kind, arguments) in library.CELLS.items():
        arguments = dict(arguments)
        arguments.setdefault("ring_width_um", guardring.min_width_um())
        (diffpair if kind == "diffpair" else mirror).check_arguments(**arguments)
    with pytest.raises(ValueError, match="nokit"):
        library.draw("nokit", "/nonexistent")


# ---- xschem ----------------------------------------------------------------

@pytest.mark.parametrize("which", ["pair", "current_mirror"])
def test_symbol_netlists_in_xschem(tmp_path, which, request):
    # the generators' symbols; tests/test_symbols.py takes every committed one
    cell = request.getfixturevalue(which)
    symbol = tmp_path / f"{cell.name}.sym"
    symbol.write_text(cell.symbol)
    ports = cell.meta["ports"]
    assert instance_line(tmp_path, symbol, ports) == [["x1"] + [f"net_{p}" for p in ports] + [cell.name]]


def test_centroid_offset_hand_value():
    # A at x 0 and 2, B at x 4 and 6, one row: the centre is x 3; A's centroid lies
    # 2 um west of it and B's 2 um east
    placed = [(0, c, mos.Unit(role, "nfet_01v8", 2.0, 0.5), None, x, 0.0)
              for c, (role, x) in enumerate((("A", 0.0), ("A", 2.0), ("B", 4.0), ("B", 6.0), ("D", 8.0)))]
    assert mos.centroid_offset_um(placed, ["A", "B"]) == {"A": 2.0, "B": 2.0}


# ---- spread tracks -----------------------------------------------------------

def _unit_shape(half_um: float, pad_um: float):
    """A unit whose stripes reach +-half_um and whose gate pads sit at +-pad_um."""
    return mos.UnitShape("u", None, (0, 0, 0, 0), (0, 0, 0, 0), [0.0], (-half_um, half_um),
                         {"top": [(0, pad_um - 0.1, 1, pad_um + 0.1)], "bottom": [(0, -pad_um - 0.1, 1, -pad_um + 0.1)]})


def test_row_pitch_spreads_as_far_as_the_narrowest_finger_allows():
    unit = mos.Unit("A", "nfet_01v8", 3.0, 0.9, gate_side="top")
    wide, narrow = _unit_shape(1.45, 1.775), _unit_shape(1.0, 1.325)
    # the least pitch unless a wider one is asked for
    assert mos.row_pitch_um([(unit, wide, 0.0)], 3, mos.TRACK_PITCH_UM) == mos.TRACK_PITCH_UM
    assert mos.row_pitch_um([(unit, wide, 0.0)], 3, 1.0) == 1.0
    # stripes to 1.0 um: (1.0 - 0.16) a side over two gaps; either order of the units
    assert mos.row_pitch_um([(unit, wide, 0.0), (unit, narrow, 1.0)], 3, 1.0) == pytest.approx(0.84)
    assert mos.row_pitch_um([(unit, narrow, 0.0), (unit, wide, 1.0)], 3, 1.0) == pytest.approx(0.84)
    # a gate pad 1.2 um out keeps the top track 0.46 um away: 0.74 a side
    assert mos.row_pitch_um([(unit, _unit_shape(1.45, 1.2), 0.0)], 3, 1.0) == pytest.approx(0.74)
    # never under the least pitch
    assert mos.row_pitch_um([(unit, _unit_shape(0.3, 0.5), 0.0)], 3, 1.0) == mos.TRACK_PITCH_UM


def test_pitches_under_the_least_fail(tmp_path):
    with pytest.raises(ValueError, match="pitches"):
        diffpair.draw("p", tmp_path, track_pitch_um=0.4)
    with pytest.raises(ValueError, match="pitches"):
        diffpair.draw("p", tmp_path, trunk_pitch_um=0.7)
