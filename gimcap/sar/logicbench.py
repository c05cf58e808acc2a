# ----------------------------------------------------------------------------
# logicbench.py: SAR logic testbenches and their figures
# ----------------------------------------------------------------------------

from __future__ import annotations

import argparse
import math
import os
import re
import sys
import time as clock
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import decks, spice
from ..waves import WaveError, falling_edges, read_wrdata, rising_edges

GENERATOR = "python -m gimcap.sar.logicbench"
STEPS     = 7
DECISIONS = 8
CORNERS   = ("tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
CROSSINGS = ("ss_cold_low_rc", "ff_hot_low_vdd_high_rc", "ff_cold_high_rc")
NETLIST   = Path("build/extracted/sarlogic.spice")
RTL       = Path(__file__).resolve().parent / "logic.v"


def limit_net(rtl: Path = RTL) -> str:
    """req_limit of the RTL, the limit chain's last stage in the flow's and the extracted netlists."""
    found = re.findall(r"localparam\s+LIMIT_CELLS\s*=\s*(\d+)\s*;", rtl.read_text()) if rtl.is_file() else []
    if len(found) != 1:
        raise ValueError(f"{rtl}: no single localparam LIMIT_CELLS")
    return f"limit[{found[0]}]"


LIMIT_NET = limit_net()

# ---- stand-in comparator and CDAC ---------------------------------------------
FS_V        = 1.0      # residue vd = vin - sum (FP[k] - FN[k]) FS / 2^k
T_DEC_NS    = 0.5      # CKC rising to CMPP or CMPN rising, 50 % points
T_RESET_NS  = 0.3      # CKC falling to CMPP or CMPN falling, 50 % points
SLEW_NS     = 0.05     # 0 to 100 % of an output edge
LATE_NS     = 0.1      # a late answer comes this long after req_limit rises
NEAR_V      = 1e-4     # withheld and late inputs sit this far from their transition

# ---- loads ------------------------------------------------------------------
# Charge drawn by a 50 ps rising edge on each pin, over VDD, from `python -m
# gimcap.sar.logicbench --loads` on the extracted dac and comparator at
# tt_cold (the run is named in the datasheet section "Testbenches").
FP_LOAD_FF  = (55.78, 52.41, 26.87, 17.53, 12.64, 7.85, 7.36)
FN_LOAD_FF  = (55.77, 52.42, 26.88, 17.53, 12.64, 7.85, 7.36)
CKC_LOAD_FF = 30.51

# ---- period -------------------------------------------------------------------
PERIOD_NS = 50.0
THIGH_NS  = 10.0
EDGE_NS   = 0.05
MOVE_NS   = 0.1        # input ramp, placed in the middle of CLK high
PRINT_PS  = 20.0

COLUMNS = (("ck", "ckc", "cmpp", "cmpn") + tuple(f"fp{k}" for k in range(1, STEPS + 1))
           + tuple(f"fn{k}" for k in range(1, STEPS + 1)) + tuple(f"dout{k}" for k in range(8))
           + ("done", "reqlim", "idd"))
WAVES = "logic.txt"


class LogicBenchError(RuntimeError):
    """A deck can't be written, or a run's data can't give its figures."""


# ---- conversions --------------------------------------------------------------

@dataclass(frozen=True)
class Conversion:
    name: str
    vin_v: float
    withheld: int = 0      # decision whose valid the stand-in withholds
    late: int = 0          # decision answered LATE_NS after its limit


# The stand-in CDAC reads its pins a few uV off the rails, so a sample this
# close to a transition may take either code; such a sample is moved out.
SINE_GUARD_V = 0.1e-3


def ideal_code(vin_v: float, fs_v: float = FS_V) -> int:
    """The stand-in CDAC's code: floor((vin / FS + 1) 128), clipped to 0 to 255."""
    return int(min(255, max(0, math.floor((vin_v / fs_v + 1) * 128))))


def transition_v(k: int, fs_v: float = FS_V) -> float:
    """A transition that decision k resolves: into code 128 for k = 1, else 128 + 2^(8 - k)."""
    if not 1 <= k <= DECISIONS:
        raise LogicBenchError(f"decision {k} is not one of 1 to {DECISIONS}")
    code = 128 if k == 1 else 128 + 2 ** (DECISIONS - k)
    return (code / 128 - 1) * fs_v


def centre_v(code: int, fs_v: float = FS_V) -> float:
    return ((code + 0.5) / 128 - 1) * fs_v


# A withheld decision sits just above its transition, so forcing it costs 1
# LSB; a late answer sits just below, where the forced outcome is right and a
# late answer taken as the next decision would cost up to 64 LSB.
def normal_record(codes: tuple[int, ...] = (127, 128, 85)) -> list[Conversion]:
    return [Conversion(f"code{c}", centre_v(c)) for c in codes]


def withheld_record(decisions: tuple[int, ...] = tuple(range(1, DECISIONS + 1)),
                    late: tuple[int, ...] = tuple(range(1, DECISIONS + 1))) -> list[Conversion]:
    record = [Conversion(f"withheld{k}", transition_v(k) + NEAR_V, withheld=k) for k in decisions]
    record += [Conversion(f"late{k}", transition_v(k) - NEAR_V, late=k) for k in late]
    return record


def off_transitions(vin_v: float, guard_v: float = SINE_GUARD_V, fs_v: float = FS_V) -> float:
    """The input moved to guard_v from its nearest transition when it lies closer, on its own side."""
    code = min(255, max(1, round((vin_v / fs_v + 1) * 128)))
    transition = (code / 128 - 1) * fs_v
    if abs(vin_v - transition) >= guard_v:
        return vin_v
    return transition + (guard_v if vin_v >= transition else -guard_v)


def sine_record(codes: int = 4, samples: int = 64, signal_bin: int = 31) -> list[Conversion]:
    """Consecutive samples of a near-Nyquist sine 0.5 LSB inside the stand-in's full scale."""
    amplitude = FS_V * (1 - 0.5 / 128)
    x = amplitude * np.sin(2 * np.pi * signal_bin / samples * np.arange(codes) + 0.3)
    return [Conversion(f"sine{n}", off_transitions(float(v))) for n, v in enumerate(x)]


DECKS = {"logic":       ("sarlogic conversions", normal_record),
         "logic_limit": ("sarlogic withheld and late decisions", lambda: withheld_record((1,), ())),
         "logic_power": ("sarlogic power on sine codes", lambda: sine_record(2))}


# ---- deck ---------------------------------------------------------------------

def rise_ns(n: int) -> float:
    """CLK rises for conversion n; conversion 0 starts from power-up with CLK high."""
    return n * PERIOD_NS


def stop_ns(count: int) -> float:
    return rise_ns(count) + 1.0


def _pwl(card: str, points: list[tuple[str, str]], per_line: int = 4) -> list[str]:
    words = [f"{t} {v}" for t, v in points]
    lines = [f"{card} pwl("]
    for i in range(0, len(words), per_line):
        lines.append("+ " + " ".join(words[i:i + per_line]))
    lines[-1] += ")"
    return lines


def _steps(values: list[str], stop: float) -> list[tuple[str, str]]:
    """A level a conversion, moving in the middle of the next CLK high."""
    points = [("0", values[0])]
    for n in range(1, len(values)):
        at = f"{{{rise_ns(n):g}n + thigh_ns * 0.5n}}"
        after = f"{{{rise_ns(n):g}n + thigh_ns * 0.5n + {MOVE_NS:g}n}}"
        points += [(at, values[n - 1]), (after, values[n])]
    return points + [(f"{stop:g}n", values[-1])]


def _unit(x: str) -> str:
    """A smooth 0 to 1 step of a quantity of order 1 through 0."""
    return f"0.5 * (1 + tanh(({x}) / 0.01))"


def _high(v: str) -> str:
    """A smooth 0 to 1 step of a voltage through VDD/2."""
    return f"0.5 * (1 + tanh(({v} - vdd / 2) / 0.01))"


def comment(text: str) -> list[str]:
    return decks.comment(text)


def deck(name: str, record: list[Conversion] | None = None, print_ps: float = PRINT_PS) -> str:
    if name not in DECKS:
        raise LogicBenchError(f"no deck {name!r}: one of {', '.join(DECKS)}")
    title, make = DECKS[name]
    record = make() if record is None else record
    if not record:
        raise LogicBenchError("a record needs a conversion")
    stop = stop_ns(len(record))
    half_slew = SLEW_NS / 2
    lines = decks.banner(title, f"{name}.sp", GENERATOR)
    lines += [decks.section("programme")]
    lines += comment(f"{len(record)} conversions at 20 MS/s, CLK high thigh_ns (50 ps edges). The "
                     "run starts with CLK high, which resets every register of the block, in place of "
                     "a discarded first conversion. The input of each conversion moves in the middle "
                     "of the CLK high before it. Conversions (ideal code, withheld or late decision):")
    for c in record:
        extra = f", decision {c.withheld} withheld" if c.withheld else f", decision {c.late} late" if c.late else ""
        lines.append(f"*   {c.name}: vin {c.vin_v * 1e3:+.4f} mV, code {ideal_code(c.vin_v)}{extra}")
    lines += ["", ".param thigh_ns = 10", ""]

    lines += [decks.section("device under test")]
    lines += comment("The block on its own supply; every FP and FN pin carries the DAC block's pin "
                     "capacitance and CKC the comparator's CLK pin capacitance, measured as the charge "
                     "of a 50 ps rising edge over VDD on the extracted cells at tt_cold.")
    lines += ["xdut ck cmpp cmpn ckc " + " ".join(f"fp{k}" for k in range(1, STEPS + 1)),
              "+    " + " ".join(f"fn{k}" for k in range(1, STEPS + 1)),
              "+    " + " ".join(f"dout{k}" for k in range(8)) + " done vddl 0 sarlogic",
              "vddl vddl 0 {vdd}"]
    for k in range(1, STEPS + 1):
        lines.append(f"cfp{k} fp{k} 0 {FP_LOAD_FF[k - 1]:.2f}f")
    for k in range(1, STEPS + 1):
        lines.append(f"cfn{k} fn{k} 0 {FN_LOAD_FF[k - 1]:.2f}f")
    lines += [f"cckc ckc 0 {CKC_LOAD_FF:.2f}f", ""]

    lines += [decks.section("clock and input")]
    lines += [f"vck ck 0 pulse({{vdd}} 0 {{thigh_ns * 1n - {EDGE_NS / 2:g}n}} {EDGE_NS:g}n {EDGE_NS:g}n "
              f"{{{PERIOD_NS - EDGE_NS:g}n - thigh_ns * 1n}} {PERIOD_NS:g}n)"]
    lines += _pwl("vin vin 0", _steps([f"{c.vin_v:.9g}" for c in record], stop))
    lines += _pwl("vwithheld withheld 0", _steps([str(c.withheld) for c in record], stop))
    lines += _pwl("vlate late 0", _steps([str(c.late) for c in record], stop))
    lines += [""]

    lines += [decks.section("stand-in CDAC")]
    lines += comment(f"Residue vd = vin - sum (FP[k] - FN[k]) FS / 2^k, FS = {FS_V:g} V, each pin read "
                     "as 0 to 1 of VDD.")
    terms = " ".join(f"- (v(fp{k}) - v(fn{k})) / vdd * {FS_V / 2 ** k:.9g}" for k in range(1, STEPS + 1))
    lines += [f"bres vd 0 v = v(vin) {terms}", ""]

    lines += [decks.section("stand-in comparator")]
    lines += comment(f"CMPP (vd > 0) or CMPN rises {T_DEC_NS:g} ns after CKC rises and both fall "
                     f"{T_RESET_NS:g} ns after CKC falls, 50 % to 50 %, with {SLEW_NS * 1e3:g} ps "
                     "edges. The sign of vd is taken when the answer is ready. Each delayed copy of "
                     "CKC is gated by CKC itself, since an XSPICE delay keeps a pending edge after its "
                     "input has turned back.")
    lines += [
        ".model sb_in   adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)",
        ".model sb_sign adc_bridge(in_low=-1e-7 in_high=1e-7 rise_delay=1p fall_delay=1p)",
        ".model sb_half adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)",
        f".model sb_out  dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise={SLEW_NS:g}n "
        f"t_fall={SLEW_NS:g}n)",
        ".model sb_unit dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1p t_fall=1p)",
        f".model sb_dec  d_buffer(rise_delay={T_DEC_NS - half_slew - 0.004:.4g}n fall_delay=1p)",
        f".model sb_rst  d_buffer(rise_delay={T_RESET_NS - half_slew - 0.004:.4g}n fall_delay=1p)",
        f".model sb_late d_buffer(rise_delay={LATE_NS - half_slew - 0.004:.4g}n fall_delay=1p)",
        ".model sb_ff   d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)",
        ".model sb_and  d_and(rise_delay=1p fall_delay=1p)",
        ".model sb_or   d_or(rise_delay=1p fall_delay=1p)",
        ".model sb_inv  d_inverter(rise_delay=1p fall_delay=1p)",
        ".model sb_one  d_pullup(load=0)",
        "aone   sone sb_one",
        "ain    [ckc ck reqlim] [sckc sck slimit] sb_in",
        "asign  [vd] [ssign] sb_sign",
        "ackcn  sckc sckcn sb_inv",
        "",
        "* answer ready from t_dec after CKC rises until t_reset after it falls",
        "adec   sckc sdec sb_dec",
        "aready [sdec sckc] sready sb_and",
        "arst   sckcn srst sb_rst",
        "aclear [srst sckcn] sclear sb_and",
        "aans   sone sready NULL sclear sanswer NULL sb_ff",
        "ahigh  ssign sready NULL sck sphigh NULL sb_ff",
        "",
        "* decision count: CKC rises since CLK fell",
    ]
    for j in range(1, DECISIONS + 1):
        source = "sone" if j == 1 else f"sq{j - 1}"
        lines.append(f"aq{j}    {source} sckc NULL sck sq{j} NULL sb_ff")
    lines += ["aqa    [" + " ".join(f"sq{j}" for j in range(1, DECISIONS + 1)) + "]",
              "+      [" + " ".join(f"q{j}" for j in range(1, DECISIONS + 1)) + "] sb_unit",
              "bcount count 0 v = " + " + ".join(f"v(q{j})" for j in range(1, DECISIONS + 1)),
              "bwith  inwith 0 v = abs(v(count) - v(withheld)) < 0.5 ? 1 : 0",
              "blate  inlate 0 v = abs(v(count) - v(late)) < 0.5 ? 1 : 0",
              "awin   [inwith inlate] [swith slate] sb_half",
              "",
              f"* a late answer: {LATE_NS:g} ns after the block's own time limit (req_limit, net",
              f"* {LIMIT_NET} of the extracted block), probed inside it",
              f"blim   reqlim 0 v = v(xdut.{LIMIT_NET})",
              "alimd  slimit slimitd sb_late",
              "alimg  [slimitd slimit] slimitg sb_and",
              "alate  sone slimitg NULL sclear slateok NULL sb_ff",
              "",
              "* answer allowed: not withheld, and at a late decision only after the limit",
              "awithn swith swithn sb_inv",
              "alaten slate slaten sb_inv",
              "alor   [slaten slateok] slateor sb_or",
              "aallow [sanswer swithn slateor] sgo sb_and",
              "aplown sphigh sphighn sb_inv",
              "agop   [sgo sphigh] sp sb_and",
              "agon   [sgo sphighn] sn sb_and",
              "aout   [sp sn] [cmpp cmpn] sb_out",
              ""]

    columns = " ".join("i(vddl)" if c == "idd" else f"v({c})" for c in COLUMNS)
    lines += [decks.section("run")]
    lines += comment(f"A {print_ps:g} ps print step, which is also the largest time step.")
    lines += [".control", f"tran {print_ps:g}p {stop:g}n", f"wrdata {WAVES} {columns}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---- waves --------------------------------------------------------------------

@dataclass
class Converted:
    name: str
    code: int
    ideal: int
    ckc_rises: int
    valids: int
    limits: int
    forced: int               # decisions whose limit rose before any valid
    valid8_ns: float          # CLK rising to the eighth valid; nan with fewer
    valid8_fall_ns: float     # CLK falling to the eighth valid
    done_ns: float            # CLK falling to DONE rising
    settle_ns: float          # least of decisions 1 to 7: pin edge to the next CKC rise
    decision_ns: list[float]  # CKC rising to valid, answered decisions
    limit_ns: list[float]     # CKC rising to req_limit rising, forced decisions

    @property
    def error_lsb(self) -> int:
        return abs(self.code - self.ideal)


def read(path: Path | str) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    try:
        return read_wrdata(path, COLUMNS)
    except WaveError as error:
        raise LogicBenchError(str(error)) from None


def convert(time: np.ndarray, waves: dict[str, np.ndarray], record: list[Conversion],
            vdd_v: float) -> list[Converted]:
    """Each conversion of the record, from its CLK fall to the next CLK rise."""
    half = vdd_v / 2
    falls = falling_edges(time, waves["ck"])
    rises = rising_edges(time, waves["ck"], half)
    if len(falls) != len(record):
        raise LogicBenchError(f"{len(falls)} falling CLK edges, {len(record)} expected")
    if len(rises) != len(record):
        raise LogicBenchError(f"{len(rises)} rising CLK edges, {len(record)} expected")
    ckc = rising_edges(time, waves["ckc"], half)
    valid = rising_edges(time, np.abs(waves["cmpp"] - waves["cmpn"]), half)
    limit = rising_edges(time, waves["reqlim"], half)
    done = rising_edges(time, waves["done"], half)
    pins = {f"{side}{k}": rising_edges(time, waves[f"{side}{k}"], half)
            for side in ("fp", "fn") for k in range(1, STEPS + 1)}
    starts = np.concatenate([[time[0]], rises])
    ends = rises
    out = []
    for n in range(len(record)):
        conversion, fall, begin, end = record[n], falls[n], starts[n], ends[n]
        if not begin < fall < end:
            raise LogicBenchError(f"conversion {conversion.name}: CLK edges out of order")
        inside = lambda edges: edges[(edges > fall) & (edges < end)]
        ticks, seen, fired, finished = inside(ckc), inside(valid), inside(limit), inside(done)
        if len(ticks) < DECISIONS:
            raise LogicBenchError(f"conversion {conversion.name}: {len(ticks)} CKC rises, {DECISIONS} expected, "
                                  f"before CLK rose ({len(fired)} time limits fired)")
        if len(finished) != 1:
            raise LogicBenchError(f"conversion {conversion.name}: {len(finished)} DONE rises, one expected")
        edges = []
        for k in range(1, STEPS + 1):
            found = [t for side in ("fp", "fn") for t in inside(pins[f"{side}{k}"])]
            if len(found) != 1:
                raise LogicBenchError(f"conversion {conversion.name}: {len(found)} rising pins of decision {k}, "
                                      "one expected")
            edges.append(found[0])
        settle = [float(ticks[ticks > at][0] - at) * 1e9 for at in edges if np.any(ticks > at)]
        if len(settle) != STEPS:
            raise LogicBenchError(f"conversion {conversion.name}: no CKC rise after a step")

        # the code after DONE, each bit decided
        at = int(np.searchsorted(time, end)) - 1
        bits = []
        for b in range(7, -1, -1):
            level = waves[f"dout{b}"][at] / vdd_v
            if 0.1 < level < 0.9:
                raise LogicBenchError(f"conversion {conversion.name}: DOUT[{b}] at {level:.2f} of VDD")
            bits.append(int(level > 0.5))
        code = int("".join(map(str, bits)), 2)

        decision, limits_ns, forced_count = [], [], 0
        for i, tick in enumerate(ticks):
            following = ticks[i + 1] if i + 1 < len(ticks) else end
            answer = seen[(seen > tick) & (seen < following)]
            forced = fired[(fired > tick) & (fired < following)]
            first = len(forced) and (not len(answer) or forced[0] < answer[0])
            if len(answer) and not first:
                decision.append(float(answer[0] - tick) * 1e9)
            if len(forced):
                limits_ns.append(float(forced[0] - tick) * 1e9)
                forced_count += int(first)
        eighth = float(seen[DECISIONS - 1]) if len(seen) >= DECISIONS else math.nan
        out.append(Converted(name=conversion.name, code=code, ideal=ideal_code(conversion.vin_v),
                             ckc_rises=len(ticks), valids=len(seen), limits=len(fired), forced=forced_count,
                             valid8_ns=(eighth - begin) * 1e9, valid8_fall_ns=(eighth - fall) * 1e9,
                             done_ns=float(finished[0] - fall) * 1e9, settle_ns=min(settle),
                             decision_ns=decision, limit_ns=limits_ns))
    return out


def power_uw(time: np.ndarray, waves: dict[str, np.ndarray], vdd_v: float, periods: int) -> float:
    """Mean power of the block's supply over the first `periods` periods, from the start of the
    run to the CLK rise that ends them (ngspice's source current is negative)."""
    rises = rising_edges(time, waves["ck"], vdd_v / 2)
    if len(rises) < periods:
        raise LogicBenchError(f"{len(rises)} rising CLK edges, {periods} periods expected")
    start, stop = time[0], rises[periods - 1]
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    i = np.concatenate([[np.interp(start, time, waves["idd"])], waves["idd"][inside],
                        [np.interp(stop, time, waves["idd"])]])
    charge = float(np.sum((i[1:] + i[:-1]) * np.diff(t)) / 2)
    return -charge * vdd_v / (stop - start) * 1e6


# ---- figures ------------------------------------------------------------------

def figures(name: str, run_dir: Path | str, vdd_v: float, record: list[Conversion] | None = None) -> dict[str, float]:
    if name not in DECKS:
        raise LogicBenchError(f"no deck {name!r}: one of {', '.join(DECKS)}")
    record = DECKS[name][1]() if record is None else record
    time, waves = read(Path(run_dir) / WAVES)
    done = convert(time, waves, record, vdd_v)
    power = power_uw(time, waves, vdd_v, len(record)) if name == "logic_power" else None
    return summary(name, done, record, power)


def summary(name: str, done: list[Converted], record: list[Conversion], power: float | None = None) -> dict[str, float]:
    out: dict[str, float] = {}
    decided = [t for c in done for t in c.decision_ns]
    if decided:
        out["t_dec_ns"] = float(np.mean(decided))
    if name in ("logic", "logic_power"):
        # a conversion with fewer than eight valids has no eighth, so neither
        # figure is printed and its rows fail as unprinted
        if all(c.valids >= DECISIONS for c in done):
            out["valid8_ns"] = max(c.valid8_ns for c in done)
            out["valid8_fall_ns"] = max(c.valid8_fall_ns for c in done)
        out["code_error_lsb"] = float(max(c.error_lsb for c in done))
        out["settle_ns"] = min(c.settle_ns for c in done)
        out["limits_fired"] = float(sum(c.limits for c in done))
        out["limits_forced"] = float(sum(c.forced for c in done))
        out["ckc_rises_max"] = float(max(c.ckc_rises for c in done))
        out["done_ns"] = max(c.done_ns for c in done)
        forced = [t for c in done for t in c.limit_ns]
        if forced:
            out["limit_ns"] = min(forced)
    if name == "logic_limit":
        by_name = {c.name: c for c in done}
        withheld = [by_name[c.name] for c in record if c.withheld]
        late = [by_name[c.name] for c in record if c.late]
        if not withheld and not late:
            raise LogicBenchError("the record holds no withheld or late decision")
        for c in withheld + late:
            if c.limits < 1:
                raise LogicBenchError(f"conversion {c.name}: no time limit fired at its withheld or late decision")
        forced = [t for c in withheld + late for t in c.limit_ns]
        out["limit_ns"] = min(forced)
        out["limit_max_ns"] = max(forced)
        out["done_ns"] = max(c.done_ns for c in withheld + late)
        out["limits_max"] = float(max(c.limits for c in withheld + late))
        out["forced_max"] = float(max(c.forced for c in withheld + late))
        out["settle_ns"] = min(c.settle_ns for c in withheld + late)
        if withheld:
            out["withheld_error_lsb"] = float(max(c.error_lsb for c in withheld))
        if late:
            out["late_error_lsb"] = float(max(c.error_lsb for c in late))
            out["late_ckc_rises_min"] = float(min(c.ckc_rises for c in late))
            out["late_ckc_rises_max"] = float(max(c.ckc_rises for c in late))
    if name == "logic_power":
        if power is None:
            raise LogicBenchError("no power for the power deck")
        out["power_uw"] = power
    return out


# ---- runs outside signoff ----------------------------------------------------

# The CI set, the decks' own records, which their post script reads back: one
# withheld decision at ss_cold, two sine codes at ff_cold. A period costs
# about two core-minutes after extraction, so the four codes of the power
# figure are run by `make logic` only.
CI_RECORDS = {name: make for name, (_, make) in DECKS.items()}

# the full set of `make logic`, at every corner and both CLK high times
FULL_RECORDS = {"logic": lambda: normal_record(),
                "logic_limit": lambda: withheld_record(),
                "logic_power": lambda: sine_record(64)}
FULL_THIGH_NS = (9.0, 11.0)

# The DAC block's slowest step to 1 mV by corner, ns: datasheet "DAC block
# (dac)", Tables 6 and 8. The settling delay must exceed it at its corner.
STEP_NS = {"tt_cold": 0.355, "tt_hot": 0.459, "ss_cold": 0.459, "ss_hot": 0.618, "ff_cold": 0.277,
           "ff_hot": 0.367, "ss_cold_low_rc": 0.394, "ff_hot_low_vdd_high_rc": 0.467, "ff_cold_high_rc": 0.322}

# bounds of `make logic`: figure, least, greatest; settle_ns by corner
BOUNDS = {"code_error_lsb": (None, 0), "limits_fired": (None, 0),
          "valid8_ns": (None, 50), "valid8_fall_ns": (None, 39), "withheld_error_lsb": (None, 1),
          "late_error_lsb": (None, 1), "late_ckc_rises_min": (8, None), "late_ckc_rises_max": (None, 8),
          "done_ns": (None, 39), "power_uw": (None, 150)}


def full_jobs() -> list[tuple[str, str, float]]:
    """The runs of `make logic`: deck, corner, CLK high. The two 64-code decks are the
    longest, so they start first."""
    jobs = [("logic_power", "ff_cold", t) for t in FULL_THIGH_NS]
    jobs += [(name, c, t) for c in CORNERS for t in FULL_THIGH_NS for name in ("logic", "logic_limit")]
    return jobs


def run_deck(name: str, corner_name: str, run_dir: Path, netlists: tuple[Path, ...],
             record: list[Conversion] | None = None, print_ps: float = PRINT_PS,
             thigh_ns: float = THIGH_NS, root: Path = Path(".")) -> dict[str, float]:
    """A deck at a corner on the given netlists: its figures and its cost in seconds of one core."""
    entry = decks.corner(corner_name, root)
    record = record if record is not None else DECKS[name][1]()
    text = deck(name, record, print_ps).replace(".param thigh_ns = 10", f".param thigh_ns = {thigh_ns:g}")
    wall = clock.time()
    try:
        decks.run(text, entry, list(netlists), run_dir)
    except (decks.DeckError, spice.SpiceError) as error:
        raise LogicBenchError(str(error)) from None
    values = figures(name, run_dir, float(entry["vdd"]), record)
    values["cost_s"] = clock.time() - wall
    return values


def judge(values: dict[str, float], corner_name: str) -> list[str]:
    """Figures past the bounds of `make logic` at a corner."""
    if corner_name not in STEP_NS:
        raise LogicBenchError(f"no DAC step time for corner {corner_name}")
    out = []
    for name, (least, greatest) in dict(BOUNDS, settle_ns=(STEP_NS[corner_name], None)).items():
        if name not in values:
            continue
        if least is not None and values[name] < least:
            out.append(f"{name} = {values[name]:.4f} under {least}")
        if greatest is not None and values[name] > greatest:
            out.append(f"{name} = {values[name]:.4f} over {greatest}")
    return out


def _job(args: tuple) -> tuple[tuple, dict | str]:
    name, corner_name, thigh, record, out, netlists, print_ps = args
    run_dir = Path(out) / f"{name}_{corner_name}_{thigh:g}"
    try:
        return args[:3], run_deck(name, corner_name, run_dir, netlists, record, print_ps, thigh)
    except LogicBenchError as error:
        return args[:3], str(error)


def campaign(jobs: list[tuple[str, str, float]], records: dict, out: Path, netlists: tuple[Path, ...],
             workers: int, print_ps: float = PRINT_PS) -> bool:
    """Runs outside signoff, one ngspice thread a worker; prints every figure and the verdict.

    records maps a deck to the function that makes its record. Each record is made here,
    since a worker process can't be sent a lambda."""
    for path in netlists:
        if not Path(path).is_file():
            raise LogicBenchError(f"netlist missing: {path}")
    made = {name: records[name]() for name in {n for n, _, _ in jobs}}
    ok = True
    with ProcessPoolExecutor(max_workers=workers) as pool:
        for (name, corner_name, thigh), result in pool.map(
                _job, [(n, c, t, made[n], out, netlists, print_ps) for n, c, t in jobs]):
            tag = f"{corner_name} thigh_ns={thigh:g} {name}"
            if isinstance(result, str):
                print(f"{tag}: FAIL {result}")
                ok = False
                continue
            for figure, value in result.items():
                print(f"{tag}: {figure} = {value:.4f}")
            for miss in judge(result, corner_name):
                print(f"{tag}: FAIL {miss}")
                ok = False
    print("LOGIC PASS" if ok else "LOGIC FAIL")
    return ok


# ---- loads ----------------------------------------------------------------------

def loads_deck() -> str:
    """A 50 ps rising edge on one pin at a time of the extracted dac and comparator; each pin's
    charge q_PIN (its source's current is negative) over VDD is its load."""
    pins = [f"fp{k}" for k in range(1, STEPS + 1)] + [f"fn{k}" for k in range(1, STEPS + 1)]
    lines = ["pin capacitance of the dac block and the comparator"]
    lines += ["xdac vinp vinn ck " + " ".join(pins) + " topp topn vdd 0 dac",
              "xcmp ckc topp topn cmpp cmpn vdd 0 comparator",
              "vdd vdd 0 {vdd}", "vck ck 0 0", "vinp vinp 0 {vdd/2 + 0.01}", "vinn vinn 0 {vdd/2 - 0.01}"]
    for i, pin in enumerate(pins + ["ckc"]):
        at = 2 + 4 * i
        lines.append(f"v{pin} {pin} 0 pwl(0 0 {at}n 0 {at + 0.05:g}n {{vdd}})")
    lines += [".control", f"tran 5p {4 * (len(pins) + 1) + 2}n"]
    for i, pin in enumerate(pins + ["ckc"]):
        at = 2 + 4 * i
        lines.append(f"meas tran q_{pin} integ i(v{pin}) from={at - 0.1:g}n to={at + 3:g}n")
        lines.append(f"print q_{pin}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def load_ff(values: dict[str, float], vdd_v: float) -> dict[str, float]:
    """Each pin's load in fF from the loads deck's charges."""
    pins = [f"fp{k}" for k in range(1, STEPS + 1)] + [f"fn{k}" for k in range(1, STEPS + 1)] + ["ckc"]
    missing = [pin for pin in pins if f"q_{pin}" not in values]
    if missing:
        raise LogicBenchError(f"the loads run printed no charge of {', '.join(missing)}")
    return {pin: -values[f"q_{pin}"] / vdd_v * 1e15 for pin in pins}


# ---- main ---------------------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m gimcap.sar.logicbench",
                                     description="Figures of a SAR logic testbench run (the post script); with "
                                                 "--write, the decks.")
    parser.add_argument("deck", nargs="?", choices=sorted(DECKS), help="the deck whose run is read")
    parser.add_argument("run_dir", nargs="?", default=None, help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--write", metavar="FOLDER", help="write every deck in this folder")
    parser.add_argument("--full", metavar="FOLDER", help="run the full set at every corner in this folder")
    parser.add_argument("--crossings", metavar="FOLDER", help="run the CI withheld deck at the crossings")
    parser.add_argument("--loads", metavar="FOLDER", help="measure the pin loads at tt_cold in this folder")
    parser.add_argument("--netlist", action="append", default=None,
                        help=f"netlist of the block, repeatable (default: {NETLIST})")
    parser.add_argument("--jobs", type=int, default=1, help="parallel runs, one core each")
    args = parser.parse_args(argv)
    try:
        if args.loads:
            cells = (Path("build/extracted/dac.spice"), Path("build/extracted/comparator.spice"))
            try:
                entry = decks.corner("tt_cold")
                values = decks.run(loads_deck(), entry, list(cells), Path(args.loads))
            except (decks.DeckError, spice.SpiceError) as error:
                raise LogicBenchError(str(error)) from None
            for name, value in load_ff(values, float(entry["vdd"])).items():
                print(f"{name}_ff = {value:.2f}")
            return 0
        netlists = tuple(Path(p) for p in (args.netlist or [NETLIST]))
        if args.full:
            return 0 if campaign(full_jobs(), FULL_RECORDS, Path(args.full), netlists, args.jobs) else 1
        if args.crossings:
            jobs = [("logic_limit", c, 11.0) for c in CROSSINGS]
            return 0 if campaign(jobs, CI_RECORDS, Path(args.crossings), netlists, args.jobs) else 1
        if args.write:
            if args.deck:
                raise LogicBenchError("writing the decks takes no deck name")
            folder = Path(args.write)
            folder.mkdir(parents=True, exist_ok=True)
            for name in ("logic_limit", "logic_power"):
                (folder / f"{name}.sp").write_text(deck(name, CI_RECORDS[name]()))
            return 0
        if not args.deck:
            raise LogicBenchError("name the deck whose run is read")
        run_dir = args.run_dir or os.environ.get("SIGNOFF_DIR")
        if not run_dir:
            raise LogicBenchError("no run folder: give one or set SIGNOFF_DIR")
        vdd = os.environ.get("SIGNOFF_VDD")
        if vdd is None:
            raise LogicBenchError("SIGNOFF_VDD is not set")
        values = figures(args.deck, run_dir, float(vdd))
    except (LogicBenchError, OSError, ValueError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
