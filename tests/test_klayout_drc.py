"""The kit's KLayout deck as a gate (dicelo/klayout_drc.py).

Parser and gate tests use hand-written reports in tests/cases/rules/; the deck itself is run
(klayout -b, one thread) on small layouts drawn here with klayout.db, into tmp_path.

The deck passes a layout with no shapes, so the gate also checks that our cell has shapes on
every layer of [layout_required] (check_cell_layers): on layouts drawn here, on copies of our
cell's GDS with one layer deleted (tests/cases/damage/gds_drop_layer.py), and in the build's
step on a context whose GDS lost a layer.  The tests on our cells' GDS run on each cell of the
library (the fixture `cell` of tests/_layout_fixtures.py; the GDS Magic writes from a copy of
the generated cell, `cell_gds`)."""
from __future__ import annotations

import copy
from pathlib import Path

import pytest

import _layout_fixtures as lf
from _layout_fixtures import cell, cell_gds, cell_products  # noqa: F401  (session fixtures)
from dicelo import klayout_drc as kd
from dicelo.klayout_drc import DrcError, check_klayout_drc, klayout_drc, parse_lyrdb
from dicelo.rulecheck import load_rules
from dicelo.spec import load_spec
from dicelo.tools import ToolError

CASES = Path(__file__).parent / "cases" / "rules"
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


# ------------------------------------------------------------------ parser (hand-written reports)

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


def test_deck_on_our_cell(cell, cell_gds, tmp_path):
    """The gate on the cell's GDS, written by Magic from its generated layout (a cell without
    a layout fails here: a check that cannot run is never a pass or a skip)."""
    r = klayout_drc(cell_gds["cell"], cell.name, tmp_path)
    check_klayout_drc(r, SPEC)
    assert r["rules_run"] >= MIN_RULES and r["total"] == 0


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
