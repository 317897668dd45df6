#!/usr/bin/env python3
import re
import sys
from pathlib import Path

STUDY = Path(__file__).resolve().parent
ROOT = STUDY.parents[1]
sys.path.insert(0, str(STUDY.parent))

import pump_runs  # noqa: E402
from discus_pump import benches, design, kits, wellbench  # noqa: E402

KIT = pump_runs.KIT
CORNER = "slow_cold"
TSTOP_US = 30
EXTRACTED = ROOT / "build" / "sky130" / "extracted" / "dickson.spice"
WELLS = ROOT / "build" / "sky130" / "layout" / "dickson_wells.json"
RUNS = ROOT / "build" / "studies" / "layout_loss"

# CASES
CASES = {
    "junctions": "extracted, with the well junctions",
    "no_junctions": "extracted, without the well junctions",
    "no_junctions_no_wiring": "as above, without Magic's wiring capacitors",
    "no_junctions_no_diffusion": "extracted without the junctions, without ad, as, pd, ps",
}


def without_wiring(text):
    kept = [line for line in text.splitlines() if line[:1] not in ("C", "c")]
    if len(kept) == len(text.splitlines()):
        raise ValueError(f"{EXTRACTED} holds no wiring capacitor")
    return "\n".join(kept) + "\n"


def without_diffusion(text):
    device = kits.DIODE[KIT]
    stripped = [re.sub(r"\s(ad|as|pd|ps)=\S+", "", line) if device in line.split() else line
                for line in text.splitlines()]
    if stripped == text.splitlines():
        raise ValueError(f"no {device} line of {EXTRACTED} carries ad, as, pd or ps")
    return "\n".join(stripped) + "\n"


def cells(name):
    text = EXTRACTED.read_text()
    if name == "junctions":
        return wellbench.add_junctions(text, wellbench.load_wells(WELLS))
    if name == "no_junctions_no_wiring":
        return without_wiring(text)
    if name == "no_junctions_no_diffusion":
        return without_diffusion(text)
    return text


def run(name, deck):
    return pump_runs.run(RUNS / name, deck, cells(name), CORNER, name == "junctions")


def main():
    deck = benches.render_pump(design.load(ROOT / "designs" / "frontend_sky130.toml"), tstop_us=TSTOP_US)

    # RUNS
    results = pump_runs.run_all("layout_loss", {name: (run, name, deck) for name in CASES})

    # TABLE
    print(f"{CORNER}, {TSTOP_US} us, pump bench; runs in {RUNS}")
    print(f"{'case':26} {'vout':>7} {'drift_pct':>10} {'run_s':>6}  netlist")
    for name, (figures, seconds) in results.items():
        print(f"{name:26} {figures['vout']:>7.4f} {figures['drift_pct']:>10.4f} {seconds:>6.1f}  {CASES[name]}")


if __name__ == "__main__":
    main()
