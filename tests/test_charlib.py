"""Characterisation benches (dicelo.charlib): measurement on synthetic waveforms, the
postconditions, damaged netlists, and the independent bench against the committed Liberty."""
from __future__ import annotations

import copy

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
              q_oth=(1.5e-15, 1.2e-15), y_fall=True, glitch=0.0) -> dict:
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


@pytest.fixture(scope="module")
def indep():
    out = {}
    for c in CORNERS:
        out[c] = charlib.independent_bench(CELL, recorded_netlist(c), c,
                                           paths.BUILD / "test_cache" / CELL / f"indep_{c}")
    return out


def _cell(path):
    return liberty.parse_liberty(path)["cells"][CELL]


@pytest.mark.parametrize("corner", CORNERS)
def test_independent_bench_agrees_with_committed(indep, corner):
    assert charlib.compare_independent(_cell(tl.committed(corner)), indep[corner], SPEC) == []


MID = (1, 1)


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
    assert charlib.compare_independent(_cell(bad), indep[corner], SPEC) != []


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("rel,table", [(r, t) for r in "AB" for t in liberty.TABLES])
@pytest.mark.parametrize("factor,ok", [(1.0499, True), (0.9501, True), (1.0501, False),
                                       (0.9499, False)])
def test_independent_time_relative_limit(tmp_path, indep, corner, rel, table, factor, ok):
    """Just inside and just past 5 % of the independent value, on each side (each middle
    entry is large enough that 5 % exceeds 2 ps)."""
    ref_ns = indep[corner]["arcs"][rel][table] * 1e9
    assert ref_ns * SPEC["tolerances"]["independent_rel"] > SPEC["tolerances"]["independent_abs_ns"]
    bad = tl.damaged(tl.committed(corner), tmp_path / "bad.lib", f"{rel}->Y {table} set",
                     lambda x: tl.set_entry(x, rel, table, *MID, lambda v: ref_ns * factor))
    miss = charlib.compare_independent(_cell(bad), indep[corner], SPEC)
    assert (miss == []) if ok else (len(miss) == 1 and table in miss[0])


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("factor,ok", [(1.0099, True), (0.9901, True), (1.0101, False),
                                       (0.9899, False)])
def test_independent_cap_and_leakage_relative_limits(tmp_path, indep, corner, factor, ok):
    d = indep[corner]["pins"]["B"]
    rise_pf = max(d["rise_switching"], d["rise_holding"]) * 1e12
    bad = tl.damaged(tl.committed(corner), tmp_path / "bad.lib", "B rise_capacitance set",
                     lambda x: tl.set_pin_attr(x, "B", "rise_capacitance", lambda v: rise_pf * factor))
    miss = charlib.compare_independent(_cell(bad), indep[corner], SPEC)
    assert (miss == []) if ok else (len(miss) == 1 and "rise_capacitance" in miss[0])
    w = "A&!B&Y"
    nw = indep[corner]["leakage"][w] * 1e9
    bad = tl.damaged(tl.committed(corner), tmp_path / "bad2.lib", f"leakage {w} set",
                     lambda x: tl.set_leakage(x, w, lambda v: nw * factor))
    miss = charlib.compare_independent(_cell(bad), indep[corner], SPEC)
    assert (miss == []) if ok else (len(miss) == 1 and w in miss[0])


@pytest.mark.parametrize("kind", ["time", "cap", "leakage"])
@pytest.mark.parametrize("frac,ok", [(0.99, True), (-0.99, True), (1.01, False), (-1.01, False)])
def test_independent_absolute_limits(indep, kind, frac, ok):
    """The absolute limits, on a copy of the independent result with a small value set so
    that the relative limit is below the absolute one."""
    cell = _cell(tl.committed("tt"))
    ind = copy.deepcopy(indep["tt"])
    tol, ch = SPEC["tolerances"], SPEC["charlib"]
    if kind == "time":
        ind["arcs"]["A"]["cell_rise"] = 0.02e-9
        lim = tol["independent_abs_ns"]
        cell["pins"]["Y"]["timing"]["A"]["tables"]["cell_rise"]["values"][1][1] = 0.02 + frac * lim
    elif kind == "cap":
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
    assert (miss == []) if ok else len(miss) == 1


def test_independent_check_that_cannot_run_is_a_miss(tmp_path):
    miss = charlib.independent_check("tt", str(tmp_path / "none.spice"), SPEC, tmp_path)
    assert len(miss) == 1 and "not run" in miss[0]


def test_independent_bench_without_an_energy_meas_fails(monkeypatch, tmp_path):
    """A log that lacks one of the supply-charge meas results is a failed run, not a zero."""
    dut = charlib.as_dut(CELL, recorded_netlist("tt"))
    _, names = charlib.independent_deck(dut, charlib.bench_settings("tt", SPEC))
    assert {"qd_r_a", "qd_f_a", "qd_r_b", "qd_f_b"} <= set(names)
    log = "\n".join(f"{n} = 1.0e-3" for n in names if n != "qd_f_b")
    monkeypatch.setattr(charlib, "_simulate", lambda *a, **k: log)
    with pytest.raises(charlib.CharError, match="qd_f_b"):
        charlib.independent_bench(dut, None, "tt", tmp_path, SPEC)


@pytest.mark.parametrize("corner", CORNERS)
def test_independent_energy_of_an_output_rise_holds_at_least_the_loads_cv2(indep, corner):
    """Charging the load draws C V^2 from the supply (half of it stored); the output fall
    draws a positive amount too.  Catches a sign or a halving in the measurement."""
    b = charlib.bench_settings(corner, SPEC)
    cv2 = b.loads[b.mid[1]] * b.vdd ** 2
    for pin, e in indep[corner]["energy"].items():
        assert e["rise"] >= cv2, (pin, e)
        assert e["fall"] > 0, (pin, e)
