# ----------------------------------------------------------------------------
# gdsread.py: a built cell's GDS and its one top cell
# ----------------------------------------------------------------------------

from __future__ import annotations

from pathlib import Path

import klayout.db as db

GDS_HEADER = b"\x00\x06\x00\x02"   # HEADER record that opens a GDS stream


class GdsError(RuntimeError):
    """The GDS is missing, is not a GDS stream, can't be read or lacks its one top cell."""


def read_top(gds: Path, cell: str) -> tuple[db.Layout, db.Cell]:
    """The layout of `gds` and its one top cell, which must be named `cell`."""
    gds = Path(gds)
    if not gds.is_file():
        raise GdsError(f"{gds}: no such GDS file")
    with gds.open("rb") as stream:
        if stream.read(len(GDS_HEADER)) != GDS_HEADER:
            raise GdsError(f"{gds} is not a GDS stream (no HEADER record at its start)")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise GdsError(f"{gds} can't be read as GDS: {str(error).splitlines()[0]}") from None
    tops = layout.top_cells()
    if not tops:
        raise GdsError(f"{gds} holds no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(top.name for top in tops))
        raise GdsError(f"{gds} holds {len(tops)} top cells ({names}), not one")
    if tops[0].name != cell:
        raise GdsError(f"{gds}: the top cell is {tops[0].name}, not {cell}")
    return layout, tops[0]
