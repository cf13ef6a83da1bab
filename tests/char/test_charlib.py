"""Characterisation benches (dicelo.char.charlib): the arcs and walks from next_state, measurement
on synthetic waveforms, the postconditions, damaged netlists, and the independent bench
against the committed Liberty, over every cell of the library (dicelo.spec.all_cells)."""
from __future__ import annotations

import copy
import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

from _listed import expect_listed, listed
from dicelo import ROOT, paths
from dicelo import logic
from dicelo.char import charlib, liberty
from dicelo.spec import load_spec
from dicelo.tools import ToolError

import test_liberty as tl

# The module fixtures below run in shared folders under build/test_cache: every test here goes
# to one xdist worker (make test runs pytest with --dist loadgroup), so no two run at once.
pytestmark = pytest.mark.xdist_group("charlib")

SPEC = load_spec()
CELL = "dicelo_hd__c2s_1"
CELLS = tl.CELLS
CELL_DEFS = tl.CELL_DEFS
CORNERS = list(SPEC["corners"])
SCHEMATIC = ROOT / "cells" / "c2s" / f"{CELL}.spice"


def small_spec(slew_ns=0.05, load_pf=0.005) -> dict:
    """The spec with one-point Liberty axes, for short benches."""
    s = copy.deepcopy(SPEC)
    s["liberty"]["index_1_slew_ns"] = [slew_ns]
    s["liberty"]["index_2_load_pf"] = [load_pf]
    return s


def small_frame(spec: dict, corner: str = "tt"):
    """The committed Liberty's frame (dicelo.char.libframe) with `spec`'s [liberty] axes, for the
    independent bench on the short axes of small_spec."""
    import dataclasses
    return dataclasses.replace(charlib.committed_frame(corner, SPEC),
                               index_1=tuple(spec["liberty"]["index_1_slew_ns"]),
                               index_2=tuple(spec["liberty"]["index_2_load_pf"]))


def recorded_netlist(cell: str = CELL, corner: str = "tt"):
    return ROOT / liberty.recorded_inputs(tl.committed(corner))[cell]["netlist"]


def dut(cell: str = CELL, netlist=None) -> charlib.Dut:
    return charlib.as_dut(CELL_DEFS[cell], netlist)


# --------------------------------------------------------------------------- arcs and walks


@pytest.mark.parametrize("cell", CELLS)
def firing_states(cell: str) -> dict:
    """{arc: set of state labels}: every stable state from which the arc's input edge flips
    the output in the arc's direction, from dicelo.logic (the walks' expectation)."""
    d = dut(cell)
    f = charlib.next_state_of(d)
    names = tuple(d.inputs) + (d.output,)
    out = {}
    for a in logic.cell_arcs(CELL_DEFS[cell], SPEC):
        k = d.inputs.index(a.pin)
        out[a] = set()
        for ins, y in logic.stable_states(len(d.inputs), f):
            ins2 = ins[:k] + (1 - ins[k],) + ins[k + 1:]
            y2 = logic.settle(f, ins2, y)
            if (ins[k] == (0 if a.in_edge == "rise" else 1) and y2 != y
                    and ("rise" if y2 else "fall") == a.out_edge):
                out[a].add(charlib.state_label(names, ins + (y,)))
    return out


@pytest.mark.parametrize("cell", CELLS)
def test_walks_agree_and_fire_every_arc_from_every_firing_state(cell):
    """The main bench's walk and the independent bench's (written apart) give the same events
    for each input, and the same firing state at each arc's event; together they fire every
    arc of the cell from each of its firing states exactly once (c2bp_1's A fall from B=1
    and B=0, c2r_1's RESET_B fall from three states), each event from the state next_state
    says; every walk returns to the all-zero start and moves every input up and down; the
    independent derivation of the arc set equals dicelo.logic's."""
    d = dut(cell)
    f = charlib.next_state_of(d)
    fired = []
    n = len(d.inputs)
    names = tuple(d.inputs) + (d.output,)
    for k in range(n):
        w = charlib.walk(d, k)
        iw = charlib.independent_walk(d, k)
        assert [(e.pin, e.edge, e.y_before, e.y_after, e.arc.out_edge if e.arc else None)
                for e in w] == iw
        assert charlib.independent_fired_states(d, iw) == [e.state for e in w]
        ins, y = charlib.start_state(d)
        for e in w:
            assert ins[e.pin] == (0 if e.edge == "rise" else 1) and y == e.y_before
            assert e.state == (charlib.state_label(names, ins + (y,)) if e.arc else "")
            ins = ins[:e.pin] + (1 - ins[e.pin],) + ins[e.pin + 1:]
            y = logic.settle(f, ins, y)
            assert y == e.y_after
            if e.arc is not None:
                assert e.arc.pin == d.inputs[e.pin] and e.arc.in_edge == e.edge
                assert ("rise" if y else "fall") == e.arc.out_edge and e.y_before != e.y_after
                fired.append((e.arc, e.state))
        assert (ins, y) == charlib.start_state(d)
        for p in range(n):
            assert {e.edge for e in w if e.pin == p} <= {"rise", "fall"}
        assert {(e.pin, e.edge) for e in w if e.pin == k} == {(k, "rise"), (k, "fall")}
    assert list(dict.fromkeys(a for a, _ in fired)) == logic.cell_arcs(CELL_DEFS[cell], SPEC)
    assert len(fired) == len(set(fired))
    want = firing_states(cell)
    assert {a: {s for b, s in fired if b == a} for a in want} == want
    assert charlib.independent_arc_set(d, SPEC) == {
        (a.pin, a.out_edge, a.timing_type, a.timing_sense) for a, _ in fired}
    assert charlib.stable_states(d) == charlib.independent_states(d)


def test_arcs_that_fire_from_several_states():
    """The two arcs of the library that fire from more than one state (issue 26): c2bp_1's A
    fall (Y=1 with B=1 and with B=0) and c2r_1's RESET_B fall (Y=1 with (A, B) = (1, 1),
    (1, 0), (0, 1)); every other arc fires from one state."""
    several = {(cell, a.pin, a.out_edge): s for cell in CELLS
               for a, s in firing_states(cell).items() if len(s) > 1}
    assert several == {
        ("dicelo_hd__c2bp_1", "A", "fall"): {"A&B&Y", "A&!B&Y"},
        ("dicelo_hd__c2r_1", "RESET_B", "fall"): {"A&B&RESET_B&Y", "A&!B&RESET_B&Y",
                                                  "!A&B&RESET_B&Y"}}


def test_walk_of_the_c_element_is_the_former_bench():
    """For dicelo_hd__c2s_1 the walk of A is the former bench's four events: B rises (Y holds
    0), A rises (Y rises), B falls (Y holds 1), A falls (Y falls); B's mirrors it."""
    d = dut(CELL)
    for k in (0, 1):
        o = 1 - k
        w = charlib.walk(d, k)
        assert [(e.pin, e.edge, e.y_before, e.y_after, e.arc is not None) for e in w] == [
            (o, "rise", 0, 0, False), (k, "rise", 0, 1, True), (o, "fall", 1, 1, False),
            (k, "fall", 1, 0, True)]


def test_walk_of_the_reset_cell_releases_reset_first():
    """c2r: from all-zero (reset asserted) the walk of RESET_B raises A and B (Y holds 0 under
    reset), releases reset (Y rises: the combinational_rise arc), asserts it (Y falls: the
    clear arc from A = B = 1); then the clear arc from its other firing states, nearest
    first: reset released and A lowered (Y holds 1), reset asserted (from A=0 B=1); A raised,
    reset released, B lowered, reset asserted (from A=1 B=0); last A lowered."""
    d = dut("dicelo_hd__c2r_1")
    w = charlib.walk(d, 2)
    assert [(d.inputs[e.pin], e.edge, e.y_after, e.arc.timing_type if e.arc else None)
            for e in w] == [("A", "rise", 0, None), ("B", "rise", 0, None),
                            ("RESET_B", "rise", 1, "combinational_rise"),
                            ("RESET_B", "fall", 0, "clear"),
                            ("RESET_B", "rise", 1, None), ("A", "fall", 1, None),
                            ("RESET_B", "fall", 0, "clear"),
                            ("A", "rise", 0, None), ("RESET_B", "rise", 1, None),
                            ("B", "fall", 1, None), ("RESET_B", "fall", 0, "clear"),
                            ("A", "fall", 0, None)]
    assert [e.state for e in w if e.arc and e.arc.timing_type == "clear"] == [
        "A&B&RESET_B&Y", "!A&B&RESET_B&Y", "A&!B&RESET_B&Y"]


def test_a_start_that_inputs_do_not_fix_is_refused():
    d = charlib.Dut(subckt="x", netlist=SCHEMATIC, next_state="Y | A")
    with pytest.raises(charlib.CharError, match="does not fix"):
        charlib.start_state(d)
    with pytest.raises(charlib.CharError, match="does not fix"):
        charlib.independent_walk(d, 0)
    with pytest.raises(charlib.CharError, match="no next_state"):
        charlib.next_state_of(charlib.Dut(subckt="x", netlist=SCHEMATIC))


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


def test_crossing_follows_a_curved_waveform_between_coarse_samples():
    """Between coarse samples the crossing is the root of the cubic through two samples on
    each side: exact on a cubic waveform, where the straight line is far off."""
    t = np.linspace(0, 10, 11)
    exact = 100 ** (1 / 3)                          # 0.01 t^3 = 1
    assert charlib.crossing(t, 0.01 * t ** 3, 1.0, True, 0, 10) == pytest.approx(exact, rel=1e-9)
    line = 4 + (1 - 0.64) / (1.25 - 0.64)
    assert abs(line - exact) > 0.05
    assert charlib.crossing(t, 3 - 0.01 * t ** 3, 2.0, False, 0, 10) == pytest.approx(exact, rel=1e-9)
    # a repeated time (ngspice writes one at a breakpoint) is skipped in the choice of samples
    td = np.concatenate((t[:4], [t[3]], t[4:]))
    assert charlib.crossing(td, 0.01 * td ** 3, 1.0, True, 0, 10) == pytest.approx(exact, rel=1e-9)


def test_crossing_takes_the_straight_line_where_the_cubic_cannot_serve():
    # in the first interval there is no sample before the bracket: the straight line
    assert charlib.crossing(np.array([0.0, 1, 2]), np.array([0.0, 2, 4]), 1.0, True, 0, 3) == \
        pytest.approx(0.5)
    # the cubic through these samples is (x - 0.1)(x - 0.4)(x - 0.8) with x = t - 1: it
    # crosses 0 three times between t = 1 and 2, so the straight line is taken
    t = np.array([0.0, 1, 2, 3])
    v = np.array([-2.772, -0.032, 0.108, 3.648])
    assert charlib.crossing(t, v, 0.0, True, 0, 4) == pytest.approx(1 + 0.032 / 0.14)


def test_sessions_at_once_follow_the_usable_cores(tmp_path):
    """session_slot holds one of as many slots as the process has usable cores: with every
    slot held, a further session waits until one is released."""
    import os
    import threading
    n = charlib.usable_cores()
    assert n == len(os.sched_getaffinity(0))
    held = [charlib.session_slot(slot_dir=tmp_path) for _ in range(n)]
    assert sorted(h.__enter__() for h in held) == list(range(n))
    got = []

    def late():
        with charlib.session_slot(slot_dir=tmp_path) as k:
            got.append(k)
    th = threading.Thread(target=late)
    th.start()
    th.join(timeout=1.0)
    assert got == [] and th.is_alive()
    held[n - 1].__exit__(None, None, None)
    th.join(timeout=10)
    assert got == [n - 1]
    for h in held[:-1]:
        h.__exit__(None, None, None)


def _ramp(t, start, dur, v0, v1):
    return v0 + (v1 - v0) * np.clip((t - start) / dur, 0, 1)


def synthetic(b: charlib.Bench, rel: int, *, d_rise=80e-12, d_fall=120e-12, tr_rise=60e-12,
              tr_fall=40e-12, e_rise=20e-15, e_fall=10e-15, q_rel=(3e-15, 2.5e-15),
              q_oth=(1.5e-15, 1.2e-15), y_fall=True, glitch=0.0, dip=0.0):
    """Waveforms of one bench instance (k = '00') of the C-element's walk of input `rel`
    (other rises, rel rises, other falls, rel falls) with known figures; and the walk."""
    events = charlib.walk(dut(CELL), rel)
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
    return {"x": t, "v(i0_00)": a, "v(i1_00)": bb, "v(y00)": y, "i(vp00)": ip,
            "i(vi0_00)": ia, "i(vi1_00)": ib}, events


@pytest.mark.parametrize("rel", [0, 1])
def test_measure_session_on_known_waveforms(rel):
    b = charlib.bench_settings("tt", small_spec())
    w, events = synthetic(b, rel)
    m = charlib.measure_session(w, b, events, 2, ("A", "B"))
    pin, oth = "AB"[rel], "AB"[1 - rel]
    assert list(m["tables"]) == [pin]
    tab = m["tables"][pin]
    assert tab["cell_rise"][0][0] == pytest.approx(80e-12, abs=0.05e-12)
    assert tab["cell_fall"][0][0] == pytest.approx(120e-12, abs=0.05e-12)
    assert tab["rise_transition"][0][0] == pytest.approx(60e-12, abs=0.05e-12)
    assert tab["fall_transition"][0][0] == pytest.approx(40e-12, abs=0.05e-12)
    assert tab["energy_rise"][0][0] == pytest.approx(20e-15, rel=1e-3)
    assert tab["energy_fall"][0][0] == pytest.approx(10e-15, rel=1e-3)
    q = {(c["pin"], c["edge"], c["switching"]): c["q"] for c in m["charges"]}
    assert len(q) == len(m["charges"]) == 4
    assert q[(pin, "rise", True)] == pytest.approx(3e-15, rel=1e-3)
    assert q[(pin, "fall", True)] == pytest.approx(2.5e-15, rel=1e-3)
    assert q[(oth, "rise", False)] == pytest.approx(1.5e-15, rel=1e-3)
    assert q[(oth, "fall", False)] == pytest.approx(1.2e-15, rel=1e-3)


@pytest.mark.parametrize("damage", [{"y_fall": False}, {"glitch": 0.6}])
def test_measure_session_postconditions(damage):
    """An output that does not fall at a claimed fall arc (a claimed arc that does not
    switch), or that leaves its held level, is an error."""
    b = charlib.bench_settings("tt", small_spec())
    w, events = synthetic(b, 0, **damage)
    with pytest.raises(charlib.CharError):
        charlib.measure_session(w, b, events, 2, ("A", "B"))


HOLD = SPEC["charlib"]["hold_threshold_frac"]


@pytest.mark.parametrize("held", ["low", "high"])
@pytest.mark.parametrize("frac,ok", [(0.999, True), (1.001, False)])
def test_hold_threshold_just_inside_or_past(held, frac, ok):
    """A held output that reaches just short of, or just past, [charlib] hold_threshold_frac
    x VDD: held at 0 (a glitch up while the other input rises), held at 1 (a dip while the
    other input falls)."""
    b = charlib.bench_settings("tt", small_spec())
    if held == "low":
        w, events = synthetic(b, 0, glitch=HOLD * frac)
    else:
        w, events = synthetic(b, 0, dip=(1 - HOLD) * frac)
    if ok:
        charlib.measure_session(w, b, events, 2, ("A", "B"))
    else:
        with pytest.raises(charlib.CharError, match="held level"):
            charlib.measure_session(w, b, events, 2, ("A", "B"))


@pytest.mark.parametrize("order", [0, 1])
def test_greatest_over_states_in_both_orders(order):
    """Each table entry of an arc is the greatest over its firing states, entry by entry,
    whichever state comes first and whichever state holds the greater entry (fails when the
    least is taken); merge_points does the same on sessions of single points."""
    hi = [[3.0, 1.0], [5.0, 8.0]]
    lo = [[2.0, 4.0], [5.0, 7.0]]
    want = [[3.0, 4.0], [5.0, 8.0]]
    states = [("A&B&Y", hi), ("A&!B&Y", lo)][::1 if order == 0 else -1]
    assert charlib.greatest_over_states(dict(states)) == want
    t = charlib.tables_from_states({"A": {"cell_fall": dict(states)}})
    assert t == {"A": {"cell_fall": want}}
    assert charlib.greatest_over_states({"A&B&Y": [[1.0, None]], "A&!B&Y": [[0.5, 2.0]]}) \
        == [[1.0, None]]
    with pytest.raises(charlib.CharError):
        charlib.greatest_over_states({})
    with pytest.raises(charlib.CharError, match="shape"):
        charlib.greatest_over_states({"A&B&Y": [[1.0, 2.0]], "A&!B&Y": [[1.0]]})
    b = charlib.bench_settings("tt", SPEC)
    n1, n2 = len(b.slews), len(b.loads)
    parts = []
    for i, j in charlib.all_points(b):
        by_state = {}
        for st, base in states:
            t = [[None] * n2 for _ in range(n1)]
            t[i][j] = base[0][0] if st == "A&B&Y" else base[0][1]
            by_state[st] = t
        parts.append({"states": {"A": {"cell_fall": by_state}}, "charges": []})
    m = charlib.merge_points(parts[::1 if order == 0 else -1], b, "test")
    assert m["tables"]["A"]["cell_fall"] == [[max(hi[0][0], lo[0][1])] * n2] * n1
    assert m["states"]["A"]["cell_fall"]["A&!B&Y"] == [[lo[0][1]] * n2] * n1


def test_greatest_and_pin_caps_in_both_orders():
    assert charlib.greatest([1.0, 2.0]) == 2.0 and charlib.greatest([2.0, 1.0]) == 2.0
    for sw, hold in ((3e-15, 2e-15), (2e-15, 3e-15)):
        for order in (1, -1):
            charges = [{"pin": "A", "edge": "rise", "switching": True, "q": sw},
                       {"pin": "A", "edge": "rise", "switching": False, "q": hold},
                       {"pin": "A", "edge": "fall", "switching": True, "q": sw / 2},
                       {"pin": "A", "edge": "fall", "switching": False, "q": hold / 2},
                       {"pin": "A", "edge": "rise", "switching": False, "q": 1e-16}][::order]
            c = charlib.pin_caps(charges, ["A"])["A"]
            assert c["rise_capacitance"] == 3e-15
            assert c["fall_capacitance"] == 1.5e-15
            assert c["capacitance"] == pytest.approx(2.25e-15)
            assert c["detail"]["rise_holding"] == hold        # the greater of the two holds
    # a pin with one kind of event on an edge (c2bp's B falls only while Y holds) ...
    c = charlib.pin_caps([{"pin": "B", "edge": "rise", "switching": True, "q": 2e-15},
                          {"pin": "B", "edge": "fall", "switching": False, "q": 1e-15}], ["B"])
    assert c["B"]["fall_capacitance"] == 1e-15 and set(c["B"]["detail"]) == {
        "rise_switching", "fall_holding"}
    # ... but a pin without a fall event is an error
    with pytest.raises(charlib.CharError, match="no fall event"):
        charlib.pin_caps([{"pin": "B", "edge": "rise", "switching": True, "q": 2e-15}], ["B"])


def test_mean_leakage():
    states = {"a": 1.0, "b": 2.0, "c": 6.0}
    assert charlib.mean_leakage(states) == pytest.approx(3.0)
    assert charlib.mean_leakage(dict(reversed(list(states.items())))) == pytest.approx(3.0)
    with pytest.raises(charlib.CharError):
        charlib.mean_leakage({})


@pytest.mark.parametrize("cell", CELLS)
def test_leakage_states_are_the_stable_states_with_every_input(cell):
    d = dut(cell)
    f = charlib.next_state_of(d)
    states = charlib.stable_states(d)
    assert states == [s for s in states if f(s[:-1], s[-1]) == s[-1]]
    assert len(states) == sum(f(ins, y) == y for ins in
                              __import__("itertools").product((0, 1), repeat=len(d.inputs))
                              for y in (0, 1))
    w = charlib.when_string(d, states[0])
    assert w.count("&") == len(d.inputs) and all(p in w for p in d.inputs)


# --------------------------------------------------------------------------- netlists


def test_ports_and_instances(tmp_path):
    d = dut(CELL, SCHEMATIC)
    ports = charlib.subckt_ports(SCHEMATIC, CELL)
    assert ports == CELL_DEFS[CELL].ports
    assert charlib.instance(d, ports, "1", ["a", "b"], "y", "p") == f"X1 a b y p 0 p 0 {CELL}"
    # a netlist in another port order, with a continuation line
    nl = tmp_path / "x.spice"
    nl.write_text(f".subckt {CELL} VGND VNB A\n+ B VPB VPWR Y\n.ends\n")
    assert charlib.instance(d, charlib.subckt_ports(nl, CELL), "2", ["a", "b"], "y", "p") == \
        f"X2 0 0 a b p p y {CELL}"
    # the kit's maj3 as a C-element: C on the output node
    ref = charlib.Dut(subckt="m", netlist=nl, output="X", feedback=("C",))
    assert charlib.instance(ref, ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "X"], "3",
                            ["a", "b"], "y", "p") == "X3 a b y 0 0 p p y m"
    with pytest.raises(charlib.CharError):          # a port the bench cannot connect
        charlib.instance(d, ports + ["EXTRA"], "4", ["a", "b"], "y", "p")
    with pytest.raises(charlib.CharError):          # a port missing from the netlist
        charlib.instance(d, ports[:-1], "5", ["a", "b"], "y", "p")
    with pytest.raises(charlib.CharError):          # an input without a node
        charlib.instance(d, ports, "5", ["a"], "y", "p")
    with pytest.raises(charlib.CharError):
        charlib.subckt_ports(nl, "nocell")
    # Magic's substrate node as a port goes to the bench ground
    assert charlib.instance(d, ports + ["VSUBS"], "6", ["a", "b"], "y", "p", gnd="g") == \
        f"X6 a b y p g p g g {CELL}"
    # three inputs (the reset cell), in its port order
    r = dut("dicelo_hd__c2r_1")
    rp = charlib.subckt_ports(r.netlist, r.subckt)
    assert charlib.instance(r, rp, "7", ["a", "b", "r"], "y", "p") == \
        "X7 a b r y p 0 p 0 dicelo_hd__c2r_1"


def output_pullup(cell: str) -> str:
    """The PMOS whose drain is the output, from the cell definition (every cell has one)."""
    devs = [d.name for d in CELL_DEFS[cell].devices if not d.is_n and "Y" in (d.d, d.s)]
    assert len(devs) == 1, devs
    return devs[0]


def _damaged_netlist(tmp_path, cell: str, drop: str):
    text = CELL_DEFS[cell].schematic.read_text()
    lines = [ln for ln in text.splitlines() if not ln.startswith(f"X{drop} ")]
    assert len(lines) == len(text.splitlines()) - 1
    p = tmp_path / "damaged.spice"
    p.write_text(f"* deliberate test bug: X{drop} removed from a copy of the schematic\n"
                 + "\n".join(lines) + "\n")
    return p


@pytest.mark.parametrize("cell", CELLS)
def test_damaged_netlist_fails(tmp_path, cell):
    """Without the output pull-up Y never rises: the bench must stop with an error."""
    nl = _damaged_netlist(tmp_path, cell, output_pullup(cell))
    with pytest.raises(charlib.CharError):
        charlib.characterise(cell, nl, "tt", tmp_path / "run", small_spec(), jobs=2)


def test_a_claimed_arc_that_does_not_switch_is_a_miss(tmp_path):
    """The asymmetric cell's netlist under the C-element's next_state (which claims a B fall
    arc, and Y held at 1 while A falls with B high): both benches stop with an error."""
    wrong = dut("dicelo_hd__c2bp_1")
    wrong = charlib.Dut(**{**wrong.__dict__, "next_state": CELL_DEFS[CELL].next_state})
    with pytest.raises(charlib.CharError):
        charlib.characterise(wrong, None, "tt", tmp_path / "main", small_spec(), jobs=2)
    # (ngspice's meas finds no output crossing at the claimed arc: the run fails)
    with pytest.raises(ToolError, match="out of interval|output levels|held output"):
        charlib.independent_bench(wrong, None, "tt", tmp_path / "indep", small_spec(), "all", 2,
                                  small_frame(small_spec()))


def test_each_cell_has_sessions_of_its_own(tmp_path, monkeypatch):
    """characterise_many and independent_many run, for each cell, one session per input
    position and (slew, load) point (tran_<k>_<i><j>, arc_<k>_<i><j>) and one for leakage,
    in the cell's own folder; each deck holds that cell's instances alone (the one instance
    of its walk and point, or one per stable state in a leakage session)."""
    decks = []
    lock = __import__("threading").Lock()

    def fake(deck, run_dir, name, vectors=None):
        with lock:
            decks.append((Path(run_dir).relative_to(tmp_path).as_posix(), deck))
        raise charlib.CharError("stop here")
    monkeypatch.setattr(charlib, "_simulate", fake)
    duts = [dut(c) for c in CELLS]
    spec = small_spec()
    spec["liberty"]["index_2_load_pf"] = [0.0005, 0.005]          # two points
    pts = ["00", "01"]
    with pytest.raises(charlib.CharError, match="stop here"):
        charlib.characterise_many(duts, "tt", tmp_path / "main", spec, jobs=1)
    with pytest.raises(charlib.CharError, match="stop here"):
        charlib.independent_many(duts, "tt", tmp_path / "indep", spec, "all", 1,
                                 frame=small_frame(spec))
    names = sorted(n for n, _ in decks)
    want = sorted([f"main/{d.subckt}/tran_{k}_{p}" for d in duts for k in range(len(d.inputs))
                   for p in pts]
                  + [f"main/{d.subckt}/leak" for d in duts]
                  + [f"indep/{d.subckt}/arc_{k}_{p}" for d in duts for k in range(len(d.inputs))
                     for p in pts]
                  + [f"indep/{d.subckt}/leak" for d in duts])
    assert names == want
    for name, deck in decks:
        cell = name.split("/")[1]
        xs = [ln for ln in deck.splitlines() if ln.upper().startswith("X")]
        assert {ln.split()[-1] for ln in xs} == {cell}, name
        n_states = len(charlib.stable_states(next(d for d in duts if d.subckt == cell)))
        assert len(xs) == (n_states if name.endswith("leak") else 1), name
        if not name.endswith("leak"):                         # the point's own load
            load = spec["liberty"]["index_2_load_pf"][int(name[-1])] * 1e-12
            assert any(ln.split()[-1] == charlib._fmt(load) for ln in deck.splitlines()
                       if ln.upper().startswith(("CL", "CL_"))), name


def test_sessions_of_single_points_merge_into_whole_tables():
    b = charlib.bench_settings("tt", SPEC)
    n1, n2 = len(b.slews), len(b.loads)
    parts = []
    for i, j in charlib.all_points(b):
        t = [[None] * n2 for _ in range(n1)]
        t[i][j] = float(10 * i + j)
        parts.append({"states": {"A": {"cell_rise": {"!A&B&!Y": t}}},
                      "charges": [{"q": 1.0}] if (i, j) == b.mid else []})
    m = charlib.merge_points(parts, b, "test")
    assert m["tables"]["A"]["cell_rise"] == [[float(10 * i + j) for j in range(n2)]
                                            for i in range(n1)]
    assert m["states"]["A"]["cell_rise"]["!A&B&!Y"] == m["tables"]["A"]["cell_rise"]
    assert m["charges"] == [{"q": 1.0}]
    with pytest.raises(charlib.CharError, match="lacks entries"):
        charlib.merge_points(parts[:-1], b, "test")
    with pytest.raises(charlib.CharError, match="measured twice"):
        charlib.merge_points(parts + parts[:1], b, "test")


def _cannot_hold_netlist(tmp_path) -> Path:
    """A copy of c2s's schematic whose MN5 (pull-down feedback, gate Y) has its gate on VPWR:
    with A = 0, B = 1 and Y = 0 the pull-down MN4-MN5 overpowers the feedback pull-up MP3-MP5
    of the inner node, and the cell cannot hold Y = 0."""
    text = SCHEMATIC.read_text()
    assert "XMN5 nb Y VGND VNB" in text
    p = tmp_path / "cannot_hold.spice"
    p.write_text("* deliberate test bug: MN5's gate tied to VPWR in a copy of the c2s schematic\n"
                 + text.replace("XMN5 nb Y VGND VNB", "XMN5 nb VPWR VGND VNB"))
    return p


def test_leakage_hold_does_not_mask_a_cell_that_cannot_hold(tmp_path):
    """[charlib] leakage_hold_ohm holds a state through gmin stepping, but a cell that cannot
    hold !A&B&!Y drives Y off its rail against it: both leakage benches fail that state."""
    d = dut(CELL, _cannot_hold_netlist(tmp_path))
    b = charlib.independent_settings("tt", SPEC)
    with pytest.raises(charlib.CharError, match="leakage state !A&B&!Y: output"):
        charlib.run_leakage([d], b, tmp_path / "main")
    deck, names = charlib.independent_leak_deck(d, b, SPEC)
    got = charlib.read_meas(charlib._simulate(deck, tmp_path / "indep", "indep"), names, "indep")
    with pytest.raises(charlib.CharError, match="leakage state !A&B&!Y: output"):
        charlib.independent_leakage(got, d, b)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(Exception):
        charlib.characterise(CELL, tmp_path / "none.spice", "tt", tmp_path / "run", small_spec())
    with pytest.raises(charlib.CharError):
        charlib.characterise(CELL, SCHEMATIC, "nocorner", tmp_path / "run", small_spec())


# --------------------------------------------------------------------------- the cell


def cached_result(cell: str, corner: str) -> dict:
    """The main bench on the committed Liberty's recorded netlist: the build's Liberty-step run
    when its key matches, else one run here (shared with tests/char/test_compare_ref.py and
    tests/char/test_liberty.py)."""
    return charlib.characterise_cached(
        cell, recorded_netlist(cell, corner), corner, paths.BUILD / "test_cache" / cell / corner,
        SPEC, jobs=2, reuse=[paths.BUILD / "liberty" / corner / "runs" / cell / corner])


@pytest.mark.parametrize("cell", CELLS)
def test_characterise_trends(cell):
    r = cached_result(cell, "tt")
    d = dut(cell)
    assert r["output"] == "Y" and r["arc_list"] == [charlib.arc_record(a)
                                                    for a in logic.cell_arcs(CELL_DEFS[cell])]
    assert set(r["arcs"]) == set(d.inputs)
    for pin, a in r["arcs"].items():
        for name in a:
            t = np.array(a[name])
            assert (t > 0).all(), (pin, name)
            if name != "energy_fall":
                assert (np.diff(t, axis=1) > 0).all(), f"{pin} {name} must grow with the load"
    assert len(r["leakage"]["states"]) == len(charlib.stable_states(d))
    assert all(p > 0 for p in r["leakage"]["states"].values())
    for p in r["pins"].values():
        for e in ("rise", "fall"):
            assert p[f"{e}_capacitance"] == max(v for k, v in p["detail"].items()
                                                if k.startswith(e))


# --------------------------------------------------------------------------- independent bench
# The bench runs once per cell and corner per test session into build/test_cache (or the
# build's own run is read when its key matches): charlib.independent_cached.

N1, N2 = len(SPEC["liberty"]["index_1_slew_ns"]), len(SPEC["liberty"]["index_2_load_pf"])
MID = (N1 // 2, N2 // 2)
POINTS = [(i, j) for i in range(N1) for j in range(N2)]
OFF_MID = [p for p in POINTS if p != MID]
POWER = tuple(charlib.POWER_TABLES)                       # rise_power, fall_power
KINDS = liberty.TABLES + POWER
PLANTS = ROOT / "tests" / "cases" / "liberty_plants"
_INDEP: dict = {}
_PARSED: dict = {}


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


def indep(cell: str, corner: str) -> dict:
    """The independent bench's result for `cell` at `corner` (shared; copy before changing)."""
    if (cell, corner) not in _INDEP:
        _INDEP[(cell, corner)] = charlib.independent_cached(
            cell, recorded_netlist(cell, corner), corner,
            paths.BUILD / "test_cache" / cell / f"indep_{corner}", SPEC,
            reuse=[paths.BUILD / cell / f"indep_{corner}"])
    return _INDEP[(cell, corner)]


def _cell(path, cell=CELL):
    return liberty.parse_liberty(path)["cells"][cell]


def arc_tables(cell: str) -> list[tuple[str, str]]:
    """(pin, table) of every table the cell's arcs have: delay, transition and internal
    power of each output edge of each pin."""
    out = []
    for a in logic.cell_arcs(CELL_DEFS[cell], SPEC):
        out += [(a.pin, t) for t in liberty.EDGE_TABLES[a.out_edge] + (liberty.EDGE_POWER[a.out_edge],)]
    return sorted(out, key=lambda x: (CELL_DEFS[cell].inputs.index(x[0]), KINDS.index(x[1])))


def expected_entries(cell: str) -> int:
    """Liberty entries one cell's check judges: every entry of every table of its arcs,
    three capacitances per input, each leakage state and cell_leakage_power."""
    d = dut(cell)
    return len(arc_tables(cell)) * N1 * N2 + 3 * len(d.inputs) + len(charlib.stable_states(d)) + 1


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
            for i in range(N1)]} for name, key in charlib.POWER_TABLES.items() if key in tabs}
    return out


def base_cell(cell: str, corner: str) -> dict:
    """A copy of the parsed committed Liberty cell, the base of the planted copies (it must
    hold internal_power tables for every input)."""
    if corner not in _PARSED:
        _PARSED[corner] = liberty.parse_liberty(tl.committed(corner))
    c = copy.deepcopy(_PARSED[corner]["cells"][cell])
    assert set(c["pins"]["Y"].get("internal_power") or {}) == set(CELL_DEFS[cell].inputs), \
        f"the committed {corner} Liberty has no internal_power from every input of {cell}"
    return c


def new_misses(cell_lib: dict, base: dict, indep_c: dict) -> list[str]:
    """Misses of `cell_lib` that the unplanted `base` does not have."""
    before = set(charlib.compare_independent(base, indep_c, SPEC))
    return [m for m in charlib.compare_independent(cell_lib, indep_c, SPEC) if m not in before]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", CELLS)
def test_independent_bench_agrees_with_committed(corner, cell):
    """The build's check: the committed Liberty, every entry, against the bench."""
    m = charlib.compare_liberty_file(tl.committed(corner), cell, indep(cell, corner), SPEC)
    assert list(m) == []
    assert m.compared == expected_entries(cell)
    assert m.table_entries == len(arc_tables(cell)) * N1 * N2


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", CELLS)
def test_base_copy_passes_with_every_entry_compared(corner, cell):
    """The base of the plants below passes, and every entry of it was judged."""
    m = charlib.compare_independent(base_cell(cell, corner), indep(cell, corner), SPEC)
    assert list(m) == [] and m.compared == expected_entries(cell)


@pytest.mark.parametrize("cell", CELLS)
def test_independent_bench_runs_every_point(cell):
    for c in CORNERS:
        r = indep(cell, c)
        assert sorted(map(tuple, r["points"])) == POINTS
        have = {(p, k) for p, d in r["tables"].items() for k in d}
        want = {(p, k) for p, t in arc_tables(cell) for k in
                [charlib.POWER_TABLES.get(t, t)]}
        assert have == want
        for pin, d in r["tables"].items():
            for k, tab in d.items():
                assert all(tab[i][j] is not None for i, j in POINTS), (c, pin, k)
            # the middle-entry figures (the report's) are the tables' middle entries
            for k, v in r["arcs"][pin].items():
                assert v == d[k][MID[0]][MID[1]]
            for e, v in r["energy"][pin].items():
                assert v == d[f"energy_{e}"][MID[0]][MID[1]]


# --------------------------------------------------------------------------- issue 7's plants


@pytest.mark.parametrize("corner", CORNERS)
def test_plant_rising_only_arc_given_to_the_other_input(tmp_path, corner):
    """c2bp: the rising-only arc given to A and both edges to B in a copy of the committed
    Liberty fails the independent check on the arc set; the unchanged copy passes."""
    cell = "dicelo_hd__c2bp_1"
    ind = indep(cell, corner)
    text = tl.committed(corner).read_text()
    same = tmp_path / "same.lib"
    same.write_text(text)
    assert list(charlib.compare_liberty_file(same, cell, ind, SPEC)) == []
    p = tmp_path / "moved.lib"
    p.write_text("/* deliberate test bug: c2bp's rising-only arc given to A "
                 "(tests/cases/liberty_plants/rising_only_arc_moved.py) */\n"
                 + load_plant("rising_only_arc_moved").apply(text, cell))
    m = charlib.compare_liberty_file(p, cell, ind, SPEC)
    arcs = [x for x in m if " arc (" in x]
    assert any(x.startswith("A->Y fall arc (combinational") and "not in the Liberty" in x
               for x in arcs), list(m)
    assert any(x.startswith("B->Y fall arc (combinational") and "in the Liberty is not" in x
               for x in arcs), list(m)


@pytest.mark.parametrize("corner", CORNERS)
def test_plant_clear_arc_sense_flipped(tmp_path, corner):
    """c2r: the clear arc's sense flipped in a copy of the committed Liberty fails the
    independent check (the arc (RESET_B, fall, clear, positive_unate) is missing, a negative
    one is extra) while every table still agrees; the unchanged copy passes."""
    cell = "dicelo_hd__c2r_1"
    ind = indep(cell, corner)
    text = tl.committed(corner).read_text()
    same = tmp_path / "same.lib"
    same.write_text(text)
    assert list(charlib.compare_liberty_file(same, cell, ind, SPEC)) == []
    p = tmp_path / "flipped.lib"
    p.write_text("/* deliberate test bug: c2r's clear arc made negative_unate "
                 "(tests/cases/liberty_plants/clear_sense_flipped.py) */\n"
                 + load_plant("clear_sense_flipped").apply(text, cell))
    m = charlib.compare_liberty_file(p, cell, ind, SPEC)
    assert sorted(m) == sorted([
        "RESET_B->Y fall arc (clear, negative_unate) in the Liberty is not an arc of the "
        "independent bench's derivation",
        "RESET_B->Y fall arc (clear, positive_unate) of the independent bench's derivation is "
        "not in the Liberty"])


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("how", ["sense", "type", "extra", "missing"])
def test_arc_set_against_the_bench_derivation(cell, how):
    """On a parsed copy: one group's sense flipped, its type changed, a group for an arc that
    does not exist added, or a group removed: each is a miss of the arc set."""
    c = base_cell(cell, "tt")
    y = c["pins"]["Y"]["timing"]
    key = next(iter(y))
    if how == "sense":
        y[key]["timing_sense"] = "negative_unate"
    elif how == "type":
        y[key]["timing_type"] = "combinational_fall"
    elif how == "extra":
        y["A:preset"] = {**copy.deepcopy(y[key]), "timing_type": "preset", "related_pin": "A"}
    else:
        del y[key]
    miss = charlib.compare_independent(c, indep(cell, "tt"), SPEC)
    assert any(" arc (" in m for m in miss), list(miss)


# --------------------------------------------------------------------------- planted copies


def _entry_cases():
    return [(c, p, t, ij) for c in CELLS for p, t in arc_tables(c) for ij in OFF_MID]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell,pin,table,ij", _entry_cases(),
                         ids=[f"{c[11:]}-{p}-{t}-{ij[0]}{ij[1]}" for c, p, t, ij in _entry_cases()])
def test_plant_entry_doubled(corner, cell, pin, table, ij):
    base = base_cell(cell, corner)
    bad = load_plant("entry_doubled").apply(copy.deepcopy(base), pin, table, *ij)
    miss = new_misses(bad, base, indep(cell, corner))
    assert miss and all(f"{pin}->Y {table}[{ij[0]}][{ij[1]}]" in m for m in miss), miss


def _table_cases():
    return [(c, p, t) for c in CELLS for p, t in arc_tables(c)]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell,pin,table", _table_cases())
def test_plant_table_transposed(corner, cell, pin, table):
    base = base_cell(cell, corner)
    bad = load_plant("table_transposed").apply(copy.deepcopy(base), pin, table)
    miss = new_misses(bad, base, indep(cell, corner))
    assert miss and all(f"{pin}->Y {table}[" in m for m in miss), miss
    assert not any(f"[{MID[0]}][{MID[1]}]" in m for m in miss)       # the middle did not move


# --------------------------------------------------------------------------- issue 26's plants
# An arc without a `when` written with the least of its firing states (as the Liberty of
# commit ad14a2e held c2bp_1's A fall at B=1 and c2r_1's RESET_B fall at A=B=1) must fail the
# independent check, which simulates every firing state and compares each entry with the
# greatest over them.

def _several_state_arcs() -> list[tuple[str, str, str]]:
    return sorted((cell, a.pin, a.out_edge) for cell in CELLS
                  for a, st in firing_states(cell).items() if len(st) > 1)


def _least_state_tables(indep_c: dict, pin: str, out_edge: str, least=min) -> dict:
    """The arc's Liberty tables (units of the Liberty) with each entry the least (`least`)
    over the independent bench's firing states."""
    u = liberty.units(SPEC)
    e = charlib.energy_unit_j(SPEC)
    b = charlib.bench_settings(indep_c["corner"], SPEC)
    st = indep_c["states"][pin]
    out = {}
    for name in liberty.EDGE_TABLES[out_edge] + (liberty.EDGE_POWER[out_edge],):
        key = charlib.POWER_TABLES.get(name, name)
        assert len(st[key]) > 1, (pin, key, sorted(st[key]))
        vals = [[least(t[i][j] for t in st[key].values()) for j in range(N2)] for i in range(N1)]
        if name in charlib.POWER_TABLES:
            out[name] = [[liberty.internal_energy(vals[i][j], b.loads[j], b.vdd) / e
                          for j in range(N2)] for i in range(N1)]
        else:
            out[name] = [[x / u["time"] for x in row] for row in vals]
    return out


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell,pin,out_edge", _several_state_arcs())
def test_plant_least_firing_state_fails_the_independent_check(corner, cell, pin, out_edge):
    """The arc's tables set to the least over its firing states, entry by entry (a copy of
    the committed Liberty): the check misses on that arc's delay or transition tables and on
    nothing else; the same tables set to the greatest (what the committed Liberty must hold)
    give no new miss."""
    ind = indep(cell, corner)
    base = base_cell(cell, corner)
    plant = load_plant("least_firing_state")
    bad = plant.apply(copy.deepcopy(base), pin, _least_state_tables(ind, pin, out_edge))
    miss = new_misses(bad, base, ind)
    assert miss and all(m.startswith(f"{pin}->Y ") for m in miss), miss
    assert any(f" cell_{out_edge}[" in m or f" {out_edge}_transition[" in m for m in miss), miss
    good = plant.apply(copy.deepcopy(base), pin, _least_state_tables(ind, pin, out_edge, max))
    assert new_misses(good, base, ind) == []
    assert list(charlib.compare_independent(good, ind, SPEC)) == []


CASE = ROOT / "tests" / "fixtures" / "c-lib-states"


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", ["dicelo_hd__c2bp_1", "dicelo_hd__c2r_1"])
def test_plant_committed_entries_of_commit_ad14a2e_fail_the_independent_check(corner, cell):
    """The case's committed_* columns (c-lib-states/states.csv: the Liberty entries of commit
    ad14a2e, one firing state's figures) written into a copy of the committed Liberty at their
    points: the independent check misses on them, on that arc's tables only."""
    import csv
    rows = [r for r in csv.DictReader(open(CASE / "states.csv"))
            if r["cell"] == cell and r["corner"] == corner]
    assert rows
    base = base_cell(cell, corner)
    bad = copy.deepcopy(base)
    slews = SPEC["liberty"]["index_1_slew_ns"]
    loads = SPEC["liberty"]["index_2_load_pf"]
    pins = set()
    for r in rows:
        i, j = slews.index(float(r["slew_ns"])), loads.index(float(r["load_pf"]))
        pins.add(r["related_pin"])
        for table, col in (("cell_fall", "committed_cell_fall_ns"),
                           ("fall_transition", "committed_fall_transition_ns")):
            _set(bad, r["related_pin"], table, i, j, float(r[col]))
    miss = new_misses(bad, base, indep(cell, corner))
    assert miss and all(any(m.startswith(f"{p}->Y ") for p in pins) for m in miss), miss


# A and B exchanged in a copy of the committed Liberty: every table of the arcs ("every
# table", the arcs_swapped plant) or one table alone (cell_rise_swapped with that table).  A
# swap the check does not catch stays here as an expected failure (strict: catching it fails
# the test, so the entry must go) and is a row of the unmet list (dicelo.unmet), per cell:
# (cell, table or "every table", corner) where A's and B's tables differ by less than the
# limit: the set uncaught_alone_swapped() below gave on the committed Liberty of the views
# run of 2026-12-18 05:14 UTC on commit 7f2adbb and again on that of the views run of
# 2026-12-18 10:39 UTC on commit fd5c199 (every firing state of each arc, issue 26; every
# cell of the library).
UNCAUGHT_ALONE_SWAPPED = {
    ('dicelo_hd__c2bp_1', 'rise_transition', 'ss'),
    ('dicelo_hd__c2r_1', 'fall_transition', 'ss'),
    ('dicelo_hd__c2r_1', 'fall_transition', 'tt'),
    ('dicelo_hd__c2r_1', 'rise_transition', 'ss'),
    ('dicelo_hd__c2r_1', 'rise_transition', 'tt'),
    ('dicelo_hd__c2s_1', 'rise_transition', 'ss'),
    ('dicelo_hd__c2s_1', 'rise_transition', 'tt'),
    ('dicelo_hd__c2v_1', 'cell_fall', 'ss'),
    ('dicelo_hd__c2v_1', 'cell_fall', 'tt'),
    ('dicelo_hd__c2v_1', 'cell_rise', 'tt'),
    ('dicelo_hd__c2v_1', 'fall_transition', 'ss'),
    ('dicelo_hd__c2v_1', 'fall_transition', 'tt'),
    ('dicelo_hd__c2v_1', 'rise_transition', 'ss'),
    ('dicelo_hd__c2v_1', 'rise_transition', 'tt'),
    ('dicelo_hd__c2w_1', 'fall_transition', 'ss'),
    ('dicelo_hd__c2w_1', 'fall_transition', 'tt'),
    ('dicelo_hd__c2w_1', 'rise_transition', 'ss'),
    ('dicelo_hd__c2w_1', 'rise_transition', 'tt'),
}


def _swap_plant(cell: str, table: str, corner: str) -> list[str]:
    base = base_cell(cell, corner)
    if table == "every table":
        bad = load_plant("arcs_swapped").apply(copy.deepcopy(base))
    else:
        bad = load_plant("cell_rise_swapped").apply(copy.deepcopy(base), table=table)
    return new_misses(bad, base, indep(cell, corner))


def uncaught_alone_swapped() -> set[tuple[str, str, str]]:
    """The (cell, table, corner) swaps the independent check does not catch on the committed
    Liberty (the set UNCAUGHT_ALONE_SWAPPED must equal; runs the benches or reads them)."""
    return {(cell, t, c) for cell in CELLS for t in ["every table"] + _shared(cell)
            for c in CORNERS if not _swap_plant(cell, t, c)}


def _swap_cases():
    out = []
    for cell in CELLS:
        for t in ["every table"] + _shared(cell):
            for c in CORNERS:
                if (cell, t, c) in UNCAUGHT_ALONE_SWAPPED:
                    out.append(pytest.param(cell, t, c, marks=listed(
                        "listed miss on the unmet list: A and B differ by less than the "
                        "limit")))
                else:
                    out.append((cell, t, c))
    return out


def _shared(cell: str) -> list[str]:
    """Tables both A and B of the cell have."""
    t = arc_tables(cell)
    return [k for k in KINDS if ("A", k) in t and ("B", k) in t]


@pytest.mark.parametrize("cell,table,corner", _swap_cases())
def test_plant_arcs_or_one_table_swapped(cell, corner, table):
    miss = _swap_plant(cell, table, corner)
    if (cell, table, corner) in UNCAUGHT_ALONE_SWAPPED and not miss:
        expect_listed([], f"{table} swapped in {cell} at {corner} uncaught")
    if table == "every table":
        assert any("A->Y" in m for m in miss) and any("B->Y" in m for m in miss), miss
    else:
        assert miss and all(f" {table}[" in m for m in miss), miss


def test_each_uncaught_swap_is_on_the_unmet_list():
    """Each (cell, table, corner) of UNCAUGHT_ALONE_SWAPPED is named by a row of the unmet
    list: '<table> alone swapped (<corners>) between A and B ... <cell> ...' ('every table
    swapped (...' for the arcs exchanged whole)."""
    from dicelo.unmet import NOT_BUILT
    for cell, t, c in UNCAUGHT_ALONE_SWAPPED:
        head = "every table swapped (" if t == "every table" else f"{t} alone swapped ("
        rows = [what for _, what, _ in NOT_BUILT if what.startswith(head) and cell in what]
        assert any(c in row.split("(")[1].split(")")[0].split(", ") for row in rows), (cell, t, c)


def _rise_fall_cases():
    return [(c, p, r, f) for c in CELLS for r, f in (("cell_rise", "cell_fall"),
                                                     ("rise_transition", "fall_transition"),
                                                     ("rise_power", "fall_power"))
            for p in CELL_DEFS[c].inputs if (p, r) in arc_tables(c) and (p, f) in arc_tables(c)]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell,pin,rise,fall", _rise_fall_cases())
def test_plant_rise_table_given_as_fall(corner, cell, pin, rise, fall):
    base = base_cell(cell, corner)
    bad = load_plant("rise_as_fall").apply(copy.deepcopy(base), pin, rise, fall)
    miss = new_misses(bad, base, indep(cell, corner))
    assert miss and all(f"{pin}->Y {fall}[" in m for m in miss), miss


# the text-edited copies of the committed file (tests/char/test_liberty.py's helpers), middle entry,
# each inside the cell's own group


def _edits(cell: str, indep_c: dict | None):
    """(what, edit) pairs that each plant one wrong figure in a copy of the Liberty file
    (indep_c None: names only)."""
    out = []
    d = dut(cell)
    for rel, t in arc_tables(cell):
        if t in liberty.TABLES:
            for f in (2.0, 0.5):
                out.append((f"{rel}->Y {t} middle x {f}",
                            lambda x, rel=rel, t=t, f=f: tl.set_entry(x, rel, t, *MID, lambda v: v * f)))
    for rel in d.inputs:
        for a in ("capacitance", "rise_capacitance", "fall_capacitance"):
            for f in (2.0, 0.5):
                out.append((f"{rel} {a} x {f}",
                            lambda x, rel=rel, a=a, f=f: tl.set_pin_attr(x, rel, a, lambda v: v * f)))
    for st in charlib.stable_states(d):
        w = charlib.when_string(d, st)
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
    for name in ("greatest", "least"):
        def edit(x, name=name):
            leaks = list(indep_c["leakage"].values())
            val = max(leaks) if name == "greatest" else min(leaks)
            return tl.set_cell_attr(x, "cell_leakage_power", lambda v: val * 1e9)
        out.append((f"cell_leakage_power set to the {name} state", edit))
    for pin in d.inputs:
        for e in ("rise", "fall"):
            def edit(x, pin=pin, e=e):
                dd = indep_c["pins"][pin]
                least = min(v for k, v in dd.items() if k.startswith(e)) * 1e12
                return tl.set_pin_attr(x, pin, f"{e}_capacitance", lambda v: least)
            out.append((f"{pin} {e}_capacitance set to the least of its charges", edit))
    return out


def _edit_cases():
    return [(c, w) for c in CELLS for w, _ in _edits(c, None)]


@pytest.mark.parametrize("cell,what,corner", [tl.uncaught_param(c, w, k) for c, w in _edit_cases()
                                               for k in CORNERS])
def test_independent_bench_catches_planted_errors(tmp_path, corner, cell, what):
    ind = indep(cell, corner)
    edit = dict(_edits(cell, ind))[what]
    if what.endswith("set to the least of its charges"):
        dd = ind["pins"][what.split()[0]]
        e = what.split()[1].split("_")[0]
        qs = [v for k, v in dd.items() if k.startswith(e)]
        if len(qs) == 1:
            # one charge on that edge: the least is the greatest, so the plant writes the value
            # the check already compares with and there is no fault to catch; the check must
            # still pass the copy (test_greatest_and_pin_caps_in_both_orders judges the choice
            # between unequal charges)
            bad = tl.damaged(tl.committed(corner), tmp_path / "bad.lib", what, edit, cell=cell)
            base = _cell(tl.committed(corner), cell)
            assert new_misses(_cell(bad, cell), base, ind) == []
            return
    bad = tl.damaged(tl.committed(corner), tmp_path / "bad.lib", what, edit, cell=cell)
    base = _cell(tl.committed(corner), cell)
    assert new_misses(_cell(bad, cell), base, ind) != []


# garbled inputs


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", CELLS)
def test_plant_liberty_without_the_cell(tmp_path, corner, cell):
    text = load_plant("no_cell").apply(tl.committed(corner).read_text(), cell)
    p = tmp_path / "no_cell.lib"
    p.write_text("/* deliberate test bug: the cell renamed (tests/cases/liberty_plants/no_cell.py) */\n"
                 + text)
    m = charlib.compare_liberty_file(p, cell, indep(cell, corner), SPEC)
    assert len(m) == 1 and "not in" in m[0] and m.compared == 0


@pytest.mark.parametrize("corner", CORNERS)
def test_plant_liberty_text_with_a_missing_row(tmp_path, corner):
    text = load_plant("missing_row_text").apply(tl.committed(corner).read_text())
    p = tmp_path / "missing_row.lib"
    p.write_text("/* deliberate test bug: a values row removed "
                 "(tests/cases/liberty_plants/missing_row_text.py) */\n" + text)
    for cell in CELLS:
        m = charlib.compare_liberty_file(p, cell, indep(cell, corner), SPEC)
        assert len(m) == 1 and "not read" in m[0]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell,pin,table", _table_cases())
@pytest.mark.parametrize("plant", ["missing_row", "table_removed"])
def test_plant_table_of_the_wrong_shape_or_missing(corner, cell, pin, table, plant):
    base = base_cell(cell, corner)
    bad = load_plant(plant).apply(copy.deepcopy(base), pin, table)
    miss = new_misses(bad, base, indep(cell, corner))
    assert len(miss) == 1 and f"{pin}->Y {table}" in miss[0], miss


IDX_REL = SPEC["tolerances"]["independent_index_rel"]


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("index,k", [("index_1", 0), ("index_2", N2 - 1)])
@pytest.mark.parametrize("factor,ok", [(1 + 0.5 * IDX_REL, True), (1 - 0.5 * IDX_REL, True),
                                       (1 + 2 * IDX_REL, False), (1 - 2 * IDX_REL, False)])
def test_plant_table_axis_just_inside_or_past_the_index_limit(cell, index, k, factor, ok):
    base = base_cell(cell, "tt")
    bad = load_plant("axis_changed").apply(copy.deepcopy(base), "A", "cell_fall", index, k, factor)
    miss = new_misses(bad, base, indep(cell, "tt"))
    assert (miss == []) if ok else (len(miss) == 1 and "axes" in miss[0]), miss


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("how", ["del", "none"])
@pytest.mark.parametrize("key", ["cell_rise", "fall_transition", "energy_rise"])
def test_plant_bench_result_with_a_missing_entry(cell, how, key):
    base = base_cell(cell, "tt")
    ind = load_plant("bench_entry_missing").apply(copy.deepcopy(indep(cell, "tt")), "A", key, 0, 2, how)
    m = charlib.compare_independent(base, ind, SPEC)
    assert m and all("A->Y" in x for x in m), list(m)
    assert m.compared < expected_entries(cell)


@pytest.mark.parametrize("cell", CELLS)
def test_bench_result_with_other_axes_or_no_arc_fails(cell):
    base = base_cell(cell, "tt")
    ind = copy.deepcopy(indep(cell, "tt"))
    ind["index_2_f"] = ind["index_2_f"][:-1]
    assert charlib.compare_independent(base, ind, SPEC)
    ind = copy.deepcopy(indep(cell, "tt"))
    del ind["tables"]["B"]
    m = charlib.compare_independent(base, ind, SPEC)
    assert any("B->Y: no tables" in x for x in m)
    del ind["tables"]["A"]
    assert charlib.compare_independent(base, ind, SPEC)
    ind = copy.deepcopy(indep(cell, "tt"))
    ind["arc_set"] = []
    assert any("no arc set" in x for x in charlib.compare_independent(base, ind, SPEC))


# --------------------------------------------------------------------------- limits


def _largest_entry(vals):
    """(i, j) of the entry of largest magnitude (where the relative limit is the widest)."""
    return max(POINTS, key=lambda p: abs(vals[p[0]][p[1]]))


def _set(cell_lib, pin, table, i, j, value):
    load_plant("entry_doubled")                   # puts the plants' folder on sys.path
    from _tables import group
    group(cell_lib, pin, table)[table]["values"][i][j] = value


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
@pytest.mark.parametrize("cell,pin,table", _table_cases())
@pytest.mark.parametrize("side", [+1, -1])
@pytest.mark.parametrize("past", [False, True])
def test_table_entry_just_inside_or_past_the_relative_limit(corner, cell, pin, table, side, past):
    """The entry of largest magnitude (not the middle one), moved to just inside or just past
    the relative limit on each side; every other entry left equal to the bench."""
    ind = indep(cell, corner)
    ref, (rel, abs_) = _ref(ind, pin, table)
    i, j = _largest_entry(ref)
    assert (i, j) != MID and rel * abs(ref[i][j]) > abs_
    c = base_cell(cell, corner)
    _set(c, pin, table, i, j, ref[i][j] + side * rel * abs(ref[i][j]) * (1.001 if past else 0.999))
    miss = new_misses(c, base_cell(cell, corner), ind)
    assert (len(miss) == 1 and f"{pin}->Y {table}[{i}][{j}]" in miss[0]) if past else miss == []


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("table", ["cell_fall", "fall_power"])
@pytest.mark.parametrize("frac,ok", [(0.99, True), (-0.99, True), (1.01, False), (-1.01, False)])
def test_table_entry_absolute_limit(cell, table, frac, ok):
    """The absolute limit at a corner entry, on copies of the bench's result and of the cell
    whose entry is small enough that the relative limit is below the absolute one."""
    ind = copy.deepcopy(indep(cell, "tt"))
    c = base_cell(cell, "tt")
    pin = tl.pin_with(cell, table, last=True)
    i, j = 0, N2 - 1
    ref, (rel, abs_) = _ref(ind, pin, table)
    if table in POWER:
        # bench supply energy such that the internal energy is a tenth of the absolute limit
        b = charlib.bench_settings("tt", SPEC)
        small = abs_ / 10
        ind["tables"][pin]["energy_fall"][i][j] = (small * charlib.energy_unit_j(SPEC)
                                                   + 0.5 * b.loads[j] * b.vdd ** 2)
    else:
        small = abs_ / 10
        ind["tables"][pin][table][i][j] = small * liberty.units(SPEC)["time"]
    assert rel * small < abs_
    _set(c, pin, table, i, j, small + frac * abs_)
    miss = charlib.compare_independent(c, ind, SPEC)
    assert (list(miss) == []) if ok else (len(miss) == 1 and f"{pin}->Y {table}[{i}][{j}]" in miss[0])


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("factor,ok", [(0.9999, True), (1.0001, False)])
def test_independent_cap_and_leakage_relative_limits(tmp_path, corner, cell, factor, ok):
    """Just inside and just past the capacitance and leakage limits, on each side."""
    ch = SPEC["charlib"]
    ind = indep(cell, corner)
    pin = CELL_DEFS[cell].inputs[-1]
    d = dut(cell)
    w = charlib.when_string(d, charlib.stable_states(d)[-2])
    for side in (+1, -1):
        dd = ind["pins"][pin]
        rise_pf = max(v for k, v in dd.items() if k.startswith("rise")) * 1e12
        f = 1 + side * ch["independent_cap_rel"] * factor
        bad = tl.damaged(tl.committed(corner), tmp_path / "bad.lib", f"{pin} rise_capacitance set",
                         lambda x: tl.set_pin_attr(x, pin, "rise_capacitance", lambda v: rise_pf * f),
                         cell=cell)
        miss = new_misses(_cell(bad, cell), _cell(tl.committed(corner), cell), ind)
        assert (miss == []) if ok else (len(miss) == 1 and "rise_capacitance" in miss[0])
        nw = ind["leakage"][w] * 1e9
        f = 1 + side * ch["independent_leakage_rel"] * factor
        bad = tl.damaged(tl.committed(corner), tmp_path / "bad2.lib", f"leakage {w} set",
                         lambda x: tl.set_leakage(x, w, lambda v: nw * f), cell=cell)
        miss = new_misses(_cell(bad, cell), _cell(tl.committed(corner), cell), ind)
        assert (miss == []) if ok else (len(miss) == 1 and w in miss[0])


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("kind", ["cap", "leakage"])
@pytest.mark.parametrize("frac,ok", [(0.99, True), (-0.99, True), (1.01, False), (-1.01, False)])
def test_independent_absolute_limits(cell, kind, frac, ok):
    """The capacitance and leakage absolute limits, on a copy of the independent result with
    a small value set so that the relative limit is below the absolute one."""
    ind = copy.deepcopy(indep(cell, "tt"))
    c = base_cell(cell, "tt")
    ch = SPEC["charlib"]
    if kind == "cap":
        for e in [k for k in ind["pins"]["A"] if k.startswith("rise")]:
            ind["pins"]["A"][e] = 0.0005e-12
        lim = ch["independent_cap_abs_pf"]
        c["pins"]["A"]["rise_capacitance"] = 0.0005 + frac * lim
        # keep the mean consistent so that only rise_capacitance is judged
        fall = max(v for k, v in ind["pins"]["A"].items() if k.startswith("fall")) * 1e12
        c["pins"]["A"]["capacitance"] = (0.0005 + fall) / 2
    else:
        w = next(iter(ind["leakage"]))
        ind["leakage"][w] = 1e-5 * 1e-9
        lim = ch["independent_leakage_abs_nw"]
        c["leakage"][w] = 1e-5 + frac * lim
        c["cell_leakage_power"] = charlib.mean_leakage(ind["leakage"]) * 1e9
    miss = charlib.compare_independent(c, ind, SPEC)
    assert (list(miss) == []) if ok else len(miss) == 1


def test_greatest_labelled_in_both_orders():
    lo, hi = (0.2, "lo"), (0.7, "hi")
    assert charlib.greatest_labelled([lo, hi]) == hi
    assert charlib.greatest_labelled([hi, lo]) == hi
    with pytest.raises(charlib.CharError):
        charlib.greatest_labelled([])


@pytest.mark.parametrize("cell,near,far", [(CELL, "A", "B"), (CELL, "B", "A"),
                                           ("dicelo_hd__c2r_1", "RESET_B", "A"),
                                           ("dicelo_hd__c2r_1", "A", "RESET_B")])
def test_worst_entry_is_the_nearest_its_limit(cell, near, far):
    """Two entries moved, one to 0.3 and one to 0.9 of its limit, on two arcs: the worst
    entry reported is the 0.9 one whichever arc is judged first."""
    ind = indep(cell, "tt")
    c = base_cell(cell, "tt")
    for pin, frac, table, (i, j) in ((near, 0.9, "cell_rise", (0, 0)),
                                     (far, 0.3, "cell_fall", (2, 2))):
        ref, (rel, abs_) = _ref(ind, pin, table)
        lim = max(rel * abs(ref[i][j]), abs_)
        _set(c, pin, table, i, j, ref[i][j] + frac * lim)
    m = charlib.compare_independent(c, ind, SPEC)
    assert list(m) == []
    assert m.worst[1] == f"{near}->Y cell_rise[0][0]" and m.worst[0] == pytest.approx(0.9, rel=1e-3)


# --------------------------------------------------------------------------- the check and the bench


def test_independent_check_that_cannot_run_is_a_miss(tmp_path):
    miss = charlib.independent_check("tt", str(tmp_path / "none.spice"), SPEC, tmp_path)
    assert len(miss) == len(CELLS) and all("not run" in m for m in miss)


def test_independent_check_keeps_the_count_of_entries(monkeypatch, tmp_path):
    """build.py reads keep[cell]["entries_compared"]: the count of the file's comparison.
    The bench is each cell's cached run here."""
    monkeypatch.setattr(charlib, "independent_many",
                        lambda duts, *a, **k: [copy.deepcopy(indep(d.subckt, "tt")) for d in duts])
    keep: dict = {}
    miss = charlib.independent_check("tt", "schematic", SPEC, tmp_path, keep,
                                     lib_path=tl.committed("tt"))
    assert miss == []
    for cell in CELLS:
        m = charlib.compare_liberty_file(tl.committed("tt"), cell, indep(cell, "tt"), SPEC)
        k = keep[cell]
        assert k["entries_compared"] == m.compared == expected_entries(cell)
        assert k["table_entries_compared"] == m.table_entries
        assert k["arcs"] == indep(cell, "tt")["arcs"] and k["energy"] == indep(cell, "tt")["energy"]


def _fake_meas(d: charlib.Dut, b, pts, **over) -> dict:
    """meas results of the arc sessions for a cell that behaves: distinct known figures per
    walk, event and point (k = 1 + slew index + 10 load index + 100 session + 1000 event)."""
    v = b.vdd
    got = {}
    for sw, pin in enumerate(d.inputs):
        events = charlib.independent_walk(d, sw)
        for i, j in pts:
            tag = charlib._itag(pin, i, j)
            got[f"y0_{tag}"] = events[0][2] * v
            for m, (k_, edge, yb, ya, fired) in enumerate(events):
                k = 1 + i + 10 * j + 100 * sw + 1000 * m
                got[f"y{m + 1}_{tag}"] = ya * v
                if yb == ya:
                    got[f"h{m}_{tag}"] = yb * v
                if fired:
                    got.update({f"d{m}_{tag}": k * 1e-12, f"t{m}_{tag}": k * 3e-12,
                                f"e{m}_{tag}": -k * 5e-15 / v})
                if (i, j) == b.mid:
                    got[f"q{m}_{tag}"] = (-1 if edge == "rise" else 1) * k * 1e-15 * v
    got.update(over)
    return got


@pytest.mark.parametrize("cell", CELLS)
def test_independent_arcs_assembles_every_entry_in_place(cell):
    """Each meas result lands in its own arc, edge and [slew][load] entry, and each charge in
    its pin, edge and kind (catches a swap of the arcs, of rise and fall, or of the axes in
    the assembly)."""
    d = dut(cell, CELL_DEFS[cell].schematic)
    b = charlib.independent_settings("tt", SPEC)
    r = charlib.independent_arcs(_fake_meas(d, b, POINTS), d, b, POINTS)
    want_q: dict = {}
    for sw, pin in enumerate(d.inputs):
        walk = charlib.independent_walk(d, sw)
        rows = charlib.independent_fired_states(d, walk)
        for m, (k_, edge, yb, ya, fired) in enumerate(walk):
            for i, j in POINTS:
                k = 1 + i + 10 * j + 100 * sw + 1000 * m
                if fired:
                    t = r["states"][pin]
                    assert [t[f"cell_{fired}"][rows[m]][i][j],
                            t[f"{fired}_transition"][rows[m]][i][j],
                            t[f"energy_{fired}"][rows[m]][i][j]] == pytest.approx(
                        [k * 1e-12, k * 3e-12, k * 5e-15])
                    # the table: the greatest over the rows the arc fires from
                    for name in charlib.EDGE_BENCH_TABLES[fired]:
                        assert r["tables"][pin][name][i][j] == max(
                            tab[i][j] for tab in t[name].values())
                if (i, j) == MID:
                    key = (d.inputs[k_], f"{edge}_{'switching' if yb != ya else 'holding'}")
                    want_q[key] = max(want_q.get(key, 0), k * 1e-15)
    got_q = {(p, kk): v for p, dd in r["pins"].items() for kk, v in dd.items()}
    assert got_q == pytest.approx(want_q)
    assert {tuple(a) for a in r["arc_set"]} == charlib.independent_arc_set(d, SPEC)


@pytest.mark.parametrize("order", ["B=1 greater", "B=0 greater"])
def test_independent_tables_take_the_greatest_firing_state_in_either_order(order):
    """c2bp_1's A fall fires from B=1 and from B=0: each entry of the independent bench's
    cell_fall, fall_transition and energy_fall is the greater of the two, whichever of the
    two states gives it (fails when the least is taken)."""
    cell = "dicelo_hd__c2bp_1"
    d = dut(cell, CELL_DEFS[cell].schematic)
    b = charlib.independent_settings("tt", SPEC)
    walk = charlib.independent_walk(d, 0)
    rows = charlib.independent_fired_states(d, walk)
    ms = [m for m, e in enumerate(walk) if e[4] == "fall"]
    assert [rows[m] for m in ms] == ["A&B&Y", "A&!B&Y"]
    big, small = (ms[0], ms[1]) if order == "B=1 greater" else (ms[1], ms[0])
    over = {}
    for i, j in POINTS:
        tag = charlib._itag("A", i, j)
        over.update({f"d{big}_{tag}": 150e-12 + i * 1e-12, f"d{small}_{tag}": 140e-12 + j * 1e-12,
                     f"t{big}_{tag}": 60e-12, f"t{small}_{tag}": 55e-12,
                     f"e{big}_{tag}": -30e-15 / b.vdd, f"e{small}_{tag}": -20e-15 / b.vdd})
    r = charlib.independent_arcs(_fake_meas(d, b, POINTS, **over), d, b, POINTS)
    t = r["tables"]["A"]
    for i, j in POINTS:
        assert t["cell_fall"][i][j] == pytest.approx(150e-12 + i * 1e-12)
        assert t["fall_transition"][i][j] == pytest.approx(60e-12)
        assert t["energy_fall"][i][j] == pytest.approx(30e-15)
    assert r["arcs"]["A"]["cell_fall"] == pytest.approx(150e-12 + MID[0] * 1e-12)
    assert r["energy"]["A"]["fall"] == pytest.approx(30e-15)


@pytest.mark.parametrize("held", ["high", "low"])
@pytest.mark.parametrize("frac,ok", [(0.999, True), (1.001, False)])
def test_independent_hold_threshold(held, frac, ok):
    """A held output just inside or just past [charlib] hold_threshold_frac x VDD: in the walk
    of B, A falls with Y held high (event 2), A rises with Y held low (event 0)."""
    d = dut(CELL, SCHEMATIC)
    b = charlib.independent_settings("tt", SPEC)
    level = b.hold * b.vdd
    tag = charlib._itag("B", 2, 0)
    over = ({f"h2_{tag}": level * (2 - frac)} if held == "high" else {f"h0_{tag}": level * frac})
    got = _fake_meas(d, b, POINTS, **over)
    if ok:
        charlib.independent_arcs(got, d, b, POINTS)
    else:
        with pytest.raises(charlib.CharError, match="held output"):
            charlib.independent_arcs(got, d, b, POINTS)


@pytest.mark.parametrize("which", [0, 1, 2, 3, 4])
def test_independent_wrong_output_level_fails(which):
    d = dut(CELL, SCHEMATIC)
    b = charlib.independent_settings("tt", SPEC)
    tag = charlib._itag("A", 0, 1)
    expect = [0.0, 0.0, b.vdd, b.vdd, 0.0][which]
    got = _fake_meas(d, b, POINTS, **{f"y{which}_{tag}": abs(b.vdd - expect)})
    with pytest.raises(charlib.CharError, match="output levels"):
        charlib.independent_arcs(got, d, b, POINTS)


def test_independent_bench_without_an_energy_meas_fails(monkeypatch, tmp_path):
    """A log that lacks one of the supply-charge meas results is a failed run, not a zero."""
    d = dut(CELL, SCHEMATIC)
    b = charlib.independent_settings("tt", SPEC)
    _, names_a = charlib.independent_deck(d, b, 0, POINTS)
    _, names_b = charlib.independent_deck(d, b, 1, POINTS)
    _, names_l = charlib.independent_leak_deck(d, b)
    assert {"e1_a11", "e3_a02", "e1_b20", "e3_b11"} <= set(names_a + names_b)
    logs = {"0": "\n".join(f"{n} = 1.0e-3" for n in names_a),
            "1": "\n".join(f"{n} = 1.0e-3" for n in names_b if n != "e3_b02"),
            "leak": "\n".join(f"{n} = 1.0e-3" for n in names_l)}
    # the sessions' folders: arc_<input>_<point> and leak (each fake log holds every point's)
    monkeypatch.setattr(charlib, "_simulate",
                        lambda deck, run_dir, name, vectors=None: logs[
                            "leak" if Path(run_dir).name == "leak" else Path(run_dir).name.split("_")[1]])
    with pytest.raises(charlib.CharError, match="e3_b02"):
        charlib.independent_bench(d, None, "tt", tmp_path, SPEC)


def test_independent_points():
    b = charlib.independent_settings("tt", SPEC)
    assert charlib.independent_points(b) == POINTS
    assert charlib.independent_points(b, "middle") == [MID]
    with pytest.raises(charlib.CharError):
        charlib.independent_points(b, "corners")


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", CELLS)
def test_independent_energy_of_an_output_rise_holds_at_least_the_loads_cv2(corner, cell):
    """Charging the load draws C V^2 from the supply (half of it stored); the output fall
    draws a positive amount too.  At every point.  Catches a sign or a halving."""
    b = charlib.independent_settings(corner, SPEC)
    for pin, t in indep(cell, corner)["tables"].items():
        for i, j in POINTS:
            if "energy_rise" in t:
                assert t["energy_rise"][i][j] >= b.loads[j] * b.vdd ** 2, (pin, i, j)
            if "energy_fall" in t:
                assert t["energy_fall"][i][j] > 0, (pin, i, j)


@pytest.mark.parametrize("drop", ["leakage", "pins", "one charge"])
def test_bench_result_without_leakage_or_charges_is_a_miss(drop):
    base = base_cell(CELL, "tt")
    ind = copy.deepcopy(indep(CELL, "tt"))
    if drop == "one charge":
        del ind["pins"]["B"]["fall_holding"]
        del ind["pins"]["B"]["fall_switching"]
    else:
        ind[drop] = {}
    m = charlib.compare_independent(base, ind, SPEC)
    assert m and m.compared < expected_entries(CELL), list(m)
