# ----------------------------------------------------------------------------
# caparray.py: common-centroid MIM capacitor array
# ----------------------------------------------------------------------------

from __future__ import annotations

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .. import geometry as geo
from .. import magic, parasitics, pdk, views

# ---- dimensions -------------------------------------------------------------

MIM_MIN_UM        = 2.0    # PDK generator's wmin and lmin (sky130A.tcl)
CONTACT_INSET_UM  = 0.2    # capm to mimcc, as the PDK's generator draws it
PLATE_MARGIN_UM   = 0.2    # met3 beyond capm, west, east and north (capm.3 asks 0.14)
PLATE_STRIP_UM    = 0.55   # met3 south of capm, for the bottom-plate via2
PLATE_SPACE_UM    = 1.2    # capm.2b
BUS_W_UM          = 0.28   # met2 bus: via2 0.2 + 2 x 0.04 (via2.4)
BUS_PITCH_UM      = 0.5    # 0.14 (m2.2) beside a 0.37 um via pad
TRACK_W_UM        = 0.32   # met1 track: via 0.15 + 2 x 0.085 (via.5a)
TRACK_PITCH_UM    = 0.6
STRAP_W_UM        = 0.8    # met4 top-plate strap along a row
SPINE_W_UM        = 0.5    # met4 top-plate spine
SPINE_INSET_UM    = 0.1    # plate edge to the spine's near edge
SHIELD_W_UM       = 0.4    # met4 VSS shield between the two spines
TIE_W_UM          = 0.4    # met4 dummy tie
VIA2_Y_UM         = -0.34  # bottom-plate via2 centre, below the capm's south edge
TIE_VIA_Y_UM      = -0.24  # dummy tie via3 centre, 0.14 um below capm (capm.5)
SOUTH_GAP_UM      = 1.0    # dummy ring to the first collector track
PORT_STUB_UM      = 1.0    # last track to the port labels
NORTH_STUB_UM     = 0.6    # dummy ring to the top-plate port labels

# Spine, m4.2 space, shield, space, spine: the gap between the two halves.
INNER_GAP_UM = pdk.snap_um(2 * (SPINE_INSET_UM + SPINE_W_UM + pdk.RULES_UM["m4.2"]) + SHIELD_W_UM)


@dataclass
class CapArray:
    name: str
    gds: Path
    spice: str
    symbol: str
    meta: dict = field(default_factory=dict)


# ---- arguments --------------------------------------------------------------

def group_names(n_unary: int, binary: tuple[int, ...], termination: bool) -> list[tuple[str, int]]:
    groups = [(f"U{i + 1}", None) for i in range(n_unary)]
    groups += [(f"B{b}", b) for b in binary]
    if termination:
        groups.append(("T", 1))
    return groups


def check_arguments(n_unary: int, unary_cu: int, binary: tuple[int, ...], termination: bool,
                    sides: int, unit_w_um: float, unit_l_um: float, rows: int | None) -> None:
    """Raise ValueError naming the first impossible argument."""
    if not isinstance(n_unary, int) or n_unary < 1:
        raise ValueError(f"n_unary must be a whole number of at least 1 (got {n_unary!r})")
    if not isinstance(unary_cu, int) or unary_cu < 2 or unary_cu % 2:
        raise ValueError(f"unary_cu must be an even whole number of at least 2 for common centroid (got {unary_cu!r})")
    if any((not isinstance(b, int)) or b < 1 for b in binary):
        raise ValueError(f"binary must hold whole numbers of at least 1 (got {binary!r})")
    if len(set(binary)) != len(binary):
        raise ValueError(f"binary must not repeat a size (got {binary!r})")
    odd = [b for b in binary if b % 2] + ([1] if termination else [])
    if any(b != 1 for b in odd):
        raise ValueError(f"binary: an odd group other than 1 Cu cannot be common centroid (got {binary!r})")
    if len(odd) not in (0, 2):
        raise ValueError(f"binary and termination: the 1-Cu groups must come as a pair (got {len(odd)})")
    if sides not in (1, 2):
        raise ValueError(f"sides must be 1 or 2 (got {sides!r})")
    for name, value in (("unit_w_um", unit_w_um), ("unit_l_um", unit_l_um)):
        if not (isinstance(value, (int, float)) and math.isfinite(value)) or value < MIM_MIN_UM:
            raise ValueError(f"{name} must be at least the PDK's {MIM_MIN_UM} um (got {value!r})")
    if rows is not None and (not isinstance(rows, int) or rows < 1):
        raise ValueError(f"rows must be a whole number of at least 1 (got {rows!r})")


def choose_rows(total_cu: int, unary_cu: int) -> int:
    """Rows of one side: unary_cu / 2 if the column count is even, else the nearest square."""
    if total_cu % (unary_cu // 2) == 0 and (total_cu // (unary_cu // 2)) % 2 == 0:
        return unary_cu // 2
    best = None
    for r in range(1, total_cu + 1):
        if total_cu % r == 0 and (total_cu // r) % 2 == 0:
            score = abs(r - math.sqrt(total_cu / 2))
            if best is None or score < best[0]:
                best = (score, r)
    if best is None:
        raise ValueError(f"no grid with an even column count holds {total_cu} Cu")
    return best[1]


# ---- placement --------------------------------------------------------------

def outside_in(count: int) -> list[int]:
    """0, count-1, 1, count-2, ...: indices from both ends toward the middle."""
    order = []
    low, high = 0, count - 1
    while low <= high:
        order.append(low)
        if high != low:
            order.append(high)
        low, high = low + 1, high - 1
    return order


def place(n_unary: int = 7, unary_cu: int = 16, binary: tuple[int, ...] = (8, 4, 2, 1),
          termination: bool = True, rows: int | None = None) -> list[list[str]]:
    """Group of each unit of one side, grid[row][column], row 0 the southern row."""
    groups = group_names(n_unary, tuple(binary), termination)
    counts = [(g, unary_cu if cu is None else cu) for g, cu in groups]
    total = sum(n for _, n in counts)
    row_count = rows if rows is not None else choose_rows(total, unary_cu)
    if total % row_count or (total // row_count) % 2:
        raise ValueError(f"rows: {row_count} rows do not give an even column count for {total} Cu")
    column_count = total // row_count

    # point-symmetric pairs, western half, outer columns and rows first
    slots = [(r, c) for c in range(column_count // 2) for r in outside_in(row_count)]
    grid = [[""] * column_count for _ in range(row_count)]
    k = 0
    singles = [g for g, n in counts if n == 1]
    for g, n in counts:
        if n == 1:
            continue
        for _ in range(n // 2):
            r, c = slots[k]
            grid[r][c] = g
            grid[row_count - 1 - r][column_count - 1 - c] = g
            k += 1

    # the two 1-Cu groups share the last pair, next to the centre
    if singles:
        r, c = slots[k]
        grid[r][c] = singles[0]
        grid[row_count - 1 - r][column_count - 1 - c] = singles[1]
        k += 1
    assert k == len(slots)
    return grid


def centroid_error(grid: list[list[str]]) -> dict[str, tuple[float, float]]:
    """Each group's centroid less the side's centre, in unit pitches."""
    row_count, column_count = len(grid), len(grid[0])
    sums: dict[str, list[float]] = {}
    for r in range(row_count):
        for c in range(column_count):
            s = sums.setdefault(grid[r][c], [0.0, 0.0, 0])
            s[0] += c - (column_count - 1) / 2
            s[1] += r - (row_count - 1) / 2
            s[2] += 1
    return {g: (s[0] / s[2], s[1] / s[2]) for g, s in sums.items()}


def centroid_offset_um(grid: list[list[str]], pitch_um: tuple[float, float]) -> dict[str, float]:
    """Distance of each group's centroid from the side's centre, in um."""
    return {g: round(math.hypot(dx * pitch_um[0], dy * pitch_um[1]), 3)
            for g, (dx, dy) in centroid_error(grid).items()}


# ---- drawing ----------------------------------------------------------------

def draw(name: str, out_dir: Path | str, *, n_unary: int = 7, unary_cu: int = 16,
         binary: tuple[int, ...] = (8, 4, 2, 1), termination: bool = True, sides: int = 2,
         unit_w_um: float = 2.0, unit_l_um: float = 2.0, rows: int | None = None) -> CapArray:
    """Draw array `name` into out_dir: NAME.gds, NAME.spice, NAME.sym and NAME.json."""
    binary = tuple(binary)
    check_arguments(n_unary, unary_cu, binary, termination, sides, unit_w_um, unit_l_um, rows)
    grid = place(n_unary, unary_cu, binary, termination, rows)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    w, l = pdk.snap_um(unit_w_um), pdk.snap_um(unit_l_um)
    row_count, column_count = len(grid), len(grid[0])
    groups = [g for g, _ in group_names(n_unary, binary, termination)]

    # buses of each column, in group order
    column_groups = [[g for g in groups if any(grid[r][c] == g for r in range(row_count))]
                     for c in range(column_count)]
    bus_count = max(len(x) for x in column_groups)
    pad2 = geo.via_min_um("met2", "met3")
    pad1 = geo.via_min_um("met1", "met2")
    margin = max(PLATE_MARGIN_UM, pdk.snap_um(((bus_count - 1) * BUS_PITCH_UM + pad2 - w) / 2 + 0.05))
    plate = (-margin, -PLATE_STRIP_UM, w + margin, l + PLATE_MARGIN_UM)
    pitch_x = pdk.snap_um(plate[2] - plate[0] + PLATE_SPACE_UM)
    pitch_y = pdk.snap_um(plate[3] - plate[1] + PLATE_SPACE_UM)

    # unit cell, painted by Magic
    unit_name = f"{name}_mim_{int(w * 1000)}x{int(l * 1000)}"
    unit_gds = magic.draw_mim_unit(unit_name, w, l, plate, CONTACT_INSET_UM, out_dir / "magic" / unit_name)
    layout = db.Layout()
    layout.dbu = pdk.DBU_UM
    layout.read(str(unit_gds))
    unit = layout.cell(unit_name)
    if unit is None:
        raise magic.MagicError(f"{unit_gds} holds no cell {unit_name}")
    top = layout.create_cell(name)

    # full grid: a ring of dummy columns and rows around the active units
    full_columns = sides * column_count + 2
    full_rows = row_count + 2
    extra_x = INNER_GAP_UM - PLATE_SPACE_UM if sides == 2 else 0.0

    def origin(i: int, j: int) -> tuple[float, float]:
        shift = extra_x if i > column_count else 0.0
        return (pdk.snap_um(i * pitch_x + shift), pdk.snap_um(j * pitch_y))

    def full_column(s: int, c: int) -> int:
        return 1 + c if s == 0 else 1 + column_count + (column_count - 1 - c)

    side_names = ["P", "N"] if sides == 2 else [""]
    top_names = ["TOPP", "TOPN"] if sides == 2 else ["TOP"]

    def port(s: int, g: str) -> str:
        return f"B{side_names[s]}_{g}"

    top_metal4 = [db.Region() for _ in range(sides)]
    plates: dict[str, db.Region] = {}

    # units
    units = []
    for j in range(full_rows):
        for i in range(full_columns):
            x, y = origin(i, j)
            top.insert(db.CellInstArray(unit.cell_index(), db.Trans(geo.um(x), geo.um(y))))
            if j in (0, full_rows - 1) or i in (0, full_columns - 1):
                units.append({"col": i, "row": j, "net": "VSS", "top": "VSS"})
                continue
            s = 0 if i <= column_count else 1
            c = (i - 1) if s == 0 else (column_count - 1 - (i - 1 - column_count))
            g = grid[j - 1][c]
            units.append({"col": i, "row": j, "net": port(s, g), "top": top_names[s], "group": g, "side": s})
            plates.setdefault(port(s, g), db.Region()).insert(
                db.Box(geo.um(x + plate[0]), geo.um(y + plate[1]), geo.um(x + plate[2]), geo.um(y + plate[3])))

    # dummy ring: one met3 plate, gaps between dummies included
    x_low, y_low = origin(0, 0)
    x_high, y_high = origin(full_columns - 1, full_rows - 1)
    ring_outer = (x_low + plate[0], y_low + plate[1], x_high + plate[2], y_high + plate[3])
    inner_x1 = origin(1, 0)[0] + plate[0] - PLATE_SPACE_UM
    inner_x2 = origin(full_columns - 2, 0)[0] + plate[2] + PLATE_SPACE_UM
    inner_y1 = origin(0, 1)[1] + plate[1] - PLATE_SPACE_UM
    inner_y2 = origin(0, full_rows - 2)[1] + plate[3] + PLATE_SPACE_UM
    ring = db.Region(db.Box(*(geo.um(v) for v in ring_outer))) - db.Region(
        db.Box(geo.um(inner_x1), geo.um(inner_y1), geo.um(inner_x2), geo.um(inner_y2)))
    top.shapes(geo.layer(layout, "met3")).insert(ring)

    # dummy ties: top contact to the ring through via3 south of the capm
    for u in units:
        if u["net"] != "VSS":
            continue
        x, y = origin(u["col"], u["row"])
        cx = x + w / 2
        geo.via(top, "met3", "met4", cx - TIE_W_UM / 2 + 0.01, y + TIE_VIA_Y_UM - 0.19,
                cx + TIE_W_UM / 2 - 0.01, y + TIE_VIA_Y_UM + 0.19)
        geo.box(top, "met4", cx - TIE_W_UM / 2, y + TIE_VIA_Y_UM - 0.19, cx + TIE_W_UM / 2,
                y + CONTACT_INSET_UM + 0.1)
    geo.label(top, "met3", "VSS", ring_outer[0] + 0.2, (ring_outer[1] + ring_outer[3]) / 2)

    # top plates: straps along rows, spines on the inner edge
    y_north = ring_outer[3] + NORTH_STUB_UM
    spine_x = []
    for s in range(sides):
        columns = [full_column(s, c) for c in range(column_count)]
        west, east = min(columns), max(columns)
        x1 = origin(west, 0)[0] + plate[0]
        x2 = origin(east, 0)[0] + plate[2]
        if s == 0:
            x_spine = x2 + SPINE_INSET_UM + SPINE_W_UM / 2
            strap_x = (x1, x_spine + SPINE_W_UM / 2)
        else:
            x_spine = x1 - SPINE_INSET_UM - SPINE_W_UM / 2
            strap_x = (x_spine - SPINE_W_UM / 2, x2)
        spine_x.append(x_spine)
        rows_y = []
        for j in range(1, full_rows - 1):
            yc = origin(0, j)[1] + l / 2
            rows_y.append(yc)
            top_metal4[s].insert(geo.hwire(top, "met4", strap_x[0], strap_x[1], yc, STRAP_W_UM))
        top_metal4[s].insert(geo.vwire(top, "met4", x_spine, min(rows_y) - STRAP_W_UM / 2, y_north, SPINE_W_UM))
        geo.label(top, "met4", top_names[s], x_spine, y_north - 0.2)

        # unit contacts belong to the top net too
        for u in units:
            if u.get("side") == s:
                x, y = origin(u["col"], u["row"])
                top_metal4[s].insert(db.Box(
                    geo.um(x + CONTACT_INSET_UM - 0.005), geo.um(y + CONTACT_INSET_UM - 0.005),
                    geo.um(x + w - CONTACT_INSET_UM + 0.005), geo.um(y + l - CONTACT_INSET_UM + 0.005)))

    # VSS shield between the spines, tied to the ring's north and south rows
    if sides == 2:
        x_shield = (spine_x[0] + spine_x[1]) / 2
        y_south_tie = (ring_outer[1] + inner_y1) / 2
        y_north_tie = (inner_y2 + ring_outer[3]) / 2
        geo.vwire(top, "met4", x_shield, y_south_tie - SHIELD_W_UM / 2, y_north, SHIELD_W_UM)
        for y_tie in (y_south_tie, y_north_tie):
            geo.via(top, "met3", "met4", x_shield - SHIELD_W_UM / 2, y_tie - SHIELD_W_UM / 2,
                    x_shield + SHIELD_W_UM / 2, y_tie + SHIELD_W_UM / 2)

    # bottom plates: buses, vias, one track a group, mirrored between halves
    track_y = {g: ring_outer[1] - SOUTH_GAP_UM - k * TRACK_PITCH_UM for k, g in enumerate(groups)}
    y_port = min(track_y.values()) - PORT_STUB_UM
    buses: dict[str, list[float]] = {}
    wires: dict[str, dict[str, db.Region]] = {}

    def square(x_um: float, y_um: float, side_um: float) -> db.Box:
        return db.Box(geo.um(x_um - side_um / 2), geo.um(y_um - side_um / 2),
                      geo.um(x_um + side_um / 2), geo.um(y_um + side_um / 2))

    for s in range(sides):
        sense = 1 if s == 0 else -1
        for c in range(column_count):
            xc = origin(full_column(s, c), 0)[0] + w / 2
            present = column_groups[c]
            for k, g in enumerate(present):
                bx = pdk.snap_um(xc + (k - (len(present) - 1) / 2) * BUS_PITCH_UM * sense)
                rows_here = [j + 1 for j in range(row_count) if grid[j][c] == g]
                y_top = origin(0, max(rows_here))[1] + VIA2_Y_UM + pad2 / 2
                wire = wires.setdefault(port(s, g), {"met1": db.Region(), "met2": db.Region()})
                for j in rows_here:
                    y_via = origin(0, j)[1] + VIA2_Y_UM
                    geo.via_stack(top, "met2", "met3", bx, y_via)
                    wire["met2"].insert(square(bx, y_via, pad2))
                wire["met2"].insert(geo.vwire(top, "met2", bx, track_y[g] - pad1 / 2, y_top, BUS_W_UM))
                geo.via_stack(top, "met1", "met2", bx, track_y[g])
                wire["met1"].insert(square(bx, track_y[g], pad1))
                buses.setdefault(port(s, g), []).append(bx)
    for s in range(sides):
        for g in groups:
            xs = buses[port(s, g)]
            wire = wires[port(s, g)]
            wire["met1"].insert(geo.hwire(top, "met1", min(xs) - pad1 / 2, max(xs) + pad1 / 2, track_y[g], TRACK_W_UM))
            x_port = min(xs) if s == 0 else max(xs)
            wire["met2"].insert(geo.vwire(top, "met2", x_port, y_port, track_y[g], BUS_W_UM))
            geo.label(top, "met2", port(s, g), x_port, y_port + 0.1)

    gds = out_dir / f"{name}.gds"
    layout.write(str(gds))

    # prediction and metadata
    net_order = [port(s, g) for s in range(sides) for g in groups]
    ports = top_names + net_order + ["VSS"]
    drawn = {m: db.Region(top.begin_shapes_rec(geo.layer(layout, m))).merged()
             for m in ("met1", "met2", "met3", "met4")}
    predicted = predict_group_cap_ff(units, w, l, plates, wires, top_metal4, drawn)
    bbox = top.dbbox()
    meta = {
        "generated_by": "gimcap.primitives.caparray.draw",
        "cell": name,
        "arguments": {"n_unary": n_unary, "unary_cu": unary_cu, "binary": list(binary),
                      "termination": termination, "sides": sides, "unit_w_um": w, "unit_l_um": l,
                      "rows": row_count},
        "ports": ports,
        "top_nets": top_names,
        "groups": {port(s, g): {"top": top_names[s], "cu": sum(1 for r in grid for x in r if x == g)}
                   for s in range(sides) for g in groups},
        "grid_side0": grid,
        "pitch_um": [pitch_x, pitch_y],
        "centroid_offset_um": centroid_offset_um(grid, (pitch_x, pitch_y)),
        "unit_cap_ff": pdk.mim_cap_ff(w, l),
        "predicted_group_cap_ff": predicted,
        "width_um": round(bbox.width(), 3),
        "height_um": round(bbox.height(), 3),
        "dummies": sum(1 for u in units if u["net"] == "VSS"),
        "layout_rule": {
            "mos_rows": [],
            "mim_arrays": [{"name": "array", "matched_um": [
                origin(1, 1)[0], origin(1, 1)[1],
                pdk.snap_um(origin(full_columns - 2, 0)[0] + w), pdk.snap_um(origin(0, full_rows - 2)[1] + l)]}],
        },
    }
    spice = netlist(name, ports, units, w, l)
    symbol = xschem_symbol(name, ports)
    (out_dir / f"{name}.spice").write_text(spice)
    (out_dir / f"{name}.sym").write_text(symbol)
    (out_dir / f"{name}.json").write_text(json.dumps(meta, indent=1) + "\n")
    return CapArray(name, gds, spice, symbol, meta)


# ---- prediction -------------------------------------------------------------

def predict_group_cap_ff(units, w_um, l_um, plates, wires, top_metal4, drawn) -> dict[str, dict]:
    """Each group's capacitance to its top plate: MIM model plus wiring, by metal."""
    out: dict[str, dict] = {}
    for net, region in plates.items():
        s = next(u["side"] for u in units if u["net"] == net)
        n = sum(1 for u in units if u["net"] == net)
        mim_ff = n * pdk.mim_cap_ff(w_um, l_um)
        lower = {"met3": region, "met2": wires[net]["met2"], "met1": wires[net]["met1"]}
        wiring = {}
        for k, metal in enumerate(("met3", "met2", "met1")):
            between = db.Region()
            for inner in ("met3", "met2")[:k]:
                between += drawn[inner]
            wiring[metal] = parasitics.coupling_ff(
                top_metal4[s], lower[metal], "met4", metal, pdk.DBU_UM,
                upper_all=drawn["met4"], lower_all=drawn[metal], between=between)["total_ff"]
        routing_ff = sum(wiring.values())
        out[net] = {"mim_ff": round(mim_ff, 5), "routing_ff": round(routing_ff, 5),
                    "routing_by_metal_ff": {m: round(v, 5) for m, v in wiring.items()},
                    "total_ff": round(mim_ff + routing_ff, 5)}
    return out


# ---- views ------------------------------------------------------------------

def netlist(name: str, ports: list[str], units: list[dict], w_um: float, l_um: float) -> str:
    """SPICE subcircuit: one cap_mim_m3_1 a unit, top plate first, dummies on VSS."""
    lines = views.spice_banner(name, "gimcap.primitives.caparray.draw") + [f".subckt {name} {' '.join(ports)}"]
    k = 0
    for u in sorted(units, key=lambda u: (u["net"] == "VSS", u["row"], u["col"])):
        prefix = "XD" if u["net"] == "VSS" else "XC"
        lines.append(f"{prefix}{k} {u['top']} {u['net']} sky130_fd_pr__cap_mim_m3_1 w={w_um} l={l_um}")
        k += 1
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def xschem_symbol(name: str, ports: list[str]) -> str:
    """Box symbol, pins in port order (the order xschem netlists them in)."""
    west = [p for p in ports if p.startswith("TOP")] + ["VSS"]
    return views.box_symbol(name, ports, west, "gimcap.primitives.caparray.draw")
