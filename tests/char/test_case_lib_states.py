"""Issue 26's case (tests/fixtures/c-lib-states, copied from the shared case c-lib-states): an
arc without a `when` must bound every state it fires from.  Each row of states.csv is one
firing state of c2bp_1's A fall or c2r_1's RESET_B fall at one corner and axis point, with the
figures the issue's own simulation gave and the Liberty entries of commit ad14a2e (its
committed_* columns).

Here each (cell, corner, axis point) of the case is simulated again with the project's main
bench (dicelo.char.charlib.run_session: the walk of the arc's input, which fires the arc from
every firing state, one instance in one ngspice session) on the recorded extraction netlist
of the committed Liberty, and the independent bench's figures of every firing state are read
from its run (dicelo.char.charlib.independent_cached: the build's run when its key matches).
Each bench's figure of each row's state must agree with the case's within the specification's
independent limits; the committed Liberty entry must be at least the greatest over the states,
less that limit (`judge`); the case's committed_* entries must fail that judge."""
from __future__ import annotations

import csv
from collections import defaultdict

import pytest

from dicelo import ROOT, paths
from dicelo.char import charlib, liberty
from dicelo.spec import load_spec

import test_liberty as tl

pytestmark = pytest.mark.xdist_group("charlib")   # shares build/test_cache with test_charlib

SPEC = load_spec()
CASE = ROOT / "tests" / "fixtures" / "c-lib-states"
TABLES = {"cell_fall": ("simulated_cell_fall_ns", "committed_cell_fall_ns"),
          "fall_transition": ("simulated_fall_transition_ns", "committed_fall_transition_ns")}
TOL = (SPEC["tolerances"]["independent_rel"], SPEC["tolerances"]["independent_abs_ns"])
ROUND = SPEC["liberty"]["compare_rounding_rel"]


def case_rows(path=CASE / "states.csv") -> list[dict]:
    rows = list(csv.DictReader(open(path)))
    assert rows, f"{path} has no rows"
    need = {"cell", "corner", "related_pin", "pin_edge", "firing_state", "slew_ns", "load_pf",
            *(c for cols in TABLES.values() for c in cols)}
    assert all(need <= set(r) and all(r[k] not in (None, "") for k in need) for r in rows), \
        f"{path}: a row lacks a column of {sorted(need)}"
    return rows


def groups() -> dict[tuple, list[dict]]:
    """(cell, corner, related pin, pin edge, slew ns, load pF) -> the rows of its states."""
    out = defaultdict(list)
    for r in case_rows():
        out[(r["cell"], r["corner"], r["related_pin"], r["pin_edge"], float(r["slew_ns"]),
             float(r["load_pf"]))].append(r)
    return dict(out)


def state_of(row: dict, labels) -> str:
    """The one state label (dicelo.char.charlib.state_label, e.g. 'A&!B&Y') that agrees with
    every 'NAME=v' of the row's firing_state; none or several is a failure."""
    want = dict(kv.split("=") for kv in row["firing_state"].split())
    hits = []
    for lab in labels:
        have = {t.lstrip("!"): "0" if t.startswith("!") else "1" for t in lab.split("&")}
        if all(have.get(k) == v for k, v in want.items()):
            hits.append(lab)
    assert len(hits) == 1, (row["firing_state"], sorted(labels), hits)
    return hits[0]


def limit(x: float) -> float:
    """The independent limit at figure x (ns): 1 % or 0.5 ps, whichever is larger, widened
    by [liberty] compare_rounding_rel."""
    return max(TOL[0] * abs(x), TOL[1]) * (1 + ROUND)


def judge(entry: float, by_state: dict[str, float]) -> str | None:
    """None when the table entry is at least the greatest figure over the firing states less
    the independent limit, else what is wrong (the state that exceeds it)."""
    if not by_state:
        return "no firing state simulated"
    worst = max(by_state, key=lambda s: by_state[s])
    g = by_state[worst]
    if entry >= g - limit(g):
        return None
    return f"entry {entry:.5f} ns below {worst}'s {g:.5f} ns by {(g - entry) * 1e3:.2f} ps"


@pytest.mark.parametrize("order", [0, 1])
def test_judge_takes_the_greatest_state_in_both_orders(order):
    """An entry between the two states' figures fails (the greater state exceeds it), in
    either order of the states; at the greater less its limit it passes, just under fails."""
    states = [("A&B&Y", 0.146), ("A&!B&Y", 0.157)][::1 if order == 0 else -1]
    assert "A&!B&Y" in judge(0.150, dict(states))
    assert judge(0.157 - limit(0.157) * (1 - 1e-6), dict(states)) is None
    assert judge(0.157 - limit(0.157) * (1 + 1e-3), dict(states)) is not None
    assert judge(0.140, {}) is not None


def test_garbled_case_fails(tmp_path):
    """A case file without rows, with a column cut, or with a state that names no firing
    state (or several) fails rather than judging nothing."""
    text = (CASE / "states.csv").read_text().splitlines()
    empty = tmp_path / "empty.csv"
    empty.write_text(text[0] + "\n")
    with pytest.raises(AssertionError, match="no rows"):
        case_rows(empty)
    cut = tmp_path / "cut.csv"
    cut.write_text("\n".join(ln.rsplit(",", 1)[0] for ln in text) + "\n")
    with pytest.raises(AssertionError, match="lacks a column"):
        case_rows(cut)
    labels = {"A&B&Y", "A&!B&Y"}
    assert state_of({"firing_state": "Y=1 B=0"}, labels) == "A&!B&Y"
    for bad in ("Y=1 B=2", "Y=1", "Y=1 C=0"):
        with pytest.raises(AssertionError):
            state_of({"firing_state": bad}, labels)


def test_case_names_every_firing_state():
    """The case's states of each arc are every firing state next_state gives (dicelo.logic via
    the main bench's walk), at each corner and axis point it lists."""
    for (cell, corner, pin, edge, _, _), rows in groups().items():
        d = charlib.as_dut(tl.CELL_DEFS[cell])
        events = charlib.walk(d, d.inputs.index(pin))
        labels = {e.state for e in events if e.arc and e.arc.in_edge == edge}
        assert {state_of(r, labels) for r in rows} == labels
        assert len(rows) == len(labels)


_SIM: dict = {}


def main_bench(cell: str, corner: str, pin: str, i: int, j: int) -> dict:
    """The main bench's session of the walk of `pin` at axis point (i, j): its per-state
    tables (s) of that pin."""
    key = (cell, corner, pin, i, j)
    if key not in _SIM:
        d = charlib.as_dut(tl.CELL_DEFS[cell],
                           ROOT / liberty.recorded_inputs(tl.committed(corner))[cell]["netlist"])
        b = charlib.bench_settings(corner, SPEC)
        run = paths.BUILD / "test_cache" / "c-lib-states" / f"{cell}_{corner}_{pin}_{i}{j}"
        _SIM[key] = charlib.run_session([d], b, d.inputs.index(pin), run, SPEC, [(i, j)])[0]
    return _SIM[key]["states"][pin]


def independent(cell: str, corner: str) -> dict:
    return charlib.independent_cached(
        cell, ROOT / liberty.recorded_inputs(tl.committed(corner))[cell]["netlist"], corner,
        paths.BUILD / "test_cache" / cell / f"indep_{corner}", SPEC,
        reuse=[paths.BUILD / cell / f"indep_{corner}"])


def liberty_entry(cell: str, corner: str, pin: str, table: str, i: int, j: int) -> float:
    out = liberty.parse_liberty(tl.committed(corner))["cells"][cell]["pins"]["Y"]
    found = [tg["tables"][table]["values"][i][j] for key, tg in out["timing"].items()
             if (tg.get("related_pin") or key.split(":")[0]) == pin and table in tg["tables"]]
    assert len(found) == 1, (cell, pin, table, len(found))
    return found[0]


def _cases():
    return sorted({(k[0], k[1]) for k in groups()})


@pytest.mark.parametrize("cell,corner", _cases())
def test_case_each_state_simulated_and_the_liberty_bounds_the_greatest(cell, corner):
    """Every row: both benches' figure of its state agrees with the case's within the
    independent limit; the committed Liberty entry bounds the greatest over the states (both
    benches'); the case's committed_* entries (commit ad14a2e) fail the same judge at every
    (corner, point) of the case, as the case says."""
    slews, loads = SPEC["liberty"]["index_1_slew_ns"], SPEC["liberty"]["index_2_load_pf"]
    ind = independent(cell, corner)
    bad_old = []
    mine = {k: v for k, v in groups().items() if k[:2] == (cell, corner)}
    assert mine
    for (_, _, pin, edge, slew, load), rows in mine.items():
        assert edge == "fall", "the case's arcs are fall arcs of the input"
        i, j = slews.index(slew), loads.index(load)
        main = main_bench(cell, corner, pin, i, j)
        old_misses = []
        for table, (sim_col, old_col) in TABLES.items():
            labels = set(main[table])
            assert set(ind["states"][pin][table]) == labels
            figs = {"main": {s: main[table][s][i][j] * 1e9 for s in labels},
                    "independent": {s: ind["states"][pin][table][s][i][j] * 1e9 for s in labels}}
            for r in rows:
                st = state_of(r, labels)
                case = float(r[sim_col])
                for bench, f in figs.items():
                    assert abs(f[st] - case) <= limit(case), \
                        (bench, table, st, slew, load, f[st], case)
            entry = liberty_entry(cell, corner, pin, table, i, j)
            for bench, f in figs.items():
                assert judge(entry, f) is None, (bench, table, slew, load, judge(entry, f))
            olds = {float(r[old_col]) for r in rows}
            assert len(olds) == 1, "one committed entry per point"
            why = judge(olds.pop(), figs["main"])
            if why:
                old_misses.append(f"{pin} {table} at {slew} ns, {load} pF: {why}")
        bad_old.append(old_misses)
    assert all(bad_old), bad_old
