# ----------------------------------------------------------------------------
# logicflow.py: sarlogic through Yosys and the OpenROAD flow
# ----------------------------------------------------------------------------

from __future__ import annotations

import hashlib
import json
import os
import re
import shutil
import subprocess
import time
from collections import Counter
from pathlib import Path

import klayout.db as db

from .. import views
from ..primitives import devrow

GENERATOR = "gimcap.sar.logicflow"

HERE        = Path(__file__).resolve().parent
RTL         = HERE / "logic.v"
SYNTH       = HERE / "synth.ys"
FLOW_CONFIG = HERE / "flow" / "config.mk"
FINISH_TCL  = HERE / "flow" / "finish.tcl"

TOP        = "sarlogic"
LIBERTY    = "sky130_fd_sc_hd__tt_025C_1v80.lib"
FLOW_CORES = 2          # threads of every OpenROAD step, fixed for a repeatable GDS
PLATFORM   = "sky130hd"

PORTS = (["CLK", "CMPP", "CMPN", "CKC"] + [f"FP[{k}]" for k in range(1, 8)] + [f"FN[{k}]" for k in range(1, 8)]
         + [f"DOUT[{k}]" for k in range(8)] + ["DONE", "VDD", "VSS"])
SUPPLIES = ("VDD", "VSS")

# pin datatype 16 copied onto drawing datatype 20, li1 to met5
PIN_LAYERS = (67, 68, 69, 70, 71, 72)
PIN_DATATYPE     = 16
DRAWING_DATATYPE = 20

FILL_MASTERS = ("sky130_fd_sc_hd__fill_1", "sky130_fd_sc_hd__fill_2", "sky130_fd_sc_hd__fill_4",
                "sky130_fd_sc_hd__fill_8")
TAP_MASTER   = "sky130_fd_sc_hd__tapvpwrvgnd_1"
CHAINS       = {"settle_cells": "settle_chain", "limit_cells": "limit_chain"}


class FlowError(RuntimeError):
    """A step of the logic flow failed, or its input or output is missing or garbled."""


# ---- kept instances ----------------------------------------------------------

KEEP_TOKEN = re.compile(
    r"for\s*\(\s*(?P<var>\w+)\s*=\s*(?P<first>\w+)\s*;\s*\w+\s*<=\s*(?P<last>\w+)\s*;[^)]*\)\s*begin\s*:\s*(?P<label>\w+)"
    r"|(?P<end>\bend\b)(?!\w)"
    r"|\bbegin\s*:\s*(?P<named>\w+)"
    r"|\bbegin\b(?P<begin>)"
    r"|\(\*\s*keep\s*\*\)\s*(?P<master>sky130_fd_sc_hd__\w+)\s+(?P<name>\w+)\s*\(")


def kept_instances(text: str) -> list[tuple[str, str]]:
    """(name, master) of every kit cell that the RTL draws, generate loops unrolled, as Yosys names them."""
    text = re.sub(r"//[^\n]*", "", text)
    params = {key: int(value) for key, value in re.findall(r"localparam\s+(\w+)\s*=\s*(\d+)\s*;", text)}

    def value(token: str) -> int:
        if token.isdigit():
            return int(token)
        if token not in params:
            raise FlowError(f"logic.v: loop bound {token} is neither a number nor a localparam")
        return params[token]

    # a tree of loops: each node is (label, first, last, children); leaves are (master, name)
    root: list = []
    stack = [root]
    for match in KEEP_TOKEN.finditer(text):
        if match.group("label"):
            node = (match.group("label"), value(match.group("first")), value(match.group("last")), [])
            stack[-1].append(node)
            stack.append(node[3])
        elif match.group("named"):
            raise FlowError(f"logic.v: named block {match.group('named')} is not a generate loop the list can unroll")
        elif match.group("begin") is not None:
            stack.append(stack[-1])
        elif match.group("end"):
            if len(stack) == 1:
                raise FlowError("logic.v: an end without its begin")
            stack.pop()
        else:
            stack[-1].append((match.group("master"), match.group("name")))
    if len(stack) != 1:
        raise FlowError("logic.v: a loop is not closed")

    def unroll(nodes: list, prefix: str) -> list[tuple[str, str]]:
        out = []
        for node in nodes:
            if len(node) == 2:
                out.append((prefix + node[1], node[0]))
            else:
                label, first, last, children = node
                for k in range(first, last + 1):
                    out += unroll(children, f"{prefix}{label}[{k}].")
        return out

    kept = unroll(root, "")
    repeated = sorted({name for name, _ in kept if [n for n, _ in kept].count(name) > 1})
    if repeated:
        raise FlowError(f"logic.v: instance {', '.join(repeated)} drawn more than once")
    if not kept:
        raise FlowError("logic.v: no kept kit cell found")
    return kept


# ---- netlists ------------------------------------------------------------------

INSTANCE = re.compile(r"^\s*(sky130_\w+)\s+(\\\S+|\w+)\s*\(", re.M)


def netlist_instances(text: str) -> dict[str, str]:
    """Instance name (unescaped) to master of a flat Verilog gate netlist."""
    out = {}
    for master, name in INSTANCE.findall(text):
        out[name.lstrip("\\")] = master
    return out


def check_kept(kept: list[tuple[str, str]], instances: dict[str, str], where: str) -> None:
    """Fails unless every kept instance stands in the netlist with its own master."""
    problems = []
    for name, master in kept:
        if name not in instances:
            problems.append(f"{name} missing")
        elif instances[name] != master:
            problems.append(f"{name} is {instances[name]}, not {master}")
    if problems:
        raise FlowError(f"{where}: kept instances changed: {'; '.join(problems)}")


def master_counts(instances: dict[str, str]) -> dict[str, int]:
    """Cells by master, fill and tap cells included, sorted by master."""
    return dict(sorted(Counter(instances.values()).items()))


def chain_lengths(instances: dict[str, str]) -> dict[str, int]:
    """Delay cells of the settling and time-limit chains."""
    return {key: sum(1 for name in instances if re.fullmatch(rf"{label}\[\d+\]\.delay", name))
            for key, label in CHAINS.items()}


# ---- CDL -----------------------------------------------------------------------

def rewrite_ports(cdl: str, name: str = TOP, ports: list[str] = PORTS) -> str:
    """The CDL's .subckt line of `name` in the fixed port order; no other subcircuit may stand in it."""
    # continuation lines (+) are joined first
    lines = []
    for line in cdl.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    heads = [k for k, line in enumerate(lines) if line.strip().lower().startswith(".subckt")]
    if not heads:
        raise FlowError(f"CDL holds no .subckt {name}")
    names = [lines[k].split()[1] if len(lines[k].split()) > 1 else "" for k in heads]
    if names != [name]:
        raise FlowError(f"CDL holds subcircuits {', '.join(names) or '(unnamed)'}, not {name} alone")
    ends = [line for line in lines if line.strip().lower().startswith(".ends")]
    if len(ends) != 1:
        raise FlowError(f"CDL has {len(ends)} .ends lines, not one")
    head = heads[0]
    found = lines[head].split()[2:]
    garbled = [port for port in found if not re.fullmatch(r"[A-Za-z_][\w]*(\[\d+\])?", port)]
    if garbled:
        raise FlowError(f"CDL .subckt {name} has garbled port {', '.join(garbled)}")
    missing = [port for port in ports if port not in found]
    extra = [port for port in found if port not in ports]
    repeated = sorted({port for port in found if found.count(port) > 1})
    problems = []
    if missing:
        problems.append(f"missing port {', '.join(missing)}")
    if extra:
        problems.append(f"extra port {', '.join(extra)}")
    if repeated:
        problems.append(f"repeated port {', '.join(repeated)}")
    if problems:
        raise FlowError(f"CDL .subckt {name}: {'; '.join(problems)}")
    lines[head] = f".subckt {name} {' '.join(ports)}"
    return "\n".join(lines) + "\n"


# ---- GDS -----------------------------------------------------------------------

def copy_pins(gds_in: Path | str, gds_out: Path | str, top: str = TOP) -> dict[str, int]:
    """Copies every pin shape (xx/16) onto its drawing layer (xx/20); labels stay on their metal.

    Returns the number of pin shapes copied a layer. Fails on a GDS that is not
    one top cell `top`, or whose supplies are not labelled on metal in it.
    """
    layout = db.Layout()
    try:
        layout.read(str(gds_in))
    except RuntimeError as error:
        raise FlowError(f"{gds_in} can't be read as GDS: {str(error).splitlines()[0]}") from None
    tops = layout.top_cells()
    if len(tops) != 1 or tops[0].name != top:
        names = ", ".join(sorted(cell.name for cell in tops)) or "none"
        raise FlowError(f"{gds_in}: top cells {names}, not {top} alone")
    cell = tops[0]

    copied = {}
    for number in PIN_LAYERS:
        pin = layout.find_layer(number, PIN_DATATYPE)
        if pin is None:
            continue
        drawing = layout.layer(number, DRAWING_DATATYPE)
        count = 0
        for shape in cell.shapes(pin).each():
            if shape.is_text():
                continue
            cell.shapes(drawing).insert(shape)
            count += 1
        if count:
            copied[f"{number}/{DRAWING_DATATYPE}"] = count

    labels, labelled = labels_on_metal(layout, cell)
    unlabelled = [net for net in SUPPLIES if net not in labels]
    if unlabelled:
        raise FlowError(f"{gds_in}: {', '.join(unlabelled)} not labelled in {top}")
    floating = sorted(labels - labelled)
    if floating:
        raise FlowError(f"{gds_in}: label {', '.join(floating)} off its metal in {top}")
    layout.write(str(gds_out))
    return copied


def labels_on_metal(layout: db.Layout, cell: db.Cell) -> tuple[set[str], set[str]]:
    """Names of the top cell's metal labels, and of those that sit on a drawn shape of their own metal."""
    labels, names = set(), set()
    for number in PIN_LAYERS:
        drawing = layout.find_layer(number, DRAWING_DATATYPE)
        metal = db.Region() if drawing is None else db.Region(cell.begin_shapes_rec(drawing))
        for datatype in (5, PIN_DATATYPE, DRAWING_DATATYPE):
            index = layout.find_layer(number, datatype)
            if index is None:
                continue
            for shape in cell.shapes(index).each():
                if not shape.is_text():
                    continue
                labels.add(shape.text.string)
                point = shape.text.trans.disp
                spot = db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)
                if not metal.interacting(db.Region(spot)).is_empty():
                    names.add(shape.text.string)
    return labels, names


# ---- tools and steps -------------------------------------------------------------

def tools() -> dict[str, Path]:
    """yosys, openroad, klayout, $FLOW_HOME and $PDK_ROOT, failing on the first one missing."""
    found = {}
    for tool in ("yosys", "openroad", "klayout", "make"):
        path = shutil.which(tool)
        if path is None:
            raise FlowError(f"missing tool: {tool} (not on the PATH)")
        found[tool] = Path(path)
    for variable, inside in (("FLOW_HOME", "Makefile"), ("PDK_ROOT", "sky130A")):
        value = os.environ.get(variable, "")
        if not value or not (Path(value) / inside).exists():
            raise FlowError(f"missing tool: ${variable} (unset or without {inside})")
        found[variable] = Path(value)
    return found


def kit_file(pdk_root: Path, *parts: str) -> Path:
    path = pdk_root.joinpath("sky130A", "libs.ref", "sky130_fd_sc_hd", *parts)
    if not path.is_file():
        raise FlowError(f"missing kit file: {path}")
    return path


def run_step(step: str, command: list[str], log: Path, cwd: Path, env: dict | None = None) -> float:
    """Runs one step with its output in `log`; fails naming the step and the log. Returns its wall time."""
    log.parent.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    with log.open("w") as stream:
        try:
            result = subprocess.run(command, cwd=cwd, env=env, stdout=stream, stderr=subprocess.STDOUT)
        except OSError as error:
            raise FlowError(f"{step} could not start ({error}); see {log}") from None
    if result.returncode != 0:
        raise FlowError(f"{step} failed (exit {result.returncode}); see {log}")
    return time.monotonic() - start


def output(step: str, path: Path, log: Path) -> Path:
    if not path.is_file() or path.stat().st_size == 0:
        raise FlowError(f"{step} left no {path.name} ({path}); see {log}")
    return path


# ---- build -----------------------------------------------------------------------

def synthesise(run_dir: Path, pdk_root: Path, kept: list[tuple[str, str]]) -> Path:
    """synth.ys on logic.v in run_dir; the netlist, checked to hold every kept instance."""
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    (run_dir / "logic.v").symlink_to(RTL)
    (run_dir / LIBERTY).symlink_to(kit_file(pdk_root, "lib", LIBERTY))
    log = run_dir / "synth.log"
    run_step("synthesis (yosys synth.ys)", ["yosys", "-q", "-l", str(log), "-s", str(SYNTH)], run_dir / "yosys.out",
             run_dir)
    netlist = output("synthesis (yosys synth.ys)", run_dir / f"{TOP}.synth.v", log)
    check_kept(kept, netlist_instances(netlist.read_text()), f"synthesis ({netlist})")
    (run_dir / "keep.txt").write_text("".join(f"{name}\n" for name, _ in kept))
    return netlist


def place_and_route(work: Path, found: dict[str, Path]) -> Path:
    """The OpenROAD flow from the synthesised netlist to 6_final.odb and 6_final.gds in work/results."""
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    command = ["make", "-f", str(found["FLOW_HOME"] / "Makefile"), f"DESIGN_CONFIG={FLOW_CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={FLOW_CORES}", f"YOSYS_EXE={found['yosys']}",
               f"OPENROAD_EXE={found['openroad']}", f"KLAYOUT_CMD={found['klayout']}", "finish"]
    # The flow's make must not take the flags or command-line variables of a
    # make that runs the build, which would override the flow's own settings.
    env = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    # the GUI's image step wants a runtime folder; kept inside the build
    runtime = work / "runtime"
    runtime.mkdir(mode=0o700, parents=True, exist_ok=True)
    env["XDG_RUNTIME_DIR"] = str(runtime)
    log = work / "flow.log"
    run_step("OpenROAD flow (make finish)", command, log, work, env)
    results = work / "results" / PLATFORM / TOP / "base"
    for name in ("6_final.odb", "6_final.gds"):
        output("OpenROAD flow (make finish)", results / name, log)
    return results


def finish(results: Path, cell_dir: Path, pdk_root: Path) -> tuple[Path, Path, Path]:
    """finish.tcl on 6_final.odb: the raw CDL, the final Verilog and the cell counts."""
    cdl, verilog, counts = cell_dir / f"{TOP}.raw.cdl", cell_dir / f"{TOP}.final.v", cell_dir / f"{TOP}.cells.txt"
    for path in (cdl, verilog, counts):
        path.unlink(missing_ok=True)
    env = dict(os.environ, GIMCAP_FINAL_ODB=str(results / "6_final.odb"),
               GIMCAP_CDL_MASTERS=str(kit_file(pdk_root, "cdl", "sky130_fd_sc_hd.cdl")),
               GIMCAP_CDL=str(cdl), GIMCAP_VERILOG=str(verilog), GIMCAP_CELL_COUNTS=str(counts),
               GIMCAP_PHYSICAL_CELLS=" ".join(FILL_MASTERS + (TAP_MASTER,)))
    log = cell_dir / "finish.log"
    step = "CDL and final netlist (openroad finish.tcl)"
    run_step(step, ["openroad", "-exit", "-no_init", "-threads", "1", str(FINISH_TCL)], log, cell_dir, env)
    return output(step, cdl, log), output(step, verilog, log), output(step, counts, log)


def flow_changes(synthesised: dict[str, str], final: dict[str, str]) -> dict[str, list[str]]:
    """Logic instances that the flow added, removed or gave another master."""
    return {"added": sorted(set(final) - set(synthesised)),
            "removed": sorted(set(synthesised) - set(final)),
            "resized": sorted(name for name in set(final) & set(synthesised) if final[name] != synthesised[name])}


def read_counts(path: Path) -> dict[str, int]:
    """The `master count` lines that finish.tcl writes."""
    counts = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 2 or not fields[1].isdigit() or not fields[0].startswith("sky130_fd_sc_hd__"):
            raise FlowError(f"{path}:{number}: not a line `master count`: {line!r}")
        counts[fields[0]] = int(fields[1])
    if not counts:
        raise FlowError(f"{path} holds no cell counts")
    return counts


def inputs_digest(found: dict) -> str:
    """sha256 of every source the flow reads and of the tool and kit folders it runs from."""
    digest = hashlib.sha256()
    for path in sorted([RTL, Path(__file__).resolve(), HERE / "synth.ys", *sorted((HERE / "flow").glob("*"))]):
        digest.update(path.name.encode() + b"\0" + path.read_bytes() + b"\0")
    for key in sorted(found):
        digest.update(f"{key}={found[key]}\0".encode())
    return digest.hexdigest()


def reuse(name: str, cell_dir: Path, stamp: str) -> devrow.Cell | None:
    """The views of an earlier run from the same inputs, so that a fault's copy of the
    build, whose patch touches no logic source, skips the flow."""
    files = [cell_dir / f"{name}.{ext}" for ext in ("gds", "spice", "sym", "json", "final.v")]
    stamp_file = cell_dir / "inputs.sha256"
    if not stamp_file.is_file() or stamp_file.read_text().strip() != stamp or not all(f.is_file() for f in files):
        return None
    meta = json.loads(files[3].read_text())
    return devrow.Cell(name, files[0], files[1].read_text(), files[2].read_text(), meta)


def draw(name: str, cell_dir: Path | str) -> devrow.Cell:
    """sarlogic into cell_dir: NAME.gds, NAME.spice (CDL), NAME.sym, NAME.json and NAME.final.v."""
    if name != TOP:
        raise FlowError(f"the logic flow draws {TOP} only, not {name}")
    cell_dir = Path(cell_dir).resolve()
    cell_dir.mkdir(parents=True, exist_ok=True)
    found = tools()
    stamp = inputs_digest(found)
    earlier = reuse(name, cell_dir, stamp)
    if earlier is not None:
        return earlier
    (cell_dir / "inputs.sha256").unlink(missing_ok=True)
    kept = kept_instances(RTL.read_text())
    times = {}

    start = time.monotonic()
    synthesised = netlist_instances(synthesise(cell_dir / "flow" / "synth", found["PDK_ROOT"], kept).read_text())
    times["synthesis_s"] = round(time.monotonic() - start, 1)

    start = time.monotonic()
    results = place_and_route(cell_dir / "flow", found)
    times["flow_s"] = round(time.monotonic() - start, 1)

    # final netlist: every kept instance as drawn
    cdl, verilog, counts = finish(results, cell_dir, found["PDK_ROOT"])
    rule = "// " + "-" * 76
    verilog.write_text(f"{rule}\n// {verilog.name}: generated by {GENERATOR} (OpenROAD write_verilog)\n{rule}\n"
                       + verilog.read_text())
    final = netlist_instances(verilog.read_text())
    check_kept(kept, final, f"final netlist ({verilog})")
    placed = read_counts(counts)
    logic = master_counts(final)
    unmatched = [master for master in logic if placed.get(master) != logic[master]]
    if unmatched:
        raise FlowError(f"{counts} and {verilog} disagree on {', '.join(unmatched)}")
    physical = {master: count for master, count in placed.items() if master not in logic}
    unknown = [master for master in physical if master not in FILL_MASTERS + (TAP_MASTER,)]
    if unknown:
        raise FlowError(f"the flow placed cells that are neither logic, fill nor tap: {', '.join(unknown)}")

    # CDL in the fixed port order
    spice = rewrite_ports(cdl.read_text(), name)
    spice = "\n".join(views.spice_banner(name, GENERATOR)) + "\n" + spice
    (cell_dir / f"{name}.spice").write_text(spice)

    # GDS with pins on their metal
    gds = cell_dir / f"{name}.gds"
    copied = copy_pins(results / "6_final.gds", gds, name)

    layout = db.Layout()
    layout.read(str(gds))
    bbox = layout.top_cells()[0].dbbox()
    meta = {
        "generated_by": GENERATOR,
        "cell": name,
        "kind": "logic",
        "ports": PORTS,
        "flow": {"config": "gimcap/sar/flow/config.mk", "cores": FLOW_CORES, "platform": PLATFORM},
        "width_um": round(bbox.width(), 3),
        "height_um": round(bbox.height(), 3),
        "area_um2": round(bbox.width() * bbox.height(), 2),
        "dummies": 0,
        "cells": logic,
        "cells_total": len(final),
        "fill_and_tap": physical,
        "kept": len(kept),
        "changed_by_flow": flow_changes(synthesised, final),
        **chain_lengths(final),
        "pins_copied": copied,
    }
    symbol = views.box_symbol(name, PORTS, ["CLK", "CMPP", "CMPN", "CKC"], GENERATOR)
    (cell_dir / f"{name}.sym").write_text(symbol)
    (cell_dir / f"{name}.json").write_text(json.dumps(meta, indent=1) + "\n")
    (cell_dir / "times.json").write_text(json.dumps(times, indent=1) + "\n")
    (cell_dir / "inputs.sha256").write_text(stamp + "\n")
    return devrow.Cell(name, gds, spice, symbol, meta)
