# DELIBERATE TEST BUG, applied by tests/test_damage.py to a COPY of the generated .mag, never
# to the cell or to the build's own layout.  It deletes one diffusion contact (ndiffc or
# pdiffc) of an inner node, by default of `nb` in the N row.
"""The generator draws one contact per contacted node of a diffusion run (a node shared by two
devices has one), so the deleted one, the furthest right of the net's contacts in that row, was
the only contact of that diffusion region: the region is then joined to the rest of the node by
nothing (its li1 pad stays, over no contact), the device terminal there becomes a net of its own
in the extraction, and LVS must fail."""
from __future__ import annotations


def apply(doc, pl, h, net: str = "nb", row: str = "n") -> dict:
    layer = "ndiffc" if row == "n" else "pdiffc"
    mine = [s for s in h.net_terminal_shapes(doc, pl, net) if s.layer == layer]
    assert mine, f"net {net} has no {layer}"
    s = max(mine, key=lambda t: t.rect[0])       # the contact furthest right
    doc.delete(s.idx)
    return {"shape": s, "net": net, "contacts_before": len(mine)}
