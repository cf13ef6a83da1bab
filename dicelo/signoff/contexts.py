"""Placement contexts for sign-off: the cell between two kit tap cells, an abutment array
(two rows, the upper one flipped to share VPWR, the cell abutting itself, a kit cell on each
side, and taps at both row ends), and the diagonal arrangements of issue 27 (diagonal_rows:
two rows sharing VPWR where our cell and kit cells trade places, so that kit cells of the two
rows meet corner to corner beside ours, in both mirror images).  Written as Magic .mag cells
that `use` the others, each use naming the folder its cell is read from (our cell's folder, the kit's mag folder): Magic then
reads each cell from that folder and, when dicelo.signoff.magic has loaded it before the context, does
not report a second path for it."""
from __future__ import annotations

import re
from pathlib import Path

from .magic import check_mag_files, kit_mag_dir, read_mag
from ..kit import KIT_FILL, KIT_NEIGHBOURS
from ..spec import load_spec
from ..tools import ToolError


# the contexts' keys, in the order contexts() writes them; the Magic DRC gate runs each
CONTEXT_KEYS = ("taps", "array", "diagonal", "diagonal_kit")


def context_name(key: str, cell_name: str) -> str:
    """The context's cell name (and its .mag's stem): ctx_<key without underscores>_<cell>."""
    return f"ctx_{key.replace('_', '')}_{cell_name}"


def mag_bbox(mag: Path) -> tuple[int, int, int, int]:
    m = re.search(r"string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)", Path(mag).read_text())
    if not m:
        raise ToolError(f"{mag}: no FIXED_BBOX (the cell's box, which places it in a context)")
    return tuple(int(v) for v in m.groups())


def _use(cell: str, inst: str, bbox, x: int, y: int, flip: bool, folder: Path) -> list[str]:
    # transform a b c d e f: x' = a x + b y + c, y' = d x + e y + f (Magic internal units)
    t = f"transform 1 0 {x} 0 -1 {y}" if flip else f"transform 1 0 {x} 0 1 {y}"
    return [f"use {cell}  {inst} {Path(folder).resolve()}", "timestamp 0", t,
            "box " + " ".join(str(v) for v in bbox)]


def write_context(name: str, rows: list[list[str]], cell_mag: Path, out_dir: Path,
                  spec: dict | None = None) -> Path:
    """rows[0] is placed normally at y = 0; rows[1], if present, flipped above it so that the
    two rows share the VPWR rail."""
    spec = spec or load_spec()
    kit = kit_mag_dir(spec)
    ours = Path(cell_mag)
    lines = ["magic", "tech sky130A", "magscale 1 2", "timestamp 0"]
    height = None
    n = 0
    for r, row in enumerate(rows):
        x = 0
        for cell in row:
            mag = ours if cell == ours.stem else kit / f"{cell}.mag"
            bb = mag_bbox(mag)
            height = bb[3] - bb[1]
            y = 0 if r == 0 else 2 * height
            lines += _use(cell, f"{cell}_{n}", bb, x, y, flip=(r == 1), folder=mag.parent)
            x += bb[2] - bb[0]
            n += 1
    lines.append("<< end >>")
    out = Path(out_dir) / f"{name}.mag"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out


def sites_of(mag: Path, spec: dict | None = None) -> int:
    """The cell's width in sites, from its FIXED_BBOX (Magic internal units, 5 nm)."""
    spec = spec or load_spec()
    bb = mag_bbox(mag)
    w_nm = (bb[2] - bb[0]) * 5
    site = spec["template"]["site_nm"]
    if w_nm <= 0 or w_nm % site:
        raise ToolError(f"{mag}: width {w_nm} nm is not a whole number of {site} nm sites")
    return w_nm // site


def diagonal_rows(cell_name: str, n: int, spec: dict | None = None,
                  kit: tuple[str, int, str, int] | None = None) -> list[list[str]]:
    """Two rows sharing VPWR (row 1 as drawn, row 2 flipped above it), n = the cell's width in
    sites, holding both diagonals of the case tests/fixtures/c-hvtp-diagonal (issue 27):

        row 2:  tap | CELL | fill_1 x n | tap | fill_1 x n | CELL | tap
        row 1:  tap | fill_1 x n | CELL | tap | CELL | fill_1 x n | tap

    Left of the middle tap our cell sits left in row 2 and right in row 1 (the case), right of
    it the mirror image (left in row 1, right in row 2); at the left CELL's right edge in row 2
    and at the right CELL's left edge in row 2 the cells of the two rows beside ours meet
    corner to corner.  With `kit` = (cell A, its sites, cell B, its sites) the cells meeting
    there are kit cells: A (row 1) and B (row 2) on the left, B (row 1) and A (row 2) on the
    right, fill_1 making up the rest of the n sites."""
    spec = spec or load_spec()
    tap = spec["library"]["tap_cell"]
    a, ka, b, kb = ([], 0, [], 0) if kit is None else ([kit[0]], kit[1], [kit[2]], kit[3])
    if max(ka, kb) > n:
        raise ToolError(f"diagonal context of {cell_name}: kit cells of {ka} and {kb} sites do "
                        f"not fit in its {n} sites")
    pa, pb = [KIT_FILL] * (n - ka), [KIT_FILL] * (n - kb)
    row1 = [tap] + pa + a + [cell_name] + [tap] + [cell_name] + b + pb + [tap]
    row2 = [tap] + [cell_name] + b + pb + [tap] + pa + a + [cell_name] + [tap]
    return [row1, row2]


def contexts(cell_name: str, cell_mag: Path, out_dir: Path, spec: dict | None = None) -> dict[str, Path]:
    spec = spec or load_spec()
    # a cell Magic would not read in full is refused here, with the cause named
    check_mag_files([read_mag(cell_mag)], f"contexts of {cell_name}: ")
    tap = spec["library"]["tap_cell"]
    left, right = KIT_NEIGHBOURS
    between_taps = [[tap, cell_name, tap]]
    row = [tap, left, cell_name, cell_name, right, tap]
    n = sites_of(cell_mag, spec)
    kmag = kit_mag_dir(spec)
    kit = (left, sites_of(kmag / f"{left}.mag", spec), right, sites_of(kmag / f"{right}.mag", spec))
    rows = {"taps": between_taps, "array": [row, row],
            # issue 27: kit cells meeting corner to corner across the shared VPWR beside ours
            "diagonal": diagonal_rows(cell_name, n, spec),
            "diagonal_kit": diagonal_rows(cell_name, n, spec, kit)}
    return {k: write_context(context_name(k, cell_name), rows[k], cell_mag, out_dir, spec)
            for k in CONTEXT_KEYS}
