# ----------------------------------------------------------------------------
# test_caparray.py: capacitor-array arguments, placement and drawing
# ----------------------------------------------------------------------------

import json
import re

import klayout.db as db
import pytest

from gimcap import pdk
from gimcap.primitives import caparray

SMALL = dict(n_unary=1, unary_cu=8, binary=(4, 2, 1), termination=True, sides=1)
SMALL_PORTS = ["TOP", "B_U1", "B_B4", "B_B2", "B_B1", "B_T", "VSS"]
SMALL_CU = {"B_U1": 8, "B_B4": 4, "B_B2": 2, "B_B1": 1, "B_T": 1}
LABEL_METALS = {68: "met1", 69: "met2", 70: "met3", 71: "met4", 72: "met5"}


@pytest.mark.parametrize("change, name", [
    (dict(n_unary=0), "n_unary"),
    (dict(unary_cu=15), "unary_cu"),
    (dict(unary_cu=0), "unary_cu"),
    (dict(binary=(8, 3)), "binary"),
    (dict(binary=(4, 4)), "binary"),
    (dict(binary=(4, 2)), "termination"),  # one 1-Cu group without its pair
    (dict(sides=3), "sides"),
    (dict(sides=0), "sides"),
    (dict(unit_w_um=1.5), "unit_w_um"),
    (dict(unit_w_um=1.995), "unit_w_um"),  # just under the kit's 2 um
    (dict(unit_l_um=1.995), "unit_l_um"),
    (dict(rows=16), "rows"),  # 16 Cu in 16 rows: one column
    (dict(rows=3), "rows"),   # 16 Cu do not fill 3 rows
    (dict(rows=0), "rows"),
])
def test_impossible_argument_is_named(tmp_path, change, name):
    args = dict(SMALL, **change)
    with pytest.raises(ValueError, match=name):
        caparray.draw("bad", tmp_path / "bad", **args)
    assert not (tmp_path / "bad").exists()


def test_sar8_placement():
    grid = caparray.place(n_unary=7, unary_cu=16, binary=(8, 4, 2, 1), termination=True)
    flat = [g for row in grid for g in row]
    assert len(flat) == 128
    counts = {g: flat.count(g) for g in set(flat)}
    assert counts == {**{f"U{i}": 16 for i in range(1, 8)}, "B8": 8, "B4": 4, "B2": 2, "B1": 1, "T": 1}
    err = caparray.centroid_error(grid)
    for g, n in counts.items():
        if n % 2 == 0:
            assert err[g] == (0.0, 0.0), g
    # the two 1-Cu groups share the pair next to the centre: half a pitch each way
    assert err["B1"] == (-err["T"][0], -err["T"][1])
    assert [abs(v) for v in err["B1"]] == [0.5, 0.5]


def test_outside_in_order():
    assert caparray.outside_in(8) == [0, 7, 1, 6, 2, 5, 3, 4]
    assert caparray.outside_in(5) == [0, 4, 1, 3, 2]
    assert caparray.outside_in(1) == [0]


def test_centroid_offset_hand_value():
    # C alone at column 0 of a 1 x 2 grid: half a 3.6 um pitch west; 2 x 2 grid with
    # A on the southern row: half a 3.95 um pitch south
    assert caparray.centroid_offset_um([["C", "D"]], (3.6, 3.95)) == {"C": 1.8, "D": 1.8}
    assert caparray.centroid_offset_um([["A", "A"], ["B", "B"]], (3.6, 3.95)) == {"A": 1.975, "B": 1.975}


def test_centroid_error_hand_value():
    # 2 x 2 grid, centre (0.5, 0.5): A at (0, 0) and (1, 0) -> (0, -0.5); B at (0,1), (1,1) -> (0, 0.5);
    # C alone at column 0 of a 1 x 2 grid -> -0.5.
    assert caparray.centroid_error([["A", "A"], ["B", "B"]]) == {"A": (0.0, -0.5), "B": (0.0, 0.5)}
    assert caparray.centroid_error([["C", "D"]]) == {"C": (-0.5, 0.0), "D": (0.5, 0.0)}


@pytest.fixture(scope="module")
def small(tmp_path_factory):
    out = tmp_path_factory.mktemp("small")
    return out, caparray.draw("small", out, **SMALL)


def test_small_writes_its_files(small):
    out, array = small
    for ext in ("gds", "spice", "sym", "json"):
        assert (out / f"small.{ext}").is_file(), ext
    assert array.gds == out / "small.gds"
    assert json.loads((out / "small.json").read_text()) == array.meta
    assert (out / "small.spice").read_text() == array.spice


def test_small_netlist(small):
    _, array = small
    lines = array.spice.splitlines()
    assert f".subckt small {' '.join(SMALL_PORTS)}" in lines
    devices = [ln.split() for ln in lines if "sky130_fd_pr__cap_mim_m3_1" in ln]
    assert array.meta["dummies"] > 0
    assert len(devices) == 16 + array.meta["dummies"]
    for d in devices:
        assert d[3:] == ["sky130_fd_pr__cap_mim_m3_1", "w=2.0", "l=2.0"]
    bottoms = [d[2] for d in devices if d[1] == "TOP"]
    assert {g: bottoms.count(g) for g in set(bottoms)} == SMALL_CU
    assert all(d[1] == d[2] == "VSS" for d in devices if d[1] != "TOP")


def test_small_symbol_pins(small):
    _, array = small
    pins = re.findall(r"\{name=(\S+) dir=inout\}", array.symbol)
    # xschem netlists a symbol's pins in the order they are written: it must be
    # the subcircuit's port order, or the instance line connects the wrong nets
    assert pins == SMALL_PORTS
    assert "type=primitive" in array.symbol


def test_small_one_label_per_port_on_its_metal(small):
    out, _ = small
    layout = db.Layout()
    layout.read(str(out / "small.gds"))
    top = layout.cell("small")
    found = []
    for num, metal in LABEL_METALS.items():
        li = layout.find_layer(num, 5)
        if li is None:
            continue
        metal_li = layout.find_layer(*pdk.LAYERS[metal])
        drawn = db.Region(top.begin_shapes_rec(metal_li)).merged()
        for s in top.shapes(li).each():
            assert s.is_text()
            found.append(s.text.string)
            p = s.text.trans.disp
            spot = db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))
            assert (spot - drawn).is_empty(), f"label {s.text.string} not on {metal}"
    assert sorted(found) == sorted(SMALL_PORTS)


def test_small_prediction_scales_with_cu(small):
    _, array = small
    predicted = array.meta["predicted_group_cap_ff"]
    assert set(predicted) == set(SMALL_CU)
    for g, cu in SMALL_CU.items():
        assert predicted[g]["mim_ff"] == pytest.approx(cu * 9.245, rel=1e-9), g
        ratio = predicted[g]["total_ff"] / predicted["B_T"]["total_ff"]
        assert ratio == pytest.approx(cu, rel=0.03), g


def test_small_prediction_hand_check(small):
    # Hand: one 2 x 2 um unit, 2.0 fF/um2 x 2.15 um x 2.15 um = 9.245 fF.
    _, array = small
    bt = array.meta["predicted_group_cap_ff"]["B_T"]
    assert bt["mim_ff"] == pytest.approx(9.245, abs=1e-5)
    assert 0 < bt["routing_ff"] < 0.1 * bt["mim_ff"]
    assert bt["total_ff"] == pytest.approx(bt["mim_ff"] + bt["routing_ff"], abs=1e-4)
    assert array.meta["unit_cap_ff"] == pytest.approx(9.245, rel=1e-9)


# ---- two halves -------------------------------------------------------------

PAIR = dict(SMALL, sides=2)


@pytest.fixture(scope="module")
def pair(tmp_path_factory):
    out = tmp_path_factory.mktemp("pair")
    return out, caparray.draw("pair", out, **PAIR)


def drawn_layers(gds):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    return layout, top, {(info.layer, info.datatype): db.Region(top.begin_shapes_rec(index)).merged()
                         for index, info in ((i, layout.get_info(i)) for i in layout.layer_indexes())}


def labels(layout, top):
    found = {}
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                found[shape.text.string] = shape.text.trans.disp
    return found


def test_pair_halves_are_mirror_images(pair):
    out, _ = pair
    layout, top, layers = drawn_layers(out / "pair.gds")
    box = top.bbox()
    mirror = db.Trans(db.Trans.M90, box.left + box.right, 0)
    for key, region in layers.items():
        assert not region.is_empty() or key[1] == 5, key
        assert (region ^ region.transformed(mirror)).is_empty(), f"layer {key} is not mirrored"


@pytest.fixture(scope="module")
def pair_pins(pair):
    out, _ = pair
    layout, top, _ = drawn_layers(out / "pair.gds")
    box = top.bbox()
    return labels(layout, top), (box.left + box.right) / 2, box


def test_pair_pins_mirrored(pair_pins):
    found, centre, _ = pair_pins
    west = [n for n, _ in sorted(((n, p.x) for n, p in found.items() if n.startswith("BP_")), key=lambda t: t[1])]
    east = [n for n, _ in sorted(((n, p.x) for n, p in found.items() if n.startswith("BN_")), key=lambda t: -t[1])]
    assert [n[3:] for n in west] == [n[3:] for n in east]
    assert len(west) == 5
    for n in west:
        assert found[n].x - centre == -(found["BN_" + n[3:]].x - centre), n
        assert found[n].y == found["BN_" + n[3:]].y, n


def test_pair_top_pins_face_each_other(pair_pins):
    # both top-plate pins within the gap between the halves, on its north side
    found, centre, box = pair_pins
    gap_dbu = caparray.INNER_GAP_UM / pdk.DBU_UM
    assert -gap_dbu / 2 < found["TOPP"].x - centre < 0 < found["TOPN"].x - centre < gap_dbu / 2
    assert found["TOPP"].y == found["TOPN"].y > box.top - 1000


def test_pair_prediction_equal_on_both_halves(pair):
    _, array = pair
    predicted = array.meta["predicted_group_cap_ff"]
    for g in SMALL_CU:
        assert predicted[f"BP_{g[2:]}"] == predicted[f"BN_{g[2:]}"], g
