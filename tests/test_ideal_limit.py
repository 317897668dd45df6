"""The rendered multiplier tends to 2N*V_RF with ideal switches and large capacitors.

Habilitation thesis (Gaubert 2007), chapter 3, section 3.1, eq. 7: an N-stage
Dickson multiplier of ideal diodes, with capacitors large beside every
parasitic and no load, settles at VOUT = 2N*V_RF. The test takes the netlist
that the tool renders for the design and only swaps, in this test bench, the
kit's devices for ideal ones: each diode-connected nfet becomes a diode of
emission coefficient 0.01 (its forward drop at the microamps of the start-up is
a few millivolts, and at the end of the run, with no load, its current tends
to zero) and each MIM array becomes a 1 nF capacitor.
"""
from __future__ import annotations

import dataclasses
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from discus_pump import design, render

ROOT = Path(__file__).resolve().parent.parent
V_RF = 1.0
F_RF = 1e6
PERIODS = 400

IDEAL = """
* Ideal stand-ins for the kit's devices: this test bench only.
.model dideal D(IS=1e-15 N=0.01 RS=1)
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b L=1 W=1 nf=1 m=1 ad=0 as=0 pd=0 ps=0
D1 d s dideal
.ends
.subckt sky130_fd_pr__cap_mim_m3_1 c1 c2 W=1 L=1 m=1
C1 c1 c2 1n
.ends
"""


def deck(n: int) -> str:
    d = design.load(ROOT / "designs" / "frontend_sky130.toml")
    d = dataclasses.replace(d, stages=(n, n), dickson=d.dickson.resized(n=n, l_um=0.15, fingers=50, couple_units=11,
                                                                         store_units=11))
    cell = render.render_dickson(d)
    period = 1 / F_RF
    tstop = PERIODS * period
    return f"""* ideal limit of the rendered dickson, N = {n}
{IDEAL}
{cell}
Vrf rf 0 sin(0 {V_RF} {F_RF})
Xdut rf vout 0 dickson
Rleak vout 0 1e12
.tran {period / 200} {tstop} 0 {period / 200} uic
.control
set num_threads=1
run
meas tran vout avg v(vout) from={tstop - 10 * period} to={tstop}
quit
.endc
.end
"""


def run_ngspice(text: str, where: Path) -> str:
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (where / "deck.sp").write_text(text)
    r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=where, capture_output=True, text=True,
                       env=dict(os.environ, OMP_NUM_THREADS="1"))
    out = r.stdout + r.stderr
    if r.returncode != 0 or re.search(r"^\s*Error", out, re.M):
        pytest.fail(f"ngspice failed (exit {r.returncode}):\n{out[-2000:]}")
    return out


@pytest.mark.parametrize("n", [1, 2, 3, 4, 5])
def test_output_tends_to_2n_vrf(n, tmp_path):
    out = run_ngspice(deck(n), tmp_path)
    m = re.search(r"^vout\s*=\s*([-+0-9.eE]+)", out, re.M)
    assert m, f"no vout in the ngspice output:\n{out[-2000:]}"
    vout = float(m.group(1))
    ideal = 2 * n * V_RF
    # Within 2 % below the limit, and never above it: a half-wave chain (N*V_RF)
    # or a stage missing (2(N-1)*V_RF) is far outside.
    assert 0.98 * ideal <= vout <= 1.001 * ideal, (n, vout, ideal)
