#!/usr/bin/env python3
"""The integral model of attempt 0's schematic beside its transient figures."""
import dataclasses
import sys
from pathlib import Path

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
    d = design.load(ROOT / "tests" / "cases" / "attempt0_extracted" / "design.toml")
    iv.write_tables(d, OUT, "python3 studies/model_attempt0/run.py")
    print("corner     V_a'     V_a''    V_D       VOUT     transient  error   VOUT, outputs as AC grounds  error")
    for c in kits.corners(d.kit):
        # The schematic: no wiring, and no plates, so the p-wells are left out.
        stages, _, _ = integral.design_parts(d, OUT / "models", c.name, wired=False)
        r = integral.solve(c.name, stages, None, d.amplitude_v, d.load_a, cload=c.params["cload"])
        # A storage capacitor of 1 F leaves no ripple on the stage outputs.
        grounded = integral.solve(c.name, [dataclasses.replace(s, c_store=1.0) for s in stages], None,
                                  d.amplitude_v, d.load_a, cload=c.params["cload"])
        error = 100 * (r.vout - TRANSIENT[c.name]) / TRANSIENT[c.name]
        error_grounded = 100 * (grounded.vout - TRANSIENT[c.name]) / TRANSIENT[c.name]
        inner = r.stages[len(r.stages) // 2]
        print(f"{c.name:<10} {inner.amplitude:.4f}   {inner.swing_b:.4f}   {inner.v_d_b:+.4f}   {r.vout:.3f}    "
              f"{TRANSIENT[c.name]:.2f}      {error:+.1f}%   {grounded.vout:.3f}                        "
              f"{error_grounded:+.1f}%")
    return 0


if __name__ == "__main__":
    sys.exit(main())
