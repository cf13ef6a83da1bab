"""The kit's files and facts that more than one stage reads: where its standard-cell GDS is,
how a GDS is read (klayout.db in-process), the kit cells the abutment array puts beside ours
and the internal grid of our .mag files.  A base module: it imports no package of dicelo (the
layout package's rule-table check draws beside the kit's cells and writes .mag files; the
sign-off package's XOR, KLayout gate and placement contexts use the same facts)."""
from __future__ import annotations

from pathlib import Path

from .spec import load_spec, pdk_dir
from .tools import ToolError, require_file

# kit cells placed beside ours in the abutment array (dicelo.signoff.contexts)
KIT_NEIGHBOURS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1")
# the kit's one-site fill cell: the diagonal contexts (issue 27) fill the rows with it
KIT_FILL = "sky130_fd_sc_hd__fill_1"

# The internal grid our files are written in: sky130A's tech has 2 internal units per lambda,
# so the coordinates of a file with `magscale 1 2` are Magic's own (5 nm).
MAGSCALE = "1 2"


def kit_gds_path(spec: dict | None = None) -> Path:
    spec = spec or load_spec()
    return pdk_dir(spec) / spec["xor"]["kit_gds"]


def layer_datatype(text: str) -> tuple[int, int]:
    a, b = text.split("/")
    return int(a), int(b)


def read_gds(path: Path):
    import klayout.db as kdb
    path = require_file(Path(path), "GDS")
    ly = kdb.Layout()
    try:
        ly.read(str(path))
    except RuntimeError as e:
        raise ToolError(f"cannot read GDS {path}: {e}") from e
    return ly
