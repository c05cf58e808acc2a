# ----------------------------------------------------------------------------
# model.py: offset sigma from threshold sensitivities
# ----------------------------------------------------------------------------

from __future__ import annotations

import math
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path
from typing import Mapping

from ..primitives import predict
from . import netlist


@dataclass(frozen=True)
class Sensitivity:
    """Measured at one common mode (V): the latch pairs' sensitivities (V/V)."""
    cm: float
    s_ln: float
    s_lp: float


@lru_cache(maxsize=4096)
def _pair_sigma_mv(device: str, w: float, l: float, nf: int, avt_items: tuple) -> float:
    return predict.offset_sigma_mv(device, w, l, nf, dict(avt_items))


def pair_sigmas_mv(sizing: netlist.Sizing, coefficients: Mapping[str, float] | Path | str) -> dict[str, float]:
    """Pair sigma(dVT) of the input pair and both latch pairs, in mV."""
    if not isinstance(coefficients, Mapping):
        coefficients = predict.load_coefficients(coefficients)
    items = tuple(sorted(coefficients.items()))
    return {name: _pair_sigma_mv(device, w, l, nf, items) for name, (device, w, l, nf) in sizing.pairs().items()}


# The PDK's mismatch moves each finger's threshold only. The input pair's
# threshold difference moves every decision's offset alike and cancels in the
# step difference. The reset devices, tail and output inverters are left out:
# they are off, shared or outside the latch while it decides.
def predict_mv(sizing: netlist.Sizing, sensitivities: list[Sensitivity],
               coefficients: Mapping[str, float] | Path | str) -> dict[str, list[float]]:
    """Predicted offset sigma at each decision and sigma of os_k - os_last for each k but the last."""
    if len(sensitivities) < 2:
        raise ValueError("the model needs the sensitivities of at least two decisions")
    for s in sensitivities:
        if not all(math.isfinite(v) for v in (s.cm, s.s_ln, s.s_lp)):
            raise ValueError(f"sensitivity at {s.cm} V is not finite")
    sigma = pair_sigmas_mv(sizing, coefficients)
    last = sensitivities[-1]
    offset = [math.sqrt(sigma["in"] ** 2 + (s.s_ln * sigma["ln"]) ** 2 + (s.s_lp * sigma["lp"]) ** 2)
              for s in sensitivities]
    step = [math.hypot((s.s_ln - last.s_ln) * sigma["ln"], (s.s_lp - last.s_lp) * sigma["lp"])
            for s in sensitivities[:-1]]
    return {"offset_sigma_mv": offset, "step_sigma_mv": step, "pair_sigma_mv": sigma}
