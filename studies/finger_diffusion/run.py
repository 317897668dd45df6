#!/usr/bin/env python3
import sys
import time
from pathlib import Path

STUDY = Path(__file__).resolve().parent
ROOT = STUDY.parents[1]
sys.path.insert(0, str(ROOT))

from discus_pump import benches, design, kits, ngspice  # noqa: E402

CORNER = "slow_cold"
ANODE_V = 0.5
RUNS = ROOT / "build" / "studies" / "finger_diffusion"
FIGURES = ("i_bare_ua", "id_bare_ua", "ibs_bare_ua", "i_drawn_ua", "id_drawn_ua", "ibs_drawn_ua")


def deck(pump):
    dickson = pump.dickson
    corner = next(c for c in kits.corners(pump.kit) if c.name == CORNER)
    device = kits.DIODE[pump.kit]
    size = f"L={dickson.l_um:g} W={dickson.unit_w_um:g} nf=1 m=1"
    diffusion = kits.finger_diffusion(dickson.unit_w_um, dickson.fingers)
    drawn = " ".join(f"{key}={value:.6g}" for key, value in diffusion.items())
    lines = [
        f"finger_diffusion: one finger of the pump diode at {CORNER}, anode at {ANODE_V:g} V",
        "",
        "* MODELS",
        *kits.corner_lines(pump.kit, corner),
        "",
        "* FINGERS",
        f"Vbare bare 0 {ANODE_V:g}",
        f"Xbare bare bare 0 bare {device} {size}",
        f"Vdrawn drawn 0 {ANODE_V:g}",
        f"Xdrawn drawn drawn 0 drawn {device} {size} {drawn}",
        "",
        ".control",
        "op",
        "",
        "* FIGURES",
    ]
    for name in ("bare", "drawn"):
        model = f"@m.x{name}.m{device}"
        lines += [
            f"let i_{name}_ua = -1e6 * i(V{name})",
            f"let id_{name}_ua = 1e6 * {model}[id]",
            f"let ibs_{name}_ua = 1e6 * {model}[ibs]",
        ]
    lines += [f"print {name}" for name in FIGURES]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def main():
    pump = design.load(ROOT / "designs" / "frontend_sky130.toml")
    RUNS.mkdir(parents=True, exist_ok=True)
    began = time.monotonic()
    try:
        figures = benches.parse_figures(ngspice.run(deck(pump), RUNS), FIGURES, required=FIGURES)
    except (ngspice.NgspiceFailed, kits.KitError, ValueError) as e:
        sys.exit(f"finger_diffusion: {e}")
    seconds = time.monotonic() - began

    # TABLE
    dickson = pump.dickson
    print(f"{CORNER}, one finger of W = {dickson.unit_w_um:g} um, L = {dickson.l_um:g} um, body on the anode, "
          f"anode at {ANODE_V:g} V; run in {RUNS} ({seconds:.1f} s)")
    print(f"{'diffusion':10} {'anode uA':>9} {'channel uA':>11} {'source junction uA':>19}")
    for name in ("bare", "drawn"):
        print(f"{name:10} {figures[f'i_{name}_ua']:>9.3f} {figures[f'id_{name}_ua']:>11.3f}"
              f" {figures[f'ibs_{name}_ua']:>19.3g}")


if __name__ == "__main__":
    main()
