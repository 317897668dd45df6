"""The reading of signoff/pending that marks listed misses."""
from __future__ import annotations

import os
import subprocess
import sys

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


LISTED_CASE = '''
from pathlib import Path
from tests.listed import listed_miss

@listed_miss("{row}", Path(__file__).parent / "pending")
def test_case():
    {body}
'''


def _run_listed(tmp_path, body: str, row: str = "discus:test:case") -> str:
    """Runs one listed test in a pytest of its own, beside a pending list that holds
    the row discus:test:case; returns pytest's closing line."""
    root = PENDING.parent.parent
    (tmp_path / "pending").write_text("discus:*          the tool's parts\ndiscus:test:case  a miss of this test\n")
    case = tmp_path / "test_listed_case.py"
    case.write_text(LISTED_CASE.format(row=row, body=body))
    done = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", str(case)],
                          cwd=root, capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(root)))
    return done.stdout.strip().splitlines()[-1]


def test_a_listed_miss_that_fails_its_assertion_is_expected(tmp_path):
    assert "1 xfailed" in _run_listed(tmp_path, "assert 0.186 <= 0.102 * 1.1")


@pytest.mark.parametrize("body", [
    "raise FileNotFoundError(2, 'No such file or directory', 'ngspice')",
    "raise RuntimeError('PDK_ROOT is not set')",
])
def test_a_listed_miss_whose_tool_is_missing_fails(tmp_path, body):
    assert "1 failed" in _run_listed(tmp_path, body)


def test_a_listed_miss_that_passes_fails(tmp_path):
    assert "1 failed" in _run_listed(tmp_path, "assert True")


def test_a_listed_test_without_its_row_must_pass(tmp_path):
    assert "1 failed" in _run_listed(tmp_path, "assert False", row="discus:no-such-row")


@pytest.mark.parametrize("missing", ["ngspice", "PDK_ROOT"])
def test_the_model_against_the_extraction_without_its_tools_fails(tmp_path, missing):
    """The integral model's test against attempt 0's extraction (once a listed miss),
    run with no ngspice on PATH or with PDK_ROOT unset."""
    root = PENDING.parent.parent
    env = dict(os.environ, PATH=str(tmp_path)) if missing == "ngspice" else \
        {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    done = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                           "tests/test_models_kit.py", "-k", "extracted_transient"],
                          cwd=root, capture_output=True, text=True, env=env)
    assert "1 failed" in done.stdout.strip().splitlines()[-1], done.stdout[-2000:]
