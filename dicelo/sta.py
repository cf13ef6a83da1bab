"""OpenSTA sign-off of the block (sign-off step 7).

One `sta` session reads, for every corner in the specification, the kit's Liberty and ours
for that corner, the block's netlist, the block's SDC (loops cut with set_disable_timing)
and, when given, that corner's SPEF (extracted with the RC rule set paired with the corner
in [sdc.corner_rc]). It reports in marked sections: the combinational loops OpenSTA finds,
the disabled edges, worst setup and hold paths (JSON), limit violators, and for every
C-element instance the delay calculation of its A->Y and B->Y arcs and a timed path through
each arc that a constrained path crosses.

OpenSTA 3.1.0 finds loops on the netlist's structure whatever the SDC disables (its
levelizer does not look at set_disable_timing) and disables one arc of its own choosing on
each loop (reason `loop` in report_disabled_edges). The SDC cuts each loop at an arc of a
C-element (dicelo.flow.loop_cut_arcs); the gate requires the set of arcs OpenSTA reports as
disabled, for any reason, to be exactly the set the SDC names, each of them with reason
`constraint`. An arc OpenSTA disables that the SDC does not name, or an SDC cut that OpenSTA
does not report, fails the step: a cut of OpenSTA's own choosing never passes unseen.

`run_sta(...)` is the gate: it raises ToolError on a failed read (missing file, garbled or
missing Liberty, a cell no Liberty defines), on disabled arcs that differ from the SDC's cut,
on a loop the SDC does not cut, on a missing arc or section, on a time-out ([sta] timeout_s)
or on a limit from [block] missed; otherwise it returns the figures."""
from __future__ import annotations

import json
import re
import time
from pathlib import Path

from . import flow
from .spec import load_spec, pdk_dir
from .tools import ToolError, require_file, run

MARK = "DICELO-SECTION"
# Fatal lines of a session. A reader's warning about a line of an input file (Liberty,
# Verilog, SDC, SPEF: 'Warning NNNN: <file> line N, ...', e.g. 'table row has 3 input values
# but 2 are required' for a garbled statetable) is fatal: what that line said was not read.
STA_FATAL = [r"^Error", r"^\[ERROR", r"Creating black box", r"^Warning.* not found",
             r"^Warning: .*line \d+, .*(syntax|unknown|not supported|undefined)",
             r"^Warning \d+: .* line \d+,"]
ARCS = ("A", "B")                          # C-element inputs, each with an arc to Y


# ---------------------------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------------------------

def kit_liberty(corner: str, spec: dict | None = None) -> Path:
    spec = spec or load_spec()
    kit = spec["library"]["kit_library"]
    name = spec["corners"][corner]["liberty_name"]
    return pdk_dir(spec) / "libs.ref" / kit / "lib" / f"{kit}__{name}.lib"


def rc_rules(corner: str, spec: dict | None = None) -> Path:
    """The kit's OpenRCX rule set paired with `corner` in [sdc.corner_rc]."""
    spec = spec or load_spec()
    pairs = spec["sdc"]["corner_rc"]
    if corner not in pairs:
        raise ToolError(f"[sdc.corner_rc] has no RC rule set for corner {corner!r}")
    pdk = spec["library"]["pdk"]
    return pdk_dir(spec) / "libs.tech" / "openlane" / f"rules.openrcx.{pdk}.{pairs[corner]}.calibre"


def corner_inputs(spec: dict | None = None, liberty_override: dict | None = None) -> dict:
    """corner -> {'liberty': [kit, ours], 'rc_rules': path}. liberty_override maps a corner
    to the list of Liberty files to read instead (tests use it to feed a damaged copy)."""
    spec = spec or load_spec()
    out = {}
    for c in spec["corners"]:
        libs = (liberty_override or {}).get(c) or [kit_liberty(c, spec), flow.cell_liberty(c, spec)]
        out[c] = {"liberty": [Path(p) for p in libs], "rc_rules": rc_rules(c, spec)}
    return out


# ---------------------------------------------------------------------------------------------
# Parasitics: one OpenROAD call per corner
# ---------------------------------------------------------------------------------------------

def extract_spef(odb: Path, corner: str, run_dir: Path, spec: dict | None = None) -> Path:
    """Extract the routed block's parasitics with the corner's RC rule set."""
    spec = spec or load_spec()
    odb = require_file(odb, "routed database")
    rules = require_file(rc_rules(corner, spec), f"RC rules of corner {corner}")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    spef = run_dir / f"{corner}.spef"
    if spef.exists():
        spef.unlink()
    tcl = run_dir / f"rcx_{corner}.tcl"
    tcl.write_text(f"read_db {odb.resolve()}\n"
                   "define_process_corner -ext_model_index 0 X\n"
                   f"extract_parasitics -ext_model_file {rules}\n"
                   f"write_spef {spef.resolve()}\n")
    run(f"rcx_{corner}", ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
                          tcl.name], run_dir, kind="openroad",
        timeout=float(spec["sta"]["rcx_timeout_s"]))
    require_file(spef, f"SPEF of corner {corner}")
    if "*D_NET" not in spef.read_text(errors="replace"):
        raise ToolError(f"{spef}: no *D_NET section")
    return spef


# ---------------------------------------------------------------------------------------------
# The STA session
# ---------------------------------------------------------------------------------------------

def timed_arcs(spec: dict | None = None) -> list[tuple[str, str]]:
    """(instance, input) of the C-element arcs that a constrained path crosses once the SDC's
    cut is applied: A->Y of every stage; B->Y of a stage whose B->Y the SDC leaves timed
    (only the last stage, fed from the ack input)."""
    spec = spec or load_spec()
    cut = {(i, f) for i, f, _ in flow.loop_cut_arcs(spec)}
    out = []
    for inst in flow.c_instances(spec):
        out.append((inst, "A"))
        if (inst, "B") not in cut:
            out.append((inst, "B"))
    return out


def sta_script(netlist: Path, sdc: Path, corners: dict, spef: dict | None = None,
               spec: dict | None = None) -> str:
    spec = spec or load_spec()
    design = flow.block_cfg(spec)["design"]
    lines = ["define_corners " + " ".join(corners)]
    for c, ci in corners.items():
        for lib in ci["liberty"]:
            lines.append(f"read_liberty -corner {c} {Path(lib).resolve()}")
    lines += [f"read_verilog {Path(netlist).resolve()}",
              f"link_design -no_black_boxes {design}",
              f"read_sdc {Path(sdc).resolve()}"]
    for c, p in (spef or {}).items():
        lines.append(f"read_spef -corner {c} {Path(p).resolve()}")

    def section(name: str, *cmds: str) -> None:
        lines.append(f'puts "{MARK} BEGIN {name}"')
        lines.extend(cmds)
        lines.append(f'puts "{MARK} END {name}"')

    cell = flow.cell_name(spec)
    section("lib_pins",
            "foreach lib [get_libs *] {",
            f"  foreach p [get_lib_pins -quiet [get_name $lib]/{cell}/*] {{",
            '    puts "[get_property $lib filename] [get_name $p] [get_property $p direction]"',
            "  }", "}")
    section("loops", "check_setup -verbose -loops")
    section("disabled", "report_disabled_edges")
    timed = timed_arcs(spec)
    for c in corners:
        section(f"setup {c}", f"report_checks -scenes {c} -path_delay max -format json "
                              "-group_path_count 1000 -endpoint_path_count 10")
        section(f"hold {c}", f"report_checks -scenes {c} -path_delay min -format json "
                             "-group_path_count 1000 -endpoint_path_count 10")
        section(f"check_types {c}", f"report_check_types -scenes {c} -max_slew "
                                    "-max_capacitance -max_fanout -violators")
        for inst in flow.c_instances(spec):
            for a in ARCS:
                section(f"dcalc {c} {inst} {a}",
                        f"report_dcalc -from {inst}/{a} -to {inst}/Y -scene {c} -digits 4")
        for inst, a in timed:
            section(f"through {c} {inst} {a}",
                    f"report_checks -scenes {c} -through {inst}/{a} -through {inst}/Y "
                    "-format json")
    lines.append(f'puts "{MARK} DONE"')
    return "\n".join(lines) + "\n"


def sta_run(script: str, run_dir: Path, name: str = "sta", spec: dict | None = None) -> str:
    """One `sta` session (one thread); it fails after [sta] timeout_s."""
    spec = spec or load_spec()
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    tcl = run_dir / f"{name}.tcl"
    tcl.write_text(script)
    return run(name, ["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", tcl.name],
               run_dir, kind="sta", fatal=STA_FATAL, timeout=float(spec["sta"]["timeout_s"]))


# ---------------------------------------------------------------------------------------------
# Parsing
# ---------------------------------------------------------------------------------------------

def split_sections(log: str) -> dict[str, str]:
    out: dict[str, str] = {}
    cur: str | None = None
    buf: list[str] = []
    for ln in log.splitlines():
        if ln.startswith(f"{MARK} BEGIN "):
            if cur is not None:
                raise ToolError(f"STA log: section {cur!r} not closed before {ln!r}")
            cur, buf = ln[len(MARK) + 7:].strip(), []
        elif ln.startswith(f"{MARK} END "):
            name = ln[len(MARK) + 5:].strip()
            if name != cur:
                raise ToolError(f"STA log: END {name!r} without BEGIN")
            out[cur] = "\n".join(buf)
            cur = None
        elif cur is not None:
            buf.append(ln)
    if cur is not None:
        raise ToolError(f"STA log: section {cur!r} not closed")
    if f"{MARK} DONE" not in log:
        raise ToolError("STA log: the session did not reach its end")
    return out


def parse_loops(text: str) -> list[list[str]]:
    """Loops printed by check_setup -verbose -loops: lists of pins (the first pin repeated
    after the cut line is dropped)."""
    loops: list[list[str]] = []
    m = re.search(r"There (?:is|are) (\d+) combinational loops?", text)
    want = int(m.group(1)) if m else 0
    cur: list[str] = []
    for ln in text.splitlines():
        s = ln.strip()
        if not s or s.startswith("Warning"):
            continue
        if s.startswith("| loop cut point"):
            continue
        if set(s) == {"-"}:
            if cur:
                loops.append(cur[:-1] if len(cur) > 1 and cur[-1] == cur[0] else cur)
            cur = []
            continue
        if ln.startswith("  ") and " " not in s:
            cur.append(s)
        else:
            raise ToolError(f"loops section: unparsed line {ln!r}")
    if cur:
        raise ToolError("loops section: a loop without its closing line")
    if len(loops) != want:
        raise ToolError(f"loops section: {want} loops announced, {len(loops)} listed")
    return loops


# Reasons report_disabled_edges gives (OpenSTA 3.1.0, edge_disable_reason_verbose in
# sta/tcl/Sta.tcl), joined by ", "; `constant` may be followed by a sense and pin values.
DISABLE_REASONS = ("constraint", "constant", "cond_default", "loop",
                   "timing_enable_preset_clear_arcs")


def parse_disabled(text: str) -> list[tuple[str, str, str, str]]:
    """report_disabled_edges: (instance, from, to, reasons) for an arc of a cell ('inst from
    to [when: cond] reasons'), (driver pin, '', load pin, reasons) for a wire. A line without
    a known reason, or with a head of another length, raises."""
    out = []
    for ln in text.splitlines():
        if not ln.strip():
            continue
        tok = ln.split()
        k = next((i for i, w in enumerate(tok) if w.rstrip(",") in DISABLE_REASONS), None)
        if k is None or k == 0:
            raise ToolError(f"disabled edges: unparsed line {ln!r}")
        head, reasons = tok[:k], " ".join(tok[k:])
        if "when:" in head:
            w = head.index("when:")
            head = head[:w] if w == 3 else head
        if len(head) == 3:
            out.append((head[0], head[1], head[2], reasons))
        elif len(head) == 2:
            out.append((head[0], "", head[1], reasons))
        else:
            raise ToolError(f"disabled edges: unparsed line {ln!r}")
    return out


def disable_reasons(row: tuple[str, str, str, str]) -> set[str]:
    """The reasons of one parse_disabled row: {'constraint', 'loop', ...}."""
    return {r.split()[0] for r in row[3].split(",") if r.strip()}


def disabled_vs_sdc(disabled: list[tuple[str, str, str, str]],
                    sdc_arcs: set[tuple[str, str, str]]) -> list[str]:
    """Differences between the arcs OpenSTA reports as disabled (any reason) and the arcs the
    SDC disables: an arc disabled but not named by the SDC, an SDC arc not reported, an SDC
    arc reported without the reason `constraint`. Empty when the two are one set."""
    bad = []
    seen = {}
    for row in disabled:
        arc = (row[0], row[1], row[2])
        seen[arc] = disable_reasons(row)
        if arc not in sdc_arcs:
            bad.append(f"{flow.arc_name(arc) if row[1] else row[0] + ' -> ' + row[2]} "
                       f"disabled by OpenSTA ({row[3]}) but not named by the SDC")
    for arc in sorted(sdc_arcs):
        if arc not in seen:
            bad.append(f"SDC cut {flow.arc_name(arc)} not reported as disabled")
        elif "constraint" not in seen[arc]:
            bad.append(f"SDC cut {flow.arc_name(arc)} disabled only for {sorted(seen[arc])}")
    return bad


def check_loops_cut(loops: list[list[str]], cut: list[tuple[str, str, str]]) -> None:
    """Every loop must pass through an arc the SDC disables (its input pin directly followed
    by its output pin, on one instance)."""
    bad = []
    for lp in loops:
        steps = set(zip(lp, lp[1:] + lp[:1]))
        if not any((f"{i}/{f}", f"{i}/{t}") in steps for i, f, t in cut):
            bad.append(" -> ".join(lp))
    if bad:
        raise ToolError("loops not cut by the SDC's set_disable_timing: " + "; ".join(bad))


def parse_lib_pins(text: str) -> dict[str, dict[str, str]]:
    """The lib_pins section: Liberty file -> {pin: direction} of our cell as OpenSTA read it."""
    out: dict[str, dict[str, str]] = {}
    for ln in text.splitlines():
        if not ln.strip():
            continue
        parts = ln.split()
        if len(parts) != 3:
            raise ToolError(f"lib_pins section: unparsed line {ln!r}")
        out.setdefault(str(Path(parts[0]).resolve()), {})[parts[1]] = parts[2]
    return out


def _group(text: str, keyword: str, name: str) -> str | None:
    """The text of the first `keyword ("name") { ... }` group (braces matched), or None."""
    m = re.search(rf'\b{keyword}\s*\(\s*"?{re.escape(name)}"?\s*\)\s*\{{', text)
    if not m:
        return None
    depth, i = 1, m.end()
    while depth:
        if i >= len(text):
            raise ToolError(f"Liberty: {keyword} {name} group not closed")
        depth += text[i] == "{"
        depth -= text[i] == "}"
        i += 1
    return text[m.start():i]


def liberty_internal_pins(text: str, cell: str) -> list[str] | None:
    """Pins of `cell` that a Liberty file declares with direction internal (sorted), or None
    when the file does not define the cell."""
    body = _group(text, "cell", cell)
    if body is None:
        return None
    out = []
    for m in re.finditer(r'\bpin\s*\(\s*"?(\w+)"?\s*\)\s*\{', body):
        pin = _group(body[m.start():], "pin", m.group(1))
        if re.search(r'\bdirection\s*:\s*"?internal"?\s*;', pin):
            out.append(m.group(1))
    return sorted(out)


def liberty_state_nodes(text: str, cell: str) -> list[str]:
    """Internal nodes named by the statetable of `cell` (its second list), sorted; [] when the
    cell has no statetable."""
    body = _group(text, "cell", cell) or ""
    m = re.search(r'\bstatetable\s*\(\s*"([^"]*)"\s*,\s*"([^"]*)"\s*\)', body)
    return sorted(m.group(2).split()) if m else []


def state_pins(lib_pins: dict[str, dict[str, str]], corners: dict, cell: str) -> dict[str, list[str]]:
    """Per corner, the internal pins OpenSTA reports for our cell in the corner's Liberty
    files that define it; each must equal the pins the file declares internal. A corner whose
    files define the cell nowhere, or a file OpenSTA shows without the cell, raises."""
    out: dict[str, list[str]] = {}
    for c, ci in corners.items():
        got: list[str] = []
        found = False
        for lib in ci["liberty"]:
            want = liberty_internal_pins(Path(lib).read_text(errors="replace"), cell)
            if want is None:
                continue
            found = True
            pins = lib_pins.get(str(Path(lib).resolve()))
            if not pins:
                raise ToolError(f"{c}: OpenSTA shows no pin of {cell} from {lib}")
            seen = sorted(p for p, d in pins.items() if d == "internal")
            if seen != want:
                raise ToolError(f"{c}: {lib} declares internal pins {want} of {cell}, "
                                f"OpenSTA reports {seen}")
            got += seen
        if not found:
            raise ToolError(f"{c}: no Liberty file of the corner defines {cell}")
        out[c] = sorted(got)
    return out


def parse_checks_json(text: str, what: str) -> list[dict]:
    s = text.strip()
    if not s:
        raise ToolError(f"{what}: empty report")
    try:
        data = json.loads(s)
    except json.JSONDecodeError as e:
        raise ToolError(f"{what}: not JSON ({e})") from e
    checks = data.get("checks") if isinstance(data, dict) else None
    if checks is None:
        raise ToolError(f"{what}: no 'checks' list")
    return checks


def worst_slack_ns(checks: list[dict], what: str) -> float:
    """Least slack over the reported paths, in ns (the JSON report is in seconds)."""
    if not checks:
        raise ToolError(f"{what}: no timed path")
    try:
        return min(float(c["slack"]) for c in checks) * 1e9
    except (KeyError, TypeError, ValueError) as e:
        raise ToolError(f"{what}: a path without a numeric slack") from e


def least(values: dict[str, float]) -> tuple[str, float]:
    """The key with the least value (worst slack over corners)."""
    if not values:
        raise ToolError("no values")
    k = min(values, key=lambda x: values[x])
    return k, values[k]


_CT_ROW = re.compile(r"^(\S+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)?\s*\((VIOLATED|MET)\)\s*$")
_CT_HEAD = ("max slew", "max capacitance", "max fanout", "min slew", "min capacitance",
            "min fanout")


def parse_check_types(text: str) -> list[str]:
    """Violator rows of report_check_types -violators (pins with VIOLATED)."""
    out = []
    for ln in text.splitlines():
        s = ln.strip()
        if not s or s in _CT_HEAD or s.startswith("Pin ") or set(s) == {"-"}:
            continue
        m = _CT_ROW.match(s)
        if not m:
            raise ToolError(f"check_types: unparsed line {ln!r}")
        if m.group(5) == "VIOLATED":
            out.append(m.group(1))
    return out


_ARC = re.compile(r"^(\w+) ([\^v]) -> (\w+) ([\^v])$")
_PVT = re.compile(r"^P = ([\d.]+) V = ([\d.]+) T = (-?[\d.]+)$")
_DELAY = re.compile(r"^Delay = (-?[\d.]+)$")


def parse_dcalc(text: str, frm: str, to: str = "Y") -> dict:
    """report_dcalc of one arc: {'rise': ns, 'fall': ns (output edge), 'vdd', 'temp', 'sense'}.
    Needs both output edges, each with its PVT line and a delay."""
    res: dict = {}
    cur = None
    sense = re.search(r"^Arc sense: (\S+)", text, re.M)
    if not sense:
        raise ToolError(f"dcalc {frm}->{to}: no arc (no 'Arc sense' line)")
    res["sense"] = sense.group(1)
    pvt = set()
    for ln in text.splitlines():
        s = ln.strip()
        m = _ARC.match(s)
        if m:
            if (m.group(1), m.group(3)) != (frm, to):
                raise ToolError(f"dcalc {frm}->{to}: reports arc {s!r}")
            cur = "rise" if m.group(4) == "^" else "fall"
            continue
        m = _PVT.match(s)
        if m and cur:
            pvt.add((float(m.group(2)), float(m.group(3))))
            continue
        m = _DELAY.match(s)
        if m and cur:
            if cur in res:
                raise ToolError(f"dcalc {frm}->{to}: two delays for output {cur}")
            res[cur] = float(m.group(1))
    missing = [e for e in ("rise", "fall") if e not in res]
    if missing:
        raise ToolError(f"dcalc {frm}->{to}: no delay for output {missing}")
    if len(pvt) != 1:
        raise ToolError(f"dcalc {frm}->{to}: PVT lines {sorted(pvt)}")
    res["vdd"], res["temp"] = pvt.pop()
    return res


def pvt_mismatch(dcalc: dict, corner: dict, spec: dict | None = None) -> str | None:
    """The arc's PVT (report_dcalc's V and T) against the corner's vdd and temp_c, each within
    [sta] pvt_abs; a message when either differs, else None."""
    spec = spec or load_spec()
    tol = float(spec["sta"]["pvt_abs"])
    if abs(dcalc["vdd"] - float(corner["vdd"])) > tol \
            or abs(dcalc["temp"] - float(corner["temp_c"])) > tol:
        return (f"Liberty of V={dcalc['vdd']} T={dcalc['temp']}, "
                f"corner is V={corner['vdd']} T={corner['temp_c']}")
    return None


def check_through(checks: list[dict], inst: str, pin: str, cell: str, what: str) -> float:
    """A reported path must cross inst/pin then inst/Y of `cell`; returns its slack (ns)."""
    for c in checks:
        pins = [(p.get("pin"), p.get("cell")) for p in c.get("source_path", [])]
        names = [p for p, _ in pins]
        a, y = f"{inst}/{pin}", f"{inst}/Y"
        if a in names and y in names and names.index(y) == names.index(a) + 1 \
                and dict(pins)[a] == cell:
            return float(c["slack"]) * 1e9
    raise ToolError(f"{what}: no reported path through {inst}/{pin} -> {inst}/Y ({cell})")


def judge_corners(figures: dict[str, dict], spec: dict | None = None) -> list[str]:
    """Each corner's worst setup and hold slack and its violator count against [block]."""
    b = flow.block_cfg(spec)
    fails = []
    for c, f in figures.items():
        if f["setup_slack_ns"] < b["sta_setup_slack_min_ns"]:
            fails.append(f"{c}: setup slack {f['setup_slack_ns']:.4f} ns < "
                         f"{b['sta_setup_slack_min_ns']}")
        if f["hold_slack_ns"] < b["sta_hold_slack_min_ns"]:
            fails.append(f"{c}: hold slack {f['hold_slack_ns']:.4f} ns < "
                         f"{b['sta_hold_slack_min_ns']}")
        if len(f["check_type_violators"]) > b["sta_check_types_max"]:
            fails.append(f"{c}: {len(f['check_type_violators'])} slew/capacitance/fanout "
                         f"violators {f['check_type_violators']}")
    return fails


def check_cut(sections: dict[str, str], sdc_text: str) -> dict:
    """The loop-cut part of the gate on a session's sections: the arcs OpenSTA reports as
    disabled (any reason) must be exactly the arcs `sdc_text` disables, and every loop it
    lists must hold one of them. Raises on a miss; returns 'loops' (count), 'disabled' (rows)
    and 'sta_loop_edges' (the rows with reason loop)."""
    for name in ("disabled", "loops"):
        if name not in sections:
            raise ToolError(f"STA log: missing section {name!r}")
    sdc_arcs = flow.sdc_disabled_arcs(sdc_text)
    disabled = parse_disabled(sections["disabled"])
    bad = disabled_vs_sdc(disabled, sdc_arcs)
    if bad:
        raise ToolError("arcs OpenSTA disables differ from the SDC's cut: " + "; ".join(bad))
    loops = parse_loops(sections["loops"])
    check_loops_cut(loops, sorted(sdc_arcs))
    return {"loops": len(loops), "disabled": disabled,
            "sta_loop_edges": [d for d in disabled if "loop" in disable_reasons(d)]}


def evaluate(log: str, corners: dict, sdc_text: str, spec: dict | None = None) -> dict:
    """Apply the gate to one session's log, `sdc_text` being the SDC that session read.
    Raises on any miss; returns the figures."""
    spec = spec or load_spec()
    cell = flow.cell_name(spec)
    sec = split_sections(log)

    def get(name: str) -> str:
        if name not in sec:
            raise ToolError(f"STA log: missing section {name!r}")
        return sec[name]

    res: dict = check_cut(sec, sdc_text)
    res.update({"state_pins": state_pins(parse_lib_pins(get("lib_pins")), corners, cell),
                "corners": {}})
    fails = []
    for c in corners:
        corner = spec["corners"][c]
        setup = worst_slack_ns(parse_checks_json(get(f"setup {c}"), f"setup {c}"), f"setup {c}")
        hold = worst_slack_ns(parse_checks_json(get(f"hold {c}"), f"hold {c}"), f"hold {c}")
        viol = parse_check_types(get(f"check_types {c}"))
        arcs = {}
        for inst in flow.c_instances(spec):
            for a in ARCS:
                d = parse_dcalc(get(f"dcalc {c} {inst} {a}"), a)
                if d["sense"] != "positive_unate":
                    fails.append(f"{c} {inst} {a}->Y: arc sense {d['sense']}")
                bad_pvt = pvt_mismatch(d, corner, spec)
                if bad_pvt:
                    fails.append(f"{c} {inst} {a}->Y: {bad_pvt}")
                arcs[f"{inst} {a}->Y"] = d
        through = {}
        for inst, a in timed_arcs(spec):
            checks = parse_checks_json(get(f"through {c} {inst} {a}"), f"through {c} {inst}/{a}")
            through[f"{inst} {a}->Y"] = check_through(checks, inst, a, cell,
                                                      f"through {c} {inst}/{a}")
        res["corners"][c] = {"setup_slack_ns": setup, "hold_slack_ns": hold,
                             "check_type_violators": viol, "arcs": arcs,
                             "through_slack_ns": through}
    fails += judge_corners(res["corners"], spec)
    if fails:
        raise ToolError("STA gate fails: " + "; ".join(fails))
    res["worst_setup_corner"], res["worst_setup_slack_ns"] = least(
        {c: v["setup_slack_ns"] for c, v in res["corners"].items()})
    res["worst_hold_corner"], res["worst_hold_slack_ns"] = least(
        {c: v["hold_slack_ns"] for c, v in res["corners"].items()})
    return res


# ---------------------------------------------------------------------------------------------
# The gate
# ---------------------------------------------------------------------------------------------

def run_sta(netlist: Path, run_dir: Path, sdc: Path | None = None, odb: Path | None = None,
            spec: dict | None = None, liberty_override: dict | None = None) -> dict:
    """STA of the block at every corner of the specification. With `odb` (the routed
    database) each corner's parasitics are extracted with its RC rule set; without it the
    netlist is timed without wires (for the synthesised netlist)."""
    spec = spec or load_spec()
    t0 = time.monotonic()
    run_dir = Path(run_dir)
    netlist = require_file(netlist, "netlist")
    sdc = require_file(sdc or flow.SDC_FILE, "SDC")
    corners = corner_inputs(spec, liberty_override)
    for c, ci in corners.items():
        for lib in ci["liberty"]:
            require_file(lib, f"Liberty of corner {c}")
    spef = {c: extract_spef(odb, c, run_dir, spec) for c in corners} if odb else None
    log = sta_run(sta_script(netlist, sdc, corners, spef, spec), run_dir, spec=spec)
    res = evaluate(log, corners, sdc.read_text(), spec)
    res.update({"spef": spef, "log": run_dir / "sta.log", "wall_s": time.monotonic() - t0})
    return res
