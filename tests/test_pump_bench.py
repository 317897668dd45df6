"""The pump bench and its measurements (templates/benches/pump_measure.j2).

The measurement block is rendered into small decks around circuits whose figures
are known in closed form: an RC driven by a DC step in place of the pump's output,
and a resistor beside a capacitor in place of the pump's RF pin. None needs the kit;
each runs ngspice for a few seconds at most. A missing ngspice fails, never skips.
"""
from __future__ import annotations

import math
from pathlib import Path

import pytest
from scipy.optimize import brentq

from discus_pump import benches, design, render

ROOT = Path(__file__).resolve().parent.parent
PROVING = ROOT / "designs" / "frontend_sky130.toml"

FRF = 900e6
VRF = 0.5
PERIODS = 100
DRIFT_US = 2.0

# A deck around the measurement block: {{ circuit }} stands in for the pump. Every
# deck has an RF source vrf on node rf and a sink (ammeter vsink) on node vout.
DECK = """* test of the pump measurement block: {{ name }}
{%- import "benches/pump_measure.j2" as pm %}
.param frf={{ frf }} vrf={{ vrf }} iload={{ iload }}
{{ pm.pump_csparams() }}
Vrf rf 0 SIN(0 {vrf} {frf})
{{ circuit }}
Vsink vout vsink 0
Bsink vsink 0 I = {iload} * min(max(v(vout) / 0.01, 0), 1)
.tran {{ tmax }} {{ tstop_us }}u 0 {{ tmax }} uic
{{ pm.pump_control(tstop_us=tstop_us, periods=periods, drift_us=drift_us) }}
.end
"""


def measure(circuit: str, tstop_us: float, tmax: str, iload: float = 0.0,
            periods: float = PERIODS, name: str = "case") -> tuple[dict[str, float], str]:
    deck = render.environment().from_string(DECK).render(
        name=name, frf=f"{FRF:g}", vrf=f"{VRF:g}", iload=f"{iload:g}", circuit=circuit,
        tmax=tmax, tstop_us=f"{tstop_us:g}", periods=periods, drift_us=f"{DRIFT_US:g}")
    out = benches.run_ngspice(deck)
    return benches.parse_figures(out, required=("vout", "vout_prev", "p_rf_uw", "p_dc_uw")), out


def rc_step(tau_s: float, v_final: float = 1.0, v_start: float = 0.0) -> str:
    """A DC step of v_final through R into C, the capacitor starting at v_start."""
    r = 1e3
    return (f"Vstep in 0 DC {v_final:g}\n"
            f"R1 in vout {r:g}\n"
            f"C1 vout 0 {tau_s / r:.9g} IC={v_start:g}\n"
            "Rrf rf 0 10k")


def window_mean_rc(tau_s: float, a_s: float, b_s: float) -> float:
    """Mean of 1 - exp(-t/tau) over [a, b]."""
    return 1.0 - tau_s * (math.exp(-a_s / tau_s) - math.exp(-b_s / tau_s)) / (b_s - a_s)


def predicted_drift_pct(tau_s: float, tstop_s: float) -> float:
    w = PERIODS / FRF
    late = window_mean_rc(tau_s, tstop_s - w, tstop_s)
    early = window_mean_rc(tau_s, tstop_s - DRIFT_US * 1e-6 - w, tstop_s - DRIFT_US * 1e-6)
    return 100.0 * abs(late - early) / late


# ---- settling on an RC step ----

def test_rc_step_settles_at_tau_ln10():
    tau = 1e-6
    f, _ = measure(rc_step(tau), tstop_us=20, tmax="5n", name="rc step, tau 1 us, 20 us")
    assert f["t_settle_us"] == pytest.approx(tau * 1e6 * math.log(10), rel=0.01)
    assert f["vout"] == pytest.approx(1.0, rel=0.005)
    assert abs(f["drift_pct"]) < 1e-3


def test_rc_step_cut_at_two_tau_is_refused():
    tau, tstop = 5e-6, 10e-6
    f, out = measure(rc_step(tau), tstop_us=10, tmax="5n", name="rc step cut at 2 tau")
    assert "t_settle_us" not in f
    assert "t_settle_us: not measured" in out
    assert f["drift_pct"] > 1
    assert f["drift_pct"] == pytest.approx(predicted_drift_pct(tau, tstop), abs=0.01)
    # vout and the drift are still printed: the refusal is t_settle_us alone
    assert f["vout"] == pytest.approx(window_mean_rc(tau, tstop - PERIODS / FRF, tstop), rel=1e-3)


def test_falling_output_settles_on_the_upper_band_edge():
    # From 2 V down to 1 V: the last time outside +-10 % is the crossing of 1.1 V,
    # and the drift is printed as a magnitude.
    tau = 1e-6
    f, _ = measure(rc_step(tau, v_final=1.0, v_start=2.0), tstop_us=20, tmax="5n", name="falling rc")
    assert f["t_settle_us"] == pytest.approx(tau * 1e6 * math.log(10), rel=0.01)
    assert f["vout"] == pytest.approx(1.0, rel=0.005)
    assert f["drift_pct"] >= 0


@pytest.mark.parametrize("target, settled", [(1.02, False), (0.98, True)])
def test_drift_just_past_the_limit(target, settled):
    # tau chosen so that the windows' drift is just above or just below 1 %.
    tstop = 10e-6
    tau = brentq(lambda t: predicted_drift_pct(t, tstop) - target, 0.5e-6, 5e-6, xtol=1e-15)
    f, out = measure(rc_step(tau), tstop_us=10, tmax="2n", name=f"rc step, drift {target} %")
    assert f["drift_pct"] == pytest.approx(target, abs=0.005)
    if settled:
        # the band is about the run's own vout, which is still short of the final 1 V
        t_cross = -tau * math.log(1 - 0.9 * f["vout"])
        assert f["t_settle_us"] == pytest.approx(t_cross * 1e6, rel=0.01)
    else:
        assert "t_settle_us" not in f
        assert "t_settle_us: not measured" in out


# ---- power at the RF pin and efficiency ----

R_RF = 8.3e3
C_RF = 2e-12
V_DC = 1.0
I_LOAD = 2e-6


def rf_load(r: str = f"{R_RF:g}") -> str:
    # The real part beside a reactive part about a hundred times larger
    # (2 pF at 900 MHz: 88 ohm against 8.3 kohm); VOUT held at a known DC value.
    return (f"Rrf rf 0 {r}\n"
            f"Crf rf 0 {C_RF:g}\n"
            f"Vdc vout 0 DC {V_DC:g}")


def test_reactive_part_is_a_hundred_times_the_real_part():
    p_real = VRF ** 2 / (2 * R_RF)
    q = 2 * math.pi * FRF * C_RF * VRF ** 2 / 2
    assert 80 < q / p_real < 120


def test_p_rf_and_eta_match_the_hand_calculation():
    f, _ = measure(rf_load(), tstop_us=10, tmax=f"{1 / (20 * FRF):.9g}", iload=I_LOAD, name="R beside C")
    p_rf = VRF ** 2 / (2 * R_RF)
    p_dc = V_DC * I_LOAD
    assert f["p_rf_uw"] == pytest.approx(p_rf * 1e6, rel=0.01)
    assert f["p_dc_uw"] == pytest.approx(p_dc * 1e6, rel=0.01)
    assert f["eta_pct"] == pytest.approx(100 * p_dc / p_rf, rel=0.01)


def test_window_of_not_whole_periods_misses():
    # The same load averaged over 100.25 periods: the quarter period of reactive
    # power that is not cancelled, -Q / (2 pi 100.25), shifts P_RF by about -15 %.
    f, _ = measure(rf_load(), tstop_us=10, tmax=f"{1 / (20 * FRF):.9g}", iload=I_LOAD,
                   periods=100.25, name="window of 100.25 periods")
    p_rf = VRF ** 2 / (2 * R_RF)
    q = 2 * math.pi * FRF * C_RF * VRF ** 2 / 2
    expected = p_rf - q / (2 * math.pi * 100.25)
    assert abs(f["p_rf_uw"] / (p_rf * 1e6) - 1) > 0.05
    assert f["p_rf_uw"] == pytest.approx(expected * 1e6, rel=0.01)


def test_p_rf_is_positive_into_a_load_and_negative_from_a_source():
    f, _ = measure(rf_load(), tstop_us=10, tmax=f"{1 / (20 * FRF):.9g}", iload=I_LOAD, name="passive")
    assert f["p_rf_uw"] > 0
    # A negative resistance gives power back to the RF source: P_RF < 0, and the
    # efficiency is refused rather than printed with a wrong sign.
    active = (f"Bneg rf 0 I = -v(rf) / {R_RF:g}\n"
              f"Crf rf 0 {C_RF:g}\n"
              f"Vdc vout 0 DC {V_DC:g}")
    g, out = measure(active, tstop_us=10, tmax=f"{1 / (20 * FRF):.9g}", iload=I_LOAD, name="active")
    assert g["p_rf_uw"] == pytest.approx(-VRF ** 2 / (2 * R_RF) * 1e6, rel=0.01)
    assert "eta_pct" not in g
    assert "eta_pct: not measured" in out


# ---- reading the output ----

GOOD = """Circuit: * pump
No. of Data Rows : 540011
vout = 1.176057e+00
vout_prev = 1.168155e+00
p_rf_uw = 1.106563e+01
p_dc_uw = 2.352115e+00
drift_pct = 6.719544e-01
t_settle_us = 1.442750e+01
eta_pct = 2.125603e+01
"""


def test_parse_figures_reads_every_figure():
    f = benches.parse_figures(GOOD, required=benches.PUMP_FIGURES)
    assert f["vout"] == 1.176057
    assert f["t_settle_us"] == 14.4275
    assert set(f) == set(benches.PUMP_FIGURES)


def test_parse_figures_reads_meas_lines_and_skips_others():
    text = "vout                =  1.000000e+00 from=  1.988889e-05 to=  2.000000e-05\n" \
           "t_settle_us: not measured, drift_pct = 7.7 exceeds 1, the run has not settled\n" \
           "other = garbage\n"
    assert benches.parse_figures(text) == {"vout": 1.0}


@pytest.mark.parametrize("text", [None, "", "   \n\n", "Circuit: * pump\nNo. of Data Rows : 10\n"])
def test_parse_figures_refuses_missing_output(text):
    with pytest.raises(ValueError):
        benches.parse_figures(text)


@pytest.mark.parametrize("line", [
    "vout = 1.17.6", "vout =", "drift_pct = nan", "eta_pct = inf", "t_settle_us = 14.4us",
    "vout = 1.1e+", "p_rf_uw = 0x10",
])
def test_parse_figures_refuses_a_garbled_figure(line):
    with pytest.raises(ValueError):
        benches.parse_figures(GOOD + line + "\n")


def test_parse_figures_refuses_a_missing_required_figure():
    text = GOOD.replace("t_settle_us = 1.442750e+01\n", "")
    with pytest.raises(ValueError, match="t_settle_us"):
        benches.parse_figures(text, required=benches.PUMP_FIGURES)


def test_parse_figures_refuses_two_values_of_one_figure():
    with pytest.raises(ValueError, match="twice"):
        benches.parse_figures(GOOD + "vout = 0.5\n")


def test_run_ngspice_raises_on_an_error_line():
    deck = "* control error\nR1 a 0 1k\nV1 a 0 DC 1\n.control\nop\nprint v(nowhere)\n.endc\n.end\n"
    with pytest.raises(benches.NgspiceError):
        benches.run_ngspice(deck)


def test_run_ngspice_raises_on_a_bad_netlist():
    deck = "* netlist error\nR1 a 0 1k\nV1 a 0 DC 1\nX1 a 0 no_such_cell\n.tran 1n 10n\n.end\n"
    with pytest.raises(benches.NgspiceError):
        benches.run_ngspice(deck)


# ---- the real bench ----

@pytest.fixture(scope="module")
def proving():
    return design.load(PROVING)


def test_pump_bench_renders_for_the_proving_design(proving):
    deck = benches.render_pump(proving)
    lines = deck.splitlines()
    assert lines[0].startswith("* pump")  # the title line
    body = [ln for ln in lines if ln.strip() and not ln.lstrip().startswith("*")]
    text = "\n".join(body)
    for p in ("{frf}", "{vrf}", "{iload}", "{cload}"):
        assert p in text, p
    assert "Xdut RF VOUT 0 dickson" in body
    assert "Vrf RF 0 SIN(0 {vrf} {frf})" in body
    assert any(ln.startswith(".tran") and ln.endswith(" uic") and " 30u " in ln for ln in body)
    # signoff supplies parameters, models and cells: the deck holds none of its own
    low = text.lower()
    assert ".param" not in low and ".lib" not in low and ".include" not in low and ".subckt" not in low
    # the conditions are signoff's, not the design's numbers
    assert "900meg" not in low and "9e+08" not in low and "2e-06" not in low
    assert lines[-1] == ".end"


def test_pump_bench_holds_the_shared_measurement_block(proving):
    block = render.environment().from_string(
        '{%- import "benches/pump_measure.j2" as pm -%}'
        '{{ pm.pump_control(tstop_us="30", periods=100, drift_us="2", drift_max="1") }}').render()
    assert block.startswith(".control") and block.rstrip().endswith(".endc")
    assert block in benches.render_pump(proving)


def test_pump_bench_variables(proving):
    deck = benches.render_pump(proving, tstop_us=40, steps_per_period=40)
    assert any(ln.startswith(".tran {1 / (40 * frf)} 40u ") for ln in deck.splitlines())
    assert "let pm_b1 = 40e-6" in deck


@pytest.mark.parametrize("kw", [{"tstop_us": 9.9}, {"tstop_us": 2000}, {"periods": 100.5}, {"steps_per_period": 4},
                                {"drift_us": 0}, {"periods": 30000}])
def test_pump_bench_refuses_bad_settings(proving, kw):
    with pytest.raises(ValueError):
        benches.render_pump(proving, **kw)
