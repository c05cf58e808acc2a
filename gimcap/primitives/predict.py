# ----------------------------------------------------------------------------
# predict.py: offset sigma of a fingered pair from fitted A_VT
# ----------------------------------------------------------------------------

from __future__ import annotations

import argparse
import json
import math
import sys
from collections.abc import Mapping
from pathlib import Path

from .. import pelgrom

# ---- limits ----------------------------------------------------------------

DEVICES      = ("nfet_01v8", "pfet_01v8")
W_MIN_UM     = 0.42   # the PDK's minimum W
L_MIN_UM     = 0.15   # the PDK's minimum L
COEFFICIENTS = Path("doc/mismatch-coefficients.json")


class CoefficientsError(RuntimeError):
    """The coefficients file is missing or cannot be read."""


# ---- coefficients ----------------------------------------------------------

def load_coefficients(path: Path | str = COEFFICIENTS) -> dict[str, float]:
    """A_VT in mV um of each device, in the PDK's form, from the view written by gimcap.pelgrom."""
    path = Path(path)
    try:
        view = json.loads(path.read_text())
    except FileNotFoundError:
        raise CoefficientsError(f"coefficients file missing: {path}") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise CoefficientsError(f"{path}: not a coefficients file ({error})") from None
    if not isinstance(view, dict) or "generated" not in view:
        raise CoefficientsError(f"{path}: not a coefficients view of gimcap.pelgrom (no 'generated' entry)")

    coefficients = {}
    for device in DEVICES:
        entry = view.get(device)
        value = entry.get("avt_mv_um") if isinstance(entry, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise CoefficientsError(f"{path}: no positive {device}.avt_mv_um (got {value!r})")
        coefficients[device] = float(value)
    return coefficients


# ---- prediction ------------------------------------------------------------

def _check_size(name: str, value: object, lowest: float) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} must be a size in um (got {value!r})")
    if value < lowest:
        raise ValueError(f"{name} must be at least {lowest} um, the PDK's minimum (got {value!r})")
    return float(value)


def offset_sigma_mv(device: str, finger_w_um: float, l_um: float, fingers: int,
                    coefficients: Mapping[str, float] | Path | str) -> float:
    """Input-referred offset sigma in mV of a pair whose sides hold `fingers` devices of finger_w_um x l_um."""
    if device not in DEVICES:
        raise ValueError(f"device must be one of {', '.join(DEVICES)} (got {device!r})")
    finger_w_um = _check_size("finger_w_um", finger_w_um, W_MIN_UM)
    l_um = _check_size("l_um", l_um, L_MIN_UM)
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise ValueError(f"fingers must be a whole number of at least 1 (got {fingers!r})")
    if not isinstance(coefficients, Mapping):
        coefficients = load_coefficients(coefficients)
    if device not in coefficients:
        raise CoefficientsError(f"no A_VT of {device} among the coefficients")

    # one threshold draw a finger
    area_um2 = finger_w_um * l_um
    factor = pelgrom.vth_geometry_factor(device, finger_w_um, l_um)
    return coefficients[device] * factor / math.sqrt(area_um2) / math.sqrt(fingers)


# ---- command line ----------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="offset sigma of a fingered pair from the fitted A_VT")
    parser.add_argument("device", choices=DEVICES)
    parser.add_argument("finger_w_um", type=float)
    parser.add_argument("l_um", type=float)
    parser.add_argument("fingers", type=int)
    parser.add_argument("--coefficients", default=str(COEFFICIENTS))
    args = parser.parse_args(argv)
    sigma_mv = offset_sigma_mv(args.device, args.finger_w_um, args.l_um, args.fingers, args.coefficients)
    print(f"offset_sigma_mv = {sigma_mv:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
