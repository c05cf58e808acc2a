# ----------------------------------------------------------------------------
# cdac.py: capacitor DACs of sar8
# ----------------------------------------------------------------------------

from __future__ import annotations

from pathlib import Path

from ..primitives import caparray

# cdac: both sides of sar8's DAC, 128 Cu a side (the flash-SAR paper, section III.B)
# cdac4: one side of a 4-bit DAC, 16 Cu
ARRAYS = {
    "cdac":  dict(n_unary=7, unary_cu=16, binary=(8, 4, 2, 1), termination=True, sides=2),
    "cdac4": dict(n_unary=1, unary_cu=8,  binary=(4, 2, 1),    termination=True, sides=1),
}


def draw(name: str, out_dir: Path | str) -> caparray.CapArray:
    """One DAC of ARRAYS, drawn by the capacitor-array primitive into out_dir."""
    if name not in ARRAYS:
        raise ValueError(f"no capacitor DAC {name}; the DACs are {', '.join(ARRAYS)}")
    return caparray.draw(name, out_dir, **ARRAYS[name])
