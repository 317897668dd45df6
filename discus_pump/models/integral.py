"""The integral model of the multiplier: the mean of i_D(V_D + V_a'·cos θ) over one
RF period equals the output current, solved for each diode's DC bias V_D on the
diode's own I-V table; VOUT is minus the sum of the 2N biases.

Each stage has its own diodes and capacitors. A middle node swings by its coupling
capacitor against the diodes' charge swing and the upper p-well's junction. The
stage outputs are not quite AC grounds: the diodes' capacitance couples the middle
nodes' swing onto them, in phase, so every diode but the first sees its middle
node's swing less the ripple of the output it touches."""
from __future__ import annotations

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from ..layout import plan
from ..layout.plan import NO_WIRING, Wiring
from ..design import STAGE_KEYS
from .iv import ModelError, numbers, table_names

# QUADRATURE
# The midpoint rule over a whole period converges fast for a periodic integrand.
POINTS = 512
# The current is interpolated in asinh(i / I_SCALE), which is linear in v wherever
# the current is exponential, so a 5 mV table costs no accuracy in weak inversion.
I_SCALE = 1e-18
MAX_STEP_V = 0.005
# Fixed point on the bias-dependent capacitances.
ITERATIONS = 50
TOLERANCE_V = 1e-7
HEADER = "v_ak_V,i_a_A,c_a_F,q_a_C"


@dataclass(frozen=True)
class DiodeTable:
    """One finger: anode current, capacitance at the carrier and anode charge over v_ak."""
    v: np.ndarray
    i: np.ndarray
    c: np.ndarray
    q: np.ndarray
    source: str

    def _inside(self, low: float, high: float) -> None:
        if low < self.v[0] or high > self.v[-1]:
            raise ModelError(f"{self.source}: the model asked for {low:.4f} to {high:.4f} V, "
                             f"outside the table's {self.v[0]:.4f} to {self.v[-1]:.4f} V")

    def current(self, v: np.ndarray) -> np.ndarray:
        self._inside(float(np.min(v)), float(np.max(v)))
        y = np.arcsinh(self.i / I_SCALE)
        return I_SCALE * np.sinh(np.interp(v, self.v, y))

    def capacitance(self, v_d: float, swing: float) -> float:
        """ΔQ/ΔV of one finger over v_d ± swing; the small-signal value when swing is 0."""
        if swing < 0:
            raise ModelError(f"{self.source}: a negative swing {swing:.4f} V")
        self._inside(v_d - swing, v_d + swing)
        if swing < 1e-6:
            return float(np.interp(v_d, self.v, self.c))
        return float((np.interp(v_d + swing, self.v, self.q) - np.interp(v_d - swing, self.v, self.q)) / (2 * swing))


@dataclass(frozen=True)
class Plates:
    """One unit of each capacitor, and the p-well junction by area and perimeter over
    its reverse bias."""
    c_couple_unit: float
    c_store_unit: float
    reverse: np.ndarray
    c_area: np.ndarray
    c_perimeter: np.ndarray
    source: str
    perimeter_less_um: float = 0.0   # the kit's model counts the p-well's perimeter less this

    def well(self, area_um2: float, perimeter_um: float, reverse_v: float) -> float:
        if not self.reverse[0] <= reverse_v <= self.reverse[-1]:
            raise ModelError(f"{self.source}: a p-well reverse bias of {reverse_v:.4f} V lies outside the table's "
                             f"{self.reverse[0]:.3f} to {self.reverse[-1]:.3f} V")
        return float(area_um2 * np.interp(reverse_v, self.reverse, self.c_area)
                     + max(perimeter_um - self.perimeter_less_um, 0.0)
                     * np.interp(reverse_v, self.reverse, self.c_perimeter))


@dataclass(frozen=True)
class StageParts:
    """What the model takes of one stage: both diodes' table and fingers, its two
    capacitors, its upper diode's p-well, and its wiring."""
    table: DiodeTable
    fingers: int
    c_couple: float
    c_store: float
    pwell_area_um2: float = 0.0
    pwell_perimeter_um: float = 0.0
    wiring: Wiring = NO_WIRING


@dataclass(frozen=True)
class StageResult:
    amplitude: float       # V_a', the middle node's swing, V
    swing_a: float         # across the lower diode DkA, V
    swing_b: float         # across the upper diode DkB, V
    v_d_a: float           # DC anode-to-cathode voltage of DkA, V
    v_d_b: float
    c_a: float             # DkA's charge swing over its voltage swing, all fingers, F
    c_b: float
    c_well: float          # DkB's p-well junction, F
    c_couple: float
    c_store: float
    c_wire: float = 0.0    # the middle node's wiring but that to RF, F

    @property
    def c_diodes(self) -> float:
        return self.c_a + self.c_b


@dataclass(frozen=True)
class Result:
    corner: str
    stages: tuple[StageResult, ...]
    vout: float            # V
    ripple_out: float      # VOUT's in-phase swing, V

    @property
    def n(self) -> int:
        return len(self.stages)


# TABLES
def load_diode(path: Path) -> DiodeTable:
    """A diode table as iv.py writes it; any fault raises ModelError naming the file."""
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ModelError(f"no diode table {path}; make build writes it") from None
    except OSError as e:
        raise ModelError(f"{path} can't be read: {e.strerror}") from None
    rows, header = [], False
    for n, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        if not header:
            if line != HEADER:
                raise ModelError(f"{path}:{n}: expected the header {HEADER}, got {line!r}")
            header = True
            continue
        words = line.split(",")
        if len(words) != 4:
            raise ModelError(f"{path}:{n}: expected four columns, got {line!r}")
        rows.append(numbers(words, f"{path}:{n}"))
    if len(rows) < 2:
        raise ModelError(f"{path}: holds {len(rows)} points, not a table")
    data = np.array(rows)
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        raise ModelError(f"{path}: the voltages do not rise from row to row")
    if steps.max() > MAX_STEP_V * (1 + 1e-6):
        raise ModelError(f"{path}: a step of {steps.max() * 1e3:.2f} mV, more than {MAX_STEP_V * 1e3:g} mV")
    if np.any(data[:, 2] <= 0):
        raise ModelError(f"{path}: a capacitance at or below zero")
    if np.any(np.diff(data[:, 3]) <= 0):
        raise ModelError(f"{path}: the charge does not rise with the voltage")
    return DiodeTable(v=data[:, 0], i=data[:, 1], c=data[:, 2], q=data[:, 3], source=str(path))


def _json(path: Path, what: str):
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise ModelError(f"no {what} {path}; make build writes it") from None
    except (OSError, ValueError) as e:
        raise ModelError(f"{path} can't be read: {e}") from None


def load_plates(path: Path) -> Plates:
    data = _json(path, "capacitor table")
    try:
        couple = float(data["c_couple_unit_F"])
        store = float(data["c_store_unit_F"])
        reverse = np.array(data["well_reverse_V"], dtype=float)
        area = np.array(data["well_c_area_F_per_um2"], dtype=float)
        perimeter = np.array(data["well_c_perimeter_F_per_um"], dtype=float)
        less = float(data["well_perimeter_less_um"])
    except (KeyError, TypeError, ValueError):
        raise ModelError(f"{path}: needs c_couple_unit_F, c_store_unit_F, the well's reverse_V, "
                         "c_area and c_perimeter lists and its perimeter_less_um") from None
    if not (len(reverse) == len(area) == len(perimeter) >= 2):
        raise ModelError(f"{path}: the well lists differ in length or hold fewer than 2 points")
    if not all(np.all(np.isfinite(x)) for x in (reverse, area, perimeter)) or not (
            math.isfinite(couple) and math.isfinite(store) and math.isfinite(less) and less >= 0):
        raise ModelError(f"{path}: a value is not finite")
    if np.any(np.diff(reverse) <= 0):
        raise ModelError(f"{path}: the reverse biases do not rise")
    if couple <= 0 or store <= 0 or np.any(area <= 0) or np.any(perimeter <= 0):
        raise ModelError(f"{path}: a capacitance is not positive")
    return Plates(couple, store, reverse, area, perimeter, str(path), less)


def load_pwells(path: Path, stages: int) -> tuple[list[dict], str]:
    """The upper diodes' p-wells that the tables were made with, and where they came from."""
    data = _json(path, "p-well file")
    wells = data.get("pwells") if isinstance(data, dict) else None
    if not isinstance(wells, list) or len(wells) != stages:
        raise ModelError(f"{path}: needs one p-well a stage, {stages}")
    for k, w in enumerate(wells, 1):
        ok = isinstance(w, dict) and all(isinstance(w.get(key), (int, float)) and not isinstance(w.get(key), bool)
                                         and w[key] > 0 for key in ("area_um2", "perimeter_um"))
        if not ok or not isinstance(w.get("source"), str):
            raise ModelError(f"{path}: p-well {k} needs a source and a positive area_um2 and perimeter_um")
    return wells, wells[0]["source"]


def same_sizes(design, path: Path) -> None:
    """Raises ModelError naming the first key of the design whose value differs from
    the one that the plates table at `path` and the diode tables beside it were made
    for, so that the model never solves one design on another's tables."""
    data = _json(path, "capacitor table")
    made = data.get("dickson") if isinstance(data, dict) else None
    stages = made.get("stages") if isinstance(made, dict) else None
    if not isinstance(stages, list) or not all(isinstance(s, dict) for s in stages):
        raise ModelError(f"{path}: names no sizes of the design it was made for; make build writes them")

    def differs(key: str, ours, theirs, where: str = "") -> ModelError:
        shown = f"{ours:g}" if isinstance(ours, (int, float)) else repr(ours)
        return ModelError(f"{key} = {shown}{where} of {design.path} differs from {theirs!r} of the tables "
                          f"{path}, which were made for another design; make build makes this design's tables")

    if data.get("frequency_hz") != design.frequency_hz:
        raise differs("frequency_hz", design.frequency_hz, data.get("frequency_hz"))
    if len(stages) != design.n:
        raise differs("stages", design.n, len(stages))
    d = design.dickson
    for key in STAGE_KEYS:
        for k, (ours, theirs) in enumerate(zip(d.stages, stages), 1):
            if getattr(ours, key) != theirs.get(key):
                raise differs(f"dickson.{key}", getattr(ours, key), theirs.get(key), f" (stage {k})")
    for key in ("unit_w_um", "body_tie", "couple_unit_um", "store_unit_um"):
        if getattr(d, key) != made.get(key):
            raise differs(f"dickson.{key}", getattr(d, key), made.get(key))


def design_parts(design, models: Path, corner: str, wired: bool = True) -> tuple[list[StageParts], Plates, str]:
    """The stages of a built design at a corner, from its tables in `models`; with
    `wired`, each stage carries the placement plan's wiring (the laid-out cell), and
    without it none (the schematic). Tables made for other sizes raise ModelError."""
    plates_name, diode_names = table_names(design, corner)
    same_sizes(design, models / plates_name)
    plates = load_plates(models / plates_name)
    wells, source = load_pwells(models / "pwells.json", design.n)
    try:
        wires = plan.wiring(design) if wired else [NO_WIRING] * design.n
    except plan.PlanError as e:
        raise ModelError(str(e)) from None
    parts = [StageParts(load_diode(models / name), s.fingers, s.couple_units * plates.c_couple_unit,
                        s.store_units * plates.c_store_unit, w["area_um2"], w["perimeter_um"], wire)
             for name, s, w, wire in zip(diode_names, design.dickson.stages, wells, wires)]
    return parts, plates, source


# SOLVER
def mean_current(table: DiodeTable, v_d: float, amplitude: float, fingers: int = 1) -> float:
    theta = (np.arange(POINTS) + 0.5) * (2 * math.pi / POINTS)
    return fingers * float(np.mean(table.current(v_d + amplitude * np.cos(theta))))


def solve_bias(table: DiodeTable, amplitude: float, i_out: float, fingers: int = 1) -> float:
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


def solve(corner: str, parts: list[StageParts], plates: Plates | None, v_a: float, i_out: float,
          cload: float = 0.0, c_par: float = 0.0, iterations: int = ITERATIONS) -> Result:
    """The static condition at every diode, each at its own swing, with the diodes'
    charge swing and the p-wells' junctions taken at the biases found: a fixed point
    on the 2N biases. Without plates the p-wells are left out."""
    n = len(parts)
    if n < 1:
        raise ModelError("stages must be at least 1, got 0")
    biases = np.full(2 * n, -0.1)
    swings = np.full(2 * n, v_a)
    step = float("nan")
    wire = [p.wiring for p in parts]
    for _ in range(iterations):
        # The wiring across a diode stands beside its charge swing; that to VOUT beside
        # the p-well; that to RF beside the coupling capacitor.
        c_a = [p.fingers * p.table.capacitance(biases[2 * k], swings[2 * k]) for k, p in enumerate(parts)]
        c_b = [p.fingers * p.table.capacitance(biases[2 * k + 1], swings[2 * k + 1]) for k, p in enumerate(parts)]
        a_side = [c_a[k] + wire[k].across_a for k in range(n)]
        b_side = [c_b[k] + wire[k].across_b for k in range(n)]
        # The deep n-well sits on VOUT; stage k's upper p-well on its middle node.
        wells = []
        for k, p in enumerate(parts):
            reverse = -float(np.sum(biases[2 * k + 1:]))
            wells.append(plates.well(p.pwell_area_um2, p.pwell_perimeter_um, reverse) if plates is not None else 0.0)
        to_vout = [wells[k] + wire[k].vout for k in range(n)]
        amplitude = [amplitude_on_diode(v_a, p.c_couple + wire[k].rf, c_par + wire[k].ground,
                                        a_side[k] + b_side[k] + to_vout[k])
                     for k, p in enumerate(parts)]
        ripple = [(b_side[k] * amplitude[k] + a_side[k + 1] * amplitude[k + 1])
                  / (parts[k].c_store + wire[k].output + b_side[k] + a_side[k + 1])
                  for k in range(n - 1)]
        coupled = b_side[-1] * amplitude[-1] + sum(c * a for c, a in zip(to_vout, amplitude))
        ripple.append(coupled / (parts[-1].c_store + wire[-1].out_ground + cload + b_side[-1] + sum(to_vout)))
        new_swings = np.array([x for k in range(n) for x in (amplitude[k] - (ripple[k - 1] if k else 0.0),
                                                             amplitude[k] - ripple[k])])
        new = np.array([solve_bias(parts[j // 2].table, new_swings[j], i_out, parts[j // 2].fingers)
                        for j in range(2 * n)])
        step = float(np.max(np.abs(new - biases)))
        biases, swings = new, new_swings
        if step < TOLERANCE_V:
            break
    else:
        raise ModelError(f"{corner}: the biases did not settle in {iterations} iterations "
                         f"(last step {step * 1e3:.3g} mV)")
    stages = tuple(StageResult(*(float(x) for x in (amplitude[k], swings[2 * k], swings[2 * k + 1], biases[2 * k],
                                                    biases[2 * k + 1], c_a[k], c_b[k], wells[k], parts[k].c_couple,
                                                    parts[k].c_store, wire[k].middle))) for k in range(n))
    return Result(corner, stages, -float(np.sum(biases)), float(ripple[-1]))


def least_vout(results: list[Result]) -> Result:
    """The corner whose model VOUT is least; the first of equals."""
    if not results:
        raise ModelError("no corner was modelled")
    return min(results, key=lambda r: r.vout)


def load_curve(corner: str, parts: list[StageParts], plates: Plates | None, v_a: float, i_out: float,
               multiples: tuple[float, ...], cload: float = 0.0) -> tuple[Result, list[tuple[float, float]]]:
    """The model at i_out, and the (current, VOUT) points at each multiple of i_out: the
    output that the pump holds while it delivers that current. A multiple that the pump
    can't carry ends the curve there."""
    first = solve(corner, parts, plates, v_a, i_out, cload=cload)
    curve = [(i_out, first.vout)]
    for k in multiples:
        if k == 1.0:
            continue
        try:
            r = solve(corner, parts, plates, v_a, i_out * k, cload=cload)
        except ModelError:
            break
        curve.append((i_out * k, r.vout))
    return first, curve
