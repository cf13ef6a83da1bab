"""Liberty writer, parser and the Liberty check (committed against regenerated), the arcs by
edge of every cell, and OpenSTA / Yosys / OpenROAD reading the files.

Damaged copies of the committed files are made here, in tmp_path, by the edit helpers
below; each copy's first line says it is a deliberate test bug.  Tests over the committed
files run over every cell of the library (dicelo.spec.all_cells), each edit applied inside
that cell's group only (`damaged(..., cell=name)`)."""
from __future__ import annotations

import copy
import dataclasses
import os
import re
from pathlib import Path

import pytest

from _listed import expect_listed, listed
from dicelo import ROOT, logic, paths
from dicelo.char import charlib, liberty, liberty_step
from dicelo.char.charlib import cell_by_name
from dicelo.spec import all_cells, load_spec, pdk_dir
from dicelo.tools import run

SPEC = load_spec()
CASES = ROOT / "tests" / "cases" / "liberty"
CELL = "dicelo_hd__c2s_1"
CORNERS = list(SPEC["corners"])
CELLS = [c.name for c in all_cells(SPEC)]
CELL_DEFS = {c.name: c for c in all_cells(SPEC)}

# The committed files are lib/<library>__<corner>.lib.  DICELO_TRIAL_LIB_DIR, when set, names
# a folder of trial copies of them (the same file names, e.g. written by dicelo.char.liberty from
# the cells' schematics) that these tests and tests/char/test_charlib.py read instead: for work on
# cells whose Liberty a views run has not written yet.  Unset in the build and in CI.
TRIAL_DIR = os.environ.get("DICELO_TRIAL_LIB_DIR")


def committed(corner: str) -> Path:
    p = paths.liberty_path(SPEC["corners"][corner]["liberty_name"], SPEC["library"]["name"])
    return Path(TRIAL_DIR) / p.name if TRIAL_DIR else p


def arcs_of(cell: str) -> list[logic.Arc]:
    return logic.cell_arcs(CELL_DEFS[cell], SPEC)


def pin_with(cell: str, table: str, last: bool = False) -> str:
    """The first (last) input of `cell` that has an arc with `table` (a timing or power
    table name)."""
    pins = [p for p in CELL_DEFS[cell].inputs
            if any(table in liberty.EDGE_TABLES[a.out_edge] + (liberty.EDGE_POWER[a.out_edge],)
                   for a in arcs_of(cell) if a.pin == p)]
    assert pins, (cell, table)
    return pins[-1] if last else pins[0]


# --------------------------------------------------------------------------- edit helpers


def cell_span(text: str, cell: str) -> tuple[int, int]:
    """Start and end of the group `cell ("<cell>") { ... }` in a Liberty text."""
    i = text.index(f'cell ("{cell}") {{')
    depth, k = 0, text.index("{", i)
    while True:
        if text[k] == "{":
            depth += 1
        elif text[k] == "}":
            depth -= 1
            if depth == 0:
                return i, k + 1
        k += 1


def in_cell(text: str, cell: str, edit) -> str:
    """edit applied to the group of `cell` alone."""
    a, e = cell_span(text, cell)
    return text[:a] + edit(text[a:e]) + text[e:]


def damaged(src: Path, dst: Path, what: str, edit, cell: str | None = None) -> Path:
    """Write edit(text of src) to dst with a first line naming the deliberate test bug; with
    `cell`, the edit applies to that cell's group alone."""
    text = Path(src).read_text()
    new = in_cell(text, cell, edit) if cell else edit(text)
    assert new != text, f"edit '{what}' changed nothing"
    Path(dst).write_text(f"/* deliberate test bug: {what}{f' in {cell}' if cell else ''} */\n{new}")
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
    # internal_power by related pin; indices from the power template when the table has none
    ip = c["pins"]["Y"]["internal_power"]
    assert set(ip) == {"A", "B"}
    assert ip["A"]["rise_power"]["values"] == [[0.002, 0.004], [0.006, 0.008]]
    assert ip["A"]["fall_power"]["values"] == [[-0.001, -0.003], [-0.005, -0.007]]
    assert ip["A"]["fall_power"]["index_2"] == [0.001, 0.01]
    assert ip["B"]["rise_power"]["values"][1][0] == 0.016
    assert ip["B"]["fall_power"]["values"][0][1] == -0.013
    # the statetable (written over continuation lines) and the pins that carry its node
    assert c["statetable"] == {"inputs": ["A", "B"], "internal": ["Q"], "rows": [
        (("L", "L"), ("-",), ("L",)), (("L", "H"), ("-",), ("N",)),
        (("H", "L"), ("-",), ("N",)), (("H", "H"), ("-",), ("H",))]}
    assert c["pins"]["Y"]["state_function"] == "Q"
    assert (c["pins"]["Q"]["direction"], c["pins"]["Q"]["internal_node"]) == ("internal", "Q")
    assert liberty.required_missing(lib, "small") == []


@pytest.mark.parametrize("name", ["broken_brace.lib", "bad_number.lib", "bad_shape.lib",
                                  "no_cells.lib", "does_not_exist.lib"])
def test_parse_errors(name):
    with pytest.raises(liberty.LibertyError):
        liberty.parse_liberty(CASES / name)


SMALL_DAMAGE = [
    ("a statetable row missing its next state",
     lambda t: t.replace("H L : - : N", "H L : - :")),
    ("a statetable row with three inputs", lambda t: t.replace("L H : - : N", "L H L : - : N")),
    ("a statetable row with two current states", lambda t: t.replace("L H : - : N", "L H : - - : N")),
    ("a statetable row with an unknown symbol", lambda t: t.replace("H H : - : H", "H H : - : Z")),
    ("a statetable without its table", lambda t: re.sub(r'table : "[^"]*";', "", t)),
    ("a statetable with an empty table", lambda t: re.sub(r'table : "[^"]*";', 'table : "";', t)),
    ("a statetable without its internal node",
     lambda t: t.replace('statetable ("A B", "Q")', 'statetable ("A B")')),
    ("a statetable whose node is also an input",
     lambda t: t.replace('statetable ("A B", "Q")', 'statetable ("A B", "A")')),
    ("two statetables",
     lambda t: t.replace('        statetable ("A B", "Q") {',
                         '        statetable ("A B", "Q") { table : "L L : - : L"; }\n'
                         '        statetable ("A B", "Q") {')),
    ("an internal_power row one value short",
     lambda t: t.replace('"0.016, 0.018"', '"0.016"')),
    ("an internal_power entry that is not a number", lambda t: t.replace("-0.005,", "-0.0x5,")),
    ("an internal_power table of unknown kind", lambda t: t.replace("rise_power (\"p2x2\") {\n",
                                                                      "rise_powr (\"p2x2\") {\n")),
    ("an internal_power table twice",
     lambda t: t.replace('rise_power ("p2x2") { values', 'fall_power ("p2x2") { values')),
    ("an internal_power group without tables",
     lambda t: re.sub(r'(related_pin : "B";)\s*rise_power[^\n]*\n\s*fall_power[^\n]*\n', r"\1\n",
                      t)),
    ("two internal_power groups from A",
     lambda t: t.replace('internal_power () {\n                related_pin : "B";',
                         'internal_power () {\n                related_pin : "A";')),
]


@pytest.mark.parametrize("what,edit", SMALL_DAMAGE, ids=[w for w, _ in SMALL_DAMAGE])
def test_parse_garbled_statetable_or_power_fails(tmp_path, what, edit):
    bad = damaged(CASES / "small.lib", tmp_path / "bad.lib", what, edit)
    with pytest.raises(liberty.LibertyError):
        liberty.parse_liberty(bad)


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


def result_for(cell, scale: float = 1.0) -> dict:
    """A characterise()-shaped result of `cell` in SI units with the tables of its arcs by
    edge, every figure distinct: for input k (0, 1, ...) cell_rise = 1e-11 (k+1), cell_fall =
    2e-11 (k+1), rise_transition = 3e-12 (k+1), fall_transition = 4e-12 (k+1), energy_rise =
    1e-15, energy_fall = 2e-15, each times (1 + i + 10 j) at [i][j]; leakage 1e-10 (m+1) for
    the m-th stable state.  `cell`: a name or a Cell (a variant definition)."""
    cdef = CELL_DEFS[cell] if isinstance(cell, str) else cell
    cell = cdef.name
    sl = [1e-11, 5e-11, 2e-10]
    ld = [5e-16, 5e-15, 2e-14]

    def tab(base):
        return [[scale * base * (1 + i + 10 * j) for j in range(3)] for i in range(3)]
    arcs = logic.cell_arcs(cdef, SPEC)
    tabs: dict = {}
    for k, p in enumerate(cdef.inputs):
        for a in (a for a in arcs if a.pin == p):
            e, f = a.out_edge, 1 if a.out_edge == "rise" else 2
            tabs.setdefault(p, {}).update({f"cell_{e}": tab(f * 1e-11 * (k + 1)),
                                           f"{e}_transition": tab((2 + f) * 1e-12 * (k + 1)),
                                           f"energy_{e}": tab(f * 1e-15)})
    pins = {p: {"rise_capacitance": 2.1e-15 + k * 1e-16, "fall_capacitance": 1.9e-15 + k * 1e-16,
                "capacitance": 2.0e-15 + k * 1e-16} for k, p in enumerate(cdef.inputs)}
    dut = charlib.as_dut(cdef)
    states = {charlib.when_string(dut, s): 1e-10 * (m + 1)
              for m, s in enumerate(charlib.stable_states(dut))}
    return {"cell": cell, "corner": "tt", "netlist": str(cdef.schematic),
            "netlist_sha256": "0" * 64, "vdd": 1.8, "temp_c": 25, "output": "Y",
            "index_1_s": sl, "index_2_f": ld, "arc_list": [charlib.arc_record(a) for a in arcs],
            "arcs": tabs, "pins": pins,
            "leakage": {"states": states, "cell": sum(states.values()) / len(states)},
            "area_um2": 10.0096, "area_source": "width_nm argument: 3680 nm x 2720 nm"}


def _result(name=CELL, scale=1.0):
    return result_for(name, scale)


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
    # internal_power: supply energy minus 0.5 C V^2 at each load, in pJ (pF x V^2), output
    # rising in rise_power and falling in fall_power, [slew][load] as the delay tables
    vdd = SPEC["corners"]["tt"]["vdd"]
    for rel in ("A", "B"):
        ip = c["pins"]["Y"]["internal_power"][rel]
        for t, e in (("rise_power", "energy_rise"), ("fall_power", "energy_fall")):
            assert ip[t]["index_1"] == SPEC["liberty"]["index_1_slew_ns"]
            assert ip[t]["index_2"] == SPEC["liberty"]["index_2_load_pf"]
            for i in range(3):
                for j in range(3):
                    want = (r["arcs"][rel][e][i][j] - 0.5 * r["index_2_f"][j] * vdd ** 2) / 1e-12
                    assert ip[t]["values"][i][j] == pytest.approx(want, rel=1e-6), (rel, t, i, j)
    assert ip["fall_power"]["values"][2][1] == pytest.approx(
        (2e-15 * 13 - 0.5 * 5e-15 * vdd ** 2) * 1e12, rel=1e-6)
    # the statetable from next_state, its node on an internal pin, Y given by it
    node = liberty.STATE_NODE
    assert c["statetable"] == {"inputs": ["A", "B"], "internal": [node], "rows": [
        (("L", "L"), ("-",), ("L",)), (("L", "H"), ("-",), ("N",)),
        (("H", "L"), ("-",), ("N",)), (("H", "H"), ("-",), ("H",))]}
    assert c["pins"]["Y"]["state_function"] == node
    assert (c["pins"][node]["direction"], c["pins"][node]["internal_node"]) == ("internal", node)
    assert liberty.statetable_misses(c, cell_by_name(CELL, SPEC)) == []
    assert liberty.required_missing(lib, "written") == []


@pytest.mark.parametrize("table", ["cell_fall", "energy_rise", "energy_fall"])
def test_write_refuses_bad_shape(tmp_path, table):
    r = _result()
    r["arcs"]["B"][table] = r["arcs"]["B"][table][:2]
    with pytest.raises(liberty.LibertyError):
        liberty.write_liberty({CELL: r}, "tt", tmp_path / "x.lib", SPEC)


def test_write_refuses_a_result_at_another_supply(tmp_path):
    r = _result()
    r["vdd"] = SPEC["corners"]["ss"]["vdd"]
    with pytest.raises(liberty.LibertyError, match="characterised at"):
        liberty.write_liberty({CELL: r}, "tt", tmp_path / "x.lib", SPEC)


# --------------------------------------------------------------------------- statetable


C2S = cell_by_name(CELL, SPEC)


def _variant(next_state: str):
    """The c2s cell definition with another next_state (a cell that does not exist yet)."""
    return dataclasses.replace(C2S, next_state=next_state)


def c_element(a: int, b: int, y: int) -> int:
    return 1 if (a and b) else 0 if not (a or b) else y


def test_statetable_of_the_c_element():
    """Rows from next_state: both low -> L, both high -> H, unequal -> N (hold); the same as
    the C-element written out here, at every input row and held value."""
    rows = liberty.statetable_rows(C2S)
    assert rows == [(("L", "L"), ("-",), ("L",)), (("L", "H"), ("-",), ("N",)),
                    (("H", "L"), ("-",), ("N",)), (("H", "H"), ("-",), ("H",))]
    f = logic.next_state_fn(C2S)
    assert all(f((a, b), y) == c_element(a, b, y) for a in (0, 1) for b in (0, 1) for y in (0, 1))
    assert logic.holds_state(C2S)
    assert liberty.statetable_text(rows) == "L L : - : L, L H : - : N, H L : - : N, H H : - : H"


@pytest.mark.parametrize("next_state,rows,writable", [
    # asymmetric: B only helps Y rise
    ("(A & B) | (A & Y)", [(("L", "L"), ("-",), ("L",)), (("L", "H"), ("-",), ("L",)),
                           (("H", "L"), ("-",), ("N",)), (("H", "H"), ("-",), ("H",))], True),
    # a row where the next state inverts the held one needs a row per held value (this
    # function oscillates at A = 1, B = 0: it has no arcs, so the writer refuses it)
    ("(A & ~Y) | (~A & Y) | B", [(("L", "L"), ("-",), ("N",)), (("L", "H"), ("-",), ("H",)),
                                (("H", "L"), ("L",), ("H",)), (("H", "L"), ("H",), ("L",)),
                                (("H", "H"), ("-",), ("H",))], False),
])
def test_statetable_follows_other_next_states(tmp_path, next_state, rows, writable):
    cell = _variant(next_state)
    assert liberty.statetable_rows(cell) == rows
    if not writable:
        with pytest.raises(logic.LogicError, match="oscillates"):
            liberty.write_liberty({CELL: result_for(cell)}, "tt", tmp_path / "x.lib", SPEC,
                                  {CELL: cell})
        return
    p = liberty.write_liberty({CELL: result_for(cell)}, "tt", tmp_path / "x.lib", SPEC, {CELL: cell})
    c = liberty.parse_liberty(p)["cells"][CELL]
    assert c["statetable"]["rows"] == rows
    assert liberty.statetable_misses(c, cell) == []
    # and the C-element's definition does not accept that table
    assert liberty.statetable_misses(c, C2S) != []


def test_writer_refuses_a_cell_that_holds_no_state(tmp_path):
    cell = _variant("A & B")
    assert not logic.holds_state(cell)
    with pytest.raises(liberty.LibertyError, match="holds no state"):
        liberty.write_liberty({CELL: result_for(cell)}, "tt", tmp_path / "x.lib", SPEC, {CELL: cell})


def test_writer_refuses_a_state_node_named_like_a_port(tmp_path):
    cell = dataclasses.replace(C2S, ports=C2S.ports + [liberty.STATE_NODE])
    with pytest.raises(liberty.LibertyError, match="is a port"):
        liberty.write_liberty({CELL: _result()}, "tt", tmp_path / "x.lib", SPEC, {CELL: cell})


def _written(tmp_path) -> Path:
    return liberty.write_liberty({CELL: _result()}, "tt", tmp_path / "x.lib", SPEC)


@pytest.mark.parametrize("what,edit,expect", [
    ("statetable row H H flipped to L", lambda t: t.replace("H H : - : H", "H H : - : L"),
     "A=1 B=1 IQ=0: table gives 0, next_state gives 1"),
    ("statetable row L L flipped to H", lambda t: t.replace("L L : - : L", "L L : - : H"),
     "A=0 B=0 IQ=1: table gives 1, next_state gives 0"),
    ("statetable hold row made L", lambda t: t.replace("H L : - : N", "H L : - : L"),
     "A=1 B=0 IQ=1: table gives 0"),
    ("statetable row L H removed", lambda t: t.replace("L H : - : N, ", ""), "A=0 B=1 IQ=0: no row"),
    ("statetable inputs swapped", lambda t: t.replace('statetable ("A B"', 'statetable ("B A"'),
     "statetable inputs"),
    ("state_function removed", lambda t: t.replace('state_function : "IQ";', ""),
     "neither is the statetable node"),
    ("internal pin made an output", lambda t: t.replace('direction : "internal";',
                                                        'direction : "output";'),
     "no internal pin IQ"),
    ("a row that contradicts another", lambda t: t.replace("H H : - : H", "H H : - : H, H - : - : L"),
     "rows disagree"),
])
def test_statetable_against_next_state(tmp_path, what, edit, expect):
    assert liberty.STATE_NODE == "IQ"      # the edits name it
    bad = damaged(_written(tmp_path), tmp_path / "bad.lib", what, edit)
    miss = liberty.statetable_misses(liberty.parse_liberty(bad)["cells"][CELL], C2S)
    assert any(expect in m for m in miss), miss


def test_statetable_missing(tmp_path):
    bad = damaged(_written(tmp_path), tmp_path / "bad.lib", "statetable removed",
                  lambda t: remove_group(t, "statetable ("))
    lib = liberty.parse_liberty(bad)
    assert liberty.statetable_misses(lib["cells"][CELL], C2S) != []
    assert any("no statetable" in m for m in liberty.required_missing(lib, "damaged"))


# --------------------------------------------------------------------------- arcs by edge

# Every arc of each cell function, written out from issue 7 (pin, input edge, output edge,
# timing_type, timing_sense): the C2 forms have both edges of both inputs; the asymmetric
# c2bp's B acts on the rising edge only; the reset cell's RESET_B falling clears Y and
# RESET_B rising with A = B = 1 makes Y rise.
C2 = [("A", "rise", "rise", "combinational", "positive_unate"),
      ("A", "fall", "fall", "combinational", "positive_unate"),
      ("B", "rise", "rise", "combinational", "positive_unate"),
      ("B", "fall", "fall", "combinational", "positive_unate")]
ARCS_BY_FUNCTION = {
    "c2s": C2, "c2w": C2, "c2v": C2,
    "c2bp": C2[:2] + [("B", "rise", "rise", "combinational_rise", "positive_unate")],
    "c2r": C2 + [("RESET_B", "rise", "rise", "combinational_rise", "positive_unate"),
                 ("RESET_B", "fall", "fall", "clear", "positive_unate")],
}


@pytest.mark.parametrize("cell", CELLS)
def test_arcs_by_edge_of_every_cell(cell):
    got = [(a.pin, a.in_edge, a.out_edge, a.timing_type, a.timing_sense) for a in arcs_of(cell)]
    assert got == ARCS_BY_FUNCTION[CELL_DEFS[cell].function]


def test_arcs_from_other_functions():
    f_and = lambda ins, y: ins[0] & (ins[1] | y)               # noqa: E731 (c2bp)
    # without the reset name, a forcing input is a data input
    assert [a.timing_type for a in logic.arcs_from(["A", "B"], f_and)] == [
        "combinational", "combinational", "combinational_rise"]
    # A named as a clear: its fall is a clear arc, its rise combinational_rise
    assert [(a.pin, a.out_edge, a.timing_type) for a in logic.arcs_from(["A", "B"], f_and,
                                                                          clear=("A",))] == [
        ("A", "rise", "combinational_rise"), ("A", "fall", "clear"), ("B", "rise", "combinational_rise")]
    # a named clear that forces nothing, a preset that forces 0: errors
    with pytest.raises(logic.LogicError, match="forces"):
        logic.arcs_from(["A", "B"], f_and, clear=("B",))
    with pytest.raises(logic.LogicError, match="forces"):
        logic.arcs_from(["A", "B"], f_and, preset=("A",))
    # an active-low set: S_B low forces Y high (preset, negative edge in, rise out)
    f_set = lambda ins, y: (1 - ins[1]) | (ins[0] & y)           # noqa: E731
    arcs = logic.arcs_from(["A", "S_B"], f_set, preset=("S_B",))
    assert ("S_B", "fall", "rise", "preset", "negative_unate") in [
        (a.pin, a.in_edge, a.out_edge, a.timing_type, a.timing_sense) for a in arcs]
    # an inverting hold element: negative unate arcs
    f_neg = lambda ins, y: (1 - ins[0]) & ((1 - ins[1]) | y)     # noqa: E731
    assert {a.timing_sense for a in logic.arcs_from(["A", "B"], f_neg) if a.pin == "A"} == {
        "negative_unate"}
    # an output edge that both edges of one input cause is not unate
    f_xor = lambda ins, y: ins[0] ^ ins[1]                       # noqa: E731
    with pytest.raises(logic.LogicError, match="non-unate"):
        logic.arcs_from(["A", "B"], f_xor)


@pytest.mark.parametrize("cell", CELLS)
def test_write_every_cell_with_its_groups(tmp_path, cell):
    """Each cell written alone: a timing group per (pin, type, sense) holding the tables of
    its output edges only, internal_power per pin with its edges' tables only, the values in
    place; and the file passes its own structure check."""
    r = result_for(cell)
    p = liberty.write_liberty({cell: r}, "tt", tmp_path / "x.lib", SPEC)
    lib = liberty.parse_liberty(p)
    c = lib["cells"][cell]
    groups = liberty.timing_groups(arcs_of(cell))
    assert set(c["pins"]["Y"]["timing"]) == {g["key"] for g in groups}
    for g in groups:
        tg = c["pins"]["Y"]["timing"][g["key"]]
        assert (tg["related_pin"], tg["timing_type"], tg["timing_sense"]) == (
            g["pin"], g["timing_type"], g["timing_sense"])
        assert sorted(tg["tables"]) == sorted(g["tables"])
        for name in g["tables"]:
            assert tg["tables"][name]["values"][2][1] == pytest.approx(
                r["arcs"][g["pin"]][name][2][1] * 1e9)
    assert {p: sorted(d) for p, d in c["pins"]["Y"]["internal_power"].items()} == {
        p: sorted(v) for p, v in liberty.power_tables(arcs_of(cell)).items()}
    assert liberty.required_missing(lib, "written") == []
    assert liberty.liberty_arcs(c) == {(a.pin, a.out_edge, a.timing_type, a.timing_sense)
                                       for a in arcs_of(cell)}


def _written_cell(tmp_path, cell):
    p = liberty.write_liberty({cell: result_for(cell)}, "tt", tmp_path / "x.lib", SPEC)
    return liberty.parse_liberty(p)


def _damage_groups(lib, cell, how):
    y = lib["cells"][cell]["pins"]["Y"]
    g0 = liberty.timing_groups(arcs_of(cell))
    one = next(g for g in g0 if g["edges"] == ["rise"])      # a rise-only group, or ...
    both = next((g for g in g0 if len(g["edges"]) == 2), None)
    if how == "table for an edge without an arc":
        tg = y["timing"][one["key"]]
        tg["tables"]["cell_fall"] = copy.deepcopy(tg["tables"]["cell_rise"])
    elif how == "table of an arc removed":
        del y["timing"][both["key"]]["tables"]["fall_transition"]
    elif how == "timing sense flipped":
        y["timing"][both["key"]]["timing_sense"] = "negative_unate"
    elif how == "group under another type":
        y["timing"][one["pin"] + ":combinational_fall"] = y["timing"].pop(one["key"])
    elif how == "power table for an edge without an arc":
        ip = y["internal_power"][one["pin"]]
        ip["fall_power"] = copy.deepcopy(ip["rise_power"])
    elif how == "power table of an arc removed":
        del y["internal_power"][both["pin"]]["fall_power"]
    return lib


HOWS = ["table for an edge without an arc", "table of an arc removed", "timing sense flipped",
        "group under another type", "power table for an edge without an arc",
        "power table of an arc removed"]


# (c2r's RESET_B has a power table for both edges: no power table can be added there)
@pytest.mark.parametrize("cell,how", [(c, h) for c in ("dicelo_hd__c2bp_1", "dicelo_hd__c2r_1")
                                      for h in HOWS if (c, h) != ("dicelo_hd__c2r_1", HOWS[4])])
def test_structure_check_of_the_cells_with_one_edge_arcs(tmp_path, cell, how):
    """The cells whose pins have one-edge groups: a missing table of an edge with no arc is
    expected (the written file passes), a table for an edge with no arc is a miss, and so is
    a missing table, a flipped sense or a group of another type."""
    lib = _written_cell(tmp_path, cell)
    assert liberty.required_missing(lib, "written") == []
    miss = liberty.required_missing(_damage_groups(lib, cell, how), "damaged")
    assert miss and all(cell in m for m in miss), miss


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

TOL = SPEC["tolerances"]
CH = SPEC["charlib"]
# (factor, passes): at the relative limit on each side, and 10 % of the limit past it
def rel_cases(rel: float) -> list[tuple[float, bool]]:
    return [(1 - rel, True), (1 + rel, True), (1 - 1.1 * rel, False), (1 + 1.1 * rel, False)]


# (fraction of the absolute limit, passes): 2 % inside and 2 % past it on each side
ABS_CASES = [(0.98, True), (-0.98, True), (1.02, False), (-1.02, False)]


def test_committed_file_checks_against_itself():
    for corner in CORNERS:
        lib = liberty.parse_liberty(committed(corner))
        assert liberty.required_missing(lib, "committed") == []
        assert liberty.check_liberty(committed(corner), committed(corner), SPEC) == []
        assert sorted(lib["cells"]) == sorted(CELLS)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", CELLS)
def test_committed_file_is_complete(corner, cell):
    lib = liberty.parse_liberty(committed(corner))
    c = lib["cells"][cell]
    cdef = CELL_DEFS[cell]
    assert c["cell_footprint"] == f"dicelo_{cdef.function}"
    assert c["pins"]["Y"]["function"] is None
    assert len(c["leakage"]) == len(charlib.stable_states(charlib.as_dut(cdef)))
    # the mean as printed: equal to the printed states' mean within the print's rounding
    assert c["cell_leakage_power"] == pytest.approx(sum(c["leakage"].values()) / len(c["leakage"]),
                                                    rel=10 ** (1 - liberty.PRINT_DIGITS))
    rec = liberty.recorded_inputs(lib)[cell]
    assert c["area"] == pytest.approx(rec["width_nm"] * SPEC["template"]["row_height_nm"] / 1e6)
    # the arcs by edge of the cell's next_state, and the statetable gives it
    assert liberty.liberty_arcs(c) == {(a.pin, a.out_edge, a.timing_type, a.timing_sense)
                                       for a in arcs_of(cell)}
    assert liberty.statetable_misses(c, cdef) == []
    # the energy tables follow the kit's convention (supply energy - 0.5 C V^2 for both
    # edges): at the largest load a rise's entry is positive and above the fall's of the same
    # input (about C V^2 apart).  The fall's entry is not always negative there: the keeper
    # that an output fall of dicelo_hd__c2w_1 overwrites draws more than 0.5 C V^2 at the
    # slowest input (trial Liberty from its schematic, 2026-12-17)
    j = len(SPEC["liberty"]["index_2_load_pf"]) - 1
    for rel, ip in c["pins"]["Y"]["internal_power"].items():
        for i in range(len(SPEC["liberty"]["index_1_slew_ns"])):
            if "rise_power" in ip:
                assert ip["rise_power"]["values"][i][j] > 0, (rel, i)
                if "fall_power" in ip:
                    assert ip["fall_power"]["values"][i][j] < ip["rise_power"]["values"][i][j]


def _miss(tmp_path, corner, what, edit, cell=CELL):
    bad = damaged(committed(corner), tmp_path / "bad.lib", what, edit, cell=cell)
    return liberty.check_liberty(bad, committed(corner), SPEC)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", CELLS)
def test_one_delay_halved_fails(tmp_path, corner, cell):
    pin = pin_with(cell, "cell_fall", last=True)
    miss = _miss(tmp_path, corner, f"{pin}->Y cell_fall[1][1] halved",
                 lambda t: set_entry(t, pin, "cell_fall", 1, 1, lambda x: x / 2), cell)
    # the check names the group by its key: the pin, with ':<timing_type>' unless combinational
    assert len(miss) == 1 and miss[0].startswith(f"{cell} {pin}") and "->Y cell_fall[1][1]" in miss[0]


def _largest(text, rel, table):
    """(|entry|, i, j) of the entry of largest magnitude."""
    v = table_values(text, rel, table)
    return max(((abs(v[i][j]), i, j) for i in range(len(v)) for j in range(len(v[0]))))


def _cell_text(corner, cell):
    text = committed(corner).read_text()
    a, e = cell_span(text, cell)
    return text[a:e]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("table", liberty.TABLES)
@pytest.mark.parametrize("case", range(4))
def test_time_relative_tolerance(tmp_path, corner, cell, table, case):
    """The relative limit on the largest entry of each table (where it is above the absolute
    one): one entry changed, every other figure equal; exactly that entry fails."""
    factor, ok = rel_cases(TOL["liberty_rel"])[case]
    pin = pin_with(cell, table)
    x, i, j = _largest(_cell_text(corner, cell), pin, table)
    assert x * TOL["liberty_rel"] > TOL["liberty_abs_ns"]
    miss = _miss(tmp_path, corner, f"{pin}->Y {table}[{i}][{j}] x {factor}",
                 lambda t: set_entry(t, pin, table, i, j, lambda v: v * factor), cell)
    assert (miss == []) if ok else (len(miss) == 1 and f"{table}[{i}][{j}]" in miss[0])


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("frac,ok", ABS_CASES)
def test_time_absolute_tolerance(tmp_path, corner, cell, frac, ok):
    """The absolute limit where the relative one is below it.  The committed tables have no
    entry that small, so both sides get one: a copy with <pin>->Y fall_transition[0][0] set
    to half the absolute limit over the relative one is the reference, and the same copy
    moved by frac x the absolute limit is checked against it."""
    lim = TOL["liberty_abs_ns"]
    small = 0.5 * lim / TOL["liberty_rel"]
    pin = pin_with(cell, "fall_transition", last=True)
    ref = damaged(committed(corner), tmp_path / "ref.lib",
                  f"{pin}->Y fall_transition[0][0] set to {small} ns",
                  lambda t: set_entry(t, pin, "fall_transition", 0, 0, lambda y: small), cell)
    bad = damaged(ref, tmp_path / "bad.lib", f"{pin}->Y fall_transition[0][0] {frac:+} x {lim} ns",
                  lambda t: set_entry(t, pin, "fall_transition", 0, 0, lambda y: y + frac * lim),
                  cell)
    miss = liberty.check_liberty(bad, ref, SPEC)
    assert (miss == []) if ok else (len(miss) == 1 and "fall_transition" in miss[0])


def _power_cases():
    return [(c, p, t) for c in CELLS for p in CELL_DEFS[c].inputs for t in liberty.POWER_TABLES
            if t in liberty.power_tables(arcs_of(c)).get(p, [])]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell,rel,table", _power_cases())
@pytest.mark.parametrize("case", range(4))
def test_energy_relative_tolerance(tmp_path, corner, cell, rel, table, case):
    """[charlib] liberty_energy_rel on the internal_power entry of largest magnitude of each
    table (fall entries there are negative: the limit is on |entry|)."""
    factor, ok = rel_cases(CH["liberty_energy_rel"])[case]
    x, i, j = _largest(_cell_text(corner, cell), rel, table)
    assert x * CH["liberty_energy_rel"] > CH["liberty_energy_abs_fj"] * 1e-3    # pJ
    miss = _miss(tmp_path, corner, f"{rel}->Y {table}[{i}][{j}] x {factor}",
                 lambda t: set_entry(t, rel, table, i, j, lambda v: v * factor), cell)
    assert (miss == []) if ok else (len(miss) == 1 and f"{rel}->Y {table}[{i}][{j}]" in miss[0])


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("table", liberty.POWER_TABLES)
@pytest.mark.parametrize("frac,ok", ABS_CASES)
def test_energy_absolute_tolerance(tmp_path, corner, cell, table, frac, ok):
    """[charlib] liberty_energy_abs_fj near zero (internal energies pass through zero): the
    reference copy has A->Y <table>[0][0] set to half the absolute limit over the relative
    one, the checked copy moves it by frac x the absolute limit."""
    lim = CH["liberty_energy_abs_fj"] * 1e-3                  # pJ, the file's energy unit
    small = 0.5 * lim / CH["liberty_energy_rel"]
    pin = pin_with(cell, table)
    ref = damaged(committed(corner), tmp_path / "ref.lib", f"{pin}->Y {table}[0][0] set to {small} pJ",
                  lambda t: set_entry(t, pin, table, 0, 0, lambda y: small), cell)
    bad = damaged(ref, tmp_path / "bad.lib", f"{pin}->Y {table}[0][0] {frac:+} x {lim} pJ",
                  lambda t: set_entry(t, pin, table, 0, 0, lambda y: y + frac * lim), cell)
    miss = liberty.check_liberty(bad, ref, SPEC)
    assert (miss == []) if ok else (len(miss) == 1 and f"{table}[0][0]" in miss[0])


def test_energy_unit_is_cap_unit_times_voltage_unit_squared():
    u = liberty.units(SPEC)
    assert u["energy"] == pytest.approx(SPEC["liberty"]["cap_unit_pf"] * 1e-12 * u["voltage"] ** 2)
    assert liberty.tolerances(SPEC)["energy"] == pytest.approx(
        (CH["liberty_energy_rel"], CH["liberty_energy_abs_fj"] * 1e-15 / u["energy"]))


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("case", range(4))
def test_table_index_tolerance(tmp_path, corner, cell, case):
    """[liberty] index_match_rel: a table's index point moved by the limit passes, 10 %
    past it fails (committed against regenerated)."""
    factor, ok = rel_cases(SPEC["liberty"]["index_match_rel"])[case]
    pin = pin_with(cell, "rise_power", last=True)

    def edit(text):
        k = text.index("index_2 (", text.index("rise_power (", text.index(f'related_pin : "{pin}";',
                                                                         text.index("internal_power ("))))
        e = text.index(")", k)
        pts = [float(x) for x in text[k + len('index_2 ("'):e - 1].split(",")]
        new = f'index_2 ("{", ".join(repr(x) for x in pts[:-1] + [pts[-1] * factor])}")'
        return text[:k] + new + text[e + 1:]
    bad = damaged(committed(corner), tmp_path / "bad.lib",
                  f"{pin}->Y rise_power index_2 last x {factor}", edit, cell)
    miss = liberty.check_liberty(bad, committed(corner), SPEC)
    assert (miss == []) if ok else (len(miss) == 1 and "rise_power index_2" in miss[0])


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("attr", ["capacitance", "rise_capacitance", "fall_capacitance"])
@pytest.mark.parametrize("case", range(4))
def test_capacitance_relative_tolerance(tmp_path, corner, cell, attr, case):
    factor, ok = rel_cases(CH["liberty_cap_rel"])[case]
    pin = CELL_DEFS[cell].inputs[-1]
    miss = _miss(tmp_path, corner, f"{pin} {attr} x {factor}",
                 lambda t: set_pin_attr(t, pin, attr, lambda v: v * factor), cell)
    assert (miss == []) if ok else (len(miss) == 1 and f"/{pin} {attr}" in miss[0])


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("case", range(4))
def test_leakage_relative_tolerance(tmp_path, corner, cell, case):
    factor, ok = rel_cases(CH["liberty_leakage_rel"])[case]
    dut = charlib.as_dut(CELL_DEFS[cell])
    w = charlib.when_string(dut, charlib.stable_states(dut)[-2])
    miss = _miss(tmp_path, corner, f"leakage {w} x {factor}",
                 lambda t: set_leakage(t, w, lambda v: v * factor), cell)
    assert (miss == []) if ok else (len(miss) == 1 and w in miss[0])
    miss = _miss(tmp_path, corner, f"cell_leakage_power x {factor}",
                 lambda t: set_cell_attr(t, "cell_leakage_power", lambda v: v * factor), cell)
    assert (miss == []) if ok else (len(miss) == 1 and "cell_leakage_power" in miss[0])


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("kind,key,lim,rel", [
    ("cap", "capacitance", CH["liberty_cap_abs_pf"], CH["liberty_cap_rel"]),
    ("leakage", None, CH["liberty_leakage_abs_nw"], CH["liberty_leakage_rel"]),
    ("area", None, CH["liberty_area_abs_um2"], None)])
@pytest.mark.parametrize("frac,ok", ABS_CASES)
def test_absolute_tolerances(cell, kind, key, lim, rel, frac, ok):
    """Absolute limits on values small enough that the relative limit is below them (the
    committed figures are larger, so these run on parsed copies with a small value set:
    half the absolute limit over the relative one; the area has only an absolute limit,
    so any value does)."""
    small = 0.5 * lim / rel if rel is not None else SPEC["template"]["row_height_nm"] / 1000
    ref = liberty.parse_liberty(committed("tt"))
    c = ref["cells"][cell]
    state = next(iter(c["leakage"]))
    if kind == "cap":
        c["pins"]["A"][key] = small
    elif kind == "leakage":
        c["leakage"][state] = small
    else:
        c["area"] = small
    got = copy.deepcopy(ref)
    g = got["cells"][cell]
    if kind == "cap":
        g["pins"]["A"][key] += frac * lim
    elif kind == "leakage":
        g["leakage"][state] += frac * lim
    else:
        g["area"] += frac * lim
    miss = liberty.check_liberty(got, ref, SPEC)
    assert (miss == []) if ok else len(miss) == 1


# (what, edit, scoped to the cell): each edit plants one fault in a copy of the committed file
DAMAGE = [
    ("B->Y rise_transition removed", lambda t: remove_table(t, "B", "rise_transition"), True),
    ("A->Y cell_fall removed", lambda t: remove_table(t, "A", "cell_fall"), True),
    ("pin B removed", lambda t: remove_group(t, 'pin ("B") {'), True),
    ("a leakage state removed", lambda t: remove_group(t, "leakage_power () {"), True),
    ("cell_rise and cell_fall swapped", lambda t: swap_names(t, "cell_rise", "cell_fall"), True),
    ("rise and fall transition swapped",
     lambda t: swap_names(t, "rise_transition", "fall_transition"), True),
    ("rise and fall capacitance swapped",
     lambda t: swap_names(t, "rise_capacitance", "fall_capacitance"), True),
    ("the second half of the file cut off", lambda t: t[:len(t) // 2], False),
    ("the file emptied", lambda t: "", False),
    ("timing sense made negative", lambda t: t.replace('"positive_unate"', '"negative_unate"', 1),
     True),
    ("timing type of A's group made combinational_rise",
     lambda t: t.replace('related_pin : "A";\n                timing_sense : "positive_unate";\n'
                         '                timing_type : "combinational";',
                         'related_pin : "A";\n                timing_sense : "positive_unate";\n'
                         '                timing_type : "combinational_rise";', 1), True),
    ("a kit footprint", lambda t: re.sub(r'cell_footprint : "[^"]*"',
                                         'cell_footprint : "sky130_fd_sc_hd__maj3"', t), True),
    ("the internal_power group from A removed", lambda t: remove_group(t, "internal_power () {"),
     True),
    ("B->Y rise_power removed", lambda t: remove_table(t, "B", "rise_power"), True),
    ("A->Y fall_power removed", lambda t: remove_table(t, "A", "fall_power"), True),
    ("rise_power and fall_power swapped", lambda t: swap_names(t, "rise_power", "fall_power"), True),
    ("the statetable removed", lambda t: remove_group(t, "statetable ("), True),
    ("the statetable garbled (a row without its next state)",
     lambda t: t.replace("H H : - : H", "H H : -"), True),
    ("a statetable row flipped", lambda t: t.replace("L L : - : L", "L L : - : H"), True),
    ("the internal pin removed", lambda t: remove_group(t, f'pin ("{liberty.STATE_NODE}") {{'),
     True),
    ("the output's state_function removed",
     lambda t: re.sub(r'\n\s*state_function : "[^"]*";', "", t), True),
]


# (cell, damage, corner) that no check can catch on the committed Liberty: the value planted
# differs from the true one by less than the limits.  Each stays as an expected failure
# (strict: catching it fails the test, so the entry must go) in the tests that plant it, and is
# a row of the unmet list.  Empty on the committed Liberty of the views run of 2026-12-18
# 05:14 UTC on commit 7f2adbb: the planted rise and fall capacitance swap of
# dicelo_hd__c2bp_1 and the least of dicelo_hd__c2w_1's B falling charges, uncaught on the
# earlier layouts, are caught on these (both tests passed in the run of 2026-12-18 05:34 UTC).
UNCAUGHT_PLANTS: set[tuple[str, str, str]] = set()


def uncaught_param(cell: str, what: str, corner: str, *rest):
    """The test parameters, marked as an expected failure when listed above (tests/_listed.py:
    it stands for the plant going uncaught alone)."""
    if (cell, what, corner) in UNCAUGHT_PLANTS:
        return pytest.param(cell, what, corner, *rest, marks=listed(
            "listed miss on the unmet list: the planted value differs from the true one by "
            "less than the limit"))
    return pytest.param(cell, what, corner, *rest)


@pytest.mark.parametrize("cell,what,corner,edit,scoped",
                         [uncaught_param(c, w, k, e, s) for w, e, s in DAMAGE for c in CELLS
                          for k in CORNERS])
def test_damaged_copy_fails(tmp_path, corner, cell, what, edit, scoped):
    miss = _miss(tmp_path, corner, what, edit, cell if scoped else None)
    if (cell, what, corner) in UNCAUGHT_PLANTS and not miss:
        expect_listed([], f"{what} in {cell} at {corner} uncaught")
    assert miss != []


def test_each_uncaught_plant_is_on_the_unmet_list():
    """Each (cell, damage, corner) of UNCAUGHT_PLANTS is named by a row of the unmet list:
    '<damage> (<corners>) in a copy of the Liberty of <cell>'."""
    from dicelo.unmet import NOT_BUILT
    for cell, what, corner in UNCAUGHT_PLANTS:
        rows = [w for _, w, _ in NOT_BUILT if w.startswith(f"{what} (") and w.endswith(cell)]
        assert any(corner in r.split("(")[1].split(")")[0].split(", ") for r in rows), (cell, what)


@pytest.mark.parametrize("cell", CELLS)
def test_characterised_from_another_netlist_fails(tmp_path, cell):
    """The library comment records each cell's netlist: another netlist for one cell fails."""
    for corner in CORNERS:
        miss = _miss(tmp_path, corner, "characterised from another netlist",
                     lambda t: t.replace(f"/{cell}.spice sha256", "/other.spice sha256"), None)
        assert any(cell in m and "characterised from" in m for m in miss), miss


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", CELLS)
def test_flipped_statetable_row_fails_against_next_state(tmp_path, corner, cell):
    """The same flipped row in both files (so they are equal) still fails: the statetable
    must give the cell definition's next_state."""
    bad = damaged(committed(corner), tmp_path / "bad.lib", "statetable row H H flipped to L",
                  lambda t: t.replace("H H : - : H", "H H : - : L"), cell)
    miss = liberty.check_liberty(bad, bad, SPEC)
    assert any(f"{cell} statetable at A=1 B=1" in m and "next_state gives 1" in m for m in miss), miss


def test_missing_files_fail(tmp_path):
    assert liberty.check_liberty(tmp_path / "none.lib", committed("tt"), SPEC) != []
    assert liberty.check_liberty(committed("tt"), tmp_path / "none.lib", SPEC) != []
    assert liberty.check_liberty(committed("tt"), committed("ss"), SPEC) != []


# --------------------------------------------------------------------------- the tools read it


STRICT = [r"^Error", r"^\[ERROR", r"^Warning", r"^\[WARNING"]
STA_DIGITS = 8          # report_power digits; the comparison allows one unit in the last


def _top_v(run_dir: Path) -> Path:
    p = run_dir / "top.v"
    p.write_text(f"module top(a, b, y);\n  input a, b;\n  output y;\n"
                 f"  {CELL} u1 (.A(a), .B(b), .Y(y));\nendmodule\n")
    return p


def sta_arcs_expected(cell: str) -> set[tuple[str, str, str]]:
    """(pin, role, 'in -> out' edges) that OpenSTA's report_lib_cell lists for the cell's arcs:
    'combinational' for combinational and combinational_rise / _fall groups, 'Reg Set/Clr'
    for clear and preset, '^' rise and 'v' fall (OpenSTA 3.1.0 on a file from this writer)."""
    sym = {"rise": "^", "fall": "v"}
    return {(a.pin, "Reg Set/Clr" if a.timing_type in ("clear", "preset") else "combinational",
             f"{sym[a.in_edge]} -> {sym[a.out_edge]}") for a in arcs_of(cell)}


def sta_arcs_listed(log: str, cell: str) -> set[tuple[str, str, str]]:
    """The (pin, role, edges) report_lib_cell lists under 'Timing arcs' of `cell`."""
    i = log.index(f"Cell {cell}\n")
    j = log.find("\nCell ", i + 1)
    block = log[i:j if j >= 0 else len(log)]
    out, pin, role = set(), None, None
    for ln in block.splitlines():
        m = re.fullmatch(r" (\S+) -> (\S+)", ln)
        if m:
            pin, role = m.group(1), None
            continue
        m = re.fullmatch(r"  ([\^v]) -> ([\^v])", ln)
        if m and pin and role:
            out.add((pin, role, f"{m.group(1)} -> {m.group(2)}"))
            continue
        if ln.startswith("  ") and pin:
            role = ln.strip()
    return out


def opensta_lib_cell(lib_path: Path, run_dir: Path, cells: list[str] | None = None) -> list[str]:
    """OpenSTA reads the file without a warning; for each cell report_lib_cell lists its
    inputs and Y as output, the statetable's node as an internal pin, and exactly the cell's
    arcs by edge (sta_arcs_expected).  Returns the problems (empty: all seen)."""
    cells = cells or CELLS
    run_dir.mkdir(parents=True, exist_ok=True)
    lines = [f"read_liberty {lib_path}"]
    for c in cells:
        lines += [f"report_lib_cell [get_lib_cells */{c}]",
                  f"foreach p [get_lib_pins */{c}/*] {{ puts \"libpin {c} [get_name $p] "
                  f"[get_property $p direction]\" }}"]
    (run_dir / "t.tcl").write_text("\n".join(lines + [""]))
    try:
        log = run("sta_lib", ["sta", "-no_init", "-no_splash", "-exit", "t.tcl"], run_dir,
                  kind="sta", fatal=STRICT, timeout=120)
    except Exception as e:          # ToolError: a failed run is a problem, not a pass
        return [f"sta failed: {e}"]
    problems = []
    for c in cells:
        want = {p: "input" for p in CELL_DEFS[c].inputs} | {"Y": "output",
                                                             liberty.STATE_NODE: "internal"}
        got = dict(re.findall(rf"^libpin {re.escape(c)} (\S+) (\S+)$", log, flags=re.M))
        if got != want:
            problems.append(f"{c}: pins {got}, expected {want}")
        if f"Cell {c}\n" not in log:
            problems.append(f"{c}: not reported")
            continue
        listed, expect = sta_arcs_listed(log, c), sta_arcs_expected(c)
        if listed != expect:
            problems.append(f"{c}: arcs {sorted(listed)}, expected {sorted(expect)}")
    if not re.search(rf"^\s*{liberty.STATE_NODE} internal\s*$", log, flags=re.M):
        problems.append("report_lib_cell has no internal pin line")
    return problems


def test_opensta_and_yosys_read_a_file_of_every_cell(tmp_path):
    """A file the writer makes of every cell (figures from result_for): OpenSTA lists each
    cell's arcs by edge (a rise-only group as one ^ -> ^ arc, the clear group as Reg
    Set/Clr v -> v) and Yosys imports each cell with its ports."""
    p = liberty.write_liberty({c: result_for(c) for c in CELLS}, "tt", tmp_path / "all.lib", SPEC)
    assert opensta_lib_cell(p, tmp_path / "sta") == []
    for c in CELLS:
        assert yosys_imports(p, tmp_path / f"yosys_{c}", c, len(CELLS)) == []


@pytest.mark.parametrize("what,edit", [
    ("c2bp's B timing group related to A",
     lambda t: in_cell(t, "dicelo_hd__c2bp_1", lambda x: x.replace(
         'related_pin : "B";\n                timing_sense', 'related_pin : "A";\n                timing_sense', 1))),
    ("c2r's clear group made combinational",
     lambda t: in_cell(t, "dicelo_hd__c2r_1", lambda x: x.replace('"clear"', '"combinational_fall"'))),
])
def test_opensta_arc_list_differs_on_a_wrong_group(tmp_path, what, edit):
    """The arc comparison above is not blind: a copy whose one group type changed lists other
    arcs (the statetable and tables left as they were)."""
    p = liberty.write_liberty({c: result_for(c) for c in CELLS}, "tt", tmp_path / "all.lib", SPEC)
    bad = damaged(p, tmp_path / "bad.lib", what, edit)
    probs = opensta_lib_cell(bad, tmp_path / "sta")
    assert probs and all("arcs" in x for x in probs), probs


@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_reads_committed(tmp_path, corner):
    """OpenSTA reads the file without a warning, shows each cell's internal state pin and its
    arcs by edge, and times c2s's A->Y fall at the table's middle point."""
    assert opensta_lib_cell(committed(corner), tmp_path / "lib_cell") == []
    lib = liberty.parse_liberty(committed(corner))
    libname = lib["library"]
    slew, load = SPEC["liberty"]["index_1_slew_ns"][1], SPEC["liberty"]["index_2_load_pf"][1]
    _top_v(tmp_path)
    digits = 6
    (tmp_path / "t.tcl").write_text("\n".join([
        f"read_liberty {committed(corner)}",
        f"report_lib_cell {libname}/{CELL}",
        f"read_verilog {tmp_path / 'top.v'}", "link_design top",
        "create_clock -name vclk -period 10",
        "set_input_delay 0 -clock vclk [get_ports {a b}]",
        "set_output_delay 0 -clock vclk [get_ports y]",
        f"set_input_transition {slew} [get_ports {{a b}}]",
        f"set_load {load} [get_ports y]",
        f"report_checks -from a -fall_to y -format end -digits {digits}",
        f"report_checks -from a -fall_to y -digits {digits}", ""]))
    log = run("sta", ["sta", "-no_init", "-no_splash", "-exit", "t.tcl"], tmp_path, kind="sta",
              fatal=STRICT, timeout=120)
    assert re.search(r"A -> Y\s+combinational", log) and re.search(r"B -> Y\s+combinational", log)
    want = lib["cells"][CELL]["pins"]["Y"]["timing"]["A"]["tables"]["cell_fall"]["values"][1][1]
    m = re.search(r"([0-9.]+)\s+([0-9.]+) v u1/Y", log)
    assert m and float(m.group(1)) == pytest.approx(want, abs=2 * 10 ** -digits)


@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_internal_power_in_pj(tmp_path, corner):
    """OpenSTA reads the internal_power tables in pJ (capacitive_load_unit x voltage_unit^2):
    with every input and Y toggling `act` times per clock period, the cell's internal power
    is the transition rate times the mean, over A and B, of the mean of the rise_power and
    fall_power entries at the middle slew and load (both index points, no interpolation)."""
    lib = liberty.parse_liberty(committed(corner))
    ip = lib["cells"][CELL]["pins"]["Y"]["internal_power"]
    slew, load = SPEC["liberty"]["index_1_slew_ns"][1], SPEC["liberty"]["index_2_load_pf"][1]
    period_ns, act = 10.0, 0.1
    _top_v(tmp_path)
    (tmp_path / "p.tcl").write_text("\n".join([
        f"read_liberty {committed(corner)}",
        f"read_verilog {tmp_path / 'top.v'}", "link_design top",
        f"create_clock -name vclk -period {period_ns}",
        "set_input_delay 0 -clock vclk [get_ports {a b}]",
        "set_output_delay 0 -clock vclk [get_ports y]",
        f"set_input_transition {slew} [get_ports {{a b}}]",
        f"set_load {load} [get_ports y]",
        f"set_power_activity -input -activity {act}",
        f"set_power_activity -pins [get_pins u1/Y] -activity {act}",
        f"report_power -instances [get_cells u1] -digits {STA_DIGITS}", ""]))
    log = run("sta_power", ["sta", "-no_init", "-no_splash", "-exit", "p.tcl"], tmp_path,
              kind="sta", fatal=STRICT, timeout=120)
    m = re.search(r"^\s*([-0-9.e+]+)\s+([-0-9.e+]+)\s+([-0-9.e+]+)\s+([-0-9.e+]+)\s+u1\s*$", log,
                  flags=re.M)
    assert m, log
    rate = act / (period_ns * 1e-9)                               # transitions per second
    per_pin = [(ip[p]["rise_power"]["values"][1][1] + ip[p]["fall_power"]["values"][1][1]) / 2
               for p in ("A", "B")]
    want = rate * sum(per_pin) / len(per_pin) * 1e-12             # pJ -> J
    assert float(m.group(1)) == pytest.approx(want, rel=10 ** (1 - STA_DIGITS))
    vdd = SPEC["corners"][corner]["vdd"]
    assert float(m.group(2)) == pytest.approx(rate * 0.5 * load * 1e-12 * vdd ** 2,
                                              rel=10 ** (1 - STA_DIGITS))


STA_DAMAGE = [
    ("the second half of the file cut off", lambda t: t[:len(t) // 2]),
    ("a statetable row without its next state",
     lambda t: in_cell(t, CELL, lambda x: x.replace("H H : - : H", "H H : -"))),
    ("a rise_power row one value short",
     lambda t: in_cell(t, CELL, lambda x: re.sub(
         r'(rise_power \([^)]*\) \{\s*index_1 \([^)]*\);\s*index_2 \([^)]*\);'
         r'\s*values \(")([^,"]*), ', r"\1", x, count=1))),
    ("the internal pin removed",
     lambda t: in_cell(t, CELL, lambda x: remove_group(x, f'pin ("{liberty.STATE_NODE}") {{'))),
    ("the B -> Y timing group removed",
     lambda t: in_cell(t, CELL, lambda x: x[:x.index("timing () {", x.index('related_pin : "A";'))]
                       + remove_group(x[x.index("timing () {", x.index('related_pin : "A";')):],
                                      "timing () {"))),
]


@pytest.mark.parametrize("what,edit", STA_DAMAGE, ids=[w for w, _ in STA_DAMAGE])
def test_opensta_garbled_copy_fails(tmp_path, what, edit):
    bad = damaged(committed("tt"), tmp_path / "bad.lib", what, edit)
    assert opensta_lib_cell(bad, tmp_path / "run") != []


def yosys_imports(lib_path: Path, run_dir: Path, cell: str = CELL,
                  n_cells: int | None = None) -> list[str]:
    """Yosys `read_liberty -lib` imports the file's `n_cells` cells (default: every cell of the
    library), `cell` with its ports (its inputs and Y), and prints no warning.  Returns the
    problems (empty: imported)."""
    n_cells = len(CELLS) if n_cells is None else n_cells
    try:
        log = run("yosys", ["yosys", "-p", f"read_liberty -lib {lib_path}; "
                                           f"select -list ={cell} ={cell}/*"],
                  run_dir, kind="yosys", fatal=[r"ERROR", r"^Warning"], timeout=120)
    except Exception as e:          # ToolError: a failed run is a problem, not a pass
        return [f"yosys failed: {e}"]
    problems = []
    if not re.search(rf"^Imported {n_cells} cell types from liberty file\.$", log, flags=re.M):
        problems.append(f"yosys did not import {n_cells} cells")
    listed = set(re.findall(rf"^({re.escape(cell)}(?:/\S+)?)$", log, flags=re.M))
    want = {cell} | {f"{cell}/{p}" for p in list(CELL_DEFS[cell].inputs) + ["Y"]}
    if listed != want:
        problems.append(f"yosys lists {sorted(listed)}, expected {sorted(want)}")
    return problems


@pytest.mark.parametrize("corner", CORNERS)
def test_yosys_imports_committed(tmp_path, corner):
    for c in CELLS:
        assert yosys_imports(committed(corner), tmp_path / c, c) == []


YOSYS_DAMAGE = [
    ("the second half of the file cut off", lambda t: t[:len(t) // 2]),
    ("a closing brace removed", lambda t: t[:t.rindex("}")] + t[t.rindex("}") + 1:]),
    ("the cell renamed", lambda t: t.replace(f'cell ("{CELL}")', f'cell ("{CELL}x")')),
    ("pin B removed", lambda t: in_cell(t, CELL, lambda x: remove_group(x, 'pin ("B") {'))),
]


@pytest.mark.parametrize("what,edit", YOSYS_DAMAGE, ids=[w for w, _ in YOSYS_DAMAGE])
def test_yosys_garbled_copy_fails(tmp_path, what, edit):
    bad = damaged(committed("tt"), tmp_path / "bad.lib", what, edit)
    assert yosys_imports(bad, tmp_path / "run") != []


@pytest.mark.parametrize("corner", CORNERS)
def test_openroad_reads_committed(tmp_path, corner):
    (tmp_path / "t.tcl").write_text(f"read_liberty {committed(corner)}\nexit\n")
    run("openroad", ["openroad", "-no_init", "-no_splash", "-exit", "t.tcl"], tmp_path,
        kind="openroad", fatal=STRICT, timeout=120)


# --------------------------------------------------------------------------- the gate


def test_gate_that_cannot_run_is_a_miss(tmp_path):
    miss = liberty_step.gate("tt", SPEC, netlist=str(tmp_path / "none.spice"), run_root=tmp_path)
    assert len(miss) == 1 and "not regenerated" in miss[0]


def test_area_without_lef_or_width_is_an_error(tmp_path):
    """No LEF where it is looked for and no width given: the area cannot be written."""
    cell = cell_by_name(CELL, SPEC)
    with pytest.raises(liberty.LibertyError, match="no width_nm"):
        liberty.cell_area_um2(cell, SPEC, lef=tmp_path / "missing.lef")


@pytest.mark.parametrize("corner", CORNERS)
def test_gate_regenerates_the_committed_file(tmp_path, corner):
    """Regenerate from the inputs the committed file records and compare: must pass.  Each
    cell's characterisation is the build's Liberty-step run when its key (netlist, spec,
    code) matches, else run here (dicelo.char.charlib.characterise_cached)."""
    lib = committed(corner)
    recs = liberty.recorded_inputs(lib)
    assert sorted(recs) == sorted(CELLS)
    results = {}
    for name in CELLS:
        rec = recs[name]
        r = dict(charlib.characterise_cached(
            name, ROOT / rec["netlist"], corner, paths.BUILD / "test_cache" / name / corner, SPEC,
            jobs=2, reuse=[paths.BUILD / "liberty" / corner / "runs" / name / corner]))
        width = rec["width_nm"] if rec["area_from"] == "width_nm argument" else None
        r["area_um2"], r["area_source"] = liberty.cell_area_um2(CELL_DEFS[name], SPEC, None, width)
        results[name] = r
    out = liberty.write_liberty(results, corner, tmp_path / lib.name, SPEC)
    assert liberty.check_liberty(lib, out, SPEC) == []
