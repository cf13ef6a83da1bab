"""Liberty: write the library (all cells, one file per corner), read one back, and the
Liberty check (committed file against a regenerated one).

Units come from spec [liberty] (time_unit, cap_unit_pf) and [charlib] (voltage, current,
leakage power, pulling resistance).  Characterisation results (dicelo.char.charlib) are in SI and
are converted here.

State.  A C-element's output Y holds state: its next value depends on Y itself, so it has no
combinational `function` (a `function` such as "A&B" would be false: Y stays 1 with A = 1,
B = 0, and a tool could then restructure or swap the cell by it).  The state is given to
tools as the kit's state-holding cells give it (sky130_fd_sc_hd__dlclkp_1 in the kit's
Liberty was read as an example): a `statetable ("A B", "IQ")` whose table is derived from
the cell definition's next_state (evaluated over every input row and both held values;
statetable_rows), an internal pin IQ (`direction : internal`, `internal_node : "IQ"`), and
`state_function : "IQ"` on Y.

Arcs by edge (cell_arcs, from next_state; the cell's logic is dicelo.logic's): an arc (X,
output edge) exists when an edge of X alone flips Y that way from some stable state; its sense
is positive_unate when the edges are alike. Each pin gets one timing group per (timing_type,
timing_sense) holding the delay and transition tables of its arcs' output edges only
(timing_groups): `combinational` for a pin with both edges of one sense (A and B of the C2
forms), `combinational_rise` / `combinational_fall` for a pin with one edge (the asymmetric
cell's B: rise only), and for a reset pin named in [liberty] clear_pins its forcing edge as
`timing_type : clear`, positive_unate, cell_fall and fall_transition (as the kit writes RESET_B
of sky130_fd_sc_hd__dfrtp_1), its other arc (RESET_B rising with A = B = 1) as its own
combinational_rise group. A table for an edge without an arc is a miss of the check
(required_missing), and so is a missing one. OpenSTA 3.1.0 lists a combinational_rise group as
one `combinational ^ -> ^` arc and the clear group as `Reg Set/Clr v -> v`; Yosys 0.69 imports
every cell (tests/char/test_liberty.py, runs of 2026-12-17).
What the tools were seen to do with this (runs of 2026-12-17 on this machine, OpenSTA 3.1.0,
Yosys 0.69):
OpenSTA's `report_lib_cell` lists "IQ internal" beside A, B (input) and Y (output) and the
arcs "A -> Y combinational" and "B -> Y combinational", with no warning; the arcs and their
delays are the same as without the statetable.  Without the internal pin group OpenSTA
lists IQ with direction "unknown", hence the pin.  OpenSTA counts the cell under
"Combinational" in report_power and does not propagate activity through Y (it has no
function): a power run must annotate Y's activity.  Yosys `read_liberty -lib` imports the
cell as a blackbox with ports A, B, Y; Yosys `read_liberty` without -lib stops with "Missing
function on output Y" (so does the file without the statetable), and the flow's
`read_liberty -ignore_miss_func` imports 0 cells from this file, as before.

Energy.  For each input P the output's group has `internal_power ()` with `related_pin : P`,
`rise_power` (output rising) for an output-rise arc of P and `fall_power` (output falling) for
an output-fall arc of P (power_tables), over the delay tables' axes
(template dicelo_power_template), each entry internal_energy() of the characterisation's
supply energy over the event window at that point: supply energy - 0.5 C_load VDD^2, the
kit's convention.  The energy unit of these tables is capacitive_load_unit x voltage_unit^2
(1 pF x (1 V)^2 = 1 pJ).  Established with OpenSTA 3.1.0 (`sta -no_init -no_splash -exit`,
runs of 2026-12-17 on this machine):
a copy of this library with constant tables (A: rise 0.004, fall -0.002; B: rise 0.006,
fall -0.001), one instance in a netlist, `create_clock -period 10`, `set_power_activity
-input -activity 0.1` and `set_power_activity -pins [get_pins u1/Y] -activity 0.1` (1e7
transitions per second), `report_power -instances`: internal power 1.75e-8 W = 1e7/s x
1.75 fJ, the mean over A and B of the mean of rise and fall (0.00175) read as pJ; the same
copy with `capacitive_load_unit (1, "ff")` (index_2 rewritten in fF) gave 1.75e-11 W, so
OpenSTA scales the tables by
the capacitance unit times the voltage unit squared.  The switching power it reported,
8.1e-8 W for 0.005 pF, is 0.5 C VDD^2 per transition, which is why the tables leave that
half out.  tests/char/test_liberty.py::test_opensta_internal_power_in_pj repeats this on the
committed files.
"""
from __future__ import annotations

import math
import re
from pathlib import Path

from .. import ROOT, paths
from ..logic import EDGES, Arc, cell_arcs, holds_state, input_rows, next_state_fn
from ..spec import Cell, all_cells, load_spec
from ..tools import ToolError


class LibertyError(ToolError):
    pass


TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")      # output rising, output falling
TEMPLATE = "dicelo_delay_template"
POWER_TEMPLATE = "dicelo_power_template"
STATE_NODE = "IQ"        # the statetable's internal node and the internal pin that carries it
PRINT_DIGITS = 7         # significant digits of every number the writer prints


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
        "voltage": _unit_scale(ch["voltage_unit"], {"mV": 1e-3, "V": 1.0}, "voltage"),
        "time_unit": lib["time_unit"], "cap_unit_pf": float(lib["cap_unit_pf"]),
        "voltage_unit": ch["voltage_unit"], "current_unit": ch["current_unit"],
        "leakage_power_unit": ch["leakage_power_unit"],
        "pulling_resistance_unit": ch["pulling_resistance_unit"],
    } | {"energy": float(lib["cap_unit_pf"]) * 1e-12
         * _unit_scale(ch["voltage_unit"], {"mV": 1e-3, "V": 1.0}, "voltage") ** 2}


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


# --------------------------------------------------------------------------- statetable

_LEVEL = {0: "L", 1: "H"}
_IN_SYMBOLS = {"L", "H", "-", "R", "F", "~R", "~F", "L/H", "H/L"}
_CUR_SYMBOLS = {"L", "H", "-", "L/H", "H/L"}
_NEXT_SYMBOLS = {"L", "H", "-", "N", "X", "L/H", "H/L"}


def statetable_rows(cell: Cell) -> list[tuple[tuple[str, ...], tuple[str, ...], tuple[str, ...]]]:
    """Rows (inputs, current state, next state) of the Liberty statetable, from next_state
    evaluated over every input row and both values of the held output: an output that does
    not depend on the held value gives one row with current '-' and next L or H; one that
    keeps it gives '-' : N (hold); any other gives one row per held value."""
    f = next_state_fn(cell)
    rows = []
    for r in input_rows(len(cell.inputs)):
        ins = tuple(_LEVEL[v] for v in r)
        n0, n1 = f(r, 0), f(r, 1)
        if n0 == n1:
            rows.append((ins, ("-",), (_LEVEL[n0],)))
        elif (n0, n1) == (0, 1):
            rows.append((ins, ("-",), ("N",)))
        else:
            rows += [(ins, ("L",), (_LEVEL[n0],)), (ins, ("H",), (_LEVEL[n1],))]
    return rows


def statetable_text(rows) -> str:
    """The `table` attribute's string: rows joined by ', ', columns by ' : '."""
    return ", ".join(" : ".join(" ".join(col) for col in row) for row in rows)


def statetable_misses(lib_cell: dict, cell: Cell) -> list[str]:
    """A parsed Liberty cell (parse_liberty) against the cell definition: the statetable's
    inputs are the cell's inputs in order, its one internal node is carried by an internal
    pin and gives the output (state_function or internal_node), and for every input row and
    both held values the table's next state equals next_state.  Returns the misses."""
    name, out = cell.name, cell.outputs[0]
    st = lib_cell.get("statetable")
    if not holds_state(cell):
        return [f"{name}: next_state holds no state but the Liberty has a statetable"] if st else []
    if st is None:
        return [f"{name}: no statetable (next_state {cell.next_state!r} holds state)"]
    miss = []
    if st["inputs"] != list(cell.inputs):
        miss.append(f"{name} statetable inputs {st['inputs']}, the cell's are {list(cell.inputs)}")
        return miss
    if len(st["internal"]) != 1:
        return [f"{name} statetable internal nodes {st['internal']}: expected one"]
    node = st["internal"][0]
    ipin = lib_cell["pins"].get(node)
    if ipin is None or ipin.get("direction") != "internal" or ipin.get("internal_node") != node:
        miss.append(f"{name}: no internal pin {node} with internal_node {node}")
    op = lib_cell["pins"].get(out, {})
    if node not in (op.get("state_function"), op.get("internal_node")):
        miss.append(f"{name}/{out}: state_function {op.get('state_function')} and internal_node "
                    f"{op.get('internal_node')}, neither is the statetable node {node}")
    if op.get("function") is not None:
        miss.append(f"{name}/{out} has a function ({op['function']}) but holds state")
    f = next_state_fn(cell)
    level = {"L": (0,), "H": (1,), "-": (0, 1)}
    for ins, cur, nxt in st["rows"]:
        bad = [x for x in ins + cur if x not in level] + [x for x in nxt if x not in ("L", "H", "N")]
        if bad:
            miss.append(f"{name} statetable row {ins} : {cur} : {nxt}: symbols {bad} are not "
                        "level values this check reads")
    if miss:
        return miss
    for r in input_rows(len(cell.inputs)):
        for q in (0, 1):
            got = set()
            for ins, cur, nxt in st["rows"]:
                if all(v in level[x] for v, x in zip(r, ins)) and q in level[cur[0]]:
                    got.add(q if nxt[0] == "N" else level[nxt[0]][0])
            where = (f"{name} statetable at " + " ".join(f"{p}={v}" for p, v in zip(cell.inputs, r))
                     + f" {node}={q}")
            want = f(r, q)
            if not got:
                miss.append(f"{where}: no row (next_state gives {want})")
            elif len(got) > 1:
                miss.append(f"{where}: rows disagree")
            elif got != {want}:
                miss.append(f"{where}: table gives {got.pop()}, next_state gives {want}")
    return miss


# --------------------------------------------------------------------------- arcs by edge
# The arcs themselves (Arc, cell_arcs) are the cell's logic: dicelo.logic.

EDGE_TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}
EDGE_POWER = {"rise": "rise_power", "fall": "fall_power"}
EDGE_ENERGY = {"rise": "energy_rise", "fall": "energy_fall"}   # the benches' supply energy
POWER_ENERGY = {"rise_power": "energy_rise", "fall_power": "energy_fall"}


def timing_groups(arcs: list[Arc]) -> list[dict]:
    """The Liberty timing groups of these arcs: one per (pin, timing_type, timing_sense), in
    arc order, each {"pin", "timing_type", "timing_sense", "edges": [out edges],
    "tables": [its delay and transition tables in TABLES order], "key": the parse_liberty
    key of the group}."""
    out: dict[tuple, dict] = {}
    for a in arcs:
        g = out.setdefault((a.pin, a.timing_type, a.timing_sense), {
            "pin": a.pin, "timing_type": a.timing_type, "timing_sense": a.timing_sense,
            "edges": [], "key": timing_key(a.pin, a.timing_type)})
        g["edges"].append(a.out_edge)
    for g in out.values():
        g["tables"] = [t for t in TABLES if any(t in EDGE_TABLES[e] for e in g["edges"])]
    keys = [g["key"] for g in out.values()]
    if len(set(keys)) != len(keys):
        raise LibertyError(f"two timing groups of one pin and type: {keys}")
    return list(out.values())


def timing_key(pin: str, timing_type: str | None) -> str:
    """parse_liberty's key of a timing group without `when`: the related pin, with
    ':<timing_type>' unless the type is combinational (or absent)."""
    return pin if timing_type in (None, "combinational") else f"{pin}:{timing_type}"


def power_tables(arcs: list[Arc]) -> dict[str, list[str]]:
    """pin -> its internal_power tables (rise_power for an output-rise arc, fall_power for an
    output-fall arc), in POWER_TABLES order."""
    out: dict[str, list[str]] = {}
    for a in arcs:
        out.setdefault(a.pin, [])
    for pin in out:
        edges = {a.out_edge for a in arcs if a.pin == pin}
        out[pin] = [EDGE_POWER[e] for e in EDGES if e in edges]
    return out


def liberty_arcs(lib_cell: dict, out: str = "Y") -> set[tuple[str, str, str, str]]:
    """The arc set of a parsed Liberty cell (parse_liberty): (related pin, output edge,
    timing_type, timing_sense) for each timing group of `out` without `when`, an output edge
    for each of its delay or transition tables (cell_rise / rise_transition: rise)."""
    res = set()
    pin = lib_cell["pins"].get(out) or {}
    for key, tg in pin.get("timing", {}).items():
        if " when " in key:
            continue
        for e in EDGES:
            if any(t in tg["tables"] for t in EDGE_TABLES[e]):
                res.add((tg.get("related_pin") or key.split(":")[0], e,
                         tg["timing_type"] or "combinational", tg["timing_sense"]))
    return res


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
    """The generated LEF next to the cell definition (as dicelo.block.flow.cell_lef)."""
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
    return f"{x:.{PRINT_DIGITS}g}"


def _row(xs) -> str:
    return ", ".join(_n(x) for x in xs)


def footprint(cell_name: str) -> str:
    """Our own footprint per function ('dicelo_c2s'), never a kit footprint: repair_timing
    swaps cells that share one."""
    m = re.fullmatch(r".+__([A-Za-z0-9]+)_\d+", cell_name)
    if not m:
        raise LibertyError(f"cannot read a function from cell name {cell_name!r}")
    return f"dicelo_{m.group(1)}"


def liberty_text(results_by_cell: dict[str, dict], corner: str, spec: dict | None = None,
                 cells: dict[str, Cell] | None = None) -> str:
    """Library text for one corner. Each result is dicelo.char.charlib.characterise's dict plus
    'area_um2' and 'area_source'.  `cells` (name -> Cell, default every cell under cells/)
    gives each cell's next_state for its statetable."""
    spec = spec or load_spec()
    u = units(spec)
    cells = cells if cells is not None else {c.name: c for c in all_cells(spec)}
    c = spec["corners"][corner]
    lib, libname = spec["liberty"], f"{spec['library']['name']}__{c['liberty_name']}"
    if not results_by_cell:
        raise LibertyError("no cells to write")
    vdd = float(c["vdd"])
    for n, r in results_by_cell.items():
        if "vdd" in r and not within(float(r["vdd"]), vdd, 0.0, 0.0):
            raise LibertyError(f"{n}: characterised at {r['vdd']} V, corner {corner} is {vdd} V")
    missing = [n for n, r in results_by_cell.items() if "area_source" not in r]
    if missing:
        raise LibertyError(f"{missing}: no area_um2 / area_source in the results (see cell_area_um2)")
    sources = "; ".join(f"{n}: {_rel(r['netlist'])} sha256 {r['netlist_sha256'][:16]}, "
                        f"area from {r['area_source']}"
                        for n, r in sorted(results_by_cell.items()))
    first = next(iter(results_by_cell.values()))
    idx1 = [s / u["time"] for s in first["index_1_s"]]
    idx2 = [x / u["cap"] for x in first["index_2_f"]]
    L = [f"/* {libname}: written by dicelo.char.liberty from ngspice runs of dicelo.char.charlib. */",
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
          "    }",
          f'    power_lut_template ("{POWER_TEMPLATE}") {{',
          '        variable_1 : "input_transition_time";',
          '        variable_2 : "total_output_net_capacitance";',
          f'        index_1 ("{_row(idx1)}");',
          f'        index_2 ("{_row(idx2)}");',
          "    }"]
    for name in sorted(results_by_cell):
        if name not in cells:
            raise LibertyError(f"{name}: no cell definition (cells/) for its statetable")
        L += _cell_text(results_by_cell[name], u, idx1, idx2, cells[name], vdd, spec)
    L += ["}", ""]
    return "\n".join(L)


def _table_text(t: str, template: str, vals, idx1, idx2) -> list[str]:
    rows = ', \\\n                    '.join(f'"{_row(v)}"' for v in vals)
    return [f'                {t} ("{template}") {{',
            f'                    index_1 ("{_row(idx1)}");',
            f'                    index_2 ("{_row(idx2)}");',
            f"                    values ({rows});",
            "                }"]


def _cell_text(r: dict, u: dict, idx1: list[float], idx2: list[float], cell: Cell,
               vdd: float, spec: dict) -> list[str]:
    name, out = r["cell"], r["output"]
    if cell.name != name or list(cell.outputs) != [out] or list(cell.inputs) != list(r["pins"]):
        raise LibertyError(f"{name}: result pins {list(r['pins'])} -> {out} differ from the cell "
                           f"definition {cell.inputs} -> {cell.outputs}")
    if not holds_state(cell):
        raise LibertyError(f"{name}: next_state {cell.next_state!r} holds no state; this writer "
                           "writes state-holding cells only")
    if STATE_NODE in cell.ports:
        raise LibertyError(f"{name}: the statetable node name {STATE_NODE} is a port")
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
          '            direction : "output";']
    L += ["            /* No function: the output holds state; the statetable below gives it",
          "               (see dicelo/char/liberty.py). */",
          f'            state_function : "{STATE_NODE}";',
          '            related_power_pin : "VPWR";',
          '            related_ground_pin : "VGND";']
    arcs = [Arc(*a) for a in r.get("arc_list") or []]
    want = cell_arcs(cell, spec)
    if arcs != want:
        raise LibertyError(f"{name}: the characterisation's arcs {[tuple(a.__dict__.values()) for a in arcs]} "
                           f"are not the cell definition's {[tuple(a.__dict__.values()) for a in want]}")
    for pin in ins:
        have = set(r["arcs"].get(pin, {}))
        need = {t for a in arcs if a.pin == pin
                for t in EDGE_TABLES[a.out_edge] + (EDGE_ENERGY[a.out_edge],)}
        if have != need:
            raise LibertyError(f"{name} {pin}->{out}: tables {sorted(have)}, its arcs need {sorted(need)}")
        for t in need:
            vals = r["arcs"][pin][t]
            if len(vals) != len(idx1) or any(len(v) != len(idx2) for v in vals):
                raise LibertyError(f"{name} {pin}->{out} {t}: table shape differs from the axes")
    groups = timing_groups(arcs)
    ptabs = power_tables(arcs)
    for pin in ins:
        for g in (g for g in groups if g["pin"] == pin):
            L += ["            timing () {",
                  f'                related_pin : "{pin}";',
                  f'                timing_sense : "{g["timing_sense"]}";',
                  f'                timing_type : "{g["timing_type"]}";']
            for t in g["tables"]:
                L += _table_text(t, TEMPLATE, [[x / u["time"] for x in v] for v in r["arcs"][pin][t]],
                                 idx1, idx2)
            L += ["            }"]
        if ptabs.get(pin):
            L += ["            internal_power () {",
                  f'                related_pin : "{pin}";']
            for t in ptabs[pin]:
                e = POWER_ENERGY[t]
                vals = [[internal_energy(x, load, vdd) / u["energy"]
                         for x, load in zip(v, r["index_2_f"])] for v in r["arcs"][pin][e]]
                L += _table_text(t, POWER_TEMPLATE, vals, idx1, idx2)
            L += ["            }"]
    L += ["        }",
          f'        pin ("{STATE_NODE}") {{',
          '            direction : "internal";',
          f'            internal_node : "{STATE_NODE}";',
          '            related_power_pin : "VPWR";',
          '            related_ground_pin : "VGND";',
          "        }",
          f'        statetable ("{" ".join(cell.inputs)}", "{STATE_NODE}") {{',
          f'            table : "{statetable_text(statetable_rows(cell))}";',
          "        }",
          "    }"]
    return L


def write_liberty(results_by_cell: dict[str, dict], corner: str, path: Path | str,
                  spec: dict | None = None, cells: dict[str, Cell] | None = None) -> Path:
    """Write the library for `corner` to `path` and read it back as a postcondition: every
    cell is there with its structure (required_missing) and a statetable that gives its
    next_state.  `cells` as for liberty_text."""
    spec = spec or load_spec()
    cells = cells if cells is not None else {c.name: c for c in all_cells(spec)}
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(liberty_text(results_by_cell, corner, spec, cells))
    parsed = parse_liberty(path)
    for name in results_by_cell:
        if name not in parsed["cells"]:
            raise LibertyError(f"{path}: cell {name} not read back")
    bad = required_missing(parsed, str(path), cells, spec)
    for name in results_by_cell:
        bad += statetable_misses(parsed["cells"][name], cells[name])
    if bad:
        raise LibertyError(f"{path}: written file fails its read-back: {bad}")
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


def _statetable(g: dict, what: str) -> dict:
    """{'inputs': [...], 'internal': [...], 'rows': [(inputs, current, next), ...]} from a
    statetable group; each row's parts are tuples of symbols.  A malformed table raises."""
    if len(g["args"]) != 2:
        raise LibertyError(f"{what}: statetable needs (inputs, internal nodes), got {g['args']}")
    inputs, internal = g["args"][0].split(), g["args"][1].split()
    if not inputs or not internal or len(set(inputs + internal)) != len(inputs + internal):
        raise LibertyError(f"{what}: statetable names {g['args']}")
    table = g["attrs"].get("table")
    if not table or not table.strip():
        raise LibertyError(f"{what}: statetable without a table")
    rows = []
    for text in table.split(","):
        parts = [p.split() for p in text.split(":")]
        if len(parts) != 3 or [len(p) for p in parts] != [len(inputs), len(internal), len(internal)]:
            raise LibertyError(f"{what}: statetable row {text.strip()!r} does not have "
                               f"{len(inputs)} inputs : {len(internal)} : {len(internal)} columns")
        for syms, allowed in zip(parts, (_IN_SYMBOLS, _CUR_SYMBOLS, _NEXT_SYMBOLS)):
            bad = [x for x in syms if x not in allowed]
            if bad:
                raise LibertyError(f"{what}: statetable row {text.strip()!r}: symbols {bad}")
        rows.append(tuple(tuple(p) for p in parts))
    return {"inputs": inputs, "internal": internal, "rows": rows}


def parse_liberty(path: Path | str) -> dict:
    """Read a Liberty file into {'library', 'attrs', 'complex', 'cells': {name: {'area',
    'cell_footprint', 'cell_leakage_power', 'leakage': {when: value}, 'pg_pins': {name:
    attrs}, 'statetable': None or {'inputs', 'internal', 'rows'} (see _statetable),
    'pins': {name: {'direction', 'capacitance', 'rise_capacitance', 'fall_capacitance',
    'function', 'internal_node', 'state_function', 'timing': {related_pin: {'timing_sense',
    'timing_type', 'tables': {name: {'index_1', 'index_2', 'values'}}}}, 'internal_power':
    {related_pin: {'rise_power': table, 'fall_power': table}}}}}}}.  A `when` is added to a
    timing or internal_power key as ' when <cond>'; an internal_power group without
    related_pin (the kit's input pins) has key ''.  Numbers in the file's units. Raises
    LibertyError on a missing, empty or unparsable file, and on a malformed table or
    statetable."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"missing Liberty file {path}")
    tree = parse_tree(path.read_text(errors="replace"), str(path))
    templates = {g["args"][0]: g for g in _groups(tree, "lu_table_template") if g["args"]}
    ptemplates = {g["args"][0]: g for g in _groups(tree, "power_lut_template") if g["args"]}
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
                "leakage": {}, "pg_pins": {}, "pins": {}, "statetable": None}
        sts = _groups(cg, "statetable")
        if len(sts) > 1:
            raise LibertyError(f"{path}: {name} has {len(sts)} statetables")
        if sts:
            cell["statetable"] = _statetable(sts[0], f"{path}: {name}")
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
            pin = {k: pa.get(k) for k in ("direction", "function", "internal_node",
                                          "state_function")}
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
                pin["timing"][key] = {"related_pin": rel,
                                      "timing_sense": tg["attrs"].get("timing_sense"),
                                      "timing_type": tg["attrs"].get("timing_type"),
                                      "tables": tables}
            pin["internal_power"] = {}
            for ig in _groups(pg, "internal_power"):
                rel, when = ig["attrs"].get("related_pin", ""), ig["attrs"].get("when")
                key = rel + (f" when {when}" if when else "")
                what = f"{name}/{pname} internal_power from {rel or '(no related pin)'}"
                if key in pin["internal_power"]:
                    raise LibertyError(f"{path}: {what}: two groups {key!r}")
                tables = {}
                for t in ig["groups"]:
                    if t["kind"] not in POWER_TABLES + ("power",):
                        raise LibertyError(f"{path}: {what}: unknown group {t['kind']}")
                    if t["kind"] in tables:
                        raise LibertyError(f"{path}: {what} {t['kind']} twice")
                    tables[t["kind"]] = _table(t, ptemplates, f"{what} {t['kind']}")
                if not tables:
                    raise LibertyError(f"{path}: {what}: no power table")
                pin["internal_power"][key] = tables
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
            "area": (0.0, ch["liberty_area_abs_um2"]),
            "energy": (ch["liberty_energy_rel"], ch["liberty_energy_abs_fj"] * 1e-15 / u["energy"])}


_ROUNDING_REL = float(load_spec()["liberty"]["compare_rounding_rel"])


def within(got: float, ref: float, rel: float, abs_: float) -> bool:
    """|got - ref| <= max(rel * |ref|, abs); the limit itself passes (the relative margin
    [liberty] compare_rounding_rel absorbs floating-point rounding at the boundary; a
    zero limit means equal)."""
    return abs(got - ref) <= max(rel * abs(ref), abs_) * (1 + _ROUNDING_REL)


def required_missing(lib: dict, what: str, cells: dict[str, Cell] | None = None,
                     spec: dict | None = None) -> list[str]:
    """Structure every dicelo cell must have: area, footprint, leakage, input pins with
    capacitance, and a statetable for a cell whose next_state holds state (`cells`: name ->
    Cell, default every cell under cells/) or whose output has no function.  For a defined
    cell the output's timing groups are exactly those of its arcs by edge (cell_arcs,
    timing_groups): each with its timing_type, timing_sense and the delay and transition
    tables of its output edges, a missing group or table a miss and so is a group or a table
    for an edge that has no arc; its internal_power groups hold rise_power for each pin with
    an output-rise arc and fall_power for each with an output-fall arc, no other.  A cell
    without a definition needs the four tables and both power tables from every input."""
    miss = []
    if cells is None:
        cells = {c.name: c for c in all_cells(spec)}
    for name, c in lib["cells"].items():
        cdef = cells.get(name)
        stateful = holds_state(cdef) if cdef else any(
            d["direction"] == "output" and d["function"] is None for d in c["pins"].values())
        if stateful and c.get("statetable") is None:
            miss.append(f"{what}: {name} has no statetable")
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
        if cdef is not None:
            if ins != list(cdef.inputs):
                miss.append(f"{what}: {name} has inputs {ins}, the cell definition {list(cdef.inputs)}")
            arcs = cell_arcs(cdef, spec)
            for o in outs:
                timing = c["pins"][o]["timing"]
                groups = {g["key"]: g for g in timing_groups(arcs)}
                for key in sorted(set(timing) - set(groups)):
                    miss.append(f"{what}: {name}/{o} has a timing group {key} for no arc of the cell")
                for key, g in groups.items():
                    tg = timing.get(key)
                    where = f"{what}: {name}/{o} from {g['pin']} ({g['timing_type']})"
                    if tg is None:
                        miss.append(f"{where}: no timing group")
                        continue
                    if tg["timing_sense"] != g["timing_sense"]:
                        miss.append(f"{where}: timing_sense {tg['timing_sense']}, its arcs are "
                                    f"{g['timing_sense']}")
                    for t in g["tables"]:
                        if t not in tg["tables"]:
                            miss.append(f"{where} has no {t}")
                    for t in sorted(set(tg["tables"]) - set(g["tables"])):
                        miss.append(f"{where} has {t}, a table for an edge with no arc")
                ip = c["pins"][o].get("internal_power", {})
                ptabs = power_tables(arcs)
                for p in sorted(set(ip) - set(ptabs)):
                    miss.append(f"{what}: {name}/{o} has internal_power from {p!r}, no arc's pin")
                for p, want in ptabs.items():
                    if p not in ip:
                        miss.append(f"{what}: {name}/{o} has no internal_power from {p}")
                        continue
                    for t in want:
                        if t not in ip[p]:
                            miss.append(f"{what}: {name}/{o} internal_power from {p} has no {t}")
                    for t in sorted(set(ip[p]) - set(want)):
                        miss.append(f"{what}: {name}/{o} internal_power from {p} has {t}, a "
                                    "table for an edge with no arc")
            continue
        for o in outs:
            for p in ins:
                arc = c["pins"][o]["timing"].get(p)
                if arc is None:
                    miss.append(f"{what}: {name}/{o} has no timing from {p}")
                    continue
                for t in TABLES:
                    if t not in arc["tables"]:
                        miss.append(f"{what}: {name}/{o} from {p} has no {t}")
            for p in ins:
                ip = c["pins"][o].get("internal_power", {}).get(p)
                if ip is None:
                    miss.append(f"{what}: {name}/{o} has no internal_power from {p}")
                    continue
                for t in POWER_TABLES:
                    if t not in ip:
                        miss.append(f"{what}: {name}/{o} internal_power from {p} has no {t}")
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
    Statetables must be equal, and each must give next_state of the cell definition
    (statetable_misses) in both files; internal_power entries within [charlib]
    liberty_energy_rel / liberty_energy_abs_fj.
    Returns the misses; empty means pass.  A file that cannot be read is a miss."""
    spec = spec or load_spec()
    cells = {c.name: c for c in all_cells(spec)}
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
    miss += (required_missing(got, "committed", cells, spec)
             + required_missing(ref, "regenerated", cells, spec))
    for what, lib in (("committed", got), ("regenerated", ref)):
        for name, c in lib["cells"].items():
            if name not in cells:
                miss.append(f"{what}: {name} is not a cell defined under cells/")
            else:
                miss += [f"{what}: {m}" for m in statetable_misses(c, cells[name])]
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
        if g["statetable"] != r["statetable"]:
            miss.append(f"{name} statetable: committed {g['statetable']} "
                        f"regenerated {r['statetable']}")
        for p in _keys(miss, f"{name} pin", g["pins"], r["pins"]):
            gp, rp = g["pins"][p], r["pins"][p]
            for k in ("direction", "function", "internal_node", "state_function"):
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
                               tol["time"], spec)
            for rel in _keys(miss, f"{name}/{p} internal_power from", gp["internal_power"],
                             rp["internal_power"]):
                ga, ra = gp["internal_power"][rel], rp["internal_power"][rel]
                for t in _keys(miss, f"{name} {rel}->{p} internal_power table", ga, ra):
                    _cmp_table(miss, f"{name} {rel}->{p} {t}", ga[t], ra[t], tol["energy"], spec)
    return miss


def _cmp_table(miss, where, g, r, tol, spec):
    idx_rel = float(spec["liberty"]["index_match_rel"])
    for k in ("index_1", "index_2", "index_3"):
        a, b = g.get(k), r.get(k)
        if (a is None) != (b is None) or a is not None and (
                len(a) != len(b) or not all(within(x, y, idx_rel, 0) for x, y in zip(a, b))):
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


# --------------------------------------------------------------------------- the netlist a run reads


def netlist_for(cell: Cell, which: str) -> Path:
    """'pex' (Magic extraction with parasitic C, the sign-off input), 'schematic' (the
    the LVS schematic written for the cell) or a path."""
    if which == "pex":
        return paths.pex_spice(cell.name)
    if which == "schematic":
        return cell.schematic
    p = Path(which)
    return p if p.is_absolute() else ROOT / p
