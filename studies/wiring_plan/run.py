#!/usr/bin/env python3
"""The placement plan's wiring beside Magic's extraction of cells that the generator draws."""
import concurrent.futures
import dataclasses
import sys
import time
from pathlib import Path

STUDY = Path(__file__).resolve().parent
ROOT = STUDY.parents[1]
sys.path.insert(0, str(ROOT))

from discus_pump import cli, design  # noqa: E402
from discus_pump.layout import plan  # noqa: E402
from discus_pump.layout.sky130_magic import LayoutError  # noqa: E402

RUNS = ROOT / "build" / "studies" / "wiring_plan"
ATTEMPT0 = ROOT / "tests" / "cases" / "attempt0_extracted" / "design.toml"
ATTEMPT1 = ROOT / "designs" / "frontend_sky130.toml"

# name: (W um, L um, fingers, couple units, store units), 3 stages. The plan's terms were
# chosen while reading all of them.
SMALL = {
    "B": (4.0, 0.15, 50, 11, 11),
    "C": (8.0, 0.5, 20, 11, 11),
    "D": (8.0, 1.0, 40, 20, 10),
    "E": (2.0, 1.0, 40, 11, 11),
    "F": (8.0, 0.15, 100, 40, 20),
    "G": (6.0, 0.25, 60, 15, 8),
    "H": (8.0, 2.0, 30, 25, 25),
}


def cases():
    base = design.load(ATTEMPT0)
    found = {"attempt 0": base, "attempt 1": design.load(ATTEMPT1)}
    for name, (w, l, f, cu, su) in SMALL.items():
        sized = dataclasses.replace(base.dickson, unit_w_um=w).resized(n=3, l_um=l, fingers=f, couple_units=cu,
                                                                         store_units=su)
        found[name] = dataclasses.replace(base, stages=(3, 3), dickson=sized)
    return found


def draw(name, d):
    out = RUNS / name.replace(" ", "_") / "sky130"
    began = time.monotonic()
    cli.write_layout(d, out)
    return plan.read_extracted_wiring(out / "extracted" / "dickson.spice", d.n), time.monotonic() - began


def main() -> int:
    designs = cases()
    with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
        futures = {name: pool.submit(draw, name, d) for name, d in designs.items()}
        try:
            drawn = {name: f.result() for name, f in futures.items()}
        except (LayoutError, plan.PlanError, OSError) as e:
            sys.exit(f"wiring_plan: {e}")
    print("| cell | W (um) | L (um) | fingers | stage | plan (fF) | extracted (fF) | error | to RF: error | run |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for name, d in designs.items():
        found, seconds = drawn[name]
        s = d.dickson.stages[0]
        for k, (p, e) in enumerate(zip(plan.wiring(d), found), 1):
            if k not in (1, 2):
                continue
            print(f"| {name} | {d.dickson.unit_w_um:g} | {s.l_um:g} | {s.fingers} | {k} | {p.middle * 1e15:.1f} | "
                  f"{e.middle * 1e15:.1f} | {100 * (p.middle / e.middle - 1):+.0f} % | "
                  f"{100 * (p.rf / e.rf - 1):+.1f} % | {seconds:.0f} s |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
