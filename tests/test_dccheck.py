"""The DC check from precharged starts (discus_pump.dccheck): its fit, its deck held
against an RC whose answer is known, its failures and the planned wells."""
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
    # V = 0.2 + 0.4 exp(-t / 5 us) at 1, 2 and 3 us: ratio 0.05936428 / 0.04860337 = 1.2214025,
    # tau = 1 / ln 1.2214025 = 5.0000 us; V_f = 0.00215218 / 0.01076091 = 0.2000 V.
    f = dccheck.fit((1.0, 2.0, 3.0), (0.52749230, 0.46812802, 0.41952465))
    assert not f.rising
    assert f.final_v == pytest.approx(0.2, abs=1e-6)
    assert f.tau_us == pytest.approx(5.0, rel=1e-5)


@pytest.mark.parametrize("times, values, says", [
    ((2.0, 4.0, 6.0), (0.8, 0.9, 0.85), "not monotone"),
    ((2.0, 4.0, 6.0), (0.8, 0.8, 0.9), "not monotone"),
    ((2.0, 4.0, 6.0), (0.8, 0.85, 0.95), "not above 1"),
    ((2.0, 4.0, 6.0), (0.8, 0.85, 0.9), "not above 1"),
    ((2.0, 4.0, 6.0), (0.8, 0.8500001, 0.9), "lie on a line"),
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
    check = dccheck.run_check(RC, [], PARAMS, 1, start_v, RC_TSTOP_US, tmp_path)
    assert check.times_us == pytest.approx((2.0, 4.0, 6.0))
    window_us = dccheck.PERIODS / PARAMS["frf"] * 1e6
    for t, v in zip(check.times_us, check.readings_v):
        assert v == pytest.approx(window_mean(start_v, t, window_us), abs=1e-4)
    assert check.fit.rising is rising
    assert check.fit.final_v == pytest.approx(RC_FINAL_V, rel=0.01)
    assert check.fit.tau_us == pytest.approx(RC_TAU_US, rel=0.01)


def test_run_check_settles_an_rc_from_cold(tmp_path):
    check = dccheck.run_check(RC, [], PARAMS, 1, 0.0, RC_TSTOP_US, tmp_path)
    assert check.fit is None
    # The last one-period mean, then the time its exponential reaches 90 % of it,
    # half a period after the window's middle.
    period_us = 1e6 / PARAMS["frf"]
    last = window_mean(0.0, RC_TSTOP_US, period_us)
    expected = -RC_TAU_US * math.log(1 - 0.9 * last / RC_FINAL_V) + period_us / 2
    assert check.t_settle_us == pytest.approx(expected, rel=0.01)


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
    monkeypatch.setattr(dccheck.ngspice, "run", lambda deck, folder: out)
    with pytest.raises(DcCheckError, match=says):
        dccheck.run_check(RC, [], PARAMS, 1, 0.6, RC_TSTOP_US, tmp_path)


def test_run_check_fails_on_a_bad_deck(tmp_path):
    with pytest.raises(DcCheckError, match="ngspice failed"):
        dccheck.run_check(RC.replace("Cout VOUT VSS 18p", "XCout VOUT VSS no_such_cell"), [], PARAMS, 1, 0.6, RC_TSTOP_US, tmp_path)


@pytest.mark.parametrize("args, says", [
    ([str(ROOT / "designs" / "nothing.toml"), "--corner", "tt", "--start", "0.2", "--tstop-us", "20"], "cannot read"),
    ([str(PROVING), "--corner", "warm", "--start", "0.2", "--tstop-us", "20"], "not a corner"),
    ([str(PROVING), "--corner", "tt", "--start", "-0.2", "--tstop-us", "20"], "above 0"),
    ([str(PROVING), "--corner", "tt", "--tstop-us", "20"], "at least one"),
    ([str(PROVING), "--corner", "tt", "--start", "0.2", "--tstop-us", "0"], "tstop-us"),
    ([str(PROVING), "--corner", "tt", "--start", "0.2"], "tstop-us"),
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
