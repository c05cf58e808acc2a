# ----------------------------------------------------------------------------
# guardring.py: substrate and n-well guard rings
# ----------------------------------------------------------------------------

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import geometry as geo
from .. import magic, pdk

KINDS = ("p", "n")
NET   = {"p": "VSS", "n": "VDD"}

# ---- rules -----------------------------------------------------------------

# KLayout deck rules; a test holds each value equal to the deck
DECK_RULES_UM = {
    "difftap.1_c": 0.15,   # tap width
    "difftap.3":   0.27,   # diff and tap spacing
    "licon.3":     0.17,   # licon width
    "licon.4":     0.09,   # licon on tap to npc
    "li.3":        0.17,   # li1 spacing
    "ct.1_a":      0.17,   # mcon width
    "ct.2":        0.19,   # mcon spacing
    "791_m1.4":    0.03,   # met1 enclosure of mcon
    "m1.3ab":      0.28,   # met1 spacing to met1 over 3 um wide
    "psdm.1":      0.38,   # psdm spacing
    "nsdm.1":      0.38,   # nsdm spacing
}

# Magic tech file rules that the KLayout deck does not hold
NWELL_TAP_ENCLOSURE_UM = 0.18   # n-well past n+ tap (diff/tap.10)
PTAP_NWELL_SPACE_UM    = 0.13   # p+ tap to n-well (diff/tap.11)
POLY_TAP_SPACE_UM      = 0.055  # poly on field to tap (poly.5)
IMPLANT_PAST_TAP_UM    = 0.125  # psdm or nsdm past the tap, as Magic writes it

# mcon row and the narrowest met1 ring over it
MCON_UM          = DECK_RULES_UM["ct.1_a"]
MET1_RING_UM     = pdk.snap_um(MCON_UM + 2 * DECK_RULES_UM["791_m1.4"])
MET1_PAST_TAP_UM = pdk.snap_um((MET1_RING_UM - DECK_RULES_UM["licon.3"]) / 2)

# ---- kinds -----------------------------------------------------------------

MAGIC_TYPES = {
    #        tap     contact  substrate
    "p": ("psd",  "psc",   "psub"),
    "n": ("nsd",  "nsc",   "nwell"),
}

LAYERS = {name: pdk.LAYERS[name] for name in ("tap", "licon", "li1", "mcon", "met1", "nwell", "psdm", "nsdm")}
BOUNDARY = pdk.LAYERS["boundary"]


@dataclass
class Ring:
    kind: str
    width_um: float
    gds: Path
    cell: str
    tap_inner_um: tuple
    tap_outer_um: tuple
    metal1_inner_um: tuple
    outer_um: tuple


# ---- arguments -------------------------------------------------------------

def min_width_um() -> float:
    """Narrowest tap that holds one licon row (the tap need not pass the cut across)."""
    return max(DECK_RULES_UM["licon.3"], DECK_RULES_UM["difftap.1_c"])


def check_arguments(kind: str, width_um: float) -> None:
    """Raise ValueError naming the first impossible argument."""
    if not isinstance(kind, str) or kind not in KINDS:
        raise ValueError(f"kind must be one of {', '.join(KINDS)} (got {kind!r})")
    if isinstance(width_um, bool) or not isinstance(width_um, (int, float)) or not math.isfinite(width_um):
        raise ValueError(f"width_um must be a finite number (got {width_um!r})")
    if width_um < min_width_um() - 1e-9:
        raise ValueError(f"width_um must be at least the PDK's {min_width_um()} um tap (got {width_um!r})")


def clearance_um(kind: str) -> float:
    """Tap inner edge to the box of everything drawn inside the ring."""
    check_arguments(kind, min_width_um())
    implant_space = DECK_RULES_UM["psdm.1" if kind == "p" else "nsdm.1"]
    spaces = [
        DECK_RULES_UM["difftap.3"],                        # diff to tap
        DECK_RULES_UM["licon.4"],                          # npc to the ring's licon
        POLY_TAP_SPACE_UM,                                 # poly to tap
        DECK_RULES_UM["li.3"],                             # li1 to the ring's li1
        DECK_RULES_UM["m1.3ab"] + MET1_PAST_TAP_UM,        # met1 to the ring's met1
        IMPLANT_PAST_TAP_UM + implant_space,               # implant of the ring's type
    ]
    if kind == "p":
        spaces.append(PTAP_NWELL_SPACE_UM)                 # n-well to p+ tap
    return pdk.snap_um(max(spaces))


def _even_um(x_um: float) -> float:
    """Round up to 10 nm, so that half of it lies on the 5 nm grid."""
    return round(math.ceil(round(x_um / (2 * pdk.GRID_UM), 6)) * 2 * pdk.GRID_UM, 4)


def _floor_grid_um(x_um: float) -> float:
    return round(math.floor(round(x_um / pdk.GRID_UM, 6)) * pdk.GRID_UM, 4)


def _centre_offset_um(width_um: float) -> float:
    """Tap inner edge to the ring's licon row."""
    return _floor_grid_um(width_um / 2)


def _met1_band_um(width_um: float) -> tuple[float, float]:
    """Met1 edges measured outward from the tap inner edge."""
    centre = _centre_offset_um(width_um)
    return min(0.0, centre - MET1_RING_UM / 2), max(width_um, centre + MET1_RING_UM / 2)


# ---- Magic Tcl -------------------------------------------------------------

def _ring_boxes(ix: float, iy: float, ox: float, oy: float) -> list[tuple[float, float, float, float]]:
    """Four boxes that tile the ring between half sizes (ix, iy) and (ox, oy)."""
    return [(-ox, -oy, ox, -iy), (-ox, iy, ox, oy), (-ox, -iy, -ix, iy), (ix, -iy, ox, iy)]


def _paint(boxes, layer: str) -> str:
    return "\n".join(f"box {x1:.3f}um {y1:.3f}um {x2:.3f}um {y2:.3f}um\npaint {layer}"
                     for x1, y1, x2, y2 in boxes)


def ring_tcl(cell: str, kind: str, inner_w_um: float, inner_h_um: float, width_um: float) -> str:
    """Tcl that draws a ring of tap inner size inner_w x inner_h, centred on the origin."""
    # Inner sizes are rounded up to 10 nm so that every edge stays on the grid.
    check_arguments(kind, width_um)
    for name, value in (("inner_w_um", inner_w_um), ("inner_h_um", inner_h_um)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be a positive finite number (got {value!r})")
    tap_type, contact_type, substrate_type = MAGIC_TYPES[kind]
    w = pdk.snap_um(width_um)
    ix, iy = _even_um(inner_w_um) / 2, _even_um(inner_h_um) / 2
    ox, oy = ix + w, iy + w
    centre = _centre_offset_um(w)
    cx, cy = ix + centre, iy + centre
    m1_in, m1_out = _met1_band_um(w)

    # Paint mcon here, not through the generator's via options: those leave
    # mcon strips meeting at the corners, where Magic finds mcon.1 and mcon.2
    # errors. The east and west strips stop one mcon space short instead.
    half = MCON_UM / 2
    gap = DECK_RULES_UM["ct.2"]
    mcon_boxes = [(-cx + half, -cy - half, cx - half, -cy + half),
                  (-cx + half, cy - half, cx - half, cy + half)]
    side_y = cy - half - gap
    if side_y >= MCON_UM / 2:
        mcon_boxes += [(-cx - half, -side_y, -cx + half, side_y), (cx - half, -side_y, cx + half, side_y)]

    # well past the tap outer edge, measured from the licon row
    substrate_surround = pdk.snap_um(w - centre - DECK_RULES_UM["licon.3"] / 2 + NWELL_TAP_ENCLOSURE_UM)
    parameters = (f"plus_diff_type {tap_type} plus_contact_type {contact_type} sub_type {substrate_type} "
                  f"sub_surround {substrate_surround:.3f} full_metal 1")
    return f"""
snap internal
load {cell}
box values 0 0 0 0

# tap and li1 across the whole width
{_paint(_ring_boxes(ix, iy, ox, oy), tap_type)}
{_paint(_ring_boxes(ix, iy, ox, oy), "li")}

# PDK guard ring: licon rows, {substrate_type}
box values 0 0 0 0
set parameters [dict merge $sky130::ruleset [dict create {parameters}]]
sky130::guard_ring {2 * cx:.3f} {2 * cy:.3f} $parameters

# mcon and met1
{_paint(mcon_boxes, "mcon")}
{_paint(_ring_boxes(ix + m1_in, iy + m1_in, ix + m1_out, iy + m1_out), "m1")}

{magic.drc_and_write_tcl(cell, f"{cell}_magic.gds")}"""


# ---- drawing ---------------------------------------------------------------

def _um_box(box: db.Box, dbu_um: float) -> tuple:
    return tuple(round(value * dbu_um, 4) for value in (box.left, box.bottom, box.right, box.top))


def _grow(box: tuple, d_um: float) -> tuple:
    return tuple(round(v, 4) for v in (box[0] - d_um, box[1] - d_um, box[2] + d_um, box[3] + d_um))


def draw(cell: str, kind: str, enclosed_um: tuple, width_um: float, run_dir) -> Ring:
    """Draw a ring whose tap clears the box `enclosed_um` by clearance_um(kind), Magic DRC clean."""
    check_arguments(kind, width_um)
    if (len(enclosed_um) != 4 or not all(isinstance(v, (int, float)) and math.isfinite(v) for v in enclosed_um)
            or enclosed_um[2] <= enclosed_um[0] or enclosed_um[3] <= enclosed_um[1]):
        raise ValueError(f"enclosed_um must be a box (x1, y1, x2, y2) with x1 < x2 and y1 < y2 (got {enclosed_um!r})")
    run_dir = Path(run_dir)
    w = pdk.snap_um(width_um)

    # tap inner edge on the grid, with a centre on the grid
    clearance = clearance_um(kind)
    x1, y1 = (_floor_grid_um(v - clearance) for v in enclosed_um[:2])
    x2, y2 = (-_floor_grid_um(-(v + clearance)) for v in enclosed_um[2:])
    x2, y2 = x1 + _even_um(x2 - x1), y1 + _even_um(y2 - y1)
    centre_x, centre_y = pdk.snap_um((x1 + x2) / 2), pdk.snap_um((y1 + y2) / 2)
    inner = tuple(round(v, 4) for v in (x1, y1, x2, y2))

    # Magic run
    output = magic.run(ring_tcl(cell, kind, x2 - x1, y2 - y1, w), run_dir, writes=(f"{cell}_magic.gds",))
    errors = magic.drc_count(output)
    if errors:
        raise magic.MagicError(f"Magic finds {errors} DRC errors in the guard ring {cell} (see {run_dir}/magic.log)")

    # move to the enclosed box, drop the boundary
    layout = db.Layout()
    layout.read(str(run_dir / f"{cell}_magic.gds"))
    top = layout.cell(cell)
    if top is None:
        raise magic.MagicError(f"{run_dir}/{cell}_magic.gds holds no cell {cell}")
    boundary = layout.find_layer(*BOUNDARY)
    if boundary is not None:
        layout.clear_layer(boundary)
    top.transform(db.Trans(geo.um(centre_x), geo.um(centre_y)))
    gds = run_dir / f"{cell}.gds"
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(gds), options)

    m1_in, _ = _met1_band_um(w)
    return Ring(
        kind=kind, width_um=w, gds=gds, cell=cell,
        tap_inner_um=inner,
        tap_outer_um=_grow(inner, w),
        metal1_inner_um=_grow(inner, m1_in),
        outer_um=_um_box(top.bbox(), layout.dbu),
    )


def surround(layout: db.Layout, top: db.Cell, kind: str, width_um: float, run_dir, *,
             label: bool = True) -> Ring:
    """Draw a ring around top's bounding box and copy its shapes flat into top."""
    check_arguments(kind, width_um)
    bbox = top.bbox()
    if bbox.empty() or bbox.width() == 0 or bbox.height() == 0:
        raise ValueError(f"top cell {top.name} is empty: it holds no box for a guard ring to enclose")
    ring = draw(f"{top.name}_guard_{kind}", kind, _um_box(bbox, layout.dbu), width_um, run_dir)

    # copy, scaled to the layout's database unit
    source = db.Layout()
    source.read(str(ring.gds))
    scale = db.ICplxTrans(source.dbu / layout.dbu)
    for index in source.layer_indexes():
        info = source.get_info(index)
        region = db.Region(source.cell(ring.cell).begin_shapes_rec(index)).transformed(scale)
        top.shapes(layout.layer(info.layer, info.datatype)).insert(region)

    # net label on the met1 of the southern side
    if label:
        m1_in, m1_out = _met1_band_um(ring.width_um)
        y_um = pdk.snap_um(ring.tap_inner_um[1] - (m1_in + m1_out) / 2)
        x_um = pdk.snap_um((ring.tap_inner_um[0] + ring.tap_inner_um[2]) / 2)
        geo.label(top, "met1", NET[kind], x_um, y_um)
    return ring
