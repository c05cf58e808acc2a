# ----------------------------------------------------------------------------
# netlists.py: ports and parasitic capacitors of SPICE subcircuits
# ----------------------------------------------------------------------------

from __future__ import annotations

import math
import re
from pathlib import Path

from . import spice

FREQ_HZ           = 1e6
COUPLING_FLOOR_FF = 1e-6  # AC rounding of a coupling that is zero


# ---- reading ----------------------------------------------------------------

def subckt_ports(text: str, cell: str) -> list[str]:
    """Port list of `.subckt cell ...`, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(r"^\.subckt\s+" + re.escape(cell) + r"\s+([^\n]*)$", joined, flags=re.MULTILINE | re.IGNORECASE)
    if not match:
        raise ValueError(f"no .subckt {cell} in the netlist")
    ports = [p for p in match.group(1).split() if "=" not in p]
    if not ports:
        raise ValueError(f".subckt {cell} has no ports")
    return ports


def wiring_ff(text: str, cell: str) -> tuple[dict[str, float], dict[frozenset, float]]:
    """Parasitic capacitors of `.subckt cell` in an extracted netlist: each net's total and each pair's.

    Devices (X lines) and resistors (the substrate's tie) are passed over; any other
    line that is not a capacitor, a comment or the subcircuit's own fails.
    """
    body = re.search(r"^\.subckt\s+" + re.escape(cell) + r"\s.*?^\.ends", text,
                     flags=re.MULTILINE | re.IGNORECASE | re.DOTALL)
    if not body:
        raise ValueError(f"no .subckt {cell} ... .ends in the netlist")
    per_net: dict[str, float] = {}
    per_pair: dict[frozenset, float] = {}
    for line in re.sub(r"\n\+", " ", body.group(0)).splitlines()[1:-1]:
        words = line.split()
        if not words or words[0].startswith("*") or words[0][0] in "Xx":
            continue
        if words[0][0] in "Rr" and len(words) == 4:
            continue
        if words[0][0] not in "Cc" or len(words) != 4:
            raise ValueError(f"unparsed line in the extracted netlist of {cell}: {line.strip()!r}")
        try:
            c_ff = float(words[3]) * 1e15
        except ValueError:
            raise ValueError(f"capacitor without a number in {cell}: {line.strip()!r}") from None
        if not math.isfinite(c_ff) or c_ff < 0:
            raise ValueError(f"capacitor out of range in {cell}: {line.strip()!r}")
        a, b = words[1], words[2]
        if a == b:
            continue
        per_net[a] = per_net.get(a, 0.0) + c_ff
        per_net[b] = per_net.get(b, 0.0) + c_ff
        per_pair[frozenset((a, b))] = per_pair.get(frozenset((a, b)), 0.0) + c_ff
    return per_net, per_pair


# ---- measurement ------------------------------------------------------------

def weight_deck(netlist: Path, cell: str, ports: list[str], pairs: list[tuple[str, str]],
                section: str = "tt", temp_c: float = 27.0, passive: str = "typ") -> str:
    """ngspice deck printing c_<driven> (F) for each (driven, sensed) pair of ports."""
    for driven, sensed in pairs:
        for p in (driven, sensed):
            if p not in ports:
                raise ValueError(f"net {p} is not a port of {cell}")
    lines = [f"* capacitance between ports of {cell}, AC at {FREQ_HZ:g} Hz",
             spice.header(section, temp_c, res=passive, cap=passive).rstrip(),
             f".include {netlist.resolve()}",
             f"xdut {' '.join(ports)} {cell}"]
    for p in ports:
        lines.append(f"v_{p} {p} 0 dc 0 ac 0")
    lines += [".control", "set noaskquit"]
    for driven, sensed in pairs:
        lines += [f"alter v_{driven} acmag=1",
                  f"ac lin 1 {FREQ_HZ:g} {FREQ_HZ:g}",
                  f"let c_{driven} = imag(i(v_{sensed}))/(2*pi*{FREQ_HZ:g})",
                  f"print c_{driven}",
                  f"alter v_{driven} acmag=0",
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure_group_cap_ff(netlist: Path | str, cell: str, pairs: list[tuple[str, str]], run_dir: Path | str,
                         section: str = "tt", temp_c: float = 27.0, positive: bool = True,
                         passive: str = "typ") -> dict[str, float]:
    """Capacitance (fF) from each driven port to its sensed port, every other port at AC ground.

    A group's capacitance must be positive; a coupling (positive=False) may be zero.
    """
    netlist = Path(netlist)
    if not netlist.is_file():
        raise FileNotFoundError(f"netlist missing: {netlist}")
    ports = subckt_ports(netlist.read_text(), cell)
    deck = weight_deck(netlist, cell, ports, pairs, section, temp_c, passive)
    figures = spice.run(deck, run_dir, expect=[f"c_{driven}" for driven, _ in pairs])
    out = {}
    for driven, _ in pairs:
        c_ff = figures[f"c_{driven}".lower()] * 1e15
        if not (c_ff > 0 if positive else c_ff > -COUPLING_FLOOR_FF):
            raise spice.SpiceError(f"c_{driven} = {c_ff} fF: a capacitance must be positive")
        out[driven] = c_ff
    return out
