"""Characterisation of a state-holding cell (a C-element and its kin) with ngspice.

Arcs.  Every arc the cell has, by edge, comes from its next_state (dicelo.logic.arcs_from):
an edge of input X that alone flips the output in one direction from some stable state.  A
walk (`walk`) reaches each of an arc's firing states (every stable state from which the edge
flips the output that way; c2bp_1's A fall fires from Y=1 with B=1 and with B=0) from the
all-zero start by a path of input events through stable states (breadth-first over
single-input events in input order, so the path is the shortest and the first found in that
order), nearest first, firing the arc's event from each; after the last arc of X the walk
returns to the all-zero start by the same search.  Each table entry is the greatest over the
arc's firing states (greatest_over_states), an arc written without a `when` bounding every
state it fires from.  Every event of
the walk is one event window of `[charlib] event_period_ns`.  For dicelo_hd__c2s_1 the walk of
X is the four events of the former bench: the other input rises (Y holds 0), X rises (Y
rises), the other falls (Y holds 1), X falls (Y falls).

Main bench (`characterise_many`; `characterise` for one cell): per cell and corner one ngspice
session per input position of the cell (its first input, its second, the reset cell's
RESET_B) and (input slew, load) point of the spec's [liberty] axes, plus one for leakage,
each in its own run folder, as many at once as the process has usable cores
(`session_slot`, one ngspice thread each).  One instance per session: the time step
follows ngspice's truncation-error control within [charlib] tran_max_step_ns, tran_reltol,
tran_chgtol_c and tran_trtol, and an instance sharing a session would take every other
instance's small steps.  Each session reads only the kit's FET models its netlist uses
(dicelo.ngspice.corner_header_for: the whole section took about 4 s of each session to
load; runs of 2026-12-18).  reports/sim_accuracy.md compares every Liberty entry with the
former setting (a fixed 2 ps step, every cell's instances of an input position in one
session):

* ``tran_<k>_<i><j>``: the instance at slew i and load j, with its own supply and input
  sources, driven by the walk of the cell's input k.  The input waveforms
  are linear ramps whose 20-80 % time equals the Liberty slew (the full ramp is slew / 0.6).
  The waveforms are written with `wrdata` and measured here with numpy: at every event the
  output must end at the level next_state gives (within `settle_pct`) and, where next_state
  holds it, stay on its side of `hold_threshold_frac` x VDD; at each arc's event the 50 %
  delay, the 20-80 % output transition and the energy drawn from the instance's supply over
  the window; at the middle point the charge drawn from the moving input's source at every
  event (the pin capacitances).
* ``leak``: one instance per stable state (inputs, Y) of next_state, Y chosen with
  `.nodeset` and held through ngspice's gmin stepping by `[charlib] leakage_hold_ohm` to the
  rail of the state (the instance's own supply or ground node), one DC operating point with
  the options of `[charlib] leakage_options`; leakage power is the power delivered by all of
  the instance's sources (supply and inputs).

Independent bench (`independent_bench`, further down): written separately, with PULSE
sources, its own arc derivation and walk, its own decks and sessions, and every figure
measured by ngspice `meas` in the control block; its stimulus and measurement (supply, input
ramps, delay and slew thresholds, slew derate, units, the axes' points) come from the header
and axes of the Liberty file it judges (dicelo.char.libframe), never from Bench or the main
bench's measurement, so that a wrong ramp, threshold or measurement in the main bench shows
as disagreement.  It checks the Liberty's arc set and every entry of its tables
(`compare_independent`, `independent_check`: the committed Liberty and, in the build, the one
the build characterised) and the report's figures
(dicelo.char.compare_ref.compare_independent_figures).

All figures are kept in SI units (s, F, W, J); dicelo.char.liberty converts to Liberty units.
"""
from __future__ import annotations

import fcntl
import hashlib
import itertools
import json
import os
import re
import time
from collections import deque
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import ROOT, paths
from .libframe import Frame, FrameError, read_frame
from .liberty import TABLES as TIME_TABLES, internal_energy, units, within
from ..logic import EDGES, Arc, next_state_from, settle, spec_arcs
from ..logic import stable_states as logic_stable_states
from ..ngspice import corner_header_for, simulate
from ..spec import Cell, load_cell, load_spec
from ..tools import ContextPool, ToolError, require_file


class CharError(ToolError):
    """A characterisation postcondition failed (wrong state, no crossing, bad netlist)."""


# --------------------------------------------------------------------------- the device


@dataclass(frozen=True)
class Dut:
    """A one-output state-holding cell as the benches see it: its inputs, its output and its
    next_state (a Verilog-style expression in the inputs and the output, as in a cell
    definition).  `feedback` lists input ports tied to the output node (the kit's maj3 with X
    fed back to C). Every port of the subcircuit must be one of the named ones."""
    subckt: str
    netlist: Path
    inputs: tuple[str, ...] = ("A", "B")
    output: str = "Y"
    supply: str = "VPWR"
    ground: str = "VGND"
    nwell: str = "VPB"
    pwell: str = "VNB"
    feedback: tuple[str, ...] = ()
    substrate: tuple[str, ...] = ("VSUBS",)   # Magic's substrate node, when it is a port
    next_state: str = ""


def as_dut(cell: Cell | Dut | str, netlist: Path | str | None = None) -> Dut:
    """A Dut from a Cell, a Dut (netlist replaced when given) or a cell name like
    'dicelo_hd__c2s_1'."""
    if isinstance(cell, Dut):
        return cell if netlist is None else Dut(**{**cell.__dict__, "netlist": Path(netlist)})
    if isinstance(cell, str):
        cell = cell_by_name(cell)
    if len(cell.outputs) != 1 or not cell.inputs:
        raise CharError(f"{cell.name}: the benches handle one output and at least one input")
    return Dut(subckt=cell.name, netlist=Path(netlist) if netlist else cell.schematic,
               inputs=tuple(cell.inputs), output=cell.outputs[0],
               supply=cell.supply, ground=cell.ground, nwell=cell.nwell, pwell=cell.pwell,
               next_state=cell.next_state)


def cell_by_name(name: str, spec: dict | None = None) -> Cell:
    """The Cell for a name like 'dicelo_hd__c2s_1' (function c2s, drive 1)."""
    m = re.fullmatch(r".+__([A-Za-z0-9]+)_(\d+)", name)
    if not m:
        raise CharError(f"cannot read a function and drive from cell name {name!r}")
    cell = load_cell(m.group(1), int(m.group(2)), spec)
    if cell.name != name:
        raise CharError(f"cell {name!r} is not defined (found {cell.name})")
    return cell


def subckt_ports(netlist: Path, subckt: str) -> list[str]:
    """Port order of `.subckt <subckt>` in a SPICE file (continuation lines joined)."""
    text = require_file(netlist, "netlist").read_text()
    lines: list[str] = []
    for ln in text.splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:]
        else:
            lines.append(ln)
    for ln in lines:
        tok = ln.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1].lower() == subckt.lower():
            return [t for t in tok[2:] if "=" not in t]
    raise CharError(f"no .subckt {subckt} in {netlist}")


def instance(dut: Dut, ports: list[str], name: str, ins: list[str] | tuple[str, ...], y: str,
             vdd: str, gnd: str = "0") -> str:
    """One instance line, ports in the netlist's order; `ins` the nodes of dut.inputs."""
    if len(ins) != len(dut.inputs):
        raise CharError(f"{dut.subckt}: {len(ins)} input nodes for inputs {dut.inputs}")
    role = dict(zip(dut.inputs, ins))
    role.update({dut.output: y, dut.supply: vdd, dut.nwell: vdd, dut.ground: gnd,
                 dut.pwell: gnd})
    for f in dut.feedback:
        role[f] = y
    upper = {k.upper(): v for k, v in role.items()}
    optional = {s.upper(): gnd for s in dut.substrate}
    nodes = []
    for p in ports:
        node = upper.get(p.upper(), optional.get(p.upper()))
        if node is None:
            raise CharError(f"{dut.subckt}: port {p} of {dut.netlist} has no bench connection")
        nodes.append(node)
    missing = set(upper) - {p.upper() for p in ports}
    if missing:
        raise CharError(f"{dut.subckt}: ports {sorted(missing)} missing from {dut.netlist}")
    return f"X{name} {' '.join(nodes)} {dut.subckt}"


# --------------------------------------------------------------------------- arcs and walks


def next_state_of(dut: Dut):
    """f(inputs, y) -> next output (0/1) from dut.next_state (dicelo.logic.next_state_from);
    x anywhere is an error."""
    if not dut.next_state:
        raise CharError(f"{dut.subckt}: no next_state for the benches' arcs")
    return next_state_from(dut.inputs, dut.output, dut.next_state, dut.subckt)


def dut_arcs(dut: Dut, spec: dict | None = None) -> list[Arc]:
    """The arcs of the device by edge (dicelo.logic.spec_arcs), with the spec's [liberty]
    clear_pins and preset_pins among its inputs."""
    return spec_arcs(dut.inputs, next_state_of(dut), dut.subckt, spec)


@dataclass(frozen=True)
class Event:
    """One input event of a walk: input dut.inputs[pin] makes edge `edge`; the output goes
    from y_before to y_after (next_state settled); `arc` is the arc it fires (measured), None
    for an event of a path; `state` the firing state of an arc's event (the inputs and the
    output before it, state_label), "" for an event of a path."""
    pin: int
    edge: str
    y_before: int
    y_after: int
    arc: Arc | None = None
    state: str = ""


def state_label(names: tuple[str, ...] | list[str], state: tuple[int, ...]) -> str:
    """A stable state (input values..., output) as a Liberty `when`-style string over the
    inputs and the output, e.g. 'A&!B&Y' (the label of a firing state in the results)."""
    if len(state) != len(names):
        raise CharError(f"state {state} for {tuple(names)}")
    return "&".join(n if s else f"!{n}" for n, s in zip(names, state))


def start_state(dut: Dut) -> tuple[tuple[int, ...], int]:
    """The all-zero start: every input 0 and the output next_state fixes there (both held
    values must settle to it, else the start is not defined by the inputs)."""
    f = next_state_of(dut)
    zero = (0,) * len(dut.inputs)
    y = {settle(f, zero, 0), settle(f, zero, 1)}
    if len(y) != 1:
        raise CharError(f"{dut.subckt}: every input 0 does not fix {dut.output}")
    return zero, y.pop()


def _step(f, state, k):
    ins, y = state
    ins2 = ins[:k] + (1 - ins[k],) + ins[k + 1:]
    return ins2, settle(f, ins2, y)


def _path(f, n: int, start, goal) -> list[tuple]:
    """Shortest list of states after `start` up to a state for which goal(state) holds,
    breadth first over single-input events in input order."""
    if goal(start):
        return []
    prev = {start: None}
    q = deque([start])
    while q:
        s = q.popleft()
        for k in range(n):
            s2 = _step(f, s, k)
            if s2 in prev:
                continue
            prev[s2] = s
            if goal(s2):
                out = [s2]
                while prev[out[-1]] != start:
                    out.append(prev[out[-1]])
                return out[::-1]
            q.append(s2)
    raise CharError("no path of input events reaches the state sought")


def walk(dut: Dut, pin: int, spec: dict | None = None) -> list[Event]:
    """The events of the main bench's session for input dut.inputs[pin]: from the all-zero
    start, for each arc of that pin in arc order (output rise, then fall), every firing state
    of the arc (each stable state from which the arc's edge flips the output that way): the
    shortest path to the nearest firing state not yet fired from (breadth first, inputs in
    order), then the arc's edge, until none is left; last, the shortest path back to the
    start.  An arc without a `when` must bound every state it fires from (c2bp_1's A fall
    fires from Y=1 with B=1 and with B=0), so each is measured and the tables take the
    greatest (greatest_over_states)."""
    f = next_state_of(dut)
    n = len(dut.inputs)
    names = tuple(dut.inputs) + (dut.output,)
    arcs = [a for a in dut_arcs(dut, spec) if a.pin == dut.inputs[pin]]
    if not arcs:
        raise CharError(f"{dut.subckt}: input {dut.inputs[pin]} has no arc")
    start = start_state(dut)
    cur, events = start, []

    def add(s_from, s_to, arc=None):
        k = next(i for i in range(n) if s_from[0][i] != s_to[0][i])
        events.append(Event(k, "rise" if s_to[0][k] else "fall", s_from[1], s_to[1], arc,
                            state_label(names, s_from[0] + (s_from[1],)) if arc else ""))

    for a in arcs:
        pre = 0 if a.in_edge == "rise" else 1

        def fires(s, a=a, pre=pre):
            if s[0][pin] != pre:
                return False
            y2 = _step(f, s, pin)[1]
            return y2 != s[1] and (y2 == 1) == (a.out_edge == "rise")
        firing = [s for s in ((ins, y) for ins, y in logic_stable_states(n, f)) if fires(s)]
        if not firing:
            raise CharError(f"{dut.subckt}: no state fires {a.pin} {a.in_edge}")
        done: set = set()
        while len(done) < len(firing):
            for s in _path(f, n, cur, lambda s, done=done: fires(s) and s not in done):
                add(cur, s)
                cur = s
            done.add(cur)
            nxt = _step(f, cur, pin)
            add(cur, nxt, a)
            cur = nxt
    for s in _path(f, n, cur, lambda s: s == start):
        add(cur, s)
        cur = s
    return events


# --------------------------------------------------------------------------- sessions

def usable_cores() -> int:
    """Cores this process may run on (its CPU affinity)."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except (AttributeError, OSError):
        return max(1, os.cpu_count() or 1)


@contextmanager
def session_slot(slots: int | None = None, slot_dir: Path | None = None):
    """Hold one of `slots` lock files (build/.charlib_slots; default: one per usable core)
    while an ngspice session runs (one thread each), so parallel test workers, threads and
    both corners share the usable cores without running more sessions than cores."""
    slots = slots or usable_cores()
    d = Path(slot_dir) if slot_dir else paths.BUILD / ".charlib_slots"
    d.mkdir(parents=True, exist_ok=True)
    while True:
        for k in range(slots):
            f = open(d / f"slot{k}", "w")
            try:
                fcntl.flock(f, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                f.close()
                continue
            try:
                yield k
            finally:
                fcntl.flock(f, fcntl.LOCK_UN)
                f.close()
            return
        time.sleep(0.05)


def _simulate(deck: str, run_dir: Path, name: str, vectors: list[str] | None = None):
    timeout = float(load_spec()["charlib"]["ngspice_timeout_s"])
    with session_slot():
        return simulate(deck, Path(run_dir), name=name, vectors=vectors, timeout=timeout)


def _workers(jobs: int | None, n_tasks: int) -> int:
    """Threads for n_tasks sessions: `jobs` when given, else the usable cores (the session
    slots bound the sessions running at once across threads and processes)."""
    return max(1, min(n_tasks, jobs or usable_cores()))


def _run_tasks(tasks: dict, jobs: int | None) -> dict:
    """Run the callables of `tasks` on _workers threads; their results by key (the first
    exception is raised after every task has ended)."""
    with ContextPool(max_workers=_workers(jobs, len(tasks))) as ex:
        fut = {k: ex.submit(f) for k, f in tasks.items()}
        return {k: f.result() for k, f in fut.items()}


# --------------------------------------------------------------------------- settings


@dataclass(frozen=True)
class Bench:
    corner: str
    vdd: float
    temp_c: float
    slews: tuple[float, ...]      # s, Liberty (lower..upper threshold) input transition
    loads: tuple[float, ...]      # F
    lower: float                  # slew thresholds as fractions of the swing
    upper: float
    delay_th: float
    period: float                 # s between input events
    t0: float                     # s, first event
    max_step: float               # s, transient maximum step
    settle: float                 # fraction of vdd
    hold: float                   # fraction of vdd a held output must not cross
    leak_options: str
    hold_ohm: float = 1e4         # leakage benches: Y to the rail of its state ([charlib])
    reltol: float = 1e-3          # transients: ngspice reltol, chgtol and trtol ([charlib] tran_*)
    chgtol: float = 1e-14
    trtol: float = 7.0

    def tran_lines(self, stop: float) -> tuple[str, str]:
        """The .option line and the control block's tran command of a transient to `stop`."""
        return (f".option reltol={_fmt(self.reltol)} chgtol={_fmt(self.chgtol)} "
                f"trtol={_fmt(self.trtol)}",
                f"tran {_fmt(self.max_step)} {_fmt(stop)} 0 {_fmt(self.max_step)}")

    def ramp(self, slew: float) -> float:
        """Full 0-100 % duration of a linear ramp whose lower-upper time is `slew`."""
        return slew / (self.upper - self.lower)

    @property
    def mid(self) -> tuple[int, int]:
        return len(self.slews) // 2, len(self.loads) // 2


def bench_settings(corner: str, spec: dict | None = None) -> Bench:
    spec = spec or load_spec()
    if corner not in spec["corners"]:
        raise CharError(f"corner {corner!r} is not in spec [corners]")
    c, lib, ch = spec["corners"][corner], spec["liberty"], spec["charlib"]
    t_unit = time_unit_s(lib["time_unit"])
    return Bench(corner=corner, vdd=float(c["vdd"]), temp_c=float(c["temp_c"]),
                 slews=tuple(float(s) * t_unit for s in lib["index_1_slew_ns"]),
                 loads=tuple(float(x) * 1e-12 for x in lib["index_2_load_pf"]),
                 lower=lib["slew_lower_pct"] / 100, upper=lib["slew_upper_pct"] / 100,
                 delay_th=lib["delay_threshold_pct"] / 100,
                 period=ch["event_period_ns"] * 1e-9, t0=ch["first_event_ns"] * 1e-9,
                 max_step=ch["tran_max_step_ns"] * 1e-9, settle=ch["settle_pct"] / 100,
                 hold=float(ch["hold_threshold_frac"]), leak_options=ch["leakage_options"],
                 hold_ohm=float(ch["leakage_hold_ohm"]), reltol=float(ch["tran_reltol"]),
                 chgtol=float(ch["tran_chgtol_c"]), trtol=float(ch["tran_trtol"]))


def all_points(b: Bench) -> list[tuple[int, int]]:
    """Every (slew index, load index) of the axes, slew by slew."""
    return [(i, j) for i in range(len(b.slews)) for j in range(len(b.loads))]


def time_unit_s(unit: str) -> float:
    m = re.fullmatch(r"\s*(\d+(?:\.\d*)?)\s*(ns|ps|us)\s*", unit)
    if not m:
        raise CharError(f"unsupported time unit {unit!r}")
    return float(m.group(1)) * {"ps": 1e-12, "ns": 1e-9, "us": 1e-6}[m.group(2)]


def _fmt(x: float) -> str:
    return f"{x:.6g}"


# --------------------------------------------------------------------------- main bench


def _pwl(points: list[tuple[float, float]]) -> str:
    return "PWL(" + " ".join(f"{_fmt(t)} {_fmt(v)}" for t, v in points) + ")"


def _input_pwl(b: Bench, ramp: float, events: list[Event], k: int, stop: float) -> str:
    """PWL of input k: 0 from the start, a ramp of `ramp` at each of its events."""
    v, lvl, pts = b.vdd, 0.0, [(0.0, 0.0)]
    for m, e in enumerate(events):
        if e.pin != k:
            continue
        t = b.t0 + m * b.period
        new = v if e.edge == "rise" else 0.0
        pts += [(t, lvl), (t + ramp, new)]
        lvl = new
    return _pwl(pts + [(stop, lvl)])


def _node(k: int, tag: str) -> str:
    return f"i{k}_{tag}"


def tran_deck(dut: Dut, b: Bench, events: list[Event], title: str = "",
              prefix: str = "") -> tuple[str, list[str]]:
    """Deck and wrdata vector list of one session of one device: every (slew, load) point
    driven by `events` (walk())."""
    return tran_deck_many([(prefix, dut, events)], b, title)


def tran_deck_many(members: list[tuple[str, Dut, list[Event]]], b: Bench,
                   title: str = "", points: list[tuple[int, int]] | None = None
                   ) -> tuple[str, list[str]]:
    """Deck and wrdata vector list of one session holding, for each (prefix, device, events),
    an instance per (slew index, load index) of `points` (default: every point of the axes)
    driven by the events; instance tags are <prefix><slew index><load index>.  The transient
    runs to the end of the longest walk."""
    points = all_points(b) if points is None else points
    stop = b.t0 + max(len(ev) for _, _, ev in members) * b.period
    names = " ".join(d.subckt for _, d, _ in members)
    nls = list(dict.fromkeys(str(Path(d.netlist).resolve()) for _, d, _ in members))
    opt, tran = b.tran_lines(stop)
    lines = [f"* dicelo.char.charlib main bench: {names} {title}, corner {b.corner}",
             corner_header_for(b.corner, [Path(n) for n in nls]).rstrip()]
    lines += [f".include {nl}" for nl in nls] + [opt]
    vectors = []
    for prefix, dut, events in members:
        ports = subckt_ports(dut.netlist, dut.subckt)
        n = len(dut.inputs)
        for i, j in points:
            slew, load = b.slews[i], b.loads[j]
            tag = f"{prefix}{i}{j}"
            r = b.ramp(slew)
            lines.append(f"Vp{tag} p{tag} 0 {_fmt(b.vdd)}")
            for k in range(n):
                lines.append(f"V{_node(k, tag)} {_node(k, tag)} 0 "
                             f"{_input_pwl(b, r, events, k, stop)}")
            lines += [instance(dut, ports, tag, [_node(k, tag) for k in range(n)], f"y{tag}",
                               f"p{tag}"),
                      f"Cl{tag} y{tag} 0 {_fmt(load)}"]
            vectors += ([f"v({_node(k, tag)})" for k in range(n)]
                        + [f"v(y{tag})", f"i(vp{tag})"]
                        + [f"i(v{_node(k, tag)})" for k in range(n)])
    lines += [".control",
              tran,
              "wrdata tran.data " + " ".join(vectors),
              ".endc", ".end", ""]
    return "\n".join(lines), vectors


def crossing(t: np.ndarray, v: np.ndarray, level: float, rising: bool, t_from: float,
             t_to: float) -> float:
    """First time in [t_from, t_to) at which v crosses `level` in the given direction.  The
    samples k, k+1 that bracket it are found first; the time is the root between them of
    the cubic through the two samples on each side (k-1 .. k+2, distinct times), and the
    straight line between k and k+1 where fewer samples surround them or that cubic crosses
    `level` more than once between them.  The transient's steps follow its accuracy
    ([charlib] tran_*) and reach 5 to 20 ps on a slow output edge: on the same waveforms
    (one instance per session, reltol 1e-5, chgtol 1e-18 C, trtol 7; runs of 2026-12-18 on
    commit 7ae667f plus these benches) the straight line put c2w_1's fall_transition at the
    largest load 0.85 ps (1.46 of a quarter of its independent limit) from the fixed 2 ps
    run, and the cubic kept every delay and transition entry within 0.44 of that quarter."""
    sel = np.nonzero((t >= t_from) & (t < t_to))[0]
    if len(sel) < 2:
        raise CharError(f"no samples between {t_from:g} and {t_to:g} s")
    s = sel[:-1]
    if rising:
        hit = s[(v[s] < level) & (v[s + 1] >= level)]
    else:
        hit = s[(v[s] > level) & (v[s + 1] <= level)]
    if len(hit) == 0:
        raise CharError(f"no {'rising' if rising else 'falling'} crossing of {level:g} V "
                        f"between {t_from:g} and {t_to:g} s")
    k = int(hit[0])
    line = float(t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))
    h = t[k + 1] - t[k]
    if not h > 0:
        return line
    before, after = [k], [k + 1]
    for i in range(k - 1, -1, -1):
        if t[i] < t[before[-1]]:
            before.append(i)
            break
    for i in range(k + 2, len(t)):
        if t[i] > t[after[-1]]:
            after.append(i)
            break
    if len(before) < 2 or len(after) < 2:
        return line
    idx = before[::-1] + after
    x = (t[idx] - t[k]) / h
    roots = np.roots(np.polyfit(x, v[idx] - level, 3))
    inside = [z.real for z in roots if abs(z.imag) < 1e-9 and 0.0 <= z.real <= 1.0]
    if len(inside) != 1:
        return line
    return float(t[k] + inside[0] * h)


def integrate(t: np.ndarray, y: np.ndarray, t_from: float, t_to: float) -> float:
    """Trapezoid integral of y over [t_from, t_to], the end points interpolated."""
    inner = (t > t_from) & (t < t_to)
    tt = np.concatenate(([t_from], t[inner], [t_to]))
    yy = np.concatenate(([np.interp(t_from, t, y)], y[inner], [np.interp(t_to, t, y)]))
    return float(np.sum((tt[1:] - tt[:-1]) * (yy[1:] + yy[:-1]) / 2))


def _check_level(t, y, at: float, high: bool, b: Bench, what: str) -> None:
    v = float(np.interp(at, t, y))
    target = b.vdd if high else 0.0
    if abs(v - target) > b.settle * b.vdd:
        raise CharError(f"{what}: output {v:.4g} V at {at:.4g} s, expected {target:g} V "
                        f"within {b.settle * 100:g} %")


def _check_hold(t, y, t_from: float, t_to: float, high: bool, b: Bench, what: str) -> None:
    """A held output must stay on its side of [charlib] hold_threshold_frac x VDD."""
    sel = (t >= t_from) & (t <= t_to)
    level = b.hold * b.vdd
    bad = (y[sel] < level) if high else (y[sel] > level)
    if bad.any():
        raise CharError(f"{what}: output left its held level between {t_from:g} and {t_to:g} s")


def measure_session(w: dict[str, np.ndarray], b: Bench, events: list[Event], n_inputs: int,
                    pins: tuple[str, ...] | None = None, prefix: str = "",
                    points: list[tuple[int, int]] | None = None) -> dict:
    """Tables of the arcs `events` fire, each firing state apart, and the input charges at
    the middle point, from the waveforms of tran_deck_many at `points` (default: every point
    of the axes).  Returns {"states": {pin: {table: {firing state: [slew][load], None at a
    point not in `points`}}}, "tables": {pin: {table: the greatest over the firing states,
    entry by entry (greatest_over_states)}}, "charges": [{"pin", "edge", "switching", "q"},
    one per event at the middle point, when it is one of `points`]}."""
    points = all_points(b) if points is None else points
    pins = pins or tuple(f"in{k}" for k in range(n_inputs))
    t = w["x"]
    ev = [b.t0 + m * b.period for m in range(len(events))]
    end = b.t0 + len(events) * b.period
    win = [(ev[m], ev[m + 1] if m + 1 < len(ev) else end) for m in range(len(ev))]
    n1, n2 = len(b.slews), len(b.loads)
    tab: dict[str, dict[str, dict[str, np.ndarray]]] = {}
    for e in events:
        if e.arc is not None:
            d = tab.setdefault(e.arc.pin, {})
            oe = e.arc.out_edge
            for name in (f"cell_{oe}", f"{oe}_transition", f"energy_{oe}"):
                if e.state in d.setdefault(name, {}):
                    raise CharError(f"the walk fires {e.arc.pin} {oe} twice from {e.state!r}")
                d[name][e.state] = np.full((n1, n2), np.nan)
    lo, hi, mid = b.lower * b.vdd, b.upper * b.vdd, b.delay_th * b.vdd
    charges = []
    for i, j in points:
        k = f"{prefix}{i}{j}"
        y = w[f"v(y{k})"]
        p = -b.vdd * w[f"i(vp{k})"]
        what = f"instance {k} (slew {b.slews[i]:g} s, load {b.loads[j]:g} F)"
        if events:
            _check_level(t, y, ev[0], events[0].y_before == 1, b, what + " at the start")
        for m, e in enumerate(events):
            wm = f"{what} event {m + 1} ({pins[e.pin]} {e.edge})"
            if e.y_before == e.y_after:
                _check_hold(t, y, *win[m], e.y_before == 1, b, wm)
            _check_level(t, y, win[m][1], e.y_after == 1, b, wm)
            if e.arc is not None:
                x = w[f"v({_node(e.pin, k)})"]
                oe, rising = e.arc.out_edge, e.arc.out_edge == "rise"
                d = {name: tab[e.arc.pin][name][e.state]
                     for name in (f"cell_{oe}", f"{oe}_transition", f"energy_{oe}")}
                t_in = crossing(t, x, mid, e.edge == "rise", *win[m])
                d[f"cell_{oe}"][i, j] = crossing(t, y, mid, rising, *win[m]) - t_in
                if rising:
                    d["rise_transition"][i, j] = (crossing(t, y, hi, True, *win[m])
                                                  - crossing(t, y, lo, True, *win[m]))
                else:
                    d["fall_transition"][i, j] = (crossing(t, y, lo, False, *win[m])
                                                  - crossing(t, y, hi, False, *win[m]))
                d[f"energy_{oe}"][i, j] = integrate(t, p, *win[m])
            if (i, j) == b.mid:
                q = integrate(t, w[f"i(v{_node(e.pin, k)})"], *win[m]) / b.vdd
                charges.append({"pin": pins[e.pin], "edge": e.edge,
                                "switching": e.y_before != e.y_after,
                                "q": -q if e.edge == "rise" else q})
    for pin, d in tab.items():
        for name in ("rise_transition", "fall_transition"):
            for st, v in d.get(name, {}).items():
                if (v <= 0).any():
                    raise CharError(f"{pin}: non-positive {name} from {st} in {v}")
    for c in charges:
        if not c["q"] > 0:
            raise CharError(f"non-positive input charge of {c['pin']} {c['edge']}: {c['q']:g} C")
    states = {p: {k: {st: [[None if np.isnan(x) else float(x) for x in row] for row in v]
                      for st, v in by_state.items()} for k, by_state in d.items()}
              for p, d in tab.items()}
    return {"states": states, "tables": tables_from_states(states), "charges": charges}


def greatest_over_states(by_state: dict[str, list[list]]) -> list[list]:
    """One [slew][load] table from the tables of an arc's firing states: each entry the
    greatest over the states (greatest), so that an arc written without a `when` bounds every
    state it fires from; an entry that one state lacks (None) is None."""
    if not by_state:
        raise CharError("no firing state to take the greatest over")
    tabs = list(by_state.values())
    shape = [len(r) for r in tabs[0]]
    if any([len(r) for r in t] != shape for t in tabs):
        raise CharError(f"the firing states' tables differ in shape: {sorted(by_state)}")
    return [[None if any(t[i][j] is None for t in tabs) else greatest([t[i][j] for t in tabs])
             for j in range(n)] for i, n in enumerate(shape)]


def tables_from_states(states: dict[str, dict[str, dict[str, list[list]]]]) -> dict:
    """{pin: {table: greatest_over_states of its firing states' tables}}."""
    return {p: {k: greatest_over_states(by_state) for k, by_state in d.items()}
            for p, d in states.items()}


def run_session(duts: list[Dut], b: Bench, k: int, run_dir: Path,
                spec: dict | None = None,
                points: list[tuple[int, int]] | None = None) -> dict[int, dict]:
    """Session of the walk of input k of every device that has one, at `points` (default:
    every point of the axes): device index -> its measure_session result; instance prefix
    c<device index>_."""
    members = [(f"c{ci}_", d, walk(d, k, spec)) for ci, d in enumerate(duts) if k < len(d.inputs)]
    deck, vectors = tran_deck_many(members, b, f"walks of input {k + 1}", points)
    w = _simulate(deck, run_dir, "tran", vectors)
    return {int(pre[1:-1]): measure_session(w, b, ev, len(d.inputs), d.inputs, pre, points)
            for pre, d, ev in members}


def merge_points(parts: list[dict], b: Bench, what: str) -> dict:
    """One measure_session-shaped result from sessions of single points: each table entry of
    each firing state from the one session that measured it, the tables the greatest over
    the states (tables_from_states), the charges of all; an entry measured twice or by none
    is an error."""
    states: dict[str, dict[str, dict[str, list]]] = {}
    charges: list[dict] = []
    for part in parts:
        charges += part["charges"]
        for pin, d in part["states"].items():
            for name, by_state in d.items():
                for st, t in by_state.items():
                    dst = states.setdefault(pin, {}).setdefault(name, {}).setdefault(
                        st, [[None] * len(b.loads) for _ in b.slews])
                    for i, row in enumerate(t):
                        for j, x in enumerate(row):
                            if x is None:
                                continue
                            if dst[i][j] is not None:
                                raise CharError(f"{what}: {pin} {name}[{i}][{j}] from {st} "
                                                "measured twice")
                            dst[i][j] = x
    for pin, d in states.items():
        for name, by_state in d.items():
            for st, t in by_state.items():
                if any(x is None for row in t for x in row):
                    raise CharError(f"{what}: {pin} {name} from {st} lacks entries: {t}")
    return {"states": states, "tables": tables_from_states(states), "charges": charges}


# --------------------------------------------------------------------------- leakage


def stable_states(dut: Dut) -> list[tuple[int, ...]]:
    """(input values..., output) states next_state keeps (the statetable's rows with both
    held values), inputs in binary order."""
    return [ins + (y,) for ins, y in logic_stable_states(len(dut.inputs), next_state_of(dut))]


def when_string(dut: Dut, state: tuple[int, ...]) -> str:
    return state_label(tuple(dut.inputs) + (dut.output,), state)


def leak_deck(duts: list[Dut] | Dut, b: Bench) -> tuple[str, list[str]]:
    """Deck and wrdata vectors of the leakage session: an instance per stable state of each
    device (tag c<device index>_<state index>)."""
    duts = [duts] if isinstance(duts, Dut) else duts
    nls = list(dict.fromkeys(str(Path(d.netlist).resolve()) for d in duts))
    lines = [f"* dicelo.char.charlib leakage bench: {' '.join(d.subckt for d in duts)}, corner {b.corner}",
             corner_header_for(b.corner, [Path(n) for n in nls]).rstrip()]
    lines += [f".include {nl}" for nl in nls]
    lines.append(f".option {b.leak_options}")
    vectors = []
    for ci, dut in enumerate(duts):
        ports = subckt_ports(dut.netlist, dut.subckt)
        n = len(dut.inputs)
        for s, st in enumerate(stable_states(dut)):
            k = f"c{ci}_{s}"
            lines.append(f"Vp{k} p{k} 0 {_fmt(b.vdd)}")
            for m in range(n):
                lines.append(f"V{_node(m, k)} {_node(m, k)} 0 {_fmt(st[m] * b.vdd)}")
            lines += [instance(dut, ports, k, [_node(m, k) for m in range(n)], f"y{k}", f"p{k}"),
                      f".nodeset v(y{k})={_fmt(st[-1] * b.vdd)}",
                      f"Rh{k} y{k} {f'p{k}' if st[-1] else '0'} {_fmt(b.hold_ohm)}"]
            vectors += [f"v(y{k})", f"i(vp{k})"] + [f"i(v{_node(m, k)})" for m in range(n)]
    lines += [".control", "op", "wrdata leak.data " + " ".join(vectors), ".endc", ".end", ""]
    return "\n".join(lines), vectors


def measure_leakage(w: dict[str, np.ndarray], dut: Dut, b: Bench, ci: int = 0) -> dict:
    states = {}
    for s, st in enumerate(stable_states(dut)):
        k = f"c{ci}_{s}"
        vy = float(w[f"v(y{k})"][0])
        if abs(vy - st[-1] * b.vdd) > b.settle * b.vdd:
            raise CharError(f"{dut.subckt} leakage state {when_string(dut, st)}: output at {vy:.4g} V")
        p = -(b.vdd * w[f"i(vp{k})"][0]
              + sum(st[m] * b.vdd * w[f"i(v{_node(m, k)})"][0] for m in range(len(dut.inputs))))
        if not p > 0:
            raise CharError(f"{dut.subckt} leakage state {when_string(dut, st)}: power {p:g} W")
        states[when_string(dut, st)] = float(p)
    return {"states": states, "cell": mean_leakage(states)}


def mean_leakage(states: dict[str, float]) -> float:
    """cell_leakage_power: the mean over the stable states, each weighted equally (as the
    kit's Liberty does over its input states)."""
    if not states:
        raise CharError("no leakage states")
    return float(sum(states.values()) / len(states))


def run_leakage(duts: list[Dut] | Dut, b: Bench, run_dir: Path) -> list[dict]:
    duts = [duts] if isinstance(duts, Dut) else duts
    deck, vectors = leak_deck(duts, b)
    w = _simulate(deck, run_dir, "leak", vectors)
    return [measure_leakage(w, d, b, ci) for ci, d in enumerate(duts)]


# --------------------------------------------------------------------------- results


def pin_caps(charges: list[dict], inputs: tuple[str, ...] | list[str]) -> dict[str, dict]:
    """Input capacitance per pin at the middle slew and load: the charge drawn from the
    pin's source over an event window divided by the swing, over every event of that pin in
    every session, the events where the output switches ("switching") and those where it holds
    ("holding") kept apart.  rise_ and fall_capacitance are the greatest of them (the heavier
    load on the driver); capacitance is the mean of rise and fall, as the kit's Liberty has
    it.  A pin without a rise or a fall event is an error."""
    out = {}
    for pin in inputs:
        d = {}
        for e in EDGES:
            for kind, sw in (("switching", True), ("holding", False)):
                qs = [c["q"] for c in charges if c["pin"] == pin and c["edge"] == e
                      and c["switching"] == sw]
                if qs:
                    d[f"{e}_{kind}"] = greatest(qs)
        edge_caps = {}
        for e in EDGES:
            qs = [v for k, v in d.items() if k.startswith(f"{e}_")]
            if not qs:
                raise CharError(f"{pin}: no {e} event in the walks")
            edge_caps[e] = greatest(qs)
        out[pin] = {"rise_capacitance": edge_caps["rise"], "fall_capacitance": edge_caps["fall"],
                    "capacitance": (edge_caps["rise"] + edge_caps["fall"]) / 2, "detail": d}
    return out


def greatest(xs: list[float]) -> float:
    if not xs:
        raise CharError("no values")
    return float(max(xs))


def arc_record(a: Arc) -> list[str]:
    return [a.pin, a.in_edge, a.out_edge, a.timing_type, a.timing_sense]


def characterise(cell: Cell | Dut | str, netlist: Path | str | None, corner: str,
                 run_dir: Path | str, spec: dict | None = None, jobs: int | None = None) -> dict:
    """Characterise one cell from `netlist` at `corner` (characterise_many of that cell alone,
    its sessions in run_dir); writes run_dir/result.json with the result and its key (see
    characterise_cached)."""
    return characterise_many([as_dut(cell, netlist)], corner, run_dir, spec, jobs,
                             [Path(run_dir)])[0]


def characterise_many(duts: list[Dut], corner: str, run_dir: Path | str,
                      spec: dict | None = None, jobs: int | None = None,
                      result_dirs: list[Path] | None = None) -> list[dict]:
    """Characterise every device of `duts` at `corner`, each device in sessions of its own:
    run_dir/<device>/tran_<k>_<i><j> holds the instance of the walk of its input k at slew i
    and load j, run_dir/<device>/leak its stable states.  The sessions run on up to
    `jobs` threads (default: the usable cores), each session holding a slot of
    session_slot() while ngspice runs, so that no more sessions than usable cores run at
    once across threads and processes (each with one ngspice thread; the kit's models are
    cut to the devices used, dicelo.ngspice.corner_header_for, so a session's start is no
    longer most of its cost).  result_dirs[i], when given, receives result.json of device i
    (its result and key, see characterise_cached).

    Returns, per device, {"cell", "corner", "netlist", "vdd", "temp_c", "output",
    "index_1_s", "index_2_f", "arc_list": [[pin, input edge, output edge, timing_type,
    timing_sense], ...], "arcs": {pin: {the tables of its arcs' output edges: cell_rise,
    rise_transition and energy_rise for an output rise, cell_fall, fall_transition and
    energy_fall for a fall; each entry the greatest over the arc's firing states}},
    "arc_states": {pin: {table: {firing state (state_label): its table}}}, "pins": {pin:
    {capacitance, rise_capacitance,
    fall_capacitance, detail}}, "leakage": {"states": {when: W}, "cell": W}}; tables are
    [slew][load] lists in s / J."""
    spec = spec or load_spec()
    if not duts or len({d.subckt for d in duts}) != len(duts):
        raise CharError(f"devices {[d.subckt for d in duts]}: none, or one twice")
    for d in duts:
        require_file(d.netlist, "netlist")
    b = bench_settings(corner, spec)
    arcs = [dut_arcs(d, spec) for d in duts]
    run_dir = Path(run_dir)
    tasks = {}
    for ci, d in enumerate(duts):
        for k in range(len(d.inputs)):
            for i, j in all_points(b):
                tasks[(ci, k, i, j)] = (lambda d=d, k=k, i=i, j=j: run_session(
                    [d], b, k, run_dir / d.subckt / f"tran_{k}_{i}{j}", spec, [(i, j)])[0])
        tasks[(ci, "leak")] = lambda d=d: run_leakage([d], b, run_dir / d.subckt / "leak")[0]
    got = _run_tasks(tasks, jobs)
    res = {k: {ci: merge_points([got[(ci, k, i, j)] for i, j in all_points(b)], b,
                                f"{d.subckt} walk of {d.inputs[k]}")
               for ci, d in enumerate(duts) if k < len(d.inputs)}
           for k in range(max(len(d.inputs) for d in duts))}
    res["leak"] = {ci: got[(ci, "leak")] for ci in range(len(duts))}
    out = []
    for ci, dut in enumerate(duts):
        tables: dict[str, dict] = {}
        states: dict[str, dict] = {}
        charges: list[dict] = []
        for k in range(len(dut.inputs)):
            charges += res[k][ci]["charges"]
            for pin, d in res[k][ci]["tables"].items():
                tables.setdefault(pin, {}).update(d)
            for pin, d in res[k][ci]["states"].items():
                states.setdefault(pin, {}).update(d)
        want = {(a.pin, a.out_edge) for a in arcs[ci]}
        got = {(p, n.split("_")[1]) for p, d in tables.items() for n in d if n.startswith("cell_")}
        if got != want:
            raise CharError(f"{dut.subckt}: the sessions measured arcs {sorted(got)}, the cell "
                            f"has {sorted(want)}")
        r = {"cell": dut.subckt, "corner": corner, "netlist": str(dut.netlist),
             "netlist_sha256": sha256(dut.netlist),
             "vdd": b.vdd, "temp_c": b.temp_c, "output": dut.output,
             "index_1_s": list(b.slews), "index_2_f": list(b.loads),
             "arc_list": [arc_record(a) for a in arcs[ci]],
             "arcs": {p: tables[p] for p in dut.inputs if p in tables},
             "arc_states": {p: states[p] for p in dut.inputs if p in states},
             "pins": pin_caps(charges, dut.inputs),
             "leakage": res["leak"][ci]}
        if result_dirs:
            # for characterise_cached: a test may reuse this run when its key matches
            rd = Path(result_dirs[ci])
            rd.mkdir(parents=True, exist_ok=True)
            (rd / "result.json").write_text(json.dumps({"key": _char_key(dut, corner, spec),
                                                        "result": r}))
        out.append(r)
    return out


def sha256(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def _char_key(dut: Dut, corner: str, spec: dict) -> str:
    return hashlib.sha256(json.dumps([
        sha256(dut.netlist), str(dut), corner, spec["corners"][corner], spec["liberty"],
        spec["charlib"], sha256(Path(__file__)), sha256(ROOT / "dicelo" / "ngspice.py"),
        sha256(ROOT / "dicelo" / "char" / "liberty.py"), sha256(ROOT / "dicelo" / "logic.py"),
    ], sort_keys=True, default=str).encode()).hexdigest()


def characterise_cached(cell: Cell | Dut | str, netlist: Path | str | None, corner: str,
                        cache_dir: Path | str, spec: dict | None = None, jobs: int | None = None,
                        reuse: list[Path] | tuple = ()) -> dict:
    """`characterise` behind a file lock, reusing a result.json (in cache_dir, or in one of
    the `reuse` run folders, e.g. the build's Liberty step's) whose key (netlist, spec, the
    code of this module, dicelo.char.liberty, dicelo.logic and dicelo.ngspice) matches.  For
    tests that share one run; the Liberty gate calls `characterise` itself."""
    spec = spec or load_spec()
    dut = as_dut(cell, netlist)
    key = _char_key(dut, corner, spec)
    cache_dir = Path(cache_dir)
    cache_dir.mkdir(parents=True, exist_ok=True)
    with open(cache_dir / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        for f in [cache_dir / "result.json", *(Path(d) / "result.json" for d in reuse)]:
            if f.is_file():
                data = json.loads(f.read_text())
                if data.get("key") == key:
                    return data["result"]
        r = characterise(dut, None, corner, cache_dir / "run", spec, jobs)
        (cache_dir / "result.json").write_text(json.dumps({"key": key, "result": r}))
        return r


# --------------------------------------------------------------------------- independent bench
# Written apart from the main bench above: its own arc derivation and walk from next_state
# (frontier by frontier, where the main bench keeps a queue; every row an arc fires from, each
# table entry the greatest over them; tests/char/test_charlib.py checks that both give the same
# events and firing states for every cell), PULSE sources (one per rise and fall of an input,
# in series when an input pulses more than once), its own decks and sessions, and every figure
# measured by ngspice `meas` in the control block (read from the log); leakage from the
# current into each instance's own ground source, after a DC sweep of a dummy source.  Every
# (slew, load) point of the judged Liberty's axes, every arc: one instance per cell, walk and
# point with its own sources; per cell one ngspice session per input position and point and
# one for leakage, each in its own run folder (independent_many), with the same transient
# settings ([charlib] tran_*, read by independent_settings).  Its input ramps, delay and slew
# thresholds, slew derate, supply and units are those the Liberty's header states
# (dicelo.char.libframe.Frame, IndepBench.frame), read from the file judged.  The events come in the main bench's order, so both benches see
# the same history before each arc: an order that started from A = B = 1 put the kit maj3's
# B->X middle-entry delays up to 1.23 % away from the main bench's (the charge left on its
# internal nodes differs), while every delay and transition entry of our cell stayed within
# 0.003 % of the committed Liberty (runs of 2026-12-17 on commit e1ffa54).

POWER_TABLES = {"rise_power": "energy_rise", "fall_power": "energy_fall"}   # Liberty -> bench
BENCH_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                "energy_rise", "energy_fall")
EDGE_BENCH_TABLES = {"rise": ("cell_rise", "rise_transition", "energy_rise"),
                     "fall": ("cell_fall", "fall_transition", "energy_fall")}


@dataclass(frozen=True)
class IndepBench:
    """The independent bench's settings: the stimulus and measurement of the Liberty file it
    judges (`frame`, dicelo.char.libframe: supply, slew and delay thresholds, slew derate,
    units, axes), and the simulation settings of the spec's [charlib] (event period,
    transient accuracy, settling and hold levels, the leakage DC options) read here, apart
    from the main bench's Bench."""
    corner: str
    frame: Frame
    period: float                 # s between input events ([charlib] event_period_ns)
    max_step: float
    reltol: float
    chgtol: float
    trtol: float
    settle: float                 # fraction of vdd
    hold: float                   # fraction of vdd a held output must not cross
    leak_options: str
    hold_ohm: float

    @property
    def vdd(self) -> float:
        return self.frame.vdd

    @property
    def slews(self) -> tuple[float, ...]:
        """s: the Liberty's index_1 values (transition values, before the derate)."""
        return self.frame.slews_s

    @property
    def loads(self) -> tuple[float, ...]:
        return self.frame.loads_f

    @property
    def mid(self) -> tuple[int, int]:
        return len(self.slews) // 2, len(self.loads) // 2

    def tran_lines(self, stop: float) -> tuple[str, str]:
        return (f".option reltol={_fmt(self.reltol)} chgtol={_fmt(self.chgtol)} "
                f"trtol={_fmt(self.trtol)}",
                f"tran {_fmt(self.max_step)} {_fmt(stop)} 0 {_fmt(self.max_step)}")


def committed_frame(corner: str, spec: dict | None = None) -> Frame:
    """The Frame of the committed Liberty of `corner` (the independent bench's default)."""
    spec = spec or load_spec()
    if corner not in spec["corners"]:
        raise CharError(f"corner {corner!r} is not in spec [corners]")
    return read_frame(paths.liberty_path(spec["corners"][corner]["liberty_name"],
                                         spec["library"]["name"]),
                      float(spec["liberty"]["index_match_rel"]))


def _indep_header(b: IndepBench, netlists: list[Path]) -> str:
    """The kit's model section for the corner (dicelo.ngspice.corner_header_for), whose one
    `.temp` must be the Liberty's nom_temperature: the bench simulates at the temperature the
    judged file states, or not at all."""
    text = corner_header_for(b.corner, netlists).rstrip()
    temps = re.findall(r"^\.temp\s+(\S+)\s*$", text, flags=re.M | re.I)
    if len(temps) != 1 or not within(float(temps[0]), b.frame.temp_c, 0.0, 0.0):
        raise CharError(f"independent bench at {b.corner}: the model header sets .temp {temps}, "
                        f"the Liberty's nom_temperature is {b.frame.temp_c:g}")
    return text


def independent_settings(corner: str, spec: dict | None = None,
                         frame: Frame | None = None) -> IndepBench:
    """IndepBench of `corner` with `frame` (default: the committed Liberty's, committed_frame)."""
    spec = spec or load_spec()
    if corner not in spec["corners"]:
        raise CharError(f"corner {corner!r} is not in spec [corners]")
    frame = frame or committed_frame(corner, spec)
    ch = spec["charlib"]
    return IndepBench(corner=corner, frame=frame, period=ch["event_period_ns"] * 1e-9,
                      max_step=ch["tran_max_step_ns"] * 1e-9, reltol=float(ch["tran_reltol"]),
                      chgtol=float(ch["tran_chgtol_c"]), trtol=float(ch["tran_trtol"]),
                      settle=ch["settle_pct"] / 100, hold=float(ch["hold_threshold_frac"]),
                      leak_options=ch["leakage_options"], hold_ohm=float(ch["leakage_hold_ohm"]))


def _next_table(dut: Dut) -> dict[tuple[int, ...], int]:
    """next_state over every (inputs..., y) row, evaluated once."""
    from ..logic import eval3, parse_expr
    if not dut.next_state:
        raise CharError(f"{dut.subckt}: no next_state for the independent bench")
    names = list(dut.inputs) + [dut.output]
    tree = parse_expr(dut.next_state, names)
    out = {}
    for row in itertools.product((0, 1), repeat=len(names)):
        v = eval3(tree, dict(zip(names, row)))
        if v not in (0, 1):
            raise CharError(f"{dut.subckt}: next_state is not 0/1 at {row}")
        out[row] = v
    return out


def _indep_settle(nt: dict, ins: tuple[int, ...], y: int) -> int:
    for _ in range(3):
        if nt[ins + (y,)] == y:
            return y
        y = nt[ins + (y,)]
    raise CharError(f"next_state does not settle at inputs {ins}")


def independent_arc_set(dut: Dut, spec: dict | None = None) -> set[tuple[str, str, str, str]]:
    """(pin, output edge, timing_type, timing_sense) of every arc, derived here from the
    next-state table: for each stable row and each input, the input flipped and the output
    settled; an output change is an arc of that pin and output edge, positive_unate when
    the input moved the same way.  A [liberty] clear_pins (preset_pins) pin whose arc goes
    into the output value its forcing value gives is `clear` (`preset`); a pin with arcs to
    both output edges of one sense and no reset role is `combinational`; any other arc is
    combinational_<output edge>."""
    spec = spec or load_spec()
    nt = _next_table(dut)
    n = len(dut.inputs)
    found: dict[tuple[str, str], set[str]] = {}
    for row, nxt in nt.items():
        if nxt != row[-1]:
            continue
        for k in range(n):
            ins = list(row[:-1])
            ins[k] = 1 - ins[k]
            y2 = _indep_settle(nt, tuple(ins), row[-1])
            if y2 != row[-1]:
                sense = "positive_unate" if y2 == ins[k] else "negative_unate"
                found.setdefault((dut.inputs[k], "rise" if y2 else "fall"), set()).add(sense)
    roles = {p: 0 for p in spec["liberty"].get("clear_pins", [])}
    roles.update({p: 1 for p in spec["liberty"].get("preset_pins", [])})
    sense = {}
    for (pin, oe), senses in found.items():
        if len(senses) != 1:
            raise CharError(f"{dut.subckt}: {pin} -> {oe} is not unate")
        sense[(pin, oe)] = next(iter(senses))
    out = set()
    for (pin, oe), s in sense.items():
        k = dut.inputs.index(pin)
        role = roles.get(pin)
        if role is not None:
            if not any({nt[r] for r in nt if r[k] == v} == {role} for v in (0, 1)):
                raise CharError(f"{dut.subckt}: {pin} is a reset pin that forces no output")
            ttype = ("preset" if role else "clear") if oe == ("rise" if role else "fall") \
                else f"combinational_{oe}"
        elif {sense.get((pin, "rise")), sense.get((pin, "fall"))} == {s}:
            ttype = "combinational"
        else:
            ttype = f"combinational_{oe}"
        out.add((pin, oe, ttype, s))
    return out


def independent_walk(dut: Dut, sw: int, spec: dict | None = None) -> list[tuple]:
    """The events of the independent session of input `sw`: (input index, edge, output before,
    output after, output edge of the arc fired or None).  From the all-zero start, for each of
    the input's output edges (rise, then fall), until the input's edge has flipped the output
    that way from every stable row of the next-state table from which it does: the nearest
    such row not yet fired from (frontier by frontier, inputs in order), that edge; last the
    way back to the start.  independent_fired_states gives the row each arc event fires
    from."""
    nt = _next_table(dut)
    n = len(dut.inputs)
    zero = (0,) * n
    y0 = {_indep_settle(nt, zero, 0), _indep_settle(nt, zero, 1)}
    if len(y0) != 1:
        raise CharError(f"{dut.subckt}: the all-zero start does not fix the output")
    start = zero + (y0.pop(),)

    def flip(s, k):
        ins = s[:k] + (1 - s[k],) + s[k + 1:n]
        return ins + (_indep_settle(nt, ins, s[n]),)

    def route(s, goal):
        if goal(s):
            return []
        seen, frontier = {s: None}, [s]
        while frontier:
            nxt = []
            for u in frontier:
                for k in range(n):
                    v = flip(u, k)
                    if v in seen:
                        continue
                    seen[v] = u
                    if goal(v):
                        path = [v]
                        while seen[path[0]] != s:
                            path.insert(0, seen[path[0]])
                        return path
                    nxt.append(v)
            frontier = nxt
        raise CharError(f"{dut.subckt}: no way to the state sought")

    arcs = sorted({(p, oe) for p, oe, _, _ in independent_arc_set(dut, spec)
                   if p == dut.inputs[sw]}, key=lambda a: a[1] != "rise")
    if not arcs:
        raise CharError(f"{dut.subckt}: input {dut.inputs[sw]} has no arc")
    out, cur = [], start

    def go(v, fired=None):
        nonlocal cur
        k = next(i for i in range(n) if v[i] != cur[i])
        out.append((k, "rise" if v[k] else "fall", cur[n], v[n], fired))
        cur = v

    for _, oe in arcs:
        want = 1 if oe == "rise" else 0
        rows = {r for r, nx in nt.items() if nx == r[n] and r[n] != want and flip(r, sw)[n] == want}
        fired: set = set()
        while rows - fired:
            for v in route(cur, lambda s: s in rows and s not in fired):
                go(v)
            fired.add(cur)
            go(flip(cur, sw), oe)
    for v in route(cur, lambda s: s == start):
        go(v)
    return out


def independent_fired_states(dut: Dut, events: list[tuple]) -> list[str]:
    """For each event of independent_walk, the row it fires its arc from as 'A&!B&Y' (the
    inputs and the output before it; "" for an event that fires no arc), by replaying the
    walk from the all-zero start on the next-state table."""
    nt = _next_table(dut)
    n = len(dut.inputs)
    names = list(dut.inputs) + [dut.output]
    ins = [0] * n
    y = events[0][2] if events else 0
    out = []
    for k, edge, yb, ya, fired in events:
        if y != yb:
            raise CharError(f"{dut.subckt}: the independent walk's output before an event is not "
                            f"the replay's")
        out.append("&".join(p if v else f"!{p}" for p, v in zip(names, ins + [y]))
                   if fired else "")
        ins[k] = 1 if edge == "rise" else 0
        y = _indep_settle(nt, tuple(ins), y)
    return out


def _indep_line(dut: Dut, ports: list[str], inst: str, conn: dict[str, str]) -> str:
    table = {p.upper(): n for p, n in conn.items()}
    for s in dut.substrate:
        table.setdefault(s.upper(), conn[dut.pwell])
    try:
        return f"X{inst} " + " ".join(table[p.upper()] for p in ports) + f" {dut.subckt}"
    except KeyError as e:
        raise CharError(f"{dut.subckt}: port {e} has no connection in the independent bench")


_MEAS = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)", re.M)


def independent_points(b: IndepBench, which: str = "all") -> list[tuple[int, int]]:
    """(slew index, load index) points the independent bench runs: every point of the
    spec's axes ('all') or the middle one only ('middle', for the report's figures)."""
    if which == "all":
        return [(i, j) for i in range(len(b.slews)) for j in range(len(b.loads))]
    if which == "middle":
        return [b.mid]
    raise CharError(f"independent bench points {which!r}: 'all' or 'middle'")


def _itag(pin: str, i: int, j: int) -> str:
    return f"{pin.lower()}{i}{j}"


def _pulses(events: list[tuple], k: int, T: float) -> list[tuple[float, float]]:
    """(rise time, fall time) of each pulse of input k in a walk (event m at (m+1) T)."""
    out, up = [], None
    for m, e in enumerate(events):
        if e[0] != k:
            continue
        t = (m + 1) * T
        if e[1] == "rise":
            up = t
        else:
            out.append((up, t))
            up = None
    if up is not None:
        raise CharError("an input of the independent walk ends high")
    return out


def independent_deck(dut: Dut, b: IndepBench, sw: int, points: list[tuple[int, int]],
                     spec: dict | None = None) -> tuple[str, list[str]]:
    """independent_deck_many of one device (no tag prefix)."""
    return independent_deck_many([("", dut)], b, sw, points, spec)


def independent_deck_many(members: list[tuple[str, Dut]], b: IndepBench, sw: int,
                          points: list[tuple[int, int]],
                          spec: dict | None = None) -> tuple[str, list[str]]:
    """Deck for the arcs of input `sw` at `points`, and the names of its `meas` results.
    Event m of independent_walk at (m + 1) T (T = [charlib] event_period_ns), stop one T after
    the last.  Per instance and event m: y<m> the output T/20 before the event (y<E> at the
    end), h<m> its extreme over a window where it holds (max when held at 0, min at 1); at each
    arc's event d<m> (delay from the input's input_threshold_pct to the output's
    output_threshold_pct of their edges), t<m> (the output's time between the slew thresholds
    of its edge, not yet divided by the derate) and e<m> (charge from the supply over the
    window); at the middle point q<m>, the charge into the moving input.  Every level, ramp and
    load is the Liberty header's and axes' (b.frame, dicelo.char.libframe).  Each
    (prefix, device) of `members` that has an input `sw` gets its instances, their tags
    <prefix><input><slew index><load index>; the transient runs to the end of the longest
    walk."""
    members = [(pre, d) for pre, d in members if sw < len(d.inputs)]
    walks = {pre: independent_walk(d, sw, spec) for pre, d in members}
    v, T = b.vdd, b.period
    stop = (max(len(w) for w in walks.values()) + 1) * T
    nls = list(dict.fromkeys(str(Path(d.netlist).resolve()) for _, d in members))
    opt, tran = b.tran_lines(stop)
    out = [f"* dicelo.char.charlib independent bench: {' '.join(d.subckt for _, d in members)}, "
           f"walks of input {sw + 1}, corner {b.corner}",
           _indep_header(b, [Path(n) for n in nls])]
    out += [f".include {nl}" for nl in nls] + [opt]
    ctl = [tran]
    names: list[str] = []
    for pre, dut in members:
        _independent_instances(dut, b, sw, points, walks[pre], pre, stop, out, ctl, names)
    out += [".control"] + ctl + [".endc", ".end", ""]
    return "\n".join(out), names


def _independent_instances(dut: Dut, b: IndepBench, sw: int, points, events, pre: str, stop: float,
                           out: list[str], ctl: list[str], names: list[str]) -> None:
    """The sources, instance, load and meas lines of one device's walk at each point: each
    input edge a linear PULSE edge whose time between the Liberty's slew thresholds of that
    edge is the index_1 value times the slew derate (Frame.ramp_s), the delay timed at the
    header's input and output thresholds, the transition between the slew thresholds of the
    output's edge."""
    ports = subckt_ports(dut.netlist, dut.subckt)
    fr = b.frame
    v, T = b.vdd, b.period
    E = len(events)
    s_pin = dut.inputs[sw]
    for i, j in points:
        tag = pre + _itag(s_pin, i, j)
        tr, tf = fr.ramp_s(i, "rise"), fr.ramp_s(i, "fall")     # PULSE edge times, 0-100 %
        conn = {dut.output: f"o_{tag}", dut.supply: f"vd_{tag}", dut.nwell: f"vd_{tag}",
                dut.ground: "0", dut.pwell: "0"}
        first_src = {}
        for k, pin in enumerate(dut.inputs):
            node = f"n{k}_{tag}"
            conn[pin] = node
            pulses = _pulses(events, k, T)
            if not pulses:
                out.append(f"VI{k}_{tag}_0 {node} 0 DC 0")
            for m, (t_up, t_dn) in enumerate(pulses):
                lower = "0" if m == len(pulses) - 1 else f"{node}_{m + 1}"
                upper = node if m == 0 else f"{node}_{m}"
                out.append(f"VI{k}_{tag}_{m} {upper} {lower} PULSE(0 {_fmt(v)} {_fmt(t_up)} "
                           f"{_fmt(tr)} {_fmt(tf)} {_fmt(t_dn - t_up - tr)} {_fmt(10 * stop)})")
            first_src[k] = f"vi{k}_{tag}_0"
        for f in dut.feedback:
            conn[f] = f"o_{tag}"
        out += [f"VDD_{tag} vd_{tag} 0 DC {_fmt(v)}",
                _indep_line(dut, ports, f"i_{tag}", conn),
                f"CL_{tag} o_{tag} 0 {_fmt(b.loads[j])}"]
        o = f"v(o_{tag})"
        for m in range(E + 1):
            ctl.append(f"meas tran y{m}_{tag} find {o} at={_fmt((m + 1) * T - T / 20)}")
            names.append(f"y{m}_{tag}")
        for m, (k, edge, yb, ya, fired) in enumerate(events):
            t_a, t_b = (m + 1) * T, (m + 2) * T
            if yb == ya:
                ctl.append(f"meas tran h{m}_{tag} {'min' if yb else 'max'} {o} "
                           f"from={_fmt(t_a)} to={_fmt(t_b)}")
                names.append(f"h{m}_{tag}")
            if fired is not None:
                dirn = "rise" if fired == "rise" else "fall"
                x = f"v(n{k}_{tag})"
                a, z = (f * v for f in fr.slew_levels(fired))
                v_in, v_out = fr.input_level(edge) * v, fr.output_level(fired) * v
                ctl += [f"meas tran d{m}_{tag} trig {x} val={_fmt(v_in)} td={_fmt(t_a)} {edge}=1 "
                        f"targ {o} val={_fmt(v_out)} td={_fmt(t_a)} {dirn}=1",
                        f"meas tran t{m}_{tag} trig {o} val={_fmt(a)} td={_fmt(t_a)} {dirn}=1 "
                        f"targ {o} val={_fmt(z)} td={_fmt(t_a)} {dirn}=1",
                        f"meas tran e{m}_{tag} integ i(vdd_{tag}) from={_fmt(t_a)} to={_fmt(t_b)}"]
                names += [f"d{m}_{tag}", f"t{m}_{tag}", f"e{m}_{tag}"]
            if (i, j) == b.mid:
                ctl.append(f"meas tran q{m}_{tag} integ i({first_src[k]}) from={_fmt(t_a)} "
                           f"to={_fmt(t_b)}")
                names.append(f"q{m}_{tag}")


def independent_leak_deck(duts: list[Dut] | Dut, b: IndepBench,
                          spec: dict | None = None) -> tuple[str, list[str]]:
    """Deck for the leakage of every stable state of each device and the names of its `meas`
    results (device i's names carry the prefix c<i> unless it is the only one)."""
    duts = [duts] if isinstance(duts, Dut) else duts
    v = b.vdd
    nls = list(dict.fromkeys(str(Path(d.netlist).resolve()) for d in duts))
    out = [f"* dicelo.char.charlib independent bench: {' '.join(d.subckt for d in duts)}, leakage, "
           f"corner {b.corner}",
           _indep_header(b, [Path(n) for n in nls])]
    out += [f".include {nl}" for nl in nls]
    names: list[str] = []
    hold_r = float((spec or load_spec())["charlib"]["leakage_hold_ohm"])
    ctl = [f"option {b.leak_options}", "dc VDUM 0 1 1"]
    for ci, dut in enumerate(duts):
        ports = subckt_ports(dut.netlist, dut.subckt)
        pre = f"c{ci}" if len(duts) > 1 else ""
        for s, st in enumerate(independent_states(dut)):
            k = f"{pre}{s}" if not pre else f"{pre}x{s}"
            conn = {dut.output: f"lo{k}", dut.supply: f"ld{k}", dut.nwell: f"ld{k}",
                    dut.ground: f"lg{k}", dut.pwell: f"lg{k}"}
            for m, pin in enumerate(dut.inputs):
                conn[pin] = f"li{m}_{k}"
                out.append(f"VLI{m}_{k} li{m}_{k} 0 DC {_fmt(st[m] * v)}")
            for f in dut.feedback:
                conn[f] = f"lo{k}"
            out += [f"VLD{k} ld{k} 0 DC {_fmt(v)}",
                    f"VLG{k} lg{k} 0 DC 0",
                    _indep_line(dut, ports, f"l{k}", conn),
                    f".nodeset v(lo{k})={_fmt(st[-1] * v)}",
                    # holds the state through gmin stepping ([charlib] leakage_hold_ohm), to the
                    # instance's own rail so that its sources deliver the current
                    f"RLH{k} lo{k} {f'ld{k}' if st[-1] else f'lg{k}'} {_fmt(hold_r)}"]
            ctl += [f"meas dc lk_{k} find i(vlg{k}) at=0", f"meas dc ly_{k} find v(lo{k}) at=0"]
            names += [f"lk_{k}", f"ly_{k}"]
    out += ["VDUM dum 0 DC 0", "RDUM dum 0 1k"]
    out += [".control"] + ctl + [".endc", ".end", ""]
    return "\n".join(out), names


def independent_states(dut: Dut) -> list[tuple[int, ...]]:
    """Rows (inputs..., y) of the next-state table that keep y."""
    return [row for row, nxt in _next_table(dut).items() if nxt == row[-1]]


def read_meas(log: str, names: list[str], where: str) -> dict[str, float]:
    """The named `meas` results from an ngspice log; a missing one is an error."""
    got = {m.group(1): float(m.group(2)) for m in _MEAS.finditer(log)}
    missing = [n for n in names if n not in got]
    if missing:
        raise CharError(f"independent bench: no meas result for {missing[:8]}"
                        f"{' ...' if len(missing) > 8 else ''} ({len(missing)} missing) in {where}")
    return {n: got[n] for n in names}


def independent_arcs(got: dict[str, float], dut: Dut, b: IndepBench,
                     points: list[tuple[int, int]], spec: dict | None = None,
                     prefix: str = "") -> dict:
    """Tables (s, J; None where a point was not run; each entry the greatest over the rows
    the arc fires from), each firing row's tables ("states": {pin: {table: {row: table}}}),
    middle-entry figures, input charges and the arc set from the arc sessions' meas results,
    after checking every instance's output levels and held levels.  A transition entry is the
    measured time between the slew thresholds divided by the Liberty's slew derate (b.frame)."""
    v = b.vdd
    n1, n2 = len(b.slews), len(b.loads)
    i_m, j_m = b.mid
    if (i_m, j_m) not in points:
        raise CharError("the independent bench must run the middle point")
    res: dict = {"tables": {}, "states": {}, "arcs": {}, "energy": {},
                 "pins": {p: {} for p in dut.inputs},
                 "arc_set": sorted(list(a) for a in independent_arc_set(dut, spec))}
    charges: dict[str, dict[str, list[float]]] = {p: {} for p in dut.inputs}
    for sw, s_pin in enumerate(dut.inputs):
        events = independent_walk(dut, sw, spec)
        rows = independent_fired_states(dut, events)
        for (_, _, _, _, fired), row in zip(events, rows):
            if fired is not None:
                for k in EDGE_BENCH_TABLES[fired]:
                    res["states"].setdefault(s_pin, {}).setdefault(k, {})[row] = \
                        [[None] * n2 for _ in range(n1)]
        st_tab = res["states"].get(s_pin, {})
        for i, j in points:
            tag = prefix + _itag(s_pin, i, j)
            what = f"independent bench, {dut.subckt}, walk of {s_pin}, slew {b.slews[i]:g} s load {b.loads[j]:g} F"
            levels = [got[f"y{m}_{tag}"] for m in range(len(events) + 1)]
            expect = [events[0][2] * v] + [e[3] * v for e in events]
            if any(abs(a - e) > b.settle * v for a, e in zip(levels, expect)):
                raise CharError(f"{what}: output levels {levels}, expected {expect} within "
                                f"{b.settle * 100:g} %")
            for m, (k, edge, yb, ya, fired) in enumerate(events):
                if yb == ya:
                    h = got[f"h{m}_{tag}"]
                    if (h < b.hold * v) if yb else (h > b.hold * v):
                        raise CharError(f"{what}: held output left its level at event {m + 1} "
                                        f"({dut.inputs[k]} {edge}): {h:.4g} V against the "
                                        f"threshold {b.hold * v:.4g} V")
                if fired is not None:
                    tab = {name: st_tab[name][rows[m]] for name in EDGE_BENCH_TABLES[fired]}
                    tab[f"cell_{fired}"][i][j] = got[f"d{m}_{tag}"]
                    tab[f"{fired}_transition"][i][j] = b.frame.transition_from_measured(
                        got[f"t{m}_{tag}"])
                    if not tab[f"{fired}_transition"][i][j] > 0:
                        raise CharError(f"{what}: {fired}_transition {tab[f'{fired}_transition'][i][j]:g} s")
                    tab[f"energy_{fired}"][i][j] = -got[f"e{m}_{tag}"] * v
                if (i, j) == (i_m, j_m):
                    q = got[f"q{m}_{tag}"] / v
                    kind = "switching" if yb != ya else "holding"
                    charges[dut.inputs[k]].setdefault(f"{edge}_{kind}", []).append(
                        -q if edge == "rise" else q)
        # each entry the greatest over the rows the arc fires from: the Liberty's arcs carry
        # no `when`, so each must bound every one of them
        tab = {name: [[None if any(t[i][j] is None for t in by_row.values())
                       else max(t[i][j] for t in by_row.values()) for j in range(n2)]
                      for i in range(n1)] for name, by_row in st_tab.items()}
        if tab:
            res["tables"][s_pin] = tab
            res["arcs"][s_pin] = {k: tab[k][i_m][j_m] for k in TIME_TABLES if k in tab}
            res["energy"][s_pin] = {e: tab[f"energy_{e}"][i_m][j_m] for e in EDGES
                                    if f"energy_{e}" in tab}
    for pin, d in charges.items():
        res["pins"][pin] = {k: max(qs) for k, qs in d.items()}
    return res


def independent_leakage(got: dict[str, float], dut: Dut, b: IndepBench,
                        prefix: str = "") -> dict[str, float]:
    v, out = b.vdd, {}
    for s, st in enumerate(independent_states(dut)):
        k = f"{prefix}x{s}" if prefix else f"{s}"
        w = when_string(dut, st)
        if abs(got[f"ly_{k}"] - st[-1] * v) > b.settle * v:
            raise CharError(f"independent leakage state {w}: output at {got[f'ly_{k}']:.4g} V")
        # current into the instance's ground source times the supply: equals the power
        # of the supply and inputs when the inputs draw no current
        out[w] = got[f"lk_{k}"] * v
    return out


def independent_bench(cell: Cell | Dut | str, netlist: Path | str | None, corner: str,
                      run_dir: Path | str, spec: dict | None = None, points: str = "all",
                      jobs: int | None = None, frame: Frame | None = None) -> dict:
    """Re-simulate every arc at every point of the Liberty's axes (`points='all'`) or at the
    middle one (`'middle'`), the input charges at the middle point and the leakage of every
    stable state with the independent bench, for one cell (independent_many of that cell alone,
    its sessions in run_dir), with the stimulus and measurement of `frame` (the header of the
    Liberty judged, dicelo.char.libframe; default the committed Liberty's of the corner).
    Returns, in SI units:
    {"cell", "corner", "vdd", "index_1_s", "index_2_f", "points", "frame" (Frame.as_dict),
     "arc_set": [[pin, output edge, timing_type, timing_sense], ...] (its own derivation),
     "tables": {pin: {the tables of its arcs' output edges (cell_rise, rise_transition,
                      energy_rise; cell_fall, fall_transition, energy_fall): [slew][load]
                      (None where not run), each entry the greatest over the rows the arc
                      fires from}},
     "states": {pin: {table: {row fired from ('A&!B&Y'): [slew][load]}}},
     "arcs": {pin: {cell_rise, ...}} and "energy": {pin: {rise, fall}} at the middle point,
     for the edges that exist (energy = J drawn from the supply over the output transition's
     window), "pins": {pin: {rise_switching, rise_holding, fall_switching, fall_holding: the
     greatest charge / VDD of each kind of event the walks hold}} (F),
     "leakage": {when: W}, "wall_s"}.  It also writes run_dir/result.json with the
    result and its key (see independent_cached)."""
    return independent_many([as_dut(cell, netlist)], corner, run_dir, spec, points, jobs,
                            [Path(run_dir)], frame)[0]


def independent_many(duts: list[Dut], corner: str, run_dir: Path | str,
                     spec: dict | None = None, points: str = "all", jobs: int | None = None,
                     result_dirs: list[Path] | None = None,
                     frame: Frame | None = None) -> list[dict]:
    """independent_bench of every device of `duts`, each device in sessions of its own:
    run_dir/<device>/arc_<k>_<i><j> holds the instance of the walk of its input k at slew i
    and load j (each point of `points`),
    run_dir/<device>/leak its stable states; on up to `jobs` threads (default: the usable
    cores; the session slots bound the sessions at once, as for characterise_many).
    result_dirs[i], when given, receives result.json of device i (its result and key, see
    independent_cached).  `frame`: the Liberty header and axes the bench takes its stimulus and
    measurement from (default: the committed Liberty's, committed_frame).  Returns the results
    in order."""
    spec = spec or load_spec()
    if not duts or len({d.subckt for d in duts}) != len(duts):
        raise CharError(f"devices {[d.subckt for d in duts]}: none, or one twice")
    for d in duts:
        require_file(d.netlist, "netlist")
    b = independent_settings(corner, spec, frame)
    pts = independent_points(b, points)
    run_dir = Path(run_dir)
    start = time.monotonic()
    pre = {ci: (f"c{ci}" if len(duts) > 1 else "") for ci in range(len(duts))}

    def arc_session(ci: int, k: int, pt: tuple[int, int]) -> dict[str, float]:
        deck, names = independent_deck_many([(pre[ci], duts[ci])], b, k, [pt], spec)
        d = run_dir / duts[ci].subckt / f"arc_{k}_{pt[0]}{pt[1]}"
        return read_meas(_simulate(deck, d, "indep"), names, str(d))

    def leak_session(ci: int) -> dict[str, float]:
        deck, names = independent_leak_deck([duts[ci]], b, spec)
        d = run_dir / duts[ci].subckt / "leak"
        return read_meas(_simulate(deck, d, "indep"), names, str(d))

    tasks = {}
    for ci, d in enumerate(duts):
        for k in range(len(d.inputs)):
            for pt in pts:
                tasks[(ci, k, pt)] = lambda ci=ci, k=k, pt=pt: arc_session(ci, k, pt)
        tasks[(ci, "leak")] = lambda ci=ci: leak_session(ci)
    done = _run_tasks(tasks, jobs)
    got: dict[str, float] = {}
    for key, r in done.items():
        if key[1] != "leak":
            got.update(r)
    wall = round(time.monotonic() - start, 2)
    out = []
    for ci, dut in enumerate(duts):
        res = independent_arcs(got, dut, b, pts, spec, pre[ci])
        res = {"cell": dut.subckt, "corner": corner, "vdd": b.vdd, "index_1_s": list(b.slews),
               "index_2_f": list(b.loads), "points": [list(p) for p in pts],
               "frame": b.frame.as_dict(), **res,
               "leakage": independent_leakage(done[(ci, "leak")], dut, b),
               "wall_s": wall}
        if result_dirs:
            rd = Path(result_dirs[ci])
            rd.mkdir(parents=True, exist_ok=True)
            (rd / "result.json").write_text(json.dumps(
                {"key": _indep_key(dut, corner, spec, points, b.frame), "result": res}))
        out.append(res)
    return out


def _indep_key(dut: Dut, corner: str, spec: dict, points: str, frame: Frame) -> str:
    return hashlib.sha256(json.dumps([
        "independent", sha256(dut.netlist), str(dut), corner, points, spec["corners"][corner],
        spec["liberty"], spec["charlib"], frame.as_dict(), sha256(Path(__file__)),
        sha256(Path(__file__).with_name("libframe.py")),
        sha256(ROOT / "dicelo" / "ngspice.py"), sha256(ROOT / "dicelo" / "logic.py")],
        sort_keys=True, default=str).encode()).hexdigest()


def independent_cached(cell: Cell | Dut | str, netlist: Path | str | None, corner: str,
                       cache_dir: Path | str, spec: dict | None = None, points: str = "all",
                       jobs: int | None = None, reuse: list[Path] | tuple = (),
                       frame: Frame | None = None) -> dict:
    """`independent_bench` behind a file lock in cache_dir, reusing a result.json (in
    cache_dir, or in one of the `reuse` run folders, e.g. the build's) whose key (netlist,
    spec, points, the Liberty frame (default the committed Liberty's), the code of this
    module, dicelo.char.libframe, dicelo.ngspice and dicelo.logic, whose parser it reads)
    matches.  For tests."""
    spec = spec or load_spec()
    dut = as_dut(cell, netlist)
    frame = frame or committed_frame(corner, spec)
    key = _indep_key(dut, corner, spec, points, frame)
    cache_dir = Path(cache_dir)
    cache_dir.mkdir(parents=True, exist_ok=True)
    with open(cache_dir / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        for d in [cache_dir / "run", *map(Path, reuse)]:
            f = d / "result.json"
            if f.is_file():
                data = json.loads(f.read_text())
                if data.get("key") == key:
                    return data["result"]
        return independent_bench(dut, None, corner, cache_dir / "run", spec, points, jobs, frame)


# --------------------------------------------------------------------------- the table check


class Misses(list):
    """The misses of a comparison (empty = pass), with `compared`: the number of Liberty
    entries judged (table entries, capacitances, leakage values), `table_entries`: how many
    of them were table entries, and `worst`: (|Liberty - bench| / limit, where) of the entry
    nearest to or furthest past its limit (None when nothing was compared)."""
    def __init__(self, *a):
        super().__init__(*a)
        self.compared = 0
        self.table_entries = 0
        self.worst: tuple[float, str] | None = None


def greatest_labelled(entries: list[tuple[float, str]]) -> tuple[float, str]:
    """The largest value and its label (the first one on a tie)."""
    if not entries:
        raise CharError("no values to take the greatest of")
    v, where = entries[0]
    for x, w in entries[1:]:
        if x > v:
            v, where = x, w
    return v, where


def energy_unit_j(spec: dict) -> float:
    """SI value of the Liberty internal_power unit: capacitive load unit x voltage unit^2."""
    m = re.fullmatch(r"\s*(\d+(?:\.\d*)?)\s*(V|mV)\s*", spec["charlib"]["voltage_unit"])
    if not m:
        raise CharError(f"unsupported voltage unit {spec['charlib']['voltage_unit']!r}")
    volt = float(m.group(1)) * {"V": 1.0, "mV": 1e-3}[m.group(2)]
    return units(spec)["cap"] * volt ** 2


def compare_independent(lib_cell: dict, indep: dict, spec: dict | None = None,
                        output: str = "Y") -> Misses:
    """A Liberty cell (dicelo.char.liberty.parse_liberty, Liberty units) against the independent
    bench (independent_bench(), SI units), every entry:

    * the arc set: (related pin, output edge, timing_type, timing_sense) of each timing group
      of the output (an output edge for each of its delay or transition tables,
      dicelo.char.liberty.liberty_arcs) against the bench's own derivation (its "arc_set"): an arc
      missing or extra, a flipped sense or a wrong timing type is a miss;
    * each timing table (cell_rise, cell_fall, rise_transition, fall_transition) of each
      input's arcs, every [slew][load] entry, within [tolerances] independent_rel or
      independent_abs_ns, whichever is larger, of the bench's entry: the greatest over every
      row the arc fires from (so a table that holds a lesser firing state's figures, as the
      Liberty of commit ad14a2e did for c2bp_1's A fall, is a miss); a table on one side only
      is a miss;
    * each internal_power table (rise_power, fall_power) of each input, every entry, against
      dicelo.char.liberty.internal_energy of the bench's supply energy over that output
      transition, within [charlib] independent_energy_rel or
      independent_internal_energy_abs_fj;
    * rise_/fall_capacitance against the greatest of the switching and holding charges the
      bench holds for that edge, capacitance against the mean of rise and fall, each leakage
      state and cell_leakage_power (mean of the states), within the [charlib] independent_*
      tolerances.

    The Liberty's numbers are read in the units of the frame the bench ran with
    (indep["frame"], the judged file's header: compare_liberty_file checks that they are the
    same); a result without a frame is a miss.  A table that is not
    [len(index_1_slew_ns)][len(index_2_load_pf)], or whose index_1 / index_2 are not the
    spec's axes (within [tolerances] independent_index_rel) is a miss, and so is a bench
    result without an entry or with other axes.  Returns the misses (a Misses list: empty =
    pass; .compared counts the entries judged)."""
    spec = spec or load_spec()
    try:
        frame = Frame.from_dict(indep["frame"])
    except (KeyError, TypeError, FrameError) as e:
        m = Misses()
        m.append(f"the independent bench's result has no Liberty frame ({e})")
        return m
    j = _IndependentJudge(spec, indep, output, frame)
    if not _bench_ran_on_the_specs_axes(j):
        return j.miss
    out_pin = lib_cell["pins"].get(output)
    if out_pin is None:
        j.miss.append(f"no output pin {output} in the Liberty cell")
        return j.miss
    _compare_arc_set(j, lib_cell)
    lib_tabs = _liberty_timing_tables(j, out_pin)
    _compare_tables_of_each_input(j, out_pin, lib_tabs)
    _compare_input_capacitances(j, lib_cell)
    _compare_leakage(j, lib_cell)
    if j.ratios:
        j.miss.worst = greatest_labelled(j.ratios)
    return j.miss


class _IndependentJudge:
    """What compare_independent's steps share: tolerances, the spec's axes, misses, ratios.
    Liberty numbers are in the units of `frame` (the judged file's header)."""

    def __init__(self, spec: dict, indep: dict, output: str, frame: Frame):
        self.indep, self.output, self.frame = indep, output, frame
        u = self.u = {"time": frame.time_s, "cap": frame.cap_f, "power": frame.power_w}
        tol, ch = spec["tolerances"], spec["charlib"]
        self.t_tol = (tol["independent_rel"], tol["independent_abs_ns"] * 1e-9 / u["time"])
        self.e_unit = frame.energy_j
        self.e_tol = (ch["independent_energy_rel"],
                      ch["independent_internal_energy_abs_fj"] * 1e-15 / self.e_unit)
        self.c_tol = (ch["independent_cap_rel"], ch["independent_cap_abs_pf"] * 1e-12 / u["cap"])
        self.l_tol = (ch["independent_leakage_rel"],
                      ch["independent_leakage_abs_nw"] * 1e-9 / u["power"])
        self.idx_rel = tol["independent_index_rel"]
        lib = spec["liberty"]
        # the spec's axes (the main bench's units: [liberty] time_unit and pF) in the frame's
        self.slews = [float(x) * time_unit_s(lib["time_unit"]) / u["time"]
                      for x in lib["index_1_slew_ns"]]
        self.loads = [float(x) * 1e-12 / u["cap"] for x in lib["index_2_load_pf"]]
        self.n1, self.n2 = len(self.slews), len(self.loads)
        self.miss = Misses()
        self.ratios: list[tuple[float, str]] = []

    def cmp(self, where, got, ref, t, table=False) -> None:
        """One Liberty entry against the bench's value within tolerances t (rel, abs)."""
        miss = self.miss
        if got is None:
            miss.append(f"{where}: not in the Liberty cell")
            return
        if ref is None:
            miss.append(f"{where}: no entry in the independent bench's result")
            return
        miss.compared += 1
        miss.table_entries += table
        lim = max(t[0] * abs(ref), t[1])
        self.ratios.append((abs(got - ref) / lim if lim > 0 else float("inf"), where))
        if not within(got, ref, *t):
            miss.append(f"{where}: Liberty {got:.6g}, independent bench {ref:.6g}")

    def same_axis(self, got, ref) -> bool:
        """An index list of ref's length, each value within independent_index_rel of ref's."""
        return (isinstance(got, list) and len(got) == len(ref)
                and all(within(g, r, self.idx_rel, 0) for g, r in zip(got, ref)))

    def cmp_table(self, where, t, ref, t_tol_) -> None:
        """One Liberty table against the bench's [slew][load] values (Liberty units)."""
        n1, n2 = self.n1, self.n2
        if t is None:
            self.miss.append(f"{where}: no table")
            return
        if not (self.same_axis(t.get("index_1"), self.slews)
                and self.same_axis(t.get("index_2"), self.loads)):
            self.miss.append(f"{where}: axes {t.get('index_1')} x {t.get('index_2')} are not the "
                             f"spec's {self.slews} x {self.loads}")
            return
        vals = t.get("values")
        if (not isinstance(vals, list) or len(vals) != n1
                or any(not isinstance(r, list) or len(r) != n2 for r in vals)):
            self.miss.append(f"{where}: values are not {n1} x {n2}")
            return
        for i in range(n1):
            for j in range(n2):
                self.cmp(f"{where}[{i}][{j}]", vals[i][j], ref[i][j], t_tol_, table=True)

    def bench_table(self, pin, key, conv):
        """The bench's [slew][load] table `key` of `pin` converted by conv(value, j); None
        when the bench has no such table; None entries stay None."""
        n1, n2 = self.n1, self.n2
        tab = self.indep.get("tables", {}).get(pin, {}).get(key)
        if (not isinstance(tab, list) or len(tab) != n1
                or any(not isinstance(r, list) or len(r) != n2 for r in tab)):
            self.miss.append(f"{pin}->{self.output} {key}: the independent bench's result has no "
                             f"{n1} x {n2} table")
            return None
        return [[None if tab[i][j] is None else conv(tab[i][j], j) for j in range(n2)]
                for i in range(n1)]


def _bench_ran_on_the_specs_axes(j: _IndependentJudge) -> bool:
    """False (a miss) when the bench's index_1_s / index_2_f are not the spec's axes."""
    indep, u = j.indep, j.u
    if not (j.same_axis([s / u["time"] for s in indep.get("index_1_s", [])], j.slews)
            and j.same_axis([c / u["cap"] for c in indep.get("index_2_f", [])], j.loads)):
        j.miss.append(f"the independent bench ran on axes {indep.get('index_1_s')} s x "
                      f"{indep.get('index_2_f')} F, not the spec's")
        return False
    return True


def _compare_arc_set(j: _IndependentJudge, lib_cell: dict) -> None:
    """The Liberty's arc set against the bench's derivation: a missing or extra arc is a miss."""
    from .liberty import liberty_arcs
    output, miss = j.output, j.miss
    lib_set = liberty_arcs(lib_cell, output)
    bench_set = {tuple(a) for a in j.indep.get("arc_set") or []}
    if not bench_set:
        miss.append("the independent bench's result has no arc set")
    for a in sorted(lib_set - bench_set):
        miss.append(f"{a[0]}->{output} {a[1]} arc ({a[2]}, {a[3]}) in the Liberty is not an arc "
                    f"of the independent bench's derivation")
    for a in sorted(bench_set - lib_set):
        miss.append(f"{a[0]}->{output} {a[1]} arc ({a[2]}, {a[3]}) of the independent bench's "
                    f"derivation is not in the Liberty")


def _liberty_timing_tables(j: _IndependentJudge, out_pin: dict) -> dict[str, dict]:
    """The Liberty's timing tables by related pin; a table in two timing groups is a miss."""
    # groups without `when`; one pin may have a group per timing type, each table name at most
    # once per pin
    lib_tabs: dict[str, dict] = {}
    for key, tg in out_pin["timing"].items():
        if " when " in key:
            continue
        pin = tg.get("related_pin") or key.split(":")[0]
        for name, t in tg["tables"].items():
            if name not in TIME_TABLES:
                continue
            if name in lib_tabs.setdefault(pin, {}):
                j.miss.append(f"{pin}->{j.output} {name}: in two timing groups of the Liberty")
            lib_tabs[pin][name] = t
    return lib_tabs


def _compare_tables_of_each_input(j: _IndependentJudge, out_pin: dict, lib_tabs: dict) -> None:
    """Each input's timing and internal_power tables against the bench's, input by input."""
    output, miss = j.output, j.miss
    bench_tabs = j.indep.get("tables", {})
    pins = list(bench_tabs) + [p for p in list(j.indep.get("pins", {})) + list(lib_tabs)
                               + list(out_pin.get("internal_power") or {}) if p not in bench_tabs]
    pins = list(dict.fromkeys(pins))
    if not pins:
        miss.append("neither the independent bench's result nor the Liberty cell has an arc")
    for pin in pins:
        if pin not in bench_tabs and (lib_tabs.get(pin) or (out_pin.get("internal_power") or {}).get(pin)):
            miss.append(f"{pin}->{output}: no tables in the independent bench's result")
            continue
        if pin not in bench_tabs:
            continue
        _compare_timing_tables(j, pin, bench_tabs[pin], lib_tabs.get(pin))
        _compare_internal_power(j, pin, bench_tabs[pin],
                                (out_pin.get("internal_power") or {}).get(pin))


def _compare_timing_tables(j: _IndependentJudge, pin: str, bt: dict, lt: dict | None) -> None:
    """One input's cell_rise/_fall and rise_/fall_transition tables, every entry."""
    output, miss, u = j.output, j.miss, j.u
    if lt is None:
        miss.append(f"no timing {pin}->{output} in the Liberty cell")
        return
    for name in TIME_TABLES:
        if name not in bt and name not in lt:
            continue              # an edge this pin has no arc for, on both sides
        if name not in bt:
            miss.append(f"{pin}->{output} {name}: a table in the Liberty for an edge "
                        f"the independent bench has no arc for")
            continue
        ref = j.bench_table(pin, name, lambda x, k: x / u["time"])
        if ref is not None:
            j.cmp_table(f"{pin}->{output} {name}", lt.get(name), ref, j.t_tol)


def _compare_internal_power(j: _IndependentJudge, pin: str, bt: dict, ip: dict | None) -> None:
    """One input's rise_/fall_power tables against internal_energy of the bench's energy."""
    output, miss, vdd = j.output, j.miss, j.indep.get("vdd")
    loads = j.indep.get("index_2_f") or []
    if ip is None:
        miss.append(f"{pin}->{output} internal_power: no table")
        return
    for name, key in POWER_TABLES.items():
        if key not in bt and name not in ip:
            continue
        if key not in bt:
            miss.append(f"{pin}->{output} {name}: a table in the Liberty for an edge the "
                        f"independent bench has no arc for")
            continue
        ref = j.bench_table(pin, key, lambda x, k: internal_energy(x, loads[k], vdd) / j.e_unit)
        if ref is not None:
            j.cmp_table(f"{pin}->{output} {name}", ip.get(name), ref, j.e_tol)


def _compare_input_capacitances(j: _IndependentJudge, lib_cell: dict) -> None:
    """Each input's rise_/fall_capacitance and capacitance against the bench's charges."""
    miss, u, c_tol = j.miss, j.u, j.c_tol
    if not j.indep.get("pins"):
        miss.append("the independent bench's result has no input charges")
    for pin, d in j.indep.get("pins", {}).items():
        lp = lib_cell["pins"].get(pin)
        if lp is None:
            miss.append(f"no pin {pin} in the Liberty cell")
            continue
        edge = {}
        for e in EDGES:
            qs = [d[k] for k in (f"{e}_switching", f"{e}_holding") if k in d]
            if not qs:
                miss.append(f"{pin}: the independent bench's result lacks the {e} input charges: "
                            f"{sorted(d)}")
                break
            edge[e] = greatest(qs)
        if len(edge) != 2:
            continue
        j.cmp(f"{pin} rise_capacitance", lp["rise_capacitance"], edge["rise"] / u["cap"], c_tol)
        j.cmp(f"{pin} fall_capacitance", lp["fall_capacitance"], edge["fall"] / u["cap"], c_tol)
        j.cmp(f"{pin} capacitance", lp["capacitance"], (edge["rise"] + edge["fall"]) / 2 / u["cap"],
              c_tol)


def _compare_leakage(j: _IndependentJudge, lib_cell: dict) -> None:
    """Each leakage state and cell_leakage_power (mean of the states) against the bench's."""
    miss, u, l_tol = j.miss, j.u, j.l_tol
    leak = j.indep.get("leakage") or {}
    for w, p in leak.items():
        j.cmp(f"leakage when {w}", lib_cell["leakage"].get(w), p / u["power"], l_tol)
    extra = set(lib_cell["leakage"]) - set(leak)
    if extra:
        miss.append(f"leakage states not re-simulated: {sorted(extra)}")
    if leak:
        j.cmp("cell_leakage_power", lib_cell["cell_leakage_power"],
              mean_leakage(leak) / u["power"], l_tol)
    else:
        miss.append("the independent bench's result has no leakage states")


def compare_liberty_file(lib_path: Path | str, cell_name: str, indep: dict,
                         spec: dict | None = None, output: str = "Y") -> Misses:
    """compare_independent on one cell of a Liberty file.  A file that does not parse, lacks
    the cell, or whose header and axes (dicelo.char.libframe) cannot be read or are not those
    the bench ran with (indep["frame"]) is a miss."""
    from .liberty import parse_liberty
    spec = spec or load_spec()
    try:
        lib = parse_liberty(lib_path)
    except (ToolError, OSError) as e:
        return Misses([f"{cell_name}: Liberty {lib_path} not read: {e}"])
    if cell_name not in lib["cells"]:
        return Misses([f"{cell_name} not in {lib_path}"])
    from .libframe import frame_of
    try:
        fr = frame_of(lib, str(lib_path), float(spec["liberty"]["index_match_rel"]))
    except FrameError as e:
        return Misses([f"{cell_name}: header of {lib_path} not read for the independent bench: {e}"])
    try:
        ran = Frame.from_dict(indep["frame"])
    except (KeyError, TypeError, FrameError):
        ran = None
    if ran is not None and ran != fr:
        return Misses([f"{cell_name}: the independent bench ran with another header's stimulus "
                       f"and measurement than {lib_path}'s (differing: "
                       f"{', '.join(fr.differences(ran))})"])
    return compare_independent(lib["cells"][cell_name], indep, spec, output)


def _rel(p: Path) -> str:
    try:
        return Path(p).resolve().relative_to(ROOT).as_posix()
    except ValueError:
        return str(p)


def independent_check(corner: str, netlist: str = "pex", spec: dict | None = None,
                      run_dir: Path | None = None, keep: dict | None = None,
                      lib_path: Path | str | None = None, jobs: int | None = None,
                      also: list[Path | str] | tuple = (),
                      cells: list[str] | None = None) -> list[str]:
    """Every cell's entry of the committed Liberty at `corner` (or `lib_path`) and of each
    Liberty of `also` (the build passes the one its Liberty step characterised) against the
    independent bench run on `netlist` ('pex', 'schematic' or a path), every table entry.
    The bench's stimulus and measurement come from the judged file's header and axes
    (dicelo.char.libframe.read_frame): one run for the files whose frames are equal (the
    usual case), one more for each other frame.  A file whose header cannot be read, or that
    is missing, is a miss of every cell.  Every cell (or those named in `cells`) in the same
    sessions (independent_many; run_dir/sessions or build/independent/<corner>), each cell's
    result.json in run_dir/<cell> or its build step folder indep_<corner>.  A run that cannot
    complete is a miss of every cell in it, a missing netlist of its cell.  `keep`, when
    given, receives each cell's independent_bench() result by cell name for the first file
    (lib_path), with "entries_compared" (Liberty entries judged), "table_entries_compared"
    and "worst_entry" ([ratio to limit, where]) added.  Misses of a file of `also` carry its
    path."""
    from .liberty import netlist_for
    from ..spec import all_cells
    spec = spec or load_spec()
    lib_path = Path(lib_path or paths.liberty_path(spec["corners"][corner]["liberty_name"],
                                                   spec["library"]["name"]))
    libs = [lib_path] + [Path(p) for p in also]
    miss = []
    cells_ = [c for c in all_cells(spec) if cells is None or c.name in cells]
    if cells is not None and {c.name for c in cells_} != set(cells):
        return [f"{corner}: cells {sorted(set(cells) - {c.name for c in cells_})} are not defined"]
    frames: list[Frame | None] = []
    for p in libs:
        try:
            frames.append(read_frame(p, float(spec["liberty"]["index_match_rel"])))
        except FrameError as e:
            frames.append(None)
            miss += [f"{corner}: {c.name}: {_rel(p)}: independent bench not run, its header "
                     f"not read: {e}" for c in cells_]
    runs: list[Frame] = list(dict.fromkeys(f for f in frames if f is not None))
    if not runs:
        return miss
    use, duts, rdirs = [], [], []
    for cell in cells_:
        try:
            nl = require_file(netlist_for(cell, netlist), "netlist")
        except (ToolError, OSError) as e:
            miss.append(f"{corner}: {cell.name}: independent bench not run: {e}")
            continue
        use.append(cell)
        duts.append(as_dut(cell, nl))
        rdirs.append(Path(run_dir) / cell.name if run_dir else paths.step_dir(cell.name, f"indep_{corner}"))
    if not duts:
        return miss
    sessions = Path(run_dir) / "sessions" if run_dir else paths.BUILD / "independent" / corner
    results: dict[Frame, list[dict]] = {}
    for n, fr in enumerate(runs):
        suffix = "" if n == 0 else f"_frame{n}"
        try:
            results[fr] = independent_many(
                duts, corner, sessions.with_name(sessions.name + suffix), spec, "all", jobs,
                [d.with_name(d.name + suffix) for d in rdirs], fr)
        except (ToolError, OSError) as e:
            miss += [f"{corner}: {c.name}: independent bench not run: {e}" for c in use]
    for k, (p, fr) in enumerate(zip(libs, frames)):
        if fr is None or fr not in results:
            continue
        label = "" if k == 0 else f"{_rel(p)}: "
        for cell, ind in zip(use, results[fr]):
            m = compare_liberty_file(p, cell.name, ind, spec, cell.outputs[0])
            if keep is not None and k == 0:
                keep[cell.name] = {**ind, "entries_compared": m.compared,
                                   "table_entries_compared": m.table_entries,
                                   "worst_entry": list(m.worst) if m.worst else None}
            miss += [f"{corner}: {cell.name}: {label}{x}" for x in m]
    return miss


def main(argv: list[str] | None = None) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="python -m dicelo.char.charlib",
                                 description="independent bench against the committed Liberty")
    ap.add_argument("--corner", action="append", help="corner (default: every corner)")
    ap.add_argument("--netlist", default="pex", help="pex | schematic | path (default pex)")
    ap.add_argument("--jobs", type=int, help="ngspice sessions at once (default: usable cores)")
    ap.add_argument("--also", action="append", default=[],
                    help="a further Liberty file judged against the same run (e.g. the build's "
                         "build/liberty/<corner>/<file>); with one --corner")
    a = ap.parse_args(argv)
    spec = load_spec()
    corners = a.corner or list(spec["corners"])
    if a.also and len(corners) != 1:
        ap.error("--also needs exactly one --corner")
    bad = 0
    for c in corners:
        keep: dict = {}
        t0 = time.monotonic()
        miss = independent_check(c, a.netlist, spec, keep=keep, jobs=a.jobs, also=a.also)
        for m in miss:
            print(f"MISS {m}")
        for name, k in keep.items():
            w = k["worst_entry"]
            print(f"{c}: {name}: {k['entries_compared']} Liberty entries compared "
                  f"({k['table_entries_compared']} table entries), bench {k['wall_s']:.1f} s"
                  + (f", nearest its limit: {w[1]} at {w[0]:.3f} of the limit" if w else ""))
        print(f"{c}: {'PASS' if not miss else f'FAIL ({len(miss)} misses)'} "
              f"in {time.monotonic() - t0:.1f} s")
        bad += bool(miss)
    return 1 if bad else 0


if __name__ == "__main__":
    import sys
    sys.exit(main())
