"""Functional simulation gate (dicelo/signoff/funcsim.py).

Most tests run the real gate (real Icarus runs of a model) with dicelo.ngspice.simulate
replaced by a stand-in that writes an ideal wrdata file, optionally with planted values, and
reads it with the real dicelo.ngspice.read_wrdata. The model is, for dicelo_hd__c2s_1, the
product's writer on the made-up Liberty fragment tests/cases/funcsim/arcs_tt.lib, and for
every cell of the library (dicelo.spec.all_cells) a behavioural test model written here from
the test's own evaluation of next_state (`reference_model`). The tests named test_ngspice_*
run ngspice on each cell's LVS schematic with its committed model, and on damaged
copies of schematics (tests/cases/funcsim/*.patch), all of them in one ngspice session per
corner (dicelo.signoff.funcsim.check_functions), each netlist with its own verdict."""
from __future__ import annotations

import copy
import dataclasses
import itertools
import json
import os
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from dicelo import ROOT, ngspice
from dicelo.signoff import funcsim
from dicelo.spec import all_cells, load_cell, load_spec
from dicelo.tools import ToolError
from dicelo.char.verilog_model import write_model

from _layout_fixtures import apply_patch

CASES = ROOT / "tests" / "cases" / "funcsim"
SPEC = load_spec()
CELL = load_cell("c2s", 1, SPEC)
CELLS = all_cells(SPEC)
CELL_IDS = [c.name for c in CELLS]
CORNERS = ["tt", "ss"]


@pytest.fixture(scope="module")
def model(tmp_path_factory) -> Path:
    """The cell's model with the delays of the made-up Liberty fragment (the committed
    model is checked in tests/char/test_verilog_model.py)."""
    d = tmp_path_factory.mktemp("model")
    return write_model(CELL, SPEC, CASES / "arcs_tt.lib", d / f"{CELL.name}.v")


# --------------------------------------------------------------------------------------------
# The test's own next_state and a behavioural model from it (independent of dicelo.signoff.funcsim's
# parser and of dicelo.char.verilog_model)

class Bit(int):
    """0 or 1 under Verilog's ~ & ^ | (Python gives these operators Verilog's precedence)."""

    def __invert__(self):
        return Bit(1 - self)

    def __and__(self, o):
        return Bit(int(self) & int(o))

    def __or__(self, o):
        return Bit(int(self) | int(o))

    def __xor__(self, o):
        return Bit(int(self) ^ int(o))


def next_y(cell, ins: tuple, y: int) -> int:
    expr = cell.next_state.replace("&&", "&").replace("||", "|").replace("!", "~")
    env = {n: Bit(v) for n, v in zip(cell.inputs + cell.outputs, tuple(ins) + (y,))}
    return int(eval(expr, {"__builtins__": {}}, env))


def settle(cell, ins: tuple, y: int) -> int:
    for _ in range(4):
        y2 = next_y(cell, ins, y)
        if y2 == y:
            return y
        y = y2
    raise AssertionError(f"{cell.name}: no stable Y at {ins}")


def reference_graph(cell):
    """Reachable stable states from every input 0, Y = initial_y, and their single-input
    edges, by the test's own evaluation."""
    n = len(cell.inputs)
    start = (0,) * n + (SPEC["funcsim"]["initial_y"],)
    states, edges, todo = {start}, set(), [start]
    while todo:
        s = todo.pop()
        for k in range(n):
            ins = tuple(v ^ (i == k) for i, v in enumerate(s[:n]))
            t = ins + (settle(cell, ins, s[n]),)
            edges.add((s, cell.inputs[k]))
            if t not in states:
                states.add(t)
                todo.append(t)
    return start, states, edges


def reference_model(cell, out: Path, flip: tuple | None = None) -> Path:
    """A behavioural model of `cell` for the tests: Y takes next_state's value (the test's
    evaluation) whenever an input changes; ports and USE_POWER_PINS as the cell's views.
    With `flip` = (inputs, y) the row of that input vector and held Y gives the other value:
    a deliberate test bug, said so in the file's first line."""
    ins, y = cell.inputs, cell.outputs[0]
    power = [cell.supply, cell.ground, cell.nwell, cell.pwell]
    lines = ["// DELIBERATE TEST BUG: one row of next_state flipped (tests/signoff/test_funcsim.py)"
             if flip else "// Test model written by tests/signoff/test_funcsim.py from the cell's next_state",
             "`timescale 1ns / 1ps",
             f"module {cell.name} ({', '.join(p for p in cell.ports if p not in power)}",
             "`ifdef USE_POWER_PINS", "    , " + ", ".join(power), "`endif", ");",
             f"    input {', '.join(ins)};", f"    output {y};", f"    reg {y};",
             "`ifdef USE_POWER_PINS", f"    input {', '.join(power)};", "`endif",
             f"    initial {y} = 1'b{SPEC['funcsim']['initial_y']};",
             f"    always @({' or '.join(ins)})",
             f"        case ({{{', '.join(ins + [y])}}})"]
    for vals in itertools.product((0, 1), repeat=len(ins) + 1):
        nxt = next_y(cell, vals[:-1], vals[-1])
        if flip is not None and vals == tuple(flip[0]) + (flip[1],):
            nxt = 1 - nxt
        lines.append(f"            {len(vals)}'b{''.join(map(str, vals))}: {y} = 1'b{nxt};")
    lines += [f"            default: {y} = 1'bx;", "        endcase", "endmodule", ""]
    out.write_text("\n".join(lines))
    return out


@pytest.fixture(scope="module")
def test_models(tmp_path_factory) -> dict[str, Path]:
    d = tmp_path_factory.mktemp("test_models")
    return {c.name: reference_model(c, d / f"{c.name}.v") for c in CELLS}


# --------------------------------------------------------------------------------------------
# Stimulus

def c_element(a: int, b: int, y: int) -> int:
    """Reference written here, independent of the next_state parser."""
    return 1 if (a and b) else 0 if not (a or b) else y


def test_stimulus_takes_every_edge_from_every_state():
    stim = funcsim.build_stimulus(CELL, SPEC)
    want_states = {(0, 0, 0), (0, 1, 0), (1, 0, 0), (1, 1, 1), (0, 1, 1), (1, 0, 1)}
    assert set(stim.states) == want_states
    assert set(stim.holds) == {(1, 0, 0), (0, 1, 0), (1, 0, 1), (0, 1, 1)}
    # replay the vectors with the reference and collect the edges they take
    assert stim.steps[0].inputs == (0, 0) and stim.steps[0].expected == 0
    state = (0, 0, 0)
    taken = set()
    for prev, step in zip(stim.steps, stim.steps[1:]):
        flips = [k for k in range(2) if prev.inputs[k] != step.inputs[k]]
        assert len(flips) == 1, f"{prev.inputs} -> {step.inputs} is not a single-input change"
        y = c_element(*step.inputs, state[2])
        assert step.expected == y
        taken.add((state, "AB"[flips[0]]))
        state = step.inputs + (y,)
    every_edge = {(s, pin) for s in want_states for pin in "AB"}
    assert taken == every_edge
    assert len(every_edge) == 12
    # both hold states are visited: A != B with Y = 0 and with Y = 1
    visited = {st.inputs + (st.expected,) for st in stim.steps}
    assert {(1, 0, 0), (0, 1, 0)} & visited and {(1, 0, 1), (0, 1, 1)} & visited


def test_stimulus_follows_next_state_expression():
    and2 = dataclasses.replace(CELL, next_state="A & B")
    stim = funcsim.build_stimulus(and2, SPEC)
    assert set(stim.states) == {(0, 0, 0), (1, 0, 0), (0, 1, 0), (1, 1, 1)}
    assert stim.holds == []
    assert all(s.expected == (s.inputs[0] & s.inputs[1]) for s in stim.steps)


@pytest.mark.parametrize("cell", CELLS, ids=CELL_IDS)
def test_walk_takes_every_edge_of_every_cell(cell):
    """Every single-input transition from every reachable stable state (for the reset cell:
    RESET_B asserted and released in every input state), both Y of every hold input vector,
    replayed with the test's own next_state."""
    stim = funcsim.build_stimulus(cell, SPEC)
    start, states, edges = reference_graph(cell)
    n = len(cell.inputs)
    assert set(stim.states) == states
    cur, taken = start, set()
    assert stim.steps[0].inputs + (stim.steps[0].expected,) == start
    for step in stim.steps[1:]:
        flips = [k for k in range(n) if step.inputs[k] != cur[k]]
        assert len(flips) == 1
        y = settle(cell, step.inputs, cur[n])
        assert step.expected == y
        taken.add((cur, cell.inputs[flips[0]]))
        cur = step.inputs + (y,)
    assert taken == edges and len(edges) == n * len(states)
    holds = {s for s in states if next_y(cell, s[:n], 1 - s[n]) == 1 - s[n]}
    assert set(stim.holds) == holds and holds
    assert {h[:n] for h in holds} == {h[:n] for h in holds if h[:n] + (1 - h[n],) in holds}
    assert funcsim.walk_problems(stim, cell, SPEC) == []
    if "RESET_B" in cell.inputs:
        r = cell.inputs.index("RESET_B")
        asserted = {s[:n] for s, pin in taken if pin == "RESET_B" and s[r] == 1}
        released = {s[:n] for s, pin in taken if pin == "RESET_B" and s[r] == 0}
        others = set(itertools.product((0, 1), repeat=n - 1))
        assert {a[:r] + a[r + 1:] for a in asserted} == others
        assert {a[:r] + a[r + 1:] for a in released} == others


@pytest.mark.parametrize("cell", CELLS, ids=CELL_IDS)
def test_walk_with_one_transition_removed_fails(cell):
    """Deliberate test damage: a copy of the walk with one step removed, for every step in
    turn; a copy with one hold instance removed."""
    stim = funcsim.build_stimulus(cell, SPEC)
    for j in range(1, len(stim.steps)):
        cut = dataclasses.replace(stim, steps=stim.steps[:j] + stim.steps[j + 1:])
        assert funcsim.walk_problems(cut, cell, SPEC), f"step {j} removed and not missed"
    last = stim.steps[-1].edge
    bad = funcsim.walk_problems(dataclasses.replace(stim, steps=stim.steps[:-1]), cell, SPEC)
    assert bad == [f"no step takes {last[1]} from {funcsim.state_name(stim, last[0])}"]
    one_less = dataclasses.replace(stim, holds=stim.holds[1:])
    assert any(b.startswith("hold instances") for b in funcsim.walk_problems(one_less, cell, SPEC))


def test_walk_labels_are_not_trusted():
    """Deliberate test damage: one step's expected Y flipped (its edge label kept)."""
    stim = funcsim.build_stimulus(CELL, SPEC)
    steps = list(stim.steps)
    steps[3] = dataclasses.replace(steps[3], expected=1 - steps[3].expected)
    bad = funcsim.walk_problems(dataclasses.replace(stim, steps=steps), CELL, SPEC)
    assert bad == [f"step 3: expected Y={steps[3].expected}, next_state gives {1 - steps[3].expected}"]


@pytest.mark.parametrize("expr", ["A & Q", "A & & B", "", "(A | B", "~Y"])
def test_bad_next_state_fails(expr):
    with pytest.raises(ToolError):
        funcsim.build_stimulus(dataclasses.replace(CELL, next_state=expr), SPEC)


# --------------------------------------------------------------------------------------------
# Sampling thresholds and sample time

@pytest.mark.parametrize("corner", CORNERS)
def test_thresholds_each_side(corner):
    vdd = SPEC["corners"][corner]["vdd"]
    lo, hi = SPEC["funcsim"]["low_frac"], SPEC["funcsim"]["high_frac"]
    assert funcsim.classify((lo - 0.01) * vdd, vdd, SPEC) == 0       # 0.19 VDD: a 0
    assert funcsim.classify((lo + 0.01) * vdd, vdd, SPEC) is None    # 0.21 VDD: an error
    assert funcsim.classify((hi - 0.01) * vdd, vdd, SPEC) is None    # 0.79 VDD: an error
    assert funcsim.classify((hi + 0.01) * vdd, vdd, SPEC) == 1       # 0.81 VDD: a 1
    assert funcsim.classify(float("nan"), vdd, SPEC) is None


def test_sample_time_limits():
    spec = copy.deepcopy(SPEC)
    T, r = spec["funcsim"]["step_period_ns"], funcsim.ramp_ns(spec)
    for s, ok in ((T - r - 0.001, True), (T - r + 0.001, False), (0.001, True), (0.0, False)):
        spec["funcsim"]["sample_before_end_ns"] = s
        if ok:
            assert funcsim.sample_times_ns(3, spec)[-1] == pytest.approx(3 * T - s)
        else:
            with pytest.raises(funcsim.GateFail):
                funcsim.sample_times_ns(3, spec)


# --------------------------------------------------------------------------------------------
# The gate with a stand-in for ngspice

def ideal_columns(stim, vdd: float, spec: dict) -> dict[str, list[tuple[float, float]]]:
    """Per vector, (time s, volts) points that hold each step's ideal value from 0.2 ns into
    the step to 1 ps before its end (the sample time lies between)."""
    T = spec["funcsim"]["step_period_ns"] * 1e-9
    cols = {}
    names = [n.upper() for n in stim.inputs + [stim.output]]
    for v in funcsim.spice_vectors(stim):
        pts = []
        for j, step in enumerate(stim.steps):
            node = v[2:-1]
            if node in names:
                val = (list(step.inputs) + [step.expected])[names.index(node)]
            else:
                val = stim.holds[int(node[2:])][-1]
            t0 = 0.0 if j == 0 else j * T + 0.2e-9
            pts += [(t0, val * vdd), ((j + 1) * T - 1e-12, val * vdd)]
        cols[v] = pts
    return cols


def fake_simulate(plant: dict | None = None, text: str | None = None, cell=CELL):
    """A stand-in for dicelo.ngspice.simulate. `plant` maps (corner, vector, step) to the
    volts both points of that step get; `text` replaces the whole data file."""
    plant = plant or {}

    def simulate(deck, run_dir, name="sim", vectors=None, timeout=3600):
        run_dir = Path(run_dir)
        run_dir.mkdir(parents=True, exist_ok=True)
        (run_dir / f"{name}.cir").write_text(deck)
        corner = name.removeprefix("funcsim_")
        stim = funcsim.build_stimulus(cell, SPEC)
        cols = ideal_columns(stim, SPEC["corners"][corner]["vdd"], SPEC)
        for (c, vec, j), volts in plant.items():
            if c == corner:
                cols[vec][2 * j] = (cols[vec][2 * j][0], volts)
                cols[vec][2 * j + 1] = (cols[vec][2 * j + 1][0], volts)
        data = run_dir / f"{name}.data"
        if text is not None:
            data.write_text(text)
        else:
            rows = []
            for i in range(len(cols[vectors[0]])):
                rows.append(" ".join(f"{cols[v][i][0]:.9e} {cols[v][i][1]:.9e}" for v in vectors))
            data.write_text("\n".join(rows) + "\n")
        return ngspice.read_wrdata(data, vectors)
    return simulate


def gate(tmp_path, model, monkeypatch, corners=CORNERS, cell=CELL, **kw):
    monkeypatch.setattr(funcsim.ngspice, "simulate", fake_simulate(cell=cell, **kw))
    return funcsim.check_function(cell.schematic, cell, corners, tmp_path / "run", model=model,
                                  spec=SPEC)


@pytest.mark.parametrize("cell", CELLS, ids=CELL_IDS)
def test_every_cell_ideal_data_passes_and_one_step_off_fails(tmp_path, test_models, monkeypatch,
                                                            cell):
    """Per cell: ideal samples pass; Y wrong at the last step of the walk at ss only fails,
    naming ss; one hold instance losing its state at tt only fails, naming tt."""
    model = test_models[cell.name]
    stim = funcsim.build_stimulus(cell, SPEC)
    out = gate(tmp_path / "ok", model, monkeypatch, cell=cell)
    assert out["verdict"] == "PASS" and out["stimulus"]["steps"] == len(stim.steps)
    assert all(len(out["corners"][c]["holds"]) == len(stim.holds) for c in CORNERS)
    j = len(stim.steps) - 1
    wrong = (1 - stim.steps[j].expected) * SPEC["corners"]["ss"]["vdd"]
    with pytest.raises(funcsim.GateFail) as ei:
        gate(tmp_path / "y", model, monkeypatch, cell=cell, plant={("ss", "v(Y)", j): wrong})
    assert "failed at corner(s) ss\n" in str(ei.value)
    assert [m["step"] for m in ei.value.results["corners"]["ss"]["mismatches"]] == [j]
    assert ei.value.results["corners"]["tt"]["mismatches"] == []
    k = len(stim.holds) - 1
    lost = (1 - stim.holds[k][-1]) * SPEC["corners"]["tt"]["vdd"]
    with pytest.raises(funcsim.GateFail) as ei:
        gate(tmp_path / "h", model, monkeypatch, cell=cell, plant={("tt", f"v(HY{k})", 2): lost})
    assert "failed at corner(s) tt\n" in str(ei.value)
    assert [h["held"] for h in ei.value.results["corners"]["tt"]["holds"]] == \
        [i != k for i in range(len(stim.holds))]


@pytest.mark.parametrize("cell", CELLS, ids=CELL_IDS)
def test_every_cell_model_off_next_state_fails_before_ngspice(tmp_path, monkeypatch, cell):
    """Deliberate test bug, per cell: a test model with the row of the walk's last transition
    of the cell's last input (RESET_B for the reset cell, B for the others) flipped."""
    stim = funcsim.build_stimulus(cell, SPEC)
    pin = cell.inputs[-1]
    j = max(i for i, st in enumerate(stim.steps) if st.edge and st.edge[1] == pin)
    held = stim.steps[j - 1].expected
    bad = reference_model(cell, tmp_path / f"{cell.name}.v", flip=(stim.steps[j].inputs, held))

    def no_ngspice(*a, **k):
        raise AssertionError("ngspice must not run")
    monkeypatch.setattr(funcsim.ngspice, "simulate", no_ngspice)
    with pytest.raises(funcsim.GateFail, match="differs from next_state at steps") as ei:
        funcsim.check_function(cell.schematic, cell, ["tt"], tmp_path / "run", model=bad)
    steps = json.loads(re.search(r"at steps (\[[\d, ]*\])", str(ei.value)).group(1))
    assert j in steps


def test_ideal_data_passes_and_reports(tmp_path, model, monkeypatch):
    out = gate(tmp_path, model, monkeypatch)
    assert out["verdict"] == "PASS"
    n = len(funcsim.build_stimulus(CELL, SPEC).steps)
    for c in CORNERS:
        r = out["corners"][c]
        assert r["steps"] == n and r["mismatches"] == [] and r["errors"] == []
        assert [h["held"] for h in r["holds"]] == [True] * 4
        assert r["wall_s"] >= 0
    assert set(out["verilog"]) == {"plain", "power_pins"}
    rep = json.loads((tmp_path / "run" / "funcsim_report.json").read_text())
    assert rep["verdict"] == "PASS" and set(rep["corners"]) == set(CORNERS)


def first_step(stim, y: int) -> int:
    return next(j for j, s in enumerate(stim.steps) if s.expected == y)


@pytest.mark.parametrize("bad", CORNERS)
def test_one_corner_one_step_differs(tmp_path, model, monkeypatch, bad):
    stim = funcsim.build_stimulus(CELL, SPEC)
    j = first_step(stim, 1)
    good = [c for c in CORNERS if c != bad][0]
    with pytest.raises(funcsim.GateFail) as ei:
        gate(tmp_path, model, monkeypatch, plant={(bad, "v(Y)", j): 0.0})
    msg = str(ei.value)
    assert f"failed at corner(s) {bad}\n" in msg and f"corner {good}:" not in msg
    res = ei.value.results["corners"]
    assert [m["step"] for m in res[bad]["mismatches"]] == [j]
    assert res[good]["mismatches"] == []
    rep = json.loads((tmp_path / "run" / "funcsim_report.json").read_text())
    assert rep["verdict"] == "FAIL"


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("frac_from_limit, passes", [(-0.01, True), (+0.01, False)])
def test_low_threshold_through_gate(tmp_path, model, monkeypatch, corner, frac_from_limit, passes):
    """A 0 sampled at 0.19 VDD passes; at 0.21 VDD it is an error that fails the gate."""
    stim = funcsim.build_stimulus(CELL, SPEC)
    j = first_step(stim, 0)
    vdd = SPEC["corners"][corner]["vdd"]
    v = (SPEC["funcsim"]["low_frac"] + frac_from_limit) * vdd
    if passes:
        gate(tmp_path, model, monkeypatch, plant={(corner, "v(Y)", j): v})
    else:
        with pytest.raises(funcsim.GateFail, match=f"failed at corner\\(s\\) {corner}\n"):
            gate(tmp_path, model, monkeypatch, plant={(corner, "v(Y)", j): v})


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("frac_from_limit, passes", [(+0.01, True), (-0.01, False)])
def test_high_threshold_through_gate(tmp_path, model, monkeypatch, corner, frac_from_limit, passes):
    """A 1 sampled at 0.81 VDD passes; at 0.79 VDD it is an error that fails the gate."""
    stim = funcsim.build_stimulus(CELL, SPEC)
    j = first_step(stim, 1)
    vdd = SPEC["corners"][corner]["vdd"]
    v = (SPEC["funcsim"]["high_frac"] + frac_from_limit) * vdd
    if passes:
        gate(tmp_path, model, monkeypatch, plant={(corner, "v(Y)", j): v})
    else:
        with pytest.raises(funcsim.GateFail, match=f"failed at corner\\(s\\) {corner}\n"):
            gate(tmp_path, model, monkeypatch, plant={(corner, "v(Y)", j): v})


def test_one_hold_state_lost_at_one_corner(tmp_path, model, monkeypatch):
    stim = funcsim.build_stimulus(CELL, SPEC)
    k = stim.holds.index((0, 1, 1))
    with pytest.raises(funcsim.GateFail) as ei:
        gate(tmp_path, model, monkeypatch, plant={("ss", f"v(HY{k})", 5): 0.0})
    assert "failed at corner(s) ss\n" in str(ei.value)
    holds = ei.value.results["corners"]["ss"]["holds"]
    assert [h["held"] for h in holds] == [i != k for i in range(len(holds))]
    assert holds[k]["state"] == "A=0 B=1 Y=1" and holds[k]["failed_steps"] == [5]
    assert ei.value.results["corners"]["tt"]["hold_failures"] == []


def test_bench_input_off_its_vector_fails(tmp_path, model, monkeypatch):
    stim = funcsim.build_stimulus(CELL, SPEC)
    j = next(j for j, s in enumerate(stim.steps) if s.inputs[0] == 1)
    with pytest.raises(funcsim.GateFail, match="bench input A"):
        gate(tmp_path, model, monkeypatch, plant={("tt", "v(A)", j): 0.0})


@pytest.mark.parametrize("text", ["", "0.0 garbled\n", "1e-9 0 1e-9 0\n",
                                  "0 0 0 0 0 0 0 0 0 0 0 0 0 0\n1e-9 0 1e-9 0 1e-9 0 1e-9 0 "
                                  "1e-9 0 1e-9 0 1e-9 0\n"])
def test_garbled_empty_or_short_data_fails(tmp_path, model, monkeypatch, text):
    """Empty file, unparsed line, wrong column count, data ending before the last sample."""
    with pytest.raises(funcsim.GateFail, match="corner tt"):
        gate(tmp_path, model, monkeypatch, corners=["tt"], text=text)


# --------------------------------------------------------------------------------------------
# Cannot run: never a pass

def path_without(tmp_path: Path, missing: str) -> str:
    d = tmp_path / "bin"
    d.mkdir()
    for exe in ("ngspice", "iverilog", "vvp"):
        if exe != missing:
            os.symlink(shutil.which(exe), d / exe)
    return str(d)


@pytest.mark.parametrize("missing", ["iverilog", "vvp", "ngspice"])
def test_missing_tool_fails(tmp_path, model, monkeypatch, missing):
    monkeypatch.setenv("PATH", path_without(tmp_path, missing))
    with pytest.raises(ToolError, match=missing):
        funcsim.check_function(CELL.schematic, CELL, CORNERS, tmp_path / "run", model=model)


def test_wrong_kit_fails(tmp_path, model):
    spec = copy.deepcopy(SPEC)
    spec["library"]["pdk"] = "nokit"
    with pytest.raises(funcsim.GateFail, match="nokit"):
        funcsim.check_function(CELL.schematic, CELL, CORNERS, tmp_path / "run", model=model, spec=spec)


def test_ngspice_time_out_fails(tmp_path, model, monkeypatch):
    """A run longer than [funcsim] timeout_s fails: the deck here reads the kit's whole model
    section (the gate reads only the FET subcircuits it needs), which takes ngspice seconds,
    so a 1 s limit is passed at the first corner."""
    spec = copy.deepcopy(SPEC)
    spec["funcsim"]["timeout_s"] = 1.0
    monkeypatch.setattr(funcsim.ngspice, "corner_header_for",
                        lambda corner, netlists, spec=None: funcsim.ngspice.corner_header(corner, spec))
    monkeypatch.setattr(funcsim, "run_verilog", lambda *a, **k: {
        "y": [s.expected for s in funcsim.build_stimulus(CELL, SPEC).steps], "wall_s": 0})
    with pytest.raises(funcsim.GateFail, match="corner tt: .*timed out"):
        funcsim.check_function(CELL.schematic, CELL, ["tt"], tmp_path / "run", model=model, spec=spec)


@pytest.mark.parametrize("corners", [[], ["tt", "nocorner"]])
def test_bad_corner_list_fails(tmp_path, model, corners):
    with pytest.raises(funcsim.GateFail):
        funcsim.check_function(CELL.schematic, CELL, corners, tmp_path / "run", model=model)


def test_missing_netlist_or_model_fails(tmp_path, model):
    with pytest.raises(ToolError, match="cell netlist"):
        funcsim.check_function(tmp_path / "none.spice", CELL, ["tt"], tmp_path / "r1", model=model)
    with pytest.raises(ToolError, match="Verilog model"):
        funcsim.check_function(CELL.schematic, CELL, ["tt"], tmp_path / "r2", model=tmp_path / "none.v")


def test_netlist_without_cell_or_with_other_ports_fails(tmp_path, model):
    text = CELL.schematic.read_text()
    other = tmp_path / "other.spice"
    other.write_text(text.replace(f".subckt {CELL.name}", ".subckt some_other_cell"))
    with pytest.raises(funcsim.GateFail, match="no .subckt"):
        funcsim.check_function(other, CELL, ["tt"], tmp_path / "r1", model=model)
    ports = tmp_path / "ports.spice"
    ports.write_text(text.replace("A B Y VPWR VGND VPB VNB", "A B Z VPWR VGND VPB VNB"))
    with pytest.raises(funcsim.GateFail, match="ports"):
        funcsim.check_function(ports, CELL, ["tt"], tmp_path / "r2", model=model)


def test_model_off_next_state_fails_before_ngspice(tmp_path, model, monkeypatch):
    # Deliberate test bug, applied to a copy of the model: the UDP forgets Y = 1 when
    # A = 1, B = 0.
    bad = tmp_path / "bad.v"
    text = model.read_text()
    assert text.count("1 0 : 1 : 1 ;") == 1
    bad.write_text(text.replace("1 0 : 1 : 1 ;", "1 0 : 1 : 0 ;"))

    def no_ngspice(*a, **k):
        raise AssertionError("ngspice must not run")
    monkeypatch.setattr(funcsim.ngspice, "simulate", no_ngspice)
    with pytest.raises(funcsim.GateFail, match="differs from next_state"):
        funcsim.check_function(CELL.schematic, CELL, ["tt"], tmp_path / "run", model=bad)


@pytest.mark.parametrize("log, ok", [
    ("SAMPLE 0 0\nSAMPLE 1 1\nDONE 2\n", True),
    ("SAMPLE 0 0\nDONE 2\n", False),                    # a step missing
    ("SAMPLE 0 0\nSAMPLE 1 1\n", False),                # no DONE line
    ("SAMPLE 0 0\nSAMPLE 0 1\nSAMPLE 1 1\nDONE 2\n", False),   # a step twice
    ("SAMPLE 0 0\nSAMPLE one 1\nSAMPLE 1 1\nDONE 2\n", False),  # unreadable
])
def test_parse_vvp(log, ok):
    if ok:
        assert funcsim.parse_vvp(log, 2) == [0, 1]
    else:
        with pytest.raises(funcsim.GateFail):
            funcsim.parse_vvp(log, 2)


def test_parse_vvp_x_is_not_a_value():
    assert funcsim.parse_vvp("SAMPLE 0 x\nSAMPLE 1 z\nDONE 2\n", 2) == [None, None]


def test_deck_holds_every_hold_state():
    stim = funcsim.build_stimulus(CELL, SPEC)
    deck = funcsim.spice_deck(CELL.schematic, CELL, stim, "ss", SPEC)
    assert deck.count(f" {CELL.name}\n") == 1 + len(stim.holds)
    assert re.search(r"^\.ic v\(HY0\)=0 v\(HY1\)=0 v\(HY2\)=1\.6 v\(HY3\)=1\.6$", deck, re.M)
    assert ".temp 100" in deck
    # the ss section of the kit's library, cut to the FET subcircuits the netlist uses
    assert re.search(r"^\.include \S+/ss-[0-9a-f]{16}\.spice$", deck, re.M), deck[:400]
    assert "XH2 0 VPWR_T HY2 VPWR_T 0 VPWR_T 0" in deck       # A=0 B=1 Y=1


# --------------------------------------------------------------------------------------------
# ngspice runs



DAMAGED = [("c2s", "no_mn5.patch", "hold_failures"), ("c2s", "no_mn2.patch", "mismatches"),
           ("c2w", "c2w_no_mn4.patch", "hold_failures"),
           ("c2bp", "c2bp_no_mn3.patch", "hold_failures"),
           ("c2r", "c2r_no_mp7.patch", "mismatches")]
NGSPICE_GROUP = pytest.mark.xdist_group("funcsim_ngspice_batch")


@pytest.fixture(scope="module")
def ngspice_batch(tmp_path_factory, test_models):
    """The gate on every cell's LVS schematic with its committed model at tt and ss,
    and on each damaged copy of a schematic (tests/cases/funcsim/*.patch, with the test's own
    model) at tt, all in one ngspice session per corner (dicelo.signoff.funcsim.check_functions: each
    netlist keeps its own verdict, samples and report)."""
    d = tmp_path_factory.mktemp("funcsim_batch")
    cases, keys = [], []
    for cell in CELLS:
        cases.append(funcsim.FuncCase(cell.schematic, cell, d / "cases" / cell.name))
        keys.append(("schematic", cell.name))
    for function, patch, _ in DAMAGED:
        cell = load_cell(function, 1, SPEC)
        damaged = d / "damaged" / patch.removesuffix(".patch") / f"{cell.name}.spice"
        damaged.parent.mkdir(parents=True)
        damaged.write_text(apply_patch(cell.schematic.read_text(), CASES / patch))
        cases.append(funcsim.FuncCase(damaged, cell, d / "cases" / patch,
                                      model=test_models[cell.name], corners=["tt"]))
        keys.append(("damaged", patch))
    res = funcsim.check_functions(cases, CORNERS, d / "session", spec=SPEC)
    return {"results": dict(zip(keys, res)), "session": d / "session", "cases": len(cases)}


@NGSPICE_GROUP
@pytest.mark.parametrize("cell", CELLS, ids=CELL_IDS)
def test_ngspice_real_cell_passes_tt_and_ss(ngspice_batch, cell):
    """The gate as sign-off runs it, with the committed model, on the LVS schematic
    (the extraction with parasitic C is under build/ and not in a fresh clone); in the batch's
    session, beside the other cells and the damaged copies."""
    out = ngspice_batch["results"][("schematic", cell.name)]
    if isinstance(out, Exception):
        raise out
    assert out["model"] == str(cell.folder / f"{cell.name}.v")
    assert out["netlist"] == str(cell.schematic)
    assert out["verdict"] == "PASS"
    stim = funcsim.build_stimulus(cell, SPEC)
    for c in CORNERS:
        r = out["corners"][c]
        assert r["steps"] == len(stim.steps) and r["mismatches"] == [] and r["errors"] == []
        assert all(h["held"] for h in r["holds"]) and len(r["holds"]) == len(stim.holds)
        assert 0 < r["wall_s"] < SPEC["funcsim"]["timeout_s"]
        session = ngspice_batch["session"] / c
        assert (session / ".spiceinit").read_text().count("num_threads=1") == 1
        # the case's own netlist (a copy with its subcircuits renamed) is in the session's deck
        deck = Path(r["session"]["deck"]).read_text()
        assert f"X{r['session']['prefix']}1 " in deck and r["session"]["netlists"] >= len(CELLS)


@NGSPICE_GROUP
@pytest.mark.parametrize("function, patch, what", DAMAGED, ids=[d[1] for d in DAMAGED])
def test_ngspice_damaged_schematic_fails(ngspice_batch, function, patch, what):
    """Damaged copies of the schematics of one cell per kind: a feedback or keeper device
    removed (the hold instances lose a state), a series or reset device removed (the walk's
    Y differs); at tt only."""
    e = ngspice_batch["results"][("damaged", patch)]
    assert isinstance(e, funcsim.GateFail), e
    assert re.search("failed at corner\\(s\\) tt", str(e)), str(e)
    assert e.results["corners"]["tt"][what]
    assert set(e.results["corners"]) == {"tt"}


def test_renamed_netlist_renames_the_cells_it_defines_and_nothing_else(tmp_path):
    """Each subcircuit the file defines (and every instance of it, on a continued line too)
    gets the suffix; the kit's devices and the nodes keep their names."""
    src = tmp_path / "n.spice"
    src.write_text(".subckt top A B Y\nXI A n1 inner\nX0 n1 B Y VNB sky130_fd_pr__nfet_01v8 "
                   "w=0.42 l=0.15\n.ends top\n.subckt inner P Q\nX1 P\n+ Q VNB\n+ "
                   "sky130_fd_pr__pfet_01v8 w=1 l=0.15\nX2 P Q\n+ top\n.ends\n")
    out = funcsim.renamed_netlist(src, "__u3", tmp_path / "r.spice").read_text().splitlines()
    assert out[0] == ".subckt top__u3 A B Y" and out[1] == "XI A n1 inner__u3"
    assert "sky130_fd_pr__nfet_01v8 w=0.42" in out[2] and out[3] == ".ends top__u3"
    assert out[4] == ".subckt inner__u3 P Q" and out[7] == "+ sky130_fd_pr__pfet_01v8 w=1 l=0.15"
    assert out[9] == "+ top__u3" and out[10] == ".ends"
    empty = tmp_path / "e.spice"
    empty.write_text("* no subcircuit\n")
    with pytest.raises(funcsim.GateFail, match="no .subckt"):
        funcsim.renamed_netlist(empty, "__u0", tmp_path / "e2.spice")


def test_batch_deck_keeps_each_netlist_on_its_own_nodes(tmp_path):
    """Two netlists in one deck: every node, source and instance of one carries its prefix,
    the two share only ground; each DUT's hold nodes get their .ic; the transient runs to the
    end of the longer walk; the one-netlist deck is spice_deck's."""
    c2s, c2r = load_cell("c2s", 1, SPEC), load_cell("c2r", 1, SPEC)
    duts = []
    for i, c in enumerate((c2s, c2r)):
        copy = funcsim.renamed_netlist(c.schematic, f"__u{i}", tmp_path / f"{c.name}.spice")
        duts.append(funcsim.Dut(copy, c, funcsim.build_stimulus(c, SPEC), f"U{i}_",
                                f"{c.name}__u{i}"))
    deck = funcsim.batch_deck(duts, "tt", SPEC, "b")
    nodes = {}
    for ln in deck.splitlines():
        t = ln.split()
        if t and t[0][0] in "VCX":
            nodes.setdefault(t[0][1:3], set()).update(t[1:-1] if t[0][0] == "X" else t[1:3])
    assert set(nodes) == {"U0", "U1"}
    shared = {n for n in nodes["U0"] if "=" not in n} & {n for n in nodes["U1"] if "=" not in n}
    assert shared == {"0"}, shared
    n_max = max(len(d.stim.steps) for d in duts)
    assert re.search(rf"^tran \S+ {n_max * SPEC['funcsim']['step_period_ns']:g}n ", deck, re.M)
    ic = re.search(r"^\.ic (.*)$", deck, re.M).group(1).split()
    assert len(ic) == sum(len(d.stim.holds) for d in duts)
    assert {v.split("(")[1][:3] for v in ic} == {"U0_", "U1_"}
    one = funcsim.batch_deck([funcsim.Dut(c2s.schematic, c2s, duts[0].stim)], "tt", SPEC, "s")
    assert one == funcsim.spice_deck(c2s.schematic, c2s, duts[0].stim, "tt", SPEC, "s")
    assert "U0_" not in one
