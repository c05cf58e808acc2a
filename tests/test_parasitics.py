# ----------------------------------------------------------------------------
# test_parasitics.py: met4-met3 coupling against hand values and Magic
# ----------------------------------------------------------------------------

import math
import re

import klayout.db as db
import pytest

from gimcap import magic, parasitics, pdk

DBU_UM = 0.001
OVERLAP_FF_PER_UM2  = 84.03e-3   # sky130A.tech: defaultoverlap allm4 metal4 allm3 metal3 84.03
FRINGE_M4_FF_PER_UM = 70.52e-3   # defaultsideoverlap allm4 metal4 allm3 metal3 70.52
FRINGE_M3_FF_PER_UM = 42.64e-3   # defaultsideoverlap allm3 metal3 allm4 metal4 42.64
MULT_PER_UM = 84.03 * 0.02       # Magic's fringe multiplier: overlap coefficient x 0.02


def region(x1_um, y1_um, x2_um, y2_um):
    return db.Region(db.Box(*(int(round(v / DBU_UM)) for v in (x1_um, y1_um, x2_um, y2_um))))


def share(d_um):
    """0.6366 atan(mult d), written out here for the hand values."""
    return 0.6366 * math.atan(MULT_PER_UM * d_um)


# ---- model ------------------------------------------------------------------

def test_vertical_gap_from_tech_heights():
    assert parasitics.vertical_gap_um("met4", "met3") == pytest.approx(4.0211 - (2.7861 + 0.845), abs=1e-9)


def test_vertical_gap_upside_down_fails():
    with pytest.raises(pdk.PdkError, match="does not lie above"):
        parasitics.vertical_gap_um("met3", "met4")


def test_fringe_fraction_limits():
    assert parasitics.fringe_fraction(0.0, MULT_PER_UM) == 0.0
    assert parasitics.fringe_fraction(-1.0, MULT_PER_UM) == 0.0
    assert parasitics.fringe_fraction(1 / MULT_PER_UM, MULT_PER_UM) == pytest.approx(0.6366 * math.pi / 4, abs=1e-12)
    assert 0.99 < parasitics.fringe_fraction(1e4, MULT_PER_UM) < 1.0
    assert parasitics.fringe_fraction(0.2, MULT_PER_UM) < parasitics.fringe_fraction(0.4, MULT_PER_UM)


def test_strip_across_plate():
    # 10 x 1 um strip across a 10 x 10 um plate: each long edge sees 4.5 um of plate;
    # the ends lie on the plate's edges, with nothing beyond either
    c = parasitics.coupling_ff(region(0, 4.5, 10, 5.5), region(0, 0, 10, 10), "met4", "met3", DBU_UM)
    assert c["overlap_ff"] == pytest.approx(10.0 * OVERLAP_FF_PER_UM2, rel=1e-12)
    assert c["fringe_upper_ff"] == pytest.approx(2 * 10.0 * FRINGE_M4_FF_PER_UM * share(4.5), rel=1e-9)
    assert c["fringe_lower_ff"] == 0.0


def test_strip_beside_plate():
    # strip 0.5 um north of the plate: its south edge sees the plate from 0.5 um
    # out to the 8 um halo; the plate's north edge sees the strip from 0.5 to 1.5 um
    c = parasitics.coupling_ff(region(0, 10.5, 10, 11.5), region(0, 0, 10, 10), "met4", "met3", DBU_UM)
    assert c["overlap_ff"] == 0.0
    assert c["fringe_upper_ff"] == pytest.approx(10 * FRINGE_M4_FF_PER_UM * (share(8.0) - share(0.5)), rel=1e-9)
    assert c["fringe_lower_ff"] == pytest.approx(10 * FRINGE_M3_FF_PER_UM * (share(1.5) - share(0.5)), rel=1e-9)


def test_strip_past_the_halo_couples_nothing():
    # 8.05 um apart: past the 8 um halo, just
    c = parasitics.coupling_ff(region(0, 18.05, 10, 19.05), region(0, 0, 10, 10), "met4", "met3", DBU_UM)
    assert c["total_ff"] == 0.0
    c = parasitics.coupling_ff(region(0, 17.95, 10, 18.95), region(0, 0, 10, 10), "met4", "met3", DBU_UM)
    assert c["total_ff"] > 0.0


def test_shield_on_the_same_metal_cuts_the_fringe():
    # a met4 strip of another net 1.5 um north of the strip's north edge
    plate, strip, other = region(0, 0, 10, 10), region(0, 4.5, 10, 5.5), region(0, 7, 10, 7.5)
    alone = parasitics.coupling_ff(strip, plate, "met4", "met3", DBU_UM)
    shielded = parasitics.coupling_ff(strip, plate, "met4", "met3", DBU_UM, upper_all=strip + other)
    assert shielded["fringe_upper_ff"] == pytest.approx(10 * FRINGE_M4_FF_PER_UM * (share(4.5) + share(1.5)), rel=1e-9)
    assert shielded["total_ff"] < alone["total_ff"]


def test_metal_between_shields_the_overlap():
    # met2 under a met4 strip, half of it covered by met3
    c = parasitics.coupling_ff(region(0, 0, 10, 1), region(0, 0, 10, 1), "met4", "met2", DBU_UM,
                               between=region(0, 0, 5, 1))
    assert c["overlap_ff"] == pytest.approx(5.0 * 20.33e-3, rel=1e-12)


def test_swapped_nets_give_another_result():
    plate, strip = region(0, 0, 10, 10), region(0, 4.5, 10, 5.5)
    right = parasitics.coupling_ff(strip, plate, "met4", "met3", DBU_UM)
    swapped = parasitics.coupling_ff(plate, strip, "met4", "met3", DBU_UM)
    assert swapped["overlap_ff"] == pytest.approx(right["overlap_ff"], rel=1e-12)
    assert swapped["fringe_upper_ff"] == 0.0
    assert swapped["fringe_lower_ff"] == pytest.approx(2 * 10.0 * FRINGE_M3_FF_PER_UM * share(4.5), rel=1e-9)


def test_swapped_metals_are_refused():
    with pytest.raises(pdk.PdkError):
        parasitics.coupling_ff(region(0, 0, 10, 10), region(0, 4.5, 10, 5.5), "met3", "met4", DBU_UM)


def test_unknown_metal_is_refused():
    with pytest.raises(pdk.PdkError, match="nokit"):
        parasitics.coupling_ff(region(0, 0, 1, 1), region(0, 0, 1, 1), "nokit", "met3", DBU_UM)


# ---- against Magic's extraction ----------------------------------------------

# name: met4 of net A, met3 of net B, met4 of net C (or None)
STRUCTURES = {
    "over":    ((0, 4.5, 10, 5.5), (0, 0, 10, 10), None),
    "beside":  ((0, 10.5, 10, 11.5), (0, 0, 10, 10), None),
    "far":     ((0, 12, 10, 13), (0, 0, 10, 10), None),
    "shield":  ((0, 4.5, 10, 5.5), (0, 0, 10, 10), (0, 7, 10, 7.5)),
    "under":   ((0, 0, 10, 10), (0, 4.5, 10, 5.5), None),
}


@pytest.mark.parametrize("name", list(STRUCTURES))
def test_model_agrees_with_magic(tmp_path, name):
    a_box, b_box, c_box = STRUCTURES[name]
    layout = db.Layout()
    layout.dbu = DBU_UM
    cell = layout.create_cell(name)
    for metal, box, net in (("met4", a_box, "A"), ("met3", b_box, "B"), ("met4", c_box, "C")):
        if box is None:
            continue
        cell.shapes(layout.layer(*pdk.LAYERS[metal])).insert(db.DBox(*box))
        text = db.DText(net, db.DTrans((box[0] + box[2]) / 2, (box[1] + box[3]) / 2))
        cell.shapes(layout.layer(*pdk.LAYERS[f"{metal}_label"])).insert(text)
    layout.write(str(tmp_path / f"{name}.gds"))
    script = (f"drc off\ngds read {tmp_path / name}.gds\nload {name}\nselect top cell\n"
              "extract do local\nextract no resistance\next2spice cthresh 0\nextract all\n"
              f"ext2spice -o {name}.spice\n")
    magic.run(script, tmp_path / "magic", writes=(f"{name}.spice",))
    found = re.findall(r"^C\d+ (\S+) (\S+) (\S+)f$", (tmp_path / "magic" / f"{name}.spice").read_text(), re.M)
    coupling = {frozenset((a, b)): float(v) for a, b, v in found}
    extracted_ff = coupling[frozenset(("A", "B"))]

    upper_all = region(*a_box) + (region(*c_box) if c_box else db.Region())
    model = parasitics.coupling_ff(region(*a_box), region(*b_box), "met4", "met3", DBU_UM, upper_all=upper_all)
    assert model["total_ff"] == pytest.approx(extracted_ff, rel=2e-3)
