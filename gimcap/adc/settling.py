# ----------------------------------------------------------------------------
# settling.py: top-plate settling after each reference switch fires
# ----------------------------------------------------------------------------

from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from .tracking import TrackingError, read_wrdata

GROUPS     = ("u1", "u2", "u3", "u4", "u5", "u6", "u7", "b8", "b4", "b2", "b1", "t")
WINDOW_NS  = 4.9     # fired to the group's reset, less the reset edge
STEADY_NS  = 0.5     # the window's last part, which must lie in the band
BAND_LSB   = 0.25    # of the specification's LSB, 2 VDD / 256


class SettlingError(RuntimeError):
    """The waveform data can't give a settling time."""


def settle_ns(time: np.ndarray, top: np.ndarray, fired_s: float, band_v: float,
              window_ns: float = WINDOW_NS) -> float:
    """Time from `fired_s` until the top plate stays within band_v of its value at the window's end."""
    end = fired_s + window_ns * 1e-9
    if end > time[-1]:
        raise SettlingError(f"the transient ends before {end * 1e9:.2f} ns")
    inside = (time >= fired_s) & (time <= end)
    t, v = time[inside], top[inside]
    final = np.interp(end, time, top)
    out = np.abs(v - final) > band_v
    steady = t >= end - STEADY_NS * 1e-9
    if np.any(out & steady):
        raise SettlingError(f"the top plate is still moving in the last {STEADY_NS} ns of the window "
                            f"after {fired_s * 1e9:.2f} ns")
    if not np.any(out):
        return 0.0
    last = np.where(out)[0][-1]
    # the band's crossing between the last sample outside and the next
    t0, t1 = t[last], t[last + 1]
    e0, e1 = abs(v[last] - final), abs(v[last + 1] - final)
    crossing = t0 + (e0 - band_v) * (t1 - t0) / (e0 - e1) if e0 != e1 else t1
    return (crossing - fired_s) * 1e9


def fired_at(time: np.ndarray, drive: np.ndarray) -> float:
    """The one falling half-swing crossing of a group's input."""
    level = (np.max(drive) + np.min(drive)) / 2
    above = drive > level
    index = np.where(above[:-1] & ~above[1:])[0]
    if len(index) != 1:
        raise SettlingError(f"{len(index)} falling edges of a group input, one expected")
    i = index[0]
    return time[i] + (drive[i] - level) * (time[i + 1] - time[i]) / (drive[i] - drive[i + 1])


def analyse(path: Path | str, groups: tuple[str, ...] = GROUPS) -> dict[str, float]:
    columns = ("topp",) + tuple(f"d_{g}" for g in groups)
    try:
        time, waves = read_wrdata(path, columns)
    except TrackingError as error:
        raise SettlingError(str(error)) from None
    vdd = max(np.max(waves[f"d_{g}"]) for g in groups)
    band = BAND_LSB * 2 * vdd / 256
    out = {}
    for g in groups:
        out[g] = settle_ns(time, waves["topp"], fired_at(time, waves[f"d_{g}"]), band)
    return out


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m gimcap.adc.settling",
                                     description="Settling time of each bottom-plate group.")
    parser.add_argument("run_dir", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="folder holding settling.txt (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        times = analyse(Path(args.run_dir) / "settling.txt")
    except SettlingError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for group, value in times.items():
        print(f"settle_{group}_ns = {value:.4f}")
    worst = max(times, key=times.get)
    print(f"settle_max_ns = {times[worst]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
