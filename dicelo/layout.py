"""Row template, in-cell li1 router and the Magic .mag writer.

Template (all values from spec/dicelo.toml [template] and rules/sky130A.toml):
- contact columns c = 1..S+1 at x = site * c; gate slot g between columns g and g+1 at
  x = site * g + site / 2, so gate poly pads and pins sit on the kit's li1 x tracks;
- li1 routing tracks at the kit's li1 y tracks; track k at y = y0 + pitch * k;
- N diffusion contacts on the lowest track clear of the VGND rail, P contacts on the highest
  track clear of the VPWR rail, poly contacts on the tracks between that keep the poly-contact
  to diffusion spacings (licon.14, licon.9);
- N diffusion starts, and P diffusion ends, half a poly spacing plus a poly end cap from the
  row edge, so that rows flipped about a rail keep poly.2.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from .rules import Rules
from .spec import Cell, Device


class LayoutError(RuntimeError):
    pass


# ----------------------------------------------------------------------------------------
# template
# ----------------------------------------------------------------------------------------
@dataclass
class Template:
    rules: Rules
    height: int
    site: int
    rail_w: int
    li_rail_w: int
    track_y0: int
    track_pitch: int
    nwell_bottom: int
    nwell_overhang: int
    nsdm_top: int
    psdm_bottom: int
    implant_past_edge: int
    pin_access_pad: int
    gate_l: int = 150

    # -- vertical plan -------------------------------------------------------------------
    @property
    def n_base(self) -> int:        # bottom of every N device
        r = self.rules
        return r.poly_spacing // 2 + r.poly_endcap

    @property
    def p_top(self) -> int:         # top of every P device
        r = self.rules
        return self.height - r.poly_spacing // 2 - r.poly_endcap

    def track_y(self, k: int) -> int:
        return self.track_y0 + self.track_pitch * k

    @property
    def n_track(self) -> int:
        """Lowest track whose diffusion contact li1 pad (enclosure li.5 up and down) clears
        the VGND li1 rail by li.3."""
        r = self.rules
        for k in range(0, 20):
            y = self.track_y(k)
            pad_lo = y - r.licon_size // 2 - r.li_enclose_licon_one_dir
            if pad_lo >= self.li_rail_w // 2 + r.li_spacing and \
                    y - r.licon_size // 2 >= self.n_base + r.diff_enclose_licon:
                return k
        raise LayoutError("no N contact track")

    @property
    def p_track(self) -> int:
        r = self.rules
        for k in range(20, 0, -1):
            y = self.track_y(k)
            pad_hi = y + r.licon_size // 2 + r.li_enclose_licon_one_dir
            if pad_hi <= self.height - self.li_rail_w // 2 - r.li_spacing and \
                    y + r.licon_size // 2 <= self.p_top - r.diff_enclose_licon:
                return k
        raise LayoutError("no P contact track")

    @property
    def tracks(self) -> list[int]:
        return list(range(self.n_track, self.p_track + 1))

    @property
    def gate_tracks(self) -> list[int]:
        """Two tracks between the rows for poly contacts: the lowest and highest that leave
        room for diffusion contacts' li1 pads (one track each side)."""
        lo, hi = self.n_track + 2, self.p_track - 2
        if hi - lo != 1:
            raise LayoutError(f"template gives gate tracks {lo}..{hi}; expected two adjacent")
        return [lo, hi]

    @property
    def n_top_max(self) -> int:     # N diffusion top allowed by licon.14 to the low gate track
        r = self.rules
        return self.track_y(self.gate_tracks[0]) - r.licon_size // 2 - r.poly_licon_diff_spacing

    @property
    def p_bottom_min(self) -> int:  # P diffusion bottom allowed by licon.9 to the high gate track
        r = self.rules
        return self.track_y(self.gate_tracks[1]) + r.licon_size // 2 + r.poly_licon_pdiff_spacing

    # -- horizontal plan -----------------------------------------------------------------
    def col_x(self, c: int) -> int:
        return self.site * c

    def gate_x(self, g: int) -> int:
        return self.site * g + self.site // 2

    @property
    def poly_pad_w(self) -> int:
        r = self.rules
        return r.licon_size + 2 * r.poly_enclose_licon

    @property
    def poly_pad_h(self) -> int:
        r = self.rules
        return r.licon_size + 2 * r.poly_enclose_licon_one_dir

    @property
    def pad_offset_max(self) -> int:
        """How far a poly pad may sit off its gate and keep poly.2 to the next gate line."""
        r = self.rules
        return self.site - self.gate_l // 2 - self.poly_pad_w // 2 - r.poly_spacing

    @property
    def pad_step(self) -> int:
        """Offset step between the pads of neighbouring gates (their pads sit 10 nm apart in y,
        so poly.2 applies along x)."""
        r = self.rules
        return max(0, self.poly_pad_w + r.poly_spacing - self.site)

    @property
    def max_contacted_run(self) -> int:
        if self.pad_step == 0:
            return 10 ** 6
        return 2 * self.pad_offset_max // self.pad_step + 1

    def diff_end_ext(self) -> int:
        """Diffusion past an end contact's centre: half a contact plus licon.5c."""
        r = self.rules
        return r.licon_size // 2 + r.diff_enclose_licon_one_dir

    def width_for(self, slots: int) -> int:
        """Cell width: the last contact column plus its diffusion end and half the diffusion
        spacing to a neighbour, rounded up to whole sites."""
        r = self.rules
        need = self.col_x(slots + 1) + self.diff_end_ext() + (r.diff_spacing + 1) // 2
        sites = -(-need // self.site)
        return sites * self.site


def template_from_spec(spec: dict, rules: Rules) -> Template:
    t = spec["template"]
    return Template(rules=rules, height=t["row_height_nm"], site=t["site_nm"],
                    rail_w=t["rail_width_nm"], li_rail_w=t["li1_rail_width_nm"],
                    track_y0=t["li1_track_y0_nm"], track_pitch=t["li1_track_y_pitch_nm"],
                    nwell_bottom=t["nwell_bottom_nm"], nwell_overhang=t["nwell_overhang_nm"],
                    nsdm_top=t["nsdm_top_nm"], psdm_bottom=t["psdm_bottom_nm"],
                    implant_past_edge=t["implant_past_edge_nm"],
                    pin_access_pad=t["pin_access_pad_nm"])


# ----------------------------------------------------------------------------------------
# terminals of the placed cell
# ----------------------------------------------------------------------------------------
@dataclass
class Terminals:
    ncols: int                                          # contact columns 1..ncols
    contacts: dict[tuple[str, int], str] = field(default_factory=dict)   # (row, col) -> net
    shared: dict[tuple[str, int], str] = field(default_factory=dict)     # uncontacted columns
    gates: dict[int, str] = field(default_factory=dict)                  # slot -> gate net
    col_w: dict[tuple[str, int], int] = field(default_factory=dict)      # diffusion height


def terminals(cell: Cell, pl) -> Terminals:
    t = Terminals(ncols=pl.slots + 1)
    rows = {"n": [d for d in cell.devices if d.is_n], "p": [d for d in cell.devices if not d.is_n]}
    col_net: dict[tuple[str, int], str] = {}
    for row, devs in rows.items():
        for d in devs:
            g = pl.slot[d.name]
            for c, net in ((g, pl.left_net(d)), (g + 1, pl.right_net(d))):
                prev = col_net.get((row, c))
                if prev is not None and prev != net:
                    raise LayoutError(f"{cell.name}: column {c} of row {row} has nets {prev} and {net}")
                col_net[(row, c)] = net
                t.col_w[(row, c)] = max(t.col_w.get((row, c), 0), d.w)
            if g in t.gates and t.gates[g] != d.g:
                raise LayoutError(f"{cell.name}: slot {g} has gates {t.gates[g]} and {d.g}")
            t.gates[g] = d.g
    rails = (cell.supply, cell.ground)
    gate_nets = set(t.gates.values())
    for key, net in col_net.items():
        uses = [k for k, n in col_net.items() if n == net]
        if net not in rails and net not in gate_nets and len(uses) == 1:
            t.shared[key] = net          # a series node inside one diffusion: no contact
        else:
            t.contacts[key] = net
    return t


# ----------------------------------------------------------------------------------------
# router: a grid of columns x tracks on li1, with vertical met1 straps between the inner
# tracks (mcon at both ends) where li1 cannot cross the band of poly pads; solved by z3
# ----------------------------------------------------------------------------------------
@dataclass
class Routing:
    gate_track: dict[int, int]                                  # slot -> track
    own: dict[tuple[int, int], str]                             # li1 node (col, track) -> net
    edges: dict[tuple[tuple[int, int], tuple[int, int]], str]   # li1 node pair -> net
    m1_edges: dict[tuple[tuple[int, int], tuple[int, int]], str]  # met1 node pair -> net
    vias: dict[tuple[int, int], str]                            # mcon at node -> net
    length: int
    pins: dict[str, tuple] = field(default_factory=dict)        # pin net -> li1 edge it sits on
    pin_vias: dict[str, tuple] = field(default_factory=dict)    # pin net -> node of its access mcon


def pad_offsets(tp: Template, slots: list[int]) -> dict[int, int]:
    """Poly pad offset of each contacted gate slot: along a run of consecutive slots the pads
    step by pad_step so that neighbouring pads keep poly.2."""
    out: dict[int, int] = {}
    run: list[int] = []
    for g in sorted(slots) + [None]:
        if run and (g is None or g != run[-1] + 1):
            m = len(run)
            if m > tp.max_contacted_run:
                raise LayoutError(f"{m} consecutive contacted gates; the template allows "
                                  f"{tp.max_contacted_run}")
            for i, gg in enumerate(run):
                off2 = tp.pad_step * (2 * i - (m - 1))        # twice the offset
                out[gg] = off2 // 2
            run = []
        if g is not None:
            run.append(g)
    return out
