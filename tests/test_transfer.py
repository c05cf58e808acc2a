# ----------------------------------------------------------------------------
# test_transfer.py: transition levels by bisection and against the loop
# ----------------------------------------------------------------------------

import copy
import json
from pathlib import Path

import numpy as np
import pytest

from gimcap.adc import loop, standin, transfer
from loop_case import LSB_V, table

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases"
LEVELS = CASES / "transfer_levels.json"


class Found:
    def __init__(self, code, limits=0):
        self.code, self.limits, self.valid8_ns = code, limits, 18.0


def quantiser(at_lsb=0.0, limits_at=None):
    """A binary quantiser of LSB_V whose levels sit at_lsb above (c - 128) LSB."""
    def convert_at(v, n):
        code = int(np.clip(np.floor(v / LSB_V - at_lsb) + 128, 0, 255))
        return Found(code, 1 if limits_at is not None and n == limits_at else 0)
    return convert_at


# ---- bisection ---------------------------------------------------------------

@pytest.mark.parametrize("code, at_lsb", [(192, 0.0), (64, 0.37), (1, -1.2), (255, 1.7)])
def test_bisection_finds_a_level_within_its_resolution(code, at_lsb):
    found = transfer.level(code, quantiser(at_lsb), LSB_V)
    assert abs(found["level_v"] - (code - 128 + at_lsb) * LSB_V) <= transfer.RESOLUTION_LSB * LSB_V / 2 + 1e-12
    assert found["high_v"] - found["low_v"] <= transfer.RESOLUTION_LSB * LSB_V + 1e-12
    assert found["runs"] == len(found["seen"]) and found["runs"] <= 2 + 7


def test_a_level_past_the_first_bracket_widens_it():
    found = transfer.level(160, quantiser(3.5), LSB_V)
    assert found["level_v"] == pytest.approx((32 + 3.5) * LSB_V, abs=transfer.RESOLUTION_LSB * LSB_V)
    assert found["runs"] > 9


def test_a_level_out_of_every_bracket_fails():
    with pytest.raises(transfer.TransferError, match="code 160: still under it"):
        transfer.level(160, quantiser(12.0), LSB_V)
    with pytest.raises(transfer.TransferError, match="code 160: still at or above it"):
        transfer.level(160, quantiser(-12.0), LSB_V)


def test_limits_that_fired_during_a_bisection_are_summed():
    assert transfer.level(96, quantiser(0.2, limits_at=3), LSB_V)["limits"] == 1


def test_the_scaled_binary_level_is_the_first_step_over_64():
    assert transfer.ideal_level_v(192, 0.013) == pytest.approx(0.832)
    assert transfer.ideal_level_v(1, 0.013) == pytest.approx(-127 * 0.013)


# ---- deck ----------------------------------------------------------------------

def test_the_deck_samples_its_input_and_writes_its_waves():
    text = transfer.deck(0.25)
    assert text.splitlines()[0].startswith("transfer: dac block and comparator")
    assert ".param vin_v = 0.25" in text
    assert "vinp vinp 0 {vdd/2 + (vin_v)/2}" in text
    assert "xcmp ckc topp topn cmpp cmpn vddc 0 comparator" in text
    assert "wrdata transfer.txt v(ck) v(ckc)" in text
    assert "tran 20p 45n" in text


def test_a_longer_settling_delay_lengthens_the_run():
    assert "tran 20p 53n" in transfer.deck(0.0, standin.Timing(settle_ns=2.2))


# ---- agreement ---------------------------------------------------------------------

def levels_of(loop_levels, lsb_v, codes=(1, 64, 128, 192, 255), moved=None):
    moved = moved or {}
    return {"corners": {"tt_cold": {"scale": {"lsb_v": lsb_v}, "levels": {
        str(c): {"level_v": float(loop_levels[c - 1]) + moved.get(c, 0.0) * lsb_v} for c in codes}}}}


def test_levels_within_a_tenth_of_an_lsb_agree(tmp_path):
    sar = loop.Loop(table(tmp_path))
    rows = transfer.agreement(levels_of(sar.levels(), LSB_V, moved={64: 0.09, 192: -0.09}),
                              {"tt_cold": sar})
    assert all(r["passes"] for r in rows)
    assert rows[1]["difference_lsb"] == pytest.approx(-0.09, abs=1e-6)


@pytest.mark.parametrize("moved", [0.11, -0.11])
def test_a_level_a_little_past_a_tenth_of_an_lsb_fails(tmp_path, moved):
    sar = loop.Loop(table(tmp_path))
    rows = transfer.agreement(levels_of(sar.levels(), LSB_V, moved={192: moved}), {"tt_cold": sar})
    assert [r["code"] for r in rows if not r["passes"]] == [192]


def test_a_corner_without_its_loop_fails(tmp_path):
    sar = loop.Loop(table(tmp_path))
    with pytest.raises(transfer.TransferError, match="no loop for corner tt_cold"):
        transfer.agreement(levels_of(sar.levels(), LSB_V), {"ss_cold": sar})


@pytest.mark.parametrize("change, words", [
    (lambda d: d["corners"]["ss_cold"]["scale"].__setitem__("lsb_v", 0.0), "no positive LSB"),
    (lambda d: d["corners"]["ss_cold"]["levels"]["64"].pop("level_v"), "garbled"),
    (lambda d: d["corners"]["ss_cold"]["levels"].__setitem__("300", {"level_v": 1.0}), "code 300"),
    (lambda d: d.__setitem__("corners", {}), "no corner"),
])
def test_a_garbled_levels_file_fails(tmp_path, change, words):
    data = json.loads(LEVELS.read_text())
    change(data)
    path = tmp_path / "levels.json"
    path.write_text(json.dumps(data))
    with pytest.raises(transfer.TransferError, match=words):
        transfer.read_levels(path)


def test_a_missing_levels_file_fails(tmp_path):
    with pytest.raises(transfer.TransferError, match="levels file missing"):
        transfer.read_levels(tmp_path / "levels.json")


# ---- the committed run ---------------------------------------------------------------

def committed_loops():
    data = transfer.read_levels(LEVELS)
    return data, {name: loop.Loop(loop.Table.read(CASES / f"tables_{name}.json")) for name in data["corners"]}


def test_the_loop_agrees_with_the_transistor_level_run():
    data, loops = committed_loops()
    rows = transfer.agreement(data, loops)
    misses = [f"{r['corner']} {r['code']}: {r['difference_lsb']:+.3f} LSB" for r in rows if not r["passes"]]
    assert len(rows) == 18 and not misses


def test_a_loop_moved_past_a_tenth_of_an_lsb_fails_the_committed_run():
    data, loops = committed_loops()
    moved = copy.deepcopy(data)
    corner = moved["corners"]["ss_cold"]
    lsb = corner["scale"]["lsb_v"]
    loop_level = loops["ss_cold"].levels()[192 - 1]
    corner["levels"]["192"]["level_v"] = float(loop_level) - 0.11 * lsb
    rows = transfer.agreement(moved, loops)
    assert [(r["corner"], r["code"]) for r in rows if not r["passes"]] == [("ss_cold", 192)]


def test_the_command_fails_on_a_missing_netlist(tmp_path, capsys):
    assert transfer.main(["--out", str(tmp_path), "--corner", "ss_cold", "--code", "128",
                          "--netlist", str(tmp_path / "dac.spice"), "--tables", str(tmp_path)]) == 1
    out = capsys.readouterr()
    assert "extracted netlist missing" in out.err and "TRANSFER FAIL" in out.out


def test_the_command_compares_a_levels_file_with_the_loop(tmp_path, capsys):
    tables = tmp_path / "tables"
    tables.mkdir()
    for name in ("ss_cold", "ff_hot"):
        (tables / f"{name}.json").write_text((CASES / f"tables_{name}.json").read_text())
    assert transfer.main(["--levels", str(LEVELS), "--tables", str(tables), "--report", str(tmp_path / "r.md")]) == 0
    assert "TRANSFER PASS (18 of 18 levels" in capsys.readouterr().out
    assert (tmp_path / "r.md").read_text().startswith("| Corner | Code |")


def test_the_command_fails_naming_a_missing_table(tmp_path, capsys):
    assert transfer.main(["--levels", str(LEVELS), "--tables", str(tmp_path)]) == 1
    assert "corner table missing" in capsys.readouterr().err
