# ----------------------------------------------------------------------------
# pdk.py: SKY130 layers, rules and model paths
# ----------------------------------------------------------------------------

from __future__ import annotations

import functools
import os
import re
from pathlib import Path

GRID_UM = 0.005  # manufacturing grid
DBU_UM  = 0.001  # database unit of every GDS


class PdkError(RuntimeError):
    """The PDK is missing, or a file or figure gimcap needs is not in it."""


# ---- paths -----------------------------------------------------------------

def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PdkError("PDK_ROOT is not set")
    path = Path(root)
    if not path.is_dir():
        raise PdkError(f"PDK_ROOT {root} is not a folder")
    return path


def pdk_name() -> str:
    return os.environ.get("PDK", "sky130A")


def kit_file(*parts: str) -> Path:
    """A file under $PDK_ROOT/$PDK; fails naming it if absent."""
    path = pdk_root() / pdk_name() / Path(*parts)
    if not path.exists():
        raise PdkError(f"PDK file missing: {path}")
    return path


def model_lib() -> Path:
    """The combined model library."""
    return kit_file("libs.tech", "combined", "sky130.lib.spice")


def magicrc() -> Path:
    return kit_file("libs.tech", "magic", f"{pdk_name()}.magicrc")


def magic_tech() -> Path:
    return kit_file("libs.tech", "magic", f"{pdk_name()}.tech")


def klayout_drc_deck() -> Path:
    return kit_file("libs.tech", "klayout", "drc", f"{pdk_name()}_mr.drc")


# ---- GDS layers ------------------------------------------------------------

LAYERS = {
    "nwell":      (64, 20),
    "diff":       (65, 20),
    "tap":        (65, 44),
    "poly":       (66, 20),
    "licon":      (66, 44),
    "li1":        (67, 20),
    "li1_label":  (67, 5),
    "mcon":       (67, 44),
    "nsdm":       (93, 44),
    "psdm":       (94, 20),
    "npc":        (95, 20),
    "met1":       (68, 20),
    "met1_label": (68, 5),
    "via1":       (68, 44),
    "met2":       (69, 20),
    "met2_label": (69, 5),
    "via2":       (69, 44),
    "met3":       (70, 20),
    "met3_label": (70, 5),
    "via3":       (70, 44),
    "met4":       (71, 20),
    "met4_label": (71, 5),
    "via4":       (71, 44),
    "met5":       (72, 20),
    "met5_label": (72, 5),
    "capm":       (89, 44),
    "boundary":   (235, 4),
}


# ---- design rules ----------------------------------------------------------

# KLayout deck rules gimcap draws to; a test holds each value equal to the deck
RULES_UM = {
    # MIM
    "capm.1":    1.0,    # capm width
    "capm.2a":   0.84,   # capm spacing
    "capm.2b":   1.2,    # spacing of met3 bottom plates
    "capm.3":    0.14,   # met3 enclosure of capm
    "capm.4":    0.14,   # capm enclosure of via3
    "capm.5":    0.14,   # capm spacing to via3
    "capm.11":   0.5,    # capm to met3 not under capm

    # metal width and spacing
    "m1.1":      0.14,   # met1 width
    "m1.2":      0.14,   # met1 spacing
    "m2.1":      0.14,   # met2 width
    "m2.2":      0.14,   # met2 spacing
    "m3.1":      0.3,    # met3 width
    "m3.2":      0.3,    # met3 spacing
    "m3.3cd":    0.4,    # met3 spacing, wide met3
    "m4.1":      0.3,    # met4 width
    "m4.2":      0.3,    # met4 spacing
    "m4.5ab":    0.4,    # met4 spacing, wide met4
    "m5.1":      1.6,    # met5 width
    "m5.2":      1.6,    # met5 spacing

    # via size and spacing
    "via.1a_a":  0.15,   # via1 size
    "via.2":     0.17,   # via1 spacing
    "via2.1a_a": 0.2,    # via2 size
    "via2.2":    0.2,    # via2 spacing
    "via3.1_a":  0.2,    # via3 size
    "via3.2":    0.2,    # via3 spacing
    "via4.1_a":  0.8,    # via4 size
    "via4.2":    0.8,    # via4 spacing

    # via enclosures
    "via.4a":    0.055,  # met1 of via1
    "via.5a":    0.085,  # met1 of via1, two adjacent edges
    "m2.4":      0.055,  # met2 of via1
    "m2.5":      0.085,  # met2 of via1, two adjacent edges
    "via2.4":    0.04,   # met2 of via2
    "m3.4":      0.065,  # met3 of via2
    "via2.5":    0.085,  # met3 of via2, two adjacent edges
    "via3.4":    0.06,   # met3 of via3
    "via3.5":    0.09,   # met3 of via3, two adjacent edges
    "m4.3":      0.065,  # met4 of via3
    "via4.4":    0.19,   # met4 of via4
    "m5.3":      0.31,   # met5 of via4
}

# Draw met2 0.085 um past via2 on one pair of sides: Magic's tech file asks
# for it, though the KLayout deck does not state it.
M2_VIA2_END_UM = 0.085


@functools.lru_cache(maxsize=None)
def _deck_text() -> str:
    return klayout_drc_deck().read_text()


def rule_um(name: str) -> float:
    """Value of rule `name` as the KLayout deck's message states it."""
    # the deck writes .output("NAME", "NAME : text : VALUEum")
    pattern = re.compile(r'output\("' + re.escape(name) + r'",\s*"[^"]*?:\s*([0-9.]+)\s*um"\)')
    values = {float(value) for value in pattern.findall(_deck_text())}
    if len(values) != 1:
        raise PdkError(f"rule {name}: {len(values)} values in {klayout_drc_deck()}")
    return values.pop()


def snap_um(x_um: float) -> float:
    """Round to the 5 nm grid."""
    return round(round(x_um / GRID_UM) * GRID_UM, 4)


# ---- MIM capacitor model ---------------------------------------------------

@functools.lru_cache(maxsize=None)
def mim_model() -> dict:
    """Nominal cap_mim_m3_1 parameters of the combined models (tt, cap nom)."""
    parameters = kit_file("libs.tech", "combined", "continuous", "parameters_cap_nom.spice").read_text()
    globals_text = kit_file("libs.tech", "combined", "continuous", "models_global.spice").read_text()
    area_cap = re.search(r"sw_cap_mim_ca\s*=\s*\{\s*([0-9.]+(?:[eE][+-]?[0-9]+)?)", parameters)
    delta_w = re.search(r"sw_cap_mim_dw\s*=\s*\{\s*([0-9.]+(?:[eE][+-]?[0-9]+)?)", parameters)
    mismatch = re.search(r"sw_mm_cmim\s*=\s*([0-9.eE+-]+)", globals_text)
    if not (area_cap and delta_w and mismatch):
        raise PdkError("cap_mim_m3_1 parameters sw_cap_mim_ca, sw_cap_mim_dw or sw_mm_cmim not found")
    return {
        "ca_ff_per_um2": float(area_cap.group(1)) * 1e15,  # C = ca (w + dw)(l + dw)
        "dw_um":         float(delta_w.group(1)) * 1e6,
        "mm_pct_um":     float(mismatch.group(1)) * 100.0,  # sigma(C)/C x sqrt(w l)
    }


def mim_cap_ff(w_um: float, l_um: float) -> float:
    """Nominal capacitance of one cap_mim_m3_1 of w x l um."""
    model = mim_model()
    return model["ca_ff_per_um2"] * (w_um + model["dw_um"]) * (l_um + model["dw_um"])


# ---- Magic extraction coefficients -----------------------------------------

@functools.lru_cache(maxsize=None)
def magic_cap_coefficients() -> dict:
    """Magic's extraction coefficients of the default variant, from the tech file."""
    lines = magic_tech().read_text().splitlines()
    try:
        start = next(i for i, line in enumerate(lines) if line.strip() == "extract")
    except StopIteration:
        raise PdkError(f"no extract section in {magic_tech()}") from None

    # keyed by Magic's plane names, metal1 to metal5
    coefficients = {
        "overlap":     {},  # (upper, lower): aF/um2
        "sideoverlap": {},  # (edge, other): aF/um
        "areacap":     {},  # plane: aF/um2
        "perimeter":   {},  # plane: aF/um
        "sidewall":    {},  # plane: (aF/um, offset um)
    }

    # Read the first style only, and within it only the blocks whose variants
    # line names the default variant "()" or all ("*"): the first value wins.
    styles = 0
    active = True
    for line in lines[start + 1:]:
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "end":
            break
        if words[0] == "style":
            styles += 1
            if styles > 1:
                break
            active = True
            continue
        if words[0] == "variants":
            variants = "".join(words[1:])
            active = variants == "*" or "()" in variants.split(",")
            continue
        if not active:
            continue
        key = words[0]
        try:
            if key == "defaultoverlap":
                coefficients["overlap"].setdefault((words[2], words[4]), float(words[5]))
            elif key == "defaultsideoverlap":
                coefficients["sideoverlap"].setdefault((words[2], words[4]), float(words[5]))
            elif key == "defaultareacap" and len(words) == 4:
                coefficients["areacap"].setdefault(words[2], float(words[3]))
            elif key == "defaultareacap" and len(words) == 6:
                coefficients["areacap"].setdefault((words[2], words[4]), float(words[5]))
            elif key == "defaultperimeter":
                coefficients["perimeter"].setdefault(words[2], float(words[3]))
            elif key == "defaultsidewall":
                offset_um = float(words[4]) if len(words) > 4 else 0.0
                coefficients["sidewall"].setdefault(words[2], (float(words[3]), offset_um))
        except (IndexError, ValueError):
            raise PdkError(f"unparsed line in {magic_tech()}: {line.strip()}") from None

    if not coefficients["overlap"]:
        raise PdkError(f"no defaultoverlap lines in the extract section of {magic_tech()}")
    return coefficients
