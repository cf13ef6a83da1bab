"""Liberty writer, parser and the Liberty check (committed against regenerated).

Damaged copies of the committed files are made here, in tmp_path, by the edit helpers
below; each copy's first line says it is a deliberate test bug."""
from __future__ import annotations

import copy
import re
from pathlib import Path

import pytest

from dicelo import ROOT, liberty, paths
from dicelo.charlib import cell_by_name
from dicelo.spec import load_spec, pdk_dir
from dicelo.tools import run

SPEC = load_spec()
CASES = ROOT / "tests" / "cases" / "liberty"
CELL = "dicelo_hd__c2s_1"
CORNERS = list(SPEC["corners"])


def committed(corner: str) -> Path:
    return paths.liberty_path(SPEC["corners"][corner]["liberty_name"], SPEC["library"]["name"])


# --------------------------------------------------------------------------- edit helpers


def damaged(src: Path, dst: Path, what: str, edit) -> Path:
    """Write edit(text of src) to dst with a first line naming the deliberate test bug."""
    text = Path(src).read_text()
    new = edit(text)
    assert new != text, f"edit '{what}' changed nothing"
    Path(dst).write_text(f"/* deliberate test bug: {what} */\n{new}")
    return Path(dst)


def _values_span(text: str, rel: str, table: str) -> tuple[int, int]:
    i = text.index(f'related_pin : "{rel}";')
    j = text.index(f"{table} (", i)
    k = text.index("values (", j) + len("values (")
    return k, text.index(");", k)


def table_values(text: str, rel: str, table: str) -> list[list[float]]:
    a, e = _values_span(text, rel, table)
    return [[float(x) for x in r.split(",")] for r in re.findall(r'"([^"]*)"', text[a:e])]


def set_entry(text: str, rel: str, table: str, i: int, j: int, fn) -> str:
    """Replace entry [i][j] of `table` in the timing group related to `rel` by fn(entry)."""
    a, e = _values_span(text, rel, table)
    vals = table_values(text, rel, table)
    vals[i][j] = fn(vals[i][j])
    body = ", ".join('"' + ", ".join(repr(x) for x in r) + '"' for r in vals)
    return text[:a] + body + text[e:]


def set_pin_attr(text: str, pin: str, attr: str, fn) -> str:
    i = text.index(f'pin ("{pin}") {{')
    m = re.compile(rf"(\n\s*{attr} : )([-0-9.eE+]+);").search(text, i)
    return text[:m.start(2)] + repr(fn(float(m.group(2)))) + text[m.end(2):]


def set_cell_attr(text: str, attr: str, fn) -> str:
    m = re.compile(rf"(\n\s*{attr} : )([-0-9.eE+]+);").search(text)
    return text[:m.start(2)] + repr(fn(float(m.group(2)))) + text[m.end(2):]


def set_leakage(text: str, when: str, fn) -> str:
    m = re.compile(rf'when : "{re.escape(when)}";\s*value : ([-0-9.eE+]+);').search(text)
    return text[:m.start(1)] + repr(fn(float(m.group(1)))) + text[m.end(1):]


def swap_names(text: str, a: str, b: str) -> str:
    """Swap two table or attribute names everywhere (e.g. cell_rise and cell_fall)."""
    tmp = "\0swap\0"
    return text.replace(f"{a} ", tmp).replace(f"{b} ", f"{a} ").replace(tmp, f"{b} ")


def remove_group(text: str, head: str) -> str:
    """Remove the group that starts with `head` (e.g. 'pin ("B") {'), braces balanced."""
    i = text.index(head)
    depth, k = 0, text.index("{", i)
    while True:
        if text[k] == "{":
            depth += 1
        elif text[k] == "}":
            depth -= 1
            if depth == 0:
                break
        k += 1
    return text[:i] + text[k + 1:]


def remove_table(text: str, rel: str, table: str) -> str:
    j = text.index(f"{table} (", text.index(f'related_pin : "{rel}";'))
    return text[:j] + remove_group(text[j:], f"{table} (")


# --------------------------------------------------------------------------- parser


def test_parse_hand_written_case():
    lib = liberty.parse_liberty(CASES / "small.lib")
    assert lib["library"] == "small_tt"
    c = lib["cells"]["toy_c2_1"]
    assert c["area"] == pytest.approx(5.0048)
    assert c["cell_footprint"] == "toy_c2"
    assert c["leakage"] == {"!A&!B&!Y": 0.25, "A&B&Y": 0.75}
    assert c["pins"]["B"]["direction"] == "input"
    assert c["pins"]["A"]["rise_capacitance"] == 0.0021
    assert c["pins"]["A"]["fall_capacitance"] == 0.0019
    a = c["pins"]["Y"]["timing"]["A"]
    assert a["timing_sense"] == "positive_unate"
    assert a["tables"]["cell_rise"]["values"] == [[0.1, 0.2], [0.3, 0.4]]
    assert a["tables"]["cell_fall"]["values"] == [[0.5, 0.6], [0.7, 0.8]]
    # indices from the template when the table has none
    assert a["tables"]["cell_fall"]["index_2"] == [0.001, 0.01]
    b = c["pins"]["Y"]["timing"]["B"]["tables"]
    assert b["rise_transition"]["values"][1][0] == 1.03
    assert b["fall_transition"]["values"][0][1] == 1.06
    assert liberty.required_missing(lib, "small") == []


@pytest.mark.parametrize("name", ["broken_brace.lib", "bad_number.lib", "bad_shape.lib",
                                  "no_cells.lib", "does_not_exist.lib"])
def test_parse_errors(name):
    with pytest.raises(liberty.LibertyError):
        liberty.parse_liberty(CASES / name)


def test_parse_empty_file(tmp_path):
    (tmp_path / "empty.lib").write_text("")
    with pytest.raises(liberty.LibertyError):
        liberty.parse_liberty(tmp_path / "empty.lib")


def test_parse_the_kits_liberty():
    """The parser reads a whole kit library where it lies (1-D constraint tables,
    several timing groups per pin)."""
    kit = SPEC["library"]["kit_library"]
    p = pdk_dir(SPEC) / "libs.ref" / kit / "lib" / f"{kit}__{SPEC['corners']['tt']['liberty_name']}.lib"
    lib = liberty.parse_liberty(p)
    m = lib["cells"][SPEC["library"]["reference_cell"]]
    assert set(m["pins"]["X"]["timing"]) == {"A", "B", "C"}
    assert m["area"] == pytest.approx(10.0096)


# --------------------------------------------------------------------------- internal energy


def test_internal_energy_is_supply_energy_minus_half_cv2():
    """Rise: the supply gives C V^2 (+ internal) -> about +0.5 C V^2; fall: the supply gives
    about nothing -> about -0.5 C V^2 (the kit's convention, see internal_energy)."""
    c, v = 2e-14, 1.8
    assert liberty.internal_energy(c * v * v + 1e-15, c, v) == pytest.approx(0.5 * c * v * v + 1e-15)
    assert liberty.internal_energy(1e-15, c, v) == pytest.approx(1e-15 - 0.5 * c * v * v)
    assert liberty.internal_energy(1e-15, 0.0, v) == pytest.approx(1e-15)
    for bad in ((float("nan"), c, v), (1e-15, -c, v), (1e-15, c, 0.0), (1e-15, c, float("inf"))):
        with pytest.raises(liberty.LibertyError):
            liberty.internal_energy(*bad)


# --------------------------------------------------------------------------- writer


def _result(name=CELL, scale=1.0):
    """A characterise()-shaped result in SI units, with every figure distinct."""
    sl = [1e-11, 5e-11, 2e-10]
    ld = [5e-16, 5e-15, 2e-14]
    def tab(base):
        return [[scale * base * (1 + i + 10 * j) for j in range(3)] for i in range(3)]
    arcs = {p: {"cell_rise": tab(1e-11 * (k + 1)), "cell_fall": tab(2e-11 * (k + 1)),
                "rise_transition": tab(3e-12 * (k + 1)), "fall_transition": tab(4e-12 * (k + 1)),
                "energy_rise": tab(1e-15), "energy_fall": tab(2e-15)} for k, p in enumerate("AB")}
    pins = {p: {"rise_capacitance": 2.1e-15 + k * 1e-16, "fall_capacitance": 1.9e-15 + k * 1e-16,
                "capacitance": 2.0e-15 + k * 1e-16} for k, p in enumerate("AB")}
    states = {"!A&!B&!Y": 1e-10, "!A&B&!Y": 2e-10, "!A&B&Y": 3e-10, "A&!B&!Y": 4e-10,
              "A&!B&Y": 5e-10, "A&B&Y": 6e-10}
    return {"cell": name, "corner": "tt", "netlist": str(ROOT / "cells/c2s/dicelo_hd__c2s_1.spice"),
            "netlist_sha256": "0" * 64, "vdd": 1.8, "temp_c": 25, "output": "Y",
            "index_1_s": sl, "index_2_f": ld, "arcs": arcs, "pins": pins,
            "leakage": {"states": states, "cell": 3.5e-10},
            "area_um2": 10.0096, "area_source": "width_nm argument: 3680 nm x 2720 nm"}


def test_write_and_read_back(tmp_path):
    r = _result()
    p = liberty.write_liberty({CELL: r}, "tt", tmp_path / "x.lib", SPEC)
    lib = liberty.parse_liberty(p)
    c = lib["cells"][CELL]
    assert lib["library"] == f"dicelo_hd__{SPEC['corners']['tt']['liberty_name']}"
    assert lib["attrs"]["time_unit"] == SPEC["liberty"]["time_unit"]
    assert c["cell_footprint"] == "dicelo_c2s"
    assert c["area"] == pytest.approx(10.0096)
    assert c["cell_leakage_power"] == pytest.approx(0.35)           # nW
    assert c["leakage"]["A&!B&Y"] == pytest.approx(0.5)
    assert c["pins"]["A"]["rise_capacitance"] == pytest.approx(0.0021)   # pF
    assert c["pins"]["A"]["fall_capacitance"] == pytest.approx(0.0019)
    assert c["pins"]["Y"]["function"] is None
    for rel, k in (("A", 1), ("B", 2)):
        t = c["pins"]["Y"]["timing"][rel]
        assert (t["timing_sense"], t["timing_type"]) == ("positive_unate", "combinational")
        # [slew][load] orientation and each table in its own place
        assert t["tables"]["cell_rise"]["values"][2][1] == pytest.approx(0.01 * k * 13)
        assert t["tables"]["cell_fall"]["values"][1][2] == pytest.approx(0.02 * k * 22)
        assert t["tables"]["rise_transition"]["values"][0][2] == pytest.approx(0.003 * k * 21)
        assert t["tables"]["fall_transition"]["values"][2][0] == pytest.approx(0.004 * k * 3)
        assert t["tables"]["cell_rise"]["index_1"] == SPEC["liberty"]["index_1_slew_ns"]
        assert t["tables"]["cell_rise"]["index_2"] == SPEC["liberty"]["index_2_load_pf"]


def test_write_refuses_bad_shape(tmp_path):
    r = _result()
    r["arcs"]["B"]["cell_fall"] = r["arcs"]["B"]["cell_fall"][:2]
    with pytest.raises(liberty.LibertyError):
        liberty.write_liberty({CELL: r}, "tt", tmp_path / "x.lib", SPEC)


def test_lef_width_gives_area():
    cell = cell_by_name(CELL, SPEC)
    area, src = liberty.cell_area_um2(cell, SPEC, CASES / "dicelo_hd__c2s_1.lef")
    assert area == pytest.approx(4.14 * 2.72)
    assert "4140 nm" in src
    with pytest.raises(liberty.LibertyError):
        liberty.cell_area_um2(cell, SPEC, CASES / "bad_height.lef")
    with pytest.raises(liberty.LibertyError):       # no LEF and no width
        liberty.cell_area_um2(cell, SPEC, CASES / "none.lef")
    assert liberty.cell_area_um2(cell, SPEC, CASES / "none.lef", 3220)[0] == pytest.approx(3.22 * 2.72)


# --------------------------------------------------------------------------- committed files


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_file_is_complete(corner):
    lib = liberty.parse_liberty(committed(corner))
    assert liberty.required_missing(lib, "committed") == []
    assert liberty.check_liberty(committed(corner), committed(corner), SPEC) == []
    c = lib["cells"][CELL]
    assert c["cell_footprint"] == "dicelo_c2s"
    assert c["pins"]["Y"]["function"] is None
    assert len(c["leakage"]) == 6
    assert c["cell_leakage_power"] == pytest.approx(sum(c["leakage"].values()) / 6, rel=1e-6)
    rec = liberty.recorded_inputs(lib)[CELL]
    assert c["area"] == pytest.approx(rec["width_nm"] * SPEC["template"]["row_height_nm"] / 1e6)


def _miss(tmp_path, corner, what, edit):
    bad = damaged(committed(corner), tmp_path / "bad.lib", what, edit)
    return liberty.check_liberty(bad, committed(corner), SPEC)


@pytest.mark.parametrize("corner", CORNERS)
def test_one_delay_halved_fails(tmp_path, corner):
    miss = _miss(tmp_path, corner, "B->Y cell_fall[1][1] halved",
                 lambda t: set_entry(t, "B", "cell_fall", 1, 1, lambda x: x / 2))
    assert len(miss) == 1 and "B->Y cell_fall[1][1]" in miss[0]


def _largest(text, rel, table):
    v = table_values(text, rel, table)
    return max(((v[i][j], i, j) for i in range(len(v)) for j in range(len(v[0]))))


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("table", liberty.TABLES)
@pytest.mark.parametrize("factor,ok", [(0.99, True), (1.01, True), (0.989, False), (1.011, False)])
def test_time_relative_tolerance(tmp_path, corner, table, factor, ok):
    """The relative limit on the largest entry of each table (where 1 % > 0.5 ps): one
    entry changed, every other figure equal; exactly that entry fails."""
    text = committed(corner).read_text()
    x, i, j = _largest(text, "A", table)
    assert x * SPEC["tolerances"]["liberty_rel"] > SPEC["tolerances"]["liberty_abs_ns"]
    miss = _miss(tmp_path, corner, f"A->Y {table}[{i}][{j}] x {factor}",
                 lambda t: set_entry(t, "A", table, i, j, lambda v: v * factor))
    assert (miss == []) if ok else (len(miss) == 1 and f"{table}[{i}][{j}]" in miss[0])


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("delta_ps,ok", [(0.49, True), (-0.49, True), (0.51, False), (-0.51, False)])
def test_time_absolute_tolerance(tmp_path, corner, delta_ps, ok):
    """The 0.5 ps limit where 1 % of the entry is below 0.5 ps.  The committed tables have no
    entry that small, so both sides get one: a copy with B->Y fall_transition[0][0] set to
    30 ps is the reference, and the same copy moved by delta_ps is checked against it."""
    small = 0.030
    assert small * SPEC["tolerances"]["liberty_rel"] < SPEC["tolerances"]["liberty_abs_ns"] * 0.98
    ref = damaged(committed(corner), tmp_path / "ref.lib", "B->Y fall_transition[0][0] set to 30 ps",
                  lambda t: set_entry(t, "B", "fall_transition", 0, 0, lambda y: small))
    bad = damaged(ref, tmp_path / "bad.lib", f"B->Y fall_transition[0][0] {delta_ps:+} ps",
                  lambda t: set_entry(t, "B", "fall_transition", 0, 0, lambda y: y + delta_ps / 1000))
    miss = liberty.check_liberty(bad, ref, SPEC)
    assert (miss == []) if ok else (len(miss) == 1 and "fall_transition" in miss[0])


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("attr", ["capacitance", "rise_capacitance", "fall_capacitance"])
@pytest.mark.parametrize("factor,ok", [(0.99, True), (1.01, True), (0.989, False), (1.011, False)])
def test_capacitance_relative_tolerance(tmp_path, corner, attr, factor, ok):
    miss = _miss(tmp_path, corner, f"B {attr} x {factor}",
                 lambda t: set_pin_attr(t, "B", attr, lambda v: v * factor))
    assert (miss == []) if ok else (len(miss) == 1 and f"/B {attr}" in miss[0])


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("factor,ok", [(0.99, True), (1.01, True), (0.989, False), (1.011, False)])
def test_leakage_relative_tolerance(tmp_path, corner, factor, ok):
    miss = _miss(tmp_path, corner, f"leakage A&!B&Y x {factor}",
                 lambda t: set_leakage(t, "A&!B&Y", lambda v: v * factor))
    assert (miss == []) if ok else (len(miss) == 1 and "A&!B&Y" in miss[0])
    miss = _miss(tmp_path, corner, f"cell_leakage_power x {factor}",
                 lambda t: set_cell_attr(t, "cell_leakage_power", lambda v: v * factor))
    assert (miss == []) if ok else (len(miss) == 1 and "cell_leakage_power" in miss[0])


@pytest.mark.parametrize("kind,key,small,limit", [
    ("cap", "capacitance", 0.0005, SPEC["charlib"]["liberty_cap_abs_pf"]),
    ("leakage", None, 0.00001, SPEC["charlib"]["liberty_leakage_abs_nw"]),
    ("area", None, 10.0, SPEC["charlib"]["liberty_area_abs_um2"])])
@pytest.mark.parametrize("frac,ok", [(0.99, True), (-0.99, True), (1.01, False), (-1.01, False)])
def test_absolute_tolerances(kind, key, small, limit, frac, ok):
    """Absolute limits on values small enough that the relative limit is below them (the
    committed figures are larger, so these run on parsed copies with a small value set)."""
    ref = liberty.parse_liberty(committed("tt"))
    c = ref["cells"][CELL]
    if kind == "cap":
        c["pins"]["A"][key] = small
    elif kind == "leakage":
        c["leakage"]["!A&!B&!Y"] = small
    else:
        c["area"] = small
    got = copy.deepcopy(ref)
    g = got["cells"][CELL]
    if kind == "cap":
        g["pins"]["A"][key] += frac * limit
    elif kind == "leakage":
        g["leakage"]["!A&!B&!Y"] += frac * limit
    else:
        g["area"] += frac * limit
    miss = liberty.check_liberty(got, ref, SPEC)
    assert (miss == []) if ok else len(miss) == 1


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("what,edit", [
    ("B->Y rise_transition removed", lambda t: remove_table(t, "B", "rise_transition")),
    ("A->Y cell_fall removed", lambda t: remove_table(t, "A", "cell_fall")),
    ("pin B removed", lambda t: remove_group(t, 'pin ("B") {')),
    ("a leakage state removed", lambda t: remove_group(t, "leakage_power () {")),
    ("cell_rise and cell_fall swapped", lambda t: swap_names(t, "cell_rise", "cell_fall")),
    ("rise and fall transition swapped",
     lambda t: swap_names(t, "rise_transition", "fall_transition")),
    ("rise and fall capacitance swapped",
     lambda t: swap_names(t, "rise_capacitance", "fall_capacitance")),
    ("the second half of the file cut off", lambda t: t[:len(t) // 2]),
    ("the file emptied", lambda t: ""),
    ("timing sense made negative", lambda t: t.replace('"positive_unate"', '"negative_unate"', 1)),
    ("a kit footprint", lambda t: t.replace('"dicelo_c2s"', '"sky130_fd_sc_hd__maj3"')),
    ("characterised from another netlist",
     lambda t: t.replace("pex/dicelo_hd__c2s_1.spice", "pex/other.spice")),
])
def test_damaged_copy_fails(tmp_path, corner, what, edit):
    assert _miss(tmp_path, corner, what, edit) != []


def test_missing_files_fail(tmp_path):
    assert liberty.check_liberty(tmp_path / "none.lib", committed("tt"), SPEC) != []
    assert liberty.check_liberty(committed("tt"), tmp_path / "none.lib", SPEC) != []
    assert liberty.check_liberty(committed("tt"), committed("ss"), SPEC) != []


# --------------------------------------------------------------------------- the tools read it


STRICT = [r"^Error", r"^\[ERROR", r"^Warning", r"^\[WARNING"]


@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_reads_committed(tmp_path, corner):
    """OpenSTA reads the file without a warning, sees both arcs, and times A->Y fall at the
    table's middle point."""
    lib = liberty.parse_liberty(committed(corner))
    libname = lib["library"]
    slew, load = SPEC["liberty"]["index_1_slew_ns"][1], SPEC["liberty"]["index_2_load_pf"][1]
    (tmp_path / "top.v").write_text(
        f"module top(a, b, y);\n  input a, b;\n  output y;\n"
        f"  {CELL} u1 (.A(a), .B(b), .Y(y));\nendmodule\n")
    (tmp_path / "t.tcl").write_text("\n".join([
        f"read_liberty {committed(corner)}",
        f"report_lib_cell {libname}/{CELL}",
        f"read_verilog {tmp_path / 'top.v'}", "link_design top",
        "create_clock -name vclk -period 10",
        "set_input_delay 0 -clock vclk [get_ports {a b}]",
        "set_output_delay 0 -clock vclk [get_ports y]",
        f"set_input_transition {slew} [get_ports {{a b}}]",
        f"set_load {load} [get_ports y]",
        "report_checks -from a -fall_to y -format end -digits 6",
        "report_checks -from a -fall_to y -digits 6", ""]))
    log = run("sta", ["sta", "-no_init", "-no_splash", "-exit", "t.tcl"], tmp_path, kind="sta",
              fatal=STRICT, timeout=120)
    assert re.search(r"A -> Y\s+combinational", log) and re.search(r"B -> Y\s+combinational", log)
    want = lib["cells"][CELL]["pins"]["Y"]["timing"]["A"]["tables"]["cell_fall"]["values"][1][1]
    m = re.search(r"([0-9.]+)\s+([0-9.]+) v u1/Y", log)
    assert m and float(m.group(1)) == pytest.approx(want, abs=2e-6)


@pytest.mark.parametrize("corner", CORNERS)
def test_openroad_reads_committed(tmp_path, corner):
    (tmp_path / "t.tcl").write_text(f"read_liberty {committed(corner)}\nexit\n")
    run("openroad", ["openroad", "-no_init", "-no_splash", "-exit", "t.tcl"], tmp_path,
        kind="openroad", fatal=STRICT, timeout=120)


# --------------------------------------------------------------------------- the gate


def test_gate_that_cannot_run_is_a_miss(tmp_path):
    miss = liberty.gate("tt", SPEC, netlist=str(tmp_path / "none.spice"), run_root=tmp_path)
    assert len(miss) == 1 and "not regenerated" in miss[0]


def test_area_without_lef_or_width_is_an_error(tmp_path):
    """No LEF where it is looked for and no width given: the area cannot be written."""
    cell = cell_by_name(CELL, SPEC)
    with pytest.raises(liberty.LibertyError, match="no width_nm"):
        liberty.cell_area_um2(cell, SPEC, lef=tmp_path / "missing.lef")


@pytest.mark.parametrize("corner", CORNERS)
def test_gate_regenerates_the_committed_file(tmp_path, corner):
    """Regenerate from the inputs the committed file records and compare: must pass."""
    rec = liberty.recorded_inputs(committed(corner))[CELL]
    width = {CELL: rec["width_nm"]} if rec["area_from"] == "width_nm argument" else None
    miss = liberty.gate(corner, SPEC, netlist=rec["netlist"], width_nm=width, jobs=3,
                        run_root=tmp_path)
    assert miss == []
