# ----------------------------------------------------------------------------
# steps.py: dac decision steps, settling and reference energy
# ----------------------------------------------------------------------------

from __future__ import annotations

import argparse
import os
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..sar import dac
from ..waves import WaveError, falling_edges, read_wrdata, rising_edges
from .tracking import SAMPLES, SIGNAL_BIN

GENERATOR = "python -m gimcap.adc.steps"
STEPS     = dac.STEPS

# ---- timing ------------------------------------------------------------------
# 20 MS/s, CLK high 10 ns; times are 50 % points of 50 ps edges
PERIOD_S  = 50e-9
THIGH_S   = 10e-9
T0_S      = 1e-9      # first CLK rise
EDGE_S    = 50e-12
FIRST_S   = 1.5e-9    # decision 1's step after CLK falls
STEP_S    = 4.5e-9    # between steps
RESET_S   = 0.1e-9    # pins fall this long after CLK rises
INPUT_S   = (0.2e-9, 1e-9)  # input ramp: start after the CLK rise, length
TMAX_S    = 100e-12

# ---- measurement ---------------------------------------------------------------
BAND_V       = 1e-3        # settled: within this of the final value
GUARD_S      = 0.1e-9      # final value read this long before the next edge
STEADY_S     = 0.5e-9      # the window's last part, which must lie in the band
STEP_LIMITS  = (0.5, 1.5)  # moved step over the ideal VDD C_k / 128 Cu; outside it the run is void
EDGE_MATCH_S = 10e-12      # clock edges of the two runs must agree this well

# ---- record --------------------------------------------------------------------
# Every 16th code of the tracking testbench's record, then two settling paths.
# The reference energy varies with the code by -12 to +11 %; a run of all 64
# codes at tt_cold gave a mean 0.3 % under that of these 4.
TRACKING_T0_S    = 3e-9
TRACKING_THIGH_S = 10e-9
SUBSET           = 4
PATHS = (("same", 253 / 256),        # TOPP higher at every decision
         ("alternate", 85 / 256))    # TOPP higher at the odd decisions

STEP_COLUMNS  = ("ck",) + tuple(f"fp{k}" for k in range(1, STEPS + 1)) + tuple(
    f"fn{k}" for k in range(1, STEPS + 1)) + ("topp", "topn", "vdd", "ivdd")
QUIET_COLUMNS = ("ck", "vdd", "ivdd")
STEP_WAVES    = "steps.txt"
QUIET_WAVES   = "quiet.txt"


class StepsError(RuntimeError):
    """A deck can't be written, or a run's data can't give its figures."""


@dataclass(frozen=True)
class Conversion:
    name: str
    x: float              # VINP - VINN over VDD
    energy: bool          # in the reference energy's mean


# ---- conversions -------------------------------------------------------------

def sine_inputs(samples: int = SAMPLES, signal_bin: int = SIGNAL_BIN) -> np.ndarray:
    """VINP - VINN over VDD at the tracking testbench's kept sampling edges."""
    fin = signal_bin / samples / PERIOD_S
    t = TRACKING_T0_S + TRACKING_THIGH_S + PERIOD_S * np.arange(1, samples + 1)
    return np.sin(2 * np.pi * fin * t)


def conversions(subset: int = SUBSET) -> list[Conversion]:
    if subset < 1 or SAMPLES % subset:
        raise StepsError(f"a subset of {subset} codes does not divide the {SAMPLES}-sample record")
    codes = sine_inputs()[::SAMPLES // subset]
    return ([Conversion(f"code{i}", float(x), True) for i, x in enumerate(codes)]
            + [Conversion(name, x, False) for name, x in PATHS])


def decisions(x: float) -> list[bool]:
    """TOPP higher at decisions 1 to 7 of an ideal SAR, input x = (VINP - VINN) / VDD."""
    if not -1 < x < 1:
        raise StepsError(f"input {x} is outside the full scale")
    found, residue = [], x
    for k in range(1, STEPS + 1):
        if residue == 0:
            raise StepsError(f"input {x} ties at decision {k}")
        higher = residue > 0
        found.append(higher)
        residue -= 2.0 ** -k if higher else -(2.0 ** -k)
    return found


def code(x: float) -> int:
    """The ideal 8-bit code of input x."""
    bits = decisions(x)
    residue = x - sum((1 if b else -1) * 2.0 ** -(k + 1) for k, b in enumerate(bits))
    return int("".join("1" if b else "0" for b in bits + [residue > 0]), 2)


def fired_pin(k: int, p_higher: bool) -> str:
    return f"{'fp' if p_higher else 'fn'}{k}"


def moved(pin: str, scheme: str = dac.CHOSEN) -> tuple[str, int]:
    """The top plate that a pin moves and its direction, +1 up and -1 down."""
    k = int(pin[2:])
    nets = dac.drives(scheme)
    sides = [side for side in nets if nets[side].get(dac.STEP_GROUPS[k][0]) == pin.upper()]
    if len(sides) != 1:
        raise StepsError(f"pin {pin} drives {len(sides)} banks' step {k}")
    return ("topp" if sides[0] == "P" else "topn"), (1 if dac.check_scheme(scheme)[k] == "up" else -1)


def step_cu(k: int) -> int:
    weights = dict(dac.switches.REFERENCE_GROUPS)
    return sum(weights[g] for g in dac.STEP_GROUPS[k])


# ---- deck ----------------------------------------------------------------------

def rise_s(n: int) -> float:
    return T0_S + n * PERIOD_S


def fall_s(n: int) -> float:
    return rise_s(n) + THIGH_S


def fire_s(n: int, k: int) -> float:
    return fall_s(n) + FIRST_S + (k - 1) * STEP_S


def _wrapped(card: str, points: list[tuple[float, str]], per_line: int = 6) -> list[str]:
    words = [f"{t:.6g} {v}" for t, v in points]
    lines = [f"{card} pwl("]
    for i in range(0, len(words), per_line):
        lines.append("+ " + " ".join(words[i:i + per_line]))
    lines[-1] += ")"
    return lines


# Every pin edge stands apart from the clock's corners: coinciding breakpoints
# stopped ngspice on a too small time step.
def _pin_points(record: list[Conversion], pin: str, stop: float) -> list[tuple[float, str]]:
    k = int(pin[2:])
    points = [(0.0, "0")]
    for n, conversion in enumerate(record):
        if fired_pin(k, decisions(conversion.x)[k - 1]) == pin:
            at, reset = fire_s(n, k), rise_s(n + 1) + RESET_S
            points += [(at - EDGE_S / 2, "0"), (at + EDGE_S / 2, "{fire*vdd}"),
                       (reset - EDGE_S / 2, "{fire*vdd}"), (reset + EDGE_S / 2, "0")]
    return points + [(stop, "0")]


def _input_points(record: list[Conversion], sign: int, stop: float) -> list[tuple[float, str]]:
    levels = [f"{{vdd*{0.5 + sign * c.x / 2:.9g}}}" for c in record]
    points = [(0.0, levels[0])]
    for n in range(1, len(levels)):
        start = rise_s(n) + INPUT_S[0]
        points += [(start, levels[n - 1]), (start + INPUT_S[1], levels[n])]
    return points + [(stop, levels[-1])]


def stop_s(record: list[Conversion]) -> float:
    """The end of the first transient, after the last conversion's reset."""
    return rise_s(len(record)) + 2 * RESET_S


def quiet_stop_s(record: list[Conversion]) -> float:
    """The end of the second, after the sampling phase that resets the last energy conversion."""
    count = sum(c.energy for c in record)
    if record[:count] != [c for c in record if c.energy]:
        raise StepsError("the energy conversions must open the record")
    return fall_s(count) + 0.5e-9


def deck(subset: int = SUBSET) -> str:
    record = conversions(subset)
    stop, quiet = stop_s(record), quiet_stop_s(record)
    count = sum(c.energy for c in record)
    rule = "* " + "-" * 76
    names = textwrap.wrap(", ".join(f"{c.name} ({code(c.x)})" for c in record), 72)
    lines = ["dac decision steps and reference energy", rule,
             f"* steps.sp: generated by {GENERATOR}", rule, "",
             "* ---- programme " + "-" * 61,
             f"* {len(record)} conversions at 20 MS/s, CLK high {THIGH_S * 1e9:g} ns. As an ideal SAR decides on",
             f"* the input held over a conversion, each decision's pin rises {FIRST_S * 1e9:g} ns after",
             f"* CLK falls and every {STEP_S * 1e9:g} ns after, and every pin falls {RESET_S * 1e9:g} ns after CLK",
             "* rises. Edges are 50 ps. The conversions and their codes:",
             *[f"*   {line}" for line in names],
             f"* The second transient repeats the first {count} conversions and the next",
             "* sampling phase with every pin held low. A conversion's reference energy",
             "* runs from its CLK fall to the next, its reset included, less that of the",
             "* same window in the second transient.",
             "",
             "* The top plates float through each conversion: at reltol 1e-3 they wander",
             "* by about a millivolt, the settling band.",
             ".option reltol=1e-4",
             ".param fire = 1",
             "",
             "* ---- devices under test " + "-" * 52,
             "xdac vinp vinn ck " + " ".join(f"fp{k}" for k in range(1, STEPS + 1)),
             "+    " + " ".join(f"fn{k}" for k in range(1, STEPS + 1)) + " topp topn vdd 0 dac",
             "* the comparator's input load, held in reset on its own supply",
             "xcmp 0 topp topn cmpp cmpn vddc 0 comparator",
             "",
             "* ---- sources " + "-" * 63,
             "vdd  vdd  0 {vdd}",
             "vddc vddc 0 {vdd}",
             f"vck  ck   0 pulse(0 {{vdd}} {T0_S - EDGE_S / 2:.6g} {EDGE_S:.4g} {EDGE_S:.4g} "
             f"{THIGH_S - EDGE_S:.6g} {PERIOD_S:.6g})"]
    lines += _wrapped("vinp vinp 0", _input_points(record, 1, stop), 4)
    lines += _wrapped("vinn vinn 0", _input_points(record, -1, stop), 4)
    for pin in [f"fp{k}" for k in range(1, STEPS + 1)] + [f"fn{k}" for k in range(1, STEPS + 1)]:
        lines += _wrapped(f"v{pin} {pin} 0", _pin_points(record, pin, stop))
    columns = {c: "i(vdd)" if c == "ivdd" else f"v({c})" for c in STEP_COLUMNS}
    lines += ["",
              f"* {STEP_WAVES} and {QUIET_WAVES} for the post, python3 -m gimcap.adc.steps",
              ".control",
              f"* {TMAX_S * 1e12:g} ps steps at most: settling times within 15 ps of a run at 20 ps",
              f"tran {TMAX_S:.4g} {stop:.6g}",
              f"wrdata {STEP_WAVES} " + " ".join(columns[c] for c in STEP_COLUMNS),
              "alterparam fire = 0",
              "reset",
              f"tran {TMAX_S:.4g} {quiet:.6g}",
              f"wrdata {QUIET_WAVES} " + " ".join(columns[c] for c in QUIET_COLUMNS),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# ---- settling ------------------------------------------------------------------

def settle_ns(time: np.ndarray, top: np.ndarray, fired: float, final_at: float, band_v: float = BAND_V) -> float:
    """Time from `fired` until the top plate stays within band_v of its value at `final_at`."""
    if final_at > time[-1] or fired < time[0]:
        raise StepsError(f"the transient does not cover {fired * 1e9:.2f} to {final_at * 1e9:.2f} ns")
    if final_at - fired <= STEADY_S:
        raise StepsError(f"the window after {fired * 1e9:.2f} ns is shorter than {STEADY_S * 1e9:g} ns")
    final = np.interp(final_at, time, top)
    inside = (time > fired) & (time < final_at)
    t = np.concatenate([[fired], time[inside], [final_at]])
    v = np.concatenate([[np.interp(fired, time, top)], top[inside], [final]])
    out = np.abs(v - final) > band_v
    if np.any(out & (t >= final_at - STEADY_S)):
        raise StepsError(f"the top plate is still moving in the last {STEADY_S * 1e9:g} ns before "
                         f"{final_at * 1e9:.2f} ns")
    if not np.any(out):
        return 0.0
    last = np.where(out)[0][-1]
    t0, t1 = t[last], t[last + 1]
    e0, e1 = abs(v[last] - final), abs(v[last + 1] - final)
    crossing = t0 + (e0 - band_v) * (t1 - t0) / (e0 - e1) if e0 != e1 else t1
    return (crossing - fired) * 1e9


def _read(path: Path, columns: tuple[str, ...]) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    try:
        return read_wrdata(path, columns)
    except WaveError as error:
        raise StepsError(str(error)) from None


def settling(time: np.ndarray, waves: dict[str, np.ndarray], record: list[Conversion],
             scheme: str = dac.CHOSEN) -> list[list[float]]:
    """Settling time (ns) of each step of each conversion; the pins fired must be the ideal SAR's."""
    vdd = float(np.median(waves["vdd"]))
    falls = falling_edges(time, waves["ck"])
    rises = rising_edges(time, waves["ck"], vdd / 2)
    if len(falls) != len(record) or len(rises) != len(record) + 1:
        raise StepsError(f"{len(falls)} falling and {len(rises)} rising clock edges, {len(record)} and "
                         f"{len(record) + 1} expected")
    edges = {pin: rising_edges(time, waves[pin], vdd / 2) for pin in STEP_COLUMNS if pin[:2] in ("fp", "fn")}
    out = []
    for n, conversion in enumerate(record):
        start, end = falls[n], rises[n + 1]
        fired = []
        for k in range(1, STEPS + 1):
            found = [(pin, t) for pin in (f"fp{k}", f"fn{k}") for t in edges[pin] if start < t < end]
            if len(found) != 1:
                raise StepsError(f"conversion {conversion.name}: {len(found)} rising pins of decision {k}, "
                                 "one expected")
            fired.append(found[0])
        expected = [fired_pin(k, p) for k, p in enumerate(decisions(conversion.x), 1)]
        if [pin for pin, _ in fired] != expected:
            raise StepsError(f"conversion {conversion.name} fires {[p for p, _ in fired]}, the ideal SAR "
                             f"{expected}")
        if any(b[1] <= a[1] for a, b in zip(fired, fired[1:])):
            raise StepsError(f"conversion {conversion.name} fires its steps out of order")
        times = []
        for k, (pin, at) in enumerate(fired, 1):
            plate, sense = moved(pin, scheme)
            final_at = (fired[k][1] if k < STEPS else end) - GUARD_S
            before = float(np.interp(at, time, waves[plate]))
            step = float(np.interp(final_at, time, waves[plate])) - before
            ideal = sense * vdd * step_cu(k) / 128
            if not STEP_LIMITS[0] <= step / ideal <= STEP_LIMITS[1]:
                raise StepsError(f"conversion {conversion.name}, step {k} ({pin}) moves {plate} by "
                                 f"{step * 1e3:.1f} mV, not near the {ideal * 1e3:.1f} mV of {step_cu(k)} Cu")
            times.append(settle_ns(time, waves[plate], at, final_at))
        out.append(times)
    return out


# ---- energy --------------------------------------------------------------------

def window_energy_j(time: np.ndarray, vdd: np.ndarray, current: np.ndarray, start: float, stop: float) -> float:
    """Energy drawn from the supply between start and stop (ngspice's source current is negative)."""
    if start < time[0] or stop > time[-1]:
        raise StepsError(f"the transient does not cover {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    p = -np.concatenate([[np.interp(start, time, vdd * current)], (vdd * current)[inside],
                         [np.interp(stop, time, vdd * current)]])
    return float(np.sum((p[1:] + p[:-1]) * np.diff(t)) / 2)


def energies_j(steps: tuple[np.ndarray, dict], quiet: tuple[np.ndarray, dict], count: int) -> list[float]:
    """Energy of each of the first `count` conversions, from its CLK fall to the next (its reset
    included), less the same window of the run with every pin low."""
    falls = falling_edges(steps[0], steps[1]["ck"])
    quiet_falls = falling_edges(quiet[0], quiet[1]["ck"])
    if len(falls) < count + 1 or len(quiet_falls) != count + 1:
        raise StepsError(f"{len(falls)} and {len(quiet_falls)} falling clock edges, at least {count + 1} and "
                         f"{count + 1} expected")
    if np.max(np.abs(falls[:count + 1] - quiet_falls)) > EDGE_MATCH_S:
        raise StepsError("the two runs' clock edges differ")
    out = []
    for n in range(count):
        fired = window_energy_j(steps[0], steps[1]["vdd"], steps[1]["ivdd"], falls[n], falls[n + 1])
        held = window_energy_j(quiet[0], quiet[1]["vdd"], quiet[1]["ivdd"], falls[n], falls[n + 1])
        out.append(fired - held)
    return out


# ---- figures -------------------------------------------------------------------

def figures(run_dir: Path | str, subset: int = SUBSET) -> dict[str, float]:
    run_dir = Path(run_dir)
    record = conversions(subset)
    steps = _read(run_dir / STEP_WAVES, STEP_COLUMNS)
    quiet = _read(run_dir / QUIET_WAVES, QUIET_COLUMNS)
    times = settling(*steps, record)
    count = sum(c.energy for c in record)
    energy = energies_j(steps, quiet, count)
    if min(energy) <= 0:
        raise StepsError("a conversion draws no energy from the reference")
    out = {}
    for k in range(1, STEPS + 1):
        out[f"step{k}_ns"] = max(t[k - 1] for t in times)
    out["settle_max_ns"] = max(out[f"step{k}_ns"] for k in range(1, STEPS + 1))
    for n, conversion in enumerate(record):
        if not conversion.energy:
            out[f"settle_{conversion.name}_ns"] = max(times[n])
    for n in range(count):
        out[f"energy_{record[n].name}_pj"] = energy[n] * 1e12
    out["energy_pj"] = float(np.mean(energy)) * 1e12
    out["power_uw"] = out["energy_pj"] * 1e-12 / PERIOD_S * 1e6
    return out


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m gimcap.adc.steps",
                                     description="Settling time of each decision step and the reference energy of "
                                                 "a conversion, from a run of the steps deck; or, with --write, "
                                                 "the deck.")
    parser.add_argument("run_dir", nargs="?", default=None, help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--write", metavar="PATH", help="write the deck here")
    args = parser.parse_args(argv)
    try:
        if args.write:
            if args.run_dir:
                raise StepsError("writing the deck takes no run folder")
            Path(args.write).parent.mkdir(parents=True, exist_ok=True)
            Path(args.write).write_text(deck())
            return 0
        run_dir = args.run_dir or os.environ.get("SIGNOFF_DIR")
        if not run_dir:
            raise StepsError("no run folder: give one or set SIGNOFF_DIR")
        values = figures(run_dir)
    except (StepsError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
