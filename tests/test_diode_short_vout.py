"""The diode short's vout_dc, which signoff can't run on a shorted extraction."""
from __future__ import annotations

import os
import shutil
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

import pytest

from discus_pump import benches, kits
from tests.faultcopy import ROOT, patched_tree

pytestmark = pytest.mark.long

KIT = "sky130"
CORNER = "slow_cold"
PATCH = ROOT / "tests" / "faults" / "diode_short.patch"


def limit(name: str, bound: str) -> float:
    specs = tomllib.loads(kits.limits_file(KIT).read_text())["spec"]
    return next(s[bound] for s in specs if s["name"] == name)


@pytest.fixture
def runs():
    """A folder of the run's own outside the project, so that signoff's fault copies never
    take it, and outside pytest's base folder, which other pytest runs prune."""
    folder = Path(tempfile.mkdtemp(prefix="discus-fault-", dir="/var/tmp"))
    yield folder
    shutil.rmtree(folder, ignore_errors=True)


def test_a_shorted_diode_leaves_vout_under_the_row(runs):
    tree = patched_tree(PATCH, runs / "tree", KIT)
    built = tree / "build" / KIT
    folder = runs / CORNER
    folder.mkdir(parents=True, exist_ok=True)
    corner, header = benches.corner_header(KIT, CORNER)
    (folder / "header.spice").write_text(header)
    env = dict(os.environ, SIGNOFF_HEADER=str(folder / "header.spice"),
               SIGNOFF_NETLIST=str(built / "extracted" / "dickson.spice"),
               SIGNOFF_DIR=str(folder), SIGNOFF_PROCESS=corner.process)
    done = subprocess.run([sys.executable, "-m", "discus_pump.wellbench", str(built / "benches" / "pump.sp"),
                           str(built / "layout" / "dickson_wells.json")],
                          cwd=tree, env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert done.returncode == 0, f"the pump bench failed on the shorted layout: {done.stderr.strip()[-300:]}"
    figures = benches.parse_figures(done.stdout, required=("vout", "drift_pct"))
    vout_min, drift_max = limit("vout_dc", "min"), limit("vout_drift", "max")
    line = (f"diode_short {CORNER}: vout = {figures['vout']:.4f} V, drift_pct = {figures['drift_pct']:.4f} "
            f"(vout_dc at least {vout_min:g} V, vout_drift at most {drift_max:g} %)")
    print(line)
    assert figures["drift_pct"] <= drift_max, "the run has not settled, so its vout proves nothing"
    assert figures["vout"] < vout_min, "the shorted diode still meets vout_dc"
