"""The DC check from precharged starts (discus_pump.dccheck): its fit, its deck held
against an RC whose answer is known, the cold start's settling, the bracket, its
failures and the planned wells."""
from __future__ import annotations

import dataclasses
import math
from pathlib import Path

import pytest

from discus_pump import dccheck, design, render, wellbench
from discus_pump.dccheck import DcCheckError

ROOT = Path(__file__).resolve().parent.parent
# Attempt 0's sizes: one value for every stage, L = 0.15 um.
PROVING = ROOT / "tests" / "cases" / "attempt0_extracted" / "design.toml"

PARAMS = {"frf": 900e6, "vrf": 0.5, "iload": 2e-6, "cload": 2e-12, "vwake": 0.8}

# A stand-in for the pump with one stage: VOUT charges from 1.2 V through 100 kohm,
# less iload * R = 0.2 V, so it settles at 1.0 V with tau = 100 kohm * (18 + 0.5 + 2) pF
# = 2.05 us. Crf puts an RF ripple of about 12 mV on VOUT, whose whole periods
# average to zero. m1 holds its own precharge apart from VOUT.
RC = """* RC stand-in for the multiplier
.subckt dickson RF VOUT VSS
Vsrc src VSS 1.2
Rout src VOUT 100k
Cout VOUT VSS 18p
Crf RF VOUT 0.5p
Rm m1 VSS 1k
Cm m1 VSS 1p
Rrf RF VSS 10k
.ends dickson
"""
RC_FINAL_V = 1.0
RC_TAU_US = 2.05
RC_TSTOP_US = 6.0
DRIFT_MAX_PCT = dccheck.drift_limit("sky130")


def window_mean(start_v: float, t_us: float, window_us: float) -> float:
    """The mean of the RC's exponential over the window ending at t_us."""
    decay = math.exp(-t_us / RC_TAU_US) * RC_TAU_US / window_us * (math.exp(window_us / RC_TAU_US) - 1)
    return RC_FINAL_V + (start_v - RC_FINAL_V) * decay


# FIT
def test_fit_a_rising_exponential_by_hand():
    # V = 1 - 0.5 exp(-t / 2 us) at 2, 4 and 6 us: (V1 - V2) / (V2 - V3) = -0.11627208 / -0.04277411
    # = 2.7182817, so tau = 2 / ln 2.7182817 = 2.0000 us; V_f = (V1 V3 - V2^2) / (V1 + V3 - 2 V2)
    # = -0.07349797 / -0.07349797 = 1.0000 V.
    f = dccheck.fit((2.0, 4.0, 6.0), (0.81606028, 0.93233236, 0.97510647))
    assert f.rising
    assert f.final_v == pytest.approx(1.0, abs=1e-6)
    assert f.tau_us == pytest.approx(2.0, rel=1e-6)


def test_fit_a_falling_exponential_by_hand():
    # V = 0.2 + 0.4 exp(-t / 5 us) at 2, 4 and 6 us: ratio 0.08839643 / 0.05925391 = 1.4918244,
    # tau = 2 / ln 1.4918244 = 5.0000 us; V_f = 0.00582850 / 0.02914252 = 0.2000 V.
    f = dccheck.fit((2.0, 4.0, 6.0), (0.46812802, 0.37973159, 0.32047768))
    assert not f.rising
    assert f.final_v == pytest.approx(0.2, abs=1e-6)
    assert f.tau_us == pytest.approx(5.0, rel=1e-5)


# With steps of 0.1 and 0.07071 V, V_f - V3 = 0.07071^2 / 0.02929 = 0.170703 V against
# 0.17071 V seen (0.99996 of it); with 0.07072 V, 0.170810 against 0.17072 V (1.00053).
@pytest.mark.parametrize("values, final_v", [
    ((0.5, 0.6, 0.67071), 0.841413),
    ((0.9, 0.8, 0.72929), 0.558587),
])
def test_fit_extrapolates_just_inside_the_change_it_saw(values, final_v):
    assert dccheck.fit((1.0, 2.0, 3.0), values).final_v == pytest.approx(final_v, abs=1e-6)


@pytest.mark.parametrize("times, values, says", [
    ((2.0, 4.0, 6.0), (0.8, 0.9, 0.85), "not monotone"),
    ((2.0, 4.0, 6.0), (0.8, 0.8, 0.9), "not monotone"),
    ((2.0, 4.0, 6.0), (0.8, 0.85, 0.95), "not above 1"),
    ((2.0, 4.0, 6.0), (0.8, 0.85, 0.9), "not above 1"),
    ((2.0, 4.0, 6.0), (0.8, 0.8500001, 0.9), "leave 124999 times"),
    ((1.0, 2.0, 3.0), (0.5, 0.6, 0.67072), "leave 1.00053 times"),
    ((1.0, 2.0, 3.0), (0.9, 0.8, 0.72928), "leave 1.00053 times"),
    # 2 mV seen, 331 mV (V_f = 1.333 V) or with 1 uV less 248 mV (1.25 V) to come
    ((1.0, 2.0, 3.0), (1.0, 1.001, 1.001997), "leave 165.917 times"),
    ((1.0, 2.0, 3.0), (1.0, 1.001, 1.001996), "leave 124.251 times"),
    # 0.2 + 0.4 exp(-t / 5 us) read only 2 us long, 0.4 of tau
    ((1.0, 2.0, 3.0), (0.52749230, 0.46812802, 0.41952465), "leave 2.03325 times"),
    ((2.0, 4.0, 7.0), (0.81606028, 0.93233236, 0.97510647), "not equally spaced"),
    ((2.0, 2.0, 2.0), (0.81606028, 0.93233236, 0.97510647), "do not increase"),
    ((2.0, 4.0), (0.8, 0.9), "three"),
    ((2.0, 4.0, 6.0), (0.8, math.nan, 0.9), "finite"),
])
def test_fit_refuses_undecided_readings(times, values, says):
    with pytest.raises(DcCheckError, match=says):
        dccheck.fit(times, values)


# DECK
def test_deck_precharges_every_pump_node_at_its_share():
    text = dccheck.deck("CELLS", ["* kit"], PARAMS, 5, 0.25, 20)
    ics = [line for line in text.splitlines() if line.startswith(".ic")]
    assert ics[0] == ".ic v(xdut.m1)=0.025 v(xdut.o1)=0.05"
    assert ics[4] == ".ic v(xdut.m5)=0.225 v(VOUT)=0.25"
    assert len(ics) == 5
    assert "vwake" not in text
    assert ".tran {1 / (20 * frf)} 20u 0 {1 / (20 * frf)} uic" in text


def test_deck_of_a_cold_start_has_no_precharge():
    text = dccheck.deck("CELLS", [], PARAMS, 5, 0.0, 20)
    assert ".ic" not in text
    assert "t_settle_us" in text


@pytest.mark.parametrize("key", ["frf", "vrf", "iload", "cload"])
def test_deck_names_a_missing_corner_param(key):
    params = {k: v for k, v in PARAMS.items() if k != key}
    with pytest.raises(DcCheckError, match=rf"no {key}\b"):
        dccheck.deck("CELLS", [], params, 5, 0.25, 20)


def test_deck_refuses_a_first_window_before_zero():
    with pytest.raises(DcCheckError, match="before 0"):
        dccheck.deck("CELLS", [], PARAMS, 5, 0.25, 20, sample_us=(0.01, 10.0, 20.0))


# RC OF KNOWN ANSWER
@pytest.mark.parametrize("start_v, rising", [(0.6, True), (1.4, False)])
def test_run_check_reads_and_fits_an_rc(tmp_path, start_v, rising):
    check = dccheck.run_check(RC, [], PARAMS, 1, start_v, RC_TSTOP_US, tmp_path, DRIFT_MAX_PCT)
    assert check.times_us == pytest.approx((2.0, 4.0, 6.0))
    window_us = dccheck.PERIODS / PARAMS["frf"] * 1e6
    for t, v in zip(check.times_us, check.readings_v):
        assert v == pytest.approx(window_mean(start_v, t, window_us), abs=1e-4)
    assert check.fit.rising is rising
    assert check.fit.final_v == pytest.approx(RC_FINAL_V, rel=0.01)
    assert check.fit.tau_us == pytest.approx(RC_TAU_US, rel=0.01)


def test_run_check_settles_an_rc_from_cold(tmp_path):
    # At 14 us the RC lies 0.1 % short of its final value, so the band around its last
    # mean moves the 90 % crossing at tau ln 10 = 4.720 us by 0.02 us.
    check = dccheck.run_check(RC, [], PARAMS, 1, 0.0, 14.0, tmp_path, DRIFT_MAX_PCT)
    assert check.fit is None
    assert check.t_settle_us == pytest.approx(RC_TAU_US * math.log(10), rel=0.01)
    window_us = dccheck.PERIODS / PARAMS["frf"] * 1e6
    last, before = window_mean(0.0, 14.0, window_us), window_mean(0.0, 14.0 - dccheck.DRIFT_US, window_us)
    assert check.drift_pct == pytest.approx(100 * (last - before) / last, abs=0.01)


@pytest.mark.parametrize("tstop_us, says", [
    (2 * RC_TAU_US, "unsettled: the output moves 26"),
    (0.5, "can't read its drift"),
])
def test_run_check_refuses_an_unsettled_cold_start(tmp_path, tstop_us, says):
    with pytest.raises(DcCheckError, match=says):
        dccheck.run_check(RC, [], PARAMS, 1, 0.0, tstop_us, tmp_path, DRIFT_MAX_PCT)


# SETTLING
@pytest.mark.parametrize("previous_v, drift_pct", [(0.9901, 0.99), (1.0099, 0.99)])
def test_drift_just_inside_its_limit(previous_v, drift_pct):
    assert dccheck.drift(1.0, previous_v, 1.0) == pytest.approx(drift_pct)


@pytest.mark.parametrize("last_v, previous_v, says", [
    (1.0, 0.9899, "moves 1.01 %"),
    (1.0, 1.0101, "moves 1.01 %"),
    (0.0, 0.0, "not above 0"),
    (math.nan, 0.9, "finite"),
])
def test_drift_refuses_an_unsettled_run(last_v, previous_v, says):
    with pytest.raises(DcCheckError, match=says):
        dccheck.drift(last_v, previous_v, 1.0)


def test_drift_limit_is_the_specification_row(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "vout_dc"\nmin = 1.0\n\n[[spec]]\nname = "vout_drift"\nmax = 2.5\n')
    assert dccheck.drift_limit("sky130", limits) == 2.5


@pytest.mark.parametrize("text, says", [
    ('[[spec]]\nname = "vout_dc"\nmin = 1.0\n', "no vout_drift row"),
    ('[[spec]]\nname = "vout_drift"\nmin = 1.0\n', "no vout_drift row"),
    ('[[spec]]\nname = "vout_drift"\nmax = "one"\n', "finite"),
    ('[[spec]\nname = "vout_drift"\n', "can't be read"),
])
def test_drift_limit_refuses_a_missing_or_garbled_row(tmp_path, text, says):
    limits = tmp_path / "limits.toml"
    limits.write_text(text)
    with pytest.raises(DcCheckError, match=says):
        dccheck.drift_limit("sky130", limits)


# BRACKET
def ended(start_v: float, last_v: float, rising: bool) -> dccheck.Check:
    return dccheck.Check(start_v=start_v, times_us=(20.0, 40.0, 60.0), readings_v=(0.0, 0.0, last_v),
                         fit=dccheck.Fit(final_v=last_v, tau_us=1.0, rising=rising),
                         drift_pct=None, t_settle_us=None, run_s=0.0)


RISING = [ended(0.9, 1.05, True), ended(1.0, 1.08, True)]
FALLING = [ended(1.2, 1.12, False), ended(1.3, 1.11, False)]


@pytest.mark.parametrize("rising", [RISING, RISING[::-1]])
@pytest.mark.parametrize("falling", [FALLING, FALLING[::-1]])
def test_bracket_picks_the_highest_rising_and_the_lowest_falling(rising, falling):
    low, high = dccheck.bracket(rising + falling)
    assert (low.start_v, high.start_v) == (1.0, 1.3)


@pytest.mark.parametrize("rising_v, falling_v, says", [
    (1.109999, 1.11, None),
    (1.11, 1.11, "rises to 1.110000 V, not below the 1.110000 V"),
    (1.110001, 1.11, "rises to 1.110001 V, not below the 1.110000 V"),
    (1.12, 1.11, "rises to 1.120000 V, not below the 1.110000 V"),
])
def test_bracket_refuses_a_rising_start_that_ends_above_the_falling(rising_v, falling_v, says):
    checks = [ended(1.0, rising_v, True), ended(1.2, falling_v, False)]
    if says is None:
        assert dccheck.bracket(checks) == (checks[0], checks[1])
    else:
        with pytest.raises(DcCheckError, match=says):
            dccheck.bracket(checks)


def test_bracket_needs_both_directions():
    assert dccheck.bracket(RISING) is None
    assert dccheck.bracket(FALLING) is None


def test_command_line_fails_on_a_contradicting_bracket(capsys, monkeypatch):
    finals = {1.0: ended(1.0, 1.12, True), 1.2: ended(1.2, 1.11, False)}
    monkeypatch.setattr(dccheck, "run_check", lambda *args, **kwargs: finals[args[4]])
    args = [str(PROVING), "--corner", "tt", "--start", "1.0", "--start", "1.2", "--tstop-us", "60"]
    assert dccheck.main(args) == 1
    err = capsys.readouterr().err
    assert err == ("dccheck: tt: no bracket: the start from 1 V rises to 1.120000 V, "
                   "not below the 1.110000 V that the start from 1.2 V falls to\n")


# FAILURES
GOOD = "t_1_us = 2\nvout_1 = 0.8\nt_2_us = 4\nvout_2 = 0.9\nt_3_us = 6\nvout_3 = 0.95\n"


def test_figures_name_what_is_missing():
    with pytest.raises(DcCheckError, match="no vout_2"):
        dccheck.figures(GOOD.replace("vout_2 = 0.9\n", ""), ["vout_1", "vout_2", "vout_3"], "log")


def test_figures_refuse_a_garbled_value():
    with pytest.raises(DcCheckError, match="garbled vout_3"):
        dccheck.figures(GOOD.replace("0.95", "0.9x5"), ["vout_1", "vout_2", "vout_3"], "log")


@pytest.mark.parametrize("out, says", [
    ("", "no t_1_us, vout_1, t_2_us, vout_2, t_3_us, vout_3"),
    (GOOD.replace("t_2_us = 4\n", ""), "no t_2_us"),
    (GOOD.replace("vout_1 = 0.8", "vout_1 = nan"), "garbled vout_1"),
])
def test_run_check_fails_on_bad_output(tmp_path, monkeypatch, out, says):
    monkeypatch.setattr(dccheck.ngspice, "run", lambda deck, folder, init: out)
    with pytest.raises(DcCheckError, match=says):
        dccheck.run_check(RC, [], PARAMS, 1, 0.6, RC_TSTOP_US, tmp_path, DRIFT_MAX_PCT)


@pytest.mark.parametrize("out, says", [
    (GOOD + "t_settle_us = 1\n", "no vout_prev"),
    (GOOD + "vout_prev = 0.94\n", "no t_settle_us"),
    (GOOD + "vout_prev = 0.9x4\nt_settle_us = 1\n", "garbled vout_prev"),
])
def test_cold_start_fails_on_bad_output(tmp_path, monkeypatch, out, says):
    monkeypatch.setattr(dccheck.ngspice, "run", lambda deck, folder, init: out)
    with pytest.raises(DcCheckError, match=says):
        dccheck.run_check(RC, [], PARAMS, 1, 0.0, RC_TSTOP_US, tmp_path, DRIFT_MAX_PCT)


def test_run_check_fails_on_a_bad_deck(tmp_path):
    with pytest.raises(DcCheckError, match="ngspice failed"):
        dccheck.run_check(RC.replace("Cout VOUT VSS 18p", "XCout VOUT VSS no_such_cell"), [], PARAMS, 1, 0.6, RC_TSTOP_US,
                          tmp_path, DRIFT_MAX_PCT)


@pytest.mark.parametrize("args, says", [
    ([str(ROOT / "designs" / "nothing.toml"), "--corner", "tt", "--start", "0.2", "--tstop-us", "20"], "cannot read"),
    ([str(PROVING), "--corner", "warm", "--start", "0.2", "--tstop-us", "20"], "not a corner"),
    ([str(PROVING), "--corner", "tt", "--start", "-0.2", "--tstop-us", "20"], "above 0"),
    ([str(PROVING), "--corner", "tt", "--tstop-us", "20"], "at least one"),
    ([str(PROVING), "--corner", "tt", "--start", "0.2", "--tstop-us", "0"], "tstop-us"),
    ([str(PROVING), "--corner", "tt", "--start", "0.2"], "tstop-us"),
    ([str(PROVING), "--corner", "tt", "--cold", "--tstop-us", "2"], "can't read its drift"),
])
def test_command_line_refuses_bad_input(capsys, args, says):
    assert dccheck.main(args) == 2
    err = capsys.readouterr().err
    assert says in err
    assert err.count("\n") == 1


# PLANNED WELLS
BODIES = ["VSS", "m1", "o1", "m2", "o2", "m3", "o3", "m4", "o4", "m5"]


def test_planned_wells_of_the_proving_design():
    wells = dccheck.planned_wells(design.load(PROVING))
    # x = 50 * 0.48 + 2 * 0.955 = 25.91 um (the plan's pitch and edges), y = 8 + 2 * 1.17 = 10.34 um
    assert [p["body"] for p in wells["pwells"]] == BODIES
    assert [p["diode"] for p in wells["pwells"]][:3] == ["D1A", "D1B", "D2A"]
    for p in wells["pwells"]:
        assert p["fingers"] == 50
        assert p["area_um2"] == pytest.approx(25.91 * 10.34)
        assert p["perimeter_um"] == pytest.approx(2 * (25.91 + 10.34))
    assert wells["well_net"] == "VOUT"
    assert wells["outline"]["area_um2"] == pytest.approx(10 * (25.91 + 3) * (10.34 + 10))


def test_planned_wells_by_stage():
    proving = design.load(PROVING)
    resized = proving.dickson.resized(l_um=[1, 1, 1, 0.5, 0.5], fingers=[150, 120, 90, 60, 40])
    wells = dccheck.planned_wells(dataclasses.replace(proving, dickson=resized))
    assert [p["body"] for p in wells["pwells"]] == BODIES
    assert [p["fingers"] for p in wells["pwells"]] == [150, 150, 120, 120, 90, 90, 60, 60, 40, 40]
    # stage 1: x = 150 * 1.29 + 1.91 = 195.41 um, area 195.41 * 10.34 = 2020.5394 um2 (as drawn)
    assert wells["pwells"][0]["area_um2"] == pytest.approx(2020.5394)
    # stage 5: x = 40 * 0.79 + 1.91 = 33.51 um, area 346.4934 um2
    assert wells["pwells"][9]["area_um2"] == pytest.approx(346.4934)
    length = 2 * (195.41 + 156.71 + 118.01 + 49.31 + 33.51) + 10 * 3
    assert wells["outline"]["perimeter_um"] == pytest.approx(2 * (length + 20.34))

    cells = wellbench.add_junctions(render.render_dickson(dataclasses.replace(proving, dickson=resized)), wells)
    assert "DJPW_D1A VSS VOUT" in cells and "area=2020.54" in cells
    assert "DJPW_D5B m5 VOUT" in cells and "area=346.493" in cells


def test_planned_wells_with_the_body_on_vss():
    proving = design.load(PROVING)
    vss = dataclasses.replace(proving, dickson=dataclasses.replace(proving.dickson, body_tie="vss"))
    assert dccheck.planned_wells(vss)["pwells"] == []
