# ----------------------------------------------------------------------------
# layout.py: the StrongARM comparator placed and routed, mirror-symmetric
# ----------------------------------------------------------------------------

from __future__ import annotations

import json
from dataclasses import replace
from pathlib import Path

import klayout.db as db

from .. import geometry as geo
from .. import pdk, views
from ..primitives import devrow, diffpair, guardring, mos
from ..primitives.devrow import Device, Group, Strap
from . import netlist

SIZING_VIEW = Path(__file__).with_name("strongarm.json")
GENERATOR   = "gimcap.comparator.layout.draw"
PORTS       = netlist.PORTS
WEST_PORTS  = ["CLK", "INP", "INN", "VDD", "VSS"]

# the P side's nets and their images on the N side
MIRROR = {"P": "Q", "OUTN": "OUTP", "INP": "INN", "CMPP": "CMPN"}
MIRROR.update({b: a for a, b in list(MIRROR.items())})

# Three rows of devices, south to north: the input pair, the n row (latch nfets,
# tail halves, inverter nfets) and the p row (tail precharge, reset, inverter and
# latch pfets). The low channel lies between the pair and the n row, the high
# channel between the n and p rows; a pair of nets shares a level, one net each
# side of the axis.
TWIST        = ("OUTN", "OUTP")   # cross-coupled outputs swap levels at the axis
LOW_LEVELS   = [("VSS",), ("TAIL",), ("P", "Q")]
HIGH_LEVELS  = [("CMPP", "CMPN"), TWIST, TWIST[::-1], ("CLK",), ("VDD",)]
LEVELS       = LOW_LEVELS + HIGH_LEVELS
NORTH_NETS   = ("OUTN", "OUTP", "CMPP", "CMPN", "CLK")   # the n row's nets in the high channel

PAIR_ROWS       = 2
# The study sized the tail on a schematic with no wiring or junction capacitance.
# Extracted, its tail left 0.1 mV undecided after 2.4 ns at ss_cold and decision
# 8's common mode; twice the width decides in 1.5 ns for 4 % more energy.
TAIL_SCALE      = 2
# the pair's drain and tail tracks and trunks spread apart, against coupling
PAIR_TRACK_PITCH_UM = 1.0
PAIR_TRUNK_PITCH_UM = 1.2
TWIST_HALF_UM   = 0.6    # the axis to each end of the bridges
SHIFT_STEP_UM   = 0.05   # rows move apart from the axis by this until no straps touch
SHIFT_TRIES     = 30
PAIR_TIE_UM     = 0.3    # pair ring ties, this far inside the inner trunks
# The trunks run on past the pair's ring: a via2 at their northern ends would
# land on the gate tracks of the top row, which cross them in met2.
PAIR_VIA_Y_UM   = 0.1


class LayoutError(RuntimeError):
    """The comparator can't be placed or routed as planned."""


def mirrored(net: str) -> str:
    return MIRROR.get(net, net)


# ---- sizing ----------------------------------------------------------------

def regroup(w_um: float, fingers: int, multiple: int, lowest_um: float) -> tuple[float, int]:
    """The finger width and count nearest `fingers`, a multiple of `multiple`, that keep the
    total width on the 5 nm grid; a tie goes to more fingers."""
    total = w_um * fingers
    candidates = sorted(range(multiple, 8 * fingers + multiple, multiple), key=lambda n: (abs(n - fingers), -n))
    for n in candidates:
        finger = total / n
        if finger >= lowest_um - 1e-9 and abs(pdk.snap_um(finger) - finger) < 1e-9:
            return pdk.snap_um(finger), n
    raise LayoutError(f"no count of {multiple}-multiple fingers holds {total} um on the grid")


def layout_sizing(study: netlist.Sizing) -> netlist.Sizing:
    """The study's sizing with fingers regrouped for the layout, total widths and lengths kept:
    the input pair in 2-finger units, an even count a row over two rows (common centroid),
    and the latch devices in even counts (one end dummy a side). The tail is TAIL_SCALE times
    the study's, split in two halves, one each side of the axis."""
    in_w, in_nf = regroup(study.in_w, study.in_nf, 2 * mos.FINGERS,
                          max(mos.W_MIN_UM, mos.finger_w_min_um(len(diffpair.TRACKS))))
    ln_w, ln_nf = regroup(study.ln_w, study.ln_nf, 2, mos.W_MIN_UM)
    lp_w, lp_nf = regroup(study.lp_w, study.lp_nf, 2, mos.W_MIN_UM)
    return replace(study, in_w=in_w, in_nf=in_nf, ln_w=ln_w, ln_nf=ln_nf, lp_w=lp_w, lp_nf=lp_nf,
                   tail_w=pdk.snap_um(TAIL_SCALE * study.tail_w))


# ---- devices ---------------------------------------------------------------

def west_groups(s: netlist.Sizing) -> tuple[Group, Group]:
    """The P side's n and p groups, west to east; each side holds half the tail and half its precharge."""
    nfet, pfet = "nfet_01v8", "pfet_01v8"
    bn, bp = netlist.BUF_N, netlist.BUF_P
    low = netlist.MIN_L_UM
    tail_w = s.tail_w * s.tail_nf / 2
    if tail_w < netlist.MIN_W_UM - 1e-9 or abs(pdk.snap_um(tail_w) - tail_w) > 1e-9:
        raise LayoutError(f"half the tail, {tail_w} um, is under {netlist.MIN_W_UM} um or off the grid")
    n = Group("n", [Device("MBPN", nfet, bn[0], bn[1], 1, "CMPP", "OUTN", "VSS"),
                    Device("MLNA", nfet, s.ln_w * s.ln_nf, s.ln_l, s.ln_nf, "OUTN", "OUTP", "P", dummies=True),
                    Device("MTA", nfet, pdk.snap_um(tail_w), low, 1, "TAIL", "CLK", "VSS")],
              ring="p", body="VSS", side="north", north_nets=NORTH_NETS)
    # MTPA holds the tail at VDD in reset: a floating tail follows the higher input and couples
    # the two inputs, while at VDD the input charge is the same at every evaluation. At the
    # row's west end its TAIL strap passes west of the n row to the low channel, as MRP's P does.
    p = Group("p", [Device("MTPA", pfet, pdk.snap_um(tail_w), low, 1, "TAIL", "CLK", "VDD"),
                    Device("MRP", pfet, s.rst_w, low, 1, "P", "CLK", "VDD"),
                    Device("MBPP", pfet, bp[0], bp[1], 1, "CMPP", "OUTN", "VDD"),
                    Device("MRON", pfet, s.rst_w, low, 1, "OUTN", "CLK", "VDD"),
                    Device("MLPA", pfet, s.lp_w * s.lp_nf, s.lp_l, s.lp_nf, "OUTN", "OUTP", "VDD", dummies=True)],
              ring="n", body="VDD", side="north")
    return n, p


EAST_NAMES = {"MBPN": "MBNN", "MLNA": "MLNB", "MTA": "MTB", "MTPA": "MTPB", "MBPP": "MBNP", "MRON": "MROP",
              "MRP": "MRQ", "MLPA": "MLPB"}


def east_group(group: Group) -> Group:
    """The N side's image of a P side group, in the same order."""
    devices = [replace(d, name=EAST_NAMES[d.name], d=mirrored(d.d), g=mirrored(d.g), s=mirrored(d.s))
               for d in group.devices]
    return replace(group, name=group.name + "_east", devices=devices)


# ---- input pair ------------------------------------------------------------

def draw_pair(layout: db.Layout, name: str, s: netlist.Sizing, out_dir: Path) -> tuple[db.Cell, dict, str]:
    """The diffpair primitive as the input pair, read into `layout` without its labels."""
    pair = diffpair.draw(f"{name}_pair", out_dir / "pair", device="nfet_01v8", w_um=s.in_w * s.in_nf,
                         l_um=s.in_l, fingers=s.in_nf, rows=PAIR_ROWS, track_pitch_um=PAIR_TRACK_PITCH_UM,
                         trunk_pitch_um=PAIR_TRUNK_PITCH_UM)
    layout.read(str(pair.gds))
    cell = layout.cell(f"{name}_pair")
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) in {v for k, v in pdk.LAYERS.items() if k.endswith("_label")}:
            cell.shapes(index).clear()
    return cell, pair.meta, pair.spice


def pair_trunks(cell: db.Cell) -> dict[str, tuple[float, float, float, float]]:
    """The pair's met3 trunks by net, west to east GA, DA, S, S, DB, GB."""
    boxes = sorted(mos._boxes_um(cell, "met3"))
    names = ["GA", "DA", "SW", "SE", "DB", "GB"]
    if len(boxes) != len(names):
        raise LayoutError(f"the pair holds {len(boxes)} met3 trunks, {len(names)} expected")
    return dict(zip(names, boxes))


def pair_netlist(spice: str) -> list[str]:
    """The pair's device lines on the comparator's nets."""
    nets = {"DA": "P", "DB": "Q", "GA": "INP", "GB": "INN", "S": "TAIL", "VSS": "VSS"}
    lines = []
    for line in spice.splitlines():
        if not line.startswith("X"):
            continue
        fields = line.split()
        lines.append(" ".join([f"XPAIR_{fields[0][1:]}"] + [nets[f] for f in fields[1:5]] + fields[5:]))
    return lines


# ---- placement -------------------------------------------------------------

def _shifted(straps: list[Strap], dx: float, dy: float, mirror: bool = False) -> list[Strap]:
    out = []
    for strap in straps:
        x = -strap.x_um + dx if mirror else strap.x_um + dx
        net = mirrored(strap.net) if mirror else strap.net
        out.append(Strap(net, pdk.snap_um(x), pdk.snap_um(strap.y_um + dy), strap.where + (" east" if mirror else "")))
    return out


def _level_of(net: str, x_um: float) -> int:
    for i, nets in enumerate(LEVELS):
        if nets == (net,):
            return i
        if len(nets) == 2 and nets[0 if x_um < 0 else 1] == net:
            return i
    raise LayoutError(f"net {net} at x {x_um:.3f} um has no channel level")


def _pieces(straps: list[Strap]) -> dict[tuple[int, str], list[float]]:
    """(level, net) -> x of its straps; the twisted outputs run on to their bridges."""
    pieces: dict[tuple[int, str], list[float]] = {}
    for strap in straps:
        pieces.setdefault((_level_of(strap.net, strap.x_um), strap.net), []).append(strap.x_um)
    a, b = LEVELS.index(TWIST), LEVELS.index(TWIST[::-1])
    west, east = TWIST
    pieces.setdefault((a, west), []).append(-TWIST_HALF_UM)
    pieces.setdefault((b, west), []).append(TWIST_HALF_UM)
    pieces.setdefault((b, east), []).append(-TWIST_HALF_UM)
    pieces.setdefault((a, east), []).append(TWIST_HALF_UM)
    return pieces


def _check_levels(pieces: dict[tuple[int, str], list[float]]) -> None:
    levels: dict[int, list[tuple[float, float, str]]] = {}
    for (level, net), xs in pieces.items():
        levels.setdefault(level, []).append((*devrow.track_extent(min(xs), max(xs)), net))
    for level, spans in levels.items():
        spans.sort()
        for (a1, a2, na), (b1, b2, nb) in zip(spans, spans[1:]):
            if b1 < a2 + devrow.TRACK_SPACE_UM - 1e-9:
                raise LayoutError(f"tracks of {na} and {nb} on channel level {level} come within "
                                  f"{b1 - a2:.3f} um")


def landings(straps: list[Strap], track_y: list[float]) -> list[tuple[float, list[float]]]:
    """Where straps meet their tracks: (track y, x of the straps), one via2 for each group of
    straps of one net closer than the strap pitch, which a met2 bar joins."""
    ends: dict[tuple[float, str], list[float]] = {}
    for strap in straps:
        ends.setdefault((track_y[_level_of(strap.net, strap.x_um)], strap.net), []).append(strap.x_um)
    out = []
    for (y, _), xs in sorted(ends.items()):
        xs = sorted(set(xs))
        group = [xs[0]]
        for x in xs[1:]:
            if x - group[-1] < devrow.STRAP_PITCH_UM - 1e-9:
                group.append(x)
            else:
                out.append((y, group))
                group = [x]
        out.append((y, group))
    return out


def draw(name: str, out_dir: Path | str, sizing: netlist.Sizing | None = None) -> devrow.Cell:
    """The comparator `name` into out_dir: NAME.gds, NAME.spice, NAME.sym and NAME.json."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    study = netlist.read_sizing(SIZING_VIEW) if sizing is None else sizing
    s = layout_sizing(study)
    n_west, p_west = west_groups(s)
    n_east, p_east = east_group(n_west), east_group(p_west)
    for group in (n_west, p_west):
        for device in group.devices:
            devrow.check_device(device)

    layout = db.Layout()
    layout.dbu = pdk.DBU_UM
    pair_cell, pair_meta, pair_spice = draw_pair(layout, name, s, out_dir)
    drawn = devrow.draw_devices(layout, name, [n_west, p_west], out_dir)
    top = layout.create_cell(name)
    built = {g.name: devrow.build_group(layout, name, g, drawn, out_dir, None) for g in (n_west, p_west)}

    # pair on the axis, its top at y = 0
    pb = pair_cell.dbbox()
    pair_dx = pdk.snap_um(-(pb.left + pb.right) / 2)
    pair_dy = pdk.snap_um(-pb.top)
    top.insert(db.CellInstArray(pair_cell.cell_index(), db.Trans(geo.um(pair_dx), geo.um(pair_dy))))

    # pair straps: from each trunk, run on past the ring, and ring ties to VSS
    trunks = pair_trunks(pair_cell)
    pair_straps = []
    for key, net in (("DA", "P"), ("SW", "TAIL"), ("SE", "TAIL"), ("DB", "Q")):
        x1, _, x2, y2 = trunks[key]
        x = pdk.snap_um((x1 + x2) / 2 + pair_dx)
        geo.vwire(top, "met3", x, y2 + pair_dy - mos.TRUNK_W_UM, PAIR_VIA_Y_UM + devrow.VIA2_M3_UM / 2,
                  mos.TRUNK_W_UM)
        pair_straps.append(Strap(net, x, PAIR_VIA_Y_UM, f"pair trunk {key}"))
    ring_w = guardring.min_width_um()
    tap_top = max(b[3] for b in mos._boxes_um(pair_cell, "tap"))
    tie_y = pdk.snap_um(tap_top + pair_dy - ring_w / 2)
    tie_x = pdk.snap_um(trunks["SE"][0] + pair_dx - PAIR_TIE_UM)
    ties = [Strap("VSS", -tie_x, tie_y, "pair ring west"), Strap("VSS", tie_x, tie_y, "pair ring east")]
    pair_straps += ties

    # low channel, n row on it, high channel, p row on it
    def levels_from(low: float, count: int) -> tuple[list[float], float]:
        ys = [pdk.snap_um(low + devrow.TRACK_W_UM / 2 + i * devrow.TRACK_PITCH_UM) for i in range(count)]
        return ys, pdk.snap_um(ys[-1] + devrow.TRACK_W_UM / 2 + devrow.CHANNEL_GAP_UM)

    low_y, low_top = levels_from(devrow.CHANNEL_GAP_UM, len(LOW_LEVELS))
    _, n_ring, n_straps, _ = built["n"]
    _, p_ring, p_straps, _ = built["p"]
    n_dy = pdk.snap_um(low_top - n_ring.outer_um[1])
    n_row_top = n_dy + n_ring.outer_um[3]
    high_y, high_top = levels_from(pdk.snap_um(n_row_top + devrow.CHANNEL_GAP_UM), len(HIGH_LEVELS))
    track_y = low_y + high_y
    p_dy = pdk.snap_um(high_top - p_ring.outer_um[1])

    # n and p groups beside the axis, moved out until no straps touch
    fixed = pair_straps
    last_error = None
    for attempt in range(SHIFT_TRIES * SHIFT_TRIES):
        n_shift, p_shift = divmod(attempt, SHIFT_TRIES)
        n_dx = pdk.snap_um(-devrow.GROUP_GAP_UM / 2 - n_ring.outer_um[2] - n_shift * SHIFT_STEP_UM)
        p_dx = pdk.snap_um(-devrow.GROUP_GAP_UM / 2 - p_ring.outer_um[2] - p_shift * SHIFT_STEP_UM)
        straps = (fixed + _shifted(n_straps, n_dx, n_dy) + _shifted(n_straps, -n_dx, n_dy, mirror=True)
                  + _shifted(p_straps, p_dx, p_dy) + _shifted(p_straps, -p_dx, p_dy, mirror=True))
        try:
            devrow.check_straps([(st, track_y[_level_of(st.net, st.x_um)]) for st in straps])
            break
        except ValueError as error:
            last_error = error
    else:
        raise LayoutError(f"no placement of the n and p rows keeps the straps apart: {last_error}")

    # groups into the top cell
    places = [("n", n_dx, n_dy, False), ("n", -n_dx, n_dy, True), ("p", p_dx, p_dy, False),
              ("p", -p_dx, p_dy, True)]
    for group_name, dx, dy, mirror in places:
        cell = built[group_name][0]
        trans = db.Trans(geo.um(dx), geo.um(dy))
        if mirror:
            trans = trans * db.Trans(db.Trans.M90)
        top.insert(db.CellInstArray(cell.cell_index(), trans))

    # straps to their tracks, via2 at each end on the pair's trunks
    reach = mos.VIA1_UM / 2 + mos.VIA1_END_UM
    for strap in straps:
        y_end = track_y[_level_of(strap.net, strap.x_um)]
        if strap.where.startswith("pair trunk"):
            devrow.via2(top, strap.x_um, strap.y_um)
            geo.vwire(top, "met2", strap.x_um, strap.y_um, y_end + devrow.TRACK_W_UM / 2, devrow.STRAP_W_UM)
        elif strap.y_um < y_end:
            geo.vwire(top, "met2", strap.x_um, strap.y_um - reach, y_end + devrow.TRACK_W_UM / 2, devrow.STRAP_W_UM)
        else:
            geo.vwire(top, "met2", strap.x_um, y_end - devrow.TRACK_W_UM / 2, strap.y_um + reach, devrow.STRAP_W_UM)
    for y_end, xs in landings(straps, track_y):
        devrow.via2(top, xs[0], y_end)
        if len(xs) > 1:
            w, h = devrow.VIA2_M2_UM
            geo.box(top, "met2", xs[0] - w / 2, y_end - h / 2, xs[-1] + w / 2, y_end + h / 2)
    for strap in ties:
        geo.box(top, "met1", strap.x_um - devrow.RING_PAD_UM / 2, strap.y_um - devrow.RING_PAD_UM / 2,
                strap.x_um + devrow.RING_PAD_UM / 2, strap.y_um + devrow.RING_PAD_UM / 2)
        devrow.via1(top, strap.x_um, strap.y_um)

    # tracks
    pieces = _pieces(straps)
    _check_levels(pieces)
    extents = {}
    for (level, net), xs in pieces.items():
        extents[(level, net)] = devrow.track_extent(min(xs), max(xs))
        geo.hwire(top, "met3", *extents[(level, net)], track_y[level], devrow.TRACK_W_UM)

    # twist: mirror-image bridges, OUTN in met4 over OUTP in met2, crossing midway
    a, b = LEVELS.index(TWIST), LEVELS.index(TWIST[::-1])
    c = TWIST_HALF_UM
    near = [st for st in straps if abs(st.x_um) < c + devrow.STRAP_PITCH_UM]
    if near:
        raise LayoutError(f"strap {near[0].where} at x {near[0].x_um:.3f} um stands in the bridges' room")
    mid = pdk.snap_um((track_y[a] + track_y[b]) / 2)
    pad = geo.via_min_um("met3", "met4")
    geo.via_stack(top, "met3", "met4", -c, track_y[a])
    geo.via_stack(top, "met3", "met4", c, track_y[b])
    geo.vwire(top, "met4", -c, track_y[a] - pad / 2, mid + pad / 2, pad)
    geo.hwire(top, "met4", -c - pad / 2, c + pad / 2, mid, pad)
    geo.vwire(top, "met4", c, mid - pad / 2, track_y[b] + pad / 2, pad)
    devrow.via2(top, -c, track_y[b])
    devrow.via2(top, c, track_y[a])
    # legs as wide as the via2 pads: a narrower leg leaves a notch under the pad
    strap, leg = devrow.STRAP_W_UM, devrow.VIA2_M2_UM[0]
    geo.vwire(top, "met2", -c, mid - strap / 2, track_y[b], leg)
    geo.hwire(top, "met2", -c - leg / 2, c + leg / 2, mid, strap)
    geo.vwire(top, "met2", c, track_y[a], mid + strap / 2, leg)

    # inputs: the pair's gate trunks on to its southern edge
    for key, net in (("GA", "INP"), ("GB", "INN")):
        x1, y1, x2, _ = trunks[key]
        x = pdk.snap_um((x1 + x2) / 2 + pair_dx)
        geo.vwire(top, "met3", x, pb.bottom + pair_dy, y1 + pair_dy + mos.TRUNK_W_UM, mos.TRUNK_W_UM)
        geo.label(top, "met3", net, x, pdk.snap_um(pb.bottom + pair_dy + mos.TRUNK_W_UM / 2))

    # port labels on the tracks: the N side's output at its eastern end
    for net in ("VSS", "CLK", "VDD", "CMPP", "CMPN"):
        level = _level_of(net, 1.0 if net == "CMPN" else -1.0)
        lo, hi = extents[(level, net)]
        x = hi - devrow.TRACK_W_UM / 2 if net == "CMPN" else lo + devrow.TRACK_W_UM / 2
        geo.label(top, "met3", net, pdk.snap_um(x), track_y[level])

    gds = out_dir / f"{name}.gds"
    layout.write(str(gds))

    # layout rule: the pair's rows and the latch devices with their end dummies
    rule_rows = []
    for row in pair_meta["layout_rule"]["mos_rows"]:
        x1, y1, x2, y2 = row["matched_um"]
        rule_rows.append(dict(row, name=f"pair {row['name']}", matched_um=[
            round(x1 + pair_dx, 3), round(y1 + pair_dy, 3), round(x2 + pair_dx, 3), round(y2 + pair_dy, 3)]))
    for group_name, dx, dy, mirror in places:
        group = {"n": (n_west, n_east), "p": (p_west, p_east)}[group_name][int(mirror)]
        placed = built[group_name][3]
        for (device, shape, cx), named in zip(placed, group.devices):
            if not device.dummies:
                continue
            x1 = cx + shape.stripes_x_um[1] - devrow.STRIPE_HALF_UM
            x2 = cx + shape.stripes_x_um[-2] + devrow.STRIPE_HALF_UM
            x1, x2 = (dx - x2, dx - x1) if mirror else (dx + x1, dx + x2)
            rule_rows.append({"name": named.name, "matched_um": [
                round(x1, 3), round(dy + shape.diff_um[1], 3), round(x2, 3), round(dy + shape.diff_um[3], 3)],
                "dummy_row_below": False, "dummy_row_above": False})

    bbox = top.dbbox()
    groups = [n_west, n_east, p_west, p_east]
    meta = {
        "generated_by": GENERATOR,
        "cell": name,
        "arguments": {"study_sizing": study.as_dict(), "layout_sizing": s.as_dict()},
        "ports": PORTS,
        "devices": {d.name: {"device": d.device, "w_um": d.w_um, "l_um": d.l_um, "fingers": d.fingers,
                             "d": d.d, "g": d.g, "s": d.s, "dummies": d.dummies}
                    for g in groups for d in g.devices},
        "pair": {"cell": pair_meta["cell"], "rows": pair_meta["rows"],
                 "centroid_offset_um": pair_meta["centroid_offset_um"], "dummies": pair_meta["dummies"]},
        "dummies": pair_meta["dummies"] * mos.FINGERS + sum(2 for g in groups for d in g.devices if d.dummies),
        "guard_rings": [{"group": g.name, "kind": g.ring, "net": g.body} for g in groups]
                       + [{"group": "pair", "kind": "p", "net": "VSS"}],
        "tracks": {"/".join(nets): y for nets, y in zip(LEVELS, track_y)},
        "width_um": round(bbox.width(), 3),
        "height_um": round(bbox.height(), 3),
        "area_um2": round(bbox.width() * bbox.height(), 2),
        "layout_rule": {"mos_rows": rule_rows, "mim_arrays": []},
    }
    lines = devrow.netlist(name, PORTS, groups, None, GENERATOR).splitlines()
    spice = "\n".join(lines[:-1] + pair_netlist(pair_spice) + lines[-1:]) + "\n"
    symbol = views.box_symbol(name, PORTS, WEST_PORTS, GENERATOR)
    (out_dir / f"{name}.spice").write_text(spice)
    (out_dir / f"{name}.sym").write_text(symbol)
    (out_dir / f"{name}.json").write_text(json.dumps(meta, indent=1) + "\n")
    return devrow.Cell(name, gds, spice, symbol, meta)
