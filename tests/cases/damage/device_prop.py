# DELIBERATE TEST BUG, applied by tests/test_damage.py to a COPY of the schematic
# cells/c2s/dicelo_hd__c2s_1.spice, never to the schematic itself.  It sets one device's w= or
# l= to a value the test chooses (just inside or just past netgen's W/L tolerance).
"""Only the one device line changes; the test reads the tolerance from spec/dicelo.toml
[tolerances] netgen_wl_rel."""
from __future__ import annotations

import re


def apply(text: str, device: str, prop: str, value_um: str) -> str:
    pat = re.compile(rf"^(X?{re.escape(device)}\s.*?\s{prop}=)([\d.eE+-]+)", re.M)
    hits = pat.findall(text)
    assert len(hits) == 1, f"{device} {prop}= found {len(hits)} times"
    return pat.sub(lambda m: m.group(1) + value_um, text)
