"""The comparator benches as the build renders them, on a behavioural wake_comp."""
from __future__ import annotations

import math

import pytest

from discus_pump import benches

VDD, VWAKE, DVWAKE = 1.8, 0.8, 0.02
HEADER = f".param vdd={VDD} vwake={VWAKE} dvwake={DVWAKE}\n"


def ideal(vos: float = 0.0, hyst: float = 0.0, tau: float = 10e-9, i_low: float = 100e-9,
          i_high: float = 150e-9, inverted: bool = False) -> str:
    """A comparator that trips upwards at VREF + vos + hyst/2 and downwards at
    VREF + vos - hyst/2, with its flag behind an RC of tau, drawing i_low from VDD
    with the flag low and i_high with it high."""
    sense = "-" if inverted else ""
    return f"""
.subckt wake_comp VIN VREF WAKE VDD VSS
Bcmp n1 VSS V = V(VDD,VSS) * 0.5 * (1 + tanh({sense}(V(VIN) - V(VREF) - {vos:g} + {hyst:g} * (V(WAKE,VSS) / max(V(VDD,VSS), 0.1) - 0.5)) / 1e-5))
R1 n1 WAKE 1k
C1 WAKE VSS {tau / 1e3:g}
Bsup VDD VSS I = {i_low:g} + {i_high - i_low:g} * V(WAKE,VSS) / max(V(VDD,VSS), 0.1)
.ends wake_comp
"""


def run(deck: str, comparator: str) -> str:
    title, body = deck.split("\n", 1)
    return benches.run_ngspice(f"{title}\n{HEADER}{comparator}{body}")


# OFFSET
@pytest.mark.parametrize("vos,hyst", [(3e-3, 0.0), (-3e-3, 0.0), (2e-3, 4e-3), (-2e-3, 4e-3)])
def test_offset_reads_both_trip_points(vos, hyst):
    out = run(benches.render_offset(), ideal(vos, hyst, tau=1e-6))
    f = benches.parse_figures(out, benches.OFFSET_FIGURES, required=benches.OFFSET_FIGURES)
    up = f["vos_mv"] + f["hyst_mv"] / 2
    down = f["vos_mv"] - f["hyst_mv"] / 2
    assert up == pytest.approx(1e3 * (vos + hyst / 2), abs=0.5)
    assert down == pytest.approx(1e3 * (vos - hyst / 2), abs=0.5)


def test_offset_outside_the_ramps_is_not_printed():
    out = run(benches.render_offset(), ideal(1.2 * benches.OFFSET_SPAN_V))
    assert "vos_mv: not measured" in out
    with pytest.raises(ValueError, match="vos_mv"):
        benches.parse_figures(out, benches.OFFSET_FIGURES, required=("vos_mv",))


def test_offset_of_an_inverted_flag_is_not_printed():
    out = run(benches.render_offset(), ideal(inverted=True))
    with pytest.raises(ValueError):
        benches.parse_figures(out, benches.OFFSET_FIGURES, required=("vos_mv",))


# SUPPLY CURRENT
@pytest.mark.parametrize("i_low,i_high", [(100e-9, 150e-9), (150e-9, 100e-9)])
def test_iq_prints_the_low_flag_first(i_low, i_high):
    out = run(benches.render_iq(), ideal(i_low=i_low, i_high=i_high))
    low, high = benches.parse_repeated(out, "idd_na", 2)
    assert low == pytest.approx(1e9 * i_low, rel=1e-3)
    assert high == pytest.approx(1e9 * i_high, rel=1e-3)


def test_iq_with_an_inverted_flag_is_an_error():
    with pytest.raises(benches.NgspiceError, match="flag is not low"):
        run(benches.render_iq(), ideal(inverted=True))


# WAKE
def _wake(comparator: str, hold_us: float = 200.0) -> dict[str, float]:
    out = run(benches.render_wake(hold_us=hold_us), comparator)
    return benches.parse_figures(out, benches.WAKE_FIGURES, required=("correct_above", "correct_below"))


@pytest.mark.parametrize("vos,above,below", [
    (0.019, 1, 1), (0.021, 0, 1), (-0.019, 1, 1), (-0.021, 1, 0)])
def test_wake_just_inside_and_past_dvwake(vos, above, below):
    f = _wake(ideal(vos))
    assert (f["correct_above"], f["correct_below"]) == (above, below)


@pytest.mark.parametrize("hyst,correct", [(0.038, 1), (0.042, 0)])
def test_wake_counts_half_the_hysteresis(hyst, correct):
    f = _wake(ideal(0.0, hyst))
    assert (f["correct_above"], f["correct_below"]) == (correct, correct)


@pytest.mark.parametrize("vos", [5e-3, -5e-3])
def test_wake_delay_is_the_later_edge(vos):
    tau = 5e-6
    ramp = benches.WAKE_RAMP_US * 1e-6
    # The input crosses VREF + vos during each ramp of 120 mV; the RC then takes tau ln 2 to vdd/2.
    rise = tau * math.log(2) - ramp * (1 - (0.1 + vos) / 0.12)
    fall = tau * math.log(2) - ramp * (1 - (0.1 - vos) / 0.12)
    f = _wake(ideal(vos, tau=tau))
    assert f["delay_us"] == pytest.approx(1e6 * max(rise, fall), rel=0.01)


def test_wake_slower_than_the_hold_is_wrong():
    f = _wake(ideal(tau=400e-6), hold_us=200.0)
    assert f["correct_above"] == 0


# READERS
def test_repeated_figure_refuses_garbled_missing_and_extra_lines():
    good = "idd_na = 2.0e+02\nidd_na = 1.5e+02\n"
    assert benches.parse_repeated(good, "idd_na", 2) == [200.0, 150.0]
    for text, match in [("idd_na = 2.0e+02\nidd_na = 1.5e+02nA\n", "garbled"),
                        ("idd_na = 2.0e+02\n", "1 times"),
                        (good + "idd_na = 1.0e+02\n", "3 times"),
                        ("idd_na = nan\nidd_na = 1\n", "garbled"),
                        ("", "no ngspice output")]:
        with pytest.raises(ValueError, match=match):
            benches.parse_repeated(text, "idd_na", 2)
