"""Magic full-style DRC (dicelo.signoff.magic.drc_full, parse_drc_log) and the sign-off step over the
two placement contexts (dicelo.build.step_magic_drc, dicelo.signoff.contexts).

The parser is fed logs written here and garbled copies of a real log; the step's real run on
each generated cell of the library is the build's own (build/report.json and
build/<cell>/drc_magic_<context>/, read through the fixture `clean_drc`: both contexts must be
clean, and a missing or stale build result fails), and the step runs with a stand-in for
drc_full that plants a failure in one context.  Every test that reads a
cell's layout or a real log runs on each cell (the fixture `cell` of tests/_layout_fixtures.py).
Damaged layouts are in tests/signoff/test_damage.py.
The step's limit is [magic_drc] max_errors, applied to the errors listed and to the error tiles
Magic counts; the box margin and Magic's time-out are [magic_drc] box_margin_um and timeout_s.

The read check of dicelo.signoff.magic (our .mag read in full, the layers of [layout_required]) is run
on garbled copies (tests/cases/damage/mag_*.py): each of its parts on its own (the file check,
what Magic printed while reading our cell, Magic's read warnings, what Magic holds against what
the file holds), so that a change of Magic's wording alone does not let a garbled cell pass.
"""
from __future__ import annotations

from pathlib import Path

import copy
import re

import pytest

import _layout_fixtures as lf
from _layout_fixtures import SPEC
from _layout_fixtures import cell, cell_products, clean_drc, products  # noqa: F401  (session fixtures)
from dicelo import build
from dicelo.signoff import contexts as ctx_mod, magic
from dicelo.build import GateFail
from dicelo.kit import KIT_NEIGHBOURS
from dicelo.signoff.magic import drc_full, parse_drc_log
from dicelo.signoff.magic_session import MagicJob, run_jobs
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
def test_garbled_copy_of_a_real_log_fails(cell, clean_drc, damage, msg):
    log = (clean_drc["dir"] / "drc_magic_taps" / "drc.log").read_text()
    parse_drc_log(log)
    with pytest.raises(ToolError, match=msg):
        parse_drc_log(lf.load_damage(damage).apply(log))


# ------------------------------------------------------------------ the Magic runs, batched
# The real Magic runs on copies below (the lone cell's DRC, the DRC step on copies without a
# required layer or without shapes, the GDS of the taps context and of a copy with GDS copy
# properties) are cases of the fixture `magic_runs`: every collected case's copy is made in a
# folder of its own and its run called once, all cases at once (lf.run_batched_steps), so that
# the runs of a kind share one Magic session, each run a job judged on its own log by the same
# code as a session of its own.  Each test judges its own case; a case whose copy or run failed
# fails its test alone.
MAGIC_RUNS = pytest.mark.xdist_group("magic_drc_magic_runs")


def _case_lone(products, folder, cell):
    mag = lf.copy_mag(products["mag"], folder / "cell")
    return {"mag": mag}, lambda: drc_full(mag, cell.name, folder / "drc")


def _case_layer(products, folder, cell, layer):
    mag = garbled_copy(cell, products, folder, "mag_drop_layer", layer)
    return {"mag": mag}, lambda: build.step_magic_drc(cell, mag, SPEC)


def _case_no_shapes(products, folder, cell):
    mag = garbled_copy(cell, products, folder, "mag_empty_cell", "no_shapes")
    return {"mag": mag}, lambda: build.step_magic_drc(cell, mag, SPEC)


def _case_gds_copy(products, folder, cell):
    """Past the file check (run here directly): Magic reads the copy with dicelo's read report
    and writes its GDS (dicelo.signoff.magic.magic_log, the GDS step's way of running Magic)."""
    step = lf._passed(lf.build_step(cell, "gds", products), cell, "gds")
    g = lf.build_file(step, f"gds/{cell.name}.gds", "GDS")
    mag = garbled_copy(cell, products, folder, "mag_gds_copy_props", str(g), 0, g.stat().st_size)
    cells = magic.our_cells(mag)
    script = (magic._search_path([mag.parent]) + "\n" + magic.read_check_tcl(cells)
              + magic._load(mag, cell.name) + f"gds write {folder / 'out.gds'}\n")
    return {"mag": mag, "cells": cells}, lambda: magic.magic_log("gds", script, folder / "run", cells)


def _case_kit_gds(products, folder, cell):
    step = lf.build_step(cell, "drc_magic", products)
    if not step["ok"]:
        raise lf.BuildResultMissing(f"the build's Magic DRC of {cell.name} failed: "
                                    f"{step['detail']}")
    ctx = Path(step["result"]["contexts"]["taps"])
    return {"ctx": ctx}, lambda: magic.write_gds(ctx, ctx.stem, folder / "ctx.gds", folder / "run",
                                                 search=[step["mag"].parent])


# test -> (case maker, the case's parameters after the cell, from the test's parameters)
CASES = {
    "test_the_lone_cell_fails_the_tap_rules_so_the_style_is_full": (_case_lone, lambda p: ()),
    "test_cell_missing_one_required_layer_fails_the_drc_step":
        (_case_layer, lambda p: (p["layer"],)),
    "test_cell_without_shapes_fails_the_drc_step_naming_every_layer":
        (_case_no_shapes, lambda p: ()),
    "test_magic_copies_bytes_for_a_cell_with_gds_copy_properties": (_case_gds_copy, lambda p: ()),
    "test_the_kits_cells_are_copied_from_the_kits_gds_and_pass": (_case_kit_gds, lambda p: ()),
}


@pytest.fixture(scope="module")
def magic_runs(request, tmp_path_factory) -> dict:
    """(test name, cell name, parameters) -> {'folder', the copy's details, 'result'} for every
    collected case of CASES, as tests/signoff/test_damage.py's magic_runs (whose docstring names
    the run that compared the batched outcomes with runs of their own, these cases included)."""
    return lf.batched_case_runs(request, tmp_path_factory, CASES)


def _case(magic_runs, request, cell, *params) -> dict:
    """This test's case of magic_runs (the copy's failure raised again)."""
    key = (request.node.originalname, cell.name, params)
    assert key in magic_runs, f"no batched run for {key}"
    return lf.outcome(magic_runs[key])


# ------------------------------------------------------------------ the step, real runs
def test_clean_copy_passes_both_contexts_reading_our_copy(cell, clean_drc):
    """The build's step on the generated cell (the layout the tests take): every context
    clean (the diagonal ones of issue 27 too), Magic read the cell from the build's layout
    folder, full style."""
    assert clean_drc["error"] is None, clean_drc["error"]
    res = clean_drc["result"]
    assert set(res["results"]) == set(ctx_mod.CONTEXT_KEYS)
    for k, r in res["results"].items():
        assert r["rules"] == {} and r["tiles"] == 0, k
        log = (clean_drc["dir"] / f"drc_magic_{k}" / "drc.log").read_text()
        assert lf.cell_read_from(log, cell.name) == str(clean_drc["mag"].parent.resolve())
        assert 'DRC style is now "drc(full)"' in log
    # the contexts place the cell and the kit's tap cell
    taps = Path(res["contexts"]["taps"]).read_text()
    assert taps.count(f"use {SPEC['library']['tap_cell']} ") == 2
    assert taps.count(f"use {cell.name} ") == 1
    arr = Path(res["contexts"]["array"]).read_text()
    assert arr.count(f"use {cell.name} ") == 4
    assert arr.count("transform 1 0 ") == arr.count("use ") and "0 -1 " in arr   # a flipped row
    # the diagonal contexts: our cell twice in each of two rows sharing VPWR, kit cells between
    for k in ("diagonal", "diagonal_kit"):
        diag = Path(res["contexts"][k]).read_text()
        assert diag.count(f"use {cell.name} ") == 4 and "0 -1 " in diag, k
    assert "use sky130_fd_sc_hd__fill_1 " in Path(res["contexts"]["diagonal"]).read_text()
    kit = Path(res["contexts"]["diagonal_kit"]).read_text()
    assert all(f"use {c} " in kit for c in KIT_NEIGHBOURS)


@MAGIC_RUNS
def test_the_lone_cell_fails_the_tap_rules_so_the_style_is_full(cell, magic_runs, request):
    """Without taps the cell fails the latch-up rules, which only the full style has: the run
    is the full style, and a lone cell is not a context the step may use (drc_full on a copy,
    a case of magic_runs)."""
    r = lf.outcome(_case(magic_runs, request, cell)["result"])
    assert {"LU.2", "LU.3"} <= set(r["rules"])
    assert r["tiles"] > 0


def test_missing_magic_fails(cell, cell_products, tmp_path, monkeypatch):
    mag = lf.copy_mag(cell_products["mag"], tmp_path / "cell")
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(ToolError, match="tool 'magic' not found"):
        drc_full(mag, cell.name, tmp_path / "drc")


def test_missing_layout_fails(cell, tmp_path):
    with pytest.raises(ToolError):
        drc_full(tmp_path / f"{cell.name}.mag", cell.name, tmp_path / "drc")


# ------------------------------------------------------------------ the step, planted results
def _clean():
    return {"rules": {}, "messages": {}, "total": 0, "tiles": 0}


def _fail(rule="li.3", n=2):
    return {"rules": {rule: n}, "messages": {rule: f"x ({rule})"}, "total": n, "tiles": n}


def _plant(monkeypatch, tmp_path, results: dict):
    ran = []

    def fake_drc(layout, top, run_dir, **kw):
        (k,) = [k for k in ctx_mod.CONTEXT_KEYS if top.startswith(ctx_mod.context_name(k, ""))]
        ran.append(k)
        r = results.get(k, _clean())
        if isinstance(r, Exception):
            raise r
        return r
    monkeypatch.setattr(build, "drc_full", fake_drc)
    return ran


@pytest.mark.parametrize("bad", ctx_mod.CONTEXT_KEYS)
def test_step_fails_when_one_context_fails_and_the_other_passes(cell, cell_products, tmp_path, monkeypatch, bad):
    """One context failing (the diagonal ones of issue 27 included) fails the step."""
    results = {k: _clean() for k in ctx_mod.CONTEXT_KEYS}
    results[bad] = _fail()
    ran = _plant(monkeypatch, tmp_path, results)
    with pytest.raises(GateFail, match=rf"{bad}: \{{'li\.3': 2\}}"):
        lf.run_step_magic_drc(cell_products["mag"], tmp_path, monkeypatch)
    assert bad in ran


def test_step_limit_zero_tiles_passes_and_one_tile_fails(cell, cell_products, tmp_path, monkeypatch):
    limit = SPEC["magic_drc"]["max_errors"]
    _plant(monkeypatch, tmp_path, {"taps": _clean(), "array": _clean()})
    res = lf.run_step_magic_drc(cell_products["mag"], tmp_path, monkeypatch)
    assert set(res["results"]) == set(ctx_mod.CONTEXT_KEYS)
    one = _clean()
    one["tiles"] = limit + 1      # a tile counted with no rule listed still fails the step
    _plant(monkeypatch, tmp_path, {"taps": _clean(), "array": one})
    with pytest.raises(GateFail, match="array: "):
        lf.run_step_magic_drc(cell_products["mag"], tmp_path, monkeypatch)


def _counted(total: int, tiles: int) -> dict:
    r = _fail("li.3", total) if total else _clean()
    r["tiles"] = tiles
    return r


@pytest.mark.parametrize("extra", [0, 2])
def test_step_judges_errors_and_tiles_against_the_limit_whatever_its_value(
        cell, cell_products, tmp_path, monkeypatch, extra):
    """The spec's limit (extra = 0) and a spec copy with a limit 2 higher: errors and tiles at
    the limit pass; one error or one tile past it fails, whichever of the two counts is past
    (also with the other count under the limit, where the limit leaves room for it)."""
    spec = copy.deepcopy(SPEC)
    spec["magic_drc"]["max_errors"] += extra
    limit = spec["magic_drc"]["max_errors"]
    cases = [(limit, limit, False), (limit + 1, limit, True), (limit, limit + 1, True)]
    if limit:
        cases += [(limit - 1, limit + 1, True), (limit + 1, limit - 1, True),
                  (limit - 1, limit - 1, False)]
    for total, tiles, fails in cases:
        _plant(monkeypatch, tmp_path, {"taps": _clean(), "array": _counted(total, tiles)})
        if fails:
            with pytest.raises(GateFail, match=rf"limit {limit} errors: array: "):
                lf.run_step_magic_drc(cell_products["mag"], tmp_path, monkeypatch, spec)
        else:
            res = lf.run_step_magic_drc(cell_products["mag"], tmp_path, monkeypatch, spec)
            assert res["results"]["array"]["tiles"] == tiles, (total, tiles)


def test_step_fails_when_a_context_cannot_run(cell, cell_products, tmp_path, monkeypatch):
    _plant(monkeypatch, tmp_path, {"taps": _clean(), "array": ToolError("magic: timed out")})
    with pytest.raises(ToolError, match="timed out"):
        lf.run_step_magic_drc(cell_products["mag"], tmp_path, monkeypatch)


def test_contexts_refuse_a_cell_without_fixed_bbox(cell, tmp_path):
    mag = tmp_path / f"{cell.name}.mag"
    mag.write_text("magic\ntech sky130A\nmagscale 1 2\n<< end >>\n")
    with pytest.raises(ToolError, match="no FIXED_BBOX"):
        ctx_mod.contexts(cell.name, mag, tmp_path / "ctx", SPEC)


def test_fatal_magic_line_fails_the_run(tmp_path):
    """Magic exits 0 after an error; the runner's fatal-line patterns turn it into a failure."""
    with pytest.raises(ToolError, match="fatal line"):
        magic.run_magic("bad", "no_such_command_here", tmp_path)



# ------------------------------------------------------------------ limits read from the spec
def _stop_at_magic(monkeypatch, seen: dict):
    """A stand-in for the tool runner that records Magic's time-out and stops the run."""
    def fake_run(name, cmd, run_dir, **kw):
        seen["timeout"] = kw.get("timeout")
        seen["script"] = (Path(run_dir) / cmd[-1]).read_text()
        raise ToolError("stand-in: Magic not run")
    monkeypatch.setattr(magic, "run", fake_run)


@pytest.mark.parametrize("margin_um", [None, 3.5])
def test_drc_box_margin_is_the_specs(cell, cell_products, tmp_path, monkeypatch, margin_um):
    """drc_full grows the box by [magic_drc] box_margin_um (a spec copy with another value is
    followed); a caller's own margin (the block's) wins over it."""
    spec = copy.deepcopy(SPEC)
    if margin_um is not None:
        spec["magic_drc"]["box_margin_um"] = margin_um
    want = spec["magic_drc"]["box_margin_um"]
    mag = lf.copy_mag(cell_products["mag"], tmp_path / "cell")
    seen = {}
    _stop_at_magic(monkeypatch, seen)
    with pytest.raises(ToolError, match="stand-in"):
        drc_full(mag, cell.name, tmp_path / "drc", spec=spec)
    units_per_um = 1000 // lf.UNIT
    assert re.search(rf"^set m {round(want * units_per_um)}$", seen["script"], re.M)
    with pytest.raises(ToolError, match="stand-in"):
        drc_full(mag, cell.name, tmp_path / "drc", want + 1, spec=spec)
    assert re.search(rf"^set m {round((want + 1) * units_per_um)}$", seen["script"], re.M)


def test_magic_time_out_is_the_specs(cell, cell_products, tmp_path, monkeypatch):
    mag = lf.copy_mag(cell_products["mag"], tmp_path / "cell")
    seen = {}
    _stop_at_magic(monkeypatch, seen)
    for fn in (lambda s: drc_full(mag, cell.name, tmp_path / "drc", spec=s),
               lambda s: magic.write_gds(mag, cell.name, tmp_path / "g.gds", tmp_path / "g", spec=s),
               lambda s: magic.extract(mag, cell.name, tmp_path / "x", False, spec=s),
               lambda s: magic.write_lef(mag, cell.name, tmp_path / "l.lef", tmp_path / "l", spec=s)):
        spec = copy.deepcopy(SPEC)
        for t in (spec["magic_drc"]["timeout_s"], spec["magic_drc"]["timeout_s"] + 1):
            spec["magic_drc"]["timeout_s"] = t
            with pytest.raises(ToolError, match="stand-in"):
                fn(spec)
            assert seen["timeout"] == t


def test_a_magic_run_past_its_time_out_fails(cell, cell_products, tmp_path):
    """A spec copy whose Magic time-out is shorter than Magic's start-up: the run fails."""
    spec = copy.deepcopy(SPEC)
    spec["magic_drc"]["timeout_s"] = 0.01
    mag = lf.copy_mag(cell_products["mag"], tmp_path / "cell")
    with pytest.raises(ToolError, match="timed out"):
        drc_full(mag, cell.name, tmp_path / "drc", spec=spec)


# ------------------------------------------------------------------ our cell read in full
# garble -> (transform, its arguments, what Magic's full check names)
READ_GARBLES = {
    "blank_line": ("mag_foreign_line", ("",), r'Expected "use" line but saw'),
    "xyz_line": ("mag_foreign_line", ("xyz",), r'Expected "use" line but saw: xyz'),
    "header_only": ("mag_empty_cell", ("header_only",), r"contained format error"),
    "end_only": ("mag_empty_cell", ("end_only",), r'First line in file must be \\"magic\\"|'
                                                  r'First line in file must be "magic"'),
    "no_magscale": ("mag_no_magscale", (), r"Scaled magic input cell {cell}"),
    "bad_layer": ("mag_bad_layer", (), r'Unrecognized layer \(type\) name "foolayer"'),
    "no_shapes": ("mag_empty_cell", ("no_shapes",), r"no shapes on the required layers"),
}


def garbled_copy(cell, cell_products, folder: Path, name: str, *args) -> Path:
    text = lf.load_damage(name).apply(cell_products["mag"].read_text(), *args)
    out = folder / "cell" / f"{cell.name}.mag"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def magic_read(layout: Path, folder: Path, search=()) -> tuple[str, list]:
    """Magic loads `layout` with dicelo's read report and nothing else (no file check): the
    log and our cells, for check_read."""
    cells = magic.our_cells(layout, list(search))
    script = (magic._search_path([layout.parent, *search]) + "\n" + magic.read_check_tcl(cells)
              + magic._load(layout, layout.stem))
    return magic.run_magic("read", script, folder), cells


def without_wording(log: str) -> str:
    """The log with every line Magic printed on stderr (markers kept) and every READ_WARNINGS
    line removed: what is left for check_read is Magic's report of what it holds."""
    out, _, err = log.partition("\n--- stderr ---\n")
    keep = [ln for ln in out.splitlines() if not any(re.search(p, ln) for p in magic.READ_WARNINGS)]
    marks = [ln for ln in err.splitlines() if ln.startswith("DICELO-")]
    return "\n".join(keep) + "\n--- stderr ---\n" + "\n".join(marks) + "\n"


@pytest.fixture(scope="module")
def clean_read(cell, cell_products):
    """The build's GDS step read the unchanged cell with the read report (and then wrote its
    GDS): its log and our cells, for check_read."""
    step = lf._passed(lf.build_step(cell, "gds", cell_products), cell, "gds")
    log = lf.build_file(step, "gds_run/gds.log", "GDS step's Magic log").read_text()
    return {"log": log, "cells": magic.our_cells(step["mag"]), "mag": step["mag"]}


def test_clean_copy_is_read_in_full(cell, clean_read):
    found = magic.check_read(clean_read["log"], clean_read["cells"])
    assert set(found[cell.name]) == set(SPEC["layout_required"])
    assert all(found[cell.name].values())
    magic.check_mag_files(clean_read["cells"])


def magic_read_job(layout: Path, search=()):
    """magic_read's Tcl as a job of a shared Magic session (dicelo.signoff.magic_session), and our
    cells."""
    cells = magic.our_cells(layout, list(search))
    tcl = (magic._search_path([layout.parent, *search]) + "\n" + magic.read_check_tcl(cells)
           + magic._load(layout, layout.stem))
    return MagicJob(tcl, [c.name for c in reversed(cells)]), cells


@pytest.fixture(scope="module")
def garbled_reads(tmp_path_factory):
    """Every cell's garbled copies read by Magic with dicelo's read report, all in one Magic
    session (each copy a job of its own, its log its own, its cells deleted after it): the
    copies of READ_GARBLES, the blank line in our cell inside a taps context, and `rect 1 2 3`.
    Returns (kind, cell name, garble) -> (the job's log, or the ToolError standing for it; our
    cells).  On every one of these 45 copies check_read gave the same verdict and message on
    the job's log as on the log of the copy read in a session of its own, and Magic read each
    copy from its own folder (a test that ran both, run of 2026-12-18 05:21 UTC on core 7,
    branch tests after a8ba3bf; not kept, as it ran every copy alone again)."""
    d = tmp_path_factory.mktemp("garbled_reads")
    keys, jobs, cells_of = [], [], []
    for c in lf.CELLS:
        products = lf.layout_products(tmp_path_factory, c)
        for garble, (name, args, _) in sorted(READ_GARBLES.items()):
            mag = garbled_copy(c, products, d / c.name / garble, name, *args)
            job, cells = magic_read_job(mag)
            keys.append(("garble", c.name, garble)), jobs.append(job), cells_of.append(cells)
        mag = garbled_copy(c, products, d / c.name / "ctx_blank", "mag_foreign_line", "")
        ctx = ctx_mod.write_context("ctx_taps", [[SPEC["library"]["tap_cell"], c.name,
                                                  SPEC["library"]["tap_cell"]]], mag,
                                    d / c.name / "ctx_blank" / "ctx")
        job, cells = magic_read_job(ctx, [mag.parent])
        keys.append(("ctx_blank", c.name, "")), jobs.append(job), cells_of.append(cells)
        mag = garbled_copy(c, products, d / c.name / "rect_1_2_3", "mag_foreign_line",
                           "rect 1 2 3")
        job, cells = magic_read_job(mag)
        keys.append(("rect_1_2_3", c.name, "")), jobs.append(job), cells_of.append(cells)
    logs = run_jobs(jobs, d / "session")
    return {k: (log, cells) for k, log, cells in zip(keys, logs, cells_of)}


def _read_of(garbled_reads, key):
    log, cells = garbled_reads[key]
    if isinstance(log, Exception):
        raise log
    return log, cells


READ_GROUP = pytest.mark.xdist_group("magic_garbled_reads")


@READ_GROUP
@pytest.mark.parametrize("garble", sorted(READ_GARBLES))
def test_magic_read_of_a_garbled_copy_fails_and_without_its_wording_too(cell, garbled_reads, garble):
    name, args, msg = READ_GARBLES[garble]
    msg = msg.replace("{cell}", cell.name)
    log, cells = _read_of(garbled_reads, ("garble", cell.name, garble))
    with pytest.raises(ToolError, match=msg):
        magic.check_read(log, cells)
    # what Magic holds against what the file holds, and the required layers, on their own
    bare = without_wording(log)
    assert not any(re.search(p, bare) for p in magic.READ_WARNINGS)
    with pytest.raises(ToolError, match=r"in Magic, .* in the file|no shapes on the required layers"):
        magic.check_read(bare, cells)


@READ_GROUP
def test_blank_line_in_our_cell_inside_a_context_fails(cell, garbled_reads):
    """The case Magic goes on with what it read: our cell as a subcell of the taps context."""
    log, cells = _read_of(garbled_reads, ("ctx_blank", cell.name, ""))
    assert [c.name for c in cells] == [cell.name, "ctx_taps"]
    with pytest.raises(ToolError, match=rf'{cell.name}: Magic printed while reading it: '
                                        r'Expected "use" line'):
        magic.check_read(log, cells)
    with pytest.raises(ToolError, match=rf"{cell.name}: \w+ spans nothing in Magic"):
        magic.check_read(without_wording(log), cells)


@READ_GROUP
def test_a_line_magic_reads_past_silently_is_refused_by_the_file_check(cell, garbled_reads):
    """`rect 1 2 3`: Magic 8.3 prints nothing and holds what the file's other lines hold; only
    dicelo's own reading of the file refuses it."""
    log, cells = _read_of(garbled_reads, ("rect_1_2_3", cell.name, ""))
    magic.check_read(log, cells)
    with pytest.raises(ToolError, match=r"unread line in << \w+ >>: 'rect 1 2 3'"):
        magic.check_mag_files(cells)


@pytest.mark.parametrize("line, where, anchor, fails", [
    ("File {cell} contained format error", "stdout", "Cell {cell} read", True),
    ("File sky130_fd_sc_hd__tapvpwrvgnd_1 contained format error", "stdout",
     "Cell {cell} read", False),
    ('Expected "use" line but saw: x', "stdout", "Cell {cell} read", True),
    ("any line at all", "stderr", "DICELO-READ-END {cell}", True),
    ("any line at all", "stderr", "DICELO-KIT-END", False),
])
def test_read_messages_fail_when_about_our_cell(cell, clean_drc, line, where, anchor, fails):
    """A real context log with one planted line: a read warning naming our cell fails, one
    naming a kit cell does not, one naming no cell fails; any line on stderr while our cell is
    read fails, a line while a kit cell is read is not judged by that rule."""
    line, anchor = line.replace("{cell}", cell.name), anchor.replace("{cell}", cell.name)
    log = (clean_drc["dir"] / "drc_magic_taps" / "drc.log").read_text()
    ctx = Path(clean_drc["result"]["contexts"]["taps"])
    cells = magic.our_cells(ctx, [clean_drc["mag"].parent])
    magic.check_read(log, cells)
    planted = lf.load_damage("magic_log_line").apply(log, line, where, anchor)
    assert line in planted and planted != log
    if fails:
        with pytest.raises(ToolError, match=re.escape(line)):
            magic.check_read(planted, cells)
    else:
        magic.check_read(planted, cells)


def test_the_kits_read_note_is_outside_our_cells_markers(cell, clean_drc):
    """The kit's tap cell prints a mask-hint note when read; it is read before our cells, between
    its own markers."""
    log = (clean_drc["dir"] / "drc_magic_taps" / "drc.log").read_text()
    err = log.partition("\n--- stderr ---\n")[2]
    tap = SPEC["library"]["tap_cell"]
    kit = err.split(f"DICELO-KIT-BEGIN {tap}\n", 1)[1].split(f"DICELO-KIT-END {tap}", 1)[0]
    assert "Mask-hint" in kit


def test_our_cells_are_the_layout_and_what_it_uses_from_our_folders(cell, clean_drc, tmp_path):
    ctx = Path(clean_drc["result"]["contexts"]["array"])
    cells = magic.our_cells(ctx, [clean_drc["mag"].parent])
    assert [c.name for c in cells] == [cell.name, ctx.stem]
    assert cells[0].path == clean_drc["mag"].resolve()
    # a kit cell is not ours
    kit = magic.kit_mag_dir() / f"{SPEC['library']['tap_cell']}.mag"
    assert magic.our_cells(kit) == []
    # a use naming a folder that does not hold the cell, and a cell found nowhere, fail
    text = ctx.read_text()
    bad = tmp_path / "ctx_bad.mag"
    bad.write_text(text.replace(str(clean_drc["mag"].parent.resolve()), str(tmp_path / "absent")))
    with pytest.raises(ToolError, match="does not exist"):
        magic.our_cells(bad)
    nowhere = tmp_path / "ctx_nowhere.mag"
    nowhere.write_text(re.sub(rf"^use {cell.name}  (\S+) \S+$", r"use no_such_cell  \1", text,
                              flags=re.M))
    with pytest.raises(ToolError, match="uses no_such_cell, which is in none of"):
        magic.our_cells(nowhere)


# ------------------------------------------------------------------ layers a cell must have
@MAGIC_RUNS
@pytest.mark.parametrize("layer", sorted(SPEC["layout_required"]))
def test_cell_missing_one_required_layer_fails_the_drc_step(cell, magic_runs, request, layer):
    """Every other required layer is there: the step names this one alone (the build's step on
    the copy, a case of magic_runs)."""
    run = _case(magic_runs, request, cell, layer)
    with pytest.raises(ToolError, match=rf"no shapes on the required layers \['{layer}'\]"):
        lf.outcome(run["result"])


@MAGIC_RUNS
def test_cell_without_shapes_fails_the_drc_step_naming_every_layer(cell, magic_runs, request):
    run = _case(magic_runs, request, cell)
    names = ", ".join(f"'{k}'" for k in SPEC["layout_required"])
    with pytest.raises(ToolError, match=rf"no shapes on the required layers \[{names}\]"):
        lf.outcome(run["result"])


def test_clean_drc_reports_every_required_layer_of_our_cell(cell, clean_drc):
    for k, r in clean_drc["result"]["results"].items():
        assert set(r["required"]) == {cell.name}, k
        assert set(r["required"][cell.name]) == set(SPEC["layout_required"])
        assert all(r["required"][cell.name].values()), k


# ------------------------------------------------------------------ GDS copied, not written
@pytest.fixture(scope="module")
def clean_gds_run(cell, cell_products):
    """The build's GDS step on the unchanged cell: the layout, the GDS and Magic's log."""
    step = lf._passed(lf.build_step(cell, "gds", cell_products), cell, "gds")
    return {"mag": step["mag"], "gds": lf.build_file(step, f"gds/{cell.name}.gds", "GDS"),
            "log": lf.build_file(step, "gds_run/gds.log", "GDS step's Magic log").read_text()}


def test_gds_copy_properties_are_refused_before_magic_runs(cell, cell_products, clean_gds_run, tmp_path):
    g = clean_gds_run["gds"]
    mag = garbled_copy(cell, cell_products, tmp_path, "mag_gds_copy_props", str(g), 0, g.stat().st_size)
    with pytest.raises(ToolError, match="property GDS_FILE"):
        magic.write_gds(mag, cell.name, tmp_path / "out.gds", tmp_path / "run")
    assert not (tmp_path / "run" / "gds.log").exists()


@MAGIC_RUNS
def test_magic_copies_bytes_for_a_cell_with_gds_copy_properties(cell, magic_runs, request):
    """Past the file check (run here directly), Magic prints its copy line for our cell, and
    gds_copy_lines finds it (a case of magic_runs)."""
    run = _case(magic_runs, request, cell)
    log = lf.outcome(run["result"])
    assert [ln for ln in magic.gds_copy_lines(log, run["cells"]) if cell.name in ln]


def test_a_planted_copying_output_line_fails_write_gds(cell, clean_gds_run, tmp_path, monkeypatch):
    assert not magic.gds_copy_lines(clean_gds_run["log"], magic.our_cells(clean_gds_run["mag"]))
    planted = lf.load_damage("magic_log_line").apply(
        clean_gds_run["log"], f"   Copying output for cell {cell.name} from /elsewhere.gds",
        "stdout", f"Cell {cell.name} read")
    monkeypatch.setattr(magic, "run_magic", lambda *a, **kw: planted)
    with pytest.raises(ToolError, match="copied bytes from another GDS"):
        magic.write_gds(clean_gds_run["mag"], cell.name, tmp_path / "out.gds", tmp_path / "run")


@MAGIC_RUNS
def test_the_kits_cells_are_copied_from_the_kits_gds_and_pass(cell, magic_runs, request):
    """The taps context's GDS (the build's context, written by write_gds: a case of
    magic_runs): Magic copies the kit's tap cell from the kit's GDS; that line names a kit cell
    and the write passes."""
    run = _case(magic_runs, request, cell)
    lf.outcome(run["result"])
    log = (run["folder"] / "run" / "gds.log").read_text()
    assert re.search(rf"Copying output for cell {SPEC['library']['tap_cell']} ", log)


# ------------------------------------------------------------------ several jobs in one Magic session
def test_magic_session_keeps_each_jobs_log_and_verdict(tmp_path):
    """Three jobs: each log holds its own output alone; a job printing one of Magic's fatal
    lines fails alone; a Tcl error stops the session's script, so that job and every job after
    it fail (never a pass), the jobs before it keep their logs."""
    from dicelo.signoff import magic_session as ms
    res = ms.run_jobs([MagicJob('puts "job zero"', []), MagicJob('puts "Error: planted"', []),
                       MagicJob('puts "job two"\nputs stderr "two on stderr"', [])],
                      tmp_path / "a")
    assert "job zero" in res[0] and "job two" not in res[0]
    assert isinstance(res[1], ToolError) and "Error: planted" in str(res[1])
    out, _, err = res[2].partition(ms.SEP)
    assert "job two" in out and "two on stderr" in err and "job zero" not in res[2]
    res = ms.run_jobs([MagicJob('puts "job zero"', []), MagicJob("no_such_command_here", []),
                       MagicJob('puts "job two"', [])], tmp_path / "b")
    assert "job zero" in res[0]
    assert all(isinstance(r, ToolError) for r in res[1:]), res


def test_magic_session_segments_refuse_stray_markers():
    from dicelo.signoff import magic_session as ms
    ok, outside = ms._segments(f"x\n{ms.BEGIN} 0\na\n{ms.END} 0\ny\n", 1)
    assert ok == {0: "a"} and outside == ["x", "y"]
    assert ms._segments(f"{ms.BEGIN} 0\na\n", 1)[0] == {}          # no end marker: not done
    for bad in (f"{ms.END} 0\n", f"{ms.BEGIN} 0\n{ms.BEGIN} 1\n", f"{ms.BEGIN} 3\n"):
        with pytest.raises(ToolError, match="unexpected marker"):
            ms._segments(bad, 2)


def test_magic_session_a_job_that_stops_the_script_fails_alone(tmp_path):
    """run_jobs_each: a Tcl error stops the session's script in job 1; that job fails, and the
    job after it runs in a fresh session and keeps its own log (run_jobs would fail it too)."""
    from dicelo.signoff import magic_session as ms
    res = ms.run_jobs_each([MagicJob('puts "job zero"', []), MagicJob("no_such_command_here", []),
                            MagicJob('puts "job two"', [])], tmp_path / "a")
    assert "job zero" in res[0] and "job two" not in res[0]
    assert isinstance(res[1], ToolError) and "did not finish" in str(res[1])
    assert isinstance(res[2], str) and "job two" in res[2] and "job zero" not in res[2], res[2]
    assert (tmp_path / "a" / "magic_jobs_1.log").is_file()       # the fresh session


def test_run_batched_gives_each_call_its_own_runs_and_verdict(products, tmp_path):
    """Four calls at once: a copy's GDS and the same cell's extraction (each a job of the
    session of its kind, its log written to its own run folder), a call that raises before
    Magic runs, and a copy whose read fails (dicelo.signoff.magic's judge, on that job's log alone).
    Each call gets its own outcome; the two GDS runs share one session.  On one cell
    (dicelo_hd__c2s_1): the machinery does not depend on the cell."""
    from dicelo.signoff import magic_session as ms
    cell, cell_products = lf.CELL, products
    good = lf.copy_mag(cell_products["mag"], tmp_path / "good")
    bad = garbled_copy(cell, cell_products, tmp_path / "bad", "mag_empty_cell", "no_shapes")

    def raises():
        raise ToolError("planted: before Magic")
    calls = [lambda: magic.write_gds(good, cell.name, tmp_path / "g.gds", tmp_path / "g"),
             lambda: magic.extract(good, cell.name, tmp_path / "x", False),
             raises,
             lambda: magic.write_gds(bad, cell.name, tmp_path / "b.gds", tmp_path / "b")]
    res = ms.run_batched(calls, tmp_path / "session")
    assert res[0] == (tmp_path / "g.gds").resolve() and res[0].stat().st_size > 0
    assert res[1] == (tmp_path / "x").resolve() / f"{cell.name}.spice"
    assert isinstance(res[2], ToolError) and "planted" in str(res[2])
    assert isinstance(res[3], ToolError) and "no shapes on the required layers" in str(res[3])
    assert lf.cell_read_from((tmp_path / "g" / "gds.log").read_text(), cell.name) == \
        str(good.parent.resolve())
    assert lf.cell_read_from((tmp_path / "b" / "gds.log").read_text(), cell.name) == \
        str(bad.parent.resolve())
    assert sorted((s["name"], s["jobs"]) for s in ms.run_batched.last.sessions) == \
        [("extract", 1), ("gds", 2)]
