# ----------------------------------------------------------------------------
# floorplan.py: floorplan picture of a placed block
# ----------------------------------------------------------------------------

from __future__ import annotations

import argparse
import sys
from pathlib import Path

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt                          # noqa: E402
from matplotlib.patches import Rectangle                 # noqa: E402

from .. import pdk                                       # noqa: E402
from .. import gdsread                                   # noqa: E402

GENERATOR = "gimcap.sar.floorplan"

# the block's own wiring, by layer
WIRES = {"met2": "#2ca02c", "met3": "#1f77b4", "met4": "#d62728"}


def draw(gds: Path | str, cell: str, png: Path | str, title: str) -> None:
    """Instances as outlined boxes with their cell names, the top cell's wiring and labels over them."""
    layout, top = gdsread.read_top(Path(gds), cell)
    dbu = layout.dbu
    figure, axes = plt.subplots(figsize=(10, 10 * top.dbbox().height() / top.dbbox().width() + 0.6), dpi=110)

    # instances
    for inst in top.each_inst():
        b = inst.dbbox()
        axes.add_patch(Rectangle((b.left, b.bottom), b.width(), b.height(), fill=True, facecolor="#eeeeee",
                                 edgecolor="black", linewidth=1.0))
        mirrored = " (mirrored)" if inst.trans.is_mirror() else ""
        axes.text(b.center().x, b.center().y, inst.cell.name + mirrored, ha="center", va="center", fontsize=9)

    # wiring of the top cell
    for metal, colour in WIRES.items():
        for shape in top.shapes(layout.layer(*pdk.LAYERS[metal])).each():
            b = shape.dbbox()
            axes.add_patch(Rectangle((b.left, b.bottom), b.width(), b.height(), color=colour, linewidth=0,
                                     alpha=0.8))
        axes.plot([], [], color=colour, linewidth=4, label=metal)

    # port labels
    for metal in WIRES:
        for shape in top.shapes(layout.layer(*pdk.LAYERS[f"{metal}_label"])).each():
            if shape.is_text():
                axes.annotate(shape.text.string, (shape.text.x * dbu, shape.text.y * dbu), fontsize=6,
                              rotation=90, ha="center", va="bottom", xytext=(0, 3), textcoords="offset points")

    bbox = top.dbbox()
    axes.set_xlim(bbox.left - 3, bbox.right + 3)
    axes.set_ylim(bbox.bottom - 3, bbox.top + 6)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{title}; {bbox.width():.1f} x {bbox.height():.1f} um; drawn by {GENERATOR}", fontsize=9)
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7)
    figure.tight_layout()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png, metadata={"Software": GENERATOR})
    plt.close(figure)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m gimcap.sar.floorplan",
                                     description="Floorplan picture of a placed block.")
    parser.add_argument("gds", help="GDS of the block")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--cell", help="top cell (default: the file's name)")
    parser.add_argument("--title", default="", help="title before the size")
    args = parser.parse_args(argv)
    cell = args.cell or Path(args.gds).stem
    try:
        draw(args.gds, cell, args.png, args.title or cell)
    except gdsread.GdsError as error:
        print(f"gimcap.sar.floorplan: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
