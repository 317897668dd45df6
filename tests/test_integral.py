"""The integral model's solver on I-V tables of known answer (no ngspice)."""
from __future__ import annotations

import dataclasses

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


def exponential_table(first: float = -1.2, last: float = 0.8, step: float = 0.005,
                      c_finger: float = 0.1e-12) -> integral.DiodeTable:
    """An exponential diode of a constant capacitance, so its charge swing is that capacitance."""
    v = np.round(np.arange(first, last + step / 2, step), 9)
    c = np.full(len(v), c_finger)
    return integral.DiodeTable(v=v, i=I_S * np.expm1(v / NVT), c=c, q=c_finger * (v - v[0]), source="exponential")


def closed_form(amplitude: float = AMPLITUDE, i_out: float = I_OUT, stages: int = STAGES) -> float:
    """Eq. 12 of the thesis written with 2N: I_DC = I_S·(I0(x)·e^(-V_DC/(2N·n·V_T)) - 1)."""
    return 2 * stages * NVT * math.log(I_S * i0(amplitude / NVT) / (i_out + I_S))


def plates(c_well: float = 0.1e-12) -> integral.Plates:
    """A p-well junction of c_well for a well of 1 um2 and no perimeter, at any reverse bias."""
    reverse = np.linspace(0.0, 5.0, 101)
    return integral.Plates(2e-12, 2e-12, reverse, np.full(101, c_well), np.full(101, 1e-30), "test")


def parts(stages: int = STAGES, c_diode: float = 0.25e-12, c_couple: float = 20e-12, c_store: float = 20e-12,
          well_um2: float = 1.0) -> list[integral.StageParts]:
    """Each diode one finger of c_diode; each upper p-well of well_um2 um2."""
    table = exponential_table(c_finger=c_diode)
    return [integral.StageParts(table, 1, c_couple, c_store, well_um2, 1e-9) for _ in range(stages)]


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
    table = integral.DiodeTable(v=v, i=np.where(v > 0, 10.0 * v, 1e-15 * v), c=v * 0 + 1e-15, q=1e-15 * v,
                                source="switch")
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
    r = integral.solve("tt", parts(c_store=1.0), plates(), 0.5, I_OUT)
    first = r.stages[0]
    assert first.amplitude == pytest.approx(0.5 * 20 / 20.6, rel=1e-9)
    assert first.swing_b == pytest.approx(first.amplitude, rel=1e-7)
    assert r.vout == pytest.approx(closed_form(first.amplitude), rel=1e-3)
    assert first.c_diodes == pytest.approx(0.5e-12) and first.c_well == pytest.approx(0.1e-12)


def test_solve_takes_the_output_ripple_off_every_diode_but_the_first():
    """V_a' = 0.5 x 20 / 20.6 = 0.485437 V. An inner output takes 0.5 / (20 + 0.5) of
    it, 11.840 mV; VOUT takes (0.25 + 5 x 0.1) / (20 + 2 + 0.75) of it, 16.003 mV.
    The first diode sees V_a', the next eight V_a' - 11.840 mV, the last
    V_a' - 16.003 mV, and VOUT is the sum of their eq. 12 shares."""
    r = integral.solve("tt", parts(), plates(), 0.5, I_OUT, cload=2e-12)
    first, inner, last = r.stages[0], r.stages[2], r.stages[-1]
    assert first.amplitude == pytest.approx(0.485437, abs=1e-6)
    assert first.swing_a == pytest.approx(first.amplitude, abs=1e-9)
    assert inner.amplitude - inner.swing_a == pytest.approx(0.011840, abs=1e-6)
    assert inner.amplitude - inner.swing_b == pytest.approx(0.011840, abs=1e-6)
    assert last.amplitude - last.swing_b == pytest.approx(0.016003, abs=1e-6)
    assert r.ripple_out == pytest.approx(0.016003, abs=1e-6)
    share = [closed_form(a) / (2 * STAGES) for a in (first.amplitude, inner.swing_b, last.swing_b)]
    assert r.vout == pytest.approx(share[0] + 8 * share[1] + share[2], rel=1e-3)
    assert r.vout < closed_form(first.amplitude)


def test_one_stage_has_a_first_and_a_last_diode_only():
    r = integral.solve("tt", parts(stages=1), plates(), 0.5, I_OUT, cload=2e-12)
    s = r.stages[0]
    share = [closed_form(a, stages=1) / 2 for a in (s.amplitude, s.swing_b)]
    assert r.vout == pytest.approx(sum(share), rel=1e-3)


def test_a_stage_sized_apart_swings_apart():
    """Stage 3 with 10 pF of coupling instead of 20: V_a' = 0.5 x 10 / 10.6 = 0.471698 V,
    and its outputs o2 and o3 ripple by (0.25 x 0.485437 + 0.25 x 0.471698) / 20.5 = 11.673 mV."""
    sized = parts()
    sized[2] = integral.StageParts(sized[2].table, 1, 10e-12, 20e-12, 1.0, 1e-9)
    r = integral.solve("tt", sized, plates(), 0.5, I_OUT, cload=2e-12)
    assert r.stages[2].amplitude == pytest.approx(0.471698, abs=1e-6)
    assert r.stages[1].amplitude == pytest.approx(0.485437, abs=1e-6)
    assert r.stages[2].amplitude - r.stages[2].swing_a == pytest.approx(0.011673, abs=1e-6)
    assert r.stages[1].amplitude - r.stages[1].swing_b == pytest.approx(0.011673, abs=1e-6)
    # The same stage moved to the other end of the chain: the sum of the biases differs
    # only by the ripples, so VOUT moves by less than a millivolt.
    moved = parts()
    moved[0] = sized[2]
    other = integral.solve("tt", moved, plates(), 0.5, I_OUT, cload=2e-12)
    assert other.stages[0].amplitude == pytest.approx(0.471698, abs=1e-6)
    assert abs(other.vout - r.vout) < 1e-3
    assert r.vout < integral.solve("tt", parts(), plates(), 0.5, I_OUT, cload=2e-12).vout


def test_wiring_by_hand():
    """Stage 3 wired: 1 pF to RF, 0.4 pF to VSS, 0.1 pF across each diode, 0.2 pF to
    VOUT. V_a' = 0.5 x 21 / (21 + 0.4 + 0.35 + 0.35 + 0.3) = 0.468750 V; o3 ripples by
    (0.35 x 0.468750 + 0.25 x 0.485437) / (20 + 0.35 + 0.25) = 13.855 mV."""
    wired = parts()
    wired[2] = dataclasses.replace(wired[2], wiring=integral.Wiring(rf=1e-12, ground=0.4e-12, across_a=0.1e-12,
                                                                     across_b=0.1e-12, vout=0.2e-12))
    r = integral.solve("tt", wired, plates(), 0.5, I_OUT, cload=2e-12)
    assert r.stages[2].amplitude == pytest.approx(0.468750, abs=1e-6)
    assert r.stages[2].amplitude - r.stages[2].swing_b == pytest.approx(0.013855, abs=1e-6)
    assert r.stages[3].amplitude - r.stages[3].swing_a == pytest.approx(0.013855, abs=1e-6)
    assert r.stages[2].c_wire == pytest.approx(0.8e-12)
    assert r.vout < integral.solve("tt", parts(), plates(), 0.5, I_OUT, cload=2e-12).vout


def test_wiring_to_rf_is_coupling_and_to_vss_is_c_par():
    base = parts()
    to_rf = [dataclasses.replace(p, wiring=integral.Wiring(rf=2e-12)) for p in base]
    larger = [dataclasses.replace(p, c_couple=p.c_couple + 2e-12) for p in base]
    assert integral.solve("tt", to_rf, plates(), 0.5, I_OUT).vout == pytest.approx(
        integral.solve("tt", larger, plates(), 0.5, I_OUT).vout, abs=1e-9)
    to_vss = [dataclasses.replace(p, wiring=integral.Wiring(ground=0.7e-12)) for p in base]
    assert integral.solve("tt", to_vss, plates(), 0.5, I_OUT).vout == pytest.approx(
        integral.solve("tt", base, plates(), 0.5, I_OUT, c_par=0.7e-12).vout, abs=1e-9)


def test_more_wiring_reads_less_vout():
    one = [dataclasses.replace(p, wiring=integral.Wiring(across_a=0.2e-12, across_b=0.2e-12)) for p in parts()]
    two = [dataclasses.replace(p, wiring=integral.Wiring(across_a=0.4e-12, across_b=0.4e-12)) for p in parts()]
    v0, v1, v2 = (integral.solve("tt", x, plates(), 0.5, I_OUT, cload=2e-12).vout for x in (parts(), one, two))
    assert v0 > v1 > v2


def test_charge_swing_of_a_capacitance_that_rises_with_the_voltage():
    """c = 1 fF + 1 fF/V x (v + 1.2): over -0.2 +- 0.5 V the charge swing is the mean
    capacitance, 1 fF + 1 fF/V x 1.0 V = 2.0 fF; at the point itself, also 2.0 fF."""
    v = np.round(np.arange(-1.2, 0.8005, 0.005), 9)
    c = 1e-15 + 1e-15 * (v + 1.2)
    table = integral.DiodeTable(v, v * 0, c, 1e-15 * (v + 1.2) + 0.5e-15 * (v + 1.2) ** 2, "linear")
    assert table.capacitance(-0.2, 0.5) == pytest.approx(2.0e-15, rel=1e-6)
    assert table.capacitance(-0.2, 0.0) == pytest.approx(2.0e-15, rel=1e-6)
    with pytest.raises(ModelError, match="outside the table"):
        table.capacitance(0.5, 0.4)


def test_solve_stops_when_the_bias_does_not_settle():
    with pytest.raises(ModelError, match="did not settle in 1 iterations"):
        integral.solve("tt", parts(), plates(), 0.5, I_OUT, iterations=1)


def test_solve_refuses_a_well_bias_outside_its_table():
    short = integral.Plates(2e-12, 2e-12, np.linspace(0.0, 0.5, 11), np.full(11, 1e-16), np.full(11, 1e-16), "short")
    with pytest.raises(ModelError, match="reverse bias of .* outside the table"):
        integral.solve("tt", parts(), short, 0.5, I_OUT)


# LEAST VOUT
def _result(corner: str, vout: float) -> integral.Result:
    return integral.Result(corner, (), vout, 0.0)


def test_least_vout_in_either_order():
    a, b = _result("tt", 1.2), _result("slow_cold", 0.3)
    assert integral.least_vout([a, b]).corner == "slow_cold"
    assert integral.least_vout([b, a]).corner == "slow_cold"
    assert integral.least_vout([_result("x", 0.30001), _result("y", 0.3)]).corner == "y"


def test_least_vout_of_nothing_fails():
    with pytest.raises(ModelError):
        integral.least_vout([])


# TABLE FILES
HEADER = "v_ak_V,i_a_A,c_a_F,q_a_C"


def write_diode(path: Path, rows: list[str], header: str = HEADER) -> Path:
    path.write_text("# made by: test\n" + header + "\n" + "\n".join(rows) + "\n")
    return path


GOOD = ["-0.01,-1e-12,1e-15,0", "-0.005,-5e-13,1e-15,5e-18", "0,0,1e-15,1e-17", "0.005,1e-9,1e-15,1.5e-17"]


def test_load_diode_reads_a_good_table(tmp_path):
    t = integral.load_diode(write_diode(tmp_path / "d.csv", GOOD))
    assert len(t.v) == 4 and t.i[-1] == 1e-9 and t.q[-1] == 1.5e-17


@pytest.mark.parametrize("rows,header,match", [
    (GOOD, "v_ak_V,i_a_A", "expected the header"),
    (["-0.01,-1e-12,1e-15,0", "0,zero,1e-15,1e-17"], HEADER, "not a number"),
    (["-0.01,-1e-12,1e-15,0", "0,nan,1e-15,1e-17"], HEADER, "not finite"),
    (["-0.01,-1e-12,1e-15,0", "0,0,1e-15"], HEADER, "four columns"),
    (["0,0,1e-15,0", "-0.005,-1e-12,1e-15,5e-18"], HEADER, "do not rise"),
    (["-0.01,-1e-12,1e-15,0", "-0.005,-5e-13,1e-15,5e-18", "0.00001,0,1e-15,1e-17"], HEADER, "more than 5 mV"),
    (["0,0,1e-15,0"], HEADER, "not a table"),
    (["-0.005,-1e-12,1e-15,0", "0,0,0,5e-18"], HEADER, "capacitance at or below zero"),
    (["-0.005,-1e-12,1e-15,5e-18", "0,0,1e-15,5e-18"], HEADER, "charge does not rise"),
])
def test_load_diode_refuses_a_garbled_table(tmp_path, rows, header, match):
    with pytest.raises(ModelError, match=match):
        integral.load_diode(write_diode(tmp_path / "d.csv", rows, header))


def test_load_diode_refuses_a_missing_table(tmp_path):
    with pytest.raises(ModelError, match="no diode table"):
        integral.load_diode(tmp_path / "diode_tt_s1.csv")


def plates_json(**change) -> dict:
    data = {"c_couple_unit_F": 1.8e-12, "c_store_unit_F": 1.8e-12, "well_reverse_V": [0.0, 1.0, 2.0],
            "well_c_area_F_per_um2": [4e-16, 3e-16, 2.5e-16], "well_c_perimeter_F_per_um": [4e-16, 3e-16, 2.5e-16],
            "well_perimeter_less_um": 0.0}
    data.update(change)
    return data


def test_load_plates_reads_a_good_table(tmp_path):
    path = tmp_path / "p.json"
    path.write_text(json.dumps(plates_json()))
    p = integral.load_plates(path)
    # 100 um2 and 40 um at 0.5 V reverse: (100 + 40) x 3.5e-16 = 4.9e-14 F.
    assert p.well(100.0, 40.0, 0.5) == pytest.approx(4.9e-14)
    with pytest.raises(ModelError, match="outside the table"):
        p.well(100.0, 40.0, 2.01)


@pytest.mark.parametrize("change,match", [
    ({"c_couple_unit_F": None}, "needs"),
    ({"well_c_area_F_per_um2": [4e-16, 3e-16]}, "differ in length"),
    ({"well_c_perimeter_F_per_um": [4e-16, float("nan"), 2e-16]}, "not finite"),
    ({"well_reverse_V": [2.0, 1.0, 0.0]}, "do not rise"),
    ({"well_c_area_F_per_um2": [4e-16, 0.0, 2e-16]}, "not positive"),
    ({"c_store_unit_F": -1e-12}, "not positive"),
])
def test_load_plates_refuses_a_garbled_table(tmp_path, change, match):
    path = tmp_path / "p.json"
    path.write_text(json.dumps(plates_json(**change)))
    with pytest.raises(ModelError, match=match):
        integral.load_plates(path)


def test_load_plates_refuses_a_missing_or_unreadable_table(tmp_path):
    with pytest.raises(ModelError, match="no capacitor table"):
        integral.load_plates(tmp_path / "p.json")
    (tmp_path / "p.json").write_text("{not json")
    with pytest.raises(ModelError, match="can't be read"):
        integral.load_plates(tmp_path / "p.json")


@pytest.mark.parametrize("text,match", [
    (None, "no p-well file"),
    ("{not json", "can't be read"),
    (json.dumps({"pwells": [{"source": "planned", "area_um2": 1.0, "perimeter_um": 4.0}]}), "one p-well a stage, 2"),
    (json.dumps({"pwells": [{"source": "planned", "area_um2": 1.0, "perimeter_um": 4.0},
                            {"source": "planned", "area_um2": 0.0, "perimeter_um": 4.0}]}), "p-well 2 needs"),
])
def test_load_pwells_refuses_a_bad_file(tmp_path, text, match):
    path = tmp_path / "pwells.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ModelError, match=match):
        integral.load_pwells(path, 2)
