# ----------------------------------------------------------------------------
# mos.py: MOS units from Magic's generator, placed and routed in rows
# ----------------------------------------------------------------------------

from __future__ import annotations

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .. import geometry as geo
from .. import magic, pdk, views
from . import guardring

# ---- devices ---------------------------------------------------------------

# device -> ring kind and the rail its body and dummies sit on
DEVICES = {
    "nfet_01v8": {"ring": "p", "rail": "VSS"},
    "pfet_01v8": {"ring": "n", "rail": "VDD"},
}

W_MIN_UM = 0.42    # generator's wmin
L_MIN_UM = 0.26    # generator's min_allc: shorter gates get contacts at alternate ends
FINGERS  = 2       # gates of one unit, sharing its drain

# ---- dimensions ------------------------------------------------------------

UNIT_SPACE_UM  = 0.27   # diffusion to diffusion between units (difftap.3)
ROW_SPACE_UM   = 0.4    # unit box to unit box between rows (npc spacing 0.27)
TRACK_W_UM     = 0.26   # met2 track: via1 0.15 + 2 x 0.055 (m2.4)
TRACK_PITCH_UM = 0.46   # a via2 pad (0.37) beside a track keeps 0.14 (m2.2)
VIA1_UM        = 0.15
VIA1_END_UM    = 0.085  # via.5a and m2.5, on the long sides of a pad
VIA1_SIDE_UM   = 0.055  # via.4a and m2.4
BAR_H_UM       = 0.26   # met1 gate bar over the generator's gate pads
STRIPE_HALF_UM = 0.115  # half the generator's 0.23 um met1 stripe
TRUNK_W_UM     = 0.4    # met3 trunk that holds a via2 pad (0.37)
TRUNK_PITCH_UM = 0.8    # 0.4 between trunks (m3.2 asks 0.3)
TRUNK_GAP_UM   = 0.6    # unit box to the first trunk
RING_GRIP_UM   = 0.1    # ties and rail vias reach this far into the ring's met1
GATE_PAD_OFFSET_UM = 0.275  # finger's end to its gate pad's centre, nfet_01v8 (pfet_01v8 0.32)


def check_device(device: object) -> str:
    if device not in DEVICES:
        raise ValueError(f"device must be one of {', '.join(DEVICES)} (got {device!r})")
    return device


def check_size(name: str, value: object, lowest: float) -> float:
    """A finite size in um on the 5 nm grid, at least `lowest`."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} must be a size in um (got {value!r})")
    if value < lowest - 1e-9:
        raise ValueError(f"{name} must be at least {lowest} um (got {value!r})")
    if abs(pdk.snap_um(value) - value) > 1e-9:
        raise ValueError(f"{name} must lie on the 5 nm grid (got {value!r})")
    return pdk.snap_um(value)


def check_count(name: str, value: object, lowest: int = 1) -> int:
    if isinstance(value, bool) or not isinstance(value, int) or value < lowest:
        raise ValueError(f"{name} must be a whole number of at least {lowest} (got {value!r})")
    return value


def check_fingers(name: str, w_um: object, fingers: int, tracks: int) -> float:
    """The finger width of w_um in `fingers` fingers; ValueError naming `name` if it can't hold `tracks`."""
    w_um = check_size(name, w_um, W_MIN_UM)
    finger_um = w_um / fingers
    lowest = max(W_MIN_UM, finger_w_min_um(tracks))
    if finger_um < lowest - 1e-9:
        raise ValueError(f"{name}: {w_um} um in {fingers} fingers gives {finger_um:.3f} um a finger, "
                         f"under the {lowest} um that holds the {tracks} tracks")
    if abs(pdk.snap_um(finger_um) - finger_um) > 1e-9:
        raise ValueError(f"{name}: {w_um} um in {fingers} fingers is off the 5 nm grid")
    return pdk.snap_um(finger_um)


def finger_w_min_um(tracks: int) -> float:
    """Narrowest finger whose drain and source stripes hold `tracks` met2 tracks."""
    # Vias on the stripe keep 0.085 um of met1 past the cut, and the gate track
    # keeps a full pitch to the nearest data track.
    span_um = (tracks - 1) * TRACK_PITCH_UM
    width_um = max(span_um + VIA1_UM + 2 * VIA1_END_UM, span_um + 2 * (TRACK_PITCH_UM - GATE_PAD_OFFSET_UM))
    return pdk.snap_um(math.ceil(width_um / pdk.GRID_UM - 1e-6) * pdk.GRID_UM)


# ---- unit ------------------------------------------------------------------

@dataclass
class UnitShape:
    """One unit as Magic drew it, in its own um (origin at its centre)."""
    cell: str
    gds: Path
    box_um: tuple[float, float, float, float]
    diff_um: tuple[float, float, float, float]
    stripes_x_um: list[float]                       # source, drain, source
    stripe_y_um: tuple[float, float]
    pads_um: dict[str, list[tuple[float, float, float, float]]]  # "top", "bottom"


def unit_tcl(cell: str, device: str, w_um: float, l_um: float, fingers: int = FINGERS) -> str:
    return f"""
snap internal
load {cell}
box values 0 0 0 0

# unit: {fingers} fingers, no guard ring
set p [sky130::sky130_fd_pr__{device}_defaults]
dict set p w {w_um}
dict set p l {l_um}
dict set p nf {fingers}
dict set p guard 0
sky130::sky130_fd_pr__{device}_draw $p
save {cell}
gds write {cell}_drawn.gds
"""


def bars_tcl(cell: str, drawn: Path, bars_um: list[tuple[float, float, float, float]]) -> str:
    """Tcl that joins the gate pads at each end with met1, then checks the unit."""
    # The generator's pads alone miss met1.6 (minimum area) at short gates.
    paint = "\n".join(f"box {x1}um {y1}um {x2}um {y2}um\npaint m1" for x1, y1, x2, y2 in bars_um)
    return f"""
snap internal
load {drawn}

# gate bars
{paint}
{magic.drc_and_write_tcl(cell)}"""


def _boxes_um(cell: db.Cell, name: str) -> list[tuple[float, float, float, float]]:
    region = db.Region(cell.begin_shapes_rec(geo.layer(cell.layout(), name))).merged()
    return [(b.left * pdk.DBU_UM, b.bottom * pdk.DBU_UM, b.right * pdk.DBU_UM, b.top * pdk.DBU_UM)
            for b in (polygon.bbox() for polygon in region.each())]


def _unit_shape(cell: str, gds: Path) -> UnitShape:
    layout = db.Layout()
    layout.read(str(gds))
    unit = layout.cell(cell)
    if unit is None:
        raise magic.MagicError(f"{gds} holds no cell {cell}")

    # diffusion, stripes over it, gate pads beyond it
    diffs = _boxes_um(unit, "diff")
    if len(diffs) != 1:
        raise magic.MagicError(f"{cell}: {len(diffs)} diffusion shapes, one expected")
    diff = diffs[0]
    stripes, pads = [], {"top": [], "bottom": []}
    for b in _boxes_um(unit, "met1"):
        if b[1] >= diff[3] - 1e-6:
            pads["top"].append(b)
        elif b[3] <= diff[1] + 1e-6:
            pads["bottom"].append(b)
        else:
            stripes.append(b)
    stripes.sort()
    if len(stripes) != FINGERS + 1 or not pads["top"] or not pads["bottom"]:
        raise magic.MagicError(f"{cell}: met1 is not {FINGERS + 1} stripes with gate pads at each end")
    bbox = unit.dbbox()
    return UnitShape(cell=cell, gds=gds, box_um=(bbox.left, bbox.bottom, bbox.right, bbox.top), diff_um=diff,
                     stripes_x_um=[(b[0] + b[2]) / 2 for b in stripes],
                     stripe_y_um=(max(b[1] for b in stripes), min(b[3] for b in stripes)),
                     pads_um={k: sorted(v) for k, v in pads.items()})


def draw_unit(cell: str, device: str, w_um: float, l_um: float, run_dir: Path | str) -> UnitShape:
    """One two-finger unit drawn by the PDK's generator, gate pads joined, DRC clean in Magic."""
    run_dir = Path(run_dir)
    magic.run(unit_tcl(cell, device, w_um, l_um), run_dir / "draw", writes=(f"{cell}_drawn.gds",))
    drawn = _unit_shape(cell, run_dir / "draw" / f"{cell}_drawn.gds")
    if any(len(pads) != FINGERS for pads in drawn.pads_um.values()):
        raise magic.MagicError(f"{cell}: the generator drew no gate pad on each finger at each end")
    bars = [(pads[0][0], pads[0][1], pads[-1][2], pads[-1][3]) for pads in drawn.pads_um.values()]
    joined = run_dir / "join"
    output = magic.run(bars_tcl(cell, (run_dir / "draw" / cell).resolve(), bars), joined, writes=(f"{cell}.gds",))
    errors = magic.drc_count(output)
    if errors:
        raise magic.MagicError(f"Magic finds {errors} DRC errors in the unit {cell} (see {joined}/magic.log)")
    return _unit_shape(cell, joined / f"{cell}.gds")


# ---- plan ------------------------------------------------------------------

@dataclass
class Unit:
    """One placed unit: its device, finger size and nets."""
    role: str          # "A", "B", "R", "O", ...; "D" for a dummy
    device: str
    w_um: float        # one finger
    l_um: float
    gate: str = ""
    drain: str = ""
    source: str = ""
    gate_side: str = "top"

    @property
    def dummy(self) -> bool:
        return self.role == "D"


@dataclass
class Row:
    name: str
    units: list[Unit]                            # west to east, end dummies included
    tracks: list[str] = field(default_factory=list)  # data tracks, north to south
    dummy: bool = False                          # a whole row of dummies


@dataclass
class MosArray:
    name: str
    gds: Path
    spice: str
    symbol: str
    meta: dict


def dummy_row(name: str, device: str, w_um: float, l_um: float, columns: int) -> Row:
    return Row(name, [Unit("D", device, w_um, l_um) for _ in range(columns)], dummy=True)


def with_end_dummies(units: list[Unit]) -> list[Unit]:
    first, last = units[0], units[-1]
    return ([Unit("D", first.device, first.w_um, first.l_um)] + units
            + [Unit("D", last.device, last.w_um, last.l_um)])


# ---- drawing ---------------------------------------------------------------

def _via1(cell: db.Cell, x_um: float, y_um: float, vertical: bool) -> None:
    """via1 with met1 long along the stripe (vertical) or the bar, met2 long along x."""
    half_cut = VIA1_UM / 2
    long_um, short_um = half_cut + VIA1_END_UM, half_cut + VIA1_SIDE_UM
    if vertical:
        geo.box(cell, "met1", x_um - short_um, y_um - long_um, x_um + short_um, y_um + long_um)
    else:
        geo.box(cell, "met1", x_um - long_um, y_um - short_um, x_um + long_um, y_um + short_um)
    geo.box(cell, "met2", x_um - long_um, y_um - short_um, x_um + long_um, y_um + short_um)
    geo.box(cell, "via1", x_um - half_cut, y_um - half_cut, x_um + half_cut, y_um + half_cut)


def row_pitch_um(matched: list, tracks: int, track_pitch_um: float) -> float:
    """A row's track pitch: up to track_pitch_um, as far apart as its narrowest finger's stripes
    hold the vias and its gate tracks keep the least pitch; never under the least pitch."""
    reach = VIA1_UM / 2 + VIA1_END_UM
    stripe_room = min(min(shape.stripe_y_um[1], -shape.stripe_y_um[0]) for _, shape, _ in matched)
    bar_room = min(abs(shape.pads_um[unit.gate_side][0][1] + shape.pads_um[unit.gate_side][0][3]) / 2
                   for unit, shape, _ in matched)
    room = 2 * min(stripe_room - reach, bar_room - TRACK_PITCH_UM) / max(tracks - 1, 1)
    return max(TRACK_PITCH_UM, min(track_pitch_um, math.floor(room / pdk.GRID_UM + 1e-6) * pdk.GRID_UM))


def draw_array(name: str, out_dir: Path | str, device: str, rows: list[Row], west: list[str],
               east: list[str], ports: list[str], ring_width_um: float, dummy_rows: tuple[str, ...],
               generator: str, arguments: dict, track_pitch_um: float = TRACK_PITCH_UM,
               trunk_pitch_um: float = TRUNK_PITCH_UM) -> MosArray:
    """Place and route `rows` (south to north) in a guard ring; write NAME.gds, .spice, .sym, .json.

    dummy_rows declares the dummy rows ("below", "above") that the layout rule
    looks for around the matched rows. Wider track and trunk pitches than the
    least trade area for less coupling between the nets.
    """
    if track_pitch_um < TRACK_PITCH_UM - 1e-9 or trunk_pitch_um < TRUNK_PITCH_UM - 1e-9:
        raise ValueError(f"pitches must be at least {TRACK_PITCH_UM} um (tracks) and {TRUNK_PITCH_UM} um "
                         f"(trunks); got {track_pitch_um} and {trunk_pitch_um}")
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    rail = DEVICES[device]["rail"]
    columns = len(rows[0].units)
    if any(len(row.units) != columns for row in rows):
        raise ValueError("rows: every row must hold the same number of units")

    # units, one Magic run a size
    layout = db.Layout()
    layout.dbu = pdk.DBU_UM
    shapes: dict[tuple, UnitShape] = {}
    cells: dict[tuple, db.Cell] = {}
    for row in rows:
        for unit in row.units:
            key = (unit.device, unit.w_um, unit.l_um)
            if key in shapes:
                continue
            cell_name = f"{name}_{unit.device}_w{round(unit.w_um * 1000)}_l{round(unit.l_um * 1000)}"
            shapes[key] = draw_unit(cell_name, unit.device, unit.w_um, unit.l_um, out_dir / "magic" / cell_name)
            layout.read(str(shapes[key].gds))
            cells[key] = layout.cell(cell_name)
    top = layout.create_cell(name)

    # column pitch from the widest diffusion, row pitch from each row's tallest unit
    pitch_x = pdk.snap_um(max(s.diff_um[2] - s.diff_um[0] for s in shapes.values()) + UNIT_SPACE_UM)
    heights = [max(shapes[(u.device, u.w_um, u.l_um)].box_um[3] - shapes[(u.device, u.w_um, u.l_um)].box_um[1]
                   for u in row.units) for row in rows]
    row_y = [0.0]
    for r in range(1, len(rows)):
        row_y.append(pdk.snap_um(row_y[-1] + heights[r - 1] / 2 + ROW_SPACE_UM + heights[r] / 2))
    column_x = [pdk.snap_um(c * pitch_x) for c in range(columns)]

    placed = []  # (row index, column, unit, shape, x, y)
    for r, row in enumerate(rows):
        for c, unit in enumerate(row.units):
            key = (unit.device, unit.w_um, unit.l_um)
            top.insert(db.CellInstArray(cells[key].cell_index(), db.Trans(geo.um(column_x[c]), geo.um(row_y[r]))))
            placed.append((r, c, unit, shapes[key], column_x[c], row_y[r]))
    array_x = (column_x[0] - pitch_x / 2, column_x[-1] + pitch_x / 2)

    # one implant box over all units: the units' own boxes stand closer than nsdm.1 and psdm.1 allow
    for implant in ("nsdm", "psdm"):
        region = db.Region(top.begin_shapes_rec(geo.layer(layout, implant)))
        if not region.is_empty():
            top.shapes(geo.layer(layout, implant)).insert(region.bbox())

    # trunk positions, inner to outer
    trunk_x: dict[str, list[float]] = {}
    for side, nets in ((-1, west), (1, east)):
        edge = array_x[0] if side < 0 else array_x[1]
        for i, net in enumerate(nets):
            trunk_x.setdefault(net, []).append(pdk.snap_um(edge + side * (TRUNK_GAP_UM + TRUNK_W_UM / 2
                                                                          + i * trunk_pitch_um)))

    # tracks of each matched row
    track_points: dict[tuple[int, str, float], list[float]] = {}  # (row, net, y) -> x of vias
    gate_tracks: dict[tuple[int, str], tuple[str, float]] = {}
    for r, row in enumerate(rows):
        if row.dummy:
            continue
        units_here = [(unit, shape, x) for (rr, _, unit, shape, x, _) in placed if rr == r]
        matched = [(unit, shape, x) for unit, shape, x in units_here if not unit.dummy]
        shape0 = matched[0][1]
        stripe_low, stripe_high = shape0.stripe_y_um
        pitch = row_pitch_um(matched, len(row.tracks), track_pitch_um)
        span = (len(row.tracks) - 1) * pitch
        track_y = {net: pdk.snap_um(row_y[r] + span / 2 - i * pitch) for i, net in enumerate(row.tracks)}
        if span / 2 + VIA1_UM / 2 + VIA1_END_UM > min(stripe_high, -stripe_low) + 1e-6:
            raise ValueError(f"w_um: fingers of {matched[0][0].w_um} um in row {row.name} cannot hold "
                             f"{len(row.tracks)} tracks (at least {finger_w_min_um(len(row.tracks))} um)")

        for unit, shape, x in matched:
            # gate bar and its track
            pads = shape.pads_um[unit.gate_side]
            bar_y = row_y[r] + (pads[0][1] + pads[0][3]) / 2
            geo.box(top, "met1", x + pads[0][0], bar_y - BAR_H_UM / 2, x + pads[-1][2], bar_y + BAR_H_UM / 2)
            _via1(top, x, bar_y, vertical=False)
            previous = gate_tracks.setdefault((r, unit.gate_side), (unit.gate, bar_y))
            if previous != (unit.gate, bar_y):
                raise ValueError(f"row {row.name}: two gate nets on its {unit.gate_side} track")
            track_points.setdefault((r, unit.gate, bar_y), []).append(x)
            nearest = min(abs(y - bar_y) for y in track_y.values())
            if nearest < TRACK_PITCH_UM - 1e-6:
                raise ValueError(f"w_um: fingers of {unit.w_um} um in row {row.name} leave the gate track "
                                 f"{nearest:.3f} um from a data track "
                                 f"(at least {finger_w_min_um(len(row.tracks))} um)")

            # drain and source stripes
            for k, stripe_x in enumerate(shape.stripes_x_um):
                net = unit.drain if k % 2 else unit.source
                if net not in track_y:
                    raise ValueError(f"row {row.name}: net {net} has no track")
                _via1(top, x + stripe_x, track_y[net], vertical=True)
                track_points.setdefault((r, net, track_y[net]), []).append(x + stripe_x)

    # tracks over the whole matched row and on to their trunks, via2 at each trunk
    trunk_y: dict[str, list[float]] = {}
    rail_tracks = []
    row_span: dict[int, list[float]] = {}
    for (r, _, _), xs in track_points.items():
        row_span.setdefault(r, []).extend(xs)
    for (r, net, y), xs in sorted(track_points.items()):
        ends = [min(row_span[r]), max(row_span[r])] + trunk_x.get(net, [])
        if net == rail:
            rail_tracks.append(y)
            continue
        geo.hwire(top, "met2", min(ends) - VIA1_UM / 2 - VIA1_END_UM, max(ends) + VIA1_UM / 2 + VIA1_END_UM,
                  y, TRACK_W_UM)
        for x in trunk_x.get(net, []):
            geo.via_stack(top, "met2", "met3", x, y)
            trunk_y.setdefault(net, []).append(y)

    # trunks over the matched rows' boxes, port labels at the northern end
    matched_rows = [r for r, row in enumerate(rows) if not row.dummy]
    base_y = pdk.snap_um(row_y[matched_rows[0]] - heights[matched_rows[0]] / 2)
    label_y = pdk.snap_um(row_y[matched_rows[-1]] + heights[matched_rows[-1]] / 2)
    for net, xs in trunk_x.items():
        if net not in trunk_y:
            raise ValueError(f"trunk {net} joins no track")
        for x in xs:
            geo.vwire(top, "met3", x, base_y, label_y, TRUNK_W_UM)
        if net in ports:
            geo.label(top, "met3", net, xs[0], label_y - TRUNK_W_UM / 2)

    # dummies: all met1 of a unit joined into one plate on the rail
    plates = []
    for r, c, unit, shape, x, y in placed:
        if not unit.dummy:
            continue
        low = min(p[1] for p in shape.pads_um["bottom"])
        high = max(p[3] for p in shape.pads_um["top"])
        x1 = min(shape.stripes_x_um) - STRIPE_HALF_UM
        x2 = max(shape.stripes_x_um) + STRIPE_HALF_UM
        plates.append((r, c, geo.box(top, "met1", x + x1, y + low, x + x2, y + high)))
    for r, row in enumerate(rows):
        if row.dummy:
            row_plates = [b for rr, _, b in plates if rr == r]
            geo.box(top, "met1", row_plates[0].left * pdk.DBU_UM, min(b.bottom for b in row_plates) * pdk.DBU_UM,
                    row_plates[-1].right * pdk.DBU_UM, min(b.top for b in row_plates) * pdk.DBU_UM)

    # guard ring around all of it, then the rail's ties to it
    ring = guardring.surround(layout, top, DEVICES[device]["ring"], ring_width_um, out_dir / "magic" / f"{name}_ring")
    ring_x1, _, ring_x2, _ = ring.metal1_inner_um
    dbu = pdk.DBU_UM
    for r, c, b in plates:
        if c == 0 or rows[r].dummy:
            geo.box(top, "met1", ring_x1 - RING_GRIP_UM, b.bottom * dbu, b.left * dbu + dbu, b.top * dbu)
        if c == columns - 1 or rows[r].dummy:
            geo.box(top, "met1", b.right * dbu - dbu, b.bottom * dbu, ring_x2 + RING_GRIP_UM, b.top * dbu)
    for y in rail_tracks:
        west_x = ring_x1 - RING_GRIP_UM + VIA1_UM / 2 + VIA1_SIDE_UM
        east_x = ring_x2 + RING_GRIP_UM - VIA1_UM / 2 - VIA1_SIDE_UM
        geo.hwire(top, "met2", west_x - VIA1_UM / 2 - VIA1_END_UM, east_x + VIA1_UM / 2 + VIA1_END_UM, y, TRACK_W_UM)
        for x in (west_x, east_x):
            _via1(top, x, y, vertical=True)

    gds = out_dir / f"{name}.gds"
    layout.write(str(gds))

    # metadata
    bbox = top.dbbox()
    rule_rows = []
    for i, r in enumerate(matched_rows):
        matched = [(shape, x, y) for (rr, _, unit, shape, x, y) in placed if rr == r and not unit.dummy]
        x1 = min(x + s.diff_um[0] for s, x, _ in matched)
        x2 = max(x + s.diff_um[2] for s, x, _ in matched)
        y1 = min(y + s.diff_um[1] for s, _, y in matched)
        y2 = max(y + s.diff_um[3] for s, _, y in matched)
        rule_rows.append({"name": rows[r].name, "matched_um": [round(v, 3) for v in (x1, y1, x2, y2)],
                          "dummy_row_below": i == 0 and "below" in dummy_rows,
                          "dummy_row_above": i == len(matched_rows) - 1 and "above" in dummy_rows})
    roles = sorted({u.role for row in rows for u in row.units if not u.dummy})
    meta = {
        "generated_by": generator,
        "cell": name,
        "arguments": arguments,
        "ports": ports,
        "rows": [{"name": row.name, "units": " ".join(u.role for u in row.units)} for row in rows],
        "pitch_um": [pitch_x, [round(b - a, 3) for a, b in zip(row_y, row_y[1:])]],
        "centroid_offset_um": centroid_offset_um(placed, roles),
        "units": sum(1 for p in placed if not p[2].dummy),
        "dummies": sum(1 for p in placed if p[2].dummy),
        "guard_ring": {"kind": ring.kind, "width_um": ring.width_um, "net": guardring.NET[ring.kind]},
        "width_um": round(bbox.width(), 3),
        "height_um": round(bbox.height(), 3),
        "area_um2": round(bbox.width() * bbox.height(), 2),
        "layout_rule": {"mos_rows": rule_rows, "mim_arrays": []},
    }
    spice = netlist(name, ports, rows, rail, generator)
    symbol = box_symbol(name, ports, generator)
    (out_dir / f"{name}.spice").write_text(spice)
    (out_dir / f"{name}.sym").write_text(symbol)
    (out_dir / f"{name}.json").write_text(json.dumps(meta, indent=1) + "\n")
    return MosArray(name, gds, spice, symbol, meta)


def centroid_offset_um(placed: list, roles: list[str]) -> dict[str, float]:
    """Distance of each device's centroid from the centre of the rows it lies in, in um."""
    out = {}
    for role in roles:
        rows_of_role = {r for (r, _, unit, _, _, _) in placed if unit.role == role}
        matched = [(unit.role, x, y) for (r, _, unit, _, x, y) in placed if r in rows_of_role and not unit.dummy]
        centre_x = (min(x for _, x, _ in matched) + max(x for _, x, _ in matched)) / 2
        centre_y = (min(y for _, _, y in matched) + max(y for _, _, y in matched)) / 2
        points = [(x, y) for name, x, y in matched if name == role]
        dx = sum(x for x, _ in points) / len(points) - centre_x
        dy = sum(y for _, y in points) / len(points) - centre_y
        out[role] = round(math.hypot(dx, dy), 4)
    return out


# ---- views -----------------------------------------------------------------

def netlist(name: str, ports: list[str], rows: list[Row], rail: str, generator: str) -> str:
    """SPICE subcircuit: one device a finger, dummies on the rail, body on the rail."""
    lines = views.spice_banner(name, generator) + [f".subckt {name} {' '.join(ports)}"]
    count: dict[str, int] = {}
    for row in rows:
        for unit in row.units:
            for _ in range(FINGERS):
                role = unit.role
                count[role] = count.get(role, 0) + 1
                d, g, s = (rail, rail, rail) if unit.dummy else (unit.drain, unit.gate, unit.source)
                lines.append(f"X{role}{count[role]} {d} {g} {s} {rail} sky130_fd_pr__{unit.device} "
                             f"w={unit.w_um:g} l={unit.l_um:g}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def box_symbol(name: str, ports: list[str], generator: str) -> str:
    """xschem box symbol, pins in port order: gates, VCAS, IREF and the rail west, the rest east."""
    return views.box_symbol(name, ports, [p for p in ports if p.startswith(("G", "V", "I"))], generator)
