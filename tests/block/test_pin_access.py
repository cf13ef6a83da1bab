"""Per-cell pin access gate (dicelo.block.pin_access): OpenROAD's pin_access on every cell of
the library beside itself and kit cells, a planted LEF whose pin is covered by obstructions
(tests/cases/block/plant_pin_obs.py, a deliberate test bug applied to a copy), and the
result's reader on garbled logs written here.

The build runs the gate on every cell as a step; the test of every cell judges the session
logs that step left (build/<cell>/pin_access/<context>/) with the gate's own judge
(pin_access.judge_logs), and fails when the build's result is missing or older than its code
(tests/_layout_fixtures.build_step).  The planted LEF and the judge's equality with a run of its
own go through OpenROAD here."""
import sys
from pathlib import Path

import pytest

from _listed import expect_listed, listed
from dicelo.block import flow
from dicelo.block import pin_access as pa
from dicelo.spec import load_spec
from dicelo.tools import ToolError

SPEC = load_spec()
CASES = Path(__file__).resolve().parents[1] / "cases" / "block"
sys.path.insert(0, str(CASES))
from plant_pin_obs import plant  # noqa: E402

CELLS = list(flow.library_cells(SPEC))
LIM = SPEC["pin_access"]["min_access_points"]
# Cells of the library that miss the gate today: each stays listed here with the reason and
# the exact misses that stand for it ({"reason": ..., "misses": [...]}: a strict expected
# failure for those misses alone, tests/_listed.py; another miss fails the test, a pass fails
# it until the entry goes) and on the unmet list.
KNOWN_MISSES: dict[str, dict] = {}


def _param(c):
    if c in KNOWN_MISSES:
        return pytest.param(c, marks=listed(KNOWN_MISSES[c]["reason"]))
    return c


def _build_result(cell: str) -> dict:
    """The build's pin access step of `cell`, judged again from its logs."""
    from _layout_fixtures import build_step, cell_by_name
    from dicelo import paths
    build_step(cell_by_name(cell), "pin_access")     # present and not older than its code
    return pa.judge_logs(cell, pa.read_logs(paths.step_dir(cell, "pin_access")), spec=SPEC)


@pytest.mark.parametrize("cell", [_param(c) for c in CELLS])
def test_every_cell_reaches_every_pin(cell):
    r = _build_result(cell)
    if cell in KNOWN_MISSES and r["misses"]:
        want = KNOWN_MISSES[cell]["misses"]
        expect_listed([] if sorted(r["misses"]) == sorted(want) else
                      [f"misses {r['misses']} are not the listed {want}"], f"pin access of {cell}")
    assert r["misses"] == [], r["misses"]
    want = pa.lef_signal_pins(pa.cell_lef(cell, SPEC).read_text(), cell)
    assert sorted(r["min_access_points"]) == sorted(want)
    assert min(r["min_access_points"].values()) >= LIM
    assert set(r["contexts"]) == set(pa.CONTEXTS)


def test_the_judge_of_the_builds_logs_equals_a_run_of_its_own(tmp_path):
    """On one cell, the verdict judged from the build's logs equals a fresh check_cell."""
    cell = "dicelo_hd__c2w_1"
    fresh = pa.check_cell(cell, tmp_path, spec=SPEC)
    assert _build_result(cell) == fresh


def test_a_missing_build_log_fails(tmp_path):
    with pytest.raises(ToolError, match="pin access log"):
        pa.read_logs(tmp_path)


def test_planted_obstruction_over_a_pin_fails(tmp_path):
    cell = "dicelo_hd__c2s_1"
    lef = plant(pa.cell_lef(cell, SPEC), tmp_path / f"{cell}.lef", cell, "A")
    assert lef.read_text().startswith("# DELIBERATE TEST BUG")
    r = pa.check_cell(cell, tmp_path / "run", lef=lef, spec=SPEC)
    # every context misses, each naming the covered pin
    assert len(r["misses"]) >= len(pa.CONTEXTS)
    for ctx in pa.CONTEXTS:
        mine = [m for m in r["misses"] if m.startswith(f"{ctx}:")]
        assert mine and all("/A (dicelo_hd__c2s_1)" in m or " pin A " in m for m in mine), mine


# --- the result's reader, on logs written here -------------------------------------------------

GOOD = """\
[INFO DRT-0165] Start pin access.
#stdCellPinNoAp        = 0
[INFO DRT-0166] Complete pin access.
DICELO-PA-BEGIN
DICELO-PA|dut2_0|dicelo_hd__c2s_1|R0|A|5|1
DICELO-PA|dut2_0|dicelo_hd__c2s_1|R0|B|4|1
DICELO-PA|dut2_0|dicelo_hd__c2s_1|R0|Y|7|1
DICELO-PA|k2_0|sky130_fd_sc_hd__inv_1|R0|A|12|1
DICELO-PA-END 4
"""
PINS = ["A", "B", "Y"]


def test_reader_on_a_good_log():
    r = pa.parse_result(GOOD)
    assert len(r["pins"]) == 4 and r["pins_without_ap"] == 0
    assert pa.judge_context("dicelo_hd__c2s_1", "R0", r, PINS, SPEC) == []


@pytest.mark.parametrize("what,text,match", [
    ("unparsed line", GOOD.replace("|B|4|1", "|B|four|1"), "unparsed line"),
    ("line dropped", GOOD.replace("DICELO-PA|dut2_0|dicelo_hd__c2s_1|R0|Y|7|1\n", ""), "end line says"),
    ("no end", GOOD.replace("DICELO-PA-END 4\n", ""), "no DICELO-PA-END"),
    ("garbled end", GOOD.replace("DICELO-PA-END 4", "DICELO-PA-END four"), "unparsed end"),
    ("no begin", GOOD.replace("DICELO-PA-BEGIN\n", ""), "no DICELO-PA-BEGIN"),
    ("no router count", GOOD.replace("#stdCellPinNoAp        = 0\n", ""), "stdCellPinNoAp"),
    ("not complete", GOOD.replace("[INFO DRT-0166] Complete pin access.\n", ""), "DRT-0166"),
    ("empty", "", "no DICELO-PA-BEGIN"),
])
def test_reader_on_a_garbled_log_fails(what, text, match):
    with pytest.raises(ToolError, match=match):
        pa.parse_result(text)


def test_judge_few_access_points_fails():
    text = GOOD.replace("|B|4|1", f"|B|{LIM - 1}|1")
    bad = pa.judge_context("dicelo_hd__c2s_1", "R0", pa.parse_result(text), PINS, SPEC)
    assert len(bad) == 1 and "pin B" in bad[0] and "min_access_points" in bad[0]
    # the per-pin count is judged in the R0 and MX designs only (several placements of the
    # cell share its access points in `self`)
    assert pa.judge_context("dicelo_hd__c2s_1", "self", pa.parse_result(text), PINS, SPEC) == []


def test_judge_at_the_limit_passes():
    text = GOOD.replace("|B|4|1", f"|B|{LIM}|1")
    assert pa.judge_context("dicelo_hd__c2s_1", "R0", pa.parse_result(text), PINS, SPEC) == []


@pytest.mark.parametrize("r0,mx", [(LIM + 4, LIM + 1), (LIM + 1, LIM + 4)])
def test_the_fewest_access_points_over_the_designs_in_either_order(r0, mx):
    """min_access_points of a pin is the least over the R0 and MX designs, whichever holds it."""
    logs = {"self": GOOD,
            "R0": GOOD.replace("|B|4|1", f"|B|{r0}|1"),
            "MX": GOOD.replace("|R0|", "|MX|").replace("|B|4|1", f"|B|{mx}|1")}
    assert set(logs) == set(pa.CONTEXTS)
    r = pa.judge_logs("dicelo_hd__c2s_1", logs, spec=SPEC)
    assert r["misses"] == [], r["misses"]
    assert r["min_access_points"]["B"] == min(r0, mx)


def test_judge_no_preferred_access_point_fails_for_any_instance():
    text = GOOD.replace("inv_1|R0|A|12|1", "inv_1|R0|A|12|0")
    bad = pa.judge_context("dicelo_hd__c2s_1", "self", pa.parse_result(text), PINS, SPEC)
    assert len(bad) == 1 and "k2_0" in bad[0] and "preferred" in bad[0]


def test_judge_missing_pin_and_router_count_fail():
    text = GOOD.replace("DICELO-PA|dut2_0|dicelo_hd__c2s_1|R0|Y|7|1\n", "").replace(
        "DICELO-PA-END 4", "DICELO-PA-END 3").replace("= 0", "= 2")
    bad = pa.judge_context("dicelo_hd__c2s_1", "MX", pa.parse_result(text), PINS, SPEC)
    assert any("dut2_0.Y missing" in m for m in bad)
    assert any("#stdCellPinNoAp" in m for m in bad)


def test_lef_signal_pins_leave_power_out():
    text = pa.cell_lef("dicelo_hd__c2r_1", SPEC).read_text()
    assert sorted(pa.lef_signal_pins(text, "dicelo_hd__c2r_1")) == ["A", "B", "RESET_B", "Y"]
    with pytest.raises(ToolError, match="no signal pin"):
        pa.lef_signal_pins(text, "no_such_macro")


def test_layouts_place_the_cell_as_described():
    for ctx in ("R0", "MX"):
        rows = pa.layout(C := "dicelo_hd__c2s_1", ctx, SPEC)
        cells = [(r, i) for r, row in enumerate(rows) for i, (_, m) in enumerate(row) if m == C]
        assert len(cells) == 1                          # the cell alone in its row
        r, i = cells[0]
        assert r == (2 if ctx == "R0" else 1)           # rows alternate R0, MX from row 0
        assert 0 < i < len(rows[r]) - 1                 # kit cells on both sides
    rows = pa.layout("dicelo_hd__c2s_1", "self", SPEC)
    assert [sum(m == "dicelo_hd__c2s_1" for _, m in row) for row in rows] == [0, 2, 2, 0]
