# ----------------------------------------------------------------------------
# magic.py: Magic batch runs and the MIM unit
# ----------------------------------------------------------------------------

from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

from . import pdk

# Magic prints these when a command fails but goes on; each voids the run.
_ERROR_RE = re.compile(r"^(Error|.*\berror\b.*while executing|Unknown command|Invalid)", re.IGNORECASE)
# DRC count line of gimcap's scripts
_DRC_RE = re.compile(r"DRC_COUNT\s+(\d+)")


class MagicError(RuntimeError):
    """Magic could not run, or its run is void."""


# ---- batch run -------------------------------------------------------------

def run(script: str, run_dir: Path | str, *, writes: tuple[str, ...] = ()) -> str:
    """Run Tcl `script` in an emptied `run_dir`; every file of `writes` must appear."""
    executable = shutil.which("magic")
    if executable is None:
        raise MagicError("magic is not on PATH")
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    (run_dir / "run.tcl").write_text(script.rstrip() + "\nquit -noprompt\n")
    process = subprocess.run(
        [executable, "-dnull", "-noconsole", "-rcfile", str(pdk.magicrc()), "run.tcl"],
        cwd=run_dir, capture_output=True, text=True, stdin=subprocess.DEVNULL,
    )
    output = process.stdout + "\n" + process.stderr
    (run_dir / "magic.log").write_text(output)

    # exit code, error lines, expected files
    if process.returncode != 0:
        raise MagicError(f"magic exited {process.returncode} in {run_dir}")
    errors = [line for line in output.splitlines() if _ERROR_RE.match(line.strip())]
    if errors:
        raise MagicError(f"magic run in {run_dir} failed: {errors[:3]}")
    missing = [name for name in writes if not (run_dir / name).is_file()]
    if missing:
        raise MagicError(f"magic run in {run_dir} wrote no {', '.join(missing)}")
    return output


def drc_and_write_tcl(cell: str, gds_name: str | None = None) -> str:
    """Tcl that checks the cell in Magic, prints DRC_COUNT and writes its .mag and GDS."""
    return f"""
# DRC and output
select top cell
drc check
drc catchup
puts "DRC_COUNT [drc list count total]"
if {{[drc list count total] > 0}} {{puts "DRC_WHY [drc listall why]"}}
save {cell}
gds write {gds_name or cell + '.gds'}
"""


def drc_count(output: str) -> int:
    """The last 'DRC_COUNT N' that a script printed; fails when absent."""
    counts = _DRC_RE.findall(output)
    if not counts:
        raise MagicError("no DRC_COUNT line in Magic's output")
    return int(counts[-1])


# ---- MIM unit --------------------------------------------------------------

def mim_unit_tcl(cell: str, w_um: float, l_um: float, plate_um: tuple[float, float, float, float],
                 contact_inset_um: float) -> str:
    """Tcl that paints one cap_mim_m3_1 unit with no side contact."""
    # Bottom-plate vias are drawn later, in klayout.db.
    x1, y1, x2, y2 = (pdk.snap_um(value) for value in plate_um)
    w, l, inset = pdk.snap_um(w_um), pdk.snap_um(l_um), pdk.snap_um(contact_inset_um)
    return f"""
snap internal
load {cell}
box values 0 0 0 0

# bottom plate
box {x1}um {y1}um {x2}um {y2}um
paint m3

# MIM and top-plate contact
box 0um 0um {w}um {l}um
paint mimcap
box {inset}um {inset}um {w - inset}um {l - inset}um
paint mimcc
box {inset - 0.005:.3f}um {inset - 0.005:.3f}um {w - inset + 0.005:.3f}um {l - inset + 0.005:.3f}um
paint m4

{drc_and_write_tcl(cell)}"""


def draw_mim_unit(cell: str, w_um: float, l_um: float, plate_um: tuple[float, float, float, float],
                  contact_inset_um: float, run_dir: Path | str) -> Path:
    """Draw one MIM unit, DRC clean in Magic; returns its GDS."""
    run_dir = Path(run_dir)
    output = run(mim_unit_tcl(cell, w_um, l_um, plate_um, contact_inset_um), run_dir, writes=(f"{cell}.gds",))
    errors = drc_count(output)
    if errors:
        raise MagicError(f"Magic finds {errors} DRC errors in the MIM unit {cell} (see {run_dir}/magic.log)")
    return run_dir / f"{cell}.gds"
