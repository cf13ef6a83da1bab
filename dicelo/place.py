"""Placement of one cell by z3, checked by the in-cell router.

The placer chooses the order of devices in the N and P rows, their orientation (diffusion
sharing) and the gate columns.  Placements are enumerated from the solver at the fewest gate
slots first (each found placement is blocked and the solver asked again, a fixed number of
times); each is handed to the router (dicelo.route), and the cheapest routed one wins.

Row template (dicelo.layout.Template): gate slots g = 1..S at x = 460 g + 230 nm, contact
columns c = 1..S+1 at x = 460 c; a device in slot g has its left terminal on column g and its
right terminal on column g + 1.  Solver variables are named after the devices: `x_MN3` is the
slot of MN3, `f_MN3` is true when MN3 is flipped (drain on the left).
"""
from __future__ import annotations

import itertools
import multiprocessing
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass

import z3

from .layout import LayoutError, Routing, Template, terminals
from .route import route_sat
from .spec import Cell, Device


class PlacementError(RuntimeError):
    pass


@dataclass
class Placement:
    cell: str
    slots: int                       # number of gate slots (the last occupied slot)
    slot: dict[str, int]             # device name -> gate slot
    flipped: dict[str, bool]         # device name -> drain on the left
    routing: Routing | None
    solve_s: float = 0.0
    tried: int = 0

    def left_net(self, dev: Device) -> str:
        return dev.d if self.flipped[dev.name] else dev.s

    def right_net(self, dev: Device) -> str:
        return dev.s if self.flipped[dev.name] else dev.d


def series_nets(cell: Cell) -> set[str]:
    """Nets that join exactly two devices of one row by source/drain and nothing else: the
    placer makes them shared diffusion, with no contact."""
    out = set()
    rails = {cell.supply, cell.ground}
    for n in cell.nets():
        if n in rails:
            continue
        sd = [d for d in cell.devices if n in (d.s, d.d)]
        gates = [d for d in cell.devices if d.g == n]
        if len(sd) == 2 and not gates and sd[0].is_n == sd[1].is_n and n not in cell.ports:
            out.add(n)
    return out


def min_slots(row: list[Device], cell: Cell) -> int:
    """Fewest gate slots for a row: each diffusion run is a trail in the graph whose edges are
    the devices and whose vertices are the source/drain nets; a graph with 2k odd vertices
    needs k trails (at least one), and every break between runs costs two empty slots."""
    deg: dict[str, int] = {}
    for d in row:
        for n in (d.s, d.d):
            deg[n] = deg.get(n, 0) + 1
    odd = sum(1 for v in deg.values() if v % 2)
    runs = max(1, odd // 2)
    return len(row) + 2 * (runs - 1)


def _route_one(args) -> Routing | None:
    """Route one placement (run in a fresh process, so that each z3 solve starts clean)."""
    cell, tp, pl, rails, improve_steps = args
    try:
        return route_sat(cell.name, tp, terminals(cell, pl), rails, improve_steps=improve_steps,
                         pins=tuple(cell.inputs + cell.outputs))
    except LayoutError:
        return None


def place(cell: Cell, tp: Template, max_extra_slots: int = 6, per_width: int = 6,
          improve_steps: int = 0, workers: int = 1) -> Placement:
    """Fewest gate slots at which some placement routes.  At each width the first `per_width`
    placements the solver gives are routed (each in its own process, `workers` at a time), and
    the shortest routing wins (`improve_steps` rounds of met1 reduction each, none by
    default)."""
    ndev = [d for d in cell.devices if d.is_n]
    pdev = [d for d in cell.devices if not d.is_n]
    lb = max(min_slots(ndev, cell), min_slots(pdev, cell))
    t0 = time.monotonic()
    tried = 0
    rails = (cell.supply, cell.ground)
    ctx = multiprocessing.get_context("spawn")
    for slots in range(lb, lb + max_extra_slots + 1):
        cands = list(_enumerate(cell, tp, slots, per_width))
        if not cands:
            continue
        tried += len(cands)
        jobs = [(cell, tp, pl, rails, improve_steps) for pl in cands]
        if workers > 1:
            with ProcessPoolExecutor(max_workers=min(workers, len(cands)), mp_context=ctx) as ex:
                routed = list(ex.map(_route_one, jobs))
        else:
            routed = [_route_one(j) for j in jobs]
        best = None
        for pl, r in zip(cands, routed):
            if r is not None and (best is None or r.length < best.routing.length):
                pl.routing = r
                best = pl
        if best is not None:
            best.solve_s = time.monotonic() - t0
            best.tried = tried
            return best
    raise PlacementError(f"{cell.name}: no placement that routes within {lb + max_extra_slots} "
                         f"gate slots ({tried} placements tried)")


def _enumerate(cell: Cell, tp: Template, S: int, limit: int):
    ndev = [d for d in cell.devices if d.is_n]
    pdev = [d for d in cell.devices if not d.is_n]
    devs = ndev + pdev
    rows = {"n": ndev, "p": pdev}
    nets = [n for n in cell.nets()]
    nid = {n: i for i, n in enumerate(nets)}
    series = series_nets(cell)

    opt = z3.Solver()
    opt.set("random_seed", 1)
    x = {d.name: z3.Int(f"x_{d.name}") for d in devs}
    f = {d.name: z3.Bool(f"f_{d.name}") for d in devs}

    def left(d):
        return z3.If(f[d.name], nid[d.d], nid[d.s])

    def right(d):
        return z3.If(f[d.name], nid[d.s], nid[d.d])

    # -- every device in a slot 1..S, and slot 1 used (no empty margin on the left)
    for d in devs:
        opt.add(x[d.name] >= 1, x[d.name] <= S)
    opt.add(z3.Or([x[d.name] == 1 for d in devs]))
    opt.add(z3.Or([x[d.name] == S for d in devs]))

    for row in rows.values():
        # -- one device per slot in a row
        opt.add(z3.Distinct([x[d.name] for d in row]))
        for i in row:
            for j in row:
                if i is j:
                    continue
                # -- abutting devices share a diffusion column: the facing nets must agree
                opt.add(z3.Implies(x[j.name] == x[i.name] + 1, right(i) == left(j)))
                # -- and their widths: a step in a shared column cannot keep both poly.4 to
                #    the narrow gate and poly.7 past the wide one within one contacted pitch
                if i.w != j.w:
                    opt.add(x[j.name] != x[i.name] + 1)
                # -- a diffusion break needs two empty slots (diffusion spacing between the
                #    two end contacts): a device two slots on has a device between
                others = [x[k.name] == x[i.name] + 1 for k in row if k is not i and k is not j]
                opt.add(z3.Implies(x[j.name] == x[i.name] + 2,
                                   z3.Or(others) if others else z3.BoolVal(False)))
    # -- series nodes are shared diffusion: their two devices abut
    for n in series:
        a, b = [d for d in devs if n in (d.s, d.d)]
        opt.add(z3.Or(z3.And(x[b.name] == x[a.name] + 1, right(a) == nid[n]),
                      z3.And(x[a.name] == x[b.name] + 1, right(b) == nid[n])))
    # -- an N and a P device in the same slot share one poly gate: same gate net
    for n in ndev:
        for p in pdev:
            if n.g != p.g:
                opt.add(x[n.name] != x[p.name])

    # -- poly pads stagger along a run of occupied slots: at most max_contacted_run in a row
    def occupied(s):
        return z3.Or([x[d.name] == s for d in devs])
    run = tp.max_contacted_run
    for s0 in range(1, S - run + 1):
        opt.add(z3.Not(z3.And([occupied(s0 + k) for k in range(run + 1)])))

    # -- net on each diffusion column (NONE where there is no diffusion)
    NONE = -1
    cols = list(range(1, S + 2))
    cn = {(r, c): z3.Int(f"cn_{r}{c}") for r in rows for c in cols}
    for r, row in rows.items():
        for c in cols:
            for d in row:
                opt.add(z3.Implies(x[d.name] == c, cn[(r, c)] == left(d)))
                opt.add(z3.Implies(x[d.name] == c - 1, cn[(r, c)] == right(d)))
            near = [x[d.name] == c for d in row] + [x[d.name] == c - 1 for d in row]
            opt.add(z3.Implies(z3.Not(z3.Or(near)), cn[(r, c)] == NONE))
    # -- routability: along a row the contacts of two signal nets do not interleave
    #    (X .. Y .. X .. Y), since the row's own tracks are one li1 layer
    rails = {cell.supply, cell.ground}
    sig = [n for n in nets if n not in rails and n not in series
           and n not in (cell.nwell, cell.pwell)]
    for r in rows:
        for a, b in itertools.permutations(sig, 2):
            for q in itertools.combinations(cols, 4):
                opt.add(z3.Not(z3.And(cn[(r, q[0])] == nid[a], cn[(r, q[1])] == nid[b],
                                      cn[(r, q[2])] == nid[a], cn[(r, q[3])] == nid[b])))

    # -- each placement once: block it (and its mirror image) after it is found
    for _ in range(limit):
        if opt.check() != z3.sat:
            return
        m = opt.model()
        slot = {d.name: m.eval(x[d.name]).as_long() for d in devs}
        flipped = {d.name: z3.is_true(m.eval(f[d.name])) for d in devs}
        yield Placement(cell=cell.name, slots=S, slot=slot, flipped=flipped, routing=None)
        same = z3.And([z3.And(x[k] == v, f[k] == z3.BoolVal(flipped[k])) for k, v in slot.items()])
        mirror = z3.And([z3.And(x[k] == S + 1 - v, f[k] == z3.BoolVal(not flipped[k]))
                         for k, v in slot.items()])
        opt.add(z3.Not(same), z3.Not(mirror))
