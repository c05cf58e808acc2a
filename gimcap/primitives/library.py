# ----------------------------------------------------------------------------
# library.py: the signed-off sizes of the MOS primitives
# ----------------------------------------------------------------------------

from __future__ import annotations

from pathlib import Path

from . import diffpair, mirror

# cell -> (kind, arguments); the comparator's likely sizes first
CELLS = {
    "diffpair_n16": ("diffpair", dict(device="nfet_01v8", w_um=16.0, l_um=0.5, fingers=8, rows=2)),
    "diffpair_p6":  ("diffpair", dict(device="pfet_01v8", w_um=6.0, l_um=0.3, fingers=4, rows=1,
                                      ring_width_um=0.34)),
    "mirror_p16":   ("mirror",   dict(device="pfet_01v8", w_um=16.0, l_um=0.5, ratio=1, fingers=8,
                                      cascode_w_um=16.0, cascode_l_um=0.5)),
    "mirror_n4":    ("mirror",   dict(device="nfet_01v8", w_um=4.0, l_um=1.0, ratio=4, fingers=2,
                                      cascode_w_um=4.0, cascode_l_um=0.5, ring_width_um=0.34)),
}

DRAW = {"diffpair": diffpair.draw, "mirror": mirror.draw}


def draw(name: str, out_dir: Path | str):
    """Draw library cell `name` into out_dir."""
    if name not in CELLS:
        raise ValueError(f"no primitive cell {name}; the cells are {', '.join(CELLS)}")
    kind, arguments = CELLS[name]
    return DRAW[kind](name, out_dir, **arguments)
