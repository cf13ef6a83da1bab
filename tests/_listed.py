"""A listed miss in the tests: a case that fails today stays in as a strict expected failure
that stands for one result only, the one its row of the unmet list names.

`listed(reason)` marks the case `xfail(strict=True, raises=ListedMiss)`.  The test computes its
result and calls `expect_listed(problems, what)`, where `problems` says how the result differs
from the listed miss: [] raises ListedMiss (the expected failure); anything else raises
AssertionError, which the mark does not accept, so the test fails naming the difference.  A
pass (the miss gone) fails as a strict XPASS until the entry goes.  A crash, a time-out or any
other exception is not ListedMiss either, so it fails too.  tests/test_listed.py checks that
every expected failure of the tests is marked this way."""
from __future__ import annotations

import pytest


class ListedMiss(Exception):
    """Raised by a test whose result is exactly its listed miss."""


def listed(reason: str):
    return pytest.mark.xfail(strict=True, raises=ListedMiss, reason=reason)


def expect_listed(problems: list[str], what: str) -> None:
    """Raise ListedMiss when `problems` is empty (the result is exactly the listed miss), else
    AssertionError naming each difference."""
    if problems:
        raise AssertionError(f"{what}: not the listed miss: " + "; ".join(map(str, problems)))
    raise ListedMiss(f"{what}: exactly the listed miss")
