"""The kit's KLayout deck as a gate (dicelo/signoff/klayout_drc.py).

Parser and gate tests use made-up reports in tests/cases/rules/; the deck itself is run
(klayout -b, one thread) on small layouts drawn here with klayout.db, into tmp_path.

The deck passes a layout with no shapes, so the gate also checks that our cell has shapes on
every layer of [layout_required] (check_cell_layers): on layouts drawn here, on copies of our
cell's GDS with one layer deleted (tests/cases/damage/gds_drop_layer.py), and in the build's
step on a context whose GDS lost a layer.  The tests on our cells' GDS run on each cell of the
library (the fixture `cell` of tests/_layout_fixtures.py; the build's GDS of the generated
cell, `cell_gds`).  The gate on every cell's GDS is one run of the deck on a layout holding
them all (klayout_drc_batch, the runner the build's step uses for its two contexts); that
runner is tested on layouts drawn here: each layout's items from its own cells and region, a
layout that cannot join failing alone, an item no layout owns failing them all."""
from __future__ import annotations

import copy
from pathlib import Path

import pytest

import _layout_fixtures as lf
from _layout_fixtures import cell, cell_gds, cell_products  # noqa: F401  (session fixtures)
from dicelo.signoff import klayout_drc as kd
from dicelo.signoff.klayout_drc import DrcError, check_klayout_drc, klayout_drc, parse_lyrdb
from dicelo.layout.rulecheck import load_rules
from dicelo.spec import load_spec
from dicelo.tools import ToolError

CASES = Path(__file__).resolve().parents[1] / "cases" / "rules"
SPEC = load_spec()
RULES = load_rules()
MIN_RULES = SPEC["klayout_drc"]["min_rules_run"]
MAX_VIOL = SPEC["klayout_drc"]["max_violations"]


# ------------------------------------------------------------------ helpers

def fake_result(n_rules: int, violations: dict[str, int] | None = None) -> dict:
    """A parsed-report dict with `n_rules` categories (named r0, r1, ... plus the violated ones)."""
    violations = dict(violations or {})
    cats = [f"r{i}" for i in range(n_rules - len(violations))] + list(violations)
    return {"categories": cats, "rules_run": len(cats), "violations": violations,
            "total": sum(violations.values()), "items": []}


def draw(path: Path, top: str, boxes: list[tuple[tuple[int, int], tuple[int, int, int, int]]]) -> Path:
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.dbu = 0.001
    c = ly.create_cell(top)
    for (l, d), b in boxes:
        c.shapes(ly.layer(l, d)).insert(kdb.Box(*b))
    path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path))
    return path


MET1 = (68, 20)
LI = (67, 20)
POLY = (66, 20)


def clean_tiles(n: int, x0: int = 0) -> list:
    """`n` tiles, each a met1 pair, an li1 bar and a poly pair drawn at the rule table's
    values (met1/li1/poly width and spacing), 10 um apart."""
    m1w, m1s = RULES["met1_width"]["value"], RULES["met1_spacing"]["value"]
    liw = RULES["li_width"]["value"]
    pw, ps = RULES["poly_width"]["value"], RULES["poly_spacing"]["value"]
    out = []
    for i in range(n):
        x = x0 + i * 10000
        out += [(MET1, (x, 0, x + m1w, 1000)), (MET1, (x + m1w + m1s, 0, x + 2 * m1w + m1s, 1000)),
                (LI, (x + 2000, 0, x + 2000 + liw, 1000)),
                (POLY, (x + 4000, 0, x + 4000 + pw, 1000)),
                (POLY, (x + 4000 + pw + ps, 0, x + 4000 + 2 * pw + ps, 1000))]
    return out


# ---------------------------------------------------------------------- parser (made-up reports)

def test_parse_sums_multiplicity_per_rule():
    r = parse_lyrdb(CASES / "two_rules.lyrdb")
    assert r["violations"] == {"m1.2": 3, "li.1": 1}
    assert r["total"] == 4
    assert r["rules_run"] == 4                   # li.1, m1.2, m1.2.sub, poly.2
    assert "m1.2.sub" in r["categories"]
    assert r["descriptions"]["poly.2"].endswith("0.21um")
    assert r["top_cell"] == "CASE"


def test_parse_item_bbox_takes_min_and_max_in_both_orders():
    r = parse_lyrdb(CASES / "two_rules.lyrdb")
    # second m1.2 item lists x = 5 before 4.9 and y = -1 before 2: min and max must not swap
    b = r["items"][1]["bbox_um"]
    assert b == (4.9, -1.0, 5.0, 2.0)
    # first item lists y = 0.14 before 0.24
    assert r["items"][0]["bbox_um"] == (0.0, 0.14, 1.0, 0.24)


def test_value_bbox_unequal_points_both_orders():
    a = kd._value_bbox("edge: (1,2;3,4)")
    b = kd._value_bbox("edge: (3,4;1,2)")
    assert a == b == (1.0, 2.0, 3.0, 4.0)


def test_parse_clean_report():
    r = parse_lyrdb(CASES / "clean.lyrdb")
    assert r["violations"] == {} and r["total"] == 0 and r["rules_run"] == 2


def test_parse_report_with_no_categories_gives_zero_rules_and_gate_fails():
    r = parse_lyrdb(CASES / "no_categories.lyrdb")
    assert r["rules_run"] == 0
    with pytest.raises(DrcError, match="ran no rule"):
        check_klayout_drc(r, SPEC)


@pytest.mark.parametrize("name, msg", [
    ("no_categories_section.lyrdb", "no <categories>"),
    ("unknown_category.lyrdb", "unknown category"),
    ("bad_multiplicity.lyrdb", "not an integer"),
    ("bad_value.lyrdb", "unparsed value"),
])
def test_parse_rejects_bad_reports(name, msg):
    with pytest.raises(ToolError, match=msg):
        parse_lyrdb(CASES / name)


def test_parse_rejects_missing_empty_and_truncated_report(tmp_path):
    with pytest.raises(ToolError):
        parse_lyrdb(tmp_path / "absent.lyrdb")
    empty = tmp_path / "empty.lyrdb"
    empty.write_text("")
    with pytest.raises(ToolError):
        parse_lyrdb(empty)
    cut = tmp_path / "cut.lyrdb"                      # damaged copy: cut in the middle
    text = (CASES / "two_rules.lyrdb").read_text()
    cut.write_text(text[: len(text) // 2])
    with pytest.raises(ToolError, match="not readable XML"):
        parse_lyrdb(cut)


# ------------------------------------------------------------------ gate limits

def test_gate_min_rules_just_inside_passes():
    check_klayout_drc(fake_result(MIN_RULES), SPEC)


def test_gate_min_rules_just_past_fails():
    with pytest.raises(DrcError, match="fewer than the minimum"):
        check_klayout_drc(fake_result(MIN_RULES - 1), SPEC)


def test_gate_zero_rules_fails():
    with pytest.raises(DrcError, match="ran no rule"):
        check_klayout_drc(fake_result(0), SPEC)


def test_gate_violations_just_inside_passes():
    viol = {"m1.2": MAX_VIOL} if MAX_VIOL else {}
    check_klayout_drc(fake_result(MIN_RULES, viol), SPEC)


def test_gate_violations_just_past_fails():
    with pytest.raises(DrcError, match="violations"):
        check_klayout_drc(fake_result(MIN_RULES, {"m1.2": MAX_VIOL + 1}), SPEC)


def test_gate_one_rule_fails_while_the_rest_pass():
    r = fake_result(MIN_RULES + 5, {"li.3": 1})
    r["violations"].update({c: 0 for c in r["categories"] if c != "li.3"})
    with pytest.raises(DrcError, match=r"li\.3: 1"):
        check_klayout_drc(r, SPEC)


@pytest.mark.parametrize("counts", [{"a.1": 1, "b.2": 3}, {"a.1": 3, "b.2": 1}])
def test_gate_lists_the_worst_rule_first_in_both_orders(counts):
    worst = max(counts, key=counts.get)
    least = min(counts, key=counts.get)
    with pytest.raises(DrcError) as e:
        check_klayout_drc(fake_result(MIN_RULES, counts), SPEC)
    msg = str(e.value)
    assert msg.index(f"{worst}: 3") < msg.index(f"{least}: 1")


def test_gate_required_category_missing_fails():
    with pytest.raises(DrcError, match="did not run"):
        check_klayout_drc(fake_result(MIN_RULES), SPEC, required_categories=["m1.2"])


def test_gate_incomplete_result_fails():
    r = fake_result(MIN_RULES)
    del r["violations"]
    with pytest.raises(DrcError, match="lacks"):
        check_klayout_drc(r, SPEC)


def test_spec_switches_turn_on_the_three_groups():
    sw = SPEC["klayout_drc"]["switches"]
    assert {k: str(v) for k, v in sw.items()} == {"feol": "1", "beol": "1", "offgrid": "1"}


def test_command_has_absolute_paths_and_one_thread(tmp_path):
    cmd = kd.deck_command(Path("rel.gds"), "TOP", Path("rel.lyrdb"), SPEC)
    args = dict(a.split("=", 1) for a in cmd if "=" in a)
    assert Path(args["input"]).is_absolute() and Path(args["report"]).is_absolute()
    assert Path(cmd[3]).is_absolute() and cmd[3].endswith("sky130A_mr.drc")
    assert args["thr"] == "1"
    assert args["feol"] == args["beol"] == args["offgrid"] == "1"


# ------------------------------------------------------------------ the deck, run

@pytest.fixture(scope="module")
def clean_gds(tmp_path_factory):
    return draw(tmp_path_factory.mktemp("kd") / "clean.gds", "CLEAN", clean_tiles(3))


def test_deck_clean_layout_passes(clean_gds, tmp_path):
    r = klayout_drc(clean_gds, "CLEAN", tmp_path)
    assert r["rules_run"] >= MIN_RULES
    assert r["total"] == 0, r["violations"]
    req = [c for e in RULES.values() if "klayout_category" in e
           for c in ([e["klayout_category"]] if isinstance(e["klayout_category"], str)
                     else e["klayout_category"])]
    check_klayout_drc(r, SPEC, required_categories=req)
    assert (tmp_path / "klayout_drc.cmd").is_file() and (tmp_path / "klayout_drc.log").is_file()


def test_deck_planted_single_violation_among_clean_tiles(tmp_path):
    """Three clean tiles and one whose met1 pair is one grid step closer than the table's
    met1 spacing: only m1.2 is reported, once, in that tile."""
    m1w, m1s = RULES["met1_width"]["value"], RULES["met1_spacing"]["value"]
    x = 50000
    bad = [(MET1, (x, 0, x + m1w, 1000)), (MET1, (x + m1w + m1s - 5, 0, x + 2 * m1w + m1s - 5, 1000))]
    gds = draw(tmp_path / "planted.gds", "PLANTED", clean_tiles(3) + bad)
    r = klayout_drc(gds, "PLANTED", tmp_path / "run")
    assert r["violations"] == {"m1.2": 1}
    assert r["items"][0]["bbox_um"][0] >= x / 1000
    with pytest.raises(DrcError, match=r"m1\.2: 1"):
        check_klayout_drc(r, SPEC)


def test_deck_without_switches_runs_no_rule_and_gate_fails(clean_gds, tmp_path):
    r = klayout_drc(clean_gds, "CLEAN", tmp_path, switches={})
    assert r["rules_run"] == 0 and r["total"] == 0
    with pytest.raises(DrcError, match="ran no rule"):
        check_klayout_drc(r, SPEC)


def test_deck_missing_gds_fails(tmp_path):
    with pytest.raises(ToolError, match="missing"):
        klayout_drc(tmp_path / "absent.gds", "CLEAN", tmp_path / "run")


def test_deck_garbled_gds_fails(clean_gds, tmp_path):
    cut = tmp_path / "cut.gds"                        # damaged copy: first 100 bytes only
    cut.write_bytes(clean_gds.read_bytes()[:100])
    with pytest.raises(ToolError):
        klayout_drc(cut, "CLEAN", tmp_path / "run")
    assert not (tmp_path / "run" / "klayout_drc.lyrdb").exists()


def test_deck_wrong_top_cell_fails(clean_gds, tmp_path):
    with pytest.raises(ToolError):
        klayout_drc(clean_gds, "NOT_THERE", tmp_path)


def test_deck_stale_report_is_not_reused(clean_gds, tmp_path):
    """A report left by an earlier good run must not pass for a run that crashes."""
    klayout_drc(clean_gds, "CLEAN", tmp_path)
    assert (tmp_path / "klayout_drc.lyrdb").is_file()
    with pytest.raises(ToolError):
        klayout_drc(clean_gds, "NOT_THERE", tmp_path)
    assert not (tmp_path / "klayout_drc.lyrdb").exists()


def test_deck_missing_deck_fails(clean_gds, tmp_path):
    spec = copy.deepcopy(SPEC)
    spec["klayout_drc"]["deck"] = "libs.tech/klayout/drc/absent_deck.drc"
    with pytest.raises(ToolError, match="deck"):
        klayout_drc(clean_gds, "CLEAN", tmp_path, spec)


def test_deck_wrong_kit_fails(clean_gds, tmp_path):
    spec = copy.deepcopy(SPEC)
    spec["library"]["pdk"] = "nokit"
    with pytest.raises(RuntimeError, match="nokit"):
        klayout_drc(clean_gds, "CLEAN", tmp_path, spec)


def test_deck_time_out_fails(clean_gds, tmp_path):
    spec = copy.deepcopy(SPEC)
    spec["klayout_drc"]["timeout_s"] = 0.5
    with pytest.raises(ToolError, match="timed out"):
        klayout_drc(clean_gds, "CLEAN", tmp_path, spec)


@pytest.fixture(scope="module")
def cells_deck(tmp_path_factory):
    """The deck once on every cell's GDS (the build's, written by Magic from the generated
    layout the tests take), each cell's verdict read from its own cells and region
    (klayout_drc_batch); a cell whose GDS is missing has its exception as its result."""
    jobs, errors = [], {}
    for c in lf.CELLS:
        try:
            products = lf.layout_products(tmp_path_factory, c)
            step = lf._passed(lf.build_step(c, "gds", products), c, "gds")
            jobs.append((lf.build_file(step, f"gds/{c.name}.gds", "GDS"), c.name))
        except Exception as e:           # this cell's tests fail with it
            errors[c.name] = e
    res = kd.klayout_drc_batch(jobs, tmp_path_factory.mktemp("cells_deck"), SPEC) if jobs else []
    out = dict(errors)
    out.update({top: r for (_, top), r in zip(jobs, res)})
    return out


@pytest.mark.xdist_group("klayout_cells_deck")
def test_deck_on_our_cell(cell, cells_deck):
    """The gate on the cell's GDS, written by Magic from its generated layout, in one run of
    the deck with the other cells' (a cell without a layout fails here: a check that cannot
    run is never a pass or a skip)."""
    r = cells_deck[cell.name]
    if isinstance(r, Exception):
        raise r
    assert r["top"] == cell.name and r["batch"]["jobs"] == len(lf.CELLS)
    check_klayout_drc(r, SPEC)
    assert r["rules_run"] >= MIN_RULES and r["total"] == 0


# ------------------------------------------------------------------ several layouts in one run

def draw_hier(path: Path, top: str, top_boxes: list, sub_boxes: list, sub: str = "SUB") -> Path:
    """A layout whose top holds `top_boxes` and two instances of a subcell holding
    `sub_boxes` (the second 30 um to the right)."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.dbu = 0.001
    t, c = ly.create_cell(top), ly.create_cell(sub)
    for (l, d), b in top_boxes:
        t.shapes(ly.layer(l, d)).insert(kdb.Box(*b))
    for (l, d), b in sub_boxes:
        c.shapes(ly.layer(l, d)).insert(kdb.Box(*b))
    for x in (0, 30000):
        t.insert(kdb.CellInstArray(c.cell_index(), kdb.Trans(x, 5000)))
    path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path))
    return path


def _met1_pair_too_close(x: int) -> list:
    """A met1 pair one grid step closer than the table's met1 spacing, at x nm."""
    m1w, m1s = RULES["met1_width"]["value"], RULES["met1_spacing"]["value"]
    return [(MET1, (x, 0, x + m1w, 1000)), (MET1, (x + m1w + m1s - 5, 0, x + 2 * m1w + m1s - 5, 1000))]


@pytest.fixture(scope="module")
def batch_run(tmp_path_factory):
    """One run of the deck on: two clean layouts, the planted layout of
    test_deck_planted_single_violation_among_clean_tiles, a layout whose subcell (two
    instances) holds the same violation, all of the same top cell name, and three jobs that
    cannot join (a missing GDS, a top cell that is not in its GDS, a cell without shapes)."""
    d = tmp_path_factory.mktemp("kd_batch")
    x = 50000
    jobs = [(draw(d / "a.gds", "CELL", clean_tiles(3)), "CELL"),
            (draw(d / "planted.gds", "CELL", clean_tiles(3) + _met1_pair_too_close(x)), "CELL"),
            (d / "absent.gds", "CELL"),
            (draw_hier(d / "hier.gds", "CELL", clean_tiles(2), _met1_pair_too_close(0)), "CELL"),
            (draw(d / "other.gds", "OTHER", clean_tiles(1)), "CELL"),
            (draw(d / "empty.gds", "CELL", []), "CELL"),
            (draw(d / "c.gds", "CELL", clean_tiles(3)), "CELL")]
    return {"jobs": jobs, "res": kd.klayout_drc_batch(jobs, d / "run", SPEC), "dir": d}


@pytest.mark.xdist_group("klayout_batch")
def test_batch_gives_each_layout_its_own_items(batch_run):
    """Each layout's verdict from its own cells and region: the clean ones pass, the planted
    one has its one m1.2 (as the deck reports it alone, test_deck_planted_single_violation_
    among_clean_tiles), the subcell's violation belongs to the layout holding the subcell
    (one item per instance or one for the cell, as the deck's hierarchical mode gives it, and
    nothing of it elsewhere); every result has every rule of the run."""
    res = batch_run["res"]
    ok = [0, 1, 3, 6]
    for i in ok:
        assert isinstance(res[i], dict), res[i]
        assert res[i]["rules_run"] >= MIN_RULES and res[i]["top"] == "CELL"
        assert res[i]["batch"]["job"] == i and res[i]["batch"]["jobs"] == len(batch_run["jobs"])
    for i in (0, 6):
        assert res[i]["violations"] == {} and res[i]["items"] == []
        check_klayout_drc(res[i], SPEC)
    assert res[1]["violations"] == {"m1.2": 1}
    assert res[1]["items"][0]["cell"] == "CELL" and res[1]["items"][0]["bbox_um"][0] >= 50.0
    with pytest.raises(DrcError, match=r"m1\.2: 1"):
        check_klayout_drc(res[1], SPEC)
    assert set(res[3]["violations"]) == {"m1.2"}
    assert {it["cell"] for it in res[3]["items"]} <= {"CELL", "SUB"}
    with pytest.raises(DrcError, match=r"m1\.2"):
        check_klayout_drc(res[3], SPEC)
    # the regions of the layouts do not meet
    regions = [res[i]["batch"]["region_um"] for i in ok]
    for a, b in zip(regions, regions[1:]):
        assert a[2] < b[0]


@pytest.mark.xdist_group("klayout_batch")
def test_batch_a_layout_that_cannot_join_fails_alone(batch_run):
    """A missing GDS, a top cell not in its GDS, a cell without shapes: each is its own
    failure; the other layouts of the run are judged."""
    res = batch_run["res"]
    assert isinstance(res[2], ToolError) and "missing" in str(res[2])
    assert isinstance(res[4], ToolError) and "not in" in str(res[4])
    assert isinstance(res[5], ToolError) and "no shapes" in str(res[5])


def _fake_report(run_dir: Path, items: list[tuple[str, str]]) -> Path:
    """A lyrdb of the batch's top cell with m1.2 items (cell, box value)."""
    body = "".join(f"<item><category>'m1.2'</category><cell>{c}</cell><multiplicity>1"
                   f"</multiplicity><values><value>box: {v}</value></values></item>"
                   for c, v in items)
    text = (f"<?xml version='1.0'?><report-database><top-cell>{kd.BATCH_TOP}</top-cell>"
            "<categories><category><name>m1.2</name><description>m1.2 : min. metal1 spacing : "
            "0.14um</description></category></categories>"
            f"<cells/><items>{body}</items></report-database>")
    p = Path(run_dir) / "klayout_drc.lyrdb"
    p.write_text(text)
    return p


@pytest.mark.parametrize("cell, value, fails_all", [
    ("J0__CELL", "(0,0;0.1,0.1)", False),            # in job 0's own cell
    (kd.BATCH_TOP, "(0,0;0.1,0.1)", False),          # in the top cell, inside job 0's region
    (kd.BATCH_TOP, "(-200,-200;-199,-199)", True),   # in the top cell, outside every region
    ("J7__CELL", "(0,0;0.1,0.1)", True),             # in a cell of a job the batch lacks
    ("SOMETHING", "(0,0;0.1,0.1)", True),            # in a cell of no job
])
def test_batch_an_item_is_never_given_to_the_wrong_layout(tmp_path, monkeypatch, cell, value,
                                                          fails_all):
    """A stand-in report (the deck is not run): an item in a job's cell, or in the top cell
    inside that job's region, is that job's alone; an item outside every region or in a cell
    no job owns fails every job of the run."""
    jobs = [(draw(tmp_path / "a.gds", "CELL", clean_tiles(1)), "CELL"),
            (draw(tmp_path / "b.gds", "CELL", clean_tiles(1)), "CELL")]
    monkeypatch.setattr(kd, "run_deck", lambda gds, top, run_dir, *a, **k:
                        _fake_report(run_dir, [(cell, value)]))
    res = kd.klayout_drc_batch(jobs, tmp_path / "run", SPEC)
    if fails_all:
        assert all(isinstance(r, ToolError) for r in res), res
        assert all("belongs to no job" in str(r) or "lies in 0 job regions" in str(r)
                   for r in res), res
    else:
        assert res[0]["violations"] == {"m1.2": 1} and res[0]["items"][0]["cell"] == "CELL"
        assert res[1]["violations"] == {}


def test_batch_report_of_another_top_cell_fails_every_job(tmp_path, monkeypatch):
    jobs = [(draw(tmp_path / "a.gds", "CELL", clean_tiles(1)), "CELL")]

    def other_top(gds, top, run_dir, *a, **k):
        p = _fake_report(run_dir, [])
        p.write_text(p.read_text().replace(f"<top-cell>{kd.BATCH_TOP}<", "<top-cell>CELL<"))
        return p
    monkeypatch.setattr(kd, "run_deck", other_top)
    (r,) = kd.klayout_drc_batch(jobs, tmp_path / "run", SPEC)
    assert isinstance(r, ToolError) and "top cell 'CELL'" in str(r)


def test_step_judges_each_context_of_the_batch(cell, cell_products, tmp_path, monkeypatch):
    """The build's KLayout step with stand-ins for Magic's GDS writer (a GDS drawn here with
    every required layer under our cell's name) and for the batched deck: a violation in
    either context fails the step, the step passes when both are clean, and a context the
    batch could not judge fails it."""
    from dicelo import build
    gds = draw(tmp_path / "ctx.gds", cell.name, required_boxes())
    monkeypatch.setattr(build, "write_gds", lambda *a, **kw: gds)
    clean = fake_result(MIN_RULES)
    for results, fails in (([clean, clean], None), ([clean, fake_result(MIN_RULES, {"m1.2": 1})],
                                                    r"m1\.2: 1"),
                           ([fake_result(MIN_RULES, {"li.3": 2}), clean], r"li\.3: 2"),
                           ([clean, ToolError("stand-in: not judged")], "stand-in")):
        monkeypatch.setattr(kd, "klayout_drc_batch", lambda jobs, *a, **k: results)
        if fails:
            with pytest.raises(ToolError, match=fails):
                lf.run_step_klayout_drc(cell_products["mag"], tmp_path, monkeypatch, cell=cell)
        else:
            out = lf.run_step_klayout_drc(cell_products["mag"], tmp_path, monkeypatch, cell=cell)
            assert set(out) == {"taps", "array"} and out["array"]["total"] == 0


# ------------------------------------------------------------------ layers a cell must have
REQUIRED = SPEC["layout_required"]


def _ld(text: str) -> tuple[int, int]:
    a, b = text.split("/")
    return int(a), int(b)


def required_boxes(skip: tuple[str, ...] = ()) -> list:
    """One box on each [layout_required] layer but those in `skip`."""
    return [(_ld(v["gds"]), (i * 1000, 0, i * 1000 + 500, 500))
            for i, (k, v) in enumerate(REQUIRED.items()) if k not in skip]


def test_cell_with_every_required_layer_passes(tmp_path):
    gds = draw(tmp_path / "all.gds", "ALL", required_boxes() + required_boxes())
    assert kd.check_cell_layers(gds, "ALL", SPEC) == {k: 2 for k in REQUIRED}


@pytest.mark.parametrize("layer", sorted(REQUIRED))
def test_cell_missing_one_required_layer_fails(tmp_path, layer):
    gds = draw(tmp_path / "one_missing.gds", "MISSING", required_boxes(skip=(layer,)))
    with pytest.raises(DrcError, match=rf"no shapes on the required layers \['{layer}'\]"):
        kd.check_cell_layers(gds, "MISSING", SPEC)


def test_cell_without_shapes_fails_naming_every_layer(tmp_path):
    """The deck itself passes this cell (0 items); the layer check does not."""
    gds = draw(tmp_path / "empty.gds", "EMPTY", [])
    names = ", ".join(f"'{k}'" for k in REQUIRED)
    with pytest.raises(DrcError, match=rf"no shapes on the required layers \[{names}\]"):
        kd.check_cell_layers(gds, "EMPTY", SPEC)
    r = klayout_drc(gds, "EMPTY", tmp_path / "deck")
    assert r["total"] == 0 and r["rules_run"] >= MIN_RULES


def test_layer_check_counts_shapes_in_subcells(tmp_path):
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.dbu = 0.001
    top, sub = ly.create_cell("TOP"), ly.create_cell("SUB")
    for (l, d), b in required_boxes():
        sub.shapes(ly.layer(l, d)).insert(kdb.Box(*b))
    top.insert(kdb.CellInstArray(sub.cell_index(), kdb.Trans()))
    ly.write(str(tmp_path / "hier.gds"))
    assert kd.check_cell_layers(tmp_path / "hier.gds", "TOP", SPEC) == {k: 1 for k in REQUIRED}


def test_layer_check_refuses_a_missing_cell_and_an_unreadable_gds(tmp_path):
    gds = draw(tmp_path / "all.gds", "ALL", required_boxes())
    with pytest.raises(ToolError, match="not in"):
        kd.check_cell_layers(gds, "OTHER", SPEC)
    cut = tmp_path / "cut.gds"                        # damaged copy: first 100 bytes only
    cut.write_bytes(gds.read_bytes()[:100])
    with pytest.raises(ToolError):
        kd.check_cell_layers(cut, "ALL", SPEC)
    with pytest.raises(ToolError, match="missing"):
        kd.check_cell_layers(tmp_path / "absent.gds", "ALL", SPEC)


def test_layer_check_needs_a_layer_list(tmp_path):
    gds = draw(tmp_path / "all.gds", "ALL", required_boxes())
    spec = copy.deepcopy(SPEC)
    spec["layout_required"] = {}
    with pytest.raises(ToolError, match="names no layer"):
        kd.check_cell_layers(gds, "ALL", spec)


@pytest.mark.parametrize("layer", sorted(REQUIRED))
def test_our_cell_missing_one_required_layer_fails(cell, cell_gds, tmp_path, layer):
    counts = kd.check_cell_layers(cell_gds["cell"], cell.name, SPEC)
    assert all(n > 0 for n in counts.values())
    bad = lf.load_damage("gds_drop_layer").apply(cell_gds["cell"], tmp_path / "drop.gds", cell.name,
                                                  [REQUIRED[layer]["gds"]])
    with pytest.raises(DrcError, match=rf"no shapes on the required layers \['{layer}'\]"):
        kd.check_cell_layers(bad, cell.name, SPEC)


def test_step_fails_when_our_cell_in_a_context_lost_a_layer(cell, cell_products, cell_gds, tmp_path,
                                                            monkeypatch):
    """The build's KLayout step with Magic's GDS writer replaced by a stand-in that returns a
    copy of the real taps context GDS whose cell lost its met1: the step fails on the layer
    check, naming met1 (the kit's tap cells beside it still have met1)."""
    from dicelo import build
    layer = "met1"
    bad = lf.load_damage("gds_drop_layer").apply(cell_gds["taps"], tmp_path / "taps_drop.gds",
                                                  cell.name, [REQUIRED[layer]["gds"]])
    monkeypatch.setattr(build, "write_gds", lambda *a, **kw: bad)
    with pytest.raises(DrcError, match=rf"{cell.name} in taps_drop.gds has no shapes on the "
                                       rf"required layers \['{layer}'\]"):
        lf.run_step_klayout_drc(cell_products["mag"], tmp_path, monkeypatch, cell=cell)
