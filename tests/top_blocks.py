# ----------------------------------------------------------------------------
# top_blocks.py: stand-in blocks of sar8 (test helper)
# ----------------------------------------------------------------------------

import json
from pathlib import Path

import klayout.db as db

from gimcap import pdk
from gimcap.sar import dac, logicflow

COMPARATOR_PORTS = ["CLK", "INP", "INN", "CMPP", "CMPN", "VDD", "VSS"]
AXIS_UM = 50.0

# dac pins on the south edge, the N half mirrored about the axis
WEST_PINS = {"FN1": 2.0, "FP2": 15.0, "FP3": 20.0, "FP4": 23.0, "FP5": 26.0, "FP6": 29.0, "FP7": 31.0}
EAST_PINS = {("FP1" if net == "FN1" else "FN" + net[2:]): 2 * AXIS_UM - x for net, x in WEST_PINS.items()}


class Cell:
    """One stand-in cell on SKY130's GDS layers, in um."""

    def __init__(self, name: str, box_um: tuple[float, float, float, float]):
        self.layout = db.Layout()
        self.layout.dbu = pdk.DBU_UM
        self.name = name
        self.top = self.layout.create_cell(name)
        self.box("boundary", *box_um)

    def box(self, layer: str, x1, y1, x2, y2):
        self.top.shapes(self.layout.layer(*pdk.LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))

    def pin(self, metal: str, net: str, x1, y1, x2, y2, x, y):
        self.box(metal, x1, y1, x2, y2)
        self.top.shapes(self.layout.layer(*pdk.LAYERS[f"{metal}_label"])).insert(
            db.DText(net, db.DTrans(x, y)))

    def write(self, build: Path, meta: dict, ports: list[str]):
        for folder in ("gds", "meta", "spice"):
            (build / folder).mkdir(parents=True, exist_ok=True)
        self.layout.write(str(build / "gds" / f"{self.name}.gds"))
        (build / "meta" / f"{self.name}.json").write_text(json.dumps(meta))
        (build / "spice" / f"{self.name}.spice").write_text(f".subckt {self.name} {' '.join(ports)}\n.ends\n")


def standin_dac() -> tuple[Cell, dict]:
    cell = Cell("dac", (-10.0, -20.0, 110.0, 40.0))
    for net, x in {**WEST_PINS, **EAST_PINS}.items():
        cell.pin("met4", net, x - 0.15, -20.0, x + 0.15, -18.0, x, -19.75)
    for net, x in (("TOPP", AXIS_UM - 0.75), ("TOPN", AXIS_UM + 0.75)):
        cell.pin("met4", net, x - 0.25, 0.0, x + 0.25, 40.0, x, 39.75)
    for net, x in (("VINP", 10.0), ("VINN", 90.0)):
        cell.pin("met4", net, x - 0.15, 35.0, x + 0.15, 40.0, x, 39.75)
    cell.pin("met3", "CLK", -5.19, 38.6, 105.19, 39.4, -5.0, 39.0)
    cell.box("met4", AXIS_UM - 0.2, 0.0, AXIS_UM + 0.2, 40.0)
    plates = {}
    for k, group in enumerate(dac.GROUPS):
        for side, x in (("P", 2.0 + 3 * k), ("N", 2 * AXIS_UM - 2.0 - 3 * k)):
            cell.box("met2", x - 0.14, 0.0, x + 0.14, 0.5)
            plates[f"B{side}_{group}"] = [x, 0.1]
    boxes = {"cdac": [0, 0, 100, 30], "shield": [AXIS_UM - 0.2, 0, AXIS_UM + 0.2, 40],
             "spine_TOPP": [AXIS_UM - 1.0, 0, AXIS_UM - 0.5, 40], "spine_TOPN": [AXIS_UM + 0.5, 0, AXIS_UM + 1.0, 40],
             "sampswitch_P": [0, 31, 45, 37], "sampswitch_N": [55, 31, 100, 37],
             "rail_CLK": [-5.19, 38.6, 105.19, 39.4], "rail_VDD": [-10, -17.4, 110, -16.6],
             "rail_VSS": [-8.5, -16.1, 108.5, -15.3]}
    for key in ("rail_VDD", "rail_VSS"):
        cell.box("met3", *boxes[key])
    meta = {"cell": "dac", "axis_um": AXIS_UM, "dummies": 0, "boxes_um": boxes, "plates_met2_um": plates,
            "layout_rule": {"mos_rows": [], "mim_arrays": []}}
    return cell, meta


def standin_comparator() -> tuple[Cell, dict]:
    cell = Cell("comparator", (-15.0, -18.0, 15.0, 16.0))
    cell.pin("met3", "INP", -12.2, -18.0, -11.8, -5.0, -12.0, -17.8)
    cell.pin("met3", "INN", 11.8, -18.0, 12.2, -5.0, 12.0, -17.8)
    cell.pin("met3", "CMPP", -9.7, 7.81, -6.8, 8.15, -9.5, 7.98)
    cell.pin("met3", "CMPN", 6.8, 7.81, 9.7, 8.15, 9.5, 7.98)
    cell.pin("met3", "CLK", -14.1, 9.91, 14.1, 10.25, -13.9, 10.08)
    cell.pin("met3", "VDD", -14.8, 10.61, 14.8, 10.95, -14.6, 10.78)
    cell.pin("met3", "VSS", -9.3, 0.6, 9.3, 0.94, -9.1, 0.77)
    return cell, {"cell": "comparator", "dummies": 0, "layout_rule": {"mos_rows": [], "mim_arrays": []}}


def standin_logic() -> tuple[Cell, dict]:
    cell = Cell("sarlogic", (0.0, 0.0, 54.28, 54.4))
    for k in range(1, 8):
        for net, x in ((f"FP[{k}]", 26.91 + 0.92 * (k - 1)), (f"FN[{k}]", 33.35 + 0.92 * (k - 1))):
            cell.pin("met2", net, x - 0.13, 45.0, x + 0.13, 54.4, x, 54.157)
    for net, y in (("CMPP", 28.9), ("CMPN", 30.26), ("CKC", 31.62)):
        cell.pin("met3", net, 0.0, y - 0.165, 6.0, y + 0.165, 0.4, y)
    for k, net in enumerate(["CLK"] + [f"DOUT[{k}]" for k in range(8)] + ["DONE"]):
        x = 38.87 + 0.92 * k
        cell.pin("met2", net, x - 0.13, 0.0, x + 0.13, 6.0, x, 0.242)
    cell.pin("met4", "VSS", 10.26, 5.2, 11.86, 49.2, 11.06, 27.2)
    cell.pin("met4", "VDD", 23.83, 5.2, 25.43, 49.2, 24.63, 27.2)
    return cell, {"cell": "sarlogic", "kind": "logic", "dummies": 0}


def write_blocks(build: Path) -> Path:
    """The three stand-ins under build/gds, build/meta and build/spice."""
    for (cell, meta), ports in ((standin_dac(), dac.PORTS), (standin_comparator(), COMPARATOR_PORTS),
                                (standin_logic(), logicflow.PORTS)):
        cell.write(build, meta, ports)
    return build
