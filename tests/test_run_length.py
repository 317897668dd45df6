"""The pump bench's run length from the settle estimates."""
from __future__ import annotations

import pytest

from discus_pump import cli
from discus_pump.models import settle


def estimate(corner: str, t_us: float) -> settle.Settle:
    return settle.Settle(corner, 80e-12, 1.0, 2e-6, 0.3, t_us * 1e-6)


def test_four_times_the_longest_estimate_in_whole_10_us():
    assert cli.pump_run_us([estimate("tt", 50.0), estimate("slow_cold", 52.4)], "sky130") == 210
    assert cli.pump_run_us([estimate("slow_cold", 52.4), estimate("tt", 50.0)], "sky130") == 210


@pytest.mark.parametrize("kit,floor", [("sky130", 100), ("sg13g2", 30)])
def test_just_past_each_kit_floor(kit, floor):
    assert cli.pump_run_us([estimate("tt", floor / 4)], kit) == floor
    assert cli.pump_run_us([estimate("tt", floor / 4 + 0.01)], kit) == floor + 10
    assert cli.pump_run_us([], kit) == floor


def test_the_run_length_needs_the_tables(tmp_path):
    from discus_pump import design

    d = design.load(cli.Path(__file__).resolve().parent.parent / "designs" / "frontend_sky130.toml")
    with pytest.raises(cli.StepError, match="^netlists: the pump's run length needs the settle estimate: no capacitor table"):
        cli.write_netlists(d, tmp_path)
    assert not (tmp_path / "benches").exists()
