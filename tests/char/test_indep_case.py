"""Issue 29's case and two plants of its kind: a wrong input ramp, delay threshold or transition
measurement in the main bench (dicelo.char.charlib's Bench and measure_session) must fail the
independent bench, which takes its stimulus and measurement from the Liberty header
(dicelo.char.libframe).

Each case runs in a copy of the project's tracked files with the case's patch applied there
(`git apply`; the product is never switched): the copy's code characterises one cell at one
corner (dicelo.char.liberty_step.regenerate into build/liberty/<corner>/, where the build's
Liberty step writes), then its independent check runs as the build's step does
(independent_check with that Liberty judged beside the committed one):

(b) a plain build: the committed Liberty of the copy as committed, the regenerated one judged too;
(a) a views run: the committed Liberty rewritten with the regenerated one, judged with it.

Both must fail for a patch, naming table entries; the copy without a patch (the control) must
pass both.  The copy reads the build's extraction of the cell (build/<cell>/pex, made by the
build that `make test` runs first) through a link, and shares the build's ngspice session
slots (build/.charlib_slots) so that its sessions count against the usable cores.

Cases: tests/fixtures/c-indep-ramp/ramp_as_slew.patch (the issue's, copied from the shared
cases), tests/cases/indep_plants/delay_threshold_40.patch and transition_10_90.patch.
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from dicelo import ROOT, paths

CELL = "dicelo_hd__c2s_1"
CORNER = "tt"
PATCHES = {
    "ramp_as_slew": ROOT / "tests" / "fixtures" / "c-indep-ramp" / "ramp_as_slew.patch",
    "delay_threshold_40": ROOT / "tests" / "cases" / "indep_plants" / "delay_threshold_40.patch",
    "transition_10_90": ROOT / "tests" / "cases" / "indep_plants" / "transition_10_90.patch",
}
# the tables each plant must be caught on (an entry of one of them named in the misses)
CAUGHT_ON = {"ramp_as_slew": r"cell_(rise|fall)",
             "delay_threshold_40": r"cell_(rise|fall)",
             "transition_10_90": r"(rise|fall)_transition"}

SCRIPT = r"""
import json, shutil, sys
from dicelo import ROOT, paths
from dicelo.spec import all_cells, load_spec
from dicelo.char import charlib, liberty_step

cell, corner, out_json = sys.argv[1], sys.argv[2], sys.argv[3]
spec = load_spec()
cells = [c for c in all_cells(spec) if c.name == cell]
regen = liberty_step.regenerated_path(corner, spec)
liberty_step.regenerate(corner, regen, spec, "pex", None, None, 2, cells=cells)
committed = paths.liberty_path(spec["corners"][corner]["liberty_name"], spec["library"]["name"])
# (b) a plain build's independent step: the committed Liberty, the regenerated one judged too
miss_b = charlib.independent_check(corner, "pex", spec, paths.BUILD / "indep_b", jobs=2,
                                   also=[regen], cells=[cell])
# (a) a views run's: the committed Liberty rewritten with the regenerated one
shutil.copyfile(regen, committed)
miss_a = charlib.independent_check(corner, "pex", spec, paths.BUILD / "indep_a", jobs=2,
                                   also=[regen], cells=[cell])
open(out_json, "w").write(json.dumps({"a": miss_a, "b": miss_b,
                                      "regen": regen.relative_to(ROOT).as_posix()}))
"""


def project_copy(dst: Path, patch: Path | None) -> Path:
    """The project's tracked files copied to dst, `patch` applied there with git apply."""
    files = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, check=True,
                           capture_output=True).stdout.decode().split("\0")
    files = [f for f in files if f and (ROOT / f).is_file()]
    assert "dicelo/char/charlib.py" in files and "lib" in {Path(f).parts[0] for f in files}
    for f in files:
        (dst / f).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / f, dst / f)
    if patch is not None:
        assert "deliberate test bug" in patch.read_text().splitlines()[0].lower(), patch
        r = subprocess.run(["git", "apply", str(patch)], cwd=dst, capture_output=True, text=True)
        assert r.returncode == 0, f"{patch} does not apply: {r.stderr}"
    pex = paths.pex_spice(CELL)
    assert pex.is_file(), f"no extraction {pex}: the build must run before the tests"
    (dst / "build" / CELL).mkdir(parents=True)
    (dst / "build" / CELL / "pex").symlink_to(pex.parent, target_is_directory=True)
    slots = paths.BUILD / ".charlib_slots"
    slots.mkdir(parents=True, exist_ok=True)
    (dst / "build" / ".charlib_slots").symlink_to(slots, target_is_directory=True)
    return dst


def run_case(tmp_path: Path, patch: Path | None) -> dict:
    copy = project_copy(tmp_path / "copy", patch)
    out = tmp_path / "result.json"
    env = {**os.environ, "PYTHONPATH": str(copy)}
    r = subprocess.run([sys.executable, "-c", SCRIPT, CELL, CORNER, str(out)], cwd=copy,
                       env=env, capture_output=True, text=True, timeout=1800)
    assert r.returncode == 0, f"the copy's run failed:\n{r.stdout[-3000:]}\n{r.stderr[-3000:]}"
    return json.loads(out.read_text())


def test_control_copy_without_a_patch_passes(tmp_path):
    """The same run without a patch: the committed Liberty and the one the copy characterised
    both agree with the independent bench, before and after the views rewrite."""
    got = run_case(tmp_path, None)
    assert got["a"] == [] and got["b"] == []


@pytest.mark.parametrize("plant", list(PATCHES))
def test_wrong_characterisation_fails_the_independent_bench(tmp_path, plant):
    got = run_case(tmp_path, PATCHES[plant])
    entry = re.compile(rf"^{CORNER}: {CELL}: (?:{re.escape(got['regen'])}: )?[AB]->Y "
                       rf"{CAUGHT_ON[plant]}\[\d\]\[\d\]: Liberty \S+, independent bench \S+$")
    # (b) a plain build: the committed file passes, the regenerated one fails, entries named
    assert got["b"], f"{plant}: the independent check passed a Liberty of the patched code"
    assert all(m.startswith(f"{CORNER}: {CELL}: {got['regen']}: ") for m in got["b"]), got["b"]
    assert any(entry.match(m) for m in got["b"]), got["b"][:10]
    # (a) a views run: the rewritten committed file fails on its own, entries named
    own = [m for m in got["a"] if not m.startswith(f"{CORNER}: {CELL}: {got['regen']}: ")]
    assert own and any(entry.match(m) for m in own), got["a"][:10]
