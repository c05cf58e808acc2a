# ----------------------------------------------------------------------------
# test_top.py: sar8 placement, routing and schematic
# ----------------------------------------------------------------------------

import copy
import json
from pathlib import Path

import klayout.db as db
import pytest
from top_blocks import write_blocks

from gimcap import build, pdk
from gimcap.rules import layout as rules
from gimcap.sar import top

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sar8")
    blocks = write_blocks(folder / "build")
    cell = top.draw("sar8", folder / "cells" / "sar8", blocks)
    return folder, cell


def fresh_blocks(tmp_path: Path) -> Path:
    return write_blocks(tmp_path / "build")


# ---- placement ---------------------------------------------------------------

def test_step_wires_are_equal_and_the_short_ones_meander(built):
    _, cell = built
    wires = cell.meta["wires"]
    lengths = [top.wire_length_um(wires[net]["segments"]) for net in top.STEP_NETS]
    assert max(lengths) - min(lengths) <= top.LENGTH_TOL_UM
    assert cell.meta["step_length_um"] == pytest.approx(max(lengths))
    # the two outermost pins take straight wires, the others turn back past their pin
    straight = [net for net in top.STEP_NETS if len(wires[net]["segments"]) == 3]
    assert sorted(straight) == ["FN1", "FP1"]


def test_built_top_passes_its_own_check(built):
    folder, cell = built
    assert top.check_layout(cell.gds, cell.meta) == []


def test_blocks_stand_where_the_floorplan_puts_them(built):
    _, cell = built
    boxes = {name: db.DBox(*block["box_um"]) for name, block in cell.meta["blocks"].items()}
    dac_box, cmp_box, logic_box = boxes["XDAC"], boxes["XCMP"], boxes["XLOGIC"]
    assert cmp_box.bottom > dac_box.top and (cmp_box.left + cmp_box.right) / 2 == pytest.approx(50.0)
    assert logic_box.top < dac_box.bottom
    # the logic west pins' wires start west of the dac and never enter it
    for net in top.LONG_NETS:
        xs = [x for s in cell.meta["wires"][net]["segments"] for x in (s[1], s[3])]
        assert min(xs) < dac_box.left


@pytest.mark.parametrize("shorter_um, fails", [(0.01, False), (0.015, True)])
def test_check_step_lengths_at_the_tolerance(built, shorter_um, fails):
    _, cell = built
    meta = copy.deepcopy(cell.meta)
    last = meta["wires"]["FP3"]["segments"][-1]
    last[4] = round(last[4] - shorter_um, 4)
    problems = top.check_layout(cell.gds, meta)
    assert bool([p for p in problems if "step wires differ" in p and "FP3" in p]) == fails, problems


@pytest.mark.parametrize("into_um, fails", [(0.0, False), (0.005, True)])
def test_check_long_wire_against_a_keepout_box(built, into_um, fails):
    _, cell = built
    meta = copy.deepcopy(cell.meta)
    # a keep-out box grown west to the CKC vertical's east edge, then 5 nm past it
    vertical = next(s for s in meta["wires"]["CKC"]["segments"] if s[0] == "met4")
    edge = vertical[1] + vertical[5] / 2
    meta["keepout_um"]["cdac"][0] = round(edge - into_um, 4)
    problems = top.check_layout(cell.gds, meta)
    assert bool([p for p in problems if p.startswith("CKC") and "cdac" in p]) == fails, problems


def test_check_finds_a_wire_not_drawn(built):
    _, cell = built
    meta = copy.deepcopy(cell.meta)
    meta["wires"]["CMPN"]["segments"][0][1] -= 1.0
    assert any(p.startswith("CMPN: segment") and "not drawn" in p for p in top.check_layout(cell.gds, meta))


def clipped(gds: Path, out: Path, metal: str, depth_um: float) -> Path:
    """A copy of sar8 with its top-level `metal` cut back from the south edge by depth_um."""
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell("sar8")
    south = cell.dbbox().bottom
    index = layout.layer(*pdk.LAYERS[metal])
    strip = db.DBox(-1e4, south - 1, 1e4, south + depth_um).to_itype(layout.dbu)
    region = db.Region(cell.shapes(index)) - db.Region(strip)
    cell.shapes(index).clear()
    cell.shapes(index).insert(region)
    layout.write(str(out))
    return out


@pytest.mark.parametrize("depth_um, fails", [(0.0, False), (0.005, True)])
def test_check_ports_on_the_edge(built, tmp_path, depth_um, fails):
    _, cell = built
    gds = clipped(cell.gds, tmp_path / "sar8.gds", "met2", depth_um)
    problems = top.check_layout(gds, cell.meta)
    off = [p for p in problems if "stops short of the cell's edge" in p]
    assert bool(off) == fails, problems
    if fails:
        assert {p.split(":")[0] for p in off} == {f"port DOUT[{k}]" for k in range(8)} | {"port DONE"}


def test_check_labels(built, tmp_path):
    _, cell = built
    layout = db.Layout()
    layout.read(str(cell.gds))
    sar8 = layout.cell("sar8")
    labels = sar8.shapes(layout.layer(*pdk.LAYERS["met4_label"]))
    gone = next(s for s in labels.each() if s.is_text() and s.text.string == "CKC")
    labels.erase(gone)
    doubled = next(s for s in labels.each() if s.is_text() and s.text.string == "FP4")
    labels.insert(doubled.text)
    layout.write(str(tmp_path / "sar8.gds"))
    problems = top.check_layout(tmp_path / "sar8.gds", cell.meta)
    assert "probed net CKC labelled 0 times in sar8, not once" in problems
    assert "probed net FP4 labelled 2 times in sar8, not once" in problems


def test_every_probed_net_and_port_is_labelled(built):
    _, cell = built
    assert set(top.PROBED) <= set(cell.meta["probed"])
    assert len([net for net in cell.meta["probed"] if net[:8] in ("XDAC_BP_", "XDAC_BN_")]) == 24


@pytest.mark.parametrize("key", ["wires", "keepout_um", "ports", "probed"])
def test_check_without_metadata_fails(built, key):
    _, cell = built
    meta = {k: v for k, v in cell.meta.items() if k != key}
    with pytest.raises(top.TopError, match=f"metadata of sar8 has no {key}"):
        top.check_layout(cell.gds, meta)


def test_check_garbled_segment_fails(built):
    _, cell = built
    meta = copy.deepcopy(cell.meta)
    meta["wires"]["FP1"]["segments"][0] = ["met9", 0, 0, 1]
    with pytest.raises(top.TopError, match="FP1 has a garbled segment"):
        top.check_layout(cell.gds, meta)


def test_check_garbled_gds_fails(built, tmp_path):
    _, cell = built
    (tmp_path / "sar8.gds").write_bytes(b"not a stream")
    with pytest.raises(top.TopError, match="not a GDS stream"):
        top.check_layout(tmp_path / "sar8.gds", cell.meta)


def test_layout_rule_data_reaches_the_rule(built):
    folder, cell = built
    rule = cell.meta["layout_rule"]
    assert [b["name"] for b in rule["standard_cell_blocks"]] == ["XLOGIC"]
    assert rule["standard_cell_blocks"][0]["box_um"] == cell.meta["blocks"]["XLOGIC"]["box_um"]
    result = rules.check_cell("sar8", cell.gds, folder / "cells" / "sar8" / "sar8.json")
    assert result.passed, result.lines()


# ---- step channel ------------------------------------------------------------

def pins(extra_um: float) -> tuple[dict, dict]:
    """Dac and logic pins where FP2 falls extra_um short of the longest wires."""
    logic = {net: 10.0 + k for k, net in enumerate(top.STEP_NETS)}
    dac_pins = {net: x - 30.0 if net[:2] == "FP" else x + 30.0 for net, x in logic.items()}
    dac_pins["FP2"] = logic["FP2"] - 30.0 + extra_um
    return dac_pins, logic


@pytest.mark.parametrize("extra_um, meanders", [(0.01, False), (1.8, True)])
def test_step_plan_straight_within_tolerance_meander_past_one(extra_um, meanders):
    steps = {s.net: s for s in top.plan_steps(*pins(extra_um))}
    assert steps["FP2"].meander == meanders
    if meanders:
        assert steps["FP2"].reach_um == 0.0


@pytest.mark.parametrize("extra_um", [0.015, 1.795])
def test_step_plan_fails_between_tolerance_and_one_meander(extra_um):
    with pytest.raises(top.TopError, match=f"step wire FP2 is {extra_um} um short"):
        top.plan_steps(*pins(extra_um))


def test_bands_pair_only_apart():
    steps = [top.Step("W1", 60.0, 10.0, 0.0), top.Step("E1", 50.0, 100.0, 0.0),
             top.Step("W2", 40.0, 20.0, 0.0), top.Step("E2", 45.0, 90.0, 0.0)]
    bands = top.band_plan(steps)
    # W1 and E1 overlap and take a band each; W2 ends 0.6 um short of E2's span and shares one
    assert [[s.net for s in band] for band in bands] == [["E1"], ["W1"], ["W2", "E2"]]
    steps[3] = top.Step("E2", 40.6, 90.0, 0.0)
    assert [[s.net for s in band] for band in top.band_plan(steps)][-2:] == [["E2"], ["W2"]]


# ---- blocks ----------------------------------------------------------------

@pytest.mark.parametrize("block", ["dac", "comparator", "sarlogic"])
def test_missing_block_gds_is_named(tmp_path, block):
    blocks = fresh_blocks(tmp_path)
    (blocks / "gds" / f"{block}.gds").unlink()
    with pytest.raises(top.TopError, match=f"block {block}: no GDS .*{block}.gds; sar8 is built after its blocks"):
        top.draw("sar8", tmp_path / "cells" / "sar8", blocks)


@pytest.mark.parametrize("kind, folder, suffix", [("metadata", "meta", "json"), ("subcircuit", "spice", "spice")])
def test_missing_block_view_is_named(tmp_path, kind, folder, suffix):
    blocks = fresh_blocks(tmp_path)
    (blocks / folder / f"comparator.{suffix}").unlink()
    with pytest.raises(top.TopError, match=f"block comparator: no {kind}"):
        top.draw("sar8", tmp_path / "cells" / "sar8", blocks)


def test_garbled_block_gds_is_named(tmp_path):
    blocks = fresh_blocks(tmp_path)
    (blocks / "gds" / "dac.gds").write_bytes(b"\x00\x06\x00\x02garbled")
    with pytest.raises(top.TopError, match="block dac: .*dac.gds can't be read as GDS"):
        top.draw("sar8", tmp_path / "cells" / "sar8", blocks)


def test_garbled_block_metadata_is_named(tmp_path):
    blocks = fresh_blocks(tmp_path)
    (blocks / "meta" / "dac.json").write_text("{")
    with pytest.raises(top.TopError, match="block dac: .*dac.json can't be read as JSON"):
        top.draw("sar8", tmp_path / "cells" / "sar8", blocks)


def test_cell_shared_by_two_blocks_fails(tmp_path):
    blocks = fresh_blocks(tmp_path)
    layout = db.Layout()
    layout.read(str(blocks / "gds" / "comparator.gds"))
    layout.cell("comparator").insert(db.CellInstArray(layout.create_cell("unit").cell_index(), db.Trans()))
    layout.write(str(blocks / "gds" / "comparator.gds"))
    layout = db.Layout()
    layout.read(str(blocks / "gds" / "dac.gds"))
    layout.cell("dac").insert(db.CellInstArray(layout.create_cell("unit").cell_index(), db.Trans()))
    layout.write(str(blocks / "gds" / "dac.gds"))
    with pytest.raises(top.TopError, match="blocks dac and comparator both hold a cell unit"):
        top.draw("sar8", tmp_path / "cells" / "sar8", blocks)


def test_pin_label_off_its_metal_fails(tmp_path):
    blocks = fresh_blocks(tmp_path)
    layout = db.Layout()
    layout.read(str(blocks / "gds" / "comparator.gds"))
    layout.cell("comparator").shapes(layout.layer(*pdk.LAYERS["met3"])).clear()
    layout.write(str(blocks / "gds" / "comparator.gds"))
    with pytest.raises(top.TopError, match="block comparator: pin label INP sits on 0 met3 shapes, not one"):
        top.draw("sar8", tmp_path / "cells" / "sar8", blocks)


def test_dac_without_bottom_plates_fails(tmp_path):
    blocks = fresh_blocks(tmp_path)
    meta = json.loads((blocks / "meta" / "dac.json").read_text())
    del meta["plates_met2_um"]["BN_T"]
    (blocks / "meta" / "dac.json").write_text(json.dumps(meta))
    with pytest.raises(top.TopError, match="lists 23 bottom-plate nets, not 24"):
        top.draw("sar8", tmp_path / "cells" / "sar8", blocks)


# ---- schematic -------------------------------------------------------------

def test_committed_netlist_is_xschems_netlist_of_the_schematic(built):
    _, cell = built
    assert cell.spice == (ROOT / "spice" / "sar8.spice").read_text()
    assert (ROOT / "xschem" / "sar8.sym").read_text() == cell.symbol


def test_schematic_with_a_missing_symbol_fails(tmp_path):
    blocks = fresh_blocks(tmp_path)
    schematic = tmp_path / "sar8.sch"
    schematic.write_text(top.SCHEMATIC.read_text().replace("{comparator.sym}", "{nocell.sym}"))
    with pytest.raises(top.TopError, match="symbol nocell of XCMP not found"):
        top.schematic_netlist("sar8", tmp_path / "run", blocks, schematic)


def test_schematic_with_other_ports_fails(tmp_path):
    blocks = fresh_blocks(tmp_path)
    schematic = tmp_path / "sar8.sch"
    schematic.write_text(top.SCHEMATIC.read_text().replace("lab=DONE}", "lab=READY}"))
    with pytest.raises(top.TopError, match="ports .*READY"):
        top.schematic_netlist("sar8", tmp_path / "run", blocks, schematic)


def test_schematic_instance_of_another_port_count_fails(tmp_path):
    blocks = fresh_blocks(tmp_path)
    (blocks / "spice" / "comparator.spice").write_text(".subckt comparator CLK INP INN CMPP CMPN VDD\n.ends\n")
    with pytest.raises(top.TopError, match="XCMP has 7 pins, comparator has 6"):
        top.schematic_netlist("sar8", tmp_path / "run", blocks)


# ---- build -----------------------------------------------------------------

def test_sar8_is_built_after_its_blocks():
    cells = build.listed_cells(ROOT / "signoff" / "sar8.toml")
    assert build.GENERATORS["sar8"][0] == "top"
    assert all(cells.index(block) < cells.index("sar8") for block in top.BLOCKS.values())
