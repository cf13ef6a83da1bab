"""The build's step runner, the report's worst values and the unmet list."""
import pytest

from dicelo.build import Steps
from dicelo.report import worst_arc
from dicelo.spec import load_spec
from dicelo.tools import ToolError
from dicelo.unmet import NOT_BUILT, unmet


@pytest.mark.parametrize("vals", [{"A->Y": 0.10, "B->Y": 0.25}, {"A->Y": 0.25, "B->Y": 0.10}])
def test_worst_arc_is_the_greatest_in_either_order(vals):
    v, arc = worst_arc(vals)
    assert v == 0.25
    assert vals[arc] == 0.25


def test_worst_arc_of_nothing_fails():
    with pytest.raises(ToolError, match="no values"):
        worst_arc({})


def test_a_failing_step_is_recorded_as_a_miss_and_raises():
    st = Steps()

    def bad():
        raise ToolError("planted failure")
    with pytest.raises(ToolError):
        st.run("planted", bad)
    assert st.failed and st.failed[0]["step"] == "planted"
    assert "planted failure" in st.failed[0]["detail"]
    assert st.rows[0]["wall_s"] is not None


def test_a_passing_step_is_not_a_miss():
    st = Steps()
    assert st.run("fine", lambda: 3) == 3
    assert not st.failed


def test_unmet_list_holds_mission_rows_and_missed_steps():
    spec = load_spec()
    rows = unmet({"steps": [{"step": "x: LVS", "ok": False, "detail": "no match"}], "cells": {}}, spec)
    assert any("x: LVS" in r for r in rows)
    for _, what, _ in NOT_BUILT:
        assert any(what in r for r in rows)


def test_unmet_list_without_results_is_never_empty():
    rows = unmet(None, load_spec())
    assert any("no build results" in r for r in rows)


@pytest.mark.parametrize("ratio,listed", [(1.01, True), (0.99, False)])
def test_a_figure_worse_than_the_kit_is_listed(ratio, listed):
    res = {"steps": [], "cells": {"c": {"compare": {"ratios": {"area": ratio}}}}}
    rows = unmet(res, load_spec())
    assert any("area is" in r for r in rows) == listed


def test_a_cell_without_comparison_is_listed():
    rows = unmet({"steps": [], "cells": {"c": {}}}, load_spec())
    assert any("no comparison" in r for r in rows)


@pytest.mark.parametrize("ours,theirs,listed", [(0.21, 0.20, True), (0.19, 0.20, False)])
def test_a_corner_figure_worse_than_the_kit_is_listed(ours, theirs, listed):
    c = {"delay_rise_ns": {"A->Y": ours, "B->Y": 0.1}, "delay_fall_ns": {"A->Y": 0.1},
         "energy_rise_fj": {"A->Y": 1.0}, "energy_fall_fj": {"A->Y": 1.0}}
    r = {"delay_rise_ns": {"A->Y": theirs}, "delay_fall_ns": {"A->Y": 0.1},
         "energy_rise_fj": {"A->Y": 1.0}, "energy_fall_fj": {"A->Y": 1.0}}
    res = {"steps": [], "cells": {"c": {"compare": {"ratios": {}, "ours": {"corners": {"tt": c}},
                                                    "reference": {"corners": {"tt": r}}}}}}
    rows = unmet(res, load_spec())
    assert any("delay_rise_ns at tt" in x for x in rows) == listed


def _results(block):
    return {"run": "test run", "cells": {"lib__a_1": {}, "lib__b_1": {}}, "block": block,
            "steps": [{"step": "lib__a_1: layout", "ok": True, "wall_s": 1.0},
                      {"step": "lib__b_1: layout", "ok": True, "wall_s": 2.0},
                      {"step": "Liberty (tt, ss) from extraction", "ok": True, "wall_s": 3.0},
                      {"step": "block: place and route, sign-off, STA", "ok": False, "wall_s": 4.0}]}


def test_report_gives_each_step_of_its_cell_and_the_library_with_wall_time():
    from dicelo.report import cell_report
    text = cell_report("lib__a_1", {}, _results(None), load_spec())
    assert "| lib__a_1: layout | pass | 1.0 |" in text
    assert "| Liberty (tt, ss) from extraction | pass | 3.0 |" in text
    assert "| block: place and route, sign-off, STA | MISS | 4.0 |" in text
    assert "lib__b_1: layout" not in text
    assert "## Routed block" in text and "not passed in this run" in text


def test_report_gives_the_blocks_verdicts():
    from dicelo.report import cell_report
    block = {"flow": {"wall_s": 100.0, "route_drc": 0, "antenna_violations": 0},
             "signoff": {"magic_drc": {"total": 0}, "klayout_drc": {"total": 0, "rules_run": 250},
                         "lvs": {"verdict": {"match": True}}, "wall_s": 50.0,
                         "sta": {"corners": {"tt": {"setup_slack_ns": 1.5, "hold_slack_ns": 0.2}}}}}
    text = cell_report("lib__a_1", {}, _results(block), load_spec())
    assert "flow (OpenROAD, sky130hd): 100.0 s" in text
    assert "OpenSTA tt: setup slack 1.500 ns, hold slack 0.200 ns" in text
    assert "netgen LVS against the routed netlist: match" in text


@pytest.mark.parametrize("content", [None, "{not json"])
def test_unmet_main_with_a_missing_or_garbled_report_lists_every_gate_unmet(content, tmp_path, monkeypatch, capsys):
    from dicelo import paths, unmet as um
    monkeypatch.setattr(paths, "BUILD", tmp_path)
    if content is not None:
        (tmp_path / "report.json").write_text(content)
    um.main()
    assert "no build results: every gate is unmet" in capsys.readouterr().out


def test_a_views_step_is_marked_and_is_not_a_pass():
    from dicelo.build import VIEWS_RESULT
    from dicelo.report import step_result
    st = Steps()
    st.run("lib__a_1: LEF", lambda: None, views=True)
    st.run("lib__a_1: GDS", lambda: None)
    assert step_result(st.rows[0]) == VIEWS_RESULT and "not a pass" in VIEWS_RESULT
    assert step_result(st.rows[1]) == "pass"


def test_a_failed_views_step_is_a_miss():
    from dicelo.report import step_result
    st = Steps()

    def bad():
        raise ToolError("planted failure")
    with pytest.raises(ToolError):
        st.run("lib__a_1: LEF", bad, views=True)
    assert step_result(st.rows[0]) == "MISS"


@pytest.mark.parametrize("views", [True, False])
def test_report_of_a_views_run_says_so_and_its_view_rows_do_not_say_pass(views):
    from dicelo.build import VIEWS_RESULT
    from dicelo.report import cell_report
    res = _results(None)
    res["views_run"] = views
    res["steps"].append({"step": "lib__a_1: LEF", "ok": True, "wall_s": 0.5,
                         **({"result": VIEWS_RESULT} if views else {})})
    text = cell_report("lib__a_1", {}, res, load_spec())
    assert ("This is a views run" in text) == views
    assert ("| lib__a_1: LEF | pass |" in text) == (not views)


def _ci_limit_line() -> str:
    from dicelo import ROOT
    lines = [ln for ln in (ROOT / ".ci" / "run").read_text().splitlines()
             if ln.startswith("limit_min=")]
    assert len(lines) == 1, ".ci/run must read its time limit from the specification once"
    return lines[0]


def test_ci_takes_its_time_limit_from_the_specification(tmp_path):
    import subprocess
    from dicelo import ROOT
    limit = load_spec()["ci"]["time_limit_min"]
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "dicelo.toml").write_text((ROOT / "spec" / "dicelo.toml").read_text())
    out = subprocess.run(["bash", "-c", _ci_limit_line() + '; echo "$limit_min"'], cwd=tmp_path,
                         capture_output=True, text=True)
    assert out.stdout.strip() == str(limit)
    assert "timeout" in (ROOT / ".ci" / "run").read_text().split(_ci_limit_line(), 1)[1]


def test_ci_without_a_readable_limit_fails(tmp_path):
    import subprocess
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "dicelo.toml").write_text("[ci]\n")
    out = subprocess.run(["bash", "-c", "set -e; " + _ci_limit_line() + '; echo "got $limit_min"'],
                         cwd=tmp_path, capture_output=True, text=True)
    assert out.returncode != 0 and "got" not in out.stdout


def test_report_gives_the_count_of_liberty_entries_compared_at_each_corner():
    from dicelo.report import cell_report
    res = _results(None)
    res["independent_entries"] = {
        "tt": {"lib__a_1": {"entries_compared": 121, "table_entries_compared": 108,
                            "worst_entry": [0.46, "B->Y fall_power[0][2]"], "wall_s": 14.7}},
        "ss": {"lib__b_1": {"entries_compared": 121, "table_entries_compared": 108,
                            "worst_entry": None, "wall_s": 13.5}}}
    text = cell_report("lib__a_1", {}, res, load_spec())
    assert "- tt: 121 entries compared (108 table entries" in text
    assert "B->Y fall_power[0][2] at 0.46 of it" in text
    assert "- ss: not compared in this run" in text      # the other cell's count is not ours


def test_report_without_the_independent_step_says_so():
    from dicelo.report import cell_report
    text = cell_report("lib__a_1", {}, _results(None), load_spec())
    assert "## Liberty against the independent bench\n\n- not compared in this run" in text


def test_report_gives_the_blocks_disabled_arcs_and_state_pins():
    from dicelo.report import cell_report
    block = {"flow": {"wall_s": 1.0, "route_drc": 0, "antenna_violations": 0},
             "signoff": {"magic_drc": {"total": 0}, "klayout_drc": {"total": 0, "rules_run": 236},
                         "lvs": {"verdict": {"match": True}}, "wall_s": 5.0,
                         "sta": {"disabled": [["c_1", "B", "Y", "constraint, loop"]],
                                 "state_pins": {"tt": ["IQ"], "ss": ["IQ"]},
                                 "corners": {}}}}
    text = cell_report("lib__a_1", {}, _results(block), load_spec())
    assert "arcs disabled (every one named by the SDC): c_1 B Y" in text
    assert "internal state pins read from our Liberty: tt IQ; ss IQ" in text
