"""The circuit part of the XOR gate (dicelo/signoff/xor.py, issue 36).

Issue 36's case (tests/fixtures/c-xor-dummy-metals/README.md, a copy of the shared case): the
kit's maj3_1 copied whole with a floating li1 square and a floating met1 square added passed the
gate (equal to maj3_1 on diff and poly alone), yet netgen says it is maj3_1's circuit.  The case
is built from its recipe, read from that file, from the kit's GDS at test time (under
build/tests/, gitignored), with further inputs the gate must fail as well:
- `hvtp_deleted`: the case with its hvtp (78/44) deleted (Magic extracts pfet_01v8, the kit
  has pfet_01v8_hvt: the fold of [xor] circuit_fold finds it);
- `tied_off_dummy`: the case with an nfet added below the VGND rail, source and drain both on
  VGND through li1 (dropped by [xor] circuit_drop_shorted);
- `narrowed`: the case with every diff shape 10 nm narrower on each long side (the same circuit
  in other sizes; Magic extracts the narrow devices as the "special" models);
- `nand2_1_mx`: another kit cell, nand2_1, kept as a subcell under its own name, placed mirrored
  (MX) in a new top cell with the case's two floating squares left of it.
Each input runs the gate once per test session and worker (`gate`, one netgen run each; the
tests of one input share an xdist group).  Three deliberate test bugs (tests/cases/xor/
circuit_*.patch, applied to copies of xor.py) show that the tests of hvtp_deleted, narrowed and
tied_off_dummy fail without the fold, without sizes aside and without the drop rules.  The
normalisation, the verdict lines and the gate's checks of a garbled result are tested on small
inputs without tools."""
from __future__ import annotations

import copy
import json
import os
import re
import shutil
from pathlib import Path

import pytest

import _layout_fixtures as lf
from dicelo.paths import BUILD
from dicelo.spec import load_spec
from dicelo.tools import ToolError
from dicelo.signoff.xor import (NO_DEVICE, XorError, check_circuit, check_xor, circuit_against_kit,
                                circuit_rules, circuit_verdict, judge_outputs, kit_circuits,
                                kit_gds_cell_names, kit_gds_path, normalise, read_spice,
                                xor_against_kit)
from test_xor import fake, fake_circuit, kit_src, own_cell, work  # noqa: F401  (fixtures)

SPEC = load_spec()
CASE = Path(__file__).resolve().parents[1] / "fixtures" / "c-xor-dummy-metals" / "README.md"
CASES = Path(__file__).resolve().parents[1] / "cases" / "xor"
MAJ3 = "sky130_fd_sc_hd__maj3_1"
NAND = "sky130_fd_sc_hd__nand2_1"
NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"
# the tied-off dummy nfet of the input tied_off_dummy (um; layer, datatype, box): n-diff with
# its nsdm below the cell, a floating poly gate across it, and both sides of the gate joined to
# the VGND rail's li1 through a licon and an li1 strip (test input, not a limit)
DUMMY_NFET = [(65, 20, 0.50, -1.20, 1.50, -0.60), (93, 44, 0.30, -1.40, 1.70, -0.40),
              (66, 20, 0.90, -1.40, 1.05, -0.40),
              (66, 44, 0.60, -1.00, 0.77, -0.83), (66, 44, 1.20, -1.00, 1.37, -0.83),
              (67, 20, 0.55, -1.05, 0.82, 0.00), (67, 20, 1.15, -1.05, 1.42, 0.00)]
NARROW_NM = 10          # the input narrowed: each diff shape this much narrower on each long side
SQUARES_LEFT_UM = -1.0  # the input nand2_1_mx: the squares' left edge, left of the cell
# each input: the kit cell the gate must name and whether its sizes are ours
INPUTS = {"case": (MAJ3, "equal"), "hvtp_deleted": (MAJ3, "equal"),
          "tied_off_dummy": (MAJ3, "equal"), "narrowed": (MAJ3, "differ"),
          "nand2_1_mx": (NAND, "equal")}


def group(name: str):
    return pytest.mark.xdist_group(f"xor_circuit_{name}")


def case_recipe() -> dict:
    """Issue 36's case read from tests/fixtures/c-xor-dummy-metals/README.md: the kit cell, the
    copy's name, the layers of the two squares and their corners (um)."""
    text = CASE.read_text()
    m = re.search(r"copy the cell `([^`]+)`.*?as a cell named `([^`]+)`", text, re.S)
    assert m, f"{CASE}: the kit cell and the copy's name are not found"
    layers = {n: (int(a), int(b)) for n, a, b in re.findall(r"one (\w+) \((\d+)/(\d+)\) box", text)}
    corners = re.findall(r"box \(([-\d.]+), ([-\d.]+)\) - \(([-\d.]+), ([-\d.]+)\) um", text)
    assert set(layers) == {"li1", "met1"} and len(corners) == 1, (layers, corners)
    assert re.search(r"with the same\s+corners", text), f"{CASE}: the met1 box's corners"
    return {"kit_cell": m.group(1), "copy": m.group(2), "layers": layers,
            "corners": tuple(float(x) for x in corners[0])}


def build_input(src, name: str, path: Path) -> tuple[Path, str]:
    """The GDS of input `name` (see the module's docstring), made from the kit's layout `src`
    and written to `path`; returns (GDS, top cell)."""
    import klayout.db as kdb
    r = case_recipe()
    ly = kdb.Layout()
    ly.dbu = src.dbu
    x0, y0, x1, y1 = r["corners"]
    if name == "nand2_1_mx":
        top = ly.create_cell("dicelo_hd__copy_2")
        sub = ly.create_cell(NAND)
        sub.copy_tree(src.cell(NAND))
        h = sub.bbox_per_layer(ly.layer(81, 4)).height()
        top.insert(kdb.CellInstArray(sub.cell_index(), kdb.Trans(kdb.Trans.M0, 0, h)))
        for layer in r["layers"].values():
            top.shapes(ly.layer(*layer)).insert(
                kdb.DBox(SQUARES_LEFT_UM, y0, SQUARES_LEFT_UM + (x1 - x0), y1))
        ly.write(str(path))
        return path, top.name
    c = ly.create_cell(r["copy"])
    c.copy_tree(src.cell(r["kit_cell"]))
    for layer in r["layers"].values():
        c.shapes(ly.layer(*layer)).insert(kdb.DBox(x0, y0, x1, y1))
    if name == "hvtp_deleted":
        for cell in ly.each_cell():
            cell.shapes(ly.layer(78, 44)).clear()
    elif name == "tied_off_dummy":
        for layer, datatype, *box in DUMMY_NFET:
            c.shapes(ly.layer(layer, datatype)).insert(kdb.DBox(*box))
    elif name == "narrowed":
        c.flatten(True)
        idx = ly.layer(65, 20)
        diff = kdb.Region(c.shapes(idx)).merged().sized(0, -NARROW_NM, 2)
        c.shapes(idx).clear()
        c.shapes(idx).insert(diff)
    else:
        assert name == "case", name
    ly.write(str(path))
    return path, r["copy"]


_RUNS: dict = {}


@pytest.fixture(scope="module")
def gate(kit_src, worker_id):
    """run(name): input `name` built and put through xor_against_kit, once per worker
    ({'gds', 'top', 'result', 'dir'})."""
    def run(name: str) -> dict:
        if name not in _RUNS:
            d = BUILD / "tests" / f"xor_circuit_{worker_id}" / name
            if d.exists():
                shutil.rmtree(d)
            d.mkdir(parents=True)
            gds, top = build_input(kit_src, name, d / f"{name}.gds")
            _RUNS[name] = {"gds": gds, "top": top, "dir": d,
                           "result": xor_against_kit(gds, top, d / "run")}
        return _RUNS[name]
    return run


def planted(patch: str):
    """dicelo/signoff/xor.py with tests/cases/xor/<patch> (a deliberate test bug) applied to a
    copy, loaded as a module of its own."""
    import importlib.util
    d = BUILD / "tests" / "xor_planted"
    d.mkdir(parents=True, exist_ok=True)
    stem = patch.removesuffix(".patch")
    path = d / f"xor_{stem}_{os.getpid()}.py"
    src = Path(lf.ROOT) / "dicelo" / "signoff" / "xor.py"
    path.write_text(lf.apply_patch(src.read_text(), CASES / patch))
    spec = importlib.util.spec_from_file_location(f"dicelo.signoff.xor_{stem}", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


# ------------------------------------------------------------------ the spec's rules and limit

def test_spec_limit_and_rules():
    """[xor] max_same_circuit is 0 (no kit cell may have our circuit), and the rules are those
    the README states: Vt and "special" variants of each MOSFET folded into one model, source
    and drain on one net dropped, an nfet's gate on VGND and a pfet's on VPWR dropped."""
    assert SPEC["xor"]["max_same_circuit"] == 0
    rules = circuit_rules(SPEC)
    assert rules["fold"] == {
        NFET: NFET, "sky130_fd_pr__special_nfet_01v8": NFET,
        PFET: PFET, "sky130_fd_pr__pfet_01v8_hvt": PFET,
        "sky130_fd_pr__special_pfet_01v8_hvt": PFET,
        "sky130_fd_pr__res_generic_po": "sky130_fd_pr__res_generic_po",
        "sky130_fd_pr__diode_pw2nd_05v5": "sky130_fd_pr__diode_pw2nd_05v5"}
    assert rules["terminals"][NFET] == rules["terminals"][PFET] == ["d", "g", "s", "b"]
    assert rules["drop_shorted"][NFET] == rules["drop_shorted"][PFET] == ["d", "s"]
    assert rules["drop_off"] == {NFET: ["g", "VGND"], PFET: ["g", "VPWR"]}


@pytest.mark.parametrize("key", ["circuit_fold", "circuit_terminals", "circuit_drop_shorted",
                                 "circuit_drop_off"])
def test_missing_rules_fail(key):
    spec = copy.deepcopy(SPEC)
    del spec["xor"][key]
    with pytest.raises(ToolError, match=key):
        circuit_rules(spec)


def test_fold_into_a_model_without_terminals_fails():
    spec = copy.deepcopy(SPEC)
    spec["xor"]["circuit_fold"]["sky130_fd_pr__pfet_01v8_hvt"] = "sky130_fd_pr__pfet_01v8_lvt"
    with pytest.raises(ToolError, match="no \\[xor\\] circuit_terminals"):
        circuit_rules(spec)


# ------------------------------------------------------------------ the kit's netlists

def test_kit_netlists_cover_the_kit_gds():
    """Every cell of the kit GDS has a netlist in [xor] kit_spice; the cells left without a
    device after the drop rules are the fills, taps and decaps (a decap's MOSFETs have source
    and drain on one net); the hierarchical macro_sparecell counts its subcells' devices."""
    kit = kit_circuits(SPEC)
    names = kit_gds_cell_names(kit_gds_path(SPEC))
    assert set(names) <= set(kit["cells"]) and len(names) > 400
    empty = sorted(n for n, v in kit["cells"].items() if v["devices"] == 0)
    assert empty and all(re.search(r"__(fill|tap|decap|lpflow_decapkapwr)", n) for n in empty), empty
    assert {"sky130_fd_sc_hd__fill_1", "sky130_fd_sc_hd__tap_1", "sky130_fd_sc_hd__decap_3",
            "sky130_ef_sc_hd__decap_12"} <= set(empty)
    assert kit["cells"]["sky130_fd_sc_hd__macro_sparecell"]["devices"] > 0
    assert kit["cells"]["sky130_fd_sc_hd__conb_1"]["devices"] == 2        # its two resistors
    assert kit["cells"]["sky130_fd_sc_hd__diode_2"]["devices"] == 1
    assert kit["cells"][MAJ3] == {"devices": 14, "dropped": 0}


def test_kit_device_of_an_unlisted_model_fails():
    """A model left out of [xor] circuit_fold: the kit's netlists cannot be read (its devices
    would otherwise be lost)."""
    spec = copy.deepcopy(SPEC)
    del spec["xor"]["circuit_fold"]["sky130_fd_pr__pfet_01v8_hvt"]
    with pytest.raises(ToolError, match="sky130_fd_pr__pfet_01v8_hvt"):
        kit_circuits(spec)


def test_kit_gds_cell_without_a_netlist_fails(work):
    """[xor] kit_spice without the files of the sky130_ef_sc_hd cells of the kit GDS: the
    comparison cannot cover the kit and fails before any tool runs."""
    spec = copy.deepcopy(SPEC)
    spec["xor"]["kit_spice"] = SPEC["xor"]["kit_spice"][:1]
    with pytest.raises(ToolError, match="without a netlist.*sky130_ef_sc_hd"):
        circuit_against_kit(own_cell(work / "own.gds"), "own_cell", work, spec,
                            kit_gds_cell_names(kit_gds_path(SPEC)))


def test_kit_spice_naming_no_file_fails():
    spec = copy.deepcopy(SPEC)
    spec["xor"]["kit_spice"] = ["libs.ref/sky130_fd_sc_hd/spice/absent_*.spice"]
    with pytest.raises(ToolError, match="names no file"):
        kit_circuits(spec)


# ------------------------------------------------------------------ normalisation, no tools

def netlist(tmp_path: Path, body: str, name: str = "t.spice") -> Path:
    p = tmp_path / name
    p.write_text(body)
    return p


def norm(tmp_path: Path, *lines: str) -> dict:
    return normalise(read_spice(netlist(tmp_path, ".subckt top A Y VGND VPWR VNB VPB\n"
                                        + "\n".join(lines) + "\n.ends\n")),
                     circuit_rules(SPEC))["top"]


@pytest.mark.parametrize("line,kept", [
    (f"X0 VGND Y VGND VNB {NFET} w=0.42 l=0.15", 0),            # source and drain on one net
    (f"X0 VGND Y n1 VNB {NFET} w=0.42 l=0.15", 1),              # one side off it: kept
    (f"X0 Y VGND n1 VNB {NFET} w=0.42 l=0.15", 0),              # gate on VGND: off
    (f"X0 Y VPWR n1 VNB {NFET} w=0.42 l=0.15", 1),              # gate on VPWR: conducts
    (f"X0 Y VPWR n1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15", 0),   # pfet gate on VPWR: off
    (f"X0 Y VGND n1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15", 1),   # pfet gate on VGND: on
    (f"X0 Y A Y VPB {PFET} w=1 l=0.15", 0),
    ("XR0 Y Y sky130_fd_pr__res_generic_po w=0.48 l=0.045", 0),
    ("XR0 Y A sky130_fd_pr__res_generic_po w=0.48 l=0.045", 1),
], ids=["nfet_sd_shorted", "nfet_sd_apart", "nfet_gate_vgnd", "nfet_gate_vpwr",
        "pfet_gate_vpwr", "pfet_gate_vgnd", "pfet_sd_shorted", "res_shorted", "res_apart"])
def test_drop_rules_each_side(tmp_path, line, kept):
    """A device that conducts nothing is dropped; the same device one terminal away from it is
    kept."""
    n = norm(tmp_path, line)
    assert (n["kept"], n["dropped"], n["devices"]) == (kept, 1 - kept, kept)


@pytest.mark.parametrize("model,into", sorted(circuit_rules(SPEC)["fold"].items()))
def test_fold_writes_the_compared_model(tmp_path, model, into):
    nodes = "Y A n1 VNB" if into in (NFET, PFET) else "Y n1"
    n = norm(tmp_path, f"X0 {nodes} {model} w=0.5 l=0.15")
    assert n["lines"] == [f"X0 {nodes} {into} w=0.5 l=0.15"]


@pytest.mark.parametrize("body,match", [
    (f".subckt top A Y\nX0 Y A n1 VNB sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15\n.ends\n",
     "sky130_fd_pr__nfet_01v8_lvt"),                              # a model not listed
    (f".subckt top A Y\nM0 Y A n1 VNB {NFET} w=1 l=0.15\n.ends\n", "unparsed line"),
    (f".subckt top A Y\nC0 Y A 1f\n.ends\n", "unparsed line"),
    (f".subckt top A Y\nX0 Y A n1 {NFET} w=1 l=0.15\n.ends\n", "3 terminals"),
    (f".subckt top A Y\nX0 Y A n1 VNB {NFET} w=1 l=0.15\n", "no .ends"),
    (f"X0 Y A n1 VNB {NFET} w=1 l=0.15\n", "unparsed line"),     # outside a subcircuit
    (f".subckt top A Y\nX0 w=1 l=0.15\n.ends\n", "without nodes"),
    (f".subckt top A Y\n.subckt inner B\n.ends\n.ends\n", "inside"),
    (f".subckt top A Y\n.ends\n.subckt top A Y\n.ends\n", "twice"),
], ids=["unknown_model", "m_element", "c_element", "terminal_count", "cut_short",
        "outside_subckt", "no_nodes", "nested", "twice"])
def test_unreadable_netlist_fails(tmp_path, body, match):
    with pytest.raises(ToolError, match=match):
        normalise(read_spice(netlist(tmp_path, body)), circuit_rules(SPEC))


def test_instance_of_a_subcircuit_is_counted_and_refused_when_flat(tmp_path):
    """Kit cells instance kit cells (macro_sparecell): an instance counts its cell's devices;
    our extraction is flat, where an instance fails."""
    p = netlist(tmp_path, f".subckt inv A Y VGND VPWR\nX0 Y A VGND VGND {NFET} w=1 l=0.15\n"
                          f"X1 Y A VPWR VPWR {PFET} w=1 l=0.15\n.ends\n"
                          f".subckt top A Y VGND VPWR\nXI0 A\n+ n1 VGND VPWR inv\n"
                          f"XI1 n1 Y VGND VPWR inv\n.ends\n")
    n = normalise(read_spice(p), circuit_rules(SPEC))
    assert n["top"]["devices"] == 4 and n["top"]["lines"][0] == "XI0 A n1 VGND VPWR inv"
    with pytest.raises(ToolError, match="not flat"):
        normalise(read_spice(p), circuit_rules(SPEC), instances=False)


# ------------------------------------------------------------------ netgen's verdict lines

@pytest.mark.parametrize("text,verdict", [
    ("Netlists match uniquely.\n\nFinal result: Circuits match uniquely.\n", ("same", "equal")),
    ("Netlists match uniquely with port errors.\n", ("same", "equal")),
    ("Netlists match uniquely with property errors.\n", ("same", "differ")),
    ("Final result: Circuits match uniquely.\nProperty errors were found.\n", ("same", "differ")),
    ("Netlists do not match.\n\nFinal result: Top level cell failed pin matching.\n",
     ("other", None)),
    ("Netlists match uniquely.\nNetlists do not match.\n", ("undecided", None)),
    ("Subcircuit summary:\n", ("undecided", None)),
    ("", ("undecided", None)),
], ids=["match", "port_errors", "property_errors", "final_line", "no_match", "both", "neither",
        "empty"])
def test_verdict_lines(tmp_path, text, verdict):
    f = tmp_path / "x.out"
    f.write_text(text)
    v = circuit_verdict(f)
    assert (v["verdict"], v.get("sizes")) == verdict


def test_verdict_of_a_missing_file_is_undecided(tmp_path):
    assert circuit_verdict(tmp_path / "absent.out")["verdict"] == "undecided"


# ------------------------------------------------------------------ the gate on fake results

def test_gate_same_circuit_just_inside_passes():
    assert SPEC["xor"]["max_same_circuit"] == 0
    check_xor(fake(446), SPEC)                   # no kit cell has our circuit


@pytest.mark.parametrize("sizes,said", [("equal", "its sizes"), ("differ", "other sizes")])
def test_gate_same_circuit_just_past_fails_naming_it(sizes, said):
    r = fake(446)
    r["circuit"] = fake_circuit([MAJ3], sizes)
    with pytest.raises(XorError, match=f"circuit of 1 kit cell.*{MAJ3} \\({said}\\)"):
        check_xor(r, SPEC)


def test_gate_without_the_circuit_part_fails():
    r = fake(446)
    del r["circuit"]
    with pytest.raises(XorError, match="lacks 'circuit'"):
        check_xor(r, SPEC)


@pytest.mark.parametrize("key", ["rules", "compared", "not_compared", "same", "same_cells",
                                 "undecided", "devices"])
def test_gate_incomplete_circuit_part_fails(key):
    r = fake(446)
    del r["circuit"][key]
    with pytest.raises(XorError, match=f"lacks '{key}'"):
        check_xor(r, SPEC)


def test_gate_circuit_of_other_rules_fails():
    r = fake(446)
    del r["circuit"]["rules"]["fold"]["sky130_fd_pr__pfet_01v8_hvt"]
    with pytest.raises(XorError, match="rules"):
        check_xor(r, SPEC)


def test_gate_fewer_kit_cells_compared_fails():
    r = fake(446)
    r["circuit"]["compared"].remove(MAJ3)
    with pytest.raises(XorError, match=f"missing \\['{MAJ3}'\\]"):
        check_xor(r, SPEC)


@pytest.mark.parametrize("change", ["drop_one", "add_one", "reason"])
def test_gate_other_cells_not_compared_fails(change):
    r = fake(446)
    nc = r["circuit"]["not_compared"]
    if change == "drop_one":
        nc["cells"].pop()
    elif change == "add_one":
        nc["cells"].append(MAJ3)
    else:
        nc["reason"] = "fills"
    with pytest.raises(XorError, match="not compared"):
        check_xor(r, SPEC)


def test_gate_undecided_comparison_fails():
    r = fake(446)
    r["circuit"]["undecided"] = [{"cell": MAJ3, "why": "no output file"}]
    with pytest.raises(XorError, match=f"undecided.*{MAJ3}"):
        check_xor(r, SPEC)


@pytest.mark.parametrize("garble", ["names", "sizes", "unknown_cell"])
def test_gate_garbled_same_fails(garble):
    r = fake(446)
    r["circuit"] = fake_circuit([MAJ3])
    if garble == "names":
        r["circuit"]["same_cells"] = []
    elif garble == "sizes":
        r["circuit"]["same"][0]["sizes"] = "?"
    else:
        r["circuit"]["same"][0]["cell"] = r["circuit"]["same_cells"][0] = "not_a_kit_cell"
    with pytest.raises(XorError, match="garbled"):
        check_circuit(r, SPEC)


@pytest.mark.parametrize("devices", [0, None])
def test_gate_circuit_without_devices_fails(devices):
    r = fake(446)
    r["circuit"]["devices"] = devices
    with pytest.raises(XorError, match="devices"):
        check_xor(r, SPEC)


def test_cell_without_a_device_fails(work):
    """A cell whose extraction holds no device that conducts (a pfet with source and drain
    joined by one diffusion, dropped): there is no circuit to compare, and the gate fails."""
    with pytest.raises(ToolError, match="no device left"):
        xor_against_kit(own_cell(work / "own.gds"), "own_cell", work)


# ------------------------------------------------------------------ issue 36's case and kin

def test_case_recipe_is_read():
    r = case_recipe()
    assert r["kit_cell"] == MAJ3 and r["copy"] == "dicelo_hd__copy_1"
    assert r["layers"] == {"li1": (67, 20), "met1": (68, 20)}
    assert r["corners"] == (1.8, 1.3, 1.97, 1.47)


@group("case")
def test_case_passes_the_xor_and_fails_the_gate(gate):
    """Issue 36's case, as the case gives it: the XOR part finds maj3_1 equal on diff and poly
    alone (the case's `equal_layers_max` 2), and the gate fails naming maj3_1, its circuit with
    its sizes (maj3_2 and maj3_4 in other sizes); the result on disk holds the circuit part."""
    run = gate("case")
    r = run["result"]
    assert r["equal"] == [] and r["equal_layers_max"]["n"] == 2
    assert {"cell": MAJ3, "orientation": "R0", "equal_layers": ["65/20", "66/20"]} in \
        r["equal_layers_max"]["cells"]
    c = r["circuit"]
    assert c["same"] == [{"cell": MAJ3, "sizes": "equal"},
                         {"cell": "sky130_fd_sc_hd__maj3_2", "sizes": "differ"},
                         {"cell": "sky130_fd_sc_hd__maj3_4", "sizes": "differ"}]
    assert c["devices"] == 14 and c["dropped"] == 0 and c["undecided"] == []
    assert c["compared"] == fake_circuit()["compared"]
    with pytest.raises(XorError, match=f"{MAJ3} \\(its sizes\\)"):
        check_xor(r, SPEC)
    on_disk = json.loads((run["dir"] / "run" / "xor_report.json").read_text())
    assert on_disk["circuit"]["same_cells"] == c["same_cells"]
    with pytest.raises(XorError, match=MAJ3):
        check_xor(on_disk, SPEC)


@pytest.mark.parametrize("name", [pytest.param(n, marks=group(n)) for n in INPUTS])
def test_input_fails_naming_the_kit_cell(gate, name):
    """Each input fails the gate on its circuit, naming the kit cell it copies and whether the
    sizes are ours; the XOR part alone passes every one of them (both metals differ, or diff)."""
    kit_cell, sizes = INPUTS[name]
    r = gate(name)["result"]
    assert r["equal"] == []
    assert {"cell": kit_cell, "sizes": sizes} in r["circuit"]["same"]
    with pytest.raises(XorError) as e:
        check_xor(r, SPEC)
    assert f"{kit_cell} ({'its sizes' if sizes == 'equal' else 'other sizes'})" in str(e.value)


@group("hvtp_deleted")
def test_hvtp_deleted_extracts_the_low_vt_pfet(gate):
    text = Path(gate("hvtp_deleted")["result"]["circuit"]["netlist"]).read_text()
    assert "pfet_01v8_hvt" not in text and f" {PFET} " in text


@group("tied_off_dummy")
def test_tied_off_dummy_is_extracted_and_dropped(gate):
    c = gate("tied_off_dummy")["result"]["circuit"]
    assert (c["devices"], c["dropped"]) == (14, 1)
    shorted = [ln for ln in Path(c["netlist"]).read_text().splitlines()
               if ln.startswith("X") and ln.split()[1] == ln.split()[3] == "VGND"]
    assert len(shorted) == 1 and NFET in shorted[0]


@group("narrowed")
def test_narrowed_extracts_the_special_models(gate):
    text = Path(gate("narrowed")["result"]["circuit"]["netlist"]).read_text()
    assert "sky130_fd_pr__special_nfet_01v8" in text
    assert "sky130_fd_pr__special_pfet_01v8_hvt" in text


@group("nand2_1_mx")
def test_subcell_copy_is_extracted_flat(gate):
    c = gate("nand2_1_mx")["result"]["circuit"]
    assert c["devices"] == 4
    assert c["same"][0] == {"cell": NAND, "sizes": "equal"}


# ------------------------------------------------------------------ its outputs garbled

@group("case")
@pytest.mark.parametrize("damage", ["removed", "cut", "emptied"])
def test_case_output_removed_or_garbled_fails(gate, work, damage):
    """The case's netgen output of maj3_1 removed, cut before its verdict, or emptied: that
    comparison is undecided and the gate fails on it (never a pass)."""
    run = gate("case")
    outs = work / "netgen"
    shutil.copytree(run["dir"] / "run" / "circuit" / "netgen", outs)
    f = outs / f"{MAJ3}.out"
    if damage == "removed":
        f.unlink()
    elif damage == "cut":
        text = f.read_text()
        f.write_text(text[:text.index("Netlists match")])
    else:
        f.write_text("")
    r = copy.deepcopy(run["result"])
    c = r["circuit"]
    c["same"], c["undecided"] = judge_outputs(outs, c["compared"])
    c["same_cells"] = [s["cell"] for s in c["same"]]
    assert [u["cell"] for u in c["undecided"]] == [MAJ3]
    c["same"] = [s for s in c["same"] if s["cell"] == MAJ3]    # the others' verdicts left out
    c["same_cells"] = [s["cell"] for s in c["same"]]
    with pytest.raises(XorError, match=f"undecided for 1 kit cell.*{MAJ3}"):
        check_circuit(r, SPEC)


@group("case")
def test_case_result_without_its_circuit_part_fails(gate):
    r = copy.deepcopy(gate("case")["result"])
    del r["circuit"]
    with pytest.raises(XorError, match="lacks 'circuit'"):
        check_xor(r, SPEC)


# ------------------------------------------------------------------ deliberate test bugs

@pytest.mark.parametrize("patch,name", [
    pytest.param("circuit_no_fold.patch", "hvtp_deleted", marks=group("hvtp_deleted")),
    pytest.param("circuit_sizes_count.patch", "narrowed", marks=group("narrowed")),
    pytest.param("circuit_no_drop.patch", "tied_off_dummy", marks=group("tied_off_dummy")),
])
def test_planted_bug_passes_its_input(gate, work, patch, name):
    """Under each deliberate test bug (applied to a copy of xor.py) its input passes the whole
    gate, while the product's gate fails it (test_input_fails_naming_the_kit_cell): the tests
    of that input are known to fail without the fold, without sizes aside, and without the
    drop rules."""
    run = gate(name)
    mod = planted(patch)
    r = mod.xor_against_kit(run["gds"], run["top"], work / "planted")
    assert r["circuit"]["same"] == [] and r["circuit"]["undecided"] == []
    mod.check_xor(r, SPEC)
    with pytest.raises(XorError, match=INPUTS[name][0]):
        check_xor(run["result"], SPEC)


def test_build_step_of_xor_is_keyed_on_the_circuit_code():
    """The build's XOR step is judged stale when the code of either part changes: xor.py, the
    Magic runner it extracts with and lvs.py (the kit's netgen setup)."""
    sources = lf.BUILD_STEPS["xor"][1]
    for f in ("dicelo/signoff/xor.py", "dicelo/signoff/magic.py", "dicelo/signoff/lvs.py",
              "spec/dicelo.toml"):
        assert f in sources
