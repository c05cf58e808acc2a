# ----------------------------------------------------------------------------
# transfer.py: transition levels of the dac block and comparator
# ----------------------------------------------------------------------------

from __future__ import annotations

import argparse
import json
import math
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from .. import spice
from . import loop as sar_loop
from . import standin
from .standin import StandinError, Timing

GENERATOR      = "python -m gimcap.adc.transfer"
TRANSITIONS    = (1, 32, 64, 96, 128, 160, 192, 224, 255)
CORNERS        = ("ss_cold", "ff_hot")
NETLISTS       = (Path("build/extracted/dac.spice"), Path("build/extracted/comparator.spice"))
RESOLUTION_LSB = 0.05       # bisection ends when the bracket is this narrow
BRACKET_LSB    = 2.0        # first bracket about the scaled binary transfer's level
WIDEN_TRIES    = 3          # bracket widenings, each by BRACKET_LSB, before a level counts as lost
SCALE_INPUT_V  = 0.3        # the binary transfer is scaled by the first step seen at this input
AGREEMENT_LSB  = 0.1        # loop against transistor level
AFTER_FALL_NS  = 30.0       # a bisection run ends this long after CLK falls
WAVES          = "transfer.txt"


class TransferError(RuntimeError):
    """A transfer run can't be made or read, or its levels can't be compared."""


# ---- deck ----------------------------------------------------------------------

def deck(vin_v: float | str = 0.0, timing: Timing = Timing()) -> str:
    """One conversion of a DC differential input vin_v under the stand-in controller."""
    stop = standin.stop_ns(timing, 1, AFTER_FALL_NS + standin.DECISIONS * max(0.0, timing.settle_ns - Timing().settle_ns))
    lines = [*standin.banner("transfer: dac block and comparator under a stand-in SAR controller", "transfer.sp",
                             GENERATOR),
             standin.section("programme"),
             *standin.comment(
                 f"CLK is low {timing.power_up_ns:g} ns from power-up, which charges the boot capacitors, then "
                 f"high {timing.thigh_ns:g} ns to sample VINP - VINN = vin_v. When CLK falls the stand-in "
                 f"controller raises CKC after {timing.ckc_ns:g} ns. Valid (CMPP xor CMPN while CKC is high) "
                 f"stores the decision's bit and fires its FP or FN {timing.bit_ns:g} ns later, and CKC falls "
                 f"with it. CKC rises again {timing.settle_ns:g} ns after the pin once valid has fallen. A "
                 f"decision that has no valid {timing.limit_ns:g} ns after CKC rises is forced and counted on "
                 "LIM. CKC reaches the comparator through two inverters of kit devices."),
             "", standin.section("parameters"),
             f".param vin_v = {vin_v}",
             "* the top plates float through the conversion: at reltol 1e-3 they wander by",
             "* about a millivolt",
             ".option reltol=1e-4",
             "", standin.section("devices under test")]
    lines += standin.devices()
    lines += ["", standin.section("sources")] + standin.supplies()
    lines += [standin.clock(timing, 1)] + standin.inputs(timing, ["vin_v"])
    lines += [""] + standin.controller(timing)
    lines += ["", standin.section("measurements"), f"* {WAVES} for python -m gimcap.adc.transfer", ".control",
              f"tran {timing.print_ps:g}p {stop:.6g}n", standin.wrdata(WAVES), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def convert(vin_v: float, entry: dict, run_dir: Path, netlists: tuple[Path, ...],
            timing: Timing = Timing()) -> standin.Conversion:
    standin.run(deck(f"{vin_v:.9g}", timing), entry, list(netlists), run_dir)
    time_s, waves = standin.read(run_dir / WAVES)
    return standin.conversions(time_s, waves, float(entry["vdd"]), 1)[0]


# ---- bisection -------------------------------------------------------------------

def scale(entry: dict, run_dir: Path, netlists: tuple[Path, ...], timing: Timing = Timing()) -> dict:
    """The first step seen by the comparator at SCALE_INPUT_V and the LSB it gives."""
    found = convert(SCALE_INPUT_V, entry, run_dir, netlists, timing)
    if found.bits[0] != 1:
        raise TransferError(f"decision 1 finds TOPN higher at {SCALE_INPUT_V} V")
    step = found.vd_v[0] - found.vd_v[1]
    return {"vin_v": SCALE_INPUT_V, "step1_v": step, "lsb_v": step / 64, "code": found.code}


def ideal_level_v(code: int, lsb_v: float) -> float:
    """The binary transfer's transition into `code`, scaled by the first step."""
    return (code - 128) * lsb_v


def level(code: int, convert_at, lsb_v: float, guess_v: float | None = None) -> dict:
    """The DC input where the output reaches `code`, by bisection to RESOLUTION_LSB."""
    guess = ideal_level_v(code, lsb_v) if guess_v is None else guess_v
    runs, limits, seen = 0, 0, []

    def code_at(v: float) -> int:
        nonlocal runs, limits
        found = convert_at(v, runs)
        runs += 1
        limits += found.limits
        seen.append([v, found.code, found.limits, found.valid8_ns])
        return found.code

    low, high = guess - BRACKET_LSB * lsb_v, guess + BRACKET_LSB * lsb_v
    for _ in range(WIDEN_TRIES + 1):
        if code_at(low) < code:
            break
        low -= BRACKET_LSB * lsb_v
    else:
        raise TransferError(f"code {code}: still at or above it {WIDEN_TRIES * BRACKET_LSB + BRACKET_LSB:g} LSB "
                            "below the scaled level")
    for _ in range(WIDEN_TRIES + 1):
        if code_at(high) >= code:
            break
        high += BRACKET_LSB * lsb_v
    else:
        raise TransferError(f"code {code}: still under it {WIDEN_TRIES * BRACKET_LSB + BRACKET_LSB:g} LSB "
                            "above the scaled level")
    while high - low > RESOLUTION_LSB * lsb_v:
        mid = (low + high) / 2
        if code_at(mid) >= code:
            high = mid
        else:
            low = mid
    return {"level_v": (low + high) / 2, "low_v": low, "high_v": high, "ideal_v": ideal_level_v(code, lsb_v),
            "runs": runs, "limits": limits, "seen": seen}


def _chain(args: tuple) -> tuple[str, int, dict]:
    corner_name, code, lsb_v, out, netlists, root = args
    entry = standin.corner(corner_name, root)
    folder = Path(out) / corner_name / f"code{code}"

    def convert_at(v: float, n: int) -> standin.Conversion:
        return convert(v, entry, folder / f"run{n:02d}", tuple(Path(p) for p in netlists))

    return corner_name, code, level(code, convert_at, lsb_v)


def _scale(args: tuple) -> tuple[str, dict]:
    corner_name, out, netlists, root = args
    entry = standin.corner(corner_name, root)
    return corner_name, scale(entry, Path(out) / corner_name / "scale", tuple(Path(p) for p in netlists))


def measure(corners: tuple[str, ...], codes: tuple[int, ...], out: Path, netlists: tuple[Path, ...],
            jobs: int, root: Path = Path(".")) -> dict:
    """Transistor-level levels of `codes` at each corner, one bisection a worker."""
    for path in netlists:
        if not Path(path).is_file():
            raise TransferError(f"extracted netlist missing: {path}")
    start = time.monotonic()
    result = {"generated_by": GENERATOR, "netlists": standin.digest(netlists), "timing": Timing().as_dict(),
              "resolution_lsb": RESOLUTION_LSB, "corners": {}}
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        scales = dict(pool.map(_scale, [(c, str(out), [str(p) for p in netlists], str(root)) for c in corners]))
        chains = [(c, code, scales[c]["lsb_v"], str(out), [str(p) for p in netlists], str(root))
                  for c in corners for code in codes]
        for name in corners:
            result["corners"][name] = {"scale": scales[name], "levels": {}}
        for name, code, found in pool.map(_chain, chains):
            result["corners"][name]["levels"][str(code)] = found
    result["seconds"] = round(time.monotonic() - start, 1)
    result["runs"] = sum(f["runs"] for c in result["corners"].values() for f in c["levels"].values()) + len(corners)
    return result


# ---- agreement ---------------------------------------------------------------------

def read_levels(path: Path | str) -> dict:
    """A levels file of `make transfer`, checked for every corner's scale and levels."""
    path = Path(path)
    if not path.is_file():
        raise TransferError(f"levels file missing: {path}")
    try:
        data = json.loads(path.read_text())
        corners = data["corners"]
        for name, corner in corners.items():
            lsb = float(corner["scale"]["lsb_v"])
            if not (math.isfinite(lsb) and lsb > 0):
                raise TransferError(f"{path}: {name} has no positive LSB")
            for code, found in corner["levels"].items():
                if not (1 <= int(code) <= 255 and math.isfinite(float(found["level_v"]))):
                    raise TransferError(f"{path}: {name} code {code} has no level")
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise TransferError(f"{path}: garbled ({error!r})") from None
    if not corners:
        raise TransferError(f"{path}: no corner")
    return data


def agreement(levels: dict, loops: dict[str, sar_loop.Loop], tolerance_lsb: float = AGREEMENT_LSB) -> list[dict]:
    """Each transistor-level level against the loop's, in the corner's LSB; a row fails past tolerance."""
    rows = []
    for name, corner in levels["corners"].items():
        if name not in loops:
            raise TransferError(f"no loop for corner {name}")
        loop_levels = loops[name].levels()
        lsb = float(corner["scale"]["lsb_v"])
        for code, found in sorted(corner["levels"].items(), key=lambda item: int(item[0])):
            transistor = float(found["level_v"])
            modelled = float(loop_levels[int(code) - 1])
            if not math.isfinite(modelled):
                raise TransferError(f"{name}: the loop puts code {code} outside the input range")
            difference = (modelled - transistor) / lsb
            rows.append({"corner": name, "code": int(code), "transistor_v": transistor, "loop_v": modelled,
                         "ideal_v": ideal_level_v(int(code), lsb), "difference_lsb": difference,
                         "passes": abs(difference) <= tolerance_lsb})
    return rows


def table_lines(rows: list[dict]) -> list[str]:
    lines = ["| Corner | Code | Transistor level (mV) | Loop (mV) | Scaled binary (mV) | Loop - transistor (LSB) |",
             "|---|---|---|---|---|---|"]
    for r in rows:
        lines.append(f"| {r['corner']} | {r['code']} | {r['transistor_v'] * 1e3:.2f} | {r['loop_v'] * 1e3:.2f} | "
                     f"{r['ideal_v'] * 1e3:.2f} | {r['difference_lsb']:+.3f}{'' if r['passes'] else ' (miss)'} |")
    return lines


# ---- command line --------------------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m gimcap.adc.transfer",
                                     description="Transistor-level transition levels of the extracted dac block "
                                                 "and comparator under a stand-in controller, against the loop.")
    parser.add_argument("--write", metavar="PATH", help="write the testbench deck here and stop")
    parser.add_argument("--out", default="build/transfer", help="run folders and levels.json")
    parser.add_argument("--corner", action="append", help=f"corner (repeatable; default {', '.join(CORNERS)})")
    parser.add_argument("--code", action="append", type=int, help="transition into this code (repeatable)")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--netlist", action="append", help="extracted netlists (default: dac and comparator)")
    parser.add_argument("--levels", help="compare this levels file with the loop instead of measuring")
    parser.add_argument("--tables", default="build/tables", help="folder of the corner tables")
    parser.add_argument("--report", help="write the comparison table here (markdown)")
    args = parser.parse_args(argv)
    try:
        if args.write:
            Path(args.write).parent.mkdir(parents=True, exist_ok=True)
            Path(args.write).write_text(deck())
            return 0
        if args.levels:
            levels = read_levels(args.levels)
        else:
            out = Path(args.out)
            netlists = tuple(Path(p) for p in (args.netlist or [str(p) for p in NETLISTS]))
            levels = measure(tuple(args.corner or CORNERS), tuple(args.code or TRANSITIONS), out, netlists,
                             args.jobs)
            out.mkdir(parents=True, exist_ok=True)
            (out / "levels.json").write_text(json.dumps(levels, indent=1) + "\n")
            print(f"transfer: {levels['runs']} runs in {levels['seconds']} s, levels in {out / 'levels.json'}")
        loops = {name: sar_loop.Loop(sar_loop.Table.read(sar_loop.table_path(args.tables, name)))
                 for name in levels["corners"]}
        rows = agreement(levels, loops)
    except (TransferError, StandinError, sar_loop.TableError, spice.SpiceError, OSError) as error:
        print(f"transfer: {error}", file=sys.stderr)
        print("TRANSFER FAIL (the comparison could not run)")
        return 1
    lines = table_lines(rows)
    print("\n".join(lines))
    if args.report:
        Path(args.report).parent.mkdir(parents=True, exist_ok=True)
        Path(args.report).write_text("\n".join(lines) + "\n")
    missed = [r for r in rows if not r["passes"]]
    print(f"TRANSFER {'FAIL' if missed else 'PASS'} ({len(rows) - len(missed)} of {len(rows)} levels within "
          f"{AGREEMENT_LSB} LSB of the loop)")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
