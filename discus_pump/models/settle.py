"""The settle estimate of the multiplier's start-up tail, from a cold start to the 10 % band:
the eq. 12 tail with a = 2N n V_T, and the pump's own tail from the integral model."""
from __future__ import annotations

import math
import numbers
from collections.abc import Sequence
from dataclasses import dataclass

import numpy as np
from scipy.integrate import quad

BOLTZMANN = 1.380649e-23      # J/K
CHARGE = 1.602176634e-19      # C
ZERO_CELSIUS = 273.15         # K
SLOPE = 1.3                   # slope factor n of the tail figures, the same at every corner
BAND = 0.1                    # settle band, a share of V_f
RELATIVE_TOLERANCE = 1e-10    # of the quadrature


@dataclass(frozen=True)
class Settle:
    corner: str
    c_eff: float    # F
    v_f: float      # V
    iload: float    # A
    a: float        # V
    t: float        # s

    def line(self) -> str:
        return (f"{self.corner}: c_eff_pf = {self.c_eff * 1e12:.2f}, a = {self.a:.4f}, "
                f"v_f = {self.v_f:.4f}, t_settle_us = {self.t * 1e6:.2f}")


# INPUTS
def _number(name: str, value: object) -> float:
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name}: must be a number, got {type(value).__name__} {value!r}")
    v = float(value)
    if not math.isfinite(v):
        raise ValueError(f"{name}: must be finite, got {v!r}")
    return v


def _positive(name: str, value: object) -> float:
    v = _number(name, value)
    if v <= 0:
        raise ValueError(f"{name}: must be above 0, got {v!r}")
    return v


def _capacitance(name: str, value: object) -> float:
    v = _number(name, value)
    if v < 0:
        raise ValueError(f"{name}: must not be negative, got {v!r}")
    return v


# TAIL
def thermal_voltage(temp_c: float) -> float:
    """V_T = kT/q in volts at a temperature in degrees Celsius."""
    kelvin = _number("temp_c", temp_c) + ZERO_CELSIUS
    if kelvin <= 0:
        raise ValueError(f"temp_c: must lie above absolute zero, got {temp_c!r}")
    return BOLTZMANN * kelvin / CHARGE


def tail_a(stages: int, temp_c: float, n: float = SLOPE) -> float:
    """a = 2N·n·V_T, the voltage scale of the tail current iload·(e^((V_f - V)/a) - 1)."""
    if isinstance(stages, bool) or not isinstance(stages, numbers.Integral) or stages < 1:
        raise ValueError(f"stages: must be a whole number of at least 1, got {stages!r}")
    return 2 * int(stages) * _positive("n", n) * thermal_voltage(temp_c)


def c_eff(couple: Sequence[float], store: Sequence[float], cload: float) -> float:
    """Σ C_i·(i/2N)² over the 2N pump nodes, plus cload, in farads. Node 2k-1 is
    the middle node of stage k (couple[k-1]) and node 2k its output (store[k-1]),
    so the last storage capacitor sits on VOUT with weight 1."""
    stages = len(couple)
    if stages == 0:
        raise ValueError("couple: must hold one capacitance a stage, got none")
    if len(store) != stages:
        raise ValueError(f"store: must hold one capacitance a stage like couple, {stages}, got {len(store)}")

    nodes = 2 * stages
    total = 0.0
    for k in range(1, stages + 1):
        total += _capacitance(f"couple[{k - 1}]", couple[k - 1]) * ((2 * k - 1) / nodes) ** 2
        total += _capacitance(f"store[{k - 1}]", store[k - 1]) * (2 * k / nodes) ** 2
    return total + _capacitance("cload", cload)


# ESTIMATE
def _checked(c_eff: float, v_f: float, iload: float, a: float) -> tuple[float, float, float, float]:
    return _positive("c_eff", c_eff), _positive("v_f", v_f), _positive("iload", iload), _positive("a", a)


def _log_one_less_exp(u: float) -> float:
    """ln(1 - e^-u) for u > 0, each branch where it keeps its digits."""
    return math.log(-math.expm1(-u)) if u < math.log(2) else math.log1p(-math.exp(-u))


def estimate(c_eff: float, v_f: float, iload: float, a: float) -> float:
    """Seconds from V = 0 to (1 - BAND)·V_f, with dt = C_eff·dV / (iload·(e^((V_f - V)/a) - 1))
    integrated numerically."""
    c_eff, v_f, iload, a = _checked(c_eff, v_f, iload, a)

    # Written in e^-u so that a large V_f/a underflows to 0 instead of overflowing.
    def seconds_per_volt(v: float) -> float:
        u = (v_f - v) / a
        return c_eff / iload * math.exp(-u) / -math.expm1(-u)

    t, _ = quad(seconds_per_volt, 0.0, (1 - BAND) * v_f, epsabs=0.0, epsrel=RELATIVE_TOLERANCE, limit=200)
    return t


def closed_form(c_eff: float, v_f: float, iload: float, a: float) -> float:
    """t = C_eff·a/iload·(ln(1 - e^(-V_f/a)) - ln(1 - e^(-BAND·V_f/a))), in seconds."""
    c_eff, v_f, iload, a = _checked(c_eff, v_f, iload, a)
    return c_eff * a / iload * (_log_one_less_exp(v_f / a) - _log_one_less_exp(BAND * v_f / a))


def allowed_c_eff(t_max: float, v_f: float, iload: float, a: float) -> float:
    """The largest C_eff, in farads, whose estimate is t_max seconds."""
    t_max = _positive("t_max", t_max)
    per_farad = estimate(1.0, v_f, iload, a)
    if per_farad == 0:
        raise ValueError(f"v_f: with a = {a!r} V, {v_f!r} V makes the estimate underflow to 0 s at any C_eff")
    return t_max / per_farad


# THE PUMP'S OWN TAIL
# The load multiples at which the integral model gives the output that the pump holds
# while it delivers that current: its net charging current at each output voltage.
LOAD_MULTIPLES = (1.0, 1.25, 1.6, 2.0, 3.0, 5.0, 10.0, 30.0, 100.0)
INTEGRATION_POINTS = 4001


def c_eff_pump(couple: Sequence[float], store: Sequence[float], diodes_a: Sequence[float],
               diodes_b: Sequence[float], wells: Sequence[float], cload: float) -> float:
    """C_eff with every capacitance of the pump weighted by the square of the share of
    VOUT that it changes by: the capacitors to RF and VSS by (i/2N)², each diode across
    its two nodes by (1/2N)², each upper p-well between its middle node and VOUT by
    (1 - i/2N)², and cload by 1. Node 2k-1 is stage k's middle node, node 2k its output."""
    stages = len(couple)
    if stages == 0 or not all(len(x) == stages for x in (store, diodes_a, diodes_b, wells)):
        raise ValueError("couple, store, diodes_a, diodes_b and wells: must hold one capacitance a stage each")
    nodes = 2 * stages
    total = _capacitance("cload", cload)
    for k in range(1, stages + 1):
        middle, output = (2 * k - 1) / nodes, 2 * k / nodes
        total += _capacitance(f"couple[{k - 1}]", couple[k - 1]) * middle ** 2
        total += _capacitance(f"store[{k - 1}]", store[k - 1]) * output ** 2
        total += (_capacitance(f"diodes_a[{k - 1}]", diodes_a[k - 1])
                  + _capacitance(f"diodes_b[{k - 1}]", diodes_b[k - 1])) / nodes ** 2
        total += _capacitance(f"wells[{k - 1}]", wells[k - 1]) * (1 - middle) ** 2
    return total


def estimate_curve(c_eff: float, iload: float, curve: Sequence[tuple[float, float]]) -> float:
    """Seconds from V = 0 to (1 - BAND)·V_f, where V_f is the output at iload, with
    dt = C_eff·dV / (I(V) - iload) and I(V) the current that the pump delivers at output V,
    interpolated in ln I between the (current, output) points of `curve` and carried on
    exponentially below the lowest output."""
    c_eff, iload = _positive("c_eff", c_eff), _positive("iload", iload)
    points = sorted((_positive("current", i), _number("vout", v)) for i, v in curve)
    if len(points) < 2 or points[0][0] != iload:
        raise ValueError("curve: needs at least two points, the first at iload")
    volts = [v for _, v in points][::-1]
    logs = [math.log(i / iload) for i, _ in points][::-1]
    if any(b <= a for a, b in zip(volts, volts[1:])):
        raise ValueError("curve: the output must fall as the current rises")
    v_f = volts[-1]
    if v_f <= 0:
        raise ValueError(f"curve: the output at iload is {v_f!r} V, not above 0")
    top = (1 - BAND) * v_f
    slope = (logs[1] - logs[0]) / (volts[1] - volts[0])

    def seconds_per_volt(v: float) -> float:
        x = logs[0] + slope * (v - volts[0]) if v < volts[0] else float(np.interp(v, volts, logs))
        return c_eff / (iload * math.expm1(x))

    grid = np.linspace(0.0, top, INTEGRATION_POINTS)
    return float(np.trapezoid([seconds_per_volt(v) for v in grid], grid))


def at_corner_pump(corner: str, result, curve: Sequence[tuple[float, float]], cload: float,
                   iload: float) -> Settle:
    """The estimate of one corner from the integral model's result at iload (its stages'
    capacitors, diodes and p-wells) and its load curve; a is the curve's slope -dV/d ln I
    at iload."""
    c = c_eff_pump([s.c_couple for s in result.stages], [s.c_store for s in result.stages],
                   [s.c_a for s in result.stages], [s.c_b for s in result.stages],
                   [s.c_well for s in result.stages], cload)
    (i0, v0), (i1, v1) = sorted(curve)[:2]
    return Settle(corner, c, v0, iload, (v0 - v1) / math.log(i1 / i0), estimate_curve(c, iload, curve))
