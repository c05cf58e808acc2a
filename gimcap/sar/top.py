# ----------------------------------------------------------------------------
# top.py: sar8, its three blocks placed and routed
# ----------------------------------------------------------------------------

from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .. import gdsread, netlists, pdk, views
from .. import geometry as geo
from ..primitives import devrow
from . import dac

GENERATOR = "gimcap.sar.top"
SYMBOLS   = Path(__file__).resolve().parents[2] / "xschem"
SCHEMATIC = SYMBOLS / "sar8.sch"
STEPS     = 7

# instance -> block cell, as in the schematic
BLOCKS = {"XDAC": "dac", "XCMP": "comparator", "XLOGIC": "sarlogic"}

PORTS     = ["VINP", "VINN", "CLK"] + [f"DOUT[{k}]" for k in range(8)] + ["DONE", "VDD", "VSS"]
STEP_NETS = [f"FP{k}" for k in range(1, STEPS + 1)] + [f"FN{k}" for k in range(1, STEPS + 1)]
PROBED    = ["TOPP", "TOPN", "CKC", "CMPP", "CMPN"] + STEP_NETS
LONG_NETS = ("CKC", "CMPP", "CMPN")

# ---- layout ----------------------------------------------------------------

EDGE_GAP_UM   = 0.6
TRACK_W_UM    = devrow.TRACK_W_UM    # met3 runs
STEP_M2_W_UM  = 0.26                 # as wide as the logic's pin wires
STEP_M4_W_UM  = dac.WIRE_W_UM        # as wide as the dac's pin wires
RUN_PITCH_UM  = 0.9                  # met3 runs of the step channel; also a meander's depth
LONG_W_UM     = 0.4                  # met4 of CKC, CMPP, CMPN and CLK
LONG_PITCH_UM = 4.0                  # apart, for little coupling between CKC, CMPP and CMPN
LONG_GAP_UM   = 2.0                  # the dac's edge to the nearest of them
TOP_W_UM      = dac.TOP_W_UM
INPUT_W_UM    = 0.4                  # met4 onto the comparator's input strips
PORT_W_UM     = 0.3
PAD_UM        = 0.8                  # via3 pads of the long wires' corners and the supply stubs
RING_W_UM     = 1.6
RING_GAP_UM   = 0.8
LENGTH_TOL_UM = 0.01                 # step wires equal within two grid steps


class TopError(RuntimeError):
    """A block of sar8 is missing, garbled or lacks a pin, or the top cannot be routed."""


# ---- blocks ----------------------------------------------------------------

@dataclass
class Block:
    name: str
    cell: db.Cell
    labels: dict[str, tuple[float, float]]
    meta: dict
    bbox: db.DBox
    trans: db.Trans = field(default_factory=db.Trans)

    def at(self, x_um: float, y_um: float) -> tuple[float, float]:
        point = self.trans * db.Point(geo.um(x_um), geo.um(y_um))
        return pdk.snap_um(point.x * pdk.DBU_UM), pdk.snap_um(point.y * pdk.DBU_UM)

    def pin(self, name: str) -> tuple[float, float]:
        if name not in self.labels:
            raise TopError(f"block {self.name} has no pin label {name}")
        return self.at(*self.labels[name])

    def box(self, box_um) -> db.DBox:
        moved = db.Box(*(geo.um(v) for v in box_um)).transformed(self.trans)
        return moved.to_dtype(pdk.DBU_UM)

    def placed_bbox(self) -> db.DBox:
        return self.bbox.transformed(self.trans.to_dtype(pdk.DBU_UM))

    def shape_under(self, name: str, metal: str) -> db.DBox:
        """The run of the block's `metal` under the pin label `name`, in top um: its extent
        along x at the label's y by its extent along y at the label's x."""
        if name not in self.labels:
            raise TopError(f"block {self.name} has no pin label {name}")
        x, y = (geo.um(v) for v in self.labels[name])
        layout = self.cell.layout()
        index = layout.find_layer(*pdk.LAYERS[metal])
        region = db.Region() if index is None else db.Region(self.cell.begin_shapes_rec(index)).merged()
        spot = db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))
        under = region.interacting(spot)
        if under.count() != 1:
            raise TopError(f"block {self.name}: pin label {name} sits on {under.count()} {metal} shapes, not one")
        whole = under.bbox()
        across = (under & db.Region(db.Box(whole.left, y - 1, whole.right, y + 1))).interacting(spot).bbox()
        along = (under & db.Region(db.Box(x - 1, whole.bottom, x + 1, whole.top))).interacting(spot).bbox()
        run = db.Box(across.left, along.bottom, across.right, along.top)
        return run.transformed(self.trans).to_dtype(pdk.DBU_UM)


def block_paths(blocks_dir: Path, block: str) -> tuple[Path, Path, Path]:
    """GDS, metadata and subcircuit of a built block; fails naming the first one missing."""
    paths = (blocks_dir / "gds" / f"{block}.gds", blocks_dir / "meta" / f"{block}.json",
             blocks_dir / "spice" / f"{block}.spice")
    for kind, path in zip(("GDS", "metadata", "subcircuit"), paths):
        if not path.is_file():
            raise TopError(f"block {block}: no {kind} {path}; sar8 is built after its blocks")
    return paths


def read_blocks(layout: db.Layout, blocks_dir: Path) -> dict[str, Block]:
    """The three blocks read into `layout`, their own labels cleared; fails on a cell name two blocks share."""
    owners: dict[str, str] = {}
    for block in BLOCKS.values():
        gds, _, _ = block_paths(blocks_dir, block)
        try:
            probe, _ = gdsread.read_top(gds, block)
        except gdsread.GdsError as error:
            raise TopError(f"block {block}: {error}") from None
        for cell in probe.each_cell():
            if cell.name in owners:
                raise TopError(f"blocks {owners[cell.name]} and {block} both hold a cell {cell.name}")
            owners[cell.name] = block

    blocks = {}
    for block in BLOCKS.values():
        gds, meta_path, _ = block_paths(blocks_dir, block)
        try:
            meta = json.loads(meta_path.read_text())
        except (UnicodeDecodeError, json.JSONDecodeError) as error:
            raise TopError(f"block {block}: {meta_path} can't be read as JSON: {error}") from None
        try:
            cell, labels = dac.read_cell(layout, gds, block)
        except dac.DacError as error:
            raise TopError(str(error)) from None
        blocks[block] = Block(block, cell, labels, meta, cell.dbbox())
    for block in blocks.values():
        for index in layout.layer_indexes():
            shapes = block.cell.shapes(index)
            texts = [shape for shape in shapes.each() if shape.is_text()]
            for shape in texts:
                shapes.erase(shape)
    return blocks


def meta_box(block: Block, key: str) -> db.DBox:
    boxes = block.meta.get("boxes_um", {})
    if key not in boxes:
        raise TopError(f"block {block.name}: metadata has no boxes_um {key}")
    return block.box(boxes[key])


# ---- wires -----------------------------------------------------------------

@dataclass
class Wire:
    """A routed net as centreline segments: (metal, x1, y1, x2, y2, w_um), each straight."""
    net: str
    segments: list[tuple[str, float, float, float, float, float]] = field(default_factory=list)

    def add(self, metal: str, x1: float, y1: float, x2: float, y2: float, w_um: float) -> None:
        if x1 != x2 and y1 != y2:
            raise TopError(f"{self.net}: segment {x1},{y1} to {x2},{y2} is not straight")
        self.segments.append((metal, pdk.snap_um(x1), pdk.snap_um(y1), pdk.snap_um(x2), pdk.snap_um(y2), w_um))

    def length_um(self) -> float:
        return round(sum(abs(x2 - x1) + abs(y2 - y1) for _, x1, y1, x2, y2, _ in self.segments), 4)

    def boxes(self) -> list[tuple[str, db.DBox]]:
        out = []
        for metal, x1, y1, x2, y2, w in self.segments:
            half = w / 2
            out.append((metal, db.DBox(min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half,
                                       max(y1, y2) + half)))
        return out

    def draw(self, top: db.Cell) -> None:
        for metal, box in self.boxes():
            geo.box(top, metal, box.left, box.bottom, box.right, box.top)

    def as_meta(self) -> dict:
        return {"length_um": self.length_um(), "segments": [list(s) for s in self.segments]}


def pad3(top: db.Cell, x_um: float, y_um: float, side_um: float = PAD_UM) -> None:
    geo.via(top, "met3", "met4", x_um - side_um / 2, y_um - side_um / 2, x_um + side_um / 2, y_um + side_um / 2)


# ---- step channel -----------------------------------------------------------

@dataclass
class Step:
    net: str
    a: float          # logic pin x
    b: float          # dac pin x
    extra_um: float   # length the meander adds

    @property
    def west(self) -> bool:
        return self.b < self.a

    @property
    def meander(self) -> bool:
        return self.extra_um > LENGTH_TOL_UM

    @property
    def reach_um(self) -> float:
        """How far the meander runs past the dac pin."""
        return pdk.snap_um((self.extra_um - 2 * RUN_PITCH_UM) / 2) if self.meander else 0.0

    def span(self) -> tuple[float, float]:
        pad = TRACK_W_UM / 2
        if self.west:
            return self.b - self.reach_um - pad, self.a + pad
        return self.a - pad, self.b + self.reach_um + pad


def logic_pin(net: str) -> str:
    """The logic's pin of a step net: FP3 is FP[3]."""
    return f"{net[:2]}[{net[2:]}]"


def logic_offset(dac_pins: dict[str, float], logic_pins: dict[str, float]) -> float:
    """The logic's x that makes the two longest step wires, FP1 and FN1, equal."""
    total = dac_pins["FP1"] + dac_pins["FN1"] - logic_pins["FP1"] - logic_pins["FN1"]
    return pdk.snap_um(total / 2)


def plan_steps(dac_pins: dict[str, float], logic_pins: dict[str, float]) -> list[Step]:
    """Each step wire's meander, for equal horizontal lengths."""
    reach = {net: abs(dac_pins[net] - logic_pins[net]) for net in STEP_NETS}
    longest = max(reach.values())
    steps = []
    for net in STEP_NETS:
        extra = round(longest - reach[net], 4)
        if LENGTH_TOL_UM < extra < 2 * RUN_PITCH_UM:
            raise TopError(f"step wire {net} is {extra} um short, less than one meander adds")
        steps.append(Step(net, logic_pins[net], dac_pins[net], extra))
    return steps


def band_plan(steps: list[Step]) -> list[list[Step]]:
    """Bands of the channel, north first: westward wires by dac pin from the west, eastward
    from the east, paired in one band where their spans keep apart."""
    west = sorted((s for s in steps if s.west), key=lambda s: s.b)
    east = sorted((s for s in steps if not s.west), key=lambda s: -s.b)
    bands = []
    for k in range(max(len(west), len(east))):
        pair = [s for s in (west[k] if k < len(west) else None, east[k] if k < len(east) else None) if s]
        if len(pair) == 2:
            (w1, w2), (e1, e2) = pair[0].span(), pair[1].span()
            if w2 + EDGE_GAP_UM > e1:
                bands += [[pair[1]], [pair[0]]]
                continue
        bands.append(pair)
    return bands


def route_steps(bands: list[list[Step]], y_dac: float) -> tuple[dict[str, Wire], float]:
    """Step wires from the logic's north edge (returned) up to the dac's south edge at y_dac."""
    y = pdk.snap_um(y_dac - EDGE_GAP_UM - TRACK_W_UM / 2)
    rows = []
    for band in bands:
        meander = any(s.meander for s in band)
        rows.append((band, y, pdk.snap_um(y - RUN_PITCH_UM) if meander else y))
        y = pdk.snap_um(y - (2 if meander else 1) * RUN_PITCH_UM)
    lowest = min(low for _, _, low in rows)
    y_logic = pdk.snap_um(lowest - TRACK_W_UM / 2 - EDGE_GAP_UM)

    wires = {}
    for band, upper, lower in rows:
        for step in band:
            wire = Wire(step.net)
            wire.add("met2", step.a, y_logic, step.a, upper, STEP_M2_W_UM)
            if step.meander:
                turn = step.b - step.reach_um if step.west else step.b + step.reach_um
                wire.add("met3", step.a, upper, turn, upper, TRACK_W_UM)
                wire.add("met3", turn, upper, turn, lower, TRACK_W_UM)
                wire.add("met3", turn, lower, step.b, lower, TRACK_W_UM)
            else:
                wire.add("met3", step.a, upper, step.b, upper, TRACK_W_UM)
            wire.add("met4", step.b, lower if step.meander else upper, step.b, y_dac, STEP_M4_W_UM)
            wires[step.net] = wire
    return wires, y_logic


# ---- schematic -------------------------------------------------------------

def schematic_netlist(name: str, run_dir: Path, blocks_dir: Path, schematic: Path = SCHEMATIC) -> str:
    """xschem's netlist of the schematic, on the symbols of the xschem folder, checked to hold
    each block once with its own port count."""
    if shutil.which("xschem") is None:
        raise TopError("missing tool: xschem (not on the PATH)")
    if not schematic.is_file():
        raise TopError(f"schematic missing: {schematic}")
    try:
        rcfile = pdk.kit_file("libs.tech", "xschem", "xschemrc")
    except pdk.PdkError as error:
        raise TopError(str(error)) from None
    run_dir = run_dir.resolve()
    if run_dir.exists():
        shutil.rmtree(run_dir)
    # xschem exits 1 without a netlist when HOME has no .xschem folder
    home = run_dir / "home"
    (home / ".xschem").mkdir(parents=True)
    out = run_dir / "out"
    out.mkdir()
    command = ["xschem", "--rcfile", str(rcfile), "--tcl", "set undo_type memory; set lvs_netlist 1",
               "-n", "-s", "-q", "-x", "-o", str(out), "-N", f"{name}.spice", str(schematic.resolve())]
    process = subprocess.run(command, cwd=SYMBOLS, capture_output=True, text=True, timeout=120,
                             env=dict(os.environ, HOME=str(home)))
    netlist = out / f"{name}.spice"
    if process.returncode != 0 or not netlist.is_file():
        tail = (process.stderr or process.stdout).strip().splitlines()[-3:]
        raise TopError(f"xschem wrote no netlist of {schematic} (exit {process.returncode}): {' '.join(tail)}")
    text = netlist.read_text()
    missing = re.findall(r"^\*\s+(\S+)\s+-\s+(\S+)\s+IS MISSING", text, flags=re.M)
    if missing:
        raise TopError(f"{schematic}: symbol {', '.join(f'{s} of {i}' for i, s in missing)} not found")
    try:
        ports = netlists.subckt_ports(text, schematic.stem)
    except ValueError as error:
        raise TopError(f"xschem's netlist of {schematic}: {error}") from None
    if ports != PORTS:
        raise TopError(f"{schematic}: ports {' '.join(ports)}, not {' '.join(PORTS)}")

    joined = re.sub(r"\n\+", " ", text)
    for instance, block in BLOCKS.items():
        lines = [line.split() for line in joined.splitlines() if line.split()[:1] == [instance]]
        if len(lines) != 1 or lines[0][-1] != block:
            raise TopError(f"{schematic}: instance {instance} of {block} not found once")
        _, _, spice = block_paths(blocks_dir, block)
        wanted = netlists.subckt_ports(spice.read_text(), block)
        if len(lines[0]) - 2 != len(wanted):
            raise TopError(f"{schematic}: {instance} has {len(lines[0]) - 2} pins, {block} has {len(wanted)}")
    others = [line.split()[0] for line in joined.splitlines()
              if line.strip() and line.split()[0][0] in "XxMmRrCcDdVvIiQq" and line.split()[0] not in BLOCKS]
    if others:
        raise TopError(f"{schematic}: element {', '.join(others)} is not one of the blocks")

    # the netlist as xschem wrote it, but for the schematic's own path
    text = re.sub(r"^\*\* sch_path: .*$", f"** sch_path: xschem/{schematic.name}", text, count=1, flags=re.M)
    rule = "* " + "-" * 76
    return f"{rule}\n* {name}.spice: xschem netlist of xschem/{schematic.name}\n{rule}\n" + text


# ---- draw ------------------------------------------------------------------

def draw(name: str, cell_dir: Path | str, blocks_dir: Path | str | None = None,
         schematic: Path = SCHEMATIC) -> devrow.Cell:
    """sar8 into cell_dir from the blocks under blocks_dir (default: the build folder two levels up)."""
    cell_dir = Path(cell_dir)
    cell_dir.mkdir(parents=True, exist_ok=True)
    blocks_dir = Path(blocks_dir) if blocks_dir is not None else cell_dir.parent.parent

    layout = db.Layout()
    layout.dbu = pdk.DBU_UM
    blocks = read_blocks(layout, blocks_dir)
    top = layout.create_cell(name)
    array, comparator, logic = blocks["dac"], blocks["comparator"], blocks["sarlogic"]
    wires: dict[str, Wire] = {}

    def insert(block: Block, dx_um: float, dy_um: float) -> None:
        block.trans = db.Trans(geo.um(dx_um), geo.um(dy_um))
        top.insert(db.CellInstArray(block.cell.cell_index(), block.trans))

    # dac as drawn
    insert(array, 0.0, 0.0)
    dac_box = array.placed_bbox()
    axis = float(array.meta.get("axis_um", 0.0))
    if not axis:
        raise TopError("block dac: metadata has no axis_um")

    # comparator on the dac's north edge, centred on the axis
    inp, inn = comparator.labels.get("INP"), comparator.labels.get("INN")
    if inp is None or inn is None:
        raise TopError("block comparator has no pin label INP or INN")
    route_y = pdk.snap_um(dac_box.top + EDGE_GAP_UM + TOP_W_UM / 2)
    bottom = pdk.snap_um(route_y + TOP_W_UM / 2 + 2 * EDGE_GAP_UM)
    insert(comparator, pdk.snap_um(axis - (inp[0] + inn[0]) / 2), pdk.snap_um(bottom - comparator.bbox.bottom))
    cmp_box = comparator.placed_bbox()

    # top plates: mirror images out to the inputs, the shield between them
    for spine, pin in (("TOPP", "INP"), ("TOPN", "INN")):
        xs, _ = array.pin(spine)
        strip = comparator.shape_under(pin, "met3")
        xi = pdk.snap_um(strip.center().x)
        wire = Wire(spine)
        wire.add("met4", xs, dac_box.top - 0.3, xs, route_y, TOP_W_UM)
        wire.add("met4", xs, route_y, xi, route_y, TOP_W_UM)
        wire.add("met4", xi, route_y, xi, strip.bottom + 0.8, INPUT_W_UM)
        wire.draw(top)
        pad3(top, xi, strip.bottom + 0.6, geo.via_min_um("met3", "met4"))
        geo.label(top, "met4", spine, (xs + xi) / 2, route_y)
        wires[spine] = wire
    shield = meta_box(array, "shield")
    geo.box(top, "met4", shield.left, shield.top - 0.3, shield.right, cmp_box.bottom - EDGE_GAP_UM)

    # logic under the dac, its step wires of equal length
    dac_pins = {net: array.pin(net)[0] for net in STEP_NETS}
    logic_pins = {net: logic.pin(logic_pin(net))[0] for net in STEP_NETS}
    logic_x = logic_offset(dac_pins, logic_pins)
    steps = plan_steps(dac_pins, {net: pdk.snap_um(x + logic_x) for net, x in logic_pins.items()})
    step_wires, y_logic = route_steps(band_plan(steps), dac_box.bottom)
    insert(logic, logic_x, pdk.snap_um(y_logic - logic.bbox.top))
    logic_box = logic.placed_bbox()
    for net, wire in step_wires.items():
        wire.draw(top)
        _, _, _, x, y, _ = wire.segments[0]
        devrow.via2(top, x, y)
        _, x, y, _, _, _ = wire.segments[-1]
        dac.via3(top, x, y)
        geo.label(top, "met4", net, x, dac_box.bottom - 0.3)
        wires[net] = wire

    # comparator's outputs and clock around the dac's west end, kept apart down to
    # the logic, where the lowest and highest pins' wires step in to their pins
    west_x = {net: pdk.snap_um(dac_box.left - LONG_GAP_UM - k * LONG_PITCH_UM) for k, net in enumerate(LONG_NETS)}
    over = {"CMPP": pdk.snap_um(cmp_box.top + EDGE_GAP_UM + PAD_UM / 2)}
    over["CMPN"] = pdk.snap_um(over["CMPP"] + LONG_PITCH_UM)
    by_height = sorted(LONG_NETS, key=lambda net: logic.pin(net)[1])
    step_x = pdk.snap_um(logic_box.left - 1.5)
    for net in LONG_NETS:
        _, pin_y = logic.pin(net)
        run_y = pdk.snap_um(pin_y + (by_height.index(net) - 1) * LONG_PITCH_UM)
        wire = Wire(net)
        if net == "CKC":
            track = comparator.shape_under("CLK", "met3")
            y_start = pdk.snap_um(track.center().y)
            wire.add("met3", track.left + 0.3, y_start, west_x[net], y_start, TRACK_W_UM)
        else:
            track = comparator.shape_under(net, "met3")
            xo = pdk.snap_um(track.left + 0.2 if net == "CMPP" else track.right - 0.2)
            yo = pdk.snap_um(track.center().y)
            geo.via(top, "met3", "met4", xo - 0.19, yo - 0.19, xo + 0.19, yo + 0.19)
            wire.add("met4", xo, yo, xo, over[net], LONG_W_UM)
            pad3(top, xo, over[net])
            wire.add("met3", xo, over[net], west_x[net], over[net], TRACK_W_UM)
            y_start = over[net]
        pad3(top, west_x[net], y_start)
        wire.add("met4", west_x[net], y_start, west_x[net], run_y, LONG_W_UM)
        pad3(top, west_x[net], run_y)
        if run_y != pin_y:
            wire.add("met3", west_x[net], run_y, step_x, run_y, TRACK_W_UM)
            pad3(top, step_x, run_y)
            wire.add("met4", step_x, run_y, step_x, pin_y, LONG_W_UM)
            pad3(top, step_x, pin_y)
            wire.add("met3", step_x, pin_y, logic_box.left + 0.5, pin_y, TRACK_W_UM)
        else:
            wire.add("met3", west_x[net], pin_y, logic_box.left + 0.5, pin_y, TRACK_W_UM)
        wire.draw(top)
        geo.label(top, "met4", net, west_x[net], (dac_box.top + dac_box.bottom) / 2)
        wires[net] = wire

    # clock: port north over the P switch, and around the east end to the logic
    rail = meta_box(array, "rail_CLK")
    east_x = pdk.snap_um(dac_box.right + 1.0)
    feed_y = pdk.snap_um(logic_box.bottom - EDGE_GAP_UM - PAD_UM / 2)
    logic_clk_x = pdk.snap_um(logic.shape_under("CLK", "met2").center().x)
    clock = Wire("CLK")
    clock.add("met3", rail.right - 0.3, rail.center().y, east_x, rail.center().y, rail.height())
    clock.add("met4", east_x, rail.center().y, east_x, feed_y, LONG_W_UM)
    clock.add("met3", east_x, feed_y, logic_clk_x, feed_y, TRACK_W_UM)
    clock.add("met2", logic_clk_x, feed_y, logic_clk_x, logic_box.bottom + 0.3, PORT_W_UM)
    clock.draw(top)
    pad3(top, east_x, rail.center().y)
    pad3(top, east_x, feed_y)
    devrow.via2(top, logic_clk_x, feed_y)
    wires["CLK"] = clock

    # content, then the rings around it: VDD inside, VSS outside
    content = top.dbbox()
    inner = db.DBox(content.left - RING_GAP_UM - RING_W_UM, content.bottom - RING_GAP_UM - RING_W_UM,
                    content.right + RING_GAP_UM + RING_W_UM, content.top + RING_GAP_UM + RING_W_UM)
    step_out = RING_GAP_UM + RING_W_UM
    outer = db.DBox(inner.left - step_out, inner.bottom - step_out, inner.right + step_out, inner.top + step_out)
    for box in (inner, outer):
        ring(top, box)

    def west_side(box: db.DBox) -> tuple[float, float]:
        return box.left, box.left + RING_W_UM

    def east_side(box: db.DBox) -> tuple[float, float]:
        return box.right - RING_W_UM, box.right

    # dac: south rails to both rings' sides
    for net, ring_box in (("VDD", inner), ("VSS", outer)):
        rail = meta_box(array, f"rail_{net}")
        for side in (west_side(ring_box), east_side(ring_box)):
            x_from = rail.left + 0.5 if side[0] < rail.left else rail.right - 0.5
            x_to = side[0] if side[0] < rail.left else side[1]
            geo.box(top, "met3", min(x_from, x_to), rail.bottom, max(x_from, x_to), rail.top)
            geo.via(top, "met3", "met4", side[0], rail.bottom, side[1], rail.top)

    # comparator: VDD track east to the inner ring, VSS track up to met4 and east to the outer ring
    vdd = comparator.shape_under("VDD", "met3")
    y = pdk.snap_um(vdd.center().y)
    geo.box(top, "met3", vdd.right - 0.3, vdd.bottom, cmp_box.right + EDGE_GAP_UM, vdd.top)
    geo.box(top, "met3", cmp_box.right + 0.2, y - PAD_UM / 2, inner.right, y + PAD_UM / 2)
    geo.via(top, "met3", "met4", inner.right - RING_W_UM, y - PAD_UM / 2, inner.right, y + PAD_UM / 2)
    vss = comparator.shape_under("VSS", "met3")
    y = pdk.snap_um(vss.center().y)
    x = pdk.snap_um(vss.right - 0.25)
    geo.via(top, "met3", "met4", x - 0.19, y - 0.19, x + 0.19, y + 0.19)
    geo.hwire(top, "met4", x - 0.19, cmp_box.right + EDGE_GAP_UM + PAD_UM, y, LONG_W_UM)
    pad3(top, cmp_box.right + EDGE_GAP_UM + PAD_UM / 2, y)
    geo.box(top, "met3", cmp_box.right + EDGE_GAP_UM, y - PAD_UM / 2, outer.right, y + PAD_UM / 2)
    geo.via(top, "met3", "met4", outer.right - RING_W_UM, y - PAD_UM / 2, outer.right, y + PAD_UM / 2)

    # logic: straps down to the south sides; VDD's goes on to the edge as the port
    for net, ring_box in (("VDD", inner), ("VSS", outer)):
        strap = logic.shape_under(net, "met4")
        geo.box(top, "met4", strap.left, outer.bottom, strap.right, strap.bottom + 0.5)
        geo.via(top, "met3", "met4", strap.left, ring_box.bottom, strap.right, ring_box.bottom + RING_W_UM)
        geo.label(top, "met4", net, strap.center().x, outer.bottom + 0.25)

    # ports: inputs and clock north, code and DONE south
    for net in ("VINP", "VINN", "CLK"):
        x, y = array.pin(net)
        if net == "CLK":
            dac.via3(top, x, y)
        geo.vwire(top, "met4", x, y, outer.top, PORT_W_UM)
        geo.label(top, "met4", net, x, outer.top - 0.25)
    for net in [f"DOUT[{k}]" for k in range(8)] + ["DONE"]:
        x = pdk.snap_um(logic.shape_under(net, "met2").center().x)
        geo.vwire(top, "met2", x, outer.bottom, logic_box.bottom + 0.3, STEP_M2_W_UM)
        geo.label(top, "met2", net, x, outer.bottom + 0.25)

    # Bottom-plate nets are labelled on the cdac's met2 pins by their flattened
    # schematic names: signoff names a net it matched by the schematic and an
    # ambiguous or unmatched one by its label, and both must give one name.
    plates = array.meta.get("plates_met2_um", {})
    if len(plates) != 2 * len(dac.GROUPS):
        raise TopError(f"block dac: metadata lists {len(plates)} bottom-plate nets, not {2 * len(dac.GROUPS)}")
    plate_labels = {plate_label(net): point for net, point in plates.items()}
    for net, (x, y) in sorted(plate_labels.items()):
        geo.label(top, "met2", net, *array.at(x, y))

    gds = cell_dir / f"{name}.gds"
    layout.write(str(gds))

    # metadata and views
    bbox = top.dbbox()
    rule = {"mos_rows": [], "mim_arrays": [], "standard_cell_blocks": []}
    for prefix, block in (("XDAC", array), ("XCMP", comparator)):
        if "layout_rule" not in block.meta:
            raise TopError(f"block {block.name}: metadata has no layout_rule")
        moved = dac.moved_rule(block.meta, prefix, block.trans)
        for key in ("mos_rows", "mim_arrays"):
            rule[key] += moved[key]
    rule["standard_cell_blocks"].append({"name": "XLOGIC", "box_um": box_list(logic_box)})
    keepout = {key: box_list(meta_box(array, key)) for key in ("cdac", "spine_TOPP", "spine_TOPN", "sampswitch_P",
                                                             "sampswitch_N")}
    lengths = {net: step_wires[net].length_um() for net in STEP_NETS}
    meta = {
        "generated_by": GENERATOR,
        "cell": name,
        "ports": PORTS,
        "probed": PROBED + sorted(plate_labels),
        "blocks": {instance: {"cell": block, "box_um": box_list(blocks[block].placed_bbox()),
                              "origin_um": [blocks[block].trans.disp.x * pdk.DBU_UM,
                                            blocks[block].trans.disp.y * pdk.DBU_UM]}
                   for instance, block in BLOCKS.items()},
        "keepout_um": keepout,
        "step_length_um": max(lengths.values()),
        "step_spread_um": round(max(lengths.values()) - min(lengths.values()), 4),
        "wires": {net: wire.as_meta() for net, wire in sorted(wires.items())},
        "rings_um": {"VDD": box_list(inner), "VSS": box_list(outer), "width_um": RING_W_UM},
        "dummies": sum(int(block.meta.get("dummies", 0)) for block in blocks.values()),
        "width_um": round(bbox.width(), 3),
        "height_um": round(bbox.height(), 3),
        "area_um2": round(bbox.width() * bbox.height(), 2),
        "layout_rule": rule,
    }
    spice = schematic_netlist(name, cell_dir / "xschem", blocks_dir, schematic)
    symbol = views.box_symbol(name, PORTS, ["VINP", "VINN", "CLK"], GENERATOR)
    (cell_dir / f"{name}.spice").write_text(spice)
    (cell_dir / f"{name}.sym").write_text(symbol)
    (cell_dir / f"{name}.json").write_text(json.dumps(meta, indent=1) + "\n")
    problems = check_layout(gds, meta, name)
    if problems:
        raise TopError("; ".join(problems))
    return devrow.Cell(name, gds, spice, symbol, meta)


# ---- checks ----------------------------------------------------------------

def wire_length_um(segments: list) -> float:
    return round(sum(abs(s[3] - s[1]) + abs(s[4] - s[2]) for s in segments), 4)


def segment_box(segment: list) -> db.DBox:
    _, x1, y1, x2, y2, w = segment
    return db.DBox(min(x1, x2) - w / 2, min(y1, y2) - w / 2, max(x1, x2) + w / 2, max(y1, y2) + w / 2)


def check_layout(gds: Path | str, meta: dict, name: str = "sar8") -> list[str]:
    """What is wrong with a built top: a wire not drawn as its metadata gives it, step wires
    of unequal length, a long wire over a keep-out box of the dac, a port off the cell's
    edge, a probed net not labelled once."""
    try:
        layout, top = gdsread.read_top(Path(gds), name)
    except gdsread.GdsError as error:
        raise TopError(str(error)) from None
    for key in ("wires", "keepout_um", "ports", "probed"):
        if key not in meta:
            raise TopError(f"metadata of {name} has no {key}")
    problems = []
    dbu = layout.dbu

    def region(metal: str) -> db.Region:
        index = layout.find_layer(*pdk.LAYERS[metal])
        return db.Region() if index is None else db.Region(top.shapes(index)).merged()

    metals = {metal: region(metal) for metal in ("met2", "met3", "met4")}

    # wires as drawn
    wires = meta["wires"]
    for net, wire in sorted(wires.items()):
        for segment in wire.get("segments", []):
            if len(segment) != 6 or segment[0] not in metals:
                raise TopError(f"metadata of {name}: {net} has a garbled segment {segment!r}")
            box = db.Region(segment_box(segment).to_itype(dbu))
            if not (box - metals[segment[0]]).is_empty():
                problems.append(f"{net}: segment {segment[1:5]} on {segment[0]} is not drawn")

    # equal steps
    absent = [net for net in STEP_NETS if net not in wires]
    if absent:
        problems.append(f"step wire {', '.join(absent)} not routed")
    else:
        lengths = {net: wire_length_um(wires[net]["segments"]) for net in STEP_NETS}
        shortest, longest = min(lengths, key=lengths.get), max(lengths, key=lengths.get)
        if lengths[longest] - lengths[shortest] > LENGTH_TOL_UM + 1e-9:
            problems.append(f"step wires differ by {lengths[longest] - lengths[shortest]:.4f} um "
                            f"({shortest} {lengths[shortest]} um, {longest} {lengths[longest]} um; "
                            f"tolerance {LENGTH_TOL_UM} um)")

    # long wires off the MIM array, the spines and the sampling switches
    for net in LONG_NETS:
        if net not in wires:
            problems.append(f"{net} not routed")
            continue
        for segment in wires[net]["segments"]:
            wire_box = segment_box(segment)
            for key, keepout in sorted(meta["keepout_um"].items()):
                area = wire_box & db.DBox(*keepout)
                if not area.empty() and area.width() > 0 and area.height() > 0:
                    problems.append(f"{net}: segment {segment[1:5]} on {segment[0]} runs over the dac's {key}")

    # labels of the top cell
    labels: dict[str, list[tuple[str, db.Point]]] = {}
    for metal in metals:
        index = layout.find_layer(*pdk.LAYERS[f"{metal}_label"])
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels.setdefault(shape.text.string, []).append((metal, shape.text.trans.disp))
    bbox = top.bbox()
    for port in meta["ports"]:
        found = labels.get(port, [])
        if len(found) != 1:
            problems.append(f"port {port} labelled {len(found)} times in {name}, not once")
            continue
        metal, point = found[0]
        spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        under = metals[metal].interacting(spot)
        if under.is_empty():
            problems.append(f"port {port}: label off its {metal}")
            continue
        reach = under.bbox()
        if not (reach.left == bbox.left or reach.right == bbox.right or reach.bottom == bbox.bottom
                or reach.top == bbox.top):
            problems.append(f"port {port}: its {metal} stops short of the cell's edge")
    for net in meta["probed"]:
        count = len(labels.get(net, []))
        if count != 1:
            problems.append(f"probed net {net} labelled {count} times in {name}, not once")
    return problems


def plate_label(net: str) -> str:
    """A bottom-plate net's label in sar8: its flattened name under the dac's instance."""
    instance = next(instance for instance, block in BLOCKS.items() if block == "dac")
    return f"{instance}_{net}"


def box_list(box: db.DBox) -> list[float]:
    return [round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3)]


def ring(top: db.Cell, box: db.DBox) -> None:
    """A ring inside `box`: met4 west and east sides, met3 south and north, via3 at the corners."""
    w = RING_W_UM
    geo.box(top, "met4", box.left, box.bottom, box.left + w, box.top)
    geo.box(top, "met4", box.right - w, box.bottom, box.right, box.top)
    geo.box(top, "met3", box.left, box.bottom, box.right, box.bottom + w)
    geo.box(top, "met3", box.left, box.top - w, box.right, box.top)
    for x in (box.left, box.right - w):
        for y in (box.bottom, box.top - w):
            geo.via(top, "met3", "met4", x, y, x + w, y + w)
