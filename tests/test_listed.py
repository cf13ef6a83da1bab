"""Every expected failure of the tests stands for its listed miss alone (tests/_listed.py,
issue 35): no test file marks an expected failure any other way, and the mark fails a test
whose failure is not the listed miss, and one that passes."""
from __future__ import annotations

import re
import subprocess
import sys
from pathlib import Path

import pytest

from _listed import ListedMiss, expect_listed

TESTS = Path(__file__).resolve().parent

# an expected failure written without tests/_listed.py: the mark or the call
OTHER_XFAIL = re.compile(r"\bxfail\s*\(|\bmark\.xfail\b")


def test_no_expected_failure_is_marked_another_way():
    bad = []
    for f in sorted(TESTS.rglob("*.py")):
        if f.name in ("_listed.py", "test_listed.py") or "fixtures" in f.parts:
            continue
        for n, line in enumerate(f.read_text().splitlines(), 1):
            if OTHER_XFAIL.search(line):
                bad.append(f"{f.relative_to(TESTS)}:{n}: {line.strip()}")
    assert bad == [], bad


def test_the_guard_finds_a_mark_written_another_way():
    assert OTHER_XFAIL.search("marks=pytest.mark.xfail(strict=True, reason='x')")
    assert OTHER_XFAIL.search("@pytest.mark.xfail")
    assert OTHER_XFAIL.search("pytest.xfail('not yet')")
    assert not OTHER_XFAIL.search("marks=listed('x')")


def test_expect_listed():
    with pytest.raises(ListedMiss):
        expect_listed([], "exactly")
    with pytest.raises(AssertionError, match="nsdm.2"):
        expect_listed(["nsdm.2: 2 item(s)"], "another")


CASES = '''
import pytest
from _listed import expect_listed, listed

@listed("the listed miss")
def test_listed_miss():
    expect_listed([], "exactly the listed miss")

@listed("the listed miss")
def test_another_failure():
    expect_listed(["nsdm.2: 2 item(s)"], "another failure")

@listed("the listed miss")
def test_a_crash():
    raise RuntimeError("the deck did not run")

@listed("the listed miss")
def test_a_pass():
    pass
'''


def test_the_mark_accepts_the_listed_miss_alone(tmp_path):
    """A made-up test file run by pytest: only the test that raises ListedMiss is an expected
    failure; another failure, a crash and a pass all fail."""
    (tmp_path / "test_made_up.py").write_text(CASES)
    (tmp_path / "_listed.py").write_text((TESTS / "_listed.py").read_text())
    p = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-rA",
                        "-p", "no:xdist", str(tmp_path)], cwd=tmp_path, capture_output=True,
                       text=True, timeout=120)
    out = p.stdout
    assert p.returncode == 1, out
    assert re.search(r"XFAIL test_made_up.py::test_listed_miss", out), out
    for name in ("test_another_failure", "test_a_crash", "test_a_pass"):
        assert re.search(rf"FAILED test_made_up.py::{name}\b", out), (name, out)
    assert "1 xfailed" in out and "3 failed" in out, out
