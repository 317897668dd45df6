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


def patched_tree(patch: Path, tree: Path, kit: str = "sky130", root: Path = ROOT) -> Path:
    """Remakes tree as a copy of the project at root with its built build/KIT, applies the
    patch and remakes the layout, the wells file and the merged extraction there."""
    built = root / "build" / kit
    if not (built / "benches").is_dir():
        raise FaultCopyError(f"{built} holds no built design; run make build first")
    if not patch.is_file():
        raise FaultCopyError(f"no patch {patch}")
    if tree.exists():
        shutil.rmtree(tree)
    shutil.copytree(root, tree, symlinks=True,
                    ignore=lambda folder, names: [n for n in names if n == "__pycache__"
                                                  or (Path(folder) == root and n in LEFT_OUT)])
    shutil.copytree(built, tree / "build" / kit, symlinks=True, ignore=shutil.ignore_patterns("gds"))
    (tree / ".venv").symlink_to(root / ".venv")
    steps = (["patch", "-s", "-p1", "-i", str(patch)],
             # The copy shares the project's venv, so make is told never to remake it.
             ["make", "-o", ".venv/.done", "layout", f"KIT={kit}"])
    for argv in steps:
        done = subprocess.run(argv, cwd=tree, capture_output=True, text=True, stdin=subprocess.DEVNULL)
        if done.returncode != 0:
            said = (done.stderr + done.stdout).splitlines()
            why = next((line for line in said if line.startswith("discus-pump:")), said[-1] if said else
                       f"exit status {done.returncode}")
            raise FaultCopyError(f"{' '.join(argv)} failed in {tree}: {why[:200]}")
    return tree
