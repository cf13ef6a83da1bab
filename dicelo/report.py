"""The short report a build writes for each cell (reports/<cell>.md, and build/report.json):
area, delay, switching energy and leakage at each corner beside the kit's reference cell, the
sign-off verdicts, and each step's wall time.  It names the run that made it."""
from __future__ import annotations

import json
from pathlib import Path

from . import ROOT, paths


def worst_arc(values: dict[str, float]) -> tuple[float, str]:
    """The greatest value over arcs (the worst delay or energy) and the arc it is on."""
    from .char.compare_ref import greatest
    return greatest([(v, arc) for arc, v in values.items()])


def _cpu(row: dict) -> str:
    """A step row's CPU figure, or why there is none."""
    if row.get("cpu_s") is None:
        return "not measured"
    if row.get("cpu_unmeasured_runs"):
        return f"{row['cpu_s']} (+{row['cpu_unmeasured_runs']} tool runs not measured)"
    return str(row["cpu_s"])


def _fmt(v, nd=3):
    return "-" if v is None else f"{v:.{nd}f}"


def cell_report(name: str, res: dict, results: dict, spec: dict) -> str:
    ref_name = spec["library"]["reference_cell"]
    lines = [f"# {name}", "", f"Made by the build run {results['run']}.", ""]
    if results.get("views_run"):
        lines += ["This is a views run (--update-views): it rewrote the committed LEF, Liberty and "
                  "Verilog model and then compared each with itself, so those rows are not a pass; "
                  "a build without --update-views judges them.", ""]
    lines += layout_lines(name, res.get("layout"), spec)
    cmp = res.get("compare")
    if cmp:
        ours, ref = cmp["ours"], cmp["reference"]
        lines += [f"## Beside {ref_name} (output X fed back to input C)", "",
                  f"Same benches: input slew {ours['slew_ns']:.3f} ns (20-80 %), load "
                  f"{ours['load_pf'] * 1000:.1f} fF; ours from {Path(ours['netlist']).name} "
                  f"(Magic extraction with parasitic C), the kit cell extracted from its own layout.", "",
                  f"| figure | corner | {name} | {ref_name} |", "|---|---|---|---|",
                  f"| area (um2) | - | {ours['area_um2']:.3f} | {ref['area_um2']:.3f} |"]
        for corner, c in ours["corners"].items():
            r = ref["corners"][corner]
            for key, label in (("delay_rise_ns", "rise delay (ns)"), ("delay_fall_ns", "fall delay (ns)"),
                               ("energy_rise_fj", "energy, output rise (fJ)"),
                               ("energy_fall_fj", "energy, output fall (fJ)")):
                worst_o = worst_arc(c[key])[0]
                worst_r = worst_arc(r[key])[0]
                lines.append(f"| {label}, worst arc | {corner} | {_fmt(worst_o, 4)} | {_fmt(worst_r, 4)} |")
            lines.append(f"| leakage, mean of states (nW) | {corner} | {_fmt(c['leakage_nw']['mean'], 4)} | "
                         f"{_fmt(r['leakage_nw']['mean'], 4)} |")
        lines.append("")
    lines += independent_lines(name, results.get("independent_entries"))
    lines += ["## Sign-off", ""]
    for key, label in (("drc_magic", "Magic DRC, full style (between taps; abutment array; "
                                      "the diagonal contexts of issue 27)"),
                       ("drc_klayout", "kit KLayout deck (feol, beol, offgrid; between taps; "
                                       "abutment array; the diagonal contexts fail it: unmet "
                                       "list)"),
                       ("lvs", "Magic extraction + netgen LVS, port order held"),
                       ("funcsim", "ngspice on the extraction against the Verilog model"),
                       ("xor", "XOR of diff, poly and first metal (li1 or met1) against every kit cell, "
                               "and the circuit against every kit cell's")):
        lines.append(f"- {label}: {'pass' if key in res else 'not passed in this run'}")
    pa = res.get("pin_access")
    lines.append("- OpenROAD pin access beside itself and kit cells (dicelo.block.pin_access): "
                 + (("pass; access points per signal pin, fewest over the R0 and MX rows: "
                     + ", ".join(f"{p} {n}" for p, n in pa["min_access_points"].items()))
                    if pa else "not passed in this run"))
    x = res.get("xor")
    if x:
        lines.append(f"  - kit cells compared: {x['compared']}; equal: {len(x['equal'])}")
        if "circuits_compared" in x:
            lines.append(f"  - kit circuits compared (netgen, sizes aside): "
                         f"{x['circuits_compared']}; the same circuit: "
                         f"{len(x['same_circuit'])}; netgen {x['netgen_s']} s")
    lines += block_lines(results.get("block"))
    lines += ["", "## Steps, wall time and CPU time", "",
              "CPU: user + system seconds of the step's tool runs and Python threads "
              "(dicelo.tools.cpu_meter); a step that serves every cell counts once here.", "",
              "| step | result | wall (s) | CPU (s) |", "|---|---|---|---|"]
    others = [c for c in results["cells"] if c != name]
    for r in results["steps"]:
        if not any(r["step"].startswith(f"{c}:") for c in others):
            lines.append(f"| {r['step']} | {step_result(r)} | {r['wall_s']} | {_cpu(r)} |")
    if results.get("cpu_s_total") is not None:
        lines.append(f"\nThe build's whole process tree: {results['cpu_s_total']} s CPU.")
    return "\n".join(lines) + "\n"


def access_lines(acc) -> list[str]:
    """The layout section's lines on what the cell leaves to the block router
    (dicelo.layout.access): its met1 area outside the rails and each signal pin's met1 area
    and li1 access points."""
    from .layout.bench import check_access
    from .tools import ToolError
    try:
        check_access(acc, "cell")
    except ToolError as e:
        return [f"- met1 and pin access: not measured ({e})"]
    out = [f"- met1 inside the cell outside the rails: {acc['met1_area_um2']:.4f} um2 "
           "(dicelo.layout.access)"]
    for p, e in acc["pins"].items():
        pts = " ".join(f"({x / 1000:.2f}, {y / 1000:.2f})" for x, y in e["access_nm"])
        out.append(f"- pin {p}: met1 {e['met1_area_um2']:.4f} um2, {e['access_points']} li1 access "
                   f"point(s){': ' + pts if pts else ''}")
    return out


def layout_lines(name: str, lay: dict | None, spec: dict) -> list[str]:
    """The layout section: sites and width, the target ([layout] target_sites), the solver's
    verdict at one site fewer, the counting lower bound, the solver's counts and the
    benchmark figure ([bench] layout_s_max) with the run that made it."""
    lines = ["## Layout", ""]
    if not lay:
        return lines + ["- no layout in this run", ""]
    from .layout.bench import SUMMARY_KEYS, verdict_kind
    missing = [k for k in SUMMARY_KEYS if k not in lay]
    if missing:
        return lines + [f"- the layout summary lacks {missing}", ""]
    target = spec["layout"]["target_sites"].get(name)
    sites = lay["sites"]
    lines += [f"- width: {sites} sites, {lay['width_nm'] / 1000:.2f} x {lay['height_nm'] / 1000:.2f} um; "
              f"target: " + (f"{target} sites ({'met' if sites <= target else 'not met'})"
                             if target is not None else "none in [layout] target_sites"),
              f"- at {sites - 1} sites (one fewer): {lay['verdict_below']}" + (
                  " (proven minimal under the model's rules)"
                  if verdict_kind(lay["verdict_below"]) == "unsat" else ""),
              f"- lower bound: {lay['lower_bound']} sites (the model was not asked below it)",
              "- solver counts: " + (", ".join(f"{k} {_counts(v)}" for k, v in lay["stats"].items())
                                     or "none")]
    lines += access_lines(lay["access"])
    b = lay.get("bench")
    if b:
        from .layout.bench import run_text
        limit = spec["bench"]["layout_s_max"]
        lines.append(f"- layout benchmark (place, route, draw on one core): {b['layout_s']:.2f} s, "
                     f"limit {limit} s ({'met' if b['layout_s'] <= limit else 'not met'}); {run_text(b)}")
    else:
        lines.append("- layout benchmark: not run in this build")
    return lines + [""]


def _counts(v) -> str:
    """A solver count, or a mapping of them (e.g. the status at each width tried), as text."""
    if isinstance(v, dict):
        return "(" + ", ".join(f"{k}: {x}" for k, x in v.items()) + ")"
    return str(v)


def independent_lines(name: str, entries: dict | None) -> list[str]:
    """How many Liberty entries the independent bench re-simulated and compared, per corner."""
    lines = ["## Liberty against the independent bench", ""]
    if not entries:
        return lines + ["- not compared in this run", ""]
    for corner, cells in entries.items():
        e = cells.get(name)
        if not e or e.get("entries_compared") is None:
            lines.append(f"- {corner}: not compared in this run")
            continue
        worst = e.get("worst_entry")
        lines.append(f"- {corner}: {e['entries_compared']} entries compared "
                     f"({e['table_entries_compared']} table entries: delay, transition and "
                     f"internal power of each arc at every slew and load; the rest capacitances "
                     f"and leakage), every one within its limit; closest to its limit: "
                     + (f"{worst[1]} at {worst[0]:.2f} of it" if worst else "-")
                     + (f"; bench {e['wall_s']:.1f} s" if e.get("wall_s") is not None else ""))
    return lines + [""]


def step_result(row: dict) -> str:
    """A step's verdict for the report: MISS, pass, or what a views run did instead."""
    if not row["ok"]:
        return "MISS"
    return row.get("result") or "pass"


def block_lines(block: dict | None) -> list[str]:
    """The routed block's verdicts and the wall time of its flow and its sign-off."""
    if not block:
        return ["", "## Routed block", "", "- not passed in this run"]
    f, s = block["flow"], block["signoff"]
    lines = ["", "## Routed block", "",
             f"- flow (OpenROAD, sky130hd): {f['wall_s']:.1f} s; route DRC {f['route_drc']}, "
             f"antenna violations {f['antenna_violations']}",
             f"- Magic DRC (full) on the merged GDS: {s['magic_drc']['total']} errors",
             f"- kit KLayout deck: {s['klayout_drc']['total']} items over {s['klayout_drc']['rules_run']} rules",
             f"- Magic extraction + netgen LVS against the routed netlist: "
             f"{'match' if s['lvs']['verdict']['match'] else 'no match'}"]
    sta = s["sta"]
    if "disabled" in sta:
        cut = ", ".join(" ".join(x for x in d[:3] if x) for d in sta["disabled"]) or "none"
        lines.append(f"- OpenSTA: arcs disabled (every one named by the SDC): {cut}")
    if "state_pins" in sta:
        pins = "; ".join(f"{c} {', '.join(p) or 'none'}" for c, p in sta["state_pins"].items())
        lines.append(f"- OpenSTA: internal state pins read from our Liberty: {pins}")
    for c, v in sta["corners"].items():
        lines.append(f"- OpenSTA {c}: setup slack {v['setup_slack_ns']:.3f} ns, "
                     f"hold slack {v['hold_slack_ns']:.3f} ns")
    walls = ", ".join(f"{k} {v:.1f} s" for k, v in s.get("walls_s", {}).items())
    lines.append(f"- sign-off wall: {s['wall_s']:.1f} s ({walls})")
    return lines


EDGE_KEYS = {"delay": ("delay_rise_ns", "delay_fall_ns"), "energy": ("energy_rise_fj", "energy_fall_fj")}


def _worst_edge(c: dict, kind: str) -> float | None:
    """The worst edge of one corner's figures: the greatest of the rise and fall worst arcs
    (`kind` "delay" or "energy"); None when the corner has neither."""
    vals = [worst_arc(c[k])[0] for k in EDGE_KEYS[kind] if c.get(k)]
    if not vals:
        return None
    from .char.compare_ref import greatest
    return greatest([(v, "") for v in vals])[0]


def library_report(results: dict, spec: dict) -> str:
    """One table of every cell of the run beside the kit's reference cell: area, worst-edge
    delay and switching energy (the worse of the rise and fall worst arcs) and mean leakage at
    each corner.  A cell without a comparison in this run has a row that says so."""
    ref_name = spec["library"]["reference_cell"]
    corners = list(spec["corners"])
    head = (["cell", "sites", "area (um2)"] + [f"worst delay {c} (ns)" for c in corners]
            + [f"worst energy {c} (fJ)" for c in corners]
            + [f"leakage {c} (nW, mean)" for c in corners])
    lines = ["# dicelo_hd beside " + ref_name, "", f"Made by the build run {results['run']}.", "",
             f"Each cell and {ref_name} (output X fed back to input C) on the same benches: input "
             "slew and load at the middle of the Liberty axes, from Magic extractions with "
             "parasitic C. Worst edge: the greater of the worst rise and worst fall over the "
             "cell's arcs that exist, each arc's figure the greatest over the states it fires "
             "from. Per-cell reports: reports/<cell>.md.", "",
             "| " + " | ".join(head) + " |", "|" + "---|" * len(head)]

    def row(name: str, sites, f: dict) -> str:
        cells = [name, str(sites) if sites is not None else "-", _fmt(f.get("area_um2"), 3)]
        for kind in ("delay", "energy"):
            for c in corners:
                cc = f.get("corners", {}).get(c)
                cells.append(_fmt(_worst_edge(cc, kind) if cc else None, 4))
        for c in corners:
            cc = f.get("corners", {}).get(c)
            cells.append(_fmt(cc["leakage_nw"]["mean"] if cc else None, 4))
        return "| " + " | ".join(cells) + " |"

    ref = None
    for name, res in results["cells"].items():
        cmp = res.get("compare")
        sites = (res.get("layout") or {}).get("sites")
        if not cmp:
            lines.append(f"| {name} | {sites if sites is not None else '-'} | no comparison in this "
                         "run |" + " |" * (len(head) - 3))
            continue
        ref = cmp["reference"]
        lines.append(row(name, sites, cmp["ours"]))
    if ref is not None:
        t = spec["template"]
        site_area = t["row_height_nm"] * t["site_nm"] / 1e6          # um2 of one site
        lines.append(row(ref_name, round(ref["area_um2"] / site_area), ref))
    else:
        lines.append(f"| {ref_name} | - | no figures in this run |" + " |" * (len(head) - 3))
    return "\n".join(lines) + "\n"


def write_reports(results: dict, spec: dict) -> None:
    paths.BUILD.mkdir(exist_ok=True)
    (paths.BUILD / "report.json").write_text(json.dumps(results, indent=1, default=str))
    out = ROOT / "reports"
    out.mkdir(exist_ok=True)
    for name, res in results["cells"].items():
        text = cell_report(name, res, results, spec)
        (paths.BUILD / f"report_{name}.md").write_text(text)
        (out / f"{name}.md").write_text(text)
        print(text)
    text = library_report(results, spec)
    (paths.BUILD / "report_library.md").write_text(text)
    (out / "library.md").write_text(text)
    print(text)
    if any(res.get("mc") for res in results["cells"].values()):
        # written by a build that ran the Monte Carlo step (every build and views run does);
        # a run without it leaves reports/mc.md as the run that made it wrote it
        text = mc_report(results, spec)
        (out / "mc.md").write_text(text)
        print(text)


def mc_report(results: dict, spec: dict) -> str:
    """reports/mc.md: per cell and mismatch corner, the samples, the failures of each check
    (the static hold as the samples failing it at any state), the worst hold margin, the worst
    static margin, the slowest overwrite, the sessions and their wall time."""
    mc = spec["mc"]
    from .char.mc import CHECKS, sample_count
    n = sample_count(mc["yield_target"], mc["confidence"])
    lines = ["# Monte Carlo hold and overwrite", "",
             f"Made by the build run {results['run']}.", "",
             f"The kit's mismatch sections (`*_mm`), {n} samples per corner (zero failures in "
             f"{n} show a yield of {mc['yield_target'] * 100:g} % at {mc['confidence'] * 100:g} % "
             f"confidence; spec [mc]), each sample a copy of the cell's extraction with "
             f"parasitic C with its own sources; a corner's samples in sessions of at most "
             f"{mc['chunk_samples']} (one ngspice session, one thread, each), session k with "
             f"setseed {mc['seed']} * {mc['chunk_seed_stride']} + k, sample indices over the "
             f"whole corner; solver {mc['solver']}, maximum time step {mc['max_step_ps']} ps. "
             f"Hold: Y within {mc['hold_swing_frac'] * 100:g} % of VDD of its rail over each "
             f"{mc['phase_ns']:g} ns hold phase (margin: how far inside). Overwrite: from the "
             "input edge's midpoint to Y inside the new rail's swing, against the corner's "
             "overwrite_ns_max. Static hold: at every state in which next_state holds Y "
             "whichever its value, Y = 0 and Y = 1, a DC operating point of each sample in the "
             "same session (Y started at the state's rail by .nodeset, then released) must end "
             f"with Y within {mc['hold_swing_frac'] * 100:g} % of VDD of that rail (margin: how "
             "far inside; the failing samples name the state).", "",
             "| cell | corner | samples | " + " | ".join(f"fail {c}" for c in CHECKS) +
             " | fail static hold | worst hold margin (V) | worst static margin (V) | "
             "slowest overwrite (ns) | limit (ns) | yield | sessions | "
             "wall, sum of sessions (s) | longest session (s) |",
             "|---|---|---|" + "---|" * len(CHECKS) + "---|---|---|---|---|---|---|---|---|"]
    for name, res in results["cells"].items():
        m = res.get("mc")
        if not m:
            lines.append(f"| {name} | - | not run in this build | " + " | " * (len(CHECKS) + 9))
            continue
        for corner, r in m.items():
            slow = r["slowest_overwrite_ns"]
            lines.append(
                f"| {name} | {corner} ({r['lib_section']}) | {r['samples']} | " +
                " | ".join(str(r["failures"][c]) for c in CHECKS) +
                f" | {r['static_failing_samples']} | {r['worst_hold_margin_v']:.3f} | "
                f"{r['worst_static_margin_v']:.3f} | "
                f"{'not reached' if slow is None else f'{slow:.3f}'} | "
                f"{mc['corners'][corner]['overwrite_ns_max']:g} | {r['yield'] * 100:.2f} % | "
                f"{len(r.get('sessions') or []) or '-'} | {r['wall_s']} | "
                f"{r.get('longest_session_s', '-')} |")
    failing = [(name, c, s) for name, res in results["cells"].items()
               for c, r in (res.get("mc") or {}).items() for s in r["failing"]]
    lines += ["", f"Failing samples ({len(failing)}):", ""]
    lines += [f"- {name} at {c}: sample {s['index']}: {', '.join(s['checks'])}"
              for name, c, s in failing] or ["- none"]
    from .char.mc import verdict_rows
    short = [row for res in results["cells"].values() for row in verdict_rows(res.get("mc") or {}, spec)]
    lines += ["", f"Below target ({len(short)}):", ""] + ([f"- {row}" for row in short] or ["- none"])
    walls = [x["wall_s"] for res in results["cells"].values()
             for r in (res.get("mc") or {}).values() for x in r.get("sessions") or []]
    if walls:
        lines += ["", f"Sessions: {len(walls)}, wall {sum(walls):.1f} s summed over them "
                      f"(longest {max(walls):.1f} s); each session is one thread."]
    return "\n".join(lines) + "\n"
