"""The cell's Verilog model (dicelo/char/verilog_model.py, cells/c2s/dicelo_hd__c2s_1.v).

Delay tests use tests/cases/funcsim/arcs_tt.lib, a made-up Liberty fragment whose entry
at the nominal slew and load is 0.1ab ns (a = 1 for A, 2 for B; b = 1 rise, 2 fall); damaged
copies of it are made by transforms in this file."""
from __future__ import annotations

import copy
import dataclasses
import re
from pathlib import Path

import pytest

from dicelo import ROOT
from dicelo.signoff import funcsim
from dicelo.char import verilog_model as vm
from dicelo.spec import all_cells, load_cell, load_spec
from dicelo.tools import ToolError, run

CASES = ROOT / "tests" / "cases" / "funcsim"
ARCS = CASES / "arcs_tt.lib"
SPEC = load_spec()
CELL = load_cell("c2s", 1, SPEC)
ARCS_DELAYS = {"A": (0.111, 0.112), "B": (0.121, 0.122)}


def c_element(a: int, b: int, y: int) -> int:
    return 1 if (a and b) else 0 if not (a or b) else y


# --------------------------------------------------------------------------------------------
# The committed model

CELLS = {c.name: c for c in all_cells(SPEC)}


@pytest.mark.parametrize("cell", list(CELLS))
def test_committed_model_matches_regenerated(cell):
    vm.check_model(CELLS[cell], SPEC)


@pytest.mark.parametrize("cell", list(CELLS))
@pytest.mark.parametrize("power_pins", [False, True])
def test_committed_model_follows_next_state_in_icarus(tmp_path, cell, power_pins):
    c = CELLS[cell]
    stim = funcsim.build_stimulus(c, SPEC)
    got = funcsim.run_verilog(vm.model_path(c), c, stim, tmp_path, SPEC, power_pins)
    assert got["y"] == [s.expected for s in stim.steps]


def test_check_model_names_a_changed_line(tmp_path):
    committed = vm.write_model(CELL, SPEC, ARCS, tmp_path / "m.v")
    vm.check_model(CELL, SPEC, ARCS, committed)
    text = committed.read_text()
    assert text.count("(0.1110, 0.1120)") == 1
    committed.write_text(text.replace("(0.1110, 0.1120)", "(0.1111, 0.1120)"))
    with pytest.raises(ToolError, match=r"at line \d+: .*0\.1111"):
        vm.check_model(CELL, SPEC, ARCS, committed)
    committed.write_text("")
    with pytest.raises(ToolError, match="committed Verilog model"):
        vm.check_model(CELL, SPEC, ARCS, committed)


# --------------------------------------------------------------------------------------------
# Delays from the Liberty file

def same_delays(got: dict, want: dict) -> bool:
    return set(got) == set(want) and all(got[p] == pytest.approx(want[p]) for p in want)


def test_arc_delays_take_the_nominal_entry_of_each_arc_and_edge():
    assert same_delays(vm.arc_delays(ARCS, CELL, SPEC), ARCS_DELAYS)


def _cut_group(text: str, start_marker: str, end_marker: str) -> str:
    i = text.index(start_marker)
    j = text.index(end_marker, i) + len(end_marker)
    return text[:i] + text[j:]


def _lib(tmp_path: Path, text: str) -> Path:
    p = tmp_path / "dicelo_hd__tt_025C_1v80.lib"
    p.write_text(text)
    return p


def test_missing_arc_fails(tmp_path):
    # Deliberate damage to a copy: the timing group from B is removed.
    text = _cut_group(ARCS.read_text(), '      timing () {\n        related_pin : "B";', "\n      }\n")
    with pytest.raises(ToolError, match="arc B -> Y"):
        vm.arc_delays(_lib(tmp_path, text), CELL, SPEC)


def test_missing_table_fails(tmp_path):
    # Deliberate damage to a copy: the first cell_fall table (arc A) is removed.
    text = _cut_group(ARCS.read_text(), "        cell_fall (delay_3x3) {", "\n        }\n")
    with pytest.raises(ToolError, match="no cell_fall table for arc A"):
        vm.arc_delays(_lib(tmp_path, text), CELL, SPEC)


def test_non_positive_delay_fails(tmp_path):
    text = ARCS.read_text()
    assert text.count("0.111,") == 1
    with pytest.raises(ToolError, match="not positive"):
        vm.arc_delays(_lib(tmp_path, text.replace("0.111,", "-0.111,")), CELL, SPEC)


@pytest.mark.parametrize("key, value", [("nominal_slew_ns", 0.051), ("nominal_load_pf", 0.0051)])
def test_nominal_point_off_the_table_fails(key, value):
    spec = copy.deepcopy(SPEC)
    spec["funcsim"][key] = value
    with pytest.raises(ToolError, match="not an index point"):
        vm.arc_delays(ARCS, CELL, spec)


@pytest.mark.parametrize("key", ["nominal_slew_ns", "nominal_load_pf"])
@pytest.mark.parametrize("factor, ok", [(0.9, True), (-0.9, True), (1.1, False), (-1.1, False)])
def test_nominal_point_match_tolerance(key, factor, ok):
    """[liberty] index_match_rel: a nominal point 0.9 x the limit from an index point matches
    it, 1.1 x the limit away does not (on either side)."""
    spec = copy.deepcopy(SPEC)
    spec["funcsim"][key] *= 1 + factor * spec["liberty"]["index_match_rel"]
    if ok:
        assert same_delays(vm.arc_delays(ARCS, CELL, spec), ARCS_DELAYS)
    else:
        with pytest.raises(ToolError, match="not an index point"):
            vm.arc_delays(ARCS, CELL, spec)


def _scale_numbers(s: str, f: float) -> str:
    return re.sub(r"\d+\.\d+", lambda m: repr(round(float(m.group()) * f, 9)), s)


def test_time_unit_ps_gives_the_same_delays(tmp_path):
    text = ARCS.read_text().replace('time_unit : "1ns"', 'time_unit : "1ps"')
    text = re.sub(r'index_1 \("[^"]*"\)', lambda m: _scale_numbers(m.group(), 1000), text)
    head, cell = text.split("  cell (")
    cell = re.sub(r'"[0-9., ]+"', lambda m: _scale_numbers(m.group(), 1000), cell)
    got = vm.arc_delays(_lib(tmp_path, head + "  cell (" + cell), CELL, SPEC)
    assert same_delays(got, ARCS_DELAYS)


def test_cap_unit_ff_gives_the_same_delays(tmp_path):
    text = ARCS.read_text().replace("capacitive_load_unit (1, pf)", "capacitive_load_unit (1, ff)")
    text = re.sub(r'index_2 \("[^"]*"\)', lambda m: _scale_numbers(m.group(), 1000), text)
    got = vm.arc_delays(_lib(tmp_path, text), CELL, SPEC)
    assert same_delays(got, ARCS_DELAYS)


def test_transposed_template_is_refused(tmp_path):
    text = ARCS.read_text()
    text = text.replace("variable_1 : input_net_transition", "variable_1 : X_SLEW")
    text = text.replace("variable_2 : total_output_net_capacitance",
                        "variable_2 : input_net_transition")
    text = text.replace("X_SLEW", "total_output_net_capacitance")
    with pytest.raises(ToolError, match="variables"):
        vm.arc_delays(_lib(tmp_path, text), CELL, SPEC)


@pytest.mark.parametrize("damage", ["truncated", "empty", "missing", "no cell"])
def test_unreadable_liberty_fails(tmp_path, damage):
    text = ARCS.read_text()
    cell = CELL
    if damage == "truncated":
        p = _lib(tmp_path, text[: len(text) // 2])
    elif damage == "empty":
        p = _lib(tmp_path, "")
    elif damage == "missing":
        p = tmp_path / "none.lib"
    else:
        p, cell = ARCS, dataclasses.replace(CELL, lib="nolib")
    with pytest.raises(ToolError):
        vm.arc_delays(p, cell, SPEC)


# --------------------------------------------------------------------------------------------
# Behaviour, initial state, power pins and timing in Icarus

def test_udp_table_is_next_state():
    rows = {}
    for ln in vm.udp_table(CELL, SPEC):
        m = re.fullmatch(r"\s*(\S) (\S) : (\S) : (\S) ;", ln)
        assert m, ln
        rows[m.group(1, 2, 3)] = m.group(4)
    assert len(rows) == 27
    for a in (0, 1):
        for b in (0, 1):
            for y in (0, 1):
                assert rows[(str(a), str(b), str(y))] == str(c_element(a, b, y))
    assert rows[("1", "1", "x")] == "1" and rows[("0", "0", "x")] == "0"
    assert rows[("1", "0", "x")] == "x" and rows[("x", "1", "1")] == "1"


def test_initial_state_must_be_stable():
    spec = copy.deepcopy(SPEC)
    spec["funcsim"]["initial_y"] = 1        # with A = B = 0 next_state gives 0
    with pytest.raises(ToolError, match="initial_y"):
        vm.render(CELL, ARCS_DELAYS, spec, "x.lib")


def icarus(tmp_path: Path, model: Path, bench: str, defines: list[str] = ()) -> str:
    (tmp_path / "tb.v").write_text(bench)
    limit = float(load_spec()["funcsim"]["timeout_s"])    # each iverilog and vvp run
    run("iverilog", ["iverilog", "-g2012", "-gspecify", *defines, "-o", "tb.vvp", "-s", "tb",
                     str(model), "tb.v"], tmp_path, kind="iverilog", timeout=limit)
    return run("vvp", ["vvp", "-n", "tb.vvp"], tmp_path, kind="vvp", timeout=limit)


@pytest.fixture
def arcs_model(tmp_path) -> Path:
    return vm.write_model(CELL, SPEC, ARCS, tmp_path / "model.v")


def test_specify_delays_per_arc_and_edge(tmp_path, arcs_model):
    """Each of the four arcs/edges shows its own Liberty entry: a swap of rise and fall or of
    A and B moves an edge by at least 1 ps."""
    bench = """`timescale 1ns / 1ps
module tb;
    reg A, B;
    wire Y;
    dicelo_hd__c2s_1 dut (.A(A), .B(B), .Y(Y));
    always @(Y) if ($realtime > 1) $display("EDGE %.4f %b", $realtime, Y);
    initial begin
        A = 0; B = 0;
        #10 B = 1;   #10 A = 1;   // t = 20: Y rises through A
        #10 A = 0;   #10 B = 0;   // t = 40: Y falls through B
        #10 A = 1;   #10 B = 1;   // t = 60: Y rises through B
        #10 B = 0;   #10 A = 0;   // t = 80: Y falls through A
        #10 $finish;
    end
endmodule
"""
    log = icarus(tmp_path, arcs_model, bench)
    edges = [(float(t), int(v)) for t, v in re.findall(r"^EDGE (\S+) ([01])$", log, re.M)]
    want = [(20 + ARCS_DELAYS["A"][0], 1), (40 + ARCS_DELAYS["B"][1], 0),
            (60 + ARCS_DELAYS["B"][0], 1), (80 + ARCS_DELAYS["A"][1], 0)]
    assert [v for _, v in edges] == [v for _, v in want]
    for (t, _), (w, _) in zip(edges, want):
        assert abs(t - w) < 0.0005


@pytest.mark.parametrize("start, want", [
    ("A = 0; B = 0;", "0"),      # the start state of the gate's stimulus
    ("A = 0;", "0"),             # B still x: next_state is 0 whatever B is
    ("B = 0;", "0"),
    ("A = 1;", "x"),             # B still x: next_state is x
])
def test_initial_state_in_icarus(tmp_path, arcs_model, start, want):
    bench = f"""`timescale 1ns / 1ps
module tb;
    reg A, B;
    wire Y;
    dicelo_hd__c2s_1 dut (A, B, Y);
    initial begin
        {start}
        #1 $display("Y0 %b", Y);
        $finish;
    end
endmodule
"""
    assert re.findall(r"^Y0 (\S)$", icarus(tmp_path, arcs_model, bench), re.M) == [want]


def test_power_pins(tmp_path, arcs_model):
    """With USE_POWER_PINS the ports follow the subcircuit order A B Y VPWR VGND VPB VNB and
    Y is x unless VPWR = 1 and VGND = 0."""
    bench = """`timescale 1ns / 1ps
module tb;
    reg A, B, VPWR, VGND;
    wire Y;
    dicelo_hd__c2s_1 dut (A, B, Y, VPWR, VGND, 1'b1, 1'b0);
    initial begin
        A = 0; B = 0; VPWR = 0; VGND = 0;
        #1 $display("P0 %b", Y);
        VPWR = 1;
        #1 $display("P1 %b", Y);
        A = 1; B = 1;
        #1 $display("P2 %b", Y);
        VGND = 1'bx;
        #1 $display("P3 %b", Y);
        $finish;
    end
endmodule
"""
    log = icarus(tmp_path, arcs_model, bench, ["-DUSE_POWER_PINS"])
    assert re.findall(r"^P\d (\S)$", log, re.M) == ["x", "0", "1", "x"]
    assert CELL.ports == ["A", "B", "Y", "VPWR", "VGND", "VPB", "VNB"]


def test_without_power_pins_the_module_has_three_ports(tmp_path, arcs_model):
    bench = """`timescale 1ns / 1ps
module tb;
    reg A, B;
    wire Y;
    dicelo_hd__c2s_1 dut (A, B, Y, 1'b1, 1'b0, 1'b1, 1'b0);
    initial $finish;
endmodule
"""
    with pytest.raises(ToolError):
        icarus(tmp_path, arcs_model, bench)


# --------------------------------------------------------------------------------------------
# Every cell: arcs by edge from a Liberty the writer makes (tests/char/test_liberty.py's result_for:
# cell_rise of input k at the nominal point = 0.12 (k + 1) ns, cell_fall = 0.24 (k + 1) ns)

def _written_lib(tmp_path: Path, edit=None) -> Path:
    import test_liberty as tl
    from dicelo.char import liberty
    p = liberty.write_liberty({c: tl.result_for(c) for c in CELLS}, "tt",
                              tmp_path / "dicelo_hd__tt_025C_1v80.lib", SPEC)
    if edit is not None:
        p = tl.damaged(p, tmp_path / "bad.lib", edit[0], edit[1], cell=edit[2])
    return p


def _nominal(k: int, edge: str) -> float:
    return (0.12 if edge == "rise" else 0.24) * (k + 1)


# (rise, fall) delays each path must carry: None where the input has no arc of that edge
PATHS = {
    "dicelo_hd__c2s_1": {"A": ("rise", "fall"), "B": ("rise", "fall")},
    "dicelo_hd__c2w_1": {"A": ("rise", "fall"), "B": ("rise", "fall")},
    "dicelo_hd__c2v_1": {"A": ("rise", "fall"), "B": ("rise", "fall")},
    "dicelo_hd__c2bp_1": {"A": ("rise", "fall"), "B": ("rise",)},
    "dicelo_hd__c2r_1": {"A": ("rise", "fall"), "B": ("rise", "fall"),
                         "RESET_B": ("rise", "fall")},
}


@pytest.mark.parametrize("cell", list(CELLS))
def test_specify_paths_of_every_cell(tmp_path, cell):
    """One positive path per input with the Liberty's cell_rise / cell_fall of its arcs at the
    nominal point; an input with a rise arc only gets its rise delay for both values, RESET_B
    its combinational_rise group's rise and its clear group's fall."""
    c = CELLS[cell]
    lib = _written_lib(tmp_path)
    got = vm.arc_delays(lib, c, SPEC)
    text = vm.generate(c, SPEC, lib)
    for k, pin in enumerate(c.inputs):
        edges = PATHS[cell][pin]
        want = tuple(_nominal(k, e) if e in edges else None for e in ("rise", "fall"))
        assert got[pin] == pytest.approx(want) if None not in want else got[pin] == (
            pytest.approx(want[0]) if want[0] else None, pytest.approx(want[1]) if want[1] else None)
        r = want[0] if want[0] is not None else want[1]
        f = want[1] if want[1] is not None else want[0]
        assert re.search(rf"^\s*\({pin} \+=> Y\) = \({r:.4f}, {f:.4f}\);", text, re.M), pin
    assert len(re.findall(r"=> Y\) =", text)) == len(c.inputs)


@pytest.mark.parametrize("what,edit,match", [
    ("c2bp: a cell_fall table in B's rise-only group",
     lambda t: t.replace('timing_type : "combinational_rise";',
                         'timing_type : "combinational_rise";\n                cell_fall ("dicelo_delay_template") {'
                         ' index_1 ("0.01, 0.05, 0.2"); index_2 ("0.0005, 0.005, 0.02");'
                         ' values ("1, 1, 1", "1, 1, 1", "1, 1, 1"); }', 1),
     "which has no output fall"),
    ("c2bp: B's group removed",
     lambda t: re.sub(r'timing \(\) \{\s*related_pin : "B";.*?\n            \}\n', "", t,
                      count=1, flags=re.S),
     "no cell_rise table for arc B"),
])
def test_model_of_the_asymmetric_cell_against_its_arcs(tmp_path, what, edit, match):
    lib = _written_lib(tmp_path, (what, edit, "dicelo_hd__c2bp_1"))
    with pytest.raises(ToolError, match=match):
        vm.arc_delays(lib, CELLS["dicelo_hd__c2bp_1"], SPEC)


@pytest.mark.parametrize("what,edit,match", [
    ("c2r: the clear group's sense flipped",
     lambda t: re.sub(r'(related_pin : "RESET_B";\s*timing_sense : )"positive_unate"(;\s*timing_type : "clear")',
                      r'\1"negative_unate"\2', t), "the arc is positive_unate"),
    ("c2r: the clear group removed",
     lambda t: re.sub(r'timing \(\) \{\s*related_pin : "RESET_B";\s*timing_sense : "positive_unate";'
                      r'\s*timing_type : "clear";.*?\n            \}\n', "", t, count=1, flags=re.S),
     "no cell_fall table for arc RESET_B"),
])
def test_model_of_the_reset_cell_against_its_arcs(tmp_path, what, edit, match):
    lib = _written_lib(tmp_path, (what, edit, "dicelo_hd__c2r_1"))
    with pytest.raises(ToolError, match=match):
        vm.arc_delays(lib, CELLS["dicelo_hd__c2r_1"], SPEC)


def test_reset_cell_model_in_icarus(tmp_path):
    """c2r's model: Y = 0 at time 0 with every input 0 ([funcsim] initial_y), reset released
    with A = B = 1 raises Y after RESET_B's rise delay, reset asserted clears it after the
    clear arc's fall delay whatever A and B are, and with reset high it is a C-element."""
    c = CELLS["dicelo_hd__c2r_1"]
    model = vm.write_model(c, SPEC, _written_lib(tmp_path), tmp_path / "c2r.v")
    bench = """`timescale 1ns / 1ps
module tb;
    reg A, B, R;
    wire Y;
    dicelo_hd__c2r_1 dut (.A(A), .B(B), .RESET_B(R), .Y(Y));
    always @(Y) if ($realtime > 1) $display("EDGE %.4f %b", $realtime, Y);
    initial begin
        A = 0; B = 0; R = 0;
        #1 $display("Y0 %b", Y);
        #9 A = 1;  #10 B = 1;     // t = 20: reset held, Y stays 0
        #10 R = 1;                // t = 30: released with A = B = 1, Y rises (RESET_B rise)
        #10 R = 0;                // t = 40: cleared (RESET_B fall, the clear arc)
        #10 R = 1;                // t = 50: Y rises again
        #10 A = 0;                // t = 60: holds 1
        #10 B = 0;                // t = 70: Y falls through B
        #10 $finish;
    end
endmodule
"""
    log = icarus(tmp_path, model, bench)
    assert re.findall(r"^Y0 (\S)$", log, re.M) == [str(SPEC["funcsim"]["initial_y"])] == ["0"]
    edges = [(float(t), int(v)) for t, v in re.findall(r"^EDGE (\S+) ([01])$", log, re.M)]
    want = [(30 + _nominal(2, "rise"), 1), (40 + _nominal(2, "fall"), 0),
            (50 + _nominal(2, "rise"), 1), (70 + _nominal(1, "fall"), 0)]
    assert [v for _, v in edges] == [v for _, v in want]
    for (t_, _), (w, _) in zip(edges, want):
        assert abs(t_ - w) < 0.0005


def test_asymmetric_cell_model_in_icarus(tmp_path):
    """c2bp's model: B's rise-only path delays Y's rise by B's rise delay; A's fall clears Y
    with B high; B's fall leaves Y high."""
    c = CELLS["dicelo_hd__c2bp_1"]
    model = vm.write_model(c, SPEC, _written_lib(tmp_path), tmp_path / "c2bp.v")
    bench = """`timescale 1ns / 1ps
module tb;
    reg A, B;
    wire Y;
    dicelo_hd__c2bp_1 dut (.A(A), .B(B), .Y(Y));
    always @(Y) if ($realtime > 1) $display("EDGE %.4f %b", $realtime, Y);
    initial begin
        A = 0; B = 0;
        #10 A = 1;  #10 B = 1;    // t = 20: Y rises through B
        #10 B = 0;                // t = 30: Y holds 1
        #10 A = 0;                // t = 40: Y falls through A
        #10 $finish;
    end
endmodule
"""
    log = icarus(tmp_path, model, bench)
    edges = [(float(t), int(v)) for t, v in re.findall(r"^EDGE (\S+) ([01])$", log, re.M)]
    want = [(20 + _nominal(1, "rise"), 1), (40 + _nominal(0, "fall"), 0)]
    assert [v for _, v in edges] == [v for _, v in want]
    for (t_, _), (w, _) in zip(edges, want):
        assert abs(t_ - w) < 0.0005
