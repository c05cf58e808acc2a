# ----------------------------------------------------------------------------
# diffpair.py: common-centroid differential pair with dummies
# ----------------------------------------------------------------------------

from __future__ import annotations

from pathlib import Path

from . import guardring, mos

PORTS      = ("DA", "DB", "GA", "GB", "S")
TRACKS     = ("DA", "S", "DB")   # north to south over each row
DUMMY_ROWS = ("below", "above")  # around the matched rows


# ---- arguments -------------------------------------------------------------

def check_arguments(device: str, w_um: float, l_um: float, fingers: int, rows: int, ring_width_um: float) -> None:
    """Raise ValueError naming the first impossible argument."""
    mos.check_device(device)
    fingers = mos.check_count("fingers", fingers, mos.FINGERS)
    rows = mos.check_count("rows", rows)
    if fingers % mos.FINGERS:
        raise ValueError(f"fingers must be even: each unit holds {mos.FINGERS} (got {fingers})")
    units = fingers // mos.FINGERS
    if units % rows:
        raise ValueError(f"rows: {units} units of each device do not fill {rows} rows")
    if (units // rows) % 2 and rows % 2:
        raise ValueError(f"rows: {units // rows} units of each device a row need an even row count "
                         f"for common centroid (got {rows})")
    mos.check_size("l_um", l_um, mos.L_MIN_UM)
    mos.check_fingers("w_um", w_um, fingers, len(TRACKS))
    guardring.check_arguments(mos.DEVICES[device]["ring"], ring_width_um)


# ---- placement -------------------------------------------------------------

def arrangement(fingers: int, rows: int) -> list[str]:
    """Matched units of A and B, one string a row, south to north (ABBA over BAAB)."""
    per_row = fingers // mos.FINGERS // rows
    base = "".join("A" if c % 4 in (0, 3) else "B" for c in range(2 * per_row))
    swapped = base.translate(str.maketrans("AB", "BA"))
    return [base if r % 2 == 0 else swapped for r in range(rows)]


# ---- drawing ---------------------------------------------------------------

def draw(name: str, out_dir: Path | str, *, device: str = "nfet_01v8", w_um: float = 16.0,
         l_um: float = 0.5, fingers: int = 8, rows: int = 2, ring_width_um: float | None = None,
         track_pitch_um: float = mos.TRACK_PITCH_UM, trunk_pitch_um: float = mos.TRUNK_PITCH_UM) -> mos.MosArray:
    """Draw pair `name` into out_dir: NAME.gds, NAME.spice, NAME.sym and NAME.json."""
    if ring_width_um is None:
        ring_width_um = guardring.min_width_um()
    check_arguments(device, w_um, l_um, fingers, rows, ring_width_um)
    finger_um = mos.pdk.snap_um(w_um / fingers)
    l_um = mos.pdk.snap_um(l_um)
    rail = mos.DEVICES[device]["rail"]

    def unit(role: str) -> mos.Unit:
        a = role == "A"
        return mos.Unit(role, device, finger_um, l_um, gate="GA" if a else "GB", drain="DA" if a else "DB",
                        source="S", gate_side="top" if a else "bottom")

    matched = [mos.Row(f"row{r}", mos.with_end_dummies([unit(role) for role in text]), list(TRACKS))
               for r, text in enumerate(arrangement(fingers, rows))]
    columns = len(matched[0].units)
    plan = ([mos.dummy_row("dummy_south", device, finger_um, l_um, columns)] + matched
            + [mos.dummy_row("dummy_north", device, finger_um, l_um, columns)])
    arguments = {"device": device, "w_um": w_um, "l_um": l_um, "fingers": fingers, "rows": rows,
                 "ring_width_um": ring_width_um}
    return mos.draw_array(name, out_dir, device, plan, west=["S", "DA", "GA"], east=["S", "DB", "GB"],
                          ports=list(PORTS) + [rail], ring_width_um=ring_width_um,
                          dummy_rows=DUMMY_ROWS, generator="gimcap.primitives.diffpair.draw",
                          arguments=arguments, track_pitch_um=track_pitch_um, trunk_pitch_um=trunk_pitch_um)
