"""The model refuses a design whose sizes differ from those its tables were made for
(tables written here, no ngspice)."""
from __future__ import annotations

import dataclasses
import json
from pathlib import Path

import numpy as np
import pytest

from discus_pump import cli, design, kits

from .test_design import PROVING, _edit, _write, proving

I_S = 1e-12        # A a finger
NVT = 0.034        # V
C_FINGER = 5e-15   # F


def write_tables(models: Path, d: design.Design) -> None:
    """Exponential diode tables, plates and p-wells for every corner, made for d."""
    models.mkdir(parents=True)
    v = np.round(np.arange(-1.2, 0.8 + 0.0025, 0.005), 6)
    rows = [f"{x:.6f},{I_S * np.expm1(x / NVT):.6e},{C_FINGER:.6e},{C_FINGER * (x - v[0]):.6e}" for x in v]
    diode = "\n".join(["# made by: test", "v_ak_V,i_a_A,c_a_F,q_a_C", *rows]) + "\n"
    sizes = dataclasses.asdict(d.dickson)
    reverse = [0.05 * k for k in range(101)]
    for c in kits.corners(d.kit):
        for k in range(1, d.n + 1):
            (models / f"diode_{c.name}_s{k}.csv").write_text(diode)
        plates = {"made_by": "test", "corner": c.name, "frequency_hz": d.frequency_hz, "c_couple_unit_F": 1.8e-12,
                  "c_store_unit_F": 1.8e-12, "well_reverse_V": reverse, "well_c_area_F_per_um2": [3e-16] * 101,
                  "well_c_perimeter_F_per_um": [3e-16] * 101, "well_perimeter_less_um": 0.0, "dickson": sizes}
        (models / f"plates_{c.name}.json").write_text(json.dumps(plates))
    wells = [{"source": "planned", "area_um2": 1000.0, "perimeter_um": 200.0}] * d.n
    (models / "pwells.json").write_text(json.dumps({"made_by": "test", "pwells": wells}))


@pytest.fixture
def build_dir(tmp_path) -> Path:
    build = tmp_path / "build"
    write_tables(build / "sky130" / "models", design.load(PROVING))
    return build


def run_model(tmp_path: Path, build: Path, data: dict, capsys, signoff: Path | None = None) -> tuple[int, str, str]:
    path = _write(tmp_path, data)
    rc = cli.main(["model", str(path), "--build-dir", str(build), "--signoff-dir", str(signoff or tmp_path / "none")])
    out, err = capsys.readouterr()
    return rc, out, err


def test_the_tables_own_design_is_solved(tmp_path, build_dir, capsys):
    rc, out, err = run_model(tmp_path, build_dir, proving(), capsys)
    assert rc == 0, err
    assert "every stage 150 x 8 um at L = 1 um" in out and "no signoff run" in out
    assert "least VOUT of the model" in out


OTHER_SIZES = [
    # (key, value past the built one either way)
    ("dickson.l_um", 1.01),
    ("dickson.l_um", 0.99),
    ("dickson.fingers", 151),
    ("dickson.fingers", 149),
    ("dickson.couple_units", [133, 94, 65, 46, 32]),
    ("dickson.couple_units", [133, 93, 65, 46, 31]),
    ("dickson.store_units", [133, 93, 66, 46, 32]),
    ("dickson.store_units", [133, 92, 65, 46, 32]),
    ("dickson.unit_w_um", 8.01),
    ("dickson.unit_w_um", 7.99),
    ("dickson.couple_unit_um", 29.0),
    ("dickson.body_tie", "vss"),
]


@pytest.mark.parametrize("key,value", OTHER_SIZES, ids=[f"{k}={v!r}" for k, v in OTHER_SIZES])
def test_other_sizes_are_refused_naming_the_key(tmp_path, build_dir, capsys, key, value):
    rc, out, err = run_model(tmp_path, build_dir, _edit(proving(), key, value), capsys)
    assert rc == 1 and out == ""
    assert err.count("\n") == 1 and err.startswith(f"discus-pump: model: {key} = ")
    assert "made for another design" in err


def test_the_refusal_comes_before_the_signoff_report(tmp_path, build_dir, capsys):
    # A report that can't be read stops the model of the built design, but not before
    # the sizes of another design are refused.
    signoff = tmp_path / "signoff"
    signoff.mkdir()
    (signoff / "report.json").write_text("{garbled")
    rc, _, err = run_model(tmp_path, build_dir, proving(), capsys, signoff)
    assert rc == 1 and "report.json can't be read" in err
    data = _edit(_edit(proving(), "dickson.l_um", 0.15), "dickson.fingers", 50)
    rc, _, err = run_model(tmp_path, build_dir, data, capsys, signoff)
    assert rc == 1 and err.startswith("discus-pump: model: dickson.l_um = 0.15 (stage 1) of ")
    assert "report.json" not in err


def test_another_stage_count_is_refused(tmp_path, capsys):
    build = tmp_path / "build"
    d = design.load(PROVING)
    four = d.dickson.resized(4, couple_units=[133, 93, 65, 46], store_units=[133, 93, 65, 46])
    write_tables(build / "sky130" / "models", dataclasses.replace(d, stages=(4, 4), dickson=four))
    rc, _, err = run_model(tmp_path, build, proving(), capsys)
    assert rc == 1 and err.startswith("discus-pump: model: stages = 5 of ") and "differs from 4" in err


@pytest.mark.parametrize("record", [None, "sizes", {"stages": "five"}, {"stages": [1, 2, 3, 4, 5]}])
def test_tables_that_name_no_sizes_fail(tmp_path, capsys, record):
    build = tmp_path / "build"
    write_tables(build / "sky130" / "models", design.load(PROVING))
    for path in (build / "sky130" / "models").glob("plates_*.json"):
        data = json.loads(path.read_text())
        if record is None:
            del data["dickson"]
        else:
            data["dickson"] = record
        path.write_text(json.dumps(data))
    rc, _, err = run_model(tmp_path, build, proving(), capsys)
    assert rc == 1 and err.count("\n") == 1 and "names no sizes of the design it was made for" in err


def test_tables_of_another_frequency_are_refused(tmp_path, capsys):
    build = tmp_path / "build"
    d = design.load(PROVING)
    write_tables(build / "sky130" / "models", dataclasses.replace(d, frequency_hz=915e6))
    rc, _, err = run_model(tmp_path, build, proving(), capsys)
    assert rc == 1 and err.startswith("discus-pump: model: frequency_hz = 9e+08 of ") and "915000000.0" in err
