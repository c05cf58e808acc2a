# ----------------------------------------------------------------------------
# build.py: layouts, netlists and symbols of the signed-off cells
# ----------------------------------------------------------------------------

from __future__ import annotations

import argparse
import shutil
import sys
import tomllib
from pathlib import Path

from . import digest
from .comparator import layout as comparator
from .primitives import library, switches
from .sar import cdac, dac, logicflow, top

CONFIG = Path("signoff/sar8.toml")

# cell -> (kind, generator); each generator's module holds its cells' arguments
GENERATORS = {name: ("caparray", cdac.draw) for name in cdac.ARRAYS}
GENERATORS.update({name: (kind, library.draw) for name, (kind, _) in library.CELLS.items()})
GENERATORS.update({"sampswitch": ("switch", switches.draw_sampling), "refswitch": ("switch", switches.draw_reference)})
GENERATORS["comparator"] = ("comparator", comparator.draw)
GENERATORS["dac"] = ("block", dac.draw)
GENERATORS["sarlogic"] = ("logic", logicflow.draw)
GENERATORS["sar8"] = ("top", top.draw)


class BuildError(RuntimeError):
    """The cell list and the generators disagree, or the list can't be read."""


# ---- cell list -------------------------------------------------------------

def listed_cells(config: Path | str = CONFIG) -> list[str]:
    """The [library] cells of a sign-off configuration."""
    config = Path(config)
    if not config.is_file():
        raise BuildError(f"sign-off configuration missing: {config}")
    try:
        data = tomllib.loads(config.read_text())
    except tomllib.TOMLDecodeError as error:
        raise BuildError(f"{config} can't be read: {error}") from None
    cells = data.get("library", {}).get("cells")
    if not isinstance(cells, list) or not cells or not all(isinstance(cell, str) for cell in cells):
        raise BuildError(f"{config} has no [library] cells list of names")
    repeated = sorted({cell for cell in cells if cells.count(cell) > 1})
    if repeated:
        raise BuildError(f"{config} lists {', '.join(repeated)} more than once")
    return cells


def check_cells(cells: list[str], generators: dict = GENERATORS) -> None:
    """Fails naming a listed cell with no generator, or a generator's cell not listed."""
    problems = []
    ungenerated = [cell for cell in cells if cell not in generators]
    if ungenerated:
        problems.append(f"no generator for listed cell {', '.join(ungenerated)}")
    unlisted = [cell for cell in generators if cell not in cells]
    if unlisted:
        problems.append(f"generator's cell {', '.join(unlisted)} not in [library] cells")
    if problems:
        raise BuildError("; ".join(problems))


def cells_of_kind(kind: str | None, config: Path | str = CONFIG, generators: dict = GENERATORS) -> list[str]:
    """Listed cells, in list order, of one generator kind (all when kind is None)."""
    cells = listed_cells(config)
    check_cells(cells, generators)
    kinds = sorted({cell_kind for cell_kind, _ in generators.values()})
    if kind is not None and kind not in kinds:
        raise BuildError(f"no generator kind {kind}; the kinds are {', '.join(kinds)}")
    return [cell for cell in cells if kind is None or generators[cell][0] == kind]


# ---- build -----------------------------------------------------------------

def build(out: Path | str, config: Path | str = CONFIG, generators: dict = GENERATORS) -> dict:
    """Every listed cell into out/gds, out/spice, out/xschem, out/meta, out/layout and out/cells/CELL.

    out/layout/CELL.digest is the digest of the cell's GDS (gimcap.digest).
    """
    out = Path(out)
    made = {}
    for name in cells_of_kind(None, config, generators):
        _, generator = generators[name]
        cell_dir = out / "cells" / name
        try:
            layout = generator(name, cell_dir)
        except (logicflow.FlowError, top.TopError) as error:
            raise BuildError(f"{name}: {error}") from None
        for view, source in (("gds", layout.gds), ("spice", cell_dir / f"{name}.spice"),
                             ("xschem", cell_dir / f"{name}.sym"), ("meta", cell_dir / f"{name}.json")):
            (out / view).mkdir(parents=True, exist_ok=True)
            shutil.copy(source, out / view / Path(source).name)
        digest.write(out / "gds" / Path(layout.gds).name, name, out / "layout" / f"{name}.digest")
        made[name] = layout
    return made


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m gimcap.build",
                                     description="Build every cell of the sign-off list.")
    parser.add_argument("out", nargs="?", help="build folder")
    parser.add_argument("--config", default=str(CONFIG), help="sign-off configuration")
    parser.add_argument("--list", nargs="?", const="", metavar="KIND",
                        help="print the listed cells (of one generator kind) and build nothing")
    args = parser.parse_args(argv)
    try:
        if args.list is not None:
            print(" ".join(cells_of_kind(args.list or None, args.config)))
            return 0
        if not args.out:
            parser.error("a build folder or --list is needed")
        for name, layout in build(args.out, args.config).items():
            meta = layout.meta
            print(f"{name}: {meta['width_um']} x {meta['height_um']} um, {meta['dummies']} dummy units")
    except (BuildError, digest.DigestError) as error:
        print(f"gimcap.build: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
