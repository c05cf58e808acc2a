# ----------------------------------------------------------------------------
# tables.py: corner tables of the dac block and comparator
# ----------------------------------------------------------------------------

from __future__ import annotations

import argparse
import json
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from .. import spice
from . import loop as sar_loop
from ..waves import WaveError, falling_edges, read_wrdata, rising_edges
from . import standin, steps, tracking
from .standin import PINS, STEPS, StandinError, Timing

GENERATOR = "python -m gimcap.adc.tables"
CORNERS   = ("tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
NETLISTS  = (Path("build/extracted/dac.spice"), Path("build/extracted/comparator.spice"))

# ---- testbench settings --------------------------------------------------------
PLATE_GRID_V   = tuple(round(0.05 + 0.1 * i, 2) for i in range(18))   # 0.05 to 1.75 V
AC_HZ          = 1e6
STEP_GAP_NS    = 3.0        # static steps: each settles this long before the next
KICK_INPUTS_V  = (0.35, -1.25)           # DC inputs of the conversions that give the residues
KICK_TIMING    = Timing(period_ns=38.0, print_ps=100.0)
HOLD_INPUTS_V  = tuple(round(-1.76 + 0.2933333 * i, 4) for i in range(13))
HOLD_TIMING    = Timing(period_ns=12.0, thigh_ns=6.0, print_ps=200.0)   # a DC level settles in 6 ns
HOLD_FINAL_NS  = 3.0        # final held value this long after the first CKC instant
HOLD_MOVE_NS   = 4.0        # the next level moves in from this long after CLK falls
FEED_V         = 0.4        # the last level moves by this while held, for the switches' feedthrough
FEED_READ_NS   = 5.5        # and the plates are read this long after CLK falls
SINE_BACKOFF_DB = 0.5
SINE_T0_NS     = 3.0
NOMINAL_AMPLITUDE_V = 1.58  # the committed sine deck's; make tables writes each corner's own
SPREAD_FOR_SLOPE = 0.1      # a residue's slope is fitted where |vd| spreads over this share of its largest


class TablesError(RuntimeError):
    """A corner table can't be made."""


# ---- decks ---------------------------------------------------------------------

def plates_deck(grid_v: tuple[float, ...] = PLATE_GRID_V) -> str:
    """AC capacitance of each top plate and between them, CLK low, comparator in reset, every
    FP and FN low, both plates held at each voltage of the grid."""
    lines = standin.banner("top plates' capacitance against voltage", "plates.sp", GENERATOR)
    lines += [standin.section("devices under test")] + standin.devices(comparator_clock="0")
    lines += ["", standin.section("sources")] + standin.supplies()
    lines += ["vck ck 0 0", "vinp vinp 0 {vdd/2}", "vinn vinn 0 {vdd/2}"]
    lines += [f"v{pin} {pin} 0 0" for pin in PINS]
    lines += ["vtp topp 0 dc {vdd/2} ac 1", "vtn topn 0 dc {vdd/2} ac 0", "",
              standin.section("measurements"), ".control"]
    for i, v in enumerate(grid_v):
        lines += [f"alter vtp dc = {v}", f"alter vtn dc = {v}",
                  "alter vtp acmag = 1", "alter vtn acmag = 0", f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
                  f"let c_p_{i:02d} = -imag(i(vtp)) / (2 * pi * {AC_HZ:g}) * 1e15",
                  f"let c_pn_{i:02d} = imag(i(vtn)) / (2 * pi * {AC_HZ:g}) * 1e15",
                  f"print c_p_{i:02d} c_pn_{i:02d}",
                  "alter vtp acmag = 0", "alter vtn acmag = 1", f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
                  f"let c_n_{i:02d} = -imag(i(vtn)) / (2 * pi * {AC_HZ:g}) * 1e15",
                  f"print c_n_{i:02d}", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def fire_ns(timing: Timing, n: int, k: int) -> float:
    """Static steps: decision k's pin of conversion n."""
    return timing.fall_ns(n) + k * STEP_GAP_NS


def steps_deck(timing: Timing = Timing()) -> str:
    """Every step on both paths, fired by sources with the comparator held in reset:
    conversion 0 finds TOPP higher at every decision, conversion 1 TOPN."""
    lines = standin.banner("static decision steps, comparator in reset", "steps.sp", GENERATOR)
    lines += [standin.section("devices under test")] + standin.devices(comparator_clock="0")
    lines += ["", standin.section("sources")] + standin.supplies()
    lines += [standin.clock(timing, 2), "vinp vinp 0 {vdd/2}", "vinn vinn 0 {vdd/2}"]
    stop = timing.fall_ns(1) + (STEPS + 1) * STEP_GAP_NS
    for pin in PINS:
        n = 0 if pin.startswith("fp") else 1
        k = int(pin[2:])
        at = fire_ns(timing, n, k)
        reset = timing.fall_ns(n) + timing.period_ns - timing.thigh_ns + 0.1
        points = [(0.0, "0"), (at - timing.edge_ns / 2, "0"), (at + timing.edge_ns / 2, "{vdd}"),
                  (reset - timing.edge_ns / 2, "{vdd}"), (reset + timing.edge_ns / 2, "0"), (stop, "0")]
        if reset > stop:
            points = points[:3] + [(stop, "{vdd}")]
        lines.append(f"v{pin} {pin} 0 pwl(" + " ".join(f"{t:.6g}n {v}" for t, v in points) + ")")
    lines += ["", standin.section("measurements"),
              "* the top plates float: at the default reltol they wander by about 1 mV", ".option reltol=1e-4",
              ".control", f"tran 200p {stop:.6g}n",
              "wrdata steps.txt v(ck) v(topp) v(topn) " + " ".join(f"v({p})" for p in PINS), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def conversions_deck(timing: Timing = KICK_TIMING, inputs_v: tuple[float, ...] = KICK_INPUTS_V) -> str:
    """Conversions of DC inputs under the stand-in controller, the comparator deciding."""
    lines = standin.banner("conversions of DC inputs under a stand-in controller", "conversions.sp", GENERATOR)
    lines += [standin.section("devices under test")] + standin.devices()
    lines += ["", standin.section("sources")] + standin.supplies()
    lines += [standin.clock(timing, len(inputs_v))] + standin.inputs(timing, [f"{v:.6g}" for v in inputs_v])
    lines += [""] + standin.controller(timing)
    stop = standin.stop_ns(timing, len(inputs_v))
    lines += ["", standin.section("measurements"), ".option reltol=1e-4", ".control",
              f"tran {timing.print_ps:g}p {stop:.6g}n",
              standin.wrdata("conversions.txt"), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def hold_deck(inputs_v: tuple[float, ...] = HOLD_INPUTS_V, timing: Timing = HOLD_TIMING) -> str:
    """A staircase of DC inputs sampled without conversions, the comparator in reset; a last
    level at 0 V then moves by FEED_V while it is held."""
    levels = list(inputs_v) + [0.0, FEED_V]
    lines = standin.banner("held top plates of DC inputs, no conversion", "hold.sp", GENERATOR)
    lines += [standin.section("devices under test")] + standin.devices(comparator_clock="0")
    lines += ["", standin.section("sources")] + standin.supplies()
    lines += [standin.clock(timing, len(inputs_v) + 1)]
    lines += [f"v{pin} {pin} 0 0" for pin in PINS]
    for name, sign in (("vinp", "+"), ("vinn", "-")):
        points = [f"0 {{vdd/2 {sign} ({levels[0]:.6g})/2}}"]
        for n in range(1, len(levels)):
            start = timing.fall_ns(n - 1) + HOLD_MOVE_NS
            points += [f"{start:.6g}n {{vdd/2 {sign} ({levels[n - 1]:.6g})/2}}",
                       f"{start + 0.5:.6g}n {{vdd/2 {sign} ({levels[n]:.6g})/2}}"]
        lines.append(f"{name} {name} 0 pwl(" + " ".join(points) + ")")
    stop = timing.fall_ns(len(inputs_v)) + FEED_READ_NS + 0.5
    lines += ["", standin.section("measurements"), ".option reltol=1e-4", ".control",
              f"tran {timing.print_ps:g}p {stop:.6g}n",
              "wrdata hold.txt v(ck) v(topp) v(topn)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sine_deck(amplitude_v: float = NOMINAL_AMPLITUDE_V, timing: Timing = Timing()) -> str:
    """The tracking testbench's near-Nyquist sine at a given differential amplitude, every FP
    and FN low and the comparator in reset on the top plates."""
    fin = tracking.SIGNAL_BIN / tracking.SAMPLES / (timing.period_ns * 1e-9)
    periods = tracking.SAMPLES + 1
    lines = standin.banner("held samples of a near-Nyquist sine", "sine.sp", GENERATOR)
    lines += [standin.section("parameters"),
              f"* make tables writes the amplitude {SINE_BACKOFF_DB:g} dB under the corner's measured full scale",
              f".param amplitude_v = {amplitude_v:.6g}", ""]
    lines += [standin.section("devices under test")] + standin.devices(comparator_clock="0")
    lines += ["", standin.section("sources")] + standin.supplies()
    lines += [f"vck ck 0 pulse(0 {{vdd}} {SINE_T0_NS - timing.edge_ns / 2:.6g}n {timing.edge_ns}n {timing.edge_ns}n "
              f"{timing.thigh_ns - timing.edge_ns:.6g}n {timing.period_ns:.6g}n)",
              f"vinp vinp 0 sin({{vdd/2}} {{amplitude_v/2}} {fin:.8g})",
              f"vinn vinn 0 sin({{vdd/2}} {{-amplitude_v/2}} {fin:.8g})"]
    lines += [f"v{pin} {pin} 0 0" for pin in PINS]
    stop = SINE_T0_NS + periods * timing.period_ns + 10
    lines += ["", standin.section("measurements"), "* held values within 0.1 mV of runs with 0.5 and 1 ns largest steps",
              ".option reltol=1e-4", ".control", f"tran 2n {stop:.6g}n",
              "wrdata sine.txt v(vinp) v(vinn) v(topp) v(topn) v(ck)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


DECKS = {"plates.sp": plates_deck, "steps.sp": steps_deck, "conversions.sp": conversions_deck,
         "hold.sp": hold_deck, "sine.sp": sine_deck}


# ---- readings ------------------------------------------------------------------

def read_plates(figures: dict[str, float], grid_v: tuple[float, ...] = PLATE_GRID_V) -> dict:
    out = {"v_v": list(grid_v), "c_p_ff": [], "c_n_ff": [], "c_pn_ff": []}
    for i in range(len(grid_v)):
        for key in ("c_p", "c_n", "c_pn"):
            name = f"{key}_{i:02d}"
            if name not in figures:
                raise TablesError(f"the plates run printed no {name}")
            out[f"{key}_ff"].append(figures[name])
    if min(out["c_p_ff"] + out["c_n_ff"]) <= 0:
        raise TablesError("a top plate's capacitance is not positive")
    return out


def moves(vdd_v: float, scheme: str | None = None) -> dict[str, list]:
    """For each bit, the side whose groups decision k fires and their bottom plates' swing (V)."""
    out = {}
    for bit in (0, 1):
        rows = []
        for k in range(1, STEPS + 1):
            pin = steps.fired_pin(k, bool(bit))
            plate, sense = steps.moved(pin) if scheme is None else steps.moved(pin, scheme)
            rows.append(["P" if plate == "topp" else "N", sense * vdd_v])
        out[str(bit)] = rows
    return out


def read_steps(run_dir: Path, timing: Timing, plates: sar_loop.Plates, vdd_v: float,
               table_moves: dict[str, list]) -> dict[str, list]:
    columns = ("ck", "topp", "topn") + PINS
    try:
        time_s, waves = read_wrdata(run_dir / "steps.txt", columns)
    except WaveError as error:
        raise TablesError(str(error)) from None
    weights = {"P": [None] * STEPS, "N": [None] * STEPS}
    for n, bit in ((0, "1"), (1, "0")):
        for k in range(1, STEPS + 1):
            pin = steps.fired_pin(k, bit == "1")
            at = fire_ns(timing, n, k) * 1e-9
            edges = rising_edges(time_s, waves[pin], vdd_v / 2)
            if not np.any(np.abs(edges - at) < 0.1e-9):
                raise TablesError(f"pin {pin} did not rise at {at * 1e9:.2f} ns")
            before = [float(np.interp(at - 0.1e-9, time_s, waves[p])) for p in ("topp", "topn")]
            after_at = at + STEP_GAP_NS * 1e-9 - 0.1e-9
            after = [float(np.interp(after_at, time_s, waves[p])) for p in ("topp", "topn")]
            side, swing = table_moves[bit][k - 1]
            weights[side][k - 1] = list(plates.weights(tuple(before), tuple(after), swing))
    return weights


def read_hold(run_dir: Path, inputs_v: tuple[float, ...], timing: Timing, first_ns: float) -> dict:
    """The plates at decision 1's instant and once the switches have opened, for each level; and
    each plate's share of its input's movement while held."""
    try:
        time_s, waves = read_wrdata(run_dir / "hold.txt", ("ck", "topp", "topn"))
    except WaveError as error:
        raise TablesError(str(error)) from None
    falls = falling_edges(time_s, waves["ck"])
    if len(falls) != len(inputs_v) + 1:
        raise TablesError(f"the hold run has {len(falls)} falling CLK edges, {len(inputs_v) + 1} expected")
    out = {"vin_v": list(inputs_v), "first_ns": first_ns}
    for key, delay in (("first", first_ns), ("final", first_ns + HOLD_FINAL_NS)):
        t = falls[:-1] + delay * 1e-9
        out[f"{key}_p_v"] = [float(x) for x in np.interp(t, time_s, waves["topp"])]
        out[f"{key}_n_v"] = [float(x) for x in np.interp(t, time_s, waves["topn"])]
    before, after = falls[-1] + (first_ns + HOLD_FINAL_NS) * 1e-9, falls[-1] + FEED_READ_NS * 1e-9
    if after > time_s[-1]:
        raise TablesError("the hold run ends before its last reading")
    for plate, sign in (("p", 1), ("n", -1)):
        moved = float(np.interp(after, time_s, waves[f"top{plate}"]) - np.interp(before, time_s, waves[f"top{plate}"]))
        out[f"feedthrough_{plate}"] = moved / (sign * FEED_V / 2)
    return out


def fit_kickback(records: list[dict], table: sar_loop.Table) -> dict:
    """Each decision's residue at the next CKC rise: what the conversions show beyond the static
    steps from the state at the CKC rise (decision 1 from the hold table's final plates)."""
    plates = sar_loop.Plates(table)
    probe = sar_loop.Loop(table, kickback=False)
    points = []
    for record in records:
        for k in range(1, STEPS + 1):
            bit = record["bits"][k - 1]
            vp, vn = record["vp_v"][k - 1], record["vn_v"][k - 1]
            if k == 1:
                first, final = probe.held(np.array([record["vin_v"]]))
                vp += float(final[0][0] - first[0][0])
                vn += float(final[1][0] - first[1][0])
            side, swing = table.moves[bit][k - 1]
            wp, wn = table.weights_ff[side][k - 1]
            pp, pn = plates.move(vp, vn, wp * swing, wn * swing)
            mp, mn = record["vp_v"][k], record["vn_v"][k]
            points.append([k, bit, record["vp_v"][k - 1] - record["vn_v"][k - 1],
                           ((mp - pp) - (mn - pn)) * 1e3, ((mp - pp) + (mn - pn)) / 2 * 1e3])
    a, b, cm = [], [], []
    for k in range(1, STEPS + 1):
        rows = np.array([p for p in points if p[0] == k])
        sign = np.where(rows[:, 1] > 0, 1.0, -1.0)
        y, x = sign * rows[:, 3], np.abs(rows[:, 2])
        if len(rows) >= 2 and np.ptp(x) >= SPREAD_FOR_SLOPE * np.max(x):
            slope, intercept = np.polyfit(x, y, 1)
        else:
            slope, intercept = 0.0, float(np.mean(y))
        a.append(float(intercept))
        b.append(float(slope))
        cm.append(float(np.mean(rows[:, 4])))
    return {"a_mv": a, "b_mv_v": b, "cm_mv": cm, "points": points}


def full_scale_v(table: sar_loop.Table) -> float:
    """Half the span of the held-voltage transitions into codes 1 and 255, widened to 256 codes."""
    levels = sar_loop.Loop(table, kickback=False, hold=False).held_levels()
    return float((levels[-1] - levels[0]) / 2 * 256 / 254)


# ---- a corner --------------------------------------------------------------------

def make_table(name: str, out_dir: Path, netlists: tuple[Path, ...] = NETLISTS, root: Path = Path(".")) -> dict:
    """Every part of one corner's table; each testbench in its own folder under out_dir/name."""
    for path in netlists:
        if not Path(path).is_file():
            raise TablesError(f"extracted netlist missing: {path}")
    entry = standin.corner(name, root)
    vdd = float(entry["vdd"])
    timing = Timing()
    work = out_dir / name
    costs = {}

    def run(deck: str, part: str) -> dict[str, float]:
        start = time.monotonic()
        figures = standin.run(deck, entry, list(netlists), work / part)
        costs[f"{part}_s"] = round(time.monotonic() - start, 1)
        return figures

    data = {"kind": sar_loop.TABLE_KIND, "generated_by": GENERATOR, "corner": name, "vdd_v": vdd,
            "process": entry["process"], "temp_c": entry["temp"], "res": entry.get("res", "typ"),
            "netlists": standin.digest(netlists), "timing": timing.as_dict(), "moves": moves(vdd),
            "offsets_mv": [0.0] * sar_loop.DECISIONS}

    # plates, then the static steps' weights on them
    data["plates"] = read_plates(run(plates_deck(), "plates"))
    blank = {"weights_ff": {"P": [[0.0, 0.0]] * STEPS, "N": [[0.0, 0.0]] * STEPS},
             "hold": {"vin_v": [-1.0, 0.0, 1.0], "first_p_v": [0.4, 0.9, 1.4], "first_n_v": [1.4, 0.9, 0.4],
                      "final_p_v": [0.4, 0.9, 1.4], "final_n_v": [1.4, 0.9, 0.4], "feedthrough_p": 0.0,
                      "feedthrough_n": 0.0},
             "kickback": {"a_mv": [0.0] * STEPS, "b_mv_v": [0.0] * STEPS, "cm_mv": [0.0] * STEPS,
                          "decision_ns": [0.0] * standin.DECISIONS},
             "full_scale_v": vdd, "sine": {"ideal_v": [0.0], "final_p_v": [0.0], "final_n_v": [0.0], "t_s": [0.0],
                                           "amplitude_v": 0.0, "frequency_hz": 1.0, "hold_ns": 5.0}}

    def partial(**parts) -> sar_loop.Table:
        path = work / "partial.json"
        path.write_text(json.dumps({**blank, **data, **parts}))
        return sar_loop.Table.read(path)

    plates = sar_loop.Plates(partial())
    run(steps_deck(timing), "steps")
    data["weights_ff"] = read_steps(work / "steps", timing, plates, vdd, data["moves"])

    # conversions, then the hold table at their first CKC instant
    run(conversions_deck(KICK_TIMING), "conversions")
    try:
        time_s, waves = standin.read(work / "conversions" / "conversions.txt")
        found = standin.conversions(time_s, waves, vdd, len(KICK_INPUTS_V))
    except StandinError as error:
        raise TablesError(f"{name}: {error}") from None
    if any(c.limits for c in found):
        raise TablesError(f"{name}: a time limit fired in the residue conversions")
    first_ns = float(np.mean([c.ckc_ns[0] - KICK_TIMING.fall_ns(n) for n, c in enumerate(found)]))
    run(hold_deck(), "hold")
    data["hold"] = read_hold(work / "hold", HOLD_INPUTS_V, HOLD_TIMING, first_ns)

    records = [{"vin_v": v, "bits": c.bits, "vp_v": c.vp_v, "vn_v": c.vn_v, "code": c.code}
               for v, c in zip(KICK_INPUTS_V, found)]
    data["kickback"] = {**fit_kickback(records, partial()), "conversions": records,
                        "decision_ns": [float(np.mean([c.ckc_ns[k] - KICK_TIMING.fall_ns(n) for n, c in enumerate(found)]))
                                        for k in range(standin.DECISIONS)]}

    # full scale, then the sine 0.5 dB under it
    data["full_scale_v"] = full_scale_v(partial())
    amplitude = data["full_scale_v"] * 10 ** (-SINE_BACKOFF_DB / 20)
    run(sine_deck(amplitude, timing), "sine")
    try:
        time_s, waves = tracking.read_wrdata(work / "sine" / "sine.txt")
        record = tracking.held_record(time_s, waves)
    except tracking.TrackingError as error:
        raise TablesError(f"{name}: {error}") from None
    data["sine"] = {"amplitude_v": amplitude, "backoff_db": SINE_BACKOFF_DB, "signal_bin": tracking.SIGNAL_BIN,
                    "frequency_hz": tracking.SIGNAL_BIN / tracking.SAMPLES / (timing.period_ns * 1e-9),
                    "hold_ns": tracking.HOLD_NS, "t_s": [float(x) for x in record["t_s"]],
                    "ideal_v": [float(x) for x in record["ideal_v"]],
                    "final_p_v": [float(x) for x in record["held_p_v"]],
                    "final_n_v": [float(x) for x in record["held_n_v"]]}
    data["costs"] = costs
    return data


def _one(args: tuple[str, str, tuple[str, ...]]) -> tuple[str, dict]:
    name, out, netlists = args
    return name, make_table(name, Path(out), tuple(Path(p) for p in netlists))


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m gimcap.adc.tables",
                                     description="Corner tables of the extracted dac block and comparator: top "
                                                 "plates' capacitance, step weights, held plates, decision "
                                                 "residues and the held samples of a near-Nyquist sine.")
    parser.add_argument("--out", default="build/tables", help="folder of the tables (CORNER.json)")
    parser.add_argument("--corner", action="append", help="only this corner (repeatable)")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--netlist", action="append", help="extracted netlists (default: dac and comparator)")
    parser.add_argument("--write", metavar="DIR", help="write the testbench decks here and stop")
    args = parser.parse_args(argv)
    if args.write:
        folder = Path(args.write)
        folder.mkdir(parents=True, exist_ok=True)
        for name, text in DECKS.items():
            (folder / name).write_text(text())
        return 0
    corners = args.corner or list(CORNERS)
    netlists = tuple(args.netlist or [str(p) for p in NETLISTS])
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    try:
        with ProcessPoolExecutor(max_workers=max(1, min(args.jobs, len(corners)))) as pool:
            for name, data in pool.map(_one, [(c, str(out / "runs"), netlists) for c in corners]):
                path = sar_loop.table_path(out, name)
                path.write_text(json.dumps(data, indent=1) + "\n")
                sar_loop.Table.read(path)
                print(f"{name}: full_scale_v = {data['full_scale_v']:.4f}, costs "
                      + ", ".join(f"{k} {v}" for k, v in data["costs"].items()))
    except (TablesError, StandinError, sar_loop.TableError, spice.SpiceError, OSError) as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    print(f"tables: {len(corners)} corners in {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
