"""The comparator's placement plan and its Magic layout on SKY130: a Magic run of the
proving design takes about two seconds."""
from __future__ import annotations

import dataclasses
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from discus_pump import design, render
from discus_pump.checks import matching
from discus_pump.layout import plan, sky130_comp, sky130_magic
from discus_pump.layout.sky130_magic import LayoutError

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "frontend_sky130.toml"

needs_magic = pytest.mark.skipif(shutil.which("magic") is None, reason="magic is not on PATH")


def proving() -> design.Design:
    return design.load(DESIGN)


def with_units(d: design.Design, part: str, units: int) -> design.Design:
    devices = dict(d.wake_comp.devices)
    devices[part] = dataclasses.replace(devices[part], units=units)
    return dataclasses.replace(d, wake_comp=dataclasses.replace(d.wake_comp, devices=devices))


def drawn(d: design.Design, out: Path) -> tuple[Path, str]:
    tcl = sky130_comp.write_wake_comp_tcl(d, out)
    sky130_magic.run_magic(tcl, out)
    return out / "gds" / "wake_comp.gds", tcl.with_suffix(".log").read_text()


# PLAN
def centroid(order: list[str], side: str) -> float:
    places = [x for x, s in enumerate(order) if s == side]
    return sum(places) / len(places)


@pytest.mark.parametrize("units", [2, 4, 8])
def test_centroid_order_of_an_even_count_puts_both_sides_on_one_centre(units):
    order = plan.centroid_order(units)
    assert order.count("A") == order.count("B") == units
    assert centroid(order, "A") == centroid(order, "B") == (2 * units - 1) / 2


@pytest.mark.parametrize("units", [1, 3, 7])
def test_centroid_order_of_an_odd_count_leaves_b_one_pitch_over_units_right(units):
    order = plan.centroid_order(units)
    assert order.count("A") == order.count("B") == units
    assert centroid(order, "B") - centroid(order, "A") == pytest.approx(1 / units)


def test_centroid_order_of_no_units_is_refused():
    with pytest.raises(plan.PlanError, match="at least one unit"):
        plan.centroid_order(0)


def netlist_devices(text: str) -> dict[str, tuple[str, str, str]]:
    """Instance name (without X) -> (source, gate, drain) of a rendered wake_comp; a
    resistor's two ends stand as (first, "", second)."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].startswith("X"):
            continue
        name = words[0][1:]
        if any("__res_" in w for w in words):
            found[name] = (words[1], "", words[2])
        else:
            drain, gate, source = words[1:4]
            found[name] = (source, gate, drain)
    return found


def test_plan_holds_every_device_of_the_netlist_on_its_nets_and_shorted_dummies():
    d = proving()
    parts = [p for row in plan.comparator_rows(d.wake_comp) for p in row.parts]
    netlist = netlist_devices(render.render_wake_comp(d))
    real = {p.name: (p.source, p.gate, p.drain) for p in parts if not p.dummy}
    assert real == netlist
    dummies = [p for p in parts if p.dummy]
    assert sorted(p.name for p in dummies) == ["DM1", "DM2", "DP1", "DP2"]
    assert {p.source for p in dummies if p.role == "pair"} == {"VSS"}
    assert {p.source for p in dummies if p.role == "mirror"} == {"VDD"}


def test_matched_rows_end_in_dummies_of_the_unit_size():
    rows = {r.name: r for r in plan.comparator_rows(proving().wake_comp)}
    for name, role, size in (("pair", "pair", (2.0, 2.0)), ("mirror", "mirror", (2.0, 20.0))):
        row = rows[name]
        last = min(row.gaps, default=len(row.parts)) - 1
        for end in (row.parts[0], row.parts[last]):
            assert end.dummy and end.role == role and (end.w_um, end.l_um) == size
        assert all(not p.dummy for p in row.parts[1:last])


# GEOMETRY
def test_tracks_of_a_channel_are_apart_and_every_row_lies_below_the_one_before():
    lay = sky130_comp.Layout(proving())
    for upper, lower in lay.channels:
        for channel in (upper, lower):
            ys = sorted(channel.tracks.values())
            assert all(b - a >= sky130_comp.TRACK_PITCH_UM - 1e-9 for a, b in zip(ys, ys[1:]))
    for (_, below, _, _), (_, _, top, _) in zip(lay.bands, lay.bands[1:]):
        assert top < below
    assert len(set(lay.spines.values())) == len(lay.spines)
    assert set(sky130_comp.PORTS) <= set(lay.pins)


def test_other_kit_and_missing_comparator_are_refused():
    d = proving()
    with pytest.raises(LayoutError, match="sky130 only"):
        sky130_comp.Layout(dataclasses.replace(d, kit="nokit"))
    with pytest.raises(LayoutError, match=r"no \[wake_comp\] table"):
        sky130_comp.Layout(dataclasses.replace(d, wake_comp=None))


# MAGIC
@needs_magic
def test_proving_layout_is_clean_in_magic_and_passes_the_matching_check(tmp_path):
    gds, log = drawn(proving(), tmp_path)
    assert re.search(r"^WAKE_COMP drc 0$", log, re.M)
    items = matching.check(gds)
    assert all(item.passed for item in items), [item.line() for item in items if not item.passed]
    # the guard ring fault's entry matches on these words, which a clean layout never prints
    assert not any("no closed guard ring" in item.line() for item in items)


@needs_magic
def test_odd_pair_is_drawn_and_fails_the_centroid_item(tmp_path):
    gds, log = drawn(with_units(proving(), "pair", 3), tmp_path)
    assert re.search(r"^WAKE_COMP drc 0$", log, re.M)
    failed = [item.name for item in matching.check(gds) if not item.passed]
    assert failed == ["(a) pair centroid"]


@needs_magic
def test_a_kit_cell_off_the_plan_stops_the_script(tmp_path, monkeypatch):
    monkeypatch.setattr(sky130_comp, "STRIP_OUT_UM", sky130_comp.STRIP_OUT_UM + 0.01)
    with pytest.raises(LayoutError, match="where the plan counts"):
        drawn(proving(), tmp_path)


@needs_magic
def test_matching_command_fails_on_the_layout_without_its_guard_ring(tmp_path):
    d = proving()
    tcl = sky130_comp.write_wake_comp_tcl(d, tmp_path)
    text = tcl.read_text()
    assert text.count("\nring ptap ") == 1
    tcl.write_text(re.sub(r"\nring ptap [^\n]*", "", text))
    sky130_magic.run_magic(tcl, tmp_path)
    done = subprocess.run([sys.executable, "-m", "discus_pump.checks.matching", str(tmp_path / "gds" / "wake_comp.gds")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert "matching: (c) guard ring: no closed guard ring" in done.stdout
