"""Characterisation benches (dicelo.charlib): measurement on synthetic waveforms, the
postconditions, damaged netlists, and the independent bench against the committed Liberty."""
from __future__ import annotations

import copy
import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

from dicelo import ROOT, charlib, liberty, paths
from dicelo.spec import load_spec

import test_liberty as tl

# The module fixtures below run in shared folders under build/test_cache: every test here goes
# to one xdist worker (make test runs pytest with --dist loadgroup), so no two run at once.
pytestmark = pytest.mark.xdist_group("charlib")

SPEC = load_spec()
CELL = "dicelo_hd__c2s_1"
CORNERS = list(SPEC["corners"])
SCHEMATIC = ROOT / "cells" / "c2s" / f"{CELL}.spice"


def small_spec(slew_ns=0.05, load_pf=0.005) -> dict:
    """The spec with one-point Liberty axes, for short benches."""
    s = copy.deepcopy(SPEC)
    s["liberty"]["index_1_slew_ns"] = [slew_ns]
    s["liberty"]["index_2_load_pf"] = [load_pf]
    return s


def recorded_netlist(corner: str = "tt"):
    return ROOT / liberty.recorded_inputs(tl.committed(corner))[CELL]["netlist"]


# --------------------------------------------------------------------------- measurement


def test_crossing_and_integrate():
    t = np.linspace(0, 10, 101)
    v = np.clip(t - 2, 0, 4)                       # 0 until 2, ramp to 4 at 6
    assert charlib.crossing(t, v, 1.0, True, 0, 10) == pytest.approx(3.0)
    w = 4 - v
    assert charlib.crossing(t, w, 3.0, False, 0, 10) == pytest.approx(3.0)
    with pytest.raises(charlib.CharError):          # no falling crossing in a rising ramp
        charlib.crossing(t, v, 1.0, False, 0, 10)
    with pytest.raises(charlib.CharError):          # the crossing is outside the window
        charlib.crossing(t, v, 1.0, True, 5, 10)
    assert charlib.integrate(t, np.ones_like(t), 2.5, 7.25) == pytest.approx(4.75)
    assert charlib.integrate(t, t, 0, 4) == pytest.approx(8.0)


def _ramp(t, start, dur, v0, v1):
    return v0 + (v1 - v0) * np.clip((t - start) / dur, 0, 1)


def synthetic(b: charlib.Bench, rel: int, *, d_rise=80e-12, d_fall=120e-12, tr_rise=60e-12,
              tr_fall=40e-12, e_rise=20e-15, e_fall=10e-15, q_rel=(3e-15, 2.5e-15),
              q_oth=(1.5e-15, 1.2e-15), y_fall=True, glitch=0.0, dip=0.0) -> dict:
    """Waveforms of one bench instance (k = '00') with known figures."""
    v = b.vdd
    ev = [b.t0 + k * b.period for k in range(4)]
    end = b.t0 + 4 * b.period
    t = np.arange(0, end + 0.5e-12, 0.5e-12)
    r = b.ramp(b.slews[0])
    x = _ramp(t, ev[1], r, 0, v) - _ramp(t, ev[3], r, 0, v)
    o = _ramp(t, ev[0], r, 0, v) - _ramp(t, ev[2], r, 0, v)
    full_r, full_f = tr_rise / 0.6, tr_fall / 0.6
    t50r, t50f = ev[1] + r / 2 + d_rise, ev[3] + r / 2 + d_fall
    y = _ramp(t, t50r - full_r / 2, full_r, 0, v)
    if y_fall:
        y = y - _ramp(t, t50f - full_f / 2, full_f, 0, v)
    y = y + glitch * v * ((t > ev[0] + 0.1e-9) & (t < ev[0] + 0.2e-9))
    y = y - dip * v * ((t > ev[2] + 0.1e-9) & (t < ev[2] + 0.2e-9))
    def pulse(at, q, width=100e-12):
        return q / width * ((t >= at) & (t < at + width))
    ip = -(pulse(ev[1], e_rise / v) + pulse(ev[3], e_fall / v))
    i_rel = -pulse(ev[1], q_rel[0] * v) + pulse(ev[3], q_rel[1] * v)
    i_oth = -pulse(ev[0], q_oth[0] * v) + pulse(ev[2], q_oth[1] * v)
    a, bb, ia, ib = (x, o, i_rel, i_oth) if rel == 0 else (o, x, i_oth, i_rel)
    return {"x": t, "v(a00)": a, "v(b00)": bb, "v(y00)": y, "i(vp00)": ip, "i(va00)": ia,
            "i(vb00)": ib}


@pytest.mark.parametrize("rel", [0, 1])
def test_measure_family_on_known_waveforms(rel):
    b = charlib.bench_settings("tt", small_spec())
    m = charlib.measure_family(synthetic(b, rel), b, rel)
    tab, caps = m["tables"], m["caps"]
    assert tab["cell_rise"][0][0] == pytest.approx(80e-12, abs=0.05e-12)
    assert tab["cell_fall"][0][0] == pytest.approx(120e-12, abs=0.05e-12)
    assert tab["rise_transition"][0][0] == pytest.approx(60e-12, abs=0.05e-12)
    assert tab["fall_transition"][0][0] == pytest.approx(40e-12, abs=0.05e-12)
    assert tab["energy_rise"][0][0] == pytest.approx(20e-15, rel=1e-3)
    assert tab["energy_fall"][0][0] == pytest.approx(10e-15, rel=1e-3)
    assert caps["rel_rise"][0][0] == pytest.approx(3e-15, rel=1e-3)
    assert caps["rel_fall"][0][0] == pytest.approx(2.5e-15, rel=1e-3)
    assert caps["oth_rise"][0][0] == pytest.approx(1.5e-15, rel=1e-3)
    assert caps["oth_fall"][0][0] == pytest.approx(1.2e-15, rel=1e-3)


@pytest.mark.parametrize("damage", [{"y_fall": False}, {"glitch": 0.6}])
def test_measure_family_postconditions(damage):
    """An output that does not fall, or that leaves its held level, is an error."""
    b = charlib.bench_settings("tt", small_spec())
    with pytest.raises(charlib.CharError):
        charlib.measure_family(synthetic(b, 0, **damage), b, 0)


HOLD = SPEC["charlib"]["hold_threshold_frac"]


@pytest.mark.parametrize("held", ["low", "high"])
@pytest.mark.parametrize("frac,ok", [(0.999, True), (1.001, False)])
def test_hold_threshold_just_inside_or_past(held, frac, ok):
    """A held output that reaches just short of, or just past, [charlib] hold_threshold_frac
    x VDD: held at 0 (a glitch up while the other input rises), held at 1 (a dip while the
    other input falls)."""
    b = charlib.bench_settings("tt", small_spec())
    if held == "low":
        w = synthetic(b, 0, glitch=HOLD * frac)
    else:
        w = synthetic(b, 0, dip=(1 - HOLD) * frac)
    if ok:
        charlib.measure_family(w, b, 0)
    else:
        with pytest.raises(charlib.CharError, match="held level"):
            charlib.measure_family(w, b, 0)


def test_greatest_and_pin_caps_in_both_orders():
    assert charlib.greatest([1.0, 2.0]) == 2.0 and charlib.greatest([2.0, 1.0]) == 2.0
    b = charlib.bench_settings("tt", small_spec())
    for sw, hold in ((3e-15, 2e-15), (2e-15, 3e-15)):
        fams = {0: {"caps": {"rel_rise": [[sw]], "rel_fall": [[sw / 2]],
                             "oth_rise": [[5e-15]], "oth_fall": [[5e-15]]}},
                1: {"caps": {"rel_rise": [[5e-15]], "rel_fall": [[5e-15]],
                             "oth_rise": [[hold]], "oth_fall": [[hold / 2]]}}}
        c = charlib.pin_caps(fams, b)[0]
        assert c["rise_capacitance"] == 3e-15
        assert c["fall_capacitance"] == 1.5e-15
        assert c["capacitance"] == pytest.approx(2.25e-15)


def test_mean_leakage():
    states = {"a": 1.0, "b": 2.0, "c": 6.0}
    assert charlib.mean_leakage(states) == pytest.approx(3.0)
    assert charlib.mean_leakage(dict(reversed(list(states.items())))) == pytest.approx(3.0)
    with pytest.raises(charlib.CharError):
        charlib.mean_leakage({})


# --------------------------------------------------------------------------- netlists


def test_ports_and_instances(tmp_path):
    dut = charlib.as_dut(CELL, SCHEMATIC)
    ports = charlib.subckt_ports(SCHEMATIC, CELL)
    assert ports == SPEC["template"]["pins"]
    assert charlib.instance(dut, ports, "1", "a", "b", "y", "p") == \
        f"X1 a b y p 0 p 0 {CELL}"
    # a netlist in another port order, with a continuation line
    nl = tmp_path / "x.spice"
    nl.write_text(f".subckt {CELL} VGND VNB A\n+ B VPB VPWR Y\n.ends\n")
    assert charlib.instance(dut, charlib.subckt_ports(nl, CELL), "2", "a", "b", "y", "p") == \
        f"X2 0 0 a b p p y {CELL}"
    # the kit's maj3 as a C-element: C on the output node
    ref = charlib.Dut(subckt="m", netlist=nl, output="X", feedback=("C",))
    assert charlib.instance(ref, ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "X"], "3",
                            "a", "b", "y", "p") == "X3 a b y 0 0 p p y m"
    with pytest.raises(charlib.CharError):          # a port the bench cannot connect
        charlib.instance(dut, ports + ["EXTRA"], "4", "a", "b", "y", "p")
    with pytest.raises(charlib.CharError):          # a port missing from the netlist
        charlib.instance(dut, ports[:-1], "5", "a", "b", "y", "p")
    with pytest.raises(charlib.CharError):
        charlib.subckt_ports(nl, "nocell")
    # Magic's substrate node as a port goes to the bench ground
    assert charlib.instance(dut, ports + ["VSUBS"], "6", "a", "b", "y", "p", gnd="g") == \
        f"X6 a b y p g p g g {CELL}"


def _damaged_netlist(tmp_path, drop: str):
    text = SCHEMATIC.read_text()
    lines = [ln for ln in text.splitlines() if not ln.startswith(drop + " ")]
    assert len(lines) == len(text.splitlines()) - 1
    p = tmp_path / "damaged.spice"
    p.write_text(f"* deliberate test bug: {drop} removed from a copy of the schematic\n"
                 + "\n".join(lines) + "\n")
    return p


def test_damaged_netlist_fails(tmp_path):
    """Without the output pull-up Y never rises: the bench must stop with an error."""
    nl = _damaged_netlist(tmp_path, "XMP6")
    with pytest.raises(charlib.CharError):
        charlib.characterise(CELL, nl, "tt", tmp_path / "run", small_spec(), jobs=3)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(Exception):
        charlib.characterise(CELL, tmp_path / "none.spice", "tt", tmp_path / "run", small_spec())
    with pytest.raises(charlib.CharError):
        charlib.characterise(CELL, SCHEMATIC, "nocorner", tmp_path / "run", small_spec())


# --------------------------------------------------------------------------- the cell


@pytest.fixture(scope="module")
def tt_result():
    return charlib.characterise_cached(CELL, recorded_netlist("tt"), "tt",
                                       paths.BUILD / "test_cache" / CELL / "tt", jobs=3)


def test_characterise_trends(tt_result):
    r = tt_result
    assert set(r["arcs"]) == {"A", "B"} and r["output"] == "Y"
    for pin, a in r["arcs"].items():
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                     "energy_rise"):
            t = np.array(a[name])
            assert (t > 0).all(), (pin, name)
            assert (np.diff(t, axis=1) > 0).all(), f"{pin} {name} must grow with the load"
    assert len(r["leakage"]["states"]) == 6
    assert all(p > 0 for p in r["leakage"]["states"].values())
    for p in r["pins"].values():
        assert p["rise_capacitance"] >= p["detail"]["rise_holding"]
        assert p["rise_capacitance"] >= p["detail"]["rise_switching"]


# --------------------------------------------------------------------------- independent bench
# The bench runs once per corner per test session into build/test_cache (or the build's own
# run is read when its key matches): charlib.independent_cached.

N1, N2 = len(SPEC["liberty"]["index_1_slew_ns"]), len(SPEC["liberty"]["index_2_load_pf"])
MID = (N1 // 2, N2 // 2)
POINTS = [(i, j) for i in range(N1) for j in range(N2)]
OFF_MID = [p for p in POINTS if p != MID]
POWER = tuple(charlib.POWER_TABLES)                       # rise_power, fall_power
KINDS = liberty.TABLES + POWER
PLANTS = ROOT / "tests" / "cases" / "liberty_plants"


def load_plant(name: str):
    """Import tests/cases/liberty_plants/<name>.py (a deliberate test bug) as a module."""
    path = PLANTS / f"{name}.py"
    assert "DELIBERATE TEST BUG" in "\n".join(path.read_text().splitlines()[:3]), path
    if str(PLANTS) not in sys.path:
        sys.path.insert(0, str(PLANTS))                   # for the plants' helper, _tables
    spec = importlib.util.spec_from_file_location(f"liberty_plant_{name}", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


@pytest.fixture(scope="module")
def indep():
    return {c: charlib.independent_cached(
        CELL, recorded_netlist(c), c, paths.BUILD / "test_cache" / CELL / f"indep_{c}", SPEC,
        reuse=[paths.BUILD / CELL / f"indep_{c}"]) for c in CORNERS}


def _cell(path):
    return liberty.parse_liberty(path)["cells"][CELL]


def expected_entries() -> int:
    """Liberty entries one cell's check judges: every entry of the six tables of each of the
    two arcs, three capacitances per input, each leakage state and cell_leakage_power."""
    return 2 * len(KINDS) * N1 * N2 + 3 * 2 + len(charlib.stable_states()) + 1


def power_tables(indep_c: dict) -> dict:
    """internal_power tables (Liberty units) equal to the bench's: internal_energy of its
    supply energy over each output transition (the references of the limit tests)."""
    e = charlib.energy_unit_j(SPEC)
    b = charlib.bench_settings(indep_c["corner"], SPEC)
    idx1 = [s / liberty.units(SPEC)["time"] for s in b.slews]
    idx2 = [c / liberty.units(SPEC)["cap"] for c in b.loads]
    out = {}
    for pin, tabs in indep_c["tables"].items():
        out[pin] = {name: {"index_1": idx1, "index_2": idx2, "index_3": None, "values": [
            [liberty.internal_energy(tabs[key][i][j], b.loads[j], b.vdd) / e for j in range(N2)]
            for i in range(N1)]} for name, key in charlib.POWER_TABLES.items()}
    return out


def base_cell(corner: str, indep_c: dict) -> dict:
    """The parsed committed Liberty cell, the base of the planted copies (it must hold
    internal_power tables for both arcs)."""
    cell = _cell(tl.committed(corner))
    assert set(cell["pins"]["Y"].get("internal_power") or {}) == {"A", "B"}, \
        f"the committed {corner} Liberty has no internal_power for both arcs"
    return cell


def new_misses(cell: dict, base: dict, indep_c: dict) -> list[str]:
    """Misses of `cell` that the unplanted `base` does not have."""
    before = set(charlib.compare_independent(base, indep_c, SPEC))
    return [m for m in charlib.compare_independent(cell, indep_c, SPEC) if m not in before]


@pytest.mark.parametrize("corner", CORNERS)
def test_independent_bench_agrees_with_committed(indep, corner):
    """The build's check: the committed Liberty, every entry, against the bench."""
    m = charlib.compare_liberty_file(tl.committed(corner), CELL, indep[corner], SPEC)
    assert list(m) == []
    assert m.compared == expected_entries()
    assert m.table_entries == 2 * len(KINDS) * N1 * N2


@pytest.mark.parametrize("corner", CORNERS)
def test_base_copy_passes_with_every_entry_compared(indep, corner):
    """The base of the plants below passes, and every entry of it was judged."""
    m = charlib.compare_independent(base_cell(corner, indep[corner]), indep[corner], SPEC)
    assert list(m) == [] and m.compared == expected_entries()


def test_independent_bench_runs_every_point(indep):
    for c in CORNERS:
        r = indep[c]
        assert sorted(map(tuple, r["points"])) == POINTS
        for pin in "AB":
            for k in charlib.BENCH_TABLES:
                assert all(r["tables"][pin][k][i][j] is not None for i, j in POINTS), (c, pin, k)
            # the middle-entry figures (the report's) are the tables' middle entries
            for k, v in r["arcs"][pin].items():
                assert v == r["tables"][pin][k][MID[0]][MID[1]]
            assert r["energy"][pin]["rise"] == r["tables"][pin]["energy_rise"][MID[0]][MID[1]]


# --------------------------------------------------------------------------- planted copies


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("pin", ["A", "B"])
@pytest.mark.parametrize("table", KINDS)
@pytest.mark.parametrize("ij", OFF_MID, ids=[f"{i}{j}" for i, j in OFF_MID])
def test_plant_entry_doubled(indep, corner, pin, table, ij):
    base = base_cell(corner, indep[corner])
    bad = load_plant("entry_doubled").apply(copy.deepcopy(base), pin, table, *ij)
    miss = new_misses(bad, base, indep[corner])
    assert miss and all(f"{pin}->Y {table}[{ij[0]}][{ij[1]}]" in m for m in miss), miss


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("pin", ["A", "B"])
@pytest.mark.parametrize("table", KINDS)
def test_plant_table_transposed(indep, corner, pin, table):
    base = base_cell(corner, indep[corner])
    bad = load_plant("table_transposed").apply(copy.deepcopy(base), pin, table)
    miss = new_misses(bad, base, indep[corner])
    assert miss and all(f"{pin}->Y {table}[" in m for m in miss), miss
    assert not any(f"[{MID[0]}][{MID[1]}]" in m for m in miss)       # the middle did not move


@pytest.mark.parametrize("corner", CORNERS)
def test_plant_arcs_swapped(indep, corner):
    base = base_cell(corner, indep[corner])
    miss = new_misses(load_plant("arcs_swapped").apply(copy.deepcopy(base)), base, indep[corner])
    assert any("A->Y" in m for m in miss) and any("B->Y" in m for m in miss), miss


@pytest.mark.parametrize("corner", CORNERS)
def test_plant_cell_rise_alone_swapped(indep, corner):
    base = base_cell(corner, indep[corner])
    miss = new_misses(load_plant("cell_rise_swapped").apply(copy.deepcopy(base)), base,
                      indep[corner])
    assert miss and all(" cell_rise[" in m for m in miss), miss
    assert any("A->Y" in m for m in miss) and any("B->Y" in m for m in miss), miss


# Each other table alone exchanged between A and B. A swap the check does not catch stays
# here as an expected failure (strict: catching it fails the test, so the row must go) and
# is a row of the unmet list (dicelo.unmet).
# (table, corner) pairs, from the committed Liberty of the 8-site cell (views run of
# 2026-12-17 18:43 UTC): A's and B's tables differ by less than the limit there.
UNCAUGHT_ALONE_SWAPPED = {("rise_transition", "tt"), ("rise_transition", "ss")}


@pytest.mark.parametrize("table,corner", [
    pytest.param(t, c, marks=pytest.mark.xfail(
        strict=True, reason="listed miss on the unmet list: A and B differ by less than the limit"))
    if (t, c) in UNCAUGHT_ALONE_SWAPPED else (t, c)
    for t in ("cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")
    for c in CORNERS])
def test_plant_one_table_alone_swapped(indep, corner, table):
    base = base_cell(corner, indep[corner])
    miss = new_misses(load_plant("cell_rise_swapped").apply(copy.deepcopy(base), table=table),
                      base, indep[corner])
    assert miss and all(f" {table}[" in m for m in miss), miss


def test_each_uncaught_swap_is_on_the_unmet_list():
    from dicelo.unmet import NOT_BUILT
    for t, c in UNCAUGHT_ALONE_SWAPPED:
        rows = [what for _, what, _ in NOT_BUILT if what.startswith(f"{t} alone swapped (")]
        assert any(c in row.split("(")[1].split(")")[0].split(", ") for row in rows), (t, c)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("pin", ["A", "B"])
@pytest.mark.parametrize("rise,fall", [("cell_rise", "cell_fall"),
                                       ("rise_transition", "fall_transition"),
                                       ("rise_power", "fall_power")])
def test_plant_rise_table_given_as_fall(indep, corner, pin, rise, fall):
    base = base_cell(corner, indep[corner])
    bad = load_plant("rise_as_fall").apply(copy.deepcopy(base), pin, rise, fall)
    miss = new_misses(bad, base, indep[corner])
    assert miss and all(f"{pin}->Y {fall}[" in m for m in miss), miss


# the text-edited copies of the committed file (tests/test_liberty.py's helpers), middle entry


def _edits(indep_c):
    """(what, edit) pairs that each plant one wrong figure in a copy of the Liberty file."""
    out = []
    for rel in ("A", "B"):
        for t in liberty.TABLES:
            for f in (2.0, 0.5):
                out.append((f"{rel}->Y {t} middle x {f}",
                            lambda x, rel=rel, t=t, f=f: tl.set_entry(x, rel, t, *MID, lambda v: v * f)))
        for a in ("capacitance", "rise_capacitance", "fall_capacitance"):
            for f in (2.0, 0.5):
                out.append((f"{rel} {a} x {f}",
                            lambda x, rel=rel, a=a, f=f: tl.set_pin_attr(x, rel, a, lambda v: v * f)))
    for w in indep_c["leakage"]:
        for f in (2.0, 0.5):
            out.append((f"leakage {w} x {f}", lambda x, w=w, f=f: tl.set_leakage(x, w, lambda v: v * f)))
    for f in (2.0, 0.5):
        out.append((f"cell_leakage_power x {f}",
                    lambda x, f=f: tl.set_cell_attr(x, "cell_leakage_power", lambda v: v * f)))
    # swapped edges
    out += [("cell_rise and cell_fall swapped", lambda x: tl.swap_names(x, "cell_rise", "cell_fall")),
            ("rise and fall transition swapped",
             lambda x: tl.swap_names(x, "rise_transition", "fall_transition")),
            ("rise and fall capacitance swapped",
             lambda x: tl.swap_names(x, "rise_capacitance", "fall_capacitance"))]
    # min for max (and for the mean)
    leaks = list(indep_c["leakage"].values())
    for name, val in (("greatest", max(leaks)), ("least", min(leaks))):
        out.append((f"cell_leakage_power set to the {name} state",
                    lambda x, val=val: tl.set_cell_attr(x, "cell_leakage_power", lambda v: val * 1e9)))
    for pin, d in indep_c["pins"].items():
        for e in ("rise", "fall"):
            least = min(d[f"{e}_switching"], d[f"{e}_holding"]) * 1e12
            out.append((f"{pin} {e}_capacitance set to the smaller of switching and holding",
                        lambda x, pin=pin, e=e, least=least:
                        tl.set_pin_attr(x, pin, f"{e}_capacitance", lambda v: least)))
    return out


def _edit_names():
    fake = {"leakage": {w: 1.0 for w in ("!A&!B&!Y", "!A&B&!Y", "!A&B&Y", "A&!B&!Y", "A&!B&Y",
                                         "A&B&Y")},
            "pins": {p: {"rise_switching": 1, "rise_holding": 1, "fall_switching": 1,
                         "fall_holding": 1} for p in "AB"}}
    return [w for w, _ in _edits(fake)]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("what", _edit_names())
def test_independent_bench_catches_planted_errors(tmp_path, indep, corner, what):
    edit = dict(_edits(indep[corner]))[what]
    bad = tl.damaged(tl.committed(corner), tmp_path / "bad.lib", what, edit)
    base = _cell(tl.committed(corner))
    assert new_misses(_cell(bad), base, indep[corner]) != []


# garbled inputs


@pytest.mark.parametrize("corner", CORNERS)
def test_plant_liberty_without_the_cell(tmp_path, indep, corner):
    text = load_plant("no_cell").apply(tl.committed(corner).read_text(), CELL)
    p = tmp_path / "no_cell.lib"
    p.write_text("/* deliberate test bug: the cell renamed (tests/cases/liberty_plants/no_cell.py) */\n"
                 + text)
    m = charlib.compare_liberty_file(p, CELL, indep[corner], SPEC)
    assert len(m) == 1 and "not in" in m[0] and m.compared == 0


@pytest.mark.parametrize("corner", CORNERS)
def test_plant_liberty_text_with_a_missing_row(tmp_path, indep, corner):
    text = load_plant("missing_row_text").apply(tl.committed(corner).read_text())
    p = tmp_path / "missing_row.lib"
    p.write_text("/* deliberate test bug: a values row removed "
                 "(tests/cases/liberty_plants/missing_row_text.py) */\n" + text)
    m = charlib.compare_liberty_file(p, CELL, indep[corner], SPEC)
    assert len(m) == 1 and "not read" in m[0]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("table", KINDS)
@pytest.mark.parametrize("plant", ["missing_row", "table_removed"])
def test_plant_table_of_the_wrong_shape_or_missing(indep, corner, table, plant):
    base = base_cell(corner, indep[corner])
    bad = load_plant(plant).apply(copy.deepcopy(base), "B", table)
    miss = new_misses(bad, base, indep[corner])
    assert len(miss) == 1 and f"B->Y {table}" in miss[0], miss


IDX_REL = SPEC["tolerances"]["independent_index_rel"]


@pytest.mark.parametrize("index,k", [("index_1", 0), ("index_2", N2 - 1)])
@pytest.mark.parametrize("factor,ok", [(1 + 0.5 * IDX_REL, True), (1 - 0.5 * IDX_REL, True),
                                       (1 + 2 * IDX_REL, False), (1 - 2 * IDX_REL, False)])
def test_plant_table_axis_just_inside_or_past_the_index_limit(indep, index, k, factor, ok):
    base = base_cell("tt", indep["tt"])
    bad = load_plant("axis_changed").apply(copy.deepcopy(base), "A", "cell_fall", index, k, factor)
    miss = new_misses(bad, base, indep["tt"])
    assert (miss == []) if ok else (len(miss) == 1 and "axes" in miss[0]), miss


@pytest.mark.parametrize("how", ["del", "none"])
@pytest.mark.parametrize("key", ["cell_rise", "fall_transition", "energy_rise"])
def test_plant_bench_result_with_a_missing_entry(indep, how, key):
    base = base_cell("tt", indep["tt"])
    ind = load_plant("bench_entry_missing").apply(copy.deepcopy(indep["tt"]), "A", key, 0, 2, how)
    m = charlib.compare_independent(base, ind, SPEC)
    assert m and all("A->Y" in x for x in m), list(m)
    assert m.compared < expected_entries()


def test_bench_result_with_other_axes_or_no_arc_fails(indep):
    base = base_cell("tt", indep["tt"])
    ind = copy.deepcopy(indep["tt"])
    ind["index_2_f"] = ind["index_2_f"][:-1]
    assert charlib.compare_independent(base, ind, SPEC)
    ind = copy.deepcopy(indep["tt"])
    del ind["tables"]["B"]
    m = charlib.compare_independent(base, ind, SPEC)
    assert any("B->Y: no tables" in x for x in m)
    del ind["tables"]["A"]
    assert charlib.compare_independent(base, ind, SPEC)


# --------------------------------------------------------------------------- limits


def _largest_entry(vals):
    """(i, j) of the entry of largest magnitude (where the relative limit is the widest)."""
    return max(POINTS, key=lambda p: abs(vals[p[0]][p[1]]))


def _set(cell, pin, table, i, j, value):
    group = cell["pins"]["Y"]["internal_power"][pin] if table in POWER else \
        cell["pins"]["Y"]["timing"][pin]["tables"]
    group[table]["values"][i][j] = value


def _ref(indep_c, pin, table):
    """The bench's table in Liberty units, and its (rel, abs) limit in Liberty units."""
    u, tol, ch = liberty.units(SPEC), SPEC["tolerances"], SPEC["charlib"]
    if table in POWER:
        return (power_tables(indep_c)[pin][table]["values"],
                (ch["independent_energy_rel"],
                 ch["independent_internal_energy_abs_fj"] * 1e-15 / charlib.energy_unit_j(SPEC)))
    return ([[x / u["time"] for x in r] for r in indep_c["tables"][pin][table]],
            (tol["independent_rel"], tol["independent_abs_ns"] * 1e-9 / u["time"]))


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("pin", ["A", "B"])
@pytest.mark.parametrize("table", KINDS)
@pytest.mark.parametrize("side", [+1, -1])
@pytest.mark.parametrize("past", [False, True])
def test_table_entry_just_inside_or_past_the_relative_limit(indep, corner, pin, table, side, past):
    """The entry of largest magnitude (not the middle one), moved to just inside or just past
    the relative limit on each side; every other entry left equal to the bench."""
    ref, (rel, abs_) = _ref(indep[corner], pin, table)
    i, j = _largest_entry(ref)
    assert (i, j) != MID and rel * abs(ref[i][j]) > abs_
    cell = base_cell(corner, indep[corner])
    _set(cell, pin, table, i, j, ref[i][j] + side * rel * abs(ref[i][j]) * (1.001 if past else 0.999))
    miss = new_misses(cell, base_cell(corner, indep[corner]), indep[corner])
    assert (len(miss) == 1 and f"{pin}->Y {table}[{i}][{j}]" in miss[0]) if past else miss == []


@pytest.mark.parametrize("table", ["cell_fall", "fall_power"])
@pytest.mark.parametrize("frac,ok", [(0.99, True), (-0.99, True), (1.01, False), (-1.01, False)])
def test_table_entry_absolute_limit(indep, table, frac, ok):
    """The absolute limit at a corner entry, on copies of the bench's result and of the cell
    whose entry is small enough that the relative limit is below the absolute one."""
    ind = copy.deepcopy(indep["tt"])
    cell = base_cell("tt", ind)
    i, j = 0, N2 - 1
    ref, (rel, abs_) = _ref(ind, "B", table)
    if table in POWER:
        # bench supply energy such that the internal energy is a tenth of the absolute limit
        b = charlib.bench_settings("tt", SPEC)
        small = abs_ / 10
        ind["tables"]["B"]["energy_fall"][i][j] = (small * charlib.energy_unit_j(SPEC)
                                                   + 0.5 * b.loads[j] * b.vdd ** 2)
    else:
        small = abs_ / 10
        ind["tables"]["B"][table][i][j] = small * liberty.units(SPEC)["time"]
    assert rel * small < abs_
    _set(cell, "B", table, i, j, small + frac * abs_)
    miss = charlib.compare_independent(cell, ind, SPEC)
    assert (list(miss) == []) if ok else (len(miss) == 1 and f"B->Y {table}[{i}][{j}]" in miss[0])


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("factor,ok", [(0.9999, True), (1.0001, False)])
def test_independent_cap_and_leakage_relative_limits(tmp_path, indep, corner, factor, ok):
    """Just inside and just past the capacitance and leakage limits, on each side."""
    ch = SPEC["charlib"]
    for side in (+1, -1):
        d = indep[corner]["pins"]["B"]
        rise_pf = max(d["rise_switching"], d["rise_holding"]) * 1e12
        f = 1 + side * ch["independent_cap_rel"] * factor
        bad = tl.damaged(tl.committed(corner), tmp_path / "bad.lib", "B rise_capacitance set",
                         lambda x: tl.set_pin_attr(x, "B", "rise_capacitance", lambda v: rise_pf * f))
        miss = new_misses(_cell(bad), _cell(tl.committed(corner)), indep[corner])
        assert (miss == []) if ok else (len(miss) == 1 and "rise_capacitance" in miss[0])
        w = "A&!B&Y"
        nw = indep[corner]["leakage"][w] * 1e9
        f = 1 + side * ch["independent_leakage_rel"] * factor
        bad = tl.damaged(tl.committed(corner), tmp_path / "bad2.lib", f"leakage {w} set",
                         lambda x: tl.set_leakage(x, w, lambda v: nw * f))
        miss = new_misses(_cell(bad), _cell(tl.committed(corner)), indep[corner])
        assert (miss == []) if ok else (len(miss) == 1 and w in miss[0])


@pytest.mark.parametrize("kind", ["cap", "leakage"])
@pytest.mark.parametrize("frac,ok", [(0.99, True), (-0.99, True), (1.01, False), (-1.01, False)])
def test_independent_absolute_limits(indep, kind, frac, ok):
    """The capacitance and leakage absolute limits, on a copy of the independent result with
    a small value set so that the relative limit is below the absolute one."""
    ind = copy.deepcopy(indep["tt"])
    cell = base_cell("tt", ind)
    ch = SPEC["charlib"]
    if kind == "cap":
        for e in ("rise_switching", "rise_holding"):
            ind["pins"]["A"][e] = 0.0005e-12
        lim = ch["independent_cap_abs_pf"]
        cell["pins"]["A"]["rise_capacitance"] = 0.0005 + frac * lim
        # keep the mean consistent so that only rise_capacitance is judged
        fall = max(ind["pins"]["A"]["fall_switching"], ind["pins"]["A"]["fall_holding"]) * 1e12
        cell["pins"]["A"]["capacitance"] = (0.0005 + fall) / 2
    else:
        ind["leakage"]["A&B&Y"] = 1e-5 * 1e-9
        lim = ch["independent_leakage_abs_nw"]
        cell["leakage"]["A&B&Y"] = 1e-5 + frac * lim
        cell["cell_leakage_power"] = charlib.mean_leakage(ind["leakage"]) * 1e9
    miss = charlib.compare_independent(cell, ind, SPEC)
    assert (list(miss) == []) if ok else len(miss) == 1


def test_greatest_labelled_in_both_orders():
    lo, hi = (0.2, "lo"), (0.7, "hi")
    assert charlib.greatest_labelled([lo, hi]) == hi
    assert charlib.greatest_labelled([hi, lo]) == hi
    with pytest.raises(charlib.CharError):
        charlib.greatest_labelled([])


@pytest.mark.parametrize("near", ["A", "B"])
def test_worst_entry_is_the_nearest_its_limit(indep, near):
    """Two entries moved, one to 0.3 and one to 0.9 of its limit, on either arc: the worst
    entry reported is the 0.9 one whichever arc is judged first."""
    ind = indep["tt"]
    cell = base_cell("tt", ind)
    for pin, frac, table, (i, j) in ((near, 0.9, "cell_rise", (0, 0)),
                                     ("B" if near == "A" else "A", 0.3, "cell_fall", (2, 2))):
        ref, (rel, abs_) = _ref(ind, pin, table)
        lim = max(rel * abs(ref[i][j]), abs_)
        _set(cell, pin, table, i, j, ref[i][j] + frac * lim)
    m = charlib.compare_independent(cell, ind, SPEC)
    assert list(m) == []
    assert m.worst[1] == f"{near}->Y cell_rise[0][0]" and m.worst[0] == pytest.approx(0.9, rel=1e-3)


# --------------------------------------------------------------------------- the check and the bench


def test_independent_check_that_cannot_run_is_a_miss(tmp_path):
    miss = charlib.independent_check("tt", str(tmp_path / "none.spice"), SPEC, tmp_path)
    assert len(miss) == 1 and "not run" in miss[0]


def test_independent_check_keeps_the_count_of_entries(monkeypatch, tmp_path, indep):
    """build.py reads keep[cell]["entries_compared"]: the count of the file's comparison.
    The bench is the cached run here."""
    monkeypatch.setattr(charlib, "independent_bench", lambda *a, **k: copy.deepcopy(indep["tt"]))
    keep: dict = {}
    miss = charlib.independent_check("tt", str(recorded_netlist("tt")), SPEC, tmp_path, keep)
    m = charlib.compare_liberty_file(tl.committed("tt"), CELL, indep["tt"], SPEC)
    assert miss == [f"tt: {CELL}: {x}" for x in m]
    k = keep[CELL]
    assert k["entries_compared"] == m.compared > 2 * len(liberty.TABLES) * N1 * N2
    assert k["table_entries_compared"] == m.table_entries
    assert k["arcs"] == indep["tt"]["arcs"] and k["energy"] == indep["tt"]["energy"]


def _fake_meas(dut, b, pts, **over) -> dict:
    """meas results of the arc sessions for a cell that behaves: distinct known figures per
    arc, point and edge (k = 1 + slew index + 10 load index + 100 for B)."""
    v = b.vdd
    got = {}
    for sw, pin in enumerate(dut.inputs):
        for i, j in pts:
            tag = charlib._itag(pin, i, j)
            k = 1 + i + 10 * j + 100 * sw
            got.update({f"y0_{tag}": 0.0, f"y1_{tag}": 0.0, f"y2_{tag}": v, f"y3_{tag}": v,
                        f"y4_{tag}": 0.0, f"hmin_{tag}": v, f"hmax_{tag}": 0.0,
                        f"d_rise_{tag}": k * 1e-12, f"d_fall_{tag}": k * 2e-12,
                        f"t_rise_{tag}": k * 3e-12, f"t_fall_{tag}": k * 4e-12,
                        f"qd_r_{tag}": -k * 5e-15 / v, f"qd_f_{tag}": -k * 6e-15 / v,
                        f"qs_r_{tag}": -k * 1e-15 * v, f"qs_f_{tag}": k * 2e-15 * v,
                        f"qh_r_{tag}": -k * 3e-15 * v, f"qh_f_{tag}": k * 4e-15 * v})
    got.update(over)
    return got


def test_independent_arcs_assembles_every_entry_in_place():
    """Each meas result lands in its own arc, edge and [slew][load] entry (catches a swap of
    the arcs, of rise and fall, or of the axes in the assembly)."""
    dut = charlib.as_dut(CELL, SCHEMATIC)
    b = charlib.bench_settings("tt", SPEC)
    r = charlib.independent_arcs(_fake_meas(dut, b, POINTS), dut, b, POINTS)
    for sw, pin in enumerate("AB"):
        for i, j in POINTS:
            k = 1 + i + 10 * j + 100 * sw
            t = r["tables"][pin]
            assert [t[n][i][j] for n in charlib.BENCH_TABLES] == pytest.approx(
                [k * 1e-12, k * 2e-12, k * 3e-12, k * 4e-12, k * 5e-15, k * 6e-15])
    km = [1 + MID[0] + 10 * MID[1] + 100 * sw for sw in (0, 1)]
    assert r["pins"]["A"]["rise_switching"] == pytest.approx(km[0] * 1e-15)
    assert r["pins"]["A"]["fall_switching"] == pytest.approx(km[0] * 2e-15)
    assert r["pins"]["A"]["rise_holding"] == pytest.approx(km[1] * 3e-15)   # while B switches
    assert r["pins"]["B"]["fall_holding"] == pytest.approx(km[0] * 4e-15)


@pytest.mark.parametrize("held", ["high", "low"])
@pytest.mark.parametrize("frac,ok", [(0.999, True), (1.001, False)])
def test_independent_hold_threshold(held, frac, ok):
    """A held output just inside or just past [charlib] hold_threshold_frac x VDD."""
    dut = charlib.as_dut(CELL, SCHEMATIC)
    b = charlib.bench_settings("tt", SPEC)
    level = b.hold * b.vdd
    tag = charlib._itag("B", 2, 0)
    over = ({f"hmin_{tag}": level * (2 - frac)} if held == "high"
            else {f"hmax_{tag}": level * frac})
    got = _fake_meas(dut, b, POINTS, **over)
    if ok:
        charlib.independent_arcs(got, dut, b, POINTS)
    else:
        with pytest.raises(charlib.CharError, match="held output"):
            charlib.independent_arcs(got, dut, b, POINTS)


@pytest.mark.parametrize("which", [0, 1, 2, 3, 4])
def test_independent_wrong_output_level_fails(which):
    dut = charlib.as_dut(CELL, SCHEMATIC)
    b = charlib.bench_settings("tt", SPEC)
    tag = charlib._itag("A", 0, 1)
    expect = [0.0, 0.0, b.vdd, b.vdd, 0.0][which]
    got = _fake_meas(dut, b, POINTS, **{f"y{which}_{tag}": abs(b.vdd - expect)})
    with pytest.raises(charlib.CharError, match="output levels"):
        charlib.independent_arcs(got, dut, b, POINTS)


def test_independent_bench_without_an_energy_meas_fails(monkeypatch, tmp_path):
    """A log that lacks one of the supply-charge meas results is a failed run, not a zero."""
    dut = charlib.as_dut(CELL, recorded_netlist("tt"))
    b = charlib.bench_settings("tt", SPEC)
    _, names_a = charlib.independent_deck(dut, b, 0, POINTS)
    _, names_b = charlib.independent_deck(dut, b, 1, POINTS)
    _, names_l = charlib.independent_leak_deck(dut, b)
    assert {"qd_r_a11", "qd_f_a02", "qd_r_b20", "qd_f_b11"} <= set(names_a + names_b)
    assert len(names_a) == len(names_b) == N1 * N2 * len(charlib.ARC_MEASURES)
    logs = {"A": "\n".join(f"{n} = 1.0e-3" for n in names_a),
            "B": "\n".join(f"{n} = 1.0e-3" for n in names_b if n != "qd_f_b02"),
            "leak": "\n".join(f"{n} = 1.0e-3" for n in names_l)}
    monkeypatch.setattr(charlib, "_simulate",
                        lambda deck, run_dir, name, vectors=None: logs[Path(run_dir).name.split("_")[-1]])
    with pytest.raises(charlib.CharError, match="qd_f_b02"):
        charlib.independent_bench(dut, None, "tt", tmp_path, SPEC)


def test_independent_points():
    b = charlib.bench_settings("tt", SPEC)
    assert charlib.independent_points(b) == POINTS
    assert charlib.independent_points(b, "middle") == [MID]
    with pytest.raises(charlib.CharError):
        charlib.independent_points(b, "corners")


@pytest.mark.parametrize("corner", CORNERS)
def test_independent_energy_of_an_output_rise_holds_at_least_the_loads_cv2(indep, corner):
    """Charging the load draws C V^2 from the supply (half of it stored); the output fall
    draws a positive amount too.  At every point.  Catches a sign or a halving."""
    b = charlib.bench_settings(corner, SPEC)
    for pin, t in indep[corner]["tables"].items():
        for i, j in POINTS:
            assert t["energy_rise"][i][j] >= b.loads[j] * b.vdd ** 2, (pin, i, j)
            assert t["energy_fall"][i][j] > 0, (pin, i, j)


@pytest.mark.parametrize("drop", ["leakage", "pins", "one charge"])
def test_bench_result_without_leakage_or_charges_is_a_miss(indep, drop):
    base = base_cell("tt", indep["tt"])
    ind = copy.deepcopy(indep["tt"])
    if drop == "one charge":
        del ind["pins"]["B"]["fall_holding"]
    else:
        ind[drop] = {}
    m = charlib.compare_independent(base, ind, SPEC)
    assert m and m.compared < expected_entries(), list(m)
