# ----------------------------------------------------------------------------
# overstress.py: largest device voltages of the sampling switch
# ----------------------------------------------------------------------------

from __future__ import annotations

import argparse
import os
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import spice
from .waves import WaveError, read_wrdata

# The PDK's "Device Details" page, sections "1.8V NMOS FET" and "1.8V PMOS FET":
# VDS, VGS and VBS within 1.95 V (magnitudes) is where the models are valid.
RATING_V   = 1.95
QUANTITIES = ("vgs", "vgd", "vds", "vbs")   # judged; vgb is reported only
MOS_MODELS = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__pfet_01v8": "p"}
INSTANCES  = ("xsp", "xsn")                # switch on each side of the cdac
CORNERS    = {"signoff/sar8.limits.toml": ("ss_cold", "ff_hot"),
              "signoff/crossings.toml":   ("ss_cold_low_rc", "ff_hot_low_vdd_high_rc")}


class OverstressError(RuntimeError):
    """The proof could not run or read its data."""


@dataclass(frozen=True)
class Mos:
    name: str
    kind: str     # "n" or "p"
    model: str
    d: str
    g: str
    s: str
    b: str
    size: str


@dataclass
class Worst:
    device: str
    quantity: str
    value_v: float
    at_ns: float


# ---- netlist ---------------------------------------------------------------

def subckt_devices(text: str, cell: str) -> tuple[list[str], list[Mos]]:
    """Ports and MOS devices of `.subckt cell` in a flat netlist."""
    joined = re.sub(r"\n\+", " ", text)
    lines = joined.splitlines()
    start = next((i for i, line in enumerate(lines)
                  if re.match(r"\.subckt\s+" + re.escape(cell) + r"\b", line.strip(), re.IGNORECASE)), None)
    if start is None:
        raise OverstressError(f"no .subckt {cell} in the netlist")
    ports = lines[start].split()[2:]
    devices = []
    for line in lines[start + 1:]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".ends":
            break
        if words[0][0] in "xX" and len(words) >= 6 and words[5] in MOS_MODELS:
            size = " ".join(w for w in words[6:] if w.startswith(("w=", "l=")))
            devices.append(Mos(words[0], MOS_MODELS[words[5]], words[5], *words[1:5], size))
    if not devices:
        raise OverstressError(f".subckt {cell} holds no nfet_01v8 or pfet_01v8")
    return ports, devices


def node_name(instance: str, net: str, ports: dict[str, str]) -> str:
    """The deck's name for a net of one instance: its outer net for a port."""
    return ports[net] if net in ports else f"{instance}.{net.lower()}"


# ---- analysis --------------------------------------------------------------

def device_voltages(kind: str, d: np.ndarray, g: np.ndarray, s: np.ndarray, b: np.ndarray) -> dict[str, np.ndarray]:
    """|Vgs|, |Vgd|, |Vds|, |Vbs| and |Vgb| over time; the source is the model's, lower for n."""
    # The model takes the lower terminal of an nfet (the higher of a pfet) as its
    # source, so Vgs and Vgd swap with the current and Vbs follows that source.
    source = np.minimum(d, s) if kind == "n" else np.maximum(d, s)
    drain = np.maximum(d, s) if kind == "n" else np.minimum(d, s)
    return {"vgs": np.abs(g - source), "vgd": np.abs(g - drain), "vds": np.abs(drain - source),
            "vbs": np.abs(b - source), "vgb": np.abs(g - b)}


def judge(time: np.ndarray, waves: dict[str, np.ndarray], devices: list[tuple[str, Mos, dict[str, str]]],
          rating_v: float = RATING_V) -> tuple[list[Worst], list[Worst]]:
    """Every device's largest value of each quantity, and those past the rating."""
    table, failures = [], []
    for label, mos, nodes in devices:
        missing = [nodes[t] for t in ("d", "g", "s", "b") if nodes[t] not in waves]
        if missing:
            raise OverstressError(f"{label}: node {', '.join(missing)} missing from the waveform data")
        values = device_voltages(mos.kind, *(waves[nodes[t]] for t in ("d", "g", "s", "b")))
        for quantity in QUANTITIES + ("vgb",):
            i = int(np.argmax(values[quantity]))
            worst = Worst(label, quantity, float(values[quantity][i]), float(time[i] * 1e9))
            table.append(worst)
            if quantity in QUANTITIES and worst.value_v > rating_v:
                failures.append(worst)
    return table, failures


def read_waves(path: Path | str, names: list[str]) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    """Time and node voltages of a wrdata file written in the order of `names`."""
    try:
        return read_wrdata(path, tuple(names))
    except WaveError as error:
        raise OverstressError(str(error)) from None


def boot_v(time: np.ndarray, waves: dict[str, np.ndarray], instance: str, at_ns: float) -> float:
    """Gate over input of one switch at an instant of its track phase."""
    t = at_ns * 1e-9
    return float(np.interp(t, time, waves[f"{instance}.g"]) - np.interp(t, time, waves[f"v{instance[-1]}in"]))


# ---- deck ------------------------------------------------------------------

def deck(switch: Path, load: Path, header: str, ports: list[str], probes: list[str]) -> str:
    """Both switches on the cdac from power-up, each input alternating between VSS and VDD."""
    outer = {"xsp": ("vpin", "topp"), "xsn": ("vnin", "topn")}
    lines = ["sampswitch overstress from power-up, inputs alternating", header.rstrip(),
             f".include {switch}", f".include {load}", "",
             "* supply ramps in 1 ns from a circuit at rest; CLK high 10 ns of every 50",
             "vdd vdd 0 pwl(0 0 1n {vdd})",
             "vck ck  0 pulse(0 {vdd} 3n 50p 50p 9.95n 50n)",
             "* each input steps between VSS and VDD in mid-hold, opposite to the other",
             "vpin vpin 0 pulse(0 {vdd} 30n 100p 100p 49.8n 100n)",
             "vnin vnin 0 pulse({vdd} 0 30n 100p 100p 49.8n 100n)"]
    for instance, (vin, vout) in outer.items():
        mapping = {"VIN": vin, "VOUT": vout, "CK": "ck", "VDD": "vdd", "VSS": "0"}
        lines.append(f"{instance} {' '.join(mapping[p] for p in ports)} sampswitch")
    lines.append("xdac topp topn " + " ".join(["0"] * 24) + " 0 cdac")
    lines += ["", ".control", "tran 10p 313n uic",
              "wrdata overstress.txt " + " ".join(f"v({p})" for p in probes), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def plan(switch: Path, cell: str = "sampswitch") -> tuple[list[str], list[tuple[str, Mos, dict[str, str]]], list[str]]:
    """Ports, devices with their deck nodes, and the nodes to probe."""
    ports, devices = subckt_devices(switch.read_text(), cell)
    expected = {"VIN", "VOUT", "CK", "VDD", "VSS"}
    if set(ports) != expected:
        raise OverstressError(f"{cell} has ports {' '.join(ports)}, not {' '.join(sorted(expected))}")
    outer = {"xsp": {"VIN": "vpin", "VOUT": "topp", "CK": "ck", "VDD": "vdd", "VSS": "0"},
             "xsn": {"VIN": "vnin", "VOUT": "topn", "CK": "ck", "VDD": "vdd", "VSS": "0"}}
    placed, probes = [], []
    for instance in INSTANCES:
        for mos in devices:
            nodes = {t: node_name(instance, getattr(mos, t), outer[instance]) for t in ("d", "g", "s", "b")}
            placed.append((f"{instance}.{mos.name} ({mos.model[14:]} {mos.size}; d={mos.d} g={mos.g} "
                           f"s={mos.s} b={mos.b})", mos, nodes))
            probes += [n for n in nodes.values() if n != "0" and n not in probes]
    return ports, placed, probes


def corner_settings(config: Path, name: str) -> dict:
    data = tomllib.loads(config.read_text())
    for corner in data.get("corner", []):
        if corner.get("name") == name:
            return corner
    raise OverstressError(f"{config} has no corner {name}")


def run_corner(switch: Path, load: Path, corner: dict, run_dir: Path) -> dict:
    ports, placed, probes = plan(switch)
    header = spice.header(corner["process"], corner["temp"], corner.get("res", "typ"), corner.get("cap", "typ"))
    text = deck(switch.resolve(), load.resolve(), header + f".param vdd={corner['vdd']}\n", ports, probes)
    spice.run(text, run_dir)
    time, waves = read_waves(run_dir / "overstress.txt", probes)
    waves["0"] = np.zeros_like(time)
    table, failures = judge(time, waves, placed)
    # boot voltage of the P switch late in the track phase of a sample at VSS (103 to 113 ns)
    return {"table": table, "failures": failures, "boot_v": boot_v(time, waves, "xsp", 112.5)}


def report(results: dict[str, dict]) -> list[str]:
    lines = []
    for corner, result in results.items():
        worst = max((w for w in result["table"] if w.quantity in QUANTITIES), key=lambda w: w.value_v)
        vgb = max((w for w in result["table"] if w.quantity == "vgb"), key=lambda w: w.value_v)
        lines.append(f"{corner}: largest {worst.quantity} {worst.value_v:.3f} V at {worst.at_ns:.2f} ns in "
                     f"{worst.device}; largest vgb {vgb.value_v:.3f} V in {vgb.device}; "
                     f"boot voltage {result['boot_v']:.3f} V")
        for failure in result["failures"]:
            lines.append(f"  past {RATING_V} V: {failure.device} {failure.quantity} {failure.value_v:.3f} V "
                         f"at {failure.at_ns:.2f} ns")
    return lines


def markdown(results: dict[str, dict]) -> list[str]:
    """The generated report: per corner the five largest judged values and the largest |Vgb|."""
    lines = ["# Sampling switch: overstress proof", "",
             "Generated by `make overstress` (python -m gimcap.overstress); do not edit.", "",
             "Both extracted sampling switches drive the extracted cdac from power-up (the supply ramps in",
             "1 ns, every node at 0 V). CLK is high 10 ns of every 50 ns with 50 ps edges, and each input",
             "steps between VSS and VDD in mid-hold, opposite to the other, so that every sample is a",
             "full-scale step from the one held before. The transient runs 313 ns with 10 ps steps at most.",
             f"The bar is {RATING_V} V on |Vgs|, |Vgd|, |Vds| and |Vbs|, the source being the terminal the model",
             "takes (the lower of an nfet, the higher of a pfet). |Vgb| is reported and not judged.", ""]
    for corner, result in results.items():
        judged = sorted((w for w in result["table"] if w.quantity in QUANTITIES), key=lambda w: -w.value_v)
        vgb = max((w for w in result["table"] if w.quantity == "vgb"), key=lambda w: w.value_v)
        verdict = "fails" if result["failures"] else "passes"
        lines += [f"## {corner}", "",
                  f"The corner {verdict}, with {len(result['failures'])} values past the bar. "
                  f"The boot voltage (gate over input at 112.5 ns, input at VSS) is {result['boot_v']:.3f} V.", "",
                  "| Device | Quantity | Largest (V) | At (ns) |", "|---|---|---|---|"]
        for w in judged[:5] + [vgb]:
            lines.append(f"| {w.device} | {w.quantity} | {w.value_v:.3f} | {w.at_ns:.2f} |")
        lines.append("")
    return lines


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m gimcap.overstress",
                                     description="Largest |Vgs|, |Vgd|, |Vds|, |Vbs| of every device of the "
                                                 "sampling switch against the 1.95 V rating.")
    parser.add_argument("--switch", default="build/extracted/sampswitch.spice")
    parser.add_argument("--load", default="build/extracted/cdac.spice")
    parser.add_argument("--out", default="build/overstress")
    parser.add_argument("--table", help="write every device's figures here")
    parser.add_argument("--corner", action="append", help="only this corner (repeatable)")
    parser.add_argument("--report", help="write the markdown report here")
    args = parser.parse_args(argv)
    switch, load, out = Path(args.switch), Path(args.load), Path(args.out)
    # one run folder and one process a corner, as many at once as there are cores
    jobs = [(name, corner_settings(Path(path), name)) for path, names in CORNERS.items() for name in names
            if not args.corner or name in args.corner]
    results = {}
    try:
        if not jobs:
            raise OverstressError(f"no corner named {', '.join(args.corner)}")
        with ThreadPoolExecutor(max_workers=min(len(jobs), os.cpu_count() or 1)) as pool:
            futures = {name: pool.submit(run_corner, switch, load, corner, out / name) for name, corner in jobs}
            results = {name: future.result() for name, future in futures.items()}
    except (OverstressError, spice.SpiceError, OSError) as error:
        print(f"overstress: {error}", file=sys.stderr)
        print("OVERSTRESS FAIL (the proof could not run)")
        return 1
    lines = report(results)
    print("\n".join(lines))
    if args.report:
        Path(args.report).parent.mkdir(parents=True, exist_ok=True)
        Path(args.report).write_text("\n".join(markdown(results)))
    if args.table:
        rows = ["corner,device,quantity,value_v,at_ns"]
        for corner, result in results.items():
            rows += [f"{corner},\"{w.device}\",{w.quantity},{w.value_v:.4f},{w.at_ns:.3f}" for w in result["table"]]
        Path(args.table).write_text("\n".join(rows) + "\n")
    failed = sum(len(r["failures"]) for r in results.values())
    print(f"OVERSTRESS {'FAIL' if failed else 'PASS'} ({failed} values past {RATING_V} V, "
          f"{len(results)} corners)")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
