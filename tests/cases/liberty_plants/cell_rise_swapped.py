# DELIBERATE TEST BUG, applied by tests/test_charlib.py to a COPY of the parsed committed
# Liberty cell, never to lib/*.lib: only the cell_rise tables exchanged between the arcs
# from inputs a and b; every other table stays where it was.
from __future__ import annotations


def apply(cell: dict, a: str = "A", b: str = "B", out: str = "Y", table: str = "cell_rise") -> dict:
    t = cell["pins"][out]["timing"]
    t[a]["tables"][table], t[b]["tables"][table] = t[b]["tables"][table], t[a]["tables"][table]
    return cell
