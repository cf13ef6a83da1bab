"""The build's Liberty step: characterise every cell at a corner (dicelo.char.charlib), write the
library (dicelo.char.liberty.write_liberty) and compare it with the committed one
(dicelo.char.liberty.check_liberty).  It joins the two so that neither of them imports the other
(charlib reads liberty's arcs, tables and reader; liberty imports no characterisation).

    python -m dicelo.char.liberty_step build [--corner C]   # rewrite the committed Liberty
    python -m dicelo.char.liberty_step check [--corner C]   # regenerate and compare
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from .. import paths
from ..spec import Cell, all_cells, load_spec
from ..tools import ToolError
from .charlib import as_dut, characterise_many
from .liberty import LibertyError, cell_area_um2, check_liberty, netlist_for, write_liberty


def regenerate(corner: str, out: Path, spec: dict | None = None, netlist: str = "pex",
               run_root: Path | None = None, width_nm: dict[str, int] | None = None,
               jobs: int | None = None, cells: list[Cell] | None = None,
               keep: dict | None = None) -> Path:
    """Characterise every cell at `corner` and write the library to `out`: one run of
    dicelo.char.charlib.characterise_many, each cell's sessions in run_root/sessions/<cell> (or
    build/liberty/<corner>/sessions/<cell>), each cell's result.json in run_root/<cell>/<corner> (or
    its build step folder charlib_<corner>).  `keep`, when given, receives each cell's result
    by cell name (for the figures step)."""
    spec = spec or load_spec()
    cells = cells or all_cells(spec)
    duts, areas, rdirs = [], {}, []
    for cell in cells:
        nl = netlist_for(cell, netlist)
        if not nl.is_file():
            raise LibertyError(f"{cell.name}: netlist {nl} ({netlist}) does not exist")
        areas[cell.name] = cell_area_um2(cell, spec, None, (width_nm or {}).get(cell.name))
        duts.append(as_dut(cell, nl))
        rdirs.append(Path(run_root) / cell.name / corner if run_root else
                     paths.step_dir(cell.name, f"charlib_{corner}"))
    sessions = Path(run_root) / "sessions" if run_root else paths.BUILD / "liberty" / corner / "sessions"
    results = {}
    for cell, r in zip(cells, characterise_many(duts, corner, sessions, spec, jobs, rdirs)):
        r["area_um2"], r["area_source"] = areas[cell.name]
        results[cell.name] = r
    if keep is not None:
        keep.update(results)
    return write_liberty(results, corner, out, spec, {c.name: c for c in cells})


def regenerated_path(corner: str, spec: dict | None = None) -> Path:
    """Where gate() writes the Liberty it characterises at `corner` (its default run_root):
    build/liberty/<corner>/<the committed file's name>.  The build's independent step judges
    it beside the committed one."""
    spec = spec or load_spec()
    committed = paths.liberty_path(spec["corners"][corner]["liberty_name"], spec["library"]["name"])
    return paths.BUILD / "liberty" / corner / committed.name


def gate(corner: str, spec: dict | None = None, netlist: str = "pex", jobs: int | None = None,
         width_nm: dict[str, int] | None = None, committed: Path | None = None,
         run_root: Path | None = None, keep: dict | None = None) -> list[str]:
    """The Liberty check for one corner: regenerate (into run_root, default
    build/liberty/<corner>) and compare with the committed file (check_liberty: every
    figure within its tolerance, statetables equal, and each file's statetable against the
    cell definition's next_state by statetable_misses).  A run that cannot complete is a
    miss, never a pass.  `keep` as for regenerate()."""
    spec = spec or load_spec()
    name = spec["corners"][corner]["liberty_name"]
    committed = Path(committed) if committed else paths.liberty_path(name, spec["library"]["name"])
    root = Path(run_root) if run_root else paths.BUILD / "liberty" / corner
    out = root / committed.name
    out.unlink(missing_ok=True)       # a file left by an earlier run is never judged as this one's
    try:
        regenerate(corner, out, spec, netlist, root / "runs", width_nm, jobs, keep=keep)
    except (ToolError, OSError, KeyError) as e:
        return [f"{corner}: Liberty not regenerated: {e}"]
    return check_liberty(committed, out, spec)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m dicelo.char.liberty_step")
    ap.add_argument("action", choices=["build", "check"])
    ap.add_argument("--corner", action="append", help="corner (default: every corner)")
    ap.add_argument("--netlist", default="pex", help="pex | schematic | path (default pex)")
    ap.add_argument("--width-nm", type=int, help="cell width when no LEF exists (one cell)")
    ap.add_argument("--jobs", type=int, help="ngspice sessions at once (default: usable cores)")
    a = ap.parse_args(argv)
    spec = load_spec()
    corners = a.corner or list(spec["corners"])
    cells = all_cells(spec)
    widths = {cells[0].name: a.width_nm} if a.width_nm and len(cells) == 1 else None
    if a.width_nm and len(cells) != 1:
        ap.error("--width-nm needs exactly one cell")
    bad = 0
    for c in corners:
        if a.action == "build":
            out = paths.liberty_path(spec["corners"][c]["liberty_name"], spec["library"]["name"])
            regenerate(c, out, spec, a.netlist, None, widths, a.jobs)
            print(f"wrote {out}")
        else:
            miss = gate(c, spec, a.netlist, a.jobs, widths)
            for m in miss:
                print(f"MISS {c}: {m}")
            print(f"{c}: {'PASS' if not miss else f'FAIL ({len(miss)} misses)'}")
            bad += bool(miss)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
