"""The settle estimate of the multiplier's start-up tail, from a cold start to the 10 % band."""
from __future__ import annotations

import math
import numbers
from collections.abc import Sequence
from dataclasses import dataclass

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


def at_corner(corner: str, temp_c: float, couple: Sequence[float], store: Sequence[float], cload: float,
              v_f: float, iload: float, n: float = SLOPE) -> Settle:
    """The estimate of one corner, with a taken from the number of stages and the temperature."""
    c = c_eff(couple, store, cload)
    a = tail_a(len(couple), temp_c, n)
    return Settle(corner, c, v_f, iload, a, estimate(c, v_f, iload, a))
