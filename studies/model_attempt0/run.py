#!/usr/bin/env python3
"""The integral model of attempt 0's schematic beside its transient figures."""
import dataclasses
import sys
from pathlib import Path

import numpy as np

STUDY = Path(__file__).resolve().parent
ROOT = STUDY.parents[1]
sys.path.insert(0, str(ROOT))

from discus_pump import design, kits  # noqa: E402
from discus_pump.models import integral, iv  # noqa: E402

OUT = ROOT / "build" / "studies" / "model_attempt0"
# Attempt 0's schematic transients (doc/attempts_sky130.md): 100 us, no well junctions.
TRANSIENT = {"tt": 1.23, "slow_cold": 0.47, "fast_hot": 2.57}


# Attempt 0's schematic gave its diodes no source or drain diffusion and had no
# well junctions, so the model is run on that device and with C_well = 0.
def no_diffusion(w_um, fingers):
    return {}


def main() -> int:
    kits.finger_diffusion = no_diffusion
    d = design.load(ROOT / "designs" / "frontend_sky130.toml")
    iv.write_tables(d, OUT, "python3 studies/model_attempt0/run.py")
    print("corner     V_a'     V_a''    V_D       VOUT     transient  error   VOUT, outputs as AC grounds  error")
    for c in kits.corners(d.kit):
        table = integral.load_iv(OUT / "models" / f"iv_{c.name}.csv")
        node = integral.load_node(OUT / "models" / f"cnode_{c.name}.json")
        node = dataclasses.replace(node, c_well=np.zeros_like(node.c_well))
        r = integral.solve(c.name, table, node, d.n, d.dickson.fingers, d.amplitude_v, d.load_a,
                           cload=c.params["cload"])
        # A storage capacitor of 1 F leaves no ripple on the stage outputs.
        grounded = integral.solve(c.name, table, dataclasses.replace(node, c_store=1.0), d.n, d.dickson.fingers,
                                  d.amplitude_v, d.load_a, cload=c.params["cload"])
        error = 100 * (r.vout - TRANSIENT[c.name]) / TRANSIENT[c.name]
        error_grounded = 100 * (grounded.vout - TRANSIENT[c.name]) / TRANSIENT[c.name]
        print(f"{c.name:<10} {r.amplitude:.4f}   {r.swing:.4f}   {r.v_d:+.4f}   {r.vout:.3f}    "
              f"{TRANSIENT[c.name]:.2f}      {error:+.1f}%   {grounded.vout:.3f}                        "
              f"{error_grounded:+.1f}%")
    return 0


if __name__ == "__main__":
    sys.exit(main())
