"""XOR of our cell against every cell of the kit's standard-cell GDS, and its circuit against
every kit cell's (sign-off: no kit cell copied or renamed).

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

The XOR runs in-process with the klayout.db module (no external tool is started).

The circuit part of the gate (issue 36): a kit cell copied with a floating square added on li1
and another on met1 equals the kit cell on diff and poly alone, so the XOR passes it, yet it is
the kit cell's circuit.  Our cell is therefore also extracted by Magic (the kit's magicrc) from
the same GDS, flat (a subcell's devices are our cell's), and compared by netgen (the kit's
setup) with the netlist of every kit cell of [xor] kit_spice; every cell of the kit GDS must
have one.  Both netlists are normalised first by the data of [xor] circuit_fold,
circuit_terminals, circuit_drop_shorted and circuit_drop_off: every device model folded into
the model it is compared as (the Vt and "special" variants of a MOSFET are one class, so a copy
with its hvtp deleted is still found), and devices that conduct nothing dropped on both sides
(a MOSFET with source and drain on one net, or its gate on the rail that keeps it off), so a
tied-off dummy device does not hide a copy.  A device of an unknown model, or a netlist line
the reader does not know, fails the comparison.  Kit cells left without a device (fills, taps,
decaps) are not compared, and listed so.  A kit cell that netgen says matches ours ("Netlists
match", with or without property errors: sizes aside) has our cell's circuit; an output that
says neither match nor mismatch is undecided and fails the gate.  One netgen run per cell
compares every kit cell, each after `reinitialize` (netgen alters the cells it compares).

The result of both parts is written to <run_dir>/xor_report.json (the circuit part under
'circuit', its files under <run_dir>/circuit/).

Interface:
    result = xor_against_kit(gds, top, run_dir)
    check_xor(result, spec)          # raises XorError (check_shapes, then check_circuit)
"""
from __future__ import annotations

import json
import re
from pathlib import Path

from ..kit import kit_gds_path, layer_datatype, read_gds   # noqa: F401  (xor's names before the move)
from ..spec import load_spec
from ..tools import FATAL, ToolError, require_file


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


def xor_shapes(gds: Path, top: str, spec: dict | None = None,
               kit_gds: Path | None = None) -> dict:
    """The XOR part of the gate: compare `top` in `gds` with every cell of the kit's GDS, under
    both alignments of ALIGNMENTS (see the module's docstring).  Writes nothing; the gate's
    result (xor_against_kit) adds the circuit part.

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
    return result


def check_shapes(result: dict, spec: dict | None = None) -> None:
    """The XOR part of the gate (check_xor): raises XorError when more kit cells than [xor]
    max_equal equal ours on every layer of one of [xor] equal_sets (naming each, its orientation
    and the equal layers), when fewer kit cells than [xor] min_cells_compared were compared,
    when not every cell of the kit GDS was, or when the result was made with other sets than
    the spec's or without both alignments of ALIGNMENTS (a result of another verdict is not
    judged by this one)."""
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


# ------------------------------------------------------------------ the circuit comparison
# Issue 36: a kit cell copied with a floating square added on li1 and one on met1 is equal to
# the kit cell on diff and poly alone, so the XOR passes it, yet it is the kit cell's circuit.
# The gate therefore also compares circuits: our cell, extracted flat by Magic from the GDS the
# XOR reads, against the netlist of every kit cell, with netgen and the kit's setup.  Both
# netlists are normalised first by the rules of [xor] (circuit_rules): each device model folded
# into the model it is compared as (Vt and "special" variants are one class), and devices that
# conduct nothing dropped (a tied-off dummy device does not hide a copy).  A kit cell that
# netgen says matches ours ("Netlists match", with or without property errors: sizes aside) has
# our cell's circuit.

CIRCUIT_DIR = "circuit"             # the circuit part's files, under the gate's run folder
KIT_DIR = "kit"                     # the kit's netlists, normalised, one file per kit cell
OURS_NETLIST = "ours_circuit.spice"  # our cell's extraction, normalised
# netgen's lines in a comparison's output file: a match (the netlists are one circuit; a
# property error is a size that differs) or a mismatch; a file with neither is undecided
SAME_LINES = (re.compile(r"^Netlists match\b", re.M),
              re.compile(r"^Final result: Circuits match\b", re.M))
OTHER_LINE = re.compile(r"^Netlists do not match", re.M)
SIZE_LINES = re.compile(r"with property errors|Property errors were found|had property errors")
NO_DEVICE = "no device left after [xor] circuit_drop_shorted and circuit_drop_off"


def circuit_rules(spec: dict) -> dict:
    """[xor] circuit_fold, circuit_terminals, circuit_drop_shorted and circuit_drop_off, checked:
    each model folds into a model that has its terminals, and each drop rule names a compared
    model and terminals of it.  Raises ToolError on anything missing or malformed (rules that
    cannot be read must not let every netlist through)."""
    cfg = spec["xor"]
    out = {}
    for key in ("circuit_fold", "circuit_terminals", "circuit_drop_shorted", "circuit_drop_off"):
        v = cfg.get(key)
        if not isinstance(v, dict) or not v:
            raise ToolError(f"spec [xor] {key} is missing or empty: {v!r}")
        out[key.removeprefix("circuit_")] = {str(k): v[k] for k in sorted(v)}
    fold, terms = out["fold"], out["terminals"]
    for model, into in fold.items():
        if into not in terms:
            raise ToolError(f"spec [xor] circuit_fold: {model} folds into {into!r}, which has no "
                            f"[xor] circuit_terminals")
    for model, names in terms.items():
        if (not isinstance(names, list) or not names or len(set(names)) != len(names)
                or not all(isinstance(n, str) and n for n in names)):
            raise ToolError(f"spec [xor] circuit_terminals: {model}: {names!r}")
    for model, names in out["drop_shorted"].items():
        if model not in terms or not isinstance(names, list) or len(names) < 2 \
                or not set(names) <= set(terms[model]):
            raise ToolError(f"spec [xor] circuit_drop_shorted: {model}: {names!r} are not two or "
                            f"more terminals of a compared model")
    for model, rule in out["drop_off"].items():
        if model not in terms or not isinstance(rule, list) or len(rule) != 2 \
                or rule[0] not in terms[model] or not isinstance(rule[1], str) or not rule[1]:
            raise ToolError(f"spec [xor] circuit_drop_off: {model}: {rule!r} is not [terminal "
                            f"of a compared model, net]")
    return out


def _logical_lines(path: Path):
    """(line number, text) of a SPICE file, continuation lines ('+') joined to the line above."""
    out: list[list] = []
    for n, ln in enumerate(Path(path).read_text(errors="replace").splitlines(), 1):
        if ln.startswith("+"):
            if not out:
                raise ToolError(f"{path}:{n}: a continuation line opens the file")
            out[-1][1] += " " + ln[1:]
        else:
            out.append([n, ln])
    return [(n, s.strip()) for n, s in out]


def read_spice(path: Path) -> dict:
    """The subcircuits of a SPICE file: name -> {'ports': [...], 'elements': [(line, name,
    [nodes], model, [parameters])], 'file': path}.  Comments, blank lines and `.end` are read;
    any other line outside a subcircuit, and inside one any line that is not an X element with
    a model, fails (ToolError naming file and line): a line this reader does not know could
    hold a device, and a device it skipped would change the circuit."""
    path = require_file(Path(path), "netlist")
    subs: dict = {}
    cur = None
    for n, s in _logical_lines(path):
        where = f"{path}:{n}"
        if not s or s.startswith("*"):
            continue
        w = s.split()
        head = w[0].lower()
        if head == ".subckt":
            if cur is not None:
                raise ToolError(f"{where}: .subckt inside .subckt {cur}")
            if len(w) < 2:
                raise ToolError(f"{where}: .subckt without a name")
            cur = w[1]
            if cur in subs:
                raise ToolError(f"{where}: .subckt {cur} defined twice")
            if any("=" in x for x in w[2:]):
                raise ToolError(f"{where}: .subckt {cur} has parameters, which are not read")
            subs[cur] = {"ports": w[2:], "elements": [], "file": str(path)}
        elif head == ".ends":
            if cur is None:
                raise ToolError(f"{where}: .ends outside a subcircuit")
            cur = None
        elif head == ".end" and cur is None:
            continue
        elif cur is not None and head.startswith("x"):
            pos = [x for x in w[1:] if "=" not in x]
            par = [x for x in w[1:] if "=" in x]
            if len(pos) < 2:
                raise ToolError(f"{where}: element without nodes and model: {s!r}")
            if w[1:1 + len(pos)] != pos:
                raise ToolError(f"{where}: parameters before the model: {s!r}")
            subs[cur]["elements"].append((n, w[0], pos[:-1], pos[-1], par))
        else:
            raise ToolError(f"{where}: unparsed line{' in .subckt ' + cur if cur else ''}: {s!r}")
    if cur is not None:
        raise ToolError(f"{path}: .subckt {cur} has no .ends (the file is cut short)")
    return subs


def normalise(subs: dict, rules: dict, instances: bool = True) -> dict:
    """Each subcircuit of `subs` (read_spice) by the rules (circuit_rules): every device's model
    folded, devices that conduct nothing dropped.  An element whose model is a subcircuit of
    `subs` is an instance (kept; refused when `instances` is False: a flat extraction has none).
    A device of a model not in [xor] circuit_fold, or with another number of terminals than
    its model's, fails (ToolError).  Returns name -> {'ports', 'lines' (the normalised element
    lines), 'kept', 'dropped' (devices of the subcircuit itself), 'devices' (kept devices, its
    instances' counted in, recursively)}."""
    fold, terms = rules["fold"], rules["terminals"]
    shorted, off = rules["drop_shorted"], rules["drop_off"]
    out: dict = {}
    for name, sc in subs.items():
        lines, kept, dropped = [], 0, 0
        for n, ename, nodes, model, par in sc["elements"]:
            where = f"{sc['file']}:{n}"
            if model in fold:
                cls = fold[model]
                if len(nodes) != len(terms[cls]):
                    raise ToolError(f"{where}: {ename} of {model} has {len(nodes)} terminals, "
                                    f"not {len(terms[cls])} ({terms[cls]})")
                t = dict(zip(terms[cls], nodes))
                if cls in shorted and len({t[x] for x in shorted[cls]}) == 1:
                    dropped += 1
                    continue
                if cls in off and t[off[cls][0]] == off[cls][1]:
                    dropped += 1
                    continue
                kept += 1
                lines.append(" ".join([ename, *nodes, cls, *par]))
            elif model in subs:
                if not instances:
                    raise ToolError(f"{where}: {ename} is an instance of {model}: the netlist "
                                    f"is not flat")
                if len(nodes) != len(subs[model]["ports"]):
                    raise ToolError(f"{where}: {ename} has {len(nodes)} nodes, {model} "
                                    f"{len(subs[model]['ports'])} ports")
                lines.append(" ".join([ename, *nodes, model, *par]))
            else:
                raise ToolError(f"{where}: {ename} is of the model {model!r}, which is neither "
                                f"in [xor] circuit_fold nor a subcircuit of the netlist")
        out[name] = {"ports": sc["ports"], "lines": lines, "kept": kept, "dropped": dropped}

    def devices(name, stack=()):
        if name in stack:
            raise ToolError(f"subcircuit {name} instances itself")
        if "devices" not in out[name]:
            inst = [sc_model for (_, _, _, sc_model, _) in subs[name]["elements"]
                    if sc_model not in fold]
            out[name]["devices"] = out[name]["kept"] + sum(devices(m, stack + (name,))
                                                           for m in inst)
        return out[name]["devices"]
    for name in out:
        devices(name)
    return out


def spice_text(norm: dict, title: str) -> str:
    body = [f"* {title}"]
    for name, sc in norm.items():
        body += [f".subckt {name} {' '.join(sc['ports'])}".rstrip(), *sc["lines"], ".ends", ""]
    return "\n".join(body) + "\n"


def kit_spice_files(spec: dict) -> list[Path]:
    """The kit's netlists, [xor] kit_spice (globs under $PDK_ROOT/<pdk>); a pattern that names
    no file fails."""
    from ..spec import pdk_dir
    pats = spec["xor"].get("kit_spice")
    if not isinstance(pats, list) or not pats:
        raise ToolError(f"spec [xor] kit_spice is missing or empty: {pats!r}")
    base = pdk_dir(spec)
    files = []
    for p in pats:
        hit = sorted(base.glob(p))
        if not hit:
            raise ToolError(f"spec [xor] kit_spice {p!r} names no file under {base}")
        files += [require_file(h, "kit netlist") for h in hit]
    return files


# the kit's normalised netlists, once per process for each set of files and rules
_KIT_CIRCUITS: dict = {}


def kit_circuits(spec: dict) -> dict:
    """The kit's netlists (kit_spice_files) read and normalised by the spec's rules, once per
    process: {'files', 'cells': name -> {'devices', 'dropped'}, 'texts': name -> the normalised
    netlist of the cell and of every cell it instances}."""
    rules = circuit_rules(spec)
    files = kit_spice_files(spec)
    key = (json.dumps(rules, sort_keys=True),
           tuple((str(f), f.stat().st_size, f.stat().st_mtime_ns) for f in files))
    if key not in _KIT_CIRCUITS:
        subs: dict = {}
        for f in files:
            for name, sc in read_spice(f).items():
                if name in subs:
                    raise ToolError(f"kit netlists define {name} twice ({subs[name]['file']}, {f})")
                subs[name] = sc
        norm = normalise(subs, rules)

        def tree(name, seen):
            # the cell and every cell it instances, those first
            for _, _, _, model, _ in subs[name]["elements"]:
                if model in subs and model not in seen:
                    tree(model, seen)
            seen.setdefault(name, norm[name])
            return seen
        _KIT_CIRCUITS[key] = {
            "files": [str(f) for f in files],
            "cells": {n: {"devices": s["devices"], "dropped": s["dropped"]} for n, s in norm.items()},
            "texts": {n: spice_text(tree(n, {}), f"{n} of the kit's netlists, normalised by [xor] "
                                                 f"circuit_* (dicelo/signoff/xor.py)")
                      for n in norm}}
    return _KIT_CIRCUITS[key]


EXTRACT_TCL = """gds read {gds}
load {top}
select top cell
extract path {out_dir}
extract no capacitance
extract no coupling
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice -p {out_dir} -o {out}
puts "DICELO-CIRCUIT-EXTRACT-DONE"
"""


def _tcl_word(s: str) -> str:
    """A Tcl word in braces (no substitution); a string that braces cannot hold fails."""
    s = str(s)
    if any(c in s for c in "{}\\\n") or not s:
        raise ToolError(f"cannot quote {s!r} for Tcl")
    return "{" + s + "}"


def extract_flat(gds: Path, top: str, run_dir: Path, spec: dict) -> Path:
    """`top` of `gds` extracted by Magic (the kit's magicrc; devices only, every subcell
    flattened into one .subckt) to run_dir/<top>.spice.  Fails when Magic did not finish or
    the netlist has no .subckt top."""
    from .magic import run_magic
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    for p in list(run_dir.glob("*.ext")) + list(run_dir.glob("*.spice")):
        p.unlink()
    gds = require_file(Path(gds).resolve(), "GDS")
    out = run_dir / f"{top}.spice"
    log = run_magic("circuit_extract", EXTRACT_TCL.format(
        gds=_tcl_word(gds), top=_tcl_word(top), out_dir=_tcl_word(run_dir), out=_tcl_word(out)),
        run_dir, spec=spec)
    if "DICELO-CIRCUIT-EXTRACT-DONE" not in log:
        raise ToolError(f"extraction of {top} from {gds} did not finish; see {run_dir}")
    text = require_file(out, "extracted netlist").read_text()
    if not re.search(rf"^\.subckt\s+{re.escape(top)}(\s|$)", text, re.M):
        raise ToolError(f"extracted netlist {out} has no .subckt {top}")
    return out


COMPARE_TCL_HEAD = "# one netgen session: our cell against each kit cell (dicelo/signoff/xor.py)\n"


def compare_tcl(ours: Path, top: str, kit_dir: Path, cells: list[str], setup: Path,
                out_dir: Path) -> str:
    """One lvs per kit cell of `cells` (its netlist kit_dir/<cell>.spice), each after netgen's
    `reinitialize`: netgen alters the cells it compares (pins added to match, parallel devices
    merged), so every comparison reads both netlists afresh."""
    lines = [COMPARE_TCL_HEAD]
    for c in cells:
        lines.append("reinitialize")
        lines.append(f"lvs [list {_tcl_word(ours)} {_tcl_word(top)}] "
                     f"[list {_tcl_word(Path(kit_dir) / (c + '.spice'))} {_tcl_word(c)}] "
                     f"{_tcl_word(setup)} {_tcl_word(Path(out_dir) / (c + '.out'))}")
        lines.append(f'puts "DICELO-CIRCUIT-COMPARED {c}"')
    lines.append('puts "DICELO-CIRCUIT-DONE"')
    return "\n".join(lines) + "\n"


# netgen's lines of a comparison that did not run (it prints them and goes on, exit code 0)
NETGEN_FATAL = [r"^Cannot find cell", r"Cannot compare", r"does not exist", r"^Warning:  There "
                r"were errors reading the setup file"]


def circuit_verdict(path: Path) -> dict:
    """The verdict of one comparison's output file: {'verdict': 'same' (netgen's "Netlists
    match" or "Final result: Circuits match"; 'sizes': 'equal', or 'differ' with property
    errors) | 'other' ("Netlists do not match") | 'undecided' (both, neither, or no file),
    'why'}."""
    path = Path(path)
    if not path.is_file():
        return {"verdict": "undecided", "why": f"no output file {path.name}"}
    text = path.read_text(errors="replace")
    same = any(p.search(text) for p in SAME_LINES)
    other = bool(OTHER_LINE.search(text))
    if same and other:
        return {"verdict": "undecided", "why": "netgen says both match and do not match"}
    if same:
        return {"verdict": "same", "sizes": "differ" if SIZE_LINES.search(text) else "equal"}
    if other:
        return {"verdict": "other"}
    return {"verdict": "undecided", "why": f"{path.name} holds neither netgen's match nor its "
                                           f"mismatch line"}


def judge_outputs(out_dir: Path, cells: list[str]) -> tuple[list, list]:
    """The verdicts (circuit_verdict) of the output files out_dir/<cell>.out of `cells`:
    (same: [{cell, sizes}], undecided: [{cell, why}])."""
    same, undecided = [], []
    for c in cells:
        v = circuit_verdict(Path(out_dir) / f"{c}.out")
        if v["verdict"] == "same":
            same.append({"cell": c, "sizes": v["sizes"]})
        elif v["verdict"] == "undecided":
            undecided.append({"cell": c, "why": v["why"]})
    return same, undecided


def circuit_against_kit(gds: Path, top: str, run_dir: Path, spec: dict,
                        kit_cell_names: list[str]) -> dict:
    """The circuit part of the gate: `top` of `gds` extracted flat (extract_flat), normalised,
    and compared by one netgen run with every kit cell that has a device after the rules
    (kit_circuits); every cell of the kit GDS (`kit_cell_names`) must have a netlist.
    Returns: netlist (the extraction), devices and dropped (ours), rules, kit_spice (files),
    compared (kit cells compared), not_compared ({cells, reason}: kit cells without a device),
    same (list of {cell, sizes}), same_cells, undecided (list of {cell, why}), netgen_s."""
    import time
    from .lvs import netgen_setup
    from ..tools import run
    rules = circuit_rules(spec)
    kit = kit_circuits(spec)
    missing = [c for c in kit_cell_names if c not in kit["cells"]]
    if missing:
        raise ToolError(f"kit GDS cells without a netlist in [xor] kit_spice: {missing}")
    d = Path(run_dir).resolve() / CIRCUIT_DIR
    if d.exists():
        import shutil
        shutil.rmtree(d)
    d.mkdir(parents=True)
    extracted = extract_flat(gds, top, d / "extract", spec)
    subs = read_spice(extracted)
    if top not in subs:
        raise ToolError(f"{extracted} has no .subckt {top}")
    norm = normalise({top: subs[top]}, rules, instances=False)[top]
    if norm["devices"] == 0:
        raise ToolError(f"{top}: no device left in its extraction ({norm['dropped']} dropped by "
                        f"[xor] circuit_drop_*): there is no circuit to compare")
    compared = sorted(c for c, v in kit["cells"].items() if v["devices"] > 0)
    not_compared = sorted(c for c, v in kit["cells"].items() if v["devices"] == 0)
    ours = d / OURS_NETLIST
    ours.write_text(spice_text({top: norm}, f"{top} extracted from {Path(gds).resolve()}, "
                                            f"normalised by [xor] circuit_*"))
    kit_dir = d / KIT_DIR
    kit_dir.mkdir()
    for c in compared:
        (kit_dir / f"{c}.spice").write_text(kit["texts"][c])
    outs = d / "netgen"
    outs.mkdir()
    tcl = d / "compare.tcl"
    tcl.write_text(compare_tcl(ours, top, kit_dir, compared, netgen_setup(d, spec=spec), outs))
    t0 = time.monotonic()
    log = run("netgen_circuits", ["netgen", "-batch", "source", str(tcl)], d, kind="netgen",
              timeout=float(spec["xor"]["circuit_timeout_s"]),
              fatal=FATAL["netgen"] + NETGEN_FATAL)
    netgen_s = round(time.monotonic() - t0, 1)
    if "DICELO-CIRCUIT-DONE" not in log:
        raise ToolError(f"netgen's comparisons of {top} did not finish; see {d}")
    same, undecided = judge_outputs(outs, compared)
    return {"netlist": str(extracted), "top": top, "devices": norm["devices"],
            "dropped": norm["dropped"], "rules": rules, "kit_spice": kit["files"],
            "compared": compared, "not_compared": {"cells": not_compared, "reason": NO_DEVICE},
            "same": same, "same_cells": [s["cell"] for s in same], "undecided": undecided,
            "netgen_s": netgen_s}


def xor_against_kit(gds: Path, top: str, run_dir: Path, spec: dict | None = None,
                    kit_gds: Path | None = None) -> dict:
    """The gate's comparison: the XOR part (xor_shapes) and, under the key 'circuit', the
    circuit part (circuit_against_kit) against every cell of the kit GDS; written to
    <run_dir>/xor_report.json."""
    spec = spec or load_spec()
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    report = run_dir / "xor_report.json"
    if report.exists():
        report.unlink()
    result = xor_shapes(gds, top, spec, kit_gds)
    result["circuit"] = circuit_against_kit(gds, top, run_dir, spec,
                                            kit_gds_cell_names(Path(result["kit_gds"])))
    report.write_text(json.dumps(result, indent=1) + "\n")
    require_file(report, "XOR report")
    return result


_GDS_NAMES: dict = {}


def kit_gds_cell_names(kit_gds: Path) -> list[str]:
    """The names of the cells of the kit's GDS, read once per process."""
    st = kit_gds.stat()
    key = (str(kit_gds.resolve()), st.st_size, st.st_mtime_ns)
    if key not in _GDS_NAMES:
        _GDS_NAMES[key] = sorted(c.name for c in read_gds(kit_gds).each_cell())
    return _GDS_NAMES[key]


def check_circuit(result: dict, spec: dict | None = None) -> None:
    """The circuit part of the gate (check_xor): raises XorError when more kit cells than [xor]
    max_same_circuit have our cell's circuit (sizes aside; naming each and whether its sizes
    are ours), when a comparison was undecided, when the part is missing or garbled, when it
    compared other kit cells than those of the kit's netlists with a device after the rules
    (kit_circuits), or when it was made with other rules than the spec's."""
    spec = spec or load_spec()
    c = result.get("circuit")
    if not isinstance(c, dict):
        raise XorError("XOR result lacks 'circuit': the circuit comparison did not run")
    for key in ("rules", "compared", "not_compared", "same", "same_cells", "undecided",
                "devices"):
        if key not in c:
            raise XorError(f"XOR result's circuit part lacks '{key}': the comparison did not "
                           f"complete")
    rules = circuit_rules(spec)
    if c["rules"] != rules:
        raise XorError(f"the circuit comparison was made with the rules {c['rules']}, not the "
                       f"spec's [xor] circuit_* {rules}")
    kit = kit_circuits(spec)["cells"]
    want = sorted(n for n, v in kit.items() if v["devices"] > 0)
    want_not = sorted(n for n, v in kit.items() if v["devices"] == 0)
    if sorted(c["compared"]) != want:
        miss = sorted(set(want) - set(c["compared"]))
        extra = sorted(set(c["compared"]) - set(want))
        raise XorError(f"the circuit comparison compared {len(c['compared'])} kit cells, not the "
                       f"{len(want)} with a device (missing {miss[:10]}, not expected "
                       f"{extra[:10]})")
    nc = c["not_compared"]
    if not isinstance(nc, dict) or sorted(nc.get("cells") or []) != want_not \
            or nc.get("reason") != NO_DEVICE:
        raise XorError(f"the circuit comparison's kit cells not compared {nc} are not the kit "
                       f"cells without a device {want_not}")
    if not isinstance(c["devices"], int) or c["devices"] <= 0:
        raise XorError(f"the circuit comparison's cell has {c['devices']!r} devices: it did not run")
    cells = [s.get("cell") for s in c["same"]]
    if cells != list(c["same_cells"]) or not set(cells) <= set(want) \
            or any(s.get("sizes") not in ("equal", "differ") for s in c["same"]):
        raise XorError(f"the circuit comparison's same {c['same']} and same_cells "
                       f"{c['same_cells']} disagree: the result is garbled")
    if c["undecided"]:
        raise XorError(f"the circuit comparison is undecided for {len(c['undecided'])} kit "
                       f"cell(s): " + "; ".join(f"{u.get('cell')}: {u.get('why')}"
                                                for u in c["undecided"][:10]))
    lim = spec["xor"]["max_same_circuit"]
    if len(cells) > lim:
        listing = "; ".join(f"{s['cell']} ({'its sizes' if s['sizes'] == 'equal' else 'other sizes'})"
                            for s in c["same"])
        raise XorError(f"our cell is the circuit of {len(cells)} kit cell(s) (netgen, sizes "
                       f"aside, [xor] max_same_circuit {lim}): {listing}")


def check_xor(result: dict, spec: dict | None = None) -> None:
    """Gate: the XOR part (check_shapes) and the circuit part (check_circuit); raises XorError
    on either, with the messages of both when both fail."""
    spec = spec or load_spec()
    msgs = []
    for part in (check_shapes, check_circuit):
        try:
            part(result, spec)
        except XorError as e:
            msgs.append(str(e))
    if msgs:
        raise XorError("; and ".join(msgs))
