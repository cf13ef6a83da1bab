"""The dense stress block (dicelo.block.stress, issue 16): its generated sources, its configs
at the platform's defaults, the readers of the flow's figures, and the stress block and its
maj3_1 twin routed once here (a module fixture, one xdist group) and judged: the route
against [block]'s limits, then the block's DRC and LVS gates on its merged GDS.

Cost: both flows and the stress block's DRC and LVS took 101 s CPU and 94 s wall on 2 cores
in the run of `make stress` of 2026-12-18 06:55-06:57 UTC (branch access16, taskset -c 6,7;
reports/stress.md), within the 3 minutes of CPU that keep it in the tests.

A gate the stress block misses today stays here as a strict expected failure (a pass fails
the test until the entry goes) and on the unmet list (dicelo/unmet.py)."""
from pathlib import Path

import pytest

from dicelo.block import flow
from dicelo.block import stress
from dicelo.spec import load_spec
from dicelo.tools import ToolError

SPEC = load_spec()
SS = stress.stress_spec(SPEC)
CFG = SPEC["block_stress"]
CASES = Path(__file__).resolve().parents[1] / "cases" / "block"

# Sign-off gates the stress block misses today (unmet list, same wording).
KNOWN_SIGNOFF_MISSES = {
    "klayout_drc": "listed miss on the unmet list (issue 27): kit deck hvtp.1 and hvtp.2 (2 items "
                   "each) at (7.82, 10.88) um, where our cells in the two rows sharing VPWR (c2r_1 "
                   "below, c2s_1 and c2w_1 above) leave two kit fill cells' hvtp meeting corner to "
                   "corner: ours draw no hvtp, every kit cell draws it across its width (run of "
                   "2026-12-18 10:31 UTC, branch fix27)",
}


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
    if g in KNOWN_SIGNOFF_MISSES:
        return pytest.param(g, marks=pytest.mark.xfail(strict=True, reason=KNOWN_SIGNOFF_MISSES[g]))
    return g


@pytest.mark.xdist_group("stress_run")
@pytest.mark.parametrize("gate", [_gate(g) for g in ("cells", "magic_drc", "klayout_drc", "lvs")])
def test_stress_block_signoff(stressed, gate):
    so = stressed.get("signoff")
    assert so is not None, stressed["misses"]
    assert gate in so["gates"], so["misses"].get(gate)
