"""The SG13G2 kit entry, the multiplier's template, the plan's isolboxes and bottom
plates, and the tables that ngspice makes with the kit's PSP models."""
from __future__ import annotations

import dataclasses
import json
import math
import os
import re
import tomllib
from pathlib import Path

import pytest

from discus_pump import cli, design, kits, render
from discus_pump.layout import plan
from discus_pump.models import integral, iv

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "frontend_sg13g2.toml"
MODELS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def sized() -> design.Design:
    """The proving input with the planning runs' diodes (4 fingers of 8 um at L = 1 um)
    and four 18.25 um units a capacitor."""
    data = base()
    data["dickson"].update(l_um=1.0, fingers=4, couple_units=4, store_units=4)
    return design.parse(data, DESIGN)


@pytest.fixture(scope="module")
def tables(tmp_path_factory) -> Path:
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set; these tests need the ihp-sg13g2 kit")
    out = tmp_path_factory.mktemp("build") / "sg13g2"
    iv.write_tables(sized(), out, "test", names=["tt", "slow_cold"])
    return out / "models"


def card(model: str) -> dict[str, float]:
    """The numeric parameters of one diode model card of the kit's diodes.lib."""
    text = (MODELS / "diodes.lib").read_text()
    block = re.search(rf"^\.model {model} d (.*?)(?=^\.model|^\.ends)", text, re.M | re.S).group(1)
    return {k: float(v) for k, v in re.findall(r"^\+\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", block, re.M)}


# KIT ENTRY
def test_corners_take_the_passive_corners_of_the_specification():
    found = [(c.name, c.process, c.temp, c.res, c.cap, c.hbt) for c in kits.corners("sg13g2")]
    assert found == [("tt", "tt", 27.0, "typ", "typ", "typ"), ("slow_cold", "ss", -40.0, "wcs", "wcs", "wcs"),
                     ("fast_hot", "ff", 125.0, "bcs", "bcs", "bcs")]


def test_corner_lines_load_each_library_at_its_corner():
    slow = kits.corners("sg13g2")[1]
    lines = kits.corner_lines("sg13g2", slow)
    sections = [(Path(line.split('"')[1]).name, line.split()[-1]) for line in lines if line.startswith(".lib")]
    assert sections == [("cornerMOSlv.lib", "mos_ss"), ("cornerMOShv.lib", "mos_ss"), ("cornerRES.lib", "res_wcs"),
                        ("cornerCAP.lib", "cap_wcs"), ("cornerHBT.lib", "hbt_wcs"), ("cornerDIO.lib", "dio_ss")]
    assert lines[-1] == ".temp -40"
    tt = kits.corners("sg13g2")[0]
    assert any(line.endswith(" dio_tt") for line in kits.corner_lines("sg13g2", tt))


@pytest.mark.parametrize("change, match", [
    ({"process": "xx"}, "not a MOS corner"),
    ({"res": "nom"}, "res 'nom' is not one of"),
    ({"cap": "high"}, "cap 'high' is not one of"),
    ({"hbt": ""}, "hbt '' is not one of"),
])
def test_corner_lines_refuse_a_corner_that_the_kit_lacks(change, match):
    with pytest.raises(kits.KitError, match=match):
        kits.corner_lines("sg13g2", dataclasses.replace(kits.corners("sg13g2")[0], **change))


def test_ngspice_init_loads_the_kit_osdi_models_and_none_on_sky130():
    lines = kits.ngspice_init("sg13g2")
    assert [Path(line.split("'")[1]).name for line in lines] == ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi",
                                                                 "mosvar.osdi"]
    assert kits.ngspice_init("sky130") == []


def test_ngspice_init_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kits.KitError, match="PDK_ROOT is not set"):
        kits.ngspice_init("sg13g2")


# DESIGN
def base() -> dict:
    return tomllib.loads(DESIGN.read_text())


@pytest.mark.parametrize("key, value, match", [
    ("unit_w_um", 0.14, "below 0.15, where sg13_lv_nmos has no model"),
    ("l_um", 0.12, "below 0.13, the least length of sg13_lv_nmos"),
    ("couple_unit_um", 75.01, "outside 1.14 to 75, the side of a cap_cmim unit"),
    ("store_unit_um", 1.13, "outside 1.14 to 75"),
])
def test_sizes_just_past_the_kit_ranges_are_refused(key, value, match):
    data = base()
    data["dickson"][key] = value
    with pytest.raises(design.DesignError, match=match):
        design.parse(data)


def test_sizes_at_the_kit_ranges_are_taken():
    data = base()
    data["dickson"].update(unit_w_um=0.15, l_um=0.13, couple_unit_um=75.0, store_unit_um=1.14)
    design.parse(data)


def test_amplitude_just_past_half_the_diode_rating_is_refused():
    data = base()
    data["amplitude_v"] = 0.61
    with pytest.raises(design.DesignError, match="above 0.6, half the 1.2 V rating of sg13_lv_nmos"):
        design.parse(data)


# TEMPLATE
def test_template_holds_kit_devices_only_with_bodies_on_their_anodes():
    d = sized()
    text = render.render_dickson(d)
    rows = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert len(rows) == 4 * d.n
    diodes = [r for r in rows if r[5] == "sg13_lv_nmos"]
    assert len(diodes) == 2 * d.n
    for name, drain, gate, source, body, *_ in diodes:
        assert drain == gate
        assert body == drain
    assert diodes[0][:5] == ["XD1A", "VSS", "VSS", "m1", "VSS"]
    assert "w=32u l=1u ng=4 m=1" in " ".join(diodes[0])
    caps = [r for r in rows if r[3] == "cap_cmim"]
    assert [r[1:3] for r in caps[:2]] == [["m1", "RF"], ["o1", "VSS"]]
    assert all("w=18.25u" in r and "l=18.25u" in r and "m=4" in r for r in caps)
    assert not any(r[-1] == "dickson" for r in rows)


# PLAN
def test_isolbox_of_the_planned_diode_by_hand():
    # 4.57 + 4 (1 + 0.38) by 8 + 3.28 + 0.6 um, the ring 1.05 um inside it.
    well = plan.pwell(8.0, 1.0, 4, kit="sg13g2")
    assert well["box_um"] == [10.09, 11.88]
    assert well["area_um2"] == pytest.approx((10.09 - 2.1) * (11.88 - 2.1))
    assert well["perimeter_um"] == pytest.approx(2 * (10.09 + 11.88) - 8.4)
    assert iv.isolbox_inner(10.09, 11.88, "sg13g2") == pytest.approx((well["area_um2"], well["perimeter_um"]))
    assert "box_um" not in plan.pwell(8.0, 1.0, 4, kit="sky130")


def test_planned_wells_hold_every_diode_but_the_one_on_vss():
    d = sized()
    wells = plan.planned_wells(d)
    assert wells["kit"] == "sg13g2" and wells["well_net"] == "VOUT"
    assert [p["diode"] for p in wells["pwells"]][:3] == ["D1B", "D2A", "D2B"]
    assert [p["body"] for p in wells["pwells"]][:3] == ["m1", "o1", "m2"]
    assert len(wells["pwells"]) == 2 * d.n - 1
    with pytest.raises(plan.PlanError, match="only its layout outlines"):
        plan.planned_wells(dataclasses.replace(d, kit="sky130"))
    with pytest.raises(plan.PlanError, match="body_tie"):
        plan.planned_wells(dataclasses.replace(d, dickson=dataclasses.replace(d.dickson, body_tie="vss")))


def test_geometry_of_a_kit_without_one_fails():
    with pytest.raises(plan.PlanError, match="nokit"):
        plan.pwell(8.0, 1.0, 4, kit="nokit")


def test_bottom_plate_of_one_unit_by_hand():
    area, perimeter, source = plan.bottom_plate_coefficients("sg13g2")
    assert (area, perimeter) == (7.136, 27.527)
    assert "ihp-sg13g2-extract.tech" in source
    # 37.7 um of Metal5 a side: 37.7^2 x 7.136 + 4 x 37.7 x 27.527 aF.
    assert plan.bottom_plate_f(36.5, "sg13g2") == pytest.approx(14.293e-15, rel=1e-3)


@pytest.mark.parametrize("text, match", [
    ("variants ()\n defaultoverlap allm5 metal5 pwell well 7.1x\n", "garbled"),
    ("variants ()\n defaultoverlap allm5 metal5 pwell well 7.1\n", "no 'defaultsideoverlap"),
    ("variants (lvs)\n defaultoverlap allm5 metal5 pwell well 7.1\n"
     " defaultsideoverlap allm5 metal5 pwell well 27\n", "no 'defaultoverlap"),
    ("", "no 'defaultoverlap"),
])
def test_bottom_plate_coefficients_refuse_a_garbled_or_missing_line(tmp_path, monkeypatch, text, match):
    folder = tmp_path / "ihp-sg13g2" / "libs.tech" / "magic"
    folder.mkdir(parents=True)
    (folder / "ihp-sg13g2-extract.tech").write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(plan.PlanError, match=match):
        plan.bottom_plate_coefficients("sg13g2")


def test_bottom_plate_of_a_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(plan.PlanError, match="can't be read"):
        plan.bottom_plate_coefficients("sg13g2")


# TABLES
def test_plates_table_gives_the_model_cards_junction_and_unit(tables):
    plates = json.loads((tables / "plates_tt.json").read_text())
    junction = card("dincaparea_mod")
    # The two isolbox probes, solved for the area and the perimeter at zero bias, give the
    # card's cj and cjsw back; the subcircuit counts the perimeter less 3 um.
    assert plates["well_c_area_F_per_um2"][0] == pytest.approx(junction["cj"], rel=1e-3)
    assert plates["well_c_perimeter_F_per_um"][0] == pytest.approx(junction["cjsw"], rel=1e-3)
    assert plates["well_perimeter_less_um"] == 3.0
    # 18.25 um square at 1.5 fF/um2 and 40 aF/um.
    assert plates["c_couple_unit_F"] == pytest.approx(18.25 ** 2 * 1.5e-15 + 4 * 18.25 * 40e-18, rel=1e-3)
    slow = json.loads((tables / "plates_slow_cold.json").read_text())
    assert slow["c_couple_unit_F"] > 1.05 * plates["c_couple_unit_F"]


def test_plates_well_counts_the_perimeter_less_the_kits_3_um(tables):
    plates = integral.load_plates(tables / "plates_tt.json")
    junction = card("dincaparea_mod")
    area, perimeter = iv.isolbox_inner(12.5, 10.5, "sg13g2")
    assert plates.well(area, perimeter, 0.0) == pytest.approx(
        junction["cj"] * area + junction["cjsw"] * (perimeter - 3.0), rel=1e-3)


def test_diode_table_is_one_finger_of_the_stage_device(tables, tmp_path):
    table = integral.load_diode(tables / "diode_tt_s1.csv")
    assert "a device of 4 fingers, divided by them" in (tables / "diode_tt_s1.csv").read_text()
    one = iv.finger_table("sg13g2", kits.corners("sg13g2")[0], 1.0, 8.0, 1, 900e6, tmp_path, "test")
    single = [line.split(",") for line in one.splitlines() if line[:1] in "-0123456789"]
    at = {round(float(v), 3): float(i) for v, i, *_ in single}
    # The current a finger is within a few percent of a lone finger's at 0.3 V.
    assert float(table.current([0.3])[0]) == pytest.approx(at[0.3], rel=0.05)


def test_isolbox_that_holds_no_well_is_refused():
    with pytest.raises(iv.ModelError, match="holds no p-well"):
        iv.isolbox_inner(2.1, 5.0, "sg13g2")


# BUILD
def test_a_layout_alone_is_refused_on_a_kit_without_a_generator():
    with pytest.raises(cli.StepError, match="no layout generator for kit 'sg13g2'"):
        cli.steps("layout", "sg13g2")
    assert [name for name, *_ in cli.steps(None, "sg13g2")] == ["tables", "netlists"]


def test_solver_on_the_kits_table_holds_eq12_with_2n(tables):
    # Below the threshold the diode-connected sg13_lv_nmos is nearly an exponential diode:
    # I_S from its reverse current at -0.2 V and n from its current at 0.1 V, at 27 C. With
    # capacitors far larger than the diodes' and outputs held flat, the solver on the
    # table must give eq. 12 with 2N, I_DC = I_S (I0(x) e^(-VOUT/(2N n V_T)) - 1).
    from scipy.special import i0

    table = integral.load_diode(tables / "diode_tt_s1.csv")
    vt = 1.380649e-23 * 300.15 / 1.602176634e-19
    i_s = -float(table.current([-0.2])[0])
    n = 0.1 / (vt * math.log(float(table.current([0.1])[0]) / i_s + 1))
    amplitude, i_out, stages = 0.12, 2e-8, 5
    closed = 2 * stages * n * vt * math.log(i_s * i0(amplitude / (n * vt)) / (i_out + i_s))
    parts = [integral.StageParts(table, 1, 1e-6, 1e-6) for _ in range(stages)]
    vout = integral.solve("tt", parts, None, amplitude, i_out).vout
    assert closed == pytest.approx(0.123, abs=0.005)
    assert vout == pytest.approx(closed, rel=0.05)


def test_a_capacitor_that_no_array_can_draw_is_refused_in_one_line():
    # Two 18.25 um units are about twice as long as wide either way round, with their plates.
    data = base()
    data["dickson"]["couple_units"] = 2
    with pytest.raises(design.DesignError, match="dickson: the placement plan can't draw these capacitors"):
        design.parse(data)


# AGAINST THE TRANSIENT
@pytest.mark.parametrize("corner", ["tt", "slow_cold"])
def test_model_and_settle_estimate_against_the_cold_start_transient(tables, corner):
    # The pump bench's cold start of these sizes on the schematic, with the isolboxes'
    # junctions, read by signoff (tests/cases/sg13g2_attempt0_pump.json).
    from discus_pump.models import settle

    run = json.loads((ROOT / "tests" / "cases" / "sg13g2_attempt0_pump.json").read_text())
    d = sized()
    assert {k: getattr(d.dickson.stages[0], k) for k in run["sizes"]} == run["sizes"]
    c = next(c for c in kits.corners("sg13g2") if c.name == corner)
    parts, plates, _ = integral.design_parts(d, tables, corner, wired=False)
    cload, iload = float(c.params["cload"]), float(c.params["iload"])
    result, curve = integral.load_curve(corner, parts, plates, d.amplitude_v, iload, settle.LOAD_MULTIPLES, cload=cload)
    estimate = settle.at_corner_pump(corner, result, curve, cload, iload)
    assert result.vout == pytest.approx(run["vout_V"][corner], rel=0.05)
    assert estimate.t * 1e6 == pytest.approx(run["t_settle_us"][corner], rel=0.25)


def test_build_writes_the_netlists_and_the_plans_wells_and_no_layout(tmp_path):
    from discus_pump import wellbench

    out = cli.build(design.load(DESIGN), tmp_path)
    assert sorted(p.name for p in out.iterdir()) == ["benches", "cells", "models"]
    assert (out / "cells" / "dickson.spice").is_file() and (out / "benches" / "pump.sp").is_file()
    wells = wellbench.load_wells(out / "benches" / "dickson_wells.json")
    assert wells == plan.planned_wells(design.load(DESIGN))
    netlist = wellbench.add_junctions((out / "cells" / "dickson.spice").read_text(), wells)
    assert netlist.count(" dpwdnw ") == 2 * design.load(DESIGN).n - 1
