"""The main job: every cell from its source through layout and each sign-off gate, the routed
block, the report and the unmet list.

    python -m dicelo.build                 # build and check; exit 1 on any miss
    python -m dicelo.build --update-views  # also rewrite the committed LEF, Liberty, model

Each step writes into build/<cell>/<step>/ and is timed; the report gives each step's wall
time.  A step that cannot run is a miss, never a pass."""
from __future__ import annotations

import argparse
import json
import os
import platform
import queue
import resource
import subprocess
import sys
import time
import traceback
from pathlib import Path

from . import ROOT, paths
from .signoff.contexts import contexts
from .signoff.lvs import netgen_lvs
from .signoff.magic import drc_full, extract, write_gds, write_lef
from .spec import Cell, all_cells, load_spec
from .tools import ContextPool, ToolError, cpu_meter


class GateFail(ToolError):
    pass


VIEWS_RESULT = "rewritten by this views run, compared with itself: not a pass"


class Steps:
    """Runs named steps, times them, and keeps going past a miss only where later steps do
    not depend on the failed one."""

    def __init__(self):
        self.rows: list[dict] = []

    def run(self, name: str, fn, *a, views: bool = False, **kw):
        """`views=True` marks a step of a views run (--update-views) that rewrites a committed
        view and then compares it with itself: its row says so and is not a pass."""
        t0 = time.monotonic()
        row = {"step": name, "ok": False, "wall_s": None, "cpu_s": None, "detail": ""}
        if views:
            row["result"] = VIEWS_RESULT
        self.rows.append(row)
        print(f"[dicelo] {name} ...", flush=True)
        meter = None
        try:
            with cpu_meter() as meter:
                out = fn(*a, **kw)
            row["ok"] = True
            return out
        except Exception as e:          # every failure is recorded as a miss
            row["detail"] = f"{type(e).__name__}: {e}"
            print(f"[dicelo] {name}: MISS\n{row['detail']}", flush=True)
            if not isinstance(e, ToolError):
                traceback.print_exc()
            raise
        finally:
            row["wall_s"] = round(time.monotonic() - t0, 1)
            if meter is not None:
                row["cpu_s"] = round(meter.cpu_s, 1)
                row["tool_runs"] = meter.runs
                row["cpu_unmeasured_runs"] = meter.unmeasured
            print(f"[dicelo] {name}: {'ok' if row['ok'] else 'MISS'} ({row['wall_s']} s, "
                  f"{row['cpu_s']} s CPU)", flush=True)

    @property
    def failed(self) -> list[dict]:
        return [r for r in self.rows if not r["ok"]]


# --------------------------------------------------------------------------------- steps
def step_layout(cell: Cell, spec: dict, core: int | None = None) -> dict:
    """The layout benchmark run is the build's layout: place, route and draw in a fresh process
    on one core (dicelo.layout.bench.run_layout, on `core`), timed there."""
    from .layout.bench import run_layout
    out = paths.mag_path(cell.name).parent
    summary = run_layout(cell.name, out, spec, core)
    mag = paths.mag_path(cell.name)
    return {"mag": mag, "summary": summary}


def step_magic_drc(cell: Cell, mag: Path, spec: dict) -> dict:
    ctx = contexts(cell.name, mag, paths.step_dir(cell.name, "contexts"), spec)
    limit = spec["magic_drc"]["max_errors"]
    out, bad = {}, []
    for k, p in ctx.items():
        # drc_full fails when our cell is not read in full or lacks a [layout_required] layer
        r = drc_full(p, p.stem, paths.step_dir(cell.name, f"drc_magic_{k}"), search=[mag.parent],
                     spec=spec)
        out[k] = r
        if r["total"] > limit or r["tiles"] > limit:      # errors listed, error tiles counted
            bad.append(f"{k}: {r['rules']} ({r['tiles']} tiles)")
    if bad:
        raise GateFail(f"Magic DRC (full), limit {limit} errors: " + "; ".join(bad))
    return {"contexts": {k: str(v) for k, v in ctx.items()}, "results": out}


# The contexts the kit's deck judges in the build.  The diagonal contexts (issue 27) are not
# among them: every cell of the library fails them (hvtp.1 and hvtp.2 where the kit cells of
# two rows meet corner to corner beside ours) and no layout within the row template mends it
# (dicelo/unmet.py); tests/signoff/test_hvtp_diagonal.py runs this step on them for every cell
# as a strict expected failure that stands for the listed miss alone (dicelo.listed): another
# failure fails the tests, and a cell passing them fails the tests until they are added here.  The Magic DRC gate runs every context of dicelo.signoff.contexts.
KLAYOUT_CONTEXTS = ("taps", "array")


def step_klayout_drc(cell: Cell, mag: Path, spec: dict,
                     keys: tuple[str, ...] = KLAYOUT_CONTEXTS) -> dict:
    """The contexts' GDS (`keys`) in one run of the kit's deck (klayout_drc_batch: each
    context's items from its own cells and region), each judged on its own; a DrcError names
    every context that failed and carries their results (`results`)."""
    from .signoff.klayout_drc import (DrcError, check_cell_layers, check_klayout_drc,
                                      klayout_drc_batch)
    ctx = contexts(cell.name, mag, paths.step_dir(cell.name, "contexts"), spec)
    out, jobs = {}, []
    for k in keys:
        gds = write_gds(ctx[k], ctx[k].stem,
                        paths.step_dir(cell.name, "contexts_gds") / f"{ctx[k].stem}.gds",
                        paths.step_dir(cell.name, f"gds_{k}"), search=[mag.parent], spec=spec)
        # our cell in the context's GDS has shapes on every [layout_required] layer
        out[k] = {"shapes": check_cell_layers(gds, cell.name, spec)}
        jobs.append((gds, ctx[k].stem))
    res = klayout_drc_batch(jobs, paths.step_dir(cell.name, "drc_klayout"), spec)
    failed = {}
    for k, r in zip(keys, res):
        if isinstance(r, Exception):
            raise r
        try:
            check_klayout_drc(r, spec)
        except DrcError as e:
            failed[k] = (str(e).splitlines()[0], r)
            continue
        out[k].update(rules_run=r["rules_run"], total=r["total"])
    if failed:
        # every context judged; the error names each that failed and carries its result
        err = DrcError("; ".join(f"context {k}: {m}" for k, (m, _) in failed.items()))
        err.results = {k: r for k, (_, r) in failed.items()}
        raise err
    return out


def step_lvs(cell: Cell, mag: Path) -> dict:
    # the folder of paths.extracted_spice; extract fails when our cell is not read in full
    sp = extract(mag, cell.name, paths.step_dir(cell.name, "extract"), parasitics=False)
    return netgen_lvs(sp, cell.name, cell.schematic, cell.name, paths.step_dir(cell.name, "lvs"),
                      ports=cell.ports)


def step_lef(cell: Cell, mag: Path, update: bool) -> dict:
    new = write_lef(mag, cell.name, paths.step_dir(cell.name, "lef") / f"{cell.name}.lef",
                    paths.step_dir(cell.name, "lef_run"))
    committed = cell.folder / f"{cell.name}.lef"
    if update:
        committed.write_text(new.read_text())
    from .signoff.lefcheck import check_lef
    check_lef(committed, new, cell)
    return {"lef": str(committed)}


def step_pin_access(cell: Cell, spec: dict) -> dict:
    """OpenROAD's pin access on the cell's committed LEF in small designs beside itself and
    kit cells (dicelo.block.pin_access); a miss of any context fails the step."""
    from .block.pin_access import check_cell
    r = check_cell(cell.name, paths.step_dir(cell.name, "pin_access"), spec=spec)
    if r["misses"]:
        raise GateFail(f"{cell.name}: pin access: " + "; ".join(r["misses"][:6]))
    return {"min_access_points": r["min_access_points"]}


def _each_corner(spec: dict, fn) -> dict:
    """fn(corner) for every corner at once (threads; the ngspice sessions of both corners
    share the usable cores through dicelo.char.charlib.session_slot); results by corner."""
    corners = list(spec["corners"])
    with ContextPool(max_workers=len(corners)) as ex:
        fut = {c: ex.submit(fn, c) for c in corners}
        return {c: fut[c].result() for c in corners}


def step_liberty(spec: dict, update: bool, jobs: int, keep: dict) -> dict:
    """`keep[corner][cell]` receives the characterisation, for the figures step.  Both
    corners run at once."""
    from .char.liberty_step import gate, regenerate
    for corner in spec["corners"]:
        keep.setdefault(corner, {})

    def one(corner: str) -> list[str]:
        if update:
            p = paths.liberty_path(spec["corners"][corner]["liberty_name"], spec["library"]["name"])
            regenerate(corner, p, spec, "pex", None, None, jobs)
        return gate(corner, spec, "pex", jobs, keep=keep[corner])
    out = _each_corner(spec, one)
    for corner, miss in out.items():
        if miss:
            raise GateFail(f"Liberty check at {corner}: {miss[:5]}")
    return out


def step_model(cell: Cell, spec: dict, update: bool) -> None:
    from .char.verilog_model import check_model, write_model
    if update:
        write_model(cell, spec)
    check_model(cell, spec)


def step_independent(spec: dict, keep: dict) -> dict:
    """`keep[corner][cell]` receives the independent bench's results, for the figures step.
    Both corners run at once.  At each corner the bench judges the committed Liberty and the
    one this build's Liberty step characterised (dicelo.char.liberty_step.regenerated_path;
    a missing one is a miss), so that a wrong characterisation fails here whether the
    committed views are the former ones or were rewritten by it (a views run)."""
    from .char.charlib import independent_check
    from .char.liberty_step import regenerated_path
    for corner in spec["corners"]:
        keep.setdefault(corner, {})
    out = _each_corner(spec, lambda corner: independent_check(
        corner, "pex", spec, keep=keep[corner], also=[regenerated_path(corner, spec)]))
    for corner, miss in out.items():
        if miss:
            raise GateFail(f"independent bench at {corner}: {miss[:5]}")
    return out


def step_funcsim(cell: Cell, spec: dict) -> dict:
    from .signoff.funcsim import check_function
    return check_function(paths.pex_spice(cell.name), cell, list(spec["corners"]),
                          paths.step_dir(cell.name, "funcsim"))


def step_mc(cell: Cell, spec: dict) -> dict:
    """Monte Carlo hold and overwrite at every mismatch corner of spec [mc] for the cell
    (dicelo.char.mc.check_cell on its extraction with parasitic C), its sessions one after another
    in the cell's chain, one thread each.  The step misses when a corner cannot be run or
    judged; failing samples and a corner below target are figures, on the unmet list."""
    from .char.mc import check_cell
    return check_cell(cell, spec)


def step_xor(cell: Cell, spec: dict) -> dict:
    from .signoff.xor import check_xor, xor_against_kit
    x = xor_against_kit(paths.gds_path(cell.name), cell.name, paths.step_dir(cell.name, "xor"))
    check_xor(x, spec)
    c = x["circuit"]
    return {"compared": x["compared"], "equal": x["equal_cells"],
            "circuits_compared": len(c["compared"]), "same_circuit": c["same_cells"],
            "netgen_s": c["netgen_s"]}


def step_reference(spec: dict, jobs: int) -> dict:
    """The kit's reference cell on our benches, once per build; each of its figures then
    re-simulated by the independent bench (a miss fails the step)."""
    from .char.compare_ref import (compare_independent_figures, independent_figures, reference_dut,
                              reference_figures)
    corners = list(spec["corners"])
    ref = reference_figures(corners, spec=spec, jobs=jobs)
    name = spec["library"]["reference_cell"]
    ind = independent_figures(reference_dut(ref["netlist"], spec), corners,
                              paths.step_dir(name, "independent"), spec, jobs)
    miss = compare_independent_figures(ref, ind, spec)
    if miss:
        raise GateFail(f"{name}: figures against the independent bench: {miss[:6]}")
    return ref


def step_compare(cell: Cell, spec: dict, width_nm: int, ref: dict, char: dict, indep: dict) -> dict:
    """Our cell's figures beside the kit's, from the Liberty step's characterisation (`char`,
    corner -> cell -> result), each checked against the independent bench's run of the
    independent step (`indep`, same shape); a miss fails the step."""
    from .char.compare_ref import compare_independent_figures, figures, ratios
    corners = list(spec["corners"])
    ours = figures(cell.name, paths.pex_spice(cell.name), corners, spec=spec, width_nm=width_nm,
                   results={c: char[c][cell.name] for c in corners})
    miss = compare_independent_figures(ours, {c: indep[c][cell.name] for c in corners}, spec)
    if miss:
        raise GateFail(f"{cell.name}: figures against the independent bench: {miss[:6]}")
    return {"ours": ours, "reference": ref, "ratios": ratios(ours, ref)}


def step_block(spec: dict, cores: int) -> dict:
    from .block.block_signoff import signoff_block
    from .block.flow import run_block
    res = run_block(cores, paths.BUILD / "block" / "flow", spec)
    sig = signoff_block(res, paths.BUILD / "block" / "signoff", spec)
    return {"flow": res, "signoff": sig}


# --------------------------------------------------------------------------------- main
def usable_cores() -> int:
    """Cores this process may run on (its CPU affinity, as nproc counts them)."""
    try:
        return len(os.sched_getaffinity(0))
    except (AttributeError, OSError):
        return os.cpu_count() or 1


def run_name() -> str:
    try:
        rev = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                             text=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True,
                               text=True).stdout.strip()
    except OSError:
        rev, dirty = "unknown", ""
    stamp = time.strftime("%Y-%m-%dT%H:%M:%SZ", time.gmtime())
    return f"{stamp} commit {rev}{'+changes' if dirty else ''} on {platform.node()} ({usable_cores()} cores usable)"


def cell_chain(cell: Cell, spec: dict, update: bool, core: int, steps: Steps, res: dict) -> None:
    """One cell from its source through every sign-off step that needs its layout alone: the
    layout on `core`, its GDS, then each gate (a gate that misses does not stop the others;
    function after extraction and the Monte Carlo need the extraction with parasitic C)."""
    try:
        lay = steps.run(f"{cell.name}: layout (place, route, draw)", step_layout, cell, spec, core)
        res["layout"] = lay["summary"]
        mag = lay["mag"]
        steps.run(f"{cell.name}: GDS", write_gds, mag, cell.name, paths.gds_path(cell.name),
                  paths.step_dir(cell.name, "gds_run"))
    except Exception:
        return
    for key, label, fn, args in (
            ("drc_magic", "Magic DRC (full)", step_magic_drc, (cell, mag, spec)),
            ("drc_klayout", "KLayout DRC (kit deck)", step_klayout_drc, (cell, mag, spec)),
            ("lvs", "extraction and LVS", step_lvs, (cell, mag)),
            ("pex", "extraction with parasitic C", extract,
             (mag, cell.name, paths.pex_spice(cell.name).parent, True)),
            ("lef", "LEF", step_lef, (cell, mag, update)),
            ("pin_access", "pin access (OpenROAD pin_access beside itself and kit cells)",
             step_pin_access, (cell, spec)),
            ("funcsim", "function after extraction (tt, ss)", step_funcsim, (cell, spec)),
            ("xor", "XOR against the kit's cells", step_xor, (cell, spec)),
            ("mc", "Monte Carlo hold and overwrite", step_mc, (cell, spec))):
        if key == "pin_access" and "lef" not in res:
            continue        # it reads the committed LEF that the LEF step checks (a missed step already)
        if key == "funcsim" and ("pex" not in res or update):
            continue        # a views run checks function after it has rewritten the model
        if key == "mc" and "pex" not in res:
            continue        # it needs the extraction with parasitic C (a missed step already)
        try:
            res[key] = steps.run(f"{cell.name}: {label}", fn, *args, views=update and key == "lef")
        except Exception:
            pass


def build(update: bool = False, cores: int | None = None, block: bool = True) -> int:
    spec = load_spec()
    cores = cores or usable_cores()
    jobs = cores            # ngspice sessions at once (dicelo.char.charlib.session_slot bounds them)
    steps = Steps()
    results: dict = {"run": run_name(), "views_run": update, "cells": {}, "steps": steps.rows}
    cells = all_cells(spec)
    for cell in cells:
        results["cells"][cell.name] = {}
    # each cell's chain (layout on a core of its own, then its sign-off steps) runs beside the
    # other cells' chains, one chain per usable core; the rows keep the cells' order
    free = queue.SimpleQueue()
    for c in sorted(os.sched_getaffinity(0))[:cores]:
        free.put(c)
    cell_steps = {cell.name: Steps() for cell in cells}

    def chain(cell: Cell) -> None:
        core = free.get()
        try:
            cell_chain(cell, spec, update, core, cell_steps[cell.name], results["cells"][cell.name])
        finally:
            free.put(core)
    with ContextPool(max_workers=max(1, min(cores, len(cells)))) as pool:
        for f in [pool.submit(chain, cell) for cell in cells]:
            f.result()
    for cell in cells:
        steps.rows.extend(cell_steps[cell.name].rows)
    char: dict = {}         # corner -> cell -> characterisation (Liberty step)
    indep: dict = {}        # corner -> cell -> independent bench (independent step)
    try:
        results["liberty"] = steps.run("Liberty (tt, ss) from extraction", step_liberty, spec, update,
                                       jobs, char, views=update)
        for cell in all_cells(spec):
            steps.run(f"{cell.name}: Verilog model from Liberty", step_model, cell, spec, update,
                      views=update)
        results["independent"] = steps.run("independent bench against Liberty", step_independent,
                                           spec, indep)
        results["independent_entries"] = {
            c: {n: {k: r.get(k) for k in ("entries_compared", "table_entries_compared",
                                          "worst_entry", "wall_s")} for n, r in cells.items()}
            for c, cells in indep.items()}
    except Exception:
        pass
    if update:      # function after extraction against the model this views run wrote
        for cell in cells:
            res = results["cells"][cell.name]
            if "pex" in res and (cell.folder / f"{cell.name}.v").is_file():
                try:
                    res["funcsim"] = steps.run(f"{cell.name}: function after extraction (tt, ss)",
                                               step_funcsim, cell, spec)
                except Exception:
                    pass
    ref_name = spec["library"]["reference_cell"]
    try:
        ref = steps.run(f"{ref_name}: figures on our benches", step_reference, spec, jobs)
    except Exception:
        ref = None
    for cell in all_cells(spec):
        lay = results["cells"].get(cell.name, {}).get("layout")
        if lay and ref and "independent" in results:
            try:
                results["cells"][cell.name]["compare"] = steps.run(
                    f"{cell.name}: figures beside {ref_name}", step_compare,
                    cell, spec, lay["width_nm"], ref, char, indep)
            except Exception:
                pass
    if block:
        try:
            results["block"] = steps.run("block: place and route, sign-off, STA", step_block, spec, cores)
        except Exception:
            pass
    ru_self, ru_child = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    results["cpu_s_total"] = round(ru_self.ru_utime + ru_self.ru_stime + ru_child.ru_utime
                                   + ru_child.ru_stime, 1)       # the build's process tree
    from .report import write_reports
    write_reports(results, spec)
    from .unmet import print_unmet
    print_unmet(results, spec)
    if steps.failed:
        print(f"[dicelo] {len(steps.failed)} step(s) missed:")
        for r in steps.failed:
            print(f"  - {r['step']}: {r['detail'].splitlines()[0] if r['detail'] else ''}")
        return 1
    if update:
        print("[dicelo] views run: every step ran; the LEF, Liberty and Verilog model were "
              "rewritten and compared with themselves; a build without --update-views judges them")
    else:
        print("[dicelo] every step passed")
    return 0


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m dicelo.build")
    ap.add_argument("--update-views", action="store_true",
                    help="rewrite the committed LEF, Liberty and Verilog model from this run")
    ap.add_argument("--cores", type=int, help="cores for the flow (default: all)")
    ap.add_argument("--no-block", action="store_true", help="skip the routed block (a miss)")
    a = ap.parse_args(argv)
    rc = build(a.update_views, a.cores, not a.no_block)
    if a.no_block:
        print("[dicelo] the routed block was not run (--no-block): this run is not a sign-off")
        rc = rc or 1
    return rc


if __name__ == "__main__":
    sys.exit(main())
