"""XOR of our cell against every cell of the kit's standard-cell GDS (sign-off: no kit cell
copied or renamed).

The mission's test: "a KLayout XOR of diffusion, poly and first metal finds no cell equal to a
kit cell".  Both cells are flattened and moved so that the lower-left corner of their abutment
box (the first of [xor] abutment_layers the cell has: areaid.sc 81/4, else prBoundary 235/4) is
at the origin.  The layers of [xor] equal_sets (diff 65/20, poly 66/20, li1 67/20, met1 68/20)
are merged and XORed one by one.  "First metal" reads as li1 or as met1, so equal_sets holds one
set for each reading ({diff, poly, li1} and {diff, poly, met1}): a kit cell is equal to ours (a
copy) when, in one orientation, every XOR of the layers of one of those sets is empty.  A copy
edited on li1 alone, or on met1 alone, is therefore still equal; one edited on diff or on poly
(or on both li1 and met1) is not.  A set counts only where our cell has shapes on one of its
layers (empty against empty is no copy).  Our cell is compared in every orientation of [xor]
orientations (mirrored and rotated, re-aligned to its abutment box), so a flipped copy is found
too.  The gate's message names each equal kit cell, the orientation and the layers that are equal.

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


def _abutment(ly, cell, layers: list[str]):
    """(layer name, box in dbu) of the cell's abutment box; raises when the cell has none."""
    for name in layers:
        idx = ly.find_layer(*layer_datatype(name))
        if idx is None:
            continue
        bb = cell.bbox_per_layer(idx)
        if not bb.empty():
            return name, bb
    raise ToolError(f"cell {cell.name} has no abutment box on any of {layers}")


def _orient(name: str, w: int, h: int):
    import klayout.db as kdb
    table = {"R0": kdb.Trans(kdb.Trans.R0, 0, 0), "MX": kdb.Trans(kdb.Trans.M0, 0, h),
             "MY": kdb.Trans(kdb.Trans.M90, w, 0), "R180": kdb.Trans(kdb.Trans.R180, w, h)}
    if name not in table:
        raise ValueError(f"unknown orientation {name!r}; use one of {sorted(table)}")
    return table[name]


def cell_layers(ly, cell, layers: list[str], abut_layers: list[str], orientation: str = "R0",
                dbu: float = 0.001) -> tuple[dict, tuple]:
    """Merged regions per layer name, flattened, abutment box lower-left at the origin, in
    `orientation`, in units of `dbu`. Also returns the abutment box (x0, y0, x1, y1) in um."""
    import klayout.db as kdb
    which, bb = _abutment(ly, cell, abut_layers)
    mag = ly.dbu / dbu
    move = kdb.ICplxTrans(mag, 0, False, -bb.left * mag, -bb.bottom * mag)
    w = round(bb.width() * mag)
    h = round(bb.height() * mag)
    t = kdb.ICplxTrans(_orient(orientation, w, h)) * move
    out = {}
    for name in layers:
        idx = ly.find_layer(*layer_datatype(name))
        if idx is None:
            out[name] = kdb.Region()
            continue
        r = kdb.Region(cell.begin_shapes_rec(idx))
        out[name] = r.transformed(t).merged()
    box_um = (bb.left * ly.dbu, bb.bottom * ly.dbu, bb.right * ly.dbu, bb.top * ly.dbu)
    return out, (which, box_um)


def _same(a, b) -> bool:
    if a.is_empty() and b.is_empty():
        return True
    if a.bbox() != b.bbox():
        return False
    return (a ^ b).is_empty()


def xor_against_kit(gds: Path, top: str, run_dir: Path, spec: dict | None = None,
                    kit_gds: Path | None = None) -> dict:
    """Compare `top` in `gds` with every cell of the kit's GDS.

    Returns: gds, top, kit_gds, equal_sets ([xor] equal_sets), layers (their union, each XORed),
    orientations, abutment (layer, box um), kit_cells_total, compared, equal (list of {cell,
    orientation, equal_layers, equal_sets}: every kit cell and orientation in which all layers
    of at least one set are equal; equal_layers are all the compared layers equal there,
    equal_sets the sets fully equal), equal_cells (names), equal_layers_max (the most layers
    any kit cell matched in any orientation, with those cells)."""
    spec = spec or load_spec()
    cfg = spec["xor"]
    sets = equal_sets(spec)
    layers = compared_layers(sets)
    abut = list(cfg["abutment_layers"])
    orients = list(cfg["orientations"])
    kit_gds = Path(kit_gds) if kit_gds is not None else kit_gds_path(spec)
    if not kit_gds.is_file() or kit_gds.stat().st_size == 0:
        raise ToolError(f"kit GDS missing or empty: {kit_gds}")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)

    ours_ly = read_gds(gds)
    ours = ours_ly.cell(top)
    if ours is None:
        raise ToolError(f"cell {top!r} not in {gds}")
    dbu = 0.001
    ours_by_orient = {}
    abutment = None
    for o in orients:
        regs, abutment = cell_layers(ours_ly, ours, layers, abut, o, dbu)
        ours_by_orient[o] = regs
    if all(r.is_empty() for r in ours_by_orient[orients[0]].values()):
        raise ToolError(f"cell {top!r} has no shapes on the compared layers {layers}")
    # a set counts only where our cell draws on at least one of its layers: empty against
    # empty on every layer of a set is no copy of anything
    drawn = {o: [any(not ours_by_orient[o][x].is_empty() for x in s) for s in sets]
             for o in orients}

    kit_ly = read_gds(kit_gds)
    kit_cells = [c for c in kit_ly.each_cell()]
    compared = 0
    equal = []
    best_n, best = -1, []
    for kc in kit_cells:
        kregs, _ = cell_layers(kit_ly, kc, layers, abut, "R0", dbu)
        compared += 1
        for o in orients:
            same = [name for name in layers if _same(ours_by_orient[o][name], kregs[name])]
            full = [s for i, s in enumerate(sets) if drawn[o][i] and all(x in same for x in s)]
            if full:
                equal.append({"cell": kc.name, "orientation": o, "equal_layers": same,
                              "equal_sets": full})
            if len(same) > best_n:
                best_n, best = len(same), []
            if len(same) == best_n:
                best.append({"cell": kc.name, "orientation": o, "equal_layers": same})
    result = {"gds": str(Path(gds).resolve()), "top": top, "kit_gds": str(kit_gds),
              "equal_sets": sets, "layers": layers, "orientations": orients,
              "abutment": abutment,
              "kit_cells_total": len(kit_cells), "compared": compared, "equal": equal,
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
    was, or when the result was made with other sets than the spec's (a result of another
    verdict is not judged by this one)."""
    spec = spec or load_spec()
    cfg = spec["xor"]
    for key in ("compared", "kit_cells_total", "equal", "equal_cells", "equal_sets"):
        if key not in result:
            raise XorError(f"XOR result lacks '{key}': the comparison did not complete")
    sets = equal_sets(spec)
    if result["equal_sets"] != sets:
        raise XorError(f"XOR result was judged on the sets {result['equal_sets']}, not on the "
                       f"spec's [xor] equal_sets {sets}")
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
        listing = "; ".join(f"{e.get('cell')} in {e.get('orientation')}, equal on "
                            f"{layer_label(e.get('equal_layers') or [])}" for e in result["equal"])
        raise XorError(f"our cell equals {len(cells)} kit cell(s) on every layer "
                       f"of one of [xor] equal_sets (max_equal {cfg['max_equal']}): {listing}")
