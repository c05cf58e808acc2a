# ----------------------------------------------------------------------------
# test_lowmodules.py: the reading modules that every user imports downwards
# ----------------------------------------------------------------------------
# The old names must stay the same objects, so the move changes no behaviour.

from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

from gimcap import decks, gdsread, netlists, waves
from gimcap.adc import standin, tracking, weights
from gimcap.rules import layout as rules

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


# ---- waves -------------------------------------------------------------------

def test_wrdata_columns_are_read_by_name(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("0 0.0 0 1.8\n1e-9 0.9 1e-9 0.0\n2e-9 1.8 2e-9 0.9\n")
    time, columns = waves.read_wrdata(path, ("a", "b"))
    assert list(time) == [0, 1e-9, 2e-9]
    assert list(columns["a"]) == [0.0, 0.9, 1.8] and list(columns["b"]) == [1.8, 0.0, 0.9]


@pytest.mark.parametrize("text, match", [(None, "waveform data missing"), ("0 1 0 x\n1 1 1 1\n", "unparsed"),
                                         ("0 1 0 1 0\n1 1 1 1 1\n", "expected"), ("0 1 0 1\n", "no transient"),
                                         ("1 1 1 1\n0 1 0 1\n", "time runs backwards")])
def test_garbled_wrdata_fails(tmp_path, text, match):
    path = tmp_path / "w.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(waves.WaveError, match=match):
        waves.read_wrdata(path, ("a", "b"))


def test_edges_are_interpolated_in_both_senses():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.8, 1.8, 0.0])
    assert list(waves.rising_edges(t, v, 0.9)) == [0.5]
    assert list(waves.falling_edges(t, v)) == [2.5]


def test_the_tracking_testbench_keeps_its_names():
    assert tracking.TrackingError is waves.WaveError
    assert tracking.rising_edges is waves.rising_edges and tracking.falling_edges is waves.falling_edges


# ---- gdsread -----------------------------------------------------------------

def _gds(path: Path, *names: str) -> Path:
    layout = db.Layout()
    for name in names:
        layout.create_cell(name)
    layout.write(str(path))
    return path


def test_the_one_top_cell_is_read(tmp_path):
    layout, top = gdsread.read_top(_gds(tmp_path / "a.gds", "a"), "a")
    assert top.name == "a" and layout.dbu == pytest.approx(0.001)


@pytest.mark.parametrize("names, cell, match", [(("a", "b"), "a", "holds 2 top cells"),
                                                (("b",), "a", "the top cell is b, not a")])
def test_a_wrong_top_cell_fails(tmp_path, names, cell, match):
    with pytest.raises(gdsread.GdsError, match=match):
        gdsread.read_top(_gds(tmp_path / "x.gds", *names), cell)


def test_a_file_that_is_not_gds_fails_alike_through_the_rule(tmp_path):
    path = tmp_path / "x.gds"
    path.write_text("not a stream\n")
    with pytest.raises(gdsread.GdsError, match="is not a GDS stream"):
        gdsread.read_top(path, "x")
    with pytest.raises(rules.RuleError, match="is not a GDS stream"):
        rules.read_top(path, "x")
    with pytest.raises(gdsread.GdsError, match="no such GDS file"):
        gdsread.read_top(tmp_path / "none.gds", "x")


# ---- netlists ----------------------------------------------------------------

def test_ports_and_wiring_of_a_subcircuit():
    text = ".subckt two A B\n+ C\nC1 A B 2e-15\nC2 B C 1e-15\nX1 A B C dev\n.ends two\n"
    assert netlists.subckt_ports(text, "two") == ["A", "B", "C"]
    per_net, per_pair = netlists.wiring_ff(text, "two")
    assert per_net["B"] == pytest.approx(3.0) and per_pair[frozenset(("A", "B"))] == pytest.approx(2.0)
    with pytest.raises(ValueError, match="unparsed line"):
        netlists.wiring_ff(text.replace("C2 B C 1e-15", "L1 B C 1n"), "two")
    with pytest.raises(ValueError, match="no .subckt three"):
        netlists.subckt_ports(text, "three")


def test_the_weights_keep_their_names():
    for name in ("subckt_ports", "wiring_ff", "weight_deck", "measure_group_cap_ff", "COUPLING_FLOOR_FF",
                 "FREQ_HZ"):
        assert getattr(weights, name) is getattr(netlists, name), name


# ---- decks -------------------------------------------------------------------

def test_a_corner_and_its_header():
    entry = decks.corner("ss_cold", ROOT)
    assert entry["temp"] == -40
    text = decks.header(entry)
    assert ".temp -40.0" in text and text.endswith(f".param vdd={float(entry['vdd'])}\n")


def test_a_missing_corner_or_netlist_fails(tmp_path):
    with pytest.raises(decks.DeckError, match="no corner nokit_cold"):
        decks.corner("nokit_cold", ROOT)
    with pytest.raises(decks.DeckError, match="corner file missing"):
        decks.corner("ss_cold", tmp_path)
    with pytest.raises(decks.DeckError, match="extracted netlist missing"):
        decks.run("title\n.end\n", decks.corner("tt_cold", ROOT), [tmp_path / "none.spice"], tmp_path / "run")


def test_the_stand_in_keeps_its_names():
    assert standin.StandinError is decks.DeckError
    for name in ("corner", "header", "run", "banner", "section", "comment", "digest"):
        assert getattr(standin, name) is getattr(decks, name), name
