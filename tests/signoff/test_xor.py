"""XOR of our cell against every cell of the kit's GDS (dicelo/signoff/xor.py).

The XOR part of the gate (xor_shapes, check_shapes) is judged here on its own where a test is
about the shapes alone; a few copies go through the whole gate (xor_against_kit then
check_xor, with the circuit part of issue 36, tests/signoff/test_xor_circuit.py).

Planted cases copy a kit cell into a temporary GDS under build/tests/ (gitignored), never into
the repository; the copies are renamed so that only the XOR, not the name, can find them.  The
kit's GDS is read once per session for them (the fixture `kit_src`).  Issue 28's case
(tests/fixtures/c-xor-kit-copy/README.md, a copy of the shared case) is built from its recipe,
read from that file, in each orientation of [xor] orientations.  The gate on our cells runs on
each cell of the library (the fixture `cell` of tests/_layout_fixtures.py, on the build's GDS
of the generated cell, `cell_gds`)."""
from __future__ import annotations

import copy
import os
import re
import shutil
from pathlib import Path

import pytest

import _layout_fixtures as lf
from _layout_fixtures import cell, cell_gds, cell_products  # noqa: F401  (session fixtures)
from dicelo.paths import BUILD
from dicelo.spec import load_spec
from dicelo.tools import ToolError
from dicelo.signoff.xor import (ALIGNMENTS, NO_DEVICE, XorError, anchor_layers, check_shapes,
                                check_xor, circuit_rules, compared_layers, equal_sets,
                                kit_circuits, kit_gds_path, xor_against_kit, xor_shapes)

SPEC = load_spec()
KIT_CELL = "sky130_fd_sc_hd__maj3_1"
SETS = equal_sets(SPEC)
LAYERS = compared_layers(SETS)
ANCHOR = anchor_layers(SETS)
ORIENTATIONS = SPEC["xor"]["orientations"]
DIFF, POLY, LI1, MET1 = "65/20", "66/20", "67/20", "68/20"
CASE = Path(__file__).resolve().parents[1] / "fixtures" / "c-xor-kit-copy" / "README.md"
CASES = Path(__file__).resolve().parents[1] / "cases" / "xor"
ABUT = list(SPEC["xor"]["abutment_layers"])
# the case's copy with its abutment box changed or its shapes moved against the box: the box
# enlarged 0.46 um to the left, removed, replaced by a prBoundary box of its size moved 0.46 um
# to the right, or every other shape moved by (1.0, 0.5) um (test inputs, not limits)
BOX_DAMAGE = ["enlarged", "removed", "replaced", "moved"]
ENLARGE_UM = 0.46
MOVE_UM = (1.0, 0.5)


@pytest.fixture(scope="session")
def kit_src():
    """The kit's standard-cell GDS, read once per session (the planted copies are made from it)."""
    import klayout.db as kdb
    src = kdb.Layout()
    src.read(str(kit_gds_path(SPEC)))
    return src


@pytest.fixture
def work(request, worker_id):
    d = BUILD / "tests" / f"xor_{worker_id}" / request.node.name.replace("[", "_").replace("]", "")
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    return d


def _ld(s):
    a, b = s.split("/")
    return int(a), int(b)


def kit_copy(src, path: Path, name: str = "planted_copy", kit_cell: str = KIT_CELL,
             transform=None) -> Path:
    """A flattened copy of a kit cell of `src` (the kit's layout) under a new name, written to
    `path` (under build/).  `transform(layout, cell)` may damage or move the copy."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.dbu = src.dbu
    c = ly.create_cell(name)
    c.copy_tree(src.cell(kit_cell))
    c.flatten(True)
    if transform:
        transform(ly, c)
    ly.write(str(path))
    return path


def own_cell(path: Path, name: str = "own_cell", layers=LAYERS, abut=True) -> Path:
    """A cell drawn here: a 1.38 x 2.72 um abutment box on areaid.sc and one rectangle on each
    of `layers`."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.dbu = 0.001
    c = ly.create_cell(name)
    if abut:
        c.shapes(ly.layer(81, 4)).insert(kdb.Box(0, 0, 1380, 2720))
    for i, l in enumerate(layers):
        c.shapes(ly.layer(*_ld(l))).insert(kdb.Box(200 + 100 * i, 300, 500 + 100 * i, 900 + 200 * i))
    ly.write(str(path))
    return path


def fake_circuit(same: list[str] = (), sizes: str = "equal") -> dict:
    """A circuit part (dicelo.signoff.xor.circuit_against_kit) as the gate wants it: every kit
    cell with a device compared, the others listed, `same` the kit cells of our circuit."""
    kit = kit_circuits(SPEC)["cells"]
    return {"rules": circuit_rules(SPEC), "devices": 12, "dropped": 0,
            "compared": sorted(n for n, v in kit.items() if v["devices"] > 0),
            "not_compared": {"cells": sorted(n for n, v in kit.items() if v["devices"] == 0),
                             "reason": NO_DEVICE},
            "same": [{"cell": c, "sizes": sizes} for c in same], "same_cells": list(same),
            "undecided": []}


def fake(compared: int, total: int | None = None, equal: list[str] | None = None) -> dict:
    eq = [{"cell": c, "orientation": "R0", "equal_layers": SETS[0], "equal_sets": SETS[:1],
           "found_by": ["shapes"]} for c in (equal or [])]
    return {"compared": compared, "kit_cells_total": compared if total is None else total,
            "equal": eq, "equal_cells": sorted({e["cell"] for e in eq}), "layers": LAYERS,
            "equal_sets": SETS, "alignments": list(ALIGNMENTS),
            "shape_anchor": {"layers": ANCHOR, "box_um": [0.1, 0.1, 1.0, 2.0]},
            "circuit": fake_circuit()}


def move_one_polygon(layer: str, step: int = 1):
    """A transform for kit_copy: one polygon of the copy's merged `layer` (its lowest-left one)
    moved right by `step` database units (1 nm: the least change the XOR sees); the layer's
    shapes are rewritten as its merged polygons."""
    import klayout.db as kdb

    def t(ly, c):
        idx = ly.layer(*_ld(layer))
        before = kdb.Region(c.begin_shapes_rec(idx)).merged()
        polys = sorted(before.each(), key=lambda p: (p.bbox().left, p.bbox().bottom))
        assert polys, f"the copy has no shape on {layer}"
        c.shapes(idx).clear()
        for p in polys[1:]:
            c.shapes(idx).insert(p)
        c.shapes(idx).insert(polys[0].moved(step, 0))
        after = kdb.Region(c.begin_shapes_rec(idx)).merged()
        assert not (after ^ before).is_empty(), f"moving one {layer} polygon changed nothing"
    return t


def orient_trans(orientation: str, box):
    """The copy turned into `orientation` within its abutment box `box` (a Box, in dbu), the
    box put back at the origin."""
    import klayout.db as kdb
    w, h = box.width(), box.height()
    table = {"R0": kdb.Trans(kdb.Trans.R0, 0, 0), "MX": kdb.Trans(kdb.Trans.M0, 0, h),
             "MY": kdb.Trans(kdb.Trans.M90, w, 0), "R180": kdb.Trans(kdb.Trans.R180, w, h)}
    return table[orientation] * kdb.Trans(-box.left, -box.bottom)


def case_recipe() -> dict:
    """Issue 28's case read from tests/fixtures/c-xor-kit-copy/README.md: the kit cell, the
    copy's name and the two added boxes {layer name: (layer, datatype, x0, y0, x1, y1 um)}."""
    text = CASE.read_text()
    m = re.search(r"copy the cell `([^`]+)`.*?as a cell named `([^`]+)`", text, re.S)
    assert m, f"{CASE}: the kit cell and the copy's name are not found"
    boxes = {b[0]: (int(b[1]), int(b[2])) + tuple(float(x) for x in b[3:])
             for b in re.findall(r"add one (\w+) \((\d+)/(\d+)\) box \(([-\d.]+), ([-\d.]+)\) - "
                                 r"\(([-\d.]+), ([-\d.]+)\) um", text, re.I)}
    assert set(boxes) == {"li1", "met1"}, f"{CASE}: the li1 box and the met1 variant's box: {boxes}"
    return {"kit_cell": m.group(1), "copy": m.group(2), "boxes": boxes}


def box_damage(ly, c, damage: str) -> None:
    """The copy's abutment box changed, or its shapes moved against the box (BOX_DAMAGE)."""
    import klayout.db as kdb
    sc = ly.layer(*_ld(ABUT[0]))                       # areaid.sc, the box the kit cells have
    box = c.bbox_per_layer(sc)
    assert not box.empty(), "the copy has no areaid.sc box"
    if damage == "enlarged":
        c.shapes(sc).clear()
        c.shapes(sc).insert(kdb.Box(box.left - round(ENLARGE_UM / ly.dbu), box.bottom,
                                    box.right, box.top))
    elif damage == "removed":
        for a in ABUT:
            c.shapes(ly.layer(*_ld(a))).clear()
    elif damage == "replaced":
        c.shapes(sc).clear()
        c.shapes(ly.layer(*_ld(ABUT[1]))).insert(box.moved(round(ENLARGE_UM / ly.dbu), 0))
    elif damage == "moved":
        step = kdb.Trans(round(MOVE_UM[0] / ly.dbu), round(MOVE_UM[1] / ly.dbu))
        keep = {_ld(a) for a in ABUT}
        for i in ly.layer_indexes():
            if (ly.get_info(i).layer, ly.get_info(i).datatype) not in keep:
                c.shapes(i).transform(step)
    else:
        raise ValueError(damage)


def case_copy(src, path: Path, variant: str, orientation: str = "R0",
              damage: str | None = None) -> tuple[Path, str]:
    """Issue 28's copy: the recipe's kit cell copied whole (its tree) under the recipe's name,
    with the recipe's box of `variant` (li1, or the met1 variant) added; with `damage` (one of
    BOX_DAMAGE), flattened and its abutment box changed or its shapes moved against the box;
    then, for another orientation than R0, flattened and turned within its abutment box (or,
    the box removed, within its bounding box).  Returns (GDS, name)."""
    import klayout.db as kdb
    r = case_recipe()
    ly = kdb.Layout()
    ly.dbu = src.dbu
    c = ly.create_cell(r["copy"])
    c.copy_tree(src.cell(r["kit_cell"]))
    layer, datatype, x0, y0, x1, y1 = r["boxes"][variant]
    c.shapes(ly.layer(layer, datatype)).insert(kdb.DBox(x0, y0, x1, y1))
    if damage:
        c.flatten(True)
        box_damage(ly, c, damage)
    if orientation != "R0":
        c.flatten(True)
        box = kdb.Box()
        for a in ABUT:
            box += c.bbox_per_layer(ly.layer(*_ld(a)))
        c.transform(orient_trans(orientation, c.bbox() if box.empty() else box))
    ly.write(str(path))
    return path, r["copy"]


# ------------------------------------------------------------------ the verdict's sets

def test_spec_sets_are_the_missions_two_readings():
    """[xor] equal_sets: diffusion, poly and first metal, first metal read as li1 and as met1
    (the mission's sentence); neither set may hold both metals or lack diffusion or poly."""
    assert sorted(map(sorted, SETS)) == [sorted([DIFF, POLY, LI1]), sorted([DIFF, POLY, MET1])]
    assert LAYERS == [DIFF, POLY, LI1, MET1]


@pytest.mark.parametrize("sets", [[], [[]], [["65-20"]], None],
                         ids=["no_sets", "empty_set", "garbled_layer", "missing_key"])
def test_unreadable_sets_fail(work, sets):
    gds = own_cell(work / "own.gds")
    spec = copy.deepcopy(SPEC)
    if sets is None:
        del spec["xor"]["equal_sets"]
    else:
        spec["xor"]["equal_sets"] = sets
    with pytest.raises(ToolError, match="equal_sets"):
        xor_against_kit(gds, "own_cell", work, spec)
    with pytest.raises(ToolError, match="equal_sets"):
        check_xor(fake(446), spec)


# ------------------------------------------------------------------ issue 28's case

def test_case_recipe_is_read():
    r = case_recipe()
    assert r["kit_cell"] == KIT_CELL and r["copy"] == "dicelo_hd__copy_1"
    assert r["boxes"]["li1"][:2] == (67, 20) and r["boxes"]["met1"][:2] == (68, 20)


@pytest.mark.parametrize("orientation", ORIENTATIONS)
@pytest.mark.parametrize("variant", ["li1", "met1"])
def test_case_copy_edited_on_one_metal_fails(kit_src, work, variant, orientation):
    """Issue 28: the kit's maj3_1 copied whole with one li1 box added (or, the variant, one met1
    box) is equal to maj3_1 on diffusion, poly and the other metal: the gate fails naming it,
    the orientation and those layers, in each orientation of the copy."""
    edited, other = (LI1, MET1) if variant == "li1" else (MET1, LI1)
    gds, name = case_copy(kit_src, work / f"copy_{variant}_{orientation}.gds", variant, orientation)
    r = xor_shapes(gds, name)
    assert r["orientations"] == ORIENTATIONS and r["compared"] == r["kit_cells_total"] > 400
    hits = [e for e in r["equal"] if e["cell"] == KIT_CELL and e["orientation"] == orientation]
    assert len(hits) == 1, r["equal"]
    assert hits[0]["equal_layers"] == [x for x in LAYERS if x != edited]   # the edit is seen
    assert hits[0]["equal_sets"] == [s for s in SETS if other in s]
    assert hits[0]["found_by"] == list(ALIGNMENTS)     # box and shapes both in place
    with pytest.raises(XorError) as e:
        check_shapes(r, SPEC)
    msg = str(e.value)
    assert f"{KIT_CELL} in {orientation}, equal on diff {DIFF}, poly {POLY}" in msg
    assert f"{'met1' if other == MET1 else 'li1'} {other}" in msg


@pytest.mark.parametrize("variant", ["li1", "met1"])
def test_case_copy_fails_with_the_sets_in_either_order(kit_src, work, variant):
    """The verdict is any one of the sets: listing them in the other order changes nothing."""
    spec = copy.deepcopy(SPEC)
    spec["xor"]["equal_sets"] = list(reversed(SETS))
    gds, name = case_copy(kit_src, work / f"copy_{variant}.gds", variant)
    r = xor_shapes(gds, name, spec)
    assert KIT_CELL in r["equal_cells"]
    with pytest.raises(XorError, match=KIT_CELL):
        check_shapes(r, spec)


def test_case_passes_the_four_layer_verdict_of_the_issue(kit_src, work):
    """The case reproduces issue 28: under the verdict of ad14a2e (tests/cases/xor/
    four_layer_verdict.patch, a deliberate test bug applied to a copy of xor.py) the li1 copy
    equals no kit cell and the XOR part of its gate passes; the product's XOR part fails it
    (the circuit part, issue 36, would fail it too: tests/signoff/test_xor_circuit.py)."""
    import importlib.util
    patch = Path(__file__).resolve().parents[1] / "cases" / "xor" / "four_layer_verdict.patch"
    src = Path(lf.ROOT) / "dicelo" / "signoff" / "xor.py"
    planted = work / "xor_four_layer_verdict.py"
    planted.write_text(lf.apply_patch(src.read_text(), patch))
    spec = importlib.util.spec_from_file_location("dicelo.signoff.xor_four_layer_verdict", planted)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    gds, name = case_copy(kit_src, work / "copy_li1.gds", "li1")
    old = mod.xor_shapes(gds, name)
    assert old["equal"] == [] and old["equal_layers_max"]["n"] == 3
    mod.check_shapes(old, SPEC)
    with pytest.raises(XorError, match=KIT_CELL):
        check_shapes(xor_shapes(gds, name), SPEC)


def test_case_copy_garbled_or_missing_fails(kit_src, work):
    gds, name = case_copy(kit_src, work / "copy_li1.gds", "li1")
    bad = work / "garbled_copy.gds"                  # damaged: the copy's GDS cut in half
    data = gds.read_bytes()
    bad.write_bytes(data[:len(data) // 2])
    with pytest.raises(ToolError, match="cannot read"):
        xor_against_kit(bad, name, work)
    with pytest.raises(ToolError):
        xor_against_kit(work / "absent_copy.gds", name, work)


# ------------------------------------------------------------------ the abutment box changed

@pytest.fixture(scope="session")
def one_alignment():
    """dicelo/signoff/xor.py with tests/cases/xor/one_alignment.patch applied to a copy (a
    deliberate test bug: the shape alignment dropped), loaded once per session."""
    import importlib.util
    d = BUILD / "tests" / "xor_planted"
    d.mkdir(parents=True, exist_ok=True)
    planted = d / f"xor_one_alignment_{os.getpid()}.py"
    src = Path(lf.ROOT) / "dicelo" / "signoff" / "xor.py"
    planted.write_text(lf.apply_patch(src.read_text(), CASES / "one_alignment.patch"))
    spec = importlib.util.spec_from_file_location("dicelo.signoff.xor_one_alignment", planted)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


@pytest.mark.parametrize("orientation", ORIENTATIONS)
@pytest.mark.parametrize("damage", BOX_DAMAGE)
def test_case_copy_with_its_box_changed_fails(kit_src, work, damage, orientation):
    """The li1 copy of issue 28 with its areaid.sc box enlarged 0.46 um to the left, removed,
    or replaced by a prBoundary box moved 0.46 um, or with every other shape moved by (1.0,
    0.5) um against the box: aligned on the abutment box it matches nothing, aligned on its
    diff and poly shapes it is maj3_1, in each orientation; the gate fails naming maj3_1 and
    the alignment that found it."""
    gds, name = case_copy(kit_src, work / f"copy_{damage}_{orientation}.gds", "li1",
                          orientation, damage)
    r = xor_shapes(gds, name)
    assert r["alignments"] == list(ALIGNMENTS) and r["compared"] == r["kit_cells_total"] > 400
    assert r["shape_anchor"]["layers"] == ANCHOR == [DIFF, POLY]
    if damage == "removed":
        assert r["abutment"] is None                   # only the shape alignment could run
    else:
        assert r["abutment"][0] == (ABUT[1] if damage == "replaced" else ABUT[0])
        x0, y0, x1, y1 = r["abutment"][1]
        kit_w = kit_src.cell(KIT_CELL).bbox_per_layer(kit_src.layer(*_ld(ABUT[0]))).width() * kit_src.dbu
        assert x1 - x0 == pytest.approx(kit_w + (ENLARGE_UM if damage == "enlarged" else 0))
    hits = [e for e in r["equal"] if e["cell"] == KIT_CELL and e["orientation"] == orientation]
    assert len(hits) == 1, r["equal"]
    assert hits[0]["found_by"] == ["shapes"]
    assert hits[0]["equal_layers"] == [DIFF, POLY, MET1]
    with pytest.raises(XorError) as e:
        check_shapes(r, SPEC)
    assert (f"{KIT_CELL} in {orientation}, equal on diff {DIFF}, poly {POLY}, met1 {MET1} "
            f"(found aligned on the shapes)") in str(e.value)


@pytest.mark.parametrize("orientation", ORIENTATIONS)
@pytest.mark.parametrize("damage", BOX_DAMAGE)
def test_case_copy_with_its_box_changed_passes_the_box_alignment_alone(
        kit_src, work, one_alignment, damage, orientation):
    """The same copies under the alignment on the abutment box alone (tests/cases/xor/
    one_alignment.patch, a deliberate test bug applied to a copy of xor.py) equal no kit cell
    and pass the XOR part of the gate: the tests above fail without the shape alignment."""
    gds, name = case_copy(kit_src, work / f"copy_{damage}_{orientation}.gds", "li1",
                          orientation, damage)
    old = one_alignment.xor_shapes(gds, name)
    assert old["equal"] == [] and old["compared"] == old["kit_cells_total"]
    one_alignment.check_shapes(old, SPEC)


def test_copy_whole_moved_with_its_box_is_found_by_both(kit_src, work):
    """The copy moved by (1.0, 0.5) um together with its box: both alignments find it."""
    import klayout.db as kdb
    step = kdb.Trans(round(MOVE_UM[0] * 1000), round(MOVE_UM[1] * 1000))
    gds = kit_copy(kit_src, work / "copy_moved.gds", transform=lambda ly, c: c.transform(step))
    r = xor_shapes(gds, "planted_copy")
    hit = [e for e in r["equal"] if e["cell"] == KIT_CELL and e["orientation"] == "R0"]
    assert hit and hit[0]["found_by"] == list(ALIGNMENTS)


def test_sets_without_a_common_layer_fail(work):
    """The shape alignment needs a layer that every set holds."""
    gds = own_cell(work / "own.gds")
    spec = copy.deepcopy(SPEC)
    spec["xor"]["equal_sets"] = [[DIFF, LI1], [POLY, MET1]]
    with pytest.raises(ToolError, match="share no layer"):
        xor_shapes(gds, "own_cell", spec)
    with pytest.raises(ToolError, match="share no layer"):
        check_xor(fake(446), spec)


# ------------------------------------------------------------------ planted kit copies

def test_kit_cell_copy_is_found_equal(kit_src, work):
    """A flat copy of maj3_1 under another name, through the whole gate: both parts find it
    (equal on every layer; maj3_1's circuit with its sizes), and the message names both."""
    gds = kit_copy(kit_src, work / "copy.gds")
    r = xor_against_kit(gds, "planted_copy", work)
    assert r["equal_cells"] == [KIT_CELL]
    assert {"cell": KIT_CELL, "orientation": "R0", "equal_layers": LAYERS, "equal_sets": SETS,
            "found_by": list(ALIGNMENTS)} in r["equal"]
    assert r["compared"] == r["kit_cells_total"] > 400
    assert {"cell": KIT_CELL, "sizes": "equal"} in r["circuit"]["same"]
    assert (work / "xor_report.json").is_file()
    with pytest.raises(XorError, match=KIT_CELL) as e:
        check_xor(r, SPEC)
    assert "equal_sets" in str(e.value) and f"{KIT_CELL} (its sizes)" in str(e.value)


def test_mirrored_kit_cell_copy_is_found_equal(kit_src, work):
    import klayout.db as kdb

    def mirror(ly, c):
        w = c.bbox_per_layer(ly.layer(81, 4)).width()
        c.transform(kdb.Trans(kdb.Trans.M90, w, 0))
    gds = kit_copy(kit_src, work / "copy_my.gds", transform=mirror)
    r = xor_shapes(gds, "planted_copy")
    assert any(e["cell"] == KIT_CELL and e["orientation"] == "MY" for e in r["equal"])
    with pytest.raises(XorError):
        check_shapes(r, SPEC)


def test_kit_cell_copy_moved_off_origin_is_found_equal(kit_src, work):
    """Origins are aligned on the abutment box, not on the cell's (0, 0)."""
    import klayout.db as kdb
    gds = kit_copy(kit_src, work / "copy_moved.gds", transform=lambda ly, c: c.transform(kdb.Trans(7000, -3000)))
    r = xor_shapes(gds, "planted_copy")
    assert KIT_CELL in r["equal_cells"]


@pytest.mark.parametrize("layer", [DIFF, POLY])
def test_copy_with_one_diff_or_poly_polygon_moved_passes(kit_src, work, layer):
    """A copy with one polygon of diffusion (or of poly) moved by one database unit, just past
    equality: that layer is in every set, so no set is equal and the XOR part of the gate
    passes; the most layers equal (3, maj3_1 in R0) say what is left.  (Such a copy is still
    maj3_1's circuit, which the circuit part judges: tests/signoff/test_xor_circuit.py.)"""
    gds = kit_copy(kit_src, work / "copy_moved_one.gds", transform=move_one_polygon(layer))
    r = xor_shapes(gds, "planted_copy")
    assert r["equal"] == []
    assert r["equal_layers_max"]["n"] == len(LAYERS) - 1
    best = [b for b in r["equal_layers_max"]["cells"] if b["cell"] == KIT_CELL]
    assert best and best[0]["orientation"] == "R0" and layer not in best[0]["equal_layers"]
    check_shapes(r, SPEC)


@pytest.mark.parametrize("layer", [LI1, MET1])
def test_copy_with_one_metal_polygon_moved_fails(kit_src, work, layer):
    """The same one-unit move on li1 (or on met1) leaves the set of the other metal equal: the
    copy is still found."""
    gds = kit_copy(kit_src, work / "copy_moved_one.gds", transform=move_one_polygon(layer))
    r = xor_shapes(gds, "planted_copy")
    hit = [e for e in r["equal"] if e["cell"] == KIT_CELL and e["orientation"] == "R0"]
    assert hit and hit[0]["equal_layers"] == [x for x in LAYERS if x != layer]
    with pytest.raises(XorError, match=f"{KIT_CELL} in R0"):
        check_shapes(r, SPEC)


def test_copy_with_both_metals_changed_passes_the_xor_alone(kit_src, work):
    """A copy with one polygon moved by 1 nm on li1 AND one on met1 matches on no whole set, so
    the XOR part of the gate passes it, naming maj3_1 as the nearest (diff and poly equal);
    the moves join or cut no net, so it is still maj3_1's circuit and the whole gate fails it
    on the circuit part (issue 36: before it, this copy passed the gate)."""
    def both(ly, c):
        move_one_polygon(LI1)(ly, c)
        move_one_polygon(MET1)(ly, c)
    gds = kit_copy(kit_src, work / "copy_both_metals.gds", transform=both)
    r = xor_against_kit(gds, "planted_copy", work)
    assert r["equal"] == []
    assert r["equal_layers_max"]["n"] == 2
    assert {"cell": KIT_CELL, "orientation": "R0", "equal_layers": [DIFF, POLY]} in r["equal_layers_max"]["cells"]
    check_shapes(r, SPEC)
    assert {"cell": KIT_CELL, "sizes": "equal"} in r["circuit"]["same"]
    with pytest.raises(XorError, match=f"circuit of .*{KIT_CELL} \\(its sizes\\)"):
        check_xor(r, SPEC)


def test_cell_without_diff_or_poly_fails(work):
    """A cell drawn on li1 and met1 alone (with its abutment box): the shape alignment has no
    diff or poly to align on and cannot run, so the comparison fails."""
    gds = own_cell(work / "own.gds", layers=[LI1, MET1])
    with pytest.raises(ToolError, match="shape alignment cannot run"):
        xor_against_kit(gds, "own_cell", work)


# ------------------------------------------------------------------ our own shapes

def test_own_cell_equals_no_kit_cell(work):
    gds = own_cell(work / "own.gds")
    r = xor_shapes(gds, "own_cell")
    assert r["equal"] == [] and r["compared"] == r["kit_cells_total"] > 0
    assert r["abutment"][0] == "81/4"
    check_shapes(r, SPEC)


def test_greatest_layer_match_is_reported_in_both_orders(kit_src, work):
    """A small stand-in kit: a copy matching ours on 3 layers and one matching on 2, written in
    both orders; the most layers matched must be 3, naming the right copy."""
    import klayout.db as kdb
    ours = kit_copy(kit_src, work / "ours.gds", name="ours")
    src = kdb.Layout()
    src.read(str(ours))
    for order in (("three", "two"), ("two", "three")):
        ly = kdb.Layout()
        ly.dbu = src.dbu
        for name in order:
            c = ly.create_cell(name)
            c.copy_tree(src.cell("ours"))
            moved = LAYERS[:1] if name == "three" else LAYERS[:2]
            for l in moved:
                c.shapes(ly.layer(*_ld(l))).transform(kdb.Trans(5, 0))
        kit = work / f"kit_{order[0]}.gds"
        ly.write(str(kit))
        r = xor_shapes(ours, "ours", kit_gds=kit)
        assert r["compared"] == 2 and r["equal"] == []
        assert r["equal_layers_max"]["n"] == 3
        assert {b["cell"] for b in r["equal_layers_max"]["cells"]} == {"three"}


# ------------------------------------------------------------------ cannot run

def test_missing_kit_gds_fails(work):
    gds = own_cell(work / "own.gds")
    with pytest.raises(ToolError, match="kit GDS missing"):
        xor_against_kit(gds, "own_cell", work, kit_gds=work / "absent.gds")


def test_wrong_kit_fails(work):
    gds = own_cell(work / "own.gds")
    spec = copy.deepcopy(SPEC)
    spec["library"]["pdk"] = "nokit"
    with pytest.raises(RuntimeError, match="nokit"):
        xor_against_kit(gds, "own_cell", work, spec)


def test_garbled_kit_gds_fails(work):
    gds = own_cell(work / "own.gds")
    bad = work / "garbled_kit.gds"                   # damaged: our GDS cut after 40 bytes
    bad.write_bytes(gds.read_bytes()[:40])
    with pytest.raises(ToolError, match="cannot read"):
        xor_against_kit(gds, "own_cell", work, kit_gds=bad)


def test_missing_or_garbled_cell_gds_fails(work):
    with pytest.raises(ToolError):
        xor_against_kit(work / "absent.gds", "own_cell", work)
    gds = own_cell(work / "own.gds")
    bad = work / "garbled.gds"
    bad.write_bytes(gds.read_bytes()[:40])
    with pytest.raises(ToolError):
        xor_against_kit(bad, "own_cell", work)


def test_absent_top_cell_fails(work):
    gds = own_cell(work / "own.gds")
    with pytest.raises(ToolError, match="not in"):
        xor_against_kit(gds, "not_there", work)


def test_cell_without_abutment_box_is_judged_on_its_shapes(work):
    """Our cell without an abutment box: the shape alignment still runs on its diff and poly,
    the result says the box is absent, and the XOR part passes (it equals no kit cell)."""
    gds = own_cell(work / "own.gds", abut=False)
    r = xor_shapes(gds, "own_cell")
    assert r["abutment"] is None and r["equal"] == []
    assert r["shape_anchor"]["layers"] == ANCHOR
    assert r["shape_anchor"]["box_um"] == pytest.approx([0.2, 0.3, 0.6, 1.1])   # diff and poly
    assert r["compared"] == r["kit_cells_total"] > 400
    check_shapes(r, SPEC)


def test_cell_without_compared_layers_fails(work):
    gds = own_cell(work / "own.gds", layers=[])
    with pytest.raises(ToolError, match="no shapes"):
        xor_against_kit(gds, "own_cell", work)


# ------------------------------------------------------------------ gate limits

def test_gate_min_compared_just_inside_passes():
    check_xor(fake(SPEC["xor"]["min_cells_compared"]), SPEC)


def test_gate_min_compared_just_past_fails():
    with pytest.raises(XorError, match="compared"):
        check_xor(fake(SPEC["xor"]["min_cells_compared"] - 1), SPEC)


def test_gate_zero_compared_fails():
    with pytest.raises(XorError, match="compared 0"):
        check_xor(fake(0, 0), SPEC)


def test_gate_not_all_kit_cells_compared_fails():
    with pytest.raises(XorError, match="of the kit"):
        check_xor(fake(440, 446), SPEC)


def test_gate_equal_just_inside_passes():
    n = SPEC["xor"]["max_equal"]
    check_xor(fake(446, equal=[f"kit_{i}" for i in range(n)]), SPEC)


def test_gate_equal_just_past_fails_naming_the_one_cell():
    n = SPEC["xor"]["max_equal"]
    names = [f"kit_{i}" for i in range(n + 1)]
    with pytest.raises(XorError, match=names[-1]):
        check_xor(fake(446, equal=names), SPEC)


@pytest.mark.parametrize("key", ["equal", "equal_cells", "equal_sets", "compared", "alignments",
                                 "shape_anchor"])
def test_gate_incomplete_result_fails(key):
    r = fake(446)
    del r[key]
    with pytest.raises(XorError, match="lacks"):
        check_xor(r, SPEC)


def test_gate_result_of_other_sets_fails():
    """A result made with the four-layer verdict (all of diff, poly, li1 and met1) is not judged
    by the spec's sets: it fails."""
    r = fake(446)
    r["equal_sets"] = [LAYERS]
    with pytest.raises(XorError, match="equal_sets"):
        check_xor(r, SPEC)


@pytest.mark.parametrize("alignments", [["abutment"], ["shapes"], ["shapes", "abutment"]])
def test_gate_result_of_other_alignments_fails(alignments):
    """A result made with one alignment (or in another order) is not judged by this gate."""
    r = fake(446)
    r["alignments"] = alignments
    with pytest.raises(XorError, match="aligned by"):
        check_xor(r, SPEC)


@pytest.mark.parametrize("anchor", [{"layers": ANCHOR, "box_um": None},
                                    {"layers": [DIFF], "box_um": [0.1, 0.1, 1.0, 2.0]}, None],
                         ids=["no_box", "other_layers", "none"])
def test_gate_shape_alignment_not_run_fails(anchor):
    r = fake(446)
    r["shape_anchor"] = anchor
    with pytest.raises(XorError, match="shape alignment"):
        check_xor(r, SPEC)


def test_gate_garbled_equal_cells_fails():
    r = fake(446, equal=["kit_0"])
    r["equal_cells"] = []
    with pytest.raises(XorError, match="garbled"):
        check_xor(r, SPEC)


def test_our_cell_against_the_kit(cell, cell_products, cell_gds):
    """The gate on the cell's GDS, written by Magic from its generated layout: the build's own
    XOR step on that GDS (build/<cell>/xor/xor_report.json), judged again here (a cell without
    a layout or without the build's result fails here: a check that cannot run is never a pass
    or a skip)."""
    import json
    step = lf.build_step(cell, "xor", cell_products)
    r = json.loads(lf.build_file(step, "xor/xor_report.json", "XOR report").read_text())
    assert Path(r["gds"]) == cell_gds["cell"].resolve() and r["top"] == cell.name
    check_xor(r, SPEC)
    assert r["equal_sets"] == SETS and r["layers"] == LAYERS and r["orientations"] == ORIENTATIONS
    assert r["equal"] == [] and r["compared"] == r["kit_cells_total"]
    c = r["circuit"]                    # the circuit part (issue 36): no kit cell's circuit
    assert c["same"] == [] and c["undecided"] == [] and c["top"] == cell.name
    assert c["compared"] == fake_circuit()["compared"]
    assert step["ok"], step["detail"]
    assert step["result"]["same_circuit"] == [] and step["result"]["circuits_compared"] > 400
