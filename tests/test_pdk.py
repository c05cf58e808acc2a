# ----------------------------------------------------------------------------
# test_pdk.py: PDK facts against its files and hand values
# ----------------------------------------------------------------------------

import pytest

from gimcap import pdk

CACHED = (pdk._deck_text, pdk.mim_model, pdk.magic_cap_coefficients)


@pytest.fixture
def fresh_caches():
    """Clear the caches of pdk around a test that changes the PDK."""
    for function in CACHED:
        function.cache_clear()
    yield
    for function in CACHED:
        function.cache_clear()


@pytest.mark.parametrize("name", sorted(pdk.RULES_UM))
def test_rules_table_equals_pdk_deck(name):
    assert pdk.rule_um(name) == pdk.RULES_UM[name]


def test_unknown_rule_fails():
    with pytest.raises(pdk.PdkError, match="nokit.9"):
        pdk.rule_um("nokit.9")


def test_mim_cap_hand_value():
    # Model card: sw_cap_mim_ca = 2e-15 F/um2, sw_cap_mim_dw = 1.5e-07 m.
    # Hand: 2.0 fF/um2 x (2 + 0.15) um x (2 + 0.15) um = 9.245 fF.
    assert pdk.mim_cap_ff(2, 2) == pytest.approx(9.245, rel=1e-9)


def test_mim_cap_dw_term():
    # (4.15 x 2.15) - 2 x (2.15 x 2.15) = 2.15 x (4.15 - 4.30) = -0.3225 um2; x 2 fF/um2.
    diff_ff = pdk.mim_cap_ff(4, 2) - 2 * pdk.mim_cap_ff(2, 2)
    assert diff_ff == pytest.approx(-0.645, rel=1e-9)
    assert pdk.mim_cap_ff(4, 2) == pytest.approx(17.845, rel=1e-9)
    assert pdk.mim_cap_ff(2, 4) == pytest.approx(pdk.mim_cap_ff(4, 2), rel=1e-12)


def test_magic_m4_over_m3_coefficients():
    # sky130A.tech, extract style ngspice, variants (),(orig),(si):
    #   defaultoverlap     allm4 metal4 allm3 metal3 84.03
    #   defaultsideoverlap allm4 metal4 allm3 metal3 70.52
    #   defaultsideoverlap allm3 metal3 allm4 metal4 42.64
    # The hrlc and hrhc variants state 57.6 and 191.0: the default must win.
    coefficients = pdk.magic_cap_coefficients()
    assert coefficients["overlap"][("metal4", "metal3")] == 84.03
    assert coefficients["sideoverlap"][("metal4", "metal3")] == 70.52
    assert coefficients["sideoverlap"][("metal3", "metal4")] == 42.64


def test_empty_pdk_root_names_missing_file(tmp_path, monkeypatch, fresh_caches):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.delenv("PDK", raising=False)
    want = tmp_path / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    with pytest.raises(pdk.PdkError, match="PDK file missing") as error:
        pdk.model_lib()
    assert str(want) in str(error.value)
    with pytest.raises(pdk.PdkError, match="parameters_cap_nom.spice"):
        pdk.mim_cap_ff(2, 2)
    with pytest.raises(pdk.PdkError, match="sky130A_mr.drc"):
        pdk.rule_um("capm.1")


def test_unset_pdk_root_fails(monkeypatch, fresh_caches):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(pdk.PdkError, match="PDK_ROOT"):
        pdk.magic_tech()


def test_garbled_mim_parameters_fail(tmp_path, monkeypatch, fresh_caches):
    continuous = tmp_path / "sky130A" / "libs.tech" / "combined" / "continuous"
    continuous.mkdir(parents=True)
    (continuous / "parameters_cap_nom.spice").write_text(".param sw_cap_mim_ca = {2e-15}\n")  # no dw
    (continuous / "models_global.spice").write_text("+ sw_mm_cmim = 4.700e-03\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.delenv("PDK", raising=False)
    with pytest.raises(pdk.PdkError, match="sw_cap_mim_dw"):
        pdk.mim_model()


def test_tech_without_extract_section_fails(tmp_path, monkeypatch, fresh_caches):
    magic_dir = tmp_path / "sky130A" / "libs.tech" / "magic"
    magic_dir.mkdir(parents=True)
    (magic_dir / "sky130A.tech").write_text("tech\n format 35\n sky130A\nend\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.delenv("PDK", raising=False)
    with pytest.raises(pdk.PdkError, match="no extract section"):
        pdk.magic_cap_coefficients()


def test_rule_with_two_values_fails(tmp_path, monkeypatch, fresh_caches):
    drc_dir = tmp_path / "sky130A" / "libs.tech" / "klayout" / "drc"
    drc_dir.mkdir(parents=True)
    (drc_dir / "sky130A_mr.drc").write_text(
        'x.output("capm.1", "capm.1 : min. capm width : 1.0um")\n'
        'y.output("capm.1", "capm.1 : min. capm width : 1.2um")\n'
        'z.output("capm.4", "capm.4 : min. capm enclosure of via3 : 0.14um")\n')
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.delenv("PDK", raising=False)
    assert pdk.rule_um("capm.4") == 0.14
    with pytest.raises(pdk.PdkError, match="capm.1: 2 values"):
        pdk.rule_um("capm.1")


def write_tech(tmp_path, monkeypatch, extract_lines):
    magic_dir = tmp_path / "sky130A" / "libs.tech" / "magic"
    magic_dir.mkdir(parents=True)
    body = "\n".join(f" {line}" for line in extract_lines)
    (magic_dir / "sky130A.tech").write_text(f"tech\n sky130A\nend\n\nextract\n{body}\nend\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.delenv("PDK", raising=False)


def test_garbled_extract_line_fails(tmp_path, monkeypatch, fresh_caches):
    write_tech(tmp_path, monkeypatch, [
        "style ngspice variants (),(orig)",
        "variants (),(orig)",
        "defaultoverlap allm4 metal4 allm3 metal3 eighty",
    ])
    with pytest.raises(pdk.PdkError, match="unparsed line.*eighty"):
        pdk.magic_cap_coefficients()


def test_extract_without_overlap_fails(tmp_path, monkeypatch, fresh_caches):
    write_tech(tmp_path, monkeypatch, [
        "style ngspice variants (),(orig)",
        "variants (),(orig)",
        "defaultperimeter allm3 metal3 10.0",
    ])
    with pytest.raises(pdk.PdkError, match="no defaultoverlap"):
        pdk.magic_cap_coefficients()


@pytest.mark.parametrize("first, second", [(84.03, 57.6), (57.6, 84.03)])
def test_extract_reads_default_variant_only(tmp_path, monkeypatch, fresh_caches, first, second):
    # the default variant's value wins whichever value is larger
    write_tech(tmp_path, monkeypatch, [
        "style ngspice variants (),(hrlc)",
        "variants (hrlc)",
        f"defaultoverlap allm4 metal4 allm3 metal3 {second}",
        "variants (),(orig)",
        f"defaultoverlap allm4 metal4 allm3 metal3 {first}",
    ])
    assert pdk.magic_cap_coefficients()["overlap"][("metal4", "metal3")] == first
