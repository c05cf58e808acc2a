# ----------------------------------------------------------------------------
# layout.py: dummy and guard-ring rule on primitive GDS
# ----------------------------------------------------------------------------

from __future__ import annotations

import argparse
import json
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import numpy as np

from .. import build, gdsread, pdk

# ---- layers and limits -----------------------------------------------------

LAYERS = {name: pdk.LAYERS[name] for name in ("nwell", "diff", "tap", "poly", "licon", "nsdm", "psdm", "capm")}

# Magic's own ring leaves about 0.6 um from a hole corner to its nearest cut.
CONTACT_REACH_UM = 1.0
SAMPLE_STEP_UM   = 0.05   # spacing of the points tested along a ring's hole

RING_KINDS = {
    "nfet": "tap and psdm outside n-well",
    "pfet": "tap and nsdm in the gate's n-well",
}


class RuleError(Exception):
    """An input of the rule is missing, garbled or incomplete."""


# ---- inputs ----------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    name: str
    matched_um: tuple[float, float, float, float]
    dummy_row_below: bool
    dummy_row_above: bool


@dataclass(frozen=True)
class Array:
    name: str
    matched_um: tuple[float, float, float, float]


@dataclass(frozen=True)
class CellBlock:
    """A placed standard-cell block, whose gates the rule leaves out."""
    name: str
    box_um: tuple[float, float, float, float]


ROW_KEYS   = {"name", "matched_um", "dummy_row_below", "dummy_row_above"}
ARRAY_KEYS = {"name", "matched_um"}
BLOCK_KEYS = {"name", "box_um"}
RULE_KEYS  = {"mos_rows", "mim_arrays", "standard_cell_blocks"}


def read_top(gds: Path, cell: str) -> tuple[db.Layout, db.Cell]:
    """The layout of `gds` and its one top cell, which must be named `cell`."""
    try:
        return gdsread.read_top(gds, cell)
    except gdsread.GdsError as error:
        raise RuleError(str(error)) from None


def read_box(value, where: str) -> tuple[float, float, float, float]:
    numbers = isinstance(value, list) and len(value) == 4 and all(
        isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) for v in value)
    if not numbers or not (value[0] < value[2] and value[1] < value[3]):
        raise RuleError(f"{where} is not a box [x1, y1, x2, y2] with x1 < x2 and y1 < y2 (got {value!r})")
    return tuple(float(v) for v in value)


def read_entries(rule: dict, key: str, keys: set[str], meta: Path) -> list[dict]:
    entries = rule.get(key, [])
    if not isinstance(entries, list):
        raise RuleError(f"{meta}: layout_rule {key} is not a list")
    names = []
    for k, entry in enumerate(entries):
        where = f"{meta}: layout_rule {key}[{k}]"
        if not isinstance(entry, dict):
            raise RuleError(f"{where} is not an object")
        unknown = sorted(set(entry) - keys)
        if unknown:
            raise RuleError(f"{where} has unknown key {', '.join(unknown)}")
        if not isinstance(entry.get("name"), str) or not entry["name"]:
            raise RuleError(f"{where} has no name")
        names.append(entry["name"])
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise RuleError(f"{meta}: layout_rule {key} names {', '.join(repeated)} more than once")
    return entries


def read_rule(meta: Path) -> tuple[list[Row], list[Array], list[CellBlock]]:
    """The rows, arrays and standard-cell blocks of the layout_rule block of a cell's metadata."""
    if not meta.is_file():
        raise RuleError(f"{meta}: no such metadata file")
    try:
        data = json.loads(meta.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise RuleError(f"{meta} can't be read as JSON: {error}") from None
    if not isinstance(data, dict) or "layout_rule" not in data:
        raise RuleError(f"{meta} has no layout_rule block")
    rule = data["layout_rule"]
    if not isinstance(rule, dict):
        raise RuleError(f"{meta}: layout_rule is not an object")
    unknown = sorted(set(rule) - RULE_KEYS)
    if unknown:
        raise RuleError(f"{meta}: layout_rule has unknown key {', '.join(unknown)}")

    rows = []
    for k, entry in enumerate(read_entries(rule, "mos_rows", ROW_KEYS, meta)):
        where = f"{meta}: layout_rule mos_rows[{k}] ({entry['name']})"
        sides = {}
        for side in ("dummy_row_below", "dummy_row_above"):
            sides[side] = entry.get(side, False)
            if not isinstance(sides[side], bool):
                raise RuleError(f"{where} {side} is not true or false (got {sides[side]!r})")
        rows.append(Row(entry["name"], read_box(entry.get("matched_um"), f"{where} matched_um"), **sides))
    arrays = [Array(entry["name"], read_box(entry.get("matched_um"),
                                            f"{meta}: layout_rule mim_arrays[{k}] ({entry['name']}) matched_um"))
              for k, entry in enumerate(read_entries(rule, "mim_arrays", ARRAY_KEYS, meta))]
    blocks = []
    for k, entry in enumerate(read_entries(rule, "standard_cell_blocks", BLOCK_KEYS, meta)):
        where = f"{meta}: layout_rule standard_cell_blocks[{k}] ({entry['name']}) box_um"
        blocks.append(CellBlock(entry["name"], read_box(entry.get("box_um"), where)))
    return rows, arrays, blocks


# ---- geometry --------------------------------------------------------------

# Devices are drawn with vertical poly stripes: a gate's length L is its
# extent along x and its width W its extent along y. A gate whose poly runs
# horizontally is taken by its bounding box the same way (L the x extent).

@dataclass(frozen=True)
class Gate:
    box: db.Box
    kind: str    # nfet, pfet, or straddle (partly in n-well)
    well: int    # index of the n-well polygon holding a pfet, else -1

    @property
    def l(self) -> int:
        return self.box.width()

    @property
    def w(self) -> int:
        return self.box.height()


@dataclass
class Ring:
    kind: str
    polygon: db.Polygon
    holes: list[db.Polygon]
    well: int
    cuts: np.ndarray   # licon boxes on the ring: x1, y1, x2, y2


def layer_region(layout: db.Layout, top: db.Cell, name: str, merged: bool = True) -> db.Region:
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    return region.merged() if merged else region


def gap(a: db.Box, b: db.Box) -> float:
    """Distance between two boxes (0 when they touch or overlap)."""
    dx = max(0, a.left - b.right, b.left - a.right)
    dy = max(0, a.bottom - b.top, b.bottom - a.top)
    return math.hypot(dx, dy)


def overlap(low1: int, high1: int, low2: int, high2: int) -> bool:
    """Two intervals share a length (touching is not enough)."""
    return min(high1, high2) > max(low1, low2)


def inside(shape: db.Polygon | db.Box, container: db.Polygon) -> bool:
    return not db.Region(shape).inside(db.Region(container)).is_empty()


def find_gates(layout: db.Layout, top: db.Cell, wells: list[db.Polygon]) -> list[Gate]:
    """Gates (poly and diff) sorted by position, each with its kind and n-well."""
    gates = []
    for polygon in (layer_region(layout, top, "poly") & layer_region(layout, top, "diff")).merged().each():
        box = polygon.bbox()
        kind, well = "nfet", -1
        for k, region in enumerate(wells):
            if not region.bbox().overlaps(box):
                continue
            if inside(polygon, region):
                kind, well = "pfet", k
                break
            if not db.Region(polygon).overlapping(db.Region(region)).is_empty():
                kind = "straddle"
        gates.append(Gate(box, kind, well))
    return sorted(gates, key=lambda g: (g.box.bottom, g.box.left))


def find_rings(layout: db.Layout, top: db.Cell, wells: list[db.Polygon]) -> list[Ring]:
    """Tap polygons that can guard nfets (p+ off n-well) or pfets (n+ in one n-well)."""
    tap = layer_region(layout, top, "tap")
    nwell = layer_region(layout, top, "nwell")
    licon = layer_region(layout, top, "licon", merged=False)
    rings = []
    for kind, region in (("nfet", ((tap & layer_region(layout, top, "psdm")) - nwell).merged()),
                         ("pfet", (tap & layer_region(layout, top, "nsdm")).merged())):
        for polygon in region.each():
            well = -1
            if kind == "pfet":
                well = next((k for k, w in enumerate(wells) if inside(polygon, w)), -1)
                if well < 0:
                    continue
            holes = [db.Polygon(list(polygon.each_point_hole(h))) for h in range(polygon.holes())]
            if not holes:
                continue
            cuts = licon.overlapping(db.Region(polygon)).merged().decompose_trapezoids_to_region()
            boxes = np.array([[b.left, b.bottom, b.right, b.top] for b in (p.bbox() for p in cuts.each())],
                             dtype=float).reshape(-1, 4)
            rings.append(Ring(kind, polygon, holes, well, boxes))
    return rings


def contour_points(points: list[db.Point], step: int) -> np.ndarray:
    """Points every `step` along a closed contour, each corner included."""
    out = []
    for k, a in enumerate(points):
        b = points[(k + 1) % len(points)]
        length = a.distance(b)
        for i in range(int(length // step) + 1):
            t = i * step / length if length else 0.0
            out.append((a.x + t * (b.x - a.x), a.y + t * (b.y - a.y)))
    return np.array(out, dtype=float)


def worst_contact(points: np.ndarray, cuts: np.ndarray) -> tuple[float, float, float]:
    """The point farthest from its nearest cut: (x, y, distance), in database units."""
    nearest = np.empty(len(points))
    for start in range(0, len(points), 2048):
        p = points[start:start + 2048, None, :]
        dx = np.maximum(np.maximum(cuts[None, :, 0] - p[..., 0], p[..., 0] - cuts[None, :, 2]), 0.0)
        dy = np.maximum(np.maximum(cuts[None, :, 1] - p[..., 1], p[..., 1] - cuts[None, :, 3]), 0.0)
        nearest[start:start + 2048] = np.hypot(dx, dy).min(axis=1)
    k = int(np.argmax(nearest))
    return points[k, 0], points[k, 1], float(nearest[k])


# ---- checks ----------------------------------------------------------------

@dataclass
class Context:
    dbu: float

    def um(self, value: float) -> str:
        text = f"{value * self.dbu:.4f}"
        return text[:-1] if text.endswith("0") else text

    def point(self, x: float, y: float) -> str:
        return f"({self.um(x)}, {self.um(y)}) um"

    def centre(self, box: db.Box) -> str:
        return self.point((box.left + box.right) / 2, (box.bottom + box.top) / 2)

    def box(self, box: db.Box) -> str:
        return f"[{self.um(box.left)}, {self.um(box.bottom)}, {self.um(box.right)}, {self.um(box.top)}] um"

    def dbu_box(self, box_um: tuple[float, float, float, float]) -> db.Box:
        return db.Box(*(int(round(v / self.dbu)) for v in box_um))


def centred_in(box: db.Box, area: db.Box) -> bool:
    return (2 * area.left <= box.left + box.right <= 2 * area.right
            and 2 * area.bottom <= box.bottom + box.top <= 2 * area.top)


def row_end(row: Row, side: str, edge: Gate, band: tuple[int, int], size: tuple[int, int],
            others: list[Gate], widest_pitch: int, ctx: Context) -> tuple[Gate | None, list[str]]:
    """The row-end dummy on one side and the failures it gives."""
    if side == "west":
        candidates = [g for g in others if g.box.right <= edge.box.left]
    else:
        candidates = [g for g in others if g.box.left >= edge.box.right]
    where = f"{row.name}: no row-end dummy {side} of the matched gate at {ctx.centre(edge.box)}"
    if not candidates:
        return None, [f"{where}: no gate lies {side} of it"]
    # the nearest gate in the row's band, so that a dummy moved along its row is judged
    # on its pitch, not passed over for a nearer gate of a dummy row diagonally off
    nearest = min(candidates, key=lambda g: (not overlap(*band, g.box.bottom, g.box.top), gap(g.box, edge.box),
                                             g.box.left, g.box.bottom))
    if not overlap(*band, nearest.box.bottom, nearest.box.top):
        return None, [f"{where}: the nearest gate {side}, at {ctx.centre(nearest.box)}, "
                      f"lies outside the row's band y {ctx.um(band[0])}..{ctx.um(band[1])} um"]
    failures = []
    # pitch from west edge to west edge, so that a dummy of another length is judged on its length alone
    pitch = abs(edge.box.left - nearest.box.left)
    if pitch > widest_pitch:
        failures.append(f"{row.name}: {side} row-end dummy at {ctx.centre(nearest.box)} stands at a "
                        f"{ctx.um(pitch)} um pitch from the row, farther than the row's own "
                        f"{ctx.um(widest_pitch)} um")
    for name, value, wanted in (("L", nearest.l, size[0]), ("W", nearest.w, size[1])):
        if value != wanted:
            failures.append(f"{row.name}: {side} row-end dummy at {ctx.centre(nearest.box)} has {name} "
                            f"{ctx.um(value)} um, the row's matched gates {name} {ctx.um(wanted)} um")
    return nearest, failures


def dummy_row(row: Row, side: str, band: tuple[int, int], length: int, targets: list[Gate],
              gates: list[Gate], ctx: Context) -> list[str]:
    """Failures of the declared dummy row on one side (below or above) of a row."""
    if side == "below":
        candidates = [g for g in gates if g.box.top <= band[0]]
        seed = max(candidates, key=lambda g: (g.box.top, -g.box.left), default=None)
    else:
        candidates = [g for g in gates if g.box.bottom >= band[1]]
        seed = min(candidates, key=lambda g: (g.box.bottom, g.box.left), default=None)
    if seed is None:
        edge = band[0] if side == "below" else band[1]
        return [f"{row.name}: no dummy row {side}: no gate lies {side} y {ctx.um(edge)} um"]
    nearest = [g for g in candidates if overlap(seed.box.bottom, seed.box.top, g.box.bottom, g.box.top)]
    low, high = min(g.box.bottom for g in nearest), max(g.box.top for g in nearest)
    failures = []
    for target in targets:
        if not any(g.l == length and overlap(target.box.left, target.box.right, g.box.left, g.box.right)
                   for g in nearest):
            failures.append(f"{row.name}: no dummy row {side} the gate at {ctx.centre(target.box)}: "
                            f"the nearest row {side} (y {ctx.um(low)}..{ctx.um(high)} um) has no gate of "
                            f"L {ctx.um(length)} um over x {ctx.um(target.box.left)}..{ctx.um(target.box.right)} um")
    return failures


def check_rows(rows: list[Row], gates: list[Gate], ctx: Context) -> tuple[list[str], int]:
    """Row-end dummies and dummy rows of every MOS row; returns failures and matched gates."""
    failures, counted = [], 0
    for row in rows:
        area = ctx.dbu_box(row.matched_um)
        matched = [g for g in gates if centred_in(g.box, area)]
        counted += len(matched)
        if not matched:
            failures.append(f"{row.name}: no gate has its centre in matched_um {ctx.box(area)}")
            continue
        sizes = sorted({(g.l, g.w) for g in matched})
        if len(sizes) > 1:
            listed = ", ".join(f"{ctx.um(l)}/{ctx.um(w)}" for l, w in sizes)
            failures.append(f"{row.name}: the matched gates in {ctx.box(area)} differ in L/W ({listed} um)")
            continue

        # row-end dummies, at no wider a pitch than the row's matched gates
        band = (min(g.box.bottom for g in matched), max(g.box.top for g in matched))
        ordered = sorted(matched, key=lambda g: g.box.left)
        pitches = [b.box.left - a.box.left for a, b in zip(ordered, ordered[1:])]
        if not pitches:
            failures.append(f"{row.name}: one matched gate in {ctx.box(area)} gives no spacing to hold "
                            "its row-end dummies to")
            continue
        others = [g for g in gates if g not in matched]
        west = min(matched, key=lambda g: (g.box.left, g.box.bottom))
        east = max(matched, key=lambda g: (g.box.right, -g.box.bottom))
        targets = list(matched)
        for side, edge in (("west", west), ("east", east)):
            end, found = row_end(row, side, edge, band, sizes[0], others, max(pitches), ctx)
            failures += found
            if end is not None:
                targets.append(end)

        # dummy rows
        for side, declared in (("below", row.dummy_row_below), ("above", row.dummy_row_above)):
            if declared:
                failures += dummy_row(row, side, band, sizes[0][0], sorted(targets, key=lambda g: g.box.left),
                                      gates, ctx)
    return failures, counted


def check_arrays(arrays: list[Array], capm: db.Region, ctx: Context) -> list[str]:
    """The dummy ring of every MIM array: one unit a pitch outside, corners included."""
    units = [p.bbox() for p in capm.each()]
    failures = []
    for array in arrays:
        area = ctx.dbu_box(array.matched_um)
        matched = [b for b in units if centred_in(b, area)]
        if not matched:
            failures.append(f"{array.name}: no capm unit has its centre in matched_um {ctx.box(area)}")
            continue
        sizes = sorted({(b.width(), b.height()) for b in matched})
        if len(sizes) > 1:
            listed = ", ".join(f"{ctx.um(w)} x {ctx.um(h)}" for w, h in sizes)
            failures.append(f"{array.name}: the matched units in {ctx.box(area)} differ in size ({listed} um)")
            continue
        size = sizes[0]

        # ring positions, in doubled database units
        xs = sorted({b.left + b.right for b in matched})
        ys = sorted({b.bottom + b.top for b in matched})
        if len(xs) < 2 or len(ys) < 2:
            failures.append(f"{array.name}: {len(xs)} columns and {len(ys)} rows of matched units; "
                            "two of each are needed to set the dummy ring's pitch")
            continue
        ring_xs = [2 * xs[0] - xs[1]] + xs + [2 * xs[-1] - xs[-2]]
        ring_ys = [2 * ys[0] - ys[1]] + ys + [2 * ys[-1] - ys[-2]]
        positions = [(x, y) for y in ring_ys for x in ring_xs
                     if x in (ring_xs[0], ring_xs[-1]) or y in (ring_ys[0], ring_ys[-1])]

        for x, y in positions:
            here = [b for b in units if 2 * b.left <= x <= 2 * b.right and 2 * b.bottom <= y <= 2 * b.top]
            where = ctx.point(x / 2, y / 2)
            if not here:
                failures.append(f"{array.name}: no dummy unit at {where} of the dummy ring")
                continue
            unit = min(here, key=lambda b: (abs(b.left + b.right - x) + abs(b.bottom + b.top - y), b.left, b.bottom))
            if (unit.width(), unit.height()) != size or abs(unit.left + unit.right - x) > 2 \
                    or abs(unit.bottom + unit.top - y) > 2:
                failures.append(f"{array.name}: dummy unit at {where} of the dummy ring is "
                                f"{ctx.um(unit.width())} x {ctx.um(unit.height())} um centred at "
                                f"{ctx.centre(unit)}; the matched units are {ctx.um(size[0])} x {ctx.um(size[1])} um")
    return failures


def check_rings(gates: list[Gate], rings: list[Ring], ctx: Context) -> tuple[list[str], int]:
    """Every gate in the hole of a closed ring of its kind, each such ring contacted."""
    failures, ringed = [], 0
    used: dict[tuple[int, int], Ring] = {}
    for gate in gates:
        if gate.kind == "straddle":
            failures.append(f"gate at {ctx.centre(gate.box)}: partly in n-well, neither nfet nor pfet")
            continue
        held = False
        for k, ring in enumerate(rings):
            if ring.kind != gate.kind or ring.well != gate.well or not gate.box.inside(ring.polygon.bbox()):
                continue
            if not db.Region(gate.box).interacting(db.Region(ring.polygon)).is_empty():
                continue
            for h, hole in enumerate(ring.holes):
                if inside(gate.box, hole):
                    held = True
                    used[(k, h)] = ring
        if held:
            ringed += 1
        else:
            failures.append(f"{gate.kind} gate at {ctx.centre(gate.box)} (L {ctx.um(gate.l)} um, "
                            f"W {ctx.um(gate.w)} um): no closed guard ring of {RING_KINDS[gate.kind]} around it")

    # contacts along each hole that holds a gate
    step = SAMPLE_STEP_UM / ctx.dbu
    reach = CONTACT_REACH_UM / ctx.dbu
    for (k, h), ring in sorted(used.items()):
        where = f"{ring.kind} guard ring {ctx.box(ring.polygon.bbox())}"
        if len(ring.cuts) == 0:
            failures.append(f"{where}: no licon cut on the ring")
            continue
        x, y, distance = worst_contact(contour_points(list(ring.holes[h].each_point_hull()), step), ring.cuts)
        if distance > reach + 1e-6:
            failures.append(f"{where}: its hole's edge at {ctx.point(x, y)} lies {distance * ctx.dbu:.3f} um "
                            f"from the nearest licon on the ring (limit {CONTACT_REACH_UM} um)")
    return failures, ringed


# ---- one cell --------------------------------------------------------------

@dataclass
class CellResult:
    cell: str
    failures: list[str] = field(default_factory=list)
    summary: str = ""

    @property
    def passed(self) -> bool:
        return not self.failures

    def lines(self) -> list[str]:
        if self.passed:
            return [f"{self.cell}: pass ({self.summary})"]
        return [f"{self.cell}: {failure}" for failure in self.failures]


def check_cell(cell: str, gds: Path | str, meta: Path | str) -> CellResult:
    """The rule on one cell's GDS and metadata; a failure to read or run is a failure."""
    gds, meta = Path(gds), Path(meta)
    result = CellResult(cell)
    try:
        loaded = rule = None
        try:
            loaded = read_top(gds, cell)
        except RuleError as error:
            result.failures.append(str(error))
        try:
            rule = read_rule(meta)
        except RuleError as error:
            result.failures.append(str(error))
        if loaded is None or rule is None:
            return result

        layout, top = loaded
        rows, arrays, blocks = rule
        ctx = Context(layout.dbu)
        wells = list(layer_region(layout, top, "nwell").each())
        gates = find_gates(layout, top, wells)
        areas = [ctx.dbu_box(block.box_um) for block in blocks]
        inside_blocks = [any(centred_in(g.box, area) for area in areas) for g in gates]
        left_out = sum(inside_blocks)
        gates = [g for g, skipped in zip(gates, inside_blocks) if not skipped]
        if gates and not rows:
            result.failures.append(f"{meta}: {len(gates)} MOS gates in {gds} but layout_rule lists no mos_rows")
        row_failures, matched = check_rows(rows, gates, ctx)
        array_failures = check_arrays(arrays, layer_region(layout, top, "capm"), ctx)
        ring_failures, ringed = check_rings(gates, find_rings(layout, top, wells), ctx)
        result.failures += row_failures + array_failures + ring_failures
        result.summary = f"{matched} gates in {len(rows)} rows, {ringed} in rings; {len(arrays)} arrays"
        if blocks:
            result.summary += f"; {left_out} gates of {len(blocks)} standard-cell blocks not judged"
    except Exception as error:
        result.failures.append(f"the rule could not run on {gds} and {meta}: {type(error).__name__}: {error}")
    return result


# ---- command line ----------------------------------------------------------

def check_build(cells: list[str], build_dir: Path | str, listed: list[str] | None = None) -> list[CellResult]:
    """The rule on build_dir/gds/CELL.gds and build_dir/meta/CELL.json of each cell."""
    build_dir = Path(build_dir)
    results = []
    for cell in cells:
        if listed is not None and cell not in listed:
            results.append(CellResult(cell, ["not in the [library] cells of the sign-off configuration"]))
            continue
        results.append(check_cell(cell, build_dir / "gds" / f"{cell}.gds", build_dir / "meta" / f"{cell}.json"))
    return results


def judged_cells(cells: list[str], generators: dict | None = None) -> tuple[list[str], list[str]]:
    """The cells the rule judges and the standard-cell blocks it leaves out (generator kind logic).

    A cell with no generator is judged, since nothing says it is a standard-cell block.
    """
    generators = build.GENERATORS if generators is None else generators
    logic = [cell for cell in cells if cell in generators and generators[cell][0] == "logic"]
    return [cell for cell in cells if cell not in logic], logic


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m gimcap.rules",
                                     description="Dummy and guard-ring rule on the cells of the sign-off list.")
    parser.add_argument("cells", nargs="*", metavar="CELL", help="cells to check (default: every listed cell)")
    parser.add_argument("--config", default=str(build.CONFIG), help="sign-off configuration")
    parser.add_argument("--build", default="build", help="build folder holding gds/ and meta/")
    args = parser.parse_args(argv)
    try:
        listed = build.listed_cells(args.config)
    except build.BuildError as error:
        print(f"gimcap.rules: {error}")
        print("RULES FAIL (no cell list)")
        return 1

    judged, left_out = judged_cells(args.cells or listed)
    for cell in left_out:
        print(f"{cell}: not judged (generator kind logic, a standard-cell block)")
    if not judged:
        print("RULES FAIL (no cell to judge)")
        return 1
    results = check_build(judged, args.build, listed)
    for result in results:
        for line in result.lines():
            print(line)
    failed = sum(1 for result in results if not result.passed)
    if failed:
        print(f"RULES FAIL ({failed} of {len(results)} cells)")
        return 1
    print(f"RULES PASS ({len(results)} cells)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
