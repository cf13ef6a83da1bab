"""The rule table (rules/sky130A.toml) against the kit's rule checkers (dicelo/rulecheck.py).

For every entry in dicelo.rulecheck.PATTERNS a pattern drawn at the table's value must not be
flagged for that rule, and one grid step (5 nm) past it must be. Entries the kit's KLayout deck
checks are judged by that deck; entries it has no rule for are judged by Magic's full DRC style.
The whole check is one run (two KLayout and two Magic runs, about 30 s), shared by the tests
that need it through a module fixture; keep those tests in one function where xdist would
otherwise repeat the run."""
from __future__ import annotations

import copy
from pathlib import Path

import pytest

from dicelo import rulecheck as rc
from dicelo.klayout_drc import parse_lyrdb
from dicelo.spec import load_spec
from dicelo.tools import ToolError

TABLE = rc.load_rules()
SPEC = load_spec()


# ------------------------------------------------------------------ static

def test_every_table_entry_is_tested_or_listed_untested():
    tested = {p.key for p in rc.PATTERNS}
    untested = rc.untested_rules(TABLE)
    listed = {u.split("[")[1].split("]")[0] for u in untested}
    assert set(TABLE) <= tested | listed
    # entries tested in full are not listed; entries tested in part are listed with the part
    for u in untested:
        key = u.split("[")[1].split("]")[0]
        assert key not in tested or key in rc.PARTIAL, u


def test_the_briefs_rules_are_tested():
    tested = {p.key for p in rc.PATTERNS}
    for key in ("poly_spacing", "poly_diff_spacing", "li_spacing", "li_width",
                "li_enclose_licon_one_dir", "met1_spacing"):
        assert key in tested, key
    assert tested & {"diff_enclose_licon", "diff_enclose_licon_one_dir", "poly_enclose_licon"}


def test_untested_rules_lists_a_removed_pattern():
    """A pattern list without poly_spacing must show poly.2 as untested."""
    saved = rc.PATTERNS
    try:
        rc.PATTERNS = [p for p in saved if p.key != "poly_spacing"]
        assert "poly.2 [poly_spacing]" in rc.untested_rules(TABLE)
    finally:
        rc.PATTERNS = saved
    assert "poly.2 [poly_spacing]" not in rc.untested_rules(TABLE)


def test_each_pattern_names_its_checkers_rule():
    for p in rc.PATTERNS:
        assert p.expected(TABLE), p.key


def test_patterns_are_on_grid_and_tiles_apart():
    for side in ("inside", "past"):
        tl = rc.tiles_for(side, TABLE)
        boxes = [rc._grow(t.bbox, rc.TILE_MARGIN) for t, _ in tl]
        for i in range(len(boxes) - 1):
            assert boxes[i][2] < boxes[i + 1][0], (side, tl[i][0].key)


def test_past_values_are_one_grid_step_past():
    inside = {t.key: t.value for t, _ in rc.tiles_for("inside", TABLE)}
    for t, _ in rc.tiles_for("past", TABLE):
        v = TABLE[t.key]["value"]
        assert inside[t.key] == v
        if TABLE[t.key]["kind"] == "area":
            w = TABLE["li_width"]["value"]
            assert t.value == (rc._area_length(v, w) - rc.GRID) * w < v
        elif t.variant == "past_large":
            assert t.value == v + rc.GRID
        else:
            assert t.value == v - rc.GRID


@pytest.mark.parametrize("desc, nm", [
    ("poly.2 : min. poly spacing : 0.21um", 210),
    ("li.6 : min. li area : 0.0561um²", 56100),
    ("m1.6 : min. m1 area : 0.083um^2", 83000),
    ("licon.1 : licon should be rectangle", None),
])
def test_deck_value_from_description(desc, nm):
    assert rc.deck_value_nm(desc) == nm


def test_table_vs_deck_reports_a_changed_value_and_a_missing_category():
    desc = {"poly.2": "poly.2 : min. poly spacing : 0.21um", "li.1": "li.1 : ... : 0.17um"}
    table = {"poly_spacing": {"value": 210, "klayout_category": "poly.2"},
             "li_width": {"value": 170, "klayout_category": "li.1"}}
    assert rc.table_vs_deck(table, desc) == []
    bad = copy.deepcopy(table)
    bad["poly_spacing"]["value"] = 215               # planted: table differs from the deck
    out = rc.table_vs_deck(bad, desc)
    assert len(out) == 1 and "poly_spacing" in out[0]
    bad = copy.deepcopy(table)
    bad["li_width"]["klayout_category"] = "li.99"    # planted: a category the deck lacks
    out = rc.table_vs_deck(bad, desc)
    assert len(out) == 1 and "li.99" in out[0]


def test_magic_log_parser():
    log = ("DICELO_TILE 0 1 2 3 4\nDICELO_ERR 0 2 :: poly spacing < 0.21um (poly.2)\n"
           "DICELO_TILE 1 5 6 7 8\nDICELO_ERR 1 1 :: poly contact spacing to P-diffusion < "
           "0.235um (licon.9 + psdm.5a)\nDICELO_ERR 1 3 :: poly spacing < 0.21um (poly.2)\n")
    assert rc.parse_magic_tiles(log, 2) == {0: {"poly.2": 2},
                                             1: {"licon.9 + psdm.5a": 1, "poly.2": 3}}
    with pytest.raises(ToolError, match="not queried"):
        rc.parse_magic_tiles(log, 3)                 # a tile never queried
    with pytest.raises(ToolError, match="without a rule name"):
        rc.parse_magic_tiles(log + "DICELO_ERR 1 1 :: no rule here\n", 2)
    with pytest.raises(ToolError, match="unparsed"):
        rc.parse_magic_tiles(log + "DICELO_ERR 1 :: x (a.1)\n", 2)


def test_klayout_attribution_rejects_an_item_outside_every_tile():
    tl = rc.tiles_for("inside", TABLE)[:2]
    tiles = [t for t, _ in tl]
    far = {"items": [{"category": "m1.2", "cell": "T", "multiplicity": 1,
                      "bbox_um": (900.0, 900.0, 901.0, 901.0)}]}
    with pytest.raises(ToolError, match="in 0 tiles"):
        rc.attribute_klayout(far, tiles, "T")
    b = tiles[1].bbox
    near = {"items": [{"category": "m1.2", "cell": "T", "multiplicity": 2,
                       "bbox_um": tuple(c / 1000 for c in b)}]}
    assert rc.attribute_klayout(near, tiles, "T") == {0: {}, 1: {"m1.2": 2}}


# ------------------------------------------------------------------ against the kit

@pytest.fixture(scope="module")
def kit_result(tmp_path_factory):
    return rc.check_rules_against_kit(tmp_path_factory.mktemp("rules_vs_kit"), TABLE, SPEC)


def test_table_against_the_kit(kit_result):
    """Every tested entry: not flagged at the table's value, flagged one grid step past it.
    The inside layout is clean for the whole KLayout deck. The table's values equal the values
    stated by the deck for its categories. Entries judged by Magic are not flagged by the
    KLayout deck in either layout (the deck has no rule for them)."""
    v = rc.verdicts(kit_result)
    bad = {k: x for k, x in v.items() if not (x["inside_ok"] and x["past_ok"])}
    detail = {k: kit_result["entries"][k]["tiles"] for k in bad}
    assert not bad, f"{bad}\n{detail}"
    assert set(v) == {p.key for p in rc.PATTERNS}

    # mcon size has a rule on each side: too small is ct.1_a, too large ct.1_b
    mcon = {t["variant"]: t["flagged"] for t in kit_result["entries"]["mcon_size"]["tiles"]}
    assert "ct.1_a" in mcon["past_small"] and "ct.1_b" not in mcon["past_small"]
    assert "ct.1_b" in mcon["past_large"] and "ct.1_a" not in mcon["past_large"]

    inside_report = parse_lyrdb(Path(kit_result["runs"]["inside"]["klayout_report"]))
    assert inside_report["total"] == 0, inside_report["violations"]

    assert rc.table_vs_deck(TABLE, kit_result["deck"]["descriptions"]) == []

    magic_keys = [k for k, e in kit_result["entries"].items() if e["checker"] == "magic"]
    assert magic_keys
    for k in magic_keys:
        for t in kit_result["entries"][k]["tiles"]:
            assert t["klayout"] == {}, (f"the KLayout deck now flags {k} ({t['variant']}): "
                                        f"{t['klayout']}; give the entry a klayout_category")


# ------------------------------------------------------------------ planted cases

def test_planted_table_values_are_caught(tmp_path):
    """A COPY of the table with three planted values (deliberate test bugs):
    poly_spacing 5 nm below the kit's limit (its inside pattern must be flagged, KLayout),
    li_spacing 5 nm above it (its past pattern, at the kit's limit, must not be flagged),
    poly_enclose_licon 5 nm below it (its inside pattern must be flagged, Magic).
    The unchanged entries in the same run must pass."""
    table = copy.deepcopy(TABLE)
    table["poly_spacing"]["value"] -= rc.GRID
    table["li_spacing"]["value"] += rc.GRID
    table["poly_enclose_licon"]["value"] -= rc.GRID
    keys = ["poly_width", "poly_spacing", "li_spacing", "poly_enclose_licon", "diff_enclose_licon"]
    pats = [p for p in rc.PATTERNS if p.key in keys]
    v = rc.verdicts(rc.check_rules_against_kit(tmp_path, table, SPEC, pats))
    assert v["poly_spacing"] == {"inside_ok": False, "past_ok": True}
    assert v["li_spacing"] == {"inside_ok": True, "past_ok": False}
    assert v["poly_enclose_licon"] == {"inside_ok": False, "past_ok": True}
    for k in ("poly_width", "diff_enclose_licon"):
        assert v[k] == {"inside_ok": True, "past_ok": True}, k


def test_deck_that_runs_no_rule_fails_the_check(tmp_path):
    """The deck with no rule group switched on reports nothing: the check must fail, not pass."""
    spec = copy.deepcopy(SPEC)
    spec["klayout_drc"]["switches"] = {}
    pats = [p for p in rc.PATTERNS if p.key == "poly_spacing"]
    with pytest.raises(ToolError, match="rules on"):
        rc.check_rules_against_kit(tmp_path, TABLE, spec, pats)


def test_missing_magic_startup_file_fails(tmp_path):
    spec = copy.deepcopy(SPEC)
    spec["library"]["pdk"] = "nokit"
    pats = [p for p in rc.PATTERNS if p.key == "poly_enclose_licon"]
    tl = rc.tiles_for("inside", TABLE, pats)
    gds = rc.write_gds(tl, "GOOD", tmp_path / "good.gds")
    with pytest.raises(RuntimeError, match="nokit"):
        rc.magic_tile_errors(gds, "GOOD", [t for t, _ in tl], tmp_path, spec)
    with pytest.raises(RuntimeError, match="nokit"):
        rc.check_rules_against_kit(tmp_path, TABLE, spec, pats)


def test_magic_on_a_wrong_top_cell_fails(tmp_path):
    """Magic's `load` of an absent cell prints "couldn't be read", goes on with a new empty
    cell and exits 0: the runner must fail (fatal line, and the DICELO_HAS_TOP check)."""
    tl = rc.tiles_for("inside", TABLE, [p for p in rc.PATTERNS if p.key == "poly_enclose_licon"])
    gds = rc.write_gds(tl, "GOOD", tmp_path / "good.gds")
    with pytest.raises(ToolError, match="NOT_THERE"):
        rc.magic_tile_errors(gds, "NOT_THERE", [t for t, _ in tl], tmp_path / "run", SPEC)


def test_magic_on_a_garbled_gds_fails(tmp_path):
    tl = rc.tiles_for("inside", TABLE, [p for p in rc.PATTERNS if p.key == "poly_enclose_licon"])
    gds = rc.write_gds(tl, "GOOD", tmp_path / "good.gds")
    cut = tmp_path / "cut.gds"                       # damaged copy: first 60 bytes only
    cut.write_bytes(gds.read_bytes()[:60])
    with pytest.raises(ToolError):
        rc.magic_tile_errors(cut, "GOOD", [t for t, _ in tl], tmp_path / "run", SPEC)
