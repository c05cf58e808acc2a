# ----------------------------------------------------------------------------
# bench.py: offset search, decision time and energy in one transient
# ----------------------------------------------------------------------------

from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import spice
from ..waves import WaveError, read_wrdata
from . import netlist

# Ideal sources and the accumulator are the testbench's only; the decision moves
# the accumulator down when CMPP is high and up when CMPN is high.
VDD_V     = 1.8
T_RESET   = 1.0e-9   # CLK low
T_EVAL    = 1.5e-9   # CLK high
T_EDGE    = 50e-12   # ideal clock edges, before the bench's clock inverter
T_INPUT   = 100e-12  # input ramps at the start of a cycle
T_WINDOW  = (0.25e-9, 0.05e-9)  # accumulator window: from this long before the cycle's end to this long
T_STEP    = 50e-12   # print step, also the largest time step
C_LOAD_F  = 5e-15    # load on each of CMPP and CMPN, about one logic gate input

@dataclass(frozen=True)
class Timing:
    """One cycle: CLK low (reset), CLK high (decide), and the accumulator's window."""
    reset_s: float = T_RESET
    eval_s: float = T_EVAL
    window_s: tuple[float, float] = T_WINDOW

    @property
    def period_s(self) -> float:
        return self.reset_s + self.eval_s


STUDY = Timing()

# binary search: first step, halving, count
SEARCH_FIRST_V = 0.128
SEARCH_STEPS   = 12
SEARCH_REACH_V = SEARCH_FIRST_V * (2 - 2.0 ** (1 - SEARCH_STEPS))   # 255.9 mV
SEARCH_LAST_V  = SEARCH_FIRST_V * 2.0 ** (1 - SEARCH_STEPS)         # 0.0625 mV


def search_reach(steps: int = SEARCH_STEPS) -> tuple[float, float]:
    """(reach, last step) of a search of `steps` decisions, in V."""
    return SEARCH_FIRST_V * (2 - 2.0 ** (1 - steps)), SEARCH_FIRST_V * 2.0 ** (1 - steps)

# the input that sets the previous decision's outcome (H4)
PREVIOUS_V = 0.010

LSB_V = VDD_V / 256
HALF_LSB_V = LSB_V / 2
SMALL_V = 1e-4


class BenchError(RuntimeError):
    """The testbench could not be written, run or read."""


@dataclass(frozen=True)
class Cycle:
    cm: float                 # input common mode (V)
    vd: float | None = None   # fixed differential input (V); None: the accumulator's, plus `add`
    step: float = 0.0         # accumulator step after this decision (V)
    dln: float = 0.0          # threshold shift of the P-side latch nfet (sens decks only)
    dlp: float = 0.0          # threshold shift of the P-side latch pfet (sens decks only)
    add: float = 0.0          # added to the accumulator's input (V), for a ramp around a search's result


@dataclass
class Program:
    """Cycles, and which of them end a search or are timed."""
    cycles: list[Cycle] = field(default_factory=list)
    searches: dict[str, int] = field(default_factory=dict)   # name -> index of its last cycle
    timed: dict[str, int] = field(default_factory=dict)      # name -> cycle index
    steps: dict[str, int] = field(default_factory=dict)      # search name -> its decisions

    def add(self, cycle: Cycle) -> int:
        self.cycles.append(cycle)
        return len(self.cycles) - 1

    def search(self, name: str, cm: float, previous: tuple[float, float] | None = None,
               dln: float = 0.0, dlp: float = 0.0, steps: int = SEARCH_STEPS) -> None:
        """A search of `steps` decisions at `cm`; with `previous` = (common mode, differential
        input), every search decision follows a decision with that input, as in a conversion."""
        if name in self.searches:
            raise BenchError(f"search {name} written twice")
        if isinstance(steps, bool) or not isinstance(steps, int) or steps < 1:
            raise BenchError(f"search {name}: {steps!r} is no count of decisions")
        last = -1
        for k in range(steps):
            if previous is not None:
                self.add(Cycle(previous[0], previous[1], 0.0, dln, dlp))
            last = self.add(Cycle(cm, None, SEARCH_FIRST_V * 2.0 ** (-k), dln, dlp))
        self.searches[name] = last
        self.steps[name] = steps

    def ramp(self, name: str, cm: float, values: list[float]) -> None:
        """Decisions at the accumulator's value plus each of `values`, the accumulator held."""
        for i, v in enumerate(values):
            key = f"{name}{i}"
            if key in self.timed:
                raise BenchError(f"ramp cycle {key} written twice")
            self.timed[key] = self.add(Cycle(cm, None, 0.0, add=v))

    def timed_cycle(self, name: str, cm: float, vd: float) -> None:
        if name in self.timed:
            raise BenchError(f"timed cycle {name} written twice")
        self.timed[name] = self.add(Cycle(cm, vd))


def _pwl(values: list[float], period: float) -> str:
    """PWL text: each value from the start of its cycle, ramped over T_INPUT."""
    points = [(0.0, values[0])]
    for i in range(1, len(values)):
        if values[i] != values[i - 1]:
            points += [(i * period, values[i - 1]), (i * period + T_INPUT, values[i])]
    points.append((len(values) * period, values[-1]))
    return " ".join(f"{t:.6g} {v:.9g}" for t, v in points)


def period(timing: Timing = STUDY) -> float:
    return timing.period_s


def deck(sizing: netlist.Sizing, program: Program, header: str, sens: bool = False,
         subckt_text: str | None = None, timing: Timing = STUDY) -> str:
    """The testbench deck; it writes waves.txt (time, CLK, CMPP, CMPN, acc, supply currents)."""
    if not program.cycles:
        raise BenchError("the program has no cycles")
    if not sens and any(c.dln or c.dlp for c in program.cycles):
        raise BenchError("threshold shifts need a sens deck")
    t = timing.period_s
    n = len(program.cycles)
    cms = [c.cm for c in program.cycles]
    sel = [1.0 if c.vd is None else 0.0 for c in program.cycles]
    force = [c.add if c.vd is None else c.vd for c in program.cycles]
    amp = [c.step for c in program.cycles]
    win_on, win_off = timing.window_s
    stop = n * t
    body = subckt_text if subckt_text is not None else netlist.subckt(sizing, name="strongarm_sens" if sens else "strongarm", sens=sens)
    x = "XC CLK INP INN CMPP CMPN VDDC 0" + (" DLN DLP" if sens else "") + (" strongarm_sens" if sens else " strongarm")
    lines = [
        "* comparator testbench (gimcap.comparator.bench)",
        header.rstrip(),
        body.rstrip(),
        "VDDC VDDC 0 1.8",
        "VDDK VDDK 0 1.8",
        # clock: an ideal pulse, high while resetting, through a clock inverter
        f"VCKI CKI 0 PULSE(0 1.8 0 {T_EDGE:.4g} {T_EDGE:.4g} {timing.reset_s - T_EDGE:.6g} {t:.6g})",
        "XKN1 CLK CKI 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15",
        "XKN2 CLK CKI 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15",
        "XKP1 CLK CKI VDDK VDDK sky130_fd_pr__pfet_01v8 w=2 l=0.15",
        "XKP2 CLK CKI VDDK VDDK sky130_fd_pr__pfet_01v8 w=2 l=0.15",
        # cycle program
        f"VCM CM 0 PWL({_pwl(cms, t)})",
        f"VSEL SEL 0 PWL({_pwl(sel, t)})",
        f"VFRC FRC 0 PWL({_pwl(force, t)})",
        f"VAMP AMP 0 PWL({_pwl(amp, t)})",
        f"VWIN WIN 0 PULSE(0 1 {t - win_on:.6g} {T_EDGE:.4g} {T_EDGE:.4g} {win_on - win_off - 2 * T_EDGE:.6g} {t:.6g})",
        "BVD VD 0 V = v(sel)*v(acc) + v(frc)",
        "BINP INP 0 V = v(cm) + v(vd)/2",
        "BINN INN 0 V = v(cm) - v(vd)/2",
        # accumulator: 1 pF; the current over one window moves it by amp
        "CACC ACC 0 1p",
        "RACC ACC 0 1e12",
        f"BACC 0 ACC I = -1e-12 * v(amp) * v(win) / {win_on - win_off - T_EDGE:.6g} * tanh((v(cmpp) - v(cmpn)) / 0.2)",
        f"CLP CMPP 0 {C_LOAD_F:.3g}",
        f"CLN CMPN 0 {C_LOAD_F:.3g}",
    ]
    if sens:
        lines += [f"VDLN DLN 0 PWL({_pwl([c.dln for c in program.cycles], t)})",
                  f"VDLP DLP 0 PWL({_pwl([c.dlp for c in program.cycles], t)})"]
    lines += [
        "X" + x[1:],
        ".control",
        f"tran {T_STEP:.4g} {stop:.6g}",
        "wrdata waves.txt v(clk) v(cmpp) v(cmpn) v(acc) i(vddc) i(vddk)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ---- reading ---------------------------------------------------------------

COLUMNS = ("clk", "cmpp", "cmpn", "acc", "iddc", "iddk")


def read_waves(path: Path, columns: tuple[str, ...] = COLUMNS) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    """wrdata of the deck: time and one array a column; a missing, short or garbled file fails."""
    try:
        time, waves = read_wrdata(path, columns)
    except WaveError as error:
        raise BenchError(str(error)) from None
    if len(time) < 10:
        raise BenchError(f"{path}: {len(time)} time points; the run is void")
    return time, waves


def value_at(time: np.ndarray, wave: np.ndarray, at: float) -> float:
    if at < time[0] or at > time[-1]:
        raise BenchError(f"{at:.4g} s is outside the run (to {time[-1]:.4g} s)")
    return float(np.interp(at, time, wave))


def first_rise(time: np.ndarray, wave: np.ndarray, level: float, start: float, stop: float) -> float | None:
    """First time in [start, stop] at which `wave` rises through `level`, by linear
    interpolation; None when it does not."""
    i0, i1 = np.searchsorted(time, start), np.searchsorted(time, stop)
    seg_t, seg_v = time[max(i0 - 1, 0):i1 + 1], wave[max(i0 - 1, 0):i1 + 1]
    above = seg_v >= level
    for j in range(1, len(seg_v)):
        if above[j] and not above[j - 1] and seg_t[j] >= start:
            t0, t1, v0, v1 = seg_t[j - 1], seg_t[j], seg_v[j - 1], seg_v[j]
            return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return None


def integral(time: np.ndarray, wave: np.ndarray, start: float, stop: float) -> float:
    """Trapezoidal integral of `wave` over [start, stop], ends interpolated."""
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.concatenate([[np.interp(start, time, wave)], wave[inside], [np.interp(stop, time, wave)]])
    return float(np.sum((t[1:] - t[:-1]) * (v[1:] + v[:-1]) / 2))


@dataclass
class Result:
    offsets_v: dict[str, float]
    decision_s: dict[str, float]   # inf: no decision within T_EVAL
    energy_j: dict[str, float]     # one decision: evaluation and the next reset, clock inverter included


def measure(time: np.ndarray, waves: dict[str, np.ndarray], program: Program, timing: Timing = STUDY) -> Result:
    t = timing.period_s
    offsets = {}
    for name, i in program.searches.items():
        # the accumulator after the search's last window: the trip point
        offsets[name] = value_at(time, waves["acc"], (i + 1) * t - timing.window_s[1] / 2)
        # a trip point at the reach is not found: the search ran out of range
        reach, last = search_reach(program.steps.get(name, SEARCH_STEPS))
        if abs(offsets[name]) >= reach - last:
            raise BenchError(f"search {name} ended at {offsets[name] * 1e3:.2f} mV, at its reach of "
                             f"+-{reach * 1e3:.1f} mV")
    decisions, energies = {}, {}
    for name, i in program.timed.items():
        start = i * t + timing.reset_s
        clk = first_rise(time, waves["clk"], VDD_V / 2, start - timing.reset_s / 2, start + timing.eval_s / 2)
        if clk is None:
            raise BenchError(f"cycle {name}: CLK does not rise")
        # decided once one output leads the other by VDD/2: both outputs rising
        # together is no decision
        apart = np.abs(waves["cmpp"] - waves["cmpn"])
        out = first_rise(time, apart, VDD_V / 2, clk, (i + 1) * t)
        decisions[name] = math.inf if out is None else out - clk
        if i + 1 < len(program.cycles):
            charge = integral(time, -(waves["iddc"] + waves["iddk"]), start, start + t)
            energies[name] = VDD_V * charge
    return Result(offsets, decisions, energies)


def run(sizing: netlist.Sizing, program: Program, header: str, run_dir: Path | str, *,
        sens: bool = False, seed: int = 1, subckt_text: str | None = None, timing: Timing = STUDY) -> Result:
    run_dir = Path(run_dir)
    spice.run(deck(sizing, program, header, sens=sens, subckt_text=subckt_text, timing=timing), run_dir, seed=seed)
    time, waves = read_waves(run_dir / "waves.txt")
    return measure(time, waves, program, timing)


# ---- corners ---------------------------------------------------------------

def corner(config: Path | str, name: str, mismatch: bool = False) -> str:
    """Model header of a corner of a signoff config; with `mismatch`, its _mm section."""
    data = tomllib.loads(Path(config).read_text())
    for entry in data.get("corner", []):
        if entry.get("name") == name:
            if float(entry.get("vdd", VDD_V)) != VDD_V:
                raise BenchError(f"corner {name}: supply {entry['vdd']} V; this bench runs at {VDD_V} V")
            section = entry["process"] + ("_mm" if mismatch else "")
            return spice.header(section, float(entry["temp"]), entry.get("res", "typ"), entry.get("cap", "typ"))
    raise BenchError(f"{config} has no corner {name}")


def signs(time: np.ndarray, waves: dict[str, np.ndarray], program: Program,
          timing: Timing = STUDY) -> dict[str, int]:
    """Sign of each timed decision at the end of its evaluation: +1 CMPP high, -1 CMPN high, 0 neither."""
    t = timing.period_s
    out = {}
    for name, i in program.timed.items():
        at = (i + 1) * t - timing.window_s[1]
        d = value_at(time, waves["cmpp"], at) - value_at(time, waves["cmpn"], at)
        out[name] = 0 if abs(d) < VDD_V / 2 else (1 if d > 0 else -1)
    return out


def clean(time: np.ndarray, waves: dict[str, np.ndarray], program: Program,
          timing: Timing = STUDY) -> dict[str, bool]:
    """Whether each timed decision is one-hot: one output passes VDD/2 and the other stays
    below VDD/2 for the whole evaluation, so that CMPP xor CMPN never shows the wrong way."""
    t = timing.period_s
    out = {}
    for name, i in program.timed.items():
        start, stop = i * t + timing.reset_s, (i + 1) * t - timing.window_s[1]
        inside = (time >= start) & (time <= stop)
        high = {c: float(np.max(waves[c][inside])) for c in ("cmpp", "cmpn")}
        winner = max(high, key=high.get)
        loser = "cmpn" if winner == "cmpp" else "cmpp"
        out[name] = high[winner] >= VDD_V / 2 and high[loser] < VDD_V / 2
    return out
