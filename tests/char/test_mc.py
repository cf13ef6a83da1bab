"""Monte Carlo hold and overwrite (dicelo.char.mc): the sample count from the specification's
target and confidence, the stimulus of every cell from its next_state, the judging of each
check on made-up waveforms just inside and just past each limit, the worst and slowest values
in both orders, the failures of a run that cannot be judged, and real ngspice runs on the
LVS schematics (repeatability of the seed; the planted weak design of
tests/cases/mc/, which must fail at one mismatch corner alone); the chunks of a corner (count,
seeds, indices) and the subset of the kit's library section against the whole section.

Static hold (issue 30): the hold states of every cell from its next_state, the static check on
made-up DC points just inside and just past its limit, one failing sample and one failing
state among passing ones, the worst static margin in both orders, every way a DC result can be
missing or garbled (each fails), the inner-loop guard, real ngspice runs on a made-up netlist
in which nothing holds Y (the nodeset does not hold a state), the transient unchanged by the
nodesets, and the issue's case (tests/fixtures/c-mc-static-hold/): a copy of the project with
the planted Martin cell, laid out and extracted with parasitic C by the project's own steps,
which must fail the static hold at ss with the specification's sample count, naming the state,
and at every other corner of the cell."""
import copy
import math
import re
from pathlib import Path

import numpy as np
import pytest

from dicelo.char import mc
from dicelo.logic import next_state_fn
from dicelo.ngspice import read_wrdata
from dicelo.spec import Device, all_cells, load_spec
from dicelo.tools import ToolError

SPEC = load_spec()
CELLS = {c.name: c for c in all_cells(SPEC)}
C2S, C2W = "dicelo_hd__c2s_1", "dicelo_hd__c2w_1"
CASES = Path(__file__).resolve().parents[1] / "cases" / "mc"
WEAK = CASES / "dicelo_hd__c2w_1_strong_keeper.spice"
MC = SPEC["mc"]


# ------------------------------------------------------------------------------ specification
def test_the_sample_count_shows_the_target_at_the_confidence_and_one_fewer_does_not():
    y, c = MC["yield_target"], MC["confidence"]
    n = mc.sample_count(y, c)
    assert 1 - y ** n >= c > 1 - y ** (n - 1)
    assert mc.sample_count(0.99, 0.90) == 230 and mc.sample_count(0.999, 0.90) == 2302


@pytest.mark.parametrize("y,c", [(0, 0.9), (1, 0.9), (0.99, 0), (0.99, 1), (1.2, 0.9), (0.99, -0.1)])
def test_a_target_or_confidence_outside_0_1_is_refused(y, c):
    with pytest.raises(mc.McError):
        mc.sample_count(y, c)


def test_the_mismatch_corners_are_the_specifications():
    """tt_mm and ss_mm at the [corners] temperatures and supplies for every cell; sf_mm and
    fs_mm for the Martin cell alone; each overwrite limit as the specification states."""
    for name in CELLS:
        cs = {c.name: c for c in mc.corners_for(name, SPEC)}
        want = {"tt", "ss"} | ({"sf", "fs"} if name == C2W else set())
        assert set(cs) == want, name
        for k in ("tt", "ss"):
            assert cs[k].temp_c == SPEC["corners"][k]["temp_c"]
            assert cs[k].vdd == SPEC["corners"][k]["vdd"]
        for k, c in cs.items():
            assert c.lib_section == f"{k}_mm"
            assert c.overwrite_ns_max == MC["corners"][k]["overwrite_ns_max"]


def test_a_cell_without_a_corner_is_refused():
    spec = copy.deepcopy(SPEC)
    spec["mc"]["corners"] = {"sf": dict(MC["corners"]["sf"])}
    with pytest.raises(mc.McError, match=f"{C2S}: no mismatch corner"):
        mc.corners_for(C2S, spec)


# ------------------------------------------------------------------------------ stimulus
@pytest.mark.parametrize("name", sorted(CELLS))
def test_the_phases_of_every_cell_hold_and_overwrite_by_its_next_state(name):
    cell = CELLS[name]
    f = next_state_fn(cell)
    ph = mc.phases(cell)
    assert [p[0] for p in ph] == ["start", *mc.CHECKS]
    start, h0, up, h1, down = (p[1] for p in ph)
    assert start == (0,) * len(cell.inputs) and f(start, 0) == 0
    assert h0 == h1 and f(h0, 0) == 0 and f(h0, 1) == 1            # holds either value
    assert f(up, 0) == 1 and f(up, 1) == 1                          # sets Y
    assert f(down, 1) == 0 and f(down, 0) == 0                      # clears Y
    if "RESET_B" in cell.inputs:
        assert h0[cell.inputs.index("RESET_B")] == 1


def test_a_cell_that_holds_nothing_is_refused():
    c = CELLS[C2S]
    comb = copy.copy(c)
    comb.next_state = "A & B"
    with pytest.raises(mc.McError, match="holds both values"):
        mc.phases(comb)


# ------------------------------------------------------------------------------ judging
CORNER = mc.corners_for(C2S, SPEC)[0]          # tt
P = MC["phase_ns"] * 1e-9
RAMP = MC["input_ramp_ns"] * 1e-9
V = CORNER.vdd
SWING = MC["hold_swing_frac"] * V
LIMIT = CORNER.overwrite_ns_max * 1e-9
T = np.linspace(0, 5 * P, 5001)


def wave(hold0=0.0, hold1=V, rise_ns=0.3, fall_ns=0.3):
    """A made-up output: 0 in the start, at `hold0` in hold 0, reaching V - SWING exactly
    `rise_ns` after the overwrite edge's midpoint (linear from that midpoint), at `hold1` in
    hold 1, reaching SWING `fall_ns` after its edge."""
    y = np.zeros_like(T)
    e1, e2 = 2 * P + RAMP / 2, 4 * P + RAMP / 2
    for i, t in enumerate(T):
        if t < P:
            y[i] = 0.0
        elif t < 2 * P or t < e1:
            y[i] = hold0
        elif t < 3 * P:
            y[i] = min(V, (V - SWING) * (t - e1) / (rise_ns * 1e-9)) if rise_ns else V
        elif t < 4 * P or t < e2:
            y[i] = hold1
        else:
            y[i] = max(0.0, V - (V - SWING) * (t - e2) / (fall_ns * 1e-9)) if fall_ns else 0.0
    return y


def static_points(cell=None, corner=None, n=1, rel=None):
    """Made-up static points (read_static's form) of n samples of `cell` at `corner`, one per
    hold state, each with the rails and inputs the state sets; Y of each sample at its
    state's rail, or at rel[(state index, sample)] volts above the point's ground rail."""
    cell, corner = cell or CELLS[C2S], corner or CORNER
    v, out = corner.vdd, []
    for k, (vec, y) in enumerate(mc.hold_states(cell)):
        off = 0.0 if y else v
        ys = np.array([off + (rel or {}).get((k, i), v * y) for i in range(n)])
        out.append({"state": (vec, y), "vgnd": off, "vpwr": off + v, "y": ys,
                    "inputs": np.array([[off + v * b for b in vec]] * n)})
    return out


def judged(*ys, static=None):
    return mc.judge(T, list(ys), CELLS[C2S], CORNER, SPEC,
                    static=static if static is not None else static_points(n=len(ys)))


def test_a_good_sample_passes_every_check():
    r = judged(wave())
    assert r["failing"] == [] and r["yield"] == 1 and r["samples"] == 1
    assert r["slowest_overwrite_ns"] == pytest.approx(0.3, abs=0.01)


@pytest.mark.parametrize("check,inside,past", [
    ("hold 0", {"hold0": SWING * 0.99}, {"hold0": SWING * 1.01}),
    ("hold 1", {"hold1": V - SWING * 0.99}, {"hold1": V - SWING * 1.01}),
    ("overwrite to 1", {"rise_ns": CORNER.overwrite_ns_max * 0.98},
     {"rise_ns": CORNER.overwrite_ns_max * 1.02}),
    ("overwrite to 0", {"fall_ns": CORNER.overwrite_ns_max * 0.98},
     {"fall_ns": CORNER.overwrite_ns_max * 1.02}),
])
def test_each_check_passes_just_inside_its_limit_and_fails_just_past_it(check, inside, past):
    assert judged(wave(**inside))["failing"] == []
    r = judged(wave(**past))
    assert r["failing"] == [{"index": 0, "corner": CORNER.name, "checks": [check]}]
    assert r["failures"] == {c: int(c == check) for c in mc.checks(CELLS[C2S])}


@pytest.mark.parametrize("which", ["overwrite to 1", "overwrite to 0"])
def test_an_output_that_never_reaches_the_new_rail_fails(which):
    y = wave()
    sel = (T >= (2 if which == "overwrite to 1" else 4) * P) & (T < (3 if which == "overwrite to 1" else 5) * P)
    y[sel] = V / 2
    r = judged(y)
    assert which in r["failing"][0]["checks"] and r["slowest_overwrite_ns"] is None


def test_an_output_that_reaches_the_rail_and_leaves_it_fails():
    y = wave()
    y[(T > 2.9 * P) & (T < 3 * P)] = V / 2
    assert "overwrite to 1" in judged(y)["failing"][0]["checks"]


def test_one_sample_failing_among_passing_ones_is_the_only_one_named():
    r = judged(wave(), wave(hold0=SWING * 1.01), wave())
    assert [s["index"] for s in r["failing"]] == [1] and r["yield"] == pytest.approx(2 / 3)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_margin_and_slowest_overwrite_in_both_orders(order):
    """Unequal samples in both orders: the worst hold margin is the least, the slowest
    overwrite the greatest (min and max trading places fails)."""
    ys = [wave(hold0=0.05, rise_ns=0.2), wave(hold1=V - 0.1, fall_ns=0.6)][::order]
    r = judged(*ys)
    assert r["worst_hold_margin_v"] == pytest.approx(SWING - 0.1, abs=1e-6)
    assert r["slowest_overwrite_ns"] == pytest.approx(0.6, abs=0.01)


def test_a_run_that_stopped_early_is_refused():
    cut = T < 4.5 * P
    with pytest.raises(mc.McError, match="stopped"):
        mc.judge(T[cut], [wave()[cut]], CELLS[C2S], CORNER, SPEC, static=static_points())


@pytest.mark.parametrize("bad", ["missing", "short", "nan"])
def test_a_sample_without_a_whole_waveform_is_refused(bad):
    y = {"missing": None, "short": wave()[:-10], "nan": np.where(T > P, np.nan, 0.0)}[bad]
    with pytest.raises(mc.McError, match="sample 1 has no whole waveform"):
        judged(wave(), y)


def test_a_wrdata_file_lacking_a_samples_column_is_refused(tmp_path):
    f = tmp_path / "mc.data"
    f.write_text("0 0 0 0\n1e-9 0 1e-9 0\n")        # two vectors written, three asked for
    with pytest.raises(ToolError, match="columns"):
        read_wrdata(f, ["v(y_0)", "v(y_1)", "v(y_2)"])


def test_below_target_names_each_failing_corner_with_its_yield():
    good = {"cell": C2W, "lib_section": "tt_mm", "samples": 10, "failing": [],
            "failures": {c: 0 for c in mc.CHECKS}, "yield": 1.0}
    bad = dict(good, lib_section="sf_mm", failing=[{"index": 3, "corner": "sf",
                                                   "checks": ["overwrite to 0"]}],
               failures={c: int(c == "overwrite to 0") for c in mc.CHECKS})
    bad["yield"] = 0.9
    rows = mc.below_target({"tt": good, "sf": bad}, SPEC)
    assert len(rows) == 1 and "at sf (sf_mm): 1 of 10 samples fail (overwrite to 0 1)" in rows[0]
    assert "yield 90.00 %" in rows[0]


# ------------------------------------------------------------------------------ real runs
def _spec_with(corners: list[str]) -> dict:
    spec = copy.deepcopy(SPEC)
    spec["mc"]["corners"] = {k: dict(MC["corners"][k], cells=list(CELLS)) for k in corners}
    return spec


def test_the_same_seed_gives_the_same_figures_and_another_seed_others(tmp_path):
    cell, spec = CELLS[C2S], _spec_with(["tt"])
    runs = [mc.check_cell(cell, spec, tmp_path / f"r{k}", netlist=cell.schematic, n=4, seed=s)["tt"]
            for k, s in enumerate((5, 5, 6))]
    for r in runs:
        assert r["samples"] == 4 and r["failing"] == [] and len(r["per_sample"]) == 4
        # index, four figures of the transient and the static margin of each hold state
        assert all(len(s) == 5 + len(mc.hold_states(cell)) for s in r["per_sample"])
        assert r["static_failing_samples"] == 0 and r["worst_static_margin_v"] > 0
    assert runs[0]["per_sample"] == runs[1]["per_sample"]
    assert runs[0]["per_sample"] != runs[2]["per_sample"]
    # the samples of one run differ from each other: each copy drew its own devices
    times = [s["overwrite to 0 ns"] for s in runs[0]["per_sample"]]
    assert len(set(times)) == len(times)


def test_the_planted_weak_design_fails_its_one_corner_alone_and_prints_its_samples(tmp_path, capsys):
    """DELIBERATE TEST BUG (tests/cases/mc): the Martin cell with a stronger keeper; at sf_mm
    some samples cannot be overwritten, at tt_mm, ss_mm and fs_mm none fail."""
    assert WEAK.read_text().startswith("* DELIBERATE TEST BUG")
    cell = CELLS[C2W]
    res = mc.check_cell(cell, SPEC, tmp_path, netlist=WEAK, n=20)
    assert set(res) == {"tt", "ss", "sf", "fs"}
    assert res["sf"]["failing"] and all(s["checks"] == ["overwrite to 0"] for s in res["sf"]["failing"])
    assert all(res[k]["failing"] == [] for k in ("tt", "ss", "fs"))
    out = capsys.readouterr().out
    for s in res["sf"]["failing"]:
        assert f"sample {s['index']} at sf (sf_mm) failed overwrite to 0" in out
    rows = mc.below_target(res, SPEC)
    assert len(rows) == 1 and "at sf (sf_mm)" in rows[0]


def test_the_product_cell_is_not_the_weak_design():
    assert "l=1.2" not in CELLS[C2W].schematic.read_text()
    assert "XMN4 Yb Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.5" in CELLS[C2W].schematic.read_text()


def test_a_missing_mismatch_section_fails(tmp_path):
    spec = _spec_with(["tt"])
    spec["mc"]["corners"]["tt"]["lib_section"] = "nokit_mm"
    cell = CELLS[C2S]
    with pytest.raises(mc.McError):
        mc.check_cell(cell, spec, tmp_path, netlist=cell.schematic, n=2)


def test_a_missing_netlist_fails(tmp_path):
    cell = CELLS[C2S]
    with pytest.raises(ToolError, match="missing or empty"):
        mc.check_cell(cell, _spec_with(["tt"]), tmp_path, netlist=tmp_path / "none.spice", n=2)


# ------------------------------------------------------------------------------ report and list
def _result(name, corner, failing=(), n=2):
    r = judged(*[wave()] * n)
    r.update(cell=name, corner=corner, lib_section=f"{corner}_mm", wall_s=1.0)
    if failing:
        r["failing"] = [{"index": 1, "corner": corner, "checks": ["hold 0"]}]
        r["failures"] = {c: int(c == "hold 0") for c in mc.CHECKS}
        r["yield"] = 0.5
    return r


def test_the_unmet_list_holds_a_cell_without_results_a_missing_corner_and_a_failing_one():
    from dicelo.unmet import mc_rows
    assert mc_rows(C2S, None, SPEC) == [f"[loop] Monte Carlo hold and overwrite yield: {C2S} has "
                                        "no results in this run"]
    n = mc.sample_count(MC["yield_target"], MC["confidence"])
    assert mc_rows(C2S, {"tt": _result(C2S, "tt", n=n)}, SPEC) == [
        f"[loop] Monte Carlo hold and overwrite yield: {C2S} has no results at ss"]
    full = {k: _result(C2W, k, failing=(k == "fs"), n=n) for k in ("tt", "ss", "sf", "fs")}
    rows = mc_rows(C2W, full, SPEC)
    assert len(rows) == 1 and rows[0].startswith(f"[figure] {C2W}: Monte Carlo at fs (fs_mm)")
    assert mc_rows(C2W, {k: _result(C2W, k, n=n) for k in ("tt", "ss", "sf", "fs")}, SPEC) == []


def test_the_report_gives_every_cell_and_corner_and_the_failing_samples():
    from dicelo.report import mc_report
    results = {"run": "run X", "cells": {C2S: {"mc": {k: _result(C2S, k) for k in ("tt", "ss")}},
                                         C2W: {"mc": {"sf": _result(C2W, "sf", failing=True)}},
                                         "dicelo_hd__c2v_1": {}}}
    text = mc_report(results, SPEC)
    assert "run X" in text
    assert f"| {C2S} | tt (tt_mm) | 2 | 0 | 0 | 0 | 0 |" in text
    assert f"| {C2W} | sf (sf_mm) | 2 | 1 | 0 | 0 | 0 |" in text
    assert "| dicelo_hd__c2v_1 | - | not run in this build |" in text
    assert f"- {C2W} at sf: sample 1: hold 0" in text


# ------------------------------------------------------------------------------ sample count
N = mc.sample_count(MC["yield_target"], MC["confidence"])


@pytest.mark.parametrize("count,rows", [(N - 1, 1), (N, 0)])
def test_a_corner_with_fewer_samples_than_n_is_below_target_and_one_with_n_is_not(count, rows):
    """N - 1 passing samples cannot show the target at the confidence: a row of the verdict
    (and of the unmet list); N passing samples: none."""
    from dicelo.unmet import mc_rows
    res = {k: _result(C2S, k, n=count) for k in ("tt", "ss")}
    assert all(r["failing"] == [] and r["samples"] == count for r in res.values())
    got = mc.verdict_rows(res, SPEC)
    assert len(got) == rows * 2
    for row in got:
        assert f"{N - 1} samples, fewer than the {N}" in row
    assert len(mc_rows(C2S, res, SPEC)) == rows * 2
    assert mc.below_target(res, SPEC) == []


# ------------------------------------------------------------------------------ chunks
def test_the_chunks_of_a_corner_hold_exactly_n_samples_each_index_once():
    size = MC["chunk_samples"]
    for n in (1, size - 1, size, size + 1, N, 2 * size + 3):
        ch = mc.chunks(n, MC["seed"], SPEC)
        assert sum(c["count"] for c in ch) == n
        idx = [i for c in ch for i in range(c["first"], c["first"] + c["count"])]
        assert idx == list(range(n))
        assert all(c["count"] == size for c in ch[:-1]) and 1 <= ch[-1]["count"] <= size
        assert [c["chunk"] for c in ch] == list(range(len(ch)))


def test_each_chunk_has_its_own_seed_and_the_same_seed_on_every_call():
    a = mc.chunks(N, MC["seed"], SPEC)
    assert len(a) > 1                                   # the specification's N is chunked
    assert len({c["seed"] for c in a}) == len(a)        # distinct per chunk
    assert a == mc.chunks(N, MC["seed"], SPEC)          # repeatable
    other = mc.chunks(N, MC["seed"] + 1, SPEC)          # another base seed: no seed shared
    assert not {c["seed"] for c in a} & {c["seed"] for c in other}


def test_more_chunks_than_the_seed_stride_or_no_sample_is_refused():
    spec = copy.deepcopy(SPEC)
    spec["mc"]["chunk_samples"] = 1
    spec["mc"]["chunk_seed_stride"] = 3
    assert len(mc.chunks(3, 1, spec)) == 3
    with pytest.raises(mc.McError, match="chunk_seed_stride"):
        mc.chunks(4, 1, spec)
    with pytest.raises(mc.McError, match="at least 1"):
        mc.chunks(0, 1, SPEC)


def test_a_failing_sample_in_the_last_chunk_is_reported_with_its_index_over_the_corner(
        tmp_path, monkeypatch, capsys):
    """Made-up waveforms in place of ngspice (run_session): chunks of 2 for 5 samples, the
    last chunk's only sample (index 4 of the corner) leaves its hold-0 swing."""
    spec = _spec_with(["tt"])
    spec["mc"]["chunk_samples"] = 2
    seen = []

    def fake(netlist, lib, cell, corner, n, seed, run_dir, spec_):
        seen.append((n, seed))
        bad = wave(hold0=SWING * 1.01)
        return T, [bad if n == 1 else wave() for _ in range(n)], static_points(cell, corner, n), 0.1
    monkeypatch.setattr(mc, "run_session", fake)
    cell = CELLS[C2S]
    res = mc.check_cell(cell, spec, tmp_path, netlist=cell.schematic, n=5)["tt"]
    assert seen == [(c["count"], c["seed"]) for c in mc.chunks(5, MC["seed"], spec)]
    assert res["samples"] == 5 and [s["index"] for s in res["per_sample"]] == [0, 1, 2, 3, 4]
    assert res["failing"] == [{"index": 4, "corner": "tt", "checks": ["hold 0"]}]
    assert len(res["sessions"]) == 3
    assert "sample 4 at tt (tt_mm) failed hold 0" in capsys.readouterr().out


def test_a_chunk_that_returns_too_few_waveforms_is_refused(tmp_path, monkeypatch):
    spec = _spec_with(["tt"])
    spec["mc"]["chunk_samples"] = 2
    monkeypatch.setattr(mc, "run_session",
                        lambda netlist, lib, cell, corner, n, seed, run_dir, spec_:
                        (T, [wave()], static_points(cell, corner, 1), 0.1))
    cell = CELLS[C2S]
    with pytest.raises(mc.McError, match="chunk 0 gave 1 waveforms for 2 samples"):
        mc.check_cell(cell, spec, tmp_path, netlist=cell.schematic, n=3)


def test_chunks_draw_their_own_samples_and_a_chunk_alone_repeats_its_figures(tmp_path):
    """Real runs (schematic, tt_mm): 5 samples in chunks of 2; the run repeated gives the same
    per-sample figures; chunk 1 run alone with its seed gives samples 2 and 3 again; the two
    chunks' samples differ (each chunk its own draw)."""
    spec = _spec_with(["tt"])
    spec["mc"]["chunk_samples"] = 2
    cell = CELLS[C2S]
    runs = [mc.check_cell(cell, spec, tmp_path / f"r{k}", netlist=cell.schematic, n=5)["tt"]
            for k in range(2)]
    assert runs[0]["per_sample"] == runs[1]["per_sample"]
    assert [s["seed"] for s in runs[0]["sessions"]] == [c["seed"] for c in mc.chunks(5, MC["seed"], spec)]
    corner = mc.corners_for(C2S, spec)[0]
    ch = mc.chunks(5, MC["seed"], spec)[1]
    lib = mc.model_subset(cell.schematic, corner.lib_section, spec, tmp_path)
    t, ys, static, _ = mc.run_session(cell.schematic, lib, cell, corner, ch["count"], ch["seed"],
                                      tmp_path / "alone", spec)
    alone = mc.judge_samples(t, ys, cell, corner, spec, first=ch["first"], static=static)
    assert [{k: v for k, v in s.items() if k != "failed"} for s in alone] == runs[0]["per_sample"][2:4]
    times = [s["overwrite to 0 ns"] for s in runs[0]["per_sample"]]
    assert len(set(times)) == len(times)


# ------------------------------------------------------------------------------ model subset
def test_the_subset_of_the_kit_section_gives_the_figures_of_the_whole_section(tmp_path):
    """Same seed, same deck, the kit's whole tt_mm section against model_subset's: identical
    per-sample figures (every parameter line kept, so the draw is the same)."""
    from dicelo.ngspice import model_lib
    cell = CELLS[C2S]
    corner = mc.corners_for(C2S, SPEC)[0]
    sub = mc.model_subset(cell.schematic, corner.lib_section, SPEC, tmp_path)
    text = sub.read_text()
    assert ".subckt  sky130_fd_pr__nfet_01v8 " in text and ".subckt  sky130_fd_pr__pfet_01v8 " in text
    assert ".subckt  sky130_fd_pr__nfet_01v8_lvt " not in text   # a device the cell does not use
    figs = []
    for k, lib in enumerate((model_lib(SPEC), sub)):
        t, ys, static, _ = mc.run_session(cell.schematic, lib, cell, corner, 3, 7, tmp_path / f"s{k}",
                                          SPEC)
        figs.append(mc.judge_samples(t, ys, cell, corner, SPEC, static=static))
    assert figs[0] == figs[1]


def test_a_device_the_kit_section_lacks_is_refused(tmp_path):
    """A copy of the schematic with one device renamed to a name no kit file defines."""
    cell = CELLS[C2S]
    bad = tmp_path / "renamed.spice"
    text = cell.schematic.read_text()
    assert "sky130_fd_pr__pfet_01v8 " in text
    bad.write_text(text.replace("sky130_fd_pr__pfet_01v8 ", "sky130_fd_pr__pfet_01v8_nokit ", 1))
    with pytest.raises(mc.McError, match="sky130_fd_pr__pfet_01v8_nokit"):
        mc.model_subset(bad, "tt_mm", SPEC, tmp_path)


def test_a_section_the_kit_lacks_is_refused_by_the_subset(tmp_path):
    with pytest.raises(mc.McError, match="no section 'nokit_mm'"):
        mc.model_subset(CELLS[C2S].schematic, "nokit_mm", SPEC, tmp_path)


# ------------------------------------------------------------------------------ build step
@pytest.mark.parametrize("update", [False, True])
@pytest.mark.parametrize("pex", [True, False])
def test_the_build_runs_the_monte_carlo_after_the_extraction_with_parasitic_c(monkeypatch, update, pex):
    """Each cell's chain (dicelo.build.cell_chain) with stand-ins for its steps: the Monte
    Carlo step runs after the extraction with parasitic C, in a views run too, its results
    in the cell's results and its row in the step table; without that extraction it does
    not run (the extraction's miss is the row)."""
    from dicelo import build
    calls = []

    def ok(name, out=None):
        def f(*a, **k):
            calls.append(name)
            return out if out is not None else {name: True}
        return f

    def no_pex(*a, **k):
        calls.append("pex")
        raise ToolError("planted: no extraction")
    monkeypatch.setattr(build, "step_layout", ok("layout", {"mag": Path("x.mag"), "summary": {}}))
    for name in ("write_gds", "step_magic_drc", "step_klayout_drc", "step_lvs", "step_lef",
                 "step_funcsim", "step_xor"):
        monkeypatch.setattr(build, name, ok(name))
    monkeypatch.setattr(build, "extract", ok("pex") if pex else no_pex)
    monkeypatch.setattr(build, "step_mc", ok("mc", {"tt": "result"}))
    steps, res = build.Steps(), {}
    build.cell_chain(CELLS[C2S], SPEC, update, 0, steps, res)
    rows = [r["step"] for r in steps.rows]
    if pex:
        assert res["mc"] == {"tt": "result"} and calls[-1] == "mc"
        assert calls.index("mc") > calls.index("pex")
        assert rows[-1] == f"{C2S}: Monte Carlo hold and overwrite" and steps.rows[-1]["ok"]
    else:
        assert "mc" not in res and "mc" not in calls
        assert not any("Monte Carlo" in r for r in rows)
        assert [r["step"] for r in steps.failed] == [f"{C2S}: extraction with parasitic C"]


def test_the_build_step_runs_check_cell_on_the_cells_extraction(monkeypatch):
    from dicelo import build
    seen = {}
    monkeypatch.setattr(mc, "check_cell", lambda cell, spec, *a, **k: seen.update(cell=cell.name, a=a, k=k) or {})
    assert build.step_mc(CELLS[C2W], SPEC) == {}
    assert seen == {"cell": C2W, "a": (), "k": {}}       # every corner, N samples, the pex netlist


# ------------------------------------------------------------------------------ static hold
# The inputs of each cell's hold states, written here from each definition's next_state: the
# symmetric C2s hold with A and B apart; c2bp_1 (A & (B | Y)) with A = 1, B = 0 alone; c2r_1
# with A and B apart and RESET_B = 1.
HOLD_INPUTS = {"dicelo_hd__c2s_1": [(0, 1), (1, 0)], "dicelo_hd__c2w_1": [(0, 1), (1, 0)],
               "dicelo_hd__c2v_1": [(0, 1), (1, 0)], "dicelo_hd__c2bp_1": [(1, 0)],
               "dicelo_hd__c2r_1": [(0, 1, 1), (1, 0, 1)]}
NO_HOLD = CASES / "dicelo_hd__c2s_1_no_hold.spice"
STATES = mc.hold_states(CELLS[C2S])
TOL = MC["static_source_tol_v"]


@pytest.mark.parametrize("name", sorted(CELLS))
def test_the_hold_states_of_every_cell_come_from_its_next_state(name):
    cell = CELLS[name]
    f = next_state_fn(cell)
    got = mc.hold_states(cell)
    assert set(HOLD_INPUTS) == set(CELLS)
    assert got == [(v, y) for v in HOLD_INPUTS[name] for y in (0, 1)]
    assert all(f(v, 0) == 0 and f(v, 1) == 1 for v, _ in got)
    names = [mc.state_name(cell, v, y) for v, y in got]
    assert mc.checks(cell) == mc.CHECKS + tuple(names) and len(set(names)) == len(names)
    assert mc.inner_loops(cell) == []          # every loop of the definition passes through Y


def test_the_state_names_give_every_input_and_y():
    assert mc.state_name(CELLS["dicelo_hd__c2r_1"], (0, 1, 1), 1) == "static hold A=0 B=1 RESET_B=1 Y=1"
    assert [mc.state_name(CELLS[C2S], v, y) for v, y in STATES] == [
        "static hold A=0 B=1 Y=0", "static hold A=0 B=1 Y=1",
        "static hold A=1 B=0 Y=0", "static hold A=1 B=0 Y=1"]


def test_a_cell_that_holds_no_state_is_refused_by_the_static_check():
    comb = copy.copy(CELLS[C2S])
    comb.next_state = "A & B"
    with pytest.raises(mc.McError, match="holds Y at no input vector"):
        mc.hold_states(comb)


@pytest.mark.parametrize("k", range(len(STATES)))
def test_the_static_check_passes_just_inside_its_limit_and_fails_just_past_it(k):
    """Y of the DC point 0.99 and 1.01 swings away from the state's rail, for each state."""
    vec, y = STATES[k]
    name = mc.state_name(CELLS[C2S], vec, y)
    at = (lambda frac: V - SWING * frac) if y else (lambda frac: SWING * frac)
    r = judged(wave(), static=static_points(n=1, rel={(k, 0): at(0.99)}))
    assert r["failing"] == [] and r["static_failing_samples"] == 0
    assert r["worst_static_margin_v"] == pytest.approx(SWING * 0.01, abs=1e-9)
    r = judged(wave(), static=static_points(n=1, rel={(k, 0): at(1.01)}))
    assert r["failing"] == [{"index": 0, "corner": CORNER.name, "checks": [name]}]
    assert r["failures"] == {c: int(c == name) for c in mc.checks(CELLS[C2S])}
    assert r["static_failing_samples"] == 1
    assert r["worst_static_margin_v"] == pytest.approx(-SWING * 0.01, abs=1e-9)


def test_one_sample_that_loses_a_state_among_holding_ones_is_the_only_one_counted():
    """Sample 1 of three ends A=0 B=1 Y=1's point at mid-rail (its keeper lost the state)."""
    r = judged(wave(), wave(), wave(), static=static_points(n=3, rel={(1, 1): V / 2}))
    assert r["failing"] == [{"index": 1, "corner": CORNER.name, "checks": ["static hold A=0 B=1 Y=1"]}]
    assert r["static_failing_samples"] == 1 and r["yield"] == pytest.approx(2 / 3)
    rows = mc.below_target({"tt": dict(r, lib_section="tt_mm")}, SPEC)
    assert len(rows) == 1 and "1 of 3 samples fail (static hold A=0 B=1 Y=1 1)" in rows[0]


def test_one_state_lost_among_holding_ones_is_the_only_one_failed():
    """Both samples lose A=1 B=0 Y=1 (Y at 0 V) and hold the three other states."""
    r = judged(wave(), wave(), static=static_points(n=2, rel={(3, 0): 0.0, (3, 1): 0.0}))
    lost = "static hold A=1 B=0 Y=1"
    assert r["failures"] == {c: 2 * (c == lost) for c in mc.checks(CELLS[C2S])}
    assert all(s["checks"] == [lost] for s in r["failing"]) and len(r["failing"]) == 2
    assert r["worst_static_margin_v"] == pytest.approx(-(V - SWING), abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_static_margin_is_the_least_in_both_orders(order):
    """Sample a: A=0 B=1 Y=0 at 0.05 V; sample b: A=1 B=0 Y=1 0.1 V under VDD."""
    rel = [{0: 0.05}, {3: V - 0.1}][::order]
    pts = static_points(n=2, rel={(k, i): x for i, d in enumerate(rel) for k, x in d.items()})
    r = judged(wave(), wave(), static=pts)
    assert r["worst_static_margin_v"] == pytest.approx(SWING - 0.1, abs=1e-9)
    assert r["failing"] == []


def _garble(kind: str) -> list[dict]:
    pts = static_points(n=2)
    if kind == "no points":
        return []
    if kind == "a state missing":
        del pts[1]
    elif kind == "states swapped":
        pts[0], pts[1] = pts[1], pts[0]
    elif kind == "ground past tolerance":
        pts[2]["vgnd"] += TOL * 1.01
    elif kind == "supply past tolerance":
        pts[1]["vpwr"] -= TOL * 1.01
    elif kind == "an input past tolerance":
        pts[3]["inputs"][1][0] += TOL * 1.01
    elif kind == "a Y = 0 point not raised":          # rails and inputs of a Y = 1 point
        pts[0].update(vgnd=0.0, vpwr=V, inputs=pts[0]["inputs"] - V, y=pts[0]["y"] - V)
    elif kind == "a sample missing":
        pts[1]["y"] = pts[1]["y"][:1]
    elif kind == "inputs of one sample":
        pts[2]["inputs"] = pts[2]["inputs"][:1]
    elif kind == "not finite":
        pts[1]["y"][0] = np.nan
    elif kind == "input not finite":
        pts[0]["inputs"][0][1] = np.inf
    return pts


@pytest.mark.parametrize("kind", ["no points", "a state missing", "states swapped",
                                  "ground past tolerance", "supply past tolerance",
                                  "an input past tolerance", "a Y = 0 point not raised",
                                  "a sample missing", "inputs of one sample", "not finite",
                                  "input not finite"])
def test_a_missing_or_garbled_static_point_fails(kind):
    with pytest.raises(mc.McError):
        judged(wave(), wave(), static=_garble(kind))


def test_rails_and_inputs_just_inside_the_source_tolerance_pass():
    pts = static_points(n=2)
    pts[2]["vgnd"] += TOL * 0.99
    pts[1]["vpwr"] -= TOL * 0.99
    pts[3]["inputs"][1][0] += TOL * 0.99
    assert judged(wave(), wave(), static=pts)["failing"] == []


def _write_point(path: Path, values: list[float], rows: int = 1):
    path.write_text("".join(" ".join(f"0 {float(x)!r}" for x in values) + "\n" for _ in range(rows)))


def _points_on_disk(d: Path, n: int = 2) -> list[dict]:
    cell = CELLS[C2S]
    pts = static_points(n=n)
    for k, p in enumerate(pts):
        vals = [p["vgnd"], p["vpwr"], *p["y"], *p["inputs"].ravel()]
        assert len(vals) == len(mc.static_vectors(cell, n))
        _write_point(d / mc.STATIC_DATA.format(k=k), vals)
    return pts


def test_the_static_points_are_read_back_as_written(tmp_path):
    pts = _points_on_disk(tmp_path)
    got = mc.read_static(tmp_path, CELLS[C2S], 2)
    assert [g["state"] for g in got] == STATES
    for g, p in zip(got, pts):
        assert (g["vgnd"], g["vpwr"]) == (p["vgnd"], p["vpwr"])
        assert np.array_equal(g["y"], p["y"]) and np.array_equal(g["inputs"], p["inputs"])
    assert judged(wave(), wave(), static=got)["failing"] == []


@pytest.mark.parametrize("kind", ["missing", "empty", "two rows", "a column short", "text"])
def test_a_static_point_file_missing_or_garbled_fails(tmp_path, kind):
    _points_on_disk(tmp_path)
    f = tmp_path / mc.STATIC_DATA.format(k=2)
    vals = [float(x) for x in f.read_text().split()[1::2]]
    if kind == "missing":
        f.unlink()
    elif kind == "empty":
        f.write_text("")
    elif kind == "two rows":
        _write_point(f, vals, rows=2)
    elif kind == "a column short":
        _write_point(f, vals[:-1])
    elif kind == "text":
        f.write_text(f.read_text().replace("0 ", "x ", 1))
    with pytest.raises(ToolError):                 # McError is a ToolError
        mc.read_static(tmp_path, CELLS[C2S], 2)


def test_a_session_that_writes_no_static_point_fails_though_an_earlier_run_left_some(
        tmp_path, monkeypatch):
    """Points of an earlier run in the session's folder are deleted before it runs: a stand-in
    for ngspice that writes the transient alone makes run_session fail."""
    cell, corner = CELLS[C2S], CORNER
    _points_on_disk(tmp_path, n=2)
    monkeypatch.setattr(mc, "simulate", lambda deck, run_dir, name, vectors, timeout:
                        {"x": T, **{v: wave() for v in vectors}})
    with pytest.raises(mc.McError, match="static point"):
        mc.run_session(cell.schematic, Path("unused.lib"), cell, corner, 2, 1, tmp_path, SPEC)
    assert not list(tmp_path.glob("mc_static*.data"))


def _with_devices(cell, extra, drop=()):
    c = copy.deepcopy(cell)
    c.devices = [d for d in c.devices if d.name not in drop] + [Device(*x) for x in extra]
    return c


def test_a_definition_with_a_loop_that_does_not_pass_through_y_is_refused(tmp_path):
    """Made-up definitions: the Martin cell with a latch of two inverters (p, q) beside it, and
    the Martin cell whose keeper takes its gate from an inverter of Yb (z) instead of Y; each
    has a loop that Y does not cut, and the Monte Carlo refuses it before any run."""
    w = CELLS[C2W]
    latch = _with_devices(w, [("MN8", "nfet_01v8", "p", "q", "VGND", "VNB", 420, 150),
                              ("MP8", "pfet_01v8", "p", "q", "VPWR", "VPB", 420, 150),
                              ("MN9", "nfet_01v8", "q", "p", "VGND", "VNB", 420, 150),
                              ("MP9", "pfet_01v8", "q", "p", "VPWR", "VPB", 420, 150)])
    assert mc.inner_loops(latch) == [["p", "q"]]
    inner = _with_devices(w, [("MN4", "nfet_01v8", "z", "Yb", "VGND", "VNB", 420, 1500),
                              ("MP4", "pfet_01v8", "z", "Yb", "VPWR", "VPB", 420, 500),
                              ("MN8", "nfet_01v8", "Yb", "z", "VGND", "VNB", 420, 150),
                              ("MP8", "pfet_01v8", "Yb", "z", "VPWR", "VPB", 420, 150)],
                          drop=("MN4", "MP4"))
    assert mc.inner_loops(inner) == [["Yb", "na", "pa", "z"]]
    for c in (latch, inner):
        with pytest.raises(mc.McError, match="feedback loops that do not pass through Y"):
            mc.check_cell(c, _spec_with(["tt"]), tmp_path, netlist=w.schematic, n=2)
    assert not list(tmp_path.rglob("mc.log"))        # refused before ngspice ran


def test_the_nodeset_does_not_hold_a_state_that_no_device_keeps(tmp_path):
    """Real ngspice at tt_mm on the made-up netlist in which Y follows B and nothing holds it:
    both samples fail exactly A=0 B=1 Y=0 and A=1 B=0 Y=1 (Y ends at B's rail although the
    nodeset started it at the state's) and hold the two others.  Y = 0 points run with every
    source raised by VDD: since no device holds Y, the Y = 0 and Y = 1 points of one input
    vector are one DC solution, and Y above the ground rail is the same in both: the raise
    does not move a DC point beyond ngspice's convergence tolerance (0.12 mV apart in a run of
    2026-12-18 10:55 UTC; 1 mV allowed here, against the check's swing of 180 mV)."""
    assert NO_HOLD.read_text().startswith("* DELIBERATE TEST BUG")
    cell = CELLS[C2S]
    r = mc.check_cell(cell, _spec_with(["tt"]), tmp_path, netlist=NO_HOLD, n=2)["tt"]
    lost = {"static hold A=0 B=1 Y=0", "static hold A=1 B=0 Y=1"}
    static = {c: k for c, k in r["failures"].items() if c.startswith(mc.STATIC)}
    assert static == {c: 2 * (c in lost) for c in static} and len(static) == 4
    assert r["static_failing_samples"] == 2
    v = mc.corners_for(C2S, _spec_with(["tt"]))[0].vdd
    sw = MC["hold_swing_frac"] * v
    for s in r["per_sample"]:
        for vec, level in (("A=0 B=1", v), ("A=1 B=0", 0.0)):
            rel0 = sw - s[f"static hold {vec} Y=0 margin_v"]
            rel1 = s[f"static hold {vec} Y=1 margin_v"] + v - sw
            assert rel0 == pytest.approx(rel1, abs=1e-3)
            assert rel0 == pytest.approx(level, abs=sw)


def test_the_static_points_leave_the_transient_as_it_was(tmp_path, monkeypatch):
    """The same session with its deck and with the deck as it was before the static points
    (input sources from ngspice's ground, no DC values, no nodesets; schematic of c2s_1,
    tt_mm, three samples): the same time points and the same waveforms to rounding (the
    transient's .ic overrides the nodesets in its operating point and VGND is 0 V; the
    largest difference was 1.5e-7 V here, run of 2026-12-18 11:35 UTC: ngspice's convergence
    tolerances, 1e-6 V allowed), so that the transient's checks judge what they judged before."""
    cell, corner = CELLS[C2S], CORNER
    lib = mc.model_subset(cell.schematic, corner.lib_section, SPEC, tmp_path)
    t1, ys1, st1, _ = mc.run_session(cell.schematic, lib, cell, corner, 3, 5, tmp_path / "with", SPEC)
    orig = mc.deck

    def before(*a, **k):
        text, vectors = orig(*a, **k)
        text = re.sub(r"^(V[AB]_\d+ \S+) vgnd DC \S+ PWL", r"\1 0 PWL", text, flags=re.M)
        return "".join(ln + "\n" for ln in text.splitlines() if not ln.startswith(".nodeset")), vectors
    monkeypatch.setattr(mc, "deck", before)
    monkeypatch.setattr(mc, "read_static", lambda *a: [])     # the old deck's points are not read
    t2, ys2, _, _ = mc.run_session(cell.schematic, lib, cell, corner, 3, 5, tmp_path / "without", SPEC)
    new, old = ((tmp_path / d / "deck.cir").read_text() for d in ("with", "without"))
    assert new.count(".nodeset") == 3 and new.count(" vgnd DC ") == 6
    assert ".nodeset" not in old and " vgnd DC " not in old and old.count(" 0 PWL(") == 6
    assert np.array_equal(t1, t2)
    assert max(float(np.abs(a - b).max()) for a, b in zip(ys1, ys2)) <= 1e-6
    assert mc.judge_static(st1, 3, cell, corner, SPEC)[0]["failed"] == []


# ------------------------------------------------------------------------------ the issue's case
CASE = Path(__file__).resolve().parents[1] / "fixtures" / "c-mc-static-hold"
CASE_TOML, CASE_SPICE = CASE / "c2w_keeper_off_node.toml", CASE / "dicelo_hd__c2w_1_keeper_off_node.spice"


def test_the_case_files_differ_from_the_cell_in_the_keeper_alone():
    """The planted definition and schematic: the Martin cell's own files with MN4 and MP4
    driving kx instead of Yb, and the deliberate-test-bug lines at the top."""
    from dicelo import ROOT
    for planted, real in ((CASE_TOML, ROOT / "cells" / "c2w" / "c2w.toml"),
                          (CASE_SPICE, CELLS[C2W].schematic)):
        p, r = planted.read_text().splitlines(), real.read_text().splitlines()
        assert "Deliberate test bug" in p[0]
        body = [ln for ln in p if "eliberate test bug" not in ln and not ln.startswith(
            ("# node kx", "# the definition of"))]
        changed = [(a, b) for a, b in zip(body, r) if a != b]
        assert len(body) == len(r) and len(changed) == 2, changed
        assert all(a.replace("kx", "Yb", 1) == b for a, b in changed)


@pytest.fixture(scope="module")
def planted_pex(tmp_path_factory):
    """A copy of the project (its dicelo/ and cells/; rules/ and spec/ linked) with the case's
    definition and schematic in place of cells/c2w's, laid out by the copy's own layout step
    (dicelo.layout.bench.run_layout, a fresh process) and extracted with parasitic C
    (dicelo.signoff.magic.extract): the planted cell and its extraction."""
    import shutil
    from dicelo import ROOT
    from dicelo.layout import bench
    from dicelo.signoff.magic import extract
    from dicelo.spec import load_cell
    d = tmp_path_factory.mktemp("mc_static_case")
    dest = d / "copy"
    shutil.copytree(ROOT / "dicelo", dest / "dicelo", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "cells", dest / "cells")
    for name in ("rules", "spec"):
        (dest / name).symlink_to(ROOT / name)
    shutil.copy(CASE_TOML, dest / "cells" / "c2w" / "c2w.toml")
    shutil.copy(CASE_SPICE, dest / "cells" / "c2w" / f"{C2W}.spice")
    mp = pytest.MonkeyPatch()
    try:
        mp.setattr(bench, "ROOT", dest)
        mp.setattr(bench, "run_info", lambda: {"commit": "copy", "utc": "-", "host": "-", "cpu": "-"})
        bench.run_layout(C2W, d / "layout", SPEC)
    finally:
        mp.undo()
    assert str(dest) in (d / "layout" / "cmd.txt").read_text()
    pex = extract(d / "layout" / f"{C2W}.mag", C2W, d / "pex", True)
    cell = load_cell("c2w", 1, SPEC, dest / "cells" / "c2w")
    return cell, pex, d


def _keeper_and_inverter_nodes(pex: Path) -> tuple[set[str], set[str]]:
    """The non-rail channel nodes of the long keeper devices (L 1.5 and 0.5 um) and the gate
    nodes of the devices that drive Y, from an extracted netlist."""
    keep, gates = set(), set()
    for ln in pex.read_text().splitlines():
        tok = ln.split()
        if not tok or tok[0][0] not in "Xx":
            continue
        d, g, s = tok[1:4]
        ll = next(float(t[2:]) for t in tok if t.startswith("l="))
        if ll in (1.5, 0.5):
            keep |= {d, s} - {"VPWR", "VGND"}
        elif "Y" in (d, s):
            gates.add(g)
    return keep, gates


@pytest.mark.xdist_group("mc_static_case")
def test_the_issue_case_fails_the_static_hold_at_ss_naming_the_state(planted_pex, tmp_path, capsys):
    """The planted cell, the specification's sample count at ss_mm: every sample loses Y = 1
    with A and B apart at DC (the keeper drives kx, nothing keeps Yb) and the run is below
    target on the static hold, naming the states; the transient's four checks pass it, as in
    the issue."""
    cell, pex, _ = planted_pex
    keep, gates = _keeper_and_inverter_nodes(pex)
    assert keep and gates and not keep & gates        # the extraction is the planted design
    spec = _spec_with(["ss"])
    n = mc.sample_count(MC["yield_target"], MC["confidence"])
    r = mc.check_cell(cell, spec, tmp_path, netlist=pex)["ss"]
    assert r["samples"] == n
    lost = ("static hold A=0 B=1 Y=1", "static hold A=1 B=0 Y=1")
    assert all(r["failures"][c] == n for c in lost)
    assert all(r["failures"][c] == 0 for c in mc.CHECKS)
    assert r["static_failing_samples"] == n and r["yield"] == 0
    rows = mc.verdict_rows({"ss": r}, spec)
    assert len(rows) == 1 and all(f"{c} {n}" in rows[0] for c in lost)
    assert f"sample 0 at ss (ss_mm) failed {lost[0]}" in capsys.readouterr().out


@pytest.mark.xdist_group("mc_static_case")
def test_the_issue_case_fails_the_static_hold_at_every_corner_of_the_cell(planted_pex, tmp_path):
    """The planted cell at tt, sf and fs (ss above), four samples each: every corner has
    samples that fail a static hold state."""
    cell, pex, _ = planted_pex
    corners = [c.name for c in mc.corners_for(C2W, SPEC) if c.name != "ss"]
    assert corners == ["tt", "sf", "fs"]
    spec = copy.deepcopy(SPEC)
    spec["mc"]["corners"] = {k: v for k, v in MC["corners"].items() if k in corners}
    res = mc.check_cell(cell, spec, tmp_path, netlist=pex, n=4)
    for k in corners:
        assert res[k]["static_failing_samples"] > 0, k
        assert res[k]["failures"]["static hold A=0 B=1 Y=1"] == 4, k
