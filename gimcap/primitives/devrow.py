# ----------------------------------------------------------------------------
# devrow.py: unmatched devices in rings, routed over a channel
# ----------------------------------------------------------------------------

from __future__ import annotations

import json
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import geometry as geo
from .. import magic, pdk, views
from . import guardring, mos

# ---- dimensions ------------------------------------------------------------

STRAP_W_UM     = 0.14   # met2 strap, widened to pads at its vias
STRAP_PITCH_UM = 0.43   # a via2 pad (0.37) beside a strap keeps 0.14 (m2.2)
BAR_H_UM       = 0.26   # met1 gate bar over the generator's gate pads
DEVICE_GAP_UM  = 0.5    # footprint to footprint in a group
GROUP_GAP_UM   = 1.5    # ring to ring; n-wells of two nets keep 1.27 (nwell.2a)
TRACK_W_UM     = 0.34   # met3 track, as tall as a via2 pad (m3 enclosure 0.065)
TRACK_PITCH_UM = 0.7    # a via2 pad (0.33) beside a track keeps 0.3 (m3.2)
CHANNEL_GAP_UM = 0.6    # ring's outer edge to the nearest track
TRACK_MIN_UM   = 0.9    # shortest track: 0.27 um2 of met3 (m3.6 asks 0.24)
TRACK_SPACE_UM = 0.4    # track end to track end on one level (m3.2 asks 0.3)
MIM_GAP_UM     = 1.8    # last track's end to the MIM's met3 plate (capm.11 asks 1.34)
RING_PAD_UM    = 0.32   # met1 pad over a ring's met1 that holds its via1
STRIPE_HALF_UM = 0.115  # half the generator's 0.23 um met1 stripe
SHORT_L_UM     = mos.L_MIN_UM  # under it the generator alternates gate contacts

# ---- plan ------------------------------------------------------------------


@dataclass
class Device:
    """One transistor: total active width, fingers and nets (drain, gate, source)."""
    name: str
    device: str
    w_um: float
    l_um: float
    fingers: int
    d: str
    g: str
    s: str
    dummies: bool = False    # one dummy finger at each end, gate and both sides on its neighbour's net

    @property
    def finger_um(self) -> float:
        return pdk.snap_um(self.w_um / self.fingers)


@dataclass
class Group:
    """Devices of one kind in one guard ring; body and ring on `body`."""
    name: str
    devices: list[Device]
    ring: str                # "p" or "n"
    body: str
    side: str = "south"      # of the channel
    align_to: str | None = None  # a southern group whose devices this one's stand over, one for one
    ring_width_um: float = 0.17
    north_nets: tuple[str, ...] = ()  # of a northern group: nets whose stripes reach north, to a second channel


@dataclass
class Mim:
    """A MIM capacitor east of the groups: top plate net, bottom plate net."""
    name: str
    w_um: float
    l_um: float
    top: str
    bottom: str


@dataclass
class Shape:
    """A device as Magic drew it, in its own um (origin at its centre)."""
    box_um: tuple[float, float, float, float]
    diff_um: tuple[float, float, float, float]
    stripes_x_um: list[float]
    stripe_y_um: tuple[float, float]
    pads_um: dict[str, dict[int, tuple[float, float, float, float]]]  # end -> finger -> box


@dataclass
class Strap:
    net: str
    x_um: float
    y_um: float              # where it starts: a via1 on a stripe, bar or ring
    where: str


@dataclass
class Cell:
    name: str
    gds: Path
    spice: str
    symbol: str
    meta: dict


# ---- arguments -------------------------------------------------------------

def check_device(device: Device) -> None:
    """Raise ValueError naming the first impossible argument of `device`."""
    mos.check_device(device.device)
    mos.check_count(f"{device.name} fingers", device.fingers)
    mos.check_size(f"{device.name} l_um", device.l_um, 0.15)
    finger = device.w_um / device.fingers
    if finger < mos.W_MIN_UM - 1e-9:
        raise ValueError(f"{device.name} w_um: {device.w_um} um in {device.fingers} fingers is under the "
                         f"{mos.W_MIN_UM} um finger minimum")
    if abs(pdk.snap_um(finger) - finger) > 1e-9:
        raise ValueError(f"{device.name} w_um: {device.w_um} um in {device.fingers} fingers is off the 5 nm grid")
    if device.dummies and (device.l_um >= SHORT_L_UM or device.fingers % 2):
        raise ValueError(f"{device.name} dummies: end dummies need an even finger count under "
                         f"l = {SHORT_L_UM} um, where the generator alternates gate contacts")


# ---- devices ---------------------------------------------------------------

def read_shape(gds: Path, cell: str, fingers: int) -> Shape:
    """Stripes and gate pads of one drawn device."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise magic.MagicError(f"{gds} holds no cell {cell}")
    diffs = mos._boxes_um(top, "diff")
    if len(diffs) != 1:
        raise magic.MagicError(f"{cell}: {len(diffs)} diffusion shapes, one expected")
    diff = diffs[0]
    stripes, pads = [], {"top": {}, "bottom": {}}
    metal = mos._boxes_um(top, "met1")
    for b in metal:
        if b[3] <= diff[3] + 1e-6 and b[1] >= diff[1] - 1e-6 or (b[1] < diff[3] and b[3] > diff[1]):
            stripes.append(b)
    stripes.sort()
    if len(stripes) != fingers + 1:
        raise magic.MagicError(f"{cell}: {len(stripes)} met1 stripes, {fingers + 1} expected")
    xs = [(b[0] + b[2]) / 2 for b in stripes]
    for b in metal:
        if b in stripes:
            continue
        end = "top" if b[1] >= diff[3] - 1e-6 else "bottom"
        centre = (b[0] + b[2]) / 2
        finger = next((k for k in range(fingers) if xs[k] < centre < xs[k + 1]), None)
        if finger is None:
            raise magic.MagicError(f"{cell}: a gate pad at x {centre:.3f} um lies over no finger")
        pads[end][finger] = b
    for k in range(fingers):
        if k not in pads["top"] and k not in pads["bottom"]:
            raise magic.MagicError(f"{cell}: finger {k} has no gate pad")
    bbox = top.dbbox()
    return Shape(box_um=(bbox.left, bbox.bottom, bbox.right, bbox.top), diff_um=diff, stripes_x_um=xs,
                 stripe_y_um=(max(b[1] for b in stripes), min(b[3] for b in stripes)), pads_um=pads)


def draw_device(cell: str, device: Device, run_dir: Path) -> tuple[Path, Shape]:
    """The device with its end dummies, gate bars and ties, drawn by the PDK's generator and checked in Magic."""
    fingers = device.fingers + (2 if device.dummies else 0)
    magic.run(mos.unit_tcl(cell, device.device, device.finger_um, device.l_um, fingers), run_dir / "draw",
              writes=(f"{cell}_drawn.gds",))
    shape = read_shape(run_dir / "draw" / f"{cell}_drawn.gds", cell, fingers)
    boxes = [tuple(round(v, 3) for v in b) for b, _ in device_metal(device, shape)]
    # The generator's gate pads alone miss met1.6 (minimum area) at short gates.
    output = magic.run(mos.bars_tcl(cell, (run_dir / "draw" / cell).resolve(), boxes), run_dir / "join",
                       writes=(f"{cell}.gds",))
    errors = magic.drc_count(output)
    if errors:
        raise magic.MagicError(f"Magic finds {errors} DRC errors in the device {cell} (see {run_dir}/join/magic.log)")
    return run_dir / "join" / f"{cell}.gds", shape


# ---- one device's wiring ---------------------------------------------------

VIA1_PAD_UM = (0.26, 0.32)   # both metals: 0.055 and 0.085 past the 0.15 cut (via.4a, via.5a, m2.4, m2.5)
VIA2_M2_UM  = (0.28, 0.37)   # 0.04 and 0.085 past the 0.2 cut (via2.4, via2.4a)
VIA2_M3_UM  = 0.33           # 0.065 past the cut (via2.5)


def via1(cell: db.Cell, x_um: float, y_um: float) -> None:
    """via1 with both pads long along y, the way straps run."""
    w, h = VIA1_PAD_UM
    for metal in ("met1", "met2"):
        geo.box(cell, metal, x_um - w / 2, y_um - h / 2, x_um + w / 2, y_um + h / 2)
    geo.box(cell, "via1", x_um - 0.075, y_um - 0.075, x_um + 0.075, y_um + 0.075)


def via2(cell: db.Cell, x_um: float, y_um: float) -> None:
    """via2 from a strap onto a track, pads inside the strap pitch and the track."""
    w, h = VIA2_M2_UM
    geo.box(cell, "met2", x_um - w / 2, y_um - h / 2, x_um + w / 2, y_um + h / 2)
    geo.box(cell, "met3", x_um - VIA2_M3_UM / 2, y_um - VIA2_M3_UM / 2, x_um + VIA2_M3_UM / 2,
            y_um + VIA2_M3_UM / 2)
    geo.box(cell, "via2", x_um - 0.1, y_um - 0.1, x_um + 0.1, y_um + 0.1)


def _active(device: Device, shape: Shape) -> tuple[int, int, list[float], float, float]:
    fingers = len(shape.stripes_x_um) - 1
    first, last = (1, fingers - 1) if device.dummies else (0, fingers)
    xs = shape.stripes_x_um
    return first, last, xs, pdk.snap_um(xs[0] - STRAP_PITCH_UM), pdk.snap_um(xs[-1] + STRAP_PITCH_UM)


def device_metal(device: Device, shape: Shape) -> list[tuple[tuple[float, float, float, float], tuple | None]]:
    """met1 boxes of the gate bars and dummy ties, in the device's um; each bar with its strap point."""
    out = []
    first, last, stripes, west_strap, east_strap = _active(device, shape)
    fingers = len(stripes) - 1

    # gate bars: both run west, or the bottom one east past an end dummy
    for end in ("top", "bottom"):
        pads = {k: b for k, b in shape.pads_um[end].items() if first <= k < last}
        if not pads:
            continue
        bar_y = pdk.snap_um((pads[min(pads)][1] + pads[min(pads)][3]) / 2)
        east = device.dummies and end == "bottom"
        x_strap = east_strap if east else west_strap
        x1 = min(b[0] for b in pads.values())
        x2 = max(b[2] for b in pads.values())
        x1, x2 = (x1, x_strap + STRAP_W_UM / 2) if east else (x_strap - STRAP_W_UM / 2, x2)
        out.append(((x1, bar_y - BAR_H_UM / 2, x2, bar_y + BAR_H_UM / 2), (x_strap, bar_y, end)))

    # end dummies: each pad tied to its outer stripe, which is on its neighbour's net
    if device.dummies:
        for k, end in ((0, "bottom"), (fingers - 1, "top")):
            if k not in shape.pads_um[end]:
                raise magic.MagicError(f"{device.name}: end dummy {k} has no {end} gate pad to tie")
            pad = shape.pads_um[end][k]
            x = stripes[0] if k == 0 else stripes[-1]
            y_stripe = shape.stripe_y_um[0] if end == "bottom" else shape.stripe_y_um[1]
            out.append(((x - STRIPE_HALF_UM, min(pad[1], y_stripe), x + STRIPE_HALF_UM, max(pad[3], y_stripe)),
                        None))
            out.append(((min(x - STRIPE_HALF_UM, pad[0]), pad[1], max(x + STRIPE_HALF_UM, pad[2]), pad[3]), None))
    return out


def wire_device(top: db.Cell, device: Device, shape: Shape, x0: float, y0: float, side: str,
                north_nets: tuple[str, ...] = ()) -> list[Strap]:
    """The via1 of every stripe and gate bar; returns the straps to route. A stripe's via
    sits at its channel end, or at its northern end for a net of `north_nets`."""
    straps = []
    first, last, stripes, _, _ = _active(device, shape)

    # drain and source stripes: even stripes of the active part on the source
    reach = mos.VIA1_UM / 2 + mos.VIA1_END_UM
    north_y = pdk.snap_um(y0 + shape.stripe_y_um[1] - reach)
    south_y = pdk.snap_um(y0 + shape.stripe_y_um[0] + reach)
    for k, x in enumerate(stripes):
        j = min(max(k, first), last)
        net = device.s if (j - first) % 2 == 0 else device.d
        via_y = north_y if side == "south" or net in north_nets else south_y
        via1(top, x0 + x, via_y)
        straps.append(Strap(net, pdk.snap_um(x0 + x), via_y, f"{device.name} stripe {k}"))

    # gate bars
    for _, point in device_metal(device, shape):
        if point is None:
            continue
        x, y, end = point
        via1(top, x0 + x, y0 + y)
        straps.append(Strap(device.g, pdk.snap_um(x0 + x), pdk.snap_um(y0 + y), f"{device.name} gate bar {end}"))
    return straps


def footprint_um(device: Device, shape: Shape) -> tuple[float, float]:
    """West and east extent of a device and its gate straps, from its centre."""
    west = min(shape.box_um[0], shape.stripes_x_um[0] - STRAP_PITCH_UM - STRAP_W_UM / 2)
    east = shape.box_um[2]
    if device.dummies:
        east = max(east, shape.stripes_x_um[-1] + STRAP_PITCH_UM + STRAP_W_UM / 2)
    return west, east


# ---- channel ---------------------------------------------------------------

def track_extent(lo: float, hi: float) -> tuple[float, float]:
    """Drawn ends of a track whose vias lie between lo and hi."""
    half = max(VIA2_M3_UM / 2, (TRACK_MIN_UM - (hi - lo)) / 2)
    return pdk.snap_um(lo - half), pdk.snap_um(hi + half)


def assign_tracks(spans: dict[str, tuple[float, float]], order: list[str]) -> dict[str, int]:
    """Track index of each net, lowest first: nets in `order`, sharing a track where their spans clear."""
    missing = [net for net in spans if net not in order]
    if missing:
        raise ValueError(f"track order lacks net {', '.join(sorted(missing))}")
    levels: list[list[tuple[float, float]]] = []
    out = {}
    for net in order:
        if net not in spans:
            continue
        lo, hi = track_extent(*spans[net])
        for i, taken in enumerate(levels):
            if all(hi + TRACK_SPACE_UM <= a + 1e-9 or lo >= b + TRACK_SPACE_UM - 1e-9 for a, b in taken):
                taken.append((lo, hi))
                out[net] = i
                break
        else:
            levels.append([(lo, hi)])
            out[net] = len(levels) - 1
    return out


def check_straps(straps: list[tuple[Strap, float]]) -> None:
    """Fails naming two straps of different nets that would touch."""
    ordered = sorted(straps, key=lambda s: s[0].x_um)
    for i, (a, a_end) in enumerate(ordered):
        for b, b_end in ordered[i + 1:]:
            if b.x_um - a.x_um >= STRAP_PITCH_UM - 1e-6:
                break
            if a.net == b.net:
                continue
            a_lo, a_hi = sorted((a.y_um, a_end))
            b_lo, b_hi = sorted((b.y_um, b_end))
            if a_lo < b_hi + STRAP_PITCH_UM and b_lo < a_hi + STRAP_PITCH_UM:
                raise ValueError(f"straps of {a.net} ({a.where}) and {b.net} ({b.where}) stand "
                                 f"{b.x_um - a.x_um:.3f} um apart")


# ---- cell ------------------------------------------------------------------

def build_group(layout: db.Layout, name: str, group: Group, drawn: dict, out_dir: Path,
                 centres: list[float] | None) -> tuple:
    """The group's devices, wiring and ring in a cell of their own; straps in its coordinates."""
    group_cell = layout.create_cell(f"{name}_{group.name}")
    straps, placed = [], []
    x = 0.0
    for i, device in enumerate(group.devices):
        cell, shape = drawn[device_key(device)]
        west, east = footprint_um(device, shape)
        if centres is not None:
            cx = centres[i]
        else:
            cx = pdk.snap_um(x + (DEVICE_GAP_UM if i else 0.0) - west)
        group_cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(geo.um(cx), 0)))
        straps += wire_device(group_cell, device, shape, cx, 0.0, group.side, group.north_nets)
        placed.append((device, shape, cx))
        x = cx + east

    # one implant box over the group, and one n-well for p-devices
    for implant in ("nsdm", "psdm", "nwell"):
        region = db.Region(group_cell.begin_shapes_rec(geo.layer(layout, implant)))
        if not region.is_empty():
            group_cell.shapes(geo.layer(layout, implant)).insert(region.bbox())

    # ring around the devices only; straps cross it in met2
    ring = guardring.surround(layout, group_cell, group.ring, group.ring_width_um,
                              out_dir / "magic" / f"{name}_{group.name}_ring", label=False)

    # ring tie: a via1 on the channel side, at the western corner
    inner = ring.tap_inner_um
    x = pdk.snap_um(inner[0] - ring.width_um / 2)
    y = pdk.snap_um(inner[3] + ring.width_um / 2 if group.side == "south" else inner[1] - ring.width_um / 2)
    geo.box(group_cell, "met1", x - RING_PAD_UM / 2, y - RING_PAD_UM / 2, x + RING_PAD_UM / 2, y + RING_PAD_UM / 2)
    via1(group_cell, x, y)
    straps.append(Strap(group.body, x, y, f"{group.name} ring"))
    return group_cell, ring, straps, placed


def device_key(device: Device) -> tuple:
    return (device.device, device.finger_um, device.l_um, device.fingers, device.dummies)


def draw_devices(layout: db.Layout, name: str, groups: list[Group], out_dir: Path) -> dict[tuple, tuple[db.Cell, Shape]]:
    """Every device size of the groups, one Magic run a size, read into `layout`."""
    drawn: dict[tuple, tuple[db.Cell, Shape]] = {}
    for group in groups:
        for device in group.devices:
            if device_key(device) in drawn:
                continue
            cell_name = (f"{name}_{device.device}_w{round(device.finger_um * 1000)}_l{round(device.l_um * 1000)}"
                         f"_nf{device.fingers}{'d' if device.dummies else ''}")
            gds, shape = draw_device(cell_name, device, out_dir / "magic" / cell_name)
            layout.read(str(gds))
            drawn[device_key(device)] = (layout.cell(cell_name), shape)
    return drawn


def draw_cell(name: str, out_dir: Path | str, groups: list[Group], track_order: list[str], ports: list[str],
              generator: str, arguments: dict, mim: Mim | None = None, west_ports: list[str] | None = None,
              matched: tuple[str, ...] = ()) -> Cell:
    """Groups in their rings south and north of a channel of met3 tracks, a MIM east of them."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    for group in groups:
        if group.side not in ("south", "north"):
            raise ValueError(f"group {group.name}: side must be south or north (got {group.side!r})")
        for device in group.devices:
            check_device(device)
    layout = db.Layout()
    layout.dbu = pdk.DBU_UM
    top = layout.create_cell(name)

    drawn = draw_devices(layout, name, groups, out_dir)

    # south groups west to east; a north group either follows its own row or stands over its partner
    built = {}
    cursor = {"south": 0.0, "north": 0.0}
    for group in groups:
        centres = None
        if group.align_to is not None:
            partner = built[group.align_to]
            if len(partner["placed"]) != len(group.devices):
                raise ValueError(f"group {group.name}: {len(group.devices)} devices cannot stand over the "
                                 f"{len(partner['placed'])} of {group.align_to}")
            centres = [cx for _, _, cx in partner["placed"]]
        cell, ring, straps, placed = build_group(layout, name, group, drawn, out_dir, centres)
        if group.align_to is not None:
            shift_x = built[group.align_to]["shift_x"]
        else:
            shift_x = pdk.snap_um(cursor[group.side] - ring.outer_um[0])
        cursor[group.side] = max(cursor[group.side], pdk.snap_um(shift_x + ring.outer_um[2] + GROUP_GAP_UM))
        built[group.name] = {"group": group, "cell": cell, "ring": ring, "straps": straps, "placed": placed,
                             "shift_x": shift_x}

    # channel: above the southern rings, below the northern
    south = [b for b in built.values() if b["group"].side == "south"]
    north = [b for b in built.values() if b["group"].side == "north"]
    channel_low = max(b["ring"].outer_um[3] for b in south) + CHANNEL_GAP_UM if south else 0.0

    # tracks: each net from its westmost to its eastmost strap
    flat: list[Strap] = []
    for b in built.values():
        for strap in b["straps"]:
            flat.append(Strap(strap.net, pdk.snap_um(strap.x_um + b["shift_x"]), strap.y_um, strap.where))
    spans: dict[str, list[float]] = {}
    for strap in flat:
        spans.setdefault(strap.net, []).append(strap.x_um)
    mim_x = pdk.snap_um(max(cursor.values()))
    if mim is not None:
        for net in (mim.top, mim.bottom):
            spans.setdefault(net, []).append(mim_x)
    span_box = {net: (min(xs), max(xs)) for net, xs in spans.items()}
    level = assign_tracks(span_box, track_order)
    base_y = pdk.snap_um(channel_low + TRACK_W_UM / 2)
    track_y = {net: pdk.snap_um(base_y + i * TRACK_PITCH_UM) for net, i in level.items()}
    channel_high = max(track_y.values()) + TRACK_W_UM / 2 + CHANNEL_GAP_UM

    # groups into the top cell, northern ones above the channel
    shift_y = {}
    for group_name, b in built.items():
        if b["group"].side == "south":
            dy = 0.0
        else:
            dy = pdk.snap_um(channel_high - b["ring"].outer_um[1])
        shift_y[group_name] = dy
        top.insert(db.CellInstArray(b["cell"].cell_index(), db.Trans(geo.um(b["shift_x"]), geo.um(dy))))
    flat = []
    for group_name, b in built.items():
        for strap in b["straps"]:
            flat.append(Strap(strap.net, pdk.snap_um(strap.x_um + b["shift_x"]),
                              pdk.snap_um(strap.y_um + shift_y[group_name]), strap.where))
    check_straps([(strap, track_y[strap.net]) for strap in flat])

    # straps to their tracks, via2 at the track
    reach = mos.VIA1_UM / 2 + mos.VIA1_END_UM
    for strap in flat:
        y_end = track_y[strap.net]
        if strap.y_um < y_end:
            geo.vwire(top, "met2", strap.x_um, strap.y_um - reach, y_end + TRACK_W_UM / 2, STRAP_W_UM)
        else:
            geo.vwire(top, "met2", strap.x_um, y_end - TRACK_W_UM / 2, strap.y_um + reach, STRAP_W_UM)
        via2(top, strap.x_um, y_end)
    for net, (lo, hi) in span_box.items():
        geo.hwire(top, "met3", *track_extent(lo, hi), track_y[net], TRACK_W_UM)

    # MIM: bottom plate met3 meets its track, top plate through via3 and met4
    if mim is not None:
        _place_mim(top, mim, _draw_mim(layout, mim, f"{name}_{mim.name}", out_dir / "magic" / f"{name}_{mim.name}"),
                   mim_x, track_y)

    # port labels at each port track's western end
    for net in ports:
        if net not in track_y:
            raise ValueError(f"port {net} has no track")
        geo.label(top, "met3", net, span_box[net][0], track_y[net])

    gds = out_dir / f"{name}.gds"
    layout.write(str(gds))

    # metadata and views
    bbox = top.dbbox()
    rule_rows = []
    for group_name, b in built.items():
        for device, shape, cx in b["placed"]:
            if device.name not in matched:
                continue
            x = b["shift_x"] + cx
            y = shift_y[group_name]
            rule_rows.append({"name": device.name, "matched_um": [
                round(x + shape.stripes_x_um[1] - STRIPE_HALF_UM, 3), round(y + shape.diff_um[1], 3),
                round(x + shape.stripes_x_um[-2] + STRIPE_HALF_UM, 3), round(y + shape.diff_um[3], 3)],
                "dummy_row_below": False, "dummy_row_above": False})
    meta = {
        "generated_by": generator,
        "cell": name,
        "arguments": arguments,
        "ports": ports,
        "devices": {d.name: {"device": d.device, "w_um": d.w_um, "l_um": d.l_um, "fingers": d.fingers,
                             "d": d.d, "g": d.g, "s": d.s, "dummies": d.dummies}
                    for g in groups for d in g.devices},
        "dummies": sum(2 for g in groups for d in g.devices if d.dummies),
        "guard_rings": [{"group": b["group"].name, "kind": b["ring"].kind, "width_um": b["ring"].width_um,
                         "net": b["group"].body} for b in built.values()],
        "tracks": {net: round(y, 3) for net, y in sorted(track_y.items(), key=lambda item: item[1])},
        "width_um": round(bbox.width(), 3),
        "height_um": round(bbox.height(), 3),
        "area_um2": round(bbox.width() * bbox.height(), 2),
        "layout_rule": {"mos_rows": rule_rows, "mim_arrays": []},
    }
    spice = netlist(name, ports, groups, mim, generator)
    symbol = views.box_symbol(name, ports, west_ports if west_ports is not None else ports[:len(ports) // 2],
                              generator)
    (out_dir / f"{name}.spice").write_text(spice)
    (out_dir / f"{name}.sym").write_text(symbol)
    (out_dir / f"{name}.json").write_text(json.dumps(meta, indent=1) + "\n")
    return Cell(name, gds, spice, symbol, meta)


# ---- MIM -------------------------------------------------------------------

@dataclass
class MimShape:
    cell: db.Cell
    met3_um: tuple
    top_met4_um: tuple


def _draw_mim(layout: db.Layout, mim: Mim, cell: str, run_dir: Path) -> MimShape:
    script = f"""
snap internal
load {cell}
box values 0 0 0 0
set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set p w {mim.w_um}
dict set p l {mim.l_um}
sky130::sky130_fd_pr__cap_mim_m3_1_draw $p
{magic.drc_and_write_tcl(cell)}"""
    output = magic.run(script, run_dir, writes=(f"{cell}.gds",))
    if magic.drc_count(output):
        raise magic.MagicError(f"Magic finds DRC errors in the MIM {cell} (see {run_dir}/magic.log)")
    layout.read(str(run_dir / f"{cell}.gds"))
    mim_cell = layout.cell(cell)
    met3 = mos._boxes_um(mim_cell, "met3")
    capm = mos._boxes_um(mim_cell, "capm")
    met4 = mos._boxes_um(mim_cell, "met4")
    if len(met3) != 1 or len(capm) != 1:
        raise magic.MagicError(f"{cell}: one met3 plate and one capm expected")
    over_capm = [b for b in met4 if b[0] >= capm[0][0] and b[2] <= capm[0][2]]
    if len(over_capm) != 1:
        raise magic.MagicError(f"{cell}: no single met4 contact over the capm")
    return MimShape(mim_cell, met3[0], over_capm[0])


def _place_mim(top: db.Cell, mim: Mim, shape: MimShape, x_west: float, track_y: dict[str, float]) -> None:
    plate = shape.met3_um
    ya, yb = track_y[mim.top], track_y[mim.bottom]
    centre_y = pdk.snap_um((ya + yb) / 2)
    dx = pdk.snap_um(x_west + MIM_GAP_UM - plate[0])
    dy = pdk.snap_um(centre_y - (plate[1] + plate[3]) / 2)
    top.insert(db.CellInstArray(shape.cell.cell_index(), db.Trans(geo.um(dx), geo.um(dy))))
    # bottom plate: its track runs on into the plate
    geo.hwire(top, "met3", x_west - 0.2, dx + plate[0] + 0.5, yb, TRACK_W_UM)
    # top plate: via3 at the track's end, met4 into the contact over the capm
    contact = shape.top_met4_um
    pad = geo.via_min_um("met3", "met4")
    geo.via_stack(top, "met3", "met4", x_west - 0.2, ya)
    geo.hwire(top, "met3", x_west - 0.6, x_west - 0.2 + pad / 2, ya, TRACK_W_UM)
    geo.hwire(top, "met4", x_west - 0.2 - pad / 2, dx + contact[0] + 0.5, ya, pad)


# ---- views -----------------------------------------------------------------

def netlist(name: str, ports: list[str], groups: list[Group], mim: Mim | None, generator: str) -> str:
    """SPICE subcircuit: one device a finger, end dummies shorted to their neighbour's net."""
    lines = views.spice_banner(name, generator) + [f".subckt {name} {' '.join(ports)}"]
    for group in groups:
        for device in group.devices:
            model = f"sky130_fd_pr__{device.device}"
            size = f"w={device.finger_um:g} l={device.l_um:g}"
            for k in range(device.fingers):
                lines.append(f"X{device.name}_{k + 1} {device.d} {device.g} {device.s} {group.body} {model} {size}")
            if device.dummies:
                east = device.s if device.fingers % 2 == 0 else device.d
                for k, net in ((0, device.s), (1, east)):
                    lines.append(f"X{device.name}_DUMMY{k + 1} {net} {net} {net} {group.body} {model} {size}")
    if mim is not None:
        lines.append(f"X{mim.name} {mim.top} {mim.bottom} sky130_fd_pr__cap_mim_m3_1 w={mim.w_um:g} l={mim.l_um:g}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
