"""The diode tables that ngspice makes from the kit, the model printed beside a
signoff run, and the kit's corners as the tool reads them."""
from __future__ import annotations

import csv
import dataclasses
import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from discus_pump import design, kits
from discus_pump.models import integral, iv, transient
from discus_pump.models.iv import ModelError

ROOT = Path(__file__).resolve().parent.parent
PROVING = ROOT / "designs" / "frontend_sky130.toml"
LIMITS = ROOT / "signoff" / "frontend_sky130.limits.toml"
MADE_BY = "python3 -m discus_pump.models.iv designs/frontend_sky130.toml OUT"


@pytest.fixture(scope="module")
def built(tmp_path_factory) -> Path:
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set; these tests need the sky130A kit")
    out = tmp_path_factory.mktemp("build") / "sky130"
    iv.write_tables(design.load(PROVING), out, MADE_BY)
    return out


# KIT
def test_corners_come_from_the_specification():
    names = [(c.name, c.process, c.temp, c.res, c.cap) for c in kits.corners("sky130")]
    assert names == [("tt", "tt", 27.0, "nom", "nom"), ("slow_cold", "ss", -40.0, "high", "high"),
                     ("fast_hot", "ff", 125.0, "low", "low")]
    assert kits.corners("sky130")[0].params["cload"] == 2e-12


def test_corners_of_a_missing_or_empty_specification_fail(tmp_path):
    with pytest.raises(kits.KitError, match="no corners are known"):
        kits.corners("nokit")
    with pytest.raises(kits.KitError, match="no specification"):
        kits.corners("sky130", tmp_path / "missing.toml")
    (tmp_path / "l.toml").write_text('kind = "analog"\n')
    with pytest.raises(kits.KitError, match="names no corner"):
        kits.corners("sky130", tmp_path / "l.toml")
    (tmp_path / "l.toml").write_text('[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = "hot"\n')
    with pytest.raises(kits.KitError, match="no numeric temp"):
        kits.corners("sky130", tmp_path / "l.toml")


def test_corner_lines_swap_in_the_corners_passives():
    slow = kits.corners("sky130")[1]
    text = "\n".join(kits.corner_lines("sky130", slow))
    assert "parameters_fet_ss.spice" in text and "parameters_cap_high.spice" in text
    assert "res_high__cap_high.spice" in text and "parameters_cap_nom" not in text
    assert text.endswith(".temp -40")


def test_corner_lines_refuse_an_unknown_process_or_kit():
    bad = dataclasses.replace(kits.corners("sky130")[0], process="xx")
    with pytest.raises(kits.KitError, match="no section 'xx'"):
        kits.corner_lines("sky130", bad)
    with pytest.raises(kits.KitError, match="nokit"):
        kits.corner_lines("nokit", kits.corners("sky130")[0])


def test_corner_lines_need_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kits.KitError, match="PDK_ROOT is not set"):
        kits.corner_lines("sky130", kits.corners("sky130")[0])


def test_finger_diffusion_by_hand():
    # 50 fingers of 8 um: 49 shared strips of 0.33 um and two end strips of 0.31 um
    # over 100 sides, 8 x (49 x 0.33 + 2 x 0.31) / 100 = 1.3432 um2.
    assert kits.finger_diffusion(8, 50)["as"] == pytest.approx(1.3432)
    assert kits.finger_diffusion(8, 1) == {"ad": pytest.approx(2.32), "as": pytest.approx(2.32),
                                            "pd": pytest.approx(16.58), "ps": pytest.approx(16.58)}
    with pytest.raises(kits.KitError):
        kits.finger_diffusion(8, 0)


# TABLES
def test_diode_table_spans_the_sweep_in_5_mv_steps(built):
    path = built / "models" / "diode_tt_s1.csv"
    lines = path.read_text().splitlines()
    assert lines[0] == f"# made by: {MADE_BY}"
    assert "corner: tt (process tt, 27 C)" in lines[1]
    table = integral.load_diode(path)
    assert table.v[0] == pytest.approx(-1.2) and table.v[-1] == pytest.approx(0.8) and len(table.v) == 401
    # One finger: about a microamp at 0.4 V forward, picoamps of leakage in reverse.
    assert 1e-7 < table.current(table.v[table.v >= 0.4][:1])[0] < 1e-5
    assert -1e-9 < table.i[0] < 0


def test_every_corner_has_its_tables(built):
    d = design.load(PROVING)
    for c in ("tt", "slow_cold", "fast_hot"):
        stages, plates, source = integral.design_parts(d, built / "models", c)
        assert len(stages) == 5 and source.startswith("planned")


def test_slow_cold_diode_conducts_less_than_fast_hot(built):
    slow = integral.load_diode(built / "models" / "diode_slow_cold_s1.csv")
    fast = integral.load_diode(built / "models" / "diode_fast_hot_s1.csv")
    at = np.isclose(slow.v, 0.3)
    assert at.sum() == 1 and fast.i[at][0] > 10 * slow.i[at][0]


def test_finger_capacitance_against_hand_calculation(built):
    """At V_D = -0.2 V, tt, one finger seen from its source: the source junction
    (cjs = 1.21 fF/um2 x 1.3432 um2 x (1 + 0.2/0.7477)^-0.42197 = 1.471 fF), its gate
    edge (cjswgs = 0.1795 fF/um x 8 um x (1 + 0.2/0.79644)^-0.8 = 1.201 fF) and the gate
    overlap (cgso + cgsl = (0.2393 + 0.0231) fF/um x 8 um = 2.099 fF), the card of
    nlowvt_model.8: 4.771 fF. The channel adds little at V_GS = -0.2 V."""
    table = integral.load_diode(built / "models" / "diode_tt_s1.csv")
    assert table.capacitance(-0.2, 0.0) == pytest.approx(4.771e-15, rel=0.1)
    plates = integral.load_plates(built / "models" / "plates_tt.json")
    # One unit of (30 + 0.15)^2 um2 at 2 fF/um2.
    assert plates.c_couple_unit == pytest.approx(30.15 ** 2 * 2e-15, rel=1e-3)
    assert plates.c_store_unit == pytest.approx(plates.c_couple_unit, rel=1e-3)


CHARGE_DECK = """* charge of one finger over a ramp
{lines}
Va a 0 PWL(0 {low} 1n {low} 2n {high} 3n {high})
{diode}
.control
set num_threads=1
tran 1p 3n
meas tran q_ramp integ i(Va) from=1n to=2n
echo charge = $&q_ramp
quit
.endc
.end
"""


@pytest.mark.parametrize("l_um, fingers", [(0.15, 50), (1.0, 150)])
def test_charge_swing_against_a_transient_of_one_finger(tmp_path, l_um, fingers):
    """The table's charge swing over -0.2 +- 0.47 V at tt, held against the charge that
    flows into one finger while a 1 ns ramp takes it from -0.67 to +0.27 V. The diode's
    own DC current over the ramp (from the same table) is taken off; it is under 1 %.
    At L = 1 um the small-signal value at the bias misses about a third of it."""
    from discus_pump import ngspice

    corner = kits.corners("sky130")[0]
    (tmp_path / "table").mkdir()
    (tmp_path / "ramp").mkdir()
    text = iv.finger_table("sky130", corner, l_um, 8.0, fingers, 900e6, tmp_path / "table", MADE_BY)
    (tmp_path / "diode.csv").write_text(text)
    table = integral.load_diode(tmp_path / "diode.csv")
    low, high = -0.67, 0.27
    deck = CHARGE_DECK.format(lines="\n".join(kits.corner_lines("sky130", corner)), low=low, high=high,
                              diode=iv.diode_line("sky130", "XD", "a", "0", l_um, 8.0, fingers))
    out = ngspice.run(deck, tmp_path / "ramp")
    words = next(line.split() for line in out.splitlines() if line.startswith("charge = "))
    flowed = -float(words[2])
    ramp = np.linspace(low, high, 2001)
    conducted = float(np.mean(table.current(ramp))) * 1e-9
    assert abs(conducted) < 0.01 * flowed
    measured = (flowed - conducted) / (high - low)
    print(f"L = {l_um} um: charge swing {table.capacitance(-0.2, 0.47) * 1e15:.3f} fF from the table, "
          f"{measured * 1e15:.3f} fF from the ramp, {table.capacitance(-0.2, 0.0) * 1e15:.3f} fF small-signal")
    assert table.capacitance(-0.2, 0.47) == pytest.approx(measured, rel=0.03)
    assert table.capacitance(-0.2, 0.0) < 0.97 * measured
    if l_um == 1.0:
        assert table.capacitance(-0.2, 0.0) < 0.75 * measured


def test_well_capacitance_against_hand_calculation(built):
    """The planned p-well of 267.8 um2 and 72.48 um at zero bias, tt:
    0.38945 fF/um2 x 0.982 x 267.8 + 0.3743 fF/um x 0.96304 x 72.48 = 128.6 fF
    (tests/test_wellbench.py takes the same card at 30 C; this run is at 27 C)."""
    plates = integral.load_plates(built / "models" / "plates_tt.json")
    assert plates.well(267.8, 72.48, 0.0) == pytest.approx(0.38945 * 0.982 * 267.8e-15 + 0.3743 * 0.96304 * 72.48e-15,
                                                           rel=0.02)


def test_planned_pwell_is_the_drawn_one():
    # Magic's well boxes of the drawn cells: attempt 0's p-well 267.9094 um2 and 72.5 um,
    # attempt 1's 2020.5394 um2 and 411.5 um (dickson_wells.json of each build).
    p = iv.planned_pwell(8.0, 0.15, 50, "sky130")
    assert p["area_um2"] == pytest.approx(267.9094, abs=1e-3) and p["perimeter_um"] == pytest.approx(72.5)
    p = iv.planned_pwell(8.0, 1.0, 150, "sky130")
    assert p["area_um2"] == pytest.approx(2020.5394, abs=1e-3) and p["perimeter_um"] == pytest.approx(411.5)


def test_tables_refuse_body_on_vss(tmp_path):
    d = design.load(PROVING)
    d = dataclasses.replace(d, dickson=dataclasses.replace(d.dickson, body_tie="vss"))
    with pytest.raises(ModelError, match="body_tie 'vss'"):
        iv.write_tables(d, tmp_path, MADE_BY)
    assert not (tmp_path / "models").exists()


def test_tables_refuse_an_unknown_corner(tmp_path):
    with pytest.raises(ModelError, match="corner 'warm'"):
        iv.write_tables(design.load(PROVING), tmp_path, MADE_BY, names=["warm"])


def test_a_failed_ngspice_run_writes_no_table(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(ModelError, match="ngspice could not start"):
        iv.write_tables(design.load(PROVING), tmp_path, MADE_BY, names=["tt"])
    assert list((tmp_path / "models").iterdir()) == []


def test_tables_by_stage_take_each_stage_its_own_length(tmp_path):
    d = design.load(PROVING)
    d = dataclasses.replace(d, dickson=d.dickson.resized(l_um=[1.0, 1.0, 0.5, 0.5, 0.15], fingers=[150, 120, 90, 60, 30]))
    iv.write_tables(d, tmp_path, MADE_BY, names=["tt"])
    heads = [(tmp_path / "models" / f"diode_tt_s{k}.csv").read_text().splitlines()[2] for k in (1, 3, 5)]
    assert "L=1," in heads[0] and "diffusion of 150 fingers" in heads[0]
    assert "L=0.5," in heads[1] and "L=0.15," in heads[2]
    made_for = json.loads((tmp_path / "models" / "plates_tt.json").read_text())["dickson"]["stages"]
    assert [s["l_um"] for s in made_for] == [1.0, 1.0, 0.5, 0.5, 0.15] and made_for[4]["fingers"] == 30
    wells = json.loads((tmp_path / "models" / "pwells.json").read_text())["pwells"]
    assert wells[0]["area_um2"] == pytest.approx(iv.planned_pwell(8.0, 1.0, 150, "sky130")["area_um2"])
    assert wells[4]["area_um2"] == pytest.approx(iv.planned_pwell(8.0, 0.15, 30, "sky130")["area_um2"])


# TABLE READERS ON SHORT OR GARBLED NGSPICE OUTPUT
def _iv_text(count: int = 401) -> str:
    return "".join(f"{iv.V_FIRST + k * iv.V_STEP:.8e} {1e-9 * k:.8e}\n" for k in range(count))


def _cap_text(count: int = 401) -> str:
    return "".join(f"cap {iv.V_FIRST + k * iv.V_STEP:.4f} 5.0e-15\n" for k in range(count))


def _plates_text(count: int = 101, plates=("c_couple_unit_F", "c_store_unit_F")) -> str:
    lines = [f"{name} = 1.8e-12" for name in plates]
    lines += [f"well {iv.WELL_FIRST + k * iv.WELL_STEP:.4f} 3.0e-16 3.0e-16" for k in range(count)]
    return "\n".join(lines) + "\n"


def _fake_finger(tmp_path, monkeypatch, text: str | None, caps: str = None) -> str:
    def run_deck(deck, folder, kit):
        if text is not None:
            (folder / "iv.txt").write_text(text)
        return _cap_text() if caps is None else caps
    monkeypatch.setattr(iv, "run_deck", run_deck)
    return iv.finger_table("sky130", kits.corners("sky130")[0], 0.15, 8.0, 50, 900e6, tmp_path, MADE_BY)


def _fake_plates(tmp_path, monkeypatch, text: str) -> dict:
    monkeypatch.setattr(iv, "run_deck", lambda deck, folder, kit: text)
    monkeypatch.setattr(iv, "well_lines", lambda corner: [])
    return iv.plates_table(design.load(PROVING), kits.corners("sky130")[0], tmp_path, MADE_BY)


def test_finger_table_reads_a_whole_sweep(tmp_path, monkeypatch):
    text = _fake_finger(tmp_path, monkeypatch, _iv_text())
    assert len(text.splitlines()) == 5 + 401
    # The charge is the running integral: 5 fF over 2 V is 10 fC at the end.
    assert float(text.splitlines()[-1].split(",")[3]) == pytest.approx(1e-14)


@pytest.mark.parametrize("text, caps, says", [
    (None, None, "wrote no readable"),
    (_iv_text(400), None, "400 points, not 401"),
    (_iv_text(402), None, "402 points, not 401"),
    (_iv_text().replace(" 1.00000000e-09", " 1.0e-9x", 1), None, "not a number"),
    (_iv_text().replace(" 1.00000000e-09", " nan", 1), None, "not finite"),
    (_iv_text().replace(" 1.00000000e-09", "", 1), None, "garbled I-V line"),
    (_iv_text().replace(" 1.00000000e-09", " 1.0e-09 3.0", 1), None, "garbled I-V line"),
    (_iv_text(), _cap_text(400), "printed 400 of 401 capacitance points"),
    (_iv_text(), _cap_text() + "cap 0.8050 5.0e-15\n", "out of step"),
    (_iv_text(), _cap_text().replace("cap -1.1950", "cap -1.1900", 1), "out of step"),
    (_iv_text(), _cap_text().replace("5.0e-15", "5.0e-15 1", 1), "garbled capacitance line"),
    (_iv_text(), _cap_text().replace("5.0e-15", "-5.0e-15", 1), "at or below zero"),
    (_iv_text(), "", "printed 0 of 401"),
])
def test_finger_table_refuses_short_or_garbled_output(tmp_path, monkeypatch, text, caps, says):
    with pytest.raises(ModelError, match=says) as e:
        _fake_finger(tmp_path, monkeypatch, text, caps)
    assert "\n" not in str(e.value)


def test_plates_table_reads_every_well_point(tmp_path, monkeypatch):
    table = _fake_plates(tmp_path, monkeypatch, _plates_text())
    assert len(table["well_reverse_V"]) == 101 and table["c_store_unit_F"] == 1.8e-12
    assert table["dickson"] == dataclasses.asdict(design.load(PROVING).dickson)


@pytest.mark.parametrize("text, says", [
    (_plates_text().replace("well 0.0000 3.0e-16 3.0e-16", "well 0.0000 3.0e-16"), "garbled well line"),
    (_plates_text(100), "printed 100 of 101 well points"),
    (_plates_text(102), "printed 102 of 101 well points"),
    (_plates_text(plates=("c_couple_unit_F",)), "101 of 101 well points and no c_store_unit_F"),
    (_plates_text(plates=("c_store_unit_F",)), "and no c_couple_unit_F"),
    (_plates_text().replace("c_store_unit_F = 1.8e-12", "c_store_unit_F = two"), "c_store_unit_F: not a number"),
    (_plates_text().replace("3.0e-16 3.0e-16", "3.0e-16 inf", 1), "not finite"),
    ("", "printed 0 of 101"),
])
def test_plates_table_refuses_short_or_garbled_output(tmp_path, monkeypatch, text, says):
    with pytest.raises(ModelError, match=says) as e:
        _fake_plates(tmp_path, monkeypatch, text)
    assert "\n" not in str(e.value)


# BESIDE THE TRANSIENT
def signoff_run(folder: Path, values: dict[str, float], verdict: str = "FAIL", **report) -> Path:
    (folder / "spec").mkdir(parents=True)
    data = {"version": "1.6c", "name": "frontend_sky130", "verdict": verdict, "not_run": [],
            "checks": {"spec": {"status": "fail"}}, "inputs": {}} | report
    (folder / "report.json").write_text(json.dumps(data))
    with (folder / "spec" / "values.csv").open("w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["row", "where", "value", "unit", "netlist"])
        for corner, value in values.items():
            w.writerow(["vout_dc", corner, value, "V", "layout"])
            w.writerow(["settle", corner, 20.0, "us", "layout"])
    return folder


def test_last_run_reads_each_corner(tmp_path):
    run = transient.last_run(signoff_run(tmp_path / "r", {"tt": 1.05, "slow_cold": 0.1}), LIMITS, tmp_path)
    assert run.vout == {"tt": 1.05, "slow_cold": 0.1} and run.netlist["tt"] == "layout"
    assert "verdict FAIL" in run.said and "another build" not in run.said


def test_last_run_missing_or_partial_says_so(tmp_path):
    assert "no report.json" in transient.last_run(tmp_path / "none", LIMITS).said
    run = transient.last_run(signoff_run(tmp_path / "p", {"tt": 1.0}, verdict="PARTIAL"), LIMITS)
    assert run.vout == {} and "not whole" in run.said


def test_last_run_of_another_build_says_so(tmp_path):
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "cell.spice").write_text("now\n")
    folder = signoff_run(tmp_path / "r", {"tt": 1.0}, inputs={"build/cell.spice": "0" * 64})
    assert "another build" in transient.last_run(folder, LIMITS, tmp_path).said


def test_last_run_garbled_fails(tmp_path):
    folder = tmp_path / "g"
    folder.mkdir()
    (folder / "report.json").write_text("{")
    with pytest.raises(ModelError, match="can't be read"):
        transient.last_run(folder, LIMITS)
    folder = signoff_run(tmp_path / "v", {"tt": 1.0})
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nvout_dc,tt,one,V,layout\n")
    with pytest.raises(ModelError, match="can't be read"):
        transient.last_run(folder, LIMITS)
    (folder / "spec" / "values.csv").unlink()
    with pytest.raises(ModelError, match="has no"):
        transient.last_run(folder, LIMITS)


def test_error_sign_and_scale():
    assert transient.error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert transient.error_pct(0.9, 1.0) == pytest.approx(-10.0)
    with pytest.raises(ModelError):
        transient.error_pct(1.0, 0.0)


def _cli(*args: str, cwd: Path = ROOT) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "discus_pump.cli", *args], cwd=cwd, capture_output=True, text=True,
                          env=dict(os.environ, PYTHONPATH=str(ROOT)))


def test_model_command_prints_each_corner_beside_the_run(built, tmp_path):
    folder = signoff_run(tmp_path / "run", {"tt": 1.0, "slow_cold": 0.2, "fast_hot": 2.4})
    done = _cli("model", str(PROVING), "--build-dir", str(built.parent), "--signoff-dir", str(folder))
    assert done.returncode == 0, done.stderr
    rows = {line.split()[0]: line for line in done.stdout.splitlines() if line.split()[:1] in (["tt"], ["slow_cold"], ["fast_hot"])}
    assert set(rows) == {"tt", "slow_cold", "fast_hot"}
    for corner, measured in (("tt", 1.0), ("slow_cold", 0.2), ("fast_hot", 2.4)):
        words = rows[corner].split()
        model, bare, printed = float(words[1]), float(words[3]), float(words[5])
        assert printed == measured and words[7] == "layout"
        # The run is of the laid-out cell, so the error is that of the model with its wiring.
        assert float(words[-3].rstrip("%")) == pytest.approx(100 * (model - measured) / measured, abs=0.06 + 0.05 / measured)
        assert bare > model
    assert "least VOUT of the model: slow_cold" in done.stdout
    # The run's settle is 20 us at each corner, so each estimate's error is its own share.
    settle = [line.split() for line in done.stdout.splitlines() if line.startswith("  ") and "against" in line]
    assert [words[0] for words in settle] == ["tt:", "slow_cold:", "fast_hot:"]
    for words in settle:
        assert words[-3] == "us," and float(words[-4]) == 20.0
        assert float(words[-1].rstrip("%")) == pytest.approx(100 * (float(words[1]) - 20) / 20, abs=0.06)
    assert "wiring by stage (the plan; no extraction" in done.stdout
    assert len([line for line in done.stdout.splitlines() if line.startswith("  stage ") and "C_wire" in line]) == 5


def test_model_command_sets_the_plan_beside_the_extraction(built, tmp_path):
    root = tmp_path / "build"
    (root / "sky130").mkdir(parents=True)
    (root / "sky130" / "models").symlink_to(built / "models")
    extraction = root / "sky130" / "extracted" / "dickson.spice"
    extraction.parent.mkdir()
    caps = [f"C{k} m{k} VOUT 1p" for k in range(1, 6)] + [f"C{k + 5} m{k} RF 10p" for k in range(1, 6)]
    extraction.write_text(".subckt dickson RF VOUT VSS\n" + "\n".join(caps) + "\n.ends dickson\n")
    done = _cli("model", str(PROVING), "--build-dir", str(root), "--signoff-dir", str(tmp_path / "none"))
    assert done.returncode == 0, done.stderr
    lines = [line for line in done.stdout.splitlines() if "extracted" in line and line.startswith("  stage ")]
    assert len(lines) == 5 and all("extracted  1.000 pF" in line and "to RF  10.000 pF" in line for line in lines)
    good = extraction.read_text()
    extraction.write_text(good.replace("C1 m1 VOUT 1p", "C1 m1 VOUT 1x2"))
    done = _cli("model", str(PROVING), "--build-dir", str(root), "--signoff-dir", str(tmp_path / "none"))
    assert done.returncode == 1 and done.stderr.count("\n") == 1 and "can't be read" in done.stderr
    extraction.write_text(good.replace("C8 m3 RF 10p\n", ""))
    done = _cli("model", str(PROVING), "--build-dir", str(root), "--signoff-dir", str(tmp_path / "none"))
    assert done.returncode == 1 and done.stderr.count("\n") == 1 and "m3 holds no capacitor to RF" in done.stderr


def test_model_command_without_a_run_says_so(built, tmp_path):
    done = _cli("model", str(PROVING), "--build-dir", str(built.parent), "--signoff-dir", str(tmp_path / "none"))
    assert done.returncode == 0 and "no report.json" in done.stdout and " none " in done.stdout


def test_model_command_without_tables_fails_in_one_line(tmp_path):
    done = _cli("model", str(PROVING), "--build-dir", str(tmp_path))
    assert done.returncode == 1 and done.stdout == ""
    assert done.stderr.count("\n") == 1 and "no capacitor table" in done.stderr


@pytest.mark.parametrize("key, value, param", [
    ("amplitude_v", "0.55", "vrf"),
    ("amplitude_v", "0.45", "vrf"),
    ("load_a", "2.2e-6", "iload"),
    ("frequency_hz", "915e6", "frf"),
])
def test_model_command_refuses_another_operating_point(built, tmp_path, key, value, param):
    # Without the comparator's table, whose pair rating would refuse 0.55 V first.
    text = PROVING.read_text().split("\n[wake_comp]", 1)[0]
    line = next(line for line in text.splitlines() if line.startswith(f"{key} ="))
    other = tmp_path / "other.toml"
    other.write_text(text.replace(line, f"{key} = {value}"))
    done = _cli("model", str(other), "--build-dir", str(built.parent), "--signoff-dir", str(tmp_path / "none"))
    assert done.returncode == 1 and done.stdout == "" and done.stderr.count("\n") == 1
    assert f"{key} = {float(value):g}" in done.stderr and f"{param} = " in done.stderr and "corner tt" in done.stderr


def test_model_command_refuses_a_bad_design(tmp_path):
    bad = tmp_path / "d.toml"
    bad.write_text(PROVING.read_text().replace('kit = "sky130"', 'kit = "nokit"'))
    done = _cli("model", str(bad))
    assert done.returncode == 2 and "kit" in done.stderr


# AGAINST THE EXTRACTION
ATTEMPT0 = ROOT / "tests" / "cases" / "attempt0_extracted"
ATTEMPT1 = ROOT / "tests" / "cases" / "attempt1_extracted"


def _extracted(case: Path) -> dict[str, float]:
    with (case / "values.csv").open(newline="") as f:
        return {row["where"]: float(row["value"]) for row in csv.DictReader(f) if row["row"] == "vout_dc"}


def _errors(d: design.Design, models: Path, extracted: dict[str, float], wired: bool = True) -> dict[str, float]:
    errors = {}
    for c in kits.corners(d.kit):
        stages, plates, _ = integral.design_parts(d, models, c.name, wired=wired)
        r = integral.solve(c.name, stages, plates, d.amplitude_v, d.load_a, cload=c.params["cload"])
        errors[c.name] = transient.error_pct(r.vout, extracted[c.name])
    assert set(errors) == {"tt", "slow_cold", "fast_hot"}
    return errors


def test_model_within_10_percent_of_the_extracted_transient(tmp_path):
    """Attempt 0 as laid out (L = 0.15 um, 20 pF capacitors). With the placement plan's
    wiring the model reads +0.2, +2.1 and +0.5 %; without it +7.2, +68.5 and +3.9 %
    (doc/models.md)."""
    d = design.load(ATTEMPT0 / "design.toml")
    iv.write_tables(d, tmp_path, MADE_BY)
    errors = _errors(d, tmp_path / "models", _extracted(ATTEMPT0))
    assert all(abs(e) <= 10 for e in errors.values()), errors
    bare = _errors(d, tmp_path / "models", _extracted(ATTEMPT0), wired=False)
    assert bare["slow_cold"] > 50, bare


def test_model_within_10_percent_of_attempt_1_extracted(built):
    """Attempt 1 as laid out (L = 1 um, tapered capacitors), with the planned p-wells:
    +1.0, +1.0 and +3.3 % with the plan's wiring, +3.2, +4.1 and +4.9 % without."""
    errors = _errors(design.load(PROVING), built / "models", _extracted(ATTEMPT1))
    assert all(abs(e) <= 10 for e in errors.values()), errors
