"""Comparison with the kit: sky130_fd_sc_hd__maj3_1 with its output X fed back to input C
is a two-input C-element (X = A&B | (A|B)&X).  It is extracted with parasitic C from the
kit's own layout (read where it lies under $PDK_ROOT), then run through the same benches as
our cell (dicelo.char.charlib: same input slew, same load, same corners).

Figures for the report, per corner, at the middle point of the spec's [liberty] axes:
50 % delay of each arc that exists, by output edge (dicelo.char.charlib: from the cell's
next_state; the asymmetric cell's B has a rise arc only, the reset cell's RESET_B a rise and a
clear arc); 20-80 % output transition; energy drawn from the supply per output transition;
leakage (mean over the stable states, and each state); area (our cell from its LEF or a given
width, the kit cell from the kit's LEF).  The worst of each is the greatest over the arcs and
edges that exist.

The extraction is dicelo.signoff.magic.extract (devices and parasitic C, coupling included).
"""
from __future__ import annotations

import argparse
import json
import re
import sys
from pathlib import Path

from ..signoff import magic
from .. import paths
from .charlib import CharError, Dut, bench_settings, cell_by_name, characterise
from .charlib import greatest_labelled as greatest   # the largest value and its label
from .liberty import cell_area_um2, lef_size_nm, netlist_for
from ..spec import load_spec, pdk_dir
from ..tools import ContextPool, ToolError, require_file


# --------------------------------------------------------------------------- the kit cell


def kit_dir(spec: dict) -> Path:
    return pdk_dir(spec) / "libs.ref" / spec["library"]["kit_library"]


def kit_mag(spec: dict) -> Path:
    return kit_dir(spec) / "mag" / f"{spec['library']['reference_cell']}.mag"


def kit_lef(spec: dict) -> Path:
    kit = spec["library"]["kit_library"]
    return kit_dir(spec) / "lef" / f"{kit}.lef"


def extract_kit_cell(run_dir: Path, spec: dict | None = None) -> Path:
    """Magic extraction of the kit's reference cell with parasitic C (coupling included,
    no threshold) by dicelo.signoff.magic.extract, from the kit's .mag where it lies; returns the
    SPICE file after checking it has the cell, transistors and capacitors."""
    spec = spec or load_spec()
    cell = spec["library"]["reference_cell"]
    mag = require_file(kit_mag(spec), "kit layout")
    out = magic.extract(mag, cell, Path(run_dir), parasitics=True)
    text = require_file(out, "Magic extraction of the kit cell").read_text()
    if not re.search(rf"^\.subckt {re.escape(cell)} ", text, flags=re.M):
        raise ToolError(f"{out}: no .subckt {cell}")
    devices = re.findall(r"^X\S+ .*sky130_fd_pr__[np]fet", text, flags=re.M)
    caps = re.findall(r"^C\S+ \S+ \S+ [0-9.]+f", text, flags=re.M)
    if not devices or not caps:
        raise ToolError(f"{out}: {len(devices)} transistors, {len(caps)} non-zero capacitors")
    return out


def reference_dut(netlist: Path, spec: dict | None = None) -> Dut:
    """maj3 as a C-element: A and B the inputs, X the output, C tied to X."""
    spec = spec or load_spec()
    return Dut(subckt=spec["library"]["reference_cell"], netlist=Path(netlist),
               inputs=("A", "B"), output="X", feedback=("C",),
               next_state=MAJ3_FED_BACK)


# maj3's function X = A&B | A&C | B&C with C tied to X: the benches' arcs and walks come from it
MAJ3_FED_BACK = "(A & B) | (A & X) | (B & X)"


def kit_area_um2(spec: dict) -> tuple[float, str]:
    cell = spec["library"]["reference_cell"]
    w, h = lef_size_nm(kit_lef(spec), cell)
    return w * h / 1e6, f"kit LEF SIZE {w} nm x {h} nm"


# --------------------------------------------------------------------------- figures


def summarise(results: dict[str, dict], area: tuple[float, str], spec: dict | None = None) -> dict:
    """Report figures from characterise() results by corner (SI in, ns / fJ / nW out): per
    corner each arc's delay, transition and switching energy at the middle point for each
    output edge the arc has (the asymmetric cell's B has a rise only), each leakage state,
    their mean and greatest, and the input capacitances; "worst" holds the greatest delay,
    transition and energy over every arc, edge, firing state and corner (each arc's tables
    hold the greatest over the states it fires from, dicelo.char.charlib.greatest_over_states;
    the label names the state where an arc fires from several), and the greatest mean
    leakage over the corners, each with where it is."""
    spec = spec or load_spec()
    if not results:
        raise CharError("no corners")
    first = next(iter(results.values()))
    b = bench_settings(first["corner"], spec)
    i, j = b.mid
    out = {"cell": first["cell"], "netlist": first["netlist"],
           "area_um2": area[0], "area_source": area[1],
           "slew_ns": b.slews[i] * 1e9, "load_pf": b.loads[j] * 1e12, "corners": {}}
    delays, energies, leaks, trans = [], [], [], []
    for corner, r in results.items():
        c = {"delay_rise_ns": {}, "delay_fall_ns": {}, "transition_rise_ns": {},
             "transition_fall_ns": {}, "energy_rise_fj": {}, "energy_fall_fj": {}}
        for pin, a in r["arcs"].items():
            arc = f"{pin}->{r['output']}"
            edges = [e for e in ("rise", "fall") if f"cell_{e}" in a]
            if not edges:
                raise CharError(f"{corner} {arc}: no delay table")
            for e in edges:          # the output edges this pin has an arc for
                where = {}
                for key, tab, scale in ((f"delay_{e}_ns", f"cell_{e}", 1e9),
                                        (f"transition_{e}_ns", f"{e}_transition", 1e9),
                                        (f"energy_{e}_fj", f"energy_{e}", 1e15)):
                    if tab not in a:
                        raise CharError(f"{corner} {arc}: {tab} missing beside cell_{e}")
                    c[key][arc] = a[tab][i][j] * scale
                    where[key] = _worst_state(r, pin, tab, (i, j), f"{corner} {arc}")
                delays.append((c[f"delay_{e}_ns"][arc], f"{corner} {arc} {e}{where[f'delay_{e}_ns']}"))
                trans.append((c[f"transition_{e}_ns"][arc],
                              f"{corner} {arc} {e}{where[f'transition_{e}_ns']}"))
                energies.append((c[f"energy_{e}_fj"][arc], f"{corner} {arc} {e}{where[f'energy_{e}_fj']}"))
        states = {w: p * 1e9 for w, p in r["leakage"]["states"].items()}
        c["leakage_nw"] = {"mean": r["leakage"]["cell"] * 1e9, "states": states,
                           "greatest": greatest([(p, w) for w, p in states.items()])[0]}
        leaks.append((c["leakage_nw"]["mean"], corner))
        c["input_cap_ff"] = {p: d["capacitance"] * 1e15 for p, d in r["pins"].items()}
        out["corners"][corner] = c
    out["worst"] = {k: dict(zip(("value", "where"), greatest(v))) for k, v in
                    (("delay_ns", delays), ("transition_ns", trans), ("energy_fj", energies),
                     ("leakage_mean_nw", leaks))}
    return out


def _worst_state(r: dict, pin: str, tab: str, mid: tuple[int, int], what: str) -> str:
    """' (from <state>)' naming the firing state whose middle entry is the arc's figure when
    the characterisation holds its arc's tables state by state ("arc_states") and the arc
    fires from more than one state, '' otherwise.  The figure must be the greatest over the
    states (the main bench writes each entry so); else CharError.  `mid`: the (slew, load)
    index of the report's figures."""
    by_state = (r.get("arc_states") or {}).get(pin, {}).get(tab)
    if by_state is None:
        if r.get("arc_states") is not None:
            raise CharError(f"{what} {tab}: no firing states in the characterisation")
        return ""
    i, j = mid
    value = r["arcs"][pin][tab][i][j]
    g, st = greatest([(t[i][j], s) for s, t in by_state.items()])
    if g != value:
        raise CharError(f"{what} {tab}: middle entry {value:g} is not the greatest over the "
                        f"firing states ({g:g} from {st})")
    return f" (from {st})" if len(by_state) > 1 else ""


def figures(cell_name: str, netlist: Path | str, corners: list[str], run_dir: Path | None = None,
            spec: dict | None = None, jobs: int | None = None, width_nm: int | None = None,
            results: dict[str, dict] | None = None) -> dict:
    """Report figures of one of our cells from `netlist` at `corners`.  `results` (corner ->
    characterise() dict) reuses a characterisation already run from the same netlist."""
    spec = spec or load_spec()
    cell = cell_by_name(cell_name, spec)
    run_dir = Path(run_dir) if run_dir else paths.step_dir(cell_name, "compare")
    res = {}
    for c in corners:
        r = (results or {}).get(c)
        if r is None or Path(r["netlist"]).resolve() != Path(netlist).resolve():
            r = characterise(cell, netlist, c, run_dir / c, spec, jobs=jobs)
        res[c] = r
    return summarise(res, cell_area_um2(cell, spec, None, width_nm), spec)


def each_corner(corners: list[str], fn) -> dict:
    """fn(corner) of every corner at once (threads; the ngspice sessions share the usable
    cores through dicelo.char.charlib.session_slot), by corner in the given order."""
    with ContextPool(max_workers=max(1, len(corners))) as ex:
        fut = {c: ex.submit(fn, c) for c in corners}
        return {c: fut[c].result() for c in corners}


def reference_figures(corners: list[str], run_dir: Path | None = None, spec: dict | None = None,
                      jobs: int | None = None) -> dict:
    """The kit's maj3 with X fed back to C, extracted from the kit layout, same benches (both
    corners at once)."""
    spec = spec or load_spec()
    ref = spec["library"]["reference_cell"]
    run_dir = Path(run_dir) if run_dir else paths.step_dir(ref, "compare")
    netlist = extract_kit_cell(run_dir / "extract", spec)
    dut = reference_dut(netlist, spec)
    res = each_corner(corners, lambda c: characterise(dut, None, c, run_dir / c, spec, jobs=jobs))
    out = summarise(res, kit_area_um2(spec), spec)
    out["feedback"] = "X fed back to C"
    return out


def compare_independent_figures(figs: dict, indep: dict[str, dict], spec: dict | None = None) -> list[str]:
    """The report's figures (summarise(), ns / fJ / nW) against dicelo.char.charlib's independent
    bench run on the same netlist (corner -> independent_bench() result, SI): every arc's
    delay and transition within [tolerances] independent_rel or independent_abs_ns, its
    switching energy within [charlib] independent_energy_rel or independent_energy_abs_fj,
    each leakage state and their mean within the independent_leakage tolerances.  A figure
    the bench did not give, or a corner it did not run, is a miss.  Returns the misses."""
    from .liberty import within
    spec = spec or load_spec()
    tol, ch = spec["tolerances"], spec["charlib"]
    t_tol = (tol["independent_rel"], tol["independent_abs_ns"])
    e_tol = (ch["independent_energy_rel"], ch["independent_energy_abs_fj"])
    l_tol = (ch["independent_leakage_rel"], ch["independent_leakage_abs_nw"])
    miss: list[str] = []

    def cmp(where, got, ref, t):
        if not within(got, ref, *t):
            miss.append(f"{where}: report {got:.6g}, independent bench {ref:.6g}")

    for corner, c in figs["corners"].items():
        ind = indep.get(corner)
        if ind is None:
            miss.append(f"{corner}: the independent bench did not run")
            continue
        for key, src, name, scale, t in (
                ("delay_rise_ns", "arcs", "cell_rise", 1e9, t_tol),
                ("delay_fall_ns", "arcs", "cell_fall", 1e9, t_tol),
                ("transition_rise_ns", "arcs", "rise_transition", 1e9, t_tol),
                ("transition_fall_ns", "arcs", "fall_transition", 1e9, t_tol),
                ("energy_rise_fj", "energy", "rise", 1e15, e_tol),
                ("energy_fall_fj", "energy", "fall", 1e15, e_tol)):
            bench_pins = {p for p, d in ind.get(src, {}).items() if name in d}
            for pin in sorted(bench_pins - {arc.split("->")[0] for arc in c[key]}):
                miss.append(f"{corner} {pin} {key}: an arc of the independent bench, not in "
                            "the report")
            for arc, v in c[key].items():
                pin = arc.split("->")[0]
                ref = ind.get(src, {}).get(pin, {}).get(name)
                if ref is None:
                    miss.append(f"{corner} {arc} {key}: not in the independent bench")
                    continue
                cmp(f"{corner} {arc} {key}", v, ref * scale, t)
        states = c["leakage_nw"]["states"]
        ind_states = {w: p * 1e9 for w, p in ind.get("leakage", {}).items()}
        if set(states) != set(ind_states):
            miss.append(f"{corner} leakage states: report {sorted(states)}, independent bench "
                        f"{sorted(ind_states)}")
        for w in set(states) & set(ind_states):
            cmp(f"{corner} leakage when {w} (nW)", states[w], ind_states[w], l_tol)
        if ind_states:
            cmp(f"{corner} leakage mean (nW)", c["leakage_nw"]["mean"],
                sum(ind_states.values()) / len(ind_states), l_tol)
    return miss


def independent_figures(dut: Dut, corners: list[str], run_dir: Path, spec: dict | None = None,
                        jobs: int | None = None) -> dict:
    """dicelo.char.charlib.independent_bench at each corner (corner -> result), at the middle
    point only: the report's figures are the middle entries (our cell's full tables are
    checked by the independent step, dicelo.char.charlib.independent_check)."""
    from . import charlib
    spec = spec or load_spec()
    return each_corner(corners, lambda c: charlib.independent_bench(
        dut, None, c, Path(run_dir) / c, spec, "middle", jobs))


def ratios(ours: dict, ref: dict) -> dict:
    """ours / reference for the worst figures and the area."""
    out = {"area": ours["area_um2"] / ref["area_um2"]}
    for k in ours["worst"]:
        out[k] = ours["worst"][k]["value"] / ref["worst"][k]["value"]
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m dicelo.char.compare_ref")
    ap.add_argument("--cell", default="dicelo_hd__c2s_1")
    ap.add_argument("--netlist", default="pex", help="pex | schematic | path")
    ap.add_argument("--corner", action="append")
    ap.add_argument("--width-nm", type=int)
    ap.add_argument("--jobs", type=int, help="ngspice sessions at once (default: usable cores)")
    ap.add_argument("--out", type=Path, help="write the figures as JSON here")
    a = ap.parse_args(argv)
    spec = load_spec()
    corners = a.corner or list(spec["corners"])
    nl = netlist_for(cell_by_name(a.cell, spec), a.netlist)
    data = {"ours": figures(a.cell, nl, corners, None, spec, a.jobs, a.width_nm),
            "reference": reference_figures(corners, None, spec, a.jobs)}
    data["ratio"] = ratios(data["ours"], data["reference"])
    text = json.dumps(data, indent=1)
    if a.out:
        a.out.write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
