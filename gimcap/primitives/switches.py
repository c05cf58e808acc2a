# ----------------------------------------------------------------------------
# switches.py: bootstrapped sampling switch and reference switch bank
# ----------------------------------------------------------------------------

from __future__ import annotations

from pathlib import Path

from . import devrow
from .devrow import Device, Group, Mim

# ---- sampling switch -------------------------------------------------------

SAMPLING_PORTS = ["VIN", "VOUT", "CK", "VDD", "VSS"]

# name: device, w_um, l_um, fingers, drain, gate, source
SAMPLING_DEVICES = {
    # clock inverter: fast rise, slow fall, loaded by a gate capacitor
    "MCKN": ("nfet_01v8", 0.42, 1.0,  1, "CKB",  "CK",  "VSS"),
    "MCKC": ("nfet_01v8", 3.0,  1.0,  2, "VSS",  "CKB", "VSS"),
    "MCKP": ("pfet_01v8", 3.0,  0.15, 2, "CKB",  "CK",  "VDD"),
    # bottom plate of the boot capacitor to VSS, then to the input
    "MQ":   ("nfet_01v8", 6.0,  0.15, 4, "Q",    "CKB", "VSS"),
    "MQI":  ("nfet_01v8", 0.42, 0.15, 1, "VIN",  "G",   "Q"),
    # control node Z: follows Q in track, rises once Q has fallen in hold
    "MZ":   ("nfet_01v8", 0.42, 0.15, 1, "Z",    "CK",  "Q"),
    "MZQ":  ("nfet_01v8", 0.42, 2.0,  1, "Z",    "G",   "Q"),
    "MZH":  ("pfet_01v8", 8.0,  0.15, 4, "Y",    "CK",  "VDD"),
    "MZG":  ("pfet_01v8", 8.0,  0.15, 4, "Z",    "Q",   "Y"),
    # gate discharge to the bottom plate, never to VSS
    "MD":   ("nfet_01v8", 6.0,  0.15, 4, "G",    "Z",   "Q"),
    # top plate charge and top plate to gate, both in the top plate's n-well
    "MP":   ("pfet_01v8", 2.0,  0.15, 2, "VDD",  "G",   "P"),
    "MT":   ("pfet_01v8", 20.0, 0.15, 8, "G",    "Z",   "P"),
    # main switch, with an end dummy on each side
    "MS":   ("nfet_01v8", 20.0, 0.15, 8, "VOUT", "G",   "VIN"),
}
BOOT_CAP_UM = 14.0
# CK and CKB kept apart: their coupling kicks CKB past the rails at each edge
SAMPLING_TRACKS = ["VSS", "CKB", "Q", "Z", "G", "VIN", "VOUT", "Y", "P", "CK", "VDD"]


def _device(name: str, table: dict) -> Device:
    kind, w, l, fingers, d, g, s = table[name]
    return Device(name, kind, w, l, fingers, d, g, s, dummies=(name == "MS"))


def draw_sampling(name: str, out_dir: Path | str) -> devrow.Cell:
    """The bootstrapped sampling switch: VIN to VOUT while CK is high."""
    table = SAMPLING_DEVICES
    groups = [
        Group("n", [_device(n, table) for n in ("MCKN", "MCKC", "MQ", "MZ", "MZQ", "MD", "MQI", "MS")],
              ring="p", body="VSS"),
        Group("pvdd", [_device(n, table) for n in ("MCKP", "MZH", "MZG")], ring="n", body="VDD"),
        Group("pboot", [_device(n, table) for n in ("MP", "MT")], ring="n", body="P"),
    ]
    arguments = {"devices": {k: list(v) for k, v in table.items()}, "boot_cap_um": BOOT_CAP_UM}
    return devrow.draw_cell(name, out_dir, groups, SAMPLING_TRACKS, SAMPLING_PORTS,
                            generator="gimcap.primitives.switches.draw_sampling", arguments=arguments,
                            mim=Mim("CB", BOOT_CAP_UM, BOOT_CAP_UM, top="P", bottom="Q"),
                            west_ports=["VIN", "CK", "VDD", "VSS"], matched=("MS",))


# ---- reference switches ----------------------------------------------------

# bottom-plate groups of one CDAC half
REFERENCE_GROUPS = [("U1", 16), ("U2", 16), ("U3", 16), ("U4", 16), ("U5", 16), ("U6", 16), ("U7", 16),
                    ("B8", 8), ("B4", 4), ("B2", 2), ("B1", 1), ("T", 1)]
# the chosen scheme's starting levels: the 64-Cu step up, every later step down
REFERENCE_STARTS = ["VSS"] * 4 + ["VDD"] * 7 + ["VSS"]
DRIVE_UM_PER_CU = 0.25   # moving device per Cu, before PULL_UP_RATIO
# The other device resets the group while CLK is high, and holds it while the
# other steps kick its top plate: at half width the held groups' recovery set
# the settling (2.0 ns against 0.93 at ss_cold).
RESET_RATIO     = 1.0
# Each pfet is three times the width these rules give, so that a group held at
# VDD is held about as firmly as one held at VSS. The comparator's common-mode
# kick then stays common-mode whichever level a group holds; at twice the width
# decision 2 still saw a few millivolts of it.
PULL_UP_RATIO   = 3.0
PRE_RATIO       = 1 / 3  # pre-inverter's fast device against the driver's moving one


def reference_sizes(cu: int, start: str) -> tuple[float, float, int]:
    """Widths of the nfet and pfet of one group's inverter, and their finger count."""
    if start not in ("VSS", "VDD"):
        raise ValueError(f"start must be VSS or VDD (got {start!r})")
    if isinstance(cu, bool) or not isinstance(cu, int) or cu < 1:
        raise ValueError(f"cu must be a whole number of unit capacitors (got {cu!r})")
    drive = max(0.42, DRIVE_UM_PER_CU * cu)
    reset = max(0.42, RESET_RATIO * drive)
    wn, wp = (reset, drive) if start == "VSS" else (drive, reset)
    wp = PULL_UP_RATIO * wp
    fingers = 2 if min(wn, wp) >= 0.84 else 1
    wn = devrow.pdk.snap_um(round(wn / fingers / 0.01) * 0.01 * fingers)
    wp = devrow.pdk.snap_um(round(wp / fingers / 0.01) * 0.01 * fingers)
    return wn, wp, fingers


def pre_sizes(cu: int) -> tuple[float, float]:
    """Widths of the nfet and pfet of the pre-inverter of a group that starts at VSS."""
    _, drive, _ = reference_sizes(cu, "VSS")
    fast = max(0.42, devrow.pdk.snap_um(round(PRE_RATIO * drive / 0.01) * 0.01))
    return fast, max(0.42, devrow.pdk.snap_um(round(fast / 2 / 0.01) * 0.01))


def reference_ports(groups: list[tuple[str, int]]) -> list[str]:
    return [f"D_{g}" for g, _ in groups] + [f"B_{g}" for g, _ in groups] + ["VDD", "VSS"]


def draw_reference(name: str, out_dir: Path | str, groups: list[tuple[str, int]] | None = None,
                   start: str | list[str] | None = None) -> devrow.Cell:
    """A driver a bottom-plate group: a rising D_g moves B_g off its starting level.

    A group that starts at VSS has a pre-inverter before its inverter, so B_g
    follows D_g; one that starts at VDD has the inverter alone.
    """
    groups = list(REFERENCE_GROUPS if groups is None else groups)
    if start is None:
        start = REFERENCE_STARTS if groups == REFERENCE_GROUPS else "VSS"
    starts = [start] * len(groups) if isinstance(start, str) else list(start)
    if len(starts) != len(groups):
        raise ValueError(f"start: {len(starts)} levels for {len(groups)} groups")
    if not groups:
        raise ValueError("groups: no bottom-plate group")
    nfets, pfets, order = [], [], ["VSS"]
    for (group, cu), level in zip(groups, starts):
        wn, wp, fingers = reference_sizes(cu, level)
        gate = f"D_{group}"
        order.append(gate)
        if level == "VSS":
            pn, pp = pre_sizes(cu)
            gate = f"X_{group}"
            nfets.append(Device(f"MNI_{group}", "nfet_01v8", pn, 0.15, 1, gate, f"D_{group}", "VSS"))
            pfets.append(Device(f"MPI_{group}", "pfet_01v8", pp, 0.15, 1, gate, f"D_{group}", "VDD"))
            order.append(gate)
        # the two-finger drivers carry end dummies; the one-finger ones have no room
        dummies = fingers % 2 == 0
        nfets.append(Device(f"MN_{group}", "nfet_01v8", wn, 0.15, fingers, f"B_{group}", gate, "VSS",
                            dummies=dummies))
        pfets.append(Device(f"MP_{group}", "pfet_01v8", wp, 0.15, fingers, f"B_{group}", gate, "VDD",
                            dummies=dummies))
        order.append(f"B_{group}")
    order.append("VDD")
    rows = [Group("n", nfets, ring="p", body="VSS"),
            Group("p", pfets, ring="n", body="VDD", side="north", align_to="n")]
    ports = reference_ports(groups)
    arguments = {"groups": [list(g) for g in groups], "start": starts}
    return devrow.draw_cell(name, out_dir, rows, order, ports,
                            generator="gimcap.primitives.switches.draw_reference", arguments=arguments,
                            west_ports=[p for p in ports if p.startswith("D_")] + ["VDD", "VSS"],
                            matched=tuple(d.name for d in nfets + pfets if d.dummies))
