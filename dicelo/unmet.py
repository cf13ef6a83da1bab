"""The one list of unmet figures: every figure not met, and every cell, row and fault of the
mission not built yet.  CI prints it; it is empty only when all are built and pass."""
from __future__ import annotations

# The mission's cells that the library defines: each is a row until the cell is under cells/ and
# every step of the build for it passed, its comparison with the kit's cell included.
MISSION_CELLS = [
    ("dicelo_hd__c2s_1", "C2, Sutherland form (ratioless, feedback devices N3 to N5)"),
    ("dicelo_hd__c2w_1", "C2, Martin form (weak-feedback keeper)"),
    ("dicelo_hd__c2v_1", "C2, Van Berkel form (symmetric three-transistor feedback stacks)"),
    ("dicelo_hd__c2bp_1", "asymmetric C2, plus-input sense (B acts on the rising edge only)"),
    ("dicelo_hd__c2r_1", "C2 with active-low reset"),
]

_SWAP_RUN = (" (committed Liberty of the views run of 2026-12-18 10:39 UTC on commit fd5c199, "
             "the layouts of the CP-SAT-first router, the simulation setting of [charlib] and "
             "every firing state of each arc (issue 26); the same figures as the views run of "
             "05:14 UTC on commit 7f2adbb; tests/char/test_charlib.py keeps each case as an "
             "expected failure)")

# Mission items not built yet, each with why it is on the list.  An item leaves this list
# only with the code, the gate and the tests that build and check it.
NOT_BUILT = [
    ("cell", "asymmetric C2, minus-input sense", "not built"),
    ("cell", "C3", "not built"),
    ("drive", "x2 drives of every cell", "not built"),
    ("drive", "x4 drives of every cell", "not built"),
    ("cell", "standby variants with pfet_01v8_hvt pull-ups", "not built"),
    ("cell", "dual-rail weak-conditioned half-buffer (WCHB) of two C-elements", "not built"),
    ("cell", "OR2-based completion detector", "not built"),
    ("block", "four-stage dual-rail pipeline block with its handshake simulation", "not built"),
    ("loop", "sizing loop with worst-corner cost", "not built: sizes are the values written in each cell's definition (cells/<function>/<function>.toml)"),
    ("cell", "two-way mutex with a metastability filter", "not built"),
    ("report", "reduced-supply report", "not built"),
    ("rule", "NMOS widths from 0.36 um (the kit's minimum under areaid.standardc, the mission's "
     "template) up to 0.42 um",
     "not drawn: the generator refuses a device under 420 nm (rules/sky130A.toml gate_width_min, "
     "dicelo.layout.place.check_gate_widths) because Magic extracts such an NMOS as "
     "sky130_fd_pr__special_nfet_01v8, which the cells' schematics and benches do not name"),
    ("note", "shared sign-off notes: they say a met3 IO pin on a block's side edge made the "
     "flow's GDS fail the kit deck's m3.6; a run of this block with the flow's default pin "
     "placement (met3 pins on the left edge; 2026-12-17 15:20 UTC, commit 1a1ea81, block/README.md) "
     "gave no item in the deck, so the note needs its conditions",
     "the notes file is read-only here: the finding waits for whoever keeps it"),
    ("note", "shared sign-off notes: what Magic 8.3.629 prints for each garbled .mag "
     "(tests/cases/damage/README.md); a `use` line without a folder for a cell already loaded "
     "from another folder prints 'Duplicate cell'; Magic prints 'Copying output' for the kit's "
     "cells too",
     "the notes file is read-only here: the findings wait for whoever keeps it"),
    ("note", "shared sign-off notes: the kit's sky130A.lydrc ships with its FEOL group off "
     "(`FEOL = false` in its text, no command-line switch) and, with it on, is the kit deck that "
     "checks licon.1's maximum side and difftap.2 at 0.36 um under areaid.sc (dicelo.layout.rulecheck "
     "runs a copy with that one line set); tap diffusion belongs on 65/44 (drawn on 65/20 the "
     "deck flags n/psdm.8); the kit's sky130A_mr.drc checks poly.4 as a separation with "
     "projection, which does not report poly touching diffusion, so a width step drawn at "
     "0.40 um gate pitch passes it and only Magic flags poly.4 (tests/signoff/test_damage.py, the "
     "poly-to-diffusion patch)",
     "the notes file is read-only here: the findings wait for whoever keeps it"),
    ("liberty", "internal power of input events that leave the output unchanged (input-pin "
     "internal_power)",
     "not characterised: both benches measure supply energy over output transitions only"),
    # Swaps of one table between A and B that the independent check cannot see: the two
    # inputs' tables differ by less than its limit (dicelo_hd__c2v_1 is symmetric in A and B
    # by design).  tests/char/test_charlib.py's UNCAUGHT_ALONE_SWAPPED lists the same cases.
    ("fault", "rise_transition alone swapped (ss) between A and B in a copy of the "
     "Liberty of dicelo_hd__c2bp_1",
     "not caught by the independent check: A's and B's rise_transition tables differ by at most "
     "0.81 % or 0.58 ps at ss, inside its limit (1 % or 0.5 ps)" + _SWAP_RUN),
    ("fault", "fall_transition alone swapped (tt, ss) between A and B in a copy of the "
     "Liberty of dicelo_hd__c2r_1",
     "not caught by the independent check: A's and B's fall_transition tables differ by at most "
     "0.55 % or 0.42 ps at tt and 0.50 % or 0.50 ps at ss, inside its limit (1 % or 0.5 ps)" + _SWAP_RUN),
    ("fault", "rise_transition alone swapped (tt, ss) between A and B in a copy of the "
     "Liberty of dicelo_hd__c2r_1",
     "not caught by the independent check: A's and B's rise_transition tables differ by at most "
     "0.61 % or 0.40 ps at tt and 0.49 % or 0.48 ps at ss, inside its limit (1 % or 0.5 ps)" + _SWAP_RUN),
    ("fault", "rise_transition alone swapped (tt, ss) between A and B in a copy of the "
     "Liberty of dicelo_hd__c2s_1",
     "not caught by the independent check: A's and B's rise_transition tables differ by at most "
     "0.72 % or 0.42 ps at tt and 0.10 % or 0.25 ps at ss, inside its limit (1 % or 0.5 ps)" + _SWAP_RUN),
    ("fault", "cell_fall alone swapped (tt, ss) between A and B in a copy of the "
     "Liberty of dicelo_hd__c2v_1",
     "not caught by the independent check: A's and B's cell_fall tables differ by at most "
     "0.74 % or 1.20 ps at tt and 0.50 % or 1.09 ps at ss, inside its limit (1 % or 0.5 ps)" + _SWAP_RUN),
    ("fault", "cell_rise alone swapped (tt) between A and B in a copy of the "
     "Liberty of dicelo_hd__c2v_1",
     "not caught by the independent check: A's and B's cell_rise tables differ by at most "
     "1.00 % or 1.22 ps at tt, inside its limit (1 % or 0.5 ps)" + _SWAP_RUN),
    ("fault", "fall_transition alone swapped (tt, ss) between A and B in a copy of the "
     "Liberty of dicelo_hd__c2v_1",
     "not caught by the independent check: A's and B's fall_transition tables differ by at most "
     "0.14 % or 0.08 ps at tt and 0.16 % or 0.11 ps at ss, inside its limit (1 % or 0.5 ps)" + _SWAP_RUN),
    ("fault", "rise_transition alone swapped (tt, ss) between A and B in a copy of the "
     "Liberty of dicelo_hd__c2v_1",
     "not caught by the independent check: A's and B's rise_transition tables differ by at most "
     "0.36 % or 0.19 ps at tt and 0.11 % or 0.18 ps at ss, inside its limit (1 % or 0.5 ps)" + _SWAP_RUN),
    ("fault", "fall_transition alone swapped (tt, ss) between A and B in a copy of the "
     "Liberty of dicelo_hd__c2w_1",
     "not caught by the independent check: A's and B's fall_transition tables differ by at most "
     "0.09 % or 0.12 ps at tt and 0.07 % or 0.15 ps at ss, inside its limit (1 % or 0.5 ps)" + _SWAP_RUN),
    ("fault", "rise_transition alone swapped (tt, ss) between A and B in a copy of the "
     "Liberty of dicelo_hd__c2w_1",
     "not caught by the independent check: A's and B's rise_transition tables differ by at most "
     "0.10 % or 0.12 ps at tt and 0.05 % or 0.14 ps at ss, inside its limit (1 % or 0.5 ps)" + _SWAP_RUN),
    ("check", "extraction with parasitic C repeatable byte for byte",
     "not built: Magic writes the coupling capacitors of one layout in a different order and "
     "numbering in each run (the same set of values once sorted: c2s_1's pex netlist had four "
     "different sha256 over the runs of 2026-12-18), so the Liberty and the report's figures of "
     "two builds of one commit differ at about 1e-5 relative; byte identity of a build's "
     "Liberty was shown only with the netlists pinned"),
    ("layout", "in-cell routing on li1 that keeps every pin's li1 access points free of "
     "met1 with room for the block router's via1 landing, met1 only where needed (issue 16)",
     "not built: the router still draws met1 where li1 could pass and a met1 access square on "
     "pins; a router that kept one access point free (run of 2026-12-18 07:05 UTC, outside this "
     "history) passed every cell's gates but left the block one met1 spacing violation where "
     "the block router used another li1 crossing of the pin without room for its via1 landing"),
    ("figure", "CPU seconds per cell with the Monte Carlo step at most a quarter of 7ae667f's "
     "(issue 14)",
     "not met: 128.4 s against 7ae667f's 235.4 s (55 %; 63.0 s, 27 %, without the Monte Carlo "
     "step, which 7ae667f did not run), the 2-core clean-clone CI of 60bb2bb, 2026-12-18 "
     "14:41 UTC (README; the 2-core CI of 568b526 at 11:49 UTC, with other work on the host, "
     "gave 181.3 s and 86.4 s): the Monte Carlo's static hold points (issue 30) cost about "
     "1.4 s of CPU per operating point of a 115-sample session, the five Monte Carlo steps 327 "
     "CPU s in the run of 60bb2bb (475 in that of 568b526) against 214 s at a1d5a4d (96.7 s "
     "per cell, 41 %, in the side-by-side runs of 2026-12-18 07:24 to 07:47 UTC)"),
    ("check", "Monte Carlo figures (worst hold margin, worst static margin, slowest overwrite) "
     "against an independent simulation",
     "not built: the figures of reports/mc.md come from dicelo.char.mc's one bench; no second bench "
     "re-simulates a sample to catch a factor of 2 or a swapped edge in them"),
    ("check", "independent bench apart from the main bench in the kit model section it reads "
     "and in how it runs ngspice",
     "not built: its stimulus and measurement come from the judged Liberty's header (issue 29), "
     "but both benches take the kit's model section and .temp from "
     "dicelo.ngspice.corner_header_for (the independent decks only check that its .temp is the "
     "Liberty's nom_temperature; a Liberty names no model section), read the cell's ports with "
     "charlib.subckt_ports and run ngspice through dicelo.ngspice.simulate: a wrong section or "
     "runner there moves both benches alike"),
    ("layout", "every cell in 2.72 um rows abutting sky130_fd_sc_hd: the kit's deck on two rows "
     "sharing VPWR where our cell and kit cells trade places (issue 27, "
     "tests/fixtures/c-hvtp-diagonal, the diagonal contexts of dicelo.signoff.contexts)",
     "not met for any cell: hvtp.1 and hvtp.2 (2 items each) at each corner where the kit cells "
     "of the two rows meet beside ours. Cause: every kit cell draws hvtp (78/44) over its whole "
     "width from 1.25 um to its top edge, ours draw none, so the kit cells' hvtp of two rows "
     "touch corner to corner across the shared VPWR (the kit's maj3_1 in our cell's place gives "
     "0 items; Magic drc(full) gives 0). No drawing within the row template mends it: hvtp "
     "drawn on part of our top edge (in the top corners) fails wherever two of our cells sit in "
     "the two rows at some offset (corners 0.38 um wide: the two cells overlapping by one or "
     "two sites; the site, 0.46 um, is less than twice hvtp.1 = hvtp.2 = 0.38 um, so for any "
     "corner width some offset puts two such hvtp edges within 0.38 um of each other); hvtp over the whole top edge must be 0.38 um high (hvtp.1: the cell alone "
     "between taps has no row above to widen it) and keep 0.18 um from "
     "our pfet_01v8 gates (hvtp.4 of sky130A.lydrc), so the P gates would have to end 2.16 um "
     "up, where the template's P gates reach 2.485 um and leave 0.31 um of P row under "
     "2.16 um (the P row starts at 1.85 um, licon.9 above the upper poly-contact track), below "
     "the 0.42 um gate width minimum and the cells' 0.63 um pull-ups. A mend needs a new "
     "vertical plan (one poly-contact track at 1.19 um, P row 1.51 to 2.16 um, hvtp band "
     "2.34 to 2.72 um drawn as a Magic MASKHINTS_HVTP): that plan with today's placer and "
     "router (a trial outside this history, 2026-12-18 10:44 UTC) laid c2bp_1 out at 9 sites "
     "(7 today) and routed none of the placer's candidates of c2s_1 up to 14 sites or of "
     "c2r_1 up to 15, the placer not modelling pads of neighbouring gates on one track; "
     "not built. The kit's way, hvt pull-ups inside the hvtp, is the standby-variant row; "
     "the pull-ups here stay pfet_01v8. Magic's gate holds the diagonal contexts; the kit deck's is "
     "tests/signoff/test_hvtp_diagonal.py's strict expected failure. The same cause makes the "
     "dense stress block (issue 16) fail the deck: hvtp.1 and hvtp.2, 2 items each, at the "
     "one point where two kit fill cells meet corner to corner beside ours, (7.82, 10.88) um "
     "in the run of 2026-12-18 10:31 UTC (branch fix27: c2r_1 below, c2s_1, fill_1 and c2w_1 "
     "above, fill_4 N and fill_1 FS meeting) and (20.24, 21.76) um in the run of 14:06 UTC of "
     "commit 8728cd3 on 4 cores (the flow's placement differs between runs); it routes with 0 "
     "violations and passes Magic DRC and LVS, and its maj3_1 twin passes the deck "
     "(reports/stress.md). The listed miss is that finding alone (dicelo/listed.py: hvtp.1 and "
     "hvtp.2, two items of each at each point where two kit cells' hvtp meet corner to "
     "corner): tests/block/test_stress.py and tests/signoff/test_hvtp_diagonal.py keep it as a "
     "strict expected failure that fails CI on any other result (issue 35)"),
    ("layout", "one solver model for placement and in-cell routing",
     "not built: placement is a CP-SAT model and each placement is routed by a second model "
     "(CP-SAT with flow connectivity, then the same routing in z3 when CP-SAT is undecided "
     "within its budget); the routing written into the CP-SAT placement model (flow and level connectivity, "
     "runs of 2026-12-17) did not decide c2s_1 within 100 000 conflicts. The width verdict "
     "comes from the placement model alone"),
]


def cell_rows(results: dict | None, names: list[str]) -> list[str]:
    """A row for each of MISSION_CELLS not in the library (`names`) or without a pass of every
    step of its own in `results`, its comparison with the kit's cell included."""
    rows = []
    for name, what in MISSION_CELLS:
        if name not in names:
            rows.append(f"[cell] {what}: not built ({name} is not under cells/)")
            continue
        res = (results or {}).get("cells", {}).get(name)
        steps = [r for r in (results or {}).get("steps", []) if r["step"].startswith(f"{name}:")]
        missed = [r["step"][len(name) + 2:] for r in steps if not r["ok"]]
        if res is None or not steps:
            rows.append(f"[cell] {what}: {name} is not in this run's results")
        elif missed or not res.get("compare"):
            rows.append(f"[cell] {what}: {name} does not pass every gate in this run"
                        + (f" (missed: {', '.join(missed)})" if missed else
                           " (no comparison with the kit's cell)"))
    return rows


def unmet(results: dict | None, spec: dict) -> list[str]:
    from .report import worst_arc
    rows = [f"[{kind}] {what}: {why}" for kind, what, why in NOT_BUILT]
    try:
        from .layout.rulecheck import untested_rules
        rows += [f"[rules] not tested against the kit: {r}" for r in untested_rules()]
    except Exception as e:       # the list cannot be shortened by a failure to read it
        rows.append(f"[rules] untested rules could not be listed: {e}")
    try:
        from .spec import all_cells
        names = [c.name for c in all_cells(spec)]
    except Exception as e:       # the list cannot be shortened by a failure to read the cells
        names = []
        rows.append(f"[build] the library's cells could not be listed: {e}")
    rows += cell_rows(results, names)
    if results is None:
        rows.append("[build] no build results: every gate is unmet")
        return rows
    for r in results.get("steps", []):
        if not r["ok"]:
            rows.append(f"[gate] {r['step']}: missed ({(r['detail'] or '').splitlines()[0][:200] if r['detail'] else ''})")
    ref = spec["library"]["reference_cell"]
    for name in names:
        if name not in results.get("cells", {}):
            rows.append(f"[layout] {name}: not in this run's results")
    for name, res in results.get("cells", {}).items():
        rows += layout_rows(name, res.get("layout"), spec)
        rows += mc_rows(name, res.get("mc"), spec)
        cmp = res.get("compare")
        if not cmp:
            rows.append(f"[figure] {name}: no comparison with {ref} in this run")
            continue
        for k, v in cmp["ratios"].items():
            if v > 1.0:
                rows.append(f"[figure] {name}: {k} is {v:.2f} x {ref}'s (not met: worse than the kit)")
        for corner, c in cmp.get("ours", {}).get("corners", {}).items():
            r = cmp.get("reference", {}).get("corners", {}).get(corner)
            if r is None:
                rows.append(f"[figure] {name}: no {ref} figures at {corner}")
                continue
            for key in ("delay_rise_ns", "delay_fall_ns", "energy_rise_fj", "energy_fall_fj"):
                o, w = worst_arc(c[key])[0], worst_arc(r[key])[0]
                if o > w:
                    rows.append(f"[figure] {name}: {key} at {corner} is {o:.4g} against {ref}'s "
                                f"{w:.4g} (not met: worse than the kit)")
    return rows


def layout_rows(name: str, lay: dict | None, spec: dict) -> list[str]:
    """Layout rows of one cell: wider than its [layout] target_sites, a verdict at one site
    fewer other than "unsat", a benchmark slower than [bench] layout_s_max, a signal pin
    without an li1 access point (dicelo.layout.access); a summary, target, verdict, figure or
    access measurement that is missing or does not read is a row too."""
    if not lay:
        return [f"[layout] {name}: no layout summary in this run (width, verdict and benchmark unknown)"]
    rows = []
    sites, verdict = lay.get("sites"), lay.get("verdict_below")
    target = spec["layout"]["target_sites"].get(name)
    if not isinstance(sites, int) or isinstance(sites, bool):
        rows.append(f"[layout] {name}: no width in sites in the layout summary ({sites!r})")
    elif target is None:
        rows.append(f"[layout] {name}: no target width in [layout] target_sites")
    elif sites > target:
        rows.append(f"[figure] {name}: {sites} sites, target {target}; at {sites - 1} the model says "
                    f"{verdict}")
    from .layout.bench import verdict_kind
    kind = verdict_kind(verdict)
    if kind != "unsat":
        if kind == "not proven":
            rows.append(f"[layout] {name}: width not proven minimal: {verdict}")
        else:
            rows.append(f"[layout] {name}: no verdict at one site fewer that reads ({verdict!r})")
    b = lay.get("bench") or {}
    t, limit = b.get("layout_s"), spec["bench"]["layout_s_max"]
    if not isinstance(t, (int, float)) or isinstance(t, bool):
        rows.append(f"[figure] {name}: no layout benchmark figure in this run ({t!r})")
    elif t > limit:
        from .layout.bench import run_text
        try:
            run = run_text(b)
        except (KeyError, TypeError):
            run = "run not named"
        rows.append(f"[figure] {name}: layout benchmark {t:.2f} s, limit {limit} s ({run})")
    from .layout.bench import check_access
    from .tools import ToolError
    try:
        acc = check_access(lay.get("access"), name)
    except ToolError as e:
        rows.append(f"[layout] {name}: met1 and pin access not measured in this run ({e})")
    else:
        for p, e in acc["pins"].items():
            if e["access_points"] == 0:
                rows.append(f"[figure] {name}: pin {p} has no li1 access point (a block router "
                            f"reaches it on met1 only; issue 16, dicelo.layout.access)")
    return rows


def print_unmet(results: dict | None, spec: dict) -> list[str]:
    rows = unmet(results, spec)
    print(f"UNMET LIST ({len(rows)} rows)")
    for r in rows:
        print(f"  - {r}")
    return rows


def main() -> int:
    """python -m dicelo.unmet: print the list from the last build's build/report.json (with no
    such file every gate is unmet).  `make test` runs it last, so CI ends with the list."""
    import json
    from . import paths
    from .spec import load_spec
    f = paths.BUILD / "report.json"
    results = None
    if f.is_file():
        try:
            results = json.loads(f.read_text())
        except ValueError as e:
            print(f"[dicelo] {f} does not parse: {e}")
    print_unmet(results, load_spec())
    return 0


def mc_rows(name: str, mc: dict | None, spec: dict) -> list[str]:
    """Monte Carlo rows of one cell: no results at a corner of [mc.corners] for it, a corner
    run with fewer samples than the specification's N, or a corner with failing samples
    (measured yield and failing count)."""
    from .char.mc import corners_for, verdict_rows
    if not mc:
        return [f"[loop] Monte Carlo hold and overwrite yield: {name} has no results in this run"]
    rows = [f"[loop] Monte Carlo hold and overwrite yield: {name} has no results at {c.name}"
            for c in corners_for(name, spec) if c.name not in mc]
    return rows + [f"[figure] {r}" for r in verdict_rows(mc, spec)]


if __name__ == "__main__":
    raise SystemExit(main())
