# ----------------------------------------------------------------------------
# parasitics.py: coupling of two nets on adjacent metals
# ----------------------------------------------------------------------------

from __future__ import annotations

import math

import klayout.db as db

from . import pdk

PLANES = {"met1": "metal1", "met2": "metal2", "met3": "metal3", "met4": "metal4", "met5": "metal5"}

# ---- Magic's fringe model ---------------------------------------------------

HALO_UM     = 8.0     # sidehalo of the PDK's extract style
FRINGE_MULT = 0.02    # Magic's fringe multiplier: mult = overlap coefficient x 0.02 per um
FRINGE_GAIN = 0.6366  # Magic's 2/pi, as Magic writes it

# Rotations that turn an outward normal into +x.
_TO_EAST = {(1, 0): db.Trans.R0, (-1, 0): db.Trans.R180, (0, 1): db.Trans.R270, (0, -1): db.Trans.R90}


def vertical_gap_um(upper: str, lower: str) -> float:
    """Bottom of `upper` less the top of `lower`, from the heights in Magic's tech file."""
    heights = {}
    for line in pdk.magic_tech().read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "height" and words[1].startswith("allm"):
            heights[words[1]] = (float(words[2]), float(words[3]))
    key = {"met1": "allm1", "met2": "allm2", "met3": "allm3", "met4": "allm4", "met5": "allm5"}
    try:
        up, low = heights[key[upper]], heights[key[lower]]
    except KeyError as e:
        raise pdk.PdkError(f"no height for {e} in {pdk.magic_tech()}") from None
    gap = up[0] - (low[0] + low[1])
    if gap <= 0:
        raise pdk.PdkError(f"{upper} does not lie above {lower} in {pdk.magic_tech()}")
    return gap


def fringe_fraction(d_um: float, mult_per_um: float) -> float:
    """Share of an edge's fringe that ends within d_um of the edge."""
    if d_um <= 0:
        return 0.0
    return FRINGE_GAIN * math.atan(mult_per_um * d_um)


def _outward(edge: db.Edge) -> tuple[int, int]:
    """Unit outward normal of a Manhattan edge of a merged region (inside on its right)."""
    dx, dy = edge.p2.x - edge.p1.x, edge.p2.y - edge.p1.y
    if dx and dy:
        raise ValueError(f"edge {edge} is not Manhattan")
    return (int(math.copysign(1, -dy)) if dy else 0, int(math.copysign(1, dx)) if dx else 0)


def _edge_fringe_ff(edge: db.Edge, shields: db.Region, target: db.Region, coef_ff_per_um: float,
                    mult_per_um: float, dbu: float) -> float:
    """Fringe from one edge onto `target`, outward to the halo or the nearest shield."""
    normal = _outward(edge)
    halo = int(round(HALO_UM / dbu))
    low = db.Point(min(edge.p1.x, edge.p2.x), min(edge.p1.y, edge.p2.y))
    high = db.Point(max(edge.p1.x, edge.p2.x), max(edge.p1.y, edge.p2.y))
    probe = db.Box(low.x + min(0, normal[0] * halo), low.y + min(0, normal[1] * halo),
                   high.x + max(0, normal[0] * halo), high.y + max(0, normal[1] * halo))
    if not target.interacting(db.Region(probe)).count():
        return 0.0

    # edge along the y axis at x = 0, outward to +x
    rotation = _TO_EAST[normal]
    turn = db.Trans(-(rotation * edge.p1).x, 0) * rotation
    band = turn * probe
    near_edge = db.Region(probe)
    seen = db.Region(band)
    for slab in (shields & near_edge).transformed(turn).decompose_trapezoids_to_region().each():
        box = slab.bbox()
        if box.right > 0:
            seen -= db.Region(db.Box(max(box.left, 0), box.bottom, band.right, box.top))

    # target pieces in sight: (far - near) share over their length
    total = 0.0
    for piece in ((target & near_edge).transformed(turn) & seen).decompose_trapezoids_to_region().each():
        box = piece.bbox()
        near, far = box.left * dbu, box.right * dbu
        total += box.height() * dbu * (fringe_fraction(far, mult_per_um) - fringe_fraction(near, mult_per_um))
    return coef_ff_per_um * total


def coupling_ff(upper_net: db.Region, lower_net: db.Region, upper: str, lower: str, dbu: float,
                upper_all: db.Region | None = None, lower_all: db.Region | None = None,
                between: db.Region | None = None) -> dict:
    """Capacitance between a net on `upper` metal and one on `lower` metal, by term (fF).

    upper_all and lower_all hold every shape of each metal, which shields a fringe field
    along its plane; `between` holds the shapes of the metals between the two, which
    shield the nets from each other. By default a net shields only itself.
    """
    coefficients = pdk.magic_cap_coefficients()
    if upper not in PLANES or lower not in PLANES:
        raise pdk.PdkError(f"coupling_ff: metals are {', '.join(PLANES)} (got {upper}, {lower})")
    plane_up, plane_low = PLANES[upper], PLANES[lower]
    if (plane_up, plane_low) not in coefficients["overlap"]:
        raise pdk.PdkError(f"coupling_ff: {upper} must lie above {lower}")
    overlap_aF = coefficients["overlap"][(plane_up, plane_low)]
    mult_per_um = overlap_aF * FRINGE_MULT
    fringe_up = coefficients["sideoverlap"][(plane_up, plane_low)] * 1e-3
    fringe_low = coefficients["sideoverlap"][(plane_low, plane_up)] * 1e-3
    up, low = upper_net.merged(), lower_net.merged()
    hidden = between.merged() if between is not None else db.Region()
    shields_up = (upper_all if upper_all is not None else up).merged()
    shields_low = (lower_all if lower_all is not None else low).merged()

    area_um2 = ((up & low) - hidden).area() * dbu * dbu
    low_seen, up_seen = low - hidden, up - hidden
    from_upper = sum(_edge_fringe_ff(e, shields_up, low_seen, fringe_up, mult_per_um, dbu) for e in up.edges().each())
    from_lower = sum(_edge_fringe_ff(e, shields_low, up_seen, fringe_low, mult_per_um, dbu) for e in low.edges().each())
    overlap_ff = overlap_aF * 1e-3 * area_um2
    return {"overlap_ff": overlap_ff, "fringe_upper_ff": from_upper, "fringe_lower_ff": from_lower,
            "total_ff": overlap_ff + from_upper + from_lower}
