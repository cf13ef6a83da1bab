"""The independent bench's stimulus and measurement from the judged Liberty's header
(dicelo.char.libframe, dicelo.char.charlib's independent part): the frame read from the file,
a header missing a key or garbled fails the check, the deck's ramps and levels follow the
header and not the main bench's settings, the judge reads the file's units, and the build's
independent step judges the Liberty its Liberty step characterised beside the committed one."""
from __future__ import annotations

import copy
import dataclasses
import re
from pathlib import Path

import pytest

from dicelo import paths
from dicelo.char import charlib, libframe, liberty, liberty_step
from dicelo.spec import load_spec

import test_charlib as tc
import test_liberty as tl

SPEC = load_spec()
CELL = "dicelo_hd__c2s_1"
CORNERS = list(SPEC["corners"])
MATCH = float(SPEC["liberty"]["index_match_rel"])


def committed_text(corner: str = "tt") -> str:
    return tl.committed(corner).read_text()


def write_variant(tmp_path: Path, what: str, edit, corner: str = "tt", name: str = "bad.lib",
                  cell: str | None = None) -> Path:
    """The committed Liberty with edit(text) applied (to `cell`'s group alone when given),
    first line naming the deliberate test bug."""
    return tl.damaged(tl.committed(corner), tmp_path / name, what, edit, cell=cell)


def no_bench(*a, **k):
    raise AssertionError("the bench ran although no header was read")


# --------------------------------------------------------------------------- the frame


@pytest.mark.parametrize("corner", CORNERS)
def test_frame_of_the_committed_liberty_is_the_specs(corner):
    fr = libframe.read_frame(tl.committed(corner), MATCH)
    lib, c = SPEC["liberty"], SPEC["corners"][corner]
    assert fr.vdd == pytest.approx(c["vdd"]) and fr.temp_c == c["temp_c"] and fr.derate == 1.0
    assert fr.slew_lower == (lib["slew_lower_pct"] / 100,) * 2
    assert fr.slew_upper == (lib["slew_upper_pct"] / 100,) * 2
    assert fr.input_th == fr.output_th == (lib["delay_threshold_pct"] / 100,) * 2
    assert fr.index_1 == tuple(lib["index_1_slew_ns"]) and fr.index_2 == tuple(lib["index_2_load_pf"])
    assert (fr.time_s, fr.cap_f, fr.power_w) == pytest.approx((1e-9, 1e-12, 1e-9))
    assert fr.energy_j == pytest.approx(1e-12)
    # a ramp at index_1 value s rises from 0 to VDD in s / (0.8 - 0.2)
    assert fr.ramp_s(2, "rise") == pytest.approx(lib["index_1_slew_ns"][2] * 1e-9 / 0.6)


def test_ramp_and_transition_follow_thresholds_and_derate():
    """Thresholds 30/70 with derate 0.5 (the Liberty reference's example): a library value of
    80 ps is 40 ps from 30 % to 70 %, a ramp of 100 ps from 0 to 100 %; rise and fall
    thresholds apart give rise and fall ramps apart."""
    fr = dataclasses.replace(libframe.read_frame(tl.committed("tt"), MATCH), derate=0.5,
                             slew_lower=(0.3, 0.1), slew_upper=(0.7, 0.9), index_1=(0.08,))
    assert fr.ramp_s(0, "rise") == pytest.approx(100e-12)
    assert fr.ramp_s(0, "fall") == pytest.approx(50e-12)
    assert fr.transition_from_measured(40e-12) == pytest.approx(80e-12)
    assert fr.slew_levels("rise") == (0.3, 0.7) and fr.slew_levels("fall") == (0.9, 0.1)


HEADER_LINES = {k: rf"\n\s*{k} : [^;]*;" for k in libframe.HEADER_KEYS}
HEADER_LINES["capacitive_load_unit"] = r'\n\s*capacitive_load_unit \([^)]*\);'


@pytest.mark.parametrize("key", list(HEADER_LINES))
def test_header_missing_a_key_fails_the_check(tmp_path, monkeypatch, key):
    bad = write_variant(tmp_path, f"{key} removed",
                        lambda t: re.sub(HEADER_LINES[key], "", t, count=1))
    monkeypatch.setattr(charlib, "independent_many", no_bench)
    miss = charlib.independent_check("tt", "schematic", SPEC, tmp_path / "run", lib_path=bad,
                                     cells=[CELL])
    assert len(miss) == 1 and f"the header has no {key}" in miss[0] and "not run" in miss[0], miss


GARBLED = {
    "threshold not a number": ("slew_upper_threshold_pct_rise : 80;",
                               "slew_upper_threshold_pct_rise : eighty;"),
    "threshold at 100 %": ("input_threshold_pct_fall : 50;", "input_threshold_pct_fall : 100;"),
    "threshold at 0 %": ("output_threshold_pct_rise : 50;", "output_threshold_pct_rise : 0;"),
    "lower above upper": ("slew_lower_threshold_pct_fall : 20;",
                          "slew_lower_threshold_pct_fall : 85;"),
    "derate 0": ("slew_derate_from_library : 1;", "slew_derate_from_library : 0;"),
    "derate above 1": ("slew_derate_from_library : 1;", "slew_derate_from_library : 1.5;"),
    "unknown time unit": ('time_unit : "1ns";', 'time_unit : "1fortnight";'),
    "unknown voltage unit": ('voltage_unit : "1V";', 'voltage_unit : "1kV";'),
    "unknown power unit": ('leakage_power_unit : "1nW";', 'leakage_power_unit : "1nJ";'),
    "unknown cap unit": ('capacitive_load_unit (1, "pf");', 'capacitive_load_unit (1, "furlong");'),
    "cap unit without a number": ('capacitive_load_unit (1, "pf");',
                                  'capacitive_load_unit ("pf");'),
    "negative supply": ("nom_voltage : 1.8;", "nom_voltage : -1.8;"),
    "one table's axis moved": ('index_1 ("0.01, 0.05, 0.2");\n                    index_2',
                               'index_1 ("0.01, 0.06, 0.2");\n                    index_2'),
    "file cut": ("}\n", ""),
}


@pytest.mark.parametrize("what", list(GARBLED))
def test_garbled_header_fails_the_check(tmp_path, monkeypatch, what):
    old, new = GARBLED[what]
    text = committed_text()
    assert old in text, what
    if what == "file cut":
        edit = lambda t: t[:t.rindex(old)]                           # noqa: E731
    else:
        edit = lambda t: t.replace(old, new, 1)                        # noqa: E731
    bad = write_variant(tmp_path, what, edit)
    monkeypatch.setattr(charlib, "independent_many", no_bench)
    miss = charlib.independent_check("tt", "schematic", SPEC, tmp_path / "run", lib_path=bad,
                                     cells=[CELL])
    assert len(miss) == 1 and "header not read" in miss[0], miss


@pytest.mark.parametrize("factor,ok", [(1 + 0.5 * MATCH, True), (1 - 0.5 * MATCH, True),
                                       (1 + 2 * MATCH, False), (1 - 2 * MATCH, False)])
@pytest.mark.parametrize("index", ["index_1", "index_2"])
def test_frame_axes_just_inside_or_past_the_match_limit(factor, ok, index):
    """One table's axis value moved against the others' by just under or just over
    [liberty] index_match_rel, on each side."""
    lib = liberty.parse_liberty(tl.committed("tt"))
    t = lib["cells"][CELL]["pins"]["Y"]["timing"]["B"]["tables"]["cell_fall"]
    t[index] = [t[index][0] * factor] + list(t[index][1:])
    if ok:
        libframe.frame_of(lib, "test", MATCH)
    else:
        with pytest.raises(libframe.FrameError, match="B cell_fall has axes"):
            libframe.frame_of(lib, "test", MATCH)


# --------------------------------------------------------------------------- the deck


def _header_frame():
    """Thresholds and derate unlike the main bench's settings: rise 20/80, fall 10/90, derate
    0.5, input thresholds 40 % (rise) and 60 % (fall), output thresholds 45 % and 55 %."""
    return dataclasses.replace(charlib.committed_frame("tt", SPEC), derate=0.5,
                               slew_lower=(0.2, 0.1), slew_upper=(0.8, 0.9),
                               input_th=(0.4, 0.6), output_th=(0.45, 0.55))


def test_deck_takes_ramps_and_levels_from_the_header(monkeypatch):
    """Each PULSE's rise and fall times and each meas level are the frame's; the main bench's
    Bench.ramp and bench_settings are not called (both made to raise here)."""
    def refuse(*a, **k):
        raise AssertionError("the independent bench used the main bench's settings")
    monkeypatch.setattr(charlib.Bench, "ramp", refuse)
    monkeypatch.setattr(charlib, "bench_settings", refuse)
    fr = _header_frame()
    b = charlib.independent_settings("tt", SPEC, fr)
    d = tc.dut(CELL, tc.SCHEMATIC)
    i = 2
    deck, _ = charlib.independent_deck(d, b, 0, [(i, 0), b.mid])
    v = fr.vdd
    pulses = [ln.split("PULSE(")[1].split() for ln in deck.splitlines()
              if "PULSE(" in ln and ln.split()[0].endswith(f"{i}0_0")]
    assert pulses
    for p in pulses:
        assert float(p[3]) == pytest.approx(fr.index_1[i] * 1e-9 * 0.5 / 0.6, rel=1e-5)
        assert float(p[4]) == pytest.approx(fr.index_1[i] * 1e-9 * 0.5 / 0.8, rel=1e-5)
    tag = charlib._itag("A", i, 0)
    meas = {ln.split()[2]: ln for ln in deck.splitlines() if ln.startswith("meas tran")}
    walk = charlib.independent_walk(d, 0, SPEC)
    for m, (k, edge, yb, ya, fired) in enumerate(walk):
        if fired is None:
            continue
        vals = [float(x) for x in re.findall(r"val=(\S+)", meas[f"d{m}_{tag}"])]
        assert vals == pytest.approx([v * (0.4 if edge == "rise" else 0.6),
                                      v * (0.45 if fired == "rise" else 0.55)])
        vals = [float(x) for x in re.findall(r"val=(\S+)", meas[f"t{m}_{tag}"])]
        assert vals == pytest.approx([v * x for x in ((0.2, 0.8) if fired == "rise" else (0.9, 0.1))])


def test_transition_entries_are_the_measured_times_over_the_derate():
    fr = _header_frame()
    b = charlib.independent_settings("tt", SPEC, fr)
    d = tc.dut(CELL, tc.SCHEMATIC)
    r = charlib.independent_arcs(tc._fake_meas(d, b, tc.POINTS), d, b, tc.POINTS)
    b1 = charlib.independent_settings("tt", SPEC, dataclasses.replace(fr, derate=1.0))
    r1 = charlib.independent_arcs(tc._fake_meas(d, b1, tc.POINTS), d, b1, tc.POINTS)
    for pin, t in r["tables"].items():
        for name in ("rise_transition", "fall_transition"):
            if name in t:
                for row, row1 in zip(t[name], r1["tables"][pin][name]):
                    assert row == pytest.approx([2 * x for x in row1])
        for name in ("cell_rise", "cell_fall"):
            if name in t:
                assert t[name] == r1["tables"][pin][name]


# --------------------------------------------------------------------------- the judge


def test_judge_reads_the_liberty_in_its_own_units():
    """The same cell written in ps (every time and index_1 value times 1000) passes against
    the bench's result with a ps frame and fails against the ns one."""
    ind = copy.deepcopy(tc.indep(CELL, "tt"))
    base = tc.base_cell(CELL, "tt")
    assert list(charlib.compare_independent(base, ind, SPEC)) == []
    ps = copy.deepcopy(base)
    for g in ps["pins"]["Y"]["timing"].values():
        for t in g["tables"].values():
            t["values"] = [[x * 1000 for x in row] for row in t["values"]]
            t["index_1"] = [x * 1000 for x in t["index_1"]]
    for g in ps["pins"]["Y"]["internal_power"].values():
        for t in g.values():
            t["index_1"] = [x * 1000 for x in t["index_1"]]
    assert charlib.compare_independent(ps, ind, SPEC)
    fr = libframe.Frame.from_dict(ind["frame"])
    ind["frame"] = dataclasses.replace(fr, time_s=1e-12,
                                       index_1=tuple(x * 1000 for x in fr.index_1)).as_dict()
    assert list(charlib.compare_independent(ps, ind, SPEC)) == []


def test_result_without_a_frame_is_a_miss():
    ind = copy.deepcopy(tc.indep(CELL, "tt"))
    del ind["frame"]
    m = charlib.compare_independent(tc.base_cell(CELL, "tt"), ind, SPEC)
    assert len(m) == 1 and "no Liberty frame" in m[0]


def test_a_bench_run_of_another_header_is_a_miss(tmp_path):
    ind = tc.indep(CELL, "tt")
    assert list(charlib.compare_liberty_file(tl.committed("tt"), CELL, ind, SPEC)) == []
    other = write_variant(tmp_path, "slew derate 0.6",
                          lambda t: t.replace("slew_derate_from_library : 1;",
                                              "slew_derate_from_library : 0.6;"))
    m = charlib.compare_liberty_file(other, CELL, ind, SPEC)
    assert len(m) == 1 and "another header" in m[0] and "derate" in m[0]


# --------------------------------------------------------------------------- two files judged


def cached_many(calls: list):
    """independent_many of the cells' cached runs (tc.indep), each result carrying the frame
    it was asked for; the frames asked for are recorded in `calls`."""
    def fake(duts, corner, run_dir, spec=None, points="all", jobs=None, result_dirs=None,
             frame=None):
        calls.append(frame)
        out = []
        for d in duts:
            r = copy.deepcopy(tc.indep(d.subckt, corner))
            r["frame"] = frame.as_dict()
            out.append(r)
        return out
    return fake


def test_a_wrong_regenerated_liberty_fails_beside_a_right_committed_one(tmp_path, monkeypatch):
    calls: list = []
    monkeypatch.setattr(charlib, "independent_many", cached_many(calls))
    pin, table = "A", "cell_rise"
    bad = write_variant(tmp_path, f"{pin} {table}[1][1] x 1.05",
                        lambda t: tl.set_entry(t, pin, table, 1, 1, lambda x: x * 1.05),
                        name="regen.lib", cell=CELL)
    assert charlib.independent_check("tt", "schematic", SPEC, tmp_path / "run",
                                     lib_path=tl.committed("tt"), cells=[CELL]) == []
    keep: dict = {}
    miss = charlib.independent_check("tt", "schematic", SPEC, tmp_path / "run", keep,
                                     lib_path=tl.committed("tt"), also=[bad], cells=[CELL])
    assert len(miss) == 1 and miss[0].startswith(f"tt: {CELL}: {bad}: {pin}->Y {table}[1][1]: Liberty"), miss
    assert len(calls) == 2                                  # one bench run per check
    assert keep[CELL]["entries_compared"] == tc.expected_entries(CELL)
    # the order of the two files does not matter to the verdict
    miss = charlib.independent_check("tt", "schematic", SPEC, tmp_path / "run",
                                     lib_path=bad, also=[tl.committed("tt")], cells=[CELL])
    assert len(miss) == 1 and f"{pin}->Y {table}[1][1]" in miss[0], miss


def test_a_missing_regenerated_liberty_is_a_miss(tmp_path, monkeypatch):
    monkeypatch.setattr(charlib, "independent_many", cached_many([]))
    gone = tmp_path / "none.lib"
    miss = charlib.independent_check("tt", "schematic", SPEC, tmp_path / "run",
                                     lib_path=tl.committed("tt"), also=[gone], cells=[CELL])
    assert len(miss) == 1 and str(gone) in miss[0] and "not read" in miss[0], miss


def test_another_header_runs_the_bench_with_its_own_frame(tmp_path, monkeypatch):
    """A regenerated file whose header differs from the committed one's (slew derate 0.6) is
    judged against a bench run with its own frame: two runs, the second with that derate."""
    calls: list = []
    monkeypatch.setattr(charlib, "independent_many", cached_many(calls))
    other = write_variant(tmp_path, "slew derate 0.6",
                          lambda t: t.replace("slew_derate_from_library : 1;",
                                              "slew_derate_from_library : 0.6;"))
    miss = charlib.independent_check("tt", "schematic", SPEC, tmp_path / "run",
                                     lib_path=tl.committed("tt"), also=[other], cells=[CELL])
    assert [f.derate for f in calls] == [1.0, 0.6]
    assert miss == []         # the cached results are the derate-1 run's: equal entries


# --------------------------------------------------------------------------- the build


def test_build_judges_the_liberty_its_liberty_step_wrote(monkeypatch, tmp_path):
    """step_independent passes, at each corner, the Liberty the Liberty step's gate writes
    (liberty_step.regenerated_path), and the gate removes a file left there before it runs."""
    from dicelo import build
    seen = {}

    def fake_check(corner, netlist="pex", spec=None, run_dir=None, keep=None, lib_path=None,
                   jobs=None, also=(), cells=None):
        seen[corner] = list(also)
        return []
    monkeypatch.setattr(charlib, "independent_check", fake_check)
    build.step_independent(SPEC, {})
    for corner in CORNERS:
        name = paths.liberty_path(SPEC["corners"][corner]["liberty_name"], SPEC["library"]["name"]).name
        assert seen[corner] == [paths.BUILD / "liberty" / corner / name]
        assert liberty_step.regenerated_path(corner, SPEC) == paths.BUILD / "liberty" / corner / name
    wrote = []

    def fake_regenerate(corner, out, *a, **k):
        wrote.append(Path(out))
        raise liberty.LibertyError("stop here")
    monkeypatch.setattr(liberty_step, "regenerate", fake_regenerate)
    stale = tmp_path / paths.liberty_path(SPEC["corners"]["tt"]["liberty_name"],
                                          SPEC["library"]["name"]).name
    stale.write_text("left by an earlier run")
    miss = liberty_step.gate("tt", SPEC, run_root=tmp_path)
    assert wrote == [stale] and not stale.exists() and "stop here" in miss[0]


def test_build_step_fails_when_the_regenerated_liberty_disagrees(monkeypatch):
    from dicelo import build
    monkeypatch.setattr(charlib, "independent_check",
                        lambda corner, *a, **k: ([f"{corner}: {CELL}: x.lib: A->Y cell_rise[0][0]"]
                                                 if k.get("also") else []))
    with pytest.raises(build.GateFail, match="cell_rise"):
        build.step_independent(SPEC, {})


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("shift,ok", [(0.0, True), (1.0, False), (-1.0, False)])
def test_decks_run_at_the_liberty_s_temperature_or_not_at_all(corner, shift, ok):
    """The model header's .temp must equal the Liberty's nom_temperature: a frame one degree
    above or below the corner's fails both decks."""
    fr = charlib.committed_frame(corner, SPEC)
    b = charlib.independent_settings(corner, SPEC, dataclasses.replace(fr, temp_c=fr.temp_c + shift))
    d = tc.dut(CELL, tc.SCHEMATIC)
    if ok:
        charlib.independent_deck(d, b, 0, [b.mid])
        charlib.independent_leak_deck(d, b, SPEC)
        return
    with pytest.raises(charlib.CharError, match="nom_temperature"):
        charlib.independent_deck(d, b, 0, [b.mid])
    with pytest.raises(charlib.CharError, match="nom_temperature"):
        charlib.independent_leak_deck(d, b, SPEC)
