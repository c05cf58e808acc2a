# ----------------------------------------------------------------------------
# dac.py: DAC block of sar8, wiring by switching scheme
# ----------------------------------------------------------------------------

from __future__ import annotations

import json
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import geometry as geo
from .. import pdk, views
from ..primitives import devrow, switches
from ..views import spice_banner
from . import cdac

GENERATOR = "gimcap.sar.dac"
STEPS = 7
GROUPS = [g for g, _ in switches.REFERENCE_GROUPS]

# groups of each decision's step; T never moves
STEP_GROUPS = {1: ("U1", "U2", "U3", "U4"), 2: ("U5", "U6"), 3: ("U7",), 4: ("B8",), 5: ("B4",), 6: ("B2",),
               7: ("B1",)}

# direction of each step: up moves the lower side's groups up from VSS, down
# the higher side's down from VDD
SCHEMES = {
    "updown": {k: "up" if k == 1 else "down" for k in STEP_GROUPS},
    "up":     {k: "up" for k in STEP_GROUPS},
}
CHOSEN = "updown"

PORTS = (["VINP", "VINN", "CLK"] + [f"FP{k}" for k in range(1, STEPS + 1)]
         + [f"FN{k}" for k in range(1, STEPS + 1)] + ["TOPP", "TOPN", "VDD", "VSS"])


def check_scheme(scheme: str) -> dict[int, str]:
    if scheme not in SCHEMES:
        raise ValueError(f"no switching scheme {scheme!r}; the schemes are {', '.join(SCHEMES)}")
    return SCHEMES[scheme]


def starts(scheme: str) -> list[str]:
    """Starting level of each group of one half, in bank order."""
    directions = check_scheme(scheme)
    level = {g: ("VSS" if directions[k] == "up" else "VDD") for k, groups in STEP_GROUPS.items() for g in groups}
    level["T"] = "VSS"
    return [level[g] for g in GROUPS]


def bank_cell(scheme: str) -> str:
    """The bank's cell: the library's refswitch for the chosen scheme."""
    check_scheme(scheme)
    return "refswitch" if scheme == CHOSEN else f"refswitch_{scheme}"


def drives(scheme: str) -> dict[str, dict[str, str]]:
    """The net on each bank input D_g, for the P and the N bank.

    FP[k] means decision k found the P top plate higher: an up step then
    raises the N side's groups, a down step lowers the P side's.
    """
    directions = check_scheme(scheme)
    nets = {"P": {}, "N": {}}
    for k, groups in STEP_GROUPS.items():
        moved_by_fp = "N" if directions[k] == "up" else "P"
        other = "P" if moved_by_fp == "N" else "N"
        for g in groups:
            nets[moved_by_fp][g] = f"FP{k}"
            nets[other][g] = f"FN{k}"
    for side in nets:
        nets[side]["T"] = "VSS"
    return nets


def netlist(name: str = "dac", scheme: str = CHOSEN) -> str:
    """The block's subcircuit, instantiating the cells' own subcircuits."""
    nets = drives(scheme)
    bank = bank_cell(scheme)
    plates = {side: [f"B{side}_{g}" for g in GROUPS] for side in "PN"}
    lines = spice_banner(name, GENERATOR)
    lines += [f"* switching scheme {scheme}",
              f".subckt {name} {' '.join(PORTS)}",
              "XSP VINP TOPP CLK VDD VSS sampswitch",
              "XSN VINN TOPN CLK VDD VSS sampswitch",
              f"XCDAC TOPP TOPN {' '.join(plates['P'] + plates['N'])} VSS cdac"]
    for side in "PN":
        d = " ".join(nets[side][g] for g in GROUPS)
        lines.append(f"XB{side} {d} {' '.join(plates[side])} VDD VSS {bank}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


# ---- layout ----------------------------------------------------------------

ROW_PITCH_UM   = devrow.TRACK_PITCH_UM   # met3 rows of the channel under the cdac
ROW_W_UM       = devrow.TRACK_W_UM
WIRE_W_UM      = 0.3                     # met4 verticals
TOP_W_UM       = 0.5                     # top-plate wires, as wide as the cdac's spines
RAIL_W_UM      = 0.8                     # met3 rails
SPINE_W_UM     = 1.0                     # met4 supply spines at the sides
EDGE_GAP_UM    = 0.6
SWITCH_GAP_UM  = 6.0                     # between the two sampling switches, for the spines
SIDE_GAP_UM    = 1.2                     # switch's outer edge to the nearest supply spine
LABEL_LAYERS   = [k for k in pdk.LAYERS if k.endswith("_label")]


class DacError(RuntimeError):
    """A cell of the block lacks a port label or the block cannot be routed."""


@dataclass
class Placed:
    cell: db.Cell
    trans: db.Trans
    labels: dict[str, tuple[float, float]]   # port -> point in block um
    meta: dict


def read_cell(layout: db.Layout, gds: Path, name: str) -> tuple[db.Cell, dict[str, tuple[float, float]]]:
    """A cell read into `layout`, its met label points by port."""
    layout.read(str(gds))
    cell = layout.cell(name)
    if cell is None:
        raise DacError(f"{gds} holds no cell {name}")
    labels = {}
    for metal in ("met2", "met3", "met4"):
        for shape in cell.shapes(geo.layer(layout, f"{metal}_label")).each():
            if shape.is_text():
                labels[shape.text.string] = (shape.text.x * layout.dbu, shape.text.y * layout.dbu)
    return cell, labels


def place(top: db.Cell, cell: db.Cell, labels: dict, meta: dict, dx_um: float, dy_um: float,
          mirror_about_um: float | None = None) -> Placed:
    """An instance moved by dx, dy, or mirrored about x = mirror_about_um and moved by dy."""
    if mirror_about_um is None:
        trans = db.Trans(geo.um(dx_um), geo.um(dy_um))
    else:
        trans = db.Trans(db.Trans.M90, geo.um(2 * mirror_about_um - dx_um), geo.um(dy_um))
    top.insert(db.CellInstArray(cell.cell_index(), trans))
    moved = {}
    for port, (x, y) in labels.items():
        point = trans * db.Point(geo.um(x), geo.um(y))
        moved[port] = (pdk.snap_um(point.x * pdk.DBU_UM), pdk.snap_um(point.y * pdk.DBU_UM))
    return Placed(cell, trans, moved, meta)


def port(placed: Placed, name: str) -> tuple[float, float]:
    if name not in placed.labels:
        raise DacError(f"cell {placed.cell.name} has no label {name}")
    return placed.labels[name]


def via3(cell: db.Cell, x_um: float, y_um: float) -> None:
    side = geo.via_min_um("met3", "met4")
    geo.via(cell, "met3", "met4", x_um - side / 2, y_um - side / 2, x_um + side / 2, y_um + side / 2)


def pack_rows(spans: dict[str, tuple[float, float]], gap_um: float) -> dict[str, int]:
    """Row of each span, first fit in order of west end, spans in a row at least gap_um apart."""
    ends: list[float] = []
    rows = {}
    for net, (x1, x2) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        for k, end in enumerate(ends):
            if x1 >= end + gap_um:
                rows[net], ends[k] = k, x2
                break
        else:
            rows[net] = len(ends)
            ends.append(x2)
    return rows


def moved_rule(meta: dict, prefix: str, trans: db.Trans) -> dict:
    """A cell's layout_rule rows and arrays in block coordinates."""
    def box(b):
        moved = (trans * db.Box(*(geo.um(v) for v in b))).to_dtype(pdk.DBU_UM)
        return [round(moved.left, 3), round(moved.bottom, 3), round(moved.right, 3), round(moved.top, 3)]
    rule = meta["layout_rule"]
    return {"mos_rows": [dict(row, name=f"{prefix}:{row['name']}", matched_um=box(row["matched_um"]))
                         for row in rule["mos_rows"]],
            "mim_arrays": [dict(array, name=f"{prefix}:{array['name']}", matched_um=box(array["matched_um"]))
                           for array in rule["mim_arrays"]]}


def draw(name: str, out_dir: Path | str, scheme: str = CHOSEN) -> devrow.Cell:
    """The block `name` into out_dir: NAME.gds, NAME.spice, NAME.sym and NAME.json."""
    check_scheme(scheme)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    bank_name = bank_cell(scheme)
    built = {"cdac": cdac.draw("cdac", out_dir / "cells" / "cdac"),
             "sampswitch": switches.draw_sampling("sampswitch", out_dir / "cells" / "sampswitch"),
             bank_name: switches.draw_reference(bank_name, out_dir / "cells" / bank_name, start=starts(scheme))}

    layout = db.Layout()
    layout.dbu = pdk.DBU_UM
    cells = {cell: read_cell(layout, made.gds, cell) for cell, made in built.items()}
    for index in [geo.layer(layout, k) for k in LABEL_LAYERS]:
        for cell in layout.each_cell():
            cell.shapes(index).clear()
    top = layout.create_cell(name)

    # cdac as drawn; the axis between its top-plate spines
    array = place(top, *cells["cdac"], built["cdac"].meta, 0.0, 0.0)
    axis = pdk.snap_um((port(array, "TOPP")[0] + port(array, "TOPN")[0]) / 2)
    cdac_box = cells["cdac"][0].dbbox()

    # channel rows under the cdac, one per bottom-plate net
    bank_cell_obj, bank_labels = cells[bank_name]
    bank_box = bank_cell_obj.dbbox()
    spans = {}
    for g in GROUPS:
        xc, xb = port(array, f"BP_{g}")[0], bank_labels[f"B_{g}"][0]
        spans[g] = (min(xc, xb) - 0.2, max(xc, xb) + 0.2)
    rows = pack_rows(spans, 0.4)
    row_y = [pdk.snap_um(cdac_box.bottom - EDGE_GAP_UM - ROW_W_UM / 2 - k * ROW_PITCH_UM)
             for k in range(max(rows.values()) + 1)]
    bank_dy = pdk.snap_um(row_y[-1] - ROW_W_UM / 2 - EDGE_GAP_UM - bank_box.top)
    banks = {"P": place(top, bank_cell_obj, bank_labels, built[bank_name].meta, 0.0, bank_dy),
             "N": place(top, bank_cell_obj, bank_labels, built[bank_name].meta, 0.0, bank_dy, axis)}

    # bottom plates: met2 down from the cdac pin, met3 row, met4 down to the bank
    plates = {}
    for side in "PN":
        for g in GROUPS:
            xc, yc = port(array, f"B{side}_{g}")
            plates[f"B{side}_{g}"] = [xc, yc]
            xb, yb = port(banks[side], f"B_{g}")
            y = row_y[rows[g]]
            geo.vwire(top, "met2", xc, y - devrow.VIA2_M2_UM[1] / 2, cdac_box.bottom, 0.28)
            devrow.via2(top, xc, y)
            geo.hwire(top, "met3", min(xc, xb) - 0.19, max(xc, xb) + 0.19, y, ROW_W_UM)
            via3(top, xb, y)
            geo.vwire(top, "met4", xb, yb, y, WIRE_W_UM)
            via3(top, xb, yb)

    # sampling switches north of the cdac, the N one mirrored
    switch_cell, switch_labels = cells["sampswitch"]
    switch_box = switch_cell.dbbox()
    top_y = pdk.snap_um(cdac_box.top + EDGE_GAP_UM + 0.4 + TOP_W_UM / 2)
    sx = pdk.snap_um(axis - SWITCH_GAP_UM / 2 - switch_box.right)
    sy = pdk.snap_um(top_y + TOP_W_UM / 2 + EDGE_GAP_UM + 0.4 - switch_box.bottom)
    samplers = {"P": place(top, switch_cell, switch_labels, built["sampswitch"].meta, sx, sy),
                "N": place(top, switch_cell, switch_labels, built["sampswitch"].meta, sx, sy, axis)}
    switch_top = sy + switch_box.top

    # rails over the switches: VDD, VSS, then CLK across the axis
    rail_y = {net: pdk.snap_um(switch_top + EDGE_GAP_UM + RAIL_W_UM / 2 + k * (RAIL_W_UM + 0.5))
              for k, net in enumerate(("VDD", "VSS", "CLK"))}
    north = pdk.snap_um(rail_y["CLK"] + RAIL_W_UM / 2 + EDGE_GAP_UM)
    west_switch = sx + switch_box.left
    spine_x = {"VSS": pdk.snap_um(west_switch - SIDE_GAP_UM - SPINE_W_UM / 2)}
    spine_x["VDD"] = pdk.snap_um(spine_x["VSS"] - SPINE_W_UM - 0.5)

    def mirror_x(x: float) -> float:
        return pdk.snap_um(2 * axis - x)

    # top plates: switch output down to a met4 row, along it to the spine, spine up to the edge
    boxes = {}
    for side, spine in (("P", "TOPP"), ("N", "TOPN")):
        xo, yo = port(samplers[side], "VOUT")
        xs, ys = port(array, spine)
        via3(top, xo, yo)
        geo.vwire(top, "met4", xo, top_y - TOP_W_UM / 2, yo, WIRE_W_UM)
        geo.hwire(top, "met4", min(xo, xs), max(xo, xs), top_y, TOP_W_UM)
        geo.vwire(top, "met4", xs, ys, north, TOP_W_UM)
        geo.label(top, "met4", spine, xs, north - 0.25)
        boxes[f"spine_{spine}"] = [xs - TOP_W_UM / 2, cdac_box.bottom, xs + TOP_W_UM / 2, north]
    # the shield as drawn, shape by shape: merged, a cdac whose spines touch it would hide it
    shield = []
    shapes = cells["cdac"][0].begin_shapes_rec(geo.layer(layout, "met4"))
    while not shapes.at_end():
        b = shapes.shape().bbox().transformed(shapes.trans())
        if (b.left > geo.um(port(array, "TOPP")[0]) and b.right < geo.um(port(array, "TOPN")[0])
                and b.top == geo.um(cdac_box.top)):
            shield.append(db.Polygon(b))
        shapes.next()
    if len(shield) != 1:
        raise DacError(f"the cdac holds {len(shield)} met4 shields between its spines, 1 expected")
    sb = shield[0].bbox().to_dtype(pdk.DBU_UM)
    geo.box(top, "met4", sb.left, sb.top - 0.5, sb.right, north)
    boxes["shield"] = [sb.left, sb.top - 0.5, sb.right, north]

    # switch ports: input to the north edge, supplies and clock to their rails
    taps: dict[str, dict[str, float]] = {"P": {}, "N": {}}
    for side in "PN":
        placed = samplers[side]
        xi, yi = port(placed, "VIN")
        via3(top, xi, yi)
        geo.vwire(top, "met4", xi, yi, north, WIRE_W_UM)
        geo.label(top, "met4", f"VIN{side}", xi, north - 0.25)
        for net, label in (("VDD", "VDD"), ("VSS", "VSS"), ("CLK", "CK")):
            x, y = port(placed, label)
            if net == "VSS":
                # the label stands at the track's outer end, beside CK's tap
                x = pdk.snap_um(x + 4.8) if side == "P" else pdk.snap_um(x - 4.8)
            via3(top, x, y)
            geo.vwire(top, "met4", x, y, rail_y[net], WIRE_W_UM)
            via3(top, x, rail_y[net])
            taps[side][net] = x
    ck_west, ck_east = taps["P"]["CLK"], taps["N"]["CLK"]
    geo.hwire(top, "met3", ck_west - 0.19, ck_east + 0.19, rail_y["CLK"], RAIL_W_UM)
    boxes["rail_CLK"] = [ck_west - 0.19, rail_y["CLK"] - RAIL_W_UM / 2, ck_east + 0.19,
                         rail_y["CLK"] + RAIL_W_UM / 2]
    geo.label(top, "met3", "CLK", ck_west, rail_y["CLK"])

    # reference banks: bank inputs down past the bank, joined per drive net, pins on the south edge
    bank_bottom = bank_dy + bank_box.bottom
    join_y = pdk.snap_um(bank_bottom - EDGE_GAP_UM - ROW_W_UM / 2)
    supply_y = {"VSS": pdk.snap_um(join_y - ROW_W_UM / 2 - 0.5 - RAIL_W_UM / 2)}
    supply_y["VDD"] = pdk.snap_um(supply_y["VSS"] - RAIL_W_UM - 0.5)
    south = pdk.snap_um(supply_y["VDD"] - RAIL_W_UM / 2 - EDGE_GAP_UM)
    nets = drives(scheme)
    for side in "PN":
        placed = banks[side]
        by_net: dict[str, list[float]] = {}
        for g in GROUPS:
            x, y = port(placed, f"D_{g}")
            via3(top, x, y)
            net = nets[side][g]
            if net == "VSS":
                # a fixed group's input onto the bank's own VSS track
                ys = port(placed, "VSS")[1]
                via3(top, x, ys)
                geo.vwire(top, "met4", x, ys, y, WIRE_W_UM)
                continue
            by_net.setdefault(net, []).append(x)
            geo.vwire(top, "met4", x, join_y, y, WIRE_W_UM)
        for net, xs in by_net.items():
            xs.sort(key=lambda v: abs(v - axis), reverse=True)
            if len(xs) > 1:
                geo.hwire(top, "met3", min(xs) - 0.19, max(xs) + 0.19, join_y, ROW_W_UM)
                for x in xs:
                    via3(top, x, join_y)
            geo.vwire(top, "met4", xs[0], south, join_y, WIRE_W_UM)
            geo.label(top, "met4", net, xs[0], south + 0.25)

    # supplies: bank tracks and the cdac's ring out to the side spines, spines to the rails
    for side in "PN":
        def at(x):
            return x if side == "P" else mirror_x(x)
        for net in ("VSS", "VDD"):
            x_spine = at(spine_x[net])
            _, y = port(banks[side], net)
            x_in = at(0.3)
            geo.hwire(top, "met3", min(x_spine, x_in) - 0.5, max(x_spine, x_in), y, 0.4)
            via3(top, x_spine, y)
            xr = taps[side][net]
            geo.hwire(top, "met3", min(x_spine, xr) - 0.5, max(x_spine, xr) + 0.5, rail_y[net], RAIL_W_UM)
            via3(top, x_spine, rail_y[net])
            geo.vwire(top, "met4", x_spine, supply_y[net] - RAIL_W_UM / 2, rail_y[net] + RAIL_W_UM / 2, SPINE_W_UM)
            via3(top, x_spine, supply_y[net])
        _, yr = port(array, "VSS")
        ring_x = at(cdac_box.left + 0.6)
        geo.hwire(top, "met3", min(at(spine_x["VSS"]), ring_x) - 0.5, max(at(spine_x["VSS"]), ring_x) + 0.5,
                  yr, 1.0)
        via3(top, at(spine_x["VSS"]), yr)
    for net in ("VSS", "VDD"):
        geo.hwire(top, "met3", spine_x[net] - SPINE_W_UM, mirror_x(spine_x[net]) + SPINE_W_UM, supply_y[net],
                  RAIL_W_UM)
        boxes[f"rail_{net}"] = [spine_x[net] - SPINE_W_UM, supply_y[net] - RAIL_W_UM / 2,
                                mirror_x(spine_x[net]) + SPINE_W_UM, supply_y[net] + RAIL_W_UM / 2]
        geo.label(top, "met4", net, spine_x[net], supply_y[net] + RAIL_W_UM)

    gds = out_dir / f"{name}.gds"
    layout.write(str(gds))

    # metadata and views
    bbox = top.dbbox()
    for key, placed in (("cdac", array), ("bank_P", banks["P"]), ("bank_N", banks["N"]),
                        ("sampswitch_P", samplers["P"]), ("sampswitch_N", samplers["N"])):
        moved = placed.cell.dbbox().transformed(placed.trans.to_dtype(pdk.DBU_UM))
        boxes[key] = [moved.left, moved.bottom, moved.right, moved.top]
    rule = {"mos_rows": [], "mim_arrays": []}
    for prefix, placed in (("XCDAC", array), ("XBP", banks["P"]), ("XBN", banks["N"]),
                           ("XSP", samplers["P"]), ("XSN", samplers["N"])):
        moved = moved_rule(placed.meta, prefix, placed.trans)
        for key in rule:
            rule[key] += moved[key]
    meta = {
        "generated_by": GENERATOR,
        "cell": name,
        "arguments": {"scheme": scheme},
        "ports": PORTS,
        "cells": {"cdac": "cdac", "sampswitch": "sampswitch", "bank": bank_name},
        "drives": nets,
        "axis_um": axis,
        "rows": len(row_y),
        "dummies": sum(p.meta.get("dummies", 0) for p in (array, banks["P"], banks["N"], samplers["P"],
                                                           samplers["N"])),
        "width_um": round(bbox.width(), 3),
        "height_um": round(bbox.height(), 3),
        "area_um2": round(bbox.width() * bbox.height(), 2),
        "boxes_um": {key: [round(v, 3) for v in box] for key, box in sorted(boxes.items())},
        "plates_met2_um": plates,
        "layout_rule": rule,
    }
    spice = netlist(name, scheme)
    symbol = views.box_symbol(name, PORTS, ["VINP", "VINN", "CLK"] + [p for p in PORTS if p[:2] in ("FP", "FN")],
                              GENERATOR)
    (out_dir / f"{name}.spice").write_text(spice)
    (out_dir / f"{name}.sym").write_text(symbol)
    (out_dir / f"{name}.json").write_text(json.dumps(meta, indent=1) + "\n")
    return devrow.Cell(name, gds, spice, symbol, meta)
