#!/usr/bin/env python3
import shutil
import subprocess
import sys
import time
from pathlib import Path

STUDY = Path(__file__).resolve().parent
ROOT = STUDY.parents[1]
sys.path.insert(0, str(STUDY.parent))

import pump_runs  # noqa: E402
from discus_pump import wellbench  # noqa: E402

KIT = pump_runs.KIT
CORNERS = ("tt", "slow_cold")
PATCH = ROOT / "tests" / "faults" / "diode_short.patch"
RUNS = ROOT / "build" / "studies" / "diode_short"
TREE = RUNS / "tree"
LEFT_OUT = (".git", ".venv", "build")  # at the top of the tree only


def shorted_tree():
    if TREE.exists():
        shutil.rmtree(TREE)
    shutil.copytree(ROOT, TREE, symlinks=True,
                    ignore=lambda folder, names: [n for n in names if n == "__pycache__"
                                                  or (Path(folder) == ROOT and n in LEFT_OUT)])
    shutil.copytree(ROOT / "build" / KIT, TREE / "build" / KIT, symlinks=True)
    (TREE / ".venv").symlink_to(ROOT / ".venv")
    subprocess.run(["patch", "-s", "-p1", "-i", str(PATCH)], cwd=TREE, check=True)
    # The copy shares the project's venv, so make is told never to remake it.
    subprocess.run(["make", "-o", ".venv/.done", "layout"], cwd=TREE, check=True,
                   stdout=subprocess.DEVNULL)


def run(name, tree, deck, corner):
    netlist = (tree / "build" / KIT / "extracted" / "dickson.spice").read_text()
    wells = wellbench.load_wells(tree / "build" / KIT / "layout" / "dickson_wells.json")
    return pump_runs.run(RUNS / name, deck, wellbench.add_junctions(netlist, wells), corner, True)


def main():
    # The built pump bench, whose run is four times the longest settle estimate.
    deck = (ROOT / "build" / KIT / "benches" / "pump.sp").read_text()

    # SHORTED LAYOUT
    began = time.monotonic()
    try:
        shorted_tree()
    except subprocess.CalledProcessError as e:
        sys.exit(f"diode_short: {' '.join(e.cmd)} failed in {TREE}")
    print(f"layout_s = {time.monotonic() - began:.1f}")

    # RUNS
    calls = {f"{name}_{corner}": (run, f"{name}_{corner}", tree, deck, corner)
             for name, tree in (("clean", ROOT), ("d3b_short", TREE)) for corner in CORNERS}
    results = pump_runs.run_all("diode_short", calls, workers=4)

    # TABLE
    print(f"the built pump bench with the well junctions; runs in {RUNS}")
    print(f"{'case':20} {'vout':>7} {'drift_pct':>10} {'t_settle_us':>12} {'run_s':>6}")
    for name, (figures, seconds) in results.items():
        settle = f"{figures['t_settle_us']:>12.2f}" if "t_settle_us" in figures else f"{'-':>12}"
        print(f"{name:20} {figures['vout']:>7.4f} {figures['drift_pct']:>10.4f} {settle} {seconds:>6.1f}")


if __name__ == "__main__":
    main()
