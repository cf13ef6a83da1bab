"""Damaged copies that sign-off must catch, on every cell of the library.

Each damage is a deliberate test bug in tests/cases/damage/ (a transform or a patch), applied
here to a COPY of a generated .mag, of a schematic or of a LEF in a tmp folder; the product
code has no switch for any of them.  The real tools run on the copies: Magic (full DRC in the
two placement contexts, extraction), netgen with the kit's setup, Magic's LEF writer.  Items 1
to 9 and 11 are one parametrised test each over the library's cells (the fixture `cell` of
tests/_layout_fixtures.py, ids by cell name); where a damage needs a net, a device or a pin,
the case file's `choose` picks it from the cell's definition (and its placement).  The list:

 0. the layout the tests take: DICELO_LAYOUT_DIR's pair for the cell is taken; a pair whose
    summary names another cell or lacks the placement is not (the cell is then placed, and
    its tests fail when that fails)
 1. li1 spacing 5 nm under li.3            -> Magic DRC (full) fails naming li.3;
    the same edge moved to exactly li.3    -> passes
 2. the only contact of a diffusion region of an inner node deleted (remove_contact.choose:
    an inner net whose terminals lie in two places)              -> LVS fails
 3. the met1/li1 shape joining the parts of an inner node deleted (cut_inner_node.choose:
    the first inner net one shape splits)                        -> LVS fails
 4. one device's W or L just past netgen's tolerance (both sides; device_prop.choose: the
    narrowest NMOS's W, the widest PMOS's W, the longest device's L) -> LVS fails;
    just inside                                                   -> passes
 5. two ports (the first two inputs) swapped in the schematic's subcircuit line -> LVS fails
    (netgen itself matches: it pairs pins by name)
 6. a LEF pin's shapes shifted (the first input)                  -> LEF check fails;
    the unchanged copy                                            -> passes
 7. garbled or removed inputs: empty / missing extracted netlist, netgen report without the
    match line, Magic DRC log without its end marker or with an unparsed line, LEF without a
    pin or with a height that is not the row height            -> each fails
 8. a copy that fails Magic DRC in the abutment array only (the taps context is clean)
                                                                  -> the DRC step fails
 9. a .mag copy Magic would not read in full (a blank line mid-file, a line of another form,
    a cell cut short or empty, no magscale) -> each step that runs Magic on it (GDS, Magic DRC,
    KLayout DRC, extraction + LVS, LEF) fails with a ToolError naming the cause
10. the generator with poly.4 taken out of its pitch across a width step (a patch applied to a
    COPY of dicelo/layout/template.py), run on a made-up cell whose width hinges on that pitch
                                                                  -> a narrower cell that fails
    Magic DRC (full, in the build's contexts) naming poly.4 and nothing else; the unpatched
    generator on the same cell keeps the pitch and passes
11. the two inputs of an asymmetric cell (one whose next state changes when its first two
    inputs trade places: dicelo_hd__c2bp_1) swapped in a copy of its layout (the pin labels
    trade places)                                                 -> LVS fails; the unchanged
    copy passes

The Magic runs of items 1, 2, 3, 8, 9 and 11 (the build's step functions on each copy) are
cases of the fixture `magic_runs`: all copies at once, each run a job of a Magic session shared
with the other copies' runs of its kind, judged on its own log by the step's own code.
"""
from __future__ import annotations

import itertools
import json
import math
import re
import shutil
import sys
from fractions import Fraction
from pathlib import Path

import pytest

import _layout_fixtures as lf
from _layout_fixtures import CELLS, RULES, SPEC, UNIT, MagDoc
from _layout_fixtures import (cell, cell_products, clean_drc, clean_extraction,  # noqa: F401
                              clean_lvs, regenerated_lef)
from dicelo import build
from dicelo.signoff import lvs as lvs_mod
from dicelo.build import GateFail
from dicelo.signoff.magic import write_gds
from dicelo.signoff.contexts import CONTEXT_KEYS
from dicelo.signoff.lefcheck import LefFail, check_lef
from dicelo.signoff.lvs import BAD, MATCH, LvsFail, netgen_lvs
from dicelo.signoff.magic import extract, parse_drc_log
from dicelo import ROOT
from dicelo.spec import Cell, load_cell
from dicelo.tools import ToolError, run, single_thread_env

T = SPEC["template"]
TOL = SPEC["tolerances"]["netgen_wl_rel"]


def damaged_mag(products, folder: Path, name: str, *args, **kw):
    doc = MagDoc.read(products["mag"])
    info = lf.load_damage(name).apply(doc, *args, **kw)
    return lf.copy_mag(products["mag"], folder / "cell", doc), info, doc


def drc_rules(folder: Path, ctx: str) -> dict:
    return parse_drc_log((folder / f"drc_magic_{ctx}" / "drc.log").read_text())["rules"]


def assert_read_our_copy(folder: Path, ctx: str, mag: Path):
    log = (folder / f"drc_magic_{ctx}" / "drc.log").read_text()
    assert lf.cell_read_from(log, mag.stem) == str(mag.parent.resolve()), \
        "Magic read another copy of the cell"


def extract_and_lvs(cell: Cell, mag: Path, folder: Path, schematic: Path | None = None) -> dict:
    sp = extract(mag, cell.name, folder / "extract", parasitics=False)
    return netgen_lvs(sp, cell.name, schematic or cell.schematic, cell.name, folder / "lvs",
                      ports=cell.ports)


# ------------------------------------------------------------------ the Magic runs, batched
# The cases of tests 1, 2, 3, 8, 9 and 11 run the build's Magic steps on copies.  The fixture
# `magic_runs` makes every collected case's copy in a folder of its own and calls its step(s)
# once, all cases at once (lf.run_batched_steps): each round of the steps' Magic runs goes into
# one Magic session per kind of run (DRC, extraction, GDS, LEF), each run a job judged on its
# own log by the step's own code (dicelo.signoff.magic_session.run_batched).  Each test judges its own
# case's outcome with its own assertions; a case whose copy or step failed fails its test alone.
MAGIC_RUNS = pytest.mark.xdist_group("damage_magic_runs")


def _case_1(products, folder, cell, under_nm):
    rule = RULES["li_spacing"]
    mag, info, doc = damaged_mag(products, folder, "li_spacing_cut", rule.value - under_nm,
                                 rule.value, lf)
    return {"mag": mag, "info": info}, lambda: build.step_magic_drc(cell, mag, SPEC)


def _case_2(products, folder, cell):
    pl = products["placement"]
    net, row = lf.load_damage("remove_contact").choose(cell, pl)
    mag, info, _ = damaged_mag(products, folder, "remove_contact", pl, lf, net=net, row=row)
    return ({"mag": mag, "info": info, "net": net, "row": row},
            lambda: extract_and_lvs(cell, mag, folder))


def _case_3(products, folder, cell):
    pl = products["placement"]
    clean = MagDoc.read(products["mag"])
    net = lf.load_damage("cut_inner_node").choose(clean, pl, cell, lf)
    mag, info, doc = damaged_mag(products, folder, "cut_inner_node", pl, lf, net=net)
    return ({"mag": mag, "net": net, "clean": clean, "doc": doc, "placement": pl},
            lambda: extract_and_lvs(cell, mag, folder))


def _case_8(products, folder, cell):
    mag, info, _ = damaged_mag(products, folder, "poly_top_extend", T["row_height_nm"],
                               RULES.poly_spacing, lf)
    return {"mag": mag}, lambda: build.step_magic_drc(cell, mag, SPEC)


def _case_9(products, folder, cell, garble, step):
    mag = garbled_mag(cell, products, folder, garble)
    if step == "gds":
        return {"mag": mag}, lambda: _gds(mag, folder, None)
    fn = {"magic_drc": lambda: build.step_magic_drc(cell, mag, SPEC),
          "klayout_drc": lambda: build.step_klayout_drc(cell, mag, SPEC),
          "extraction_lvs": lambda: build.step_lvs(cell, mag),
          "lef": lambda: build.step_lef(cell, mag, False)}[step]
    return {"mag": mag}, fn


def _case_11(products, folder, cell):
    a, b = cell.inputs[:2]
    text = products["mag"].read_text()
    swapped = lf.load_damage("swap_pin_labels").apply(text, a, b)
    mag = folder / "cell" / f"{cell.name}.mag"
    mag.parent.mkdir(parents=True)
    mag.write_text(swapped)
    return {"mag": mag, "text": text, "swapped": swapped}, lambda: extract_and_lvs(cell, mag, folder)


# test -> (case maker, the case's parameters after the cell, from the test's parameters)
CASES = {
    "test_1_li1_spacing_just_under_the_rule_fails_and_at_the_rule_passes":
        (_case_1, lambda p: (p["under_nm"],)),
    "test_2_removed_only_contact_of_a_diffusion_region_fails_lvs": (_case_2, lambda p: ()),
    "test_3_cut_inner_node_fails_lvs": (_case_3, lambda p: ()),
    "test_8_array_only_failure_fails_the_drc_step": (_case_8, lambda p: ()),
    "test_9_mag_not_read_in_full_fails_each_step": (_case_9, lambda p: (p["garble"], p["step"])),
    "test_11_asymmetric_cell_with_its_two_inputs_swapped_in_the_layout_fails_lvs":
        (_case_11, lambda p: ()),
}


@pytest.fixture(scope="module")
def magic_runs(request, tmp_path_factory) -> dict:
    """(test name, cell name, parameters) -> {'folder': the case's own folder, its copy's
    details (the maker's dict: 'mag', ...), 'result': what its step returned or the exception
    it raised} for every collected case of CASES, or the exception that made its copy fail.
    Checked against runs of their own (a script not kept, as it runs every case alone again:
    2026-12-18 06:21 UTC, cores 2 and 3, branch dmg at 2efedde, the build of that branch's
    06:04 UTC run): the 271 cases of this fixture and of tests/test_magic_drc.py's, made in two
    folders, run once all at once and once each in Magic sessions of their own, gave the same
    outcome for every case (the exception's type and message, or the value returned, with the
    case folder's path set aside; for the raw GDS logs, the copy lines naming our cell) and the
    same results in every DRC log."""
    return lf.batched_case_runs(request, tmp_path_factory, CASES)


def _case(magic_runs, request, cell, *params) -> dict:
    """This test's case of magic_runs (the copy's failure raised again)."""
    key = (request.node.originalname, cell.name, params)
    assert key in magic_runs, f"no batched run for {key}"
    return lf.outcome(magic_runs[key])


# ------------------------------------------------------------------ 0. the layouts the tests use
class _Factory:
    """Stands in for pytest's tmp_path_factory: a session folder of the test's own."""

    def __init__(self, base: Path):
        self.base = base

    def getbasetemp(self) -> Path:
        return self.base


def _pair(folder: Path, cell: Cell, products, change: dict | None = None) -> Path:
    """A copy of a cell's .mag and layout.json in folder/<cell>/, the summary changed (a key
    changed to None is removed)."""
    d = folder / cell.name
    d.mkdir(parents=True)
    shutil.copyfile(products["mag"], d / f"{cell.name}.mag")
    s = dict(products["summary"], **(change or {}))
    s = {k: v for k, v in s.items() if v is not None}
    (d / "layout.json").write_text(json.dumps(s))
    return d


def test_0_a_layout_is_taken_from_dicelo_layout_dir_and_refused_for_another_cell(
        cell, cell_products, tmp_path, monkeypatch):
    """DICELO_LAYOUT_DIR's <cell>/ pair is taken; a pair whose summary names another cell or
    lacks the placement is not (the fixture then goes on to the build's products, here made
    absent, and to placing the cell, here a stand-in that fails: the cell's tests fail)."""
    monkeypatch.setattr(lf.paths, "mag_path", lambda name: tmp_path / "no_build" / f"{name}.mag")
    dev = tmp_path / "dev"
    _pair(dev, cell, cell_products)
    monkeypatch.setenv(lf.LAYOUT_DIR_ENV, str(dev))
    got = lf.layout_products(_Factory(tmp_path / "s1" / "base"), cell)
    assert got["source"].startswith(lf.LAYOUT_DIR_ENV)
    assert got["mag"].read_text() == cell_products["mag"].read_text()
    assert got["placement"].to_json() == cell_products["placement"].to_json()

    def no_placing(name, cmd, run_dir, **kw):
        raise ToolError("stand-in: the generator is not run here")
    monkeypatch.setattr(lf, "run", no_placing)
    for i, change in enumerate([{"cell": "dicelo_hd__other_1"}, {"placement": None}]):
        bad = tmp_path / f"bad{i}"
        _pair(bad, cell, cell_products, change)
        monkeypatch.setenv(lf.LAYOUT_DIR_ENV, str(bad))
        factory = _Factory(tmp_path / f"s{i + 2}" / "base")
        with pytest.raises(ToolError, match="stand-in"):
            lf.layout_products(factory, cell)
        shared = lf._shared_dir(factory) / "dicelo_layout" / cell.name
        assert shared.is_dir() and not (shared / f"{cell.name}.mag").exists()


# ------------------------------------------------------------------ 1. spacing under its rule
@MAGIC_RUNS
@pytest.mark.parametrize("under_nm, fails", [(UNIT, True), (0, False)])
def test_1_li1_spacing_just_under_the_rule_fails_and_at_the_rule_passes(
        cell, magic_runs, request, under_nm, fails):
    """The build's Magic DRC step on the copy (a case of magic_runs, in its own folder)."""
    rule = RULES["li_spacing"]
    run = _case(magic_runs, request, cell, under_nm)
    mag, info, folder = run["mag"], run["info"], run["folder"]
    a, b = info["new_rect"], info["partner"].rect
    assert lf.distance(a, b) * UNIT == rule.value - under_nm       # the copy has that gap
    assert info["gap_nm"] > rule.value                               # it was wider before
    if fails:
        with pytest.raises(GateFail, match=rf"taps: \{{'{re.escape(rule.rule)}': \d+"):
            lf.outcome(run["result"])
        assert set(drc_rules(folder, "taps")) == {rule.rule}
    else:
        res = lf.outcome(run["result"])
        assert all(r["rules"] == {} and r["tiles"] == 0 for r in res["results"].values())
        assert set(res["results"]) == set(CONTEXT_KEYS)
        assert_read_our_copy(folder, "array", mag)
    assert_read_our_copy(folder, "taps", mag)


# ------------------------------------------------------------------ 2. a node's contact removed
@MAGIC_RUNS
def test_2_removed_only_contact_of_a_diffusion_region_fails_lvs(cell, magic_runs, request):
    """Extraction and LVS of the copy (a case of magic_runs, in its own folder)."""
    run = _case(magic_runs, request, cell)
    net, row, info = run["net"], run["row"], run["info"]
    assert net not in cell.ports
    assert info["shape"].layer == ("ndiffc" if row == "n" else "pdiffc")
    with pytest.raises(LvsFail, match="do not match"):
        lf.outcome(run["result"])


# ------------------------------------------------------------------ 3. inner node cut
@MAGIC_RUNS
def test_3_cut_inner_node_fails_lvs(cell, magic_runs, request):
    """Extraction and LVS of the copy (a case of magic_runs, in its own folder)."""
    run = _case(magic_runs, request, cell)
    pl, clean, net, doc = run["placement"], run["clean"], run["net"], run["doc"]
    assert net not in cell.ports and lf.net_joined(clean, pl, net)
    assert not lf.net_joined(doc, pl, net)
    with pytest.raises(LvsFail, match="do not match"):
        lf.outcome(run["result"])


# ------------------------------------------------------------------ 4. W or L at the tolerance
def rel(a: Fraction, b: Fraction) -> Fraction:
    """netgen's judgement of a property pair: 2|a-b|/(a+b), failing above the tolerance."""
    return 2 * abs(a - b) / (a + b)


def tolerance_values(v_nm: int, tol: float, side: str) -> tuple[str, str]:
    """(just inside, just past) values in um, on a 0.1 nm step, above or below v."""
    v, t, step = Fraction(v_nm, 1000), Fraction(str(tol)), Fraction(1, 10000)
    if side == "up":
        edge = v * (2 + t) / (2 - t)
        inside = math.floor(edge / step) * step
        past = inside + step
    else:
        edge = v * (2 - t) / (2 + t)
        inside = math.ceil(edge / step) * step
        past = inside - step
    assert rel(inside, v) <= t < rel(past, v)
    return f"{float(inside):.4f}", f"{float(past):.4f}"


def test_tolerance_values_are_just_inside_and_past():
    assert tolerance_values(420, 0.01, "up") == ("0.4242", "0.4243")
    assert tolerance_values(420, 0.01, "down") == ("0.4159", "0.4158")
    assert tolerance_values(150, 0.01, "up") == ("0.1515", "0.1516")


def test_4_the_device_choice_covers_both_types_and_the_longest_device():
    """device_prop.choose on each cell: an NMOS W, a PMOS W and the L of a device of the
    cell's greatest L (dicelo_hd__c2w_1: its 1.5 um keeper)."""
    choose = lf.load_damage("device_prop").choose
    for c in CELLS:
        (n, pw), (p, ppw), (lg, pl_) = choose(c)
        dev = {d.name: d for d in c.devices}
        assert (pw, ppw, pl_) == ("w", "w", "l")
        assert dev[n].is_n and not dev[p].is_n
        assert dev[lg].l == max(d.l for d in c.devices)
        assert dev[n].w == min(d.w for d in c.devices if d.is_n)
        assert dev[p].w == max(d.w for d in c.devices if not d.is_n)


@pytest.mark.parametrize("reverse", [False, True])
def test_4_the_device_choice_on_unequal_devices_in_both_orders(reverse):
    """A made-up device list (two NMOS of unequal W and L, two PMOS of unequal W), in the
    definition's order and reversed: the narrowest NMOS, the widest PMOS and the longest
    device are named whatever the order (min and max trading places would fail)."""
    from dicelo.spec import Device
    devs = [Device("N1", "nfet_01v8", "A", "Yb", "VGND", "VNB", 550, 150),
            Device("N2", "nfet_01v8", "Y", "Yb", "VGND", "VNB", 420, 1500),
            Device("P1", "pfet_01v8", "A", "Yb", "VPWR", "VPB", 630, 150),
            Device("P2", "pfet_01v8", "Y", "Yb", "VPWR", "VPB", 420, 500)]
    c = CELLS[0]
    made_up = Cell(**{**c.__dict__, "devices": devs[::-1] if reverse else devs})
    assert lf.load_damage("device_prop").choose(made_up) == [("N2", "w"), ("P1", "w"), ("N2", "l")]


def _device_cases(c: Cell) -> list:
    return lf.load_damage("device_prop").choose(c)


@pytest.mark.parametrize("cell, case", lf.cell_params(_device_cases), indirect=["cell"])
@pytest.mark.parametrize("side", ["up", "down"])
@pytest.mark.parametrize("past", [False, True])
def test_4_device_w_or_l_at_netgens_tolerance(cell, clean_extraction, tmp_path, case, side, past):
    name, prop = case
    d = next(d for d in cell.devices if d.name == name)
    inside, beyond = tolerance_values(getattr(d, prop), TOL, side)
    value = beyond if past else inside
    sch = tmp_path / f"{cell.name}.spice"
    sch.write_text(lf.load_damage("device_prop").apply(cell.schematic.read_text(), d.name, prop, value))
    assert sch.read_text() != cell.schematic.read_text()
    if past:
        with pytest.raises(LvsFail, match="(Property errors were found|with property errors)"):
            netgen_lvs(clean_extraction, cell.name, sch, cell.name, tmp_path / "lvs", ports=cell.ports)
    else:
        v = netgen_lvs(clean_extraction, cell.name, sch, cell.name, tmp_path / "lvs", ports=cell.ports)
        assert v["match"] and v["problems"] == []


def test_4_the_kits_netgen_tolerance_is_the_specs():
    """The MOS block of the kit's netgen setup sets tolerance {w T} {l T} for nfet_01v8 and
    pfet_01v8; T must be spec [tolerances] netgen_wl_rel."""
    text = lvs_mod.netgen_setup(Path(".")).read_text()
    blocks = re.split(r"\nset devices \{\}\n", text)
    mos = [b for b in blocks if re.search(r"lappend devices sky130_fd_pr__nfet_01v8\n", b)
           and re.search(r"lappend devices sky130_fd_pr__pfet_01v8\n", b)]
    assert len(mos) == 1
    tols = re.findall(r"tolerance \{(\w) ([\d.]+)\} \{(\w) ([\d.]+)\}", mos[0])
    assert tols, "no tolerance line in the MOS block"
    for t in tols:
        vals = {t[0]: float(t[1]), t[2]: float(t[3])}
        assert vals == {"w": TOL, "l": TOL}


# ------------------------------------------------------------------ 5. ports swapped
def swapped_schematic(cell: Cell, folder: Path) -> Path:
    dmg = lf.load_damage("swap_ports")
    a, b = dmg.choose(cell)
    sch = folder / f"{cell.name}.spice"
    sch.write_text(dmg.apply(cell.schematic.read_text(), cell.name, a, b))
    assert sch.read_text() != cell.schematic.read_text()
    return sch


def test_5_swapped_ports_in_the_subckt_line_fail_our_lvs_not_netgens(cell, clean_extraction, tmp_path):
    sch = swapped_schematic(cell, tmp_path)
    with pytest.raises(LvsFail) as e:
        netgen_lvs(clean_extraction, cell.name, sch, cell.name, tmp_path / "lvs", ports=cell.ports)
    msg = str(e.value)
    assert "port order differs" in msg
    # netgen on its own matched: the report has the match line and none of the failure lines
    report = (tmp_path / "lvs" / "lvs.out").read_text()
    assert MATCH in report and not [b for b in BAD if b in report]
    problems = msg.split(" fails: ", 1)[1].split("\n", 1)[0]
    assert not [b for b in BAD if b in problems] and "no match line" not in problems


def test_5_swapped_ports_on_both_sides_fail_against_the_cell_definition(cell, tmp_path):
    """The same swapped header on both netlists: netgen matches and the two headers agree;
    the cell definition's port order still fails it."""
    sch = swapped_schematic(cell, tmp_path)
    lay = tmp_path / "layout" / f"{cell.name}.spice"       # netgen refuses one file twice
    lay.parent.mkdir()
    shutil.copyfile(sch, lay)
    with pytest.raises(LvsFail, match="is not the cell definition's") as e:
        netgen_lvs(lay, cell.name, sch, cell.name, tmp_path / "lvs", ports=cell.ports)
    assert "port order differs" not in str(e.value)
    # without the cell definition's order the same pair passes: the check is that argument
    v = netgen_lvs(lay, cell.name, sch, cell.name, tmp_path / "lvs2")
    assert v["match"]


def test_5_the_swap_transform_swaps_two_ports_and_nothing_else():
    dmg = lf.load_damage("swap_ports")
    text = ".subckt top A B Y VPWR\nX1 A B Y VPWR n\n.ends\n"
    assert dmg.apply(text, "top", "A", "B") == ".subckt top B A Y VPWR\nX1 A B Y VPWR n\n.ends\n"
    assert dmg.apply(text, "top", "B", "A") == dmg.apply(text, "top", "A", "B")


# ------------------------------------------------------------------ 6. LEF pin moved
def test_6_lef_pin_moved_off_its_shape_fails_and_the_unchanged_copy_passes(cell, regenerated_lef,
                                                                           tmp_path):
    """On a copy of the regenerated LEF standing in for the committed one (the committed LEF
    itself is compared in tests/signoff/test_lef.py)."""
    same = tmp_path / "same.lef"
    shutil.copyfile(regenerated_lef, same)
    check_lef(same, regenerated_lef, cell)
    pin = cell.inputs[0]
    moved = tmp_path / "moved.lef"
    moved.write_text(lf.load_damage("lef_pin_shift").apply(regenerated_lef.read_text(), 0,
                                                           T["li1_track_y_pitch_nm"] // 2, pin))
    with pytest.raises(LefFail, match="differs from the regenerated one"):
        check_lef(moved, regenerated_lef, cell)
    # (whether the shifted shapes still cover a track crossing depends on the pin's shapes;
    # tests/signoff/test_lef.py shifts each pin to just on and just off a crossing)


# ------------------------------------------------------------------ 7. garbled or removed inputs
@pytest.mark.parametrize("damage", ["netlist_empty", "netlist_removed"])
def test_7_empty_or_missing_extracted_netlist_fails(cell, clean_extraction, tmp_path, damage):
    sp = tmp_path / clean_extraction.name
    shutil.copyfile(clean_extraction, sp)
    lf.load_damage(damage).apply(sp)
    with pytest.raises(ToolError, match="missing or empty layout netlist"):
        netgen_lvs(sp, cell.name, cell.schematic, cell.name, tmp_path / "lvs", ports=cell.ports)


def test_7_netgen_report_without_the_match_line_fails(cell, clean_extraction, clean_lvs, tmp_path,
                                                      monkeypatch):
    """netgen is replaced by a stand-in that writes copies of a real run's log and report
    with the match line removed."""
    g = lf.load_damage("netgen_no_match_line")

    def fake_run(name, cmd, run_dir, **kw):
        Path(cmd[-2]).write_text(g.apply(clean_lvs["report"]))
        return g.apply(clean_lvs["log"])
    monkeypatch.setattr(lvs_mod, "run", fake_run)
    with pytest.raises(LvsFail, match="no match line"):
        netgen_lvs(clean_extraction, cell.name, cell.schematic, cell.name, tmp_path, ports=cell.ports)


@pytest.mark.parametrize("damage, msg", [("drc_log_no_end", "missing its begin or end marker"),
                                         ("drc_log_unparsed_line", "unparsed line")])
def test_7_garbled_magic_drc_log_fails(cell, clean_drc, damage, msg):
    log = (clean_drc["dir"] / "drc_magic_taps" / "drc.log").read_text()
    parse_drc_log(log)                                             # the real log parses
    with pytest.raises(ToolError, match=msg):
        parse_drc_log(lf.load_damage(damage).apply(log))


def test_7_lef_without_a_pin_or_off_the_row_height_fails(cell, regenerated_lef, tmp_path):
    text = regenerated_lef.read_text()
    lef = tmp_path / "nopin.lef"
    lef.write_text(lf.load_damage("lef_drop_pin").apply(text, cell.nwell))
    with pytest.raises(LefFail, match=rf"no PIN {cell.nwell}"):
        check_lef(lef, lef, cell)
    w = round(float(re.search(r"SIZE ([\d.]+) BY", text).group(1)) * 1000)
    lef = tmp_path / "height.lef"
    lef.write_text(lf.load_damage("lef_size").apply(text, w, T["row_height_nm"] + UNIT))
    with pytest.raises(LefFail, match="is not the row height"):
        check_lef(lef, lef, cell)


# ------------------------------------------------------------------ 8. one context fails
@MAGIC_RUNS
def test_8_array_only_failure_fails_the_drc_step(cell, magic_runs, request):
    """The build's Magic DRC step on the copy (a case of magic_runs, in its own folder)."""
    run = _case(magic_runs, request, cell)
    mag, folder = run["mag"], run["folder"]
    rule = RULES["poly_spacing"].rule
    with pytest.raises(GateFail, match=rf"array: \{{'{re.escape(rule)}': \d+"):
        lf.outcome(run["result"])
    assert drc_rules(folder, "taps") == {}                    # the other context passed
    assert set(drc_rules(folder, "array")) == {rule}
    for ctx in ("taps", "array"):
        assert_read_our_copy(folder, ctx, mag)


# ------------------------------------------------------------------ 9. .mag not read in full
NO_LAYERS = (r"no shapes on the required layers \[" + ", ".join(f"'{k}'" for k in SPEC["layout_required"])
             + r"\]")
# garble -> (its transform, the transform's arguments, what the failure must name)
GARBLES = {
    "blank_line": ("mag_foreign_line", ("",), r"unread line in << \w+ >>: ''"),
    "rect_3_numbers": ("mag_foreign_line", ("rect 1 2 3",), r"unread line in << \w+ >>: 'rect 1 2 3'"),
    "xyz_line": ("mag_foreign_line", ("xyz",), r"unread line in << \w+ >>: 'xyz'"),
    "no_shapes": ("mag_empty_cell", ("no_shapes",), NO_LAYERS),
    "header_end": ("mag_empty_cell", ("header_end",), NO_LAYERS),
    "header_only": ("mag_empty_cell", ("header_only",), r"no << end >> line"),
    "end_only": ("mag_empty_cell", ("end_only",), r'line 1: not "magic"'),
    "no_magscale": ("mag_no_magscale", (), r"no magscale line"),
}


def garbled_mag(cell: Cell, products, folder: Path, garble: str) -> Path:
    name, args, _ = GARBLES[garble]
    text = lf.load_damage(name).apply(products["mag"].read_text(), *args)
    assert text != products["mag"].read_text()
    out = folder / "cell" / f"{cell.name}.mag"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def _gds(mag, folder, monkeypatch):
    return write_gds(mag, mag.stem, folder / "gds" / f"{mag.stem}.gds", folder / "gds_run")


# each step's key in the build's report (tests/_layout_fixtures.py BUILD_STEPS)
BUILD_KEY = {"gds": "gds", "magic_drc": "drc_magic", "klayout_drc": "drc_klayout",
             "extraction_lvs": "lvs", "lef": "lef"}
STEPS = {
    "gds": _gds,
    "magic_drc": lf.run_step_magic_drc,
    "klayout_drc": lf.run_step_klayout_drc,
    "extraction_lvs": lf.run_step_lvs,
    "lef": lf.run_step_lef,
}


@pytest.mark.parametrize("step", sorted(STEPS))
def test_9_clean_copy_passes_each_step(cell, cell_products, step):
    """The control: the unchanged cell passes every step the garbled copies must fail (the LEF
    step compares with the committed LEF: it fails for a cell whose LEF is not committed).
    These are the build's own steps on the same layout: their verdicts are read from the build
    (build/report.json), which must have judged the layout the garbled copies are made from."""
    res = lf.build_step(cell, BUILD_KEY[step], cell_products)
    assert res["ok"], f"the build's {lf.BUILD_STEPS[BUILD_KEY[step]][0]} of {cell.name} " \
                      f"failed: {res['detail']}"
    assert res["mag"].read_bytes() == cell_products["mag"].read_bytes()


@MAGIC_RUNS
@pytest.mark.parametrize("step", sorted(STEPS))
@pytest.mark.parametrize("garble", sorted(GARBLES))
def test_9_mag_not_read_in_full_fails_each_step(cell, magic_runs, request, garble, step):
    """The step (STEPS: the build's own step functions, the GDS writer) on the garbled copy, a
    case of magic_runs in its own folder."""
    run = _case(magic_runs, request, cell, garble, step)
    msg = GARBLES[garble][2]
    if garble == "header_end" and step in ("magic_drc", "klayout_drc"):
        msg = "no FIXED_BBOX"         # the DRC contexts need the cell's box before Magic runs
    with pytest.raises(ToolError, match=msg):
        lf.outcome(run["result"])


# ------------------------------------------------------------------ 10. poly.4 out of the generator
POLY4 = lf.TESTS / "cases" / "poly4"
POLY4_PATCH = POLY4 / "remove_poly4.patch"
P4_CELL = load_cell("p4step", 1, SPEC, POLY4)
POLY4_RULE = RULES["poly_diff_spacing"].rule          # "poly.4", the name Magic's deck prints
# place, route and draw a cell of a folder in a fresh process on one core; the dicelo package
# is the one on PYTHONPATH (the repository's, or the patched copy)
GEN_SCRIPT = """
import json, os, sys
from pathlib import Path
import dicelo
from dicelo.layout.template import template_from_spec
from dicelo.layout.magwrite import draw, write_mag
from dicelo.layout.place import place
from dicelo.layout.rules import load_rules
from dicelo.spec import load_cell, load_spec
os.sched_setaffinity(0, {min(os.sched_getaffinity(0))})
folder, function, out = Path(sys.argv[1]), sys.argv[2], Path(sys.argv[3])
spec = load_spec()
cell = load_cell(function, 1, spec, folder)
tp = template_from_spec(spec, load_rules(spec["library"]["pdk"]))
pl = place(cell, tp, spec)
write_mag(draw(cell, tp, pl), out / f"{cell.name}.mag")
(out / "layout.json").write_text(json.dumps({"package": str(Path(dicelo.__file__).parent),
    "pitch_step": tp.pitch_step, "placement": pl.to_json()}, indent=1))
"""


def poly4_patched_copy(dest: Path) -> Path:
    """A copy of the repository's dicelo/ with remove_poly4.patch (a deliberate test bug)
    applied to its layout/template.py; rules/, spec/ and cells/ are the repository's own (linked)."""
    shutil.copytree(ROOT / "dicelo", dest / "dicelo", ignore=shutil.ignore_patterns("__pycache__"))
    for d in ("cells", "rules", "spec"):
        (dest / d).symlink_to(ROOT / d)
    f = dest / "dicelo" / "layout" / "template.py"
    f.write_text(lf.apply_patch(f.read_text(), POLY4_PATCH))
    return dest


def generate_p4(package_root: Path, out: Path) -> dict:
    """The generator of `package_root` on the made-up cell (tests/cases/poly4), in a fresh
    process on one core (a run took 1 to 3 s here); the .mag and its placement."""
    out.mkdir(parents=True, exist_ok=True)
    run("generate", [sys.executable, "-c", GEN_SCRIPT, str(POLY4), P4_CELL.function, str(out)], out,
        kind="python", timeout=SPEC["bench"]["child_timeout_s"], cwd=out,
        env=single_thread_env({"PYTHONPATH": str(package_root)}))
    info = json.loads((out / "layout.json").read_text())
    assert Path(info["package"]) == Path(package_root).resolve() / "dicelo", info["package"]
    from dicelo.layout.place import Placement
    return {"mag": out / f"{P4_CELL.name}.mag", "placement": Placement.from_json(info["placement"]),
            "pitch_step": info["pitch_step"]}


def step_pitches(pl) -> list[int]:
    """Pitches of the junctions where the N pair's widths step (MN1 | MN2 abut)."""
    a, b = sorted((pl.col["MN1"], pl.col["MN2"]))
    assert b == a + 1, pl.col
    return [pl.x[b] - pl.x[a]]


@pytest.fixture(scope="module")
def poly4_runs(tmp_path_factory):
    d = tmp_path_factory.mktemp("poly4")
    return {"clean": generate_p4(ROOT, d / "clean"),
            "patched": generate_p4(poly4_patched_copy(d / "copy"), d / "patched")}


@pytest.mark.xdist_group("poly4")
def test_10_the_poly4_patch_applies_to_the_generator_and_is_marked():
    lines = POLY4_PATCH.read_text().splitlines()
    assert "DELIBERATE TEST BUG" in lines[0]
    text = (ROOT / "dicelo" / "layout" / "template.py").read_text()
    patched = lf.apply_patch(text, POLY4_PATCH)          # fails when the patch no longer applies
    assert patched != text
    removed = [ln for ln in lines if ln.startswith("-") and not ln.startswith("---")]
    assert removed and all("poly_diff_spacing" in ln for ln in removed)


@pytest.mark.xdist_group("poly4")
def test_10_the_unpatched_generator_keeps_poly4_and_passes_magic_drc(poly4_runs, tmp_path, monkeypatch):
    from test_layout import placement_problems
    c = poly4_runs["clean"]
    assert c["pitch_step"] == lf.TP.pitch_step
    assert placement_problems(c["placement"], P4_CELL) == []
    assert min(step_pitches(c["placement"])) >= lf.TP.pitch_step
    assert c["placement"].verdict_below == "unsat"          # one site fewer: no placement at all
    lf.step_dirs_under(tmp_path, monkeypatch)
    from dicelo import build
    res = build.step_magic_drc(P4_CELL, c["mag"], SPEC)
    assert set(res["results"]) == set(CONTEXT_KEYS)
    assert all(r["rules"] == {} and r["tiles"] == 0 for r in res["results"].values())
    for ctx in ("taps", "array"):
        log = (tmp_path / f"drc_magic_{ctx}" / "drc.log").read_text()
        assert re.search(rf"^Cell {P4_CELL.name} read from path {re.escape(str(c['mag'].parent))}$", log, re.M)


@pytest.mark.xdist_group("poly4")
def test_10_the_patched_generator_makes_a_narrower_cell_that_fails_drc_on_poly4(poly4_runs, tmp_path,
                                                                                monkeypatch):
    """The patch takes poly.4 out of pitch_step; the patched generator places the cell one
    site narrower with the step closer than pitch_step, and Magic's full DRC flags poly.4, and
    only poly.4, in both of the build's contexts."""
    from test_layout import placement_problems
    c, b = poly4_runs["clean"], poly4_runs["patched"]
    assert b["pitch_step"] == lf.TP.pitch_step - RULES.poly_diff_spacing
    assert b["placement"].sites < c["placement"].sites
    assert min(step_pitches(b["placement"])) < lf.TP.pitch_step
    # judged by the placement check with the real Template, the only problem is that pitch
    probs = placement_problems(b["placement"], P4_CELL)
    assert probs and all(p.startswith("pitch step:") for p in probs), probs
    lf.step_dirs_under(tmp_path, monkeypatch)
    from dicelo import build
    with pytest.raises(GateFail, match=rf"taps: \{{'{re.escape(POLY4_RULE)}': \d+"):
        build.step_magic_drc(P4_CELL, b["mag"], SPEC)
    for ctx in ("taps", "array"):
        assert set(drc_rules(tmp_path, ctx)) == {POLY4_RULE}, ctx
        log = (tmp_path / f"drc_magic_{ctx}" / "drc.log").read_text()
        assert re.search(rf"^Cell {P4_CELL.name} read from path {re.escape(str(b['mag'].parent))}$", log, re.M)


# ------------------------------------------------------------------ 11. asymmetric inputs swapped
def next_state_of(cell: Cell, values: dict) -> int:
    """The definition's next_state (Verilog-style &, |, parentheses) on 0/1 values."""
    expr = cell.next_state
    assert re.fullmatch(r"[\w\s&|()]+", expr), f"{cell.name}: next_state {expr!r} has another operator"
    return int(eval(expr, {"__builtins__": {}}, dict(values)))


def asymmetric(cell: Cell) -> bool:
    """The next state changes, for some input and output values, when the first two inputs
    trade their values."""
    a, b = cell.inputs[:2]
    names = list(cell.inputs) + list(cell.outputs)
    for bits in itertools.product((0, 1), repeat=len(names)):
        v = dict(zip(names, bits))
        w = dict(v, **{a: v[b], b: v[a]})
        if next_state_of(cell, v) != next_state_of(cell, w):
            return True
    return False


ASYMMETRIC = [c for c in CELLS if len(c.inputs) >= 2 and asymmetric(c)]


def test_11_the_asymmetric_cells_are_found_from_their_next_state():
    """dicelo_hd__c2bp_1 (A & (B | Y)) and no other cell of the library; a made-up definition
    of each kind in both orders of its inputs."""
    assert [c.name for c in ASYMMETRIC] == ["dicelo_hd__c2bp_1"]
    c = next(c for c in CELLS if c.name == "dicelo_hd__c2bp_1")
    for expr, asym in [("A & (B | Y)", True), ("B & (A | Y)", True),
                       ("(A & B) | ((A | B) & Y)", False), ("(B & A) | ((B | A) & Y)", False)]:
        assert asymmetric(Cell(**{**c.__dict__, "next_state": expr})) is asym, expr


@MAGIC_RUNS
@pytest.mark.parametrize("cell", ASYMMETRIC, indirect=True, ids=[c.name for c in ASYMMETRIC])
def test_11_asymmetric_cell_with_its_two_inputs_swapped_in_the_layout_fails_lvs(
        cell, clean_lvs, magic_runs, request):
    """Extraction and LVS of the swapped copy (a case of magic_runs, in its own folder)."""
    assert clean_lvs["verdict"]["match"]                 # the unchanged copy passes
    a, b = cell.inputs[:2]
    run = _case(magic_runs, request, cell)
    text, swapped, folder = run["text"], run["swapped"], run["folder"]
    labels = {lab["text"]: lab for lab in MagDoc(swapped).labels()}
    clean = {lab["text"]: lab for lab in MagDoc(text).labels()}
    assert labels[a]["rect"] == clean[b]["rect"] and labels[b]["rect"] == clean[a]["rect"]
    assert (labels[a]["port"], labels[b]["port"]) == (clean[a]["port"], clean[b]["port"])
    with pytest.raises(LvsFail) as e:
        lf.outcome(run["result"])
    # the extraction kept the definition's port order: the failure is netgen's, not the order's
    assert lvs_mod.subckt_ports(folder / "extract" / f"{cell.name}.spice", cell.name) == cell.ports
    assert [p for p in BAD if p in str(e.value)], str(e.value)
