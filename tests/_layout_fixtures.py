"""Shared helpers for the layout, DRC, LVS, LEF, XOR and damage tests (tests/layout/test_layout.py,
tests/signoff/test_magic_drc.py, tests/signoff/test_klayout_drc.py, tests/signoff/test_lvs.py, tests/signoff/test_lef.py,
tests/signoff/test_xor.py, tests/signoff/test_damage.py).

- `CELLS`: every cell of the library (dicelo.spec.all_cells()); the session fixture `cell` is
  a parameter over them (ids by cell name), and the per-cell fixtures below (`cell_products`,
  `cell_gds`, `clean_extraction`, `clean_lvs`, `regenerated_lef`, `clean_drc`) follow it, so
  that one parametrised test runs a gate's cases on every cell.  `CELL` (dicelo_hd__c2s_1)
  and the fixture `products` stay for tests/layout/test_layout.py, which judges that cell alone.
  `cell_gds`, `clean_extraction`, `clean_lvs`, `regenerated_lef` and `clean_drc` are the
  build's own results for the unchanged cell (build/report.json and build/<cell>/<step>/,
  `build_step`): a result that is missing, older than its code, or of another layout than
  the one the tests take fails the tests that need it.
- `layout_products(tmp_path_factory, cell)`: the generated layout of a cell and its placement
  (dicelo.layout.place.Placement, from layout.json's "placement"), copied into a session folder of
  its own.  Taken from, in this order:
  1. `DICELO_LAYOUT_DIR=<folder>` (development only: a folder with one <cell>/ subfolder per
     cell holding <cell>.mag and layout.json, e.g. layouts handed over before the build has
     them), when that cell's subfolder is there, whatever its age;
  2. the build's products (build/<cell>/layout/<cell>.mag and layout.json) when both exist,
     carry the placement and are newer than the layout sources (LAYOUT_SOURCES and the cell's
     definition), or whatever their age when DICELO_LAYOUT_FROM_BUILD=1;
  3. otherwise the cell is placed, routed and drawn once per test session in a fresh process
     on one core, and the result is shared between xdist workers through a file lock.
  A cell the generator cannot lay out fails every test that needs its layout (never a skip).
  Tests never write into the build's own product folders.
- `MagDoc`: a .mag file as lines, with its rectangles by layer, so that a test can change one
  shape in a COPY and write it back.
- plane connectivity of li1 / met1 shapes (`components`), by touching or overlapping rectangles,
  used to find the shapes of one net and to check that a net's terminals are joined.
- `load_damage(name)`: a deliberate test-bug transform from tests/cases/damage/.
- `run_step_magic_drc`, `run_step_klayout_drc`, `run_step_lvs`, `run_step_lef`: the build's
  steps on one cell (the cell named by the .mag's file name unless given) with every step
  folder under a test's own folder (`step_dirs_under`).
- `apply_patch(text, patch)`: a unified diff applied by content.
"""
from __future__ import annotations

import contextvars
import fcntl
import importlib.util
import json
import math
import os
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

import pytest

from dicelo import ROOT, paths
from dicelo.layout.template import Template, template_from_spec
from dicelo.layout.place import Placement
from dicelo.layout.rules import load_rules
from dicelo.spec import Cell, all_cells, load_cell, load_spec
from dicelo.tools import run, single_thread_env

TESTS = Path(__file__).resolve().parent
DAMAGE = TESTS / "cases" / "damage"
SPEC = load_spec()
RULES = load_rules(SPEC["library"]["pdk"])
CELL = load_cell("c2s", 1, SPEC)       # tests/layout/test_layout.py's cell
CELLS: list[Cell] = all_cells(SPEC)     # every cell of the library, the gate tests' parameter
CELL_IDS = [c.name for c in CELLS]
LAYOUT_DIR_ENV = "DICELO_LAYOUT_DIR"    # development: layouts from <folder>/<cell>/
TP: Template = template_from_spec(SPEC, RULES)
UNIT = 5                      # nm per Magic internal unit (magscale 1 2)

# Magic layer types that carry li1 and met1 (contacts carry the layers they join)
LI_TYPES = ("locali", "ndiffc", "pdiffc", "polycont", "viali")
M1_TYPES = ("metal1", "viali")


# ------------------------------------------------------------------------------ .mag files
@dataclass(frozen=True)
class Shape:
    idx: int                  # line index in the file
    layer: str
    rect: tuple[int, int, int, int]     # internal units (5 nm)

    @property
    def nm(self) -> tuple[int, int, int, int]:
        return tuple(v * UNIT for v in self.rect)

    @property
    def cx_nm(self) -> float:
        return (self.rect[0] + self.rect[2]) * UNIT / 2

    @property
    def cy_nm(self) -> float:
        return (self.rect[1] + self.rect[3]) * UNIT / 2


class MagDoc:
    """A .mag as a list of lines; rect lines can be changed or removed, the rest is kept."""

    def __init__(self, text: str):
        self.lines: list[str | None] = text.splitlines()

    @classmethod
    def read(cls, path: Path) -> "MagDoc":
        return cls(Path(path).read_text())

    def text(self) -> str:
        return "\n".join(ln for ln in self.lines if ln is not None) + "\n"

    def write(self, path: Path) -> Path:
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(self.text())
        return path

    def shapes(self, *layers: str) -> list[Shape]:
        out, layer = [], None
        for i, ln in enumerate(self.lines):
            if ln is None:
                continue
            if ln.startswith("<< ") and ln.endswith(" >>"):
                layer = ln[3:-3]
            elif ln.startswith("rect ") and layer is not None:
                x1, y1, x2, y2 = (int(v) for v in ln.split()[1:5])
                if not layers or layer in layers:
                    out.append(Shape(i, layer, (x1, y1, x2, y2)))
        return out

    def set_rect(self, idx: int, rect: tuple[int, int, int, int]) -> None:
        assert self.lines[idx].startswith("rect "), self.lines[idx]
        self.lines[idx] = "rect " + " ".join(str(v) for v in rect)

    def delete(self, idx: int) -> None:
        assert self.lines[idx].startswith("rect "), self.lines[idx]
        self.lines[idx] = None

    def labels(self) -> list[dict]:
        """flabel lines with the `port` line after each: layer, rect (internal units), text,
        port number, port class words."""
        out = []
        lines = [ln for ln in self.lines if ln is not None]
        for i, ln in enumerate(lines):
            if ln.startswith("flabel "):
                w = ln.split()
                lab = {"layer": w[1], "rect": tuple(int(v) for v in w[3:7]), "text": w[-1],
                       "port": None, "class": ""}
                if i + 1 < len(lines) and lines[i + 1].startswith("port "):
                    p = lines[i + 1].split()
                    lab["port"] = int(p[1])
                    lab["class"] = " ".join(p[3:])
                out.append(lab)
        return out

    def prop(self, name: str) -> str | None:
        for ln in self.lines:
            if ln is not None and ln.startswith(f"string {name} "):
                return ln[len(f"string {name} "):]
        return None


# ------------------------------------------------------------------------------ geometry
def touches(a, b) -> bool:
    """Rectangles share area or an edge of positive length (a corner alone does not join)."""
    ix = min(a[2], b[2]) - max(a[0], b[0])
    iy = min(a[3], b[3]) - max(a[1], b[1])
    return ix >= 0 and iy >= 0 and (ix > 0 or iy > 0)


def distance(a, b) -> float:
    """Euclidean distance between rectangles (0 when they touch or overlap)."""
    dx = max(0, max(a[0], b[0]) - min(a[2], b[2]))
    dy = max(0, max(a[1], b[1]) - min(a[3], b[3]))
    return math.hypot(dx, dy)


def components(shapes: list[Shape], planes=(LI_TYPES, M1_TYPES)) -> dict[int, int]:
    """Union of shapes that touch on a common plane: shape idx -> component id (the smallest
    idx in it)."""
    parent = {s.idx: s.idx for s in shapes}

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i
    for plane in planes:
        on = [s for s in shapes if s.layer in plane]
        for i, a in enumerate(on):
            for b in on[i + 1:]:
                if touches(a.rect, b.rect):
                    ra, rb = find(a.idx), find(b.idx)
                    if ra != rb:
                        parent[max(ra, rb)] = min(ra, rb)
    return {i: find(i) for i in parent}


def conductor_shapes(doc: MagDoc) -> list[Shape]:
    return doc.shapes(*sorted(set(LI_TYPES) | set(M1_TYPES)))


def net_terminal_shapes(doc: MagDoc, pl: Placement, net: str, cell=CELL, tp: Template = TP
                        ) -> list[Shape]:
    """The contact shapes that are terminals of `net` in the placed cell: the diffusion
    contacts of the net's contacted sub-columns (ndiffc / pdiffc centred on pl.node_x[k]) and
    the poly contact of each gate column of the net (polycont centred on its pad, at
    pl.x[i] + pl.pad_dx[i] on the pad's track)."""
    out = []
    for (row, k), n in sorted(pl.contacts.items()):
        if n != net:
            continue
        layer = "ndiffc" if row == "n" else "pdiffc"
        hit = [s for s in doc.shapes(layer) if s.cx_nm == pl.node_x[k]]
        assert len(hit) == 1, f"{layer} at sub-column {k} (x {pl.node_x[k]} nm): {hit}"
        out += hit
    for i, n in sorted(pl.gate_net.items()):
        if n != net:
            continue
        x, y = pl.x[i] + pl.pad_dx[i], tp.track_y(pl.gate_track[i])
        hit = [s for s in doc.shapes("polycont") if s.cx_nm == x and s.cy_nm == y]
        assert len(hit) == 1, f"polycont of gate column {i} at ({x}, {y}) nm: {hit}"
        out += hit
    return out


def net_joined(doc: MagDoc, pl: Placement, net: str) -> bool:
    """True when every terminal of `net` lies in one li1/met1 component of the drawing."""
    comp = components(conductor_shapes(doc))
    ts = net_terminal_shapes(doc, pl, net)
    return len({comp[s.idx] for s in ts}) == 1


# ------------------------------------------------------------------------------ products
PLACE_SCRIPT = """
import json, os, sys
from pathlib import Path
from dicelo.layout.bench import layout_summary
from dicelo.layout.template import template_from_spec
from dicelo.layout.magwrite import draw, write_mag
from dicelo.layout.place import place
from dicelo.layout.rules import load_rules
from dicelo.spec import load_cell, load_spec
os.sched_setaffinity(0, {min(os.sched_getaffinity(0))})      # one core, as the build's run
out, function, drive = Path(sys.argv[1]), sys.argv[2], int(sys.argv[3])
spec = load_spec()
cell = load_cell(function, drive, spec)
tp = template_from_spec(spec, load_rules(spec["library"]["pdk"]))
pl = place(cell, tp, spec)
dr = draw(cell, tp, pl)
write_mag(dr, out / f"{cell.name}.mag")
summary = layout_summary(cell, pl, dr, tp, spec)
summary.setdefault("placement", pl.to_json())
(out / "layout.json").write_text(json.dumps(summary, indent=1))
"""


def _placement_from_summary(summary: dict) -> Placement:
    return Placement.from_json(summary["placement"])


def _shared_dir(tmp_path_factory) -> Path:
    """A folder shared by every xdist worker of this session (the parent of the workers'
    base temp folders under xdist, the base temp folder otherwise)."""
    base = tmp_path_factory.getbasetemp()
    return base.parent if os.environ.get("PYTEST_XDIST_WORKER") else base


# the sources the generated layout depends on (with the cell's own definition, layout_sources):
# build products older than any of them were made by other code or data and are not used
LAYOUT_SOURCES = ["dicelo/layout/place.py", "dicelo/layout/route.py", "dicelo/layout/template.py",
                  "dicelo/layout/magwrite.py", "dicelo/layout/bench.py", "dicelo/layout/rules.py",
                  "dicelo/spec.py", "rules/sky130A.toml", "spec/dicelo.toml"]


def layout_sources(cell: Cell = CELL) -> list[Path]:
    return [ROOT / f for f in LAYOUT_SOURCES] + [cell.folder / f"{cell.function}.toml"]


def stale(product: Path, cell: Cell = CELL) -> bool:
    t = Path(product).stat().st_mtime
    return any(f.stat().st_mtime > t for f in layout_sources(cell))


def cell_by_name(name: str) -> Cell:
    hit = [c for c in CELLS if c.name == name]
    if not hit:
        raise LookupError(f"no cell {name} in the library ({CELL_IDS})")
    return hit[0]


def _take_pair(mag_src: Path, js_src: Path, cell: Cell, mag: Path, js: Path) -> bool:
    """Copy a .mag and its layout.json when both are there, the summary names the cell and
    carries the placement, and the pair was not rewritten meanwhile (a build may run)."""
    if not (mag_src.is_file() and js_src.is_file()):
        return False
    before = js_src.read_text()
    shutil.copyfile(mag_src, mag)
    after = js_src.read_text()
    # the summary must carry the placement (bench.layout_summary's "placement" key)
    if before == after and json.loads(before).get("cell") == cell.name \
            and "placement" in json.loads(before) \
            and mag_src.stat().st_mtime <= js_src.stat().st_mtime:
        js.write_text(after)
        return True
    mag.unlink()
    return False


def layout_products(tmp_path_factory, cell: Cell = CELL) -> dict:
    """{'mag': Path, 'summary': dict, 'placement': Placement, 'source': str, 'cell': Cell}
    for `cell`, in a folder of this session (see the module docstring for where it is taken
    from)."""
    shared = _shared_dir(tmp_path_factory) / "dicelo_layout" / cell.name
    shared.mkdir(parents=True, exist_ok=True)
    mag = shared / f"{cell.name}.mag"
    js = shared / "layout.json"
    with open(shared / ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not (mag.is_file() and js.is_file()):
            source = None
            dev = os.environ.get(LAYOUT_DIR_ENV)
            if dev:
                d = Path(dev) / cell.name
                if _take_pair(d / f"{cell.name}.mag", d / "layout.json", cell, mag, js):
                    source = f"{LAYOUT_DIR_ENV} {d} (development)"
            bmag = paths.mag_path(cell.name)
            bjs = bmag.parent / "layout.json"
            take_old = os.environ.get("DICELO_LAYOUT_FROM_BUILD") == "1"
            if source is None and bmag.is_file() and (take_old or not stale(bmag, cell)) \
                    and _take_pair(bmag, bjs, cell, mag, js):
                source = f"build products {bmag.parent}" + \
                    (" (older than the layout code; DICELO_LAYOUT_FROM_BUILD=1)"
                     if stale(bmag, cell) else "")
            if source is None:
                # placed in a fresh Python process on one core, as the build does (its
                # layout step is dicelo.layout.bench.run_layout), with the child time-out the
                # build uses
                run("place_and_draw", [sys.executable, "-c", PLACE_SCRIPT, str(shared),
                                       cell.function, str(cell.drive)], shared,
                    kind="python", timeout=SPEC["bench"]["child_timeout_s"], cwd=ROOT,
                    env=single_thread_env({"PYTHONPATH": str(ROOT)}))
                source = "placed and drawn in this test session (fresh process)"
            (shared / "source.txt").write_text(source)
        fcntl.flock(lock, fcntl.LOCK_UN)
    summary = json.loads(js.read_text())
    return {"mag": mag, "summary": summary, "placement": _placement_from_summary(summary),
            "source": (shared / "source.txt").read_text(), "cell": cell}


def copy_mag(src: Path, folder: Path, doc: MagDoc | None = None) -> Path:
    """A copy of a cell's .mag (or of `doc`) in `folder`, under the source's file name (the
    cell's own name), so that contexts referring to the cell by name find this copy first."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / Path(src).name
    if doc is None:
        shutil.copyfile(src, out)
    else:
        doc.write(out)
    return out


# ------------------------------------------------------------------------------ damage files
def load_damage(name: str):
    """Import tests/cases/damage/<name>.py (a deliberate test bug) as a module."""
    path = DAMAGE / f"{name}.py"
    text = path.read_text()
    assert "DELIBERATE TEST BUG" in "\n".join(text.splitlines()[:3]), path
    spec = importlib.util.spec_from_file_location(f"damage_{name}", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def apply_patch(text: str, patch: Path) -> str:
    """Apply a unified diff's hunks by content (each hunk's old lines must occur once)."""
    lines = Path(patch).read_text().splitlines()
    assert "DELIBERATE TEST BUG" in "\n".join(lines[:3]), patch
    start = next(i for i, ln in enumerate(lines) if ln.startswith("--- "))
    hunks, cur = [], None
    for ln in lines[start + 2:]:
        if ln.startswith("@@"):
            cur = ([], [])
            hunks.append(cur)
        elif cur is not None and ln[:1] in (" ", "-", "+"):
            if ln[0] in " -":
                cur[0].append(ln[1:])
            if ln[0] in " +":
                cur[1].append(ln[1:])
    assert hunks, patch
    for old, new in hunks:
        a, b = "\n".join(old) + "\n", "\n".join(new) + "\n"
        assert text.count(a) == 1, f"{Path(patch).name} does not apply"
        text = text.replace(a, b)
    return text


# ------------------------------------------------------------------------------ tool runs
def step_dirs_under(folder: Path, monkeypatch) -> None:
    """Every build step folder (dicelo.paths.step_dir) under `folder` for this test, so that
    the build's own folders are never written."""
    def step_dir(name: str, step: str) -> Path:
        d = Path(folder) / step
        d.mkdir(parents=True, exist_ok=True)
        return d
    monkeypatch.setattr(paths, "step_dir", step_dir)


def _cell_of(mag: Path, cell: Cell | None) -> Cell:
    """The cell given, else the library cell the .mag is named after."""
    return cell if cell is not None else cell_by_name(Path(mag).stem)


def run_step_magic_drc(mag: Path, folder: Path, monkeypatch, spec: dict = SPEC,
                       cell: Cell | None = None) -> dict:
    """dicelo.build.step_magic_drc on `mag`, with every step folder under `folder` (the
    build's own folders are never written)."""
    from dicelo import build
    step_dirs_under(folder, monkeypatch)
    return build.step_magic_drc(_cell_of(mag, cell), Path(mag), spec)


def run_step_klayout_drc(mag: Path, folder: Path, monkeypatch, spec: dict = SPEC,
                         cell: Cell | None = None) -> dict:
    """dicelo.build.step_klayout_drc on `mag` (contexts, their GDS from Magic, the layer check
    and the kit's deck), every step folder under `folder`."""
    from dicelo import build
    step_dirs_under(folder, monkeypatch)
    return build.step_klayout_drc(_cell_of(mag, cell), Path(mag), spec)


def run_step_lvs(mag: Path, folder: Path, monkeypatch, cell: Cell | None = None) -> dict:
    """dicelo.build.step_lvs on `mag` (Magic extraction, netgen), every step folder under
    `folder`."""
    from dicelo import build
    step_dirs_under(folder, monkeypatch)
    return build.step_lvs(_cell_of(mag, cell), Path(mag))


def run_step_lef(mag: Path, folder: Path, monkeypatch, cell: Cell | None = None) -> dict:
    """dicelo.build.step_lef on `mag` without rewriting the committed LEF (update=False), every
    step folder under `folder`."""
    from dicelo import build
    step_dirs_under(folder, monkeypatch)
    return build.step_lef(_cell_of(mag, cell), Path(mag), False)


_STEP_FOLDER: contextvars.ContextVar = contextvars.ContextVar("dicelo_test_step_folder",
                                                             default=None)


def run_batched_steps(calls: list, session_dir: Path) -> list:
    """Each (folder, fn) of `calls`: fn() (e.g. a build step on one copy) with every build step
    folder (dicelo.paths.step_dir) under its own folder, all calls at once through
    dicelo.signoff.magic_session.run_batched (their Magic runs of a kind share one Magic session, each
    run a job judged on its own log).  Returns per call what fn returned or the exception it
    raised.  The build's own folders are never written: a step folder asked for outside a
    call fails."""
    from dicelo.signoff.magic_session import run_batched

    def step_dir(name: str, step: str) -> Path:
        f = _STEP_FOLDER.get()
        if f is None:
            raise RuntimeError(f"step folder {name}/{step} asked for outside a batched call")
        d = Path(f) / step
        d.mkdir(parents=True, exist_ok=True)
        return d

    def wrap(folder: Path, fn):
        def call():
            _STEP_FOLDER.set(Path(folder))
            return fn()
        return call
    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(paths, "step_dir", step_dir)
        return run_batched([wrap(f, fn) for f, fn in calls], session_dir)


def batched_case_runs(request, tmp_path_factory, cases_table: dict) -> dict:
    """The body of a test file's `magic_runs` fixture: (test name, cell name, parameters) ->
    {'folder': the case's own folder, its copy's details, 'result': what its step returned or
    the exception it raised} for every collected case of `cases_table` (test name -> (maker,
    parameters of the case)) in the requesting module, or the exception that made its copy
    fail; the steps of all cases run through run_batched_steps (one Magic session per kind of
    run)."""
    base = tmp_path_factory.mktemp("magic_runs")
    keys = sorted({(it.originalname, it.callspec.params["cell"].name,
                    cases_table[it.originalname][1](it.callspec.params))
                   for it in request.session.items
                   if it.module is request.module and it.originalname in cases_table},
                  key=repr)
    cases, calls = {}, []
    for i, (test, cname, params) in enumerate(keys):
        folder = base / f"case{i}"
        folder.mkdir()
        c = cell_by_name(cname)
        try:
            details, fn = cases_table[test][0](layout_products(tmp_path_factory, c), folder, c,
                                               *params)
        except Exception as e:          # this case's copy failed: its test fails with it
            cases[(test, cname, params)] = e
            continue
        cases[(test, cname, params)] = dict(details, folder=folder)
        calls.append(((test, cname, params), folder, fn))
    res = run_batched_steps([(f, fn) for _, f, fn in calls], base / "session")
    for (key, _, _), r in zip(calls, res):
        cases[key]["result"] = r
    return cases


def outcome(res):
    """A batched call's result: what it returned, or the exception it raised, raised again."""
    if isinstance(res, BaseException):
        raise res
    return res


def cell_read_from(log_text: str, name: str = CELL.name) -> str | None:
    """The folder Magic read cell `name` from, as its log says."""
    import re
    m = re.search(rf"^Cell {re.escape(name)} read from path (\S+)", log_text, re.M)
    return m.group(1) if m else None


# ------------------------------------------------------------------------------ fixtures
def cell_params(items_of, cells: list[Cell] = CELLS) -> list:
    """pytest.param(cell, item) for every cell and every item `items_of(cell)` gives, ids
    '<cell>-<item>': for a test parametrised over (cell, item) with indirect=["cell"]."""
    def tag(it):
        return "-".join(str(v) for v in it) if isinstance(it, tuple) else str(it)
    return [pytest.param(c, it, id=f"{c.name}-{tag(it)}") for c in cells for it in items_of(c)]


@pytest.fixture(scope="session", params=CELLS, ids=CELL_IDS)
def cell(request) -> Cell:
    """Each cell of the library in turn."""
    return request.param


@pytest.fixture(scope="session")
def cell_products(cell, tmp_path_factory) -> dict:
    return layout_products(tmp_path_factory, cell)


@pytest.fixture(scope="session")
def products(tmp_path_factory):
    """dicelo_hd__c2s_1's products (tests/layout/test_layout.py)."""
    return layout_products(tmp_path_factory, CELL)


# ------------------------------------------------------------------------------ the build's results
# The unchanged cell's gates are the build's own steps on the same layout: the tests read what
# the build wrote (build/report.json and build/<cell>/<step>/) instead of running them again.
# A result that is missing, that the build made from another layout than the one the tests
# take, or that is older than the code or data it depends on fails the test that needs it
# (never a skip, never a pass): run `make build` (make test does) first.
BUILD_REPORT = paths.BUILD / "report.json"
# report.json key -> (the build's step label, the sources its result depends on besides the
# layout)
_MAGIC = ["dicelo/signoff/magic.py", "dicelo/kit.py"]       # every step below runs Magic
_TAIL = ["dicelo/build.py", "spec/dicelo.toml"]
BUILD_STEPS = {
    "gds": ("GDS", _MAGIC + _TAIL),
    "drc_magic": ("Magic DRC (full)", _MAGIC + ["dicelo/signoff/contexts.py"] + _TAIL),
    "drc_klayout": ("KLayout DRC (kit deck)",
                    _MAGIC + ["dicelo/signoff/contexts.py", "dicelo/signoff/klayout_drc.py",
                              "dicelo/signoff/xor.py"] + _TAIL),
    "lvs": ("extraction and LVS", _MAGIC + ["dicelo/signoff/lvs.py"] + _TAIL),
    "lef": ("LEF", _MAGIC + ["dicelo/signoff/lefcheck.py"] + _TAIL),
    "xor": ("XOR against the kit's cells", _MAGIC + ["dicelo/signoff/xor.py",
                                                     "dicelo/signoff/lvs.py"] + _TAIL),
    # on the committed LEF (the LEF step holds it equal to the layout's)
    "pin_access": ("pin access (OpenROAD pin_access beside itself and kit cells)",
                   ["dicelo/block/pin_access.py", "dicelo/block/flow.py"] + _TAIL),
}


class BuildResultMissing(AssertionError):
    """The build's result a test reads is missing, stale, or of another layout."""


def build_step(cell: Cell, key: str, products: dict | None = None) -> dict:
    """The build's step `key` (BUILD_STEPS) of `cell`: {'ok', 'detail', 'result' (report.json's
    cells[cell][key], None when the step failed or has no result there), 'dir' (build/<cell>),
    'mag' (the layout the build judged)}.  Raises BuildResultMissing when build/report.json
    or the step's row is missing, when the report is older than the step's sources or the
    cell's definition, or when the build's layout differs from `products['mag']` (the layout
    the tests take)."""
    label, sources = BUILD_STEPS[key]
    if not BUILD_REPORT.is_file():
        raise BuildResultMissing(f"no {BUILD_REPORT}: the build's {label} of {cell.name} is "
                                 f"read from it; run `make build` first")
    t = BUILD_REPORT.stat().st_mtime
    newer = [f for f in [ROOT / f for f in sources] + [cell.folder / f"{cell.function}.toml",
                                                     cell.schematic]
             if f.is_file() and f.stat().st_mtime > t]
    if newer:
        raise BuildResultMissing(f"{BUILD_REPORT} is older than {[str(f.relative_to(ROOT)) for f in newer]}: "
                                 f"the build's {label} of {cell.name} may not be what the code "
                                 f"gives now; run `make build` first")
    rep = json.loads(BUILD_REPORT.read_text())
    rows = [r for r in rep.get("steps", []) if r.get("step") == f"{cell.name}: {label}"]
    if len(rows) != 1:
        raise BuildResultMissing(f"{BUILD_REPORT} has {len(rows)} rows for the step "
                                 f"'{cell.name}: {label}'")
    mag = paths.mag_path(cell.name)
    if products is not None:
        if not mag.is_file() or mag.read_bytes() != Path(products["mag"]).read_bytes():
            raise BuildResultMissing(f"the build's layout {mag} is not the layout the tests take "
                                     f"({products['source']}): the build's {label} is of "
                                     f"another layout; run `make build` first")
    return {"ok": bool(rows[0].get("ok")), "detail": rows[0].get("detail", ""),
            "result": rep.get("cells", {}).get(cell.name, {}).get(key), "dir": mag.parent.parent,
            "mag": mag, "run": rep.get("run")}


def build_file(step: dict, rel: str, what: str) -> Path:
    """A file the build's step wrote (build/<cell>/<rel>); missing or empty raises."""
    f = step["dir"] / rel
    if not f.is_file() or f.stat().st_size == 0:
        raise BuildResultMissing(f"the build's {what} {f} is missing or empty; run `make build`")
    return f


def _passed(step: dict, cell: Cell, key: str) -> dict:
    if not step["ok"]:
        raise BuildResultMissing(f"the build's {BUILD_STEPS[key][0]} of {cell.name} failed: "
                                 f"{step['detail']}")
    return step


@pytest.fixture(scope="session")
def cell_gds(cell, cell_products) -> dict:
    """The build's GDS of the cell (Magic from its generated .mag) and of its taps context."""
    g = _passed(build_step(cell, "gds", cell_products), cell, "gds")
    k = build_step(cell, "drc_klayout", cell_products)      # it writes the contexts' GDS
    return {"cell": build_file(g, f"gds/{cell.name}.gds", "GDS"),
            "taps": build_file(k, f"contexts_gds/ctx_taps_{cell.name}.gds", "taps context GDS"),
            "mag": g["mag"]}


@pytest.fixture(scope="session")
def clean_extraction(cell, cell_products) -> Path:
    """The build's Magic extraction (devices only) of the cell, the input of its LVS step."""
    step = _passed(build_step(cell, "lvs", cell_products), cell, "lvs")
    return build_file(step, f"extract/{cell.name}.spice", "extraction")


@pytest.fixture(scope="session")
def clean_lvs(cell, cell_products) -> dict:
    """The build's LVS of the cell: netgen_lvs's verdict, the run folder, netgen's log and
    report (for tests that need a real netgen log and report)."""
    step = _passed(build_step(cell, "lvs", cell_products), cell, "lvs")
    d = step["dir"] / "lvs"
    return {"verdict": step["result"], "dir": d,
            "log": build_file(step, "lvs/netgen.log", "netgen log").read_text(),
            "report": build_file(step, "lvs/lvs.out", "netgen report").read_text()}


@pytest.fixture(scope="session")
def regenerated_lef(cell, cell_products) -> Path:
    """The LEF the build's LEF step had Magic write from the generated cell."""
    step = build_step(cell, "lef", cell_products)
    return build_file(step, f"lef/{cell.name}.lef", "regenerated LEF")


@pytest.fixture(scope="session")
def clean_drc(cell, cell_products) -> dict:
    """The build's step_magic_drc of the cell: its results (None when the step failed, with the
    failure in 'error'), its folder (build/<cell>: drc_magic_<context>/drc.log) and the layout it
    read.  Tests that need real Magic logs use the folder whatever the verdict; the test of the
    verdict asserts it."""
    step = build_step(cell, "drc_magic", cell_products)
    for k in ("taps", "array"):
        build_file(step, f"drc_magic_{k}/drc.log", f"Magic DRC log ({k})")
    return {"result": step["result"] if step["ok"] else None,
            "error": None if step["ok"] else step["detail"], "dir": step["dir"],
            "mag": step["mag"]}
