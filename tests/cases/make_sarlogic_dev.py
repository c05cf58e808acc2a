# ----------------------------------------------------------------------------
# make_sarlogic_dev.py: writes the stand-in final netlist sarlogic_dev.v
# ----------------------------------------------------------------------------

"""Yosys maps logic.v onto the kit's cells; the edits below then add what the
flow's repair, resizing and filling would: buffers, a resized gate and
flip-flop, fill, tap and antenna cells, and power pins on every cell."""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
LIB  = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
OUT  = HERE / "sarlogic_dev.v"
POWER = ".VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD)"


def synthesise() -> str:
    with tempfile.TemporaryDirectory() as folder:
        raw = Path(folder) / "synth.v"
        script = (HERE / "sarlogic_dev.ys").read_text().format(liberty=LIB, rtl=ROOT / "gimcap/sar/logic.v",
                                                                out=raw)
        (Path(folder) / "synth.ys").write_text(script)
        subprocess.run(["yosys", "-q", "-s", "synth.ys"], cwd=folder, check=True)
        return raw.read_text()


def edit(text: str) -> str:
    text = re.sub(r"^\s*/\*.*?\*/\s*$", "", text, flags=re.M)

    # repair: a buffer after the comparator input and one on a decision flag
    text = text.replace("(CMPP)", "(net_cmpp)")
    text = text.replace(".A(\\dec[3] ),\n    .B(\\bit_q[3] )", ".A(net_dec3),\n    .B(\\bit_q[3] )")
    buffers = ("  sky130_fd_sc_hd__buf_2 input1 (\n    .A(CMPP),\n    .X(net_cmpp)\n  );\n"
               "  sky130_fd_sc_hd__clkbuf_2 rebuffer1 (\n    .A(\\dec[3] ),\n    .X(net_dec3)\n  );\n")

    # resizing: one gate and one flip-flop a size up
    text = text.replace("sky130_fd_sc_hd__and2_1 valid_gate", "sky130_fd_sc_hd__and2_2 valid_gate")
    text = re.sub(r"sky130_fd_sc_hd__dfrtp_1 (\S+) \(\n    \.CLK\(\\clock_bit\[5\] \)",
                  r"sky130_fd_sc_hd__dfrtp_2 \1 (\n    .CLK(\\clock_bit[5] )", text)

    # filling: fill, tap and antenna cells
    physical = ("  sky130_fd_sc_hd__fill_1 FILLER_0_1 ();\n  sky130_fd_sc_hd__fill_8 FILLER_0_2 ();\n"
                "  sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();\n  sky130_fd_sc_hd__decap_4 FILLER_1_0 ();\n"
                "  sky130_fd_sc_hd__diode_2 ANTENNA_1 (\n    .DIODE(CMPN)\n  );\n")

    text = text.replace("  wire CLK;", "  wire CLK;\n  wire net_cmpp;\n  wire net_dec3;", 1)
    text = text.replace("endmodule", buffers + physical + "endmodule")

    # power pins on every cell, supply ports on the module
    text = re.sub(r"(\n  sky130_fd_sc_hd__\w+ \S+\s+\()", r"\1\n    " + POWER.replace("\\", "\\\\") + ",", text)
    text = text.replace("(VDD),);", "(VDD)\n  );")
    text = text.replace("module sarlogic(", "module sarlogic(VDD, VSS, ", 1)
    text = text.replace("  wire CLK;", "  inout VDD;\n  inout VSS;\n  wire CLK;", 1)
    banner = ("// " + "-" * 76 + "\n// sarlogic_dev.v: stand-in final netlist, written by make_sarlogic_dev.py\n"
              "// " + "-" * 76 + "\n\n")
    return banner + text


if __name__ == "__main__":
    OUT.write_text(edit(synthesise()))
    sys.exit(0)
