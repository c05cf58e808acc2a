# ----------------------------------------------------------------------------
# xschem_netlist.py: netlist one symbol's instance through xschem (test helper)
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from gimcap import pdk


def symbol_pins(symbol: Path) -> list[str]:
    """The pin names of a symbol, in the order they are written."""
    return re.findall(r"^B 5 \S+ \S+ \S+ \S+ \{name=(\S+) dir", Path(symbol).read_text(), re.M)


def example_schematic(symbol: Path, ports: list[str]) -> str:
    """A schematic with one instance of `symbol`, a labelled wire on each pin."""
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"C {{{symbol}}} 0 0 0 0 {{name=x1}}"]
    pins = re.findall(r"^B 5 (\S+) (\S+) \S+ \S+ \{name=(\S+) dir", Path(symbol).read_text(), re.M)
    assert [name for *_, name in pins] == ports
    for k, (x1, y1, name) in enumerate(pins):
        x = float(x1) + 2.5
        y = float(y1) + 2.5
        end = x - 40 if x < 0 else x + 40
        lines.append(f"N {x:g} {y:g} {end:g} {y:g} {{lab=net_{name}}}")
        lines.append(f"C {{lab_pin.sym}} {end:g} {y:g} {0 if x < 0 else 2} 0 {{name=p{k} lab=net_{name}}}")
    return "\n".join(lines) + "\n"


def instance_line(tmp_path: Path, symbol: Path, ports: list[str]) -> list[list[str]]:
    """The x1 lines, continuations joined, of xschem's netlist of an example schematic around `symbol`."""
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on PATH")
    (tmp_path / "example.sch").write_text(example_schematic(symbol, ports))
    # xschem exits 1 without a netlist when HOME has no .xschem folder
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    (tmp_path / "out").mkdir()
    rcfile = pdk.kit_file("libs.tech", "xschem", "xschemrc")
    process = subprocess.run(
        ["xschem", "--rcfile", str(rcfile), "--tcl", "set undo_type memory", "-n", "-s", "-q", "-x",
         "-o", str(tmp_path / "out"), "-N", "example.spice", str(tmp_path / "example.sch")],
        cwd=tmp_path, capture_output=True, text=True, env=dict(os.environ, HOME=str(home)), timeout=120)
    assert process.returncode == 0, process.stderr
    # xschem breaks a long line and goes on after a "+"
    lines = []
    for line in (tmp_path / "out" / "example.spice").read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += line[1:]
        else:
            lines.append(line)
    return [line.split() for line in lines if line.startswith("x1 ")]
