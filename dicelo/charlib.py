"""Characterisation of a two-input, state-holding cell (a C-element) with ngspice.

Main bench (`characterise`): per corner three ngspice sessions, each in its own run folder:

* ``tran_<X>`` for each input X: one instance per (input slew, load) point of the spec's
  [liberty] axes, each with its own supply and input sources.  Every instance sees four input
  events, `[charlib] event_period_ns` apart, starting from A = B = 0, Y = 0:

      other input rises (Y holds 0)  ->  X rises (Y rises)  ->
      other input falls (Y holds 1)  ->  X falls (Y falls)

  so the arc X->Y is positive unate: rise with the other input at 1 and Y = 0, fall with the
  other input at 0 and Y = 1.  The input waveforms are linear ramps whose 20-80 % time equals
  the Liberty slew (the full ramp is slew / 0.6).  The waveforms are written with `wrdata`
  and measured here with numpy: 50 % delay, 20-80 % output transition, energy drawn from
  the instance's supply over the event window, and the charge drawn from each input source.
* ``leak``: one instance per stable input state (A, B, Y), Y chosen with `.nodeset`, one DC
  operating point with the options of `[charlib] leakage_options`; leakage power is the
  power delivered by all of the instance's sources (supply and inputs).

Independent bench (`independent_bench`, further down): written separately, with PULSE
sources, its own decks and sessions, and every figure measured by ngspice `meas` in the
control block, at every point of the same axes (its input events in the main bench's order,
see there); it checks every entry of the Liberty tables (`compare_independent`) and the
report's figures (dicelo.compare_ref.compare_independent_figures).

All figures are kept in SI units (s, F, W, J); dicelo.liberty converts to Liberty units.
"""
from __future__ import annotations

import fcntl
import hashlib
import json
import re
import time
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ROOT, paths
from .liberty import TABLES as TIME_TABLES, internal_energy, units, within
from .ngspice import corner_header, simulate
from .spec import Cell, load_cell, load_spec
from .tools import ToolError, require_file


class CharError(ToolError):
    """A characterisation postcondition failed (wrong state, no crossing, bad netlist)."""


# --------------------------------------------------------------------------- the device


@dataclass(frozen=True)
class Dut:
    """A two-input cell as the benches see it.

    `feedback` lists input ports tied to the output node (the kit's maj3 with X fed back to
    C). Every port of the subcircuit must be one of the named ones."""
    subckt: str
    netlist: Path
    inputs: tuple[str, str] = ("A", "B")
    output: str = "Y"
    supply: str = "VPWR"
    ground: str = "VGND"
    nwell: str = "VPB"
    pwell: str = "VNB"
    feedback: tuple[str, ...] = ()
    substrate: tuple[str, ...] = ("VSUBS",)   # Magic's substrate node, when it is a port


def as_dut(cell: Cell | Dut | str, netlist: Path | str | None = None) -> Dut:
    """A Dut from a Cell, a Dut (netlist replaced when given) or a cell name like
    'dicelo_hd__c2s_1'."""
    if isinstance(cell, Dut):
        return cell if netlist is None else Dut(**{**cell.__dict__, "netlist": Path(netlist)})
    if isinstance(cell, str):
        cell = cell_by_name(cell)
    if len(cell.inputs) != 2 or len(cell.outputs) != 1:
        raise CharError(f"{cell.name}: the benches handle two inputs and one output")
    return Dut(subckt=cell.name, netlist=Path(netlist) if netlist else cell.schematic,
               inputs=(cell.inputs[0], cell.inputs[1]), output=cell.outputs[0],
               supply=cell.supply, ground=cell.ground, nwell=cell.nwell, pwell=cell.pwell)


def cell_by_name(name: str, spec: dict | None = None) -> Cell:
    """The Cell for a name like 'dicelo_hd__c2s_1' (function c2s, drive 1)."""
    m = re.fullmatch(r".+__([A-Za-z0-9]+)_(\d+)", name)
    if not m:
        raise CharError(f"cannot read a function and drive from cell name {name!r}")
    cell = load_cell(m.group(1), int(m.group(2)), spec)
    if cell.name != name:
        raise CharError(f"cell {name!r} is not defined (found {cell.name})")
    return cell


def subckt_ports(netlist: Path, subckt: str) -> list[str]:
    """Port order of `.subckt <subckt>` in a SPICE file (continuation lines joined)."""
    text = require_file(netlist, "netlist").read_text()
    lines: list[str] = []
    for ln in text.splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:]
        else:
            lines.append(ln)
    for ln in lines:
        tok = ln.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1].lower() == subckt.lower():
            return [t for t in tok[2:] if "=" not in t]
    raise CharError(f"no .subckt {subckt} in {netlist}")


def instance(dut: Dut, ports: list[str], name: str, a: str, b: str, y: str, vdd: str,
             gnd: str = "0") -> str:
    """One instance line, ports in the netlist's order."""
    role = {dut.inputs[0]: a, dut.inputs[1]: b, dut.output: y, dut.supply: vdd, dut.nwell: vdd,
            dut.ground: gnd, dut.pwell: gnd}
    for f in dut.feedback:
        role[f] = y
    upper = {k.upper(): v for k, v in role.items()}
    optional = {s.upper(): gnd for s in dut.substrate}
    nodes = []
    for p in ports:
        node = upper.get(p.upper(), optional.get(p.upper()))
        if node is None:
            raise CharError(f"{dut.subckt}: port {p} of {dut.netlist} has no bench connection")
        nodes.append(node)
    missing = set(upper) - {p.upper() for p in ports}
    if missing:
        raise CharError(f"{dut.subckt}: ports {sorted(missing)} missing from {dut.netlist}")
    return f"X{name} {' '.join(nodes)} {dut.subckt}"


# --------------------------------------------------------------------------- sessions

MAX_SESSIONS = 3      # ngspice sessions of this module at once, across processes


@contextmanager
def session_slot(slots: int = MAX_SESSIONS, slot_dir: Path | None = None):
    """Hold one of `slots` lock files (build/.charlib_slots) while an ngspice session runs,
    so parallel test workers and threads share at most `slots` cores."""
    d = Path(slot_dir) if slot_dir else paths.BUILD / ".charlib_slots"
    d.mkdir(parents=True, exist_ok=True)
    while True:
        for k in range(slots):
            f = open(d / f"slot{k}", "w")
            try:
                fcntl.flock(f, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                f.close()
                continue
            try:
                yield k
            finally:
                fcntl.flock(f, fcntl.LOCK_UN)
                f.close()
            return
        time.sleep(0.25)


def _simulate(deck: str, run_dir: Path, name: str, vectors: list[str] | None = None):
    timeout = float(load_spec()["charlib"]["ngspice_timeout_s"])
    with session_slot():
        return simulate(deck, Path(run_dir), name=name, vectors=vectors, timeout=timeout)


# --------------------------------------------------------------------------- settings


@dataclass(frozen=True)
class Bench:
    corner: str
    vdd: float
    temp_c: float
    slews: tuple[float, ...]      # s, Liberty (lower..upper threshold) input transition
    loads: tuple[float, ...]      # F
    lower: float                  # slew thresholds as fractions of the swing
    upper: float
    delay_th: float
    period: float                 # s between input events
    t0: float                     # s, first event
    max_step: float               # s
    settle: float                 # fraction of vdd
    hold: float                   # fraction of vdd a held output must not cross
    leak_options: str

    def ramp(self, slew: float) -> float:
        """Full 0-100 % duration of a linear ramp whose lower-upper time is `slew`."""
        return slew / (self.upper - self.lower)

    @property
    def mid(self) -> tuple[int, int]:
        return len(self.slews) // 2, len(self.loads) // 2


def bench_settings(corner: str, spec: dict | None = None) -> Bench:
    spec = spec or load_spec()
    if corner not in spec["corners"]:
        raise CharError(f"corner {corner!r} is not in spec [corners]")
    c, lib, ch = spec["corners"][corner], spec["liberty"], spec["charlib"]
    t_unit = time_unit_s(lib["time_unit"])
    return Bench(corner=corner, vdd=float(c["vdd"]), temp_c=float(c["temp_c"]),
                 slews=tuple(float(s) * t_unit for s in lib["index_1_slew_ns"]),
                 loads=tuple(float(x) * 1e-12 for x in lib["index_2_load_pf"]),
                 lower=lib["slew_lower_pct"] / 100, upper=lib["slew_upper_pct"] / 100,
                 delay_th=lib["delay_threshold_pct"] / 100,
                 period=ch["event_period_ns"] * 1e-9, t0=ch["first_event_ns"] * 1e-9,
                 max_step=ch["tran_max_step_ns"] * 1e-9, settle=ch["settle_pct"] / 100,
                 hold=float(ch["hold_threshold_frac"]), leak_options=ch["leakage_options"])


def time_unit_s(unit: str) -> float:
    m = re.fullmatch(r"\s*(\d+(?:\.\d*)?)\s*(ns|ps|us)\s*", unit)
    if not m:
        raise CharError(f"unsupported time unit {unit!r}")
    return float(m.group(1)) * {"ps": 1e-12, "ns": 1e-9, "us": 1e-6}[m.group(2)]


def _fmt(x: float) -> str:
    return f"{x:.6g}"


# --------------------------------------------------------------------------- main bench


def _pwl(points: list[tuple[float, float]]) -> str:
    return "PWL(" + " ".join(f"{_fmt(t)} {_fmt(v)}" for t, v in points) + ")"


def _edges(b: Bench, ramp: float, up_at: float, down_at: float, stop: float) -> str:
    v = b.vdd
    return _pwl([(0, 0), (up_at, 0), (up_at + ramp, v), (down_at, v), (down_at + ramp, 0),
                 (stop, 0)])


def tran_deck(dut: Dut, b: Bench, rel: int) -> tuple[str, list[str]]:
    """Deck and wrdata vector list for the arc family of input `rel` (0 or 1)."""
    ports = subckt_ports(dut.netlist, dut.subckt)
    t = [b.t0 + k * b.period for k in range(4)]
    stop = b.t0 + 4 * b.period
    lines = [f"* dicelo.charlib main bench: {dut.subckt} arc {dut.inputs[rel]}->{dut.output}, "
             f"corner {b.corner}",
             corner_header(b.corner).rstrip(),
             f".include {Path(dut.netlist).resolve()}"]
    vectors = []
    for i, slew in enumerate(b.slews):
        for j, load in enumerate(b.loads):
            k = f"{i}{j}"
            r = b.ramp(slew)
            rel_src = _edges(b, r, t[1], t[3], stop)
            oth_src = _edges(b, r, t[0], t[2], stop)
            a_src, b_src = (rel_src, oth_src) if rel == 0 else (oth_src, rel_src)
            lines += [f"Vp{k} p{k} 0 {_fmt(b.vdd)}",
                      f"Va{k} a{k} 0 {a_src}",
                      f"Vb{k} b{k} 0 {b_src}",
                      instance(dut, ports, k, f"a{k}", f"b{k}", f"y{k}", f"p{k}"),
                      f"Cl{k} y{k} 0 {_fmt(load)}"]
            vectors += [f"v(a{k})", f"v(b{k})", f"v(y{k})", f"i(vp{k})", f"i(va{k})", f"i(vb{k})"]
    lines += [".control",
              f"tran {_fmt(b.max_step)} {_fmt(stop)} 0 {_fmt(b.max_step)}",
              "wrdata tran.data " + " ".join(vectors),
              ".endc", ".end", ""]
    return "\n".join(lines), vectors


def crossing(t: np.ndarray, v: np.ndarray, level: float, rising: bool, t_from: float,
             t_to: float) -> float:
    """First time in [t_from, t_to) at which v crosses `level` in the given direction
    (linear interpolation between samples)."""
    sel = np.nonzero((t >= t_from) & (t < t_to))[0]
    if len(sel) < 2:
        raise CharError(f"no samples between {t_from:g} and {t_to:g} s")
    s = sel[:-1]
    if rising:
        hit = s[(v[s] < level) & (v[s + 1] >= level)]
    else:
        hit = s[(v[s] > level) & (v[s + 1] <= level)]
    if len(hit) == 0:
        raise CharError(f"no {'rising' if rising else 'falling'} crossing of {level:g} V "
                        f"between {t_from:g} and {t_to:g} s")
    k = hit[0]
    return float(t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))


def integrate(t: np.ndarray, y: np.ndarray, t_from: float, t_to: float) -> float:
    """Trapezoid integral of y over [t_from, t_to], the end points interpolated."""
    inner = (t > t_from) & (t < t_to)
    tt = np.concatenate(([t_from], t[inner], [t_to]))
    yy = np.concatenate(([np.interp(t_from, t, y)], y[inner], [np.interp(t_to, t, y)]))
    return float(np.sum((tt[1:] - tt[:-1]) * (yy[1:] + yy[:-1]) / 2))


def _check_level(t, y, at: float, high: bool, b: Bench, what: str) -> None:
    v = float(np.interp(at, t, y))
    target = b.vdd if high else 0.0
    if abs(v - target) > b.settle * b.vdd:
        raise CharError(f"{what}: output {v:.4g} V at {at:.4g} s, expected {target:g} V "
                        f"within {b.settle * 100:g} %")


def _check_hold(t, y, t_from: float, t_to: float, high: bool, b: Bench, what: str) -> None:
    """A held output must stay on its side of [charlib] hold_threshold_frac x VDD."""
    sel = (t >= t_from) & (t <= t_to)
    level = b.hold * b.vdd
    bad = (y[sel] < level) if high else (y[sel] > level)
    if bad.any():
        raise CharError(f"{what}: output left its held level between {t_from:g} and {t_to:g} s")


def measure_family(w: dict[str, np.ndarray], b: Bench, rel: int) -> dict:
    """Tables for one arc family from the waveforms of `tran_deck`."""
    t = w["x"]
    ev = [b.t0 + k * b.period for k in range(4)]
    end = b.t0 + 4 * b.period
    win = [(ev[k], ev[k + 1] if k < 3 else end) for k in range(4)]
    n1, n2 = len(b.slews), len(b.loads)
    tab = {k: np.zeros((n1, n2)) for k in ("cell_rise", "cell_fall", "rise_transition",
                                           "fall_transition", "energy_rise", "energy_fall")}
    caps: dict[str, np.ndarray] = {k: np.zeros((n1, n2)) for k in
                                   ("rel_rise", "rel_fall", "oth_rise", "oth_fall")}
    lo, hi, mid = b.lower * b.vdd, b.upper * b.vdd, b.delay_th * b.vdd
    for i in range(n1):
        for j in range(n2):
            k = f"{i}{j}"
            x = w[f"v(a{k})"] if rel == 0 else w[f"v(b{k})"]
            y = w[f"v(y{k})"]
            what = f"instance {k} (slew {b.slews[i]:g} s, load {b.loads[j]:g} F)"
            _check_level(t, y, ev[0], False, b, what)
            _check_hold(t, y, *win[0], False, b, what + " other input rising")
            _check_level(t, y, win[1][1], True, b, what + " after rise")
            _check_hold(t, y, *win[2], True, b, what + " other input falling")
            _check_level(t, y, end, False, b, what + " after fall")
            # rise
            t_in = crossing(t, x, mid, True, *win[1])
            tab["cell_rise"][i, j] = crossing(t, y, mid, True, *win[1]) - t_in
            tab["rise_transition"][i, j] = (crossing(t, y, hi, True, *win[1])
                                            - crossing(t, y, lo, True, *win[1]))
            # fall
            t_in = crossing(t, x, mid, False, *win[3])
            tab["cell_fall"][i, j] = crossing(t, y, mid, False, *win[3]) - t_in
            tab["fall_transition"][i, j] = (crossing(t, y, lo, False, *win[3])
                                            - crossing(t, y, hi, False, *win[3]))
            p = -b.vdd * w[f"i(vp{k})"]
            tab["energy_rise"][i, j] = integrate(t, p, *win[1])
            tab["energy_fall"][i, j] = integrate(t, p, *win[3])
            i_rel = w[f"i(va{k})"] if rel == 0 else w[f"i(vb{k})"]
            i_oth = w[f"i(vb{k})"] if rel == 0 else w[f"i(va{k})"]
            caps["rel_rise"][i, j] = -integrate(t, i_rel, *win[1]) / b.vdd
            caps["rel_fall"][i, j] = integrate(t, i_rel, *win[3]) / b.vdd
            caps["oth_rise"][i, j] = -integrate(t, i_oth, *win[0]) / b.vdd
            caps["oth_fall"][i, j] = integrate(t, i_oth, *win[2]) / b.vdd
    for name in ("rise_transition", "fall_transition"):
        if (tab[name] <= 0).any():
            raise CharError(f"non-positive {name} in {tab[name]}")
    for name, c in caps.items():
        if (c <= 0).any():
            raise CharError(f"non-positive input charge ({name}): {c}")
    return {"tables": {k: v.tolist() for k, v in tab.items()},
            "caps": {k: v.tolist() for k, v in caps.items()}}


def run_family(dut: Dut, b: Bench, rel: int, run_dir: Path) -> dict:
    deck, vectors = tran_deck(dut, b, rel)
    w = _simulate(deck, run_dir, "tran", vectors)
    return measure_family(w, b, rel)


# --------------------------------------------------------------------------- leakage


def stable_states() -> list[tuple[int, int, int]]:
    """(in0, in1, out) states a C-element holds: inputs equal fix the output, unequal hold
    either value."""
    return [(0, 0, 0), (0, 1, 0), (0, 1, 1), (1, 0, 0), (1, 0, 1), (1, 1, 1)]


def when_string(dut: Dut, state: tuple[int, int, int]) -> str:
    names = (dut.inputs[0], dut.inputs[1], dut.output)
    return "&".join(n if s else f"!{n}" for n, s in zip(names, state))


def leak_deck(dut: Dut, b: Bench) -> tuple[str, list[str]]:
    ports = subckt_ports(dut.netlist, dut.subckt)
    lines = [f"* dicelo.charlib leakage bench: {dut.subckt}, corner {b.corner}",
             corner_header(b.corner).rstrip(),
             f".include {Path(dut.netlist).resolve()}",
             f".option {b.leak_options}"]
    vectors = []
    for k, (a, bb, y) in enumerate(stable_states()):
        lines += [f"Vp{k} p{k} 0 {_fmt(b.vdd)}",
                  f"Va{k} a{k} 0 {_fmt(a * b.vdd)}",
                  f"Vb{k} b{k} 0 {_fmt(bb * b.vdd)}",
                  instance(dut, ports, str(k), f"a{k}", f"b{k}", f"y{k}", f"p{k}"),
                  f".nodeset v(y{k})={_fmt(y * b.vdd)}"]
        vectors += [f"v(y{k})", f"i(vp{k})", f"i(va{k})", f"i(vb{k})"]
    lines += [".control", "op", "wrdata leak.data " + " ".join(vectors), ".endc", ".end", ""]
    return "\n".join(lines), vectors


def measure_leakage(w: dict[str, np.ndarray], dut: Dut, b: Bench) -> dict:
    states = {}
    for k, (a, bb, y) in enumerate(stable_states()):
        vy = float(w[f"v(y{k})"][0])
        if abs(vy - y * b.vdd) > b.settle * b.vdd:
            raise CharError(f"leakage state {when_string(dut, (a, bb, y))}: output at {vy:.4g} V")
        p = -(b.vdd * w[f"i(vp{k})"][0] + a * b.vdd * w[f"i(va{k})"][0]
              + bb * b.vdd * w[f"i(vb{k})"][0])
        if not p > 0:
            raise CharError(f"leakage state {when_string(dut, (a, bb, y))}: power {p:g} W")
        states[when_string(dut, (a, bb, y))] = float(p)
    return {"states": states, "cell": mean_leakage(states)}


def mean_leakage(states: dict[str, float]) -> float:
    """cell_leakage_power: the mean over the stable states, each weighted equally (as the
    kit's Liberty does over its input states)."""
    if not states:
        raise CharError("no leakage states")
    return float(sum(states.values()) / len(states))


def run_leakage(dut: Dut, b: Bench, run_dir: Path) -> dict:
    deck, vectors = leak_deck(dut, b)
    w = _simulate(deck, run_dir, "leak", vectors)
    return measure_leakage(w, dut, b)


# --------------------------------------------------------------------------- results


def pin_caps(fams: dict[int, dict], b: Bench) -> dict[int, dict]:
    """Input capacitance per pin at the middle slew and load: the charge drawn from the
    pin's source over an event window divided by the swing, for each edge with the output
    switching (the pin's own arc family) and holding (the other family).  rise_ and
    fall_capacitance are the larger of the two cases (the heavier load on the driver);
    capacitance is the mean of rise and fall, as the kit's Liberty has it."""
    i, j = b.mid
    out = {}
    for pin in (0, 1):
        own, oth = fams[pin]["caps"], fams[1 - pin]["caps"]
        d = {"rise_switching": own["rel_rise"][i][j], "rise_holding": oth["oth_rise"][i][j],
             "fall_switching": own["rel_fall"][i][j], "fall_holding": oth["oth_fall"][i][j]}
        rise = greatest([d["rise_switching"], d["rise_holding"]])
        fall = greatest([d["fall_switching"], d["fall_holding"]])
        out[pin] = {"rise_capacitance": rise, "fall_capacitance": fall,
                    "capacitance": (rise + fall) / 2, "detail": d}
    return out


def greatest(xs: list[float]) -> float:
    if not xs:
        raise CharError("no values")
    return float(max(xs))


def characterise(cell: Cell | Dut | str, netlist: Path | str | None, corner: str,
                 run_dir: Path | str, spec: dict | None = None, jobs: int = 1) -> dict:
    """Characterise `cell` from `netlist` at `corner`; three ngspice sessions in
    run_dir/{tran_<in0>, tran_<in1>, leak}, up to `jobs` (at most 3) at once.

    Returns {"cell", "corner", "netlist", "vdd", "temp_c", "index_1_s", "index_2_f",
    "arcs": {pin: {cell_rise, cell_fall, rise_transition, fall_transition, energy_rise,
    energy_fall}}, "pins": {pin: {capacitance, rise_capacitance, fall_capacitance, detail}},
    "leakage": {"states": {when: W}, "cell": W}}; tables are [slew][load] lists in s / J."""
    spec = spec or load_spec()
    dut = as_dut(cell, netlist)
    require_file(dut.netlist, "netlist")
    b = bench_settings(corner, spec)
    run_dir = Path(run_dir)
    jobs = max(1, min(3, jobs))
    tasks = {0: lambda: run_family(dut, b, 0, run_dir / f"tran_{dut.inputs[0]}"),
             1: lambda: run_family(dut, b, 1, run_dir / f"tran_{dut.inputs[1]}"),
             "leak": lambda: run_leakage(dut, b, run_dir / "leak")}
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        fut = {k: ex.submit(f) for k, f in tasks.items()}
        res = {k: f.result() for k, f in fut.items()}
    caps = pin_caps(res, b)
    return {"cell": dut.subckt, "corner": corner, "netlist": str(dut.netlist),
            "netlist_sha256": sha256(dut.netlist),
            "vdd": b.vdd, "temp_c": b.temp_c, "output": dut.output,
            "index_1_s": list(b.slews), "index_2_f": list(b.loads),
            "arcs": {dut.inputs[r]: res[r]["tables"] for r in (0, 1)},
            "pins": {dut.inputs[r]: caps[r] for r in (0, 1)},
            "leakage": res["leak"]}


def sha256(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def characterise_cached(cell: Cell | Dut | str, netlist: Path | str | None, corner: str,
                        cache_dir: Path | str, spec: dict | None = None, jobs: int = 1) -> dict:
    """`characterise` behind a file lock, reusing a result whose key (netlist, spec, the
    code of this module and dicelo.ngspice) matches.  For tests that share one run; the
    Liberty gate calls `characterise` itself."""
    spec = spec or load_spec()
    dut = as_dut(cell, netlist)
    key = hashlib.sha256(json.dumps([
        sha256(dut.netlist), str(dut), corner, spec["corners"][corner], spec["liberty"],
        spec["charlib"], sha256(Path(__file__)), sha256(ROOT / "dicelo" / "ngspice.py"),
    ], sort_keys=True, default=str).encode()).hexdigest()
    cache_dir = Path(cache_dir)
    cache_dir.mkdir(parents=True, exist_ok=True)
    with open(cache_dir / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        f = cache_dir / "result.json"
        if f.is_file():
            data = json.loads(f.read_text())
            if data.get("key") == key:
                return data["result"]
        r = characterise(dut, None, corner, cache_dir / "run", spec, jobs)
        f.write_text(json.dumps({"key": key, "result": r}))
        return r


# --------------------------------------------------------------------------- independent bench
# Written apart from the main bench above: PULSE sources, its own decks and sessions, and
# every figure measured by ngspice `meas` in the control block (read from the log);
# leakage from the current into each instance's own ground source, after a DC sweep of a
# dummy source.  Every (slew, load) point of the spec's [liberty] axes, both arcs: one
# instance per arc and point with its own sources; one ngspice session per switching input
# and one for leakage, each in its own run folder.  The input events come in the main bench's
# order (the holding input rises, the switching one rises, the holding one falls, the
# switching one falls), so both benches see the same history before each arc.  An order
# that started from A = B = 1 put the kit maj3's B->X middle-entry delays up to 1.23 % away
# from the main bench's (the charge left on its internal nodes differs), while every delay
# and transition entry of our cell stayed within 0.003 % of the committed Liberty (runs of
# 2026-12-17 on commit e1ffa54 plus this change).

POWER_TABLES = {"rise_power": "energy_rise", "fall_power": "energy_fall"}   # Liberty -> bench
BENCH_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                "energy_rise", "energy_fall")


def _indep_line(dut: Dut, ports: list[str], inst: str, conn: dict[str, str]) -> str:
    table = {p.upper(): n for p, n in conn.items()}
    for s in dut.substrate:
        table.setdefault(s.upper(), conn[dut.pwell])
    try:
        return f"X{inst} " + " ".join(table[p.upper()] for p in ports) + f" {dut.subckt}"
    except KeyError as e:
        raise CharError(f"{dut.subckt}: port {e} has no connection in the independent bench")


_MEAS = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)", re.M)


def independent_points(b: Bench, which: str = "all") -> list[tuple[int, int]]:
    """(slew index, load index) points the independent bench runs: every point of the
    spec's axes ('all') or the middle one only ('middle', for the report's figures)."""
    if which == "all":
        return [(i, j) for i in range(len(b.slews)) for j in range(len(b.loads))]
    if which == "middle":
        return [b.mid]
    raise CharError(f"independent bench points {which!r}: 'all' or 'middle'")


def _itag(pin: str, i: int, j: int) -> str:
    return f"{pin.lower()}{i}{j}"


# measures of one instance (switching input, point); their names end in _<tag>
ARC_MEASURES = ("y0", "y1", "y2", "y3", "y4", "hmax", "hmin", "d_rise", "d_fall", "t_rise",
                "t_fall", "qs_r", "qs_f", "qh_r", "qh_f", "qd_r", "qd_f")


def independent_deck(dut: Dut, b: Bench, sw: int,
                     points: list[tuple[int, int]]) -> tuple[str, list[str]]:
    """Deck for the arcs of input `sw` (0 or 1) at `points`, and the names of its `meas`
    results.  Event order in each instance (T = [charlib] event_period_ns): both inputs at 0
    from the start (output 0); the holding input rises at T (output holds 0), the switching
    input rises at 2T (output rises), the holding input falls at 3T (output holds 1), the
    switching input falls at 4T (output falls); stop at 5T."""
    ports = subckt_ports(dut.netlist, dut.subckt)
    v, T = b.vdd, b.period
    stop = 5 * T
    s_pin, h_pin = dut.inputs[sw], dut.inputs[1 - sw]
    out = [f"* dicelo.charlib independent bench: {dut.subckt}, arcs {s_pin}->{dut.output}, "
           f"corner {b.corner}",
           corner_header(b.corner).rstrip(),
           f".include {Path(dut.netlist).resolve()}"]
    ctl = [f"tran {_fmt(b.max_step)} {_fmt(stop)} 0 {_fmt(b.max_step)}"]
    names: list[str] = []
    mid, lo, hi, hold = b.delay_th * v, b.lower * v, b.upper * v, b.hold * v
    for i, j in points:
        tag = _itag(s_pin, i, j)
        tr = b.ramp(b.slews[i])                  # PULSE edge time for that 20-80 % slew
        # PULSE(V1 V2 TD TR TF PW PER) from 0: up at TD, back down 2T later
        pulse_h = f"PULSE(0 {_fmt(v)} {_fmt(T)} {_fmt(tr)} {_fmt(tr)} {_fmt(2 * T - tr)} {_fmt(10 * T)})"
        pulse_s = f"PULSE(0 {_fmt(v)} {_fmt(2 * T)} {_fmt(tr)} {_fmt(tr)} {_fmt(2 * T - tr)} {_fmt(10 * T)})"
        conn = {s_pin: f"s_{tag}", h_pin: f"h_{tag}", dut.output: f"o_{tag}",
                dut.supply: f"vd_{tag}", dut.nwell: f"vd_{tag}", dut.ground: "0", dut.pwell: "0"}
        for f in dut.feedback:
            conn[f] = f"o_{tag}"
        out += [f"VDD_{tag} vd_{tag} 0 DC {_fmt(v)}",
                f"VS_{tag} s_{tag} 0 {pulse_s}",
                f"VH_{tag} h_{tag} 0 {pulse_h}",
                _indep_line(dut, ports, f"i_{tag}", conn),
                f"CL_{tag} o_{tag} 0 {_fmt(b.loads[j])}"]
        o = f"v(o_{tag})"
        ctl += [
            # output level before the first event and at the end of each event window
            *(f"meas tran y{k}_{tag} find {o} at={_fmt((k + 1) * T - T / 20)}" for k in range(5)),
            # held levels: 0 from T to 2T, 1 from 3T to 4T
            f"meas tran hmax_{tag} max {o} from={_fmt(T)} to={_fmt(2 * T)}",
            f"meas tran hmin_{tag} min {o} from={_fmt(3 * T)} to={_fmt(4 * T)}",
            f"meas tran d_rise_{tag} trig v(s_{tag}) val={_fmt(mid)} rise=1 targ {o} val={_fmt(mid)} rise=1",
            f"meas tran d_fall_{tag} trig v(s_{tag}) val={_fmt(mid)} fall=1 targ {o} val={_fmt(mid)} fall=1",
            f"meas tran t_rise_{tag} trig {o} val={_fmt(lo)} rise=1 targ {o} val={_fmt(hi)} rise=1",
            f"meas tran t_fall_{tag} trig {o} val={_fmt(hi)} fall=1 targ {o} val={_fmt(lo)} fall=1",
            # charge into each input over each of its edges
            f"meas tran qs_r_{tag} integ i(vs_{tag}) from={_fmt(2 * T)} to={_fmt(3 * T)}",
            f"meas tran qs_f_{tag} integ i(vs_{tag}) from={_fmt(4 * T)} to={_fmt(5 * T)}",
            f"meas tran qh_r_{tag} integ i(vh_{tag}) from={_fmt(T)} to={_fmt(2 * T)}",
            f"meas tran qh_f_{tag} integ i(vh_{tag}) from={_fmt(3 * T)} to={_fmt(4 * T)}",
            # charge from the supply over the period after each switching edge (output rise
            # at 2T, output fall at 4T): times the supply, the energy of that transition
            f"meas tran qd_r_{tag} integ i(vdd_{tag}) from={_fmt(2 * T)} to={_fmt(3 * T)}",
            f"meas tran qd_f_{tag} integ i(vdd_{tag}) from={_fmt(4 * T)} to={_fmt(5 * T)}"]
        names += [f"{k}_{tag}" for k in ARC_MEASURES]
    out += [".control"] + ctl + [".endc", ".end", ""]
    return "\n".join(out), names


def independent_leak_deck(dut: Dut, b: Bench) -> tuple[str, list[str]]:
    """Deck for the leakage of every stable state and the names of its `meas` results."""
    ports = subckt_ports(dut.netlist, dut.subckt)
    v = b.vdd
    out = [f"* dicelo.charlib independent bench: {dut.subckt}, leakage, corner {b.corner}",
           corner_header(b.corner).rstrip(),
           f".include {Path(dut.netlist).resolve()}"]
    names: list[str] = []
    for k, st in enumerate(stable_states()):
        conn = {dut.inputs[0]: f"la{k}", dut.inputs[1]: f"lb{k}", dut.output: f"lo{k}",
                dut.supply: f"ld{k}", dut.nwell: f"ld{k}", dut.ground: f"lg{k}", dut.pwell: f"lg{k}"}
        for f in dut.feedback:
            conn[f] = f"lo{k}"
        out += [f"VLD{k} ld{k} 0 DC {_fmt(v)}",
                f"VLA{k} la{k} 0 DC {_fmt(st[0] * v)}",
                f"VLB{k} lb{k} 0 DC {_fmt(st[1] * v)}",
                f"VLG{k} lg{k} 0 DC 0",
                _indep_line(dut, ports, f"l{k}", conn),
                f".nodeset v(lo{k})={_fmt(st[2] * v)}"]
    out += ["VDUM dum 0 DC 0", "RDUM dum 0 1k"]
    ctl = [f"option {b.leak_options}", "dc VDUM 0 1 1"]
    for k in range(len(stable_states())):
        ctl += [f"meas dc lk_{k} find i(vlg{k}) at=0", f"meas dc ly_{k} find v(lo{k}) at=0"]
        names += [f"lk_{k}", f"ly_{k}"]
    out += [".control"] + ctl + [".endc", ".end", ""]
    return "\n".join(out), names


def read_meas(log: str, names: list[str], where: str) -> dict[str, float]:
    """The named `meas` results from an ngspice log; a missing one is an error."""
    got = {m.group(1): float(m.group(2)) for m in _MEAS.finditer(log)}
    missing = [n for n in names if n not in got]
    if missing:
        raise CharError(f"independent bench: no meas result for {missing[:8]}"
                        f"{' ...' if len(missing) > 8 else ''} ({len(missing)} missing) in {where}")
    return {n: got[n] for n in names}


def independent_arcs(got: dict[str, float], dut: Dut, b: Bench,
                     points: list[tuple[int, int]]) -> dict:
    """Tables (s, J; None where a point was not run), middle-entry figures and input
    charges from the arc sessions' meas results, after checking every instance's output
    levels and held levels."""
    v = b.vdd
    n1, n2 = len(b.slews), len(b.loads)
    i_m, j_m = b.mid
    if (i_m, j_m) not in points:
        raise CharError("the independent bench must run the middle point")
    res: dict = {"tables": {}, "arcs": {}, "energy": {}, "pins": {p: {} for p in dut.inputs}}
    for sw in (0, 1):
        s_pin, h_pin = dut.inputs[sw], dut.inputs[1 - sw]
        tab = {k: [[None] * n2 for _ in range(n1)] for k in BENCH_TABLES}
        for i, j in points:
            tag = _itag(s_pin, i, j)
            what = f"independent bench {s_pin}->{dut.output} slew {b.slews[i]:g} s load {b.loads[j]:g} F"
            levels = [got[f"y{k}_{tag}"] for k in range(5)]
            expect = [0.0, 0.0, v, v, 0.0]   # start, hold rise, switch rise, hold fall, switch fall
            if any(abs(a - e) > b.settle * v for a, e in zip(levels, expect)):
                raise CharError(f"{what}: output levels {levels}, expected {expect} within "
                                f"{b.settle * 100:g} %")
            if got[f"hmin_{tag}"] < b.hold * v or got[f"hmax_{tag}"] > b.hold * v:
                raise CharError(f"{what}: held output left its level (max {got[f'hmax_{tag}']:.4g} V "
                                f"while held at 0, min {got[f'hmin_{tag}']:.4g} V while held at 1; "
                                f"threshold {b.hold * v:.4g} V)")
            for k, m in (("cell_rise", "d_rise"), ("cell_fall", "d_fall"),
                         ("rise_transition", "t_rise"), ("fall_transition", "t_fall")):
                tab[k][i][j] = got[f"{m}_{tag}"]
            for k, m in (("rise_transition", "t_rise"), ("fall_transition", "t_fall")):
                if not tab[k][i][j] > 0:
                    raise CharError(f"{what}: {k} {tab[k][i][j]:g} s")
            tab["energy_rise"][i][j] = -got[f"qd_r_{tag}"] * v
            tab["energy_fall"][i][j] = -got[f"qd_f_{tag}"] * v
        res["tables"][s_pin] = tab
        res["arcs"][s_pin] = {k: tab[k][i_m][j_m] for k in ("cell_rise", "cell_fall",
                                                            "rise_transition", "fall_transition")}
        res["energy"][s_pin] = {"rise": tab["energy_rise"][i_m][j_m],
                                "fall": tab["energy_fall"][i_m][j_m]}
        tag = _itag(s_pin, i_m, j_m)
        res["pins"][s_pin]["rise_switching"] = -got[f"qs_r_{tag}"] / v
        res["pins"][s_pin]["fall_switching"] = got[f"qs_f_{tag}"] / v
        res["pins"][h_pin]["rise_holding"] = -got[f"qh_r_{tag}"] / v
        res["pins"][h_pin]["fall_holding"] = got[f"qh_f_{tag}"] / v
    return res


def independent_leakage(got: dict[str, float], dut: Dut, b: Bench) -> dict[str, float]:
    v, out = b.vdd, {}
    for k, st in enumerate(stable_states()):
        w = when_string(dut, st)
        if abs(got[f"ly_{k}"] - st[2] * v) > b.settle * v:
            raise CharError(f"independent leakage state {w}: output at {got[f'ly_{k}']:.4g} V")
        # current into the instance's ground source times the supply: equals the power
        # of the supply and inputs when the inputs draw no current
        out[w] = got[f"lk_{k}"] * v
    return out


def independent_bench(cell: Cell | Dut | str, netlist: Path | str | None, corner: str,
                      run_dir: Path | str, spec: dict | None = None, points: str = "all",
                      jobs: int = 2) -> dict:
    """Re-simulate both arcs at every point of the spec's axes (`points='all'`) or at the
    middle one (`'middle'`), the input charges at the middle point and the leakage of every
    stable state with the independent bench: three ngspice sessions in run_dir/{arc_<in0>,
    arc_<in1>, leak}, up to `jobs` at once.  Returns, in SI units:
    {"cell", "corner", "vdd", "index_1_s", "index_2_f", "points",
     "tables": {pin: {cell_rise, cell_fall, rise_transition, fall_transition, energy_rise,
                      energy_fall: [slew][load] (None where not run)}},
     "arcs": {pin: {cell_rise, ...}} and "energy": {pin: {rise, fall}} at the middle point
     (energy = J drawn from the supply over the output transition's window),
     "pins": {pin: {rise_switching, rise_holding, fall_switching, fall_holding}} (F),
     "leakage": {when: W}, "wall_s"}.  It also writes run_dir/result.json with the
    result and its key (see independent_cached)."""
    spec = spec or load_spec()
    dut = as_dut(cell, netlist)
    require_file(dut.netlist, "netlist")
    b = bench_settings(corner, spec)
    pts = independent_points(b, points)
    run_dir = Path(run_dir)
    start = time.monotonic()

    def arc_session(sw: int) -> dict[str, float]:
        deck, names = independent_deck(dut, b, sw, pts)
        d = run_dir / f"arc_{dut.inputs[sw]}"
        return read_meas(_simulate(deck, d, "indep"), names, str(d))

    def leak_session() -> dict[str, float]:
        deck, names = independent_leak_deck(dut, b)
        d = run_dir / "leak"
        return read_meas(_simulate(deck, d, "indep"), names, str(d))

    with ThreadPoolExecutor(max_workers=max(1, min(MAX_SESSIONS, jobs))) as ex:
        futs = [ex.submit(arc_session, 0), ex.submit(arc_session, 1), ex.submit(leak_session)]
        got_a, got_b, got_l = (f.result() for f in futs)
    res = independent_arcs({**got_a, **got_b}, dut, b, pts)
    res = {"cell": dut.subckt, "corner": corner, "vdd": b.vdd, "index_1_s": list(b.slews),
           "index_2_f": list(b.loads), "points": [list(p) for p in pts], **res,
           "leakage": independent_leakage(got_l, dut, b),
           "wall_s": round(time.monotonic() - start, 2)}
    (run_dir / "result.json").write_text(json.dumps(
        {"key": _indep_key(dut, corner, spec, points), "result": res}))
    return res


def _indep_key(dut: Dut, corner: str, spec: dict, points: str) -> str:
    return hashlib.sha256(json.dumps([
        "independent", sha256(dut.netlist), str(dut), corner, points, spec["corners"][corner],
        spec["liberty"], spec["charlib"], sha256(Path(__file__)),
        sha256(ROOT / "dicelo" / "ngspice.py")], sort_keys=True, default=str).encode()).hexdigest()


def independent_cached(cell: Cell | Dut | str, netlist: Path | str | None, corner: str,
                       cache_dir: Path | str, spec: dict | None = None, points: str = "all",
                       jobs: int = 2, reuse: list[Path] | tuple = ()) -> dict:
    """`independent_bench` behind a file lock in cache_dir, reusing a result.json (in
    cache_dir, or in one of the `reuse` run folders, e.g. the build's) whose key (netlist,
    spec, points, the code of this module and dicelo.ngspice) matches.  For tests."""
    spec = spec or load_spec()
    dut = as_dut(cell, netlist)
    key = _indep_key(dut, corner, spec, points)
    cache_dir = Path(cache_dir)
    cache_dir.mkdir(parents=True, exist_ok=True)
    with open(cache_dir / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        for d in [cache_dir / "run", *map(Path, reuse)]:
            f = d / "result.json"
            if f.is_file():
                data = json.loads(f.read_text())
                if data.get("key") == key:
                    return data["result"]
        return independent_bench(dut, None, corner, cache_dir / "run", spec, points, jobs)


# --------------------------------------------------------------------------- the table check


class Misses(list):
    """The misses of a comparison (empty = pass), with `compared`: the number of Liberty
    entries judged (table entries, capacitances, leakage values), `table_entries`: how many
    of them were table entries, and `worst`: (|Liberty - bench| / limit, where) of the entry
    nearest to or furthest past its limit (None when nothing was compared)."""
    def __init__(self, *a):
        super().__init__(*a)
        self.compared = 0
        self.table_entries = 0
        self.worst: tuple[float, str] | None = None


def greatest_labelled(entries: list[tuple[float, str]]) -> tuple[float, str]:
    """The largest value and its label (the first one on a tie)."""
    if not entries:
        raise CharError("no values to take the greatest of")
    v, where = entries[0]
    for x, w in entries[1:]:
        if x > v:
            v, where = x, w
    return v, where


def energy_unit_j(spec: dict) -> float:
    """SI value of the Liberty internal_power unit: capacitive load unit x voltage unit^2."""
    m = re.fullmatch(r"\s*(\d+(?:\.\d*)?)\s*(V|mV)\s*", spec["charlib"]["voltage_unit"])
    if not m:
        raise CharError(f"unsupported voltage unit {spec['charlib']['voltage_unit']!r}")
    volt = float(m.group(1)) * {"V": 1.0, "mV": 1e-3}[m.group(2)]
    return units(spec)["cap"] * volt ** 2


def compare_independent(lib_cell: dict, indep: dict, spec: dict | None = None,
                        output: str = "Y") -> Misses:
    """A Liberty cell (dicelo.liberty.parse_liberty, Liberty units) against the independent
    bench (independent_bench(), SI units), every entry:

    * each timing table (cell_rise, cell_fall, rise_transition, fall_transition) of each
      input's arc, every [slew][load] entry, within [tolerances] independent_rel or
      independent_abs_ns, whichever is larger;
    * each internal_power table (rise_power, fall_power) of each arc, every entry, against
      dicelo.liberty.internal_energy of the bench's supply energy over that output
      transition, within [charlib] independent_energy_rel or
      independent_internal_energy_abs_fj;
    * rise_/fall_capacitance against the larger of the switching and holding charges,
      capacitance against their mean, each leakage state and cell_leakage_power (mean of
      the states), within the [charlib] independent_* tolerances.

    A table that is missing, not [len(index_1_slew_ns)][len(index_2_load_pf)], or whose
    index_1 / index_2 are not the spec's axes (within [tolerances] independent_index_rel)
    is a miss, and so is a bench result without an entry or with other axes.  Returns the
    misses (a Misses list: empty = pass; .compared counts the entries judged)."""
    spec = spec or load_spec()
    u = units(spec)
    tol, ch = spec["tolerances"], spec["charlib"]
    t_tol = (tol["independent_rel"], tol["independent_abs_ns"] * 1e-9 / u["time"])
    e_unit = energy_unit_j(spec)
    e_tol = (ch["independent_energy_rel"],
             ch["independent_internal_energy_abs_fj"] * 1e-15 / e_unit)
    c_tol = (ch["independent_cap_rel"], ch["independent_cap_abs_pf"] * 1e-12 / u["cap"])
    l_tol = (ch["independent_leakage_rel"], ch["independent_leakage_abs_nw"] * 1e-9 / u["power"])
    idx_rel = tol["independent_index_rel"]
    b = bench_settings(next(iter(spec["corners"])), spec)
    slews = [s / u["time"] for s in b.slews]
    loads = [c / u["cap"] for c in b.loads]
    n1, n2 = len(slews), len(loads)
    miss = Misses()
    ratios: list[tuple[float, str]] = []

    def cmp(where, got, ref, t, table=False):
        if got is None:
            miss.append(f"{where}: not in the Liberty cell")
            return
        if ref is None:
            miss.append(f"{where}: no entry in the independent bench's result")
            return
        miss.compared += 1
        miss.table_entries += table
        lim = max(t[0] * abs(ref), t[1])
        ratios.append((abs(got - ref) / lim if lim > 0 else float("inf"), where))
        if not within(got, ref, *t):
            miss.append(f"{where}: Liberty {got:.6g}, independent bench {ref:.6g}")

    def same_axis(got, ref) -> bool:
        return (isinstance(got, list) and len(got) == len(ref)
                and all(within(g, r, idx_rel, 0) for g, r in zip(got, ref)))

    def cmp_table(where, t, ref, t_tol_):
        """One Liberty table against the bench's [slew][load] values (Liberty units)."""
        if t is None:
            miss.append(f"{where}: no table")
            return
        if not (same_axis(t.get("index_1"), slews) and same_axis(t.get("index_2"), loads)):
            miss.append(f"{where}: axes {t.get('index_1')} x {t.get('index_2')} are not the "
                        f"spec's {slews} x {loads}")
            return
        vals = t.get("values")
        if (not isinstance(vals, list) or len(vals) != n1
                or any(not isinstance(r, list) or len(r) != n2 for r in vals)):
            miss.append(f"{where}: values are not {n1} x {n2}")
            return
        for i in range(n1):
            for j in range(n2):
                cmp(f"{where}[{i}][{j}]", vals[i][j], ref[i][j], t_tol_, table=True)

    def bench_table(pin, key, conv):
        """The bench's [slew][load] table `key` of `pin` converted by conv(value, j); None
        when the bench has no such table; None entries stay None."""
        tab = indep.get("tables", {}).get(pin, {}).get(key)
        if (not isinstance(tab, list) or len(tab) != n1
                or any(not isinstance(r, list) or len(r) != n2 for r in tab)):
            miss.append(f"{pin}->{output} {key}: the independent bench's result has no "
                        f"{n1} x {n2} table")
            return None
        return [[None if tab[i][j] is None else conv(tab[i][j], j) for j in range(n2)]
                for i in range(n1)]

    if not (same_axis([s / u["time"] for s in indep.get("index_1_s", [])], slews)
            and same_axis([c / u["cap"] for c in indep.get("index_2_f", [])], loads)):
        miss.append(f"the independent bench ran on axes {indep.get('index_1_s')} s x "
                    f"{indep.get('index_2_f')} F, not the spec's")
        return miss
    out_pin = lib_cell["pins"].get(output)
    if out_pin is None:
        miss.append(f"no output pin {output} in the Liberty cell")
        return miss
    vdd = indep.get("vdd")
    # every input the bench or the Liberty output names: an arc on one side only is a miss
    arcs = list(indep.get("tables", {}))
    arcs += [p for p in list(indep.get("pins", {})) + list(out_pin["timing"]) if p not in arcs]
    if not arcs:
        miss.append("neither the independent bench's result nor the Liberty cell has an arc")
    for pin in arcs:
        if pin not in indep.get("tables", {}):
            miss.append(f"{pin}->{output}: no tables in the independent bench's result")
            continue
        tg = out_pin["timing"].get(pin)
        if tg is None:
            miss.append(f"no timing {pin}->{output} in the Liberty cell")
        else:
            for name in TIME_TABLES:
                ref = bench_table(pin, name, lambda x, j: x / u["time"])
                if ref is not None:
                    cmp_table(f"{pin}->{output} {name}", tg["tables"].get(name), ref, t_tol)
        ip = (out_pin.get("internal_power") or {}).get(pin)
        if ip is None:
            miss.append(f"{pin}->{output} internal_power: no table")
            continue
        for name, key in POWER_TABLES.items():
            ref = bench_table(pin, key, lambda x, j: internal_energy(x, b.loads[j], vdd) / e_unit)
            if ref is not None:
                cmp_table(f"{pin}->{output} {name}", ip.get(name), ref, e_tol)
    if not indep.get("pins"):
        miss.append("the independent bench's result has no input charges")
    for pin, d in indep.get("pins", {}).items():
        lp = lib_cell["pins"].get(pin)
        if lp is None:
            miss.append(f"no pin {pin} in the Liberty cell")
            continue
        if not {"rise_switching", "rise_holding", "fall_switching", "fall_holding"} <= set(d):
            miss.append(f"{pin}: the independent bench's result lacks an input charge: {sorted(d)}")
            continue
        rise = greatest([d["rise_switching"], d["rise_holding"]])
        fall = greatest([d["fall_switching"], d["fall_holding"]])
        cmp(f"{pin} rise_capacitance", lp["rise_capacitance"], rise / u["cap"], c_tol)
        cmp(f"{pin} fall_capacitance", lp["fall_capacitance"], fall / u["cap"], c_tol)
        cmp(f"{pin} capacitance", lp["capacitance"], (rise + fall) / 2 / u["cap"], c_tol)
    leak = indep.get("leakage") or {}
    for w, p in leak.items():
        cmp(f"leakage when {w}", lib_cell["leakage"].get(w), p / u["power"], l_tol)
    extra = set(lib_cell["leakage"]) - set(leak)
    if extra:
        miss.append(f"leakage states not re-simulated: {sorted(extra)}")
    if leak:
        cmp("cell_leakage_power", lib_cell["cell_leakage_power"],
            mean_leakage(leak) / u["power"], l_tol)
    else:
        miss.append("the independent bench's result has no leakage states")
    if ratios:
        miss.worst = greatest_labelled(ratios)
    return miss


def compare_liberty_file(lib_path: Path | str, cell_name: str, indep: dict,
                         spec: dict | None = None, output: str = "Y") -> Misses:
    """compare_independent on one cell of a Liberty file; a file that does not parse or
    lacks the cell is a miss."""
    from .liberty import parse_liberty
    try:
        lib = parse_liberty(lib_path)
    except (ToolError, OSError) as e:
        return Misses([f"{cell_name}: Liberty {lib_path} not read: {e}"])
    if cell_name not in lib["cells"]:
        return Misses([f"{cell_name} not in {lib_path}"])
    return compare_independent(lib["cells"][cell_name], indep, spec, output)


def independent_check(corner: str, netlist: str = "pex", spec: dict | None = None,
                      run_dir: Path | None = None, keep: dict | None = None,
                      lib_path: Path | str | None = None, jobs: int = 2) -> list[str]:
    """Every cell's committed Liberty entry at `corner` (or `lib_path`) against the
    independent bench run on `netlist` ('pex', 'schematic' or a path), every table entry.
    A run that cannot complete is a miss.  `keep`, when given, receives each cell's
    independent_bench() result by cell name, with "entries_compared" (Liberty entries
    judged), "table_entries_compared" and "worst_entry" ([ratio to limit, where]) added."""
    from .liberty import netlist_for
    from .spec import all_cells
    spec = spec or load_spec()
    lib_path = lib_path or paths.liberty_path(spec["corners"][corner]["liberty_name"],
                                              spec["library"]["name"])
    miss = []
    for cell in all_cells(spec):
        try:
            nl = netlist_for(cell, netlist)
            rd = Path(run_dir) / cell.name if run_dir else paths.step_dir(cell.name, f"indep_{corner}")
            ind = independent_bench(cell, nl, corner, rd, spec, "all", jobs)
        except (ToolError, OSError) as e:
            miss.append(f"{corner}: {cell.name}: independent bench not run: {e}")
            continue
        m = compare_liberty_file(lib_path, cell.name, ind, spec, cell.outputs[0])
        if keep is not None:
            keep[cell.name] = {**ind, "entries_compared": m.compared,
                               "table_entries_compared": m.table_entries,
                               "worst_entry": list(m.worst) if m.worst else None}
        miss += [f"{corner}: {cell.name}: {x}" for x in m]
    return miss


def main(argv: list[str] | None = None) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="python -m dicelo.charlib",
                                 description="independent bench against the committed Liberty")
    ap.add_argument("--corner", action="append", help="corner (default: every corner)")
    ap.add_argument("--netlist", default="pex", help="pex | schematic | path (default pex)")
    ap.add_argument("--jobs", type=int, default=2, help="ngspice sessions at once (default 2)")
    a = ap.parse_args(argv)
    spec = load_spec()
    bad = 0
    for c in a.corner or list(spec["corners"]):
        keep: dict = {}
        t0 = time.monotonic()
        miss = independent_check(c, a.netlist, spec, keep=keep, jobs=a.jobs)
        for m in miss:
            print(f"MISS {m}")
        for name, k in keep.items():
            w = k["worst_entry"]
            print(f"{c}: {name}: {k['entries_compared']} Liberty entries compared "
                  f"({k['table_entries_compared']} table entries), bench {k['wall_s']:.1f} s"
                  + (f", nearest its limit: {w[1]} at {w[0]:.3f} of the limit" if w else ""))
        print(f"{c}: {'PASS' if not miss else f'FAIL ({len(miss)} misses)'} "
              f"in {time.monotonic() - t0:.1f} s")
        bad += bool(miss)
    return 1 if bad else 0


if __name__ == "__main__":
    import sys
    sys.exit(main())
