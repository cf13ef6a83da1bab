"""XOR of our cell against every cell of the kit's standard-cell GDS (sign-off: no kit cell
copied or renamed).

The mission's test: "a KLayout XOR of diffusion, poly and first metal finds no cell equal to a
kit cell".  Both cells are flattened and the layers of [xor] equal_sets (diff 65/20, poly 66/20,
li1 67/20, met1 68/20) merged.  "First metal" reads as li1 or as met1, so equal_sets holds one
set for each reading ({diff, poly, li1} and {diff, poly, met1}): a kit cell is equal to ours (a
copy) when, in one orientation and under one alignment (below), every XOR of the layers of one
of those sets is empty.  A copy edited on li1 alone, or on met1 alone, is therefore still equal;
one edited on diff or on poly (or on both li1 and met1) is not.  Every set holds diff and poly,
on which our cell must have shapes, so no set is equal as empty against empty.

The two alignments (ALIGNMENTS), each tried in every orientation of [xor] orientations (our cell
mirrored and rotated), the kit cell in R0:
- "abutment": the lower-left corner of each cell's abutment box (the first of [xor]
  abutment_layers the cell has: areaid.sc 81/4, else prBoundary 235/4) at the origin, our box
  turned in place.  Skipped for a cell that has no abutment box.
- "shapes": each cell moved so that the lower-left corner of the bounding box of the union of
  its shapes on the layers common to every set (diff and poly: anchor_layers) is at the origin.
  A copy whose abutment box was enlarged, removed or replaced, or whose shapes were moved
  against it, is found by this one; an edit on li1 or met1 does not move it.  Our cell without
  shapes on those layers fails (the alignment cannot run); a kit cell without them (taps,
  fills) stays where it is, and cannot equal ours, which has them.
The gate's message names each equal kit cell, the orientation, the layers that are equal and
the alignments that found it.  The kit's aligned regions are built once per process
(kit_aligned).

The XOR runs in-process with the klayout.db module (no external tool is started); the result is
also written to <run_dir>/xor_report.json.

Interface:
    result = xor_against_kit(gds, top, run_dir)
    check_xor(result, spec)          # raises XorError
"""
from __future__ import annotations

import json
from pathlib import Path

from ..kit import kit_gds_path, layer_datatype, read_gds   # noqa: F401  (xor's names before the move)
from ..spec import load_spec
from ..tools import ToolError, require_file


class XorError(RuntimeError):
    """Our cell equals a kit cell, or the comparison did not cover the kit."""


# the two ways our cell and a kit cell are put on one another before the XOR (see the module's
# docstring); a kit cell is equal when either gives an empty XOR on every layer of one set
ALIGNMENTS = ("abutment", "shapes")
ALIGNMENT_LABELS = {"abutment": "the abutment box", "shapes": "the shapes"}

# sky130's names of the layers the spec's sets use (for the messages; another layer is named by
# its layer/datatype alone)
LAYER_NAMES = {"65/20": "diff", "66/20": "poly", "67/20": "li1", "68/20": "met1"}


def equal_sets(spec: dict) -> list[list[str]]:
    """[xor] equal_sets, each a list of "layer/datatype" strings; raises ToolError when the
    list or one of its sets is empty, or a layer is not of the form "L/D" (a verdict that
    cannot be read must not pass everything)."""
    sets = spec["xor"].get("equal_sets")
    if not isinstance(sets, list) or not sets:
        raise ToolError(f"spec [xor] equal_sets is missing or empty: {sets!r}")
    out = []
    for s in sets:
        if not isinstance(s, list) or not s:
            raise ToolError(f"spec [xor] equal_sets has an empty or malformed set: {s!r}")
        for name in s:
            try:
                layer_datatype(name)
            except (AttributeError, ValueError) as e:
                raise ToolError(f"spec [xor] equal_sets: layer {name!r} is not 'layer/datatype'") from e
        out.append([str(x) for x in s])
    return out


def compared_layers(sets: list[list[str]]) -> list[str]:
    """The union of the sets' layers, in their first order of appearance."""
    out: list[str] = []
    for s in sets:
        out += [x for x in s if x not in out]
    return out


def layer_label(layers: list[str]) -> str:
    return ", ".join(f"{LAYER_NAMES[x]} {x}" if x in LAYER_NAMES else x for x in layers)


def anchor_layers(sets: list[list[str]]) -> list[str]:
    """The layers common to every set (diff and poly for the spec's sets), in the first set's
    order: the shape alignment puts the lower-left corner of the bounding box of their union at
    the origin.  Raises ToolError when the sets share no layer (a copy equal on one set would
    then have no shapes that every verdict holds to align on)."""
    common = [x for x in sets[0] if all(x in s for s in sets)]
    if not common:
        raise ToolError(f"spec [xor] equal_sets {sets} share no layer: the shape alignment "
                        f"has nothing to align on")
    return common


def _abutment(ly, cell, layers: list[str]):
    """(layer name, box in the layout's dbu) of the cell's abutment box, or None when the cell
    has none on any of `layers`."""
    for name in layers:
        idx = ly.find_layer(*layer_datatype(name))
        if idx is None:
            continue
        bb = cell.bbox_per_layer(idx)
        if not bb.empty():
            return name, bb
    return None


def _orient(name: str, w: int, h: int):
    import klayout.db as kdb
    table = {"R0": kdb.Trans(kdb.Trans.R0, 0, 0), "MX": kdb.Trans(kdb.Trans.M0, 0, h),
             "MY": kdb.Trans(kdb.Trans.M90, w, 0), "R180": kdb.Trans(kdb.Trans.R180, w, h)}
    if name not in table:
        raise ValueError(f"unknown orientation {name!r}; use one of {sorted(table)}")
    return table[name]


def _flat(ly, cell, layers: list[str], dbu: float) -> dict:
    """Merged, flattened regions per layer name, in the cell's own coordinates, in units of
    `dbu`."""
    import klayout.db as kdb
    mag = kdb.ICplxTrans(ly.dbu / dbu)
    out = {}
    for name in layers:
        idx = ly.find_layer(*layer_datatype(name))
        out[name] = (kdb.Region() if idx is None
                     else kdb.Region(cell.begin_shapes_rec(idx)).transformed(mag).merged())
    return out


def _union_bbox(regs: dict, names: list[str]):
    import klayout.db as kdb
    bb = kdb.Box()
    for x in names:
        bb += regs[x].bbox()
    return bb


class Aligned:
    """A cell's compared layers in each orientation under each alignment of ALIGNMENTS:
    `regions[alignment][orientation]` is {layer: Region} (None where the alignment cannot be
    made: "abutment" for a cell without an abutment box).  "abutment": the lower-left corner of
    the abutment box at the origin (the box turned in place for each orientation); "shapes":
    the cell turned, then moved so that the lower-left corner of the bounding box of the union
    of its shapes on the anchor layers is at the origin (a cell without such shapes is left
    where it is: it cannot equal a cell that has them)."""

    def __init__(self, ly, cell, layers, abut_layers, anchor, orientations, dbu=0.001):
        import klayout.db as kdb
        regs = _flat(ly, cell, layers, dbu)
        self.name = cell.name
        self.empty = all(r.is_empty() for r in regs.values())
        ab = _abutment(ly, cell, abut_layers)
        self.abutment = None
        self.regions = {"abutment": {}, "shapes": {}}
        mag = ly.dbu / dbu
        for o in orientations:
            if ab is not None:
                which, bb = ab
                box = kdb.Box(round(bb.left * mag), round(bb.bottom * mag),
                              round(bb.right * mag), round(bb.top * mag))
                self.abutment = (which, (bb.left * ly.dbu, bb.bottom * ly.dbu,
                                         bb.right * ly.dbu, bb.top * ly.dbu))
                t = _orient(o, box.width(), box.height()) * kdb.Trans(-box.left, -box.bottom)
                self.regions["abutment"][o] = {x: r.transformed(t) for x, r in regs.items()}
            else:
                self.regions["abutment"][o] = None
            turn = _orient(o, 0, 0)
            turned = {x: r.transformed(turn) for x, r in regs.items()}
            bb = _union_bbox(turned, anchor)
            move = kdb.Trans(0, 0) if bb.empty() else kdb.Trans(-bb.left, -bb.bottom)
            self.regions["shapes"][o] = {x: r.transformed(move) for x, r in turned.items()}
        bb = _union_bbox(regs, anchor)
        self.anchor_box = None if bb.empty() else [bb.left * dbu, bb.bottom * dbu,
                                                    bb.right * dbu, bb.top * dbu]


# the kit's aligned regions, built once per process for each kit GDS (its path, size and time)
# and way of comparing
_KIT: dict = {}


def kit_aligned(kit_gds: Path, layers, abut_layers, anchor, dbu=0.001) -> list[Aligned]:
    """Every cell of the kit's GDS, aligned in R0 (ours is the one turned), built once per
    process for a given GDS file and set of layers."""
    st = kit_gds.stat()
    key = (str(kit_gds.resolve()), st.st_size, st.st_mtime_ns, tuple(layers), tuple(abut_layers),
           tuple(anchor), dbu)
    if key not in _KIT:
        ly = read_gds(kit_gds)
        _KIT[key] = [Aligned(ly, c, layers, abut_layers, anchor, ["R0"], dbu)
                     for c in ly.each_cell()]
    return _KIT[key]


def _same(a, b) -> bool:
    if a.is_empty() and b.is_empty():
        return True
    if a.bbox() != b.bbox():
        return False
    return (a ^ b).is_empty()


def xor_against_kit(gds: Path, top: str, run_dir: Path, spec: dict | None = None,
                    kit_gds: Path | None = None) -> dict:
    """Compare `top` in `gds` with every cell of the kit's GDS, under both alignments of
    ALIGNMENTS (see the module's docstring).

    Returns: gds, top, kit_gds, equal_sets ([xor] equal_sets), layers (their union, each XORed),
    orientations, alignments (ALIGNMENTS), abutment (our cell's: layer, box um; None when it has
    none, and then only the shape alignment runs), shape_anchor ({layers, box_um}: the anchor
    layers and the bounding box of our shapes on them), kit_cells_without_abutment,
    kit_cells_total, compared, equal (list of {cell, orientation, equal_layers, equal_sets,
    found_by}: every kit cell and orientation in which all layers of at least one set are equal
    under one alignment; equal_layers are all the compared layers equal there, equal_sets the
    sets fully equal, found_by the alignments that found it), equal_cells (names),
    equal_layers_max (the most layers any kit cell matched in any orientation under either
    alignment, with those cells)."""
    spec = spec or load_spec()
    cfg = spec["xor"]
    sets = equal_sets(spec)
    layers = compared_layers(sets)
    anchor = anchor_layers(sets)
    abut = list(cfg["abutment_layers"])
    orients = list(cfg["orientations"])
    kit_gds = Path(kit_gds) if kit_gds is not None else kit_gds_path(spec)
    if not kit_gds.is_file() or kit_gds.stat().st_size == 0:
        raise ToolError(f"kit GDS missing or empty: {kit_gds}")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)

    ours_ly = read_gds(gds)
    ours_cell = ours_ly.cell(top)
    if ours_cell is None:
        raise ToolError(f"cell {top!r} not in {gds}")
    dbu = 0.001
    ours = Aligned(ours_ly, ours_cell, layers, abut, anchor, orients, dbu)
    if ours.empty:
        raise ToolError(f"cell {top!r} has no shapes on the compared layers {layers}")
    if ours.anchor_box is None:
        raise ToolError(f"cell {top!r} has no shapes on {layer_label(anchor)} (the layers of "
                        f"every set): the shape alignment cannot run")
    # every set holds the anchor layers, on which our cell has shapes (checked above): no set
    # is equal as empty against empty, which would be no copy of anything

    kit = kit_aligned(kit_gds, layers, abut, anchor, dbu)
    compared = 0
    equal = []
    best_n, best = -1, []
    for k in kit:
        compared += 1
        for o in orients:
            hits, top_same = [], None
            for how in ALIGNMENTS:
                mine, theirs = ours.regions[how][o], k.regions[how]["R0"]
                if mine is None or theirs is None:
                    continue
                same = [x for x in layers if _same(mine[x], theirs[x])]
                full = [s for s in sets if all(x in same for x in s)]
                if full:
                    hits.append((how, same, full))
                if top_same is None or len(same) > len(top_same):
                    top_same = same
            if hits:
                # the first alignment that found the copy gives its layers (when both find it
                # they are the same: equal diff and poly put both anchors on one another)
                equal.append({"cell": k.name, "orientation": o, "equal_layers": hits[0][1],
                              "equal_sets": hits[0][2], "found_by": [h[0] for h in hits]})
            if top_same is None:
                continue
            if len(top_same) > best_n:
                best_n, best = len(top_same), []
            if len(top_same) == best_n:
                best.append({"cell": k.name, "orientation": o, "equal_layers": top_same})
    result = {"gds": str(Path(gds).resolve()), "top": top, "kit_gds": str(kit_gds),
              "equal_sets": sets, "layers": layers, "orientations": orients,
              "alignments": list(ALIGNMENTS), "abutment": ours.abutment,
              "shape_anchor": {"layers": anchor, "box_um": ours.anchor_box},
              "kit_cells_without_abutment": [k.name for k in kit if k.abutment is None],
              "kit_cells_total": len(kit), "compared": compared, "equal": equal,
              "equal_cells": sorted({e["cell"] for e in equal}),
              "equal_layers_max": {"n": best_n, "cells": best[:20]}}
    report = run_dir / "xor_report.json"
    report.write_text(json.dumps(result, indent=1) + "\n")
    require_file(report, "XOR report")
    return result


def check_xor(result: dict, spec: dict | None = None) -> None:
    """Gate: raises XorError when more kit cells than [xor] max_equal equal ours on every layer
    of one of [xor] equal_sets (naming each, its orientation and the equal layers), when fewer
    kit cells than [xor] min_cells_compared were compared, when not every cell of the kit GDS
    was, or when the result was made with other sets than the spec's or without both
    alignments of ALIGNMENTS (a result of another verdict is not judged by this one)."""
    spec = spec or load_spec()
    cfg = spec["xor"]
    for key in ("compared", "kit_cells_total", "equal", "equal_cells", "equal_sets",
                "alignments", "shape_anchor"):
        if key not in result:
            raise XorError(f"XOR result lacks '{key}': the comparison did not complete")
    sets = equal_sets(spec)
    anchor = anchor_layers(sets)
    if result["equal_sets"] != sets:
        raise XorError(f"XOR result was judged on the sets {result['equal_sets']}, not on the "
                       f"spec's [xor] equal_sets {sets}")
    if list(result["alignments"]) != list(ALIGNMENTS):
        raise XorError(f"XOR result was aligned by {result['alignments']}, not by each of "
                       f"{list(ALIGNMENTS)}")
    if (result["shape_anchor"] or {}).get("layers") != anchor or \
            not (result["shape_anchor"] or {}).get("box_um"):
        raise XorError(f"XOR result's shape alignment {result['shape_anchor']} is not on our "
                       f"shapes of {anchor}: the shape alignment did not run")
    cells = sorted({e.get("cell") for e in result["equal"]})
    if cells != sorted(result["equal_cells"]):
        raise XorError(f"XOR result's equal_cells {result['equal_cells']} are not the cells of "
                       f"its equal list {cells}: the result is garbled")
    n = result["compared"]
    if n <= 0 or n < cfg["min_cells_compared"]:
        raise XorError(f"XOR compared {n} kit cells (minimum {cfg['min_cells_compared']})")
    if n != result["kit_cells_total"]:
        raise XorError(f"XOR compared {n} of the kit's {result['kit_cells_total']} cells")
    if len(cells) > cfg["max_equal"]:
        listing = "; ".join(
            f"{e.get('cell')} in {e.get('orientation')}, equal on "
            f"{layer_label(e.get('equal_layers') or [])} (found aligned on "
            f"{' and on '.join(ALIGNMENT_LABELS.get(h, str(h)) for h in e.get('found_by') or [])})"
            for e in result["equal"])
        raise XorError(f"our cell equals {len(cells)} kit cell(s) on every layer "
                       f"of one of [xor] equal_sets (max_equal {cfg['max_equal']}): {listing}")
