# ----------------------------------------------------------------------------
# test_spice.py: ngspice runs and the model header
# ----------------------------------------------------------------------------

import re

import pytest

from gimcap import pdk, spice

DIVIDER = """* resistor divider: 3 V over 2 kohm and 1 kohm
v1 in 0 dc 3
r1 in mid 2k
r2 mid 0 1k
.control
op
let v_mid = v(mid)
let i_r2 = v(mid)/1k
print v_mid
print i_r2
.endc
.end
"""

AGAUSS_DECK = """* a resistor with a random value
.param rval = {1k * (1 + 0.1 * agauss(0, 1, 1))}
v1 a 0 dc 1
r1 a 0 {rval}
.control
op
let i_r1 = -i(v1)
print i_r1
.endc
.end
"""

NFET_DECK = """* nfet_01v8 1 / 0.15 um at vgs = vds = 0.9 V
{models}
vg g 0 dc 0.9
vd d 0 dc 0.9
xm1 d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
.control
op
let id_a = -i(vd)
print id_a
.endc
.end
"""

MIM_DECK = """* cap_mim_m3_1 of 2 x 2 um, C from its current at 1 MHz
{models}
va top 0 dc 0 ac 1
xc1 top 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.control
ac lin 1 1meg 1meg
let c_mim = -imag(i(va))/(2*pi*1e6)
print c_mim
.endc
.end
"""


def deck_with(line: str) -> str:
    """The divider deck with one more netlist line after r2."""
    return DIVIDER.replace("r2 mid 0 1k\n", f"r2 mid 0 1k\n{line}\n")


def lib_form(section: str) -> str:
    """The PDK's own way in, which reads every section's files: the reference only."""
    return f".lib {pdk.model_lib()} {section}\n.temp 27.0"


def includes(text: str) -> list[str]:
    return re.findall(r"^\.include (\S+)$", text, flags=re.MULTILINE)


# ---- figures and void runs --------------------------------------------------

def test_parse_figures_reads_and_keeps_last():
    text = "Note: something\nc_a = 1.5e-15\nC_B = 2\nc_a = 3e-15\nvmid*2 = 4\nnot a figure line\n"
    assert spice.parse_figures(text) == {"c_a": 3e-15, "c_b": 2.0}


def test_parse_figures_empty_text_is_empty():
    assert spice.parse_figures("Circuit: * x\nNo. of Data Rows : 1\n") == {}


@pytest.mark.parametrize("value", ["nan", "abc", "inf", "-inf"])
def test_parse_figures_garbled_value_fails(value):
    with pytest.raises(spice.SpiceError, match="c_x"):
        spice.parse_figures(f"c_a = 1\nc_x = {value}\n")


def test_errors_in_flags_void_lines():
    text = ("Note: Simulation executed from .control section\n"
            "Error: unknown subckt: x1 in 0 nosuchcell\n"
            "vmid = 1.0\n"
            "Warning: singular matrix:  check node mid\n")
    assert spice.errors_in(text) == ["Error: unknown subckt: x1 in 0 nosuchcell",
                                     "Warning: singular matrix:  check node mid"]
    assert spice.errors_in("Note: Simulation executed from .control section\nvmid = 1.0\n") == []


@pytest.mark.parametrize("later, void", [("Note: True gmin stepping completed", False),
                                         ("Note: Source Stepping completed", False),
                                         ("Warning: source stepping failed", True),
                                         ("", True)])
def test_a_failed_dynamic_gmin_counts_only_without_a_later_method(later, void):
    text = f"Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n{later}\n"
    bad = spice.errors_in(text)
    assert ("Warning: Dynamic gmin stepping failed" in bad) == void


def test_a_completed_method_before_the_failure_does_not_excuse_it():
    text = "Note: True gmin stepping completed\nWarning: Dynamic gmin stepping failed\n"
    assert spice.errors_in(text) == ["Warning: Dynamic gmin stepping failed"]


def test_run_divider_hand_value(tmp_path):
    # v(mid) = 3 V x 1k / (2k + 1k) = 1 V; i(r2) = 1 V / 1 kohm = 1 mA
    figures = spice.run(DIVIDER, tmp_path / "run", expect=["v_mid", "i_r2"])
    assert figures["v_mid"] == pytest.approx(1.0, rel=1e-6)
    assert figures["i_r2"] == pytest.approx(1e-3, rel=1e-6)


def test_run_writes_one_thread_and_seed(tmp_path):
    spice.run(DIVIDER, tmp_path / "run", seed=7)
    init = (tmp_path / "run" / ".spiceinit").read_text()
    assert "set num_threads=1" in init and "set rndseed=7" in init


def test_run_empties_folder_first(tmp_path):
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    (run_dir / "stale.raw").write_text("old\n")
    spice.run(DIVIDER, run_dir)
    assert not (run_dir / "stale.raw").exists()
    assert (run_dir / "deck.sp").is_file() and (run_dir / "ngspice.log").is_file()


@pytest.mark.parametrize("line", [
    "r3 mid 0 abc",         # 'abc' read as a model name: "Error on line ..."
    "r3 mid 0",             # "Warning: 'r3 mid 0' is not a valid resistor instance line,
                            # ignored!": ngspice runs on without r3 and prints v_mid = 1 V,
                            # where any r3 would give less; the run must be void
    "r3 mid 0 {2k",         # unbalanced brace
    "x1 mid 0 nosuchcell",  # unknown subcircuit
])
def test_run_void_deck_fails(tmp_path, line):
    with pytest.raises(spice.SpiceError):
        spice.run(deck_with(line), tmp_path / "run", expect=["v_mid"])


def test_run_expected_warning_is_passed_over(tmp_path):
    figures = spice.run(deck_with("r3 mid 0"), tmp_path / "run", expect=["v_mid"],
                        allow_warnings=(r"'r3 mid 0' is not a valid resistor instance line",))
    assert figures["v_mid"] == pytest.approx(1.0, rel=1e-6)


def test_run_missing_figure_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="missing"):
        spice.run(DIVIDER, tmp_path / "run", expect=["v_mid", "missing"])


def test_fixed_seed_repeats_random_parameters(tmp_path):
    # the same seed gives the same draw, another seed another draw
    a = spice.run(AGAUSS_DECK, tmp_path / "a", seed=5, expect=["i_r1"])["i_r1"]
    b = spice.run(AGAUSS_DECK, tmp_path / "b", seed=5, expect=["i_r1"])["i_r1"]
    c = spice.run(AGAUSS_DECK, tmp_path / "c", seed=6, expect=["i_r1"])["i_r1"]
    assert a == b
    assert a != c
    assert 0.5e-3 < a < 2e-3


# ---- model header: the section's own cards ----------------------------------

def test_header_is_section_cards_only():
    # the 13 files of tt and no other section's, with whole paths
    text = spice.header("tt", 27.0)
    assert not [line for line in text.splitlines() if line.lower().startswith(".lib")]
    files = includes(text)
    assert len(files) == 13
    assert all(path.startswith(str(pdk.model_lib().parent)) for path in files)
    assert any(path.endswith("continuous/parameters_fet_tt.spice") for path in files)
    assert not [path for path in files if re.search(r"_(ss|ff|sf|fs)\.spice$|/(ss|ff|sf|fs)[./]", path)]
    assert ".param MC_MM_SWITCH=0" in text
    assert text.endswith(".temp 27.0\n")


def test_header_mismatch_section_switches_mismatch_on():
    assert ".param MC_MM_SWITCH=1" in spice.header("tt_mm")


@pytest.mark.parametrize("deck, figure", [(NFET_DECK, "id_a"), (MIM_DECK, "c_mim")])
def test_header_gives_figure_of_lib_form(tmp_path, deck, figure):
    ours = spice.run(deck.format(models=spice.header("tt", 27.0).rstrip()), tmp_path / "header",
                     expect=[figure])[figure]
    reference = spice.run(deck.format(models=lib_form("tt")), tmp_path / "lib", expect=[figure])[figure]
    assert ours > 0
    assert ours == pytest.approx(reference, rel=1e-6)


def test_header_wrong_section_fails():
    with pytest.raises(spice.SpiceError, match="nokit"):
        spice.header("nokit")


# ---- model header: passive corners -----------------------------------------

@pytest.mark.parametrize("process, passive, pdk_section", [
    ("tt", "high", "hh"), ("tt", "low", "ll"), ("tt_mm", "high", "hh_mm"), ("tt_mm", "low", "ll_mm"),
])
def test_passive_swap_is_pdk_passive_section(process, passive, pdk_section):
    # the PDK's hh, ll, hh_mm and ll_mm are tt and tt_mm with both passives moved
    assert spice.header(process, res=passive, cap=passive) == spice.header(pdk_section)


def test_passive_swap_moves_mim_capacitance(tmp_path):
    c_ff = {}
    for passive in ("low", "typ", "high"):
        deck = MIM_DECK.format(models=spice.header("tt", res=passive, cap=passive).rstrip())
        c_ff[passive] = 1e15 * spice.run(deck, tmp_path / passive, expect=["c_mim"])["c_mim"]
    assert c_ff["high"] > c_ff["typ"]
    assert c_ff["low"] < c_ff["typ"]


def test_passive_typ_leaves_section():
    assert spice.header("ss", res="typ", cap="typ") == spice.header("ss")
    assert "res_nom" in spice.header("ss")


@pytest.mark.parametrize("res, cap, named", [
    ("nom", "nom", "nom"), ("high", "typ", "res 'high'"), ("typ", "low", "cap 'low'"), ("HIGH", "HIGH", "HIGH"),
])
def test_passive_bad_value_fails(res, cap, named):
    with pytest.raises(spice.SpiceError, match=re.escape(named)):
        spice.header("tt", res=res, cap=cap)


@pytest.mark.parametrize("section", ["hh", "ll_mm", "hl"])
def test_passive_swap_on_passive_section_fails(section):
    with pytest.raises(spice.SpiceError, match=f"section {section} "):
        spice.header(section, res="high", cap="high")


# ---- model header: garbled libraries ----------------------------------------

@pytest.fixture
def library(tmp_path):
    (tmp_path / "models").mkdir()
    (tmp_path / "models" / "a.spice").write_text("* a\n")
    (tmp_path / "models" / "b.spice").write_text("* b\n")
    (tmp_path / "inner.lib").write_text(".lib inner\n.include models/b.spice\n.endl inner\n")
    return tmp_path


def write(library, text: str):
    path = library / "outer.lib"
    path.write_text(text)
    return path


def test_section_nested_lib_written_out(library):
    path = write(library, "* outer\n.lib one\n.param x=1\n* note\n\n.include 'models/a.spice'\n"
                          ".lib inner.lib inner\n.endl one\n")
    assert spice.section_lines(path, "one") == [
        ".param x=1", f".include {library}/models/a.spice", f".include {library}/models/b.spice"]


@pytest.mark.parametrize("text, named", [
    (".lib one\n.include models/a.spice\n", "no .endl"),
    (".lib one\n.include models/nofile.spice\n.endl one\n", "nofile.spice"),
    (".lib one\nr1 a b 1k\n.endl one\n", "r1 a b 1k"),
    (".lib one\n.lib inner.lib nokit\n.endl one\n", "nokit"),
    (".lib one\n.lib nofile.lib inner\n.endl one\n", "nofile.lib"),
    (".lib one\n.lib outer.lib one\n.endl one\n", "calls itself"),
    (".lib one\n.endl one\n.lib one\n.endl one\n", "opens 2 times"),
    (".lib two\n.endl two\n", "'one'"),
])
def test_section_garbled_library_fails(library, text, named):
    with pytest.raises(spice.SpiceError, match=re.escape(named)):
        spice.section_lines(write(library, text), "one")


def test_header_missing_library_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(pdk, "model_lib", lambda: tmp_path / "nokit.lib.spice")
    with pytest.raises(spice.SpiceError, match="nokit.lib.spice"):
        spice.header("tt")
