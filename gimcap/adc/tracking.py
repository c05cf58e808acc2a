# ----------------------------------------------------------------------------
# tracking.py: held samples of the tracking testbench, SNDR and SFDR
# ----------------------------------------------------------------------------

from __future__ import annotations

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from .. import waves as wavefile
from ..waves import falling_edges, rising_edges  # noqa: F401  (read here by the ADC's benches)

SAMPLES     = 64     # coherent record
SIGNAL_BIN  = 31     # input at 31/64 of the sample rate
HOLD_NS     = 5.0    # held value read this long after CLK falls
COLUMNS     = ("vinp", "vinn", "topp", "topn", "ck")
GAIN_LIMITS = (0.9, 1.02)  # held over ideal fundamental; outside it the run is void


# The waveform data can't give a record of held samples. It is the wave reader's
# own error, so that a missing or garbled file and a short record are caught alike.
TrackingError = wavefile.WaveError


# ---- waveform data ---------------------------------------------------------

def read_wrdata(path: Path | str, columns: tuple[str, ...] = COLUMNS) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    """Time and named columns of an ngspice wrdata file (time, value pairs), the tracking
    testbench's columns by default."""
    return wavefile.read_wrdata(path, columns)


# ---- record ----------------------------------------------------------------

def held_record(time: np.ndarray, waves: dict[str, np.ndarray], hold_ns: float = HOLD_NS,
                samples: int = SAMPLES) -> dict[str, np.ndarray]:
    """Ideal and held differential samples, the first conversion discarded."""
    edges = falling_edges(time, waves["ck"])
    if len(edges) < samples + 1:
        raise TrackingError(f"{len(edges)} falling clock edges, {samples + 1} needed")
    instants = edges[1:samples + 1]
    read_at = instants + hold_ns * 1e-9
    if read_at[-1] > time[-1]:
        raise TrackingError(f"the transient ends before the last held value at {read_at[-1] * 1e9:.1f} ns")

    def at(name: str, t: np.ndarray) -> np.ndarray:
        return np.interp(t, time, waves[name])

    return {"t_s": instants,
            "ideal_v": at("vinp", instants) - at("vinn", instants),
            "held_v": at("topp", read_at) - at("topn", read_at),
            "held_p_v": at("topp", read_at),
            "held_n_v": at("topn", read_at)}


def spectrum_db(x: np.ndarray, signal_bin: int = SIGNAL_BIN) -> dict[str, float]:
    """SNDR and SFDR of a coherent record, DC left out."""
    if len(x) < 2 * signal_bin + 1:
        raise TrackingError(f"{len(x)} samples hold no bin {signal_bin}")
    power = np.abs(np.fft.rfft(x)) ** 2
    power[0] = 0.0
    signal = power[signal_bin]
    rest = np.delete(power, [0, signal_bin])
    if signal <= 0:
        raise TrackingError("no signal in the record")
    noise = rest.sum()
    spur = rest.max()
    return {"sndr_db": math.inf if noise == 0 else 10 * math.log10(signal / noise),
            "sfdr_db": math.inf if spur == 0 else 10 * math.log10(signal / spur),
            "fundamental_v": 2 * math.sqrt(signal) / len(x)}


def analyse(path: Path | str, hold_ns: float = HOLD_NS) -> tuple[dict[str, float], dict[str, np.ndarray]]:
    time, waves = read_wrdata(path)
    record = held_record(time, waves, hold_ns)
    held = spectrum_db(record["held_v"])
    ideal = spectrum_db(record["ideal_v"])
    gain = held["fundamental_v"] / ideal["fundamental_v"]
    if not GAIN_LIMITS[0] <= gain <= GAIN_LIMITS[1]:
        raise TrackingError(f"held fundamental is {gain:.3f} of the ideal one, outside "
                            f"{GAIN_LIMITS[0]} to {GAIN_LIMITS[1]}: the switch does not track")
    figures = {"sndr_db": held["sndr_db"], "sfdr_db": held["sfdr_db"], "gain": gain}
    return figures, record


def write_held(path: Path | str, record: dict[str, np.ndarray]) -> None:
    """The held voltages, one sample a line, for the adc testbench."""
    lines = ["# index t_ns ideal_v held_v held_p_v held_n_v"]
    for k in range(len(record["t_s"])):
        lines.append(f"{k} {record['t_s'][k] * 1e9:.4f} {record['ideal_v'][k]:.6f} {record['held_v'][k]:.6f} "
                     f"{record['held_p_v'][k]:.6f} {record['held_n_v'][k]:.6f}")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m gimcap.adc.tracking",
                                     description="SNDR and SFDR of the tracking testbench's held samples.")
    parser.add_argument("run_dir", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="folder holding tracking.txt (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    run_dir = Path(args.run_dir)
    try:
        figures, record = analyse(run_dir / "tracking.txt")
    except TrackingError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    write_held(run_dir / "held.txt", record)
    print(f"sndr_db = {figures['sndr_db']:.3f}")
    print(f"sfdr_db = {figures['sfdr_db']:.3f}")
    print(f"gain = {figures['gain']:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
