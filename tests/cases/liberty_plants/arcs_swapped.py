# DELIBERATE TEST BUG, applied by tests/test_charlib.py to a COPY of the parsed committed
# Liberty cell, never to lib/*.lib: the arcs from inputs a and b exchanged, every table of
# each (the timing group and the internal_power group of the output).
from __future__ import annotations


def apply(cell: dict, a: str = "A", b: str = "B", out: str = "Y") -> dict:
    p = cell["pins"][out]
    for key in ("timing", "internal_power"):
        g = p.get(key)
        if g and a in g and b in g:
            g[a], g[b] = g[b], g[a]
    return cell
