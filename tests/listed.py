"""Tests that stand as listed misses in signoff/pending."""
from __future__ import annotations

from pathlib import Path

import pytest

PENDING = Path(__file__).resolve().parent.parent / "signoff" / "pending"


def pending_keys(path: Path = PENDING) -> set[str]:
    keys = set()
    for line in path.read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            keys.add(line.split()[0])
    return keys


def listed_miss(row: str, pending: Path = PENDING):
    """A test that fails today and stands as `row` in signoff/pending.

    While the row stands, pytest counts a failed assertion as expected and fails
    the run if the test passes, so a mended miss must drop its row. Any other
    exception (a missing tool, kit or file) fails the run, because the miss was
    then never measured. Without the row the test must pass like any other.
    """
    return pytest.mark.xfail(row in pending_keys(pending), strict=True, raises=AssertionError,
                             reason=f"listed miss, {row} in signoff/pending")
