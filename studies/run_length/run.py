#!/usr/bin/env python3
import sys
from pathlib import Path

STUDY = Path(__file__).resolve().parent
ROOT = STUDY.parents[1]
sys.path.insert(0, str(STUDY.parent))

import pump_runs  # noqa: E402
from discus_pump import benches, design, wellbench  # noqa: E402
from discus_pump.cli import PUMP_TSTOP_US as FLOORS  # noqa: E402

PUMP_TSTOP_US = FLOORS["sky130"]

CORNER = "tt"
RUN_LENGTHS_US = (30, PUMP_TSTOP_US)
SCHEMATIC = ROOT / "build" / pump_runs.KIT / "cells" / "dickson.spice"
WELLS = ROOT / "build" / pump_runs.KIT / "layout" / "dickson_wells.json"
RUNS = ROOT / "build" / "studies" / "run_length"


def run(tstop_us, pump_design):
    deck = benches.render_pump(pump_design, tstop_us=tstop_us)
    cells = wellbench.add_junctions(SCHEMATIC.read_text(), wellbench.load_wells(WELLS))
    return pump_runs.run(RUNS / f"{tstop_us}us", deck, cells, CORNER, True)


def main():
    pump_design = design.load(ROOT / "designs" / "frontend_sky130.toml")

    # RUNS
    results = pump_runs.run_all("run_length", {t: (run, t, pump_design) for t in RUN_LENGTHS_US},
                                workers=len(RUN_LENGTHS_US))

    # TABLE
    final = results[PUMP_TSTOP_US][0]["vout"]
    print(f"{CORNER}, schematic with the bench's well junctions; runs in {RUNS}")
    print(f"{'run_us':>6} {'vout':>7} {'drift_pct':>10} {'short_of_last_pct':>18} {'run_s':>6}")
    for tstop_us, (figures, seconds) in results.items():
        short = 100 * (final - figures["vout"]) / final
        print(f"{tstop_us:>6} {figures['vout']:>7.4f} {figures['drift_pct']:>10.4f} {short:>18.2f} {seconds:>6.1f}")


if __name__ == "__main__":
    main()
