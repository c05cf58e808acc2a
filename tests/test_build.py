# ----------------------------------------------------------------------------
# test_build.py: the cell list and its generators
# ----------------------------------------------------------------------------

from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from gimcap import build, digest
from gimcap.primitives import caparray
from gimcap.sar import cdac

ROOT = Path(__file__).resolve().parents[1]
SAR8 = ROOT / "signoff" / "sar8.toml"


def config(tmp_path, text: str) -> Path:
    path = tmp_path / "cells.toml"
    path.write_text(text)
    return path


def fake_generator(name, out_dir):
    """Writes the four views a generator leaves: a one-box GDS, the rest as text."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True)
    layout = db.Layout()
    layout.create_cell(name).shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 1000, 2000))
    layout.write(str(out_dir / f"{name}.gds"))
    for suffix in ("spice", "sym", "json"):
        (out_dir / f"{name}.{suffix}").write_text(f"{name} {suffix}\n")
    return SimpleNamespace(gds=out_dir / f"{name}.gds")


def garbled_generator(name, out_dir):
    """A generator whose GDS is text."""
    made = fake_generator(name, out_dir)
    made.gds.write_text("not a GDS\n")
    return made


def gds_without_dates(path: Path) -> bytes:
    """A GDS file's bytes with the dates of BGNLIB and BGNSTR zeroed."""
    data, out, i = path.read_bytes(), bytearray(), 0
    while i < len(data):
        size = int.from_bytes(data[i:i + 2], "big")
        if size == 0:
            out += data[i:]
            break
        record = bytearray(data[i:i + size])
        if record[2:4] in (b"\x01\x02", b"\x05\x02"):
            record[4:] = bytes(size - 4)
        out += record
        i += size
    return bytes(out)


# ---- the project's list ----------------------------------------------------

def test_sar8_list_has_a_generator_each():
    cells = build.listed_cells(SAR8)
    build.check_cells(cells)
    assert set(cells) == set(build.GENERATORS)


def test_sar8_kinds():
    assert build.cells_of_kind("caparray", SAR8) == ["cdac", "cdac4"]
    assert build.cells_of_kind("diffpair", SAR8) == ["diffpair_n16", "diffpair_p6"]
    assert build.cells_of_kind("mirror", SAR8) == ["mirror_p16", "mirror_n4"]


# ---- list against generators -----------------------------------------------

def test_listed_cell_without_generator_fails(tmp_path):
    path = config(tmp_path, '[library]\ncells = ["cdac", "nocell", "cdac4"]\n')
    with pytest.raises(build.BuildError, match="no generator for listed cell nocell"):
        build.cells_of_kind(None, path)


def test_generator_cell_not_listed_fails(tmp_path):
    path = config(tmp_path, '[library]\ncells = ["cdac"]\n')
    with pytest.raises(build.BuildError, match="generator's cell cdac4, .* not in"):
        build.cells_of_kind("caparray", path)


def test_both_disagreements_named():
    generators = {"cdac": ("caparray", cdac.draw), "nocell": ("caparray", cdac.draw)}
    with pytest.raises(build.BuildError, match="listed cell cdac4; generator's cell nocell"):
        build.check_cells(["cdac", "cdac4"], generators)


def test_kind_picks_in_list_order(tmp_path):
    generators = {"b": ("caparray", fake_generator), "a": ("other", fake_generator),
                  "c": ("caparray", fake_generator)}
    path = config(tmp_path, '[library]\ncells = ["c", "a", "b"]\n')
    assert build.cells_of_kind("caparray", path, generators) == ["c", "b"]
    assert build.cells_of_kind("other", path, generators) == ["a"]
    assert build.cells_of_kind(None, path, generators) == ["c", "a", "b"]


def test_unknown_kind_fails():
    with pytest.raises(build.BuildError, match="nokind"):
        build.cells_of_kind("nokind", SAR8)


# ---- garbled lists ---------------------------------------------------------

@pytest.mark.parametrize("text, named", [
    ('[library]\ncells = ["cdac", "cdac4"\n', "can't be read"),
    ('[library]\nlayout = "build/gds/{cell}.gds"\n', "no [library] cells"),
    ('[library]\ncells = []\n', "no [library] cells"),
    ('[library]\ncells = "cdac cdac4"\n', "no [library] cells"),
    ('[library]\ncells = ["cdac", 4]\n', "no [library] cells"),
    ('cells = ["cdac", "cdac4"]\n', "no [library] cells"),
    ('[library]\ncells = ["cdac4", "cdac", "cdac4"]\n', "cdac4 more than once"),
])
def test_garbled_list_fails(tmp_path, text, named):
    with pytest.raises(build.BuildError, match=named.replace("[", r"\[").replace("]", r"\]")):
        build.listed_cells(config(tmp_path, text))


def test_missing_list_fails(tmp_path):
    with pytest.raises(build.BuildError, match="nocells.toml"):
        build.listed_cells(tmp_path / "nocells.toml")


def test_command_line_fails_on_bad_list(tmp_path, capsys):
    path = config(tmp_path, '[library]\ncells = ["cdac", "nocell", "cdac4"]\n')
    assert build.main(["--list", "caparray", "--config", str(path)]) == 1
    assert "nocell" in capsys.readouterr().err


def test_command_line_lists_kind(capsys):
    assert build.main(["--list", "caparray", "--config", str(SAR8)]) == 0
    assert capsys.readouterr().out == "cdac cdac4\n"


# ---- build -----------------------------------------------------------------

def test_build_copies_views(tmp_path):
    generators = {"one": ("caparray", fake_generator), "two": ("caparray", fake_generator)}
    path = config(tmp_path, '[library]\ncells = ["two", "one"]\n')
    made = build.build(tmp_path / "out", path, generators)
    assert list(made) == ["two", "one"]
    for name in ("one", "two"):
        for view, suffix in (("spice", "spice"), ("xschem", "sym"), ("meta", "json")):
            assert (tmp_path / "out" / view / f"{name}.{suffix}").read_text() == f"{name} {suffix}\n"
        gds = tmp_path / "out" / "gds" / f"{name}.gds"
        assert gds.read_bytes() == (tmp_path / "out" / "cells" / name / f"{name}.gds").read_bytes()
        written = (tmp_path / "out" / "layout" / f"{name}.digest").read_text()
        assert written == digest.digest(gds, name)
        assert "bbox_um 0.000 0.000 1.000 2.000" in written


def test_build_with_an_unreadable_gds_fails(tmp_path):
    generators = {"one": ("caparray", garbled_generator)}
    path = config(tmp_path, '[library]\ncells = ["one"]\n')
    with pytest.raises(digest.DigestError, match="one.gds is not a GDS stream"):
        build.build(tmp_path / "out", path, generators)
    assert not (tmp_path / "out" / "layout" / "one.digest").exists()


def test_build_equals_primitive(tmp_path):
    # cdac4 alone: the smallest array, drawn by Magic in about a second
    path = config(tmp_path, '[library]\ncells = ["cdac4"]\n')
    build.build(tmp_path / "out", path, {"cdac4": build.GENERATORS["cdac4"]})
    direct = caparray.draw("cdac4", tmp_path / "direct", **cdac.ARRAYS["cdac4"])
    built = tmp_path / "out"
    assert gds_without_dates(built / "gds" / "cdac4.gds") == gds_without_dates(direct.gds)
    assert (built / "spice" / "cdac4.spice").read_text() == (direct.gds.parent / "cdac4.spice").read_text()
    assert (built / "xschem" / "cdac4.sym").read_text() == (direct.gds.parent / "cdac4.sym").read_text()
    # two builds of one cell, the dates apart, give one digest
    assert (built / "layout" / "cdac4.digest").read_text() == digest.digest(direct.gds, "cdac4")


def test_every_listed_cell_has_a_committed_digest():
    # signoff's rebuilt check holds each committed digest equal to the build's;
    # this holds the committed set to the list
    committed = sorted(path.stem for path in (ROOT / "layout").glob("*.digest"))
    assert committed == sorted(build.listed_cells(SAR8))


def test_unknown_dac_fails(tmp_path):
    with pytest.raises(ValueError, match="nocell"):
        cdac.draw("nocell", tmp_path)
