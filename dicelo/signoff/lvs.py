"""LVS: netgen with the kit's setup, on a Magic extraction against the cell's LVS schematic.

netgen's exit code is not a verdict.  A pass needs:
- netgen's final match line ("Circuits match uniquely.") for the top cell,
- none of "Property errors were found", "with property errors", "had property errors",
  "do not match", "failed pin matching", "Netlists do not match" in its output (a cell
  symmetric in two inputs, as dicelo_hd__c2v_1 in A and B, can leave a property error only
  in the lines "Netlists match uniquely with property errors." and "The following cells had
  property errors", netgen having resolved the symmetry by property value),
- the same port order in the .subckt line of both netlists and of the cell definition
  (netgen matches pins by name, so a swap of two ports in the subcircuit line passes netgen).
"""
from __future__ import annotations

import re
from pathlib import Path

from ..spec import load_spec, pdk_dir
from ..tools import ToolError, require_file, run

BAD = ["Property errors were found", "with property errors", "had property errors",
       "do not match", "failed pin matching",
       "Netlists do not match", "Cells have no pins in common", "has no elements"]
MATCH = "Circuits match uniquely."


class LvsFail(ToolError):
    pass


def netgen_setup(run_dir: Path, ignore_caps: bool = False, spec: dict | None = None) -> Path:
    """The kit's netgen setup; with ignore_caps a copy in the run folder that also ignores
    parasitic capacitors (for an extraction made with parasitics)."""
    spec = spec or load_spec()
    kit = require_file(pdk_dir(spec) / "libs.tech" / "netgen" / f"{spec['library']['pdk']}_setup.tcl",
                       "netgen setup")
    if not ignore_caps:
        return kit
    out = Path(run_dir) / "setup_ignore_c.tcl"
    out.write_text(kit.read_text() + '\nignore class "-circuit1 c"\nignore class "-circuit2 c"\n')
    return out


def subckt_ports(netlist: Path, top: str) -> list[str]:
    text = Path(netlist).read_text()
    # join continuation lines
    text = re.sub(r"\n\+", " ", text)
    m = re.search(rf"^\.subckt\s+{re.escape(top)}\s+([^\n]*)$", text, re.M | re.I)
    if not m:
        raise LvsFail(f"{netlist}: no .subckt {top}")
    return [t for t in m.group(1).split() if "=" not in t]


def netgen_lvs(layout_spice: Path, layout_top: str, ref_spice: Path, ref_top: str,
               run_dir: Path, ignore_caps: bool = False, ports: list[str] | None = None) -> dict:
    """Run netgen and judge it.  Raises LvsFail on any miss; returns the verdict details."""
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    lay = require_file(Path(layout_spice).resolve(), "layout netlist")
    ref = require_file(Path(ref_spice).resolve(), "schematic netlist")
    out = run_dir / "lvs.out"
    if out.exists():
        out.unlink()
    setup = netgen_setup(run_dir, ignore_caps)
    log = run("netgen", ["netgen", "-batch", "lvs", f"{lay} {layout_top}", f"{ref} {ref_top}",
                         str(setup), str(out), "-json"], run_dir, kind="netgen",
              timeout=float(load_spec()["lvs"]["timeout_s"]))
    report = require_file(out, "netgen report").read_text()
    text = log + "\n" + report
    bad = [b for b in BAD if b in text]
    if MATCH not in log and MATCH not in report:
        bad.append("no match line")
    lay_ports = subckt_ports(lay, layout_top)
    ref_ports = subckt_ports(ref, ref_top)
    order = []
    if lay_ports != ref_ports:
        order.append(f"port order differs: layout {lay_ports} schematic {ref_ports}")
    if ports is not None and ref_ports != list(ports):
        order.append(f"schematic port order {ref_ports} is not the cell definition's {list(ports)}")
    verdict = {"match": not bad and not order, "problems": bad + order,
               "layout_ports": lay_ports, "schematic_ports": ref_ports, "report": str(out)}
    if bad or order:
        last = "\n".join(report.splitlines()[-25:])
        raise LvsFail(f"LVS {layout_top} vs {ref_top} fails: {bad + order}\n--- netgen report tail ---\n{last}")
    return verdict
