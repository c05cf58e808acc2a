# ----------------------------------------------------------------------------
# test_pelgrom.py: mismatch fits from the PDK's Monte Carlo, reduced
# ----------------------------------------------------------------------------

import copy
import math
import shutil

import numpy as np
import pytest

from gimcap import pdk, pelgrom, spice

CI_PAIRS  = 100
CI_MOS_UM = ((1.0, 0.15), (1.0, 0.5), (4.0, 4.0))
CI_MIM_UM = ((2.0, 2.0), (4.0, 4.0), (8.0, 8.0))

# A sigma from 100 pairs carries about 7 % of relative error, 1 / sqrt(2 x 99); 25 % is
# 3.5 of those, and a pair taken for one device (-29 % or +41 %) or a factor of 2 falls outside.
TOLERANCE = 0.25


# ---- Monte Carlo against hand figures --------------------------------------

@pytest.fixture(scope="module")
def fits(tmp_path_factory):
    return pelgrom.run_fits(CI_PAIRS, 1, tmp_path_factory.mktemp("pelgrom"), CI_MOS_UM, CI_MIM_UM)


@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
def test_mos_sigma_against_hand(fits, device):
    got_mv, hand_mv = fits[device]["sigma_dvt_mv"], fits[device]["hand_sigma_dvt_mv"]
    for (w, l), got, hand in zip(CI_MOS_UM, got_mv, hand_mv):
        assert abs(got / hand - 1) < TOLERANCE, f"{device} {w}x{l}: {got:.3f} mV against hand {hand:.3f} mV"


@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
def test_kit_form_fit_against_hand(fits, device):
    assert abs(fits[device]["kit_form_avt_mv_um"] / fits[device]["hand_avt_mv_um"] - 1) < TOLERANCE


def test_mim_sigma_against_hand(fits):
    mim = fits["cap_mim_m3_1"]
    for got, hand in zip(mim["sigma_dc_pct"], mim["hand_pair_pct"]):
        assert abs(got / hand - 1) < TOLERANCE
    # capacitance: the model's nominal value, the mean of 200 draws
    assert mim["c_ff"][0] == pytest.approx(pdk.mim_cap_ff(2.0, 2.0), rel=0.002)


def test_hand_figures_by_hand():
    # MIM: sqrt(2) x 0.47 % / (2 + 0.15) um for a 2 x 2 um pair
    assert pelgrom.hand_mim_pair_pct(2.0, 2.0) == pytest.approx(math.sqrt(2) * 0.47 / 2.15, rel=1e-9)
    # nfet_01v8 at 0.5 x 0.15 um, the PDK's three factors written out
    factor = (0.008 * 8 / 0.15 + 0.992) * (0.035 * 7 / 0.5 + 0.965) * (0.001 * 56 / 0.075 + 0.999)
    assert pelgrom.vth_geometry_factor("nfet_01v8", 0.5, 0.15) == pytest.approx(factor, rel=1e-9)
    assert factor == pytest.approx(3.604, abs=0.001)
    assert pelgrom.vth_geometry_factor("pfet_01v8", 0.5, 0.15) == 1.0
    assert pelgrom.hand_sigma_dvt_mv("nfet_01v8", 0.5, 0.15) == pytest.approx(
        1e3 * math.sqrt(2) * 3.356e-3 * factor / math.sqrt(0.075), rel=1e-9)


# ---- fits ------------------------------------------------------------------

def test_fit_exact_data_and_shape():
    x = [0.1, 1.0, 10.0]
    fit = pelgrom.fit_inverse_sqrt(x, [5.0 / math.sqrt(v) for v in x])
    assert fit["a"] == pytest.approx(5.0, rel=1e-9) and fit["residual_rms_pct"] < 1e-6
    shape = [3.0, 1.5, 1.0]
    fit = pelgrom.fit_inverse_sqrt(x, [5.0 * s / math.sqrt(v) for v, s in zip(x, shape)], shape)
    assert fit["a"] == pytest.approx(5.0, rel=1e-9)


def test_fit_residual_sees_a_point_off_the_law():
    x = [0.1, 1.0, 10.0]
    sigma = [5.0 / math.sqrt(v) for v in x]
    sigma[0] *= 1.5
    assert pelgrom.fit_inverse_sqrt(x, sigma)["residual_max_pct"] > 10


@pytest.mark.parametrize("x, sigma", [([1.0, 2.0], [1.0, 1.0]),            # too few points
                                      ([1.0, 2.0, -1.0], [1.0, 1.0, 1.0]),  # negative area
                                      ([1.0, 2.0, 3.0], [1.0, 0.0, 1.0]),   # zero sigma
                                      ([1.0, 2.0, 3.0], [1.0, np.nan, 1.0]),
                                      ([1.0, 2.0, 3.0], [1.0, 1.0])])
def test_fit_refuses_bad_input(x, sigma):
    with pytest.raises(ValueError):
        pelgrom.fit_inverse_sqrt(x, sigma)


# ---- failures --------------------------------------------------------------

def test_pair_sigmas_by_hand_and_missing_figure():
    figures = {"vth_n_0_0": 0.50, "vth_n_0_1": 0.49, "vth_n_0_2": 0.47, "vth_n_0_3": 0.50}
    # differences 0.01 and -0.03: sample sigma = |0.01 - (-0.03)| / sqrt(2)
    assert pelgrom.pair_sigmas(figures, "vth_n", 1, 2)[0] == pytest.approx(0.04 / math.sqrt(2), rel=1e-12)
    del figures["vth_n_0_3"]
    with pytest.raises(spice.SpiceError, match="vth_n_0_3"):
        pelgrom.pair_sigmas(figures, "vth_n", 1, 2)


def test_garbled_model_text_fails(monkeypatch):
    monkeypatch.setattr(pelgrom, "_combined", lambda name: "* nothing here\n")
    with pytest.raises(pdk.PdkError):
        pelgrom.mm_vth0_v_um("nfet_01v8")
    with pytest.raises(pdk.PdkError):
        pelgrom.vth_geometry_factor("nfet_01v8", 1.0, 0.15)


def test_deck_refuses_one_pair_and_a_wrong_device():
    with pytest.raises(ValueError):
        pelgrom.mc_deck(CI_MOS_UM, CI_MIM_UM, 1)
    with pytest.raises(ValueError):
        pelgrom.hand_avt_mv_um("nokit_fet")


def test_failed_ngspice_run_fails(tmp_path, monkeypatch):
    # a deck whose device is unknown to the kit: the run is void, never a zero
    monkeypatch.setattr(pelgrom, "mc_deck", lambda *a: "* bad\n" + spice.header("tt_mm")
                        + "x1 a 0 nokit_device\n.control\nop\n.endc\n.end\n")
    with pytest.raises(spice.SpiceError):
        pelgrom.run_fits(2, 1, tmp_path, CI_MOS_UM, CI_MIM_UM)


# ---- MIM mismatch of the two model libraries -------------------------------

def test_mim_mismatch_of_both_libraries():
    # sw_mm_cmim = 4.700e-03 in combined; 0.01*2.8 in czero of the libs.ref model
    combined = pelgrom.mim_mismatch_pct_um("combined")
    ngspice = pelgrom.mim_mismatch_pct_um("ngspice")
    assert combined == pytest.approx(0.47, rel=1e-12)
    assert ngspice == pytest.approx(2.8, rel=1e-12)
    assert combined == pytest.approx(pdk.mim_model()["mm_pct_um"], rel=1e-12)
    assert ngspice / combined == pytest.approx(5.96, abs=0.01)


@pytest.fixture
def fake_kit(tmp_path, monkeypatch):
    """A copy of the four MIM model files in a PDK folder of their own."""
    names = {
        "combined_global": ("libs.tech", "combined", "continuous", "models_global.spice"),
        "combined_capacitors": ("libs.tech", "combined", "continuous", "models_capacitors.spice"),
        "ngspice_wrapper": pelgrom.NGSPICE_MIM_WRAPPER,
        "ngspice_model": ("libs.ref", "sky130_fd_pr", "spice", "sky130_fd_pr__cap_mim_m3_1.model.spice"),
    }
    paths = {}
    for key, parts in names.items():
        path = tmp_path / "sky130A" / "/".join(parts)
        path.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(pdk.kit_file(*parts), path)
        paths[key] = path
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PDK", "sky130A")
    return paths


def test_mim_mismatch_reads_a_copied_kit(fake_kit):
    assert pelgrom.mim_mismatch_pct_um("combined") == pytest.approx(0.47, rel=1e-12)
    assert pelgrom.mim_mismatch_pct_um("ngspice") == pytest.approx(2.8, rel=1e-12)


@pytest.mark.parametrize("key, library", [("combined_global", "combined"), ("combined_capacitors", "combined"),
                                          ("ngspice_wrapper", "ngspice"), ("ngspice_model", "ngspice")])
def test_mim_mismatch_missing_file_fails(fake_kit, key, library):
    fake_kit[key].unlink()
    with pytest.raises(pdk.PdkError):
        pelgrom.mim_mismatch_pct_um(library)


@pytest.mark.parametrize("key, library, old, new", [
    ("combined_global", "combined", "sw_mm_cmim", "sw_mm_cmom"),
    ("combined_capacitors", "combined", "sw_mm_cmim/sqrt", "sw_mm_cmim*sqrt"),
    ("ngspice_wrapper", "ngspice", "sky130_fd_pr__cap_mim_m3_1.model.spice", "nokit.spice"),
    ("ngspice_model", "ngspice", "0.01*2.8*", "0.01*x*"),
    ("ngspice_model", "ngspice", "/sqrt(wc*lc*mf)", "/(wc*lc*mf)"),
])
def test_mim_mismatch_garbled_file_fails(fake_kit, key, library, old, new):
    text = fake_kit[key].read_text()
    assert old in text
    fake_kit[key].write_text(text.replace(old, new))
    with pytest.raises(pdk.PdkError):
        pelgrom.mim_mismatch_pct_um(library)


def test_mim_mismatch_refuses_an_unknown_library():
    with pytest.raises(ValueError):
        pelgrom.mim_mismatch_pct_um("nokit")


# ---- the study -------------------------------------------------------------

def test_study_states_the_model_and_both_margins(fits):
    text = pelgrom.study_markdown(fits, "python -m gimcap.pelgrom --pairs 100 --seed 1 --report study.md")
    assert "generated by `python -m gimcap.pelgrom --pairs 100 --seed 1 --report study.md`" in text
    assert "## 7. MIM mismatch models" in text
    assert "The study uses the combined library." in text
    section = text[text.index("## 7. MIM mismatch models"):]
    rows = [line for line in section.splitlines() if line.startswith("| libs.tech/")]
    assert [row.split(" | ")[0] for row in rows] == ["| libs.tech/combined", "| libs.tech/ngspice"] * 2


@pytest.mark.parametrize("k_sigma, coefficients, missing", [
    (None, {"combined": 0.47, "ngspice": 20.0}, "libs.tech/ngspice"),  # ngspice past the limit
    (10.0, {"combined": 0.47, "ngspice": 0.047}, "libs.tech/combined"),  # combined past the limit
])
def test_study_names_the_library_that_misses(fits, monkeypatch, k_sigma, coefficients, missing):
    changed = copy.deepcopy(fits)
    if k_sigma is not None:
        changed["cap_mim_m3_1"]["k_sigma_pct_sqrt_ff"] = k_sigma
    monkeypatch.setattr(pelgrom, "mim_mismatch_pct_um", lambda library: coefficients[library])
    text = pelgrom.study_markdown(changed, "study", sar8_samples=40)
    assert f"Under the coefficient of {missing} the worst code misses 3 sigma DNL <= 1/2 LSB at Cu." in text
    assert "Matching does not set Cu." not in text
