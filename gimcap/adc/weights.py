# ----------------------------------------------------------------------------
# weights.py: capacitor DAC weights, predicted against extracted
# ----------------------------------------------------------------------------

from __future__ import annotations

import argparse
import json
import math
import re
import sys
from pathlib import Path

from .. import spice

FREQ_HZ       = 1e6
TOLERANCE_PCT = 2.0    # the specification's bar on every group
COUPLING_FLOOR_FF = 1e-6  # AC rounding of a coupling that is zero


# ---- measurement ------------------------------------------------------------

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


# ---- crossings --------------------------------------------------------------

# name: section, temperature, passive corner
CROSSINGS = {
    "tt":              ("tt", 27.0, "typ"),
    "ss_cold":         ("ss", -40.0, "high"),
    "ff_hot":          ("ff", 125.0, "low"),
    "ff_passive_high": ("ff", 27.0, "high"),
    "ss_passive_low":  ("ss", 27.0, "low"),
}


def weight_shift_lsb(weights_ff: dict[str, float], reference_ff: dict[str, float], lsb_count: int) -> dict[str, float]:
    """Each group's share of its half, less the reference's, in LSB."""
    if set(weights_ff) != set(reference_ff) or not weights_ff:
        raise ValueError(f"groups differ: {sorted(set(weights_ff) ^ set(reference_ff))}")
    total, reference_total = sum(weights_ff.values()), sum(reference_ff.values())
    return {g: lsb_count * (weights_ff[g] / total - reference_ff[g] / reference_total) for g in weights_ff}


def crossings(netlist: Path, cell: str, meta: dict, run_dir: Path) -> list[dict]:
    """Group weights of the first half at each crossing, against tt."""
    half = [g for g in meta["ports"] if g in meta["groups"] and meta["groups"][g]["top"] == meta["top_nets"][0]]
    lsb_count = sum(meta["groups"][g]["cu"] for g in half)
    pairs = [(g, meta["groups"][g]["top"]) for g in half]
    measured = {name: measure_group_cap_ff(netlist, cell, pairs, run_dir / name, section, temp_c, passive=passive)
                for name, (section, temp_c, passive) in CROSSINGS.items()}
    rows = []
    for name, weights_ff in measured.items():
        shift = weight_shift_lsb(weights_ff, measured["tt"], lsb_count)
        worst_group = max(shift, key=lambda g: abs(shift[g]))
        rows.append({"corner": name, "half_ff": sum(weights_ff.values()), "worst_group": worst_group,
                     "worst_shift_lsb": shift[worst_group]})
    return rows


# ---- comparison -------------------------------------------------------------

def compare(predicted_ff: dict[str, float], measured_ff: dict[str, float],
            tolerance_pct: float = TOLERANCE_PCT) -> list[dict]:
    """One row a group: predicted, measured, error in % and whether it is within tolerance."""
    if set(predicted_ff) != set(measured_ff):
        missing = sorted(set(predicted_ff) ^ set(measured_ff))
        raise ValueError(f"groups not in both tables: {missing}")
    rows = []
    for g in predicted_ff:
        p, m = predicted_ff[g], measured_ff[g]
        if not (math.isfinite(p) and math.isfinite(m)) or m <= 0:
            raise ValueError(f"group {g}: predicted {p}, measured {m}")
        error_pct = 100.0 * (p - m) / m
        rows.append({"group": g, "predicted_ff": p, "measured_ff": m, "error_pct": error_pct,
                     "ok": abs(error_pct) <= tolerance_pct})
    return rows


def worst(rows: list[dict]) -> dict:
    """Row with the largest |error|."""
    if not rows:
        raise ValueError("no rows")
    return max(rows, key=lambda r: abs(r["error_pct"]))


def mirror_pairs(groups: list[str]) -> list[tuple[str, str]]:
    """(BP_g, BN_g) for every group present on both halves, in the given order."""
    return [(g, "BN_" + g[3:]) for g in groups if g.startswith("BP_") and "BN_" + g[3:] in groups]


# ---- report -----------------------------------------------------------------

def report(cells: dict[str, dict], tolerance_pct: float) -> tuple[list[str], int]:
    """Markdown report of every cell; returns its lines and the count of groups past the bar."""
    failed = 0
    lines = ["# Capacitor DAC: weight prediction and floorplan figures",
             "",
             "Generated by `make weights` (python -m gimcap.adc.weights); do not edit.",
             "",
             "## 1. Method",
             "",
             "Each group's capacitance to its top plate is measured by ngspice AC at 1 MHz, tt,",
             "27 C, on the netlist that `signoff extract` writes from the layout, with every other",
             "port at AC ground. The prediction is made from the drawing before extraction. It is",
             "the PDK's MIM model for each unit plus the wiring between the top net's met4 and the",
             "group's met3 plates, met2 buses and met1 tracks. The wiring model takes Magic's",
             "coefficients and its fringe form from the PDK's tech file, so its agreement shows",
             "that gimcap knows the drawn nets, not that Magic's model is right.",
             f"The specification's bar is {tolerance_pct:g}% on every group's total.",
             ""]

    lines += ["## 2. Group totals", "",
              "Table 1 compares predicted and extracted totals.", "",
              "| cell | group | Cu | predicted fF | MIM model fF | extracted fF | error % |",
              "|---|---|---|---|---|---|---|"]
    for cell, data in cells.items():
        meta = data["meta"]
        for r in data["rows"]:
            g = r["group"]
            lines.append(f"| {cell} | {g} | {meta['groups'][g]['cu']} | {r['predicted_ff']:.3f} | "
                         f"{meta['predicted_group_cap_ff'][g]['mim_ff']:.3f} | {r['measured_ff']:.3f} | "
                         f"{r['error_pct']:+.2f} |")
            failed += not r["ok"]
    lines += ["", f"Groups outside the bar: {failed}.", ""]

    lines += ["## 3. Wiring part", "",
              "Table 2 compares the wiring part alone: the prediction by metal, and the extracted",
              "total less the MIM model.", "",
              "| cell | group | met3 fF | met2 fF | met1 fF | predicted fF | extracted fF | error % |",
              "|---|---|---|---|---|---|---|---|"]
    for cell, data in cells.items():
        meta = data["meta"]
        for r in data["rows"]:
            g = r["group"]
            predicted = meta["predicted_group_cap_ff"][g]
            by_metal = predicted["routing_by_metal_ff"]
            extracted = r["measured_ff"] - predicted["mim_ff"]
            error = 100.0 * (predicted["routing_ff"] - extracted) / extracted
            lines.append(f"| {cell} | {g} | {by_metal['met3']:.4f} | {by_metal['met2']:.4f} | "
                         f"{by_metal['met1']:.4f} | {predicted['routing_ff']:.4f} | {extracted:.4f} | {error:+.2f} |")
    lines.append("")

    lines += ["## 4. Floorplan figures", "",
              "Table 3 gives each group's centroid distance from its half's centre, from the drawing.", "",
              "| cell | group | centroid offset um |", "|---|---|---|"]
    for cell, data in cells.items():
        for g, offset in data["meta"]["centroid_offset_um"].items():
            lines.append(f"| {cell} | {g} | {offset:.3f} |")
    lines += ["",
              "Table 4 gives the extracted wiring capacitance of each bottom-plate net and top plate,",
              "the sum of every parasitic capacitor on the net, on both halves.", "",
              "| cell | net | P half fF | N half fF | N less P fF |", "|---|---|---|---|---|"]
    for cell, data in cells.items():
        per_net = data["wiring"]
        pairs = mirror_pairs(list(data["meta"]["groups"]))
        for p, n in pairs:
            lines.append(f"| {cell} | {p[3:]} | {per_net[p]:.3f} | {per_net[n]:.3f} | {per_net[n] - per_net[p]:+.3f} |")
        if pairs:
            lines.append(f"| {cell} | TOP | {per_net['TOPP']:.3f} | {per_net['TOPN']:.3f} | "
                         f"{per_net['TOPN'] - per_net['TOPP']:+.3f} |")
        else:
            for g in data["meta"]["groups"]:
                lines.append(f"| {cell} | {g} | {per_net[g]:.3f} | - | - |")
    lines += ["", "Table 5 gives the coupling between the two top plates.", "",
              "| cell | TOPP to TOPN, AC fF | TOPP to TOPN, netlist sum fF |", "|---|---|---|"]
    for cell, data in cells.items():
        if "top_coupling_ff" in data:
            lines.append(f"| {cell} | {data['top_coupling_ff']:.4f} | "
                         f"{data['pairs'].get(frozenset(('TOPP', 'TOPN')), 0.0):.4f} |")
    return lines, failed


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="weight prediction against extraction")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--meta", default="build/cells", help="folder of CELL/CELL.json")
    parser.add_argument("--extracted", default="build/extracted", help="folder of CELL.spice from signoff extract")
    parser.add_argument("--runs", default="build/runs/weights")
    parser.add_argument("--report", default="build/reports/weight-prediction.md")
    parser.add_argument("--tolerance-pct", type=float, default=TOLERANCE_PCT)
    parser.add_argument("--crossings", action="store_true", help="group weights at the crossings, no proof")
    args = parser.parse_args(argv)

    if args.crossings:
        for cell in args.cells:
            meta = json.loads(Path(args.meta, cell, f"{cell}.json").read_text())
            for r in crossings(Path(args.extracted, f"{cell}.spice"), cell, meta, Path(args.runs, f"{cell}_crossings")):
                print(f"crossings {cell} {r['corner']:16s} half {r['half_ff']:9.3f} fF  worst shift "
                      f"{r['worst_group']} {r['worst_shift_lsb']:+.5f} LSB")
        return 0

    cells = {}
    for cell in args.cells:
        meta = json.loads(Path(args.meta, cell, f"{cell}.json").read_text())
        netlist = Path(args.extracted, f"{cell}.spice")
        groups = [p for p in meta["ports"] if p in meta["predicted_group_cap_ff"]]
        predicted = {g: meta["predicted_group_cap_ff"][g]["total_ff"] for g in groups}
        pairs = [(g, meta["groups"][g]["top"]) for g in predicted]
        measured = measure_group_cap_ff(netlist, cell, pairs, Path(args.runs, cell))
        rows = compare(predicted, measured, args.tolerance_pct)
        per_net, per_pair = wiring_ff(netlist.read_text(), cell)
        data = {"meta": meta, "rows": rows, "wiring": per_net, "pairs": per_pair}
        if meta["top_nets"] == ["TOPP", "TOPN"]:
            data["top_coupling_ff"] = measure_group_cap_ff(
                netlist, cell, [("TOPP", "TOPN")], Path(args.runs, f"{cell}_top"), positive=False)["TOPP"]
        cells[cell] = data
        w = worst(rows)
        print(f"weights {cell}: worst {w['group']} {w['error_pct']:+.2f}% "
              f"({w['predicted_ff']:.3f} fF predicted, {w['measured_ff']:.3f} fF extracted)")

    lines, failed = report(cells, args.tolerance_pct)
    Path(args.report).parent.mkdir(parents=True, exist_ok=True)
    Path(args.report).write_text("\n".join(lines) + "\n")
    print(f"weights: {failed} groups outside {args.tolerance_pct:g}%; report {args.report}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
