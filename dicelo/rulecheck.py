"""The rule table (rules/sky130A.toml) tested against the kit's own rule checkers.

For each tested entry a small pattern is drawn twice with klayout.db: once at the table's value
("inside": the kit's checker must not flag that rule) and once one grid step past it ("past":
the checker must flag that rule). All inside patterns go into one GDS and all past patterns into
another, each pattern in its own tile far from the others; errors are attributed to a pattern by
location.

Two checkers of the kit are used:
  - "klayout": the kit's KLayout deck sky130A_mr.drc (via dicelo.klayout_drc), for entries whose
    table row names the deck's category in `klayout_category`;
  - "magic": the kit's Magic technology file, full DRC style, for entries that the KLayout deck
    has no rule for (sky130A_mr.drc has no poly.4, poly.7, poly.8, 0.42 um gate width,
    difftap.8, difftap.9, licon.5a, licon.5c, licon.8, licon.8a, licon.9, licon.11, licon.14:
    the past patterns of those entries draw no KLayout item at all). Errors are read per tile
    with `drc listall why` and the rule name is taken from the "(rule)" suffix of each message;
    the table's `magic_rule` holds that name.

Every table entry, or part of one, not tested this way is listed by `untested_rules()`.

    result = check_rules_against_kit(run_dir)     # about 30 s: 2 KLayout and 2 Magic runs
    verdicts(result)                               # per key: inside_ok, past_ok
"""
from __future__ import annotations

import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from . import ROOT
from .klayout_drc import klayout_drc
from .spec import load_spec, pdk_dir
from .tools import ToolError, require_file, run

RULES_DIR = ROOT / "rules"
GRID = 5                      # nm, the kit's manufacturing grid
TILE_PITCH = 20000            # nm between pattern origins
TILE_MARGIN = 2000            # nm added round a pattern's shapes when attributing errors
LONG = 1000                   # nm, length of bars in width and spacing patterns

# The kit's layer numbers (layer, datatype).
DIFF = (65, 20)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
NWELL = (64, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
AREAID_SC = (81, 4)

Box = tuple[int, int, int, int]          # x0, y0, x1, y1 in nm
Shapes = list[tuple[tuple[int, int], Box]]


def load_rules(path: Path | None = None) -> dict:
    """The rule table as raw TOML (with the klayout_category / magic_rule keys), by default
    rules/<pdk>.toml for the spec's kit."""
    path = path or RULES_DIR / f"{load_spec()['library']['pdk']}.toml"
    with open(path, "rb") as f:
        return tomllib.load(f)


def _val(t: dict, key: str) -> int:
    return int(t[key]["value"])


# ---------------------------------------------------------------- pattern drawings
# Each drawing gets the value to draw (the table's value, or one grid step past it) and the
# whole table (for the other dimensions), and returns shapes relative to the tile origin.

def _bar(layer, width: int, length: int = LONG, x: int = 0, y: int = 0) -> Shapes:
    return [(layer, (x, y, x + width, y + length))]


def _pair(layer, width: int, gap: int, length: int = LONG) -> Shapes:
    return _bar(layer, width, length) + _bar(layer, width, length, x=width + gap)


def _li_over(cut: int, end: int) -> Shapes:
    """li1 as wide as the cut, past it by `end` at top and bottom (as the kit's cells draw it)."""
    return [(LI, (0, -end, cut, cut + end))]


def draw_width(layer):
    return lambda v, t: _bar(layer, v)


def draw_spacing(layer, width_key):
    return lambda v, t: _pair(layer, _val(t, width_key), v)


def _area_length(area: int, width: int) -> int:
    """Shortest on-grid length giving at least `area` at `width`."""
    length = -(-area // width)
    return -(-length // GRID) * GRID


def draw_area(layer, width_key):
    return lambda v, t: _bar(layer, _val(t, width_key), _area_length(v, _val(t, width_key)))


def draw_licon_size(v, t):
    return [(LICON, (0, 0, v, v))]


def draw_mcon_size(v, t):
    li_end = _val(t, "li_enclose_licon_one_dir")
    c = _val(t, "mcon_size")
    m1_side = _val(t, "met1_enclose_mcon")
    m1_end = _val(t, "met1_enclose_mcon_one_dir")
    return ([(MCON, (0, 0, v, v)), (LI, (0, -li_end, max(v, c), max(v, c) + li_end))]
            + [(MET1, (-m1_side, -m1_end, max(v, c) + m1_side, max(v, c) + m1_end + 400))])


def draw_li_enclose_licon(v, t):
    c = _val(t, "licon_size")
    # li as wide as the licon (no side enclosure), `v` past it below, ample above (area rule)
    return [(LICON, (0, 0, c, c)), (LI, (0, -v, c, c + v + 200))]


def _mcon_in_met1(side: int, bottom: int, t) -> Shapes:
    c = _val(t, "mcon_size")
    li_end = _val(t, "li_enclose_licon_one_dir")
    return [(MCON, (0, 0, c, c)), (LI, (0, -li_end, c, c + li_end + 200)),
            (MET1, (-side, -bottom, c + side, c + bottom + 400))]


def draw_met1_enclose_mcon(v, t):
    return _mcon_in_met1(v, _val(t, "met1_enclose_mcon_one_dir"), t)


def draw_met1_enclose_mcon_one_dir(v, t):
    return _mcon_in_met1(_val(t, "met1_enclose_mcon"), v, t)


def _ndiff_contact(side: int, end: int, t) -> Shapes:
    """An N diffusion (diff + nsdm) with one licon, enclosed by `side` left and right and `end`
    top and bottom, and li1 over the licon."""
    c = _val(t, "licon_size")
    li_end = _val(t, "li_enclose_licon_one_dir")
    return ([(LICON, (0, 0, c, c))] + _ndiff(-side, -end, c + side, c + end)
            + _li_over(c, li_end))


def draw_diff_enclose_licon(v, t):
    return _ndiff_contact(v, _val(t, "diff_enclose_licon_one_dir"), t)


def draw_diff_enclose_licon_one_dir(v, t):
    return _ndiff_contact(_val(t, "diff_enclose_licon"), v, t)


def _poly_contact(side: int, end: int, t) -> Shapes:
    """Poly with one licon, enclosed by `side` left and right and `end` top and bottom, npc
    round it and li1 over the licon."""
    c = _val(t, "licon_size")
    li_end = _val(t, "li_enclose_licon_one_dir")
    npc = 100
    return ([(LICON, (0, 0, c, c)), (POLY, (-side, -end, c + side, c + end)),
             (NPC, (-npc, -npc, c + npc, c + npc))] + _li_over(c, li_end))


def draw_poly_enclose_licon(v, t):
    return _poly_contact(v, _val(t, "poly_enclose_licon_one_dir"), t)


def draw_poly_enclose_licon_one_dir(v, t):
    return _poly_contact(_val(t, "poly_enclose_licon"), v, t)


def draw_poly_diff_spacing(v, t):
    """An N diffusion (diff + nsdm) and a field poly bar beside it, `v` apart."""
    w = _val(t, "gate_width_min")
    p = _val(t, "poly_width")
    return _ndiff(0, 0, w, LONG) + [(POLY, (w + v, 0, w + v + p, LONG))]


NSDM_ENC = 125       # implant round diffusion in these patterns (nsdm/psdm rules: 0.125 um)


def _ndiff(x0, y0, x1, y1) -> Shapes:
    e = NSDM_ENC
    return [(DIFF, (x0, y0, x1, y1)), (NSDM, (x0 - e, y0 - e, x1 + e, y1 + e))]


def _pdiff(x0, y0, x1, y1, nwell_enc: int) -> Shapes:
    e = NSDM_ENC
    n = nwell_enc
    return [(DIFF, (x0, y0, x1, y1)), (PSDM, (x0 - e, y0 - e, x1 + e, y1 + e)),
            (NWELL, (x0 - n, y0 - n, x1 + n, y1 + n))]


def _nfet(t, width: int | None = None, past_gate: int | None = None,
          endcap: int | None = None) -> Shapes:
    """An N transistor: diffusion `width` high, gate poly (poly_width long) across it, the
    diffusion `past_gate` beyond the poly on each side, the poly `endcap` beyond the diffusion.
    The gate's left edge is at x = past_gate."""
    w = _val(t, "gate_width_min") if width is None else width
    s = _val(t, "diff_past_gate") if past_gate is None else past_gate
    e = _val(t, "poly_endcap") if endcap is None else endcap
    L = _val(t, "poly_width")
    return _ndiff(0, 0, 2 * s + L, w) + [(POLY, (s, -e, s + L, w + e))]


def draw_poly_endcap(v, t):
    return _nfet(t, endcap=v)


def draw_diff_past_gate(v, t):
    return _nfet(t, past_gate=v)


def draw_gate_width(v, t):
    return _nfet(t, width=v)


def draw_licon_gate_spacing(v, t):
    """A standard-cell N transistor (under areaid.sc) with a diffusion licon `v` left of the
    gate, enclosed by diff_enclose_licon on its left and centred in the diffusion's height."""
    c = _val(t, "licon_size")
    w = _val(t, "gate_width_min")
    enc = _val(t, "diff_enclose_licon")
    li_end = _val(t, "li_enclose_licon_one_dir")
    s = enc + c + v                           # diffusion past the gate on the contact's side
    s = max(s, _val(t, "diff_past_gate"))
    y = (w - c) // 2
    y -= y % GRID
    x = s - v - c
    shapes = _nfet(t, past_gate=s)
    shapes += [(LICON, (x, y, x + c, y + c)), (LI, (x, y - li_end, x + c, y + c + li_end))]
    bb = (min(b[0] for _, b in shapes), min(b[1] for _, b in shapes),
          max(b[2] for _, b in shapes), max(b[3] for _, b in shapes))
    return shapes + [(AREAID_SC, bb)]


def _poly_contact_at_origin(t) -> Shapes:
    return _poly_contact(_val(t, "poly_enclose_licon"), _val(t, "poly_enclose_licon_one_dir"), t)


def draw_poly_licon_diff_spacing(v, t):
    """A poly contact and an N diffusion to its right, `v` from the licon."""
    c = _val(t, "licon_size")
    x = c + v
    return _poly_contact_at_origin(t) + _ndiff(x, -200, x + _val(t, "gate_width_min"), c + 200)


def draw_poly_licon_pdiff_spacing(v, t):
    """A poly contact and a P diffusion (in nwell) to its right, `v` from the licon."""
    c = _val(t, "licon_size")
    x = c + v
    wd = _val(t, "nwell_width") - 2 * _val(t, "nwell_enclose_pdiff") + 20
    return (_poly_contact_at_origin(t)
            + _pdiff(x, -200, x + wd, c + 200, _val(t, "nwell_enclose_pdiff")))


def draw_nwell_enclose_pdiff(v, t):
    """A P diffusion (diff + psdm) in nwell enclosing it by `v`; wide enough for nwell.1."""
    wd = _val(t, "nwell_width") - 2 * _val(t, "nwell_enclose_pdiff") + 20
    return _pdiff(0, 0, wd, LONG, v)


def draw_ndiff_nwell_spacing(v, t):
    """An N diffusion and an nwell bar (nwell_width wide) to its right, `v` apart."""
    w = _val(t, "gate_width_min")
    return _ndiff(0, 0, w, LONG) + _bar(NWELL, _val(t, "nwell_width"), LONG, x=w + v)


@dataclass
class Pattern:
    key: str                                  # the rule table entry
    checker: str                              # "klayout" or "magic"
    draw: Callable[[int, dict], Shapes]
    # past variants: label -> (drawn value from (table value, table), drawing or None for `draw`)
    past: dict[str, tuple[Callable[[int, dict], int], Callable | None]] = field(default_factory=dict)

    def expected(self, table: dict) -> list[str]:
        """The checker's rule names for this entry, from the table's klayout_category or
        magic_rule."""
        e = table[self.key]
        field_name = {"klayout": "klayout_category", "magic": "magic_rule"}[self.checker]
        name = e.get(field_name)
        if not name:
            raise KeyError(f"rule table entry {self.key} has no {field_name}")
        return [name] if isinstance(name, str) else list(name)


def _minus(v: int, t: dict) -> int:
    return v - GRID


def _plus(v: int, t: dict) -> int:
    return v + GRID


def _area_minus(key: str, width_key: str):
    def f(v, t):
        w = _val(t, width_key)
        return (_area_length(v, w) - GRID) * w
    return f


SMALLER = {"past": (_minus, None)}

PATTERNS: list[Pattern] = [
    # the kit's KLayout deck
    Pattern("poly_width", "klayout", draw_width(POLY), SMALLER),
    Pattern("poly_spacing", "klayout", draw_spacing(POLY, "poly_width"), SMALLER),
    Pattern("diff_width", "klayout", draw_width(DIFF), SMALLER),
    Pattern("diff_spacing", "klayout", draw_spacing(DIFF, "diff_width"), SMALLER),
    Pattern("nwell_width", "klayout", lambda v, t: _bar(NWELL, v, 3000), SMALLER),
    Pattern("licon_size", "klayout", draw_licon_size, SMALLER),
    Pattern("licon_spacing", "klayout", draw_spacing(LICON, "licon_size"), SMALLER),
    Pattern("li_width", "klayout", draw_width(LI), SMALLER),
    Pattern("li_spacing", "klayout", draw_spacing(LI, "li_width"), SMALLER),
    Pattern("li_enclose_licon_one_dir", "klayout", draw_li_enclose_licon, SMALLER),
    Pattern("li_area", "klayout", draw_area(LI, "li_width"),
            {"past": (_area_minus("li_area", "li_width"), None)}),
    Pattern("mcon_size", "klayout", draw_mcon_size,
            {"past_small": (_minus, None), "past_large": (_plus, None)}),
    Pattern("met1_width", "klayout", draw_width(MET1), SMALLER),
    Pattern("met1_spacing", "klayout", draw_spacing(MET1, "met1_width"), SMALLER),
    Pattern("met1_enclose_mcon", "klayout", draw_met1_enclose_mcon, SMALLER),
    Pattern("met1_enclose_mcon_one_dir", "klayout", draw_met1_enclose_mcon_one_dir, SMALLER),
    # the kit's Magic technology file (rules that sky130A_mr.drc does not have)
    Pattern("poly_diff_spacing", "magic", draw_poly_diff_spacing, SMALLER),
    Pattern("poly_endcap", "magic", draw_poly_endcap, SMALLER),
    Pattern("diff_past_gate", "magic", draw_diff_past_gate, SMALLER),
    Pattern("gate_width_min", "magic", draw_gate_width, SMALLER),
    Pattern("nwell_enclose_pdiff", "magic", draw_nwell_enclose_pdiff, SMALLER),
    Pattern("ndiff_nwell_spacing", "magic", draw_ndiff_nwell_spacing, SMALLER),
    Pattern("diff_enclose_licon", "magic", draw_diff_enclose_licon, SMALLER),
    Pattern("diff_enclose_licon_one_dir", "magic", draw_diff_enclose_licon_one_dir, SMALLER),
    Pattern("poly_enclose_licon", "magic", draw_poly_enclose_licon, SMALLER),
    Pattern("poly_enclose_licon_one_dir", "magic", draw_poly_enclose_licon_one_dir, SMALLER),
    Pattern("licon_gate_spacing", "magic", draw_licon_gate_spacing, SMALLER),
    Pattern("poly_licon_diff_spacing", "magic", draw_poly_licon_diff_spacing, SMALLER),
    Pattern("poly_licon_pdiff_spacing", "magic", draw_poly_licon_pdiff_spacing, SMALLER),
]

# Table entries tested only in part, and why.
PARTIAL = {
    "licon_size": "max side: sky130A_mr.drc checks licon width (licon.3) and shape (licon.1), "
                  "not a maximum size",
    "gate_width_min": "under areaid.sc: Magic allows 0.36 um there (the table keeps 0.42); the "
                      "pattern has no areaid.sc",
}


def untested_rules(table: dict | None = None) -> list[str]:
    """Rule table entries not tested just inside and just past against the kit, as
    'rule [key]', and entries tested in part as 'rule [key] <part not tested>'."""
    table = table or load_rules()
    tested = {p.key for p in PATTERNS}
    out = [f"{e['rule']} [{k}]" for k, e in table.items() if k not in tested]
    out += [f"{table[k]['rule']} [{k}] {why.split(':')[0]}" for k, why in PARTIAL.items()
            if k in table]
    return out


# ---------------------------------------------------------------- layouts

@dataclass
class Tile:
    key: str
    variant: str          # "inside" or a past label
    value: int            # the value drawn
    origin: tuple[int, int]
    bbox: Box             # of the shapes, absolute, nm


def tiles_for(side: str, table: dict, patterns: list[Pattern] | None = None) -> list[tuple[Tile, Shapes]]:
    """Tiles and their shapes for side 'inside' or 'past' (every past variant gets a tile)."""
    patterns = PATTERNS if patterns is None else patterns
    out = []
    i = 0
    for p in patterns:
        v = _val(table, p.key)
        if side == "inside":
            variants = [("inside", v, p.draw)]
        elif side == "past":
            variants = [(lab, fn(v, table), draw or p.draw) for lab, (fn, draw) in p.past.items()]
        else:
            raise ValueError(side)
        for lab, drawn, draw in variants:
            ox, oy = i * TILE_PITCH, 0
            shapes = [(ly, (b[0] + ox, b[1] + oy, b[2] + ox, b[3] + oy)) for ly, b in draw(drawn, table)]
            for _, b in shapes:
                if any(c % GRID for c in b):
                    raise ValueError(f"{p.key}/{lab}: shape {b} off the {GRID} nm grid")
            bbox = (min(b[0] for _, b in shapes), min(b[1] for _, b in shapes),
                    max(b[2] for _, b in shapes), max(b[3] for _, b in shapes))
            out.append((Tile(p.key, lab, drawn, (ox, oy), bbox), shapes))
            i += 1
    return out


def write_gds(tiles: list[tuple[Tile, Shapes]], top: str, path: Path) -> Path:
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.dbu = 0.001
    cell = ly.create_cell(top)
    for _, shapes in tiles:
        for (lnum, dt), b in shapes:
            cell.shapes(ly.layer(lnum, dt)).insert(kdb.Box(*b))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path))
    return require_file(path, "rule pattern GDS")


def _grow(b: Box, m: int) -> Box:
    return (b[0] - m, b[1] - m, b[2] + m, b[3] + m)


def _inside(pt_box, tile_box) -> bool:
    return (pt_box[0] >= tile_box[0] and pt_box[1] >= tile_box[1]
            and pt_box[2] <= tile_box[2] and pt_box[3] <= tile_box[3])


def attribute_klayout(result: dict, tiles: list[Tile], top: str) -> dict[int, dict[str, int]]:
    """KLayout items per tile index; an item outside every tile, or in another cell, raises."""
    per: dict[int, dict[str, int]] = {i: {} for i in range(len(tiles))}
    for it in result["items"]:
        if it["cell"] != top:
            raise ToolError(f"KLayout item in cell {it['cell']!r}, expected the flat top {top!r}")
        if it["bbox_um"] is None:
            raise ToolError(f"KLayout item of {it['category']} has no location")
        b = tuple(round(c * 1000) for c in it["bbox_um"])
        hits = [i for i, t in enumerate(tiles) if _inside(b, _grow(t.bbox, TILE_MARGIN))]
        if len(hits) != 1:
            raise ToolError(f"KLayout item {it['category']} at {b} nm lies in {len(hits)} tiles")
        d = per[hits[0]]
        d[it["category"]] = d.get(it["category"], 0) + it["multiplicity"]
    return per


# ---------------------------------------------------------------- Magic, per tile

_RULE_SUFFIX = re.compile(r"\(([^()]+)\)\s*$")

MAGIC_SCRIPT = """\
gds read {gds}
puts "DICELO_HAS_TOP [expr {{[lsearch -exact [cellname list allcells] {top}] >= 0}}]"
load {top}
select top cell
puts "DICELO_BBOX [box values]"
drc style drc(full)
drc check
drc catchup
{queries}
puts "DICELO_END"
quit -noprompt
"""

MAGIC_QUERY = """\
box values {x0}um {y0}um {x1}um {y1}um
puts "DICELO_TILE {name} [box values]"
foreach {{why boxes}} [drc listall why] {{ puts "DICELO_ERR {name} [llength $boxes] :: $why" }}
"""


def magicrc(spec: dict | None = None) -> Path:
    spec = spec or load_spec()
    return pdk_dir(spec) / "libs.tech" / "magic" / f"{spec['library']['pdk']}.magicrc"


def magic_tile_errors(gds: Path, top: str, tiles: list[Tile], run_dir: Path,
                      spec: dict | None = None, name: str = "magic_drc") -> dict[int, dict[str, int]]:
    """Magic full-style DRC on `top`; errors per tile index as rule -> number of error boxes.

    Raises ToolError when Magic fails, a tile was not queried, or a message has no rule name."""
    spec = spec or load_spec()
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    gds = require_file(Path(gds).resolve(), "GDS for Magic DRC")
    rc = require_file(magicrc(spec), "Magic startup file of the kit")
    queries = []
    for i, t in enumerate(tiles):
        b = _grow(t.bbox, TILE_MARGIN)
        queries.append(MAGIC_QUERY.format(name=i, x0=b[0] / 1000, y0=b[1] / 1000,
                                          x1=b[2] / 1000, y1=b[3] / 1000))
    script = run_dir / f"{name}.tcl"
    script.write_text(MAGIC_SCRIPT.format(gds=gds, top=top, queries="".join(queries)))
    log = run(name, ["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)], run_dir,
              kind="magic", timeout=spec["klayout_drc"]["magic_timeout_s"])
    where = run_dir / (name + ".log")
    if "DICELO_END" not in log:
        raise ToolError(f"Magic DRC script did not finish; log {where}")
    if "DICELO_HAS_TOP 1" not in log:
        raise ToolError(f"Magic did not read cell {top!r} from {gds}; log {where}")
    bbox = re.search(r"^DICELO_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)", log, re.M)
    if not bbox:
        raise ToolError(f"Magic: no bounding box for {top!r}; log {where}")
    x0, y0, x1, y1 = map(int, bbox.groups())
    if x1 <= x0 or y1 <= y0:
        raise ToolError(f"Magic: cell {top!r} read from {gds} is empty; log {where}")
    return parse_magic_tiles(log, len(tiles))


def parse_magic_tiles(log: str, n_tiles: int) -> dict[int, dict[str, int]]:
    """Errors per tile from the DICELO_TILE / DICELO_ERR lines of the Magic script's log."""
    per: dict[int, dict[str, int]] = {}
    for ln in log.splitlines():
        if ln.startswith("DICELO_TILE "):
            per.setdefault(int(ln.split()[1]), {})
        elif ln.startswith("DICELO_ERR "):
            head, sep, why = ln.partition(" :: ")
            parts = head.split()
            if not sep or len(parts) != 3:
                raise ToolError(f"Magic DRC: unparsed line {ln!r}")
            idx, n = int(parts[1]), int(parts[2])
            m = _RULE_SUFFIX.search(why)
            if not m:
                raise ToolError(f"Magic DRC message without a rule name: {why!r}")
            if idx not in per:
                raise ToolError(f"Magic DRC: error for tile {idx} before its query line")
            d = per[idx]
            d[m.group(1)] = d.get(m.group(1), 0) + n
    missing = [i for i in range(n_tiles) if i not in per]
    if missing:
        raise ToolError(f"Magic DRC: tiles {missing} were not queried")
    return per


# ---------------------------------------------------------------- table against the deck's text

_DESC_VALUE = re.compile(r"(\d+(?:\.\d+)?)\s*um(²|\^2|2)?\s*$")


def deck_value_nm(description: str) -> int | None:
    """The limit at the end of a KLayout category description ('... : 0.21um' -> 210,
    '... : 0.0561um²' -> 56100 nm²); None when the text ends in no value."""
    m = _DESC_VALUE.search(description.strip())
    if not m:
        return None
    scale = 1e6 if m.group(2) else 1e3
    return round(float(m.group(1)) * scale)


def table_vs_deck(table: dict, descriptions: dict[str, str]) -> list[str]:
    """Contradictions between the table and the deck's category descriptions: a named
    klayout_category that the deck lacks, or whose stated value differs from the table's."""
    out = []
    for key, e in table.items():
        cats = e.get("klayout_category")
        if not cats:
            continue
        for cat in [cats] if isinstance(cats, str) else cats:
            if cat not in descriptions:
                out.append(f"{key}: deck has no category {cat!r}")
                continue
            v = deck_value_nm(descriptions[cat])
            if v is None:
                out.append(f"{key}: deck category {cat!r} states no value: {descriptions[cat]!r}")
            elif v != int(e["value"]):
                out.append(f"{key}: table {e['value']}, deck {cat!r} says {v} ({descriptions[cat]!r})")
    return out


# ---------------------------------------------------------------- the whole check

def check_rules_against_kit(run_dir: Path, table: dict | None = None, spec: dict | None = None,
                            patterns: list[Pattern] | None = None) -> dict:
    """Draw the inside and past layouts, run the KLayout deck on both (always) and Magic on both
    (when a pattern uses it), and return

      entries: per table key {rule, checker, expected (the checker's rule names), tiles: [
               {variant, value, flagged (rules the pattern's checker reported in the tile),
                klayout (categories the KLayout deck reported in the tile)}]}
      deck:    {descriptions (category -> text), rules_run} from the inside run
      runs:    per side, the GDS, the KLayout report and the Magic log."""
    table = table or load_rules()
    spec = spec or load_spec()
    patterns = PATTERNS if patterns is None else patterns
    run_dir = Path(run_dir).resolve()
    entries: dict[str, dict] = {p.key: {"rule": table[p.key]["rule"], "checker": p.checker,
                                        "expected": p.expected(table), "tiles": []}
                                for p in patterns}
    checker_of = {p.key: p.checker for p in patterns}
    deck: dict = {}
    runs: dict = {}
    for side in ("inside", "past"):
        top = f"dicelo_rules_{side}"
        tl = tiles_for(side, table, patterns)
        tiles = [t for t, _ in tl]
        gds = write_gds(tl, top, run_dir / side / f"{top}.gds")
        kl = klayout_drc(gds, top, run_dir / side / "klayout", spec)
        if kl["rules_run"] < spec["klayout_drc"]["min_rules_run"]:
            raise ToolError(f"KLayout deck ran {kl['rules_run']} rules on {gds} "
                            f"(minimum {spec['klayout_drc']['min_rules_run']})")
        kl_per = attribute_klayout(kl, tiles, top)
        runs[side] = {"gds": str(gds), "klayout_report": kl["report"], "magic_log": None}
        if side == "inside":
            deck = {"descriptions": kl["descriptions"], "rules_run": kl["rules_run"]}
        mg_per = None
        if "magic" in checker_of.values():
            mdir = run_dir / side / "magic"
            mg_per = magic_tile_errors(gds, top, tiles, mdir, spec)
            runs[side]["magic_log"] = str(mdir / "magic_drc.log")
        for i, t in enumerate(tiles):
            per = kl_per if checker_of[t.key] == "klayout" else mg_per
            entries[t.key]["tiles"].append({"variant": t.variant, "value": t.value,
                                            "flagged": dict(per[i]), "klayout": dict(kl_per[i])})
    return {"entries": entries, "deck": deck, "runs": runs}


def verdicts(result: dict) -> dict[str, dict]:
    """Per key: inside_ok (no expected rule flagged at the table's value), past_ok (an expected
    rule flagged in every past variant)."""
    v = {}
    for key, r in result["entries"].items():
        exp = set(r["expected"])
        ins = [t for t in r["tiles"] if t["variant"] == "inside"]
        past = [t for t in r["tiles"] if t["variant"] != "inside"]
        if not ins or not past:
            raise ToolError(f"{key}: missing inside or past tiles")
        v[key] = {"inside_ok": all(not (exp & set(t["flagged"])) for t in ins),
                  "past_ok": all(bool(exp & set(t["flagged"])) for t in past)}
    return v
