# ----------------------------------------------------------------------------
# mirror.py: cascoded current mirror, common centroid, with dummies
# ----------------------------------------------------------------------------

from __future__ import annotations

from pathlib import Path

from . import guardring, mos

PORTS          = ("IREF", "IOUT", "VCAS")
MIRROR_TRACKS  = ("X1", "RAIL", "X2")            # north to south; RAIL is VSS or VDD
CASCODE_TRACKS = ("IREF", "X1", "X2", "IOUT")
DUMMY_ROWS     = ("below", "above")            # below the mirror row, above the cascodes


# ---- arguments -------------------------------------------------------------

def check_arguments(device: str, w_um: float, l_um: float, ratio: int, fingers: int,
                    cascode_w_um: float, cascode_l_um: float, ring_width_um: float) -> None:
    """Raise ValueError naming the first impossible argument."""
    mos.check_device(device)
    ratio = mos.check_count("ratio", ratio)
    fingers = mos.check_count("fingers", fingers, mos.FINGERS)
    if fingers % mos.FINGERS:
        raise ValueError(f"fingers must be even: each unit holds {mos.FINGERS} (got {fingers})")
    units = fingers // mos.FINGERS
    if units % 2 and ratio % 2:
        raise ValueError(f"ratio: {units} reference units and {units * ratio} output units, both odd, "
                         f"have no common-centroid row (make fingers a multiple of {2 * mos.FINGERS} "
                         f"or ratio even)")
    mos.check_size("l_um", l_um, mos.L_MIN_UM)
    mos.check_fingers("w_um", w_um, fingers, len(MIRROR_TRACKS))
    mos.check_size("cascode_l_um", cascode_l_um, mos.L_MIN_UM)
    mos.check_fingers("cascode_w_um", cascode_w_um, fingers, len(CASCODE_TRACKS))
    guardring.check_arguments(mos.DEVICES[device]["ring"], ring_width_um)


# ---- placement -------------------------------------------------------------

def arrangement(reference: int, output: int) -> str:
    """Reference (R) and output (O) units in one mirror-symmetric row, R spread through it."""
    total = reference + output
    middle = ""
    if total % 2:
        middle = "R" if reference % 2 else "O"
    half = total // 2
    spots = {round((i + 0.5) * half / (reference // 2) - 0.5) for i in range(reference // 2)}
    west = "".join("R" if i in spots else "O" for i in range(half))
    return west + middle + west[::-1]


# ---- drawing ---------------------------------------------------------------

def draw(name: str, out_dir: Path | str, *, device: str = "pfet_01v8", w_um: float = 16.0,
         l_um: float = 0.5, ratio: int = 1, fingers: int = 8, cascode_w_um: float = 16.0,
         cascode_l_um: float = 0.5, ring_width_um: float | None = None) -> mos.MosArray:
    """Draw mirror `name` into out_dir: NAME.gds, NAME.spice, NAME.sym and NAME.json."""
    if ring_width_um is None:
        ring_width_um = guardring.min_width_um()
    check_arguments(device, w_um, l_um, ratio, fingers, cascode_w_um, cascode_l_um, ring_width_um)
    rail = mos.DEVICES[device]["rail"]
    finger_um = mos.pdk.snap_um(w_um / fingers)
    cascode_finger_um = mos.pdk.snap_um(cascode_w_um / fingers)
    l_um, cascode_l_um = mos.pdk.snap_um(l_um), mos.pdk.snap_um(cascode_l_um)
    units = fingers // mos.FINGERS
    text = arrangement(units, units * ratio)

    def lower(role: str) -> mos.Unit:
        return mos.Unit(role, device, finger_um, l_um, gate="IREF", drain="X1" if role == "R" else "X2",
                        source=rail)

    def upper(role: str) -> mos.Unit:
        reference = role == "R"
        return mos.Unit("C" + role, device, cascode_finger_um, cascode_l_um, gate="VCAS",
                        drain="IREF" if reference else "IOUT", source="X1" if reference else "X2")

    mirror_row = mos.Row("mirror", mos.with_end_dummies([lower(role) for role in text]),
                         [rail if t == "RAIL" else t for t in MIRROR_TRACKS])
    cascode_row = mos.Row("cascode", mos.with_end_dummies([upper(role) for role in text]), list(CASCODE_TRACKS))
    columns = len(mirror_row.units)
    plan = [mos.dummy_row("dummy_south", device, finger_um, l_um, columns), mirror_row, cascode_row,
            mos.dummy_row("dummy_north", device, cascode_finger_um, cascode_l_um, columns)]
    arguments = {"device": device, "w_um": w_um, "l_um": l_um, "ratio": ratio, "fingers": fingers,
                 "cascode_w_um": cascode_w_um, "cascode_l_um": cascode_l_um, "ring_width_um": ring_width_um}
    return mos.draw_array(name, out_dir, device, plan, west=["X1", "IREF", "VCAS"], east=["X2", "IOUT"],
                          ports=list(PORTS) + [rail], ring_width_um=ring_width_um,
                          dummy_rows=DUMMY_ROWS, generator="gimcap.primitives.mirror.draw",
                          arguments=arguments)
