"""Draw a placed and routed cell and write it as a Magic .mag (magscale 1 2: 5 nm units).

Every dimension comes from the template (dicelo.layout.template.Template) and the rule table.  Each
gate is drawn at its device's own length; the run ends and contact offsets of a column follow
its longest gate (Template.end_ext_at, contact_off_at); an N and a P gate of unequal lengths in
one column each get poly.8 of poly at their own length and are joined by poly as long as the
shorter (runs of poly of equal length are one rectangle, so that a column of equal lengths is
drawn as before)."""
from __future__ import annotations

import math
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

from .template import LayoutError, Template
from .place import Placement, check_gate_widths, column_l
from ..spec import Cell

Rect = tuple[int, int, int, int]        # x1, y1, x2, y2 in nm

PMOS_LAYER = {"pfet_01v8": "scpmos", "pfet_01v8_hvt": "scpmoshvt"}
NMOS_LAYER = {"nfet_01v8": "scnmos"}

# paint order: contacts after the layers they join
LAYER_ORDER = ["nwell", "pwell", "ndiff", "pdiff", "scnmos", "scpmos", "scpmoshvt", "poly",
               "locali", "metal1", "ndiffc", "pdiffc", "polycont", "viali"]

PORT_CLASS = {"input": "signal input", "output": "signal output",
              "power": "power bidirectional", "ground": "ground bidirectional"}


class Drawing:
    def __init__(self, name: str, width: int, height: int):
        self.name = name
        self.width = width
        self.height = height
        self.rects: dict[str, list[Rect]] = defaultdict(list)
        self.labels: list[tuple[str, Rect, str, int, str]] = []   # layer, rect, text, port, class
        self.hints: dict[str, Rect] = {}                             # implant drawn by mask hint

    def add(self, layer: str, x1: int, y1: int, x2: int, y2: int) -> None:
        if x2 <= x1 or y2 <= y1:
            raise LayoutError(f"{self.name}: empty {layer} rect {x1},{y1},{x2},{y2}")
        for v in (x1, y1, x2, y2):
            if v % 5:
                raise LayoutError(f"{self.name}: {layer} coordinate {v} nm is off the 5 nm grid")
        self.rects[layer].append((x1, y1, x2, y2))

    def label(self, layer: str, rect: Rect, text: str, port: int, cls: str) -> None:
        self.labels.append((layer, rect, text, port, cls))

    def mag_text(self) -> str:
        out = ["magic", "tech sky130A", "magscale 1 2", "timestamp 0"]
        for layer in LAYER_ORDER:
            rs = self.rects.get(layer)
            if not rs:
                continue
            out.append(f"<< {layer} >>")
            for (x1, y1, x2, y2) in rs:
                out.append(f"rect {x1 // 5} {y1 // 5} {x2 // 5} {y2 // 5}")
        unknown = set(self.rects) - set(LAYER_ORDER)
        if unknown:
            raise LayoutError(f"{self.name}: layers not in the paint order: {sorted(unknown)}")
        out.append("<< labels >>")
        for layer, (x1, y1, x2, y2), text, port, cls in self.labels:
            out.append(f"flabel {layer} s {x1 // 5} {y1 // 5} {x2 // 5} {y2 // 5} 0 FreeSans 200 0 0 0 {text}")
            out.append(f"port {port} nsew {cls}")
        out.append("<< properties >>")
        out.append(f"string FIXED_BBOX 0 0 {self.width // 5} {self.height // 5}")
        for layer, (x1, y1, x2, y2) in sorted(self.hints.items()):
            out.append(f"string MASKHINTS_{layer} {x1 // 5} {y1 // 5} {x2 // 5} {y2 // 5}")
        out.append("string LEFclass CORE")
        out.append("string LEFsite unithd")
        out.append("string LEFsymmetry X Y R90")
        out.append("<< end >>")
        return "\n".join(out) + "\n"


def contact_y(tp: Template) -> dict[str, int]:
    """Centre of the diffusion contacts: as close to the rail as li.3 to the li1 rail allows
    with the contact's li1 pad enclosing it by li.5 above and below, and at least licon.5c
    inside the device edge (the generator's end_ext takes the contact's one-direction
    enclosure in y)."""
    r = tp.rules
    half = r.licon_size // 2
    n = max(tp.li_rail_w // 2 + r.li_spacing + r.li_enclose_licon_one_dir + half,
            tp.n_base + r.diff_enclose_licon_one_dir + half)
    p = min(tp.height - tp.li_rail_w // 2 - r.li_spacing - r.li_enclose_licon_one_dir - half,
            tp.p_top - r.diff_enclose_licon_one_dir - half)
    return {"n": n, "p": p}


@dataclass
class _Frame:
    """What every drawing step reads: cell, template, placement, drawing and derived measures."""
    cell: Cell
    tp: Template
    pl: Placement
    dr: Drawing
    lic: int                                # half a licon / mcon square
    li_w: int                               # half an li1 wire
    rows: dict[str, list]                   # "n" / "p" -> that row's devices
    at: dict[tuple[str, int], object]       # (row, column) -> the device there
    col_l: dict[int, int]                   # column -> its longest gate

    def yspan(self, row: str, w: int) -> tuple[int, int]:
        """The y extent of a device of width w in row "n" or "p"."""
        tp = self.tp
        return (tp.n_base, tp.n_base + w) if row == "n" else (tp.p_top - w, tp.p_top)

    def node_rect(self, u, hw: int, hh: int) -> Rect:
        """A rectangle of half sizes hw x hh centred on routing node u (sub-column, track)."""
        x, y = self.pl.node_x[u[0]], self.tp.track_y(u[1])
        return (x - hw, y - hh, x + hw, y + hh)


def draw(cell: Cell, tp: Template, pl: Placement) -> Drawing:
    """The cell's drawing, one layer group or shape kind after the other in a fixed order."""
    r = tp.rules
    fr = _Frame(cell=cell, tp=tp, pl=pl, dr=Drawing(cell.name, pl.width, tp.height),
                lic=r.licon_size // 2, li_w=r.li_width // 2,
                rows={"n": [d for d in cell.devices if d.is_n],
                      "p": [d for d in cell.devices if not d.is_n]},
                at={(("n" if d.is_n else "p"), pl.col[d.name]): d for d in cell.devices},
                col_l=column_l(cell, pl.col, tp))     # each column's longest gate (refuses a
                                                      # length the template cannot draw)
    _draw_wells_and_implants(fr)
    _draw_channels(fr)
    _draw_source_drain_diffusion(fr)
    _draw_diffusion_contacts(fr)
    _draw_poly_gates_and_pads(fr)
    _draw_li1_routing(fr)
    _draw_met1_and_mcon(fr)
    _draw_rails(fr)
    _draw_pin_labels(fr)
    return fr.dr


def _draw_wells_and_implants(fr: _Frame) -> None:
    """The N well, the implants as mask hints across the whole width, the P well."""
    tp, dr, W, H = fr.tp, fr.dr, fr.pl.width, fr.tp.height
    dr.add("nwell", -tp.nwell_overhang, tp.nwell_bottom, W + tp.nwell_overhang, H + tp.nwell_overhang)
    # implants across the whole width, as the kit's rows have them, so that a neighbour's
    # implant meets ours at the cell edge (nsdm.1, psdm.1); Magic adds them as mask hints
    dr.hints["NSDM"] = (0, -tp.implant_past_edge, W, tp.nsdm_top)
    dr.hints["PSDM"] = (0, tp.psdm_bottom, W, H + tp.implant_past_edge)
    dr.add("pwell", 0, -tp.li_rail_w // 2, W, tp.n_top_max)


def _draw_channels(fr: _Frame) -> None:
    """Each device's channel rectangle, each gate at its own length."""
    cell, tp, pl, dr, r = fr.cell, fr.tp, fr.pl, fr.dr, fr.tp.rules
    check_gate_widths(cell, r)
    for d in cell.devices:
        row = "n" if d.is_n else "p"
        gx = pl.x[pl.col[d.name]]
        y1, y2 = fr.yspan(row, d.w)
        half_l = d.l // 2                   # each gate at its own length
        if row == "n":
            if d.type not in NMOS_LAYER:
                raise LayoutError(f"{cell.name}: no layer for {d.type}")
            if y2 > tp.n_top_max:
                raise LayoutError(f"{cell.name}: {d.name} w={d.w} nm is wider than the N row allows "
                                  f"({tp.n_top_max - tp.n_base} nm)")
            dr.add(NMOS_LAYER[d.type], gx - half_l, y1, gx + half_l, y2)
        else:
            if d.type not in PMOS_LAYER:
                raise LayoutError(f"{cell.name}: no layer for {d.type}")
            if y1 < tp.p_bottom_min:
                raise LayoutError(f"{cell.name}: {d.name} w={d.w} nm is wider than the P row allows "
                                  f"({tp.p_top - tp.p_bottom_min} nm)")
            dr.add(PMOS_LAYER[d.type], gx - half_l, y1, gx + half_l, y2)


def _draw_source_drain_diffusion(fr: _Frame) -> None:
    """Source/drain diffusion: shared between abutting devices or a run end past the gate."""
    # shared between abutting devices (with a width step where their widths differ: the wider
    # part reaches poly.7 past the wider gate), or a run end of end_ext past the gate (end_ext
    # of the column's longest gate)
    tp, pl, dr, r, X, at, col_l = fr.tp, fr.pl, fr.dr, fr.tp.rules, fr.pl.x, fr.at, fr.col_l
    diff_layer = {"n": "ndiff", "p": "pdiff"}
    for row, devs in fr.rows.items():
        for d in devs:
            i = pl.col[d.name]
            half_l = d.l // 2
            e = at.get((row, i + 1))
            y1, y2 = fr.yspan(row, d.w)
            shared_r = e is not None and pl.right_net(d) == pl.left_net(e)
            left = at.get((row, i - 1))
            shared_l = left is not None and pl.right_net(left) == pl.left_net(d)
            if not shared_l:
                dr.add(diff_layer[row], X[i] - tp.end_ext_at(col_l[i]), y1, X[i] - half_l, y2)
            if not shared_r:
                dr.add(diff_layer[row], X[i] + half_l, y1, X[i] + tp.end_ext_at(col_l[i]), y2)
                continue
            x1, x2 = X[i] + half_l, X[i + 1] - e.l // 2
            ya1, ya2 = fr.yspan(row, min(d.w, e.w))
            dr.add(diff_layer[row], x1, ya1, x2, ya2)
            if d.w != e.w:
                wide = d if d.w > e.w else e
                yw1, yw2 = fr.yspan(row, wide.w)
                if wide is d:
                    dr.add(diff_layer[row], x1, yw1, x1 + r.diff_past_gate, yw2)
                else:
                    dr.add(diff_layer[row], x2 - r.diff_past_gate, yw1, x2, yw2)


def _draw_diffusion_contacts(fr: _Frame) -> None:
    """Diffusion contacts, their li1 pads, and the li1 joining each to its rail or track node."""
    cell, tp, pl, dr, r, lic, li_w = fr.cell, fr.tp, fr.pl, fr.dr, fr.tp.rules, fr.lic, fr.li_w
    H = tp.height
    cy = contact_y(tp)
    for (row, k), net in sorted(pl.contacts.items()):
        cx = pl.node_x[k]
        y = cy[row]
        dr.add("ndiffc" if row == "n" else "pdiffc", cx - lic, y - lic, cx + lic, y + lic)
        pad = lic + r.li_enclose_licon_one_dir
        dr.add("locali", cx - li_w, y - pad, cx + li_w, y + pad)
        if net == cell.ground:
            dr.add("locali", cx - li_w, 0, cx + li_w, y)
        elif net == cell.supply:
            dr.add("locali", cx - li_w, y, cx + li_w, H)
        elif row == "n":      # join the pad to the contact track node
            dr.add("locali", cx - li_w, y, cx + li_w, tp.track_y(tp.n_track) + li_w)
        else:
            dr.add("locali", cx - li_w, tp.track_y(tp.p_track) - li_w, cx + li_w, y)


def _draw_poly_gates_and_pads(fr: _Frame) -> None:
    """Each column's poly line, its poly contact pad, the polycont and its li1."""
    # A column's line: each device's gate with poly.8 of poly at its own length below and above
    # it, joined (and led to the pad) by poly as long as the column's shortest gate; runs of
    # equal width are one rectangle
    tp, pl, dr, r, X, at, lic, li_w = fr.tp, fr.pl, fr.dr, fr.tp.rules, fr.pl.x, fr.at, fr.lic, fr.li_w
    pw, ph = tp.poly_pad_w // 2, tp.poly_pad_h // 2
    for i, k in sorted(pl.gate_track.items()):
        gx, ty, s = X[i], tp.track_y(k), pl.pad_dx[i]
        nd, pd = at.get(("n", i)), at.get(("p", i))
        pad = (gx + s - pw, ty - ph, gx + s + pw, ty + ph)
        dr.add("poly", *pad)
        for (y1, y2, ln) in _poly_line(fr, nd, pd, pad):
            dr.add("poly", gx - ln // 2, y1, gx + ln // 2, y2)
        dr.add("polycont", gx + s - lic, ty - lic, gx + s + lic, ty + lic)
        dr.add("locali", gx + s - lic - r.li_enclose_licon_one_dir, ty - li_w,
               gx + s + lic + r.li_enclose_licon_one_dir, ty + li_w)


def _poly_line(fr: _Frame, nd, pd, pad: Rect) -> list[list[int]]:
    """One column's poly line outside its gates as [y1, y2, length] runs, bottom to top."""
    tp, r = fr.tp, fr.tp.rules
    here = [d for d in (nd, pd) if d]
    join_l = min(d.l for d in here)
    bottom = tp.n_base - r.poly_endcap if nd else pad[1]
    top = tp.p_top + r.poly_endcap if pd else pad[3]
    cuts, caps = [], []
    for d, row in ((nd, "n"), (pd, "p")):
        if d:
            c1, c2 = fr.yspan(row, d.w)
            cuts.append((c1, c2))
            caps += [(c1 - r.poly_endcap, c1, d.l), (c2, c2 + r.poly_endcap, d.l)]
    pieces = []                         # (y1, y2, length) from bottom to top, gates left out
    y = bottom
    for (c1, c2) in sorted(cuts):
        if c1 > y:
            pieces.append((y, c1))
        y = c2
    if top > y:
        pieces.append((y, top))
    segs = []
    for (y1, y2) in pieces:
        cuts_y = sorted({y1, y2} | {v for c in caps for v in c[:2] if y1 < v < y2})
        for a, b in zip(cuts_y, cuts_y[1:]):
            ls = [c[2] for c in caps if c[0] <= a and b <= c[1]]
            segs.append([a, b, max(ls) if ls else join_l])
    merged: list[list[int]] = []
    for seg in segs:
        if merged and merged[-1][1] == seg[0] and merged[-1][2] == seg[2]:
            merged[-1][1] = seg[1]
        else:
            merged.append(list(seg))
    return merged


def _draw_li1_routing(fr: _Frame) -> None:
    """li1 routing: a square at each node the route owns and a rectangle along each li1 edge."""
    tp, pl, dr, r, li_w = fr.tp, fr.pl, fr.dr, fr.tp.rules, fr.li_w
    contact_nodes = {(k, tp.n_track if row == "n" else tp.p_track) for (row, k) in pl.contacts}
    li_ends = {n for e in pl.edges for n in e}
    li_area_half = -(-r.li_area // r.li_width) // 2           # li.6 with li1 of li.1 width
    li_area_half = -(-li_area_half // tp.grid) * tp.grid
    for u in sorted(pl.own):
        if u in pl.vias and u not in li_ends and u not in contact_nodes:
            # an access mcon's li1 alone: long enough in x for li.6
            dr.add("locali", *fr.node_rect(u, max(li_w, li_area_half), li_w))
        else:
            dr.add("locali", *fr.node_rect(u, li_w, li_w))
    for (a, b) in sorted(pl.edges):
        ra, rb = fr.node_rect(a, li_w, li_w), fr.node_rect(b, li_w, li_w)
        dr.add("locali", min(ra[0], rb[0]), min(ra[1], rb[1]), max(ra[2], rb[2]), max(ra[3], rb[3]))


def _draw_met1_and_mcon(fr: _Frame) -> None:
    """met1 wires along the met1 edges, and at each mcon its met1 pad and the mcon."""
    tp, pl, dr, r, lic = fr.tp, fr.pl, fr.dr, fr.tp.rules, fr.lic
    m1_hw, m1_hh = tp.m1_via_pad        # via pads wide in x, short in y
    m1_half = r.li_width // 2          # met1 wires as wide as li1 ones: the same track pitch holds
    for (a, b) in sorted(pl.m1_edges):
        ra, rb = fr.node_rect(a, m1_half, m1_half), fr.node_rect(b, m1_half, m1_half)
        dr.add("metal1", min(ra[0], rb[0]), min(ra[1], rb[1]), max(ra[2], rb[2]), max(ra[3], rb[3]))
    m1_ends = {n for e in pl.m1_edges for n in e}
    lone_half = -(-(math.isqrt(r.met1_area - 1) + 1) // 10) * 5         # a square pad of met1.6 area
    access = set(pl.pin_vias.values())
    for u in sorted(pl.vias):
        if u in access:             # a pin's access: room for the block router's via1 landing
            half = max(tp.pin_access_pad // 2, lone_half)
            dr.add("metal1", *fr.node_rect(u, half, half))
        elif u in m1_ends:
            dr.add("metal1", *fr.node_rect(u, m1_hw, m1_hh))
        else:                       # an mcon alone on met1: met1.6 sets its size
            dr.add("metal1", *fr.node_rect(u, max(m1_hw, lone_half), max(m1_hh, lone_half)))
        dr.add("viali", *fr.node_rect(u, lic, lic))


def _draw_rails(fr: _Frame) -> None:
    """Rails: li1 and met1 along both edges, mcon on the li1 x tracks."""
    tp, dr, lic, W, H = fr.tp, fr.dr, fr.lic, fr.pl.width, fr.tp.height
    lr = tp.li_rail_w // 2
    mr = tp.rail_w // 2
    dr.add("locali", 0, -lr, W, lr)
    dr.add("locali", 0, H - lr, W, H + lr)
    dr.add("metal1", 0, -mr, W, mr)
    dr.add("metal1", 0, H - mr, W, H + mr)
    for k in range(W // tp.site):
        x = tp.x_track(k)
        dr.add("viali", x - lic, -lic, x + lic, lic)
        dr.add("viali", x - lic, H - lic, x + lic, H + lic)


def _draw_pin_labels(fr: _Frame) -> None:
    """Port labels: signal pins on a poly pad of their net at an li1 x track, then the rest."""
    # the rest: the supply, ground and well ports
    cell, tp, pl, dr, lic, li_w, H = fr.cell, fr.tp, fr.pl, fr.dr, fr.lic, fr.li_w, fr.tp.height
    port_no = {p: i + 1 for i, p in enumerate(cell.ports)}
    for p in cell.inputs + cell.outputs:
        if p not in pl.pins:
            raise LayoutError(f"{cell.name}: the generator placed no pin {p}")
        i, t = pl.pins[p]
        px, ty = tp.x_track(t), tp.track_y(pl.gate_track[i])
        cls = PORT_CLASS["input" if p in cell.inputs else "output"]
        dr.label("locali", (px - li_w, ty - li_w, px + li_w, ty + li_w), p, port_no[p], cls)
    x = tp.site // 2
    dr.label("metal1", (x - lic, H - lic, x + lic, H + lic), cell.supply, port_no[cell.supply],
             PORT_CLASS["power"])
    dr.label("metal1", (x - lic, -lic, x + lic, lic), cell.ground, port_no[cell.ground],
             PORT_CLASS["ground"])
    dr.label("nwell", (x - lic, H - lic, x + lic, H + lic), cell.nwell, port_no[cell.nwell],
             PORT_CLASS["power"])
    dr.label("pwell", (x - lic, -lic, x + lic, lic), cell.pwell, port_no[cell.pwell],
             PORT_CLASS["ground"])


def write_mag(dr: Drawing, path: Path) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(dr.mag_text())
    return path
