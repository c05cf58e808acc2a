# ----------------------------------------------------------------------------
# geometry.py: klayout.db boxes, wires, vias and labels
# ----------------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from . import pdk


# ---- via rules -------------------------------------------------------------

@dataclass(frozen=True)
class ViaRule:
    cut: str
    lower: str
    upper: str
    size_um: float
    space_um: float
    lower_enc_um: float
    upper_enc_um: float


def _via_rules() -> dict[tuple[str, str], ViaRule]:
    rules = pdk.RULES_UM
    return {
        ("met1", "met2"): ViaRule("via1", "met1", "met2", rules["via.1a_a"],  rules["via.2"],
                                  rules["via.5a"],       rules["m2.5"]),
        ("met2", "met3"): ViaRule("via2", "met2", "met3", rules["via2.1a_a"], rules["via2.2"],
                                  pdk.M2_VIA2_END_UM,    rules["via2.5"]),
        ("met3", "met4"): ViaRule("via3", "met3", "met4", rules["via3.1_a"],  rules["via3.2"],
                                  rules["via3.5"],       rules["m4.3"]),
        ("met4", "met5"): ViaRule("via4", "met4", "met5", rules["via4.1_a"],  rules["via4.2"],
                                  rules["via4.4"],       rules["m5.3"]),
    }


VIA_RULES = _via_rules()
METALS    = ("met1", "met2", "met3", "met4", "met5")


# ---- units and layers ------------------------------------------------------

def um(x_um: float) -> int:
    """Micrometres to database units, on the 5 nm grid."""
    return int(round(pdk.snap_um(x_um) / pdk.DBU_UM))


def layer(layout: db.Layout, name: str) -> int:
    number, datatype = pdk.LAYERS[name]
    return layout.layer(number, datatype)


# ---- boxes and wires -------------------------------------------------------

def box(cell: db.Cell, name: str, x1_um: float, y1_um: float, x2_um: float, y2_um: float) -> db.Box:
    """One rectangle on layer `name`; corners in any order."""
    shape = db.Box(um(min(x1_um, x2_um)), um(min(y1_um, y2_um)), um(max(x1_um, x2_um)), um(max(y1_um, y2_um)))
    if shape.width() <= 0 or shape.height() <= 0:
        raise ValueError(f"empty box on {name}: {x1_um},{y1_um} {x2_um},{y2_um}")
    cell.shapes(layer(cell.layout(), name)).insert(shape)
    return shape


def hwire(cell: db.Cell, name: str, x1_um: float, x2_um: float, y_um: float, w_um: float) -> db.Box:
    """A horizontal wire of width w_um centred on y_um."""
    return box(cell, name, x1_um, y_um - w_um / 2, x2_um, y_um + w_um / 2)


def vwire(cell: db.Cell, name: str, x_um: float, y1_um: float, y2_um: float, w_um: float) -> db.Box:
    """A vertical wire of width w_um centred on x_um."""
    return box(cell, name, x_um - w_um / 2, y1_um, x_um + w_um / 2, y2_um)


# ---- vias ------------------------------------------------------------------

def via_min_um(lower: str, upper: str) -> float:
    """Side of the smallest square metal pad that holds one cut of this via."""
    rule = VIA_RULES[(lower, upper)]
    return rule.size_um + 2 * max(rule.lower_enc_um, rule.upper_enc_um)


def via(cell: db.Cell, lower: str, upper: str, x1_um: float, y1_um: float, x2_um: float, y2_um: float) -> int:
    """Via array filling the pad x1..x2, y1..y2 on both metals; returns the cut count."""
    # Both metals enclose the cuts by the larger of the two enclosures on every
    # side, which meets the one-side and the two-adjacent-edge rules at once.
    rule = VIA_RULES[(lower, upper)]
    enclosure_um = max(rule.lower_enc_um, rule.upper_enc_um)
    xa, xb = sorted((x1_um, x2_um))
    ya, yb = sorted((y1_um, y2_um))
    room_x_um = xb - xa - 2 * enclosure_um
    room_y_um = yb - ya - 2 * enclosure_um
    pitch_um = rule.size_um + rule.space_um
    nx = int((room_x_um - rule.size_um) // pitch_um + 1e-9) + 1 if room_x_um >= rule.size_um - 1e-9 else 0
    ny = int((room_y_um - rule.size_um) // pitch_um + 1e-9) + 1 if room_y_um >= rule.size_um - 1e-9 else 0
    if nx < 1 or ny < 1:
        raise ValueError(f"pad {xb - xa:.3f} x {yb - ya:.3f} um holds no {rule.cut} cut")

    # pad
    box(cell, lower, xa, ya, xb, yb)
    box(cell, upper, xa, ya, xb, yb)

    # cuts, centred
    span_x_um = nx * rule.size_um + (nx - 1) * rule.space_um
    span_y_um = ny * rule.size_um + (ny - 1) * rule.space_um
    x0_um = pdk.snap_um((xa + xb - span_x_um) / 2)
    y0_um = pdk.snap_um((ya + yb - span_y_um) / 2)
    for i in range(nx):
        for j in range(ny):
            x_um = x0_um + i * pitch_um
            y_um = y0_um + j * pitch_um
            box(cell, rule.cut, x_um, y_um, x_um + rule.size_um, y_um + rule.size_um)
    return nx * ny


def via_stack(cell: db.Cell, lower: str, upper: str, x_um: float, y_um: float, side_um: float | None = None) -> None:
    """A square stack of vias from `lower` up to `upper`, centred on x_um, y_um."""
    i, j = METALS.index(lower), METALS.index(upper)
    if j <= i:
        raise ValueError(f"via_stack from {lower} to {upper}: upper must lie above lower")
    for k in range(i, j):
        below, above = METALS[k], METALS[k + 1]
        pad_um = max(side_um or 0.0, via_min_um(below, above))
        via(cell, below, above, x_um - pad_um / 2, y_um - pad_um / 2, x_um + pad_um / 2, y_um + pad_um / 2)


# ---- labels ----------------------------------------------------------------

def label(cell: db.Cell, metal: str, text: str, x_um: float, y_um: float) -> None:
    """A port label on the metal's label purpose, at a point on that metal."""
    cell.shapes(layer(cell.layout(), f"{metal}_label")).insert(db.Text(text, db.Trans(um(x_um), um(y_um))))
