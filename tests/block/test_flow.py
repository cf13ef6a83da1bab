"""The routed block: the flow's postconditions (dicelo.block.flow) and the block's sign-off
(dicelo.block.block_signoff), first on made-up inputs in tests/cases/block/ and GDS files
written here, then on the build's flow run and sign-off (build/block/flow and
build/block/signoff, the build's block step on the same inputs): the module fixtures load
them with dicelo.block.flow.load_block and dicelo.block.block_signoff.load_signoff, which fail (never
skip) when the build left no record or its record's key over the inputs differs from the
current inputs, and judge the flow's outputs, Magic's DRC log, the KLayout report and the
STA log again. Before, the fixtures ran the flow and the sign-off again on the same inputs
(139 s in the 8-core build of 7ae667f). The planted cases below each run their own tools on
their own damaged copy.

Damaged inputs are copies made by the functions marked 'Deliberate test damage' below."""
from pathlib import Path

import pytest

from dicelo.block import block_signoff as bs
from dicelo.block import flow
from dicelo import paths
from dicelo.spec import load_spec
from dicelo.tools import ToolError

SPEC = load_spec()
CASES = Path(__file__).resolve().parents[1] / "cases" / "block"
C2S = "dicelo_hd__c2s_1"                 # the C-element of the made-up pg_netlist.v
MASTERS = flow.instance_masters(SPEC)    # instance -> master of the source netlist
LIM = SPEC["block"]


# --- the router's reports ----------------------------------------------------------------------

# Lines in the form of the detailed router's and the antenna checker's log, written here:
# the last iteration clean and no antenna violation, then the last iteration with one
# violation and two antenna violations.
ROUTE_OK = """\
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
"""

ROUTE_BAD = """\
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 1.
[INFO DRT-0198] Complete detail routing.
[INFO ANT-0002] Found 2 net violations.
[INFO ANT-0001] Found 2 pin violations.
"""



def test_route_drc_report_counts_violations():
    assert flow.parse_route_drc_report((CASES / "route_drc_two.rpt").read_text()) == 2
    assert flow.parse_route_drc_report("") == 0
    assert flow.parse_route_drc_report("\n\n") == 0


def test_route_drc_report_garbled_fails():
    with pytest.raises(ToolError, match="unparsed"):
        flow.parse_route_drc_report("something the router never writes\n")


def test_route_log_takes_the_last_iteration():
    assert flow.parse_route_log(ROUTE_OK) == 0
    assert flow.parse_route_log(ROUTE_BAD) == 1


def test_route_log_without_counts_or_completion_fails():
    text = ROUTE_OK
    with pytest.raises(ToolError, match="DRT-0199"):
        flow.parse_route_log("\n".join(l for l in text.splitlines() if "DRT-0199" not in l))
    with pytest.raises(ToolError, match="did not complete"):
        flow.parse_route_log("\n".join(l for l in text.splitlines() if "DRT-0198" not in l))


def test_antenna_count():
    assert flow.parse_antenna_log(ROUTE_OK) == 0
    assert flow.parse_antenna_log(ROUTE_BAD) == 2
    with pytest.raises(ToolError, match="ANT-0002"):
        flow.parse_antenna_log("[INFO DRT-0198] Complete detail routing.\n")


# The flow's two judged values, each on unequal inputs in both orders.

ROUTE_TWO = """\
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 2.
[INFO DRT-0198] Complete detail routing.
[INFO ANT-0002] Found 0 net violations.
"""


def test_route_drc_count_is_the_greater_of_report_and_log_in_both_orders():
    two = (CASES / "route_drc_two.rpt").read_text()
    one = "\n".join(two.splitlines()[:3]) + "\n"          # the report's first violation only
    assert flow.parse_route_drc_report(one) == 1
    assert flow.parse_route_log(ROUTE_BAD) == 1 and flow.parse_route_log(ROUTE_TWO) == 2
    assert flow.route_drc_count(two, ROUTE_BAD) == 2       # report 2, log 1
    assert flow.route_drc_count(one, ROUTE_TWO) == 2       # report 1, log 2


ANT_THEN = "[INFO DRT-0198] Complete detail routing.\n[INFO ANT-0002] Found {} net violations.\n" \
           "[INFO ANT-0001] Found {} pin violations.\n"


def test_antenna_count_is_the_last_check_in_both_orders():
    # two checks in one log (as when the flow repairs antennas and checks again)
    assert flow.parse_antenna_log(ANT_THEN.format(3, 3) + ANT_THEN.format(1, 1)) == 1
    assert flow.parse_antenna_log(ANT_THEN.format(1, 1) + ANT_THEN.format(3, 3)) == 3


def test_unrouted_count():
    assert flow.parse_unrouted(ROUTE_OK) == 0
    assert flow.parse_unrouted("[ERROR] Design has unrouted nets.\n") == 1


@pytest.mark.parametrize("key,limit_key", list(flow.ROUTE_LIMITS.items()))
def test_route_limits_inside_and_past(key, limit_key):
    base = {k: LIM[lk] for k, lk in flow.ROUTE_LIMITS.items()}      # all just inside
    assert flow.judge_route(base, SPEC) == []
    past = dict(base, **{key: LIM[limit_key] + 1})                   # one just past
    bad = flow.judge_route(past, SPEC)
    assert len(bad) == 1 and bad[0].startswith(key)


def test_route_count_missing_fails():
    counts = {k: 0 for k in flow.ROUTE_LIMITS}
    del counts["antenna_violations"]
    assert flow.judge_route(counts, SPEC) == ["antenna_violations: not counted"]


def _stand_in_flow_home(tmp_path: Path, seconds: float) -> Path:
    """A stand-in for $FLOW_HOME whose Makefile's `finish` only sleeps (written here, not
    the flow): it times the flow call's time-out without running the flow."""
    home = tmp_path / "stand_in_flow"
    home.mkdir()
    (home / "Makefile").write_text(f"finish:\n\tsleep {seconds}\n")
    return home


def test_flow_timeout_from_spec(tmp_path, monkeypatch):
    spec = dict(SPEC, block=dict(LIM))
    monkeypatch.setenv("FLOW_HOME", str(_stand_in_flow_home(tmp_path, 1)))
    spec["block"]["flow_timeout_s"] = 0.3                     # shorter than the call: fails
    with pytest.raises(ToolError, match="timed out after 0.3 s"):
        flow.make_flow(1, tmp_path / "w1", spec)
    spec["block"]["flow_timeout_s"] = 30                      # longer: the call returns
    flow.make_flow(1, tmp_path / "w2", spec)


def test_write_pg_verilog_timeout_from_spec(tmp_path):
    # `openroad -exit` on an empty script took 0.68 s (2026-12-17, this machine)
    spec = dict(SPEC, block=dict(LIM, openroad_timeout_s=0.05))
    odb = tmp_path / "stand_in.odb"
    odb.write_text("stand-in: the run is stopped by its time-out\n")
    with pytest.raises(ToolError, match="timed out"):
        bs.write_pg_verilog(odb, tmp_path, spec)


def test_flow_outputs_missing_fail(tmp_path):
    with pytest.raises(ToolError, match="missing or empty final GDS"):
        flow.check_flow_outputs(tmp_path, SPEC)


def _stand_in_outputs(tmp_path: Path, report: str, route_log: str) -> Path:
    """A WORK_HOME whose products are stand-ins written here (not flow output): every file
    check_flow_outputs requires, the route log `route_log` and the DRC report `report`."""
    d = flow.flow_dirs(tmp_path, SPEC)
    for k in ("results", "logs", "reports"):
        d[k].mkdir(parents=True)
    for f in ("6_final.gds", "6_final.odb", "6_final.v", "6_final.def", "6_final.sdc"):
        (d["results"] / f).write_text("stand-in\n")
    (d["logs"] / "6_report.log").write_text("stand-in\n")
    (d["logs"] / "5_2_route.log").write_text(route_log)
    (d["reports"] / "5_route_drc.rpt").write_text(report)
    return tmp_path


@pytest.mark.parametrize("case,match", [("route_drc_one.rpt", "route_drc = 1 > route_drc_max = 0"),
                                        ("route_drc_garbled.rpt", "unparsed line")])
def test_route_check_fails_a_planted_route_report(case, match, tmp_path):
    """The route check of a run folder (check_flow_outputs) on a clean route log and a planted
    DRC report: one violation fails against [block] route_drc_max, a garbled report fails as
    unparsed."""
    assert LIM["route_drc_max"] == 0
    wh = _stand_in_outputs(tmp_path, (CASES / case).read_text(), ROUTE_OK)
    with pytest.raises(ToolError, match=match):
        flow.check_flow_outputs(wh, SPEC)


# --- the cells kept through the flow --------------------------------------------------------------

def _source_instances() -> dict:
    return flow.netlist_instances(flow.verilog_path(SPEC).read_text())


def test_source_netlist_keeps_its_cells():
    inst = _source_instances()
    flow.check_kept(inst, SPEC)
    assert inst == MASTERS
    assert [inst[i] for i in flow.c_instances(SPEC)] == LIM["cells"]


def test_swapped_c_element_fails():
    inst = _source_instances()
    inst["c_2"] = "sky130_fd_sc_hd__maj3_1"      # as if the flow had swapped one instance
    with pytest.raises(ToolError, match="c_2"):
        flow.check_kept(inst, SPEC)


@pytest.mark.parametrize("inst", flow.c_instances(SPEC))
def test_c_element_swapped_for_another_of_ours_fails(inst):
    # as if the flow had swapped one stage for another cell of the library
    got = _source_instances()
    other = next(m for m in LIM["cells"] if m != got[inst])
    got[inst] = other
    with pytest.raises(ToolError, match=f"{inst}: want {MASTERS[inst]}, found {other}"):
        flow.check_kept(got, SPEC)


def test_routed_netlist_without_one_library_cell_fails():
    # the stage of the asymmetric cell given the symmetric one: that cell is in no stage
    got = _source_instances()
    inst = next(i for i, m in got.items() if m == "dicelo_hd__c2bp_1")
    got[inst] = "dicelo_hd__c2v_1"
    with pytest.raises(ToolError, match=r"does not use the library's \['dicelo_hd__c2bp_1'\]"):
        flow.check_kept(got, SPEC)


def test_resized_inverter_or_lost_instance_fails():
    inst = _source_instances()
    inst["i_3"] = "sky130_fd_sc_hd__inv_2"
    with pytest.raises(ToolError, match="i_3"):
        flow.check_kept(inst, SPEC)
    inst = _source_instances()
    del inst["c_1"]
    with pytest.raises(ToolError, match="c_1"):
        flow.check_kept(inst, SPEC)


def test_extra_c_element_fails():
    inst = _source_instances()
    inst["c_9"] = LIM["cells"][-1]
    with pytest.raises(ToolError, match="c_9"):
        flow.check_kept(inst, SPEC)


# --- the reference netlist for LVS -------------------------------------------------------------

PORTS = {
    C2S: ["A", "B", "Y", "VPWR", "VGND", "VPB", "VNB"],
    "sky130_fd_sc_hd__inv_1": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
    "sky130_fd_sc_hd__tapvpwrvgnd_1": ["VGND", "VPWR"],
    "sky130_fd_sc_hd__conb_1": ["HI", "LO", "VGND", "VNB", "VPB", "VPWR"],
}


def test_subckt_ports_read_from_spice_text():
    text = ".SUBCKT a X Y\n+ Z W\n.ends\n.subckt b P Q m=1\n.ends\n"
    assert bs.subckt_ports(text) == {"a": ["X", "Y", "Z", "W"], "b": ["P", "Q"]}


def test_structural_verilog_to_spice():
    nl = bs.parse_structural_verilog((CASES / "pg_netlist.v").read_text())
    assert nl["name"] == "dicelo_muller3"
    assert nl["ports"] == ["ain", "aout", "rin", "rout", "VSS", "VDD"]
    assert [i[1] for i in nl["instances"]] == ["TAP_0", "c_1", "i_2", "tie"]
    sp = bs.verilog_to_spice(nl, PORTS, [])
    lines = sp.splitlines()
    assert ".subckt dicelo_muller3 ain aout rin rout VSS VDD" in lines
    assert f"Xc_1 rin n[2] aout VDD VSS VDD VSS {C2S}" in lines
    assert "Xi_2 c2 VSS VSS VDD VDD n[2] sky130_fd_sc_hd__inv_1" in lines
    assert "XTAP_0 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1" in lines
    # an open pin gets a net of its own
    assert "Xtie tie__open_HI c2 VSS VSS VDD VDD sky130_fd_sc_hd__conb_1" in lines


def test_reference_with_unknown_cell_fails():
    nl = bs.parse_structural_verilog((CASES / "pg_netlist.v").read_text())
    ports = {k: v for k, v in PORTS.items() if k != C2S}
    with pytest.raises(ToolError, match="no .subckt"):
        bs.verilog_to_spice(nl, ports, [])


def test_reference_with_pin_the_subckt_lacks_fails():
    nl = bs.parse_structural_verilog((CASES / "pg_netlist.v").read_text())
    ports = dict(PORTS, **{C2S: ["A", "Y", "VPWR", "VGND", "VPB", "VNB"]})
    with pytest.raises(ToolError, match="lacks"):
        bs.verilog_to_spice(nl, ports, [])


def test_garbled_netlist_fails():
    text = (CASES / "pg_netlist.v").read_text()
    with pytest.raises(ToolError, match="unparsed"):
        bs.parse_structural_verilog(text.replace(" wire c2;", " assign c2 = rin;"))
    with pytest.raises(ToolError, match="modules"):
        bs.parse_structural_verilog(text.replace("endmodule", ""))
    with pytest.raises(ToolError, match="bus"):
        bs.parse_structural_verilog(text.replace(" wire c2;", " wire [1:0] c2;"))


def test_real_schematic_and_kit_spice_have_the_block_cells():
    ports = bs.subckt_ports(bs.kit_spice(SPEC).read_text(errors="replace"))
    lib = flow.library_cells(SPEC)
    for n in flow.block_cell_names(SPEC):
        ports.update(bs.subckt_ports(lib[n].schematic.read_text()))
        assert ports[n] == lib[n].ports
    for c in (LIM["inverter"], SPEC["library"]["tap_cell"]):
        assert c in ports


def test_reference_includes_every_block_cell(tmp_path):
    ref = bs.reference_spice(CASES / "pg_netlist.v", tmp_path, SPEC)
    inc = [ln.split(None, 1)[1] for ln in ref.read_text().splitlines() if ln.startswith(".include")]
    lib = flow.library_cells(SPEC)
    assert inc == [str(bs.kit_spice(SPEC).resolve())] + \
        [str(lib[n].schematic.resolve()) for n in flow.block_cell_names(SPEC)]


def test_reference_takes_the_layout_port_order(tmp_path):
    nl_path = CASES / "pg_netlist.v"
    order = ["VDD", "VSS", "ain", "aout", "rin", "rout"]
    ref = bs.reference_spice(nl_path, tmp_path, SPEC, port_order=order)
    assert f".subckt dicelo_muller3 {' '.join(order)}" in ref.read_text().splitlines()
    with pytest.raises(ToolError, match="ports differ"):
        bs.reference_spice(nl_path, tmp_path, SPEC, port_order=order[:-1] + ["other"])


# --- the block cells in the merged GDS ---------------------------------------------------------

def _write_gds(path: Path, cells: dict[str, list[tuple[int, int, tuple]]], top: str | None = None):
    """A GDS written here (not tool output): each cell with boxes (layer, datatype,
    (l, b, r, t) in nm); with `top`, a top cell holding one instance of each."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.dbu = 0.001
    made = {}
    for name, boxes in cells.items():
        c = ly.create_cell(name)
        for layer, dt, box in boxes:
            c.shapes(ly.layer(layer, dt)).insert(kdb.Box(*box))
        made[name] = c
    if top:
        t = ly.create_cell(top)
        for k, c in enumerate(made.values()):
            t.insert(kdb.CellInstArray(c.cell_index(), kdb.Trans(10000 * k, 0)))
    ly.write(str(path))
    return path


CELL_A = [(68, 20, (0, 0, 1000, 500)), (67, 20, (0, 0, 300, 300)), (67, 20, (500, 0, 800, 300))]
CELL_B = [(68, 20, (0, 0, 700, 500)), (66, 20, (100, 100, 200, 200))]


def test_merged_gds_with_every_cell_passes_and_one_cell_off_fails(tmp_path):
    own = {"cell_a": _write_gds(tmp_path / "a.gds", {"cell_a": CELL_A}),
           "cell_b": _write_gds(tmp_path / "b.gds", {"cell_b": CELL_B})}
    good = _write_gds(tmp_path / "merged.gds", {"cell_a": CELL_A, "cell_b": CELL_B}, top="blk")
    assert bs.merged_gds_problems(good, own) == []
    # Deliberate test damage: cell_b in the merged GDS lacks one shape (cell_a whole)
    short = _write_gds(tmp_path / "short.gds", {"cell_a": CELL_A, "cell_b": CELL_B[:1]}, top="blk")
    bad = bs.merged_gds_problems(short, own)
    assert len(bad) == 1 and bad[0].startswith("merged GDS cell cell_b differs"), bad
    # ... cell_a missing from the merged GDS (cell_b whole)
    gone = _write_gds(tmp_path / "gone.gds", {"cell_b": CELL_B}, top="blk")
    assert bs.merged_gds_problems(gone, own) == ["merged GDS has no cell cell_a"]
    # ... cell_a in the merged GDS as an empty abstract
    empty = _write_gds(tmp_path / "empty.gds", {"cell_a": [], "cell_b": CELL_B}, top="blk")
    assert bs.merged_gds_problems(empty, own) == ["merged GDS cell cell_a has no shapes"]


def test_merged_gds_check_on_a_missing_file_fails(tmp_path):
    own = {"cell_a": _write_gds(tmp_path / "a.gds", {"cell_a": CELL_A})}
    with pytest.raises(ToolError, match="missing or empty GDS"):
        bs.merged_gds_problems(tmp_path / "absent.gds", own)
    with pytest.raises(ToolError, match="missing or empty GDS"):
        bs.merged_gds_problems(own["cell_a"], {"cell_a": tmp_path / "absent.gds"})


# --- Magic DRC limit ------------------------------------------------------------------------------

def test_magic_drc_limit_inside_and_past():
    n = LIM["magic_drc_max"]
    assert bs.judge_magic_drc({"total": n, "tiles": n, "rules": {}}, SPEC) == []
    assert len(bs.judge_magic_drc({"total": n + 1, "tiles": n, "rules": {"x": 1}}, SPEC)) == 1
    assert len(bs.judge_magic_drc({"total": n, "tiles": n + 1, "rules": {}}, SPEC)) == 1


def test_magic_drc_result_without_counts_fails():
    assert bs.judge_magic_drc({"rules": {}}, SPEC)
    assert bs.judge_magic_drc(None, SPEC)


# --- the build's flow run and its sign-off -----------------------------------------------------
# The build's block step (dicelo.build.step_block) ran the flow into build/block/flow and the
# sign-off into build/block/signoff; each left a record of its key when it passed.

BUILD_FLOW = paths.BUILD / "block" / "flow"
BUILD_SIGNOFF = paths.BUILD / "block" / "signoff"


@pytest.fixture(scope="module")
def routed():
    return flow.load_block(BUILD_FLOW, SPEC)


@pytest.fixture(scope="module")
def signed(routed):
    return bs.load_signoff(BUILD_SIGNOFF, routed, SPEC)


def test_flow_record_missing_fails(tmp_path):
    with pytest.raises(ToolError, match="no record"):
        flow.load_block(tmp_path, SPEC)


def _record_with(path: Path, key: dict, label: str) -> None:
    """Deliberate test damage: a record whose key differs from `key` in `label` alone."""
    assert label in key
    flow.write_record(path, dict(key, **{label: "0" * 64}), wall_s=1.0)


def test_flow_record_of_other_inputs_fails(tmp_path):
    label = f"LEF {flow.block_cell_names(SPEC)[-1]}"
    _record_with(tmp_path / flow.FLOW_RECORD, flow.flow_key(SPEC), label)
    with pytest.raises(ToolError, match=f"other inputs than the current ones \\({label} differ"):
        flow.load_block(tmp_path, SPEC)


def test_flow_key_follows_an_input(tmp_path, monkeypatch):
    # the same Verilog copied: the same key; one character more: that entry alone differs
    before = flow.flow_key(SPEC)
    src = flow.verilog_path(SPEC)
    copy = tmp_path / src.name
    copy.write_text(src.read_text())
    monkeypatch.setattr(flow, "verilog_path", lambda spec=None: copy)
    assert flow.flow_key(SPEC) == before
    copy.write_text(src.read_text() + "\n")
    after = flow.flow_key(SPEC)
    assert [k for k in before if before[k] != after[k]] == ["verilog"]


def test_signoff_record_missing_fails(routed, tmp_path):
    with pytest.raises(ToolError, match="no record"):
        bs.load_signoff(tmp_path, routed, SPEC)


def test_signoff_record_of_other_inputs_fails(routed, tmp_path):
    _record_with(tmp_path / bs.SIGNOFF_RECORD, bs.signoff_key(routed, SPEC), "final netlist")
    with pytest.raises(ToolError, match="final netlist differ"):
        bs.load_signoff(tmp_path, routed, SPEC)


def test_signoff_key_follows_the_flow_products(routed, tmp_path):
    # the routed netlist given as a copy with one line more: that entry alone differs
    before = bs.signoff_key(routed, SPEC)
    copy = tmp_path / "6_final.v"
    copy.write_text(Path(routed["verilog"]).read_text() + "// one line more\n")
    after = bs.signoff_key(dict(routed, verilog=copy), SPEC)
    assert [k for k in before if before[k] != after[k]] == ["final netlist"]


def test_build_records_hold_the_current_inputs(routed, signed):
    # the fixtures found both records with the current key (a differing key fails there)
    assert routed["record"].is_file() and signed["record"].is_file()
    assert Path(signed["sta"]["log"]).is_relative_to(BUILD_SIGNOFF.resolve())


def test_flow_routes_the_block_clean(routed):
    for k, lk in flow.ROUTE_LIMITS.items():
        assert routed[k] <= LIM[lk]
    flow.check_kept(routed["instances"], SPEC)
    taps = [i for i, m in routed["instances"].items() if m == SPEC["library"]["tap_cell"]]
    assert routed["gds"].stat().st_size > 0 and routed["wall_s"] > 0
    assert taps == []            # 6_final.v leaves physical cells out; the GDS has them


def test_signoff_passes(signed):
    assert signed["cells"]["cells"] == flow.block_cell_names(SPEC)
    assert signed["magic_drc"]["total"] == 0 and signed["magic_drc"]["tiles"] == 0
    assert signed["klayout_drc"]["total"] == 0
    assert signed["klayout_drc"]["rules_run"] >= SPEC["klayout_drc"]["min_rules_run"]
    assert signed["lvs"]["verdict"]["match"]
    s = signed["sta"]
    assert set(s["spef"]) == set(SPEC["corners"])
    for c in SPEC["corners"]:
        assert s["corners"][c]["setup_slack_ns"] >= LIM["sta_setup_slack_min_ns"]
        assert s["corners"][c]["hold_slack_ns"] >= LIM["sta_hold_slack_min_ns"]
    # the arcs OpenSTA disables on the routed block are the SDC's cut, no more
    assert {d[:3] for d in s["disabled"]} == set(flow.loop_cut_arcs(SPEC))
    assert set(s["state_pins"]) == set(SPEC["corners"])
    assert all(set(p) == set(flow.block_cell_names(SPEC)) for p in s["state_pins"].values())
    assert signed["wall_s"] > 0


def test_routed_netlist_has_tap_cells_for_lvs(signed):
    pg = bs.parse_structural_verilog(Path(signed["lvs"]["pg_verilog"]).read_text())
    masters = [m for m, _, _ in pg["instances"]]
    assert masters.count(SPEC["library"]["tap_cell"]) > 0
    for n in set(LIM["cells"]):
        assert masters.count(n) == LIM["cells"].count(n), n


def _copy_gds(routed, tmp_path, name, edit):
    """Deliberate test damage: a copy of the routed GDS changed by `edit(layout, top)`."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(routed["gds"]))
    edit(ly, ly.cell(routed["design"]))
    out = tmp_path / f"{name}.gds"
    ly.write(str(out))
    return out


def _drop_taps(ly, top):
    """Deliberate test damage: every tap cell instance removed from the block."""
    tap = ly.cell(SPEC["library"]["tap_cell"]).cell_index()
    gone = [i for i in top.each_inst() if i.cell_index == tap]
    assert gone
    for i in gone:
        i.delete()


def _met1_speck(ly, top):
    """Deliberate test damage: an isolated 0.1 um square of met1 (68/20) in the block."""
    import klayout.db as kdb
    top.shapes(ly.layer(68, 20)).insert(kdb.DBox(10.0, 10.0, 10.1, 10.1))


def test_block_without_taps_fails_magic_tap_rules(routed, tmp_path):
    gds = _copy_gds(routed, tmp_path, "no_taps", _drop_taps)
    with pytest.raises(bs.SignoffError) as e:
        bs.magic_drc_gate(gds, routed["design"], tmp_path / "drc", SPEC)
    assert "LU." in str(e.value)


def _drop_one_shape_of(name):
    def edit(ly, top):
        """Deliberate test damage: one shape removed from one block cell of the merged GDS."""
        c = ly.cell(name)
        for li in ly.layer_indexes():
            for sh in c.shapes(li).each():
                c.shapes(li).erase(sh)
                return
        raise AssertionError(f"{name} has no shape")
    return edit


def test_merged_gds_with_one_cell_damaged_fails(routed, tmp_path):
    name = flow.block_cell_names(SPEC)[-1]
    gds = _copy_gds(routed, tmp_path, "one_cell_off", _drop_one_shape_of(name))
    with pytest.raises(bs.SignoffError) as e:
        bs.cells_gate(gds, SPEC)
    assert f"merged GDS cell {name} differs" in str(e.value)
    assert all(n not in str(e.value) for n in flow.block_cell_names(SPEC) if n != name)


def test_one_met1_speck_fails_magic_and_klayout(routed, tmp_path):
    gds = _copy_gds(routed, tmp_path, "speck", _met1_speck)
    with pytest.raises(bs.SignoffError, match="met1"):
        bs.magic_drc_gate(gds, routed["design"], tmp_path / "drc", SPEC)
    with pytest.raises(bs.SignoffError, match="m1"):
        bs.klayout_gate(gds, routed["design"], tmp_path / "kl", SPEC)


def _swap_ab(text: str, inst: str) -> str:
    """Deliberate test damage: the nets on pins A and B of one C-element swapped in the
    reference netlist."""
    lines = text.splitlines()
    for k, ln in enumerate(lines):
        t = ln.split()
        if t and t[0] == f"X{inst}" and t[-1] == MASTERS[inst]:
            t[1], t[2] = t[2], t[1]
            lines[k] = " ".join(t)
            return "\n".join(lines) + "\n"
    raise AssertionError(f"no X{inst}")


def test_reference_with_swapped_inputs_fails_lvs(signed, tmp_path):
    from dicelo.signoff import lvs
    lay = signed["lvs"]["layout_spice"]
    bad = tmp_path / "swapped.spice"
    bad.write_text(_swap_ab(Path(signed["lvs"]["reference"]).read_text(), "c_2"))
    top = SPEC["block"]["design"]
    with pytest.raises(lvs.LvsFail):
        lvs.netgen_lvs(lay, top, bad, top, tmp_path / "netgen")


def test_missing_gds_fails_signoff(routed, tmp_path):
    res = dict(routed, gds=tmp_path / "absent.gds")
    with pytest.raises(ToolError, match="missing or empty routed GDS"):
        bs.signoff_block(res, tmp_path, SPEC)
