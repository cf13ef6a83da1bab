"""The layout generator: row template (dicelo/layout/template.py), CP-SAT placement (dicelo/layout/place.py),
in-cell router (dicelo/layout/route.py) and .mag writer (dicelo/layout/magwrite.py).

The generated cell is taken from the build's products (build/<cell>/layout: the .mag and
layout.json with the placement) when they carry the placement and are newer than the layout
sources; otherwise it is placed and drawn once per session in a fresh process on one core
(tests/_layout_fixtures.py).  What is judged here is judged on the result, by checks written
here from the Template and the rule table, independent of the solvers' encodings:
`placement_problems` (columns, gate nets, series nets, contacts, pitches, edges, width, pads,
pins) and `routing_problems` (grid, node ownership, li1 and met1 spacing relations, mcon on
neighbouring tracks, pin access, every net's terminals joined).  Each check is shown to catch
copies with one thing broken (a placement limit 5 nm past, while the copy at the limit passes).

Made-up cells are in tests/cases/layout/ (TOML, read with dicelo.spec.load_cell).  The tests
that run the generator on them (0.2 to 1.5 s each in runs here, in the test process, one CP-SAT
worker) are in the xdist group "layout_generator", so that `--dist loadgroup` runs them on one
worker.
"""
from __future__ import annotations

import copy
import dataclasses
import itertools
from pathlib import Path

import pytest

import _layout_fixtures as lf
from _layout_fixtures import CELL, RULES, SPEC, TP, UNIT, MagDoc
from _layout_fixtures import products  # noqa: F401  (session fixture)
from _layout_fixtures import cell, cell_products  # noqa: F401  (session fixtures, every cell)
from dicelo.layout.template import LayoutError, Template, template_from_spec
from dicelo.layout.magwrite import contact_y, draw
from dicelo.layout.place import Placement, PlacementError, lower_bound_sites, place, series_nets
from dicelo.layout.rules import Rule, Rules
from dicelo.spec import Cell, load_cell

T = SPEC["template"]
CASES = Path(__file__).resolve().parents[1] / "cases" / "layout"


@pytest.fixture
def one_core():
    """The test process on one core while the generator runs in it (the core picked by the
    xdist worker's number among the usable ones); the affinity is given back afterwards."""
    import os
    before = os.sched_getaffinity(0)
    cores = sorted(before)
    worker = os.environ.get("PYTEST_XDIST_WORKER", "gw0")
    core = cores[int(worker[2:] or 0) % len(cores)]
    os.sched_setaffinity(0, {core})
    yield core
    os.sched_setaffinity(0, before)


def GEN(f):
    """A test that runs the generator in the test process: the xdist group
    "layout_generator", on one core."""
    return pytest.mark.xdist_group("layout_generator")(pytest.mark.usefixtures("one_core")(f))


def case_cell(function: str) -> Cell:
    """A made-up cell of tests/cases/layout/<function>.toml."""
    return load_cell(function, 1, SPEC, CASES)


@pytest.fixture(scope="session")
def doc(products):
    return MagDoc.read(products["mag"])


@pytest.fixture(scope="session")
def pl(products):
    return products["placement"]


def row_of(d) -> str:
    return "n" if d.is_n else "p"


def devices_by_row(cell: Cell = CELL) -> dict[str, list]:
    return {"n": [d for d in cell.devices if d.is_n], "p": [d for d in cell.devices if not d.is_n]}


# ------------------------------------------------------------------------ placement check
def lengths_of(pl: Placement, cell: Cell, tp: Template = TP) -> dict[int, int]:
    """Column -> the length of its longest gate (the Template's gate_l when it holds none
    longer): the length every pitch, contact offset and edge distance of the column is judged
    at (the Template's *_at values)."""
    out = {i: tp.gate_l for i in pl.x}
    for d in cell.devices:
        i = pl.col.get(d.name)
        if i in out:
            out[i] = max(out[i], d.l)
    return out


def junction_need(pl: Placement, cell: Cell, j: int, tp: Template = TP) -> list[tuple[int, str, str]]:
    """What lies between gate columns j and j+1, in each row: [(pitch, kind, row)], kind one
    of uncontacted / contacted / step / break, each at the two columns' lengths (a row with an
    empty column here adds nothing; runs on both sides of empty columns are judged by
    `placement_problems`)."""
    at = {(row_of(d), pl.col[d.name]): d for d in cell.devices if d.name in pl.col}
    ls = lengths_of(pl, cell, tp)

    def need(kind):
        return tp.pitch_at(f"pitch_{kind}", ls.get(j, tp.gate_l), ls.get(j + 1, tp.gate_l))
    out = [(need("uncontacted"), "uncontacted", "poly")]        # two gate lines: poly.2
    for r in ("n", "p"):
        a, b = at.get((r, j)), at.get((r, j + 1))
        if a is None or b is None:
            continue
        if pl.right_net(a) != pl.left_net(b):
            out.append((need("break"), "break", r))
            continue
        out.append((need("uncontacted"), "uncontacted", r))
        if (r, 2 * j - 1) in pl.contacts or (r, 2 * j) in pl.contacts:
            out.append((need("contacted"), "contacted", r))
        if a.w != b.w:
            out.append((need("step"), "step", r))
    return out


def placement_problems(pl: Placement, cell: Cell = CELL, tp: Template = TP) -> list[str]:
    """The generator's placement rules checked on a result; each problem starts with its kind
    (`column`, `gate net`, `series`, `contact`, `pitch <kind>`, `edge`, `width`, `pad offset`,
    `pad edge`, `pad to line`, `pad to pad`, `pad track`, `pin`)."""
    out = []
    names = {d.name for d in cell.devices}
    if set(pl.col) != names:
        out.append(f"column: placed devices {sorted(pl.col)} are not the cell's {sorted(names)}")
    cols = range(1, pl.ncols + 1)
    for d in cell.devices:
        if d.name in pl.col and pl.col[d.name] not in cols:
            out.append(f"column: {d.name} in column {pl.col[d.name]} outside 1..{pl.ncols}")
    if set(pl.x) != set(cols):
        out.append(f"column: gate centres for {sorted(pl.x)}, columns are 1..{pl.ncols}")
        return out
    at = {}
    for d in cell.devices:
        if d.name not in pl.col:
            continue
        key = (row_of(d), pl.col[d.name])
        if key in at:
            out.append(f"column: row {key[0]} column {key[1]} holds {at[key].name} and {d.name}")
        at[key] = d
    for i in cols:
        here = [at[(r, i)] for r in ("n", "p") if (r, i) in at]
        if not here:
            out.append(f"column: column {i} holds no device")
            continue
        gates = {d.g for d in here}
        if len(gates) > 1:
            out.append(f"gate net: column {i} has " + ", ".join(f"{d.name} gate {d.g}" for d in here))
        if pl.gate_net.get(i) not in gates:
            out.append(f"gate net: column {i} is given gate net {pl.gate_net.get(i)}, its devices "
                       f"have {sorted(gates)}")
    # series nets: the two devices abut and face each other across the net
    for net in sorted(series_nets(cell)):
        a, b = sorted((d for d in cell.devices if net in (d.s, d.d)), key=lambda d: pl.col.get(d.name, 0))
        if pl.col.get(b.name, 0) - pl.col.get(a.name, 0) != 1 or pl.right_net(a) != net \
                or pl.left_net(b) != net:
            out.append(f"series: node {net} of {a.name} and {b.name} is not one shared diffusion")
    # diffusion contacts: each sits beside a device whose terminal on that side has its net;
    # every terminal that is no series node has a contact (its own, or a shared neighbour's)
    for (r, k), net in sorted(pl.contacts.items()):
        i, side = (k // 2 + 1, "left") if k % 2 == 0 else ((k + 1) // 2, "right")
        d = at.get((r, i))
        if d is None or (pl.left_net(d) if side == "left" else pl.right_net(d)) != net:
            out.append(f"contact: {net} at row {r} sub-column {k} is beside no terminal of {net}")
        if net in series_nets(cell):
            out.append(f"contact: series node {net} contacted at row {r} sub-column {k}")
    for (r, i), d in sorted(at.items()):
        for side, net, own, other in (("left", pl.left_net(d), 2 * i - 2, 2 * i - 3),
                                      ("right", pl.right_net(d), 2 * i - 1, 2 * i)):
            if net in series_nets(cell):
                continue
            if pl.contacts.get((r, own)) != net and pl.contacts.get((r, other)) != net:
                out.append(f"contact: {d.name}'s {side} terminal {net} has no contact")
    # node x positions: contact_off (at the column's length) either side of each gate
    ls = lengths_of(pl, cell, tp)
    for k, xk in sorted(pl.node_x.items()):
        i = k // 2 + 1 if k % 2 == 0 else (k + 1) // 2
        off = tp.contact_off_at(ls.get(i, tp.gate_l))
        want = pl.x[i] - off if k % 2 == 0 else pl.x[i] + off
        if xk != want:
            out.append(f"column: sub-column {k} at x {xk} nm, not {want} nm")
    # pitches
    for j in cols[:-1]:
        need = junction_need(pl, cell, j, tp)
        pitch = pl.x[j + 1] - pl.x[j]
        worst = max(need)
        if pitch < worst[0]:
            out.append(f"pitch {worst[1]}: columns {j}|{j + 1} at {pitch} nm, row {worst[2]} needs "
                       f"{worst[0]} nm")
    for r in ("n", "p"):
        occ = [i for i in cols if (r, i) in at]
        for i, k in zip(occ, occ[1:]):
            need = tp.pitch_at("pitch_break", ls[i], ls[k])
            if k > i + 1 and pl.x[k] - pl.x[i] < need:
                out.append(f"pitch break: row {r} runs at columns {i} and {k} (empty between) "
                           f"{pl.x[k] - pl.x[i]} nm apart, need {need} nm")
    # edges and width
    first, last = tp.edge_gate_at(ls[1]), tp.edge_gate_at(ls[pl.ncols])
    if pl.x[1] < first:
        out.append(f"edge: first gate at {pl.x[1]} nm, need {first} nm from the edge")
    if pl.width - pl.x[pl.ncols] < last:
        out.append(f"edge: last gate {pl.width - pl.x[pl.ncols]} nm from the edge, need {last} nm")
    if pl.width != pl.sites * tp.site:
        out.append(f"width: {pl.width} nm is not {pl.sites} sites of {tp.site} nm")
    # poly pads
    for i in cols:
        s = pl.pad_dx.get(i)
        if s is None or abs(s) > tp.pad_offset_max:
            out.append(f"pad offset: column {i} pad {s} nm off its line, at most {tp.pad_offset_max} nm")
        pad = pl.x[i] + (s or 0)
        if pad < tp.pad_edge_min or pl.width - pad < tp.pad_edge_min:
            out.append(f"pad edge: column {i} pad at {pad} nm, {pl.width - pad} nm from the right "
                       f"edge; need {tp.pad_edge_min} nm from each edge")
        if pl.gate_track.get(i, tp.gate_tracks[0]) not in tp.gate_tracks:
            out.append(f"pad track: column {i} pad on track {pl.gate_track[i]}, not {tp.gate_tracks}")
    for j in cols[:-1]:
        pj, pk = pl.x[j] + pl.pad_dx.get(j, 0), pl.x[j + 1] + pl.pad_dx.get(j + 1, 0)
        for what, dist, line in ((f"column {j}'s pad to gate line {j + 1}", pl.x[j + 1] - pj, j + 1),
                                 (f"column {j + 1}'s pad to gate line {j}", pk - pl.x[j], j)):
            need = tp.pad_to_line_at(ls[line])
            if dist < need:
                out.append(f"pad to line: {what} {dist} nm, need {need} nm")
        if pk - pj < tp.pad_to_pad:
            out.append(f"pad to pad: columns {j}|{j + 1} pads {pk - pj} nm apart, need {tp.pad_to_pad} nm")
    # pins: on a pad of their net, at an x track crossing within the pad's li1
    for p in cell.inputs + cell.outputs:
        if p not in pl.pins:
            out.append(f"pin: {p} not placed")
            continue
        i, t = pl.pins[p]
        if pl.gate_net.get(i) != p:
            out.append(f"pin: {p} on column {i}, whose gate net is {pl.gate_net.get(i)}")
            continue
        xt = tp.x_track(t)
        if not (0 <= t < pl.sites and pl.node_x[2 * i - 2] <= xt <= pl.node_x[2 * i - 1]):
            out.append(f"pin: {p} on x track {t} (x {xt} nm), outside column {i}'s pad li1 "
                       f"{pl.node_x[2 * i - 2]}..{pl.node_x[2 * i - 1]} nm or the cell")
    return out


def kinds(problems: list[str]) -> set[str]:
    return {p.split(":", 1)[0] for p in problems}


def test_generated_placement_keeps_every_rule(pl, products):
    assert placement_problems(pl) == [], products["source"]
    assert lower_bound_sites(CELL, TP) <= pl.lower_bound <= pl.sites
    assert pl.width == products["summary"]["width_nm"] == pl.sites * T["site_nm"]


def test_every_cell_of_the_library_keeps_every_placement_and_routing_rule(cell, cell_products):
    """The generated layout of each cell of the library (the build's, or placed once in this
    session: tests/_layout_fixtures.py): its placement keeps every placement rule at its
    columns' gate lengths, its routing every relation, its width is whole sites within the
    counting bound and the summary's, and each of its signal pins (RESET_B of the reset cell
    among them) sits on a poly pad of its net at an li1 x track."""
    pl = cell_products["placement"]
    assert pl.cell == cell.name
    assert placement_problems(pl, cell) == [], cell_products["source"]
    assert routing_problems(pl, cell) == [], cell_products["source"]
    assert lower_bound_sites(cell, TP) <= pl.lower_bound <= pl.sites
    assert pl.width == cell_products["summary"]["width_nm"] == pl.sites * T["site_nm"]
    assert set(pl.pins) == set(cell.inputs + cell.outputs)
    for p, (i, t) in pl.pins.items():
        assert pl.gate_net[i] == p and 0 <= t < pl.sites, p


def _moved(pl: Placement, j: int, delta: int) -> Placement:
    """A copy with gate columns j+1.. moved by delta nm (their contact positions with them)."""
    q = copy.deepcopy(pl)
    for i in q.x:
        if i > j:
            q.x[i] += delta
    for k in q.node_x:
        if k >= 2 * j:
            q.node_x[k] += delta
    return q


def test_each_junction_of_the_generated_placement_5nm_under_its_pitch_is_caught(pl):
    """Every junction of the generated cell moved to 5 nm under what lies between its gates
    needs (in both rows) gives a pitch problem of that kind; at exactly the need it gives none."""
    seen = set()
    for j in range(1, pl.ncols):
        need, kind, _ = max(junction_need(pl, CELL, j))
        seen.add(kind)
        pitch = pl.x[j + 1] - pl.x[j]
        under = placement_problems(_moved(pl, j, need - UNIT - pitch))
        assert any(p.startswith(f"pitch {kind}: columns {j}|{j + 1}") for p in under), (j, kind, under)
        at = placement_problems(_moved(pl, j, need - pitch))
        assert not [p for p in at if p.startswith("pitch")], (j, kind, at)
    assert seen - {"uncontacted"}, seen         # (every kind is planted in made-up cells below)


# made-up two-column placements of the made-up cells: gate 1 at 480 nm (the x track at
# 690 nm within its pad's li1, and gate 2's pad li1 on an x track at every pitch the tests use)
# plus the half excess of column 1's longest gate, pad 1 as far left as pad_edge_min allows,
# pad 2 at +pad_offset_max, the width the least whole sites that hold gate 2's edge_gate (at
# its column's length) and pad 2's pad_edge_min
X1 = 480


def hand_placement(cell: Cell, col: dict, flipped: dict, pitch: int, tp: Template = TP) -> Placement:
    at = {(row_of(d), col[d.name]): d for d in cell.devices}
    x1 = X1 + tp.half_excess(max(d.l for (r, c), d in at.items() if c == 1))
    x = {1: x1, 2: x1 + pitch}
    left = lambda d: d.d if flipped[d.name] else d.s           # noqa: E731
    right = lambda d: d.s if flipped[d.name] else d.d          # noqa: E731
    series = series_nets(cell)
    contacts = {}
    for (r, i), d in at.items():
        e = at.get((r, i + 1))
        if right(d) not in series:
            # a shared node's one contact beside the narrower device (left when equal)
            shared = e is not None and left(e) == right(d)
            contacts[(r, 2 * i if shared and d.w > e.w else 2 * i - 1)] = right(d)
        f = at.get((r, i - 1))
        if left(d) not in series and (f is None or right(f) != left(d)):
            contacts[(r, 2 * i - 2)] = left(d)
    gate_net = {i: at.get(("n", i), at.get(("p", i))).g for i in x}
    ls = {i: max(d.l for (r, c), d in at.items() if c == i) for i in x}
    node_x = {k: (x[k // 2 + 1] - tp.contact_off_at(ls[k // 2 + 1]) if k % 2 == 0
                  else x[(k + 1) // 2] + tp.contact_off_at(ls[(k + 1) // 2])) for k in range(4)}
    pins = {}
    for p in cell.inputs + cell.outputs:
        i = min(c for c, n in gate_net.items() if n == p)
        pins[p] = (i, next(t for t in range(20) if node_x[2 * i - 2] <= tp.x_track(t) <= node_x[2 * i - 1]))
    pad_dx = {1: max(-tp.pad_offset_max, tp.pad_edge_min - x[1]), 2: tp.pad_offset_max}
    sites = -(-max(x[2] + tp.edge_gate_at(ls[2]), x[2] + pad_dx[2] + tp.pad_edge_min) // tp.site)
    return Placement(cell=cell.name, sites=sites, width=sites * tp.site, ncols=2, col=dict(col),
                     flipped=dict(flipped), x=x, pad_dx=pad_dx,
                     gate_track={1: tp.gate_tracks[0], 2: tp.gate_tracks[1]}, gate_net=gate_net,
                     contacts=contacts, node_x=node_x, own={}, edges={}, m1_edges={}, vias={},
                     pins=pins, pin_vias={}, length=0)


SERIES_COLS = {"MN1": 1, "MN2": 2, "MP1": 1, "MP2": 2}
SERIES_FLIP = {"MN1": True, "MN2": True, "MP1": True, "MP2": True}      # Y | n1 | VGND
SHARED_FLIP = {"MN1": True, "MN2": False, "MP1": True, "MP2": False}    # Y | VGND | Z
FACING_FLIP = {"MN1": False, "MN2": True, "MP1": False, "MP2": True}    # VGND | Y  Z | VGND
# junction kind -> (made-up cell, flips, the Template pitch it needs)
JUNCTIONS = {
    "uncontacted": ("series2", SERIES_FLIP, "pitch_uncontacted"),
    "contacted": ("pair2", SHARED_FLIP, "pitch_contacted"),
    "step": ("series2_nstep", SERIES_FLIP, "pitch_step"),
    "break": ("pair2", FACING_FLIP, "pitch_break"),
    # a contacted shared node with a width step needs the larger of the two
    "contacted step": ("pair2_step", SHARED_FLIP, "pitch_step"),
}


@pytest.mark.parametrize("kind", sorted(JUNCTIONS))
def test_a_pitch_5nm_under_each_junction_kind_is_a_problem_and_at_it_none(kind):
    """(At pitch_uncontacted two pads cannot keep pad_to_pad within pad_offset_max and
    pad_edge_min, so the control judges the pitch problems alone.)"""
    function, flips, attr = JUNCTIONS[kind]
    cell = case_cell(function)
    need = getattr(TP, attr)
    at = placement_problems(hand_placement(cell, SERIES_COLS, flips, need), cell)
    assert [p for p in at if p.startswith("pitch")] == [], at
    if kind != "uncontacted":
        assert at == []
    under = placement_problems(hand_placement(cell, SERIES_COLS, flips, need - UNIT), cell)
    assert any(p.startswith(f"pitch {kind.split()[-1]}: columns 1|2 at {need - UNIT} nm")
               for p in under), under


def test_the_contacted_step_needs_the_step_pitch_which_exceeds_the_contacted_one():
    """The case above judges the larger need: the contacted pitch alone would pass it."""
    assert TP.pitch_step > TP.pitch_contacted > TP.pitch_uncontacted
    assert TP.pitch_break > TP.pitch_step


@pytest.mark.parametrize("function", ["series2_nstep", "series2_pstep"])
def test_the_pitch_is_the_larger_of_the_two_rows_in_either_order(function):
    """One row a width step (pitch_step), the other uncontacted shared diffusion: the junction
    needs pitch_step whichever row holds the step (a check taking the smaller need, or one
    row's only, passes one of these)."""
    cell = case_cell(function)
    between = TP.pitch_step - UNIT
    assert between >= TP.pitch_uncontacted
    probs = placement_problems(hand_placement(cell, SERIES_COLS, SERIES_FLIP, between), cell)
    row = "n" if function == "series2_nstep" else "p"
    assert any(p.startswith("pitch step:") and f"row {row} needs {TP.pitch_step}" in p for p in probs), probs
    assert placement_problems(hand_placement(cell, SERIES_COLS, SERIES_FLIP, TP.pitch_step), cell) == []


# the same junctions between columns of mixed gate lengths: column 1 holds MN1 (1.5 um) over
# MP1 (0.5 um), column 2 MN2 (0.15 um) under MP2 (0.5 um); each pitch is the Template's at the
# two columns' longest gates (Template.pitch_at: half of each column's excess over gate_l)
JUNCTIONS_LONG = {kind: (f"{function}_long", flips, attr)
                  for kind, (function, flips, attr) in JUNCTIONS.items()}


def long_need(cell: Cell, attr: str) -> int:
    ls = {i: max(d.l for d in cell.devices if SERIES_COLS[d.name] == i) for i in (1, 2)}
    return TP.pitch_at(attr, ls[1], ls[2])


@pytest.mark.parametrize("kind", sorted(JUNCTIONS_LONG))
def test_a_mixed_length_pitch_5nm_under_each_junction_kind_is_a_problem_and_at_it_none(kind):
    """Between columns of mixed gate lengths the need is the Template's pitch grown by half of
    each column's excess length: at it no pitch problem, 5 nm under it one of that kind.  The
    need exceeds what either row's own two gates, or one column's excess alone, would give,
    so a check taking either passes the copy 5 nm under."""
    function, flips, attr = JUNCTIONS_LONG[kind]
    cell = case_cell(function)
    need = long_need(cell, attr)
    base = getattr(TP, attr)
    for r in ("n", "p"):
        a, b = (next(d for d in cell.devices if row_of(d) == r and SERIES_COLS[d.name] == i)
                for i in (1, 2))
        assert TP.pitch_at(attr, a.l, b.l) < need, (r, a.l, b.l)
    assert need - UNIT >= base + TP.half_excess(1500) and need - UNIT >= base + 2 * TP.half_excess(500)
    at = placement_problems(hand_placement(cell, SERIES_COLS, flips, need), cell)
    assert [p for p in at if p.startswith("pitch")] == [], at
    if kind != "uncontacted":
        assert at == []
    under = placement_problems(hand_placement(cell, SERIES_COLS, flips, need - UNIT), cell)
    assert any(p.startswith(f"pitch {kind.split()[-1]}: columns 1|2 at {need - UNIT} nm")
               for p in under), under


@pytest.mark.parametrize("past", [False, True])
def test_a_long_column_5nm_past_its_edge_contact_and_pad_limits_is_a_problem(past):
    """pair2_long at its contacted pitch: the long column 1's gate at edge_gate_at its
    length from the left edge, a sub-column of it at contact_off_at its length, column 2's pad
    at pad_to_line_at column 1's length from line 1 pass; each 5 nm closer is a problem."""
    cell = case_cell("pair2_long")
    q = hand_placement(cell, SERIES_COLS, SHARED_FLIP, long_need(cell, "pitch_contacted"))
    assert placement_problems(q, cell) == []
    d = UNIT if past else 0
    edge = _moved(q, 0, TP.edge_gate_at(1500) - q.x[1] - d)
    probs = placement_problems(edge, cell)
    assert any(p.startswith("edge: first gate") for p in probs) == past, probs
    sub = copy.deepcopy(q)
    sub.node_x[1] = q.x[1] + TP.contact_off_at(1500) - d
    probs = placement_problems(sub, cell)
    assert any(p.startswith("column: sub-column 1 at") for p in probs) == past, probs
    pad = copy.deepcopy(q)
    pad.pad_dx[2] = q.x[1] + TP.pad_to_line_at(1500) - d - q.x[2]
    # (the pad then sits further off its own line than pad_offset_max, and near pad 1: those
    # relations are judged apart from this one)
    probs = [p for p in placement_problems(pad, cell) if not p.startswith(("pad to pad", "pad offset"))]
    assert any(p.startswith("pad to line: column 2's pad to gate line 1") for p in probs) == past, probs
    if not past:
        assert probs == []


def test_the_template_grows_each_pitch_by_half_of_each_neighbours_excess():
    """pitch_at(kind, la, lb) = the gate_l pitch + (la - gate_l) / 2 + (lb - gate_l) / 2, in
    either order; contact_off, end_ext, edge_gate and pad_to_line grow by their column's half
    excess; gate_l columns give the gate_l values."""
    gl = TP.gate_l
    for kind in ("pitch_uncontacted", "pitch_contacted", "pitch_step", "pitch_break"):
        assert TP.pitch_at(kind, gl, gl) == getattr(TP, kind)
        assert TP.pitch_at(kind, 1500, 500) == TP.pitch_at(kind, 500, 1500) \
            == getattr(TP, kind) + (1500 - gl) // 2 + (500 - gl) // 2
    for attr in ("contact_off", "end_ext", "edge_gate", "pad_to_line"):
        assert getattr(TP, f"{attr}_at")(gl) == getattr(TP, attr)
        assert getattr(TP, f"{attr}_at")(1500) == getattr(TP, attr) + (1500 - gl) // 2
    with pytest.raises(LayoutError):
        TP.pitch_at("pitch_sideways", gl, gl)


@pytest.mark.parametrize("l, ok", [(150, True), (145, False), (160, True), (155, False)])
def test_a_gate_length_the_template_cannot_draw_is_refused_naming_the_cell(l, ok):
    """A gate at gate_l, or a multiple of 10 nm longer (its edges on the 5 nm grid about its
    centre), places and draws; 5 nm shorter than gate_l, or 5 nm off such a length, is refused
    by the placer and the drawing with LayoutError naming the cell and the device."""
    assert TP.gate_l == 150
    base = case_cell("chain")
    devs = [dataclasses.replace(d, l=l) if d.name == "MN2" else d for d in base.devices]
    cell = dataclasses.replace(base, devices=devs)
    # placed as the chain with MN2 at the next length the template draws (a placement of its
    # own: the placer refuses the cell itself)
    fit = -(-max(l, TP.gate_l) // 10) * 10
    ref = dataclasses.replace(base, devices=[dataclasses.replace(d, l=fit) if d.name == "MN2"
                                             else d for d in base.devices])
    q = hand_placement(ref, {"MN1": 1, "MP1": 1, "MN2": 2, "MP2": 2},
                       {"MN1": False, "MP1": False, "MN2": False, "MP2": False},
                       TP.pitch_at("pitch_break", TP.gate_l, fit))
    q.gate_track = {1: TP.gate_tracks[0], 2: TP.gate_tracks[1]}
    if ok:
        lower_bound_sites(cell, TP)
        draw(cell, TP, q)
        return
    with pytest.raises(LayoutError, match=rf"^{cell.name}: MN2 l={l} nm"):
        lower_bound_sites(cell, TP)
    with pytest.raises(LayoutError, match=rf"^{cell.name}: MN2 l={l} nm"):
        draw(cell, TP, q)


@pytest.mark.parametrize("w, ok", [(420, True), (415, False), (360, False), (350, False)])
@pytest.mark.parametrize("dev", ["MN2", "MP2"])
def test_a_device_under_the_drawn_width_is_refused_before_any_solver(dev, w, ok):
    """gate_width_min (420 nm, difftap.2) draws; 5 nm under it is refused, by the placer
    before any solver runs and by the drawing, naming the cell and the device.  The kit's
    360 nm under areaid.standardc (gate_width_min_sc) is refused too: widths from 360 up to
    420 nm are not drawn (Magic would extract such an NMOS as special_nfet_01v8), a row of the
    unmet list (issue 32)."""
    assert RULES.gate_width_min == 420 and RULES.gate_width_min_sc == 360
    base = case_cell("chain")
    cell = dataclasses.replace(base, devices=[dataclasses.replace(d, w=w) if d.name == dev
                                              else d for d in base.devices])
    q = hand_placement(base, {"MN1": 1, "MP1": 1, "MN2": 2, "MP2": 2},
                       {"MN1": False, "MP1": False, "MN2": False, "MP2": False},
                       TP.pitch_at("pitch_break", TP.gate_l, TP.gate_l))
    q.gate_track = {1: TP.gate_tracks[0], 2: TP.gate_tracks[1]}
    if ok:
        draw(cell, TP, q)
        return
    for call in (lambda: place(cell, TP, SPEC), lambda: draw(cell, TP, q)):
        with pytest.raises(LayoutError, match=rf"^{cell.name}: {dev} w={w} nm is below 420 nm "
                                              r"\(difftap.2\); widths from 360 nm"):
            call()


def test_the_counting_bound_takes_each_devices_length():
    """series2_long's N row: two edge distances, one uncontacted pitch and twice the half
    excess of each of its gates; its P row (two 0.5 um gates) gives the same here plus less:
    the bound is the larger row's, in whole sites."""
    cell = case_cell("series2_long")
    need_n = 2 * TP.edge_gate + TP.pitch_uncontacted + 2 * (TP.half_excess(1500) + TP.half_excess(150))
    need_p = 2 * TP.edge_gate + TP.pitch_uncontacted + 2 * 2 * TP.half_excess(500)
    assert need_n != need_p
    assert lower_bound_sites(cell, TP) == -(-max(need_n, need_p) // TP.site)
    assert lower_bound_sites(case_cell("series2"), TP) < lower_bound_sites(cell, TP)


@GEN
def test_the_break_across_an_empty_column_is_judged():
    """gates4's generated placement has rows with empty columns; moving a run 5 nm closer to
    the next one than pitch_break across them is a problem."""
    cell = case_cell("gates4")
    q = place(cell, TP, SPEC)
    assert placement_problems(q, cell) == []
    found = False
    for r in ("n", "p"):
        occ = sorted(q.col[d.name] for d in devices_by_row(cell)[r])
        for i, k in zip(occ, occ[1:]):
            if k > i + 1:
                found = True
                gap = q.x[k] - q.x[i]
                moved = _moved(q, k - 1, TP.pitch_break - UNIT - gap)
                assert any(p.startswith(f"pitch break: row {r} runs at columns {i} and {k}")
                           for p in placement_problems(moved, cell))
    assert found, q.col


@pytest.mark.parametrize("which", ["pad offset", "pad to pad", "pad to line", "pad edge"])
@pytest.mark.parametrize("past", [False, True])
def test_a_pad_5nm_past_its_limit_is_a_problem_and_at_it_none(which, past):
    """pair2 at the contacted pitch: pad 2 moved to exactly pad_to_pad from pad 1 (5 nm closer:
    past it); pad 1 moved to exactly pad_to_line from gate line 2 (5 nm closer: past it); pad 2
    at pad_offset_max (5 nm more: past it); pad 1 at exactly pad_edge_min from the left edge
    (5 nm closer: past it)."""
    cell = case_cell("pair2")
    q = hand_placement(cell, SERIES_COLS, SHARED_FLIP, TP.pitch_contacted)
    assert placement_problems(q, cell) == []
    pitch = q.x[2] - q.x[1]
    if which == "pad offset":
        q.pad_dx[2] = TP.pad_offset_max + (UNIT if past else 0)
    elif which == "pad to pad":
        q.pad_dx[2] = q.pad_dx[1] + TP.pad_to_pad - pitch - (UNIT if past else 0)
    elif which == "pad to line":
        q.pad_dx[1] = pitch - TP.pad_to_line + (UNIT if past else 0)
    else:
        q.pad_dx[1] = TP.pad_edge_min - q.x[1] - (UNIT if past else 0)
        assert abs(q.pad_dx[1]) <= TP.pad_offset_max
    probs = placement_problems(q, cell)
    if past:
        assert which in kinds(probs), probs
    else:
        assert probs == []


@pytest.mark.parametrize("off", [False, True])
def test_a_pin_off_its_track_is_a_problem(off):
    """Pin A on the x track within its pad's li1 passes; one x track further it lies outside."""
    cell = case_cell("pair2")
    q = hand_placement(cell, SERIES_COLS, SHARED_FLIP, TP.pitch_contacted)
    if off:
        i, t = q.pins["A"]
        q.pins["A"] = (i, t + 1)
        assert any(p.startswith("pin: A on x track") for p in placement_problems(q, cell))
    else:
        assert placement_problems(q, cell) == []


def test_a_pin_on_a_pad_of_another_net_is_a_problem():
    cell = case_cell("pair2")
    q = hand_placement(cell, SERIES_COLS, SHARED_FLIP, TP.pitch_contacted)
    q.pins["A"] = q.pins["B"]
    assert any(p.startswith("pin: A on column 2, whose gate net is B") for p in placement_problems(q, cell))


def test_n_and_p_gate_nets_differing_in_a_column_is_a_problem(pl):
    """Two N devices of different gate nets swap columns in the generated placement: each
    column then holds an N and a P device of different gates."""
    n = devices_by_row()["n"]
    a, b = next((a, b) for a, b in itertools.combinations(n, 2) if a.g != b.g)
    q = copy.deepcopy(pl)
    q.col[a.name], q.col[b.name] = pl.col[b.name], pl.col[a.name]
    probs = placement_problems(q)
    for d in (a, b):
        assert any(p.startswith(f"gate net: column {pl.col[d.name]} has") for p in probs), probs
    # and in a made-up placement: series2 with its N devices swapped
    cell = case_cell("series2")
    h = hand_placement(cell, {**SERIES_COLS, "MN1": 2, "MN2": 1}, SERIES_FLIP, TP.pitch_uncontacted)
    assert sum(p.startswith("gate net: column") for p in placement_problems(h, cell)) >= 2


def test_other_planted_placement_faults_are_problems(pl):
    devs = devices_by_row()["n"]
    # a device flipped so that a series node no longer faces its partner
    net = sorted(series_nets(CELL))[0]
    d = next(d for d in CELL.devices if net in (d.s, d.d))
    q = copy.deepcopy(pl)
    q.flipped[d.name] = not q.flipped[d.name]
    assert "series" in kinds(placement_problems(q))
    # a device outside the columns, a width that is not whole sites, a gate at the edge
    q = copy.deepcopy(pl)
    q.col[devs[0].name] = pl.ncols + 1
    assert "column" in kinds(placement_problems(q))
    q = copy.deepcopy(pl)
    q.width += UNIT
    assert "width" in kinds(placement_problems(q))
    q = _moved(copy.deepcopy(pl), 0, TP.edge_gate - pl.x[1] - UNIT)
    assert any(p.startswith("edge: first gate") for p in placement_problems(q))
    q = _moved(copy.deepcopy(pl), pl.ncols - 1, pl.width - TP.edge_gate - pl.x[pl.ncols] + UNIT)
    assert any(p.startswith("edge: last gate") for p in placement_problems(q))
    # a diffusion contact removed, and one given the wrong net
    (r, k), n = next(((r, k), n) for (r, k), n in sorted(pl.contacts.items())
                     if n not in (CELL.supply, CELL.ground))
    q = copy.deepcopy(pl)
    del q.contacts[(r, k)]
    assert "contact" in kinds(placement_problems(q))
    q = copy.deepcopy(pl)
    q.contacts[(r, k)] = CELL.supply if r == "p" else CELL.ground
    assert "contact" in kinds(placement_problems(q))


def test_garbled_placement_input_is_a_problem_or_refused(pl):
    """A placement without gate centres, or a summary without the placement, is no pass."""
    q = copy.deepcopy(pl)
    q.x = {}
    assert "column" in kinds(placement_problems(q))
    d = pl.to_json()
    del d["x"]
    with pytest.raises(KeyError):
        Placement.from_json(d)
    with pytest.raises(KeyError):
        lf._placement_from_summary({"cell": CELL.name})


def test_the_placement_survives_its_json(pl):
    assert Placement.from_json(pl.to_json()) == pl


# ------------------------------------------------------------------------ generator on made-up cells
@GEN
def test_a_cell_that_needs_more_sites_than_allowed_raises_placement_error_naming_it():
    """gates4: N gates A, B and P gates C, D share no column, so the cell needs four gate
    columns where the counting bound allows for two.  Up to one site under the width it
    places at, place() raises PlacementError naming the cell; with the specification's
    limits it places (the control), and every width below was proven to have no placement."""
    cell = case_cell("gates4")
    q = place(cell, TP, SPEC)
    assert placement_problems(q, cell) == [] and q.verdict_below == "unsat"
    assert q.sites > lower_bound_sites(cell, TP)
    with pytest.raises(PlacementError, match=rf"^{cell.name}: no layout up to {q.sites - 1} sites"):
        place(cell, TP, SPEC, max_sites=q.sites - 1)


@GEN
def test_a_device_wider_than_the_row_is_refused_naming_the_cell():
    """The placer does not look at heights; drawing the placed cell refuses an N device wider
    than the N row (dicelo.layout.magwrite.draw raises LayoutError naming the cell and the device)."""
    room = TP.n_top_max - TP.n_base
    base = case_cell("chain")
    for w, fits in ((room, True), (room + UNIT, False)):
        devs = [dataclasses.replace(d, w=w) if d.name == "MN1" else d for d in base.devices]
        cell = dataclasses.replace(base, devices=devs)
        q = place(cell, TP, SPEC)
        if fits:
            draw(cell, TP, q)
        else:
            with pytest.raises(LayoutError, match=rf"^{cell.name}: MN1 w={w} nm is wider"):
                draw(cell, TP, q)


@GEN
@pytest.mark.parametrize("function", ["series2", "series2_nstep", "series2_pstep", "pair2",
                                      "pair2_step", "chain", "series2_long", "pair2_long",
                                      "series2_nstep_long", "pair2_step_long", "chain_long"])
def test_made_up_cells_place_and_route_within_the_rules(function):
    cell = case_cell(function)
    q = place(cell, TP, SPEC)
    assert placement_problems(q, cell) == []
    assert routing_problems(q, cell) == []
    assert q.sites >= lower_bound_sites(cell, TP)


def _covered(rects, box) -> bool:
    """Whether the union of rects covers box (all on the 5 nm grid): every grid cell of the
    box lies in some rect."""
    x1, y1, x2, y2 = box
    xs = sorted({x1, x2} | {v for r in rects for v in (r[0], r[2]) if x1 < v < x2})
    ys = sorted({y1, y2} | {v for r in rects for v in (r[1], r[3]) if y1 < v < y2})
    return all(any(r[0] <= a and b <= r[2] and r[1] <= c and e <= r[3] for r in rects)
               for a, b in zip(xs, xs[1:]) for c, e in zip(ys, ys[1:]))


def gate_poly_problems(dr, cell: Cell, pl: Placement, tp: Template = TP) -> list[str]:
    """Each device's channel is its own length wide at its column's centre, with poly of that
    length poly.8 (poly_endcap) below and above it; each column's poly between its gates is
    at least as long as the column's shortest gate and no poly of the column reaches past its
    longest gate's edges."""
    out = []
    r = tp.rules
    poly = dr.rects["poly"]
    ls = lengths_of(pl, cell, tp)
    for d in cell.devices:
        layer = "scnmos" if d.is_n else "scpmos"
        gx = pl.x[pl.col[d.name]]
        y1, y2 = (tp.n_base, tp.n_base + d.w) if d.is_n else (tp.p_top - d.w, tp.p_top)
        if (gx - d.l // 2, y1, gx + d.l // 2, y2) not in dr.rects[layer]:
            out.append(f"channel: {d.name} is not {d.l} nm long at x {gx}")
        for cap in ((gx - d.l // 2, y1 - r.poly_endcap, gx + d.l // 2, y1),
                    (gx - d.l // 2, y2, gx + d.l // 2, y2 + r.poly_endcap)):
            if not _covered(poly, cap):
                out.append(f"endcap: {d.name}'s poly.8 endcap {cap} is not all poly")
    for i in pl.x:
        devs = [d for d in cell.devices if pl.col[d.name] == i]
        gx = pl.x[i]
        if len(devs) == 2:
            dn, dp = sorted(devs, key=lambda d: not d.is_n)
            jl = min(dn.l, dp.l)
            join = (gx - jl // 2, tp.n_base + dn.w, gx + jl // 2, tp.p_top - dp.w)
            if not _covered(poly, join):
                out.append(f"join: column {i}'s poly between its gates is not {jl} nm long")
        half = ls[i] // 2
        s = pl.pad_dx[i]
        for b in poly:
            cx = (b[0] + b[2]) // 2
            if abs(cx - gx) <= abs(s) and (b[0] < gx - max(half, tp.poly_pad_w // 2 + abs(s))
                                           or b[2] > gx + max(half, tp.poly_pad_w // 2 + abs(s))):
                out.append(f"line: column {i} has poly {b} past its longest gate's edges")
    return out


@GEN
def test_a_column_of_unequal_gate_lengths_is_drawn_each_gate_at_its_own():
    """chain_long: MN2 (1.5 um) and MP2 (0.5 um) share a column; each channel is drawn at its
    own length with poly.8 of poly at that length, joined by poly of the shorter length.  A
    planted copy whose long gate's upper endcap is drawn only as long as the join (a
    deliberate test bug) is caught, and so is one with the join cut to poly.1a less 5 nm."""
    cell = case_cell("chain_long")
    q = place(cell, TP, SPEC)
    assert q.col["MN2"] == q.col["MP2"], q.col          # the placer put them in one column
    dr = draw(cell, TP, q)
    assert gate_poly_problems(dr, cell, q) == []
    widths = {(b[2] - b[0]) for b in dr.rects["poly"]}
    assert {1500, 500} <= widths
    gx, r = q.x[q.col["MN2"]], TP.rules
    top = TP.n_base + 420
    # deliberate test bug: MN2's upper endcap narrowed to the join's 0.5 um
    bad = copy.deepcopy(dr)
    bad.rects["poly"] = [(gx - 250, b[1], gx + 250, b[3]) if b == (gx - 750, top, gx + 750, top + r.poly_endcap)
                         else b for b in dr.rects["poly"]]
    assert bad.rects["poly"] != dr.rects["poly"]
    assert any(p.startswith("endcap: MN2") for p in gate_poly_problems(bad, cell, q))
    # deliberate test bug: the join between the two gates 5 nm shorter than poly.1a
    bad = copy.deepcopy(dr)
    narrow = (r.poly_width - UNIT) // 2
    bad.rects["poly"] = [(gx - narrow, b[1], gx + narrow + UNIT, b[3]) if b[0] == gx - 250 and b[1] == top + r.poly_endcap
                         else b for b in dr.rects["poly"]]
    assert bad.rects["poly"] != dr.rects["poly"]
    assert any(p.startswith("join: column") for p in gate_poly_problems(bad, cell, q))
    # deliberate test bug: MN2's lower endcap 5 nm wider on the right than its gate
    bad = copy.deepcopy(dr)
    low = (gx - 750, TP.n_base - r.poly_endcap, gx + 750, TP.n_base)
    assert low in dr.rects["poly"]
    bad.rects["poly"] = [(b[0], b[1], b[2] + UNIT, b[3]) if b == low else b for b in dr.rects["poly"]]
    assert any(p.startswith(f"line: column {q.col['MN2']}") for p in gate_poly_problems(bad, cell, q))


@GEN
@pytest.mark.parametrize("function", ["pair2", "chain_long"])
def test_a_placement_the_cp_sat_router_leaves_undecided_is_routed_by_z3_within_the_rules(function):
    """With the CP-SAT router's deterministic-time budget cut to 0 (a copy of the
    specification), every placement goes to the z3 router (dicelo.layout.route.route): the cell
    places, its stats name that router, and the result keeps every placement and routing
    rule."""
    cell = case_cell(function)
    spec = copy.deepcopy(SPEC)
    spec["layout"]["route_flow_dtime"] = 0.0
    q = place(cell, TP, spec)
    assert q.stats["router"] == "z3"
    assert placement_problems(q, cell) == [] and routing_problems(q, cell) == []
    assert place(cell, TP, SPEC).stats["router"] == "cp-sat"      # the control


@GEN
def test_a_placement_the_cp_sat_router_proves_unroutable_never_goes_to_z3(monkeypatch):
    """A proof that a placement has no routing (dicelo.layout.route.NoRouting) ends that placement:
    z3 is not asked, and the next placement is tried; an undecided CP-SAT router hands the
    placement to z3."""
    import dicelo.layout.place as place_mod
    from dicelo.layout.route import NoRouting
    cell = case_cell("pair2")
    calls = []

    def flow_none(name, *a, **k):
        calls.append("cp-sat")
        raise NoRouting(f"in-cell routing of {name} (CP-SAT): no routing exists")

    def z3_route(*a, **k):
        calls.append("z3")
        raise LayoutError("z3 was asked")
    monkeypatch.setattr(place_mod, "route_flow", flow_none)
    monkeypatch.setattr(place_mod, "route", z3_route)
    with pytest.raises(PlacementError):
        place(cell, TP, SPEC, max_sites=lower_bound_sites(cell, TP) + 1)
    assert calls and set(calls) == {"cp-sat"}

    def flow_undecided(name, *a, **k):
        calls.append("cp-sat")
        raise LayoutError(f"in-cell routing of {name} (CP-SAT): undecided (budget spent)")
    calls.clear()
    monkeypatch.setattr(place_mod, "route_flow", flow_undecided)
    with pytest.raises(PlacementError):
        place(cell, TP, SPEC, max_sites=lower_bound_sites(cell, TP) + 1)
    assert calls[:2] == ["cp-sat", "z3"] and calls.count("z3") == calls.count("cp-sat")


@GEN
def test_the_cp_sat_router_refuses_a_pin_that_is_no_routed_net_and_a_spent_budget():
    """route_flow raises LayoutError naming the cell for a pin of no routed net, and says
    'undecided' when its deterministic-time budget is nil."""
    from dicelo.layout.route import Grid, route_flow
    cell = case_cell("chain")
    q = place(cell, TP, SPEC)
    g = Grid(ncols=q.ncols, node_x=q.node_x, contacts=q.contacts, gate_net=q.gate_net)
    rails = (cell.supply, cell.ground)
    lim = SPEC["layout"]
    budgets = (lim["route_flow_conflicts"], lim["route_flow_dtime"], lim["route_flow_improve_dtime"],
               lim["route_flow_cut_level"])
    with pytest.raises(LayoutError, match=rf"^{cell.name}: pin NOPE is not a routed net"):
        route_flow(cell.name, TP, g, rails, ("NOPE",), 1, *budgets)
    with pytest.raises(LayoutError, match="undecided"):
        route_flow(cell.name, TP, g, rails, tuple(cell.inputs + cell.outputs), 1, 0, 0.0, 0.0,
                   lim["route_flow_cut_level"])
    rt = route_flow(cell.name, TP, g, rails, tuple(cell.inputs + cell.outputs), 1, *budgets)
    assert set(rt["pin_vias"]) == set(cell.inputs + cell.outputs)
    assert rt["stats"]["met1"] <= rt["stats"]["met1_first"]


# ------------------------------------------------------------------------ template
def _rules_with(key: str, delta: int) -> Rules:
    r = Rules(RULES)
    old = RULES[key]
    r[key] = Rule(key=old.key, value=old.value + delta, rule=old.rule, kind=old.kind, note=old.note)
    return r


def test_template_numbers_follow_the_rule_table():
    r = RULES
    assert TP.n_base == r.poly_spacing // 2 + r.poly_endcap
    assert TP.p_top == T["row_height_nm"] - r.poly_spacing // 2 - r.poly_endcap
    assert TP.height == T["row_height_nm"] and TP.site == T["site_nm"]
    # contact tracks: the li1 pad clears the li1 rail by li.3, the contact sits in diffusion
    yn, yp = TP.track_y(TP.n_track), TP.track_y(TP.p_track)
    half = r.licon_size // 2
    assert yn - half - r.li_enclose_licon_one_dir >= T["li1_rail_width_nm"] // 2 + r.li_spacing
    assert yp + half + r.li_enclose_licon_one_dir <= TP.height - T["li1_rail_width_nm"] // 2 - r.li_spacing
    # the track below would not clear it (the lowest such track is taken)
    assert yn - T["li1_track_y_pitch_nm"] - half - r.li_enclose_licon_one_dir < \
        T["li1_rail_width_nm"] // 2 + r.li_spacing or \
        yn - T["li1_track_y_pitch_nm"] - half < TP.n_base + r.diff_enclose_licon
    assert TP.poly_pad_w == r.licon_size + 2 * r.poly_enclose_licon
    assert TP.poly_pad_h == r.licon_size + 2 * r.poly_enclose_licon_one_dir
    # the horizontal plan
    gl = TP.gate_l
    assert TP.pitch_uncontacted == gl + r.poly_spacing
    assert TP.contact_off == gl // 2 + r.licon_gate_spacing + half
    assert TP.pitch_contacted == 2 * TP.contact_off
    assert TP.pitch_step == gl + r.poly_diff_spacing + r.diff_past_gate
    assert TP.end_ext == max(TP.contact_off + half + r.diff_enclose_licon, gl // 2 + r.diff_past_gate)
    assert TP.pitch_break == 2 * TP.end_ext + r.diff_spacing
    assert TP.edge_gate == TP.end_ext + -(-r.diff_spacing // 2)
    assert TP.pad_to_line == TP.poly_pad_w // 2 + r.poly_spacing + gl // 2
    assert TP.pad_to_pad == TP.poly_pad_w + r.poly_spacing
    assert TP.pad_offset_max == TP.poly_pad_w // 2 - gl // 2
    assert TP.pad_edge_min == half + r.npc_past_licon + r.npc_spacing
    assert TP.li_pitch == r.li_width + r.li_spacing
    assert TP.m1_via_pad == (r.mcon_size // 2 + r.met1_enclose_mcon_one_dir,
                             r.mcon_size // 2 + r.met1_enclose_mcon)
    assert TP.m1_via_clear == 2 * TP.m1_via_pad[0] + r.met1_spacing
    assert [TP.x_track(t) for t in range(3)] == [T["li1_track_x0_nm"] + T["li1_track_x_pitch_nm"] * t
                                                  for t in range(3)]


@pytest.mark.parametrize("key, delta", [("poly_endcap", 10), ("poly_spacing", 20)])
def test_a_rule_table_change_moves_the_vertical_plan(key, delta):
    tp2 = template_from_spec(SPEC, _rules_with(key, delta))
    shift = delta // 2 if key == "poly_spacing" else delta
    assert tp2.n_base == TP.n_base + shift
    assert tp2.p_top == TP.p_top - shift


# rule -> {Template value: how far it moves for a 10 nm larger rule}
MOVES = {
    "poly_spacing": {"pitch_uncontacted": 10, "pad_to_line": 10, "pad_to_pad": 10},
    "poly_diff_spacing": {"pitch_step": 10, "pitch_uncontacted": 0, "pitch_contacted": 0},
    "diff_past_gate": {"pitch_step": 10},
    "licon_gate_spacing": {"contact_off": 10, "pitch_contacted": 20, "end_ext": 10,
                           "pitch_break": 20, "edge_gate": 10},
    "diff_spacing": {"pitch_break": 10, "edge_gate": 5},
    "poly_enclose_licon": {"poly_pad_w": 20, "pad_to_pad": 20, "pad_to_line": 10,
                           "pad_offset_max": 10},
    "met1_spacing": {"m1_via_clear": 10},
    "met1_enclose_mcon_one_dir": {"m1_via_clear": 20},
    "li_spacing": {"li_pitch": 10},
    "npc_spacing": {"pad_edge_min": 10},
    "npc_past_licon": {"pad_edge_min": 10},
}


@pytest.mark.parametrize("key", sorted(MOVES))
def test_a_rule_table_change_moves_the_horizontal_plan(key):
    tp2 = template_from_spec(SPEC, _rules_with(key, 10))
    for attr, d in MOVES[key].items():
        assert getattr(tp2, attr) == getattr(TP, attr) + d, attr


@GEN
def test_a_rule_table_change_moves_the_drawing():
    """Drawing one placed and routed cell (the inverter chain) with poly_endcap one grid step
    (5 nm) longer moves every N device up and every P device down by 5 nm."""
    cell = case_cell("chain")
    q = place(cell, TP, SPEC)
    base = draw(cell, TP, q)
    moved = draw(cell, template_from_spec(SPEC, _rules_with("poly_endcap", UNIT)), q)
    assert len(base.rects["scnmos"]) == 2 and len(base.rects["scpmos"]) == 2
    assert sorted(r[1] + UNIT for r in base.rects["scnmos"]) == sorted(r[1] for r in moved.rects["scnmos"])
    assert sorted(r[3] - UNIT for r in base.rects["scpmos"]) == sorted(r[3] for r in moved.rects["scpmos"])


# ------------------------------------------------------------------------ router result
def _dist(pl: Placement, k: int, k2: int) -> int:
    return abs(pl.node_x[k2] - pl.node_x[k])


def routing_problems(pl: Placement, cell: Cell = CELL, tp: Template = TP) -> list[str]:
    """The router's result on the placement, checked from the Template: each problem starts
    with its kind (`grid`, `owner`, `li1`, `met1`, `mcon`, `pin access`, `pad`, `joined`)."""
    out = []
    r = tp.rules
    K = set(range(2 * pl.ncols))
    tracks, m1t = set(tp.tracks), set(tp.m1_tracks)
    row_t = {"n": tp.n_track, "p": tp.p_track}
    rails = (cell.supply, cell.ground)
    li_own: dict = {}
    m1_own: dict = {}

    def own(table, layer, u, n):
        if table.setdefault(u, n) != n:
            out.append(f"owner: {layer} node {u} carries {table[u]} and {n}")
    for (a, b), n in sorted(pl.edges.items()):
        if not ({a[0], b[0]} <= K and {a[1], b[1]} <= tracks and
                abs(a[0] - b[0]) + abs(a[1] - b[1]) == 1):
            out.append(f"grid: li1 edge {a}-{b} is no grid edge")
        own(li_own, "li1", a, n)
        own(li_own, "li1", b, n)
    for (a, b), n in sorted(pl.m1_edges.items()):
        if not ({a[0], b[0]} <= K and {a[1], b[1]} <= m1t and abs(a[0] - b[0]) + abs(a[1] - b[1]) == 1):
            out.append(f"grid: met1 edge {a}-{b} is no grid edge on the met1 tracks")
        own(m1_own, "met1", a, n)
        own(m1_own, "met1", b, n)
    for u, n in sorted(pl.vias.items()):
        if u[0] not in K or u[1] not in m1t:
            out.append(f"grid: mcon at {u} is off the met1 tracks")
        own(li_own, "li1", u, n)
        own(m1_own, "met1", u, n)
    rail_nodes = set()
    for (row, k), n in sorted(pl.contacts.items()):
        if n in rails:
            rail_nodes.add((k, row_t[row]))
            if (k, row_t[row]) in li_own:
                out.append(f"owner: rail contact node {(k, row_t[row])} carries {li_own[(k, row_t[row])]}")
        else:
            own(li_own, "li1", (k, row_t[row]), n)
    # li1: two owned nodes on a track closer than li.1 + li.3 are one net joined along it;
    # nothing of li1 that close to a rail contact
    joined_li = {e for e in pl.edges}
    joined_m1 = {e for e in pl.m1_edges}

    def along(k, k2, t, edges):
        a, b = min(k, k2), max(k, k2)
        return all(((q, t), (q + 1, t)) in edges for q in range(a, b))
    for k, k2 in itertools.combinations(sorted(K), 2):
        d = _dist(pl, k, k2)
        for t in sorted(tracks):
            u, v = (k, t), (k2, t)
            if d < tp.li_pitch:
                if (u in rail_nodes and v in li_own) or (v in rail_nodes and u in li_own):
                    out.append(f"li1: {u} and {v} {d} nm apart beside a rail contact")
                elif u in li_own and v in li_own and not (li_own[u] == li_own[v] and along(k, k2, t, joined_li)):
                    out.append(f"li1: {u} ({li_own[u]}) and {v} ({li_own[v]}) {d} nm apart, not one wire")
    # met1 (m1.2 between mcon pads and wires, wires as wide as li1)
    pad_x = tp.m1_via_pad[0]
    half_w = r.li_width // 2
    vw = pad_x + half_w + r.met1_spacing
    ww = 2 * half_w + r.met1_spacing
    vias = set(pl.vias)
    for k, k2 in itertools.combinations(sorted(K), 2):
        d = _dist(pl, k, k2)
        for t in sorted(m1t):
            u, v = (k, t), (k2, t)
            same = (m1_own.get(u) == m1_own.get(v) and along(k, k2, t, joined_m1))
            if d < tp.m1_via_clear and u in vias and v in vias and not same:
                out.append(f"met1: mcon pads at {u} and {v} {d} nm apart, not one wire")
            if d < vw and ((u in vias and v in m1_own) or (v in vias and u in m1_own)) and not same:
                out.append(f"met1: mcon pad and met1 at {u} and {v} {d} nm apart, not one wire")
            if d < ww and u in m1_own and v in m1_own and not same:
                out.append(f"met1: met1 at {u} and {v} {d} nm apart, not one wire")
    # notches (m1.2, li.3 between edges of one shape): beside an mcon pad (taller than the
    # wire along its track) no other pad and no vertical met1 wire closer than the spacing
    # without touching it; no two vertical wires on one track span closer than the spacing
    # without touching each other
    vert_m1 = {e for e in pl.m1_edges if e[0][0] == e[1][0]}
    for u in sorted(vias):
        for v in sorted(vias):
            if u < v and u[1] == v[1] and 2 * pad_x < _dist(pl, u[0], v[0]) < tp.m1_via_clear:
                out.append(f"met1: notch between mcon pads at {u} and {v} "
                           f"{_dist(pl, u[0], v[0])} nm apart")
        for e in sorted(vert_m1):
            k2 = e[0][0]
            if u[1] in (e[0][1], e[1][1]) and k2 != u[0] and \
                    pad_x + half_w < _dist(pl, u[0], k2) < vw:
                out.append(f"met1: notch between the mcon pad at {u} and the met1 wire {e} "
                           f"{_dist(pl, u[0], k2)} nm apart")
    for layer, edges, lo, hi in (("li1", pl.edges, r.li_width, tp.li_pitch),
                                 ("met1", pl.m1_edges, 2 * half_w, ww)):
        vert = sorted(e for e in edges if e[0][0] == e[1][0])
        for e, f in itertools.combinations(vert, 2):
            if e[0][1] == f[0][1] and lo < _dist(pl, e[0][0], f[0][0]) < hi:
                out.append(f"{layer}: slot between the vertical wires {e} and {f} "
                           f"{_dist(pl, e[0][0], f[0][0])} nm apart")
    # mcon never on neighbouring tracks closer than the pad clearance (any nets)
    for u, v in itertools.combinations(sorted(vias), 2):
        if abs(u[1] - v[1]) == 1 and _dist(pl, u[0], v[0]) < tp.m1_via_clear:
            out.append(f"mcon: {u} and {v} on neighbouring tracks {_dist(pl, u[0], v[0])} nm apart")
    # pin access: an mcon of the pin's net on a pin track with no other met1 near its square
    half_pin = tp.pin_access_pad // 2
    for p in cell.inputs + cell.outputs:
        u = pl.pin_vias.get(p)
        if u is None or pl.vias.get(u) != p or u[1] not in tp.pin_tracks:
            out.append(f"pin access: {p} has no mcon of its own on a pin track ({u})")
            continue
        for w in m1_own:
            if w == u or abs(w[1] - u[1]) > 1:
                continue
            d = _dist(pl, u[0], w[0])
            # a met1 wire (li1 width) or an mcon's met1 pad keeps m1.2 to the access square
            near = (w[0] == u[0] and w[1] != u[1]) or \
                   (w[0] != u[0] and d < half_pin + half_w + r.met1_spacing) or \
                   (w[0] != u[0] and w in vias and d < half_pin + pad_x + r.met1_spacing)
            if near:
                out.append(f"pin access: met1 at {w} beside {p}'s access square at {u}")
    # each poly pad is the li1 edge of its column on its gate track
    for i, n in sorted(pl.gate_net.items()):
        t = pl.gate_track.get(i)
        e = ((2 * i - 2, t), (2 * i - 1, t))
        if t not in tp.gate_tracks or pl.edges.get(e) != n:
            out.append(f"pad: column {i}'s pad li1 {e} is not {n}'s")
    # every signal net's terminals in one piece of its own li1, met1 and mcon
    nets = sorted({n for n in (*pl.contacts.values(), *pl.gate_net.values()) if n not in rails})
    for n in nets:
        parent: dict = {}

        def find(x):
            parent.setdefault(x, x)
            while parent[x] != x:
                parent[x] = parent[parent[x]]
                x = parent[x]
            return x

        def join(a, b):
            parent[find(a)] = find(b)
        for (a, b), m in pl.edges.items():
            if m == n:
                join(("li",) + a, ("li",) + b)
        for (a, b), m in pl.m1_edges.items():
            if m == n:
                join(("m1",) + a, ("m1",) + b)
        for u, m in pl.vias.items():
            if m == n:
                join(("li",) + u, ("m1",) + u)
        pts = [("li", k, row_t[row]) for (row, k), m in pl.contacts.items() if m == n]
        for i, m in pl.gate_net.items():
            if m == n and i in pl.gate_track:
                pts += [("li", 2 * i - 2, pl.gate_track[i]), ("li", 2 * i - 1, pl.gate_track[i])]
        if n in pl.pin_vias:
            pts.append(("m1",) + tuple(pl.pin_vias[n]))
        if len({find(p) for p in pts}) > 1:
            out.append(f"joined: {n}'s terminals are in {len({find(p) for p in pts})} pieces")
    return out


def test_router_result_keeps_every_relation(pl):
    assert routing_problems(pl) == []
    assert set(pl.gate_track.values()) <= set(TP.gate_tracks)
    assert pl.vias and pl.edges


def test_router_check_catches_an_mcon_on_the_neighbouring_track(pl):
    (k, t), n = next((u, n) for u, n in sorted(pl.vias.items())
                     if any(t2 in TP.m1_tracks and (u[0], t2) not in pl.vias for t2 in (u[1] - 1, u[1] + 1)))
    t2 = t + 1 if t + 1 in TP.m1_tracks and (k, t + 1) not in pl.vias else t - 1
    q = copy.deepcopy(pl)
    q.vias[(k, t2)] = "PLANTED"
    assert any(p.startswith("mcon:") for p in routing_problems(q)), routing_problems(q)


def test_router_check_catches_met1_too_close_to_an_mcon(pl):
    """Met1 of another net on a node of the mcon's track closer than the pad clearance."""
    r = RULES
    vw = TP.m1_via_pad[0] + r.li_width // 2 + r.met1_spacing
    m1_nodes = {u for e in pl.m1_edges for u in e} | set(pl.vias)
    (k, t), k2 = next(((u, k2) for u in sorted(pl.vias) for k2 in sorted(pl.node_x)
                       if k2 != u[0] and _dist(pl, u[0], k2) < vw and (k2, u[1]) not in m1_nodes
                       and any((k2, u[1] + dt) not in m1_nodes and u[1] + dt in TP.m1_tracks
                               for dt in (-1, 1))))
    dt = next(dt for dt in (-1, 1) if (k2, t + dt) not in m1_nodes and t + dt in TP.m1_tracks)
    q = copy.deepcopy(pl)
    q.m1_edges[tuple(sorted([(k2, t), (k2, t + dt)]))] = "PLANTED"
    assert any(p.startswith("met1:") for p in routing_problems(q)), routing_problems(q)


def test_router_check_catches_a_notch_beside_an_mcon_pad_and_a_slot_between_wires(pl):
    """A vertical met1 wire of the mcon's net, and a second mcon pad, 5 nm inside the
    distance at which they leave a notch beside the pad (the sub-column moved there) are
    problems, and at that distance none; two vertical wires on one track span likewise, on
    li1 and on met1."""
    r = RULES
    pad_x, half_w = TP.m1_via_pad[0], r.li_width // 2
    (k, t), n = min(pl.vias.items())
    k2 = next(q for q in sorted(pl.node_x) if q != k)
    dt = 1 if t + 1 in TP.m1_tracks else -1
    e = tuple(sorted([(k2, t), (k2, t + dt)]))

    def moved(d):
        q = copy.deepcopy(pl)
        q.node_x[k2] = q.node_x[k] + d
        return q
    vw = pad_x + half_w + r.met1_spacing
    for d, caught in ((vw - UNIT, True), (vw, False), (pad_x + half_w, False)):
        q = moved(d)
        q.m1_edges[e] = n
        found = [p for p in routing_problems(q) if p.startswith("met1: notch between the mcon pad")]
        assert bool(found) == caught, (d, found)
    for d, caught in ((TP.m1_via_clear - UNIT, True), (TP.m1_via_clear, False), (2 * pad_x, False)):
        q = moved(d)
        q.vias[(k2, t)] = n
        found = [p for p in routing_problems(q) if p.startswith("met1: notch between mcon pads")]
        assert bool(found) == caught, (d, found)
    for layer, table, tracks, hi, lo in (
            ("li1", "edges", TP.tracks, TP.li_pitch, r.li_width),
            ("met1", "m1_edges", TP.m1_tracks, 2 * half_w + r.met1_spacing, 2 * half_w)):
        t0 = min(tracks)
        for d, caught in ((hi - UNIT, True), (hi, False), (lo, False)):
            q = moved(d)
            getattr(q, table)[((k, t0), (k, t0 + 1))] = "PLANTED"
            getattr(q, table)[((k2, t0), (k2, t0 + 1))] = "PLANTED"
            found = [p for p in routing_problems(q) if p.startswith(f"{layer}: slot between")]
            assert bool(found) == caught, (layer, d, found)


def test_router_check_catches_a_cut_net(pl):
    pads = {((2 * i - 2, t), (2 * i - 1, t)) for i, t in pl.gate_track.items()}
    cuts = []
    for e, net in sorted(pl.edges.items()):
        if e in pads:
            continue
        q = copy.deepcopy(pl)
        del q.edges[e]
        if any(p.startswith(f"joined: {net}'s") for p in routing_problems(q)):
            cuts.append(e)
    assert cuts, "no li1 edge whose removal the check notices"
    # and a pad's li1 given to another net
    i = min(pl.gate_net)
    e = ((2 * i - 2, pl.gate_track[i]), (2 * i - 1, pl.gate_track[i]))
    q = copy.deepcopy(pl)
    q.edges[e] = "PLANTED"
    assert any(p.startswith(f"pad: column {i}") for p in routing_problems(q))


def test_router_check_catches_li1_of_two_nets_too_close(pl):
    """An li1 edge of another net from a free node closer than li.1 + li.3 to an owned li1 node
    on its track (two sub-columns across a junction are often that close)."""
    li_nodes = {u for e in pl.edges for u in e} | set(pl.vias)
    li_nodes |= {(k, TP.n_track if r == "n" else TP.p_track) for (r, k) in pl.contacts}
    pair = next(((k, k2, t, dt) for k, k2 in itertools.permutations(sorted(pl.node_x), 2)
                 for t in TP.tracks for dt in (1, -1)
                 if _dist(pl, k, k2) < TP.li_pitch and (k, t) in li_nodes and (k2, t) not in li_nodes
                 and t + dt in TP.tracks), None)
    assert pair is not None
    k, k2, t, dt = pair
    q = copy.deepcopy(pl)
    q.edges[tuple(sorted([(k2, t), (k2, t + dt)]))] = "PLANTED"
    assert any(p.startswith("li1:") for p in routing_problems(q)), routing_problems(q)


def test_router_check_catches_a_pin_without_access(pl):
    p = CELL.inputs[0]
    q = copy.deepcopy(pl)
    del q.pin_vias[p]
    assert any(s.startswith(f"pin access: {p}") for s in routing_problems(q))


# ------------------------------------------------------------------------ the drawn .mag
def test_mag_has_device_types_bbox_and_site_width(doc, products):
    n_n = len(devices_by_row()["n"])
    n_p = len(devices_by_row()["p"])
    assert len(doc.shapes("scnmos")) == n_n and len(doc.shapes("scpmos")) == n_p
    bb = [int(v) for v in doc.prop("FIXED_BBOX").split()]
    assert bb[0] == bb[1] == 0
    assert bb[3] * UNIT == T["row_height_nm"]
    assert (bb[2] * UNIT) % T["site_nm"] == 0 and bb[2] * UNIT == products["summary"]["width_nm"]
    assert bb[2] * UNIT == products["placement"].width
    assert doc.prop("LEFsite") == T["site_name"]
    for p in ("GDS_FILE", "GDS_START", "GDS_END"):
        assert doc.prop(p) is None
    # devices sit at the template's N base and P top, at their columns' gate centres
    assert {s.rect[1] * UNIT for s in doc.shapes("scnmos")} == {TP.n_base}
    assert {s.rect[3] * UNIT for s in doc.shapes("scpmos")} == {TP.p_top}
    pl = products["placement"]
    for layer, row in (("scnmos", "n"), ("scpmos", "p")):
        assert sorted(s.cx_nm for s in doc.shapes(layer)) == \
            sorted(pl.x[pl.col[d.name]] for d in devices_by_row()[row])
    # and their widths and length are the device list's
    ws = sorted((s.rect[3] - s.rect[1]) * UNIT for s in doc.shapes("scnmos", "scpmos"))
    assert ws == sorted(d.w for d in CELL.devices)
    assert {(s.rect[2] - s.rect[0]) * UNIT for s in doc.shapes("scnmos", "scpmos")} == \
        {d.l for d in CELL.devices}


def test_mag_pins_and_ports(doc):
    labels = {lab["text"]: lab for lab in doc.labels()}
    assert set(labels) == set(CELL.ports)
    assert [labels[p]["port"] for p in CELL.ports] == list(range(1, len(CELL.ports) + 1))
    x0, xp = T["li1_track_x0_nm"], T["li1_track_x_pitch_nm"]
    y0, yp = T["li1_track_y0_nm"], T["li1_track_y_pitch_nm"]
    for p in CELL.inputs + CELL.outputs:
        lab = labels[p]
        assert lab["layer"] == "locali", p
        cx = (lab["rect"][0] + lab["rect"][2]) * UNIT // 2
        cy = (lab["rect"][1] + lab["rect"][3]) * UNIT // 2
        assert (cx - x0) % xp == 0 and (cy - y0) % yp == 0, (p, cx, cy)
        # the label lies on li1 drawn under its whole width
        assert any(lf.touches(lab["rect"], s.rect) and s.rect[0] <= lab["rect"][0]
                   and s.rect[2] >= lab["rect"][2] for s in doc.shapes(*lf.LI_TYPES)), p
    assert labels[CELL.supply]["layer"] == labels[CELL.ground]["layer"] == "metal1"
    assert labels[CELL.nwell]["layer"] == "nwell" and labels[CELL.pwell]["layer"] == "pwell"
    assert all("input" in labels[p]["class"] for p in CELL.inputs)
    assert all("output" in labels[p]["class"] for p in CELL.outputs)


def test_mag_pins_sit_on_their_nets_pads(doc, pl):
    """Each signal pin's label is at the x track and gate track of its placement entry, and it
    lies in the li1 piece of that column's poly contact."""
    labels = {lab["text"]: lab for lab in doc.labels()}
    shapes = lf.conductor_shapes(doc)
    comp = lf.components(shapes)
    for p in CELL.inputs + CELL.outputs:
        i, t = pl.pins[p]
        rect = labels[p]["rect"]
        assert (rect[0] + rect[2]) * UNIT // 2 == TP.x_track(t)
        assert (rect[1] + rect[3]) * UNIT // 2 == TP.track_y(pl.gate_track[i])
        under = [s for s in shapes if s.layer == "locali" and lf.touches(rect, s.rect)]
        pads = [s for s in lf.net_terminal_shapes(doc, pl, p) if s.layer == "polycont"]
        assert under and pads
        assert {comp[s.idx] for s in under} & {comp[s.idx] for s in pads}, p


def test_mag_met1_rails_are_the_spec_width(doc):
    W = int(doc.prop("FIXED_BBOX").split()[2])
    H = T["row_height_nm"] // UNIT
    half = T["rail_width_nm"] // UNIT // 2
    rails = [s.rect for s in doc.shapes("metal1") if s.rect[0] == 0 and s.rect[2] == W]
    assert sorted(rails) == sorted([(0, -half, W, half), (0, H - half, W, H + half)])
    li = T["li1_rail_width_nm"] // UNIT // 2
    li_rails = [s.rect for s in doc.shapes("locali") if s.rect[0] == 0 and s.rect[2] == W]
    assert sorted(li_rails) == sorted([(0, -li, W, li), (0, H - li, W, H + li)])


def test_mag_mcon_keep_their_pad_clearance_on_neighbouring_tracks(doc):
    """No two mcon (viali) one li1 track pitch apart closer along x than m1_via_clear (the
    rails' own mcon, on the cell's bottom and top edges, aside)."""
    pitch = T["li1_track_y_pitch_nm"]
    H = T["row_height_nm"]
    vias = [s for s in doc.shapes("viali") if 0 < s.cy_nm < H]
    assert vias
    bad = [(a.rect, b.rect) for a, b in itertools.combinations(vias, 2)
           if abs(a.cy_nm - b.cy_nm) == pitch and abs(a.cx_nm - b.cx_nm) < TP.m1_via_clear]
    assert bad == []


def test_mag_joins_every_nets_terminals(doc, pl):
    """Each signal net's diffusion and poly contacts lie in one piece of li1/met1 (plane
    connectivity of the drawn rectangles, written in tests/_layout_fixtures.py)."""
    nets = sorted({n for n in (*pl.contacts.values(), *pl.gate_net.values())
                   if n not in (CELL.supply, CELL.ground)})
    assert "Yb" in nets and set(CELL.inputs + CELL.outputs) <= set(nets)
    assert [n for n in nets if not lf.net_joined(doc, pl, n)] == []


def test_mag_join_check_catches_a_removed_shape(doc, pl):
    """The join check above on a copy with Yb's route cut (the damage transform of
    tests/signoff/test_damage.py 3) finds Yb apart."""
    d2 = MagDoc(doc.text())
    lf.load_damage("cut_inner_node").apply(d2, pl, lf, net="Yb")
    assert not lf.net_joined(d2, pl, "Yb")


def test_mag_terminal_shapes_sit_where_the_placement_puts_them(doc, pl):
    """Every diffusion contact of the placement is drawn at its sub-column and every poly
    contact at its pad; none is drawn elsewhere."""
    found = [s.idx for n in set(pl.contacts.values()) | set(pl.gate_net.values())
             for s in lf.net_terminal_shapes(doc, pl, n)]
    assert len(found) == len(set(found)) == len(pl.contacts) + len(pl.gate_net)
    assert len(doc.shapes("ndiffc", "pdiffc")) == len(pl.contacts)
    assert len(doc.shapes("polycont")) == len(pl.gate_net)


def test_mag_contacts_sit_at_the_template_contact_height(doc):
    cy = contact_y(TP)
    assert {s.cy_nm for s in doc.shapes("ndiffc")} == {cy["n"]}
    assert {s.cy_nm for s in doc.shapes("pdiffc")} == {cy["p"]}
