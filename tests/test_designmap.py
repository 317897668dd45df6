"""The design map's grid, sizes and pick, on outcomes of known answer (no ngspice),
and its command line on bad input."""
from __future__ import annotations

import dataclasses
import math
from pathlib import Path

import pytest

from discus_pump import cli, design
from discus_pump.models import designmap as dm

ROOT = Path(__file__).resolve().parent.parent
PROVING = ROOT / "designs" / "frontend_sky130.toml"
CORNERS = ("tt", "slow_cold", "fast_hot")


def point(l_um=1.0, fingers=(150,) * 5, couple=(44,) * 5, store=(44,) * 5) -> dm.Point:
    return dm.Point(l_um, "uniform", 1.0, tuple(fingers), tuple(couple), tuple(store))


def outcome(vout: tuple[float, float, float], c_eff: float, area: float = 1000.0, drawable: bool = True,
            p: dm.Point | None = None) -> dm.Outcome:
    return dm.Outcome(p or point(), dict(zip(CORNERS, vout)), dict(zip(CORNERS, (10.0, 10.0, 10.0))), c_eff,
                      0.0, 0.0, area, drawable)


# GRID
def test_taper_rounds_each_stage_and_keeps_one_unit():
    assert dm.tapered(133, 0.7, 5) == (133, 93, 65, 46, 32)
    assert dm.tapered(3, 0.5, 5) == (3, 2, 1, 1, 1)
    assert dm.tapered(150, 1.0, 5) == (150,) * 5


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_grid_holds_every_combination_once(kit):
    g = dm.GRIDS[kit]
    points = dm.grid(5, kit)
    assert len(points) == len(g.l_um) * len(g.tapers) * len(g.store_shares) * len(g.fingers) * len(g.units)
    assert len({p.key() for p in points}) == len(points)


def test_grid_of_a_kit_without_one_fails():
    with pytest.raises(dm.MapError, match="nokit"):
        dm.grid(5, "nokit")


def test_grid_holds_every_sky130_taper():
    points = dm.grid(5, "sky130")
    half = next(p for p in points if p.taper == "C, W x0.5" and p.store_share == 0.5 and p.fingers[0] == 400
                and p.couple_units[0] == 88)
    assert half.fingers == (400, 200, 100, 50, 25)
    assert half.couple_units == (88, 44, 22, 11, 6) and half.store_units == (44, 22, 11, 6, 3)


# SIZES
def test_c_eff_by_hand():
    # Uniform 44 units of 1.818 pF: 80.0 pF x (1 + 4 + 9 + ... + 100) / 100 = 80.0 x 3.85 = 308.0 pF,
    # and 2 pF of load: 310.0 pF.
    assert dm.c_eff_pf(point(), 1.818e-12, 1.818e-12, 2e-12) == pytest.approx(44 * 1.818 * 3.85 + 2, rel=1e-9)
    # Only stage 1's coupling capacitor (node 1 of 10) counts a hundredth; only stage 5's store all of it.
    first = point(couple=(44, 1, 1, 1, 1), store=(1,) * 5)
    last = point(couple=(1,) * 5, store=(1, 1, 1, 1, 44))
    base = dm.c_eff_pf(point(couple=(1,) * 5, store=(1,) * 5), 1e-12, 1e-12, 0.0)
    assert dm.c_eff_pf(first, 1e-12, 1e-12, 0.0) - base == pytest.approx(43 * 0.01)
    assert dm.c_eff_pf(last, 1e-12, 1e-12, 0.0) - base == pytest.approx(43 * 1.0)


def test_areas_by_hand():
    # Caps: (44 + 44) x 5 units at the drawn pitch of 33.06 x 31.6 um = 440 x 1044.696 um2 =
    # 459,666.24 um2. Diodes: 10 x 150 fingers x (1 + 0.29) um (the plan's finger pitch) x
    # (8 + 2 x 1.17) um = 1935 um x 10.34 um = 20,007.9 um2. The cell: the plan's floorplan,
    # 2138.5 x 347.24 um (9 x 5 units an array).
    cap, diode, cell = dm.areas_um2(point(), 30.0, 30.0, 8.0, "sky130")
    assert cap == pytest.approx(459666.24)
    assert diode == pytest.approx(20007.9, rel=1e-4)
    assert cell == pytest.approx(2138.5 * 347.24)


def test_drawable_at_the_side_that_a_cell_may_take():
    # As the design check counts the drawn cell: 1200 units of 30 um a stage make it 3991 um
    # wide, 1201 make it 4652 um; attempt 1's capacitors with 4 x 300 + 303 fingers at L = 1 um
    # make it 4000 um wide, with 304 in stage 5 4001 um.
    assert dm.drawable(point(couple=(1200,) * 5), 8.0, 30.0, 30.0, "sky130")
    assert dm.drawable(point(store=(1200,) * 5), 8.0, 30.0, 30.0, "sky130")
    assert not dm.drawable(point(couple=(1201,) * 5), 8.0, 30.0, 30.0, "sky130")
    assert not dm.drawable(point(store=(1201,) * 5), 8.0, 30.0, 30.0, "sky130")
    attempt1 = (133, 93, 65, 46, 32)
    assert dm.drawable(point(fingers=(300, 300, 300, 300, 303), couple=attempt1, store=attempt1), 8.0, 30.0, 30.0, "sky130")
    assert not dm.drawable(point(fingers=(300, 300, 300, 300, 304), couple=attempt1, store=attempt1), 8.0, 30.0, 30.0, "sky130")


# PICK
def test_meets_just_past_the_target_and_margin():
    assert dm.meets(outcome((1.5, 1.1, 2.5), 300), 1.0, 0.1)
    assert not dm.meets(outcome((1.5, 1.0999, 2.5), 300), 1.0, 0.1)
    assert not dm.meets(outcome((1.0999, 1.2, 2.5), 300), 1.0, 0.1)
    assert not dm.meets(outcome((1.5, math.nan, 2.5), 300), 1.0, 0.1)


def test_pick_takes_the_least_c_eff_in_either_order():
    small, large = outcome((1.5, 1.2, 2.5), 300.0), outcome((1.5, 1.3, 2.5), 310.0)
    assert dm.pick([small, large], 1.0) is small
    assert dm.pick([large, small], 1.0) is small


def test_pick_breaks_a_tie_by_the_least_area_in_either_order():
    lean, wide = outcome((1.5, 1.2, 2.5), 300.0, area=1000.0), outcome((1.5, 1.2, 2.5), 300.0, area=1001.0)
    assert dm.pick([lean, wide], 1.0) is lean
    assert dm.pick([wide, lean], 1.0) is lean


def test_pick_passes_over_short_and_undrawable_points():
    short = outcome((1.5, 1.09, 2.5), 100.0)
    huge = outcome((1.5, 1.5, 2.5), 120.0, drawable=False)
    good = outcome((1.5, 1.11, 2.5), 500.0)
    assert dm.pick([short, huge, good], 1.0) is good
    assert dm.pick([short, huge], 1.0) is None
    assert dm.pick([], 1.0) is None


def test_target_and_settle_limit_come_from_the_specification():
    assert dm.target_v("sky130") == 1.0
    assert dm.settle_limit("sky130") == 5.0


def test_report_names_its_command_and_the_point_picked():
    outcomes = []
    for p in dm.grid(5, "sky130"):
        good = p.l_um == 1.0 and p.taper == "uniform" and p.store_share == 1.0 and p.fingers[0] == 150
        outcomes.append(dm.Outcome(p, dict(zip(CORNERS, (1.5, 1.2 if good else 0.5, 2.5))),
                                   dict(zip(CORNERS, (40.0, 50.0, 45.0))), float(p.couple_units[0]), 1.0, 1.0, 2.0,
                                   True))
    text = dm.report(outcomes, design.load(PROVING), "make map", 1.0, 5.0)
    assert "Generated by `make map`" in text
    picked = text.split("## The point picked")[1]
    # Among the good points (150 fingers, every unit count), the least C_eff is the fewest units.
    assert "| 1 | uniform | 1 | 150 | 3 | 3 |" in picked
    assert "Points that meet both 1 V and 5 us at every corner: 0." in picked


# COMMAND LINE
def test_map_refuses_bad_workers_and_a_missing_folder(tmp_path, capsys):
    assert cli.main(["map", str(PROVING), "--workers", "0"]) == 2
    assert "--workers" in capsys.readouterr().err
    assert cli.main(["map", str(PROVING), "--out", str(tmp_path / "none" / "map.md")]) == 2
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and "no folder" in err
    assert not (tmp_path / "none").exists()


def test_map_of_a_bad_design_exits_2(tmp_path, capsys):
    bad = tmp_path / "d.toml"
    bad.write_text(PROVING.read_text().replace('kit = "sky130"', 'kit = "nokit"'))
    assert cli.main(["map", str(bad), "--out", str(tmp_path / "map.md")]) == 2
    assert "kit" in capsys.readouterr().err
    assert not (tmp_path / "map.md").exists()


def test_a_failed_map_writes_nothing(tmp_path, monkeypatch, capsys):
    def broken(*args, **kwargs):
        raise dm.MapError("corner tt gives no vrf")
    monkeypatch.setattr(dm, "make", broken)
    out = tmp_path / "map.md"
    assert cli.main(["map", str(PROVING), "--out", str(out)]) == 1
    assert "corner tt gives no vrf" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def timed(settle_us: tuple[float, float, float], c_eff: float) -> dm.Outcome:
    o = outcome((1.5, 1.2, 2.5), c_eff)
    return dataclasses.replace(o, settle_us=dict(zip(CORNERS, settle_us)))


def test_pick_with_a_settle_bound_passes_over_a_point_just_past_it_in_either_order():
    lean_slow, fat_fast = timed((2.0, 4.501, 2.0), 8.0), timed((2.0, 4.5, 2.0), 9.0)
    assert dm.pick([lean_slow, fat_fast], 1.0, settle_max_us=4.5) is fat_fast
    assert dm.pick([fat_fast, lean_slow], 1.0, settle_max_us=4.5) is fat_fast
    assert dm.pick([lean_slow, fat_fast], 1.0) is lean_slow
    assert dm.pick([timed((2.0, math.nan, 2.0), 8.0)], 1.0, settle_max_us=4.5) is None


def test_a_point_that_the_plan_cannot_draw_is_not_drawable_and_has_no_cell_area():
    # Two 18.25 um SG13G2 units make an array about twice as long as wide either way round.
    two = point(fingers=(1,) * 5, couple=(2,) * 5, store=(3,) * 5)
    assert not dm.drawable(two, 8.0, 18.25, 18.25, "sg13g2")
    assert math.isnan(dm.areas_um2(two, 18.25, 18.25, 8.0, "sg13g2")[2])
    assert dm.drawable(point(fingers=(1,) * 5, couple=(3,) * 5, store=(3,) * 5), 8.0, 18.25, 18.25, "sg13g2")
