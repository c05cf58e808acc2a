# ----------------------------------------------------------------------------
# cmpath.py: input common mode at each decision, per scheme
# ----------------------------------------------------------------------------

from __future__ import annotations

from pathlib import Path

from .. import netlists

VDD_V = 1.8
CM_START_V = VDD_V / 2
DECISIONS = 8

STEP_GROUPS = {1: ("U1", "U2", "U3", "U4"), 2: ("U5", "U6"), 3: ("U7",), 4: ("B8",), 5: ("B4",), 6: ("B2",),
               7: ("B1",)}
GROUPS = ("U1", "U2", "U3", "U4", "U5", "U6", "U7", "B8", "B4", "B2", "B1", "T")
SCHEMES = ("up", "updown", "split", "down")


class PathError(ValueError):
    """A common-mode path cannot be computed from the given capacitances."""


def _direction(scheme: str, step: int) -> tuple[float, float]:
    """(fraction of the step's capacitance moving up, fraction moving down)."""
    if scheme == "up":
        return 1.0, 0.0
    if scheme == "down":
        return 0.0, 1.0
    if scheme == "updown":
        return (1.0, 0.0) if step == 1 else (0.0, 1.0)
    # B1 cannot be halved: it moves down on the higher side
    if scheme == "split":
        return (0.0, 1.0) if step == 7 else (0.5, 0.5)
    raise PathError(f"unknown scheme {scheme!r}; schemes are {', '.join(SCHEMES)}")


def path(scheme: str, groups_ff: dict[str, float], top_total_ff: float) -> list[float]:
    """Common mode (V) at decisions 1 to 8; `groups_ff` holds each group's capacitance
    to its top plate (one side), `top_total_ff` everything on that top plate."""
    missing = [g for g in GROUPS if g not in groups_ff]
    if missing:
        raise PathError(f"group capacitances missing: {', '.join(missing)}")
    if any(not (v > 0) for v in groups_ff.values()):
        raise PathError("every group capacitance must be positive")
    if not top_total_ff >= sum(groups_ff[g] for g in GROUPS):
        raise PathError(f"top-plate total {top_total_ff} fF is less than its groups' sum")
    cm = [CM_START_V]
    for step in range(1, DECISIONS):
        moved = sum(groups_ff[g] for g in STEP_GROUPS[step])
        up, down = _direction(scheme, step)
        cm.append(cm[-1] + (up - down) * VDD_V * moved / top_total_ff / 2)
    return cm


def ideal_groups_ff(cu_ff: float = 9.245) -> dict[str, float]:
    """Groups at their unit counts (no wiring), for tests and the short study."""
    units = {"U1": 16, "U2": 16, "U3": 16, "U4": 16, "U5": 16, "U6": 16, "U7": 16, "B8": 8, "B4": 4, "B2": 2,
             "B1": 1, "T": 1}
    return {g: n * cu_ff for g, n in units.items()}


# ---- the extracted CDAC and sampling switch ------------------------------------

# The comparator's input on each top plate: a small allowance, below the gate of
# the chosen input pair, leaves the common modes after the first step higher,
# where the offset sigma and the step difference are larger.
COMPARATOR_INPUT_FF = 70.0


def measure_top(cdac: Path, switch: Path, run_dir: Path) -> dict:
    """Capacitances of the P top plate from the extracted cells (tt, 27 C, AC, every other port
    at AC ground and DC 0 V): each P group, the rest of the CDAC, the switch's output."""
    ports = netlists.subckt_ports(Path(cdac).read_text(), "cdac")
    if "TOPP" not in ports:
        raise PathError(f"{cdac}: cdac has no TOPP port")
    to_top = netlists.measure_group_cap_ff(cdac, "cdac", [(p, "TOPP") for p in ports if p != "TOPP"],
                                          Path(run_dir) / "cdac", positive=False)
    groups = {g: to_top[f"BP_{g}"] for g in GROUPS}
    other_cdac = sum(v for p, v in to_top.items() if p not in {f"BP_{g}" for g in GROUPS})
    switch_ports = netlists.subckt_ports(Path(switch).read_text(), "sampswitch")
    to_out = netlists.measure_group_cap_ff(switch, "sampswitch", [(p, "VOUT") for p in switch_ports if p != "VOUT"],
                                          Path(run_dir) / "sampswitch", positive=False)
    switch_ff = sum(to_out.values())
    total = sum(groups.values()) + other_cdac + switch_ff + COMPARATOR_INPUT_FF
    return {"groups_ff": groups, "cdac_other_ff": other_cdac, "switch_ff": switch_ff,
            "comparator_ff": COMPARATOR_INPUT_FF, "top_total_ff": total}
