"""Issue 27: our cells and kit cells trading places across a shared VPWR
(tests/fixtures/c-hvtp-diagonal/README.md, the case of the issue).

Every kit cell draws hvtp (78/44) over its whole width from 1.25 um to its top edge; ours draw
none.  Where our cell sits left in one row and right in the row above (or the mirror image),
the kit cells beside ours in the two rows meet corner to corner and their hvtp touches at one
point: the kit's deck (sky130A_mr.drc) flags hvtp.1 and hvtp.2 there.

- The case as the issue builds it: two rows sharing VPWR from the kit's GDS and the build's
  GDS of our cell (Magic from the build's .mag), each cell on its abutment box, through the
  kit's deck, for every cell of the library in both mirror images (dicelo.signoff.contexts
  .diagonal_rows, the rows the gates' contexts use; the fixture's rows are checked to be their
  left half), with fill_1 and with the kit's inv_1 and nand2_1 meeting at the corner.  Every
  cell fails today: a strict expected failure per cell (dicelo/unmet.py says why) that counts
  only when the deck's result is exactly the listed miss of dicelo.listed (tests/_listed.py;
  any other result fails), and a test that the failure is hvtp.1 and hvtp.2 only, 2 items
  each at each of the two corners.
- The control: the kit's maj3_1 in our cell's place passes; a COPY of maj3_1 with its hvtp
  deleted (a deliberate test bug, tests/cases/damage/gds_drop_layer.py) fails.
- The gate: the build's KLayout step (dicelo.build.step_klayout_drc) on the diagonal contexts
  of every cell, Magic writing their GDS as in the build: a strict expected failure per cell,
  each failing context judged against the listed miss as above (the build's Magic DRC step
  runs them and passes, tests/signoff/test_magic_drc.py).
- Why no drawing within the row template mends it, with the rule table's figures: hvtp in the
  top corners of our cell (a trial drawing on a COPY of its GDS, tests/cases/hvtp_diagonal/
  corner_hvtp.py) passes the case but fails with two of our cells one and two sites closer;
  hvtp over the whole top edge leaves no P row for a gate of the minimum width.

All compositions go through one run of the deck (klayout_drc_batch), a module fixture shared
through one xdist group."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

import _layout_fixtures as lf
from _layout_fixtures import cell, cell_products  # noqa: F401  (session fixtures)
from dicelo.kit import KIT_FILL, KIT_NEIGHBOURS, kit_gds_path, layer_datatype
from dicelo.signoff.contexts import diagonal_rows
from _listed import expect_listed, listed
from dicelo.listed import KIT_HVTP_DIAGONAL
from dicelo.signoff.klayout_drc import (DrcError, check_klayout_drc, klayout_drc_batch,
                                        listed_miss_problems)
from dicelo.tools import ToolError

SPEC = lf.SPEC
RULES = lf.RULES
TP = lf.TP
TESTS = Path(__file__).resolve().parents[1]
FIXTURE = TESTS / "fixtures" / "c-hvtp-diagonal" / "README.md"
CORNER = TESTS / "cases" / "hvtp_diagonal" / "corner_hvtp.py"
REF = SPEC["library"]["reference_cell"]
TAP = SPEC["library"]["tap_cell"]
H_UM = TP.height / 1000
SITE_UM = TP.site / 1000
HVTP = "78/44"
HVTP_RULES = {RULES["hvtp_width"].rule, RULES["hvtp_spacing"].rule}
KINDS = ("fill", "kit")
GROUP = pytest.mark.xdist_group("hvtp_diagonal")
REASON = ("unmet list (issue 27): our cells draw no hvtp, so the kit cells beside ours in two "
          "rows sharing VPWR meet corner to corner (hvtp.1, hvtp.2); no layout within the row "
          "template mends it")


# ------------------------------------------------------------------ the fixture's rows

def fixture_rows(text: str) -> tuple[list[str], list[str]]:
    """(row 1, row 2) of the case's README as written ('tapvpwrvgnd_1 | CELL | fill_1 x n | ...');
    a README without both rows raises ValueError."""
    rows = {}
    for ln in text.splitlines():
        m = re.match(r"\s*row ([12]) \([^)]*\):\s*(.+)$", ln)
        if m:
            rows[m.group(1)] = [t.strip() for t in m.group(2).split("|")]
    if set(rows) != {"1", "2"}:
        raise ValueError(f"the case's README names rows {sorted(rows)}, not rows 1 and 2")
    return rows["1"], rows["2"]


def expand(tokens: list[str], cell_name: str, n: int) -> list[str]:
    lib = SPEC["library"]["kit_library"]
    out = []
    for t in tokens:
        if t == "CELL":
            out.append(cell_name)
        elif t == "fill_1 x n":
            out += [KIT_FILL] * n
        else:
            out.append(f"{lib}__{t}")
    return out


@pytest.mark.parametrize("n", [7, 8, 10])
def test_the_cases_rows_are_the_diagonal_contexts_halves(n):
    """Left of the middle tap the contexts' rows are the case's, right of it its mirror image."""
    r1, r2 = fixture_rows(FIXTURE.read_text())
    row1, row2 = diagonal_rows("CELL_X", n, SPEC)
    assert row1[:n + 3] == expand(r1, "CELL_X", n)
    assert row2[:n + 3] == expand(r2, "CELL_X", n)
    assert row1[n + 2:] == expand(r2, "CELL_X", n)          # the mirror image
    assert row2[n + 2:] == expand(r1, "CELL_X", n)


def test_a_readme_without_its_rows_fails():
    text = FIXTURE.read_text()
    garbled = "\n".join(ln for ln in text.splitlines() if not ln.strip().startswith("row 2"))
    with pytest.raises(ValueError, match="rows"):
        fixture_rows(garbled)


def test_kit_cells_wider_than_ours_do_not_fit():
    with pytest.raises(ToolError, match="do not fit"):
        diagonal_rows("CELL_X", 2, SPEC, (KIT_NEIGHBOURS[0], 3, KIT_NEIGHBOURS[1], 3))


# ------------------------------------------------------------------ composition (klayout.db)

_layouts: dict[Path, object] = {}


def _layout(gds: Path):
    from dicelo.kit import read_gds
    gds = Path(gds)
    if gds not in _layouts:
        _layouts[gds] = read_gds(gds)        # a missing or unreadable GDS raises ToolError
    return _layouts[gds]


def abutment_box(ly, c):
    """The cell's abutment box (um): the first of [xor] abutment_layers it has."""
    for ld in SPEC["xor"]["abutment_layers"]:
        idx = ly.find_layer(*layer_datatype(ld))
        if idx is not None:
            b = c.dbbox_per_layer(idx)
            if not b.empty():
                return b
    raise ToolError(f"{c.name} has no abutment box on {SPEC['xor']['abutment_layers']}")


def sites(gds: Path, name: str) -> int:
    ly = _layout(gds)
    c = ly.cell(name)
    if c is None:
        raise ToolError(f"no cell {name} in {gds}")
    w = abutment_box(ly, c).width()
    n = round(w / SITE_UM)
    assert abs(n * SITE_UM - w) < 1e-6, (name, w)
    return n


def compose(out: Path, top: str, rows: list[list[str]], sources: dict[str, Path]) -> Path:
    """Two rows as the case builds them: row 1 as drawn at y = 0, row 2 mirrored about x above
    it (sharing VPWR at the row height), each cell on its abutment box; a cell comes from
    sources[name] (a GDS holding it), else from the kit's GDS."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.dbu = 0.001
    t = ly.create_cell(top)
    made: dict[str, tuple[int, object]] = {}
    for r, row in enumerate(rows):
        x = 0.0
        for name in row:
            if name not in made:
                src = _layout(sources.get(name, kit_gds_path(SPEC)))
                c = src.cell(name)
                if c is None:
                    raise ToolError(f"no cell {name} in {sources.get(name, kit_gds_path(SPEC))}")
                new = ly.create_cell(name)
                new.copy_tree(c)
                made[name] = (new.cell_index(), abutment_box(src, c))
            ci, box = made[name]
            if r == 0:
                tr = kdb.DCplxTrans(1, 0, False, x - box.left, -box.bottom)
            else:
                tr = kdb.DCplxTrans(1, 0, True, x - box.left, 2 * H_UM + box.bottom)
            t.insert(kdb.DCellInstArray(ci, tr))
            x += box.width()
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out


def offset_rows(name: str, n: int, d: int) -> list[list[str]]:
    """Our cell in both rows, row 2's copy starting d sites right of row 1's, fill_1 around."""
    total, m1 = 2 * n + 4, n + 2
    m2 = m1 + d
    assert 0 <= m2 <= total, d
    return [[TAP] + [KIT_FILL] * m1 + [name] + [KIT_FILL] * (total - m1) + [TAP],
            [TAP] + [KIT_FILL] * m2 + [name] + [KIT_FILL] * (total - m2) + [TAP]]


def kit_pair() -> tuple[str, int, str, int]:
    a, b = KIT_NEIGHBOURS
    g = kit_gds_path(SPEC)
    return (a, sites(g, a), b, sites(g, b))


def corner_offsets(n: int) -> list[int]:
    """The case (our cells n sites apart: their edges meet) and one and two sites closer, both
    mirror images."""
    return [s * k for k in (n, n - 1, n - 2) for s in (1, -1)]


@pytest.fixture(scope="module")
def deck(tmp_path_factory):
    """key -> the kit deck's result (or the exception standing for it) of each composition:
    ("case", cell, kind), ("corner", cell, d), ("control", kind), ("planted",)."""
    d = tmp_path_factory.mktemp("hvtp_diagonal")
    jobs, keys = [], []

    def job(key, rows, sources):
        top = "hv_" + "_".join(str(k) for k in key).replace("-", "m")
        jobs.append((compose(d / f"{top}.gds", top, rows, sources), top))
        keys.append(key)

    kit = kit_pair()
    import importlib.util
    spec_ = importlib.util.spec_from_file_location("corner_hvtp", CORNER)
    trial = importlib.util.module_from_spec(spec_)
    spec_.loader.exec_module(trial)
    w_um = RULES["hvtp_width"].value / 1000
    for c in lf.CELLS:
        step = lf._passed(lf.build_step(c, "gds"), c, "gds")
        gds = lf.build_file(step, f"gds/{c.name}.gds", "GDS")
        n = sites(gds, c.name)
        job(("case", c.name, "fill"), diagonal_rows(c.name, n, SPEC), {c.name: gds})
        job(("case", c.name, "kit"), diagonal_rows(c.name, n, SPEC, kit), {c.name: gds})
        box = abutment_box(_layout(gds), _layout(gds).cell(c.name))
        tried = trial.apply(gds, d / f"{c.name}_corner.gds", c.name,
                            (box.left, box.bottom, box.right, box.top), w_um, w_um)
        for off in corner_offsets(n):
            job(("corner", c.name, off), offset_rows(c.name, n, off), {c.name: tried})
    kg = kit_gds_path(SPEC)
    n = sites(kg, REF)
    job(("control", "fill"), diagonal_rows(REF, n, SPEC), {})
    job(("control", "kit"), diagonal_rows(REF, n, SPEC, kit), {})
    alone = compose(d / "ref_alone.gds", "ref_alone", [[REF]], {})
    planted = lf.load_damage("gds_drop_layer").apply(alone, d / "ref_planted.gds", REF, [HVTP])
    job(("planted",), diagonal_rows(REF, n, SPEC), {REF: planted})
    res = klayout_drc_batch(jobs, d / "deck", SPEC)
    return {"results": dict(zip(keys, res)), "dir": d}


def _result(deck, key) -> dict:
    r = deck["results"][key]
    if isinstance(r, Exception):
        raise r
    return r


def _judge(deck, key) -> None:
    check_klayout_drc(_result(deck, key), SPEC)


def _corner_points(n: int) -> list[tuple[float, float]]:
    """Where the kit cells of the two rows meet beside ours in diagonal_rows (um): the left
    CELL's right edge in row 2 and the right CELL's left edge in row 2, at the shared VPWR."""
    return [((n + 1) * SITE_UM, H_UM), ((3 * n + 2) * SITE_UM, H_UM)]


# ------------------------------------------------------------------ the case, every cell

def _judge_listed(result: dict, what: str) -> None:
    """The kit deck's gate on one layout: a pass, or exactly the listed miss (ListedMiss), or
    a failure naming how the result differs from it."""
    try:
        check_klayout_drc(result, SPEC)
    except DrcError as e:
        expect_listed(listed_miss_problems(result, KIT_HVTP_DIAGONAL, SPEC), f"{what}: {e}")


@GROUP
@listed(REASON)
@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("name", lf.CELL_IDS)
def test_the_case_passes_the_kit_deck(deck, name, kind):
    _judge_listed(_result(deck, ("case", name, kind)), f"the case, {name}, {kind}")


@GROUP
@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("name", lf.CELL_IDS)
def test_the_case_fails_on_hvtp_only_where_kit_cells_meet(deck, name, kind):
    """Today's failure, so that the expected failure above stands for this cause alone: hvtp.1
    and hvtp.2 only, 2 of each at each of the two corners (4 of each), every item the deck
    reports in the composition's own cell at one of the corners (the deck reports some in the
    kit cells' own coordinates)."""
    r = _result(deck, ("case", name, kind))
    gds = lf.build_file(lf.build_step(lf.cell_by_name(name), "gds"), f"gds/{name}.gds", "GDS")
    n = sites(gds, name)
    assert r["violations"] == {k: 4 for k in HVTP_RULES}, r["violations"]
    top = [it for it in r["items"] if it["cell"] == r["top"]]
    assert top
    for it in top:
        b = it["bbox_um"]
        hits = [p for p in _corner_points(n)
                if b[0] - 1e-6 <= p[0] <= b[2] + 1e-6 and b[1] - 1e-6 <= p[1] <= b[3] + 1e-6]
        assert len(hits) == 1, (it, _corner_points(n))


@GROUP
@pytest.mark.parametrize("kind", KINDS)
def test_the_kits_reference_cell_in_our_cells_place_passes(deck, kind):
    r = _result(deck, ("control", kind))
    _judge(deck, ("control", kind))
    assert r["rules_run"] >= SPEC["klayout_drc"]["min_rules_run"]


@GROUP
def test_a_copy_of_the_reference_cell_without_hvtp_fails(deck):
    """The deliberate test bug: maj3_1's hvtp deleted in a COPY; the arrangement must fail,
    on hvtp alone."""
    with pytest.raises(DrcError, match="hvtp"):
        _judge(deck, ("planted",))
    assert set(_result(deck, ("planted",))["violations"]) <= HVTP_RULES


def test_a_missing_or_foreign_gds_fails(tmp_path):
    rows = diagonal_rows(lf.CELL_IDS[0], 8, SPEC)
    with pytest.raises(ToolError):
        compose(tmp_path / "a.gds", "a", rows, {lf.CELL_IDS[0]: tmp_path / "missing.gds"})
    with pytest.raises(ToolError, match="no cell"):
        compose(tmp_path / "b.gds", "b", rows, {lf.CELL_IDS[0]: kit_gds_path(SPEC)})


# ------------------------------------------------------------------ the gate's contexts

@listed(REASON)
def test_the_klayout_step_on_the_diagonal_contexts(cell, cell_products, tmp_path, monkeypatch):
    """dicelo.build.step_klayout_drc on the contexts "diagonal" and "diagonal_kit" (Magic
    writes their GDS from the cell's .mag, the kit's cells copied from its GDS): a pass, or
    each failing context exactly the listed miss."""
    from dicelo import build
    lf.step_dirs_under(tmp_path, monkeypatch)
    keys = ("diagonal", "diagonal_kit")
    try:
        build.step_klayout_drc(cell, cell_products["mag"], SPEC, keys=keys)
    except DrcError as e:
        results = getattr(e, "results", None)
        assert results, f"the step's error carries no results: {e}"
        expect_listed([f"context {k}: {p}" for k, r in results.items()
                       for p in listed_miss_problems(r, KIT_HVTP_DIAGONAL, SPEC)],
                      f"{cell.name} diagonal contexts: {e}")


# ------------------------------------------------------------------ why no mend in the template

@GROUP
@pytest.mark.parametrize("name", lf.CELL_IDS)
def test_corner_hvtp_passes_the_case_but_not_one_or_two_sites_closer(deck, name):
    """hvtp hvtp.1 wide and high in both top corners (the trial drawing): the case (our two
    cells' edges meeting) passes; one site closer the two corner shapes overlap by 2 w - site
    (0.30 um) < hvtp.1, two sites closer they stand 2 site - 2 w (0.16 um) apart < hvtp.2."""
    gds = lf.build_file(lf.build_step(lf.cell_by_name(name), "gds"), f"gds/{name}.gds", "GDS")
    n = sites(gds, name)
    for off in corner_offsets(n):
        r = _result(deck, ("corner", name, off))
        if abs(off) == n:
            check_klayout_drc(r, SPEC)
        else:
            assert r["total"] > 0 and set(r["violations"]) <= HVTP_RULES, (off, r["violations"])
    w, s = RULES["hvtp_width"].value, TP.site
    assert 0 < 2 * w - s < RULES["hvtp_width"].value
    assert 0 < 2 * s - 2 * w < RULES["hvtp_spacing"].value


def test_every_corner_width_has_an_offset_that_fails():
    """Two hvtp edges, one per row, meet at offsets k sites - (w1 + w2): a site less than twice
    hvtp.1 and hvtp.2 puts some k within the limit of every w1 + w2 (5 nm steps up to a cell
    of 12 sites)."""
    lim = min(RULES["hvtp_width"].value, RULES["hvtp_spacing"].value)
    for w in range(0, 12 * TP.site, 5):
        assert min(abs(k * TP.site - w) for k in range(0, 14)) < lim, w


def test_a_full_width_hvtp_band_leaves_no_p_row():
    """hvtp over the whole top edge, hvtp.1 high (the cell alone between taps), keeping hvtp.4
    from every pfet gate: the gates must end below H - hvtp.1 - hvtp.4 (2.16 um); the
    template's P gates end at p_top (2.485 um) and start no lower than p_bottom_min
    (1.85 um): what is left is below the minimum gate width and every cell's pull-ups."""
    top_max = TP.height - RULES["hvtp_width"].value - RULES["hvtp_pfet_gate_spacing"].value
    assert TP.p_top > top_max
    room = top_max - TP.p_bottom_min
    assert room < RULES["gate_width_min"].value
    for c in lf.CELLS:
        assert all(d.w > room for d in c.devices if not d.is_n), c.name
