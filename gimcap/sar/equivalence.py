# ----------------------------------------------------------------------------
# equivalence.py: Yosys proof of the SAR logic against its netlist
# ----------------------------------------------------------------------------

from __future__ import annotations

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass, field
from pathlib import Path

HERE    = Path(__file__).resolve().parent
RTL     = HERE / "logic.v"
CELLS   = HERE / "equiv_cells.v"
SCRIPT  = HERE / "equiv.ys"
TOP     = "sarlogic"
CORNER  = "sky130_fd_sc_hd__tt_025C_1v80.lib"

# cells with no logic, removed from the netlist before the proof
PHYSICAL = ("sky130_fd_sc_hd__fill_*", "sky130_fd_sc_hd__tapvpwrvgnd_*", "sky130_fd_sc_hd__decap_*",
            "sky130_fd_sc_hd__lpflow_decapkapwr_*", "sky130_fd_sc_hd__diode_*", "sky130_ef_sc_hd__decap_*",
            "sky130_ef_sc_hd__fill_*")
POWER_PINS = ("VPWR", "VGND", "VPB", "VNB")

# the flow adds buffers, ties and resized cells, but never takes one away
COUNT_RATIO_MAX = 2.0

COUNTS = ("kit_gold", "kit_gate", "registers_gold", "registers_gate")


class EquivalenceError(RuntimeError):
    """The proof could not run or read its output."""


@dataclass
class Result:
    passed: bool
    reason: str
    counts: dict[str, int] = field(default_factory=dict)
    proven: int = 0
    unproven: int = 0
    seconds: float = 0.0

    def lines(self) -> list[str]:
        out = [f"{name:<16} = {self.counts[name]}" for name in COUNTS if name in self.counts]
        out += [f"{'points_proven':<16} = {self.proven}", f"{'points_unproven':<16} = {self.unproven}",
                f"{'t_s':<16} = {self.seconds:.1f}"]
        out.append("EQUIVALENCE PASS" if self.passed else f"EQUIVALENCE FAIL: {self.reason}")
        return out


# ---- netlist ---------------------------------------------------------------

def strip_power(text: str) -> str:
    """The netlist with the cells' power pin connections left out."""
    pins = "|".join(POWER_PINS)
    text = re.sub(rf"\.\s*(?:{pins})\s*\(\s*[^()]*?\s*\)\s*,?", "", text)
    return re.sub(r",(\s*)\)", r"\1)", text)


# ---- yosys output ----------------------------------------------------------

def parse_counts(log: str) -> dict[str, int]:
    counts = {}
    for name in re.findall(r"^@@ count (\w+)$", log, re.M):
        if name in counts:
            raise EquivalenceError(f"count {name} printed twice")
        value = re.search(rf"^@@ count {name}\n(\d+) objects\.$", log, re.M)
        if not value:
            raise EquivalenceError(f"count {name} has no number of objects")
        counts[name] = int(value.group(1))
    missing = [name for name in COUNTS if name not in counts]
    if missing:
        raise EquivalenceError(f"no count of {', '.join(missing)} in the yosys log")
    return counts


def parse_loops(log: str) -> None:
    """The check that no logic loop is left once the points cut the design."""
    section = re.search(r"^@@ loops\n(?:.*\n)*?^@@ status$", log, re.M)
    if not section:
        raise EquivalenceError("no loop check in the yosys log")
    if not re.search(r"^Found and expected 0 SCCs\.$", section.group(0), re.M):
        raise EquivalenceError("the loop check did not find the design free of loops")


def unproven_points(log: str) -> list[str]:
    """Gold names of the unproven points of the last equiv_status."""
    section = log[log.rfind("@@ status"):]
    return [re.sub(r"_gold$", "", gold).lstrip("\\")
            for gold in re.findall(r"^\s*Unproven \$equiv \S+: (\S+) \S+$", section, re.M)]


def parse_status(log: str) -> tuple[int, int]:
    """Proven and unproven points of the last equiv_status."""
    marker = log.rfind("@@ status")
    if marker < 0:
        raise EquivalenceError("no equiv_status section in the yosys log")
    section = log[marker:]
    found = re.search(r"^Found (\d+) \$equiv cells in (\S+):", section, re.M)
    if not found:
        raise EquivalenceError("equiv_status printed no count of $equiv cells")
    total = int(found.group(1))
    split = re.search(r"^\s*Of those cells (\d+) are proven and (\d+) are unproven\.", section, re.M)
    if not split:
        raise EquivalenceError("equiv_status printed no proven and unproven counts")
    proven, unproven = int(split.group(1)), int(split.group(2))
    if proven + unproven != total:
        raise EquivalenceError(f"equiv_status counts disagree: {proven} + {unproven} != {total}")
    listed = len(re.findall(r"^\s*Unproven \$equiv ", section, re.M))
    if listed != unproven:
        raise EquivalenceError(f"equiv_status lists {listed} unproven points, counts {unproven}")
    if not unproven and not re.search(r"^\s*Equivalence successfully proven!$", section, re.M):
        raise EquivalenceError("equiv_status counts no unproven point but does not say it proved them")
    return proven, unproven


def net_names(module: dict) -> dict:
    """Each bit's top-level name, the least of its names without a hierarchy dot."""
    names: dict = {}
    for name, net in module["netnames"].items():
        if net.get("hide_name") or "." in name:
            continue
        bits = net["bits"]
        vector = len(bits) > 1 or "offset" in net
        for i, bit in enumerate(bits):
            label = f"{name}[{i + net.get('offset', 0)}]" if vector else name
            if bit not in names or label < names[bit]:
                names[bit] = label
    return names


def registers(module: dict) -> dict[str, tuple]:
    """Each register by its output's name: the names of its clock, data and reset nets."""
    names = net_names(module)
    # an unnamed net from an inverter, as the register legalisation draws one
    inverted = {cell["connections"]["Y"][0]: cell["connections"]["A"][0]
                for cell in module["cells"].values() if cell["type"] == "$_NOT_"}

    def label(bit, pin: str, depth: int = 0) -> str:
        if isinstance(bit, str):
            return f"constant {bit}"
        if bit in names:
            return names[bit]
        if bit in inverted and depth < 4:
            return "not " + label(inverted[bit], pin, depth + 1)
        raise EquivalenceError(f"a register's {pin} net has no top-level name")

    def name(pins: dict, pin: str) -> str:
        return label(pins[pin][0], pin)

    out = {}
    for cell in module["cells"].values():
        if cell["type"] not in ("$_DFF_P_", "$_DFF_PP0_"):
            continue
        pins = cell["connections"]
        q = name(pins, "Q")
        if q in out:
            raise EquivalenceError(f"two registers drive {q}")
        out[q] = (name(pins, "C"), name(pins, "D"), name(pins, "R") if "R" in pins else None)
    return out


def compare_registers(dump: dict) -> str:
    """The first register whose clock, data or reset net differs between the RTL and the netlist."""
    try:
        gold, gate = (registers(dump["modules"][side]) for side in ("gold", "gate"))
    except KeyError as error:
        raise EquivalenceError(f"the register dump has no {error}") from None
    for q in sorted(set(gold) | set(gate)):
        if q not in gate:
            return f"register {q} of the RTL is not in the netlist"
        if q not in gold:
            return f"register {q} of the netlist is not in the RTL"
        for pin, a, b in zip(("clock", "data", "reset"), gold[q], gate[q]):
            if a != b:
                return f"register {q}: {pin} {a} in the RTL, {b} in the netlist"
    return ""


def compare_kept(dump: dict) -> str:
    """The first kit cell drawn in the RTL whose master or pin nets differ in the netlist.

    The combinational proof cuts the loops of these cells at their paired
    points, so their wiring is compared here by net name, pin by pin."""
    try:
        gold, gate = dump["modules"]["gold"], dump["modules"]["gate"]
    except KeyError as error:
        raise EquivalenceError(f"the kept-cell dump has no {error}") from None
    gold_names, gate_names = net_names(gold), net_names(gate)

    def nets(names: dict, pins: dict) -> dict:
        return {pin: tuple(bit if isinstance(bit, str) else names.get(bit, "unnamed") for bit in bits)
                for pin, bits in pins.items() if pin not in POWER_PINS and bits}

    for name, cell in sorted(gold["cells"].items()):
        if not cell["type"].startswith("sky130_fd_sc_hd__"):
            continue
        other = gate["cells"].get(name)
        if other is None:
            return f"kept cell {name} of the RTL is not in the netlist"
        if other["type"] != cell["type"]:
            return f"kept cell {name}: {cell['type']} in the RTL, {other['type']} in the netlist"
        a, b = nets(gold_names, cell["connections"]), nets(gate_names, other["connections"])
        for pin in sorted(set(a) | set(b)):
            if a.get(pin) != b.get(pin):
                return f"kept cell {name}: pin {pin} on {a.get(pin)} in the RTL, {b.get(pin)} in the netlist"
    return ""


def judge(log: str, returncode: int, dump: dict | None = None, kept: dict | None = None) -> Result:
    """Verdict on one yosys run's log."""
    if returncode != 0:
        errors = re.findall(r"^ERROR: (.*)$", log, re.M)
        detail = errors[-1] if errors else f"exit status {returncode}"
        return Result(False, f"yosys failed: {detail}")
    if "End of script." not in log:
        return Result(False, "yosys log ends before the end of the script")
    try:
        counts = parse_counts(log)
        parse_loops(log)
        proven, unproven = parse_status(log)
    except EquivalenceError as error:
        return Result(False, str(error))
    result = Result(False, "", counts, proven, unproven)

    gold = counts["kit_gold"] + counts["registers_gold"]
    if counts["registers_gold"] == 0 or counts["kit_gold"] == 0:
        result.reason = "the RTL has no kit cells or no registers"
    elif counts["registers_gate"] != counts["registers_gold"]:
        result.reason = (f"{counts['registers_gate']} registers in the netlist, "
                         f"{counts['registers_gold']} in the RTL")
    elif counts["kit_gate"] < gold:
        result.reason = f"{counts['kit_gate']} logic cells in the netlist, fewer than the RTL's {gold}"
    elif counts["kit_gate"] > COUNT_RATIO_MAX * gold:
        result.reason = (f"{counts['kit_gate']} logic cells in the netlist, more than "
                         f"{COUNT_RATIO_MAX:g} times the RTL's {gold}")
    elif dump is None:
        result.reason = "no register dump"
    elif compare_registers(dump):
        result.reason = compare_registers(dump)
    elif kept is None:
        result.reason = "no kept-cell dump"
    elif compare_kept(kept):
        result.reason = compare_kept(kept)
    elif proven == 0:
        result.reason = "no point proven"
    elif unproven:
        names = unproven_points(log)
        shown = ", ".join(names[:3]) + (", ..." if len(names) > 3 else "")
        result.reason = f"{unproven} of {proven + unproven} points unproven ({shown})"
    else:
        result.passed = True
    return result


# ---- run -------------------------------------------------------------------

def liberty() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise EquivalenceError("PDK_ROOT is not set")
    path = Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / CORNER
    if not path.is_file():
        raise EquivalenceError(f"no Liberty file {path}")
    return path


def script(netlist: Path, rtl: Path) -> str:
    physical = " ".join(f"gate/t:{name}" for name in PHYSICAL)
    return SCRIPT.read_text().format(liberty=liberty(), cells=CELLS, rtl=rtl, netlist=netlist, top=TOP,
                                     physical=physical)


def prove(rtl: Path, netlist: Path, work: Path | None = None, log_path: Path | None = None) -> Result:
    start = time.monotonic()
    try:
        result = _prove(Path(rtl), Path(netlist), work, log_path)
    except EquivalenceError as error:
        result = Result(False, str(error))
    result.seconds = time.monotonic() - start
    return result


def _prove(rtl: Path, netlist: Path, work: Path | None, log_path: Path | None) -> Result:
    for path, what in ((rtl, "RTL"), (netlist, "netlist")):
        if not path.is_file():
            raise EquivalenceError(f"no {what} file {path}")
    yosys = shutil.which("yosys")
    if not yosys:
        raise EquivalenceError("yosys is not on the PATH")
    text = netlist.read_text()
    if not re.search(rf"^\s*module\s+\\?{TOP}\b", text, re.M):
        raise EquivalenceError(f"netlist {netlist} has no module {TOP}")

    with tempfile.TemporaryDirectory(prefix="equiv-", dir=work) as folder:
        folder = Path(folder)
        stripped = folder / "gate.v"
        stripped.write_text(strip_power(text))
        (folder / "equiv.ys").write_text(script(stripped, rtl.resolve()))
        run = subprocess.run([yosys, "-l", "yosys.log", "-s", "equiv.ys"], cwd=folder,
                             stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)
        log_file = folder / "yosys.log"
        log = log_file.read_text() if log_file.is_file() else ""
        if log_path:
            Path(log_path).parent.mkdir(parents=True, exist_ok=True)
            Path(log_path).write_text(log + run.stderr)
        dumps = []
        for dump_file in (folder / "registers.json", folder / "kept.json"):
            try:
                dumps.append(json.loads(dump_file.read_text()) if dump_file.is_file() else None)
            except json.JSONDecodeError:
                raise EquivalenceError(f"{dump_file.name} can't be read") from None
    return judge(log + run.stderr, run.returncode, *dumps)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m gimcap.sar.equivalence")
    parser.add_argument("netlist", type=Path, help="final netlist of sarlogic")
    parser.add_argument("--rtl", type=Path, default=RTL)
    parser.add_argument("--log", type=Path, help="where to keep the yosys log")
    args = parser.parse_args(argv)
    result = prove(args.rtl, args.netlist, log_path=args.log)
    print("\n".join(result.lines()))
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
