# ----------------------------------------------------------------------------
# test_magic.py: Magic runs and the MIM unit
# ----------------------------------------------------------------------------

import klayout.db as db
import pytest

from gimcap import magic, pdk


def layer_bbox_um(gds, layer_datatype):
    """Bounding box (um) of one GDS layer of the file's top cell."""
    layout = db.Layout()
    layout.read(str(gds))
    (top,) = layout.top_cells()
    layer_index = layout.find_layer(*layer_datatype)
    assert layer_index is not None, f"no layer {layer_datatype} in {gds}"
    bbox = db.Region(top.begin_shapes_rec(layer_index)).merged().bbox()
    return tuple(round(value * layout.dbu, 4) for value in (bbox.left, bbox.bottom, bbox.right, bbox.top))


def test_drc_count_reads_last_line():
    assert magic.drc_count("Loading DRC CIF style.\nDRC_COUNT 3\n") == 3
    assert magic.drc_count("DRC_COUNT 0\nDRC_COUNT 12\n") == 12
    assert magic.drc_count("DRC_COUNT 12\nDRC_COUNT 0\n") == 0


@pytest.mark.parametrize("text", ["", "Loading DRC CIF style.\n", "DRC_COUNT abc\n"])
def test_drc_count_without_line_fails(text):
    with pytest.raises(magic.MagicError, match="DRC_COUNT"):
        magic.drc_count(text)


def test_mim_unit_capm_is_exact(tmp_path):
    gds = magic.draw_mim_unit("mim2x2", 2.0, 2.0, (-0.2, -0.55, 2.2, 2.2), 0.2, tmp_path / "unit")
    assert gds == tmp_path / "unit" / "mim2x2.gds"
    assert layer_bbox_um(gds, pdk.LAYERS["capm"]) == (0.0, 0.0, 2.0, 2.0)
    assert layer_bbox_um(gds, pdk.LAYERS["met3"]) == (-0.2, -0.55, 2.2, 2.2)


def test_mim_unit_small_plate_margin_fails_magic_drc(tmp_path):
    # met3 encloses capm by 0.05 um on the west; capm.3 asks 0.14 um.
    with pytest.raises(magic.MagicError, match="DRC errors"):
        magic.draw_mim_unit("mim2x2", 2.0, 2.0, (-0.05, -0.55, 2.2, 2.2), 0.2, tmp_path / "unit")


def test_run_tcl_error_fails(tmp_path):
    with pytest.raises(magic.MagicError, match="nokitcommand"):
        magic.run("nokitcommand 1 2", tmp_path / "run")


def test_run_missing_output_fails(tmp_path):
    with pytest.raises(magic.MagicError, match="wrote no x.gds"):
        magic.run("puts hello", tmp_path / "run", writes=("x.gds",))
