"""The integral model of the multiplier: the mean of i_D(V_D + V_a'·cos θ) over one
RF period equals the output current, solved for each diode's DC bias V_D on the
diode's own I-V table; VOUT = -2N·V_D when every stage output is an AC ground.

The stage outputs are not quite AC grounds: the diodes' own capacitance couples
the middle nodes' swing onto them, in phase, so every diode but the first sees
the swing less that ripple. Each diode is solved at its own swing, and VOUT is
minus the sum of the 2N biases."""
from __future__ import annotations

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from .iv import ModelError, numbers

# QUADRATURE
# The midpoint rule over a whole period converges fast for a periodic integrand.
POINTS = 512
# The current is interpolated in asinh(i / I_SCALE), which is linear in v wherever
# the current is exponential, so a 5 mV table costs no accuracy in weak inversion.
I_SCALE = 1e-18
MAX_STEP_V = 0.005
# Fixed point on the bias-dependent middle-node capacitance.
ITERATIONS = 50
TOLERANCE_V = 1e-7


@dataclass(frozen=True)
class IVTable:
    v: np.ndarray
    i: np.ndarray
    source: str

    def current(self, v: np.ndarray) -> np.ndarray:
        if v.min() < self.v[0] or v.max() > self.v[-1]:
            raise ModelError(f"{self.source}: the model asked for {v.min():.4f} to {v.max():.4f} V, "
                             f"outside the table's {self.v[0]:.4f} to {self.v[-1]:.4f} V")
        y = np.arcsinh(self.i / I_SCALE)
        return I_SCALE * np.sinh(np.interp(v, self.v, y))


@dataclass(frozen=True)
class NodeTable:
    bias: np.ndarray
    c_diodes: np.ndarray
    c_well: np.ndarray
    c_couple: float
    c_store: float
    pwell_source: str
    source: str

    def at(self, v_d: float) -> tuple[float, float]:
        if not self.bias[0] <= v_d <= self.bias[-1]:
            raise ModelError(f"{self.source}: V_D = {v_d:.4f} V lies outside the table's "
                             f"{self.bias[0]:.3f} to {self.bias[-1]:.3f} V")
        return float(np.interp(v_d, self.bias, self.c_diodes)), float(np.interp(v_d, self.bias, self.c_well))


@dataclass(frozen=True)
class Result:
    corner: str
    stages: int
    amplitude: float       # V_a', the swing of each middle node, V
    swing: float           # across every diode but the first and the last, V
    swing_last: float      # across the last diode, whose cathode is VOUT, V
    c_couple: float        # F
    c_store: float         # F
    c_diodes: float        # F, both diodes of a stage at the bias v_d
    c_well: float          # F, the upper diode's p-well
    v_d: float             # DC anode-to-cathode voltage of the inner diodes, V
    vout: float            # V

    @property
    def c_node(self) -> float:
        return self.c_diodes + self.c_well


# TABLES
def load_iv(path: Path) -> IVTable:
    """An I-V table as iv.py writes it; any fault raises ModelError naming the file."""
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ModelError(f"no I-V table {path}; make build writes it") from None
    except OSError as e:
        raise ModelError(f"{path} can't be read: {e.strerror}") from None
    rows, header = [], False
    for n, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        if not header:
            if line != "v_ak_V,i_a_A":
                raise ModelError(f"{path}:{n}: expected the header v_ak_V,i_a_A, got {line!r}")
            header = True
            continue
        words = line.split(",")
        if len(words) != 2:
            raise ModelError(f"{path}:{n}: expected two columns, got {line!r}")
        rows.append(numbers(words, f"{path}:{n}"))
    if len(rows) < 2:
        raise ModelError(f"{path}: holds {len(rows)} points, not a table")
    data = np.array(rows)
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        raise ModelError(f"{path}: the voltages do not rise from row to row")
    if steps.max() > MAX_STEP_V * (1 + 1e-6):
        raise ModelError(f"{path}: a step of {steps.max() * 1e3:.2f} mV, more than {MAX_STEP_V * 1e3:g} mV")
    return IVTable(v=data[:, 0], i=data[:, 1], source=str(path))


def load_node(path: Path) -> NodeTable:
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise ModelError(f"no capacitance table {path}; make build writes it") from None
    except (OSError, ValueError) as e:
        raise ModelError(f"{path} can't be read: {e}") from None
    try:
        bias = np.array(data["bias_V"], dtype=float)
        c_diodes = np.array(data["c_diodes_F"], dtype=float)
        c_well = np.array(data["c_well_F"], dtype=float)
        c_couple = float(data["c_couple_F"])
        c_store = float(data["c_store_F"])
        pwell = str(data["pwell"]["source"])
    except (KeyError, TypeError, ValueError):
        raise ModelError(f"{path}: needs bias_V, c_diodes_F, c_well_F, c_couple_F, c_store_F and pwell") from None
    if not (len(bias) == len(c_diodes) == len(c_well) >= 2):
        raise ModelError(f"{path}: the bias and capacitance lists differ in length or hold fewer than 2 points")
    if not (np.all(np.isfinite(bias)) and np.all(np.isfinite(c_diodes)) and np.all(np.isfinite(c_well))
            and math.isfinite(c_couple) and math.isfinite(c_store)):
        raise ModelError(f"{path}: a value is not finite")
    if np.any(np.diff(bias) <= 0):
        raise ModelError(f"{path}: the biases do not rise")
    if c_couple <= 0 or c_store <= 0 or np.any(c_diodes <= 0) or np.any(c_well < 0):
        raise ModelError(f"{path}: a capacitance is not positive")
    return NodeTable(bias, c_diodes, c_well, c_couple, c_store, pwell, str(path))


# SOLVER
def mean_current(table: IVTable, v_d: float, amplitude: float, fingers: int = 1) -> float:
    theta = (np.arange(POINTS) + 0.5) * (2 * math.pi / POINTS)
    return fingers * float(np.mean(table.current(v_d + amplitude * np.cos(theta))))


def solve_bias(table: IVTable, amplitude: float, i_out: float, fingers: int = 1) -> float:
    """V_D at which the mean diode current over a period equals i_out."""
    if not amplitude > 0:
        raise ModelError(f"the amplitude on the diodes must be above 0, got {amplitude!r}")
    low, high = table.v[0] + amplitude, table.v[-1] - amplitude
    if low >= high:
        raise ModelError(f"{table.source}: spans {table.v[-1] - table.v[0]:.3f} V, "
                         f"less than twice the amplitude {amplitude:.4f} V")
    f_low = mean_current(table, low, amplitude, fingers) - i_out
    f_high = mean_current(table, high, amplitude, fingers) - i_out
    if not (f_low < 0 < f_high):
        raise ModelError(f"{table.source}: does not bracket the solution: with {amplitude:.4f} V the mean "
                         f"current runs from {f_low + i_out:.4g} A to {f_high + i_out:.4g} A, the output takes {i_out:.4g} A")
    try:
        v_d, info = brentq(lambda v: mean_current(table, v, amplitude, fingers) - i_out, low, high,
                           xtol=1e-10, maxiter=200, full_output=True, disp=False)
    except (ValueError, RuntimeError) as e:
        raise ModelError(f"{table.source}: the solver failed: {e}") from None
    if not info.converged:
        raise ModelError(f"{table.source}: the solver did not converge in {info.iterations} iterations ({info.flag})")
    return float(v_d)


def amplitude_on_diode(v_a: float, c_couple: float, c_par: float, c_node: float) -> float:
    """V_a' = V_a·C/(C + C_par + C_node)."""
    return v_a * c_couple / (c_couple + c_par + c_node)


def output_ripple(amplitude: float, c_diodes: float, c_well: float, c_store: float, cload: float,
                  stages: int) -> tuple[float, float]:
    """The in-phase swing of an inner stage output and of VOUT. An inner output
    takes half of each neighbouring stage's diode capacitance; VOUT takes half of
    the last stage's and every upper p-well's junction through the deep n-well."""
    inner = amplitude * c_diodes / (c_store + c_diodes)
    coupled = c_diodes / 2 + stages * c_well
    return inner, amplitude * coupled / (c_store + cload + coupled)


def solve(corner: str, iv: IVTable, node: NodeTable, stages: int, fingers: int, v_a: float, i_out: float,
          cload: float = 0.0, c_par: float = 0.0, iterations: int = ITERATIONS) -> Result:
    """The static condition with the middle-node capacitance taken at the inner
    diodes' own bias, found by a fixed point on that bias."""
    if stages < 1:
        raise ModelError(f"stages must be at least 1, got {stages}")
    v_d, step = 0.0, float("nan")
    for _ in range(iterations):
        c_diodes, c_well = node.at(v_d)
        amplitude = amplitude_on_diode(v_a, node.c_couple, c_par, c_diodes + c_well)
        ripple, ripple_last = output_ripple(amplitude, c_diodes, c_well, node.c_store, cload, stages)
        new = solve_bias(iv, amplitude - ripple, i_out, fingers)
        if abs(new - v_d) < TOLERANCE_V:
            break
        step, v_d = abs(new - v_d), new
    else:
        raise ModelError(f"{corner}: the bias did not settle in {iterations} iterations "
                         f"(last step {step * 1e3:.3g} mV)")
    c_diodes, c_well = node.at(new)
    first = solve_bias(iv, amplitude, i_out, fingers)
    last = solve_bias(iv, amplitude - ripple_last, i_out, fingers)
    biases = [first] + [new] * (2 * stages - 2) + [last] if stages > 1 else [first, last]
    return Result(corner, stages, amplitude, amplitude - ripple, amplitude - ripple_last, node.c_couple,
                  node.c_store, c_diodes, c_well, new, -sum(biases))


def least_vout(results: list[Result]) -> Result:
    """The corner whose model VOUT is least; the first of equals."""
    if not results:
        raise ModelError("no corner was modelled")
    return min(results, key=lambda r: r.vout)
