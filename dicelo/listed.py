"""The listed misses as data: each is the one result of a gate that stands for a row of the
unmet list (dicelo/unmet.py), stated so that a result can be compared with it.

A gate that misses today may stay red without failing CI only while its result is exactly the
listed miss: the rules the gate reports, their counts and their places.  Any other result is a
new fault: another rule, another count, an item elsewhere (and a pass means the row and the
entry must go).  dicelo.signoff.klayout_drc.listed_miss_problems compares a kit-deck result
with an entry; the stress block's sign-off (dicelo.block.stress) and the tests
(tests/_listed.py) use it.
"""
from __future__ import annotations

# Issue 27 (the unmet row that begins with KIT_HVTP_DIAGONAL["row"]): every kit cell draws hvtp
# (78/44) over its whole width from 1.25 um to its top edge, ours draw none, so where the kit
# cells of two rows sharing VPWR meet beside ours their hvtp touch at one point, corner to
# corner.  The kit's deck reports there hvtp.1 and hvtp.2, two items of each, every item's box
# holding that point.  The entry: the layer whose shapes meet, the rules and their count at each
# such point, and the kit library whose cells draw the shapes.
KIT_HVTP_DIAGONAL = {
    "row": "every cell in 2.72 um rows abutting sky130_fd_sc_hd",
    "layer": "78/44",
    "per_point": {"hvtp.1": 2, "hvtp.2": 2},
    "kit_library": "sky130_fd_sc_hd",
}

# (design, gate) -> the listed miss its result must equal to stay a listed miss.
LISTED = {
    ("dicelo_stress", "klayout_drc"): KIT_HVTP_DIAGONAL,
}


def listed_miss(design: str, gate: str) -> dict | None:
    return LISTED.get((design, gate))
