"""The wakeup bench as the build renders it, on a stand-in front end: a capacitor on VOUT
that RF reaches through a small capacitor, and a behavioural wake_comp."""
from __future__ import annotations

import pytest

from discus_pump import benches

from .test_comp_bench import ideal

VDD, VWAKE, DVWAKE = 1.8, 0.8, 0.02
HEADER = (f".param vdd={VDD} vwake={VWAKE} dvwake={DVWAKE} frf=900e6 vrf=0.5 iload=2e-6 cload=2e-12\n")
# Short phases and a coarse step keep each run to seconds; the stand-in flag settles in 100 ns.
SHORT = dict(phases={"quiet": 2.0, "below": 3.0, "above": 3.0, "off": 3.0}, window_us=0.75, steps_per_period=4)


def frontend(inputs: str = "VOUT VREF") -> str:
    return f"""
.subckt frontend RF VOUT VREF WAKE VDD VSS
Cstore VOUT VSS 20p
Ccouple RF VOUT 0.5p
XC {inputs} WAKE VDD VSS wake_comp
.ends frontend
"""


def run(front: str, comparator: str) -> dict[str, float]:
    deck = benches.render_wakeup(**SHORT)
    title, body = deck.split("\n", 1)
    out = benches.run_ngspice(f"{title}\n{HEADER}{comparator}{front}{body}")
    return benches.parse_figures(out, (*benches.WAKEUP_FIGURES, "vout_below", "vout_above", "vout_off"),
                                 required=benches.WAKEUP_FIGURES)


def test_a_flag_that_follows_its_input_gives_one_for_all_four():
    f = run(frontend(), ideal(tau=10e-9))
    assert [f[name] for name in benches.WAKEUP_FIGURES] == [1, 1, 1, 1]
    assert f["vout_below"] == pytest.approx(VWAKE - DVWAKE, abs=1e-3)
    assert f["vout_above"] == pytest.approx(VWAKE + DVWAKE, abs=1e-3)
    assert f["vout_off"] < VWAKE - DVWAKE


def test_swapped_inputs_give_zero_with_rf_on_at_both_sides():
    f = run(frontend("VREF VOUT"), ideal(tau=10e-9))
    assert f["wake_rf_above"] == 0 and f["wake_rf_below"] == 0


def test_a_trip_point_30_mv_low_fails_below():
    f = run(frontend(), ideal(vos=-0.03, tau=10e-9))
    assert f["wake_rf_below"] == 0
    assert f["wake_quiet"] == 1 and f["wake_rf_above"] == 1 and f["wake_off"] == 1


def test_a_trip_point_30_mv_high_fails_above():
    f = run(frontend(), ideal(vos=0.03, tau=10e-9))
    assert f["wake_rf_above"] == 0
    assert f["wake_rf_below"] == 1


@pytest.mark.parametrize("text", ["", "wake_quiet = 1\nwake_rf_below = 1\nwake_rf_above = 1\n",
                                  "wake_quiet = 1\nwake_rf_below = abc\nwake_rf_above = 1\nwake_off = 1\n"])
def test_a_missing_or_garbled_output_fails(text):
    with pytest.raises(ValueError):
        benches.parse_figures(text, benches.WAKEUP_FIGURES, required=benches.WAKEUP_FIGURES)


def test_a_window_as_long_as_a_hold_is_refused():
    with pytest.raises(ValueError, match="shorter than its shortest hold"):
        benches.render_wakeup(phases={"quiet": 2.0, "below": 3.0, "above": 5.0, "off": 4.0}, window_us=3.0)


def test_phases_other_than_the_four_are_refused():
    with pytest.raises(ValueError, match="phases are quiet, below, above, off"):
        benches.render_wakeup(phases={"quiet": 2.0, "below": 3.0, "above": 5.0})
