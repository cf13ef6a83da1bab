"""LVS (dicelo.signoff.lvs): Magic extraction of the generated cell against its LVS schematic
with netgen and the kit's setup, and the verdict netgen_lvs draws from netgen's output.

The real extraction and LVS of each generated cell of the library are the build's own (the
fixtures `clean_extraction` and `clean_lvs` read build/<cell>/extract and build/<cell>/lvs; a
missing or stale build result fails); netgen's own output is also replaced by a stand-in (copies of a
real run's log and report, edited) to test the verdict on reports netgen would rarely write.
Damaged layouts and schematics are in tests/signoff/test_damage.py.
"""
from __future__ import annotations

from pathlib import Path

import pytest

import _layout_fixtures as lf
from _layout_fixtures import cell, cell_products, clean_extraction, clean_lvs  # noqa: F401  (session fixtures)
from dicelo.signoff import lvs as lvs_mod
from dicelo.signoff.lvs import BAD, MATCH, LvsFail, netgen_lvs, subckt_ports
from dicelo.signoff.magic import extract
from dicelo.tools import ToolError


def test_generated_cell_matches_the_schematic(cell, clean_lvs):
    v = clean_lvs["verdict"]
    assert v["match"] and v["problems"] == []
    assert v["layout_ports"] == v["schematic_ports"] == cell.ports
    assert MATCH in clean_lvs["report"]
    assert not [b for b in BAD if b in clean_lvs["report"] + clean_lvs["log"]]


def test_extraction_has_every_device_and_the_ports_in_order(cell, clean_extraction):
    text = clean_extraction.read_text()
    assert subckt_ports(clean_extraction, cell.name) == cell.ports
    n = sum(1 for ln in text.splitlines() if ln.startswith("X") and "sky130_fd_pr__nfet_01v8" in ln)
    p = sum(1 for ln in text.splitlines() if ln.startswith("X") and "sky130_fd_pr__pfet_01v8" in ln)
    assert (n, p) == (sum(d.is_n for d in cell.devices), sum(not d.is_n for d in cell.devices))


def test_extraction_of_a_missing_layout_fails(cell, tmp_path):
    with pytest.raises(ToolError):
        extract(tmp_path / f"{cell.name}.mag", cell.name, tmp_path / "ext", parasitics=False)


def test_subckt_ports_joins_continuation_lines_and_drops_parameters(tmp_path):
    sp = tmp_path / "a.spice"
    sp.write_text(".subckt top A B\n+ Y VPWR w=1\n.ends\n")
    assert subckt_ports(sp, "top") == ["A", "B", "Y", "VPWR"]
    with pytest.raises(LvsFail, match="no .subckt other"):
        subckt_ports(sp, "other")


# ------------------------------------------------------------------ verdict on planted netgen output
def _fake_netgen(monkeypatch, log: str, report: str | None):
    def fake_run(name, cmd, run_dir, **kw):
        if report is not None:
            Path(cmd[-2]).write_text(report)
        return log
    monkeypatch.setattr(lvs_mod, "run", fake_run)


def test_real_output_through_the_stand_in_passes(cell, clean_extraction, clean_lvs, tmp_path, monkeypatch):
    """Control for the planted cases below: the unchanged log and report pass."""
    _fake_netgen(monkeypatch, clean_lvs["log"], clean_lvs["report"])
    assert netgen_lvs(clean_extraction, cell.name, cell.schematic, cell.name, tmp_path,
                      ports=cell.ports)["match"]


@pytest.mark.parametrize("bad", BAD)
def test_each_failure_line_fails_even_with_the_match_line(cell, clean_extraction, clean_lvs, tmp_path,
                                                          monkeypatch, bad):
    _fake_netgen(monkeypatch, clean_lvs["log"], clean_lvs["report"] + f"\n{bad}\n")
    with pytest.raises(LvsFail, match=bad):
        netgen_lvs(clean_extraction, cell.name, cell.schematic, cell.name, tmp_path, ports=cell.ports)


def test_missing_match_line_fails(cell, clean_extraction, clean_lvs, tmp_path, monkeypatch):
    g = lf.load_damage("netgen_no_match_line")
    _fake_netgen(monkeypatch, g.apply(clean_lvs["log"]), g.apply(clean_lvs["report"]))
    with pytest.raises(LvsFail, match="no match line"):
        netgen_lvs(clean_extraction, cell.name, cell.schematic, cell.name, tmp_path, ports=cell.ports)


@pytest.mark.parametrize("report", [None, ""])
def test_missing_or_empty_report_fails(cell, clean_extraction, clean_lvs, tmp_path, monkeypatch, report):
    _fake_netgen(monkeypatch, clean_lvs["log"], report)
    with pytest.raises(ToolError, match="missing or empty netgen report"):
        netgen_lvs(clean_extraction, cell.name, cell.schematic, cell.name, tmp_path, ports=cell.ports)


def test_stale_report_from_an_earlier_run_is_not_read(cell, clean_extraction, clean_lvs, tmp_path, monkeypatch):
    """A report left in the run folder by an earlier (passing) run must not stand in for a run
    that wrote none."""
    (tmp_path / "lvs.out").write_text(clean_lvs["report"])
    _fake_netgen(monkeypatch, clean_lvs["log"], None)
    with pytest.raises(ToolError, match="missing or empty netgen report"):
        netgen_lvs(clean_extraction, cell.name, cell.schematic, cell.name, tmp_path, ports=cell.ports)


# ------------------------------------------------------------------ inputs missing, tool missing
def test_missing_schematic_fails(cell, clean_extraction, tmp_path):
    with pytest.raises(ToolError, match="missing or empty schematic netlist"):
        netgen_lvs(clean_extraction, cell.name, tmp_path / "none.spice", cell.name, tmp_path / "lvs")


def test_schematic_without_the_top_cell_fails(cell, clean_extraction, tmp_path):
    sch = tmp_path / "other.spice"
    sch.write_text(cell.schematic.read_text().replace(f".subckt {cell.name} ", ".subckt other_cell "))
    with pytest.raises(ToolError, match="missing or empty netgen report"):   # netgen writes none
        netgen_lvs(clean_extraction, cell.name, sch, cell.name, tmp_path / "lvs", ports=cell.ports)


def test_missing_netgen_fails(cell, clean_extraction, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(ToolError, match="tool 'netgen' not found"):
        netgen_lvs(clean_extraction, cell.name, cell.schematic, cell.name, tmp_path / "lvs")


def test_setup_copy_that_ignores_capacitors(tmp_path):
    kit = lvs_mod.netgen_setup(tmp_path)
    copy = lvs_mod.netgen_setup(tmp_path, ignore_caps=True)
    assert copy.parent == tmp_path and copy != kit
    assert copy.read_text().startswith(kit.read_text())
    assert 'ignore class "-circuit1 c"' in copy.read_text()
