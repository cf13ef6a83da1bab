"""Magic in batch: GDS, full-style DRC, extraction (devices only, or with parasitic C), LEF.

Each call writes a Tcl script into its run folder and runs Magic once through dicelo.tools.run.
Magic prints errors without failing; its fatal lines are matched (dicelo.tools.FATAL), and each
step checks that its outputs exist and that its report has the markers the script prints."""
from __future__ import annotations

import re
from pathlib import Path

from .spec import load_spec, pdk_dir
from .tools import ToolError, require_file, run

KIT_LIB = "sky130_fd_sc_hd"


def magicrc(spec: dict | None = None) -> Path:
    spec = spec or load_spec()
    return require_file(pdk_dir(spec) / "libs.tech" / "magic" / f"{spec['library']['pdk']}.magicrc",
                        "Magic rc file")


def kit_mag_dir(spec: dict | None = None) -> Path:
    spec = spec or load_spec()
    return pdk_dir(spec) / "libs.ref" / spec["library"]["kit_library"] / "mag"


def run_magic(name: str, script: str, run_dir: Path, timeout: float = 1800) -> str:
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    tcl = run_dir / f"{name}.tcl"
    tcl.write_text(script + "\nquit -noprompt\n")
    return run(name, ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), tcl.name],
               run_dir, kind="magic", timeout=timeout)


def _search_path(dirs: list[Path]) -> str:
    # prepend our folders so that our cells win over any kit cell of the same name
    return "\n".join(f'path search "{Path(d).resolve()} [path search]"' for d in dirs)


def _load(layout: Path, top: str) -> str:
    layout = Path(layout).resolve()
    if layout.suffix == ".gds":
        return (f"gds readonly true\ngds flatten false\ngds read {layout}\n"
                f"load {top}\n")
    return f"load {layout.with_suffix('')}\n"


def write_gds(mag: Path, top: str, out: Path, run_dir: Path, search: list[Path] = ()) -> Path:
    """GDS from a .mag.  The log is checked for 'Copying output', which would mean Magic copied
    bytes from a GDS named in the cell's properties instead of writing our geometry."""
    out = Path(out).resolve()
    out.parent.mkdir(parents=True, exist_ok=True)
    if out.exists():
        out.unlink()
    script = (f"{_search_path([Path(mag).parent, *search])}\n{_load(mag, top)}"
              f"gds write {out}\nputs \"DICELO-GDS-DONE\"")
    log = run_magic("gds", script, run_dir)
    if "DICELO-GDS-DONE" not in log:
        raise ToolError(f"gds write of {top} did not finish; see {run_dir}")
    return require_file(out, "GDS")


DRC_SCRIPT = """
drc style drc(full)
drc euclidean on
select top cell
set bb [box values]
set m {margin}
box values [expr [lindex $bb 0]-$m] [expr [lindex $bb 1]-$m] [expr [lindex $bb 2]+$m] [expr [lindex $bb 3]+$m]
drc check
drc catchup
set errs [drc listall why]
puts "DICELO-DRC-BEGIN"
foreach {{msg boxes}} $errs {{ puts "DICELO-DRC|[llength $boxes]|$msg" }}
puts "DICELO-DRC-END [drc list count total]"
"""


def drc_full(layout: Path, top: str, run_dir: Path, margin_um: float = 2.0,
             search: list[Path] = (), prelude: str = "") -> dict:
    """Full-style DRC over the cell's box grown by margin_um.  Returns
    {'rules': {rule: tiles}, 'total': n, 'messages': {...}}."""
    margin = int(round(margin_um * 200))           # internal units with magscale 1 2
    script = (f"{_search_path(list(search))}\n{prelude}\n{_load(layout, top)}"
              + DRC_SCRIPT.format(margin=margin))
    log = run_magic("drc", script, run_dir)
    return parse_drc_log(log)


def parse_drc_log(log: str) -> dict:
    if "DICELO-DRC-BEGIN" not in log or "DICELO-DRC-END" not in log:
        raise ToolError("Magic DRC report is missing its begin or end marker")
    body = log.split("DICELO-DRC-BEGIN", 1)[1].split("DICELO-DRC-END", 1)[0]
    rules: dict[str, int] = {}
    messages: dict[str, str] = {}
    for ln in body.splitlines():
        ln = ln.strip()
        if not ln:
            continue
        if not ln.startswith("DICELO-DRC|"):
            raise ToolError(f"unparsed line in Magic DRC report: {ln!r}")
        parts = ln.split("|", 2)
        if len(parts) != 3 or not parts[1].isdigit() or not parts[2].strip():
            raise ToolError(f"unparsed line in Magic DRC report: {ln!r}")
        _, n, msg = parts
        m = re.search(r"\(([^()]+)\)\s*$", msg)
        rule = m.group(1) if m else msg
        rules[rule] = rules.get(rule, 0) + int(n)
        messages[rule] = msg
    tail = log.split("DICELO-DRC-END", 1)[1].split("\n", 1)[0].strip()
    try:
        total_tiles = int(tail)
    except ValueError as e:
        raise ToolError(f"Magic DRC total unparsed: {tail!r}") from e
    if total_tiles and not rules:
        raise ToolError("Magic DRC counts errors but listed none")
    return {"rules": rules, "messages": messages, "total": sum(rules.values()),
            "tiles": total_tiles}


def extract(layout: Path, top: str, run_dir: Path, parasitics: bool,
            search: list[Path] = ()) -> Path:
    """Extract `top` to SPICE: devices only (for LVS) or with parasitic capacitance, coupling
    included (for simulation).  Old .ext files are removed first."""
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    for p in list(run_dir.glob("*.ext")) + list(run_dir.glob("*.spice")):
        p.unlink()
    caps = ("extract do capacitance\nextract do coupling\n" if parasitics
            else "extract no capacitance\nextract no coupling\n")
    c2 = "ext2spice cthresh 0\n" if parasitics else ""
    out = run_dir / f"{top}.spice"
    script = (f"{_search_path(list(search))}\n{_load(layout, top)}"
              f"select top cell\nextract path {run_dir}\n{caps}extract no resistance\n"
              f"extract all\next2spice lvs\n{c2}ext2spice -p {run_dir} -o {out}\n"
              f"puts \"DICELO-EXTRACT-DONE\"")
    log = run_magic("extract_pex" if parasitics else "extract", script, run_dir)
    if "DICELO-EXTRACT-DONE" not in log:
        raise ToolError(f"extraction of {top} did not finish; see {run_dir}")
    text = require_file(out, "extracted netlist").read_text()
    if not re.search(rf"^\.subckt\s+{re.escape(top)}\b", text, re.M | re.I):
        raise ToolError(f"extracted netlist {out} has no .subckt {top}")
    return out


def write_lef(mag: Path, top: str, out: Path, run_dir: Path) -> Path:
    """LEF of the cell from its layout (pins from the port labels)."""
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    script = (f"{_search_path([Path(mag).parent])}\n{_load(mag, top)}"
              f"lef write {run_dir / top}.lef\nputs \"DICELO-LEF-DONE\"")
    log = run_magic("lef", script, run_dir)
    if "DICELO-LEF-DONE" not in log:
        raise ToolError(f"lef write of {top} did not finish")
    src = require_file(run_dir / f"{top}.lef", "LEF")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(add_cut_obstructions(src.read_text(), top, Path(mag)))
    return out


def add_cut_obstructions(lef: str, top: str, mag: Path) -> str:
    """Magic's LEF carries no cut layers; the cell's own mcon (off the rails) are added as
    mcon obstructions, so that the block router keeps mcon.2 to them."""
    text = Path(mag).read_text()
    m = re.search(r"<< viali >>\n(.*?)(?=<<)", text, re.S)
    height = None
    bb = re.search(r"string FIXED_BBOX \S+ \S+ \S+ (\S+)", text)
    if bb:
        height = int(bb.group(1))
    rects = []
    for ln in (m.group(1).splitlines() if m else []):
        x1, y1, x2, y2 = (int(v) for v in ln.split()[1:5])
        if height is not None and (y1 < 0 < y2 or y1 < height < y2):
            continue                     # the rails' mcon
        rects.append((x1, y1, x2, y2))
    if not rects:
        return lef
    scale = 0.005                        # magscale 1 2: 5 nm units
    body = "      LAYER mcon ;\n" + "".join(
        f"        RECT {x1 * scale:.3f} {y1 * scale:.3f} {x2 * scale:.3f} {y2 * scale:.3f} ;\n"
        for x1, y1, x2, y2 in sorted(rects))
    end = f"END {top}"
    i = lef.rindex(end)
    head, tail = lef[:i], lef[i:]
    if "  OBS" in head:
        j = head.rindex("  END")
        return head[:j] + body + head[j:] + tail
    return head + "  OBS\n" + body + "  END\n" + tail
