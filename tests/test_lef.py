"""The LEF check (dicelo.lefcheck.check_lef): the committed LEF equals the one Magic writes from
the generated layout, has every port as a PIN, the row height, a whole number of sites, and
each signal pin on li1 over a li1 track crossing.

The regenerated LEF is written once per session from a copy of the generated cell.  Damaged
copies (tests/cases/damage/lef_*.py) are checked against themselves where a test is about one
structural check alone (then the text comparison has nothing to report), and against the
regenerated LEF where it is about the comparison.
"""
from __future__ import annotations

import shutil

import pytest

import _layout_fixtures as lf
from _layout_fixtures import CELL, SPEC, UNIT
from _layout_fixtures import products, regenerated_lef  # noqa: F401  (session fixtures)
from dicelo.lefcheck import LefFail, check_lef, parse_lef
from dicelo.tools import ToolError

T = SPEC["template"]
COMMITTED = CELL.folder / f"{CELL.name}.lef"
shift = lf.load_damage("lef_pin_shift").apply
size = lf.load_damage("lef_size").apply
drop = lf.load_damage("lef_drop_pin").apply


def write(tmp_path, name, text):
    p = tmp_path / name
    p.write_text(text)
    return p


def alone(tmp_path, text, name="copy.lef"):
    """Check a LEF text against itself: only the structural checks can fail."""
    p = write(tmp_path, name, text)
    return check_lef(p, p, CELL)


def on_crossing(rects, dx: int = 0, dy: int = 0, width: int | None = None) -> bool:
    """Some li1 rect, shifted by dx, dy nm, covers a li1 track crossing (x = x0 + k px,
    y = y0 + k py inside the cell), edges included (written here from the spec, not taken
    from dicelo.lefcheck)."""
    x0, px = T["li1_track_x0_nm"], T["li1_track_x_pitch_nm"]
    y0, py = T["li1_track_y0_nm"], T["li1_track_y_pitch_nm"]
    width = width or 10 ** 6
    for (x1, y1, x2, y2) in rects:
        x1, x2, y1, y2 = x1 + dx, x2 + dx, y1 + dy, y2 + dy
        xs = [x for x in range(x0, width, px) if x1 <= x <= x2]
        ys = [y for y in range(y0, T["row_height_nm"], py) if y1 <= y <= y2]
        if xs and ys:
            return True
    return False


# ------------------------------------------------------------------ the committed LEF
def test_committed_lef_equals_the_regenerated_one(regenerated_lef):
    assert COMMITTED.is_file(), f"no committed LEF {COMMITTED}"
    lef = check_lef(COMMITTED, regenerated_lef, CELL)
    assert lef["height_nm"] == T["row_height_nm"]
    assert lef["width_nm"] % T["site_nm"] == 0
    assert set(lef["pins"]) == set(CELL.ports)
    assert SPEC["tolerances"]["lef_coord_nm"] == 0      # the text comparison is exact


def test_regenerated_lef_matches_the_layout(regenerated_lef, products):
    lef = parse_lef(regenerated_lef.read_text(), CELL.name)
    assert lef["width_nm"] == products["summary"]["width_nm"]
    for p in CELL.inputs + CELL.outputs:
        assert on_crossing(lef["pins"][p]["li1"], width=lef["width_nm"]), p
    assert "met1" in lef["pins"][CELL.supply] and "met1" in lef["pins"][CELL.ground]


@pytest.mark.parametrize("dnm", [UNIT, -UNIT])
def test_one_coordinate_one_grid_step_off_fails_the_comparison(regenerated_lef, tmp_path, dnm):
    text = regenerated_lef.read_text()
    bad = write(tmp_path, "committed.lef", shift(text, dnm, 0, "B"))
    with pytest.raises(LefFail, match="differs from the regenerated one"):
        check_lef(bad, regenerated_lef, CELL)


def test_missing_or_empty_files_fail(regenerated_lef, tmp_path):
    with pytest.raises(ToolError, match="committed LEF"):
        check_lef(tmp_path / "none.lef", regenerated_lef, CELL)
    empty = write(tmp_path, "empty.lef", "")
    with pytest.raises(ToolError, match="regenerated LEF"):
        check_lef(regenerated_lef, empty, CELL)


def test_lef_without_the_macro_or_its_size_fails(regenerated_lef, tmp_path):
    text = regenerated_lef.read_text()
    with pytest.raises(LefFail, match=f"no MACRO {CELL.name}"):
        alone(tmp_path, text.replace(CELL.name, "other_cell"))
    with pytest.raises(LefFail, match="has no SIZE"):
        alone(tmp_path, "\n".join(ln for ln in text.splitlines() if "SIZE" not in ln))


# ------------------------------------------------------------------ size: each limit, each side
@pytest.mark.parametrize("dh, ok", [(0, True), (UNIT, False), (-UNIT, False)])
def test_height_is_the_row_height(regenerated_lef, tmp_path, dh, ok):
    text = regenerated_lef.read_text()
    w = parse_lef(text, CELL.name)["width_nm"]
    damaged = size(text, w, T["row_height_nm"] + dh)
    if ok:
        alone(tmp_path, damaged)
    else:
        with pytest.raises(LefFail, match="is not the row height"):
            alone(tmp_path, damaged)


@pytest.mark.parametrize("dw, ok", [(0, True), (T["site_nm"], True), (UNIT, False), (-UNIT, False)])
def test_width_is_whole_sites(regenerated_lef, tmp_path, dw, ok):
    text = regenerated_lef.read_text()
    w = parse_lef(text, CELL.name)["width_nm"]
    damaged = size(text, w + dw, T["row_height_nm"])
    if ok:
        alone(tmp_path, damaged)
    else:
        with pytest.raises(LefFail, match="whole number of"):
            alone(tmp_path, damaged)


# ------------------------------------------------------------------ pins
@pytest.mark.parametrize("pin", CELL.ports)
def test_one_missing_pin_is_named_and_the_others_are_not(regenerated_lef, tmp_path, pin):
    with pytest.raises(LefFail) as e:
        alone(tmp_path, drop(regenerated_lef.read_text(), pin))
    msg = str(e.value)
    assert f"no PIN {pin}" in msg
    assert [p for p in CELL.ports if p != pin and f"no PIN {p}'" in msg] == []


def _off_track_step(rects, width, sign: int) -> int:
    """The smallest shift (multiple of 5 nm, direction sign) in y that leaves no rect on a
    track crossing."""
    d = 0
    while on_crossing(rects, 0, d, width):
        d += sign * UNIT
        assert abs(d) <= T["row_height_nm"]
    return d


@pytest.mark.parametrize("pin", ["A", "B", "Y"])
@pytest.mark.parametrize("sign", [1, -1])
def test_signal_pin_just_on_and_just_off_a_track_crossing(regenerated_lef, tmp_path, pin, sign):
    """Pin `pin` shifted in y to the last position where one of its li1 shapes still covers
    a track crossing passes; one grid step further fails, naming that pin alone."""
    text = regenerated_lef.read_text()
    lef = parse_lef(text, CELL.name)
    past = _off_track_step(lef["pins"][pin]["li1"], lef["width_nm"], sign)
    inside = past - sign * UNIT
    alone(tmp_path, shift(text, 0, inside, pin), "inside.lef")
    with pytest.raises(LefFail) as e:
        alone(tmp_path, shift(text, 0, past, pin), "past.lef")
    msg = str(e.value)
    assert f"PIN {pin} has no li1 shape" in msg
    assert [p for p in ("A", "B", "Y") if p != pin and f"PIN {p} has no li1" in msg] == []


def test_pin_moved_off_its_shape_fails_against_the_regenerated_lef(regenerated_lef, tmp_path):
    """Moved by a whole track pitch, pin A is still on a crossing (the structural check alone
    cannot tell), and the comparison with the regenerated LEF fails it."""
    assert COMMITTED.is_file(), f"no committed LEF {COMMITTED}"
    text = COMMITTED.read_text()
    moved = shift(text, 0, T["li1_track_y_pitch_nm"], "A")
    alone(tmp_path, moved)                                     # structurally fine
    bad = write(tmp_path, "committed.lef", moved)
    with pytest.raises(LefFail, match="differs from the regenerated one"):
        check_lef(bad, regenerated_lef, CELL)
    same = tmp_path / "same.lef"
    shutil.copyfile(COMMITTED, same)
    check_lef(same, regenerated_lef, CELL)                     # the unchanged copy passes
