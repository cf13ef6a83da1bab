"""Monte Carlo hold and overwrite on the kit's mismatch sections (`python -m dicelo.mc <cell>`).

For each mismatch corner of the specification's [mc] (the kit's `*_mm` library sections, each
with its temperature, supply and overwrite limit), one ngspice session (one thread) simulates
N copies of the cell's extraction with parasitic C, each copy with its own input sources and
load: in the `*_mm` sections every device instance draws its own threshold offset, so each
copy is one sample.  `setseed` runs before the deck is read (a control script that sources the
deck), so that the same seed gives the same draw (shared sign-off notes, ngspice).

N comes from the specification's yield target y and confidence c: zero failures in
N = ceil(ln(1 - c) / ln(y)) samples shows a yield of at least y at confidence c.

The stimulus walks five phases of [mc] phase_ns each, chosen from the cell's next_state:
start (every input 0, Y = 0), hold 0 (a vector that keeps either value of Y), overwrite to 1
(the nearest vector that sets Y), hold 1 (the holding vector again), overwrite to 0 (the
nearest vector that clears Y).  Each sample must keep Y within [mc] hold_swing_frac * VDD of
its rail over both hold phases (hold), and reach the new rail (within the same swing) no later
than the corner's overwrite_ns_max after the input edge's midpoint (overwrite).  A run that
cannot be judged (ngspice error, a run that stops early, a missing waveform) raises McError:
it is never a pass.
"""
from __future__ import annotations

import argparse
import itertools
import json
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import paths
from .charlib import crossing
from .ngspice import model_lib, simulate
from .spec import Cell, all_cells, load_spec
from .tools import ToolError, require_file

CHECKS = ("hold 0", "overwrite to 1", "hold 1", "overwrite to 0")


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


# ------------------------------------------------------------------------------ stimulus
def _f(cell: Cell):
    from .charlib import as_dut, next_state_of
    return next_state_of(as_dut(cell))


def phases(cell: Cell) -> list[tuple[str, tuple[int, ...], int]]:
    """(phase, input vector, Y expected at its end) for the five phases: start, hold 0,
    overwrite to 1, hold 1, overwrite to 0.  The holding vector is the first (in binary order)
    that keeps both values of Y; each overwrite vector is the nearest (fewest inputs changed,
    then binary order) that sets or clears Y.  Raises McError for a cell without them."""
    f, n = _f(cell), len(cell.inputs)
    vecs = list(itertools.product((0, 1), repeat=n))
    hold = [v for v in vecs if f(v, 0) == 0 and f(v, 1) == 1]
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


def deck(netlist: Path, cell: Cell, corner: McCorner, n: int, spec: dict) -> tuple[str, list[str]]:
    """The deck of one corner: n copies, each with its own sources and load; wrdata vectors."""
    mc = spec["mc"]
    ph = phases(cell)
    P = mc["phase_ns"] * 1e-9
    ramp = mc["input_ramp_ns"] * 1e-9
    stop = len(ph) * P
    v = corner.vdd
    lines = [f"* dicelo.mc {cell.name} at {corner.name} ({corner.lib_section}), {n} samples",
             f".lib {model_lib(spec)} {corner.lib_section}",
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
            lines.append(f"V{pin}_{s} {pin.lower()}_{s} 0 {_pwl(pts)}")
        conn = {p: f"{p.lower()}_{s}" for p in cell.inputs}
        conn.update({cell.outputs[0]: f"y_{s}", cell.supply: "vpwr", cell.ground: "vgnd",
                     cell.nwell: "vpwr", cell.pwell: "vgnd"})
        lines.append(f"X{s} " + " ".join(conn[p] for p in cell.ports) + f" {cell.name}")
        lines.append(f"CL{s} y_{s} 0 {mc['load_pf']}p")
        lines.append(f".ic v(y_{s})=0")      # the start state, also for a cell whose keeper
                                               # wins against its inputs at the operating point
        vectors.append(f"v(y_{s})")
    lines += [".control", f"tran {mc['max_step_ps']}p {stop:.6g}",
              "wrdata mc.data " + " ".join(vectors), "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", vectors


# ------------------------------------------------------------------------------ judging
def judge(t: np.ndarray, ys: list[np.ndarray], cell: Cell, corner: McCorner, spec: dict) -> dict:
    """Per-sample figures and failures.  `t` the time axis (s), `ys` one waveform per sample.
    Hold margin: how far (V) the output stayed inside its swing over a hold phase (negative:
    outside); overwrite time: input edge midpoint to the output inside the new rail's swing."""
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
            raise McError(f"{cell.name} at {corner.name}: sample {i} has no whole waveform")
        rec = {"index": i, "failed": []}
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
    return summarise(samples, cell, corner)


def summarise(samples: list[dict], cell: Cell, corner: McCorner) -> dict:
    """Counts of each check's failures, the failing samples, the worst hold margin and the
    slowest overwrite over every sample."""
    margins = [s[k] for s in samples for k in ("hold 0 margin_v", "hold 1 margin_v")]
    times = [s[k] for s in samples for k in ("overwrite to 1 ns", "overwrite to 0 ns")]
    failing = [{"index": s["index"], "corner": corner.name, "checks": s["failed"]}
               for s in samples if s["failed"]]
    return {"cell": cell.name, "corner": corner.name, "lib_section": corner.lib_section,
            "samples": len(samples),
            "failures": {c: sum(c in s["failed"] for s in samples) for c in CHECKS},
            "failing": failing,
            "per_sample": [{k: v for k, v in s.items() if k != "failed"} for s in samples],
            "worst_hold_margin_v": min(margins),
            "slowest_overwrite_ns": (None if any(x is None for x in times) else max(times)),
            "yield": 1 - len(failing) / len(samples)}


def run_corner(netlist: Path, cell: Cell, corner: McCorner, n: int, seed: int, run_dir: Path,
               spec: dict) -> dict:
    """One ngspice session: n samples of the cell at one mismatch corner, seed set first."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    text, vectors = deck(require_file(netlist, "extraction with parasitic C"), cell, corner, n, spec)
    (run_dir / "deck.cir").write_text(text)
    runner = f"* dicelo.mc runner\n.control\nsetseed {seed}\nsource deck.cir\n.endc\n.end\n"
    t0 = time.monotonic()
    try:
        w = simulate(runner, run_dir, name="mc", vectors=vectors,
                     timeout=float(spec["mc"]["timeout_s"]))
    except ToolError as e:
        raise McError(f"{cell.name} at {corner.name}: {e}") from e
    out = judge(w["x"], [w[v] for v in vectors], cell, corner, spec)
    out.update(seed=seed, wall_s=round(time.monotonic() - t0, 1))
    (run_dir / "mc.json").write_text(json.dumps(out, indent=1))
    return out


def check_cell(cell: Cell, spec: dict, run_dir: Path | None = None, netlist: Path | None = None,
               n: int | None = None, seed: int | None = None) -> dict:
    """Every mismatch corner of the cell: {corner: result}.  Prints each failing sample."""
    mc = spec["mc"]
    n = n or sample_count(mc["yield_target"], mc["confidence"])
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


def below_target(res: dict, spec: dict) -> list[str]:
    """Unmet-list text for each corner of a cell's results with a failing sample."""
    mc = spec["mc"]
    return [f"{r['cell']}: Monte Carlo at {c} ({r['lib_section']}): {len(r['failing'])} of "
            f"{r['samples']} samples fail ({', '.join(f'{k} {v}' for k, v in r['failures'].items() if v)}); "
            f"yield {r['yield'] * 100:.2f} % against the target {mc['yield_target'] * 100:g} % "
            f"at {mc['confidence'] * 100:g} % confidence"
            for c, r in res.items() if r["failing"]]


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m dicelo.mc")
    ap.add_argument("cell", help="a cell of the library, e.g. dicelo_hd__c2w_1")
    ap.add_argument("--samples", type=int, help="samples per corner (default: from the "
                                                "specification's yield target and confidence)")
    ap.add_argument("--seed", type=int, help="ngspice setseed (default: spec [mc] seed)")
    a = ap.parse_args(argv)
    spec = load_spec()
    cells = {c.name: c for c in all_cells(spec)}
    if a.cell not in cells:
        print(f"unknown cell {a.cell!r}; the library has {sorted(cells)}", file=sys.stderr)
        return 2
    res = check_cell(cells[a.cell], spec, n=a.samples, seed=a.seed)
    for c, r in res.items():
        print(f"{a.cell} {c}: {r['samples']} samples, failures {r['failures']}, worst hold margin "
              f"{r['worst_hold_margin_v']:.3f} V, slowest overwrite {r['slowest_overwrite_ns']} ns, "
              f"{r['wall_s']} s")
    rows = below_target(res, spec)
    for r in rows:
        print("below target: " + r)
    return 1 if rows else 0


if __name__ == "__main__":
    sys.exit(main())
