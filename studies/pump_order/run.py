#!/usr/bin/env python3
"""The slow_cold pump bench on the built extraction with its capacitors in other orders, with a tighter reltol and
at half the time step."""
import random
import sys
from pathlib import Path

STUDY = Path(__file__).resolve().parent
ROOT = STUDY.parents[1]
sys.path.insert(0, str(STUDY.parent))

import pump_runs  # noqa: E402
from discus_pump import wellbench  # noqa: E402

KIT = pump_runs.KIT
BUILD = ROOT / "build" / KIT
RUNS = ROOT / "build" / "studies" / "pump_order"
CORNER = "slow_cold"
OPTION = ".option method=gear rshunt=1e12"


def reordered(text, order):
    """The netlist with its capacitor lines sorted by their nodes, in reverse, or shuffled
    with a fixed seed; the devices stay as they are."""
    lines = text.splitlines()
    caps = [line for line in lines if line[:1] == "C"]
    if not caps:
        sys.exit(f"pump_order: {BUILD / 'extracted' / 'dickson.spice'} holds no capacitor")
    caps.sort(key=lambda line: line.split()[1:3])
    if order == "reversed":
        caps.reverse()
    elif order == "shuffled":
        random.Random(1).shuffle(caps)
    others = [line for line in lines if line[:1] != "C"]
    end = next(i for i, line in enumerate(others) if line.startswith(".ends"))
    return "\n".join(others[:end] + caps + others[end:]) + "\n"


def main():
    deck = (BUILD / "benches" / "pump.sp").read_text()
    if OPTION not in deck:
        sys.exit(f"pump_order: {BUILD / 'benches' / 'pump.sp'} has no '{OPTION}' line")
    wells = wellbench.load_wells(BUILD / "layout" / "dickson_wells.json")
    extracted = (BUILD / "extracted" / "dickson.spice").read_text()
    tight = deck.replace(OPTION, OPTION + " reltol=1e-4")
    fine = deck.replace("(20 * frf)", "(40 * frf)")
    if fine.count("(40 * frf)") != 2:
        sys.exit(f"pump_order: the .tran line of {BUILD / 'benches' / 'pump.sp'} is not at 20 steps an RF period")
    cases = {"sorted": ("sorted", deck), "reversed": ("reversed", deck), "shuffled": ("shuffled", deck),
             "sorted_reltol": ("sorted", tight), "sorted_fine": ("sorted", fine)}
    calls = {name: (pump_runs.attempt, RUNS / name, text, wellbench.add_junctions(reordered(extracted, order), wells),
                    CORNER, True)
             for name, (order, text) in cases.items()}
    results = pump_runs.run_all("pump_order", calls, workers=5)
    print(f"{CORNER} pump bench of {BUILD / 'benches' / 'pump.sp'} on the merged extraction with the well junctions; "
          f"runs in {RUNS}")
    for name, (figures, seconds) in results.items():
        if seconds is None:
            print(f"{name:14} failed: {figures}")
            continue
        print(f"{name:14} vout = {figures['vout']:.6f}, vout_prev = {figures['vout_prev']:.6f}, "
              f"drift_pct = {figures['drift_pct']:.4f}, t_settle_us = {figures.get('t_settle_us', float('nan')):.2f}, "
              f"run_s = {seconds:.0f}")


if __name__ == "__main__":
    main()
