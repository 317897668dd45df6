#!/usr/bin/env python3
"""The pump bench on the built extraction with and without the 1 Tohm node shunt."""
import sys
from pathlib import Path

STUDY = Path(__file__).resolve().parent
ROOT = STUDY.parents[1]
sys.path.insert(0, str(STUDY.parent))

import pump_runs  # noqa: E402
from discus_pump import wellbench  # noqa: E402

KIT = pump_runs.KIT
BUILD = ROOT / "build" / KIT
RUNS = ROOT / "build" / "studies" / "pump_shunt"
SHUNT = "rshunt=1e12"


def main():
    deck = (BUILD / "benches" / "pump.sp").read_text()
    if SHUNT not in deck:
        sys.exit(f"pump_shunt: {BUILD / 'benches' / 'pump.sp'} has no {SHUNT}")
    wells = wellbench.load_wells(BUILD / "layout" / "dickson_wells.json")
    cells = wellbench.add_junctions((BUILD / "extracted" / "dickson.spice").read_text(), wells)
    decks = {"shunt": deck, "none": deck.replace(f" {SHUNT}", "")}
    calls = {f"{corner}_{kind}": (pump_runs.attempt, RUNS / f"{corner}_{kind}", text, cells, corner, True)
             for corner in ("tt", "slow_cold") for kind, text in decks.items()}
    results = pump_runs.run_all("pump_shunt", calls, workers=4)

    print(f"pump bench of {BUILD / 'benches' / 'pump.sp'} on the merged extraction with the well junctions; "
          f"runs in {RUNS}")
    for name, (figures, seconds) in results.items():
        if seconds is None:
            print(f"{name:16} failed: {figures}")
        else:
            print(f"{name:16} vout = {figures['vout']:.6f}, drift_pct = {figures['drift_pct']:.4f}, "
                  f"t_settle_us = {figures.get('t_settle_us', float('nan')):.2f}, run_s = {seconds:.0f}")


if __name__ == "__main__":
    main()
