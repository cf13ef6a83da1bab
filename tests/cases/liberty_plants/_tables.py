# Helper for the deliberate test bugs in this folder (not itself a test bug): where a table
# of a parsed Liberty cell (dicelo.liberty.parse_liberty) lives.  Timing tables are under
# pins[out]["timing"][related_pin]["tables"], internal_power tables under
# pins[out]["internal_power"][related_pin].
from __future__ import annotations

POWER = ("rise_power", "fall_power")


def group(cell: dict, pin: str, table: str, out: str = "Y") -> dict:
    """The dict holding `table` of the arc pin->out."""
    p = cell["pins"][out]
    if table in POWER:
        return p["internal_power"][pin]
    return p["timing"][pin]["tables"]
