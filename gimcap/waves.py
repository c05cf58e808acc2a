# ----------------------------------------------------------------------------
# waves.py: ngspice wrdata files and the edges of their waves
# ----------------------------------------------------------------------------

from __future__ import annotations

from pathlib import Path

import numpy as np


class WaveError(RuntimeError):
    """The waveform data is missing, garbled or holds no transient."""


def read_wrdata(path: Path | str, columns: tuple[str, ...]) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    """Time and named columns of an ngspice wrdata file (time, value pairs)."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"waveform data missing: {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise WaveError(f"{path}:{number}: unparsed line {line[:60]!r}") from None
        if len(values) != 2 * len(columns):
            raise WaveError(f"{path}:{number}: {len(values)} numbers, {2 * len(columns)} expected "
                                f"for {', '.join(columns)}")
        rows.append(values)
    if len(rows) < 2:
        raise WaveError(f"{path} holds no transient")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path} holds a value that is not a number")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveError(f"{path}: time runs backwards")
    return time, {name: data[:, 2 * i + 1] for i, name in enumerate(columns)}


def falling_edges(time: np.ndarray, clock: np.ndarray) -> np.ndarray:
    """Instants where the clock falls through half its high level."""
    level = (np.max(clock) + np.min(clock)) / 2
    above = clock > level
    index = np.where(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = clock[index], clock[index + 1]
    return t0 + (v0 - level) * (t1 - t0) / (v0 - v1)


def rising_edges(time: np.ndarray, wave: np.ndarray, level: float) -> np.ndarray:
    """Instants where a wave rises through `level`."""
    above = wave > level
    index = np.where(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
