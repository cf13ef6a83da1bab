"""In-cell router: li1 on a grid of contact columns x li1 tracks, with met1 (mcon to li1)
on the inner tracks where li1 cannot pass the band of poly pads.  Solved exactly by z3: a
routing is found whenever one exists on the grid under the rules encoded here."""
from __future__ import annotations

from dataclasses import dataclass

import z3

from .layout import LayoutError, Routing, Template, Terminals

@dataclass
class RouteCosts:
    li: int = 1
    m1: int = 3
    via: int = 2


def route_sat(cell_name: str, tp: Template, term: Terminals, rails: tuple[str, str],
              costs: RouteCosts = RouteCosts(), improve_steps: int = 4,
              improve_rlimit: int = 20_000_000, pins: tuple[str, ...] = ()) -> Routing:
    """Route every net of a placed cell on the grid, the poly pad tracks included.
    Variables: own_<layer>_<c>_<k>_<net> (node), e_/m1e_ (edges), via_ (mcon), gt_slot<g>
    (pad of slot g on the high gate track), pinvia_<net>_<c>_<k> (a pin's access mcon)."""

    cols = list(range(1, term.ncols + 1))
    tracks = tp.tracks
    m1_tracks = tracks[1:-1]
    lo_t, hi_t = tp.gate_tracks
    ktrack = {"n": tp.n_track, "p": tp.p_track}
    sig = sorted({n for n in (*term.contacts.values(), *term.gates.values()) if n not in rails})
    li_nodes = [(c, k) for c in cols for k in tracks]
    m1_nodes = [(c, k) for c in cols for k in m1_tracks]
    li_edges = [((c, k), (c + 1, k)) for c in cols[:-1] for k in tracks] + \
               [((c, k), (c, k + 1)) for c in cols for k in tracks[:-1]]
    m1_edges = [((c, k), (c + 1, k)) for c in cols[:-1] for k in m1_tracks] + \
               [((c, k), (c, k + 1)) for c in cols for k in m1_tracks[:-1]]

    def vn(u):
        return f"{u[0]}_{u[1]}"
    s = z3.Solver()
    s.set("random_seed", 1)
    own = {(u, n): z3.Bool(f"own_li_{vn(u)}_{n}") for u in li_nodes for n in sig}
    m1own = {(u, n): z3.Bool(f"own_m1_{vn(u)}_{n}") for u in m1_nodes for n in sig}
    use = {(e, n): z3.Bool(f"e_{vn(e[0])}_{vn(e[1])}_{n}") for e in li_edges for n in sig}
    m1use = {(e, n): z3.Bool(f"m1e_{vn(e[0])}_{vn(e[1])}_{n}") for e in m1_edges for n in sig}
    via = {(u, n): z3.Bool(f"via_{vn(u)}_{n}") for u in m1_nodes for n in sig}
    gt = {g: z3.Bool(f"gt_slot{g}") for g in term.gates}
    blocked = {(c, ktrack[row]) for (row, c), net in term.contacts.items() if net in rails}

    # -- a node carries at most one net on each layer; rail contact nodes carry none
    for u in li_nodes:
        if u in blocked:
            s.add(*[z3.Not(own[(u, n)]) for n in sig])
        else:
            s.add(z3.AtMost(*[own[(u, n)] for n in sig], 1))
    for u in m1_nodes:
        s.add(z3.AtMost(*[m1own[(u, n)] for n in sig], 1))
    # -- used edges and vias join nodes of their net
    for (e, n), v in use.items():
        s.add(z3.Implies(v, z3.And(own[(e[0], n)], own[(e[1], n)])))
    for (e, n), v in m1use.items():
        s.add(z3.Implies(v, z3.And(m1own[(e[0], n)], m1own[(e[1], n)])))
    for (u, n), v in via.items():
        s.add(z3.Implies(v, z3.And(own[(u, n)], m1own[(u, n)])))
    # -- mcon.2: no vias on neighbouring tracks of a column (the via's met1 pad is wide in x
    #    and short in y, so met1 of another net on the next track keeps m1.2)
    for (c, k) in m1_nodes:
        if (c, k + 1) in m1_nodes:
            s.add(z3.Not(z3.And(z3.Or([via[((c, k), n)] for n in sig]),
                                z3.Or([via[((c, k + 1), n)] for n in sig]))))
    # -- diffusion contacts of signal nets own their node
    for (row, c), net in term.contacts.items():
        if net in sig:
            s.add(own[((c, ktrack[row]), net)])
    # -- poly pads: on the low or high gate track, the li1 edge between the gate's columns
    for g, net in term.gates.items():
        s.add(z3.Implies(z3.Not(gt[g]), use[(((g, lo_t), (g + 1, lo_t)), net)]))
        s.add(z3.Implies(gt[g], use[(((g, hi_t), (g + 1, hi_t)), net)]))
    # -- pin access from above: each pin net has an mcon whose met1 pad (a square that holds
    #    the block router's via1 landing, met1 0.32 x 0.26 um) has no met1 at all on the tracks
    #    above and below (another net's would break m1.2, its own would leave a notch)
    pin_via = {}
    for p in pins:
        if p not in sig:
            raise LayoutError(f"{cell_name}: pin {p} is not a routed net")
        pin_via[p] = {u: z3.Bool(f"pinvia_{p}_{vn(u)}") for u in m1_nodes}
        s.add(z3.Or(list(pin_via[p].values())))
        for (c, k), v in pin_via[p].items():
            side = [(c, k + d) for d in (-1, 1) if (c, k + d) in m1_nodes]
            s.add(z3.Implies(v, z3.And([via[((c, k), p)]] +
                                       [z3.Not(m1own[(w, n)]) for w in side for n in sig])))
    # -- connectivity: one root per net; every other owned node steps down in level
    big = 2 * (len(li_nodes) + len(m1_nodes))
    for n in sig:
        cts = sorted((c, ktrack[row]) for (row, c), m in term.contacts.items() if m == n)
        if cts:
            def is_root(u, r0=cts[0]):
                return z3.BoolVal(u == r0)
        else:
            g0 = min(g for g, m in term.gates.items() if m == n)

            def is_root(u, g0=g0):
                return z3.Or(z3.And(z3.BoolVal(u == (g0, lo_t)), z3.Not(gt[g0])),
                             z3.And(z3.BoolVal(u == (g0, hi_t)), gt[g0]))
        lvl = {u: z3.Int(f"lvl_li_{vn(u)}_{n}") for u in li_nodes}
        mlv = {u: z3.Int(f"lvl_m1_{vn(u)}_{n}") for u in m1_nodes}
        for u in li_nodes:
            s.add(lvl[u] >= 0, lvl[u] <= big)
            steps = [z3.And(use[(e, n)], lvl[e[1] if e[0] == u else e[0]] < lvl[u])
                     for e in li_edges if u in e]
            if u in mlv:
                steps.append(z3.And(via[(u, n)], mlv[u] < lvl[u]))
            s.add(z3.Implies(z3.And(own[(u, n)], z3.Not(is_root(u))), z3.Or(steps)))
        for u in m1_nodes:
            s.add(mlv[u] >= 0, mlv[u] <= big)
            steps = [z3.And(m1use[(e, n)], mlv[e[1] if e[0] == u else e[0]] < mlv[u])
                     for e in m1_edges if u in e]
            steps.append(z3.And(via[(u, n)], lvl[u] < mlv[u]))
            s.add(z3.Implies(m1own[(u, n)], z3.Or(steps)))
    length = z3.Sum([z3.If(v, costs.li, 0) for v in use.values()]
                    + [z3.If(v, costs.m1, 0) for v in m1use.values()]
                    + [z3.If(v, costs.via, 0) for v in via.values()])
    res = s.check()
    if res != z3.sat:
        raise LayoutError(f"in-cell routing of {cell_name}: solver says "
                          f"{'no routing exists' if res == z3.unsat else 'undecided'}")
    m = s.model()
    # -- less met1: tighten a bound on the met1 edges and mcon a fixed number of times, each
    #    search bounded by z3's resource count (a count, not a clock); an undecided step ends it
    m1_count = z3.Sum([z3.If(v, 1, 0) for v in m1use.values()] + [z3.If(v, 1, 0) for v in via.values()])
    s.set("rlimit", improve_rlimit)
    for _ in range(improve_steps):
        s.push()
        s.add(m1_count < m.eval(m1_count, model_completion=True).as_long())
        if s.check() != z3.sat:
            s.pop()
            break
        m = s.model()
        s.pop()
        s.add(m1_count <= m.eval(m1_count, model_completion=True).as_long())

    def true(v):
        return z3.is_true(m.eval(v, model_completion=True))
    gate_track = {g: (hi_t if true(gt[g]) else lo_t) for g in term.gates}
    # -- keep, per net, a spanning tree of what the solver used, then drop branches that
    #    lead to no terminal (the solver is not asked for the shortest routing)
    r_edges, r_m1, r_via = {}, {}, {}
    for n in sig:
        li_e = [e for e in li_edges if true(use[(e, n)])]
        m1_e = [e for e in m1_edges if true(m1use[(e, n)])]
        vs = [u for u in m1_nodes if true(via[(u, n)])]
        pads = {(((g, gate_track[g]), (g + 1, gate_track[g]))) for g, m_ in term.gates.items() if m_ == n}
        terminals_ = {("li",) + u for e in pads for u in e}
        terminals_ |= {("li", c, ktrack[row]) for (row, c), m_ in term.contacts.items() if m_ == n}
        if n in pin_via:            # the pin's access via stays (its li1 and met1 ends)
            u = min(u for u, v in pin_via[n].items() if true(v))
            terminals_ |= {("li",) + u, ("m1",) + u}
        graph: dict = {}
        links = [(("li",) + a, ("li",) + b, ("li", e)) for e in li_e for a, b in [e]]
        links += [(("m1",) + a, ("m1",) + b, ("m1", e)) for e in m1_e for a, b in [e]]
        links += [(("li",) + u, ("m1",) + u, ("via", u)) for u in vs]
        for a, b, tag in links:
            graph.setdefault(a, []).append((b, tag))
            graph.setdefault(b, []).append((a, tag))
        start = sorted(terminals_)[0]
        seen, tree = {start}, []
        queue = [start]
        for a in queue:                       # breadth-first spanning tree
            for b, tag in sorted(graph.get(a, [])):
                if b not in seen:
                    seen.add(b)
                    tree.append((a, b, tag))
                    queue.append(b)
        missing = terminals_ - seen
        if missing:
            raise LayoutError(f"in-cell routing of {cell_name}: net {n} leaves {sorted(missing)} "
                              f"unconnected")
        keep = list(tree)
        while True:                           # drop leaves that are not terminals
            deg: dict = {}
            for a, b, _ in keep:
                deg[a] = deg.get(a, 0) + 1
                deg[b] = deg.get(b, 0) + 1
            drop = {u for u, d in deg.items() if d == 1 and u not in terminals_}
            if not drop:
                break
            keep = [t for t in keep if t[0] not in drop and t[1] not in drop]
        for a, b, (kind, x) in keep:
            {"li": r_edges, "m1": r_m1, "via": r_via}[kind][x] = n
        for e in pads:
            r_edges[e] = n
    needed = {u for e in r_edges for u in e} | set(r_via)
    r_own = {u: r_edges.get(next((e for e in r_edges if u in e), None)) for u in needed}
    r_own.update({u: n for u, n in r_via.items()})
    for (row, c), net in term.contacts.items():
        r_own[(c, ktrack[row])] = net
    total = (len(r_edges) * costs.li + len(r_m1) * costs.m1 + len(r_via) * costs.via)
    # -- pin labels: each pin sits on its net's first poly pad (the pad's li1 crosses a li1 x
    #    track at a li1 y track); its access via (constrained above) stays in the routing.
    #    Whether the block's router reaches the pin is judged by the routed block.
    pin_edge = {}
    for p in pins:
        pads = [((g, gate_track[g]), (g + 1, gate_track[g])) for g, m_ in sorted(term.gates.items())
                if m_ == p]
        if not pads:
            raise LayoutError(f"in-cell routing of {cell_name}: pin {p} has no poly pad")
        pin_edge[p] = pads[0]
    access = {p: min(u for u, v in ch.items() if true(v)) for p, ch in pin_via.items()}
    return Routing(gate_track=gate_track, own=r_own, edges=r_edges, m1_edges=r_m1, vias=r_via,
                   length=total, pins=pin_edge, pin_vias=access)
