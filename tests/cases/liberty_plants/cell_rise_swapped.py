# DELIBERATE TEST BUG, applied by tests/test_charlib.py to a COPY of the parsed committed
# Liberty cell, never to lib/*.lib: only the cell_rise tables (or the one table named by
# `table`, a timing or an internal_power table) exchanged between the arcs from inputs a and
# b; every other table stays where it was.
from __future__ import annotations

POWER = ("rise_power", "fall_power")


def apply(cell: dict, a: str = "A", b: str = "B", out: str = "Y", table: str = "cell_rise") -> dict:
    if table in POWER:
        t = cell["pins"][out]["internal_power"]
        t[a][table], t[b][table] = t[b][table], t[a][table]
    else:
        t = cell["pins"][out]["timing"]
        t[a]["tables"][table], t[b]["tables"][table] = t[b]["tables"][table], t[a]["tables"][table]
    return cell
