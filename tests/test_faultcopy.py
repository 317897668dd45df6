"""The fault copy that the stand-in checks run on."""
from __future__ import annotations

import pytest

from tests.faultcopy import FaultCopyError, patched_tree

MAKEFILE = """layout:
\t@test -f fixed.txt || { echo "discus-pump: layout: no fixed.txt" >&2; exit 2; }
\t@echo drawn > build/sky130/drawn.txt
"""
PATCH = """Deliberate test bug: one line changed.

--- a/cell.txt
+++ b/cell.txt
@@ -1 +1 @@
-clean
+shorted
"""


@pytest.fixture
def project(tmp_path):
    root = tmp_path / "project"
    (root / "build" / "sky130" / "benches").mkdir(parents=True)
    (root / "build" / "sky130" / "gds").mkdir()
    (root / "build" / "sky130" / "gds" / "dickson.gds").write_text("large")
    (root / "cell.txt").write_text("clean\n")
    (root / "fixed.txt").write_text("")
    (root / "Makefile").write_text(MAKEFILE)
    (tmp_path / "fault.patch").write_text(PATCH)
    return root


def test_the_copy_is_patched_and_remade(project, tmp_path):
    tree = patched_tree(tmp_path / "fault.patch", tmp_path / "tree", root=project)
    assert (tree / "cell.txt").read_text() == "shorted\n"
    assert (project / "cell.txt").read_text() == "clean\n"
    assert (tree / "build" / "sky130" / "drawn.txt").is_file()
    assert not (tree / "build" / "sky130" / "gds").exists()


def test_an_unbuilt_project_is_refused(project, tmp_path):
    (project / "build" / "sky130" / "benches").rmdir()
    with pytest.raises(FaultCopyError, match="holds no built design"):
        patched_tree(tmp_path / "fault.patch", tmp_path / "tree", root=project)


def test_a_missing_patch_is_refused(project, tmp_path):
    with pytest.raises(FaultCopyError, match="no patch"):
        patched_tree(tmp_path / "none.patch", tmp_path / "tree", root=project)


def test_a_patch_that_does_not_apply_is_refused(project, tmp_path):
    (project / "cell.txt").write_text("other\n")
    with pytest.raises(FaultCopyError, match="^patch -s -p1"):
        patched_tree(tmp_path / "fault.patch", tmp_path / "tree", root=project)


def test_a_failed_layout_names_its_own_line(project, tmp_path):
    (project / "fixed.txt").unlink()
    with pytest.raises(FaultCopyError, match="discus-pump: layout: no fixed.txt"):
        patched_tree(tmp_path / "fault.patch", tmp_path / "tree", root=project)
