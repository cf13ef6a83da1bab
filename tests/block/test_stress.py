"""The dense stress block (dicelo.block.stress, issue 16): its generated sources, its configs
at the platform's defaults, the readers of the flow's figures, and the stress block and its
maj3_1 twin routed once here (a module fixture, one xdist group) and judged: the route
against [block]'s limits, then the block's DRC and LVS gates on its merged GDS.

Cost: both flows and the stress block's DRC and LVS took 101 s CPU and 94 s wall on 2 cores
in the run of `make stress` of 2026-12-18 06:55-06:57 UTC (branch access16, taskset -c 6,7;
reports/stress.md), within the 3 minutes of CPU that keep it in the tests.

A gate the stress block misses today stays here as a strict expected failure that stands for
its listed miss alone (dicelo.listed, tests/_listed.py): the gate's result is judged against the
entry, and any other failure (another rule, another count, an item elsewhere) fails the test;
a pass fails it until the entry goes.  Issue 35's case (tests/fixtures/c-stress-new-violation):
input B, the judgement of a made-up deck result against the listed miss, runs here without a
flow; input A, one nsdm square planted in a COPY of the routed stress block's merged GDS
(tests/cases/block/plant_nsdm_square.py) and the stress block's sign-off run on it, runs where
the stress block is routed."""
from pathlib import Path

import pytest

import shutil
import sys

from _listed import ListedMiss, expect_listed, listed
from dicelo.block import flow
from dicelo.block import stress
from dicelo.kit import kit_gds_path
from dicelo.listed import KIT_HVTP_DIAGONAL, LISTED, listed_miss
from dicelo.signoff import klayout_drc as kd
from dicelo.spec import load_spec
from dicelo.tools import ToolError

SPEC = load_spec()
SS = stress.stress_spec(SPEC)
CFG = SPEC["block_stress"]
CASES = Path(__file__).resolve().parents[1] / "cases" / "block"

DESIGN = SS["block"]["design"]
sys.path.insert(0, str(CASES))
from plant_nsdm_square import plant as plant_nsdm  # noqa: E402

FIXTURE = Path(__file__).resolve().parents[1] / "fixtures" / "c-stress-new-violation" / "README.md"


# --- sources and configs --------------------------------------------------------------------

def test_every_cell_at_least_copies_times():
    cells = SS["block"]["cells"]
    assert CFG["copies"] >= 4
    for c in flow.library_cells(SPEC):
        assert cells.count(c) >= CFG["copies"], c


def test_committed_sources_are_generated():
    assert flow.verilog_path(SS).read_text() == flow.verilog_text(SS)
    assert flow.design_files(SS)["sdc"].read_text() == flow.sdc_text(SS)
    t = stress.twin_paths(SPEC)
    assert t["verilog"].read_text() == stress.twin_verilog_text(SPEC)
    assert t["sdc"].read_text() == stress.twin_sdc_text(SPEC)
    flow.check_sources(SS)


def test_twin_replaces_each_c_element_with_fed_back_maj3():
    inst = flow.netlist_instances(stress.twin_verilog_text(SPEC))
    cs = [i for i in inst if i.startswith("c_")]
    assert len(cs) == len(SS["block"]["cells"])
    assert {inst[i] for i in cs} == {CFG["twin_cell"]}
    text = stress.twin_verilog_text(SPEC)
    for k in range(1, len(cs) + 1):
        assert f" c_{k} (" in text and f".C(c{k}), .X(c{k}))" in text


def test_committed_configs_are_at_the_platform_defaults():
    assert stress.config_problems(flow.design_files(SS)["config"], SPEC) == []
    assert stress.config_problems(stress.twin_paths(SPEC)["config"], SPEC) == []


@pytest.mark.parametrize("line", ["export PLACE_DENSITY = 0.30",
                                  "export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2",
                                  "export MIN_ROUTING_LAYER = met2",
                                  "export DETAILED_ROUTE_END_ITERATION = 5"])
def test_config_off_the_defaults_fails(line, tmp_path):
    p = tmp_path / "config.mk"
    p.write_text(flow.design_files(SS)["config"].read_text() + line + "\n")
    bad = stress.config_problems(p, SPEC)
    assert len(bad) == 1 and line.split()[1] in bad[0]


def test_config_under_the_utilization_floor_fails(tmp_path):
    p = tmp_path / "config.mk"
    text = flow.design_files(SS)["config"].read_text()
    p.write_text(text.replace("CORE_UTILIZATION = 40",
                              f"CORE_UTILIZATION = {CFG['core_utilization_min'] - 1}"))
    assert any("core_utilization_min" in m for m in stress.config_problems(p, SPEC))
    p.write_text(text.replace("export CORE_UTILIZATION = 40\n", ""))
    assert any("no numeric CORE_UTILIZATION" in m for m in stress.config_problems(p, SPEC))


def test_main_block_config_sets_no_spreading():
    v = stress.config_vars(flow.CONFIG_MK)
    for k in ("PLACE_DENSITY", "CELL_PAD_IN_SITES_GLOBAL_PLACEMENT",
              "CELL_PAD_IN_SITES_DETAIL_PLACEMENT", "MIN_ROUTING_LAYER"):
        assert k not in v, k


# --- readers of the flow's figures (lines written here in the flow's formats) ----------------

def test_figure_readers():
    assert stress.parse_design_area("Design area 437 um^2 46% utilization.\n") == 437
    assert stress.parse_wirelength("Total wire length = 10 um.\nTotal wire length = 394 um.\n") == 394
    wall, cpu = stress.parse_elapsed("Elapsed time: 0:06.89[h:]min:sec. CPU time: user 10.77 "
                                     "sys 0.49 (163%). Peak memory: 578596KB.\n")
    assert wall == pytest.approx(6.89) and cpu == pytest.approx(11.26)
    wall, _ = stress.parse_elapsed("Elapsed time: 1:02:03.5[h:]min:sec. CPU time: user 1 sys 0 (1%).\n")
    assert wall == pytest.approx(3723.5)
    assert stress.violation_nets((CASES / "route_drc_two.rpt").read_text()) == ["c1", "n2", "c2", "VDD"]


@pytest.mark.parametrize("fn,text", [
    (stress.parse_design_area, "Design area 437 um2 46% utilization.\n"),
    (stress.parse_wirelength, "Total wire length: 394 um\n"),
    (stress.parse_elapsed, "Elapsed time: 6.89 s\n"),
    (stress.parse_design_area, ""),
])
def test_figure_readers_on_garbled_lines_fail(fn, text):
    with pytest.raises(ToolError):
        fn(text)


# --- issue 35, input B: the judgement of a deck result against the listed miss ---------------

FILL = "sky130_fd_sc_hd__fill_1"
ROW_UM, SITE_UM = 2.72, 0.46
MEET = (SITE_UM, ROW_UM)        # where the two fill cells' hvtp meet in diagonal_gds
MIN_RULES = SPEC["klayout_drc"]["min_rules_run"]


@pytest.fixture(scope="module")
def diagonal_gds(tmp_path_factory):
    """A made-up layout of the stress block's name: the kit's fill_1 (copied from the kit's GDS
    at test time) in a row, and again one site to the right in the row above, mirrored to share
    its VPWR, so that their hvtp meet corner to corner at MEET and nowhere else."""
    import klayout.db as kdb
    src = kdb.Layout()
    src.read(str(kit_gds_path(SPEC)))
    ly = kdb.Layout()
    ly.dbu = src.dbu
    fill = ly.create_cell(FILL)
    fill.copy_tree(src.cell(FILL))
    top = ly.create_cell(DESIGN)
    top.insert(kdb.DCellInstArray(fill.cell_index(), kdb.DTrans(kdb.DTrans.R0, 0.0, 0.0)))
    top.insert(kdb.DCellInstArray(fill.cell_index(), kdb.DTrans(kdb.DTrans.M0, SITE_UM, 2 * ROW_UM)))
    out = tmp_path_factory.mktemp("listed") / "diagonal.gds"
    ly.write(str(out))
    return out


def deck_result(gds, counts: dict, at=MEET, elsewhere=(5.0, 5.0), cell=DESIGN) -> dict:
    """A made-up kit-deck result on `gds`: for each rule, that many items, each a box around
    `at` for the listed rules and around `elsewhere` for any other, in `cell`."""
    items = []
    for rule, n in counts.items():
        x, y = at if rule in KIT_HVTP_DIAGONAL["per_point"] else elsewhere
        items += [{"category": rule, "cell": cell, "multiplicity": 1,
                   "bbox_um": (x - 0.38, y, x + 0.38, y)}] * n
    cats = list(counts) + [f"rule{i}" for i in range(MIN_RULES)]
    return {"top_cell": DESIGN, "categories": cats, "descriptions": {}, "rules_run": len(cats),
            "items": items, "violations": {r: n for r, n in counts.items() if n},
            "total": sum(counts.values()), "gds": str(gds), "top": DESIGN}


LISTED_COUNTS = dict(KIT_HVTP_DIAGONAL["per_point"])


def test_listed_entries_name_the_rule_table_and_an_unmet_row():
    from dicelo.layout.rules import load_rules
    from dicelo.unmet import NOT_BUILT
    rules = load_rules()
    assert set(LISTED_COUNTS) == {rules["hvtp_width"].rule, rules["hvtp_spacing"].rule}
    for entry in LISTED.values():
        assert any(what.startswith(entry["row"]) for _, what, _ in NOT_BUILT), entry["row"]
        assert entry["kit_library"] == SPEC["library"]["kit_library"]


def test_case_input_b_the_listed_miss_alone_stays_listed(diagonal_gds):
    assert kd.pinch_points(diagonal_gds, DESIGN, KIT_HVTP_DIAGONAL["kit_library"],
                           KIT_HVTP_DIAGONAL["layer"]) == [pytest.approx(MEET)]
    assert kd.listed_miss_problems(deck_result(diagonal_gds, LISTED_COUNTS), KIT_HVTP_DIAGONAL,
                                   SPEC) == []


def test_case_input_b_a_new_rule_beside_the_listed_miss_fails(diagonal_gds):
    """The case's input B: hvtp.1: 2, hvtp.2: 2, nsdm.2: 2 against the listed miss."""
    res = deck_result(diagonal_gds, {**LISTED_COUNTS, "nsdm.2": 2})
    problems = kd.listed_miss_problems(res, KIT_HVTP_DIAGONAL, SPEC)
    assert len(problems) == 1 and problems[0].startswith("nsdm.2: 2 item(s)"), problems
    with pytest.raises(AssertionError, match="nsdm.2"):
        expect_listed(problems, "input B")


@pytest.mark.parametrize("rule", sorted(LISTED_COUNTS))
@pytest.mark.parametrize("step", [1, -1])
def test_one_item_more_or_fewer_of_a_listed_rule_fails(diagonal_gds, rule, step):
    counts = dict(LISTED_COUNTS, **{rule: LISTED_COUNTS[rule] + step})
    problems = kd.listed_miss_problems(deck_result(diagonal_gds, counts), KIT_HVTP_DIAGONAL, SPEC)
    assert any(p.startswith(f"{rule}: {counts[rule]} item(s)") for p in problems), problems


@pytest.mark.parametrize("rule", sorted(LISTED_COUNTS))
def test_a_listed_rule_one_site_from_the_point_fails(diagonal_gds, rule):
    """One item of one listed rule moved a site away (its box then holds no meeting point);
    the other items stay at the point."""
    res = deck_result(diagonal_gds, LISTED_COUNTS)
    i = next(k for k, it in enumerate(res["items"]) if it["category"] == rule)
    x, y = MEET[0] + SITE_UM + 0.38 + 0.01, MEET[1]
    res["items"][i] = dict(res["items"][i], bbox_um=(x - 0.38, y, x + 0.38, y))
    problems = kd.listed_miss_problems(res, KIT_HVTP_DIAGONAL, SPEC)
    assert len(problems) == 1 and problems[0].startswith(f"{rule} item at"), problems


@pytest.mark.parametrize("side", [1, -1])
def test_an_item_just_past_the_point_tolerance_fails(diagonal_gds, side):
    """[klayout_drc] listed_point_tol_um: an item whose box ends that far short of the point
    (left of it, or right of it) holds it; one database unit further it does not."""
    tol = SPEC["klayout_drc"]["listed_point_tol_um"]
    res = deck_result(diagonal_gds, LISTED_COUNTS)
    x, y = MEET

    def edge_at(d):
        ex = x - side * d           # the box's near edge, d short of the point
        return (ex - 0.38, y, ex, y) if side == 1 else (ex, y, ex + 0.38, y)
    res["items"][0] = dict(res["items"][0], bbox_um=edge_at(tol))
    assert kd.listed_miss_problems(res, KIT_HVTP_DIAGONAL, SPEC) == []
    res["items"][0] = dict(res["items"][0], bbox_um=edge_at(tol + 0.001))
    problems = kd.listed_miss_problems(res, KIT_HVTP_DIAGONAL, SPEC)
    assert len(problems) == 1 and "holds no point" in problems[0], problems


def test_an_item_in_a_kit_cells_own_coordinates(diagonal_gds):
    """The deck reports some items in a kit cell's own coordinates: such an item stands at the
    point when one of the cell's placements in the top carries it there (fill_1's top-right
    corner, under the lower fill in R0), and fails one site away, or in a cell not placed."""
    res = deck_result(diagonal_gds, LISTED_COUNTS)
    res["items"][0] = dict(res["items"][0], cell=FILL, bbox_um=(SITE_UM, 2.0, SITE_UM, ROW_UM))
    assert kd.listed_miss_problems(res, KIT_HVTP_DIAGONAL, SPEC) == []
    res["items"][0] = dict(res["items"][0], bbox_um=(0.0, 2.0, 0.0, ROW_UM - 0.5))
    problems = kd.listed_miss_problems(res, KIT_HVTP_DIAGONAL, SPEC)
    assert len(problems) == 1 and f"in cell '{FILL}'" in problems[0], problems
    res["items"][0] = dict(res["items"][0], cell="sky130_fd_sc_hd__inv_1",
                           bbox_um=(SITE_UM, 2.0, SITE_UM, ROW_UM))
    problems = kd.listed_miss_problems(res, KIT_HVTP_DIAGONAL, SPEC)
    assert len(problems) == 1 and "under any of its 0 placement(s)" in problems[0], problems


def test_a_clean_result_is_not_the_listed_miss(diagonal_gds):
    res = deck_result(diagonal_gds, {})
    problems = kd.listed_miss_problems(res, KIT_HVTP_DIAGONAL, SPEC)
    assert len(problems) == len(LISTED_COUNTS), problems


def test_a_layout_without_a_meeting_point_is_not_the_listed_miss(tmp_path, diagonal_gds):
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(diagonal_gds))
    inst = list(ly.cell(DESIGN).each_inst())[1]
    inst.transform(kdb.DTrans(2 * SITE_UM, 0.0))        # the upper fill two sites further
    out = tmp_path / "apart.gds"
    ly.write(str(out))
    problems = kd.listed_miss_problems(deck_result(out, LISTED_COUNTS), KIT_HVTP_DIAGONAL, SPEC)
    assert any(p.startswith("no point where") for p in problems), problems


@pytest.mark.parametrize("damage", ["items", "gds", "rules_run", "violations", "total"])
def test_a_garbled_or_missing_deck_result_fails(diagonal_gds, damage):
    res = deck_result(diagonal_gds, LISTED_COUNTS)
    if damage == "items":
        del res["items"]
    elif damage == "gds":
        res["gds"] = str(diagonal_gds.parent / "missing.gds")
    elif damage == "rules_run":
        res["rules_run"] = MIN_RULES - 1
    elif damage == "violations":
        del res["violations"]
    else:
        res["total"] += 1
    with pytest.raises(ToolError):
        kd.listed_miss_problems(res, KIT_HVTP_DIAGONAL, SPEC)


def test_a_listed_entry_without_its_layer_fails(diagonal_gds):
    entry = {k: v for k, v in KIT_HVTP_DIAGONAL.items() if k != "layer"}
    with pytest.raises(ToolError, match="layer"):
        kd.listed_miss_problems(deck_result(diagonal_gds, LISTED_COUNTS), entry, SPEC)


def test_the_gate_judge_raises_listed_miss_only_for_the_listed_miss():
    so = {"gates": {}, "misses": {"klayout_drc": "m"}, "listed": {"klayout_drc": []}}
    with pytest.raises(ListedMiss):
        judge_gate(so, "klayout_drc")
    so["listed"]["klayout_drc"] = ["nsdm.2: 2 item(s), a rule the listed miss does not hold"]
    with pytest.raises(AssertionError, match="nsdm.2"):
        judge_gate(so, "klayout_drc")
    assert stress.new_faults(so) == ["klayout_drc"]
    with pytest.raises(AssertionError):
        judge_gate({"gates": {}, "misses": {"lvs": "m"}, "listed": {}}, "lvs")
    judge_gate({"gates": {"lvs": {}}, "misses": {}, "listed": {}}, "lvs")


# --- the stress block routed -----------------------------------------------------------------

@pytest.fixture(scope="module")
def stressed(tmp_path_factory):
    return stress.run_stress(2, tmp_path_factory.mktemp("stress"), SPEC)


@pytest.mark.xdist_group("stress_run")
def test_stress_block_routes_within_limits(stressed):
    s = stressed["stress"]
    assert stress.judge(s, SS) == [], (s["route_drc"], s["violation_nets"])
    assert s["route_drc"] == 0 and s["unrouted_nets"] == 0


@pytest.mark.xdist_group("stress_run")
def test_twin_routed_and_figures_read(stressed):
    for k in ("stress", "twin"):
        f = stressed[k]
        for key in ("area_um2", "wirelength_um", "route_drc", "route_wall_s", "route_cpu_s"):
            assert f[key] is not None and f[key] >= 0, (k, key)
        assert f["area_um2"] > 0 and f["wirelength_um"] > 0


def _gate(g):
    entry = listed_miss(DESIGN, g)
    if entry is not None:
        return pytest.param(g, marks=listed(
            f"listed miss (dicelo.listed; the unmet row '{entry['row']}', issue 27): the kit "
            f"deck's {', '.join(f'{r}: {n}' for r, n in entry['per_point'].items())} at each "
            f"point where two kit cells' hvtp meet corner to corner beside ours, nothing else"))
    return g


def judge_gate(so: dict, gate: str) -> None:
    """A gate of the stress block's sign-off: passes, or is exactly its listed miss (raises
    ListedMiss), or fails naming how it differs."""
    if gate in so["gates"]:
        return
    if gate in so["listed"]:
        expect_listed(so["listed"][gate], f"stress block {gate}: {so['misses'][gate]}")
    raise AssertionError(so["misses"].get(gate))


@pytest.mark.xdist_group("stress_run")
@pytest.mark.parametrize("gate", [_gate(g) for g in ("cells", "magic_drc", "klayout_drc", "lvs")])
def test_stress_block_signoff(stressed, gate):
    so = stressed.get("signoff")
    assert so is not None, stressed["misses"]
    judge_gate(so, gate)


@pytest.mark.xdist_group("stress_run")
def test_case_input_a_new_violation_beside_the_listed_miss_fails(stressed, tmp_path):
    """Input A: the stress block as routed here, one nsdm square planted in a COPY of its
    merged GDS (tests/cases/block/plant_nsdm_square.py), its sign-off run on the copy: the
    kit deck's gate is then no longer the listed miss and fails naming nsdm.2; Magic DRC and
    LVS pass as before."""
    assert "nsdm.2" in FIXTURE.read_text()
    wh = tmp_path / "work_home"
    shutil.copytree(stressed["stress"]["work_home"], wh, symlinks=True)
    gds = flow.check_flow_outputs(wh, SS)["gds"]
    src = tmp_path / "unplanted.gds"
    shutil.copy(gds, src)
    plant_nsdm(src, gds, DESIGN)
    assert plant_nsdm.__module__ == "plant_nsdm_square"
    so = stress.signoff_stress(wh, tmp_path / "signoff", SPEC)
    assert "klayout_drc" in so["misses"] and so["listed"]["klayout_drc"], so
    assert any(p.startswith("nsdm.2:") for p in so["listed"]["klayout_drc"]), so["listed"]
    assert stress.new_faults(so) == ["klayout_drc"], so["misses"]
    assert set(so["gates"]) == {"cells", "magic_drc", "lvs"}, so["misses"]
    with pytest.raises(AssertionError, match="nsdm.2"):
        judge_gate(so, "klayout_drc")
    line = [m for m in stress.signoff_miss_lines(so) if "klayout_drc" in m]
    assert len(line) == 1 and "NOT the listed miss" in line[0] and "nsdm.2" in line[0]
