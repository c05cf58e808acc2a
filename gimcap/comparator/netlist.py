# ----------------------------------------------------------------------------
# netlist.py: the StrongARM comparator as a SPICE subcircuit
# ----------------------------------------------------------------------------

from __future__ import annotations

import json
from dataclasses import asdict, dataclass, fields
from pathlib import Path

PORTS = ["CLK", "INP", "INN", "CMPP", "CMPN", "VDD", "VSS"]
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

# the PDK's minimum drawn sizes
MIN_W_UM = 0.42
MIN_L_UM = 0.15

# output inverters: fixed, small, equal on both sides
BUF_N = (0.42, 0.15)
BUF_P = (0.84, 0.15)


@dataclass(frozen=True)
class Sizing:
    """Finger width, length and fingers a side of each matched device."""
    in_w: float     # input pair, nfet_01v8
    in_l: float
    in_nf: int
    ln_w: float     # latch nfet_01v8 (cross-coupled, sources on P and Q)
    ln_l: float
    ln_nf: int
    lp_w: float     # latch pfet_01v8
    lp_l: float
    lp_nf: int
    tail_w: float   # tail nfet_01v8, L at the minimum
    tail_nf: int
    rst_w: float    # each of the four reset pfet_01v8, one finger, L at the minimum

    def __post_init__(self):
        for f in fields(self):
            value = getattr(self, f.name)
            if f.name.endswith("_nf"):
                if not isinstance(value, int) or value < 1:
                    raise ValueError(f"{f.name} must be a whole number of fingers, at least 1 (got {value!r})")
            elif not isinstance(value, (int, float)) or value != value:
                raise ValueError(f"{f.name} must be a number (got {value!r})")
            elif f.name.endswith("_w") and value < MIN_W_UM - 1e-9:
                raise ValueError(f"{f.name} = {value} um is below the PDK's minimum width {MIN_W_UM} um")
            elif f.name.endswith("_l") and value < MIN_L_UM - 1e-9:
                raise ValueError(f"{f.name} = {value} um is below the PDK's minimum length {MIN_L_UM} um")

    def as_dict(self) -> dict:
        return asdict(self)

    @classmethod
    def from_dict(cls, data: dict) -> "Sizing":
        names = {f.name for f in fields(cls)}
        missing, extra = names - set(data), set(data) - names
        if missing or extra:
            raise ValueError(f"sizing fields missing {sorted(missing)}, unknown {sorted(extra)}")
        return cls(**{k: (int(v) if k.endswith("_nf") else float(v)) for k, v in data.items()})

    def pairs(self) -> dict[str, tuple[str, float, float, int]]:
        """Matched pairs: name -> (device, finger W, L, fingers a side)."""
        return {"in": ("nfet_01v8", self.in_w, self.in_l, self.in_nf),
                "ln": ("nfet_01v8", self.ln_w, self.ln_l, self.ln_nf),
                "lp": ("pfet_01v8", self.lp_w, self.lp_l, self.lp_nf)}


def _fingers(name: str, model: str, d: str, g: str, s: str, b: str, w: float, l: float, nf: int) -> list[str]:
    return [f"X{name}_{k + 1} {d} {g} {s} {b} {model} w={w:.4g} l={l:.4g}" for k in range(nf)]


def subckt(sizing: Sizing, name: str = "strongarm", sens: bool = False) -> str:
    """The comparator subcircuit; with `sens`, ports DLN and DLP add their voltage to the
    gates of the latch devices on the P side (a threshold shift of that side, for the model)."""
    s = sizing
    ports = PORTS + (["DLN", "DLP"] if sens else [])
    gln, glp = ("GLN", "GLP") if sens else ("OUTP", "OUTP")
    lines = [f".subckt {name} {' '.join(ports)}"]
    if sens:
        lines += ["ESLN GLN OUTP DLN VSS 1", "ESLP GLP OUTP DLP VSS 1"]
    lines += _fingers("MT", NFET, "TAIL", "CLK", "VSS", "VSS", s.tail_w, MIN_L_UM, s.tail_nf)
    lines += _fingers("MINA", NFET, "P", "INP", "TAIL", "VSS", s.in_w, s.in_l, s.in_nf)
    lines += _fingers("MINB", NFET, "Q", "INN", "TAIL", "VSS", s.in_w, s.in_l, s.in_nf)
    lines += _fingers("MLNA", NFET, "OUTN", gln, "P", "VSS", s.ln_w, s.ln_l, s.ln_nf)
    lines += _fingers("MLNB", NFET, "OUTP", "OUTN", "Q", "VSS", s.ln_w, s.ln_l, s.ln_nf)
    lines += _fingers("MLPA", PFET, "OUTN", glp, "VDD", "VDD", s.lp_w, s.lp_l, s.lp_nf)
    lines += _fingers("MLPB", PFET, "OUTP", "OUTN", "VDD", "VDD", s.lp_w, s.lp_l, s.lp_nf)
    for reset, node in (("MRP", "P"), ("MRQ", "Q"), ("MRON", "OUTN"), ("MROP", "OUTP")):
        lines += _fingers(reset, PFET, node, "CLK", "VDD", "VDD", s.rst_w, MIN_L_UM, 1)
    lines += _fingers("MBPN", NFET, "CMPP", "OUTN", "VSS", "VSS", *BUF_N, 1)
    lines += _fingers("MBPP", PFET, "CMPP", "OUTN", "VDD", "VDD", *BUF_P, 1)
    lines += _fingers("MBNN", NFET, "CMPN", "OUTP", "VSS", "VSS", *BUF_N, 1)
    lines += _fingers("MBNP", PFET, "CMPN", "OUTP", "VDD", "VDD", *BUF_P, 1)
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def gate_area_um2(sizing: Sizing) -> float:
    """Drawn gate area of the whole comparator, both sides."""
    s = sizing
    area = 2 * (s.in_w * s.in_l * s.in_nf + s.ln_w * s.ln_l * s.ln_nf + s.lp_w * s.lp_l * s.lp_nf)
    area += s.tail_w * MIN_L_UM * s.tail_nf + 4 * s.rst_w * MIN_L_UM
    area += 2 * (BUF_N[0] * BUF_N[1] + BUF_P[0] * BUF_P[1])
    return area


def read_sizing(path: Path | str) -> Sizing:
    """The sizing of a committed view (its "sizing" object)."""
    data = json.loads(Path(path).read_text())
    if "sizing" not in data:
        raise ValueError(f"{path}: no sizing object")
    return Sizing.from_dict(data["sizing"])
