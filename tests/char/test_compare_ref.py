"""Comparison with the kit's maj3 (X fed back to C): the worst-value selection, the kit
cell's extraction, and the report figures of both cells."""
from __future__ import annotations

import copy
import re

import pytest

from dicelo import ROOT, paths
from dicelo import logic
from dicelo.char import charlib, compare_ref, liberty
from dicelo.spec import load_spec

import test_liberty as tl

# The module fixtures below run in shared folders under build/test_cache: every test here goes
# to one xdist worker (make test runs pytest with --dist loadgroup), so no two run at once.
pytestmark = pytest.mark.xdist_group("compare_ref")

SPEC = load_spec()
CELL = "dicelo_hd__c2s_1"
CORNERS = list(SPEC["corners"])


# --------------------------------------------------------------------------- worst values


def test_greatest_in_both_orders():
    lo, hi = (1.0, "lo"), (2.0, "hi")
    assert compare_ref.greatest([lo, hi]) == hi
    assert compare_ref.greatest([hi, lo]) == hi
    with pytest.raises(charlib.CharError):
        compare_ref.greatest([])


def _fake(corner, cell="x", scale=1.0, fall_a=None, leak=1e-10):
    """A characterise()-shaped result whose middle entries are known."""
    def tab(v):
        return [[0.0] * 3, [0.0, v, 0.0], [0.0] * 3]
    arcs = {p: {"cell_rise": tab(scale * 100e-12 * (k + 1)),
                "cell_fall": tab(fall_a if (fall_a and p == "A") else scale * 150e-12),
                "rise_transition": tab(scale * 50e-12), "fall_transition": tab(scale * 40e-12),
                "energy_rise": tab(scale * 10e-15), "energy_fall": tab(scale * 5e-15 * (k + 1))}
            for k, p in enumerate("AB")}
    states = {"s1": leak, "s2": 3 * leak}
    return {"cell": cell, "corner": corner, "netlist": "n.spice", "output": "Y", "arcs": arcs,
            "leakage": {"states": states, "cell": 2 * leak},
            "pins": {p: {"capacitance": 2e-15} for p in "AB"}}


def _fake_states(order: int) -> dict:
    """_fake's result with A's fall arc firing from two states (as c2bp_1's A fall): B=1
    with a middle delay of 0.15 ns and B=0 with 0.17 ns (the worst of the cell), in the
    given order; the tables written as the main bench writes them."""
    r = _fake("tt")

    def tab(v):
        return [[0.0] * 3, [0.0, v, 0.0], [0.0] * 3]
    two = [("A&B&Y", {"cell_fall": 150e-12, "fall_transition": 40e-12, "energy_fall": 5e-15}),
           ("A&!B&Y", {"cell_fall": 170e-12, "fall_transition": 45e-12, "energy_fall": 6e-15})]
    two = two[::1 if order == 0 else -1]
    states = {p: {k: {"!A&B&!Y" if p == "A" else "A&!B&!Y": t} for k, t in a.items()}
              for p, a in r["arcs"].items()}
    for k in ("cell_fall", "fall_transition", "energy_fall"):
        states["A"][k] = {st: tab(v[k]) for st, v in two}
        states["B"][k] = {"!A&B&Y": r["arcs"]["B"][k]}
    r["arc_states"] = states
    r["arcs"] = charlib.tables_from_states(states)
    return r


@pytest.mark.parametrize("order", [0, 1])
def test_worst_edge_over_every_firing_state_in_both_orders(order):
    """An arc that fires from two states: the report's figure of the arc, its worst delay and
    the library table's worst edge are the greater state's, in either order of the states,
    and the label names that state; a result whose table holds less than its greatest state
    fails."""
    from dicelo.report import _worst_edge
    r = _fake_states(order)
    s = compare_ref.summarise({"tt": r}, (10.0, "test"), SPEC)
    c = s["corners"]["tt"]
    assert c["delay_fall_ns"]["A->Y"] == pytest.approx(0.17)
    assert c["transition_fall_ns"]["A->Y"] == pytest.approx(0.045)
    assert c["energy_fall_fj"]["A->Y"] == pytest.approx(6.0)
    assert s["worst"]["delay_ns"] == {"value": pytest.approx(0.2), "where": "tt B->Y rise"}
    assert _worst_edge(c, "delay") == pytest.approx(0.2)
    # B's rise below A's fall: A's fall from B=0 is the worst edge
    for st in r["arc_states"]["B"]["cell_rise"].values():
        st[1][1] = 100e-12
    r["arcs"] = charlib.tables_from_states(r["arc_states"])
    s = compare_ref.summarise({"tt": r}, (10.0, "test"), SPEC)
    assert s["worst"]["delay_ns"] == {"value": pytest.approx(0.17),
                                      "where": "tt A->Y fall (from A&!B&Y)"}
    assert _worst_edge(s["corners"]["tt"], "delay") == pytest.approx(0.17)
    r["arcs"]["A"]["cell_fall"][1][1] = 150e-12          # the least state's figure
    with pytest.raises(charlib.CharError, match="not the greatest"):
        compare_ref.summarise({"tt": r}, (10.0, "test"), SPEC)
    del r["arc_states"]["A"]["cell_fall"]
    with pytest.raises(charlib.CharError, match="no firing states"):
        compare_ref.summarise({"tt": r}, (10.0, "test"), SPEC)


@pytest.mark.parametrize("order", [("tt", "ss"), ("ss", "tt")])
def test_worst_values_in_both_orders(order):
    """Unequal corners, in both orders: the worst is the largest, with its label."""
    slow = {"tt": 1.0, "ss": 2.0}
    res = {c: _fake(c, scale=slow[c], leak=slow[c] * 1e-10) for c in order}
    s = compare_ref.summarise(res, (10.0, "test"), SPEC)
    assert s["worst"]["delay_ns"] == {"value": pytest.approx(0.4), "where": "ss B->Y rise"}
    assert s["worst"]["transition_ns"]["value"] == pytest.approx(0.1)
    assert s["worst"]["energy_fj"] == {"value": pytest.approx(20.0), "where": "ss A->Y rise"}
    assert s["worst"]["leakage_mean_nw"] == {"value": pytest.approx(0.4), "where": "ss"}
    assert s["corners"]["tt"]["leakage_nw"]["greatest"] == pytest.approx(0.3)
    # the states in the other order
    for c in order:
        res[c]["leakage"]["states"] = dict(reversed(list(res[c]["leakage"]["states"].items())))
    s = compare_ref.summarise(res, (10.0, "test"), SPEC)
    assert s["corners"]["tt"]["leakage_nw"]["greatest"] == pytest.approx(0.3)
    assert s["corners"]["ss"]["leakage_nw"]["greatest"] == pytest.approx(0.6)
    assert s["corners"]["tt"]["delay_fall_ns"]["A->Y"] == pytest.approx(0.15)


def _fake_arcs(edges: dict[str, tuple[str, ...]], delay: dict[tuple[str, str], float]) -> dict:
    """characterise()-shaped arcs with the tables of the given output edges per pin; the
    middle delay of (pin, edge) from `delay` (s), others 100 ps; energies 10 fJ."""
    def tab(v):
        return [[0.0] * 3, [0.0, v, 0.0], [0.0] * 3]
    out = {}
    for p, es in edges.items():
        out[p] = {}
        for e in es:
            out[p].update({f"cell_{e}": tab(delay.get((p, e), 100e-12)),
                           f"{e}_transition": tab(50e-12), f"energy_{e}": tab(10e-15)})
    return out


# (cell kind, output edges per pin, the arc given the greatest delay)
ONE_EDGE_CASES = [
    ("asymmetric: B rises only", {"A": ("rise", "fall"), "B": ("rise",)}, ("B", "rise")),
    ("asymmetric: A's fall", {"A": ("rise", "fall"), "B": ("rise",)}, ("A", "fall")),
    ("three pins: RESET_B's clear", {"A": ("rise", "fall"), "B": ("rise", "fall"),
                                     "RESET_B": ("rise", "fall")}, ("RESET_B", "fall")),
    ("three pins: B's rise", {"A": ("rise", "fall"), "B": ("rise", "fall"),
                              "RESET_B": ("rise", "fall")}, ("B", "rise")),
]


@pytest.mark.parametrize("kind,edges,worst", ONE_EDGE_CASES, ids=[c[0] for c in ONE_EDGE_CASES])
@pytest.mark.parametrize("order", [1, -1])
def test_worst_over_the_arcs_that_exist_in_both_orders(kind, edges, worst, order):
    """The worst delay is the greatest over the arcs that exist (no figure for c2bp's B fall),
    with unequal delays, the pins listed in both orders; a smaller delay elsewhere never wins."""
    delay = {worst: 700e-12}
    for p, es in edges.items():
        for e in es:
            delay.setdefault((p, e), 100e-12 + 10e-12 * len(delay))
    pins = list(edges)[::order]
    r = _fake("tt")
    r["arcs"] = _fake_arcs({p: edges[p] for p in pins}, delay)
    r["pins"] = {p: {"capacitance": 2e-15} for p in pins}
    s = compare_ref.summarise({"tt": r}, (10.0, "test"), SPEC)
    assert s["worst"]["delay_ns"] == {"value": pytest.approx(0.7),
                                      "where": f"tt {worst[0]}->Y {worst[1]}"}
    c = s["corners"]["tt"]
    for p, es in edges.items():
        for e in ("rise", "fall"):
            assert (f"{p}->Y" in c[f"delay_{e}_ns"]) == (e in es)
    # and the least is not taken: the greatest stays when the worst arc's value drops below
    # every other
    delay[worst] = 1e-12
    r["arcs"] = _fake_arcs({p: edges[p] for p in pins}, delay)
    s = compare_ref.summarise({"tt": r}, (10.0, "test"), SPEC)
    assert s["worst"]["delay_ns"]["value"] == pytest.approx(max(delay.values()) * 1e9)


def test_an_arc_of_the_independent_bench_missing_from_the_report_fails():
    figs, ind = _pair()
    del figs["corners"]["tt"]["delay_fall_ns"]["B->Y"]
    miss = compare_ref.compare_independent_figures(figs, ind, SPEC)
    assert any("tt B delay_fall_ns" in m for m in miss), miss


@pytest.mark.parametrize("first", ["A", "B"])
def test_worst_delay_across_arcs(first):
    """Within one corner the worst delay is the largest over arcs and edges, whichever
    arc is listed first."""
    r = _fake("tt", fall_a=900e-12)
    r["arcs"] = {k: r["arcs"][k] for k in ([first] + [p for p in "AB" if p != first])}
    s = compare_ref.summarise({"tt": r}, (10.0, "test"), SPEC)
    assert s["worst"]["delay_ns"] == {"value": pytest.approx(0.9), "where": "tt A->Y fall"}


def test_ratios():
    ours = {"area_um2": 5.0, "worst": {"delay_ns": {"value": 1.0}, "energy_fj": {"value": 4.0}}}
    ref = {"area_um2": 10.0, "worst": {"delay_ns": {"value": 2.0}, "energy_fj": {"value": 2.0}}}
    assert compare_ref.ratios(ours, ref) == {"area": 0.5, "delay_ns": 0.5, "energy_fj": 2.0}


# --------------------------------------------------------------------------- the kit cell


def test_extract_kit_cell(tmp_path):
    nl = compare_ref.extract_kit_cell(tmp_path, SPEC)
    ref = SPEC["library"]["reference_cell"]
    assert set(charlib.subckt_ports(nl, ref)) == {"A", "B", "C", "X", "VPWR", "VGND", "VPB", "VNB"}
    text = nl.read_text()
    assert len(re.findall(r"^X\S+ .*sky130_fd_pr__[np]fet", text, flags=re.M)) == 14
    assert len(re.findall(r"^C\S+ \S+ \S+ [0-9.]+f", text, flags=re.M)) > 10   # parasitic C
    # the bench instance ties C to the output node
    dut = compare_ref.reference_dut(nl, SPEC)
    line = charlib.instance(dut, charlib.subckt_ports(nl, ref), "1", ["a", "b"], "y", "p")
    ports = charlib.subckt_ports(nl, ref)
    nodes = dict(zip(ports, line.split()[1:-1]))
    assert nodes["C"] == nodes["X"] == "y" and nodes["A"] == "a" and nodes["B"] == "b"


def test_wrong_kit_fails(tmp_path):
    s = copy.deepcopy(SPEC)
    s["library"]["pdk"] = "nokit"
    with pytest.raises(RuntimeError):
        compare_ref.extract_kit_cell(tmp_path, s)


def test_missing_kit_cell_fails(tmp_path):
    s = copy.deepcopy(SPEC)
    s["library"]["reference_cell"] = "sky130_fd_sc_hd__nocell_1"
    with pytest.raises(Exception):
        compare_ref.extract_kit_cell(tmp_path, s)


# --------------------------------------------------------------------------- the figures


@pytest.fixture(scope="module")
def reference(worker_id):
    # a folder per xdist worker: without --dist loadgroup two workers build this fixture at
    # once, and one's extraction of the kit cell rewrote the netlist the other's sessions read
    return compare_ref.reference_figures(
        CORNERS, paths.BUILD / "test_cache" / f"reference_{worker_id}", SPEC, jobs=3)


CELLS = tl.CELLS
_OURS: dict = {}


def ours(cell: str):
    """Figures of `cell` from the committed Liberty's recorded netlist, from the shared cached
    characterisation (the build's Liberty-step run when its key matches)."""
    if cell not in _OURS:
        rec = liberty.recorded_inputs(tl.committed("tt"))[cell]
        netlist = ROOT / rec["netlist"]
        res = {c: charlib.characterise_cached(
            cell, netlist, c, paths.BUILD / "test_cache" / cell / c, SPEC, jobs=2,
            reuse=[paths.BUILD / "liberty" / c / "runs" / cell / c]) for c in CORNERS}
        width = rec["width_nm"] if rec["area_from"] == "width_nm argument" else None
        _OURS[cell] = (compare_ref.figures(cell, netlist, CORNERS, paths.BUILD / "test_cache" / "ours",
                                           SPEC, width_nm=width, results=res), rec)
    return _OURS[cell]


def _check_figures(f, n_states=6):
    assert set(f["corners"]) == set(CORNERS)
    assert f["slew_ns"] == pytest.approx(SPEC["liberty"]["index_1_slew_ns"][1])
    assert f["load_pf"] == pytest.approx(SPEC["liberty"]["index_2_load_pf"][1])
    delays = [(v, f"{c} {arc} {e}") for c, d in f["corners"].items() for e in ("rise", "fall")
              for arc, v in d[f"delay_{e}_ns"].items()]
    assert f["worst"]["delay_ns"]["value"] == max(v for v, _ in delays)
    for c, d in f["corners"].items():
        states = d["leakage_nw"]["states"]
        assert len(states) == n_states
        assert d["leakage_nw"]["mean"] == pytest.approx(sum(states.values()) / n_states)
        assert all(v > 0 for e in ("rise", "fall") for v in d[f"energy_{e}_fj"].values())
    # ss is the slow corner for both cells
    assert all(f["corners"]["ss"]["delay_rise_ns"][a] > f["corners"]["tt"]["delay_rise_ns"][a]
               for a in f["corners"]["tt"]["delay_rise_ns"])


def test_reference_figures(reference):
    _check_figures(reference)
    assert reference["area_um2"] == pytest.approx(10.0096)
    assert set(reference["corners"]["tt"]["delay_rise_ns"]) == {"A->X", "B->X"}
    assert reference["feedback"] == "X fed back to C"


@pytest.mark.parametrize("cell", CELLS)
def test_our_figures_and_ratios(cell, reference):
    f, rec = ours(cell)
    d = charlib.as_dut(charlib.cell_by_name(cell, SPEC))
    _check_figures(f, len(charlib.stable_states(d)))
    # the figures are those of the arcs that exist, by output edge
    arcs = logic.cell_arcs(charlib.cell_by_name(cell, SPEC), SPEC)
    for e in ("rise", "fall"):
        assert set(f["corners"]["tt"][f"delay_{e}_ns"]) == {f"{a.pin}->Y" for a in arcs
                                                            if a.out_edge == e}
    assert f["area_um2"] == pytest.approx(rec["width_nm"] * SPEC["template"]["row_height_nm"] / 1e6)
    r = compare_ref.ratios(f, reference)
    assert r["area"] == pytest.approx(f["area_um2"] / 10.0096)
    assert set(r) == {"area", "delay_ns", "transition_ns", "energy_fj", "leakage_mean_nw"}


# --------------------------------------------------------------------------- against the independent bench

def _indep_from(res: dict) -> dict:
    """An independent_bench()-shaped result equal to the middle entries of a _fake() result."""
    out = {"arcs": {}, "energy": {}, "leakage": dict(res["leakage"]["states"]), "pins": {}}
    for p, a in res["arcs"].items():
        out["arcs"][p] = {k: a[k][1][1] for k in ("cell_rise", "cell_fall", "rise_transition",
                                                  "fall_transition")}
        out["energy"][p] = {"rise": a["energy_rise"][1][1], "fall": a["energy_fall"][1][1]}
    return out


def _pair():
    res = {c: _fake(c, scale={"tt": 1.0, "ss": 2.0}[c]) for c in CORNERS}
    figs = compare_ref.summarise(res, (10.0, "test"), SPEC)
    return figs, {c: _indep_from(r) for c, r in res.items()}


def _limits(kind):
    tol, ch = SPEC["tolerances"], SPEC["charlib"]
    return {"time": (tol["independent_rel"], tol["independent_abs_ns"]),
            "energy": (ch["independent_energy_rel"], ch["independent_energy_abs_fj"]),
            "leakage": (ch["independent_leakage_rel"], ch["independent_leakage_abs_nw"])}[kind]


def test_equal_figures_pass():
    figs, ind = _pair()
    assert compare_ref.compare_independent_figures(figs, ind, SPEC) == []


# one figure in one corner on one arc moved just inside / just past its limit, both sides,
# while every other figure agrees
ITEMS = [("arcs", "cell_rise", "delay_rise_ns", 1e9, "time"),
         ("arcs", "cell_fall", "delay_fall_ns", 1e9, "time"),
         ("arcs", "rise_transition", "transition_rise_ns", 1e9, "time"),
         ("arcs", "fall_transition", "transition_fall_ns", 1e9, "time"),
         ("energy", "rise", "energy_rise_fj", 1e15, "energy"),
         ("energy", "fall", "energy_fall_fj", 1e15, "energy")]


@pytest.mark.parametrize("item", ITEMS, ids=[i[2] for i in ITEMS])
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("side", [+1, -1])
@pytest.mark.parametrize("past", [False, True])
def test_one_figure_just_inside_or_past_its_limit(item, corner, side, past):
    src, name, key, scale, kind = item
    figs, ind = _pair()
    rel, abs_ = _limits(kind)
    ref_si = ind[corner][src]["B"][name]
    lim = max(rel * ref_si * scale, abs_)                 # in the report's unit
    figs["corners"][corner][key]["B->Y"] = ref_si * scale + side * lim * (1.001 if past else 0.999)
    miss = compare_ref.compare_independent_figures(figs, ind, SPEC)
    assert bool(miss) == past
    if past:
        assert len(miss) == 1 and f"{corner} B->Y {key}" in miss[0]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("side", [+1, -1])
@pytest.mark.parametrize("past", [False, True])
def test_one_leakage_state_just_inside_or_past_its_limit(corner, side, past):
    figs, ind = _pair()
    rel, abs_ = _limits("leakage")
    ref = ind[corner]["leakage"]["s2"] * 1e9
    lim = max(rel * ref, abs_)
    figs["corners"][corner]["leakage_nw"]["states"]["s2"] = ref + side * lim * (1.001 if past else 0.999)
    miss = compare_ref.compare_independent_figures(figs, ind, SPEC)
    assert bool(miss) == past
    if past:
        assert any(f"{corner} leakage when s2" in m for m in miss)


def test_leakage_mean_past_its_limit_fails():
    figs, ind = _pair()
    figs["corners"]["ss"]["leakage_nw"]["mean"] *= 1.02
    miss = compare_ref.compare_independent_figures(figs, ind, SPEC)
    assert len(miss) == 1 and "ss leakage mean" in miss[0]


def test_rise_and_fall_energy_swapped_fails():
    figs, ind = _pair()
    e = figs["corners"]["tt"]
    e["energy_rise_fj"], e["energy_fall_fj"] = e["energy_fall_fj"], e["energy_rise_fj"]
    assert compare_ref.compare_independent_figures(figs, ind, SPEC)


def test_energy_halved_fails():
    figs, ind = _pair()
    figs["corners"]["tt"]["energy_fall_fj"]["A->Y"] /= 2
    assert compare_ref.compare_independent_figures(figs, ind, SPEC)


@pytest.mark.parametrize("damage", ["corner", "energy", "leakage_state"])
def test_missing_independent_figures_fail(damage):
    figs, ind = _pair()
    if damage == "corner":
        del ind["ss"]
    elif damage == "energy":
        del ind["tt"]["energy"]["A"]
    else:
        del ind["tt"]["leakage"]["s1"]
    assert compare_ref.compare_independent_figures(figs, ind, SPEC)


def _step_inputs():
    cell = charlib.cell_by_name(CELL, SPEC)
    char, indep = {}, {}
    for c in CORNERS:
        r = _fake(c, cell=CELL, scale={"tt": 1.0, "ss": 2.0}[c])
        r["netlist"] = str(paths.pex_spice(CELL))
        char[c] = {CELL: r}
        indep[c] = {CELL: _indep_from(r)}
    return cell, char, indep


def test_figures_step_takes_the_liberty_steps_characterisation_and_the_independent_run():
    from dicelo.build import step_compare
    cell, char, indep = _step_inputs()
    ref = compare_ref.summarise({c: _fake(c) for c in CORNERS}, (10.0, "test"), SPEC)
    out = step_compare(cell, SPEC, 5520, ref, char, indep)
    assert out["ours"]["corners"]["ss"]["delay_rise_ns"]["B->Y"] == pytest.approx(0.4)
    # the area comes from the committed LEF (its SIZE line), not from the width argument
    lef = (ROOT / "cells" / cell.function / f"{CELL}.lef").read_text()
    w, h = map(float, re.search(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", lef).groups())
    assert out["ratios"]["area"] == pytest.approx(w * h / 10.0)
    assert round(w * 1000) != 5520          # so that the LEF's width and the argument differ


@pytest.mark.parametrize("corner", CORNERS)
def test_figures_step_fails_when_one_independent_figure_disagrees(corner):
    from dicelo.build import GateFail, step_compare
    cell, char, indep = _step_inputs()
    indep[corner][CELL]["energy"]["A"]["fall"] *= 1.01
    ref = compare_ref.summarise({c: _fake(c) for c in CORNERS}, (10.0, "test"), SPEC)
    with pytest.raises(GateFail, match=f"{corner} A->Y energy_fall_fj"):
        step_compare(cell, SPEC, 5520, ref, char, indep)


def test_independent_figures_run_the_middle_point_only(monkeypatch, tmp_path):
    """The kit cell's figures are middle entries: its bench runs that point alone."""
    calls = []
    monkeypatch.setattr(charlib, "independent_bench",
                        lambda dut, nl, corner, run_dir, spec, points, jobs: calls.append(
                            (corner, points)) or {"corner": corner})
    out = compare_ref.independent_figures(charlib.as_dut(CELL, tmp_path / "x.spice"), CORNERS,
                                          tmp_path, SPEC)
    assert calls == [(c, "middle") for c in CORNERS] and set(out) == set(CORNERS)


@pytest.mark.parametrize("cell", CELLS)
def test_our_figures_agree_with_the_full_independent_bench(cell):
    """The report's figures against the middle entries of the all-points bench that the
    independent step runs (the run shared with tests/char/test_charlib.py)."""
    f, rec = ours(cell)
    netlist = ROOT / rec["netlist"]
    ind = {c: copy.deepcopy(charlib.independent_cached(
        cell, netlist, c, paths.BUILD / "test_cache" / cell / f"indep_{c}", SPEC,
        reuse=[paths.BUILD / cell / f"indep_{c}"])) for c in CORNERS}
    assert compare_ref.compare_independent_figures(f, ind, SPEC) == []
    # and a middle figure moved past its limit there is caught
    ind["tt"]["arcs"]["A"]["cell_fall"] *= 1 + 2 * SPEC["tolerances"]["independent_rel"]
    miss = compare_ref.compare_independent_figures(f, ind, SPEC)
    assert len(miss) == 1 and "tt A->Y delay_fall_ns" in miss[0]
