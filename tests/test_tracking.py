# ----------------------------------------------------------------------------
# test_tracking.py: held samples, SNDR and SFDR of the tracking testbench
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from gimcap.adc import tracking

TPER = 50e-9
FIN = 31 / 64 / TPER


def write_waves(path, spurs=(), gain=1.0, edges=65, step=0.1e-9):
    """Inputs, top plates that follow them (with harmonics added) and CLK high 10 ns of 50."""
    t = np.arange(0, 3.3e-6, step)
    w = 2 * np.pi * FIN
    vinp = 0.9 + 0.9 * np.sin(w * t)
    vinn = 0.9 - 0.9 * np.sin(w * t)
    error = sum(a * np.sin(k * w * t) for k, a in spurs)
    topp = 0.9 + gain * 0.9 * np.sin(w * t) + error / 2
    topn = 0.9 - gain * 0.9 * np.sin(w * t) - error / 2
    phase = (t - 3e-9) % TPER
    ck = np.where((t >= 3e-9) & (phase < 10e-9) & (t < 3e-9 + edges * TPER), 1.8, 0.0)
    columns = [vinp, vinn, topp, topn, ck]
    rows = [" ".join(f"{t[i]:.6e} {c[i]:.9e}" for c in columns) for i in range(len(t))]
    path.write_text("\n".join(rows) + "\n")
    return path


def test_one_spur_gives_its_own_level(tmp_path):
    # a 3rd harmonic 60 dB under the 1.8 V differential fundamental
    figures, record = tracking.analyse(write_waves(tmp_path / "w.txt", spurs=[(3, 1.8e-3)]))
    assert figures["sfdr_db"] == pytest.approx(60.0, abs=0.05)
    assert figures["sndr_db"] == pytest.approx(60.0, abs=0.05)
    assert len(record["held_v"]) == 64


@pytest.mark.parametrize("spurs", [[(3, 1.8e-3), (5, 0.9e-3)], [(3, 0.9e-3), (5, 1.8e-3)]])
def test_largest_spur_sets_sfdr_in_either_order(tmp_path, spurs):
    figures, _ = tracking.analyse(write_waves(tmp_path / "w.txt", spurs=spurs))
    assert figures["sfdr_db"] == pytest.approx(60.0, abs=0.05)
    # by hand: 10 log10(1.8^2 / (1.8e-3^2 + 0.9e-3^2)) = 59.03 dB
    assert figures["sndr_db"] == pytest.approx(10 * math.log10(1 / 1.25e-6), abs=0.05)


def test_held_value_is_read_after_the_falling_edge(tmp_path):
    time, waves = tracking.read_wrdata(write_waves(tmp_path / "w.txt"))
    record = tracking.held_record(time, waves)
    # second falling edge at 3 + 50 + 10 ns; the first conversion is discarded
    assert record["t_s"][0] == pytest.approx(63e-9, abs=0.1e-9)
    expected = 1.8 * math.sin(2 * math.pi * FIN * (record["t_s"][0] + 5e-9))
    assert record["held_v"][0] == pytest.approx(expected, abs=1e-3)


def test_a_switch_that_does_not_track_voids_the_run(tmp_path):
    with pytest.raises(tracking.TrackingError, match="does not track"):
        tracking.analyse(write_waves(tmp_path / "w.txt", gain=0.5))


def test_too_few_clock_edges_fail(tmp_path):
    with pytest.raises(tracking.TrackingError, match="falling clock edges"):
        tracking.analyse(write_waves(tmp_path / "w.txt", edges=40))


def test_missing_or_garbled_data_fails(tmp_path):
    with pytest.raises(tracking.TrackingError, match="missing"):
        tracking.analyse(tmp_path / "none.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text("0 0 0 0 0 0 0 0 0 0\n1e-9 0 0 nan? 0 0 0 0 0 0\n")
    with pytest.raises(tracking.TrackingError, match="unparsed"):
        tracking.analyse(bad)
    short = tmp_path / "short.txt"
    short.write_text("0 0 0 0\n")
    with pytest.raises(tracking.TrackingError, match="expected"):
        tracking.analyse(short)


def test_main_prints_figures_and_writes_held_voltages(tmp_path, capsys):
    write_waves(tmp_path / "tracking.txt", spurs=[(3, 1.8e-3)])
    assert tracking.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "sndr_db = 60.0" in out and "sfdr_db = 60.0" in out
    held = (tmp_path / "held.txt").read_text().splitlines()
    assert len(held) == 65 and held[0].startswith("#")
    assert tracking.main([str(tmp_path / "nowhere")]) == 1
