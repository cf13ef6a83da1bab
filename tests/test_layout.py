"""The layout code: placer (dicelo/place.py), row template (dicelo/layout.py), router
(dicelo/route.py) and .mag writer (dicelo/magwrite.py).

The generated cell is taken from the build's products (build/<cell>/layout: the .mag and
layout.json with the placement) when they exist and are newer than the layout code; otherwise
it is placed and drawn once per session in a fresh process (tests/_layout_fixtures.py).  The
router is run once per session on that placement (route_sat, about 5 s).  Small made-up cells
of two to four devices test the placer's failure cases.
"""
from __future__ import annotations

import dataclasses
import itertools
from collections import defaultdict

import pytest

import _layout_fixtures as lf
from _layout_fixtures import CELL, RULES, SPEC, TP, UNIT, MagDoc
from _layout_fixtures import products  # noqa: F401  (session fixture)
from dicelo import place as place_mod
from dicelo.layout import LayoutError, Routing, template_from_spec, terminals
from dicelo.magwrite import contact_y, draw
from dicelo.place import PlacementError, Placement, min_slots, place, series_nets
from dicelo.route import route_sat
from dicelo.rules import Rule, Rules
from dicelo.spec import Device

T = SPEC["template"]


@pytest.fixture(scope="session")
def doc(products):
    return MagDoc.read(products["mag"])


@pytest.fixture(scope="session")
def pl(products):
    return products["placement"]


@pytest.fixture(scope="session")
def routed(pl):
    """The router's core result on the generated placement: route_sat without the pins'
    access constraint and without shortening (about 5 s; with the pin constraint the run
    took 100 s and more while that constraint was being changed)."""
    return route_sat(CELL.name, TP, terminals(CELL, pl), (CELL.supply, CELL.ground),
                     improve_steps=0)


def chain_cell(name: str, n_w: int, p_w: int = 630):
    """Two inverters in a chain, A -> Y -> Z: Y is the first one's output and the second
    one's gate (the .mag writer puts each signal pin on a poly pad of its net)."""
    devs = [Device("MN1", "nfet_01v8", "A", "Y", "VGND", "VNB", n_w, 150),
            Device("MP1", "pfet_01v8", "A", "Y", "VPWR", "VPB", p_w, 150),
            Device("MN2", "nfet_01v8", "Y", "Z", "VGND", "VNB", n_w, 150),
            Device("MP2", "pfet_01v8", "Y", "Z", "VPWR", "VPB", p_w, 150)]
    return small_cell(name, devs, ["A"])


def devices_by_row(cell=CELL):
    return {"n": [d for d in cell.devices if d.is_n], "p": [d for d in cell.devices if not d.is_n]}


def small_cell(name: str, devices: list[Device], inputs: list[str], outputs=("Y",)):
    ports = inputs + list(outputs) + ["VPWR", "VGND", "VPB", "VNB"]
    return dataclasses.replace(CELL, function=name, devices=devices, inputs=inputs,
                               outputs=list(outputs), ports=ports)


# ------------------------------------------------------------------------ placer constraints
def placement_problems(pl: Placement, cell=CELL) -> list[str]:
    """The placer's constraints, checked on a result (independent of the solver's encoding)."""
    out = []
    for d in cell.devices:
        if not 1 <= pl.slot[d.name] <= pl.slots:
            out.append(f"{d.name} in slot {pl.slot[d.name]} outside 1..{pl.slots}")
    used = set(pl.slot.values())
    if 1 not in used or pl.slots not in used:
        out.append("slot 1 or the last slot is empty")
    for row, devs in devices_by_row(cell).items():
        by_slot = defaultdict(list)
        for d in devs:
            by_slot[pl.slot[d.name]].append(d)
        for s, ds in by_slot.items():
            if len(ds) > 1:
                out.append(f"row {row} slot {s} holds {[d.name for d in ds]}")
        order = sorted(devs, key=lambda d: pl.slot[d.name])
        for a, b in zip(order, order[1:]):
            gap = pl.slot[b.name] - pl.slot[a.name] - 1
            if gap == 0:
                if pl.right_net(a) != pl.left_net(b):
                    out.append(f"{a.name}|{b.name} abut with nets {pl.right_net(a)}|{pl.left_net(b)}")
                if a.w != b.w:
                    out.append(f"{a.name}|{b.name} abut with widths {a.w}|{b.w}")
            elif gap < 2:
                out.append(f"break between {a.name} and {b.name} is {gap} slot(s)")
    n_at = {pl.slot[d.name]: d for d in devices_by_row(cell)["n"]}
    for p in devices_by_row(cell)["p"]:
        n = n_at.get(pl.slot[p.name])
        if n is not None and n.g != p.g:
            out.append(f"slot {pl.slot[p.name]}: {n.name} gate {n.g}, {p.name} gate {p.g}")
    for net in series_nets(cell):
        a, b = [d for d in cell.devices if net in (d.s, d.d)]
        if abs(pl.slot[a.name] - pl.slot[b.name]) != 1:
            out.append(f"series node {net}: {a.name} and {b.name} do not abut")
    return out


def test_generated_placement_keeps_every_constraint(pl):
    assert placement_problems(pl) == []
    lb = max(min_slots(devices_by_row()["n"], CELL), min_slots(devices_by_row()["p"], CELL))
    assert pl.slots >= lb


def _planted(pl: Placement, **changes) -> Placement:
    q = Placement(cell=pl.cell, slots=pl.slots, slot=dict(pl.slot), flipped=dict(pl.flipped),
                  routing=None)
    for k, v in changes.items():
        getattr(q, k).update(v)
    return q


def test_constraint_check_catches_planted_breaks(pl):
    """Each planted change breaks one constraint and the check names it (the check is what
    the test above relies on)."""
    devs = devices_by_row()
    # flip one device that abuts a neighbour: facing nets then differ
    order = sorted(devs["n"], key=lambda d: pl.slot[d.name])
    a = next(d for d, e in zip(order, order[1:]) if pl.slot[e.name] == pl.slot[d.name] + 1)
    assert any("abut with nets" in p for p in
               placement_problems(_planted(pl, flipped={a.name: not pl.flipped[a.name]})))
    # two N devices of different gates swap slots: each is then under a P device of the
    # other gate
    b = next(d for d in devs["n"] if d.g != a.g)
    swapped = _planted(pl, slot={a.name: pl.slot[b.name], b.name: pl.slot[a.name]})
    assert any(": " in p and "gate" in p for p in placement_problems(swapped))
    # a device outside the slots
    assert any("outside" in p for p in placement_problems(_planted(pl, slot={a.name: pl.slots + 1})))


def test_constraint_check_catches_a_one_slot_break():
    devs = [Device("MN1", "nfet_01v8", "A", "Y", "VGND", "VNB", 420, 150),
            Device("MN2", "nfet_01v8", "B", "Y", "VGND", "VNB", 420, 150)]
    cell = small_cell("brk", devs, ["A", "B"])
    q = Placement(cell=cell.name, slots=3, slot={"MN1": 1, "MN2": 3},
                  flipped={"MN1": False, "MN2": False}, routing=None)
    assert any("break" in p for p in placement_problems(q, cell))
    q.slot["MN2"] = 4
    q.slots = 4
    assert not any("break" in p for p in placement_problems(q, cell))


def test_min_slots_counts_trails():
    """Two devices in series form one trail; two devices sharing nothing need two trails and a
    two-slot break."""
    series = [Device("M1", "nfet_01v8", "A", "x", "VGND", "VNB", 420, 150),
              Device("M2", "nfet_01v8", "B", "Y", "x", "VNB", 420, 150)]
    apart = [Device("M1", "nfet_01v8", "A", "p", "q", "VNB", 420, 150),
             Device("M2", "nfet_01v8", "B", "r", "s", "VNB", 420, 150)]
    assert min_slots(series, CELL) == 2
    assert min_slots(apart, CELL) == 4


def test_infeasible_cell_raises_placement_error_naming_the_cell():
    """An N device gated by A and a P device gated by B fit one slot only if they share it,
    which needs one gate net: no placement at the lower bound of one slot."""
    devs = [Device("MN1", "nfet_01v8", "A", "Y", "VGND", "VNB", 420, 150),
            Device("MP1", "pfet_01v8", "B", "Y", "VPWR", "VPB", 420, 150)]
    cell = small_cell("nofit", devs, ["A", "B"], outputs=())    # pins sit on gate pads
    with pytest.raises(PlacementError, match=f"^{cell.name}: no placement"):
        place(cell, TP, max_extra_slots=0, improve_steps=0)
    # the same cell places with room for more slots (control; the router's pin access keeps
    # met1 off both pads' columns, so it takes four)
    q = place(cell, TP, max_extra_slots=3, improve_steps=0)
    assert q.slots > 1 and placement_problems(q, cell) == []


def test_device_wider_than_the_row_is_refused_naming_the_cell():
    """The placer does not look at widths; drawing the placed cell refuses a device wider
    than the N row (dicelo.magwrite.draw raises LayoutError naming the cell and device)."""
    room = TP.n_top_max - TP.n_base
    for w, fits in ((room, True), (room + UNIT, False)):
        cell = chain_cell("wide", w)
        q = place(cell, TP, max_extra_slots=4, improve_steps=0)
        if fits:
            draw(cell, TP, q)
        else:
            with pytest.raises(LayoutError, match=f"^{cell.name}: MN1 w={w} nm is wider"):
                draw(cell, TP, q)


@pytest.mark.parametrize("lengths", [(5, 3), (3, 5)])
def test_placer_keeps_the_shorter_routing_in_both_orders(monkeypatch, lengths):
    """place() keeps, among the placements at the fewest slots, the one with the shortest
    routing: planted router results of unequal length, in both orders."""
    devs = [Device("MN1", "nfet_01v8", "A", "Y", "VGND", "VNB", 420, 150),
            Device("MP1", "pfet_01v8", "A", "Y", "VPWR", "VPB", 420, 150)]
    cell = small_cell("pick", devs, ["A"])
    cands = [Placement(cell=cell.name, slots=1, slot={"MN1": 1, "MP1": 1},
                       flipped={"MN1": f, "MP1": f}, routing=None) for f in (False, True)]
    monkeypatch.setattr(place_mod, "_enumerate", lambda *a, **k: iter(cands))
    it = iter(lengths)
    monkeypatch.setattr(place_mod, "route_sat", lambda *a, **k: Routing(
        gate_track={}, own={}, edges={}, m1_edges={}, vias={}, length=next(it)))
    best = place(cell, TP, max_extra_slots=0, improve_steps=0)
    assert best.routing.length == 3
    assert best is cands[lengths.index(3)]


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
    assert TP.diff_end_ext() == half + r.diff_enclose_licon_one_dir


@pytest.mark.parametrize("key, delta", [("poly_endcap", 10), ("poly_spacing", 20)])
def test_a_rule_table_change_moves_the_template(key, delta):
    tp2 = template_from_spec(SPEC, _rules_with(key, delta))
    shift = delta // 2 if key == "poly_spacing" else delta
    assert tp2.n_base == TP.n_base + shift
    assert tp2.p_top == TP.p_top - shift


def test_a_rule_table_change_moves_the_drawing():
    """Drawing one placed and routed cell (an inverter chain) with poly_endcap one grid step
    (5 nm) longer moves every N device up and every P device down by 5 nm (a larger step
    leaves the P row too narrow for 0.63 um devices, which draw refuses)."""
    cell = chain_cell("chain", 420)
    q = place(cell, TP, max_extra_slots=4, improve_steps=0)
    base = draw(cell, TP, q)
    moved = draw(cell, template_from_spec(SPEC, _rules_with("poly_endcap", UNIT)), q)
    assert len(base.rects["scnmos"]) == 2 and len(base.rects["scpmos"]) == 2
    assert sorted(r[1] + UNIT for r in base.rects["scnmos"]) == sorted(r[1] for r in moved.rects["scnmos"])
    assert sorted(r[3] - UNIT for r in base.rects["scpmos"]) == sorted(r[3] for r in moved.rects["scpmos"])


def test_width_for_is_whole_sites_and_covers_the_last_contact():
    for slots in range(1, 14):
        w = TP.width_for(slots)
        assert w % TP.site == 0
        assert w >= TP.col_x(slots + 1) + TP.diff_end_ext() + RULES.diff_spacing // 2
        assert w - TP.site < TP.col_x(slots + 1) + TP.diff_end_ext() + (RULES.diff_spacing + 1) // 2


# ------------------------------------------------------------------------ router
def mcon2_problems(rt: Routing) -> list[str]:
    return [f"vias at {(c, k)} and {(c, k + 1)}" for (c, k) in rt.vias if (c, k + 1) in rt.vias]


def unjoined_nets(rt: Routing, term, rails) -> list[str]:
    """Nets whose terminals (diffusion contact nodes and both nodes of each poly pad) are not
    in one piece of the routing's li1 edges, met1 edges and vias."""
    parent: dict = {}

    def find(u):
        parent.setdefault(u, u)
        while parent[u] != u:
            parent[u] = parent[parent[u]]
            u = parent[u]
        return u

    def join(a, b):
        parent[find(a)] = find(b)
    for (a, b) in rt.edges:
        join(("li",) + a, ("li",) + b)
    for (a, b) in rt.m1_edges:
        join(("m1",) + a, ("m1",) + b)
    for u in rt.vias:
        join(("li",) + u, ("m1",) + u)
    kt = {"n": TP.n_track, "p": TP.p_track}
    out = []
    nets = {n for n in (*term.contacts.values(), *term.gates.values()) if n not in rails}
    for net in sorted(nets):
        pts = [("li", c, kt[row]) for (row, c), n in term.contacts.items() if n == net]
        for g, n in term.gates.items():
            if n == net:
                pts += [("li", g, rt.gate_track[g]), ("li", g + 1, rt.gate_track[g])]
        if len({find(p) for p in pts}) > 1:
            out.append(net)
    return out


def test_router_result_keeps_mcon2_and_joins_every_net(routed, pl):
    term = terminals(CELL, pl)
    assert mcon2_problems(routed) == []
    assert unjoined_nets(routed, term, (CELL.supply, CELL.ground)) == []
    assert set(routed.gate_track.values()) <= set(TP.gate_tracks)
    m1_tracks = TP.tracks[1:-1]
    assert all(k in m1_tracks for (_, k) in routed.vias)
    # edges of different nets never share a node
    owner: dict = {}
    for (a, b), n in list(routed.edges.items()):
        for u in (a, b):
            assert owner.setdefault(("li", u), n) == n, u
    for (a, b), n in list(routed.m1_edges.items()):
        for u in (a, b):
            assert owner.setdefault(("m1", u), n) == n, u


def test_router_checks_catch_planted_faults(routed, pl):
    term = terminals(CELL, pl)
    (c, k), n = next(iter(routed.vias.items()))
    planted = dataclasses.replace(routed, vias={**routed.vias, (c, k + 1): n})
    assert mcon2_problems(planted)
    pads = {((g, t), (g + 1, t)) for g, t in routed.gate_track.items()}
    cuts = []
    for e, net in routed.edges.items():
        if e in pads or net in (CELL.supply, CELL.ground):
            continue
        cut = dataclasses.replace(routed, edges={k_: v for k_, v in routed.edges.items() if k_ != e})
        if net in unjoined_nets(cut, term, (CELL.supply, CELL.ground)):
            cuts.append(e)
    assert cuts, "no li1 edge whose removal the check notices"


# ------------------------------------------------------------------------ the drawn .mag
def test_mag_has_device_types_bbox_and_site_width(doc, products):
    n_n = len(devices_by_row()["n"])
    n_p = len(devices_by_row()["p"])
    assert len(doc.shapes("scnmos")) == n_n and len(doc.shapes("scpmos")) == n_p
    bb = [int(v) for v in doc.prop("FIXED_BBOX").split()]
    assert bb[0] == bb[1] == 0
    assert bb[3] * UNIT == T["row_height_nm"]
    assert (bb[2] * UNIT) % T["site_nm"] == 0 and bb[2] * UNIT == products["summary"]["width_nm"]
    assert doc.prop("LEFsite") == T["site_name"]
    for p in ("GDS_FILE", "GDS_START", "GDS_END"):
        assert doc.prop(p) is None
    # devices sit at the template's N base and P top
    assert {s.rect[1] * UNIT for s in doc.shapes("scnmos")} == {TP.n_base}
    assert {s.rect[3] * UNIT for s in doc.shapes("scpmos")} == {TP.p_top}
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


def test_mag_met1_rails_are_the_spec_width(doc):
    W = int(doc.prop("FIXED_BBOX").split()[2])
    H = T["row_height_nm"] // UNIT
    half = T["rail_width_nm"] // UNIT // 2
    rails = [s.rect for s in doc.shapes("metal1") if s.rect[0] == 0 and s.rect[2] == W]
    assert sorted(rails) == sorted([(0, -half, W, half), (0, H - half, W, H + half)])
    assert T["rail_width_nm"] == 480          # the brief's 0.48 um, as the spec holds it


def test_mag_vias_keep_mcon2(doc):
    """No two mcon (viali) one li1 track pitch apart or closer in a column (the rails' own
    vias, on the cell's bottom and top edges, aside)."""
    pitch = T["li1_track_y_pitch_nm"] // UNIT
    H = T["row_height_nm"] // UNIT
    vias = [s for s in doc.shapes("viali") if 0 < s.cy_nm < H * UNIT]
    assert vias
    bad = [(a.rect, b.rect) for a, b in itertools.combinations(vias, 2)
           if a.rect[0] == b.rect[0] and abs(a.rect[1] - b.rect[1]) <= pitch]
    assert bad == []


def test_mag_joins_every_nets_terminals(doc, pl):
    """Each signal net's diffusion and poly contacts lie in one piece of li1/met1 (plane
    connectivity of the drawn rectangles, written in tests/_layout_fixtures.py)."""
    term = terminals(CELL, pl)
    nets = sorted({n for n in (*term.contacts.values(), *term.gates.values())
                   if n not in (CELL.supply, CELL.ground)})
    assert "Yb" in nets and "nb" in nets
    assert [n for n in nets if not lf.net_joined(doc, pl, n)] == []


def test_mag_contacts_sit_at_the_template_contact_height(doc):
    cy = contact_y(TP)
    assert {s.cy_nm for s in doc.shapes("ndiffc")} == {cy["n"]}
    assert {s.cy_nm for s in doc.shapes("pdiffc")} == {cy["p"]}

