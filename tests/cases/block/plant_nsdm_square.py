"""DELIBERATE TEST BUG (a transform for tests/block/test_stress.py, input A of
tests/fixtures/c-stress-new-violation/README.md): writes a copy of a routed block's merged GDS
with one nsdm (93/44) square of SIDE_UM, INSET_UM inside the top-left corner of the top cell's
bounding box.  A lone nsdm square breaks the kit deck's nsdm width and spacing rules (the case
says nsdm.2, twice); Magic reads no lone nsdm, so Magic DRC and LVS stay as they were.  The
product is never changed; the copy goes where the caller says."""
from __future__ import annotations

from pathlib import Path

LAYER = (93, 44)        # nsdm
SIDE_UM = 0.10
INSET_UM = 2.0


def plant(src: Path, out: Path, top: str) -> tuple[float, float, float, float]:
    """Write the copy; return the square (um)."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(src))
    cell = ly.cell(top)
    if cell is None:
        raise ValueError(f"no cell {top} in {src}")
    bb = cell.dbbox()
    x0, y1 = bb.left + INSET_UM, bb.top - INSET_UM
    box = kdb.DBox(x0, y1 - SIDE_UM, x0 + SIDE_UM, y1)
    cell.shapes(ly.layer(*LAYER)).insert(box)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return (box.left, box.bottom, box.right, box.top)
