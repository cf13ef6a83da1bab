# DELIBERATE TEST BUG, applied by tests/char/test_charlib.py to a COPY of the parsed committed
# Liberty cell, never to lib/*.lib: the tables of one arc that fires from several states
# replaced by tables the test gives (the least over the firing states, entry by entry, or one
# state's entries), as a characterisation that walked to one firing state would write them.
from __future__ import annotations

from _tables import group


def apply(cell: dict, pin: str, values: dict[str, list[list[float]]], out: str = "Y") -> dict:
    """values: table name (cell_fall, fall_transition, fall_power, ...) -> [slew][load] in
    Liberty units; each replaces that table's values of the arc pin->out."""
    for table, vals in values.items():
        group(cell, pin, table, out)[table]["values"] = [list(r) for r in vals]
    return cell
