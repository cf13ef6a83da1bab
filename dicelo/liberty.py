"""Liberty: write the library (all cells, one file per corner), read one back, and the
Liberty check (committed file against a regenerated one).

Units come from spec [liberty] (time_unit, cap_unit_pf) and [charlib] (voltage, current,
leakage power, pulling resistance).  Characterisation results (dicelo.charlib) are in SI and
are converted here.

A C-element's output Y holds state: its next value depends on Y itself, so it has no
combinational `function`.  Y is written without a `function` attribute and with one timing
group per input, `timing_sense : positive_unate` and `timing_type : combinational`: OpenSTA
and OpenROAD read such a pin as an opaque output with delay arcs from A and B, which is what
static timing needs (every change of Y follows a same-direction change of A or B).  A
`function` such as "A&B" would be false (Y stays 1 with A = 1, B = 0), and a tool could
then restructure or swap the cell by it.
"""
from __future__ import annotations

import argparse
import math
import re
import sys
from pathlib import Path

from . import ROOT, paths
from .spec import Cell, all_cells, load_spec
from .tools import ToolError


class LibertyError(ToolError):
    pass


TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
TEMPLATE = "dicelo_delay_template"


# --------------------------------------------------------------------------- units


def _unit_scale(unit: str, base: dict[str, float], what: str) -> float:
    m = re.fullmatch(r"\s*(\d+(?:\.\d*)?)\s*([a-zA-Z]+)\s*", unit)
    if not m or m.group(2) not in base:
        raise LibertyError(f"unsupported {what} unit {unit!r}")
    return float(m.group(1)) * base[m.group(2)]


def units(spec: dict) -> dict:
    """SI value of one Liberty unit for each kind, and the unit strings."""
    lib, ch = spec["liberty"], spec["charlib"]
    return {
        "time": _unit_scale(lib["time_unit"], {"ps": 1e-12, "ns": 1e-9, "us": 1e-6}, "time"),
        "cap": float(lib["cap_unit_pf"]) * 1e-12,
        "power": _unit_scale(ch["leakage_power_unit"],
                             {"pW": 1e-12, "nW": 1e-9, "uW": 1e-6, "mW": 1e-3}, "power"),
        "time_unit": lib["time_unit"], "cap_unit_pf": float(lib["cap_unit_pf"]),
        "voltage_unit": ch["voltage_unit"], "current_unit": ch["current_unit"],
        "leakage_power_unit": ch["leakage_power_unit"],
        "pulling_resistance_unit": ch["pulling_resistance_unit"],
    }


# --------------------------------------------------------------------------- energy


def internal_energy(supply_energy_j: float, load_f: float, vdd: float) -> float:
    """Liberty internal energy (J) of one output transition: the energy drawn from the cell's
    supply over the transition's event window minus 0.5 * C_load * VDD^2, for both output
    edges.  SI in, SI out.

    This is the kit's own convention.  In the kit's Liberty
    (sky130_fd_sc_hd__tt_025C_1v80.lib, cell sky130_fd_sc_hd__inv_1, internal_power related
    to A; read for this function) at the largest load, 0.1812843 pF, fall_power is
    -0.2944 pJ and rise_power +0.2964 to +0.2988 pJ, where 0.5 * C * VDD^2 = 0.2937 pJ: a
    rising output draws C * VDD^2 from the supply, half of it stored on the load, so the
    internal part is the draw minus that half (about +0.5 C V^2 at large loads); a falling
    output draws almost nothing from the supply and the load's stored half is released to
    ground, so its internal part is the draw minus the same half (about -0.5 C V^2).  A tool
    adds 0.5 * C * VDD^2 per output transition as switching power on top of these tables."""
    for x, what in ((supply_energy_j, "supply energy"), (load_f, "load"), (vdd, "vdd")):
        if not isinstance(x, (int, float)) or not math.isfinite(x):
            raise LibertyError(f"internal_energy: {what} {x!r} is not a finite number")
    if load_f < 0 or vdd <= 0:
        raise LibertyError(f"internal_energy: load {load_f} F, vdd {vdd} V")
    return float(supply_energy_j) - 0.5 * float(load_f) * float(vdd) ** 2


# --------------------------------------------------------------------------- area


def lef_size_nm(lef: Path, macro: str) -> tuple[int, int]:
    """SIZE of MACRO `macro` in a LEF file, in nm."""
    text = Path(lef).read_text()
    m = re.search(rf"^\s*MACRO\s+{re.escape(macro)}\s*$(.*?)^\s*END\s+{re.escape(macro)}\s*$",
                  text, flags=re.M | re.S)
    if not m:
        raise LibertyError(f"no MACRO {macro} in {lef}")
    s = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", m.group(1), flags=re.M)
    if not s:
        raise LibertyError(f"MACRO {macro} in {lef} has no SIZE")
    return round(float(s.group(1)) * 1000), round(float(s.group(2)) * 1000)


def default_lef(cell: Cell) -> Path:
    """The generated LEF next to the cell definition (as dicelo.flow.cell_lef)."""
    return cell.folder / f"{cell.name}.lef"


def cell_area_um2(cell: Cell, spec: dict, lef: Path | None = None,
                  width_nm: int | None = None) -> tuple[float, str]:
    """Area = layout width x row height; the width from the generated LEF when it exists,
    else from `width_nm`.  Returns the area and where the width came from."""
    row = int(spec["template"]["row_height_nm"])
    lef = Path(lef) if lef else default_lef(cell)
    if lef.is_file():
        w, h = lef_size_nm(lef, cell.name)
        if h != row:
            raise LibertyError(f"{lef}: {cell.name} height {h} nm, row height is {row} nm")
        src = f"LEF {_rel(lef)}"
    elif width_nm is not None:
        w, src = int(width_nm), "width_nm argument"
    else:
        raise LibertyError(f"no LEF {lef} for {cell.name} and no width_nm given")
    if w <= 0:
        raise LibertyError(f"{cell.name}: width {w} nm")
    return w * row / 1e6, f"{src}: {w} nm x {row} nm"


def _rel(p: Path | str) -> str:
    p = Path(p).resolve()
    try:
        return p.relative_to(ROOT).as_posix()
    except ValueError:
        return str(p)


# --------------------------------------------------------------------------- writer


def _n(x: float) -> str:
    if not math.isfinite(x):
        raise LibertyError(f"non-finite figure {x}")
    return f"{x:.7g}"


def _row(xs) -> str:
    return ", ".join(_n(x) for x in xs)


def footprint(cell_name: str) -> str:
    """Our own footprint per function ('dicelo_c2s'), never a kit footprint: repair_timing
    swaps cells that share one."""
    m = re.fullmatch(r".+__([A-Za-z0-9]+)_\d+", cell_name)
    if not m:
        raise LibertyError(f"cannot read a function from cell name {cell_name!r}")
    return f"dicelo_{m.group(1)}"


def liberty_text(results_by_cell: dict[str, dict], corner: str, spec: dict | None = None) -> str:
    """Library text for one corner. Each result is dicelo.charlib.characterise's dict plus
    'area_um2' and 'area_source'."""
    spec = spec or load_spec()
    u = units(spec)
    c = spec["corners"][corner]
    lib, libname = spec["liberty"], f"{spec['library']['name']}__{c['liberty_name']}"
    if not results_by_cell:
        raise LibertyError("no cells to write")
    vdd = float(c["vdd"])
    missing = [n for n, r in results_by_cell.items() if "area_source" not in r]
    if missing:
        raise LibertyError(f"{missing}: no area_um2 / area_source in the results (see cell_area_um2)")
    sources = "; ".join(f"{n}: {_rel(r['netlist'])} sha256 {r['netlist_sha256'][:16]}, "
                        f"area from {r['area_source']}"
                        for n, r in sorted(results_by_cell.items()))
    first = next(iter(results_by_cell.values()))
    idx1 = [s / u["time"] for s in first["index_1_s"]]
    idx2 = [x / u["cap"] for x in first["index_2_f"]]
    L = [f"/* {libname}: written by dicelo.liberty from ngspice runs of dicelo.charlib. */",
         f'library ("{libname}") {{',
         f'    comment : "characterised from {sources}";',
         '    delay_model : "table_lookup";',
         "    technology (cmos);",
         f'    time_unit : "{u["time_unit"]}";',
         f'    voltage_unit : "{u["voltage_unit"]}";',
         f'    current_unit : "{u["current_unit"]}";',
         f'    leakage_power_unit : "{u["leakage_power_unit"]}";',
         f'    pulling_resistance_unit : "{u["pulling_resistance_unit"]}";',
         f'    capacitive_load_unit ({_n(u["cap_unit_pf"])}, "pf");',
         f"    nom_process : 1;",
         f"    nom_temperature : {_n(c['temp_c'])};",
         f"    nom_voltage : {_n(vdd)};",
         f'    operating_conditions ("{c["liberty_name"]}") {{',
         "        process : 1;",
         f"        temperature : {_n(c['temp_c'])};",
         f"        voltage : {_n(vdd)};",
         "    }",
         f'    default_operating_conditions : "{c["liberty_name"]}";',
         f'    voltage_map ("VPWR", {_n(vdd)});',
         f'    voltage_map ("VPB", {_n(vdd)});',
         '    voltage_map ("VGND", 0);',
         '    voltage_map ("VNB", 0);',
         '    in_place_swap_mode : "match_footprint";']
    for edge in ("rise", "fall"):
        L += [f"    input_threshold_pct_{edge} : {_n(lib['delay_threshold_pct'])};",
              f"    output_threshold_pct_{edge} : {_n(lib['delay_threshold_pct'])};",
              f"    slew_lower_threshold_pct_{edge} : {_n(lib['slew_lower_pct'])};",
              f"    slew_upper_threshold_pct_{edge} : {_n(lib['slew_upper_pct'])};"]
    L += ["    slew_derate_from_library : 1;",
          f'    lu_table_template ("{TEMPLATE}") {{',
          '        variable_1 : "input_net_transition";',
          '        variable_2 : "total_output_net_capacitance";',
          f'        index_1 ("{_row(idx1)}");',
          f'        index_2 ("{_row(idx2)}");',
          "    }"]
    for name in sorted(results_by_cell):
        L += _cell_text(results_by_cell[name], u, idx1, idx2)
    L += ["}", ""]
    return "\n".join(L)


def _cell_text(r: dict, u: dict, idx1: list[float], idx2: list[float]) -> list[str]:
    name, out = r["cell"], r["output"]
    if [s / u["time"] for s in r["index_1_s"]] != idx1 or [x / u["cap"] for x in r["index_2_f"]] != idx2:
        raise LibertyError(f"{name}: table axes differ from the library template")
    ins = list(r["pins"])
    L = [f'    cell ("{name}") {{',
         f"        area : {_n(r['area_um2'])};",
         f'        cell_footprint : "{footprint(name)}";',
         f"        cell_leakage_power : {_n(r['leakage']['cell'] / u['power'])};"]
    for when, p in r["leakage"]["states"].items():
        L += ["        leakage_power () {",
              f'            when : "{when}";',
              f"            value : {_n(p / u['power'])};",
              "        }"]
    for pg, kind, extra in (("VPWR", "primary_power", 'related_bias_pin : "VPB"'),
                            ("VGND", "primary_ground", 'related_bias_pin : "VNB"'),
                            ("VPB", "nwell", 'physical_connection : "device_layer"'),
                            ("VNB", "pwell", 'physical_connection : "device_layer"')):
        L += [f'        pg_pin ("{pg}") {{', f'            pg_type : "{kind}";',
              f'            {extra};', f'            voltage_name : "{pg}";', "        }"]
    for pin in ins:
        p = r["pins"][pin]
        L += [f'        pin ("{pin}") {{',
              '            direction : "input";',
              f"            capacitance : {_n(p['capacitance'] / u['cap'])};",
              f"            rise_capacitance : {_n(p['rise_capacitance'] / u['cap'])};",
              f"            fall_capacitance : {_n(p['fall_capacitance'] / u['cap'])};",
              '            related_power_pin : "VPWR";',
              '            related_ground_pin : "VGND";',
              "        }"]
    L += [f'        pin ("{out}") {{',
          '            direction : "output";',
          "            /* No function: the output holds state (see dicelo/liberty.py). */",
          '            related_power_pin : "VPWR";',
          '            related_ground_pin : "VGND";']
    for pin in ins:
        arcs = r["arcs"][pin]
        L += ["            timing () {",
              f'                related_pin : "{pin}";',
              '                timing_sense : "positive_unate";',
              '                timing_type : "combinational";']
        for t in TABLES:
            vals = arcs[t]
            if len(vals) != len(idx1) or any(len(v) != len(idx2) for v in vals):
                raise LibertyError(f"{name} {pin}->{out} {t}: table shape differs from the axes")
            rows = ', \\\n                    '.join(f'"{_row(x / u["time"] for x in v)}"'
                                                      for v in vals)
            L += [f'                {t} ("{TEMPLATE}") {{',
                  f'                    index_1 ("{_row(idx1)}");',
                  f'                    index_2 ("{_row(idx2)}");',
                  f"                    values ({rows});",
                  "                }"]
        L += ["            }"]
    L += ["        }", "    }"]
    return L


def write_liberty(results_by_cell: dict[str, dict], corner: str, path: Path | str,
                  spec: dict | None = None) -> Path:
    """Write the library for `corner` to `path` and read it back as a postcondition."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(liberty_text(results_by_cell, corner, spec))
    parsed = parse_liberty(path)
    for name in results_by_cell:
        if name not in parsed["cells"]:
            raise LibertyError(f"{path}: cell {name} not read back")
    return path


# --------------------------------------------------------------------------- parser

_TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+')


def _tokens(text: str) -> list[str]:
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\\\r?\n", " ", text)
    toks = _TOKEN.findall(text)
    return toks


def parse_tree(text: str, source: str = "liberty") -> dict:
    """Generic tree: {'kind', 'args', 'attrs': {name: value}, 'complex': {name: [args...]},
    'groups': [...]}.  Repeated complex attributes keep every occurrence."""
    toks = _tokens(text)
    if not toks:
        raise LibertyError(f"{source}: empty")
    pos = 0

    def err(msg):
        raise LibertyError(f"{source}: {msg} (near: {' '.join(toks[max(0, pos - 5):pos + 5])})")

    def unq(t):
        return t[1:-1] if len(t) >= 2 and t[0] == '"' and t[-1] == '"' else t

    def group_body(g):
        nonlocal pos
        while True:
            if pos >= len(toks):
                err(f"missing '}}' of {g['kind']}")
            if toks[pos] == "}":
                pos += 1
                return
            statement(g)

    def statement(parent):
        nonlocal pos
        name = toks[pos]
        if name in "{}();:,":
            err(f"unexpected {name!r}")
        pos += 1
        if pos >= len(toks):
            err("unexpected end")
        if toks[pos] == ":":
            pos += 1
            val = []
            while pos < len(toks) and toks[pos] != ";":
                if toks[pos] in "{}":
                    err(f"missing ';' after {name}")
                val.append(unq(toks[pos]))
                pos += 1
            if pos >= len(toks):
                err(f"missing ';' after {name}")
            pos += 1
            if parent is None:
                err("attribute outside the library")
            parent["attrs"][name] = " ".join(val)
            return None
        if toks[pos] != "(":
            err(f"expected ':' or '(' after {name}")
        pos += 1
        args = []
        while pos < len(toks) and toks[pos] != ")":
            if toks[pos] in "{};":
                err(f"missing ')' after {name}(")
            if toks[pos] != ",":
                args.append(unq(toks[pos]))
            pos += 1
        if pos >= len(toks):
            err(f"missing ')' after {name}(")
        pos += 1
        if pos < len(toks) and toks[pos] == "{":
            pos += 1
            g = {"kind": name, "args": args, "attrs": {}, "complex": {}, "groups": []}
            group_body(g)
            if parent is not None:
                parent["groups"].append(g)
            return g
        if pos < len(toks) and toks[pos] == ";":
            pos += 1
        if parent is None:
            err(f"{name}(...) outside the library")
        parent["complex"].setdefault(name, []).append(args)
        return None

    top = statement(None)
    if top is None or top["kind"] != "library":
        raise LibertyError(f"{source}: no library group")
    if pos != len(toks):
        err("text after the library group")
    return top


def _groups(g: dict, kind: str) -> list[dict]:
    return [x for x in g["groups"] if x["kind"] == kind]


def _float(s: str, what: str) -> float:
    try:
        return float(s)
    except (TypeError, ValueError) as e:
        raise LibertyError(f"{what}: not a number: {s!r}") from e


def _floats(args: list[str], what: str) -> list[float]:
    return [_float(t, what) for a in args for t in a.replace(",", " ").split()]


def _table(g: dict, templates: dict, what: str) -> dict:
    """{'index_1', 'index_2', 'index_3' (None when absent), 'values'}: values nested by the
    table's dimension (a list of rows for a 2-D table, a flat list otherwise)."""
    tpl = templates.get(g["args"][0]) if g["args"] else None
    idx = {}
    for k in ("index_1", "index_2", "index_3"):
        src = g["complex"].get(k) or (tpl["complex"].get(k) if tpl else None)
        idx[k] = _floats(src[-1], f"{what} {k}") if src else None
    dims = [idx[k] for k in ("index_1", "index_2", "index_3") if idx[k] is not None]
    if idx["index_1"] is None and dims or idx["index_2"] is None and idx["index_3"] is not None:
        raise LibertyError(f"{what}: indices out of order")
    if "values" not in g["complex"]:
        raise LibertyError(f"{what}: no values")
    strings = g["complex"]["values"][-1]
    flat = _floats(strings, f"{what} values")
    n = 1
    for d in dims:
        n *= len(d)
    if len(flat) != n or not flat:
        raise LibertyError(f"{what}: {len(flat)} values for indices of sizes {[len(d) for d in dims]}")
    if len(dims) == 2:
        rows = [_floats([a], f"{what} values") for a in strings]
        if len(rows) != len(dims[0]) or any(len(r) != len(dims[1]) for r in rows):
            raise LibertyError(f"{what}: values rows do not match index_1 x index_2")
        values = rows
    else:
        values = flat
    return {**idx, "values": values}


def _flat(v) -> list[float]:
    return [x for r in v for x in r] if v and isinstance(v[0], list) else list(v)


def parse_liberty(path: Path | str) -> dict:
    """Read a Liberty file into {'library', 'attrs', 'complex', 'cells': {name: {'area',
    'cell_footprint', 'cell_leakage_power', 'leakage': {when: value}, 'pg_pins': {name:
    attrs}, 'pins': {name: {'direction', 'capacitance', 'rise_capacitance',
    'fall_capacitance', 'function', 'timing': {related_pin: {'timing_sense', 'timing_type',
    'tables': {name: {'index_1', 'index_2', 'values'}}}}}}}}}.  Numbers in the file's
    units. Raises LibertyError on a missing, empty or unparsable file."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"missing Liberty file {path}")
    tree = parse_tree(path.read_text(errors="replace"), str(path))
    templates = {g["args"][0]: g for g in _groups(tree, "lu_table_template") if g["args"]}
    out = {"library": tree["args"][0] if tree["args"] else "", "attrs": dict(tree["attrs"]),
           "complex": {k: v[-1] for k, v in tree["complex"].items()}, "cells": {}}
    for cg in _groups(tree, "cell"):
        if not cg["args"]:
            raise LibertyError(f"{path}: cell group without a name")
        name = cg["args"][0]
        if name in out["cells"]:
            raise LibertyError(f"{path}: cell {name} twice")
        a = cg["attrs"]
        cell = {"area": _float(a.get("area"), f"{name} area") if "area" in a else None,
                "cell_footprint": a.get("cell_footprint"),
                "cell_leakage_power": (_float(a["cell_leakage_power"], f"{name} leakage")
                                       if "cell_leakage_power" in a else None),
                "leakage": {}, "pg_pins": {}, "pins": {}}
        for lg in _groups(cg, "leakage_power"):
            when = lg["attrs"].get("when", "")
            if when in cell["leakage"]:
                raise LibertyError(f"{path}: {name} leakage_power when {when!r} twice")
            cell["leakage"][when] = _float(lg["attrs"].get("value"), f"{name} leakage {when}")
        for pg in _groups(cg, "pg_pin"):
            cell["pg_pins"][pg["args"][0]] = dict(pg["attrs"])
        for pg in _groups(cg, "pin"):
            pname = pg["args"][0]
            pa = pg["attrs"]
            pin = {"direction": pa.get("direction"), "function": pa.get("function")}
            for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
                pin[k] = _float(pa[k], f"{name}/{pname} {k}") if k in pa else None
            pin["timing"] = {}
            for tg in _groups(pg, "timing"):
                rel = tg["attrs"].get("related_pin")
                if not rel:
                    raise LibertyError(f"{path}: {name}/{pname} timing without related_pin")
                # keyed by related pin; a non-combinational type or a `when` is added to the
                # key (the kit has setup and hold groups, and conditional groups, per pin)
                ttype, when = tg["attrs"].get("timing_type"), tg["attrs"].get("when")
                key = rel
                if ttype not in (None, "combinational"):
                    key += f":{ttype}"
                if when:
                    key += f" when {when}"
                if key in pin["timing"]:          # e.g. the kit's fa SUM: one per sense
                    key += f":{tg['attrs'].get('timing_sense')}"
                if key in pin["timing"]:
                    raise LibertyError(f"{path}: {name}/{pname} two timing groups {key}")
                tables = {}
                for t in tg["groups"]:
                    what = f"{name}/{pname} from {rel} {t['kind']}"
                    if t["kind"] in tables:
                        raise LibertyError(f"{path}: {what} twice")
                    tables[t["kind"]] = _table(t, templates, what)
                pin["timing"][key] = {"timing_sense": tg["attrs"].get("timing_sense"),
                                      "timing_type": tg["attrs"].get("timing_type"),
                                      "tables": tables}
            cell["pins"][pname] = pin
        out["cells"][name] = cell
    if not out["cells"]:
        raise LibertyError(f"{path}: no cells")
    return out


# --------------------------------------------------------------------------- the check


def tolerances(spec: dict) -> dict[str, tuple[float, float]]:
    """(relative, absolute) per figure kind, absolute in Liberty units."""
    t, ch, u = spec["tolerances"], spec["charlib"], units(spec)
    return {"time": (t["liberty_rel"], t["liberty_abs_ns"] * 1e-9 / u["time"]),
            "cap": (ch["liberty_cap_rel"], ch["liberty_cap_abs_pf"] * 1e-12 / u["cap"]),
            "leakage": (ch["liberty_leakage_rel"], ch["liberty_leakage_abs_nw"] * 1e-9 / u["power"]),
            "area": (0.0, ch["liberty_area_abs_um2"])}


def within(got: float, ref: float, rel: float, abs_: float) -> bool:
    """|got - ref| <= max(rel * |ref|, abs); the limit itself passes (a relative 1e-9 margin
    absorbs floating-point rounding at the boundary)."""
    return abs(got - ref) <= max(rel * abs(ref), abs_) * (1 + 1e-9) + 1e-300


def required_missing(lib: dict, what: str) -> list[str]:
    """Structure every dicelo cell must have: area, footprint, leakage, input pins with
    capacitance, an output with the four tables from every input."""
    miss = []
    for name, c in lib["cells"].items():
        for k in ("area", "cell_footprint", "cell_leakage_power"):
            if c.get(k) is None:
                miss.append(f"{what}: {name} has no {k}")
        if not c["leakage"]:
            miss.append(f"{what}: {name} has no leakage_power groups")
        ins = [p for p, d in c["pins"].items() if d["direction"] == "input"]
        outs = [p for p, d in c["pins"].items() if d["direction"] == "output"]
        if not ins or not outs:
            miss.append(f"{what}: {name} has inputs {ins} and outputs {outs}")
        for p in ins:
            for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
                if c["pins"][p][k] is None:
                    miss.append(f"{what}: {name}/{p} has no {k}")
        for o in outs:
            for p in ins:
                arc = c["pins"][o]["timing"].get(p)
                if arc is None:
                    miss.append(f"{what}: {name}/{o} has no timing from {p}")
                    continue
                for t in TABLES:
                    if t not in arc["tables"]:
                        miss.append(f"{what}: {name}/{o} from {p} has no {t}")
    return miss


def _cmp(miss: list[str], where: str, got, ref, tol: tuple[float, float]) -> None:
    if got is None or ref is None:
        if got is not ref:
            miss.append(f"{where}: committed {got} regenerated {ref}")
        return
    if not within(got, ref, *tol):
        miss.append(f"{where}: committed {got:.7g} regenerated {ref:.7g} "
                    f"(tolerance {tol[0] * 100:g} % or {tol[1]:g})")


def _keys(miss: list[str], where: str, got: dict, ref: dict) -> list:
    for k in sorted(set(ref) - set(got)):
        miss.append(f"{where}: {k} missing from the committed file")
    for k in sorted(set(got) - set(ref)):
        miss.append(f"{where}: {k} not in the regenerated file")
    return sorted(set(got) & set(ref))


LIB_ATTRS = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
             "pulling_resistance_unit", "nom_voltage", "nom_temperature",
             "input_threshold_pct_rise", "input_threshold_pct_fall",
             "output_threshold_pct_rise", "output_threshold_pct_fall",
             "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
             "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall")


def check_liberty(committed: Path | str | dict, regenerated: Path | str | dict,
                  spec: dict | None = None) -> list[str]:
    """Every figure of the committed library against the regenerated one, within the spec's
    tolerances; structure (cells, pins, arcs, tables, leakage states, axes) must be equal.
    Returns the misses; empty means pass.  A file that cannot be read is a miss."""
    spec = spec or load_spec()
    libs = {}
    miss: list[str] = []
    for what, x in (("committed", committed), ("regenerated", regenerated)):
        try:
            libs[what] = x if isinstance(x, dict) else parse_liberty(x)
        except (LibertyError, OSError) as e:
            miss.append(f"{what} Liberty cannot be read: {e}")
    if miss:
        return miss
    got, ref = libs["committed"], libs["regenerated"]
    miss += required_missing(got, "committed") + required_missing(ref, "regenerated")
    tol = tolerances(spec)
    if got["library"] != ref["library"]:
        miss.append(f"library name: committed {got['library']} regenerated {ref['library']}")
    for k in LIB_ATTRS:
        if got["attrs"].get(k) != ref["attrs"].get(k):
            miss.append(f"library {k}: committed {got['attrs'].get(k)} "
                        f"regenerated {ref['attrs'].get(k)}")
    if got["complex"].get("capacitive_load_unit") != ref["complex"].get("capacitive_load_unit"):
        miss.append("library capacitive_load_unit differs")
    src_g, src_r = _sources(got), _sources(ref)
    for name in _keys(miss, "cell", got["cells"], ref["cells"]):
        g, r = got["cells"][name], ref["cells"][name]
        if src_g.get(name) != src_r.get(name):
            miss.append(f"{name}: characterised from {src_g.get(name)} (committed) and "
                        f"{src_r.get(name)} (regenerated)")
        _cmp(miss, f"{name} area", g["area"], r["area"], tol["area"])
        if g["cell_footprint"] != r["cell_footprint"]:
            miss.append(f"{name} cell_footprint: committed {g['cell_footprint']} "
                        f"regenerated {r['cell_footprint']}")
        _cmp(miss, f"{name} cell_leakage_power", g["cell_leakage_power"],
             r["cell_leakage_power"], tol["leakage"])
        for w in _keys(miss, f"{name} leakage_power when", g["leakage"], r["leakage"]):
            _cmp(miss, f"{name} leakage_power when {w}", g["leakage"][w], r["leakage"][w],
                 tol["leakage"])
        _keys(miss, f"{name} pg_pin", g["pg_pins"], r["pg_pins"])
        for p in _keys(miss, f"{name} pin", g["pins"], r["pins"]):
            gp, rp = g["pins"][p], r["pins"][p]
            for k in ("direction", "function"):
                if gp[k] != rp[k]:
                    miss.append(f"{name}/{p} {k}: committed {gp[k]} regenerated {rp[k]}")
            for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
                _cmp(miss, f"{name}/{p} {k}", gp[k], rp[k], tol["cap"])
            for rel in _keys(miss, f"{name}/{p} timing from", gp["timing"], rp["timing"]):
                ga, ra = gp["timing"][rel], rp["timing"][rel]
                for k in ("timing_sense", "timing_type"):
                    if ga[k] != ra[k]:
                        miss.append(f"{name} {rel}->{p} {k}: committed {ga[k]} regenerated {ra[k]}")
                for t in _keys(miss, f"{name} {rel}->{p} table", ga["tables"], ra["tables"]):
                    _cmp_table(miss, f"{name} {rel}->{p} {t}", ga["tables"][t], ra["tables"][t],
                               tol["time"])
    return miss


def _cmp_table(miss, where, g, r, tol):
    for k in ("index_1", "index_2", "index_3"):
        a, b = g.get(k), r.get(k)
        if (a is None) != (b is None) or a is not None and (
                len(a) != len(b) or not all(within(x, y, 1e-6, 0) for x, y in zip(a, b))):
            miss.append(f"{where} {k}: committed {a} regenerated {b}")
            return
    gv, rv = g["values"], r["values"]
    if isinstance(rv[0], list):
        for i, (gr, rr) in enumerate(zip(gv, rv)):
            for j, (a, b) in enumerate(zip(gr, rr)):
                _cmp(miss, f"{where}[{i}][{j}]", a, b, tol)
    else:
        for i, (a, b) in enumerate(zip(_flat(gv), rv)):
            _cmp(miss, f"{where}[{i}]", a, b, tol)


def recorded_inputs(lib: dict | Path | str) -> dict[str, dict]:
    """cell -> {'netlist', 'sha256' (first 16 hex), 'area_from', 'width_nm'}, read from the
    library comment that liberty_text writes."""
    lib = lib if isinstance(lib, dict) else parse_liberty(lib)
    out = {}
    text = lib["attrs"].get("comment", "").removeprefix("characterised from ")
    for part in text.split("; "):
        m = re.fullmatch(r"(\S+): (\S+) sha256 (\w+), area from (.*): (\d+) nm x (\d+) nm", part)
        if m:
            out[m.group(1)] = {"netlist": m.group(2), "sha256": m.group(3),
                               "area_from": m.group(4), "width_nm": int(m.group(5))}
    return out


def _sources(lib: dict) -> dict[str, str]:
    return {k: v["netlist"] for k, v in recorded_inputs(lib).items()}


# --------------------------------------------------------------------------- build and gate


def netlist_for(cell: Cell, which: str) -> Path:
    """'pex' (Magic extraction with parasitic C, the sign-off input), 'schematic' (the
    hand-written LVS schematic) or a path."""
    if which == "pex":
        return paths.pex_spice(cell.name)
    if which == "schematic":
        return cell.schematic
    p = Path(which)
    return p if p.is_absolute() else ROOT / p


def regenerate(corner: str, out: Path, spec: dict | None = None, netlist: str = "pex",
               run_root: Path | None = None, width_nm: dict[str, int] | None = None,
               jobs: int = 1, cells: list[Cell] | None = None, keep: dict | None = None) -> Path:
    """Characterise every cell at `corner` and write the library to `out`.  `keep`, when
    given, receives each cell's characterise() result by cell name (for the figures step)."""
    from .charlib import characterise
    spec = spec or load_spec()
    results = {}
    for cell in cells or all_cells(spec):
        nl = netlist_for(cell, netlist)
        if not nl.is_file():
            raise LibertyError(f"{cell.name}: netlist {nl} ({netlist}) does not exist")
        area = cell_area_um2(cell, spec, None, (width_nm or {}).get(cell.name))
        rd = Path(run_root) / cell.name / corner if run_root else \
            paths.step_dir(cell.name, f"charlib_{corner}")
        r = characterise(cell, nl, corner, rd, spec, jobs=jobs)
        r["area_um2"], r["area_source"] = area
        results[cell.name] = r
    if keep is not None:
        keep.update(results)
    return write_liberty(results, corner, out, spec)


def gate(corner: str, spec: dict | None = None, netlist: str = "pex", jobs: int = 1,
         width_nm: dict[str, int] | None = None, committed: Path | None = None,
         run_root: Path | None = None, keep: dict | None = None) -> list[str]:
    """The Liberty check for one corner: regenerate (into run_root, default
    build/liberty/<corner>) and compare with the committed file.  A run that cannot complete
    is a miss, never a pass.  `keep` as for regenerate()."""
    spec = spec or load_spec()
    name = spec["corners"][corner]["liberty_name"]
    committed = Path(committed) if committed else paths.liberty_path(name, spec["library"]["name"])
    root = Path(run_root) if run_root else paths.BUILD / "liberty" / corner
    out = root / committed.name
    try:
        regenerate(corner, out, spec, netlist, root / "runs", width_nm, jobs, keep=keep)
    except (ToolError, OSError, KeyError) as e:
        return [f"{corner}: Liberty not regenerated: {e}"]
    return check_liberty(committed, out, spec)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m dicelo.liberty")
    ap.add_argument("action", choices=["build", "check"])
    ap.add_argument("--corner", action="append", help="corner (default: every corner)")
    ap.add_argument("--netlist", default="pex", help="pex | schematic | path (default pex)")
    ap.add_argument("--width-nm", type=int, help="cell width when no LEF exists (one cell)")
    ap.add_argument("--jobs", type=int, default=1, help="ngspice sessions at once (max 3)")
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
