# DELIBERATE TEST BUG, applied by tests/test_damage.py to a COPY of the generated .mag, never
# to the cell or to the build's own layout.  It deletes one met1 (or else li1) shape on the
# route of the inner node Yb, chosen so that Yb's terminals fall into two parts.
"""Yb joins the drains of the majority stage's devices in both rows to the output inverter's
gate.  The shape removed is the first met1 shape (then the first li1 shape), in file order,
whose removal leaves Yb's terminal contacts in more than one li1/met1 component of the drawing
(plane connectivity by touching rectangles, tests/_layout_fixtures.py).  LVS must fail."""
from __future__ import annotations


def apply(doc, pl, h, net: str = "Yb") -> dict:
    terms = h.net_terminal_shapes(doc, pl, net)
    shapes = h.conductor_shapes(doc)
    comp = h.components(shapes)
    assert len({comp[t.idx] for t in terms}) == 1, f"{net} is not joined before the cut"
    mine = [s for s in shapes if comp[s.idx] == comp[terms[0].idx]]
    for layer in ("metal1", "locali"):
        for s in [m for m in mine if m.layer == layer]:
            rest = [m for m in mine if m.idx != s.idx]
            c2 = h.components(rest)
            if len({c2[t.idx] for t in terms}) > 1:
                doc.delete(s.idx)
                return {"shape": s, "net": net}
    raise AssertionError(f"no single met1 or li1 shape splits {net}")
