"""Magic full-style DRC (dicelo.magic.drc_full, parse_drc_log) and the sign-off step over the
two placement contexts (dicelo.build.step_magic_drc, dicelo.contexts).

The parser is fed logs written here and garbled copies of a real log; the step is run for real
on an unchanged copy of the generated cell (both contexts must be clean) and with a stand-in
for drc_full that plants a failure in one context.  Damaged layouts are in tests/test_damage.py.
The step's limit is zero error tiles in every context (it is written into step_magic_drc; the
spec holds no key for it).
"""
from __future__ import annotations

from pathlib import Path

import pytest

import _layout_fixtures as lf
from _layout_fixtures import CELL, SPEC
from _layout_fixtures import clean_drc, products  # noqa: F401  (session fixtures)
from dicelo import build, contexts as ctx_mod, magic
from dicelo.build import GateFail
from dicelo.magic import drc_full, parse_drc_log
from dicelo.tools import ToolError


def log_of(records: list[tuple[int, str]], tiles: int | str) -> str:
    body = "".join(f"DICELO-DRC|{n}|{msg}\n" for n, msg in records)
    return f"Magic 8.3 ...\nDICELO-DRC-BEGIN\n{body}DICELO-DRC-END {tiles}\n\n--- stderr ---\n"


# ------------------------------------------------------------------ parser
def test_parse_sums_boxes_per_rule_and_takes_the_name_from_the_suffix():
    r = parse_drc_log(log_of([(2, "Local interconnect spacing < 0.17um (li.3)"),
                              (1, "Poly spacing < 0.21um (poly.2)"),
                              (3, "Local interconnect spacing < 0.17um (li.3)")], 4))
    assert r["rules"] == {"li.3": 5, "poly.2": 1}
    assert r["total"] == 6 and r["tiles"] == 4
    assert r["messages"]["poly.2"].startswith("Poly spacing")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_parse_unequal_counts_in_both_orders(order):
    recs = [(1, "a (r.1)"), (7, "b (r.2)")]
    r = parse_drc_log(log_of([recs[i] for i in order], 8))
    assert r["rules"] == {"r.1": 1, "r.2": 7}


def test_parse_clean_log():
    r = parse_drc_log(log_of([], 0))
    assert r == {"rules": {}, "messages": {}, "total": 0, "tiles": 0}


@pytest.mark.parametrize("log, msg", [
    ("DICELO-DRC-END 0\n", "begin or end marker"),
    ("DICELO-DRC-BEGIN\n", "begin or end marker"),
    ("", "begin or end marker"),
    ("DICELO-DRC-BEGIN\nDICELO-DRC-END\n", "total unparsed"),
    ("DICELO-DRC-BEGIN\nDICELO-DRC-END x\n", "total unparsed"),
    ("DICELO-DRC-BEGIN\nDICELO-DRC-END 3\n", "counts errors but listed none"),
    ("DICELO-DRC-BEGIN\nsomething else\nDICELO-DRC-END 0\n", "unparsed line"),
])
def test_parse_rejects_garbled_logs(log, msg):
    with pytest.raises(ToolError, match=msg):
        parse_drc_log(log)


@pytest.mark.parametrize("line", ["DICELO-DRC|x|msg (a.1)", "DICELO-DRC|3"])
def test_parse_rejects_a_record_with_a_bad_count(line):
    """A record whose count is not a number, or that lacks its message, is an unparsed line."""
    with pytest.raises(ToolError, match="unparsed line"):
        parse_drc_log(f"DICELO-DRC-BEGIN\n{line}\nDICELO-DRC-END 1\n")


@pytest.mark.parametrize("damage, msg", [("drc_log_no_end", "begin or end marker"),
                                         ("drc_log_unparsed_line", "unparsed line")])
def test_garbled_copy_of_a_real_log_fails(clean_drc, damage, msg):
    log = (clean_drc["dir"] / "drc_magic_taps" / "drc.log").read_text()
    parse_drc_log(log)
    with pytest.raises(ToolError, match=msg):
        parse_drc_log(lf.load_damage(damage).apply(log))


# ------------------------------------------------------------------ the step, real runs
def test_clean_copy_passes_both_contexts_reading_our_copy(clean_drc):
    assert clean_drc["error"] is None, clean_drc["error"]
    res = clean_drc["result"]
    assert set(res["results"]) == {"taps", "array"}
    for k, r in res["results"].items():
        assert r["rules"] == {} and r["tiles"] == 0, k
        log = (clean_drc["dir"] / f"drc_magic_{k}" / "drc.log").read_text()
        assert lf.cell_read_from(log) == str(clean_drc["mag"].parent.resolve())
        assert 'DRC style is now "drc(full)"' in log
    # the contexts place the cell and the kit's tap cell
    taps = Path(res["contexts"]["taps"]).read_text()
    assert taps.count(f"use {SPEC['library']['tap_cell']} ") == 2
    assert taps.count(f"use {CELL.name} ") == 1
    arr = Path(res["contexts"]["array"]).read_text()
    assert arr.count(f"use {CELL.name} ") == 4
    assert arr.count("transform 1 0 ") == arr.count("use ") and "0 -1 " in arr   # a flipped row


def test_the_lone_cell_fails_the_tap_rules_so_the_style_is_full(products, tmp_path):
    """Without taps the cell fails the latch-up rules, which only the full style has: the run
    is the full style, and a lone cell is not a context the step may use."""
    mag = lf.copy_mag(products["mag"], tmp_path / "cell")
    r = drc_full(mag, CELL.name, tmp_path / "drc")
    assert {"LU.2", "LU.3"} <= set(r["rules"])
    assert r["tiles"] > 0


def test_missing_magic_fails(products, tmp_path, monkeypatch):
    mag = lf.copy_mag(products["mag"], tmp_path / "cell")
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(ToolError, match="tool 'magic' not found"):
        drc_full(mag, CELL.name, tmp_path / "drc")


def test_missing_layout_fails(tmp_path):
    with pytest.raises(ToolError):
        drc_full(tmp_path / f"{CELL.name}.mag", CELL.name, tmp_path / "drc")


# ------------------------------------------------------------------ the step, planted results
def _clean():
    return {"rules": {}, "messages": {}, "total": 0, "tiles": 0}


def _fail(rule="li.3", n=2):
    return {"rules": {rule: n}, "messages": {rule: f"x ({rule})"}, "total": n, "tiles": n}


def _plant(monkeypatch, tmp_path, results: dict):
    ran = []

    def fake_drc(layout, top, run_dir, **kw):
        k = "taps" if "ctx_taps" in top else "array"
        ran.append(k)
        r = results[k]
        if isinstance(r, Exception):
            raise r
        return r
    monkeypatch.setattr(build, "drc_full", fake_drc)
    return ran


@pytest.mark.parametrize("bad", ["taps", "array"])
def test_step_fails_when_one_context_fails_and_the_other_passes(products, tmp_path, monkeypatch, bad):
    results = {"taps": _clean(), "array": _clean()}
    results[bad] = _fail()
    ran = _plant(monkeypatch, tmp_path, results)
    with pytest.raises(GateFail, match=rf"{bad}: \{{'li\.3': 2\}}"):
        lf.run_step_magic_drc(products["mag"], tmp_path, monkeypatch)
    assert bad in ran


def test_step_limit_zero_tiles_passes_and_one_tile_fails(products, tmp_path, monkeypatch):
    _plant(monkeypatch, tmp_path, {"taps": _clean(), "array": _clean()})
    res = lf.run_step_magic_drc(products["mag"], tmp_path, monkeypatch)
    assert set(res["results"]) == {"taps", "array"}
    one = _clean()
    one["tiles"] = 1              # a tile counted with no rule listed still fails the step
    _plant(monkeypatch, tmp_path, {"taps": _clean(), "array": one})
    with pytest.raises(GateFail, match="array: "):
        lf.run_step_magic_drc(products["mag"], tmp_path, monkeypatch)


def test_step_fails_when_a_context_cannot_run(products, tmp_path, monkeypatch):
    _plant(monkeypatch, tmp_path, {"taps": _clean(), "array": ToolError("magic: timed out")})
    with pytest.raises(ToolError, match="timed out"):
        lf.run_step_magic_drc(products["mag"], tmp_path, monkeypatch)


def test_contexts_refuse_a_cell_without_fixed_bbox(tmp_path):
    mag = tmp_path / f"{CELL.name}.mag"
    mag.write_text("magic\ntech sky130A\nmagscale 1 2\n<< end >>\n")
    with pytest.raises(ValueError, match="no FIXED_BBOX"):
        ctx_mod.contexts(CELL.name, mag, tmp_path / "ctx", SPEC)


def test_fatal_magic_line_fails_the_run(tmp_path):
    """Magic exits 0 after an error; the runner's fatal-line patterns turn it into a failure."""
    with pytest.raises(ToolError, match="fatal line"):
        magic.run_magic("bad", "no_such_command_here", tmp_path)

