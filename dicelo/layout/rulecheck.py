"""The rule table (rules/sky130A.toml) and the generator's pitches tested against the kit's
own rule checkers.

For each tested entry a small pattern is drawn twice with klayout.db: once at the table's value
("inside": the kit's checker must not flag that rule) and once one grid step past it ("past":
the checker must flag that rule). The inside and the past patterns go into one flat GDS, one row
of tiles each, every pattern in its own tile far from the others; each error is attributed to
the one tile whose region (its shapes grown by TILE_MARGIN) holds it, and an error in no tile's
region fails the run. Each checker runs once on the GDS. Several scenarios (a table and a
pattern list each, e.g. planted copies of the table) can share the run, each in rows of its own
(check_batch), each keeping its own verdicts.

Three checkers of the kit are used, named in each Pattern (several may judge one pattern; then
each must flag its rule past it):
  - "klayout": the kit's KLayout deck sky130A_mr.drc (via dicelo.signoff.klayout_drc), for entries whose
    table row names the deck's category in `klayout_category`;
  - "magic": the kit's Magic technology file, full DRC style, for entries that the KLayout deck
    has no rule for (sky130A_mr.drc has no poly.4, poly.7, poly.8, 0.42 um or (under
    areaid.standardc) 0.36 um gate width, difftap.8, difftap.9, licon.5a, licon.5c, licon.8,
    licon.8a, licon.9, licon.11, licon.14: the past patterns of those entries draw no item of
    that deck). Errors are read per tile with `drc listall why` and the rule name is taken from
    the "(rule)" suffix of each message; the table's `magic_rule` holds that name;
  - "lydrc": the kit's other KLayout deck, sky130A.lydrc, run from a copy of its script with its
    FEOL group switched on (it is off in the kit's text and the deck takes no switch on the
    command line; LYDRC_EDITS), for rule parts that neither of the others checks (the table's
    `lydrc_category`): licon.1's maximum side (sky130A_mr.drc checks licon.1 only as "should be
    rectangle" and the minimum side as licon.3; Magic checks only the minimum contact width and
    reported no licon rule on the 0.17 x 0.175 um licon of the past layout) and difftap.2 under
    areaid.standardc (judged with Magic).
m1.6 (met1_area) is in both sky130A_mr.drc (m1.6) and Magic (met1.6): both judge it.

The generator's pitches (dicelo.layout.template.Template: pitch_uncontacted, pitch_contacted,
pitch_step, end_ext, pitch_break, edge_gate, pad_to_line, pad_to_pad, pad_edge_min) are drawn as
rows of real transistors at the Template's value, built by template_from_spec from the specification and the
table, and one grid step tighter; each is judged by the checker holding the rule that bounds it,
and its inside tile (like every Pattern with clean=True) must hold no error at all of any of
the three checkers. Such patterns carry their row's well tap (Magic's latch-up and nwell-tap
rules LU.2, LU.3 and nwell.4 fail a transistor without one) and lie under one areaid.standardc
box (Magic takes areaid.sc as the cell's boundary: a GDS cell with two such boxes made Magic
8.3.629 print "Cell ... boundary was redefined" while reading it, a fatal line here).

npc (95/20) is not drawn in our cells: Magic generates it round each poly licon (sky130A.tech
cifoutput `layer NPC pc`, grown 0.1 um, bridged at 0.27 um). So:
  - npc_spacing (npc.2) is drawn as two poly contacts, each with npc drawn npc_past_licon round
    its licon (the shape Magic generates for it), the npc shapes at the value (clean in all
    three checkers) and 5 nm closer (the deck's npc.2 fires);
  - npc_past_licon is not a checker's limit but what Magic generates; it is checked as such
    (GENERATED, magic_npc_past_licon): Magic writes the GDS of a .mag holding one poly contact
    and its npc must reach exactly npc_past_licon past the licon on each of the four sides;
  - Template.pad_edge_min is drawn as a slice of the abutment array of dicelo.signoff.contexts: a cell
    of ours (the generator's row frame: nwell, implants across the width, rails) with a poly
    contact pad_edge_min from its edge, and there the array's kit neighbour (inv_1 on the left,
    nand2_1 on the right, both drawing npc up to their boundary) copied from the kit's GDS, with
    the kit's tap cell beyond it: clean in all three checkers at the value, npc.2 one grid step
    closer.

The same Template values at mixed gate lengths (Template.pitch_at, contact_off_at, end_ext_at,
edge_gate_at, pad_to_line_at: a column's longest gate moves what lies beside its line out by
half its excess over gate_l) are drawn with a LONG_L (1.5 um) and a MID_L (0.5 um) gate, the
lengths of dicelo_hd__c2w_1's keeper (patterns '<value>.<row>.mixed', 'pad_to_line.mixed'),
clean in all three checkers at the value and flagged one grid step tighter; and a column of
unequal gate lengths as dicelo.layout.magwrite draws it (an N gate LONG_L long and a P gate MID_L long
on one centre, each with poly.8 of poly at its own length, joined by MID_L poly) is the pattern
'poly_endcap.joined': clean, and Magic's poly.8 one grid step shorter.  No rule table entry was
added for long gates: every value the generator needs for them follows from the entries above
(poly.1a, poly.2, poly.4, poly.7, poly.8, licon.5a, licon.11a, difftap.3).

Template.pad_offset_max is not checked against the kit (TEMPLATE_NOT_KIT_LIMITS): it is a
drawing choice of the Template (how far a pad may sit off its gate line and still cover it),
not a limit of the kit. Past it the gate line juts out of the pad's side, and pad and line
are still one poly shape that encloses the licon at least as much as the pad alone: no rule of
sky130A_mr.drc, sky130A.lydrc or Magic's DRC bounds it (tests/layout/test_rules_vs_kit.py draws a pad
one grid step and half a gate length past it, both clean in all three checkers).

Every table entry, or part of one, and every Template value not tested this way is listed by
`untested_rules()`.

This module draws the patterns, lays out the tiles, writes their GDS and attributes each error
to its tile; it runs no tool.  The checkers run in dicelo.signoff.rules_vs_kit
(check_rules_against_kit, check_batch, magic_tile_errors, lydrc_drc with LYDRC_EDITS,
magic_npc_past_licon), so that the layout package imports no sign-off module:

    from dicelo.signoff import rules_vs_kit as rk
    result = rk.check_rules_against_kit(run_dir)  # one run of each of the three checkers
    verdicts(result)                               # per pattern: inside_ok, past_ok
    results = rk.check_batch(run_dir, {label: scenario(table, patterns), ...})   # one run for all

The check of the table with every pattern, both sides in one layout, took 24.5 s on core 7
(sky130A_mr.drc 8.8 s, sky130A.lydrc 11.8 s, Magic 2.4 s; run of 2026-12-18 04:10 UTC, the
working tree of branch tests after commit 7ae667f, another process sharing the core); the
sky130A_mr.drc run took 6.4 s on a layout of one tile as on one of 200 (runs of 04:08 UTC, same
core): a run's cost is the deck's, not the layout's.  Magic's GDS of the npc probe
(magic_npc_past_licon) took 0.4 s in a run of 2026-12-17 18:00 UTC on commit f43ee22.
"""
from __future__ import annotations

import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from .. import ROOT
from ..spec import load_spec
from ..tools import ToolError, require_file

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
TAP = (65, 44)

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


def _licon_in_ndiff(wx: int, wy: int, t) -> Shapes:
    """One licon wx by wy in an N diffusion (licon.5a round it, licon.5c top and bottom) with
    li1 over it (li.5 top and bottom): a diffusion contact as the generator draws one."""
    side = _val(t, "diff_enclose_licon")
    end = _val(t, "diff_enclose_licon_one_dir")
    li_end = _val(t, "li_enclose_licon_one_dir")
    return ([(LICON, (0, 0, wx, wy))] + _ndiff(-side, -end, wx + side, wy + end)
            + [(LI, (0, -li_end, wx, wy + li_end))])


def draw_licon_size(v, t):
    """A square licon of side `v` in an N diffusion contact."""
    return _licon_in_ndiff(v, v, t)


def draw_licon_longer(v, t):
    """The licon `v` long in y and licon_size wide: the max-side case of licon.1."""
    return _licon_in_ndiff(_val(t, "licon_size"), v, t)


def draw_licon_spacing(v, t):
    """Two square licons of licon_size (licon.1 fixes both sides), `v` apart."""
    c = _val(t, "licon_size")
    return [(LICON, (0, 0, c, c)), (LICON, (c + v, 0, 2 * c + v, c))]


def _exact_area_width(area: int, width: int) -> int:
    """The narrowest on-grid width, at least `width`, at which an on-grid length gives exactly
    `area` (so that the drawn island is at the area, not above it); `width` when none up to
    twice it does."""
    for w in range(width, 2 * width + 1, GRID):
        if w % GRID == 0 and area % w == 0 and (area // w) % GRID == 0:
            return w
    return width


def draw_exact_area(layer, width_key, area_key):
    """An island of `layer` at the area `v`, as narrow as the width rule and an exact on-grid
    area allow (for the past value the width stays that of the table's area)."""
    def draw(v, t):
        w = _exact_area_width(_val(t, area_key), _val(t, width_key))
        return _bar(layer, w, _area_length(v, w))
    return draw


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
    npc_past_licon round it (as Magic generates it) and li1 over the licon."""
    c = _val(t, "licon_size")
    li_end = _val(t, "li_enclose_licon_one_dir")
    npc = _val(t, "npc_past_licon")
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
    """A standard-cell N transistor (its Pattern puts it under areaid.sc) with a diffusion licon
    `v` left of the gate, enclosed by diff_enclose_licon on its left and centred in the
    diffusion's height."""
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
    return shapes + [(LICON, (x, y, x + c, y + c)), (LI, (x, y - li_end, x + c, y + c + li_end))]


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


# ---------------------------------------------------------------- the generator's pitches
# Patterns of real transistors drawn at the values of dicelo.layout.template.Template (the horizontal
# plan the generator places gates by) on the Template's vertical plan: N diffusion from n_base
# up, P diffusion from p_top down (in nwell), diffusion contacts on the Template's N and P
# contact tracks, poly pads on its gate tracks; nsdm / psdm round each row, a tap of the row's
# well left of it (so that Magic's latch-up and nwell-tap rules, LU.2, LU.3 and nwell.4, hold),
# and (through Pattern.sc) areaid.standardc over all of it, as over the generator's cells.

TAP_ENC = 120        # tap diffusion round its licon in these patterns (the kit's licon.7: 0.12 um)
TAP_GAP = 1000       # nm from a row's tap to its first diffusion (far beyond difftap.3 and the
                     # implant spacings)


def template_of(table: dict):
    """dicelo.layout.template.Template built by template_from_spec from the specification and this rule
    table (the same values as dicelo.layout.rules.load_rules() gives for rules/<pdk>.toml)."""
    from .template import template_from_spec
    from .rules import Rule, Rules
    rules = Rules({k: Rule(key=k, value=int(e["value"]), rule=e["rule"], kind=e["kind"],
                           note=e.get("note", "")) for k, e in table.items()})
    return template_from_spec(load_spec(), rules)


def _row_y(tp, row: str, h: int) -> tuple[int, int]:
    """Bottom and top of a diffusion `h` high in row 'n' (from n_base up) or 'p' (down from
    p_top)."""
    return (tp.n_base, tp.n_base + h) if row == "n" else (tp.p_top - h, tp.p_top)


def _contact_y(tp, row: str) -> int:
    return tp.track_y(tp.n_track if row == "n" else tp.p_track)


def _cut(t, x: int, y: int) -> Shapes:
    """A licon centred on (x, y) with li1 over it (li.5 top and bottom)."""
    c = _val(t, "licon_size")
    li_end = _val(t, "li_enclose_licon_one_dir")
    x0, y0 = x - c // 2, y - c // 2
    return [(LICON, (x0, y0, x0 + c, y0 + c)), (LI, (x0, y0 - li_end, x0 + c, y0 + c + li_end))]


def _tap(t, tp, row: str, x_right: int) -> Shapes:
    """The row's well tap (P tap for N rows, N tap for P rows) ending TAP_GAP left of x_right,
    centred on the row's contact track, with its licon and li1."""
    c = _val(t, "licon_size")
    s = c + 2 * TAP_ENC
    y = _contact_y(tp, row)
    x1 = x_right - TAP_GAP
    box = (x1 - s, y - s // 2, x1, y - s // 2 + s)
    e = NSDM_ENC
    imp = PSDM if row == "n" else NSDM
    return ([(TAP, box), (imp, (box[0] - e, box[1] - e, box[2] + e, box[3] + e))]
            + _cut(t, x1 - s // 2, y))


def _fet_row(t, row: str, segs: list[tuple[int, int, int]], gates: list[int],
             contacts: list[int], poly: bool = True, lengths: dict[int, int] | None = None) -> Shapes:
    """One row of transistors: diffusion pieces (x0, x1, height), gate poly (Template.gate_l
    long, or lengths[x] for a gate at x) centred on each x in `gates` and poly.8 past the
    diffusion piece it crosses (with poly=False the caller draws the gate lines), a diffusion
    contact centred on each x in `contacts`, the row's implant round its diffusion, nwell
    round a P row (nwell_enclose_pdiff) and the row's tap."""
    tp = template_of(t)
    lengths = lengths or {}
    endcap = _val(t, "poly_endcap")
    shapes: Shapes = []
    for x0, x1, h in segs:
        y0, y1 = _row_y(tp, row, h)
        shapes.append((DIFF, (x0, y0, x1, y1)))
    if poly:
        for g in gates:
            half = lengths.get(g, tp.gate_l) // 2
            under = [h for x0, x1, h in segs if x0 <= g - half and g + half <= x1]
            if len(under) != 1:
                raise ValueError(f"gate at {g} crosses {len(under)} diffusion pieces")
            y0, y1 = _row_y(tp, row, under[0])
            shapes.append((POLY, (g - half, y0 - endcap, g + half, y1 + endcap)))
    cy = _contact_y(tp, row)
    for x in contacts:
        shapes += _cut(t, x, cy)
    dx0 = min(s[0] for s in segs)
    dx1 = max(s[1] for s in segs)
    dy0 = min(_row_y(tp, row, s[2])[0] for s in segs)
    dy1 = max(_row_y(tp, row, s[2])[1] for s in segs)
    e = NSDM_ENC
    shapes.append((NSDM if row == "n" else PSDM, (dx0 - e, dy0 - e, dx1 + e, dy1 + e)))
    tap = _tap(t, tp, row, dx0)
    shapes += tap
    if row == "p":
        n = _val(t, "nwell_enclose_pdiff")
        tx0 = min(b[0] for ly, b in tap if ly == TAP)
        ty0 = min(b[1] for ly, b in tap if ly == TAP)
        ty1 = max(b[3] for ly, b in tap if ly == TAP)
        shapes.append((NWELL, (tx0 - n, min(dy0, ty0) - n, dx1 + n, max(dy1, ty1) + n)))
    return shapes


def _runs(t, row: str, runs: list[list[int]], contacts: tuple[int, ...] = (),
          h: int | None = None, lengths: dict[int, int] | None = None) -> Shapes:
    """Diffusion runs (one list of gate x per run) in one row: each ends Template.end_ext past
    its outer gates, with a contact Template.contact_off outside each outer gate; more contacts
    at each x in `contacts`.  A gate at x is lengths[x] long (default Template.gate_l); the
    run end and contact beside it are then end_ext_at and contact_off_at that length."""
    tp = template_of(t)
    lengths = lengths or {}
    h = _val(t, "gate_width_min") if h is None else h
    segs, cuts, gates = [], list(contacts), []
    for run in runs:
        g0, g1 = min(run), max(run)
        l0, l1 = lengths.get(g0, tp.gate_l), lengths.get(g1, tp.gate_l)
        segs.append((g0 - tp.end_ext_at(l0), g1 + tp.end_ext_at(l1), h))
        cuts += [g0 - tp.contact_off_at(l0), g1 + tp.contact_off_at(l1)]
        gates += run
    return _fet_row(t, row, segs, gates, cuts, lengths=lengths)


def draw_pitch_uncontacted(row: str):
    """Two gates `v` apart on one diffusion, the node between them not contacted."""
    return lambda v, t: _runs(t, row, [[0, v]])


def draw_pitch_contacted(row: str):
    """Two gates `v` apart with a contact between them, Template.contact_off from the left
    gate (at `v` below pitch_contacted it is closer than licon.11a to the right gate)."""
    return lambda v, t: _runs(t, row, [[0, v]], (template_of(t).contact_off,))


def _widest(t, row: str) -> int:
    """The widest device the Template's vertical plan allows in the row."""
    tp = template_of(t)
    return tp.n_top_max - tp.n_base if row == "n" else tp.p_top - tp.p_bottom_min


def draw_pitch_step(row: str, keep: str = "poly.7"):
    """A narrow gate (gate_width_min) at x = 0 and a wide gate (the row's widest device) `v`
    right of it on one diffusion whose height steps between them. keep='poly.7': the wide
    part starts diff_past_gate left of the wide gate (at `v` below pitch_step the narrow
    gate's poly is then closer than poly.4 to it); keep='poly.4': the wide part starts
    poly_diff_spacing right of the narrow gate's poly (below pitch_step it then reaches less
    than poly.7 past the wide gate)."""
    def draw(v, t):
        tp = template_of(t)
        half = tp.gate_l // 2
        narrow, wide = _val(t, "gate_width_min"), _widest(t, row)
        if keep == "poly.7":
            step = v - half - _val(t, "diff_past_gate")
        elif keep == "poly.4":
            step = half + _val(t, "poly_diff_spacing")
        else:
            raise ValueError(keep)
        segs = [(-tp.end_ext, step, narrow), (step, v + tp.end_ext, wide)]
        return _fet_row(t, row, segs, [0, v], [-tp.contact_off, v + tp.contact_off])
    return draw


def draw_end_ext(row: str):
    """One gate with a contact Template.contact_off each side; the diffusion ends
    Template.end_ext left of the gate and `v` right of it."""
    def draw(v, t):
        tp = template_of(t)
        segs = [(-tp.end_ext, v, _val(t, "gate_width_min"))]
        return _fet_row(t, row, segs, [0], [-tp.contact_off, tp.contact_off])
    return draw


def draw_pitch_break(row: str):
    """Two runs (one gate, a contact each side, Template.end_ext each end) with gates `v`
    apart: a diffusion break between them."""
    return lambda v, t: _runs(t, row, [[0], [v]])


def draw_edge_gate(row: str):
    """Two copies of a one-gate run (a contact each side, Template.end_ext each end), one each
    side of a cell edge at x = `v`, each gate `v` from the edge: a cell abutting its mirror
    image."""
    return lambda v, t: _runs(t, row, [[0], [2 * v]])


def _pad(t, x: int, track: int) -> Shapes:
    """A poly contact pad (Template.poly_pad_w by poly_pad_h) centred on x and the gate track
    `track` (0 the lower, 1 the upper), with its licon and li1."""
    tp = template_of(t)
    y = tp.track_y(tp.gate_tracks[track])
    w, h = tp.poly_pad_w, tp.poly_pad_h
    return [(POLY, (x - w // 2, y - h // 2, x - w // 2 + w, y - h // 2 + h))] + _cut(t, x, y)


def _mini_cell(t, gates: list[int], pads: list[tuple[int, int]]) -> Shapes:
    """An N row and a P row of gate_width_min transistors over `gates`, each run ended by
    Template.end_ext with a contact Template.contact_off outside its outer gates, gate lines
    from poly.8 below the N diffusion to poly.8 above the P diffusion, a poly pad at each
    (x, track) in `pads`, and npc over the pads' licons (npc_past_licon round them, one box:
    Magic's NPC output bridges pads closer than npc.2)."""
    tp = template_of(t)
    w = _val(t, "gate_width_min")
    half = tp.gate_l // 2
    endcap = _val(t, "poly_endcap")
    g0, g1 = min(gates), max(gates)
    shapes: Shapes = []
    for row in ("n", "p"):
        segs = [(g0 - tp.end_ext, g1 + tp.end_ext, w)]
        shapes += _fet_row(t, row, segs, gates, [g0 - tp.contact_off, g1 + tp.contact_off],
                           poly=False)
    y0 = _row_y(tp, "n", w)[0] - endcap
    y1 = _row_y(tp, "p", w)[1] + endcap
    shapes += [(POLY, (g - half, y0, g + half, y1)) for g in gates]
    pad_cuts: list[Box] = []
    for x, track in pads:
        pad = _pad(t, x, track)
        shapes += pad
        pad_cuts += [b for ly, b in pad if ly == LICON]
    n = _val(t, "npc_past_licon")
    shapes.append((NPC, (min(b[0] for b in pad_cuts) - n, min(b[1] for b in pad_cuts) - n,
                         max(b[2] for b in pad_cuts) + n, max(b[3] for b in pad_cuts) + n)))
    return shapes


def draw_pad_to_line(v, t):
    """Gate lines at x = 0 and x = `v` (an N and a P transistor each, one shared uncontacted
    node per row), the left one's pad centred on it on the lower gate track: the pad keeps
    poly.2 to the right gate line at Template.pad_to_line."""
    return _mini_cell(t, [0, v], [(0, 0)])


def draw_pad_to_pad(tracks: tuple[int, int]):
    """Gate lines at x = 0 and x = `v`, each with its pad centred on it, on the gate tracks
    `tracks` (one each side: the pads overlap in y by less than poly.2, so it holds along x)."""
    return lambda v, t: _mini_cell(t, [0, v], [(0, tracks[0]), (v, tracks[1])])


# ---------------------------------------------------------------- mixed gate lengths
# A column whose longest gate is longer than Template.gate_l moves what lies beside its line out
# by half the excess (Template.half_excess and the *_at values).  These patterns draw the
# Template's values at two lengths of the library's Martin cell (dicelo_hd__c2w_1's keeper,
# LONG_L and MID_L): lengths drawn, not limits; the *_at values are linear in the length.
LONG_L = 1500
MID_L = 500
# the pair of lengths each mixed-length pattern draws: the left gate LONG_L, the right MID_L
MIXED = (LONG_L, MID_L)


def draw_pitch_uncontacted_mixed(row: str):
    """Two gates (LONG_L at x = 0, MID_L at `v`) on one diffusion, the node between them not
    contacted."""
    return lambda v, t: _runs(t, row, [[0, v]], lengths={0: LONG_L, v: MID_L})


def draw_pitch_contacted_mixed(row: str):
    """Two gates (LONG_L at x = 0, MID_L at `v`) with a contact between them,
    Template.contact_off_at(LONG_L) from the left gate (at `v` below the pitch it is closer
    than licon.11a to the right gate)."""
    def draw(v, t):
        tp = template_of(t)
        return _runs(t, row, [[0, v]], (tp.contact_off_at(LONG_L),), lengths={0: LONG_L, v: MID_L})
    return draw


def draw_pitch_step_mixed(row: str, keep: str = "poly.7"):
    """draw_pitch_step with the narrow gate LONG_L long at x = 0 and the wide gate MID_L long
    at `v`: keep='poly.7' starts the wide part diff_past_gate left of the wide gate, keep='poly.4'
    poly_diff_spacing right of the narrow gate's poly."""
    def draw(v, t):
        tp = template_of(t)
        narrow, wide = _val(t, "gate_width_min"), _widest(t, row)
        if keep == "poly.7":
            step = v - MID_L // 2 - _val(t, "diff_past_gate")
        elif keep == "poly.4":
            step = LONG_L // 2 + _val(t, "poly_diff_spacing")
        else:
            raise ValueError(keep)
        segs = [(-tp.end_ext_at(LONG_L), step, narrow), (step, v + tp.end_ext_at(MID_L), wide)]
        return _fet_row(t, row, segs, [0, v], [-tp.contact_off_at(LONG_L), v + tp.contact_off_at(MID_L)],
                        lengths={0: LONG_L, v: MID_L})
    return draw


def draw_end_ext_mixed(row: str):
    """One LONG_L gate with a contact Template.contact_off_at(LONG_L) each side; the diffusion
    ends end_ext_at(LONG_L) left of the gate and `v` right of it."""
    def draw(v, t):
        tp = template_of(t)
        segs = [(-tp.end_ext_at(LONG_L), v, _val(t, "gate_width_min"))]
        off = tp.contact_off_at(LONG_L)
        return _fet_row(t, row, segs, [0], [-off, off], lengths={0: LONG_L})
    return draw


def draw_pitch_break_mixed(row: str):
    """Two runs of one gate each (LONG_L at x = 0, MID_L at `v`): a diffusion break between."""
    return lambda v, t: _runs(t, row, [[0], [v]], lengths={0: LONG_L, v: MID_L})


def draw_edge_gate_mixed(row: str):
    """draw_edge_gate with LONG_L gates: a one-gate run each side of a cell edge at `v`."""
    return lambda v, t: _runs(t, row, [[0], [2 * v]], lengths={0: LONG_L, 2 * v: LONG_L})


def draw_pad_to_line_mixed(v, t):
    """draw_pad_to_line with the right gate line LONG_L long (its N and P transistors too):
    the pad, centred on the gate_l line at x = 0, keeps poly.2 to it at pad_to_line_at(LONG_L)."""
    tp = template_of(t)
    w = _val(t, "gate_width_min")
    endcap = _val(t, "poly_endcap")
    lengths = {v: LONG_L}
    shapes: Shapes = []
    for row in ("n", "p"):
        segs = [(-tp.end_ext, v + tp.end_ext_at(LONG_L), w)]
        shapes += _fet_row(t, row, segs, [0, v], [-tp.contact_off, v + tp.contact_off_at(LONG_L)],
                           poly=False)
    y0 = _row_y(tp, "n", w)[0] - endcap
    y1 = _row_y(tp, "p", w)[1] + endcap
    for g in (0, v):
        half = lengths.get(g, tp.gate_l) // 2
        shapes.append((POLY, (g - half, y0, g + half, y1)))
    pad = _pad(t, 0, 0)
    shapes += pad + _npc_round(t, next(b for ly, b in pad if ly == LICON))
    return shapes


def draw_joined_column(v, t):
    """A column as dicelo.layout.magwrite draws one of unequal gate lengths: an N transistor LONG_L
    long and a P transistor MID_L long (gate_width_min wide) on one gate centre, each with `v`
    of poly at its own length below and above its channel, joined by poly MID_L long (the
    shorter), a contact Template.contact_off_at(LONG_L) each side in both rows, the pad centred
    on the lower gate track.  Below poly_endcap the long gate's endcaps and the short one's
    upper endcap are short of poly.8."""
    tp = template_of(t)
    w = _val(t, "gate_width_min")
    off = tp.contact_off_at(LONG_L)
    shapes: Shapes = []
    for row in ("n", "p"):
        segs = [(-tp.end_ext_at(LONG_L), tp.end_ext_at(LONG_L), w)]
        shapes += _fet_row(t, row, segs, [0], [-off, off], poly=False)
    ny0, ny1 = _row_y(tp, "n", w)
    py0, py1 = _row_y(tp, "p", w)
    hl, hm = LONG_L // 2, MID_L // 2
    shapes += [(POLY, (-hl, ny0 - v, hl, ny0)), (POLY, (-hl, ny0, hl, ny1)),     # N: endcap, gate
               (POLY, (-hl, ny1, hl, ny1 + v)),                                   # N: endcap
               (POLY, (-hm, ny1 + v, hm, py0)),                                   # join (+ P endcap)
               (POLY, (-hm, py0, hm, py1)), (POLY, (-hm, py1, hm, py1 + v))]      # P: gate, endcap
    pad = _pad(t, 0, 0)
    shapes += pad + _npc_round(t, next(b for ly, b in pad if ly == LICON))
    return shapes


# ---------------------------------------------------------------- npc (nitride poly cut)
# npc is not drawn in our .mag: Magic generates it round each poly licon (sky130A.tech
# cifoutput `layer NPC pc`: the licon squares grown by 0.1 um, bridged at 0.27 um).  The
# patterns below draw it as Magic does, npc_past_licon round the licon; magic_npc_past_licon
# checks that value against the GDS Magic itself writes.

HVTP = (78, 44)
# The drawing layers copied from a kit cell into a pattern; its areaid.sc (the pattern's one
# areaid.sc box covers it), boundary, pin and label layers and its texts are not copied.
KIT_COPY_LAYERS = (NWELL, DIFF, TAP, POLY, LICON, LI, MCON, MET1, NSDM, PSDM, NPC, HVTP)

_kit_cache: dict[tuple[str, str], tuple[Shapes, Box]] = {}


def kit_gds(spec: dict | None = None) -> Path:
    """The kit's standard-cell GDS ([xor] kit_gds under the kit's folder)."""
    from ..kit import kit_gds_path
    return require_file(kit_gds_path(spec or load_spec()), "the kit's standard-cell GDS")


def kit_cell_shapes(name: str, spec: dict | None = None) -> tuple[Shapes, Box]:
    """The shapes of kit cell `name` on KIT_COPY_LAYERS, read from the kit's GDS, flattened and
    cut into boxes (nm, the cell's own origin), and its boundary (its areaid.sc box).  Raises
    ToolError when the GDS lacks the cell, the cell has not exactly one areaid.sc box or a shape
    does not cut into boxes."""
    import klayout.db as kdb
    gds = kit_gds(spec)
    key = (str(gds), name)
    if key in _kit_cache:
        return _kit_cache[key]
    ly = kdb.Layout()
    ly.read(str(gds))
    if not ly.has_cell(name):
        raise ToolError(f"{gds}: no cell {name!r}")
    cell = ly.cell(name)
    nm = lambda c: round(c * ly.dbu * 1000)

    def region(layer) -> "kdb.Region":
        li = ly.find_layer(*layer)
        if li is None:
            return kdb.Region()
        return kdb.Region(cell.begin_shapes_rec(li)).merged()

    sc = list(region(AREAID_SC).each())
    if len(sc) != 1 or not sc[0].is_box():
        raise ToolError(f"{gds}: cell {name} has {len(sc)} areaid.sc shapes, expected one box")
    b = sc[0].bbox()
    boundary = (nm(b.left), nm(b.bottom), nm(b.right), nm(b.top))
    shapes: Shapes = []
    for layer in KIT_COPY_LAYERS:
        for poly in region(layer).decompose_trapezoids_to_region(kdb.Polygon.TD_htrapezoids).each():
            if not poly.is_box():
                raise ToolError(f"{gds}: {name} layer {layer} has a shape that is not a union "
                                f"of boxes: {poly}")
            pb = poly.bbox()
            shapes.append((layer, (nm(pb.left), nm(pb.bottom), nm(pb.right), nm(pb.top))))
    _kit_cache[key] = (shapes, boundary)
    return shapes, boundary


def _placed(shapes: Shapes, boundary: Box, x: int) -> Shapes:
    """Kit shapes moved so that the cell's boundary starts at x (row at y = 0, unflipped)."""
    dx = x - boundary[0]
    return [(ly, (b[0] + dx, b[1], b[2] + dx, b[3])) for ly, b in shapes]


def _npc_round(t, licon: Box) -> Shapes:
    n = _val(t, "npc_past_licon")
    return [(NPC, (licon[0] - n, licon[1] - n, licon[2] + n, licon[3] + n))]


def _shift(shapes: Shapes, dx: int, dy: int = 0) -> Shapes:
    return [(ly, (b[0] + dx, b[1] + dy, b[2] + dx, b[3] + dy)) for ly, b in shapes]


def draw_npc_spacing(v, t):
    """npc.2 with drawn npc: two poly contacts (pad, licon, li1) side by side, each with npc
    drawn npc_past_licon round its licon (the shape Magic generates for it), the two npc
    shapes `v` apart."""
    one = _poly_contact_at_origin(t)
    c, n = _val(t, "licon_size"), _val(t, "npc_past_licon")
    return one + _shift(one, c + 2 * n + v)


def _row_frame(t, x0: int, x1: int) -> Shapes:
    """What the generator draws across a cell from x0 to x1 (dicelo.layout.magwrite): nwell from
    Template.nwell_bottom with nwell_overhang past both edges, nsdm and psdm across the width
    (implant_past_edge past the rails' centre lines), the met1 and li1 rails."""
    tp = template_of(t)
    H, o, e = tp.height, tp.nwell_overhang, tp.implant_past_edge
    r, lr = tp.rail_w // 2, tp.li_rail_w // 2
    return [(NWELL, (x0 - o, tp.nwell_bottom, x1 + o, H + o)),
            (NSDM, (x0, -e, x1, tp.nsdm_top)), (PSDM, (x0, tp.psdm_bottom, x1, H + e)),
            (MET1, (x0, -r, x1, r)), (MET1, (x0, H - r, x1, H + r)),
            (LI, (x0, -lr, x1, lr)), (LI, (x0, H - lr, x1, H + lr))]


def draw_pad_edge(side: str, track: int):
    """Template.pad_edge_min as drawn geometry, a slice of the abutment array of
    dicelo.signoff.contexts: a cell of ours (the generator's row frame, an N and a P transistor of
    gate_width_min on one gate line, contacts Template.contact_off each side) whose poly pad
    (Template.poly_pad_w by poly_pad_h, on gate track `track`, npc drawn npc_past_licon round
    its licon) is centred `v` from its `side` edge ('left' or 'right'), and there the kit
    neighbour of that side in the array (dicelo.kit.KIT_NEIGHBOURS: sky130_fd_sc_hd__inv_1 left,
    nand2_1 right, both drawing npc up to their boundary) copied from the kit's GDS, with the
    kit's tap cell beyond it (as the array's row ends).  The gate line sits as near
    Template.edge_gate from that edge as the pad's offset (at most Template.pad_offset_max)
    allows; the cell is whole sites wide, at least edge_gate past the gate on its other
    side."""
    if side not in ("left", "right"):
        raise ValueError(side)

    def draw(v, t):
        from ..kit import KIT_NEIGHBOURS
        tp = template_of(t)
        spec = load_spec()
        off = tp.pad_offset_max
        g = min(max(tp.edge_gate, v - off), v + off)
        width = -(-(g + tp.edge_gate) // tp.site) * tp.site
        if side == "left":
            gx, px = g, v
        else:
            gx, px = width - g, width - v
        w = _val(t, "gate_width_min")
        half, endcap = tp.gate_l // 2, _val(t, "poly_endcap")
        shapes = _row_frame(t, 0, width)
        for row in ("n", "p"):
            y0, y1 = _row_y(tp, row, w)
            shapes.append((DIFF, (gx - tp.end_ext, y0, gx + tp.end_ext, y1)))
            cy = _contact_y(tp, row)
            shapes += _cut(t, gx - tp.contact_off, cy) + _cut(t, gx + tp.contact_off, cy)
        shapes.append((POLY, (gx - half, _row_y(tp, "n", w)[0] - endcap,
                              gx + half, _row_y(tp, "p", w)[1] + endcap)))
        pad = _pad(t, px, track)
        shapes += pad + _npc_round(t, next(b for ly, b in pad if ly == LICON))
        kit, kb = kit_cell_shapes(KIT_NEIGHBOURS[0 if side == "left" else 1], spec)
        tap, tb = kit_cell_shapes(spec["library"]["tap_cell"], spec)
        kw, tw = kb[2] - kb[0], tb[2] - tb[0]
        if side == "left":
            shapes += _placed(kit, kb, -kw) + _placed(tap, tb, -kw - tw)
        else:
            shapes += _placed(kit, kb, width) + _placed(tap, tb, width + kw)
        return shapes
    return draw


def draw_pad_offset(v, t):
    """One gate line at x = 0 (an N and a P transistor) whose pad, on the lower gate track, is
    centred at x = -v: `v` off the line (past Template.pad_offset_max the line juts out of the
    pad's right side)."""
    return _mini_cell(t, [0], [(-v, 0)])


# The checkers of the kit, and the rule table field that names an entry's rule in each.
CHECKERS = ("klayout", "magic", "lydrc")
FIELD = {"klayout": "klayout_category", "magic": "magic_rule", "lydrc": "lydrc_category"}
# The checkers an inside tile of a Pattern with clean=True must pass with no error at all.
CLEAN_CHECKERS = ("klayout", "magic", "lydrc")


@dataclass
class Past:
    """A past variant: the value drawn (from the inside value and the table), the drawing (None:
    the pattern's), the checkers that judge it and the table entries whose rule names must fire
    (None: the pattern's)."""
    value: Callable[[int, dict], int]
    draw: Callable | None = None
    checkers: tuple[str, ...] | None = None
    limited_by: tuple[str, ...] | None = None


@dataclass
class Pattern:
    key: str | None                           # the rule table entry drawn (None: a Template value)
    checker: str | tuple[str, ...]            # the checkers that judge it
    draw: Callable[[int, dict], Shapes]
    # past variants: label -> Past, or (value function, drawing or None)
    past: dict[str, Past | tuple] = field(default_factory=dict)
    template: str | None = None               # the dicelo.layout.template.Template value drawn
    limited_by: tuple[str, ...] = ()          # table entries whose rules bound it (default: key)
    name: str | None = None                   # its name in results (default: key or template)
    sc: bool = False                          # drawn under areaid.standardc
    clean: bool = False                       # inside: no error at all in CLEAN_CHECKERS
    lengths: tuple[int, ...] = ()             # gate lengths of a mixed-length Template value

    def __post_init__(self):
        if isinstance(self.checker, str):
            self.checker = (self.checker,)
        self.past = {lab: (p if isinstance(p, Past) else Past(p[0], p[1]))
                     for lab, p in self.past.items()}
        if (self.key is None) == (self.template is None):
            raise ValueError("a Pattern draws either a table entry or a Template value")
        self.name = self.name or self.key or self.template
        self.limited_by = tuple(self.limited_by) or (self.key,)
        for c in self.checker:
            if c not in CHECKERS:
                raise ValueError(f"{self.name}: unknown checker {c!r}")

    def value(self, table: dict) -> int:
        """The value drawn inside: the table's, or the Template's built from this table."""
        if self.template is None:
            return _val(table, self.key)
        tp = template_of(table)
        if self.lengths:
            return int(template_value_at(tp, self.template, self.lengths))
        return int(getattr(tp, self.template))

    def judges(self, variant: str = "inside") -> tuple[str, ...]:
        """The checkers that judge a variant ('inside': those of the pattern and every past
        variant)."""
        if variant == "inside":
            out = list(self.checker)
            for p in self.past.values():
                out += [c for c in (p.checkers or ()) if c not in out]
            return tuple(out)
        return self.past[variant].checkers or self.checker

    def expected(self, table: dict, variant: str = "inside") -> dict[str, list[str]]:
        """Per judging checker, the rule names (from the table's klayout_category, magic_rule or
        lydrc_category of the entries bounding it) that must fire past it and must not fire
        inside it. A judging checker with no name raises KeyError."""
        if variant == "inside":
            keys = list(self.limited_by)
            for p in self.past.values():
                keys += [k for k in (p.limited_by or ()) if k not in keys]
            checks = self.judges("inside")
        else:
            keys = list(self.past[variant].limited_by or self.limited_by)
            checks = self.judges(variant)
        out: dict[str, list[str]] = {}
        for c in checks:
            names: list[str] = []
            for k in keys:
                n = table[k].get(FIELD[c])
                if n:
                    names += [n] if isinstance(n, str) else list(n)
            if not names and variant != "inside":
                raise KeyError(f"{self.name}: no {FIELD[c]} in the table entries {keys}")
            if names:
                out[c] = names
        if not out:
            raise KeyError(f"{self.name}: no rule name of its checkers {checks} in {keys}")
        return out


def template_value_at(tp, name: str, lengths: tuple[int, ...]) -> int:
    """A Template value at gate lengths: a pitch between columns of lengths (la, lb)
    (Template.pitch_at), or contact_off / end_ext / edge_gate / pad_to_line of a column of
    length (l,) (Template.<name>_at)."""
    if name.startswith("pitch_"):
        return tp.pitch_at(name, *lengths)
    return getattr(tp, f"{name}_at")(*lengths)


def _minus(v: int, t: dict) -> int:
    return v - GRID


def _plus(v: int, t: dict) -> int:
    return v + GRID


def _area_minus(key: str, width_key: str):
    """One grid step less in length at the width draw_exact_area draws the table's area at."""
    def f(v, t):
        w = _exact_area_width(_val(t, key), _val(t, width_key))
        return (_area_length(v, w) - GRID) * w
    return f


SMALLER = {"past": (_minus, None)}


def _both_rows(template: str, draw, limited_by: tuple[str, ...], checker,
               past: Callable[[str], dict] | None = None,
               lengths: tuple[int, ...] = ()) -> list[Pattern]:
    """The N-row and the P-row pattern of a Template value (names '<value>.n', '<value>.p';
    at gate lengths, '<value>.<row>.mixed'); `draw` and `past` take the row."""
    tag = ".mixed" if lengths else ""
    return [Pattern(None, checker, draw(row), past(row) if past else SMALLER, template=template,
                    limited_by=limited_by, name=f"{template}.{row}{tag}", sc=True, clean=True,
                    lengths=lengths)
            for row in ("n", "p")]


def draw_gate_width_sc(row: str):
    """A transistor `v` wide in row `row` of the Template's plan (diff_past_gate each side of
    the gate, no contact), with the row's implant, well and tap; its Pattern puts it under
    areaid.sc."""
    def draw(v, t):
        ext = template_of(t).gate_l // 2 + _val(t, "diff_past_gate")
        return _fet_row(t, row, [(-ext, ext, v)], [0], [])
    return draw


def draw_hvtp_pfet_gate_spacing(v: int, t: dict) -> Shapes:
    """A pfet gate (poly_width long, gate_width_min wide, in psdm and nwell) and a bar of hvtp
    hvtp_width high whose lower edge lies `v` above the gate's upper edge, across the whole
    diffusion (hvtp.4: the spacing of hvtp to a pfet gate outside it)."""
    pw, gw = _val(t, "poly_width"), _val(t, "gate_width_min")
    dx = 3 * pw                                 # diffusion each side of the gate
    w = 2 * dx + pw
    cap = _val(t, "poly_endcap")
    hv = _val(t, "hvtp_width")
    return [(NWELL, (-1000, -1000, w + 1000, gw + v + hv + 1000)),
            (PSDM, (-200, -200, w + 200, gw + 200)),
            (DIFF, (0, 0, w, gw)),
            (POLY, (dx, -cap, dx + pw, gw + cap)),
            (HVTP, (0, gw + v, w, gw + v + hv))]


PATTERNS: list[Pattern] = [
    # the kit's KLayout deck
    Pattern("poly_width", "klayout", draw_width(POLY), SMALLER),
    Pattern("poly_spacing", "klayout", draw_spacing(POLY, "poly_width"), SMALLER),
    Pattern("diff_width", "klayout", draw_width(DIFF), SMALLER),
    Pattern("diff_spacing", "klayout", draw_spacing(DIFF, "diff_width"), SMALLER),
    Pattern("nwell_width", "klayout", lambda v, t: _bar(NWELL, v, 3000), SMALLER),
    # licon.1 fixes both sides at licon_size: a smaller square fires the deck's licon.3, a
    # longer side fires licon.1 of the kit's other deck (sky130A.lydrc) only
    Pattern("licon_size", "klayout", draw_licon_size,
            {"past": (_minus, None),
             "past_long": Past(_plus, draw_licon_longer, checkers=("lydrc",))}),
    Pattern("licon_spacing", "klayout", draw_licon_spacing, SMALLER),
    Pattern("li_width", "klayout", draw_width(LI), SMALLER),
    Pattern("li_spacing", "klayout", draw_spacing(LI, "li_width"), SMALLER),
    Pattern("li_enclose_licon_one_dir", "klayout", draw_li_enclose_licon, SMALLER),
    Pattern("li_area", "klayout", draw_exact_area(LI, "li_width", "li_area"),
            {"past": (_area_minus("li_area", "li_width"), None)}),
    Pattern("mcon_size", "klayout", draw_mcon_size,
            {"past_small": (_minus, None), "past_large": (_plus, None)}),
    Pattern("met1_width", "klayout", draw_width(MET1), SMALLER),
    Pattern("met1_spacing", "klayout", draw_spacing(MET1, "met1_width"), SMALLER),
    Pattern("met1_enclose_mcon", "klayout", draw_met1_enclose_mcon, SMALLER),
    Pattern("met1_enclose_mcon_one_dir", "klayout", draw_met1_enclose_mcon_one_dir, SMALLER),
    # m1.6: both the deck (m1.6) and Magic (met1.6) have it; both judge
    Pattern("met1_area", ("klayout", "magic"), draw_exact_area(MET1, "met1_width", "met1_area"),
            {"past": (_area_minus("met1_area", "met1_width"), None)}, clean=True),
    # npc.2 between two drawn npc shapes, each the one Magic generates round a poly licon
    Pattern("npc_spacing", "klayout", draw_npc_spacing, SMALLER, clean=True),
    # hvtp (78/44): the kit's cells draw it across their width; issue 27 (dicelo/unmet.py)
    Pattern("hvtp_width", "klayout", draw_width(HVTP), SMALLER),
    Pattern("hvtp_spacing", "klayout", draw_spacing(HVTP, "hvtp_width"), SMALLER),
    # hvtp.4 of the kit's other deck (sky130A.lydrc, FEOL group on): hvtp above a pfet gate
    Pattern("hvtp_pfet_gate_spacing", "lydrc", draw_hvtp_pfet_gate_spacing, SMALLER),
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
    Pattern("poly_licon_diff_spacing", "magic", draw_poly_licon_diff_spacing, SMALLER),
    Pattern("poly_licon_pdiff_spacing", "magic", draw_poly_licon_pdiff_spacing, SMALLER),
    # under areaid.standardc (one areaid.sc box over all these tiles)
    Pattern("licon_gate_spacing", "magic", draw_licon_gate_spacing, SMALLER, sc=True),
    # difftap.2 under areaid.sc: Magic's "Transistor in standard cell width" and sky130A.lydrc's
    # "min. gate inside areaid.sc width" both judge (sky130A_mr.drc has no such rule)
    *[Pattern("gate_width_min_sc", ("magic", "lydrc"), draw_gate_width_sc(row), SMALLER,
              name=f"gate_width_min_sc.{row}", sc=True, clean=True) for row in ("n", "p")],
    # the generator's pitches (dicelo.layout.template.Template), N and P rows
    *_both_rows("pitch_uncontacted", draw_pitch_uncontacted, ("poly_spacing",), "klayout"),
    *_both_rows("pitch_contacted", draw_pitch_contacted, ("licon_gate_spacing",), "magic"),
    *_both_rows("pitch_step", lambda row: draw_pitch_step(row, "poly.7"), ("poly_diff_spacing",),
                "magic",
                lambda row: {"past": (_minus, None),
                             "past_keep_poly4": Past(_minus, draw_pitch_step(row, "poly.4"),
                                                     limited_by=("diff_past_gate",))}),
    *_both_rows("end_ext", draw_end_ext, ("diff_enclose_licon", "diff_past_gate"), "magic"),
    *_both_rows("pitch_break", draw_pitch_break, ("diff_spacing",), "klayout"),
    *_both_rows("edge_gate", draw_edge_gate, ("diff_spacing",), "klayout"),
    Pattern(None, "klayout", draw_pad_to_line, SMALLER, template="pad_to_line",
            limited_by=("poly_spacing",), sc=True, clean=True),
    Pattern(None, "klayout", draw_pad_to_pad((0, 1)), SMALLER, template="pad_to_pad",
            limited_by=("poly_spacing",), sc=True, clean=True),
    Pattern(None, "klayout", draw_pad_to_pad((0, 0)), SMALLER, template="pad_to_pad",
            name="pad_to_pad.same_track", limited_by=("poly_spacing",), sc=True, clean=True),
    # a poly contact of ours pad_edge_min from the cell edge, the array's kit neighbour there
    # (npc up to its boundary): left edge with inv_1 (lower gate track: the npc shapes face
    # each other along x), right edge with nand2_1 (upper gate track: they meet corner to
    # corner)
    Pattern(None, "klayout", draw_pad_edge("left", 0), SMALLER, template="pad_edge_min",
            name="pad_edge_min.left", limited_by=("npc_spacing",), sc=True, clean=True),
    Pattern(None, "klayout", draw_pad_edge("right", 1), SMALLER, template="pad_edge_min",
            name="pad_edge_min.right", limited_by=("npc_spacing",), sc=True, clean=True),
    # the same Template values between (or of) columns of mixed gate lengths, LONG_L and MID_L
    *_both_rows("pitch_uncontacted", draw_pitch_uncontacted_mixed, ("poly_spacing",), "klayout",
                lengths=MIXED),
    *_both_rows("pitch_contacted", draw_pitch_contacted_mixed, ("licon_gate_spacing",), "magic",
                lengths=MIXED),
    *_both_rows("pitch_step", lambda row: draw_pitch_step_mixed(row, "poly.7"),
                ("poly_diff_spacing",), "magic",
                lambda row: {"past": (_minus, None),
                             "past_keep_poly4": Past(_minus, draw_pitch_step_mixed(row, "poly.4"),
                                                     limited_by=("diff_past_gate",))},
                lengths=MIXED),
    *_both_rows("end_ext", draw_end_ext_mixed, ("diff_enclose_licon", "diff_past_gate"), "magic",
                lengths=(LONG_L,)),
    *_both_rows("pitch_break", draw_pitch_break_mixed, ("diff_spacing",), "klayout",
                lengths=MIXED),
    *_both_rows("edge_gate", draw_edge_gate_mixed, ("diff_spacing",), "klayout",
                lengths=(LONG_L,)),
    Pattern(None, "klayout", draw_pad_to_line_mixed, SMALLER, template="pad_to_line",
            name="pad_to_line.mixed", limited_by=("poly_spacing",), sc=True, clean=True,
            lengths=(LONG_L,)),
    # a column of unequal gate lengths as the generator draws it: clean, and poly.8 past its
    # endcaps one grid step short
    Pattern("poly_endcap", "magic", draw_joined_column, SMALLER, name="poly_endcap.joined",
            sc=True, clean=True),
]

# The Template values the generator places by, each drawn by a pattern above or listed here
# with the reason it is not.
TEMPLATE_VALUES = ("pitch_uncontacted", "pitch_contacted", "pitch_step", "end_ext",
                   "pitch_break", "edge_gate", "pad_to_line", "pad_to_pad", "pad_edge_min")
TEMPLATE_UNTESTED: dict[str, str] = {}
# ... and those it places columns of mixed gate lengths by (at Template.half_excess), each
# drawn at gate lengths by a pattern with `lengths`, or listed by untested_rules()
TEMPLATE_MIXED_VALUES = ("pitch_uncontacted", "pitch_contacted", "pitch_step", "end_ext",
                         "pitch_break", "edge_gate", "pad_to_line")
# Template values that are drawing choices of the Template, not limits of the kit: not checked
# against the kit (why, in the module docstring).
TEMPLATE_NOT_KIT_LIMITS = {
    "pad_offset_max": "how far a pad may sit off its gate line and still cover it: past it the "
                      "gate line juts out of the pad's side, which breaks no rule of the kit",
}
# Table entries that are not limits of a checker but what Magic generates, each checked
# against Magic's own output by the function named (of dicelo.signoff.rules_vs_kit, which runs
# Magic).
GENERATED = {"npc_past_licon": "magic_npc_past_licon"}

# Table entries tested only in part, and why ("part: reason").
PARTIAL: dict[str, str] = {}


def untested_rules(table: dict | None = None) -> list[str]:
    """Rule table entries not tested just inside and just past against the kit, as
    'rule [key]', entries tested in part as 'rule [key] <part not tested>', and Template values
    without a pattern as 'template <value>: <reason>'."""
    table = table or load_rules()
    tested = {p.key for p in PATTERNS if p.key} | set(GENERATED)
    out = [f"{e['rule']} [{k}]" for k, e in table.items() if k not in tested]
    out += [f"{table[k]['rule']} [{k}] {why.split(':')[0]}" for k, why in PARTIAL.items()
            if k in table]
    drawn = {p.template for p in PATTERNS if p.template and not p.lengths}
    out += [f"template {v}: {TEMPLATE_UNTESTED.get(v, 'no pattern')}" for v in TEMPLATE_VALUES
            if v not in drawn]
    mixed = {p.template for p in PATTERNS if p.template and p.lengths}
    out += [f"template {v} at mixed gate lengths: no pattern" for v in TEMPLATE_MIXED_VALUES
            if v not in mixed]
    if not any(p.name == "poly_endcap.joined" for p in PATTERNS):
        out.append("drawing of a column of unequal gate lengths: no pattern")
    return out


# ---------------------------------------------------------------- layouts

@dataclass
class Tile:
    key: str              # the pattern's name
    variant: str          # "inside" or a past label
    value: int            # the value drawn
    origin: tuple[int, int]
    bbox: Box             # of the shapes, absolute, nm
    sc: bool = False      # under the layout's areaid.standardc box


def tiles_for(side: str, table: dict, patterns: list[Pattern] | None = None) -> list[tuple[Tile, Shapes]]:
    """Tiles and their shapes for side 'inside' or 'past' (every past variant gets a tile);
    the tiles of patterns drawn under areaid.standardc come last, next to each other."""
    patterns = PATTERNS if patterns is None else patterns
    ordered = [p for p in patterns if not p.sc] + [p for p in patterns if p.sc]
    out = []
    i = 0
    for p in ordered:
        v = p.value(table)
        if side == "inside":
            variants = [("inside", v, p.draw)]
        elif side == "past":
            variants = [(lab, q.value(v, table), q.draw or p.draw) for lab, q in p.past.items()]
        else:
            raise ValueError(side)
        for lab, drawn, draw in variants:
            ox, oy = i * TILE_PITCH, 0
            shapes = [(ly, (b[0] + ox, b[1] + oy, b[2] + ox, b[3] + oy)) for ly, b in draw(drawn, table)]
            for _, b in shapes:
                if any(c % GRID for c in b):
                    raise ValueError(f"{p.name}/{lab}: shape {b} off the {GRID} nm grid")
            bbox = (min(b[0] for _, b in shapes), min(b[1] for _, b in shapes),
                    max(b[2] for _, b in shapes), max(b[3] for _, b in shapes))
            out.append((Tile(p.name, lab, drawn, (ox, oy), bbox, p.sc), shapes))
            i += 1
    return out


def sc_box(tiles: list[Tile]) -> Box | None:
    """One areaid.standardc box over the tiles drawn under it (Magic takes areaid.sc as a
    cell's boundary: one box per cell), half a tile margin round their shapes; raises when
    another tile's region (its shapes grown by TILE_MARGIN) meets the box."""
    sel = [t.bbox for t in tiles if t.sc]
    if not sel:
        return None
    m = TILE_MARGIN // 2
    box = (min(b[0] for b in sel) - m, min(b[1] for b in sel) - m,
           max(b[2] for b in sel) + m, max(b[3] for b in sel) + m)
    for t in tiles:
        g = _grow(t.bbox, TILE_MARGIN)
        if not t.sc and g[0] <= box[2] and box[0] <= g[2] and g[1] <= box[3] and box[1] <= g[3]:
            raise ValueError("tiles under areaid.sc are not next to each other")
    return box


def write_gds(tiles: list[tuple[Tile, Shapes]], top: str, path: Path) -> Path:
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.dbu = 0.001
    cell = ly.create_cell(top)
    for _, shapes in tiles:
        for (lnum, dt), b in shapes:
            cell.shapes(ly.layer(lnum, dt)).insert(kdb.Box(*b))
    sc = sc_box([t for t, _ in tiles])
    if sc is not None:
        cell.shapes(ly.layer(*AREAID_SC)).insert(kdb.Box(*sc))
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


def table_vs_deck(table: dict, descriptions: dict[str, str],
                  field_name: str = "klayout_category") -> list[str]:
    """Contradictions between the table and a deck's category descriptions: a category named in
    `field_name` (klayout_category for sky130A_mr.drc, lydrc_category for sky130A.lydrc) that
    the deck lacks, or whose stated value differs from the table's."""
    out = []
    for key, e in table.items():
        cats = e.get(field_name)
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


# ---------------------------------------------------------------- npc as Magic generates it

POLY_CONTACT_CELL = "dicelo_npc_probe"
MAG_UNIT = 5          # nm per unit of a .mag written with magscale 1 2 (dicelo.kit.MAGSCALE)
NPC_SIDES = ("left", "bottom", "right", "top")


def poly_contact_mag(table: dict, path: Path) -> Path:
    """A .mag of one poly contact as the generator draws one: a licon_size square of Magic's
    polycont, poly round it (poly_enclose_licon left and right, poly_enclose_licon_one_dir
    above and below) and locali above and below it (li_enclose_licon_one_dir), no npc (Magic
    generates it)."""
    from ..kit import MAGSCALE
    u = MAG_UNIT
    c, sx, sy = (_val(table, k) for k in ("licon_size", "poly_enclose_licon",
                                           "poly_enclose_licon_one_dir"))
    le = _val(table, "li_enclose_licon_one_dir")
    for v in (c, sx, sy, le):
        if v % u:
            raise ValueError(f"{v} nm is not on the {u} nm grid of a .mag")
    c, sx, sy, le = c // u, sx // u, sy // u, le // u
    rect = lambda x0, y0, x1, y1: f"rect {x0} {y0} {x1} {y1}"
    lines = ["magic", "tech sky130A", f"magscale {MAGSCALE}", "timestamp 0",
             "<< poly >>", rect(-sx, -sy, c + sx, 0), rect(-sx, c, c + sx, c + sy),
             rect(-sx, 0, 0, c), rect(c, 0, c + sx, c),
             "<< polycont >>", rect(0, 0, c, c),
             "<< locali >>", rect(0, -le, c, 0), rect(0, c, c, c + le),
             "<< end >>"]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def npc_past_licon_in_gds(gds: Path, top: str) -> dict[str, int]:
    """How far the npc (95/20) of cell `top` in `gds` reaches past its one poly licon (66/44)
    on each side (NPC_SIDES), in nm.  Raises ToolError unless the cell holds exactly one licon
    and one npc shape, each a box, the npc over the licon."""
    import klayout.db as kdb

    from ..kit import read_gds
    gds = Path(gds)
    ly = read_gds(gds)
    if not ly.has_cell(top):
        raise ToolError(f"{gds}: no cell {top!r}")
    cell = ly.cell(top)
    nm = lambda c: round(c * ly.dbu * 1000)

    def one_box(layer, what) -> Box:
        li = ly.find_layer(*layer)
        polys = [] if li is None else list(kdb.Region(cell.begin_shapes_rec(li)).merged().each())
        if len(polys) != 1 or not polys[0].is_box():
            raise ToolError(f"{gds}: cell {top} has {len(polys)} {what} shapes on "
                            f"{layer[0]}/{layer[1]}, expected one box")
        b = polys[0].bbox()
        return nm(b.left), nm(b.bottom), nm(b.right), nm(b.top)

    lic = one_box(LICON, "licon")
    npc = one_box(NPC, "npc")
    past = dict(zip(NPC_SIDES, (lic[0] - npc[0], lic[1] - npc[1], npc[2] - lic[2],
                                npc[3] - lic[3])))
    if any(v < 0 for v in past.values()):
        raise ToolError(f"{gds}: the npc {npc} of {top} does not cover its licon {lic}")
    return past


def check_npc_past_licon(past: dict[str, int], table: dict) -> list[str]:
    """The sides (of NPC_SIDES) on which Magic's npc does not reach exactly the table's
    npc_past_licon past the licon; a side missing from `past` is a problem too."""
    want = _val(table, "npc_past_licon")
    out = []
    for s in NPC_SIDES:
        if s not in past:
            out.append(f"{s}: not measured")
        elif past[s] != want:
            out.append(f"{s}: Magic's npc reaches {past[s]} nm past the licon, the table's "
                       f"npc_past_licon is {want} nm")
    return out


# ---------------------------------------------------------------- the whole check

SIDES = ("inside", "past")
ROW_GAP = 10000       # nm between the regions (shapes grown by TILE_MARGIN) of two rows of tiles


@dataclass
class Scenario:
    """One rule table and pattern list, drawn: its tiles of each side (tiles_for), drawn when
    the scenario is made, so that a drawing that hangs on module state (a Template patched by
    a test) is fixed then.  Several scenarios are checked in one run of each checker
    (check_batch), each row of tiles (one side of one scenario) in its own band."""
    table: dict
    patterns: list[Pattern]
    drawn: dict[str, list[tuple[Tile, Shapes]]]


def scenario(table: dict | None = None, patterns: list[Pattern] | None = None) -> Scenario:
    """Draw a scenario.  Raises ValueError when two patterns share a name and KeyError when a
    judging checker has no rule name in the table."""
    table = table or load_rules()
    patterns = PATTERNS if patterns is None else list(patterns)
    if len({p.name for p in patterns}) != len(patterns):
        raise ValueError("two patterns share a name")
    for p in patterns:
        p.expected(table)                       # raises when a judge has no rule name
    return Scenario(table, patterns, {side: tiles_for(side, table, patterns) for side in SIDES})


def _moved(tile: Tile, shapes: Shapes, dx: int, dy: int) -> tuple[Tile, Shapes]:
    b = tile.bbox
    t = Tile(tile.key, tile.variant, tile.value, (tile.origin[0] + dx, tile.origin[1] + dy),
             (b[0] + dx, b[1] + dy, b[2] + dx, b[3] + dy), tile.sc)
    return t, [(ly, (x0 + dx, y0 + dy, x1 + dx, y1 + dy)) for ly, (x0, y0, x1, y1) in shapes]


def arrange(rows: list[list[tuple[Tile, Shapes]]]) -> list[list[tuple[Tile, Shapes]]]:
    """Rows of tiles (each as tiles_for gives them: at x = i * TILE_PITCH, y = 0, the
    areaid.sc tiles last) placed one above the other, ROW_GAP between their regions, each
    row's areaid.sc tiles from one column on, the same in every row, so that one areaid.sc box
    (sc_box) covers them all and no other tile."""
    k = max((sum(not t.sc for t, _ in row) for row in rows), default=0)
    out: list[list[tuple[Tile, Shapes]]] = []
    top = None
    for row in rows:
        n_plain = sum(not t.sc for t, _ in row)
        if [t.sc for t, _ in row] != [False] * n_plain + [True] * (len(row) - n_plain):
            raise ValueError("a row's areaid.sc tiles do not come last")
        placed = []
        for i, (t, sh) in enumerate(row):
            col = i if not t.sc else k + (i - n_plain)
            placed.append(_moved(t, sh, (col - i) * TILE_PITCH, 0))
        if placed:
            bottom = min(t.bbox[1] for t, _ in placed) - TILE_MARGIN
            dy = 0 if top is None else top + ROW_GAP - bottom
            dy = -(-dy // 1000) * 1000                      # on a whole um
            placed = [_moved(t, sh, 0, dy) for t, sh in placed]
            top = max(t.bbox[3] for t, _ in placed) + TILE_MARGIN
        out.append(placed)
    return out


def verdicts(result: dict) -> dict[str, dict]:
    """Per pattern: inside_ok (no judging checker reports an expected rule at the inside value,
    and for a clean pattern no checker of CLEAN_CHECKERS reports anything in the tile), past_ok
    (in every past variant every judging checker reports one of its expected rules)."""
    v = {}
    for name, r in result["entries"].items():
        ins = [t for t in r["tiles"] if t["variant"] == "inside"]
        past = [t for t in r["tiles"] if t["variant"] != "inside"]
        if not ins or not past:
            raise ToolError(f"{name}: missing inside or past tiles")
        inside_ok = True
        for t in ins:
            if any(t["flagged"][c] for c in t["expected"]):
                inside_ok = False
            if r["clean"]:
                for c in CLEAN_CHECKERS:
                    if c not in t["errors"]:
                        raise ToolError(f"{name}: checker {c} did not run on a clean pattern")
                    if t["errors"][c]:
                        inside_ok = False
        past_ok = all(all(t["flagged"][c] for c in t["expected"]) for t in past)
        v[name] = {"inside_ok": inside_ok, "past_ok": past_ok}
    return v
