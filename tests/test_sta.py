"""OpenSTA gate (dicelo.sta): parsers and limits on hand-written report text, then real `sta`
sessions on the block's source netlist (no parasitics) and on a copy of the routed netlist of
the build (build/block/flow) with the committed Liberty files: the real ones pass; a missing,
garbled or cell-less Liberty fails; a Liberty without the B->Y arc fails; a Liberty whose
statetable is garbled or missing at one corner fails; an SDC without the loop cut fails; the
arcs OpenSTA disables must be exactly the SDC's cut (on the build's own STA log too).

Damaged inputs are copies made by the functions marked 'Deliberate test damage' below."""
import copy
import re
from pathlib import Path

import pytest

from dicelo import flow, sta
from dicelo.spec import load_spec
from dicelo.tools import ToolError

SPEC = load_spec()
CELL = flow.cell_name(SPEC)


# --- hand-written report text -----------------------------------------------------------------

def _dcalc(frm: str, v: float, t: float, rise: float | None = 0.1, fall: float | None = 0.12,
           sense: str = "positive_unate") -> str:
    out = [f"Library: x", f"Cell: {CELL}", f"Arc sense: {sense}", "Arc type: combinational"]
    for edge, d in (("^", rise), ("v", fall)):
        if d is None:
            continue
        out += [f"{frm} {edge} -> Y {edge}", f"P = 1.0000 V = {v:.4f} T = {t:.4f}",
                "Table value = 0.1", "PVT scale factor = 1.0000", f"Delay = {d:.4f}", "",
                "Slew = 0.05", "", "............................................."]
    return "\n".join(out)


def test_parse_dcalc_reads_both_edges_and_pvt():
    d = sta.parse_dcalc(_dcalc("A", 1.8, 25, 0.1, 0.12), "A")
    assert (d["rise"], d["fall"], d["vdd"], d["temp"], d["sense"]) == \
        (0.1, 0.12, 1.8, 25.0, "positive_unate")


def test_parse_dcalc_missing_edge_fails():
    with pytest.raises(ToolError, match="no delay for output"):
        sta.parse_dcalc(_dcalc("A", 1.8, 25, fall=None), "A")


def test_parse_dcalc_no_arc_fails():
    with pytest.raises(ToolError, match="no arc"):
        sta.parse_dcalc("Error: no timing arcs found\n", "B")


def test_parse_dcalc_other_arc_fails():
    with pytest.raises(ToolError, match="reports arc"):
        sta.parse_dcalc(_dcalc("B", 1.8, 25), "A")


LOOPS_TEXT = """Warning: There are 2 combinational loops in the design.
  c_2/Y
  c_3/A
  c_3/Y
  i_3/A
  i_3/Y
  c_2/B
  | loop cut point
  c_2/Y
  --------------------------------
  c_1/Y
  c_2/A
  c_2/Y
  i_2/A
  i_2/Y
  c_1/B
  | loop cut point
  c_1/Y
  --------------------------------
"""


def test_parse_loops_and_cut_coverage():
    loops = sta.parse_loops(LOOPS_TEXT)
    assert loops == [["c_2/Y", "c_3/A", "c_3/Y", "i_3/A", "i_3/Y", "c_2/B"],
                     ["c_1/Y", "c_2/A", "c_2/Y", "i_2/A", "i_2/Y", "c_1/B"]]
    sta.check_loops_cut(loops, [("c_1", "B", "Y"), ("c_2", "B", "Y")])   # closing step B->Y
    sta.check_loops_cut(loops, [("i_2", "A", "Y"), ("i_3", "A", "Y")])


def test_one_loop_not_cut_fails_while_the_other_is():
    loops = sta.parse_loops(LOOPS_TEXT)
    with pytest.raises(ToolError, match="c_1/Y"):
        sta.check_loops_cut(loops, [("c_2", "B", "Y")])
    with pytest.raises(ToolError, match="c_2/Y"):
        sta.check_loops_cut(loops, [("c_1", "B", "Y"), ("c_2", "A", "Y")])   # A->Y: no loop step


def test_no_loops_is_fine_and_count_mismatch_fails():
    assert sta.parse_loops("") == []
    with pytest.raises(ToolError, match="announced"):
        sta.parse_loops(LOOPS_TEXT.replace("There are 2", "There are 3"))


def test_parse_loops_garbled_fails():
    with pytest.raises(ToolError, match="unparsed"):
        sta.parse_loops(LOOPS_TEXT.replace("  c_3/A\n", "c_3/A something\n"))


def test_parse_disabled_edges():
    rows = sta.parse_disabled("c_1 B Y loop\ni_2 A Y constraint\ni_2/Y i_1/B constraint\n"
                              "c_2 B Y constraint, loop\nc1 c_2/A constraint, loop\n"
                              "c_3 A Y when: B constant positive_unate B=1\n")
    assert rows[0] == ("c_1", "B", "Y", "loop")
    assert rows[1] == ("i_2", "A", "Y", "constraint")
    assert rows[2] == ("i_2/Y", "", "i_1/B", "constraint")
    assert rows[3] == ("c_2", "B", "Y", "constraint, loop")
    assert rows[4] == ("c1", "", "c_2/A", "constraint, loop")
    assert rows[5] == ("c_3", "A", "Y", "constant positive_unate B=1")
    assert [sta.disable_reasons(r) for r in rows] == [
        {"loop"}, {"constraint"}, {"constraint"}, {"constraint", "loop"},
        {"constraint", "loop"}, {"constant"}]


def test_parse_disabled_garbled_fails():
    with pytest.raises(ToolError, match="unparsed"):
        sta.parse_disabled("c_1 B Y because\n")              # no reason OpenSTA gives
    with pytest.raises(ToolError, match="unparsed"):
        sta.parse_disabled("c_1 loop\n")                      # head of one name
    with pytest.raises(ToolError, match="unparsed"):
        sta.parse_disabled("x c_1 B Y loop\n")                # head of four names


# The disabled-edge section as OpenSTA 3.1.0 printed it for the committed SDC on the source
# netlist (run_sta on block/dicelo_muller3.v, 2026-12-17, the SDC of commit 654df34);
# test_real_run_disables_exactly_the_sdc_cut checks the same on every run.
DISABLED_OK = "c_1 B Y constraint, loop\nc_2 B Y constraint, loop\n"
SDC_CUT = {("c_1", "B", "Y"), ("c_2", "B", "Y")}


def test_disabled_edges_equal_to_the_sdc_cut_pass():
    assert sta.disabled_vs_sdc(sta.parse_disabled(DISABLED_OK), SDC_CUT) == []
    assert SDC_CUT == set(flow.loop_cut_arcs(SPEC))


def test_extra_loop_edge_fails():
    bad = sta.disabled_vs_sdc(sta.parse_disabled(DISABLED_OK + "c_3 B Y loop\n"), SDC_CUT)
    assert len(bad) == 1 and bad[0].startswith("c_3 B->Y") and "not named by the SDC" in bad[0]


def test_extra_edge_of_any_reason_fails():
    for extra in ("i_2 A Y constraint\n", "c_3 A Y constant positive_unate B=1\n",
                  "c1 c_2/A loop\n"):
        bad = sta.disabled_vs_sdc(sta.parse_disabled(DISABLED_OK + extra), SDC_CUT)
        assert len(bad) == 1 and "not named by the SDC" in bad[0], extra


def test_sdc_cut_missing_from_report_fails():
    text = DISABLED_OK.replace("c_2 B Y constraint, loop\n", "")
    bad = sta.disabled_vs_sdc(sta.parse_disabled(text), SDC_CUT)
    assert bad == ["SDC cut c_2 B->Y not reported as disabled"]


def test_sdc_cut_disabled_only_as_loop_fails():
    text = DISABLED_OK.replace("c_1 B Y constraint, loop", "c_1 B Y loop")
    bad = sta.disabled_vs_sdc(sta.parse_disabled(text), SDC_CUT)
    assert bad == ["SDC cut c_1 B->Y disabled only for ['loop']"]


def test_cut_at_the_inverters_fails():
    # What OpenSTA 3.1.0 printed for the earlier SDC that cut the loops at the inverters
    # (set_disable_timing [get_cells {i_2 i_3}]): its own loop edges on c_1, c_2 as well.
    text = "c_1 B Y loop\nc_2 B Y loop\ni_2 A Y constraint\ni_3 A Y constraint\n"
    bad = sta.disabled_vs_sdc(sta.parse_disabled(text),
                              {("i_2", "A", "Y"), ("i_3", "A", "Y")})
    assert len(bad) == 2 and all("(loop) but not named by the SDC" in b for b in bad)


def _sections(disabled: str, loops: str = LOOPS_TEXT) -> dict:
    return {"disabled": disabled, "loops": loops}


def test_check_cut_on_sections():
    res = sta.check_cut(_sections(DISABLED_OK), flow.SDC_FILE.read_text())
    assert res["loops"] == 2 and len(res["sta_loop_edges"]) == 2
    with pytest.raises(ToolError, match="c_3 B->Y"):
        sta.check_cut(_sections(DISABLED_OK + "c_3 B Y loop\n"), flow.SDC_FILE.read_text())
    with pytest.raises(ToolError, match="missing section 'disabled'"):
        sta.check_cut({"loops": LOOPS_TEXT}, flow.SDC_FILE.read_text())


CT_TEXT = """max slew

Pin                                    Limit    Slew   Slack
------------------------------------------------------------
c_1/Y                                   1.50    1.60   -0.10 (VIOLATED)

max fanout

Pin                                   Limit Fanout  Slack
---------------------------------------------------------
i_1/Y                                    10     11        (VIOLATED)
"""


def test_parse_check_types():
    assert sta.parse_check_types(CT_TEXT) == ["c_1/Y", "i_1/Y"]
    assert sta.parse_check_types("") == []
    with pytest.raises(ToolError, match="unparsed"):
        sta.parse_check_types(CT_TEXT + "garbage here\n")


def _checks(*slacks_s: float) -> list[dict]:
    return [{"slack": s, "source_path": []} for s in slacks_s]


def test_worst_slack_is_the_least_in_both_orders():
    assert sta.worst_slack_ns(_checks(1e-9, 3e-9), "x") == pytest.approx(1.0)
    assert sta.worst_slack_ns(_checks(3e-9, 1e-9), "x") == pytest.approx(1.0)
    assert sta.worst_slack_ns(_checks(-2e-9, 5e-9), "x") == pytest.approx(-2.0)


def test_worst_slack_without_paths_fails():
    with pytest.raises(ToolError, match="no timed path"):
        sta.worst_slack_ns([], "setup tt")


def test_least_over_corners_in_both_orders():
    assert sta.least({"tt": 2.0, "ss": 1.0}) == ("ss", 1.0)
    assert sta.least({"ss": 1.0, "tt": 2.0}) == ("ss", 1.0)
    assert sta.least({"tt": -1.0, "ss": 1.0}) == ("tt", -1.0)


def test_parse_checks_json_garbled_or_empty_fails():
    with pytest.raises(ToolError, match="empty"):
        sta.parse_checks_json("  \n", "x")
    with pytest.raises(ToolError, match="not JSON"):
        sta.parse_checks_json('{"checks": [', "x")
    with pytest.raises(ToolError, match="no 'checks'"):
        sta.parse_checks_json('{"paths": []}', "x")


def _path(inst: str, pin: str, cell: str = CELL, slack: float = 1e-9) -> dict:
    return {"slack": slack, "source_path": [
        {"pin": "rin", "cell": "top"}, {"pin": f"{inst}/{pin}", "cell": cell},
        {"pin": f"{inst}/Y", "cell": cell}, {"pin": "rout", "cell": "top"}]}


@pytest.mark.parametrize("field,key", [("vdd", "vdd"), ("temp", "temp_c")])
def test_arc_pvt_tolerance_inside_and_past_each_side(field, key):
    tol = SPEC["sta"]["pvt_abs"]
    corner = SPEC["corners"]["ss"]
    base = {"vdd": float(corner["vdd"]), "temp": float(corner["temp_c"])}
    for sign in (-1, 1):
        inside = dict(base, **{field: base[field] + sign * 0.5 * tol})
        assert sta.pvt_mismatch(inside, corner, SPEC) is None, (field, sign)
        past = dict(base, **{field: base[field] + sign * 2 * tol})
        assert "corner is" in sta.pvt_mismatch(past, corner, SPEC), (field, sign)


def test_check_through_finds_the_arc_and_rejects_others():
    assert sta.check_through([_path("c_2", "A")], "c_2", "A", CELL, "x") == pytest.approx(1.0)
    with pytest.raises(ToolError, match="no reported path"):
        sta.check_through([_path("c_2", "A")], "c_2", "B", CELL, "x")
    with pytest.raises(ToolError, match="no reported path"):
        sta.check_through([_path("c_2", "A", cell="other")], "c_2", "A", CELL, "x")


def test_split_sections_needs_closed_sections_and_the_end_mark():
    m = sta.MARK
    log = f"{m} BEGIN a\nx\n{m} END a\n{m} DONE\n"
    assert sta.split_sections(log) == {"a": "x"}
    with pytest.raises(ToolError, match="did not reach"):
        sta.split_sections(f"{m} BEGIN a\nx\n{m} END a\n")
    with pytest.raises(ToolError, match="not closed"):
        sta.split_sections(f"{m} BEGIN a\nx\n{m} DONE\n")


def test_timed_arcs_follow_the_cut():
    arcs = sta.timed_arcs(SPEC)
    n = SPEC["block"]["stages"]
    assert [a for a in arcs if a[1] == "A"] == [(f"c_{k}", "A") for k in range(1, n + 1)]
    assert [a for a in arcs if a[1] == "B"] == [(f"c_{n}", "B")]


# --- limits: just inside and just past, per corner ---------------------------------------------

def _fig(setup: float, hold: float, viol: int = 0) -> dict:
    return {"setup_slack_ns": setup, "hold_slack_ns": hold,
            "check_type_violators": [f"p{i}" for i in range(viol)]}


LIM = SPEC["block"]
EPS = 1e-3


@pytest.mark.parametrize("kind,key", [("setup", "sta_setup_slack_min_ns"),
                                      ("hold", "sta_hold_slack_min_ns")])
def test_slack_limit_inside_and_past(kind, key):
    ok = LIM[key]
    inside = {"tt": _fig(**{"setup": 5.0, "hold": 5.0, kind: ok})}
    assert sta.judge_corners(inside, SPEC) == []
    inside2 = {"tt": _fig(**{"setup": 5.0, "hold": 5.0, kind: ok + EPS})}
    assert sta.judge_corners(inside2, SPEC) == []
    past = {"tt": _fig(**{"setup": 5.0, "hold": 5.0, kind: ok - EPS})}
    bad = sta.judge_corners(past, SPEC)
    assert len(bad) == 1 and kind in bad[0]


def test_check_types_limit_inside_and_past():
    n = LIM["sta_check_types_max"]
    assert sta.judge_corners({"tt": _fig(1, 1, n)}, SPEC) == []
    bad = sta.judge_corners({"tt": _fig(1, 1, n + 1)}, SPEC)
    assert len(bad) == 1 and "violators" in bad[0]


def test_one_corner_failing_while_the_other_passes_fails():
    figs = {"tt": _fig(2.0, 1.0), "ss": _fig(-EPS, 1.0)}
    bad = sta.judge_corners(figs, SPEC)
    assert len(bad) == 1 and bad[0].startswith("ss:")
    figs = {"tt": _fig(2.0, -EPS), "ss": _fig(1.0, 1.0)}
    bad = sta.judge_corners(figs, SPEC)
    assert len(bad) == 1 and bad[0].startswith("tt:")


# --- real OpenSTA sessions --------------------------------------------------------------------

NETLIST = flow.verilog_path(SPEC)


def deliberately_truncate(text: str) -> str:
    """Deliberate test damage: the Liberty cut in the middle of its text (unbalanced braces)."""
    return text[: len(text) // 2]


def deliberately_rename_cell(text: str) -> str:
    """Deliberate test damage: our cell renamed in the Liberty, so the netlist's cell is
    defined by no Liberty file."""
    out, n = re.subn(rf'cell\s*\(\s*"?{CELL}"?\s*\)', 'cell ("dicelo_hd__renamed_1")', text)
    assert n == 1
    return out


def _groups(text: str, keyword: str):
    """(start, end) spans of every `keyword (...) { ... }` group, braces matched."""
    for m in re.finditer(rf"\b{keyword}\s*\([^)]*\)\s*\{{", text):
        depth, i = 1, m.end()
        while depth:
            c = text[i]
            depth += c == "{"
            depth -= c == "}"
            i += 1
        yield m.start(), i


def deliberately_drop_b_arcs(text: str) -> str:
    """Deliberate test damage: every timing group of our cell related to pin B removed, so
    the Liberty has no B->Y arc."""
    cell_span = next((s, e) for s, e in _groups(text, "cell") if CELL in text[s:s + 80])
    body = text[cell_span[0]:cell_span[1]]
    spans = [(s, e) for s, e in _groups(body, "timing")
             if re.search(r'related_pin\s*:\s*"?B"?\s*;', body[s:e])]
    assert spans
    for s, e in reversed(spans):
        body = body[:s] + body[e:]
    return text[:cell_span[0]] + body + text[cell_span[1]:]


def _override(tmp_path: Path, corner: str, transform) -> dict:
    libs = sta.corner_inputs(SPEC)[corner]["liberty"]
    ours = flow.cell_liberty(corner, SPEC)
    bad = tmp_path / f"damaged_{corner}.lib"
    bad.write_text(transform(ours.read_text()))
    return {corner: [p if p != ours else bad for p in libs]}


def test_real_liberty_passes(tmp_path):
    res = sta.run_sta(NETLIST, tmp_path, spec=SPEC)
    assert set(res["corners"]) == set(SPEC["corners"])
    for c, f in res["corners"].items():
        for inst in flow.c_instances(SPEC):
            for a in sta.ARCS:
                arc = f["arcs"][f"{inst} {a}->Y"]
                assert arc["rise"] > 0 and arc["fall"] > 0
                assert arc["vdd"] == pytest.approx(SPEC["corners"][c]["vdd"])
        assert set(f["through_slack_ns"]) == {f"{i} {a}->Y" for i, a in sta.timed_arcs(SPEC)}
    # the slow corner's arcs are slower than the typical one's
    tt, ss = res["corners"]["tt"]["arcs"], res["corners"]["ss"]["arcs"]
    assert all(ss[k]["rise"] > tt[k]["rise"] and ss[k]["fall"] > tt[k]["fall"] for k in tt)
    assert res["loops"] == SPEC["block"]["stages"] - 1


def test_missing_liberty_fails(tmp_path):
    over = {"tt": [sta.kit_liberty("tt", SPEC), tmp_path / "absent.lib"]}
    with pytest.raises(ToolError, match="missing or empty"):
        sta.run_sta(NETLIST, tmp_path, spec=SPEC, liberty_override=over)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ToolError, match="missing or empty netlist"):
        sta.run_sta(tmp_path / "absent.v", tmp_path, spec=SPEC)


def test_missing_sdc_fails(tmp_path):
    with pytest.raises(ToolError, match="missing or empty SDC"):
        sta.run_sta(NETLIST, tmp_path, sdc=tmp_path / "absent.sdc", spec=SPEC)


def test_garbled_liberty_fails(tmp_path):
    with pytest.raises(ToolError):
        sta.run_sta(NETLIST, tmp_path, spec=SPEC,
                    liberty_override=_override(tmp_path, "tt", deliberately_truncate))


def test_liberty_without_the_cell_fails(tmp_path):
    with pytest.raises(ToolError):
        sta.run_sta(NETLIST, tmp_path, spec=SPEC,
                    liberty_override=_override(tmp_path, "tt", deliberately_rename_cell))


def test_liberty_without_b_arc_at_one_corner_fails(tmp_path):
    # ss damaged, tt whole: the gate must still fail
    with pytest.raises(ToolError, match="B"):
        sta.run_sta(NETLIST, tmp_path, spec=SPEC,
                    liberty_override=_override(tmp_path, "ss", deliberately_drop_b_arcs))


def planted_sdc_without_cut(tmp_path: Path) -> Path:
    """Deliberate test damage: a copy of the committed SDC without its set_disable_timing
    line, its first line saying so."""
    sdc = tmp_path / "no_cut.sdc"
    lines = [ln for ln in flow.SDC_FILE.read_text().splitlines()
             if not ln.startswith("set_disable_timing")]
    assert len(lines) == len(flow.SDC_FILE.read_text().splitlines()) - 1
    sdc.write_text("# DELIBERATE TEST BUG (tests/test_sta.py): the loop cut line is removed.\n"
                   + "\n".join(lines) + "\n")
    return sdc


def test_sdc_without_loop_cut_fails(tmp_path):
    # OpenSTA still breaks the loops, at arcs of its own choosing: the gate must see them
    with pytest.raises(ToolError, match="disabled by OpenSTA \\(loop\\) but not named by the SDC"):
        sta.run_sta(NETLIST, tmp_path, sdc=planted_sdc_without_cut(tmp_path), spec=SPEC)


def test_real_run_disables_exactly_the_sdc_cut(tmp_path):
    res = sta.run_sta(NETLIST, tmp_path, spec=SPEC)
    assert {d[:3] for d in res["disabled"]} == set(flow.loop_cut_arcs(SPEC))
    assert all("constraint" in sta.disable_reasons(d) for d in res["disabled"])
    # OpenSTA's own loop breaking lands on the SDC's arcs, on every loop
    assert {d[:3] for d in res["sta_loop_edges"]} == set(flow.loop_cut_arcs(SPEC))


def test_sta_timeout_from_spec_fails(tmp_path):
    spec = copy.deepcopy(SPEC)
    spec["sta"]["timeout_s"] = 0.05          # a session on this netlist took 1.16 s (sta.time
                                             # of a run_sta call, 2026-12-17, commit 73c2a8d)
    with pytest.raises(ToolError, match="timed out"):
        sta.run_sta(NETLIST, tmp_path, spec=spec)


def test_rcx_timeout_from_spec_fails(tmp_path):
    spec = copy.deepcopy(SPEC)
    spec["sta"]["rcx_timeout_s"] = 0.05      # `openroad -exit` on an empty script took 0.68 s
                                             # (2026-12-17, this machine)
    odb = tmp_path / "stand_in.odb"
    odb.write_text("stand-in: the run is stopped by its time-out\n")
    with pytest.raises(ToolError, match="timed out"):
        sta.extract_spef(odb, "tt", tmp_path, spec)


# --- the statetable of our Liberty, as OpenSTA reads it ---------------------------------------

def _our_liberty_text(corner: str) -> str:
    return flow.cell_liberty(corner, SPEC).read_text()


def test_opensta_reports_the_statetable_state_pin_at_every_corner(tmp_path):
    res = sta.run_sta(NETLIST, tmp_path, spec=SPEC)
    for c in SPEC["corners"]:
        nodes = sta.liberty_state_nodes(_our_liberty_text(c), CELL)
        assert nodes, f"{c}: our Liberty has no statetable for {CELL}"
        assert res["state_pins"][c] == nodes, c


def deliberately_garble_statetable(text: str) -> str:
    """Deliberate test damage: the first statetable row of our cell given one input value
    too many."""
    out, n = re.subn(r'(\btable\s*:\s*")', r"\1L ", text, count=1)
    assert n == 1
    return out


def deliberately_drop_statetable(text: str) -> str:
    """Deliberate test damage: our cell's statetable and its internal pins removed."""
    cell_span = next((s, e) for s, e in _groups(text, "cell") if CELL in text[s:s + 80])
    body = text[cell_span[0]:cell_span[1]]
    spans = [(s, e) for s, e in _groups(body, "statetable")]
    spans += [(s, e) for s, e in _groups(body, "pin")
              if re.search(r'direction\s*:\s*"?internal"?\s*;', body[s:e])]
    assert len(spans) >= 2
    for s, e in sorted(spans, reverse=True):
        body = body[:s] + body[e:]
    return text[:cell_span[0]] + body + text[cell_span[1]:]


def test_garbled_statetable_at_one_corner_fails(tmp_path):
    with pytest.raises(ToolError, match="Warning"):
        sta.run_sta(NETLIST, tmp_path, spec=SPEC,
                    liberty_override=_override(tmp_path, "ss", deliberately_garble_statetable))


def test_statetable_missing_at_one_corner_fails(tmp_path):
    with pytest.raises(ToolError):
        sta.run_sta(NETLIST, tmp_path, spec=SPEC,
                    liberty_override=_override(tmp_path, "tt", deliberately_drop_statetable))


def test_state_pins_against_the_file():
    lib = "/x/ours.lib"
    corners = {"tt": {"liberty": [Path(lib)]}}
    text = ('library (l) { cell ("%s") { pin ("IQ") { direction : "internal"; } '
            'statetable ("A B", "IQ") { table : "L L : - : L"; } pin ("Y") { direction : output; } } }'
            % CELL)
    assert sta.liberty_internal_pins(text, CELL) == ["IQ"]
    assert sta.liberty_state_nodes(text, CELL) == ["IQ"]
    assert sta.liberty_internal_pins(text, "other") is None


# --- the routed netlist of the build ---------------------------------------------------------

def _routed_copy(tmp_path: Path) -> Path:
    """A copy of the build's routed netlist (build/block/flow); missing fails."""
    from dicelo import paths
    src = flow.flow_dirs(paths.BUILD / "block" / "flow", SPEC)["results"] / "6_final.v"
    assert src.is_file(), f"no routed netlist from the build: {src}"
    dst = tmp_path / "routed.v"
    dst.write_text(src.read_text())
    return dst


def test_routed_netlist_passes_with_the_committed_sdc(tmp_path):
    res = sta.run_sta(_routed_copy(tmp_path), tmp_path / "sta", spec=SPEC)
    assert {d[:3] for d in res["disabled"]} == set(flow.loop_cut_arcs(SPEC))


def test_routed_netlist_with_planted_sdc_fails(tmp_path):
    with pytest.raises(ToolError, match="not named by the SDC"):
        sta.run_sta(_routed_copy(tmp_path), tmp_path / "sta",
                    sdc=planted_sdc_without_cut(tmp_path), spec=SPEC)


# --- the build's own STA log -----------------------------------------------------------------

def _build_sta_sections() -> dict:
    from dicelo import paths
    log = paths.BUILD / "block" / "signoff" / "sta" / "sta.log"
    assert log.is_file(), f"no STA log from the build: {log}"
    return sta.split_sections(log.read_text())


def test_build_sta_log_cut_passes():
    res = sta.check_cut(_build_sta_sections(), flow.SDC_FILE.read_text())
    assert res["loops"] == SPEC["block"]["stages"] - 1


def test_build_sta_log_with_extra_loop_edge_fails():
    sec = _build_sta_sections()
    # Deliberate test damage: one more loop edge in the build's disabled-edge section.
    sec["disabled"] += f"\n{flow.c_instances(SPEC)[-1]} B Y loop"
    with pytest.raises(ToolError, match="not named by the SDC"):
        sta.check_cut(sec, flow.SDC_FILE.read_text())


def test_build_sta_log_missing_one_sdc_cut_fails():
    sec = _build_sta_sections()
    inst, frm, to = flow.loop_cut_arcs(SPEC)[0]
    # Deliberate test damage: the first SDC cut's row removed from the build's section.
    lines = sec["disabled"].splitlines()
    kept = [ln for ln in lines if not ln.startswith(f"{inst} {frm} {to} ")]
    assert len(kept) == len(lines) - 1
    sec["disabled"] = "\n".join(kept)
    with pytest.raises(ToolError, match="not reported as disabled"):
        sta.check_cut(sec, flow.SDC_FILE.read_text())


def test_unknown_instance_in_sdc_fails(tmp_path):
    sdc = tmp_path / "bad_name.sdc"
    # Deliberate test damage: the loop cut names an instance the netlist lacks.
    first = flow.loop_cut_arcs(SPEC)[0][0]
    text = flow.SDC_FILE.read_text()
    assert "{" + first + " " in text
    sdc.write_text(text.replace("{" + first + " ", "{c_99 "))
    with pytest.raises(ToolError, match="not found"):
        sta.run_sta(NETLIST, tmp_path, sdc=sdc, spec=SPEC)


def test_tight_limit_from_spec_fails_on_real_run(tmp_path):
    spec = copy.deepcopy(SPEC)
    spec["block"]["sta_setup_slack_min_ns"] = 1e6      # no path has this much slack
    with pytest.raises(ToolError, match="setup slack"):
        sta.run_sta(NETLIST, tmp_path, spec=spec)
