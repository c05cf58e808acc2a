# ----------------------------------------------------------------------------
# loop.py: large-signal SAR loop on a corner table
# ----------------------------------------------------------------------------

from __future__ import annotations

import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import transitions as linear

DECISIONS   = 8
STEPS       = 7
TABLE_KIND  = "gimcap corner table"
TABLE_PARTS = ("plates", "weights_ff", "moves", "hold", "kickback", "offsets_mv", "full_scale_v", "sine")
GRID_STEP_V = 1e-3     # the charge functions' grid
GRID_PAD_V  = 0.4      # the grid runs this far past the measured voltages, extrapolated linearly
MOVE_ROUNDS = 5        # fixed-point rounds of the two plates' charge equations
BISECTIONS  = 40


class TableError(RuntimeError):
    """A corner table is missing, garbled or incomplete."""


# ---- table -------------------------------------------------------------------

def _numbers(value, name: str, path: Path, length: int | None = None) -> np.ndarray:
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise TableError(f"{path}: {name} is not a list of numbers") from None
    if array.ndim != 1 or (length is not None and len(array) != length) or not np.all(np.isfinite(array)):
        raise TableError(f"{path}: {name} must hold {length or 'some'} finite numbers")
    return array


def _part(data: dict, key: str, path: Path):
    if key not in data:
        raise TableError(f"{path}: no {key}")
    return data[key]


@dataclass
class Table:
    """The large-signal inputs of the loop at one corner, as `make tables` writes them."""
    path: Path
    corner: str
    vdd_v: float
    plate_v: np.ndarray           # grid of the top plates' capacitance
    c_p_ff: np.ndarray
    c_n_ff: np.ndarray
    c_pn_ff: float
    weights_ff: dict              # side fired -> 7 x (to P, to N), charge per volt of swing
    moves: dict                   # bit -> 7 x (side, swing in V)
    hold_vin_v: np.ndarray
    hold: dict                    # first_p_v, first_n_v, final_p_v, final_n_v
    feedthrough: tuple[float, float]   # each plate's share of its own input's movement while held
    decision_ns: np.ndarray       # CKC rising at each decision, after CLK falls
    kick_a_v: np.ndarray          # differential residue s (a + b |vd|), s the decision's sign
    kick_b: np.ndarray
    kick_cm_v: np.ndarray
    offsets_v: np.ndarray
    full_scale_v: float
    sine: dict

    @classmethod
    def read(cls, path: Path | str) -> "Table":
        path = Path(path)
        if not path.is_file():
            raise TableError(f"corner table missing: {path} (make tables writes it)")
        try:
            data = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise TableError(f"{path}: unreadable ({error})") from None
        if not isinstance(data, dict) or data.get("kind") != TABLE_KIND:
            raise TableError(f"{path}: not a {TABLE_KIND}")
        for key in TABLE_PARTS:
            _part(data, key, path)
        try:
            plates, hold, kick, sine = data["plates"], data["hold"], data["kickback"], data["sine"]
            grid = _numbers(plates["v_v"], "plates.v_v", path)
            if len(grid) < 3 or np.any(np.diff(grid) <= 0):
                raise TableError(f"{path}: plates.v_v must rise through three or more voltages")
            weights = {}
            for side in ("P", "N"):
                rows = np.asarray(data["weights_ff"][side], dtype=float)
                if rows.shape != (STEPS, 2) or not np.all(np.isfinite(rows)):
                    raise TableError(f"{path}: weights_ff.{side} must hold {STEPS} pairs")
                weights[side] = rows
            moves = {}
            for bit in ("0", "1"):
                rows = data["moves"][bit]
                if (len(rows) != STEPS or any(r[0] not in ("P", "N") for r in rows)
                        or not all(isinstance(r[1], (int, float)) and math.isfinite(r[1]) for r in rows)):
                    raise TableError(f"{path}: moves.{bit} must hold {STEPS} (side, swing) pairs")
                moves[int(bit)] = [(r[0], float(r[1])) for r in rows]
            vin = _numbers(hold["vin_v"], "hold.vin_v", path)
            if len(vin) < 3 or np.any(np.diff(vin) <= 0):
                raise TableError(f"{path}: hold.vin_v must rise through three or more levels")
            held = {k: _numbers(hold[k], f"hold.{k}", path, len(vin))
                    for k in ("first_p_v", "first_n_v", "final_p_v", "final_n_v")}
            feed = (float(hold["feedthrough_p"]), float(hold["feedthrough_n"]))
            if not all(math.isfinite(f) and abs(f) < 0.1 for f in feed):
                raise TableError(f"{path}: hold.feedthrough_p and _n must be finite shares under 0.1")
            sine_numbers = {k: _numbers(sine[k], f"sine.{k}", path) for k in ("ideal_v", "final_p_v", "final_n_v", "t_s")}
            if len({len(v) for v in sine_numbers.values()}) != 1:
                raise TableError(f"{path}: the sine's lists differ in length")
            sine_numbers.update({k: float(sine[k]) for k in ("amplitude_v", "frequency_hz", "hold_ns")})
            table = cls(
                path=path, corner=str(data["corner"]), vdd_v=float(data["vdd_v"]),
                plate_v=grid,
                c_p_ff=_numbers(plates["c_p_ff"], "plates.c_p_ff", path, len(grid)),
                c_n_ff=_numbers(plates["c_n_ff"], "plates.c_n_ff", path, len(grid)),
                c_pn_ff=float(np.mean(_numbers(plates["c_pn_ff"], "plates.c_pn_ff", path, len(grid)))),
                weights_ff=weights, moves=moves, hold_vin_v=vin, hold=held, feedthrough=feed,
                decision_ns=_numbers(kick["decision_ns"], "kickback.decision_ns", path, DECISIONS),
                kick_a_v=_numbers(kick["a_mv"], "kickback.a_mv", path, STEPS) * 1e-3,
                kick_b=_numbers(kick["b_mv_v"], "kickback.b_mv_v", path, STEPS) * 1e-3,
                kick_cm_v=_numbers(kick["cm_mv"], "kickback.cm_mv", path, STEPS) * 1e-3,
                offsets_v=_numbers(data["offsets_mv"], "offsets_mv", path, DECISIONS) * 1e-3,
                full_scale_v=float(data["full_scale_v"]),
                sine=sine_numbers)
        except (KeyError, TypeError, IndexError, ValueError) as error:
            if isinstance(error, TableError):
                raise
            raise TableError(f"{path}: garbled ({error!r})") from None
        if np.any(table.c_p_ff <= 0) or np.any(table.c_n_ff <= 0):
            raise TableError(f"{path}: a top plate's capacitance is not positive")
        if not 0 < table.full_scale_v < 2 * table.vdd_v:
            raise TableError(f"{path}: full_scale_v {table.full_scale_v} is outside the supply's range")
        return table


def table_path(folder: Path | str, corner: str) -> Path:
    return Path(folder) / f"{corner}.json"


# ---- charge --------------------------------------------------------------------

class Plates:
    """Each top plate's charge against its voltage, from its small-signal capacitance."""

    def __init__(self, table: Table):
        self.c_pn_ff = table.c_pn_ff
        v = table.plate_v
        self.grid = np.arange(v[0] - GRID_PAD_V, v[-1] + GRID_PAD_V + GRID_STEP_V / 2, GRID_STEP_V)
        self.charge = {"P": self._integral(v, table.c_p_ff), "N": self._integral(v, table.c_n_ff)}

    def _integral(self, v: np.ndarray, c: np.ndarray) -> np.ndarray:
        inside = np.interp(self.grid, v, c)
        low, high = self.grid < v[0], self.grid > v[-1]
        inside[low] = c[0] + (c[1] - c[0]) / (v[1] - v[0]) * (self.grid[low] - v[0])
        inside[high] = c[-1] + (c[-1] - c[-2]) / (v[-1] - v[-2]) * (self.grid[high] - v[-1])
        return np.concatenate([[0.0], np.cumsum((inside[1:] + inside[:-1]) / 2 * np.diff(self.grid))])

    def q(self, side: str, v):
        return np.interp(v, self.grid, self.charge[side])

    def v(self, side: str, q):
        charge = self.charge[side]
        if np.any(np.asarray(q) <= charge[0]) or np.any(np.asarray(q) >= charge[-1]):
            raise TableError(f"a top plate leaves the table's range, {self.grid[0]:.2f} to {self.grid[-1]:.2f} V")
        return np.interp(q, charge, self.grid)

    def move(self, vp, vn, qp, qn):
        """The plates after charges qp and qn (fF V) are pushed onto them through their groups."""
        new_p, new_n = vp, vn
        base_p, base_n = self.q("P", vp), self.q("N", vn)
        for _ in range(MOVE_ROUNDS):
            new_p = self.v("P", base_p + qp + self.c_pn_ff * (new_n - vn))
            new_n = self.v("N", base_n + qn + self.c_pn_ff * (new_p - vp))
        return new_p, new_n

    def weights(self, before: tuple[float, float], after: tuple[float, float], swing_v: float) -> tuple[float, float]:
        """Charge a volt of bottom-plate swing pushed onto each plate, from a step's two states."""
        wp = (self.q("P", after[0]) - self.q("P", before[0]) - self.c_pn_ff * (after[1] - before[1])) / swing_v
        wn = (self.q("N", after[1]) - self.q("N", before[1]) - self.c_pn_ff * (after[0] - before[0])) / swing_v
        return float(wp), float(wn)


# ---- loop ----------------------------------------------------------------------

class Loop:
    """The SAR loop of sar8 on a corner table, without mismatch or noise."""

    def __init__(self, table: Table, kickback: bool = True, hold: bool = True, plates: bool = True):
        self.table = table
        self.kickback, self.use_hold = kickback, hold
        if not plates:
            flat = dict(vars(table))
            mean_p, mean_n = float(np.mean(table.c_p_ff)), float(np.mean(table.c_n_ff))
            flat["c_p_ff"], flat["c_n_ff"] = np.full_like(table.c_p_ff, mean_p), np.full_like(table.c_n_ff, mean_n)
            self.plates = Plates(Table(**flat))
        else:
            self.plates = Plates(table)

    def held(self, vin_v):
        """TOPP and TOPN at decision 1 and once the switches have opened, for DC inputs."""
        h, x = self.table.hold, self.table.hold_vin_v
        vin = np.asarray(vin_v, dtype=float)
        cm = self.table.vdd_v / 2

        # interpolate each plate's departure from the ideal level, which is smooth
        def plate(key: str, sign: float):
            return cm + sign * vin / 2 + np.interp(vin, x, h[key] - (cm + sign * x / 2))

        first = (plate("first_p_v", 1), plate("first_n_v", -1))
        final = (plate("final_p_v", 1), plate("final_n_v", -1)) if self.use_hold else first
        return first, final

    def bits(self, first, final, feed=None) -> np.ndarray:
        """Decisions 1 to 8 (1: TOPP higher) of held plates, each a pair of arrays; feed[k] adds
        to each plate at decision k+1 what the input's movement since the hold put there."""
        return self._run(first, final, feed)[0]

    def trace(self, first, final, feed=None) -> tuple[np.ndarray, list[tuple[np.ndarray, np.ndarray]]]:
        """The decisions and both plates at each decision, as the comparator sees them."""
        return self._run(first, final, feed)

    def _run(self, first, final, feed=None):
        t = self.table
        vp, vn = (np.asarray(a, dtype=float) for a in first)
        out, states = [], []
        for k in range(1, DECISIONS + 1):
            seen_p, seen_n = (vp, vn) if feed is None else (vp + feed[k - 1][0], vn + feed[k - 1][1])
            states.append((seen_p, seen_n))
            vd = seen_p - seen_n
            bit = (vd - t.offsets_v[k - 1]) > 0
            out.append(bit)
            if k == 1:
                vp, vn = (np.asarray(a, dtype=float) for a in final)
            if k > STEPS:
                break
            qp, qn = np.zeros_like(vp), np.zeros_like(vn)
            for value in (0, 1):
                side, swing = t.moves[value][k - 1]
                wp, wn = t.weights_ff[side][k - 1]
                chosen = bit == bool(value)
                qp = np.where(chosen, wp * swing, qp)
                qn = np.where(chosen, wn * swing, qn)
            vp, vn = self.plates.move(vp, vn, qp, qn)
            if self.kickback:
                sign = np.where(bit, 1.0, -1.0)
                diff = sign * (t.kick_a_v[k - 1] + t.kick_b[k - 1] * np.abs(vd))
                vp = vp + t.kick_cm_v[k - 1] + diff / 2
                vn = vn + t.kick_cm_v[k - 1] - diff / 2
        return np.array(out, dtype=int), states

    def codes_held(self, first, final, feed=None) -> np.ndarray:
        bits = self.bits(first, final, feed)
        return np.sum(bits * (2 ** np.arange(DECISIONS - 1, -1, -1))[:, None], axis=0)

    def sine_codes(self) -> np.ndarray:
        """Codes of the table's held sine samples, the open switches passing on the input's
        movement between the hold reading and each decision."""
        t, s = self.table, self.table.sine
        final = (s["final_p_v"], s["final_n_v"])
        drift = self.held_drift(s["final_p_v"] - s["final_n_v"])
        first = (final[0] - drift[0], final[1] - drift[1]) if self.use_hold else final
        omega = 2 * np.pi * s["frequency_hz"]
        read = s["t_s"] + s["hold_ns"] * 1e-9
        feed = []
        for k in range(DECISIONS):
            at = s["t_s"] + t.decision_ns[k] * 1e-9
            moved = s["amplitude_v"] / 2 * (np.sin(omega * at) - np.sin(omega * read))
            feed.append((t.feedthrough[0] * moved, -t.feedthrough[1] * moved))
        return self.codes_held(first, final, feed)

    def held_drift(self, vd_v):
        """How far each plate moves from decision 1's instant to the end of the hold, for a DC
        input that holds the plates vd_v apart."""
        h = self.table.hold
        x = h["final_p_v"] - h["final_n_v"]
        order = np.argsort(x)
        return (np.interp(vd_v, x[order], (h["final_p_v"] - h["first_p_v"])[order]),
                np.interp(vd_v, x[order], (h["final_n_v"] - h["first_n_v"])[order]))

    def codes(self, vin_v) -> np.ndarray:
        """Codes of DC differential inputs (V)."""
        first, final = self.held(vin_v)
        return self.codes_held(first, final)

    def levels(self, iterations: int = BISECTIONS) -> np.ndarray:
        """The 255 DC transition levels (V); one outside the input range is -inf or +inf."""
        span = self.table.vdd_v
        c = np.arange(1, linear.N_TRANSITIONS + 1)
        low, high = np.full(c.shape, -span), np.full(c.shape, span)
        below = self.codes(low) >= c
        above = self.codes(high) < c
        for _ in range(iterations):
            mid = (low + high) / 2
            reached = self.codes(mid) >= c
            high, low = np.where(reached, mid, high), np.where(reached, low, mid)
        out = (low + high) / 2
        out[below], out[above] = -np.inf, np.inf
        return out

    def held_levels(self, iterations: int = BISECTIONS) -> np.ndarray:
        """The 255 transition levels of the held differential voltage, both plates about the
        hold table's common mode, the hold table's drift left out."""
        cm = float(np.mean(np.concatenate([self.table.hold["final_p_v"], self.table.hold["final_n_v"]])))
        span = self.table.vdd_v
        c = np.arange(1, linear.N_TRANSITIONS + 1)
        low, high = np.full(c.shape, -span), np.full(c.shape, span)

        def codes(vd):
            plates = (cm + vd / 2, cm - vd / 2)
            return self.codes_held(plates, plates)

        for _ in range(iterations):
            mid = (low + high) / 2
            reached = codes(mid) >= c
            high, low = np.where(reached, mid, high), np.where(reached, low, mid)
        return (low + high) / 2


def sine_spectrum(table: Table, codes: np.ndarray) -> dict[str, float]:
    """SNDR and SFDR of a coherent record of codes."""
    record = np.asarray(codes, dtype=float) - np.mean(codes)
    power = np.abs(np.fft.rfft(record)) ** 2
    power[0] = 0.0
    period_s = float(np.mean(np.diff(table.sine["t_s"])))
    signal_bin = int(round(table.sine["frequency_hz"] * len(record) * period_s))
    signal, rest = power[signal_bin], np.delete(power, [0, signal_bin])
    if signal <= 0:
        raise ValueError("no signal in the record")
    return {"sndr_db": 10 * math.log10(signal / rest.sum()) if rest.sum() else math.inf,
            "sfdr_db": 10 * math.log10(signal / rest.max()) if rest.max() else math.inf}


def linearity(levels_v: np.ndarray) -> dict[str, float]:
    """Largest |DNL| and |INL| (LSB, end-point fit) with their codes."""
    dnl, inl = linear.dnl_inl(levels_v)
    dnl_lsb, dnl_code = linear.largest_dnl(dnl)
    inl_lsb, inl_code = linear.largest_inl(inl)
    return {"dnl_lsb": dnl_lsb, "dnl_code": dnl_code, "inl_lsb": inl_lsb, "inl_code": inl_code,
            "lsb_mv": float((levels_v[-1] - levels_v[0]) / (linear.N_TRANSITIONS - 1) * 1e3)}


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m gimcap.adc.loop",
                                     description="DNL and INL of the large-signal loop on a corner table.")
    parser.add_argument("tables", nargs="+", help="corner tables (build/tables/CORNER.json)")
    args = parser.parse_args(argv)
    try:
        for path in args.tables:
            table = Table.read(path)
            sar = Loop(table)
            figures = linearity(sar.levels())
            spectrum = sine_spectrum(table, sar.sine_codes())
            print(f"{table.corner}: dnl_lsb = {figures['dnl_lsb']:.4f} (code {figures['dnl_code']}), "
                  f"inl_lsb = {figures['inl_lsb']:.4f} (code {figures['inl_code']}), lsb_mv = {figures['lsb_mv']:.4f}, "
                  f"sndr_db = {spectrum['sndr_db']:.2f}, sfdr_db = {spectrum['sfdr_db']:.2f}")
    except (TableError, ValueError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
