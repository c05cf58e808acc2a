# ----------------------------------------------------------------------------
# equivalence.py: Yosys proof of the SAR logic against its netlist
# ----------------------------------------------------------------------------

from __future__ import annotations

import argparse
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


def judge(log: str, returncode: int) -> Result:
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
    return judge(log + run.stderr, run.returncode)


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
