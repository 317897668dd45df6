"""The integral model's solver on I-V tables of known answer (no ngspice)."""
from __future__ import annotations

import json
import math
from pathlib import Path

import numpy as np
import pytest
from scipy.special import i0

from discus_pump.models import integral
from discus_pump.models.iv import ModelError

# The point worked out step by step in doc/models.md.
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
T_KELVIN = 300.15
N_IDEALITY = 1.3
I_S = 1e-9
I_OUT = 2e-6
AMPLITUDE = 0.45
STAGES = 5
HAND_VOUT = 1.2022

NVT = N_IDEALITY * BOLTZMANN * T_KELVIN / CHARGE


def exponential_table(first: float = -1.2, last: float = 0.8, step: float = 0.005) -> integral.IVTable:
    v = np.round(np.arange(first, last + step / 2, step), 9)
    return integral.IVTable(v=v, i=I_S * np.expm1(v / NVT), source="exponential")


def closed_form(amplitude: float = AMPLITUDE, i_out: float = I_OUT, stages: int = STAGES) -> float:
    """Eq. 12 of the thesis written with 2N: I_DC = I_S·(I0(x)·e^(-V_DC/(2N·n·V_T)) - 1)."""
    return 2 * stages * NVT * math.log(I_S * i0(amplitude / NVT) / (i_out + I_S))


def node_table(c_diodes: float = 0.5e-12, c_well: float = 0.1e-12, c_couple: float = 20e-12,
               c_store: float = 20e-12) -> integral.NodeTable:
    bias = np.linspace(-1.0, 0.0, 51)
    return integral.NodeTable(bias, np.full(51, c_diodes), np.full(51, c_well), c_couple, c_store, "planned", "test")


# BESSEL ORACLE
def test_closed_form_matches_the_hand_computed_point():
    assert closed_form() == pytest.approx(HAND_VOUT, abs=1e-4)


def test_solver_matches_eq12_with_2n_within_a_tenth_of_a_percent():
    v_d = integral.solve_bias(exponential_table(), AMPLITUDE, I_OUT)
    vout = -2 * STAGES * v_d
    assert vout == pytest.approx(closed_form(), rel=1e-3)
    # The printed form of eqs. 11, 12 and 15 (exponent V_DC/(N·n·V_T)) gives half of it.
    assert abs(vout - closed_form() / 2) > 0.4 * vout


@pytest.mark.parametrize("amplitude,i_out", [(0.3, 1e-7), (0.5, 5e-6), (0.45, 0.0)])
def test_solver_matches_eq12_elsewhere(amplitude, i_out):
    v_d = integral.solve_bias(exponential_table(), amplitude, i_out)
    assert -2 * STAGES * v_d == pytest.approx(closed_form(amplitude, i_out), rel=1e-3)


def test_ideal_switch_tends_to_2n_va():
    v = np.round(np.arange(-1.2, 0.8005, 0.001), 9)
    table = integral.IVTable(v=v, i=np.where(v > 0, 10.0 * v, 1e-15 * v), source="switch")
    vout = -2 * STAGES * integral.solve_bias(table, 0.5, 2e-6)
    assert vout == pytest.approx(2 * STAGES * 0.5, rel=2e-3)
    assert vout < 2 * STAGES * 0.5


def test_vout_falls_as_the_load_rises():
    table = exponential_table()
    vouts = [-2 * STAGES * integral.solve_bias(table, AMPLITUDE, i) for i in (1e-7, 1e-6, 2e-6, 5e-6, 2e-5)]
    assert all(a > b for a, b in zip(vouts, vouts[1:]))


def test_fingers_scale_the_current():
    table = exponential_table()
    one = integral.solve_bias(table, AMPLITUDE, I_OUT / 50)
    fifty = integral.solve_bias(table, AMPLITUDE, I_OUT, fingers=50)
    assert fifty == pytest.approx(one, abs=1e-6)


# BRACKETING
def test_a_table_just_short_of_bracketing_fails_and_just_long_enough_passes():
    v_d = -closed_form() / (2 * STAGES)
    # The solution needs the table up to v_d + amplitude; the bracket's upper end
    # is the table's end less the amplitude.
    short = exponential_table(last=round(v_d + AMPLITUDE - 0.002, 3), step=0.001)
    with pytest.raises(ModelError, match="does not bracket"):
        integral.solve_bias(short, AMPLITUDE, I_OUT)
    enough = exponential_table(last=round(v_d + AMPLITUDE + 0.002, 3), step=0.001)
    assert integral.solve_bias(enough, AMPLITUDE, I_OUT) == pytest.approx(v_d, abs=1e-4)


def test_a_table_narrower_than_the_swing_fails():
    with pytest.raises(ModelError, match="less than twice the amplitude"):
        integral.solve_bias(exponential_table(first=-0.4, last=0.4), 0.45, I_OUT)


def test_no_extrapolation_outside_the_table():
    with pytest.raises(ModelError, match="outside the table"):
        exponential_table().current(np.array([0.0, 0.81]))


def test_a_load_that_no_bias_can_carry_fails():
    with pytest.raises(ModelError, match="does not bracket"):
        integral.solve_bias(exponential_table(), AMPLITUDE, 10.0)


# FIXED POINT
def test_solve_with_outputs_as_ac_grounds_is_eq12_at_the_divided_amplitude():
    # A storage capacitor of 1 F leaves no ripple on the stage outputs.
    r = integral.solve("tt", exponential_table(), node_table(c_store=1.0), STAGES, 1, 0.5, I_OUT)
    assert r.amplitude == pytest.approx(0.5 * 20 / 20.6, rel=1e-9)
    assert r.swing == pytest.approx(r.amplitude, rel=1e-9)
    assert r.vout == pytest.approx(closed_form(r.amplitude), rel=1e-3)
    assert r.c_node == pytest.approx(0.6e-12)


def test_solve_takes_the_output_ripple_off_every_diode_but_the_first():
    """V_a' = 0.5 x 20 / 20.6 = 0.485437 V. An inner output takes 0.5 / (20 + 0.5) of
    it, 11.840 mV; VOUT takes (0.25 + 5 x 0.1) / (20 + 2 + 0.75) of it, 16.003 mV.
    The first diode sees V_a', the next eight V_a' - 11.840 mV, the last
    V_a' - 16.003 mV, and VOUT is the sum of their eq. 12 shares."""
    r = integral.solve("tt", exponential_table(), node_table(), STAGES, 1, 0.5, I_OUT, cload=2e-12)
    assert r.amplitude == pytest.approx(0.485437, abs=1e-6)
    assert r.amplitude - r.swing == pytest.approx(0.011840, abs=1e-6)
    assert r.amplitude - r.swing_last == pytest.approx(0.016003, abs=1e-6)
    share = [closed_form(a) / (2 * STAGES) for a in (r.amplitude, r.swing, r.swing_last)]
    assert r.vout == pytest.approx(share[0] + 8 * share[1] + share[2], rel=1e-3)
    assert r.vout < closed_form(r.amplitude)


def test_one_stage_has_a_first_and_a_last_diode_only():
    r = integral.solve("tt", exponential_table(), node_table(), 1, 1, 0.5, I_OUT, cload=2e-12)
    share = [closed_form(a, stages=1) / 2 for a in (r.amplitude, r.swing_last)]
    assert r.vout == pytest.approx(sum(share), rel=1e-3)


def test_solve_stops_when_the_bias_does_not_settle():
    with pytest.raises(ModelError, match="did not settle in 1 iterations"):
        integral.solve("tt", exponential_table(), node_table(), STAGES, 1, 0.5, I_OUT, iterations=1)


def test_solve_refuses_a_bias_outside_the_capacitance_table():
    node = integral.NodeTable(np.linspace(-0.05, 0.0, 6), np.full(6, 1e-13), np.zeros(6), 20e-12, 20e-12, "planned",
                              "short")
    with pytest.raises(ModelError, match="outside the table"):
        integral.solve("tt", exponential_table(), node, STAGES, 1, 0.5, I_OUT)


# LEAST VOUT
def _result(corner: str, vout: float) -> integral.Result:
    return integral.Result(corner, STAGES, 0.48, 0.47, 0.46, 20e-12, 20e-12, 0.5e-12, 0.1e-12, -vout / (2 * STAGES), vout)


def test_least_vout_in_either_order():
    a, b = _result("tt", 1.2), _result("slow_cold", 0.3)
    assert integral.least_vout([a, b]).corner == "slow_cold"
    assert integral.least_vout([b, a]).corner == "slow_cold"
    assert integral.least_vout([_result("x", 0.30001), _result("y", 0.3)]).corner == "y"


def test_least_vout_of_nothing_fails():
    with pytest.raises(ModelError):
        integral.least_vout([])


# TABLE FILES
def write_iv(path: Path, rows: list[str], header: str = "v_ak_V,i_a_A") -> Path:
    path.write_text("# made by: test\n" + header + "\n" + "\n".join(rows) + "\n")
    return path


def test_load_iv_reads_a_good_table(tmp_path):
    t = integral.load_iv(write_iv(tmp_path / "iv.csv", ["-0.01,-1e-12", "-0.005,-5e-13", "0,0", "0.005,1e-9"]))
    assert len(t.v) == 4 and t.i[-1] == 1e-9


@pytest.mark.parametrize("rows,header,match", [
    (["-0.01,-1e-12", "0,0"], "v,i", "expected the header"),
    (["-0.01,-1e-12", "0,zero"], "v_ak_V,i_a_A", "not a number"),
    (["-0.01,-1e-12", "0,nan"], "v_ak_V,i_a_A", "not finite"),
    (["-0.01,-1e-12", "0,0,3"], "v_ak_V,i_a_A", "two columns"),
    (["0,0", "-0.005,-1e-12"], "v_ak_V,i_a_A", "do not rise"),
    (["-0.01,-1e-12", "-0.005,-5e-13", "0.00001,0"], "v_ak_V,i_a_A", "more than 5 mV"),
    (["0,0"], "v_ak_V,i_a_A", "not a table"),
])
def test_load_iv_refuses_a_garbled_table(tmp_path, rows, header, match):
    with pytest.raises(ModelError, match=match):
        integral.load_iv(write_iv(tmp_path / "iv.csv", rows, header))


def test_load_iv_refuses_a_missing_table(tmp_path):
    with pytest.raises(ModelError, match="no I-V table"):
        integral.load_iv(tmp_path / "iv_tt.csv")


def node_json(**change) -> dict:
    data = {"bias_V": [-1.0, -0.5, 0.0], "c_diodes_F": [4e-13, 4.5e-13, 5e-13], "c_well_F": [1e-13] * 3,
            "c_couple_F": 2e-11, "c_store_F": 2e-11, "pwell": {"source": "planned"}}
    data.update(change)
    return data


def test_load_node_reads_a_good_table(tmp_path):
    path = tmp_path / "c.json"
    path.write_text(json.dumps(node_json()))
    assert integral.load_node(path).at(-0.25) == pytest.approx((4.25e-13, 1e-13))


@pytest.mark.parametrize("change,match", [
    ({"c_couple_F": None}, "needs"),
    ({"c_diodes_F": [4e-13, 5e-13]}, "differ in length"),
    ({"c_well_F": [1e-13, float("nan"), 1e-13]}, "not finite"),
    ({"bias_V": [0.0, -0.5, -1.0]}, "do not rise"),
    ({"c_diodes_F": [4e-13, 0.0, 5e-13]}, "not positive"),
    ({"c_store_F": -1e-12}, "not positive"),
])
def test_load_node_refuses_a_garbled_table(tmp_path, change, match):
    path = tmp_path / "c.json"
    path.write_text(json.dumps(node_json(**change)))
    with pytest.raises(ModelError, match=match):
        integral.load_node(path)


def test_load_node_refuses_a_missing_or_unreadable_table(tmp_path):
    with pytest.raises(ModelError, match="no capacitance table"):
        integral.load_node(tmp_path / "c.json")
    (tmp_path / "c.json").write_text("{not json")
    with pytest.raises(ModelError, match="can't be read"):
        integral.load_node(tmp_path / "c.json")
