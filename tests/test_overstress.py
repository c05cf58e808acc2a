# ----------------------------------------------------------------------------
# test_overstress.py: the sampling switch's overstress proof
# ----------------------------------------------------------------------------

import subprocess
from pathlib import Path

import numpy as np
import pytest

from gimcap import overstress, pdk
from gimcap.overstress import Mos

NMOS = Mos("X1", "n", "sky130_fd_pr__nfet_01v8", "d", "g", "s", "b", "w=1 l=0.15")
PMOS = Mos("X2", "p", "sky130_fd_pr__pfet_01v8", "d", "g", "s", "b", "w=1 l=0.15")


def nodes(prefix):
    return {t: f"{prefix}{t}" for t in "dgsb"}


def test_source_is_the_terminal_the_model_takes():
    # nfet: the lower of drain and source; pfet: the higher
    one = lambda v: np.array([v])
    n = overstress.device_voltages("n", one(0.2), one(2.0), one(1.0), one(0.0))
    assert {k: round(float(v[0]), 3) for k, v in n.items()} == {"vgs": 1.8, "vgd": 1.0, "vds": 0.8,
                                                               "vbs": 0.2, "vgb": 2.0}
    p = overstress.device_voltages("p", one(0.2), one(0.0), one(1.0), one(1.8))
    assert {k: round(float(v[0]), 3) for k, v in p.items()} == {"vgs": 1.0, "vgd": 0.2, "vds": 0.8,
                                                               "vbs": 0.8, "vgb": 1.8}


@pytest.mark.parametrize("vgs, fails", [(1.949, False), (1.951, True)])
def test_a_value_just_past_the_rating_fails_naming_device_and_instant(vgs, fails):
    time = np.array([0.0, 1e-9, 2e-9])
    waves = {"ad": np.zeros(3), "ag": np.array([0.0, vgs, 0.0]), "as": np.zeros(3), "ab": np.zeros(3)}
    _, failures = overstress.judge(time, waves, [("xsp.X1", NMOS, nodes("a"))])
    assert bool(failures) == fails
    if fails:
        assert (failures[0].device, failures[0].quantity) == ("xsp.X1", "vgs")
        assert failures[0].at_ns == pytest.approx(1.0)


@pytest.mark.parametrize("first, second", [(1.5, 1.9), (1.9, 1.5)])
def test_each_device_keeps_its_own_largest_value(first, second):
    time = np.array([0.0, 1e-9])
    waves = {"ad": np.array([0.0, first]), "ag": np.zeros(2), "as": np.zeros(2), "ab": np.zeros(2),
             "bd": np.array([1.8 - second, 1.8]), "bg": np.full(2, 1.8), "bs": np.full(2, 1.8), "bb": np.full(2, 1.8)}
    table, failures = overstress.judge(time, waves, [("A", NMOS, nodes("a")), ("B", PMOS, nodes("b"))])
    vds = {w.device: w.value_v for w in table if w.quantity == "vds"}
    assert vds == {"A": pytest.approx(first), "B": pytest.approx(second)}
    assert not failures


def test_a_node_missing_from_the_waveform_data_fails():
    time = np.array([0.0, 1e-9])
    waves = {"ad": np.zeros(2), "ag": np.zeros(2), "as": np.zeros(2)}
    with pytest.raises(overstress.OverstressError, match="ab missing"):
        overstress.judge(time, waves, [("xsp.X1", NMOS, nodes("a"))])


def test_garbled_or_missing_waveform_file_fails(tmp_path):
    with pytest.raises(overstress.OverstressError, match="missing"):
        overstress.read_waves(tmp_path / "none.txt", ["a"])
    bad = tmp_path / "bad.txt"
    bad.write_text("0 0\n1e-9 x\n")
    with pytest.raises(overstress.OverstressError, match="unparsed"):
        overstress.read_waves(bad, ["a"])


def test_netlist_without_the_switch_or_its_devices_fails():
    with pytest.raises(overstress.OverstressError, match="no .subckt"):
        overstress.subckt_devices(".subckt other A B\n.ends\n", "sampswitch")
    with pytest.raises(overstress.OverstressError, match="holds no"):
        overstress.subckt_devices(".subckt sampswitch A B\nR1 A B 1k\n.ends\n", "sampswitch")


def test_boot_voltage_against_a_hand_calculation(tmp_path):
    # By hand: the boot capacitor, charged to VDD, shares its charge with the
    # gate node and the top plate's parasitics: Vb = VDD Cb / (Cb + Cp). Cp is
    # the gate oxide of the devices on G (8.3 fF/um2 over 4.2 um2) with 0.3 fF
    # of overlap a um of gate edge on each side (23.7 um), and 25 fF of junction
    # and n-well on P and G: 35 + 14 + 25 = 74 fF.
    cb_ff = pdk.mim_cap_ff(14.0, 14.0)
    hand_v = 1.8 * cb_ff / (cb_ff + 74.0)
    corner = {"process": "tt", "temp": 27, "vdd": 1.8}
    result = overstress.run_corner(Path("spice/sampswitch.spice"), Path("spice/cdac.spice"), corner,
                                   tmp_path / "run")
    print(f"boot voltage {result['boot_v']:.4f} V, by hand {hand_v:.4f} V")
    assert result["boot_v"] == pytest.approx(hand_v, rel=0.05)
    assert not result["failures"]


def test_a_planted_unprotected_switch_fails_the_proof(tmp_path):
    # the patch moves the gate discharge from the bottom plate to VSS
    copy = tmp_path / "copy"
    (copy / "spice").mkdir(parents=True)
    for name in ("sampswitch.spice", "cdac.spice"):
        (copy / "spice" / name).write_text(Path("spice", name).read_text())
    patch = Path("tests/faults/unprotected_discharge.patch").resolve()
    done = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    corner = {"process": "tt", "temp": 27, "vdd": 1.8}
    result = overstress.run_corner(copy / "spice/sampswitch.spice", copy / "spice/cdac.spice", corner,
                                   tmp_path / "run")
    assert result["failures"]
    assert all("XMD_" in failure.device for failure in result["failures"])
    assert max(f.value_v for f in result["failures"]) > overstress.RATING_V + 0.3
