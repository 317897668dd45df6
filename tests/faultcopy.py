"""A copy of the project with a fault patch applied and its layout remade, as
signoff's fault runs make one, for the checks that stand in where signoff can't run."""
from __future__ import annotations

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEFT_OUT = (".git", ".venv", "build")  # at the top of the tree only


class FaultCopyError(Exception):
    """The copy could not be made; the message is one line."""


def patched_tree(patch: Path, tree: Path, kit: str = "sky130") -> Path:
    """Remakes tree as a copy of the project with its built build/KIT, applies the patch
    and remakes the layout, the wells file and the merged extraction there."""
    built = ROOT / "build" / kit
    if not (built / "benches").is_dir():
        raise FaultCopyError(f"{built} holds no built design; run make build first")
    if not patch.is_file():
        raise FaultCopyError(f"no patch {patch}")
    if tree.exists():
        shutil.rmtree(tree)
    shutil.copytree(ROOT, tree, symlinks=True,
                    ignore=lambda folder, names: [n for n in names if n == "__pycache__"
                                                  or (Path(folder) == ROOT and n in LEFT_OUT)])
    shutil.copytree(built, tree / "build" / kit, symlinks=True, ignore=shutil.ignore_patterns("gds"))
    (tree / ".venv").symlink_to(ROOT / ".venv")
    steps = (["patch", "-s", "-p1", "-i", str(patch)],
             # The copy shares the project's venv, so make is told never to remake it.
             ["make", "-o", ".venv/.done", "layout", f"KIT={kit}"])
    for argv in steps:
        done = subprocess.run(argv, cwd=tree, capture_output=True, text=True, stdin=subprocess.DEVNULL)
        if done.returncode != 0:
            last = (done.stderr.strip() or done.stdout.strip() or f"exit status {done.returncode}").splitlines()[-1]
            raise FaultCopyError(f"{' '.join(argv)} failed in {tree}: {last[:200]}")
    return tree
