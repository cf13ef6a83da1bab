"""Comparison with the kit's maj3 (X fed back to C): the worst-value selection, the kit
cell's extraction, and the report figures of both cells."""
from __future__ import annotations

import copy
import re

import pytest

from dicelo import ROOT, charlib, compare_ref, liberty, paths
from dicelo.spec import load_spec

import test_liberty as tl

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
    line = charlib.instance(dut, charlib.subckt_ports(nl, ref), "1", "a", "b", "y", "p")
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
def reference():
    return compare_ref.reference_figures(CORNERS, paths.BUILD / "test_cache" / "reference",
                                         SPEC, jobs=3)


@pytest.fixture(scope="module")
def ours():
    rec = liberty.recorded_inputs(tl.committed("tt"))[CELL]
    netlist = ROOT / rec["netlist"]
    res = {c: charlib.characterise_cached(CELL, netlist, c, paths.BUILD / "test_cache" / CELL / c,
                                          SPEC, jobs=3) for c in CORNERS}
    width = rec["width_nm"] if rec["area_from"] == "width_nm argument" else None
    return compare_ref.figures(CELL, netlist, CORNERS, paths.BUILD / "test_cache" / "ours", SPEC,
                               width_nm=width, results=res), rec


def _check_figures(f):
    assert set(f["corners"]) == set(CORNERS)
    assert f["slew_ns"] == pytest.approx(SPEC["liberty"]["index_1_slew_ns"][1])
    assert f["load_pf"] == pytest.approx(SPEC["liberty"]["index_2_load_pf"][1])
    delays = [(v, f"{c} {arc} {e}") for c, d in f["corners"].items() for e in ("rise", "fall")
              for arc, v in d[f"delay_{e}_ns"].items()]
    assert f["worst"]["delay_ns"]["value"] == max(v for v, _ in delays)
    for c, d in f["corners"].items():
        states = d["leakage_nw"]["states"]
        assert len(states) == 6
        assert d["leakage_nw"]["mean"] == pytest.approx(sum(states.values()) / 6)
        assert all(v > 0 for e in ("rise", "fall") for v in d[f"energy_{e}_fj"].values())
    # ss is the slow corner for both cells
    assert all(f["corners"]["ss"]["delay_rise_ns"][a] > f["corners"]["tt"]["delay_rise_ns"][a]
               for a in f["corners"]["tt"]["delay_rise_ns"])


def test_reference_figures(reference):
    _check_figures(reference)
    assert reference["area_um2"] == pytest.approx(10.0096)
    assert set(reference["corners"]["tt"]["delay_rise_ns"]) == {"A->X", "B->X"}
    assert reference["feedback"] == "X fed back to C"


def test_our_figures_and_ratios(ours, reference):
    f, rec = ours
    _check_figures(f)
    assert f["area_um2"] == pytest.approx(rec["width_nm"] * SPEC["template"]["row_height_nm"] / 1e6)
    r = compare_ref.ratios(f, reference)
    assert r["area"] == pytest.approx(f["area_um2"] / 10.0096)
    assert set(r) == {"area", "delay_ns", "transition_ns", "energy_fj", "leakage_mean_nw"}
