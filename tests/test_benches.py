# ----------------------------------------------------------------------------
# test_benches.py: the primitives' testbenches on planted schematics
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from gimcap import spice

ROOT = Path(__file__).resolve().parents[1]

# The committed schematic of a cell, renamed so that a wrapper of the cell's
# name can plant a known error around it.
def inner(cell: str) -> str:
    text = (ROOT / "spice" / f"{cell}.spice").read_text()
    return re.sub(rf"\b{cell}\b", f"{cell}_inner", text)


def bench(cell: str, deck: str, wrapper: str, vdd_v: float = 1.8) -> str:
    """The testbench deck with models, vdd, the cell and a wrapper in signoff's place."""
    lines = (ROOT / "benches" / cell / deck).read_text().splitlines()
    body = "\n".join(lines[1:])
    return (f"{lines[0]}\n{spice.header('tt', 27.0)}.param vdd = {vdd_v}\n"
            f"{inner(cell)}\n{wrapper}\n{body}\n")


PAIR_PORTS = "DA DB GA GB S VSS"


def pair(plant: str = "", da: str = "DA") -> str:
    return (f".subckt diffpair_n16 {PAIR_PORTS}\n{plant}\n"
            f"x1 {da} DB GA_INNER GB S VSS diffpair_n16_inner\n.ends\n")


# ---- pair offset -----------------------------------------------------------

def test_pair_offset_without_plant_is_zero(tmp_path):
    figures = spice.run(bench("diffpair_n16", "offset.sp", pair("vplant GA_INNER GA 0")), tmp_path,
                        expect=["offset_mv"])
    assert abs(figures["offset_mv"]) < 0.001


@pytest.mark.parametrize("plant_mv", [3.0, -3.0])
def test_pair_offset_reads_a_planted_gate_source(tmp_path, plant_mv):
    # side A's gate sits plant_mv above GA, so balance needs GA - GB = -plant_mv
    figures = spice.run(bench("diffpair_n16", "offset.sp", pair(f"vplant GA_INNER GA {plant_mv}m")), tmp_path,
                        expect=["offset_mv", "gm_us", "ibias_ua"])
    assert figures["offset_mv"] == pytest.approx(-plant_mv, abs=0.01)
    assert figures["ibias_ua"] == pytest.approx(20.0, rel=1e-3)


def test_pair_offset_search_that_cannot_balance_voids_the_run(tmp_path):
    # side A's drain left open: no input balances the currents
    with pytest.raises(spice.SpiceError, match="do not balance within"):
        spice.run(bench("diffpair_n16", "offset.sp", pair("vplant GA_INNER GA 0", da="OPEN")), tmp_path)


# ---- mirror ----------------------------------------------------------------

MIRROR_PORTS = "IREF IOUT VCAS VSS"


def mirror(plant: str = "") -> str:
    return f".subckt mirror_n4 {MIRROR_PORTS}\n{plant}\nx1 {MIRROR_PORTS} mirror_n4_inner\n.ends\n"


@pytest.fixture(scope="module")
def plain_mirror(tmp_path_factory):
    return spice.run(bench("mirror_n4", "mirror.sp", mirror()), tmp_path_factory.mktemp("mirror"),
                     expect=["ratio_error_pct", "rout_mohm"])


def test_mirror_reads_a_planted_current(tmp_path, plain_mirror):
    # 0.4 uA more out of IOUT is 1 % of the 40 uA that ratio 4 asks
    figures = spice.run(bench("mirror_n4", "mirror.sp", mirror("iplant IOUT VSS 0.4u")), tmp_path,
                        expect=["ratio_error_pct"])
    assert figures["ratio_error_pct"] - plain_mirror["ratio_error_pct"] == pytest.approx(1.0, abs=0.01)


def test_mirror_reads_a_planted_resistance(tmp_path, plain_mirror):
    # 10 Mohm from IOUT to VSS lies in parallel with the mirror's own output resistance
    figures = spice.run(bench("mirror_n4", "mirror.sp", mirror("rplant IOUT VSS 10meg")), tmp_path,
                        expect=["rout_mohm"])
    expected = 1 / (1 / plain_mirror["rout_mohm"] + 1 / 10.0)
    assert figures["rout_mohm"] == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("plant_mv, passes", [(190.0, True), (210.0, False)])
def test_pair_offset_window_is_200_mv(tmp_path, plant_mv, passes):
    deck = bench("diffpair_n16", "offset.sp", pair(f"vplant GA_INNER GA {plant_mv}m"))
    if passes:
        assert spice.run(deck, tmp_path, expect=["offset_mv"])["offset_mv"] == pytest.approx(-plant_mv, abs=0.01)
    else:
        with pytest.raises(spice.SpiceError, match="do not balance within"):
            spice.run(deck, tmp_path)


@pytest.mark.parametrize("leak_ua, passes", [(0.76, True), (0.84, False)])
def test_pair_offset_needs_the_tail_through_both_sides(tmp_path, leak_ua, passes):
    # a leak from the common source takes 1.9 % or 2.1 % of the 40 uA tail: each
    # side then carries 0.4905 or 0.4895 of it, against a limit of 0.01 off a half
    deck = bench("diffpair_n16", "offset.sp", pair(f"vplant GA_INNER GA 0\nileak S VSS {leak_ua}u"))
    if passes:
        spice.run(deck, tmp_path, expect=["offset_mv"])
    else:
        with pytest.raises(spice.SpiceError, match="leaves side A carrying"):
            spice.run(deck, tmp_path)
