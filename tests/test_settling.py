# ----------------------------------------------------------------------------
# test_settling.py: top-plate settling time of each reference group
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from gimcap.adc import settling


def write_waves(path, taus_ns, steps_v=None, window_ns=4.9):
    """Top plate stepping up by an exponential after each group's input falls, 10 ns apart."""
    groups = settling.GROUPS
    steps_v = steps_v or [0.225] * len(groups)
    t = np.arange(0, 140e-9, 5e-12)
    top = np.full_like(t, 0.9)
    drives = []
    for k, g in enumerate(groups):
        fired = 15e-9 + 10e-9 * k
        d = np.where((t >= fired) & (t < fired + 5e-9), 0.0, 1.8)
        drives.append(d)
        on = (t >= fired) & (t < fired + 5e-9)
        top[on] += steps_v[k] * (1 - np.exp(-(t[on] - fired) / (taus_ns[k] * 1e-9)))
    columns = [top] + drives
    rows = [" ".join(f"{t[i]:.6e} {c[i]:.9e}" for c in columns) for i in range(len(t))]
    path.write_text("\n".join(rows) + "\n")
    return path


def test_exponential_settles_at_its_hand_calculated_time(tmp_path):
    taus = [0.2] * 12
    times = settling.analyse(write_waves(tmp_path / "s.txt", taus))
    band = 0.25 * 2 * 1.8 / 256
    # by hand: tau ln(step / band), the final value taken 4.9 ns after the edge
    final_error = 0.225 * math.exp(-4.9 / 0.2)
    expected = 0.2 * math.log(0.225 / (band + final_error))
    assert times["u1"] == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("slow", [0, 11])
def test_slowest_group_is_found_in_either_place(tmp_path, slow, capsys):
    taus = [0.2] * 12
    taus[slow] = 0.4
    write_waves(tmp_path / "settling.txt", taus)
    assert settling.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    worst = [line for line in out.splitlines() if line.startswith("settle_max_ns")][0]
    name = settling.GROUPS[slow]
    mine = [line for line in out.splitlines() if line.startswith(f"settle_{name}_ns")][0]
    assert worst.split("=")[1] == mine.split("=")[1]


def test_a_group_still_moving_at_the_window_end_fails(tmp_path):
    taus = [0.2] * 12
    taus[3] = 2.0
    with pytest.raises(settling.SettlingError, match="still moving"):
        settling.analyse(write_waves(tmp_path / "s.txt", taus))


def test_missing_or_garbled_data_fails(tmp_path):
    with pytest.raises(settling.SettlingError, match="missing"):
        settling.analyse(tmp_path / "none.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text(" ".join(["0"] * 26) + "\n" + " ".join(["x"] * 26) + "\n")
    with pytest.raises(settling.SettlingError, match="unparsed"):
        settling.analyse(bad)
    assert settling.main([str(tmp_path)]) == 1
