"""The reading of signoff/pending that marks listed misses."""
from __future__ import annotations

import pytest

from .listed import PENDING, pending_keys


def test_keys_skip_comments_and_blank_lines(tmp_path):
    p = tmp_path / "pending"
    p.write_text("# KEY  REASON\n\ndiscus:*   the tool's parts\n"
                 "  discus:test:a    a reason with discus:test:b inside\n")
    assert pending_keys(p) == {"discus:*", "discus:test:a"}


def test_missing_list_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        pending_keys(tmp_path / "pending")


def test_every_listed_test_row_names_a_test_that_exists():
    root = PENDING.parent.parent
    for line in PENDING.read_text().splitlines():
        if line.startswith("discus:test:"):
            target = line.split()[1]
            path, _, name = target.partition("::")
            assert name and f"def {name}(" in (root / path).read_text(), line
