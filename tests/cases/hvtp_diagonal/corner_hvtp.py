# TRIAL DRAWING, applied by tests/signoff/test_hvtp_diagonal.py to a COPY of a cell's GDS, never
# to the build's GDS and never read by a product module: hvtp (78/44) w x h in both top corners
# of the cell's abutment box, the first mend proposed for issue 27, kept to show where it fails.
from __future__ import annotations

from pathlib import Path


def apply(src: Path, dst: Path, cell: str, box_um: tuple, w_um: float, h_um: float) -> Path:
    """Copy `src` to `dst` with two hvtp boxes added to `cell`: (x0, y1 - h, x0 + w, y1) and
    (x1 - w, y1 - h, x1, y1), box_um = the cell's abutment box (x0, y0, x1, y1) in um."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(src))
    c = ly.cell(cell)
    assert c is not None, f"no cell {cell} in {src}"
    x0, _, x1, y1 = box_um
    hv = c.shapes(ly.layer(78, 44))
    hv.insert(kdb.DBox(x0, y1 - h_um, x0 + w_um, y1))
    hv.insert(kdb.DBox(x1 - w_um, y1 - h_um, x1, y1))
    ly.write(str(dst))
    return Path(dst)
