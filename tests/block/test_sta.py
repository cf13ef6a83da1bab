"""OpenSTA gate (dicelo.block.sta): parsers and limits on made-up report text, then real `sta`
sessions on the block's source netlist (no parasitics) and on a copy of the routed netlist of
the build (build/block/flow) with the committed Liberty files: the real ones pass; a missing,
garbled or cell-less Liberty fails; a Liberty without the B->Y arc fails; a Liberty whose
statetable is garbled or missing at one corner fails; an SDC without the loop cut fails; the
arcs OpenSTA disables must be exactly the SDC's cut (on the build's own STA log too).

The tests that need OpenSTA on the source netlist with the committed Liberty and SDC share one
session (the module fixture `source_run`); each keeps its own checks. The build's STA log is
the build's sign-off's (build/block/signoff/sta), loaded by dicelo.block.block_signoff.load_signoff,
which fails when the build left no record or its key differs from the current inputs.

Damaged inputs are copies made by the functions marked 'Deliberate test damage' below."""
import copy
import re
from pathlib import Path

import pytest

from dicelo.block import flow, sta
from dicelo.spec import load_spec
from dicelo.tools import ToolError

SPEC = load_spec()
CELLS = flow.stage_cells(SPEC)                       # instance -> cell, in stage order
C2S = "dicelo_hd__c2s_1"
RESET_INST = flow.reset_instances(SPEC)[0]
RESET_PIN = SPEC["block"]["reset_pin"]
FRAGMENT = Path(__file__).resolve().parents[1] / "cases" / "block" / "arcs_fragment.lib"


def fragment_corners(path: Path = FRAGMENT) -> dict:
    return {c: {"liberty": [path]} for c in SPEC["corners"]}


FRAG_ARCS = sta.block_arcs(fragment_corners(), SPEC)


# --- made-up report text ---------------------------------------------------------------------

def _dcalc(frm: str, v: float, t: float, rise: float | None = 0.1, fall: float | None = 0.12,
           sense: str = "positive_unate", arc_type: str = "combinational",
           cell: str = C2S) -> str:
    """One arc set of report_dcalc, in the form OpenSTA 3.1.0 prints it."""
    out = ["Library: x", f"Cell: {cell}", f"Arc sense: {sense}", f"Arc type: {arc_type}"]
    for edge, d in (("^", rise), ("v", fall)):
        if d is None:
            continue
        out += [f"{frm} {edge} -> Y {edge}", f"P = 1.0000 V = {v:.4f} T = {t:.4f}",
                "Table value = 0.1", "PVT scale factor = 1.0000", f"Delay = {d:.4f}", "",
                "Slew = 0.05", "", "............................................."]
    return "\n".join(out) + "\n"


def test_parse_dcalc_reads_both_edges_and_pvt():
    [d] = sta.parse_dcalc(_dcalc("A", 1.8, 25, 0.1, 0.12), "A")
    assert (d["edges"], d["vdd"], d["temp"], d["sense"], d["type"]) == \
        ({"rise": 0.1, "fall": 0.12}, 1.8, 25.0, "positive_unate", "combinational")
    assert sta.dcalc_delays([d])["rise"] == 0.1 and sta.dcalc_delays([d])["fall"] == 0.12


def test_parse_dcalc_reads_two_arc_sets_of_one_pin():
    # the reset pin: a combinational_rise arc and a clear arc (OpenSTA: "Reg Set/Clr")
    text = _dcalc("RESET_B", 1.8, 25, rise=0.2, fall=None) + \
        _dcalc("RESET_B", 1.8, 25, rise=None, fall=0.25, arc_type="Reg Set/Clr")
    dc = sta.parse_dcalc(text, "RESET_B")
    assert [(d["type"], d["edges"]) for d in dc] == [("combinational", {"rise": 0.2}),
                                                      ("Reg Set/Clr", {"fall": 0.25})]
    assert sta.dcalc_problems(dc, FRAG_ARCS["dicelo_hd__c2r_1"]["RESET_B"], "x") == []
    d = sta.dcalc_delays(dc)
    assert (d["rise"], d["fall"]) == (0.2, 0.25)


def test_parse_dcalc_edge_without_delay_fails():
    text = _dcalc("A", 1.8, 25).replace("Delay = 0.1200", "")
    dc = sta.parse_dcalc(text, "A")
    assert sta.dcalc_problems(dc, FRAG_ARCS[C2S]["A"], "x")      # the fall arc is not seen
    with pytest.raises(ToolError, match="no delay"):
        sta.parse_dcalc(_dcalc("A", 1.8, 25).replace("Delay = ", "Delay: "), "A")


def test_parse_dcalc_no_arc_fails():
    with pytest.raises(ToolError, match="no arc"):
        sta.parse_dcalc("Error: no timing arcs found\n", "B")


def test_parse_dcalc_other_arc_fails():
    with pytest.raises(ToolError, match="reports arc"):
        sta.parse_dcalc(_dcalc("B", 1.8, 25), "A")


def test_parse_dcalc_two_pvts_fail():
    with pytest.raises(ToolError, match="PVT"):
        sta.parse_dcalc(_dcalc("A", 1.8, 25) + _dcalc("A", 1.6, 100), "A")


def _dcalc_of(pin: str, arcs: list[dict], drop: tuple | None = None) -> str:
    """report_dcalc text with the arcs of `arcs` (each arc set as OpenSTA prints it); `drop`
    = (arc index, edge) leaves that edge out."""
    out = []
    for k, a in enumerate(arcs):
        edges = [e for e in a["edges"] if drop != (k, e)]
        if edges:
            out.append(_dcalc(pin, 1.8, 25, rise=0.1 if "rise" in edges else None,
                              fall=0.1 if "fall" in edges else None,
                              arc_type=sta.ARC_TYPES[a["type"]]))
    return "".join(out)


@pytest.mark.parametrize("inst", list(CELLS))
def test_dcalc_against_the_liberty_arcs_per_stage(inst):
    """Per stage and input: the arcs as the fragment has them pass; one edge missing, one
    arc too many, the type or the sense changed, each fails."""
    cell = CELLS[inst].name
    for pin, arcs in FRAG_ARCS[cell].items():
        text = _dcalc_of(pin, arcs)
        assert sta.dcalc_problems(sta.parse_dcalc(text, pin), arcs, "x") == [], (inst, pin)
        for k, a in enumerate(arcs):
            for e in a["edges"]:
                fewer = _dcalc_of(pin, arcs, drop=(k, e))
                if not fewer:
                    continue
                assert sta.dcalc_problems(sta.parse_dcalc(fewer, pin), arcs, "x"), (inst, pin, k, e)
        more = text + _dcalc(pin, 1.8, 25, arc_type="combinational")
        assert sta.dcalc_problems(sta.parse_dcalc(more, pin), arcs, "x"), (inst, pin, "more")
        if "Reg Set/Clr" in text:
            typed = text.replace("Reg Set/Clr", "combinational")
        else:
            typed = text.replace("Arc type: combinational", "Arc type: Reg Set/Clr", 1)
        assert sta.dcalc_problems(sta.parse_dcalc(typed, pin), arcs, "x"), (inst, pin, "type")
        neg = text.replace("positive_unate", "negative_unate", 1)
        assert sta.dcalc_problems(sta.parse_dcalc(neg, pin), arcs, "x"), (inst, pin, "sense")


# --- the Liberty's arcs -------------------------------------------------------------------------

def test_liberty_arcs_by_pin_type_and_edge():
    c2r, c2bp = FRAG_ARCS["dicelo_hd__c2r_1"], FRAG_ARCS["dicelo_hd__c2bp_1"]
    assert [(a["type"], a["edges"]) for a in c2r[RESET_PIN]] == [("clear", ("fall",)),
                                                                ("combinational_rise", ("rise",))]
    assert [(a["type"], a["edges"]) for a in c2bp["B"]] == [("combinational_rise", ("rise",))]
    assert all(a["edges"] == ("rise", "fall") for c in FRAG_ARCS.values()
               for p, arcs in c.items() if p == "A" for a in arcs)
    assert set(FRAG_ARCS) == set(flow.block_cell_names(SPEC))


def _fragment_copy(tmp_path: Path, transform, name: str = "damaged.lib") -> Path:
    out = tmp_path / name
    out.write_text(transform(FRAGMENT.read_text()))
    return out


def _cell_span(text: str, cell: str) -> tuple[int, int]:
    return next((s, e) for s, e in _groups(text, "cell") if f'"{cell}"' in text[s:s + 80])


def deliberately_drop_pin_arcs(text: str, cell: str, pin: str) -> str:
    """Deliberate test damage: every timing group of `cell` related to `pin` removed."""
    cs, ce = _cell_span(text, cell)
    body = text[cs:ce]
    spans = [(s, e) for s, e in _groups(body, "timing")
             if re.search(rf'related_pin\s*:\s*"?{pin}"?\s*;', body[s:e])]
    assert spans
    for s, e in reversed(spans):
        body = body[:s] + body[e:]
    return text[:cs] + body + text[ce:]


def deliberately_flip_clear_sense(text: str) -> str:
    """Deliberate test damage: the reset cell's clear arc given the sense negative_unate."""
    cs, ce = _cell_span(text, CELLS[RESET_INST].name)
    body = text[cs:ce]
    s, e = next((s, e) for s, e in _groups(body, "timing") if '"clear"' in body[s:e])
    g = body[s:e].replace('"positive_unate"', '"negative_unate"')
    assert g != body[s:e]
    return text[:cs] + body[:s] + g + body[e:] + text[ce:]


@pytest.mark.parametrize("cell", sorted(FRAG_ARCS))
def test_missing_input_arc_of_one_cell_fails(tmp_path, cell):
    bad = _fragment_copy(tmp_path, lambda t: deliberately_drop_pin_arcs(t, cell, "B"))
    with pytest.raises(ToolError, match=cell):              # at one corner
        sta.block_arcs({"tt": {"liberty": [FRAGMENT]}, "ss": {"liberty": [bad]}}, SPEC)
    with pytest.raises(ToolError, match=r"none from \['B'\]"):   # at every corner
        sta.block_arcs(fragment_corners(bad), SPEC)


def test_reset_arc_missing_fails(tmp_path):
    cell = CELLS[RESET_INST].name
    bad = _fragment_copy(tmp_path, lambda t: deliberately_drop_pin_arcs(t, cell, RESET_PIN))
    with pytest.raises(ToolError, match=rf"none from \['{RESET_PIN}'\]"):
        sta.block_arcs(fragment_corners(bad), SPEC)


def test_clear_sense_flipped_fails(tmp_path):
    bad = _fragment_copy(tmp_path, deliberately_flip_clear_sense)
    arcs = sta.block_arcs(fragment_corners(bad), SPEC)
    cell = CELLS[RESET_INST].name
    text = _dcalc(RESET_PIN, 1.8, 25, rise=0.2, fall=None) + \
        _dcalc(RESET_PIN, 1.8, 25, rise=None, fall=0.25, arc_type="Reg Set/Clr",
               sense="negative_unate")
    rows = sta.dcalc_problems(sta.parse_dcalc(text, RESET_PIN), arcs[cell][RESET_PIN], "x")
    assert rows == ["x: arc sense ['negative_unate'], a C-element's arcs are positive_unate"]
    with pytest.raises(ToolError, match="differ between corners"):
        sta.block_arcs({"tt": {"liberty": [FRAGMENT]}, "ss": {"liberty": [bad]}}, SPEC)


def test_unknown_timing_type_or_group_without_table_fails(tmp_path):
    bad = _fragment_copy(tmp_path, lambda t: t.replace('"clear"', '"three_state_enable"', 1))
    with pytest.raises(ToolError, match="three_state_enable"):
        sta.block_arcs(fragment_corners(bad), SPEC)
    bad = _fragment_copy(tmp_path, lambda t: t.replace("cell_rise (scalar)", "no_table (scalar)")
                         .replace("cell_fall (scalar)", "no_table (scalar)"), "no_tables.lib")
    with pytest.raises(ToolError, match="delay table"):
        sta.block_arcs(fragment_corners(bad), SPEC)


def test_cell_missing_from_the_liberty_fails(tmp_path):
    bad = _fragment_copy(tmp_path, lambda t: t.replace('cell ("dicelo_hd__c2w_1")',
                                                       'cell ("dicelo_hd__other_1")'))
    with pytest.raises(ToolError, match="defines dicelo_hd__c2w_1"):
        sta.block_arcs(fragment_corners(bad), SPEC)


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


# The disabled-edge section as OpenSTA 3.1.0 printed it for the SDC of the 5-stage block on
# its source netlist (dicelo.block.sta's script on block/dicelo_c2_pipeline.v with a structural
# trial Liberty of the five cells made from dicelo_hd__c2s_1's entries, 2026-12-17);
# test_real_run_disables_exactly_the_sdc_cut checks the same on every run.
DISABLED_OK = ("c_1 B Y constraint, loop\nc_2 B Y constraint, loop\n"
               "c_3 B Y constraint, loop\nc_4 B Y constraint, loop\n")
SDC_CUT = {("c_1", "B", "Y"), ("c_2", "B", "Y"), ("c_3", "B", "Y"), ("c_4", "B", "Y")}
# ... and what the same session printed before it set sta_preset_clear_arcs_enabled: the
# reset cell's clear arc disabled as well.
CLEAR_DISABLED = "c_1 RESET_B Y timing_enable_preset_clear_arcs\n"


def test_disabled_edges_equal_to_the_sdc_cut_pass():
    assert sta.disabled_vs_sdc(sta.parse_disabled(DISABLED_OK), SDC_CUT) == []
    assert SDC_CUT == set(flow.loop_cut_arcs(SPEC))


def test_clear_arc_disabled_by_default_fails():
    text = DISABLED_OK.replace("c_2 B Y", CLEAR_DISABLED + "c_2 B Y")
    bad = sta.disabled_vs_sdc(sta.parse_disabled(text), SDC_CUT)
    assert bad == [f"{RESET_INST} {RESET_PIN}->Y disabled by OpenSTA "
                   "(timing_enable_preset_clear_arcs) but not named by the SDC"]


def test_script_enables_clear_arcs():
    text = sta.sta_script(Path("/x/n.v"), flow.SDC_FILE, fragment_corners(), None, SPEC, FRAG_ARCS)
    lines = text.splitlines()
    assert lines.index("set sta_preset_clear_arcs_enabled 1") > \
        next(i for i, ln in enumerate(lines) if ln.startswith("read_sdc"))
    assert lines.index("set sta_preset_clear_arcs_enabled 1") < \
        next(i for i, ln in enumerate(lines) if sta.MARK in ln)


def test_extra_loop_edge_fails():
    bad = sta.disabled_vs_sdc(sta.parse_disabled(DISABLED_OK + "c_5 B Y loop\n"), SDC_CUT)
    assert len(bad) == 1 and bad[0].startswith("c_5 B->Y") and "not named by the SDC" in bad[0]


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


# The loops section OpenSTA 3.1.0 printed for the 5-stage block's source netlist (the session
# named at DISABLED_OK).
LOOPS_5 = "Warning: There are 4 combinational loops in the design.\n" + "".join(
    f"  c_{k}/Y\n  c_{k + 1}/A\n  c_{k + 1}/Y\n  i_{k + 1}/A\n  i_{k + 1}/Y\n  c_{k}/B\n"
    f"  | loop cut point\n  c_{k}/Y\n  --------------------------------\n" for k in (4, 3, 2, 1))


def test_check_cut_on_sections():
    res = sta.check_cut(_sections(DISABLED_OK, LOOPS_5), flow.SDC_FILE.read_text())
    assert res["loops"] == 4 and len(res["sta_loop_edges"]) == 4
    with pytest.raises(ToolError, match="c_5 B->Y"):
        sta.check_cut(_sections(DISABLED_OK + "c_5 B Y loop\n", LOOPS_5), flow.SDC_FILE.read_text())
    with pytest.raises(ToolError, match="missing section 'disabled'"):
        sta.check_cut({"loops": LOOPS_5}, flow.SDC_FILE.read_text())
    # one stage's cut missing from the SDC: its loop edge is named by nothing
    sdc = flow.SDC_FILE.read_text().replace("set_disable_timing -from B -to Y [get_cells {c_3}]\n", "")
    with pytest.raises(ToolError, match="c_3 B->Y disabled by OpenSTA"):
        sta.check_cut(_sections(DISABLED_OK.replace("c_3 B Y constraint, loop", "c_3 B Y loop"),
                                LOOPS_5), sdc)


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


def _path(inst: str, pin: str, cell: str = C2S, slack: float = 1e-9) -> dict:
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
    assert sta.check_through([_path("c_2", "A")], "c_2", "A", C2S, "x") == pytest.approx(1.0)
    with pytest.raises(ToolError, match="no reported path"):
        sta.check_through([_path("c_2", "A")], "c_2", "B", C2S, "x")
    with pytest.raises(ToolError, match="no reported path"):
        sta.check_through([_path("c_2", "A", cell="other")], "c_2", "A", C2S, "x")


def test_split_sections_needs_closed_sections_and_the_end_mark():
    m = sta.MARK
    log = f"{m} BEGIN a\nx\n{m} END a\n{m} DONE\n"
    assert sta.split_sections(log) == {"a": "x"}
    with pytest.raises(ToolError, match="did not reach"):
        sta.split_sections(f"{m} BEGIN a\nx\n{m} END a\n")
    with pytest.raises(ToolError, match="not closed"):
        sta.split_sections(f"{m} BEGIN a\nx\n{m} DONE\n")


def test_timed_arcs_follow_the_cut_and_the_edges():
    arcs = sta.timed_arcs(FRAG_ARCS, SPEC)
    insts = flow.c_instances(SPEC)
    n = len(insts)
    assert [a for a in arcs if a[1] == "A"] == [(i, "A", e) for i in insts for e in sta.EDGES]
    last = CELLS[insts[-1]].name
    assert [a for a in arcs if a[1] == "B"] == [(insts[-1], "B", e) for e in sta.EDGES
                                                if any(e in x["edges"] for x in FRAG_ARCS[last]["B"])]
    assert [a for a in arcs if a[1] == RESET_PIN] == [(RESET_INST, RESET_PIN, "rise"),
                                                       (RESET_INST, RESET_PIN, "fall")]
    assert not any((i, p) in {(c, f) for c, f, _ in flow.loop_cut_arcs(SPEC)} for i, p, _ in arcs)
    assert n == len(SPEC["block"]["cells"])


def test_timed_arcs_of_a_rise_only_last_stage():
    # a spec copy whose last stage is the cell whose B acts on the rising edge only
    spec = copy.deepcopy(SPEC)
    cells = [c for c in SPEC["block"]["cells"] if c != "dicelo_hd__c2bp_1"] + ["dicelo_hd__c2bp_1"]
    spec["block"]["cells"] = cells
    arcs = sta.timed_arcs(FRAG_ARCS, spec)
    last = f"c_{len(cells)}"
    assert [a for a in arcs if a[1] == "B"] == [(last, "B", "rise")]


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
    """Deliberate test damage: dicelo_hd__c2w_1 renamed in the Liberty, so the netlist's
    stage of that cell is defined by no Liberty file."""
    out, n = re.subn(r'cell\s*\(\s*"?dicelo_hd__c2w_1"?\s*\)', 'cell ("dicelo_hd__renamed_1")', text)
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
    """Deliberate test damage: every timing group of dicelo_hd__c2s_1 related to pin B
    removed, so the Liberty has no B->Y arc of that cell."""
    return deliberately_drop_pin_arcs(text, C2S, "B")


def _override(tmp_path: Path, corner: str, transform) -> dict:
    libs = sta.corner_inputs(SPEC)[corner]["liberty"]
    ours = flow.cell_liberty(corner, SPEC)
    bad = tmp_path / f"damaged_{corner}.lib"
    bad.write_text(transform(ours.read_text()))
    return {corner: [p if p != ours else bad for p in libs]}


@pytest.fixture(scope="module")
def source_run(tmp_path_factory):
    """One OpenSTA run of the source netlist with the committed Liberty files and SDC: the
    result, and the session's log for the gate applied under another specification."""
    res = sta.run_sta(NETLIST, tmp_path_factory.mktemp("source_sta"), spec=SPEC)
    return res, Path(res["log"]).read_text()


@pytest.mark.xdist_group("sta_source_run")
def test_real_liberty_passes(source_run):
    res = source_run[0]
    assert set(res["corners"]) == set(SPEC["corners"])
    arcs = res["liberty_arcs"]
    assert set(arcs) == set(flow.block_cell_names(SPEC))
    for c, f in res["corners"].items():
        for inst, cell in CELLS.items():
            for a in cell.inputs:
                arc = f["arcs"][f"{inst} {a}->Y"]
                for e in {e for x in arcs[cell.name][a] for e in x["edges"]}:
                    assert arc[e] > 0, (c, inst, a, e)
                assert arc["vdd"] == pytest.approx(SPEC["corners"][c]["vdd"])
        assert set(f["through_slack_ns"]) == {f"{i} {a}->Y {e}" for i, a, e in
                                              sta.timed_arcs(arcs, SPEC)}
    # the slow corner's arcs are slower than the typical one's
    tt, ss = res["corners"]["tt"]["arcs"], res["corners"]["ss"]["arcs"]
    assert all(ss[k][e] > tt[k][e] for k in tt for e in sta.EDGES if e in tt[k])
    assert res["loops"] == flow.stages(SPEC) - 1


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
    with pytest.raises(ToolError, match=f"{C2S}"):
        sta.run_sta(NETLIST, tmp_path, spec=SPEC,
                    liberty_override=_override(tmp_path, "ss", deliberately_drop_b_arcs))


def planted_sdc_without_cut(tmp_path: Path) -> Path:
    """Deliberate test damage: a copy of the committed SDC without its set_disable_timing
    lines, its first line saying so."""
    sdc = tmp_path / "no_cut.sdc"
    lines = [ln for ln in flow.SDC_FILE.read_text().splitlines()
             if not ln.startswith("set_disable_timing")]
    assert len(lines) == len(flow.SDC_FILE.read_text().splitlines()) - (flow.stages(SPEC) - 1)
    sdc.write_text("# DELIBERATE TEST BUG (tests/block/test_sta.py): the loop cut lines are removed.\n"
                   + "\n".join(lines) + "\n")
    return sdc


def test_sdc_without_loop_cut_fails(tmp_path):
    # OpenSTA still breaks the loops, at arcs of its own choosing: the gate must see them
    with pytest.raises(ToolError, match="disabled by OpenSTA \\(loop\\) but not named by the SDC"):
        sta.run_sta(NETLIST, tmp_path, sdc=planted_sdc_without_cut(tmp_path), spec=SPEC)


@pytest.mark.xdist_group("sta_source_run")
def test_real_run_disables_exactly_the_sdc_cut(source_run):
    res = source_run[0]
    assert {d[:3] for d in res["disabled"]} == set(flow.loop_cut_arcs(SPEC))
    assert all("constraint" in sta.disable_reasons(d) for d in res["disabled"])
    # OpenSTA's own loop breaking lands on the SDC's arcs, on every loop
    assert {d[:3] for d in res["sta_loop_edges"]} == set(flow.loop_cut_arcs(SPEC))


def test_sta_timeout_from_spec_fails(tmp_path):
    spec = copy.deepcopy(SPEC)
    spec["sta"]["timeout_s"] = 0.05          # a session on this netlist took 0.16 to 0.27 s
                                             # with the kit's Liberty cut (sta.time of run_sta
                                             # calls, 2026-12-18 04:20 UTC, taskset -c 7 shared)
                                             # and `sta -exit` on an empty script 0.10 to
                                             # 0.14 s (04:58 UTC, taskset -c 1)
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


@pytest.mark.xdist_group("sta_source_run")
def test_opensta_reports_the_statetable_state_pin_at_every_corner(source_run):
    res = source_run[0]
    for c in SPEC["corners"]:
        for cell in flow.block_cell_names(SPEC):
            nodes = sta.liberty_state_nodes(_our_liberty_text(c), cell)
            assert nodes, f"{c}: our Liberty has no statetable for {cell}"
            assert res["state_pins"][c][cell] == nodes, (c, cell)


def deliberately_garble_statetable(text: str) -> str:
    """Deliberate test damage: the first statetable row of our cell given one input value
    too many."""
    out, n = re.subn(r'(\btable\s*:\s*")', r"\1L ", text, count=1)
    assert n == 1
    return out


def deliberately_drop_statetable(text: str) -> str:
    """Deliberate test damage: the reset cell's statetable and its internal pins removed
    (the other cells keep theirs)."""
    cell_span = _cell_span(text, CELLS[RESET_INST].name)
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


def test_state_pins_against_the_file(tmp_path):
    lib = tmp_path / "ours.lib"
    text = "library (l) {\n" + "".join(
        'cell ("%s") { pin ("IQ") { direction : "internal"; } statetable ("A B", "IQ") '
        '{ table : "L L : - : L"; } pin ("Y") { direction : output; } }\n' % n
        for n in ("dicelo_hd__c2s_1", "dicelo_hd__c2r_1")) + "}\n"
    lib.write_text(text)
    assert sta.liberty_internal_pins(text, C2S) == ["IQ"]
    assert sta.liberty_state_nodes(text, C2S) == ["IQ"]
    assert sta.liberty_internal_pins(text, "other") is None
    corners = {"tt": {"liberty": [lib]}}
    cells = ["dicelo_hd__c2s_1", "dicelo_hd__c2r_1"]
    seen = {str(lib.resolve()): {n: {"A": "input", "IQ": "internal", "Y": "output"} for n in cells}}
    assert sta.state_pins(seen, corners, cells) == {"tt": {n: ["IQ"] for n in cells}}
    # one cell of two without its internal pin in OpenSTA's report
    one = {str(lib.resolve()): dict(seen[str(lib.resolve())],
                                    **{"dicelo_hd__c2r_1": {"A": "input", "Y": "output"}})}
    with pytest.raises(ToolError, match="internal pins \\['IQ'\\] of dicelo_hd__c2r_1"):
        sta.state_pins(one, corners, cells)
    with pytest.raises(ToolError, match="defines dicelo_hd__c2w_1"):
        sta.state_pins(seen, corners, cells + ["dicelo_hd__c2w_1"])


def test_parse_lib_pins_needs_four_fields():
    assert sta.parse_lib_pins("/x/a.lib c A input\n/x/a.lib c IQ internal\n") == \
        {"/x/a.lib": {"c": {"A": "input", "IQ": "internal"}}}
    with pytest.raises(ToolError, match="unparsed"):
        sta.parse_lib_pins("/x/a.lib A input\n")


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


def planted_sdc_without_one_stage_cut(tmp_path: Path, inst: str) -> Path:
    """Deliberate test damage: a copy of the committed SDC without the cut line of one stage,
    its first line saying so."""
    sdc = tmp_path / f"no_cut_{inst}.sdc"
    lines = flow.SDC_FILE.read_text().splitlines()
    kept = [ln for ln in lines if ln != f"set_disable_timing -from B -to Y [get_cells {{{inst}}}]"]
    assert len(kept) == len(lines) - 1
    sdc.write_text(f"# DELIBERATE TEST BUG (tests/block/test_sta.py): the cut of {inst} is removed.\n"
                   + "\n".join(kept) + "\n")
    return sdc


def test_sdc_without_the_cut_of_the_rise_only_stage_fails(tmp_path):
    # the stage whose B acts on the rising edge only: OpenSTA's own loop edge there is named
    # by nothing
    inst = next(i for i, c in CELLS.items() if c.name == "dicelo_hd__c2bp_1")
    with pytest.raises(ToolError, match=f"{inst} B->Y disabled by OpenSTA \\(loop\\) but not named"):
        sta.run_sta(NETLIST, tmp_path, sdc=planted_sdc_without_one_stage_cut(tmp_path, inst),
                    spec=SPEC)


def test_liberty_with_clear_sense_flipped_fails(tmp_path):
    over = _override(tmp_path, "tt", deliberately_flip_clear_sense)
    over.update(_override(tmp_path, "ss", deliberately_flip_clear_sense))
    with pytest.raises(ToolError, match="positive_unate"):
        sta.run_sta(NETLIST, tmp_path, spec=SPEC, liberty_override=over)


# --- the build's own STA log -----------------------------------------------------------------

@pytest.fixture(scope="module")
def build_sta_log() -> Path:
    """The build's STA log (build/block/signoff/sta/sta.log); load_signoff fails when the
    build left no record of its flow or sign-off, or the inputs changed since."""
    from dicelo.block import block_signoff as bs
    from dicelo import paths
    routed = flow.load_block(paths.BUILD / "block" / "flow", SPEC)
    return Path(bs.load_signoff(paths.BUILD / "block" / "signoff", routed, SPEC)["sta"]["log"])


def _build_sta_sections(log: Path) -> dict:
    return sta.split_sections(log.read_text())


def test_build_sta_log_cut_passes(build_sta_log):
    res = sta.check_cut(_build_sta_sections(build_sta_log), flow.SDC_FILE.read_text())
    assert res["loops"] == flow.stages(SPEC) - 1


def test_build_sta_log_with_extra_loop_edge_fails(build_sta_log):
    sec = _build_sta_sections(build_sta_log)
    # Deliberate test damage: one more loop edge in the build's disabled-edge section.
    sec["disabled"] += f"\n{flow.c_instances(SPEC)[-1]} B Y loop"
    with pytest.raises(ToolError, match="not named by the SDC"):
        sta.check_cut(sec, flow.SDC_FILE.read_text())


def test_build_sta_log_missing_one_sdc_cut_fails(build_sta_log):
    sec = _build_sta_sections(build_sta_log)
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
    assert "{" + first + "}" in text
    sdc.write_text(text.replace("{" + first + "}", "{c_99}"))
    with pytest.raises(ToolError, match="not found"):
        sta.run_sta(NETLIST, tmp_path, sdc=sdc, spec=SPEC)


@pytest.mark.xdist_group("sta_source_run")
def test_tight_limit_from_spec_fails_on_real_run(source_run):
    # The session does not depend on [block]'s limits (sta_script reads none of them): the
    # shared session's log is judged under a specification whose setup limit no path meets.
    spec = copy.deepcopy(SPEC)
    spec["block"]["sta_setup_slack_min_ns"] = 1e6      # no path has this much slack
    res, log = source_run
    corners = {c: dict(ci, liberty=res["liberty"][c]) for c, ci in sta.corner_inputs(spec).items()}
    assert sta.sta_script(NETLIST, flow.SDC_FILE, corners, None, spec) == \
        Path(res["log"]).with_suffix(".tcl").read_text()
    with pytest.raises(ToolError, match="setup slack"):
        sta.evaluate(log, corners, flow.SDC_FILE.read_text(), spec)


# --- the kit's Liberty cut to the netlist's masters --------------------------------------------

# A Liberty text written here (not a kit file): a header, a template group between two cells,
# a cell whose body holds the word cell in other forms, a comment with a brace-free cell head.
SMALL_LIB = b"""library ("small") {
    time_unit : "1ns";
    lu_table_template ("t1") { variable_1 : input_net_transition; }
    cell ("x_1") { area : 1; pin ("A") { direction : input; } }
    lu_table_template ("t2") { variable_1 : total_output_net_capacitance; }
    /* cell ("in_a_comment") */
    cell("y_1") {
        area : 2;
        pin ("Y") { direction : output; timing () { related_pin : "A"; cell_rise (t1) { values ("1"); } } }
    }
    cell ( "z_1" ) { area : 3; }
}
"""


def test_liberty_subset_keeps_the_header_and_the_named_cells():
    out, kept, names = sta.liberty_subset(SMALL_LIB, {"y_1", "other"})
    assert names == ["x_1", "y_1", "z_1"] and kept == ["y_1"]
    text = out.decode()
    assert 'cell ("x_1")' not in text and 'cell ( "z_1" )' not in text
    assert 'cell("y_1") {' in text and "cell_rise (t1)" in text
    for kept_text in ('time_unit : "1ns";', 'lu_table_template ("t1")', 'lu_table_template ("t2")',
                      '/* cell ("in_a_comment") */'):
        assert kept_text in text, kept_text
    assert text.count("{") == text.count("}")
    # every cell kept: the text as it was
    assert sta.liberty_subset(SMALL_LIB, {"x_1", "y_1", "z_1"})[0] == SMALL_LIB
    assert sta.cell_names(SMALL_LIB) == {"x_1", "y_1", "z_1"}      # the comment has no brace
    assert sta.cell_names(SMALL_LIB) == flow.liberty_cells(SMALL_LIB.decode())


def test_liberty_subset_of_unbalanced_text_fails():
    with pytest.raises(ToolError, match="braces do not balance"):
        sta.liberty_subset(SMALL_LIB[:-3], {"y_1"})


def _masters(netlist: Path) -> set[str]:
    return set(flow.netlist_instances(netlist.read_text()).values())


@pytest.mark.parametrize("which", ["source", "routed"])
def test_kit_subset_holds_every_master_the_kit_defines(tmp_path, which):
    netlist = NETLIST if which == "source" else _routed_copy(tmp_path)
    masters = _masters(netlist)
    corners = sta.corner_inputs(SPEC)
    sub = sta.kit_subsets(corners, masters, tmp_path, SPEC)
    for c in SPEC["corners"]:
        kit = sta.kit_liberty(c, SPEC)
        whole = flow.liberty_cells(kit.read_text())
        [sub_kit] = [p for p in sub[c]["liberty"] if p not in corners[c]["liberty"]]
        assert sub_kit.parent == tmp_path
        held = flow.liberty_cells(sub_kit.read_text())
        assert held == masters & whole and held, (c, held)
        # every master of the netlist is defined by the files the session reads
        ours = flow.liberty_cells(flow.cell_liberty(c, SPEC).read_text())
        assert masters <= held | ours, (c, masters - held - ours)
        assert [p for p in sub[c]["liberty"] if p != sub_kit] == \
            [p for p in corners[c]["liberty"] if p != kit]


def test_kit_subset_losing_a_master_fails(tmp_path, monkeypatch):
    inv = SPEC["block"]["inverter"]
    real = sta.liberty_subset

    def deliberately_drop_the_inverter(data: bytes, keep: set[str]):
        """Deliberate test bug: the inverter's group is left out of the subset's text while
        the inverter is reported as kept."""
        out, kept, names = real(data, keep - {inv})
        return out, kept + [inv], names

    monkeypatch.setattr(sta, "liberty_subset", deliberately_drop_the_inverter)
    with pytest.raises(ToolError, match=f"the subset of .* holds \\[\\] .*{inv}"):
        sta.kit_subsets(sta.corner_inputs(SPEC), _masters(NETLIST), tmp_path, SPEC)
    with pytest.raises(ToolError, match="the subset of"):
        sta.run_sta(NETLIST, tmp_path / "sta", spec=SPEC)


@pytest.mark.xdist_group("sta_source_run")
def test_session_with_the_whole_kit_liberty_gives_the_same_result(source_run, tmp_path):
    whole = sta.run_sta(NETLIST, tmp_path, spec=SPEC, kit_subset=False)
    sub = source_run[0]
    skip = ("log", "wall_s", "liberty")
    assert {k: v for k, v in whole.items() if k not in skip} == \
        {k: v for k, v in sub.items() if k not in skip}
    # the same log (the lib_pins section names only files with our cells; a kit file's path,
    # were it printed, is replaced)
    log = source_run[1]
    for c in SPEC["corners"]:
        [sub_kit] = [p for p in sub["liberty"][c] if p.name == f"kit_{c}.lib"]
        log = log.replace(str(sub_kit.resolve()), str(sta.kit_liberty(c, SPEC).resolve()))
    assert log == Path(whole["log"]).read_text()


def test_build_session_with_the_whole_kit_liberty_gives_the_same_log(build_sta_log, tmp_path):
    # The build's session (routed netlist, each corner's SPEF, the kit's Liberty cut) against
    # one on the same netlist and SPEF files reading the kit's whole Liberty files.
    from dicelo import paths
    netlist = flow.flow_dirs(paths.BUILD / "block" / "flow", SPEC)["results"] / "6_final.v"
    spef = {c: build_sta_log.parent / f"{c}.spef" for c in SPEC["corners"]}
    corners = sta.corner_inputs(SPEC)
    whole = sta.sta_run(sta.sta_script(netlist, flow.SDC_FILE, corners, spef, SPEC), tmp_path,
                        spec=SPEC)
    assert all((build_sta_log.parent / f"kit_{c}.lib").is_file() for c in SPEC["corners"])
    log = build_sta_log.read_text()
    for c in SPEC["corners"]:           # a kit file's path, were it printed
        sub = build_sta_log.parent / f"kit_{c}.lib"
        log = log.replace(str(sub.resolve()), str(sta.kit_liberty(c, SPEC).resolve()))
    assert log == whole
    sdc = flow.SDC_FILE.read_text()
    assert sta.evaluate(log, corners, sdc, SPEC) == sta.evaluate(whole, corners, sdc, SPEC)
