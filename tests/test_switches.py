# ----------------------------------------------------------------------------
# test_switches.py: sampling and reference switch generators
# ----------------------------------------------------------------------------

import pytest

from gimcap.primitives import devrow, switches
from gimcap.primitives.devrow import Device, Group, Mim, Strap


# ---- arguments -------------------------------------------------------------

@pytest.mark.parametrize("device, name", [
    (Device("MA", "nokit", 1.0, 0.15, 1, "D", "G", "S"), "device"),
    (Device("MB", "nfet_01v8", 0.8, 0.15, 2, "D", "G", "S"), "MB w_um"),        # 0.4 um fingers
    (Device("MC", "nfet_01v8", 1.0, 0.1, 1, "D", "G", "S"), "MC l_um"),
    (Device("MD", "nfet_01v8", 1.0, 0.15, 0, "D", "G", "S"), "MD fingers"),
    (Device("ME", "nfet_01v8", 3.0, 0.15, 3, "D", "G", "S", dummies=True), "ME dummies"),
    (Device("MF", "nfet_01v8", 2.0, 0.5, 2, "D", "G", "S", dummies=True), "MF dummies"),
])
def test_bad_device_names_the_argument(device, name):
    with pytest.raises(ValueError, match=name):
        devrow.check_device(device)


def test_reference_sizes_follow_the_starting_level():
    # the holding device as wide as the moving one, then every pfet three times wider
    wn, wp, fingers = switches.reference_sizes(16, "VSS")
    assert (wn, wp, fingers) == (4.0, 12.0, 2)
    assert switches.reference_sizes(16, "VDD") == (4.0, 12.0, 2)
    assert switches.reference_sizes(8, "VDD") == (2.0, 6.0, 2)
    assert switches.reference_sizes(4, "VDD") == (1.0, 3.0, 2)
    assert switches.reference_sizes(2, "VDD") == (0.5, 1.5, 1)
    assert switches.reference_sizes(1, "VDD") == (0.42, 1.26, 1)
    assert switches.reference_sizes(1, "VSS") == (0.42, 1.26, 1)


@pytest.mark.parametrize("start", ["VSS", "VDD"])
def test_reference_pull_up_is_three_times_the_pull_down(start):
    assert switches.PULL_UP_RATIO == 3.0
    for _, cu in switches.REFERENCE_GROUPS:
        wn, wp, _ = switches.reference_sizes(cu, start)
        assert wp == pytest.approx(switches.PULL_UP_RATIO * wn), cu


@pytest.mark.parametrize("cu, start, name", [(16, "nokit", "start"), (0, "VSS", "cu"), (2.0, "VSS", "cu")])
def test_reference_sizes_refuse(cu, start, name):
    with pytest.raises(ValueError, match=name):
        switches.reference_sizes(cu, start)


def test_reference_bank_needs_a_level_a_group(tmp_path):
    with pytest.raises(ValueError, match="start"):
        switches.draw_reference("bank", tmp_path, groups=[("U1", 16), ("B1", 1)], start=["VSS"])
    with pytest.raises(ValueError, match="groups"):
        switches.draw_reference("bank", tmp_path, groups=[])


# ---- channel ---------------------------------------------------------------

def test_tracks_share_a_level_only_where_they_clear():
    # 0.9 um tracks around single vias: ends 0.4 um apart share, 0.395 do not
    lo = devrow.track_extent(0.0, 0.0)
    assert lo == (-0.45, 0.45)
    assert devrow.assign_tracks({"A": (0.0, 0.0), "B": (1.3, 1.3)}, ["A", "B"]) == {"A": 0, "B": 0}
    assert devrow.assign_tracks({"A": (0.0, 0.0), "B": (1.295, 1.295)}, ["A", "B"]) == {"A": 0, "B": 1}
    # order decides the level, in both orders
    assert devrow.assign_tracks({"A": (0, 5), "B": (1, 2)}, ["B", "A"]) == {"B": 0, "A": 1}
    assert devrow.assign_tracks({"A": (0, 5), "B": (1, 2)}, ["A", "B"]) == {"A": 0, "B": 1}


def test_track_order_must_name_every_net():
    with pytest.raises(ValueError, match="C"):
        devrow.assign_tracks({"A": (0, 1), "C": (3, 4)}, ["A"])


def test_straps_of_two_nets_keep_their_pitch():
    pitch = devrow.STRAP_PITCH_UM
    ok = [(Strap("A", 0.0, 0.0, "a"), 5.0), (Strap("B", pitch, 0.0, "b"), 6.0)]
    devrow.check_straps(ok)
    devrow.check_straps(list(reversed(ok)))
    near = [(Strap("A", 0.0, 0.0, "a"), 5.0), (Strap("B", pitch - 0.005, 0.0, "b"), 6.0)]
    for straps in (near, list(reversed(near))):
        with pytest.raises(ValueError, match="straps of"):
            devrow.check_straps(straps)
    # same net, or apart in y by a pitch
    devrow.check_straps([(Strap("A", 0.0, 0.0, "a"), 5.0), (Strap("A", 0.1, 0.0, "b"), 6.0)])
    devrow.check_straps([(Strap("A", 0.0, 0.0, "a"), 2.0), (Strap("B", 0.1, 2.0 + pitch, "b"), 6.0)])


# ---- netlist ---------------------------------------------------------------

def test_netlist_shorts_end_dummies_and_puts_the_top_plate_first():
    groups = [Group("n", [Device("MS", "nfet_01v8", 5.0, 0.15, 2, "VOUT", "G", "VIN", dummies=True),
                          Device("MQ", "nfet_01v8", 1.0, 0.15, 1, "Q", "CKB", "VSS")], ring="p", body="VSS")]
    text = devrow.netlist("sw", ["VIN", "VOUT"], groups, Mim("CB", 14, 14, top="P", bottom="Q"), "test")
    lines = [line for line in text.splitlines() if line.startswith("X")]
    assert lines[0] == "XMS_1 VOUT G VIN VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15"
    assert "XMS_DUMMY1 VIN VIN VIN VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15" in lines
    assert "XMS_DUMMY2 VIN VIN VIN VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15" in lines
    assert lines[-1] == "XCB P Q sky130_fd_pr__cap_mim_m3_1 w=14 l=14"


def test_committed_netlist_holds_every_device_of_the_table():
    text = open("spice/sampswitch.spice").read()
    for name, (_, w, l, fingers, d, g, s) in switches.SAMPLING_DEVICES.items():
        found = [line for line in text.splitlines() if line.startswith(f"X{name}_") and "DUMMY" not in line]
        assert len(found) == fingers, name
        assert found[0].split()[1:4] == [d, g, s]


def test_committed_bank_fires_on_a_rising_input():
    # a group that starts at VSS: pre-inverter D to X, driver X to B; one at VDD: driver D to B
    text = open("spice/refswitch.spice").read()
    devices = {line.split()[0]: line.split()[1:4] for line in text.splitlines() if line.startswith("X")}
    for group, start in zip([g for g, _ in switches.REFERENCE_GROUPS], switches.REFERENCE_STARTS):
        if start == "VSS":
            assert devices[f"XMNI_{group}_1"] == [f"X_{group}", f"D_{group}", "VSS"]
            assert devices[f"XMPI_{group}_1"] == [f"X_{group}", f"D_{group}", "VDD"]
            assert devices[f"XMP_{group}_1"][:2] == [f"B_{group}", f"X_{group}"]
        else:
            assert f"XMNI_{group}_1" not in devices
            assert devices[f"XMN_{group}_1"][:2] == [f"B_{group}", f"D_{group}"]


def test_pre_inverter_sizes():
    # a third of the 12 um pull-up that moves a 16-Cu group, its reset half that
    assert switches.pre_sizes(16) == (4.0, 2.0)
    assert switches.pre_sizes(1) == (0.42, 0.42)


def test_committed_bank_has_the_table_sizes():
    # every finger of each driver and pre-inverter at the generator's width
    text = open("spice/refswitch.spice").read()
    widths = {}
    for line in text.splitlines():
        if line.startswith("X") and "DUMMY" not in line:
            name = line.split()[0].rsplit("_", 1)[0][1:]
            widths.setdefault(name, []).append(float(line.split("w=")[1].split()[0]))
    for (group, cu), start in zip(switches.REFERENCE_GROUPS, switches.REFERENCE_STARTS):
        wn, wp, fingers = switches.reference_sizes(cu, start)
        assert widths[f"MN_{group}"] == pytest.approx([wn / fingers] * fingers), group
        assert widths[f"MP_{group}"] == pytest.approx([wp / fingers] * fingers), group
        if start == "VSS":
            assert [widths[f"MNI_{group}"], widths[f"MPI_{group}"]] == [[w] for w in switches.pre_sizes(cu)]
