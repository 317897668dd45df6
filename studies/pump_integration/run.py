#!/usr/bin/env python3
import sys
from pathlib import Path

STUDY = Path(__file__).resolve().parent
ROOT = STUDY.parents[1]
sys.path.insert(0, str(STUDY.parent))

import pump_runs  # noqa: E402
from discus_pump import benches, design, wellbench  # noqa: E402

CORNER = "fast_hot"
TSTOP_US = 10
STEPS = (20, 80)  # time steps an RF period
EXTRACTED = ROOT / "build" / "sky130" / "extracted" / "dickson.spice"
WELLS = ROOT / "build" / "sky130" / "layout" / "dickson_wells.json"
RUNS = ROOT / "build" / "studies" / "pump_integration"
LAST_PWELL = "m5"  # body net of D5B, the last diode

# CASES
CASES = {
    "gear": {"method": "gear", "last_junction": True},
    "trap": {"method": "trap", "last_junction": True},
    "trap_without_d5b": {"method": "trap", "last_junction": False},
}


def cells(last_junction):
    text = wellbench.add_junctions(EXTRACTED.read_text(), wellbench.load_wells(WELLS))
    if last_junction:
        return text
    kept = [line for line in text.splitlines() if not (line.startswith("DJPW_") and line.split()[1] == LAST_PWELL)]
    if len(kept) != len(text.splitlines()) - 1:
        raise ValueError(f"no single p-well junction on {LAST_PWELL}")
    return "\n".join(kept) + "\n"


def method_deck(deck, method):
    if ".option method=gear" not in deck.splitlines():
        raise ValueError("the pump bench no longer sets .option method=gear")
    return deck.replace(".option method=gear", f".option method={method}")


def run(name, case, steps, pump_design):
    deck = method_deck(benches.render_pump(pump_design, tstop_us=TSTOP_US, steps_per_period=steps), case["method"])
    return pump_runs.run(RUNS / f"{name}_{steps}", deck, cells(case["last_junction"]), CORNER, True,
                         required=("vout", "p_rf_uw"))


def main():
    pump_design = design.load(ROOT / "designs" / "frontend_sky130.toml")

    # RUNS
    results = pump_runs.run_all("pump_integration", {(name, steps): (run, name, case, steps, pump_design)
                                                     for name, case in CASES.items() for steps in STEPS})

    # TABLE
    print(f"{CORNER}, {TSTOP_US} us, extracted dickson with the well junctions; runs in {RUNS}")
    print(f"{'case':18} {'vout at 20':>11} {'vout at 80':>11} {'p_rf_uw at 20':>14} {'p_rf_uw at 80':>14}"
          f" {'vout change %':>14} {'run_s at 20':>12} {'run_s at 80':>12}")
    for name in CASES:
        (coarse, coarse_s), (fine, fine_s) = (results[(name, steps)] for steps in STEPS)
        change = 100 * (fine["vout"] - coarse["vout"]) / coarse["vout"]
        print(f"{name:18} {coarse['vout']:>11.4f} {fine['vout']:>11.4f} {coarse['p_rf_uw']:>14.2f}"
              f" {fine['p_rf_uw']:>14.2f} {change:>+14.2f} {coarse_s:>12.1f} {fine_s:>12.1f}")
    for steps in STEPS:
        gear, trap = results[("gear", steps)][0]["vout"], results[("trap", steps)][0]["vout"]
        print(f"trap_below_gear_pct_{steps} = {100 * (gear - trap) / gear:.2f}")


if __name__ == "__main__":
    main()
