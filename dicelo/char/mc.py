"""Monte Carlo hold and overwrite on the kit's mismatch sections (`python -m dicelo.char.mc <cell>`).

For each mismatch corner of the specification's [mc] (the kit's `*_mm` library sections, each
with its temperature, supply and overwrite limit), N copies of the cell's extraction with
parasitic C are simulated, each copy with its own input sources and load: in the `*_mm`
sections every device instance draws its own threshold offset, so each copy is one sample.
The N samples of a corner are split into chunks of [mc] chunk_samples (the last holds the
rest), one ngspice session (one thread) per chunk; chunk k runs `setseed` with its own seed,
seed * [mc] chunk_seed_stride + k, before its deck is read (a control script that sources the
deck), so that the same seed gives the same draw (shared sign-off notes, ngspice), and each
sample keeps its index over the whole corner (chunk k's first sample is k * chunk_samples).

Each session reads a subset of the kit's library section (model_subset): the section's own
lines, every parameter line of the files it includes, and of the device models only the
subcircuits the netlist instantiates (the kit's text, copied).  Reading the whole section took
4 to 7 s of each session (runs of 2026-12-18, reports/mc_step.md); the subset gives the same
figures, sample for sample, as the whole section (tests/char/test_mc.py, reports/mc_step.md).

N comes from the specification's yield target y and confidence c: zero failures in
N = ceil(ln(1 - c) / ln(y)) samples shows a yield of at least y at confidence c; a corner run
with fewer samples is below target whatever its samples did (verdict_rows).

The stimulus walks five phases of [mc] phase_ns each, chosen from the cell's next_state:
start (every input 0, Y = 0), hold 0 (a vector that keeps either value of Y), overwrite to 1
(the nearest vector that sets Y), hold 1 (the holding vector again), overwrite to 0 (the
nearest vector that clears Y).  Each sample must keep Y within [mc] hold_swing_frac * VDD of
its rail over both hold phases (hold), and reach the new rail (within the same swing) no later
than the corner's overwrite_ns_max after the input edge's midpoint (overwrite).  A run that
cannot be judged (ngspice error, a run that stops early, a missing waveform) raises McError:
it is never a pass.

Static hold.  A hold phase of the transient is [mc] phase_ns long: a cell that keeps a state
only on the charge of a node no device holds passes it (issue 30: the Martin cell with its
keeper on a node of its own lost Y = 1 at DC and held it over every window).  So each sample is
also judged on every state in which next_state holds Y with either value (hold_states: the
input vectors v with f(v, 0) = 0 and f(v, 1) = 1, each with Y = 0 and Y = 1; dicelo.logic): one
DC operating point per state in the same session, after the transient, on the same copies (the
same draw), each sample's inputs at the state (the input sources' DC values, set in the deck for
the first state and changed by ngspice `alter` where a later state's differ).  Y is
started at the state by `.nodeset v(y_<s>)` = VDD: ngspice solves first with the node held at
that value (every inner node then takes the value this Y and the inputs imply, for a cell
whose feedback loops all pass through Y: inner_loops), then releases it and iterates to the
cell's own DC solution, so a state that no device keeps moves off its rail there.  One
nodeset value serves both states: for Y = 0 every source is raised by VDD (VGND at VDD, VPWR at
2 VDD, each input VDD above its level: the input sources stand on VGND), so that the node set
at VDD starts at the ground rail;
a DC point is unchanged by one constant added to every source (each device sees differences of
its terminal voltages; at DC nothing else ties a node to ngspice's ground).  The `.ic` of the
transient holds Y at 0 in the transient's own operating point and overrides the nodeset there;
VGND is 0 V throughout the transient: its waveforms are those of the deck without the static
points (input sources from ngspice's ground, no DC values, no nodesets) within ngspice's
convergence tolerances (1.5e-7 V at most in the run of tests/char/test_mc.py).
Each sample must end within [mc] hold_swing_frac * VDD of the state's rail (measured from the
rails the point itself reports).  Each point writes its rails and every sample's inputs beside
Y; a point whose rails or inputs are not those of its state (within [mc] static_source_tol_v),
a missing point, a point with other than one row, or a sample without a finite value raises
McError.
"""
from __future__ import annotations

import argparse
import json
import math
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import paths
from .charlib import crossing
from ..logic import input_rows, next_state_fn
from ..ngspice import model_lib, read_wrdata, simulate
from ..spec import Cell, all_cells, load_spec
from ..tools import ToolError, require_file

CHECKS = ("hold 0", "overwrite to 1", "hold 1", "overwrite to 0")
STATIC = "static hold"          # the check of each held state at DC, named with its state
STATIC_DATA = "mc_static{k}.data"   # the DC point of hold state k of a session


class McError(ToolError):
    pass


def sample_count(yield_target: float, confidence: float) -> int:
    """Samples with zero failures that show `yield_target` at `confidence`."""
    if not 0 < yield_target < 1 or not 0 < confidence < 1:
        raise McError(f"yield target {yield_target!r} and confidence {confidence!r} must lie "
                      "strictly between 0 and 1")
    return math.ceil(math.log(1 - confidence) / math.log(yield_target))


@dataclass(frozen=True)
class McCorner:
    name: str
    lib_section: str
    temp_c: float
    vdd: float
    overwrite_ns_max: float


def corners_for(cell_name: str, spec: dict) -> list[McCorner]:
    """The mismatch corners [mc.corners] lists for this cell (a corner with `cells` is run
    for those cells only)."""
    out = []
    for name, c in spec["mc"]["corners"].items():
        if "cells" in c and cell_name not in c["cells"]:
            continue
        out.append(McCorner(name, c["lib_section"], float(c["temp_c"]), float(c["vdd"]),
                            float(c["overwrite_ns_max"])))
    if not out:
        raise McError(f"{cell_name}: no mismatch corner in spec [mc.corners]")
    return out


def chunks(n: int, seed: int, spec: dict) -> list[dict]:
    """The sessions of one corner: chunk k holds samples first .. first + count - 1 (global
    indices), at most [mc] chunk_samples each, the last the rest, n in all; its seed is
    seed * [mc] chunk_seed_stride + k, so that two chunks of a corner (and two base seeds)
    never share a draw."""
    size, stride = int(spec["mc"]["chunk_samples"]), int(spec["mc"]["chunk_seed_stride"])
    if n < 1 or size < 1:
        raise McError(f"samples per corner ({n}) and [mc] chunk_samples ({size}) must be at least 1")
    count = math.ceil(n / size)
    if count > stride:
        raise McError(f"{count} chunks of {size} samples: more than [mc] chunk_seed_stride "
                      f"({stride}), so chunk seeds would repeat")
    return [{"chunk": k, "first": k * size, "count": min(size, n - k * size),
             "seed": seed * stride + k} for k in range(count)]


# ------------------------------------------------------------------------------ models
_INCLUDE = re.compile(r"^\.include\s+['\"]?([^'\"\s]+)['\"]?\s*$", re.I)


def _devices(netlist_text: str) -> set[str]:
    """Subcircuits the netlist instantiates and does not define (the kit's devices)."""
    used, defined, cards = set(), set(), []
    for ln in netlist_text.splitlines():          # continuation lines joined to their card
        if ln.startswith("+") and cards:
            cards[-1] += " " + ln[1:]
        else:
            cards.append(ln)
    for ln in cards:
        tok = ln.split()
        if not tok:
            continue
        if tok[0].lower() == ".subckt" and len(tok) > 1:
            defined.add(tok[1].lower())
        elif tok[0][0] in "xX":
            names = [t for t in tok[1:] if "=" not in t]
            if names:
                used.add(names[-1].lower())
    return used - defined


def _subset_file(path: Path, used: set[str], found: set[str], depth: int = 0) -> list[str]:
    """The lines of one kit file kept in the subset: top-level lines but `.model` cards,
    every included file the same way, and the `.subckt` blocks of the `used` devices."""
    if depth > 20:
        raise McError(f"{path}: includes nested deeper than 20 files")
    path = require_file(path, "kit model file")
    out, keep, depth_s, skip_model = [], False, 0, False
    for ln in path.read_text(errors="replace").splitlines():
        s = ln.strip()
        low = s.lower()
        if depth_s:                               # inside a .subckt block
            if low.startswith(".subckt"):
                depth_s += 1
            elif low.startswith(".ends"):
                depth_s -= 1
            if keep:
                out.append(ln)
            continue
        if not s or s.startswith("*"):
            continue
        if skip_model:
            if s.startswith("+"):
                continue
            skip_model = False
        if low.startswith(".subckt"):
            name = s.split()[1].lower()
            depth_s, keep = 1, name in used
            if keep:
                found.add(name)
                out.append(ln)
        elif low.startswith(".model"):
            skip_model = True
        elif low.startswith(".lib"):
            raise McError(f"{path}: a .lib line inside a library section is not read here: {s!r}")
        elif (m := _INCLUDE.match(s)):
            out += _subset_file(path.parent / m.group(1), used, found, depth + 1)
        else:
            out.append(ln)
    if depth_s:
        raise McError(f"{path}: a .subckt block has no .ends")
    return out


def model_subset(netlist: Path, section: str, spec: dict, out_dir: Path) -> Path:
    """A library file with one section, `section`, holding what the netlist needs of the kit's
    section of that name: its own lines, every included file's lines but its `.model` cards
    and its `.subckt` blocks of devices the netlist does not instantiate (dicelo.ngspice's
    model_lib; the kit's text, in its order).  Raises McError for a section the kit lacks or
    a device none of its files defines."""
    lib = require_file(model_lib(spec), "the kit's model library")
    lines = lib.read_text(errors="replace").splitlines()
    start = [i for i, ln in enumerate(lines) if ln.split()[:2] == [".lib", section]]
    end = [i for i, ln in enumerate(lines) if ln.split()[:2] == [".endl", section]]
    if len(start) != 1 or len(end) != 1 or end[0] < start[0]:
        raise McError(f"no section {section!r} (one .lib {section} ... .endl {section}) in {lib}")
    used = _devices(Path(netlist).read_text(errors="replace"))
    found: set[str] = set()
    body = []
    for ln in lines[start[0] + 1:end[0]]:
        s = ln.strip()
        if not s or s.startswith("*"):
            continue
        m = _INCLUDE.match(s)
        body += _subset_file(lib.parent / m.group(1), used, found) if m else [ln]
    missing = sorted(used - found)
    if missing:
        raise McError(f"{netlist}: no subcircuit for {missing} in section {section} of {lib}")
    out = Path(out_dir) / f"models_{section}.lib.spice"
    out.write_text(f"* dicelo.char.mc: subset of section {section} of {lib} for {sorted(used)}\n"
                   f".lib {section}\n" + "\n".join(body) + f"\n.endl {section}\n")
    return out


# ------------------------------------------------------------------------------ hold states
def hold_vectors(cell: Cell) -> list[tuple[int, ...]]:
    """The input vectors at which the cell's next_state holds Y whichever its value
    (f(v, 0) = 0 and f(v, 1) = 1), in binary order: the transient's hold phases and the static
    check's states both come from here."""
    f = next_state_fn(cell)
    return [v for v in input_rows(len(cell.inputs)) if f(v, 0) == 0 and f(v, 1) == 1]


def hold_states(cell: Cell) -> list[tuple[tuple[int, ...], int]]:
    """(input vector, Y) for every state in which the cell's next_state holds Y whichever its
    value: each vector of hold_vectors with Y = 0 then Y = 1.  Raises McError for a cell that
    holds no state."""
    out = [(v, y) for v in hold_vectors(cell) for y in (0, 1)]
    if not out:
        raise McError(f"{cell.name}: next_state holds Y at no input vector")
    return out


def state_name(cell: Cell, vec: tuple[int, ...], y: int) -> str:
    """The static check of one hold state, e.g. 'static hold A=0 B=1 Y=1'."""
    return (f"{STATIC} " + " ".join(f"{p}={b}" for p, b in zip(cell.inputs, vec))
            + f" {cell.outputs[0]}={y}")


def checks(cell: Cell) -> tuple[str, ...]:
    """Every check a sample of the cell is judged on: the transient's four, then the static
    check of each hold state."""
    return CHECKS + tuple(state_name(cell, v, y) for v, y in hold_states(cell))


def inner_loops(cell: Cell) -> list[list[str]]:
    """Feedback loops of the cell's definition that do not pass through its output: with the
    rails, the inputs and Y fixed, the nets joined through device channels form groups; a group
    depends on the group of each device gate in it; each cycle of these dependencies
    (a group that gates itself included) is given as its nets.  The static check sets Y alone
    at the start of its DC point, so it cannot start a cell with such a loop in its state."""
    fixed = {cell.supply, cell.ground, cell.nwell, cell.pwell, *cell.inputs, *cell.outputs}
    parent: dict[str, str] = {}

    def find(n: str) -> str:
        while parent[n] != n:
            n = parent[n]
        return n
    for d in cell.devices:
        free = [n for n in (d.d, d.s) if n not in fixed]
        for n in free:
            parent.setdefault(n, n)
        if len(free) == 2:
            parent[find(free[0])] = find(free[1])
    deps: dict[str, set[str]] = {find(n): set() for n in parent}
    for d in cell.devices:
        if d.g in fixed or d.g not in parent:
            continue
        for n in (d.d, d.s):
            if n not in fixed:
                deps[find(n)].add(find(d.g))
    loops, done = [], set()
    for start in sorted(deps):                  # a cycle through `start` by depth-first search
        stack = [(start, [start])]
        while stack:
            node, path = stack.pop()
            for nxt in sorted(deps[node]):
                if nxt == start:
                    key = frozenset(path)
                    if key not in done:
                        done.add(key)
                        loops.append(sorted(n for n in parent if find(n) in key))
                elif nxt not in path and nxt > start:
                    stack.append((nxt, path + [nxt]))
    return loops


# ------------------------------------------------------------------------------ stimulus
def phases(cell: Cell) -> list[tuple[str, tuple[int, ...], int]]:
    """(phase, input vector, Y expected at its end) for the five phases: start, hold 0,
    overwrite to 1, hold 1, overwrite to 0.  The holding vector is the first (in binary order)
    that keeps both values of Y; each overwrite vector is the nearest (fewest inputs changed,
    then binary order) that sets or clears Y.  Raises McError for a cell without them."""
    f = next_state_fn(cell)
    vecs = input_rows(len(cell.inputs))
    hold = hold_vectors(cell)
    if f(vecs[0], 0) != 0 or not hold:
        raise McError(f"{cell.name}: no start at every input 0 with Y = 0, or no vector that "
                      "holds both values of Y")
    h = hold[0]

    def nearest(ok):
        cands = [v for v in vecs if ok(v)]
        if not cands:
            raise McError(f"{cell.name}: no input vector sets or clears Y")
        return min(cands, key=lambda v: (sum(a != b for a, b in zip(v, h)), v))
    up = nearest(lambda v: f(v, 0) == 1 and f(v, 1) == 1)
    down = nearest(lambda v: f(v, 1) == 0 and f(v, 0) == 0)
    return [("start", vecs[0], 0), ("hold 0", h, 0), ("overwrite to 1", up, 1),
            ("hold 1", h, 1), ("overwrite to 0", down, 0)]


def _pwl(points) -> str:
    return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def deck(netlist: Path, cell: Cell, corner: McCorner, n: int, spec: dict,
         lib: Path | None = None) -> tuple[str, list[str]]:
    """The deck of one session: n copies, each with its own sources and load; wrdata vectors.
    `lib`: the model library holding the corner's section (default: the kit's)."""
    mc = spec["mc"]
    ph = phases(cell)
    P = mc["phase_ns"] * 1e-9
    ramp = mc["input_ramp_ns"] * 1e-9
    stop = len(ph) * P
    v = corner.vdd
    states = hold_states(cell)
    first = states[0][0]                      # the inputs of the first static point
    lines = [f"* dicelo.char.mc {cell.name} at {corner.name} ({corner.lib_section}), {n} samples",
             f".lib {lib or model_lib(spec)} {corner.lib_section}",
             f".include {Path(netlist).resolve()}",
             f".temp {corner.temp_c}",
             f"VPWR vpwr 0 {v}", "VGND vgnd 0 0"]
    vectors = []
    for s in range(n):
        for k, pin in enumerate(cell.inputs):
            pts, lvl = [(0.0, v * ph[0][1][k])], v * ph[0][1][k]
            for j, (_, vec, _) in enumerate(ph[1:], start=1):
                new = v * vec[k]
                if new != lvl:
                    pts += [(j * P, lvl), (j * P + ramp, new)]
                    lvl = new
            pts.append((stop, lvl))
            # from VGND, so that raising VGND raises the input (static points); DC: the
            # level of the first static point (a DC value serves ngspice's `op` only; the
            # transient starts from the PWL's value at 0)
            lines.append(f"V{pin}_{s} {pin.lower()}_{s} vgnd DC {v * first[k]:.15g} {_pwl(pts)}")
        conn = {p: f"{p.lower()}_{s}" for p in cell.inputs}
        conn.update({cell.outputs[0]: f"y_{s}", cell.supply: "vpwr", cell.ground: "vgnd",
                     cell.nwell: "vpwr", cell.pwell: "vgnd"})
        lines.append(f"X{s} " + " ".join(conn[p] for p in cell.ports) + f" {cell.name}")
        lines.append(f"CL{s} y_{s} 0 {mc['load_pf']}p")
        lines.append(f".ic v(y_{s})=0")      # the start state, also for a cell whose keeper
                                               # wins against its inputs at the operating point
        # the static check's start (module docstring); the .ic above overrides it in the
        # transient's operating point
        lines.append(f".nodeset v(y_{s})={v}")
        vectors.append(f"v(y_{s})")
    lines += [f".option {mc['solver']}", ".control", f"tran {mc['max_step_ps']}p {stop:.6g}",
              "wrdata mc.data " + " ".join(vectors)]
    held = first
    for k, (vec, y) in enumerate(states):
        off = 0.0 if y else v               # Y = 0: every source VDD up, the nodeset at ground
        lines += [f"echo dicelo.char.mc {state_name(cell, vec, y)}",
                  f"alter VPWR dc = {off + v:.15g}", f"alter VGND dc = {off:.15g}"]
        # only the inputs whose level changes (each `alter` took about 4 ms of a session of
        # 115 copies of c2r_1, run of 2026-12-18 11:25 UTC)
        lines += [f"alter V{pin}_{s} dc = {v * vec[i]:.15g}"
                  for s in range(n) for i, pin in enumerate(cell.inputs) if vec[i] != held[i]]
        held = vec
        lines += ["op", f"wrdata {STATIC_DATA.format(k=k)} " + " ".join(static_vectors(cell, n))]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", vectors


def static_vectors(cell: Cell, n: int) -> list[str]:
    """What each static point writes: the rails, every sample's Y, every sample's inputs."""
    return (["v(vgnd)", "v(vpwr)"] + [f"v(y_{s})" for s in range(n)]
            + [f"v({pin.lower()}_{s})" for s in range(n) for pin in cell.inputs])


def read_static(run_dir: Path, cell: Cell, n: int) -> list[dict]:
    """The static points of one session, one per hold state (hold_states order): the state,
    the rails, each sample's Y and inputs.  A missing or unreadable point, or one with other
    than one row, raises (McError, or ToolError from the reader)."""
    out = []
    names = static_vectors(cell, n)
    for k, (vec, y) in enumerate(hold_states(cell)):
        f = require_file(Path(run_dir) / STATIC_DATA.format(k=k), f"static point {state_name(cell, vec, y)}")
        w = read_wrdata(f, names)
        if len(w["x"]) != 1:
            raise McError(f"{cell.name}: static point {state_name(cell, vec, y)} has {len(w['x'])} "
                          "rows, not one (not an operating point)")
        out.append({"state": (tuple(vec), y), "vgnd": float(w["v(vgnd)"][0]),
                    "vpwr": float(w["v(vpwr)"][0]),
                    "y": np.array([w[f"v(y_{s})"][0] for s in range(n)]),
                    "inputs": np.array([[w[f"v({p.lower()}_{s})"][0] for p in cell.inputs]
                                        for s in range(n)])})
    return out


# ------------------------------------------------------------------------------ judging
def judge(t: np.ndarray, ys: list[np.ndarray], cell: Cell, corner: McCorner, spec: dict, *,
          static: list[dict]) -> dict:
    """Per-sample figures and failures, summarised (judge_samples, summarise)."""
    return summarise(judge_samples(t, ys, cell, corner, spec, static=static), cell, corner)


def judge_static(static: list[dict], n: int, cell: Cell, corner: McCorner, spec: dict,
                 first: int = 0) -> list[dict]:
    """Each sample's static figures: for every hold state, its margin (V: how far inside the
    state's swing Y ended at the DC point, from the rails the point reports; negative:
    outside) and the states it lost.  `static` as read_static gives it, n samples, the first
    sample `first` of the corner.  Raises McError for points of other states or in another
    order, rails or inputs not those of the state, a sample count other than n, a value that
    is not finite."""
    mc = spec["mc"]
    v, tol = corner.vdd, float(mc["static_source_tol_v"])
    want = hold_states(cell)
    got = [tuple(p.get("state", ())) for p in static]
    if got != want:
        raise McError(f"{cell.name} at {corner.name}: static points for states {got}, "
                      f"not {want}")
    out = [{"margins": {}, "failed": []} for _ in range(n)]
    for p, (vec, y) in zip(static, want):
        name = state_name(cell, vec, y)
        off = 0.0 if y else v
        ys, ins = np.asarray(p["y"], dtype=float), np.asarray(p["inputs"], dtype=float)
        if ys.shape != (n,) or ins.shape != (n, len(cell.inputs)):
            raise McError(f"{cell.name} at {corner.name}: {name}: {ys.shape[0] if ys.ndim else 0} "
                          f"values of Y for {n} samples, or inputs of shape {ins.shape}")
        vals = np.concatenate([ys, ins.ravel(), [p["vgnd"], p["vpwr"]]])
        if not np.all(np.isfinite(vals)):
            raise McError(f"{cell.name} at {corner.name}: {name}: a value that is not finite")
        rails = (p["vgnd"] - off, p["vpwr"] - off - v)
        if max(abs(r) for r in rails) > tol:
            raise McError(f"{cell.name} at {corner.name}: {name}: rails at {p['vgnd']:.6g} and "
                          f"{p['vpwr']:.6g} V, not {off:.6g} and {off + v:.6g} V")
        set_to = off + v * np.array(vec, dtype=float)
        bad = np.nonzero(np.any(np.abs(ins - set_to) > tol, axis=1))[0]
        if len(bad):
            raise McError(f"{cell.name} at {corner.name}: {name}: sample {first + int(bad[0])}'s "
                          f"inputs at {ins[bad[0]].tolist()} V, not {set_to.tolist()} V")
        span = p["vpwr"] - p["vgnd"]
        swing = mc["hold_swing_frac"] * span
        rel = ys - p["vgnd"]
        margins = (rel - (span - swing)) if y else (swing - rel)
        for i, m in enumerate(margins):
            out[i]["margins"][f"{name} margin_v"] = float(m)
            if m < 0:
                out[i]["failed"].append(name)
    return out


def judge_samples(t: np.ndarray, ys: list[np.ndarray], cell: Cell, corner: McCorner, spec: dict,
                  first: int = 0, *, static: list[dict]) -> list[dict]:
    """Per-sample figures and failures.  `t` the time axis (s), `ys` one waveform per sample,
    the first of them sample `first` of the corner; `static` the session's static points
    (read_static; judge_static).  Hold margin: how far (V) the output stayed inside its swing
    over a hold phase (negative: outside); overwrite time: input edge midpoint to the output
    inside the new rail's swing; static margins: judge_static."""
    mc = spec["mc"]
    P = mc["phase_ns"] * 1e-9
    ramp = mc["input_ramp_ns"] * 1e-9
    ph = phases(cell)
    stop = len(ph) * P
    if len(t) < 2 or t[-1] < stop * (1 - 1e-6):
        raise McError(f"{cell.name} at {corner.name}: the run stopped at "
                      f"{(t[-1] if len(t) else 0) * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")
    swing = mc["hold_swing_frac"] * corner.vdd
    limit = corner.overwrite_ns_max * 1e-9
    samples = []
    for i, y in enumerate(ys):
        if y is None or len(y) != len(t) or not np.all(np.isfinite(y)):
            raise McError(f"{cell.name} at {corner.name}: sample {first + i} has no whole waveform")
        rec = {"index": first + i, "failed": []}
        for j, (name, _, target) in enumerate(ph):
            t0, t1 = j * P, (j + 1) * P
            sel = (t >= t0) & ((t < t1) if j < len(ph) - 1 else (t <= t1))   # half open
            if name.startswith("hold"):
                w = y[sel]
                margin = (swing - w.max()) if target == 0 else (w.min() - (corner.vdd - swing))
                rec[f"{name} margin_v"] = float(margin)
                if margin < 0:
                    rec["failed"].append(name)
            elif name.startswith("overwrite"):
                edge = t0 + ramp / 2
                level = swing if target == 0 else corner.vdd - swing
                inside = (y <= level) if target == 0 else (y >= level)
                last = np.nonzero(sel)[0][-1]
                # the first crossing into the new rail's swing after the edge (interpolated),
                # and the output inside it from there to the phase's end
                try:
                    tc = crossing(t, y, level, rising=target == 1, t_from=edge, t_to=t1)
                except ToolError:
                    tc = math.inf
                k = np.searchsorted(t, tc, side="right") if math.isfinite(tc) else None
                ok = k is not None and bool(np.all(inside[k:last + 1]))
                rec[f"{name} ns"] = (tc - edge) * 1e9 if math.isfinite(tc) else None
                if not ok or tc - edge > limit:
                    rec["failed"].append(name)
        samples.append(rec)
    for rec, st in zip(samples, judge_static(static, len(ys), cell, corner, spec, first)):
        rec.update(st["margins"])
        rec["failed"] += st["failed"]
    return samples


def summarise(samples: list[dict], cell: Cell, corner: McCorner) -> dict:
    """Counts of each check's failures (the static checks by state, and the samples that
    fail any of them), the failing samples, the worst hold margin of the transient, the worst
    static margin and the slowest overwrite over every sample."""
    margins = [s[k] for s in samples for k in ("hold 0 margin_v", "hold 1 margin_v")]
    static_keys = [f"{state_name(cell, v, y)} margin_v" for v, y in hold_states(cell)]
    static = [s[k] for s in samples for k in static_keys]
    times = [s[k] for s in samples for k in ("overwrite to 1 ns", "overwrite to 0 ns")]
    failing = [{"index": s["index"], "corner": corner.name, "checks": s["failed"]}
               for s in samples if s["failed"]]
    return {"cell": cell.name, "corner": corner.name, "lib_section": corner.lib_section,
            "samples": len(samples),
            "failures": {c: sum(c in s["failed"] for s in samples) for c in checks(cell)},
            "static_failing_samples": sum(any(c.startswith(STATIC) for c in s["failed"])
                                          for s in samples),
            "failing": failing,
            "per_sample": [{k: v for k, v in s.items() if k != "failed"} for s in samples],
            "worst_hold_margin_v": min(margins),
            "worst_static_margin_v": min(static),
            "slowest_overwrite_ns": (None if any(x is None for x in times) else max(times)),
            "yield": 1 - len(failing) / len(samples)}


def run_session(netlist: Path, lib: Path, cell: Cell, corner: McCorner, n: int, seed: int,
                run_dir: Path, spec: dict) -> tuple[np.ndarray, list[np.ndarray], list[dict], float]:
    """One ngspice session (one thread): n samples, `setseed seed` before the deck is read.
    Returns the time axis, one waveform per sample, the static points (read_static) and the
    session's wall time (s)."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    text, vectors = deck(netlist, cell, corner, n, spec, lib=lib)
    (run_dir / "deck.cir").write_text(text)
    for k in range(len(hold_states(cell))):      # no point of an earlier run is read back
        (run_dir / STATIC_DATA.format(k=k)).unlink(missing_ok=True)
    runner = f"* dicelo.char.mc runner\n.control\nsetseed {seed}\nsource deck.cir\n.endc\n.end\n"
    t0 = time.monotonic()
    try:
        w = simulate(runner, run_dir, name="mc", vectors=vectors,
                     timeout=float(spec["mc"]["timeout_s"]))
        static = read_static(run_dir, cell, n)
    except ToolError as e:
        raise McError(f"{cell.name} at {corner.name}: {e}") from e
    return w["x"], [w[v] for v in vectors], static, time.monotonic() - t0


def run_corner(netlist: Path, cell: Cell, corner: McCorner, n: int, seed: int, run_dir: Path,
               spec: dict) -> dict:
    """n samples of the cell at one mismatch corner, in the sessions of chunks(n, seed): each
    chunk's samples judged under their indices over the corner, then summarised together."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    netlist = require_file(netlist, "extraction with parasitic C")
    loops = inner_loops(cell)
    if loops:
        raise McError(f"{cell.name}: feedback loops that do not pass through "
                      f"{cell.outputs[0]} ({loops}): the static hold check sets "
                      f"{cell.outputs[0]} alone and cannot start such a cell in its state")
    lib = model_subset(netlist, corner.lib_section, spec, run_dir)
    samples, sessions = [], []
    for ch in chunks(n, seed, spec):
        t, ys, static, wall = run_session(netlist, lib, cell, corner, ch["count"], ch["seed"],
                                          run_dir / f"chunk{ch['chunk']}", spec)
        if len(ys) != ch["count"]:
            raise McError(f"{cell.name} at {corner.name}: chunk {ch['chunk']} gave {len(ys)} "
                          f"waveforms for {ch['count']} samples")
        samples += judge_samples(t, ys, cell, corner, spec, first=ch["first"], static=static)
        sessions.append(dict(ch, wall_s=round(wall, 1)))
    if [s["index"] for s in samples] != list(range(n)):
        raise McError(f"{cell.name} at {corner.name}: the chunks gave samples "
                      f"{len(samples)} for {n}, not each index once")
    out = summarise(samples, cell, corner)
    out.update(seed=seed, sessions=sessions, wall_s=round(sum(x["wall_s"] for x in sessions), 1),
               longest_session_s=max(x["wall_s"] for x in sessions))
    (run_dir / "mc.json").write_text(json.dumps(out, indent=1))
    return out


def check_cell(cell: Cell, spec: dict, run_dir: Path | None = None, netlist: Path | None = None,
               n: int | None = None, seed: int | None = None) -> dict:
    """Every mismatch corner of the cell: {corner: result}.  Prints each failing sample."""
    mc = spec["mc"]
    n = sample_count(mc["yield_target"], mc["confidence"]) if n is None else n
    seed = mc["seed"] if seed is None else seed
    netlist = netlist or paths.pex_spice(cell.name)
    run_dir = Path(run_dir or paths.step_dir(cell.name, "mc"))
    out = {}
    for c in corners_for(cell.name, spec):
        r = run_corner(netlist, cell, c, n, seed, run_dir / c.name, spec)
        for s in r["failing"]:
            print(f"[dicelo] mc {cell.name}: sample {s['index']} at {c.name} ({c.lib_section}) "
                  f"failed {', '.join(s['checks'])}", flush=True)
        out[c.name] = r
    (run_dir / "mc_report.json").write_text(json.dumps(out, indent=1))
    return out


def too_few(res: dict, spec: dict) -> list[str]:
    """Unmet-list text for each corner of a cell's results with fewer samples than the N of
    the specification's yield target and confidence: such a run cannot show the target."""
    mc = spec["mc"]
    n = sample_count(mc["yield_target"], mc["confidence"])
    return [f"{r['cell']}: Monte Carlo at {c} ({r['lib_section']}): {r['samples']} samples, "
            f"fewer than the {n} that show {mc['yield_target'] * 100:g} % at "
            f"{mc['confidence'] * 100:g} % confidence"
            for c, r in res.items() if r["samples"] < n]


def verdict_rows(res: dict, spec: dict) -> list[str]:
    """Every reason a cell's results fall short of the target: too few samples at a corner,
    failing samples at a corner."""
    return too_few(res, spec) + below_target(res, spec)


def below_target(res: dict, spec: dict) -> list[str]:
    """Unmet-list text for each corner of a cell's results with a failing sample."""
    mc = spec["mc"]
    return [f"{r['cell']}: Monte Carlo at {c} ({r['lib_section']}): {len(r['failing'])} of "
            f"{r['samples']} samples fail ({', '.join(f'{k} {v}' for k, v in r['failures'].items() if v)}); "
            f"yield {r['yield'] * 100:.2f} % against the target {mc['yield_target'] * 100:g} % "
            f"at {mc['confidence'] * 100:g} % confidence"
            for c, r in res.items() if r["failing"]]


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m dicelo.char.mc")
    ap.add_argument("cell", help="a cell of the library, e.g. dicelo_hd__c2w_1")
    ap.add_argument("--samples", type=int, help="samples per corner (default: from the "
                                                "specification's yield target and confidence)")
    ap.add_argument("--seed", type=int, help="base seed (default: spec [mc] seed); chunk k of a "
                                             "corner runs setseed seed * chunk_seed_stride + k")
    a = ap.parse_args(argv)
    spec = load_spec()
    cells = {c.name: c for c in all_cells(spec)}
    if a.cell not in cells:
        print(f"unknown cell {a.cell!r}; the library has {sorted(cells)}", file=sys.stderr)
        return 2
    res = check_cell(cells[a.cell], spec, n=a.samples, seed=a.seed)
    for c, r in res.items():
        print(f"{a.cell} {c}: {r['samples']} samples, failures {r['failures']}, worst hold margin "
              f"{r['worst_hold_margin_v']:.3f} V, worst static margin "
              f"{r['worst_static_margin_v']:.3f} V, slowest overwrite {r['slowest_overwrite_ns']} ns, "
              f"{len(r['sessions'])} sessions, {r['wall_s']} s, longest {r['longest_session_s']} s")
    rows = verdict_rows(res, spec)
    for r in rows:
        print("below target: " + r)
    return 1 if rows else 0


if __name__ == "__main__":
    sys.exit(main())
