"""The kit's KLayout DRC deck (sky130A_mr.drc) in batch, its lyrdb report parsed, and a gate.

The deck runs no rule at all unless its rule groups are switched on (`-rd feol=1` ...), and then
still writes a report that has no items: `rules_run` (the number of rule categories in the
report) is what tells a real run from an empty one, and the gate checks it against the spec.

The deck passes a layout with no shapes at all (0 items over every rule), so the gate also
counts our cell's shapes on each layer of [layout_required] in the GDS (klayout.db in-process)
and fails a cell missing any one of them.

Interface:
    shapes = check_cell_layers(gds, cell, spec)   # raises DrcError when a required layer is empty
    result = klayout_drc(gds, top, run_dir)      # runs the deck, parses the report
    check_klayout_drc(result, spec)               # raises DrcError unless clean and complete
"""
from __future__ import annotations

import re
import xml.etree.ElementTree as ET
from pathlib import Path

from ..spec import load_spec, pdk_dir
from ..tools import ToolError, require_file, run


class DrcError(ToolError):
    """The layout violates a rule, or the run cannot be trusted to have checked it."""


# One coordinate pair in an lyrdb value: "(x,y;x,y)" etc., in um.
_NUM = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
_PAIR = re.compile(rf"({_NUM}),({_NUM})")
_VALUE_KINDS = ("edge-pair:", "polygon:", "edge:", "box:", "path:")


def cell_layer_counts(gds: Path, cell: str, spec: dict | None = None) -> dict[str, int]:
    """Shapes of `cell` (its subcells included) on each [layout_required] layer of `gds`,
    by kit layer name.  A GDS that cannot be read, or that has no cell `cell`, raises."""
    from ..kit import layer_datatype, read_gds
    spec = spec or load_spec()
    req = spec["layout_required"]
    if not req:
        raise ToolError("spec [layout_required] names no layer")
    ly = read_gds(gds)
    c = ly.cell(cell)
    if c is None:
        raise ToolError(f"cell {cell!r} is not in {gds}")
    out = {}
    for name, v in req.items():
        idx = ly.find_layer(*layer_datatype(v["gds"]))
        n = 0
        if idx is not None:
            it = c.begin_shapes_rec(idx)
            while not it.at_end():
                n += 1
                it.next()
        out[name] = n
    return out


def check_cell_layers(gds: Path, cell: str, spec: dict | None = None) -> dict[str, int]:
    """Gate: raises DrcError when `cell` in `gds` has no shape on a [layout_required] layer;
    returns the shape count of each."""
    spec = spec or load_spec()
    counts = cell_layer_counts(gds, cell, spec)
    missing = [k for k, n in counts.items() if n <= 0]
    if missing:
        raise DrcError(f"{cell} in {Path(gds).name} has no shapes on the required layers "
                       f"{missing} ([layout_required]: "
                       + ", ".join(f"{k} {spec['layout_required'][k]['gds']}" for k in missing)
                       + ")")
    return counts


def deck_path(spec: dict | None = None) -> Path:
    spec = spec or load_spec()
    return pdk_dir(spec) / spec["klayout_drc"]["deck"]


def deck_command(gds: Path, top: str, report: Path, spec: dict | None = None,
                 switches: dict | None = None) -> list[str]:
    """The batch command line: absolute paths, the rule-group switches and one thread."""
    spec = spec or load_spec()
    cfg = spec["klayout_drc"]
    sw = dict(cfg["switches"] if switches is None else switches)
    cmd = ["klayout", "-b", "-r", str(deck_path(spec).resolve()),
           "-rd", f"input={Path(gds).resolve()}", "-rd", f"top_cell={top}",
           "-rd", f"report={Path(report).resolve()}", "-rd", f"thr={cfg['threads']}"]
    for k, v in sw.items():
        cmd += ["-rd", f"{k}={v}"]
    return cmd


def run_deck(gds: Path, top: str, run_dir: Path, spec: dict | None = None,
             switches: dict | None = None, name: str = "klayout_drc") -> Path:
    """One deck run; returns the report path. A crash, a missing input or a missing report raises."""
    spec = spec or load_spec()
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    gds = Path(gds).resolve()
    require_file(gds, "GDS for KLayout DRC")
    require_file(deck_path(spec), "KLayout DRC deck")
    report = run_dir / f"{name}.lyrdb"
    if report.exists():
        report.unlink()            # a report left from an earlier run must not pass for this one
    run(name, deck_command(gds, top, report, spec, switches), run_dir, kind="klayout",
        timeout=spec["klayout_drc"]["timeout_s"])
    return require_file(report, "KLayout DRC report (lyrdb)")


def _categories(node: ET.Element, prefix: str = "") -> dict[str, str]:
    """Category name -> description, sub-categories as 'parent.child'."""
    out: dict[str, str] = {}
    for cat in node.findall("category"):
        name = (cat.findtext("name") or "").strip()
        if not name:
            raise ToolError("lyrdb: a category without a name")
        full = prefix + name
        out[full] = (cat.findtext("description") or "").strip()
        sub = cat.find("categories")
        if sub is not None:
            out.update(_categories(sub, full + "."))
    return out


def _unquote(s: str) -> str:
    s = s.strip()
    if len(s) >= 2 and s[0] == s[-1] == "'":
        s = s[1:-1]
    return s


def _value_bbox(text: str) -> tuple[float, float, float, float]:
    """Bounding box (um) of one lyrdb value such as 'edge-pair: (x,y;x,y)|(x,y;x,y)'."""
    t = text.strip()
    if not t.startswith(_VALUE_KINDS):
        raise ToolError(f"lyrdb: unparsed value {text!r}")
    pts = [(float(a), float(b)) for a, b in _PAIR.findall(t)]
    if not pts:
        raise ToolError(f"lyrdb: value without coordinates {text!r}")
    xs = [p[0] for p in pts]
    ys = [p[1] for p in pts]
    return (min(xs), min(ys), max(xs), max(ys))


def parse_lyrdb(path: Path) -> dict:
    """Categories (the rules that ran), items with their multiplicity, cell and bounding box.

    Raises ToolError on a missing, empty or garbled report, an item of an unknown category,
    or a value that cannot be read."""
    path = require_file(Path(path), "lyrdb report")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as e:
        raise ToolError(f"lyrdb: not readable XML: {path}: {e}") from e
    if root.tag != "report-database":
        raise ToolError(f"lyrdb: root element is <{root.tag}>, not <report-database>: {path}")
    cats_el = root.find("categories")
    items_el = root.find("items")
    if cats_el is None:
        raise ToolError(f"lyrdb: no <categories> section: {path}")
    if items_el is None:
        raise ToolError(f"lyrdb: no <items> section: {path}")
    descriptions = _categories(cats_el)
    categories = list(descriptions)
    known = set(categories)
    items = []
    violations: dict[str, int] = {}
    for it in items_el.findall("item"):
        cat = _unquote(it.findtext("category") or "")
        if cat not in known:
            raise ToolError(f"lyrdb: item of unknown category {cat!r}: {path}")
        mult_text = (it.findtext("multiplicity") or "1").strip()
        try:
            mult = int(mult_text)
        except ValueError as e:
            raise ToolError(f"lyrdb: multiplicity {mult_text!r} is not an integer: {path}") from e
        if mult < 1:
            raise ToolError(f"lyrdb: multiplicity {mult} < 1: {path}")
        vals = [v.text or "" for v in it.findall("values/value")]
        boxes = [_value_bbox(v) for v in vals]
        bbox = None
        if boxes:
            bbox = (min(b[0] for b in boxes), min(b[1] for b in boxes),
                    max(b[2] for b in boxes), max(b[3] for b in boxes))
        items.append({"category": cat, "cell": (it.findtext("cell") or "").strip(),
                      "multiplicity": mult, "bbox_um": bbox})
        violations[cat] = violations.get(cat, 0) + mult
    return {"top_cell": (root.findtext("top-cell") or "").strip(), "categories": categories,
            "descriptions": descriptions,
            "rules_run": len(categories), "items": items, "violations": violations,
            "total": sum(violations.values())}


def klayout_drc(gds: Path, top: str, run_dir: Path, spec: dict | None = None,
                switches: dict | None = None) -> dict:
    """Run the kit's deck on `top` in `gds`; return the parsed report.

    Keys: deck, gds, top, report, switches, top_cell, categories, descriptions (category ->
    text), rules_run, items (category, cell, multiplicity, bbox_um), violations (category ->
    summed multiplicity), total."""
    spec = spec or load_spec()
    report = run_deck(gds, top, run_dir, spec, switches)
    res = parse_lyrdb(report)
    if res["top_cell"] != top:
        raise ToolError(f"lyrdb: top cell {res['top_cell']!r}, expected {top!r}: {report}")
    res.update({"deck": str(deck_path(spec)), "gds": str(Path(gds).resolve()), "top": top,
                "report": str(report),
                "switches": dict(spec["klayout_drc"]["switches"] if switches is None else switches)})
    return res


def check_deck_ran(result: dict, spec: dict | None = None,
                   required_categories: list[str] | None = None) -> None:
    """Raises DrcError when the result cannot stand for a run of the deck: a key missing, no
    rule or fewer rules than [klayout_drc] min_rules_run ran, a category of
    `required_categories` did not run, or the items do not add up to the total."""
    spec = spec or load_spec()
    cfg = spec["klayout_drc"]
    for key in ("rules_run", "violations", "total", "categories"):
        if key not in result:
            raise DrcError(f"KLayout DRC result lacks '{key}': the run did not complete")
    n = result["rules_run"]
    if n <= 0:
        raise DrcError("KLayout DRC ran no rule (are the feol/beol/offgrid switches on?)")
    if n < cfg["min_rules_run"]:
        raise DrcError(f"KLayout DRC ran {n} rules, fewer than the minimum {cfg['min_rules_run']}")
    missing = [c for c in (required_categories or []) if c not in result["categories"]]
    if missing:
        raise DrcError(f"KLayout DRC did not run the rules {missing}")
    total = sum(result["violations"].values())
    if total != result["total"]:
        raise DrcError(f"KLayout DRC result inconsistent: total {result['total']} != sum {total}")


def check_klayout_drc(result: dict, spec: dict | None = None,
                      required_categories: list[str] | None = None) -> None:
    """Gate: raises DrcError on any violation, when no rule or fewer rules than
    [klayout_drc] min_rules_run ran, or when a category in `required_categories` did not run."""
    spec = spec or load_spec()
    cfg = spec["klayout_drc"]
    check_deck_ran(result, spec, required_categories)
    total = result["total"]
    if total > cfg["max_violations"]:
        worst = sorted(result["violations"].items(), key=lambda kv: (-kv[1], kv[0]))
        listing = ", ".join(f"{k}: {v}" for k, v in worst)
        err = DrcError(f"KLayout DRC: {total} violations (limit {cfg['max_violations']}): {listing}")
        err.result = result         # the parsed report, for a judge of a listed miss
        raise err


# ------------------------------------------------------------------ several layouts, one run

BATCH_TOP = "dicelo_klayout_batch"
_JOB_CELL = re.compile(r"^J(\d+)__")


def _job_cell_name(i: int, name: str) -> str:
    return f"J{i}__{name}"


def merge_for_batch(jobs: list[tuple[Path, str]], out: Path, spec: dict | None = None
                    ) -> tuple[Path, list[dict | Exception]]:
    """One GDS holding each job's cell tree (`top` of `gds`) under the top BATCH_TOP, placed
    side by side with [klayout_drc] batch_gap_um between their boxes; every cell of job i is
    renamed J<i>__<name>, so that no cell belongs to two jobs.  Returns the GDS and, per job,
    {'region_um': its box grown by a quarter of the gap (regions never meet), 'dbu'} or the
    exception that kept it out (missing GDS, no such cell, a cell without shapes, another
    database unit than the first job's)."""
    import klayout.db as kdb

    from ..kit import read_gds
    spec = spec or load_spec()
    gap = float(spec["klayout_drc"]["batch_gap_um"])
    merged = None
    placed: list[dict | Exception] = []
    x_um = 0.0
    for i, (gds, top) in enumerate(jobs):
        try:
            src = read_gds(require_file(Path(gds), "GDS for KLayout DRC"))
            cell = src.cell(top)
            if cell is None:
                raise ToolError(f"cell {top!r} is not in {gds}")
            if cell.bbox().empty():
                raise DrcError(f"cell {top!r} of {gds} has no shapes")
            if merged is None:
                merged = kdb.Layout()
                merged.dbu = src.dbu
                batch_top = merged.create_cell(BATCH_TOP)
            if abs(src.dbu - merged.dbu) > 1e-12:
                raise ToolError(f"{gds}: database unit {src.dbu} um, the batch's is {merged.dbu}")
        except (ToolError, RuntimeError) as e:
            placed.append(e)
            continue
        before = {c.cell_index() for c in merged.each_cell()}
        new_top = merged.create_cell(_job_cell_name(i, top))
        new_top.copy_tree(cell)
        for c in list(merged.each_cell()):
            if c.cell_index() not in before and c.cell_index() != new_top.cell_index():
                c.name = _job_cell_name(i, c.name)
        box = new_top.dbbox()
        dx = x_um - box.left
        batch_top.insert(kdb.DCellInstArray(new_top.cell_index(), kdb.DTrans(dx, 0.0)))
        m = gap / 4
        placed.append({"region_um": (box.left + dx - m, box.bottom - m, box.right + dx + m,
                                     box.top + m), "dbu": src.dbu})
        x_um += box.width() + gap
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    if merged is not None:
        merged.write(str(out))
    return out, placed


def klayout_drc_batch(jobs: list[tuple[Path, str]], run_dir: Path, spec: dict | None = None,
                      switches: dict | None = None) -> list[dict | Exception]:
    """The kit's deck once on one layout holding every job's cell (merge_for_batch); per job,
    what klayout_drc returns for it alone (its items, violations and total, the run's rules),
    or the exception that stands for its verdict.  An item belongs to the job that owns its
    cell (every cell of job i is named J<i>__...); an item in the batch's top cell must lie in
    one job's region.  An item that belongs to no job, an item in the top cell outside every
    region, a report whose top cell is not the batch's, or a run that fails, fails every job.
    Judge each result with check_klayout_drc, as the gate does for one layout."""
    spec = spec or load_spec()
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    gds, placed = merge_for_batch(jobs, run_dir / f"{BATCH_TOP}.gds", spec)
    ok = [i for i, p in enumerate(placed) if isinstance(p, dict)]
    if not ok:
        return placed
    try:
        report = run_deck(gds, BATCH_TOP, run_dir, spec, switches)
        res = parse_lyrdb(report)
        if res["top_cell"] != BATCH_TOP:
            raise ToolError(f"lyrdb: top cell {res['top_cell']!r}, expected {BATCH_TOP!r}: "
                            f"{report}")
        per: dict[int, list] = {i: [] for i in ok}
        for it in res["items"]:
            m = _JOB_CELL.match(it["cell"])
            if m:
                i = int(m.group(1))
                if i not in per:
                    raise ToolError(f"lyrdb: item of {it['category']} in cell {it['cell']!r}, "
                                    f"which belongs to no job of the batch: {report}")
                cell = it["cell"][m.end():]
            elif it["cell"] == BATCH_TOP:
                if it["bbox_um"] is None:
                    raise ToolError(f"lyrdb: item of {it['category']} in the batch's top cell "
                                    f"has no location: {report}")
                b = it["bbox_um"]
                hits = [j for j in ok if _within(b, placed[j]["region_um"])]
                if len(hits) != 1:
                    raise ToolError(f"lyrdb: item of {it['category']} at {b} um in the batch's "
                                    f"top cell lies in {len(hits)} job regions: {report}")
                i, cell = hits[0], jobs[hits[0]][1]
            else:
                raise ToolError(f"lyrdb: item of {it['category']} in cell {it['cell']!r}, "
                                f"which belongs to no job of the batch: {report}")
            # an item of the batch's top cell is in the batch's coordinates (batch_top), one
            # of a job's cell in that cell's own
            per[i].append(dict(it, cell=cell, batch_top=it["cell"] == BATCH_TOP))
    except ToolError as e:
        return [e if i in ok else placed[i] for i in range(len(jobs))]
    out: list[dict | Exception] = []
    for i, (g, top) in enumerate(jobs):
        if i not in per:
            out.append(placed[i])
            continue
        viol: dict[str, int] = {}
        for it in per[i]:
            viol[it["category"]] = viol.get(it["category"], 0) + it["multiplicity"]
        out.append({"top_cell": top, "categories": res["categories"],
                    "descriptions": res["descriptions"], "rules_run": res["rules_run"],
                    "items": per[i], "violations": viol, "total": sum(viol.values()),
                    "deck": str(deck_path(spec)), "gds": str(Path(g).resolve()), "top": top,
                    "report": str(report),
                    "switches": dict(spec["klayout_drc"]["switches"] if switches is None
                                     else switches),
                    "batch": {"gds": str(gds), "job": i, "jobs": len(jobs),
                              "region_um": placed[i]["region_um"]}})
    return out


def _within(b, region) -> bool:
    return b[0] >= region[0] and b[1] >= region[1] and b[2] <= region[2] and b[3] <= region[3]


# ------------------------------------------------------------------ a listed miss (dicelo.listed)

# The four quadrants around a point, as the signs of a step from it.
_QUADRANTS = {"NE": (1, 1), "NW": (-1, 1), "SW": (-1, -1), "SE": (1, -1)}


def _layout(gds):
    """`gds` read (a path), or as it is (a layout already read by the caller)."""
    if hasattr(gds, "each_cell"):
        return gds
    from ..kit import read_gds
    return read_gds(require_file(Path(gds), "GDS"))


def kit_shape_boxes(gds, top: str, kit_library: str, layer: str) -> list[tuple]:
    """(instance, box in dbu) of each shape on `layer` that the kit's cells (names beginning
    `kit_library` + "__") placed directly in `top` draw, in `top`'s coordinates, merged per
    instance; and the layout's database unit.  Raises ToolError when `top` is not in the GDS."""
    import klayout.db as kdb

    from ..kit import layer_datatype
    ly = _layout(gds)
    cell = ly.cell(top)
    if cell is None:
        raise ToolError(f"cell {top!r} is not in {gds}")
    idx = ly.find_layer(*layer_datatype(layer))
    out = []
    if idx is None:
        return out, ly.dbu
    n = 0
    for inst in cell.each_inst():
        child = ly.cell(inst.cell_index)
        if not child.name.startswith(f"{kit_library}__"):
            continue
        own = kdb.Region(child.begin_shapes_rec(idx)).merged()
        for t in inst.cell_inst.each_cplx_trans():
            n += 1
            for poly in own.transformed(t).merged().each():
                out.append((n, poly.bbox()))
    return out, ly.dbu


def pinch_points(gds, top: str, kit_library: str, layer: str) -> list[tuple[float, float]]:
    """The points (um, in `top`'s coordinates) where the kit cells' shapes on `layer` meet
    corner to corner: at the point, of the four quadrants around it exactly two opposite ones
    are covered (north-east and south-west, or north-west and south-east), each by a shape of
    another kit cell.  Shapes of our cells are not looked at: they draw none on hvtp."""
    boxes, dbu = kit_shape_boxes(gds, top, kit_library, layer)
    corners = set()
    for _, b in boxes:
        corners |= {(b.left, b.bottom), (b.left, b.top), (b.right, b.bottom), (b.right, b.top)}
    out = []
    for x, y in sorted(corners):
        covered: dict[str, set] = {}
        for inst, b in boxes:
            for q, (sx, sy) in _QUADRANTS.items():
                # a unit step into the quadrant lies inside the box
                px, py = 2 * x + sx, 2 * y + sy
                if 2 * b.left < px < 2 * b.right and 2 * b.bottom < py < 2 * b.top:
                    covered.setdefault(q, set()).add(inst)
        qs = set(covered)
        if qs in ({"NE", "SW"}, {"NW", "SE"}):
            a, c = (covered[q] for q in sorted(qs))
            if any(i != j for i in a for j in c):
                out.append((x * dbu, y * dbu))
    return out


class _Placement:
    """One placement of a cell in the top: maps a box (um) of the cell's own coordinates into
    the top's."""

    def __init__(self, trans):
        self.t = trans

    def trans(self, b):
        import klayout.db as kdb
        bb = kdb.DBox(b[0], b[1], b[2], b[3]).transformed(self.t)
        return (bb.left, bb.bottom, bb.right, bb.top)


def _direct_placements(gds, top: str) -> dict[str, list[_Placement]]:
    """cell name -> its placements directly in `top` (every element of an array)."""
    ly = _layout(gds)
    cell = ly.cell(top)
    if cell is None:
        raise ToolError(f"cell {top!r} is not in {gds}")
    out: dict[str, list] = {}
    for inst in cell.each_inst():
        name = ly.cell(inst.cell_index).name
        for t in inst.cell_inst.each_cplx_trans():
            out.setdefault(name, []).append(_Placement(t.to_itrans(ly.dbu)))
    return out


def _holds(bbox, point, tol: float) -> bool:
    return (bbox[0] - tol <= point[0] <= bbox[2] + tol and
            bbox[1] - tol <= point[1] <= bbox[3] + tol)


def listed_miss_problems(result: dict, listed: dict, spec: dict | None = None) -> list[str]:
    """How a kit-deck result differs from a listed miss of dicelo.listed (an entry with
    'layer', 'per_point' {rule: items at each point} and 'kit_library'): [] when it is exactly
    that miss.  The points are where the kit cells' shapes on the entry's layer meet corner to
    corner in the result's GDS (pinch_points).  A difference is: a rule the entry does not
    list; a listed rule whose count is not per_point times the number of points; an item of a
    listed rule whose box holds no such point (an item in a cell other than the top: under none
    of that cell's placements directly in the top); no such point at all.  Raises DrcError when
    the result cannot stand for a run of the deck (check_deck_ran); ToolError when its GDS
    cannot be read.  A batch result (klayout_drc_batch) is read in its job's own GDS: an item
    of the batch's top cell (batch_top) is moved back by the job's offset in the batch."""
    spec = spec or load_spec()
    check_deck_ran(result, spec)
    for key in ("gds", "top", "items"):
        if key not in result:
            raise DrcError(f"KLayout DRC result lacks '{key}': the listed miss cannot be judged")
    for key in ("layer", "per_point", "kit_library"):
        if key not in listed:
            raise ToolError(f"listed miss lacks '{key}': {listed}")
    per = dict(listed["per_point"])
    ly = _layout(result["gds"])        # read once for the points, the offset and the placements
    pts = pinch_points(ly, result["top"], listed["kit_library"], listed["layer"])
    problems = []
    if not pts:
        problems.append(f"no point where the {listed['kit_library']} cells' {listed['layer']} "
                        f"shapes meet corner to corner: the listed miss does not apply")
    for rule, n in sorted(result["violations"].items()):
        if rule not in per:
            problems.append(f"{rule}: {n} item(s), a rule the listed miss does not hold")
    for rule, k in sorted(per.items()):
        got = result["violations"].get(rule, 0)
        if got != k * len(pts):
            problems.append(f"{rule}: {got} item(s) where the listed miss has {k} at each of "
                            f"{len(pts)} point(s) ({k * len(pts)})")
    shift = (0.0, 0.0)
    if "batch" in result:
        own = ly.cell(result["top"]).dbbox()
        gap = float(spec["klayout_drc"]["batch_gap_um"])
        shift = (result["batch"]["region_um"][0] + gap / 4 - own.left, 0.0)
    tol = float(spec["klayout_drc"]["listed_point_tol_um"])
    placements = None
    for it in result["items"]:
        if it["category"] not in per:
            continue
        b = it["bbox_um"]
        if b is None:
            problems.append(f"{it['category']} item in cell {it['cell']!r} without a place")
            continue
        if it["cell"] != result["top"]:
            # an item in a cell's own coordinates: at a point under one of that cell's
            # placements directly in the top
            if placements is None:
                placements = _direct_placements(ly, result["top"])
            boxes = [t_.trans(b) for t_ in placements.get(it["cell"], [])]
            if not any(_holds(bb, p, tol) for bb in boxes for p in pts):
                problems.append(f"{it['category']} item in cell {it['cell']!r} at {b} um holds "
                                f"no point where kit cells' {listed['layer']} meet corner to "
                                f"corner under any of its {len(boxes)} placement(s) in the top")
            continue
        if it.get("batch_top"):
            b = (b[0] - shift[0], b[1] - shift[1], b[2] - shift[0], b[3] - shift[1])
        if not any(_holds(b, p, tol) for p in pts):
            problems.append(f"{it['category']} item at {tuple(round(v, 3) for v in b)} um holds "
                            f"no point where kit cells' {listed['layer']} meet corner to corner "
                            f"({[tuple(round(v, 3) for v in p) for p in pts]})")
    return problems
