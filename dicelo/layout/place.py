"""The layout generator's placement model: device order and orientation and the gate columns
of one cell, in a CP-SAT model of OR-Tools; each placement it gives is routed by the in-cell
router (dicelo.layout.route: a CP-SAT model with flow connectivity within its budgets, then, only
when that model is undecided, the same model in z3 within a resource count) and the first
that routes is the cell.

OR-Tools CP-SAT places (rather than z3, which the first generator used) because its search
with one worker is deterministic for a fixed seed and model, its limit is a count (conflicts),
and it proves small placement models infeasible fast enough to give a verdict at one site
fewer; its solves run without the LP relaxation ([layout] place_linearization_level, 0),
which decided c2r_1's widths several times faster than CP-SAT's default (runs of
2026-12-18).  Placement and routing are two models: the routing written into this model (flow and
level connectivity) did not decide c2s_1 within 100 000 conflicts in runs of 2026-12-17; that
is on the unmet list.

Geometry (dicelo.layout.template.Template, every value from the rule table):
- gate columns i = 1..M at x positions X_i (5 nm grid units in the model); the N and P device
  in a column share the gate line; the pitch X_{i+1} - X_i is at least what lies between the
  two gates asks for, in each row: pitch_uncontacted (a shared node without a contact),
  pitch_contacted, pitch_step (a shared node where the diffusion height changes), pitch_break
  (two run ends and the diffusion spacing); each of these, the contact offsets, the edge
  distance and a neighbour's pad-to-line distance grow by half of how much a column's longest
  gate is longer than the template's gate_l (Template.half_excess; `half_excess_<i>`), so that
  devices of mixed gate lengths place; an N and a P device of unequal lengths may share a
  column (dicelo.layout.magwrite draws each gate at its own length, joined by poly as long as the
  shorter);
- diffusion contacts sit at contact_off from a gate centre: beside gate i, on its left at
  R_{i-1} = X_i - contact_off and on its right at L_i = X_i + contact_off. These sub-columns,
  in the order R_0, L_1, R_1, L_2, ..., L_M (index k = 0 .. 2M-1), are the x positions of the
  router's grid; its y positions are the template's li1 tracks;
- each gate column has one poly pad, offset by at most pad_offset_max from its line, kept
  pad_to_line from the neighbouring lines, pad_to_pad from the neighbouring pads and
  pad_edge_min from the cell edges (the router puts it on the low or high gate track; its li1
  is the grid edge R_{i-1} - L_i there);
- each pin sits on a poly pad of its net whose li1 crosses one of the kit's li1 x tracks.

Solver variables are named after what they stand for: `a_MN3_4` (device MN3 in column 4),
`f_MN3` (MN3 drawn drain on the left), `X_4` (column 4's gate centre), `pad_dx_4` (its pad's
offset), `contact_n_5_Yb` (a contact of Yb at sub-column 5 of the N row).  Widths are tried from
a counting lower bound upwards; at each width the model is solved with a conflict budget from
the specification: `INFEASIBLE` means no placement, so no layout, under the model at that width;
a spent budget is undecided (a miss at that width, never a pass)."""
from __future__ import annotations

from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from .template import LayoutError, Template
from .route import Costs, Grid, NoRouting, route, route_flow
from ..spec import Cell, Device


class PlacementError(RuntimeError):
    pass


@dataclass
class Placement:
    cell: str
    sites: int
    width: int                              # nm
    ncols: int                              # gate columns used
    col: dict[str, int]                     # device -> gate column 1..ncols
    flipped: dict[str, bool]                # device -> drain on the left
    x: dict[int, int]                       # column -> gate centre x (nm)
    pad_dx: dict[int, int]                  # column -> pad offset from the gate line (nm)
    gate_track: dict[int, int]              # column -> li1 track of its pad
    gate_net: dict[int, str]                # column -> gate net
    contacts: dict[tuple[str, int], str]    # (row, sub-column k) -> net of the diffusion contact
    node_x: dict[int, int]                  # sub-column k -> x (nm)
    own: dict[tuple[int, int], str]         # li1 node (k, track) -> net
    edges: dict[tuple[tuple[int, int], tuple[int, int]], str]     # li1 node pair -> net
    m1_edges: dict[tuple[tuple[int, int], tuple[int, int]], str]  # met1 node pair -> net
    vias: dict[tuple[int, int], str]        # mcon at node -> net
    pins: dict[str, tuple[int, int]]        # pin -> (column, x track index) of its label
    pin_vias: dict[str, tuple[int, int]]    # pin -> node of its access mcon
    length: int                             # wire cost of the routing
    verdict_below: str = ""                 # "unsat" or "not proven: <reason>" at sites - 1
    lower_bound: int = 0                    # sites below which no model was solved
    stats: dict = field(default_factory=dict)

    def to_json(self) -> dict:
        """The placement and routing as JSON (tuple keys written as lists)."""
        def node(u):
            return [int(u[0]), int(u[1])]
        return {"cell": self.cell, "sites": self.sites, "width": self.width, "ncols": self.ncols,
                "col": self.col, "flipped": self.flipped,
                "x": {str(k): v for k, v in self.x.items()},
                "pad_dx": {str(k): v for k, v in self.pad_dx.items()},
                "gate_track": {str(k): v for k, v in self.gate_track.items()},
                "gate_net": {str(k): v for k, v in self.gate_net.items()},
                "contacts": [[r, k, n] for (r, k), n in sorted(self.contacts.items())],
                "node_x": {str(k): v for k, v in self.node_x.items()},
                "own": [[*node(u), n] for u, n in sorted(self.own.items())],
                "edges": [[*node(a), *node(b), n] for (a, b), n in sorted(self.edges.items())],
                "m1_edges": [[*node(a), *node(b), n] for (a, b), n in sorted(self.m1_edges.items())],
                "vias": [[*node(u), n] for u, n in sorted(self.vias.items())],
                "pins": {p: list(v) for p, v in self.pins.items()},
                "pin_vias": {p: node(u) for p, u in self.pin_vias.items()},
                "length": self.length, "verdict_below": self.verdict_below,
                "lower_bound": self.lower_bound, "stats": self.stats}

    @classmethod
    def from_json(cls, d: dict) -> "Placement":
        def ik(m):
            return {int(k): v for k, v in m.items()}
        return cls(cell=d["cell"], sites=d["sites"], width=d["width"], ncols=d["ncols"],
                   col=dict(d["col"]), flipped=dict(d["flipped"]), x=ik(d["x"]),
                   pad_dx=ik(d["pad_dx"]), gate_track=ik(d["gate_track"]),
                   gate_net=ik(d["gate_net"]),
                   contacts={(r, k): n for r, k, n in d["contacts"]}, node_x=ik(d["node_x"]),
                   own={(k, t): n for k, t, n in d["own"]},
                   edges={((a, b), (c, e)): n for a, b, c, e, n in d["edges"]},
                   m1_edges={((a, b), (c, e)): n for a, b, c, e, n in d["m1_edges"]},
                   vias={(k, t): n for k, t, n in d["vias"]},
                   pins={p: tuple(v) for p, v in d["pins"].items()},
                   pin_vias={p: tuple(u) for p, u in d["pin_vias"].items()},
                   length=d["length"], verdict_below=d["verdict_below"],
                   lower_bound=d["lower_bound"], stats=d["stats"])

    def left_net(self, dev: Device) -> str:
        return dev.d if self.flipped[dev.name] else dev.s

    def right_net(self, dev: Device) -> str:
        return dev.s if self.flipped[dev.name] else dev.d


@dataclass
class Limits:
    seed: int
    max_conflicts: int
    improve_rounds: int
    max_columns_extra: int
    candidates_per_width: int
    route_rlimit: int
    improve_rlimit: int
    max_extra_sites: int
    flow_conflicts: int
    flow_dtime: float
    flow_improve_dtime: float
    flow_cut_level: int
    linearization_level: int


def limits_from_spec(spec: dict) -> Limits:
    s = spec["layout"]
    return Limits(seed=int(s["seed"]), max_conflicts=int(s["max_conflicts"]),
                  improve_rounds=int(s["improve_rounds"]),
                  max_columns_extra=int(s["max_columns_extra"]),
                  candidates_per_width=int(s["candidates_per_width"]),
                  route_rlimit=int(s["route_rlimit"]), improve_rlimit=int(s["improve_rlimit"]),
                  max_extra_sites=int(s["max_extra_sites"]),
                  flow_conflicts=int(s["route_flow_conflicts"]),
                  flow_dtime=float(s["route_flow_dtime"]),
                  flow_improve_dtime=float(s["route_flow_improve_dtime"]),
                  flow_cut_level=int(s["route_flow_cut_level"]),
                  linearization_level=int(s["place_linearization_level"]))


def series_nets(cell: Cell) -> set[str]:
    """Nets that join exactly two devices of one row by source/drain and nothing else: shared
    diffusion without a contact."""
    out = set()
    rails = {cell.supply, cell.ground}
    for n in cell.nets():
        if n in rails or n in cell.ports:
            continue
        sd = [(d, t) for d in cell.devices for t in (d.s, d.d) if t == n]
        gates = [d for d in cell.devices if d.g == n]
        if len(sd) == 2 and not gates and sd[0][0].is_n == sd[1][0].is_n and sd[0][0] is not sd[1][0]:
            out.add(n)
    return out


def lower_bound_sites(cell: Cell, tp: Template) -> int:
    """Counting bound: the longer row's devices at the smallest pitch between two run ends,
    each device's column at least as long as its gate (both sides of a longer gate's line
    move out by its half excess)."""
    need = 0
    hx = half_excesses(cell, tp)
    for is_n in (True, False):
        row = [d for d in cell.devices if d.is_n == is_n]
        if row:
            need = max(need, 2 * tp.edge_gate + (len(row) - 1) * tp.pitch_uncontacted
                       + 2 * sum(hx[d.name] for d in row))
    return max(1, -(-need // tp.site))


def check_gate_widths(cell: Cell, r) -> None:
    """Refuse a device narrower than the rule table's gate_width_min (420 nm, difftap.2).  The
    kit allows NMOS down to gate_width_min_sc (360 nm) under areaid.standardc, but Magic then
    extracts such a device as sky130_fd_pr__special_nfet_01v8, which the cells' schematics and
    the characterisation do not name: widths from gate_width_min_sc up to gate_width_min are
    not drawn (a row of the unmet list)."""
    for d in cell.devices:
        if d.w < r.gate_width_min:
            raise LayoutError(f"{cell.name}: {d.name} w={d.w} nm is below {r.gate_width_min} nm "
                              f"({r['gate_width_min'].rule}); widths from "
                              f"{r.gate_width_min_sc} nm (the kit's limit under areaid.standardc) "
                              f"up to it are not drawn: Magic extracts them as special_nfet_01v8")


def half_excesses(cell: Cell, tp: Template) -> dict[str, int]:
    """Device -> Template.half_excess of its gate length (nm); a length the template cannot
    draw raises LayoutError naming the cell and the device."""
    out = {}
    for d in cell.devices:
        try:
            out[d.name] = tp.half_excess(d.l)
        except LayoutError as e:
            raise LayoutError(f"{cell.name}: {d.name} l={d.l} nm: {e}") from None
    return out


def column_l(cell: Cell, col: dict[str, int], tp: Template) -> dict[int, int]:
    """Column -> the length of its longest gate (the template's gate_l for a column of
    gate_l devices); every pitch, contact offset and edge distance of the column follows it
    (Template.half_excess)."""
    half_excesses(cell, tp)
    out: dict[int, int] = {}
    for d in cell.devices:
        if d.name in col:
            out[col[d.name]] = max(out.get(col[d.name], tp.gate_l), d.l)
    return out


def _maxeq(m: cp_model.CpModel, v, lits) -> None:
    """v is the OR of lits (false for none)."""
    if lits:
        m.AddMaxEquality(v, lits)
    else:
        m.Add(v == 0)


def _u(tp: Template, nm: int) -> int:
    """nm -> model units of the manufacturing grid."""
    if nm % tp.grid:
        raise LayoutError(f"{nm} nm is off the {tp.grid} nm grid")
    return nm // tp.grid


class Model:
    """The CP-SAT model of one cell at a width of `sites` sites."""

    def __init__(self, cell: Cell, tp: Template, sites: int, lim: Limits):
        self.cell, self.tp, self.S, self.lim = cell, tp, sites, lim
        self.m = cp_model.CpModel()
        self.rows = {"n": [d for d in cell.devices if d.is_n],
                     "p": [d for d in cell.devices if not d.is_n]}
        for r, devs in self.rows.items():
            for d in devs:
                if d.type not in ("nfet_01v8", "pfet_01v8", "pfet_01v8_hvt"):
                    raise LayoutError(f"{cell.name}: no drawing for device type {d.type}")
        self.M = max(len(v) for v in self.rows.values()) + lim.max_columns_extra
        self.cols = list(range(1, self.M + 1))
        self.J = self.cols[:-1]               # junction j lies between columns j and j+1
        rails = (cell.supply, cell.ground)
        self.series = sorted(series_nets(cell))
        self.nets = [n for n in cell.nets() if n not in (cell.nwell, cell.pwell)]
        self.sig = [n for n in self.nets if n not in rails and n not in self.series]
        self.W = _u(tp, sites * tp.site)
        # the constraint families, in the order the model has always been built in: CP-SAT's
        # search with one worker and a fixed seed follows the model's order
        self._one_column_per_device()
        self._used_columns_form_a_prefix()
        self._n_and_p_in_a_column_share_the_gate()
        self._terminal_nets_beside_columns()
        self._junctions()
        self._series_nets_face_each_other()
        self._diffusion_contacts()
        self._shared_junctions_contacted()
        self._mixed_gate_lengths()
        self._gate_pitches()
        self._break_pitch_across_empty_columns()
        self._poly_pads_clear_of_neighbours()
        self._poly_pads_clear_of_cell_edges()
        self._pins_on_pads_at_li1_tracks()
        self._minimise_wire_length()

    def _one_column_per_device(self) -> None:
        """Device d in column i: exactly one column per device, one device per column per row."""
        m, cell, cols = self.m, self.cell, self.cols
        a = self.a = {(d.name, i): m.NewBoolVar(f"a_{d.name}_{i}") for d in cell.devices for i in cols}
        self.f = {d.name: m.NewBoolVar(f"f_{d.name}") for d in cell.devices}
        for d in cell.devices:
            m.AddExactlyOne(a[(d.name, i)] for i in cols)
        occ = self.occ = {}
        for r, devs in self.rows.items():
            for i in cols:
                m.AddAtMostOne(a[(d.name, i)] for d in devs)
                occ[(r, i)] = m.NewBoolVar(f"occ_{r}_{i}")
                m.Add(sum(a[(d.name, i)] for d in devs) == occ[(r, i)])

    def _used_columns_form_a_prefix(self) -> None:
        """Used columns form a prefix 1..ncols; every used column holds a device."""
        m, occ = self.m, self.occ
        used = self.used = {i: m.NewBoolVar(f"used_{i}") for i in self.cols}
        for i in self.cols:
            m.AddBoolOr([occ[("n", i)], occ[("p", i)]]).OnlyEnforceIf(used[i])
            m.AddImplication(occ[("n", i)], used[i])
            m.AddImplication(occ[("p", i)], used[i])
            if i > 1:
                m.AddImplication(used[i], used[i - 1])

    def _n_and_p_in_a_column_share_the_gate(self) -> None:
        """An N and a P device in one column share the gate line: one gate net (gnet)."""
        m, a, cols, cell = self.m, self.a, self.cols, self.cell
        for dn in self.rows["n"]:
            for dp in self.rows["p"]:
                if dn.g != dp.g:
                    for i in cols:
                        m.AddBoolOr([a[(dn.name, i)].Not(), a[(dp.name, i)].Not()])
        gnet = self.gnet = {}
        for n in sorted(set(d.g for d in cell.devices)):
            for i in cols:
                v = gnet[(i, n)] = m.NewBoolVar(f"gate_{i}_{n}")
                lits = [a[(d.name, i)] for d in cell.devices if d.g == n]
                _maxeq(m, v, lits)

    def _terminal_nets_beside_columns(self) -> None:
        """Terminal nets beside each column: ln/rn (row, column, net), the net left / right."""
        # ln/rn true when the device in that column has that net on its left / right (drain on
        # the left when flipped)
        m, a, f, nets = self.m, self.a, self.f, self.nets
        ln, rn = {}, {}
        for r, devs in self.rows.items():
            for i in self.cols:
                for n in nets:
                    ln[(r, i, n)] = m.NewBoolVar(f"ln_{r}_{i}_{n}")
                    rn[(r, i, n)] = m.NewBoolVar(f"rn_{r}_{i}_{n}")
                lcase: dict[str, list] = {n: [] for n in nets}
                rcase: dict[str, list] = {n: [] for n in nets}
                for d in devs:
                    plain = m.NewBoolVar(f"plain_{d.name}_{i}")     # in column i, source left
                    flip = m.NewBoolVar(f"flip_{d.name}_{i}")       # in column i, drain left
                    m.AddBoolAnd([a[(d.name, i)], f[d.name].Not()]).OnlyEnforceIf(plain)
                    m.AddBoolOr([a[(d.name, i)].Not(), f[d.name], plain])
                    m.AddImplication(plain, a[(d.name, i)])
                    m.AddImplication(plain, f[d.name].Not())
                    m.AddBoolAnd([a[(d.name, i)], f[d.name]]).OnlyEnforceIf(flip)
                    m.AddBoolOr([a[(d.name, i)].Not(), f[d.name].Not(), flip])
                    lcase[d.s].append(plain)
                    rcase[d.d].append(plain)
                    lcase[d.d].append(flip)
                    rcase[d.s].append(flip)
                for n in nets:
                    _maxeq(m, ln[(r, i, n)], lcase[n])
                    _maxeq(m, rn[(r, i, n)], rcase[n])
        self.ln, self.rn = ln, rn

    def _junctions(self) -> None:
        """Junction j (columns j, j+1) in each row: shared diffusion, break, width step, narrower side."""
        # shared: the facing nets agree; break: both occupied, nets differ
        m, a, occ, ln, rn = self.m, self.a, self.occ, self.ln, self.rn
        shared, brk, step, narrow_r = {}, {}, {}, {}
        for r, devs in self.rows.items():
            for j in self.J:
                sh_n = []
                for n in self.nets:
                    v = m.NewBoolVar(f"shn_{r}_{j}_{n}")
                    m.AddMultiplicationEquality(v, [rn[(r, j, n)], ln[(r, j + 1, n)]])
                    sh_n.append(v)
                s_ = shared[(r, j)] = m.NewBoolVar(f"shared_{r}_{j}")
                _maxeq(m, s_, sh_n)
                b_ = brk[(r, j)] = m.NewBoolVar(f"break_{r}_{j}")
                m.AddBoolAnd([occ[(r, j)], occ[(r, j + 1)], s_.Not()]).OnlyEnforceIf(b_)
                m.AddBoolOr([occ[(r, j)].Not(), occ[(r, j + 1)].Not(), s_, b_])
                wider_l, wider_r = [], []
                for d in devs:
                    for e in devs:
                        if d is e or d.w == e.w:
                            continue
                        pr = m.NewBoolVar(f"pair_{d.name}_{e.name}_{j}")
                        m.AddMultiplicationEquality(pr, [a[(d.name, j)], a[(e.name, j + 1)]])
                        (wider_l if d.w > e.w else wider_r).append(pr)
                st = step[(r, j)] = m.NewBoolVar(f"step_{r}_{j}")
                anyw = m.NewBoolVar(f"widths_differ_{r}_{j}")
                _maxeq(m, anyw, wider_l + wider_r)
                m.AddMultiplicationEquality(st, [anyw, s_])
                nr = narrow_r[(r, j)] = m.NewBoolVar(f"narrow_right_{r}_{j}")
                wl = m.NewBoolVar(f"left_wider_{r}_{j}")
                _maxeq(m, wl, wider_l)
                m.AddMultiplicationEquality(nr, [wl, s_])
        self.shared, self.brk, self.step, self.narrow_r = shared, brk, step, narrow_r

    def _series_nets_face_each_other(self) -> None:
        """A series net's two devices face each other across a shared junction."""
        m, ln, rn, M = self.m, self.ln, self.rn, self.M
        for r in self.rows:
            for n in self.series:
                for i in self.cols:
                    if i < M:
                        m.AddImplication(rn[(r, i, n)], ln[(r, i + 1, n)])
                    else:
                        m.Add(rn[(r, i, n)] == 0)
                    if i > 1:
                        m.AddImplication(ln[(r, i, n)], rn[(r, i - 1, n)])
                    else:
                        m.Add(ln[(r, i, n)] == 0)

    def _diffusion_contacts(self) -> None:
        """Diffusion contacts: a net beside a gate is contacted unless it is a series net."""
        # sub-column k = 2i-1 (L_i, right of gate i) and k = 2i-2 (R_{i-1}, left of gate i); a
        # shared node's one contact sits on the narrower device's side (L when equal)
        m, ln, rn, M = self.m, self.ln, self.rn, self.M
        shared, narrow_r = self.shared, self.narrow_r
        K = self.K = list(range(0, 2 * M))
        cont = self.cont = {}              # (row, k, net) -> contact of net at sub-column k
        for r in self.rows:
            for k in K:
                for n in self.nets:
                    cont[(r, k, n)] = m.NewBoolVar(f"contact_{r}_{k}_{n}")
            for i in self.cols:
                kl, kr = 2 * i - 2, 2 * i - 1
                for n in self.nets:
                    if n in self.series:
                        m.Add(cont[(r, kr, n)] == 0)
                        m.Add(cont[(r, kl, n)] == 0)
                        continue
                    # right of gate i: contact at L_i unless shared with the contact on R_i
                    if i < M:
                        put_r = m.NewBoolVar(f"put_L_{r}_{i}_{n}")   # rn and (not shared or not narrow_r)
                        m.AddBoolOr([shared[(r, i)].Not(), narrow_r[(r, i)].Not()]).OnlyEnforceIf(put_r)
                        m.AddImplication(put_r, rn[(r, i, n)])
                        m.AddBoolOr([put_r, rn[(r, i, n)].Not(), shared[(r, i)]])
                        m.AddBoolOr([put_r, rn[(r, i, n)].Not(), narrow_r[(r, i)]])
                        m.Add(cont[(r, kr, n)] == put_r)
                    else:
                        m.Add(cont[(r, kr, n)] == rn[(r, i, n)])
                    # left of gate i: contact at R_{i-1} unless shared with the contact on L_{i-1}
                    if i > 1:
                        put_l = m.NewBoolVar(f"put_R_{r}_{i}_{n}")   # ln and (not shared or narrow_r)
                        m.AddBoolOr([shared[(r, i - 1)].Not(), narrow_r[(r, i - 1)]]).OnlyEnforceIf(put_l)
                        m.AddImplication(put_l, ln[(r, i, n)])
                        m.AddBoolOr([put_l, ln[(r, i, n)].Not(), shared[(r, i - 1)]])
                        m.AddBoolOr([put_l, ln[(r, i, n)].Not(), narrow_r[(r, i - 1)].Not()])
                        m.Add(cont[(r, kl, n)] == put_l)
                    else:
                        m.Add(cont[(r, kl, n)] == ln[(r, i, n)])

    def _shared_junctions_contacted(self) -> None:
        """shared_ct (row, junction): the junction's diffusion is shared and holds a contact."""
        m, cont = self.m, self.cont
        shared_ct = self.shared_ct = {}
        for r in self.rows:
            for j in self.J:
                v = shared_ct[(r, j)] = m.NewBoolVar(f"shared_contacted_{r}_{j}")
                lits = [cont[(r, k, n)] for k in (2 * j - 1, 2 * j) for n in self.nets]
                anyc = m.NewBoolVar(f"any_contact_{r}_{j}")
                _maxeq(m, anyc, lits)
                m.AddMultiplicationEquality(v, [anyc, self.shared[(r, j)]])

    def _mixed_gate_lengths(self) -> None:
        """Mixed gate lengths: h_i, half of how much column i's longest gate exceeds gate_l."""
        # h_i (grid units; Template.half_excess) widens every pitch beside column i, its contact
        # offsets, edge distance and its neighbours' pad-to-line distance.  An N and a P device
        # of unequal lengths may share a column: magwrite draws each gate at its own length,
        # joined by poly as wide as the shorter one.  With every gate gate_l long, h_i is the
        # constant 0 and the model is the one of a single gate length.
        m, cell, tp, cols = self.m, self.cell, self.tp, self.cols
        hx = {n: _u(tp, v) for n, v in half_excesses(cell, tp).items()}
        if any(hx.values()):
            h = self.h = {i: m.NewIntVar(0, max(hx.values()), f"half_excess_{i}") for i in cols}
            for i in cols:
                m.AddMaxEquality(h[i], [hx[d.name] * self.a[(d.name, i)] for d in cell.devices])
        else:
            self.h = {i: 0 for i in cols}

    def _gate_pitches(self) -> None:
        """Gate centres X_i (grid units) and the pitches between them from the rules."""
        m, tp, h, used, W = self.m, self.tp, self.h, self.used, self.W
        shared_ct, step, brk = self.shared_ct, self.step, self.brk
        U = lambda v: _u(tp, v)                      # noqa: E731
        X = self.X = {i: m.NewIntVar(0, W, f"X_{i}") for i in self.cols}
        m.Add(X[1] >= U(tp.edge_gate) + h[1])
        for i in self.cols:
            m.Add(X[i] + U(tp.edge_gate) + h[i] <= W).OnlyEnforceIf(used[i])
        for j in self.J:
            nxt = used[j + 1]
            hh = h[j] + h[j + 1]
            m.Add(X[j + 1] == X[j]).OnlyEnforceIf(nxt.Not())          # unused columns collapse
            m.Add(X[j + 1] - X[j] >= U(tp.pitch_uncontacted) + hh).OnlyEnforceIf(nxt)
            for r in self.rows:
                m.Add(X[j + 1] - X[j] >= U(tp.pitch_contacted) + hh).OnlyEnforceIf(shared_ct[(r, j)])
                m.Add(X[j + 1] - X[j] >= U(tp.pitch_step) + hh).OnlyEnforceIf(step[(r, j)])
                m.Add(X[j + 1] - X[j] >= U(tp.pitch_break) + hh).OnlyEnforceIf(brk[(r, j)])

    def _break_pitch_across_empty_columns(self) -> None:
        """A row's runs on both sides of empty columns keep the break pitch."""
        m, occ, X, h, cols = self.m, self.occ, self.X, self.h, self.cols
        pitch_break = _u(self.tp, self.tp.pitch_break)
        for r in self.rows:
            for i in cols:
                for k2 in cols:
                    if k2 < i + 2:
                        continue
                    gap = m.NewBoolVar(f"gap_{r}_{i}_{k2}")
                    m.AddBoolAnd([occ[(r, i)], occ[(r, k2)]] +
                                 [occ[(r, q)].Not() for q in range(i + 1, k2)]).OnlyEnforceIf(gap)
                    m.AddBoolOr([occ[(r, i)].Not(), occ[(r, k2)].Not(), gap] +
                                [occ[(r, q)] for q in range(i + 1, k2)])
                    m.Add(X[k2] - X[i] >= pitch_break + h[i] + h[k2]).OnlyEnforceIf(gap)

    def _poly_pads_clear_of_neighbours(self) -> None:
        """Poly pads: offset within pad_offset_max of the line, clear of neighbouring lines and pads."""
        m, tp, X, h = self.m, self.tp, self.X, self.h
        U = lambda v: _u(tp, v)                      # noqa: E731
        s_ = self.s = {i: m.NewIntVar(-U(tp.pad_offset_max), U(tp.pad_offset_max), f"pad_dx_{i}")
                       for i in self.cols}
        for j in self.J:
            nxt = self.used[j + 1]
            m.Add(X[j + 1] - (X[j] + s_[j]) >= U(tp.pad_to_line) + h[j + 1]).OnlyEnforceIf(nxt)
            m.Add((X[j + 1] + s_[j + 1]) - X[j] >= U(tp.pad_to_line) + h[j]).OnlyEnforceIf(nxt)
            m.Add((X[j + 1] + s_[j + 1]) - (X[j] + s_[j]) >= U(tp.pad_to_pad)).OnlyEnforceIf(nxt)

    def _poly_pads_clear_of_cell_edges(self) -> None:
        """Pads keep pad_edge_min from both cell edges (npc.2 to a neighbour's npc)."""
        m, X, s_, e = self.m, self.X, self.s, _u(self.tp, self.tp.pad_edge_min)
        m.Add(X[1] + s_[1] >= e)
        for i in self.cols:
            m.Add(X[i] + s_[i] + e <= self.W).OnlyEnforceIf(self.used[i])

    def _pins_on_pads_at_li1_tracks(self) -> None:
        """Pins: each on a poly pad of its net, at a column whose pad's li1 crosses an li1 x track."""
        # the pad's li1 lies between the column's two contact positions; the tracks are the kit's
        m, cell, tp, X, h = self.m, self.cell, self.tp, self.X, self.h
        co = _u(tp, tp.contact_off)
        self.pin_at, self.pin_t = {}, {}
        for p in cell.inputs + cell.outputs:
            if not any(d.g == p for d in cell.devices):
                raise LayoutError(f"{cell.name}: pin {p} drives no gate; this generator puts pins "
                                  f"on poly pads")
            t_ = self.pin_t[p] = m.NewIntVar(0, self.S - 1, f"pin_track_{p}")
            pa = self.pin_at[p] = {i: m.NewBoolVar(f"pin_{p}_{i}") for i in self.cols}
            m.AddExactlyOne(pa.values())
            xt = _u(tp, tp.x_track(0)) + _u(tp, tp.site) * t_
            for i in self.cols:
                m.AddImplication(pa[i], self.gnet[(i, p)])
                m.Add(xt >= X[i] - co - h[i]).OnlyEnforceIf(pa[i])
                m.Add(xt <= X[i] + co + h[i]).OnlyEnforceIf(pa[i])

    def _minimise_wire_length(self) -> None:
        """Objective: the sum over signal nets of the column span of their devices (wire length)."""
        m, cell, a, cols, M = self.m, self.cell, self.a, self.cols, self.M
        pos = {d.name: sum(i * a[(d.name, i)] for i in cols) for d in cell.devices}
        spans = []
        for n in self.sig:
            ds = [d for d in cell.devices if n in (d.g, d.s, d.d)]
            if len(ds) < 2:
                continue
            lo = m.NewIntVar(1, M, f"span_lo_{n}")
            hi = m.NewIntVar(1, M, f"span_hi_{n}")
            for d in ds:
                m.Add(lo <= pos[d.name])
                m.Add(hi >= pos[d.name])
            spans.append(hi - lo)
        self.span = sum(spans)
        self.m.Minimize(self.span)

    # ----------------------------------------------------------------------------- solve
    def block(self, pl: "Placement") -> None:
        """Exclude a found placement (device columns and orientations) and its mirror image."""
        same = [self.a[(d, i)] for d, i in pl.col.items()] + \
               [self.f[d] if v else self.f[d].Not() for d, v in pl.flipped.items()]
        self.m.AddBoolOr([v.Not() for v in same])
        n = pl.ncols
        mirror = [self.a[(d, n + 1 - i)] for d, i in pl.col.items()] + \
                 [self.f[d].Not() if v else self.f[d] for d, v in pl.flipped.items()]
        self.m.AddBoolOr([v.Not() for v in mirror])

    def solve(self) -> tuple[str, cp_model.CpSolver]:
        s = cp_model.CpSolver()
        p = s.parameters
        p.num_workers = 1
        p.random_seed = self.lim.seed
        p.max_number_of_conflicts = self.lim.max_conflicts
        p.linearization_level = self.lim.linearization_level
        st = s.Solve(self.m)
        return s.StatusName(st), s

    def extract(self, s: cp_model.CpSolver) -> "Placement":
        tp, cell = self.tp, self.cell
        val = s.Value
        ncols = sum(1 for i in self.cols if val(self.used[i]))
        col = {d.name: next(i for i in self.cols if val(self.a[(d.name, i)])) for d in cell.devices}
        flipped = {d.name: bool(val(self.f[d.name])) for d in cell.devices}
        x = {i: val(self.X[i]) * tp.grid for i in self.cols if i <= ncols}
        pad_dx = {i: val(self.s[i]) * tp.grid for i in x}
        gate_net = {}
        for (i, n), v in self.gnet.items():
            if i in x and val(v):
                gate_net[i] = n
        cl = column_l(cell, col, tp)
        node_x = {k: (x[k // 2 + 1] - tp.contact_off_at(cl[k // 2 + 1]) if k % 2 == 0
                      else x[(k + 1) // 2] + tp.contact_off_at(cl[(k + 1) // 2]))
                  for k in range(2 * ncols)}
        contacts = {}
        for (r, k, n), v in self.cont.items():
            if val(v):
                contacts[(r, k)] = n
        pins = {}
        for p, pa in self.pin_at.items():
            i = next(i for i, v in pa.items() if val(v))
            pins[p] = (i, val(self.pin_t[p]))
        return Placement(cell=cell.name, sites=self.S, width=self.S * tp.site, ncols=ncols,
                         col=col, flipped=flipped, x=x, pad_dx=pad_dx, gate_track={},
                         gate_net=gate_net, contacts=contacts, node_x=node_x, own={},
                         edges={}, m1_edges={}, vias={}, pins=pins, pin_vias={}, length=0)


def _prune(pl: Placement, cell: Cell, tp: Template) -> None:
    """Keep, per net, a spanning tree of what the solver used and drop branches that lead to
    no terminal (diffusion contacts, poly pads, the pin's access mcon)."""
    r_edges, r_m1, r_via = {}, {}, {}
    row_t = {"n": tp.n_track, "p": tp.p_track}
    nets = sorted(set(pl.edges.values()) | set(pl.m1_edges.values()) | set(pl.vias.values()))
    for n in nets:
        li_e = [e for e, m_ in pl.edges.items() if m_ == n]
        m1_e = [e for e, m_ in pl.m1_edges.items() if m_ == n]
        vs = [u for u, m_ in pl.vias.items() if m_ == n]
        pads = {((2 * i - 2, pl.gate_track[i]), (2 * i - 1, pl.gate_track[i]))
                for i, g in pl.gate_net.items() if g == n}
        term = {("li",) + u for e in pads for u in e}
        term |= {("li", k, row_t[r]) for (r, k), m_ in pl.contacts.items() if m_ == n}
        if n in pl.pin_vias:
            u = pl.pin_vias[n]
            term |= {("li",) + u, ("m1",) + u}
        graph: dict = {}
        links = [(("li",) + a, ("li",) + b, ("li", e)) for e in li_e for a, b in [e]]
        links += [(("m1",) + a, ("m1",) + b, ("m1", e)) for e in m1_e for a, b in [e]]
        links += [(("li",) + u, ("m1",) + u, ("via", u)) for u in vs]
        for a, b, tag in links:
            graph.setdefault(a, []).append((b, tag))
            graph.setdefault(b, []).append((a, tag))
        start = sorted(term)[0]
        seen, tree, queue = {start}, [], [start]
        for a in queue:
            for b, tag in sorted(graph.get(a, [])):
                if b not in seen:
                    seen.add(b)
                    tree.append((a, b, tag))
                    queue.append(b)
        missing = term - seen
        if missing:
            raise LayoutError(f"{cell.name}: net {n} leaves {sorted(missing)} unconnected")
        keep = list(tree)
        while True:
            deg: dict = {}
            for a, b, _ in keep:
                deg[a] = deg.get(a, 0) + 1
                deg[b] = deg.get(b, 0) + 1
            drop = {u for u, d in deg.items() if d == 1 and u not in term}
            if not drop:
                break
            keep = [t for t in keep if t[0] not in drop and t[1] not in drop]
        for a, b, (kind, x) in keep:
            {"li": r_edges, "m1": r_m1, "via": r_via}[kind][x] = n
        for e in pads:
            r_edges[e] = n
    own = {}
    for e, n in r_edges.items():
        own[e[0]] = own[e[1]] = n
    for u, n in r_via.items():
        own[u] = n
    for (r, k), n in pl.contacts.items():
        if n in nets:
            own[(k, row_t[r])] = n
    pl.edges, pl.m1_edges, pl.vias, pl.own = r_edges, r_m1, r_via, own
    c = Costs()
    pl.length = len(r_edges) * c.li + len(r_m1) * c.m1 + len(r_via) * c.via


def _route(cell: Cell, tp: Template, pl: Placement, lim: Limits) -> bool:
    """Route a placement: the CP-SAT router (dicelo.layout.route.route_flow) within its budgets and,
    only when it is undecided (a proof that no routing exists ends the placement there), the
    z3 router within its resource count; the routing's router is kept in the placement's
    stats ("router")."""
    g = Grid(ncols=pl.ncols, node_x=pl.node_x, contacts=pl.contacts, gate_net=pl.gate_net)
    pins = tuple(cell.inputs + cell.outputs)
    try:
        rt = route_flow(cell.name, tp, g, (cell.supply, cell.ground), pins, seed=lim.seed,
                        max_conflicts=lim.flow_conflicts, dtime=lim.flow_dtime,
                        improve_dtime=lim.flow_improve_dtime, cut_level=lim.flow_cut_level)
        router = "cp-sat"
    except NoRouting:
        return False
    except LayoutError:
        try:
            rt = route(cell.name, tp, g, (cell.supply, cell.ground), pins,
                       rlimit=lim.route_rlimit, improve_rounds=lim.improve_rounds,
                       improve_rlimit=lim.improve_rlimit)
            router = "z3"
        except LayoutError:
            return False
    pl.stats = dict(pl.stats, router=router)
    pl.gate_track = rt["gate_track"]
    pl.edges, pl.m1_edges, pl.vias, pl.pin_vias = rt["edges"], rt["m1_edges"], rt["vias"], rt["pin_vias"]
    _prune(pl, cell, tp)
    return True


def place(cell: Cell, tp: Template, spec: dict, max_sites: int | None = None) -> Placement:
    """Fewest sites at which a placement routes.  At each width from the counting bound up,
    the placement model gives its best placements (least net span first, each found one then
    excluded with its mirror image), at most [layout].candidates_per_width of them, and each is
    handed to the router; the first that routes is the cell.  The verdict at one site fewer:
    `unsat` when the placement model has no placement there (no layout can exist under the
    model's rules), otherwise `not proven` with the reason."""
    check_gate_widths(cell, tp.rules)       # before any solver runs
    lim = limits_from_spec(spec)
    lb = lower_bound_sites(cell, tp)
    hi = max_sites or lb + lim.max_extra_sites
    stats = {"placement_solves": 0, "conflicts": 0, "branches": 0, "routed": 0, "widths": {}}
    verdicts: dict[int, str] = {}
    for S in range(lb, hi + 1):
        mdl = Model(cell, tp, S, lim)
        tried, why = 0, ""
        while tried < lim.candidates_per_width:
            status, s = mdl.solve()
            stats["placement_solves"] += 1
            stats["conflicts"] += s.NumConflicts()
            stats["branches"] += s.NumBranches()
            if status == "INFEASIBLE":
                why = "INFEASIBLE" if tried == 0 else why
                break
            if status not in ("FEASIBLE", "OPTIMAL"):
                why = f"placement solver {status} (conflict budget {lim.max_conflicts} spent)"
                break
            pl = mdl.extract(s)
            tried += 1
            stats["routed"] += 1
            if _route(cell, tp, pl, lim):
                stats["widths"][str(S)] = f"{tried} placement(s) tried, routed"
                below = verdicts.get(S - 1)
                if S - 1 < lb:
                    pl.verdict_below = (f"unsat: {S - 1} sites are below the counting bound")
                elif below == "INFEASIBLE":
                    pl.verdict_below = "unsat"
                else:
                    pl.verdict_below = f"not proven: {below}"
                pl.lower_bound = lb
                stats["router"] = pl.stats.get("router")
                pl.stats = stats
                return pl
            mdl.block(pl)
            why = (f"placements exist under the placement model; none of the {tried} tried "
                   f"routed (candidate limit {lim.candidates_per_width})")
        verdicts[S] = why
        stats["widths"][str(S)] = why
    raise PlacementError(f"{cell.name}: no layout up to {hi} sites "
                         f"({'; '.join(f'{k}: {v}' for k, v in stats['widths'].items())})")
