# DELIBERATE TEST BUG, applied by tests/test_damage.py and tests/test_magic_drc.py to a COPY of the
# generated .mag, never to the cell or to the build's own layout.  It inserts one blank line in
# the middle of the file, between two rect lines of one paint section.
"""Magic 8.3 stops reading a .mag at a line it does not expect: it prints `Expected "use" line
but saw:` and goes on with what it read.  Every step that loads the copy must fail."""
from __future__ import annotations


def middle_rect_line(lines: list[str]) -> int:
    """Index of a rect line in the middle of the file that is followed by another rect line of
    the same section (so that the inserted line sits between two rects)."""
    rects = [i for i, ln in enumerate(lines)
             if ln.startswith("rect ") and i + 1 < len(lines) and lines[i + 1].startswith("rect ")]
    assert rects, "no two consecutive rect lines"
    return rects[len(rects) // 2]


def apply(text: str) -> str:
    lines = text.splitlines()
    i = middle_rect_line(lines)
    return "\n".join(lines[:i + 1] + [""] + lines[i + 1:]) + "\n"
