"""The settle estimate against a hand calculation, attempt 0 and its own closed form (no ngspice)."""
from __future__ import annotations

import math

import pytest

from discus_pump.models import settle

STAGES = 5
C = 20e-12
CLOAD = 2e-12
ILOAD = 2e-6
T_MAX = 5e-6
EQUAL = [C] * STAGES


# HAND POINT
def test_estimate_matches_the_hand_calculation():
    # C_eff = 20 pF·(1² + 2² + ... + 10²)/10² + 2 pF = 20 pF·3.85 + 2 pF = 79 pF
    # V_T = 1.380649e-23·300.15/1.602176634e-19 = 25.865 mV, a = 2·5·1.3·V_T = 0.33624 V
    # V_f/a = 1.23/0.33624 = 3.6581, ln(1 - e^-3.6581) = ln(1 - 0.025783) = -0.026121
    # 0.1·V_f/a = 0.36581, ln(1 - e^-0.36581) = ln(1 - 0.69364) = -1.18299
    # C_eff·a/iload = 79e-12·0.33624/2e-6 = 13.282 us
    # t = 13.282 us·(-0.026121 + 1.18299) = 13.282 us·1.15687 = 15.4 us
    c = settle.c_eff(EQUAL, EQUAL, CLOAD)
    assert c == pytest.approx(79e-12, rel=1e-12)
    a = settle.tail_a(STAGES, 27)
    assert a == pytest.approx(0.33624, rel=1e-4)
    assert settle.estimate(c, 1.23, ILOAD, a) == pytest.approx(15.4e-6, rel=5e-3)


def test_tail_a_at_the_three_temperatures():
    for temp_c, a in ((-40, 0.26), (27, 0.34), (125, 0.45)):
        assert settle.tail_a(STAGES, temp_c) == pytest.approx(a, abs=0.005)


# ATTEMPT 0
@pytest.mark.parametrize("corner,temp_c,v_f,measured_us", [
    ("tt", 27, 1.2303, 18.80),
    ("slow_cold", -40, 0.4707, 21.21),
    ("fast_hot", 125, 2.5692, 13.96),
])
def test_estimate_within_25_percent_of_attempt_0(corner, temp_c, v_f, measured_us):
    t = settle.estimate(settle.c_eff(EQUAL, EQUAL, CLOAD), v_f, ILOAD, settle.tail_a(STAGES, temp_c))
    error_pct = 100 * (t * 1e6 - measured_us) / measured_us
    print(f"{corner}: t_settle_us = {t * 1e6:.2f}, measured_us = {measured_us:.2f}, error_pct = {error_pct:.1f}")
    assert abs(error_pct) < 25


# WEIGHTS
def test_first_coupling_capacitor_weighs_a_hundredth():
    couple = [C] + [0.0] * (STAGES - 1)
    assert settle.c_eff(couple, [0.0] * STAGES, 0.0) == pytest.approx(C * (1 / 10) ** 2, rel=1e-12)


def test_last_storage_capacitor_weighs_one():
    store = [0.0] * (STAGES - 1) + [C]
    assert settle.c_eff([0.0] * STAGES, store, 0.0) == pytest.approx(C, rel=1e-12)


def test_tapered_lists_weigh_by_order():
    # 2 stages, nodes 1 to 4 weigh 1/16, 4/16, 9/16, 16/16
    # large first: (20·1 + 10·4 + 4·9 + 2·16)/16 pF = 128/16 pF = 8 pF
    # large last: (4·1 + 2·4 + 20·9 + 10·16)/16 pF = 352/16 pF = 22 pF
    pf = 1e-12
    tapered = settle.c_eff([20 * pf, 4 * pf], [10 * pf, 2 * pf], 0.0)
    reversed_ = settle.c_eff([4 * pf, 20 * pf], [2 * pf, 10 * pf], 0.0)
    assert tapered == pytest.approx(8 * pf, rel=1e-12)
    assert reversed_ == pytest.approx(22 * pf, rel=1e-12)


# ALLOWED C_EFF
def test_allowed_c_eff_brackets_t_max():
    a = settle.tail_a(STAGES, -40)
    allowed = settle.allowed_c_eff(T_MAX, 1.0, ILOAD, a)
    print(f"slow_cold: allowed_c_eff_pf = {allowed * 1e12:.2f}")
    assert allowed == pytest.approx(34e-12, rel=0.05)
    assert settle.estimate(1.01 * allowed, 1.0, ILOAD, a) > T_MAX
    assert settle.estimate(0.99 * allowed, 1.0, ILOAD, a) < T_MAX


# REFUSALS
@pytest.mark.parametrize("argument", ["c_eff", "v_f", "iload", "a"])
@pytest.mark.parametrize("bad", [-1.0, 0.0, math.nan, math.inf])
def test_estimate_refuses_and_names_the_argument(argument, bad):
    good = {"c_eff": 79e-12, "v_f": 1.23, "iload": ILOAD, "a": 0.34}
    for function in (settle.estimate, settle.closed_form):
        with pytest.raises(ValueError, match=f"^{argument}: "):
            function(**(good | {argument: bad}))


@pytest.mark.parametrize("bad", [-1.0, 0.0, math.nan])
def test_allowed_c_eff_refuses_t_max(bad):
    with pytest.raises(ValueError, match="^t_max: "):
        settle.allowed_c_eff(bad, 1.0, ILOAD, 0.26)


@pytest.mark.parametrize("couple,store,cload,name", [
    ([C, -C], [C, C], CLOAD, r"couple\[1\]"),
    ([C, C], [math.nan, C], CLOAD, r"store\[0\]"),
    ([C, C], [C, C], -CLOAD, "cload"),
    ([C, C], [C, C], math.nan, "cload"),
    ([C, C], [C], CLOAD, "store"),
    ([], [], CLOAD, "couple"),
])
def test_c_eff_refuses_and_names_the_argument(couple, store, cload, name):
    with pytest.raises(ValueError, match=f"^{name}: "):
        settle.c_eff(couple, store, cload)


def test_tail_a_refuses_and_names_the_argument():
    with pytest.raises(ValueError, match="^stages: "):
        settle.tail_a(0, 27)
    with pytest.raises(ValueError, match="^n: "):
        settle.tail_a(STAGES, 27, n=math.nan)
    with pytest.raises(ValueError, match="^temp_c: "):
        settle.tail_a(STAGES, -300)


# CLOSED FORM
@pytest.mark.parametrize("c,v_f,iload,a", [
    (79e-12, 0.4707, 2e-6, 0.2612),
    (24e-12, 2.5692, 1e-6, 0.4460),
    (310e-12, 1.0, 5e-6, 0.1),
])
def test_integration_matches_the_closed_form(c, v_f, iload, a):
    assert settle.estimate(c, v_f, iload, a) == pytest.approx(settle.closed_form(c, v_f, iload, a), rel=1e-3)


# THE PUMP'S OWN TAIL
def exponential_curve(v_f: float, a: float, iload: float) -> list[tuple[float, float]]:
    return [(iload * k, v_f - a * math.log(k)) for k in settle.LOAD_MULTIPLES]


def test_curve_of_an_exponential_tail_is_the_closed_form():
    c_eff, v_f, iload, a = 10e-12, 1.6, 2e-6, 0.26
    t = settle.estimate_curve(c_eff, iload, exponential_curve(v_f, a, iload))
    assert t == pytest.approx(settle.closed_form(c_eff, v_f, iload, a), rel=1e-4)


def test_curve_in_either_order_gives_one_estimate():
    curve = exponential_curve(1.6, 0.3, 2e-6)
    assert settle.estimate_curve(1e-11, 2e-6, curve) == settle.estimate_curve(1e-11, 2e-6, curve[::-1])


def test_a_softer_tail_settles_later():
    # Doubling a from 0.26 to 0.52 V at V_f = 1.6 V and 10 pF, worked out:
    # C a / iload = 1.3 us, ln(1 - e^-6.154) - ln(1 - e^-0.6154) = -0.0021 + 0.7774, so 1.008 us;
    # C a / iload = 2.6 us, ln(1 - e^-3.077) - ln(1 - e^-0.3077) = -0.0472 + 1.3289, so 3.332 us.
    stiff = settle.estimate_curve(10e-12, 2e-6, exponential_curve(1.6, 0.26, 2e-6))
    soft = settle.estimate_curve(10e-12, 2e-6, exponential_curve(1.6, 0.52, 2e-6))
    assert stiff == pytest.approx(1.008e-6, rel=0.005)
    assert soft == pytest.approx(3.332e-6, rel=0.005)


@pytest.mark.parametrize("curve, match", [
    ([(2e-6, 1.6)], "at least two points"),
    ([(4e-6, 1.5), (8e-6, 1.4)], "the first at iload"),
    ([(2e-6, 1.6), (4e-6, 1.7)], "must fall"),
    ([(2e-6, 1.6), (4e-6, "1.5")], "must be a number"),
    ([(2e-6, -0.1), (4e-6, -0.2)], "not above 0"),
])
def test_curve_that_is_short_garbled_or_rising_fails(curve, match):
    with pytest.raises(ValueError, match=match):
        settle.estimate_curve(10e-12, 2e-6, curve)


def test_c_eff_pump_by_hand():
    # One stage: the middle node carries half of VOUT, the output all of it.
    # 4 pF x 1/4 + 2 pF x 1 + (0.2 + 0.2) pF x 1/4 + 0.4 pF x 1/4 + 1 pF.
    c = settle.c_eff_pump([4e-12], [2e-12], [0.2e-12], [0.2e-12], [0.4e-12], 1e-12)
    assert c == pytest.approx(4.2e-12)
    # Two stages: a p-well low in the chain weighs more than one high in it.
    low = settle.c_eff_pump([0, 0], [0, 0], [0, 0], [0, 0], [1e-12, 0], 0)
    high = settle.c_eff_pump([0, 0], [0, 0], [0, 0], [0, 0], [0, 1e-12], 0)
    assert (low, high) == (pytest.approx(0.5625e-12), pytest.approx(0.0625e-12))
    with pytest.raises(ValueError, match="one capacitance a stage"):
        settle.c_eff_pump([1e-12], [1e-12, 1e-12], [0], [0], [0], 0)
